Kapnor model record: IF spectrum with a 123 MHz tone and the 118 MHz LO
.include MODEL_CARDS
.include benches/records/bench.inc

vemf inn e1 dc 0 sin(0 1u 123e6)
vblank tx_blank 0 0

.control
pre_osdi MODEL_OSDI
set num_threads=1

* every line is a whole number of MHz, so a 4 us record after 3 us of settling
* puts each on a bin; the tracking level (1 uV) and ten times it. At 0.05 ns
* the step's own error stood at -72 dB at 15 MHz (tt, 1 uV); the products hold
* within 0.1 dB from 0.0125 to 0.00625 ns
foreach emf 1u 10u
  alter @vemf[sin] = [ 0 $emf 123e6 ]
  tran 0.0125n 7u 3u 0.0125n
  linearize v(ifp) v(ifn) v(inn) v(e1)
  let vif = v(ifp) - v(ifn)
  let vemf = v(inn) - v(e1)
  wrdata spectrum_{$emf}.txt vif vemf
end
.endc
.end
