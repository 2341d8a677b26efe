Kapnor model record: image rejection by the tank, 123 MHz against 113 MHz
.include MODEL_CARDS
.include benches/records/bench.inc

vemf inn e1 dc 0 ac 1 sin(0 1u 123e6)
vblank tx_blank 0 0

.control
pre_osdi MODEL_OSDI
set num_threads=1

* coil emf to the node and to the gain-stage output
foreach freq 123e6 113e6
  ac lin 1 $freq $freq
  let node = v(inp, inn)
  let out = v(xm.rfp, xm.rfn)
  let re = real(node)
  let im = imag(node)
  echo "block node_$freq $&re $&im"
  let re = real(out)
  let im = imag(out)
  echo "block out_$freq $&re $&im"
end

* the same emf at each frequency through the mixer; both fall on the 5 MHz IF.
* The tank's own ringing at 123 MHz has decayed by 3 us (0.4 us time constant)
foreach freq 123e6 113e6
  alter @vemf[sin] = [ 0 1u $freq ]
  tran 0.05n 5u 3u 0.05n
  linearize v(ifp) v(ifn) v(inn) v(e1)
  let vif = v(ifp) - v(ifn)
  let vemf = v(inn) - v(e1)
  wrdata image_{$freq}.txt vif vemf
end
.endc
.end
