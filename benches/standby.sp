Kapnor standby: supply current, the node's DC and the bias outputs with pd high and with pd low, no RF
.include benches/lib/receiver.inc

.control
set num_threads=1
* the code is the receiver's own, found awake
.include benches/lib/trim_search.inc
echo "code = $&code"

* coil emf and LO off, so the steps can be long
alter @vemf[sin] = [ 0 0 123e6 0 0 0 ]
alter @vlop[sin] = [ 0 0 118e6 0 0 0 ]
alter @vlon[sin] = [ 0 0 118e6 0 0 180 ]

save i(vvdd) v(inp) v(inn) v(xrx.ib_lna) v(xrx.ib_cas) v(xrx.ib_trim) v(xrx.ib_gain) v(xrx.ib_mix) v(xrx.ib_lpf)

* active: from the operating point with pd low
tran 10n 4u
let idd = -i(vvdd)
let vcm = (v(inp) + v(inn)) / 2
wrdata standby_active.txt idd vcm v(xrx.ib_lna) v(xrx.ib_cas) v(xrx.ib_trim) v(xrx.ib_gain) v(xrx.ib_mix) v(xrx.ib_lpf)

* standby: from the operating point with pd high
alter vpd dc = $ts_vsup
tran 10n 4u
let idd = -i(vvdd)
let vcm = (v(inp) + v(inn)) / 2
wrdata standby_standby.txt idd vcm v(xrx.ib_lna) v(xrx.ib_cas) v(xrx.ib_trim) v(xrx.ib_gain) v(xrx.ib_mix) v(xrx.ib_lpf)

* the way in, 200 us from the active operating point with pd rising at 2 us in 5 ns:
* it must end where the standby record sits, or that operating point was a false one
alter vpd dc = 0
alter @vpd[pwl] = [ 0 0 2u 0 2.005u $ts_vsup ]
tran 50n 200u
let idd = -i(vvdd)
let vcm = (v(inp) + v(inn)) / 2
wrdata standby_entry.txt idd vcm v(xrx.ib_lna) v(xrx.ib_cas) v(xrx.ib_trim) v(xrx.ib_gain) v(xrx.ib_mix) v(xrx.ib_lpf)
.endc
.end
