Kapnor standby wake: from the standby state, pd falls at 0.5 us; coil emf 1 uV at 123 MHz and the LO running, 4 us
.include benches/lib/receiver.inc

.control
set num_threads=1
* the code is the receiver's own, found awake
.include benches/lib/trim_search.inc
echo "code = $&code"

* standby operating point; pd falls at 0.5 us in 5 ns
alter vpd dc = $ts_vsup
alter @vpd[pwl] = [ 0 $ts_vsup 0.5u $ts_vsup 0.505u 0 ]

* 0.1 ns steps, as the chain bench
save v(inp) v(inn) v(ifp) v(ifn) v(pd)
tran 0.1n 4u 0 0.1n
let vnode = v(inp) - v(inn)
let vif = v(ifp) - v(ifn)
* IF common mode, which the LED driver sees
let ifcm = (v(ifp) + v(ifn)) / 2
wrdata standby_wake.txt vnode vif v(pd) ifcm
.endc
.end
