Kapnor model record: compression from the node to the LNA output and the gain-stage output at 123 MHz
.include MODEL_CARDS
.include benches/records/bench.inc

vemf inn e1 dc 0 ac 1 sin(0 1u 123e6)
vblank tx_blank 0 0

.control
pre_osdi MODEL_OSDI
set num_threads=1

* small signal, for the check of the sweep's first point
ac lin 1 123e6 123e6
let gain = v(xm.rfp, xm.rfn) / v(inp, inn)
let re = real(gain)
let im = imag(gain)
echo "block small_signal $&re $&im"

* emf for node amplitudes of about 0.5 to 50 mV at alpha 150; the tank settles in
* about 2 us (2Q/omega is 0.4 us), so the last microsecond of 4 us is kept
foreach emf 3.3u 6.7u 13u 20u 27u 33u 40u 47u 53u 67u 80u 100u 133u 200u 267u 333u
  alter @vemf[sin] = [ 0 $emf 123e6 ]
  tran 0.05n 4u 3u 0.05n
  linearize v(inp) v(inn) v(xm.lnap) v(xm.lnan) v(xm.rfp) v(xm.rfn)
  let vnode = v(inp) - v(inn)
  let vlna = v(xm.lnap) - v(xm.lnan)
  let vout = v(xm.rfp) - v(xm.rfn)
  wrdata compression_{$emf}.txt vnode vlna vout
  echo "record compression_{$emf}.txt"
end
.endc
.end
