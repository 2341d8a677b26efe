Kapnor model record: transmit burst blanked, then released
.include MODEL_CARDS
.include benches/records/bench.inc

* coil emf: a burst of v(burst) from 0.2 to 1.2 us, a 5 uV tracking tone otherwise
vburst burst 0 dc 54m
bemf inn e1 v = ((time > 0.2u) && (time < 1.2u) ? v(burst) : 5u) * sin(2 * 3.14159265 * 123e6 * time)

* tx_blank high from 1 ns until 1.5 us, 5 ns edges, at the rail
vblank tx_blank 0 pwl(0 0 1n 0 6n BLANK_HIGH 1.5u BLANK_HIGH 1.505u 0)

.control
pre_osdi MODEL_OSDI
set num_threads=1

* the 54 mV burst, then the tracking tone alone with the same blanking, which
* separates the burst's own share of the recovery from the blanking's
foreach level 54m 0
  alter vburst dc = $level
  tran 0.05n 6u 0 0.05n
  linearize v(inp) v(inn) v(ifp) v(ifn) v(xm.rfp) v(xm.rfn)
  let vnode = v(inp) - v(inn)
  let vif = v(ifp) - v(ifn)
  let vout = v(xm.rfp) - v(xm.rfn)
  wrdata burst_{$level}.txt vnode vif vout
end
.endc
.end
