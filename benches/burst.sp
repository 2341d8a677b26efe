Kapnor burst: scanner transmit pulse blanked, then released
.include netlist/kapnor_rx.spice

vvdd vdd 0 {vdd}

* standby = 1 holds pd high through the burst (make burst-standby); the rows run it low
.param standby = 0
vpd pd 0 {standby * vdd}

* the trim search drives the coil through vemf in AC; it is 0 V in the transient
vemf inn e0 dc 0 ac 1

* coil emf: 54 mV transmit pulse from 0.2 to 1.2 us, then a 5 uV tracking tone
bemf e0 e1 v = ((time > 0.2u) && (time < 1.2u) ? 54m : 5u) * sin(2 * 3.14159265 * 123e6 * time)
rcoil e1 c1 0.158
lcoil c1 inp 32.5n

* tx_blank low for the trim search, high from 1 ns until 1.5 us, 5 ns edges
vblank tx_blank 0 pwl(0 0 1n 0 6n {vdd} 1.5u {vdd} 1.505u 0)

* LO off, trim pins at the code below
rlop lop 0 50
rlon lon 0 50
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0
cifp ifp 0 1p
cifn ifn 0 1p

.include benches/lib/cal_idle.inc
xrx inp inn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 trim6 tx_blank pd cal busy osc_en clk_lo clk_if ready
+ vdd 0 kapnor_rx

.control
set num_threads=1
* the code is found awake, then pd is set as asked
let pd_level = @vpd[dc]
alter vpd dc = 0
.include benches/lib/trim_search.inc
echo "code = $&code"
alter vpd dc = $&pd_level
tran 0.1n 7u 0 0.1n
let vnode = v(inp) - v(inn)
let vcore = v(xrx.rfp) - v(xrx.rfn)
let vcoil = v(e1) - v(e0)
wrdata burst.txt vnode vcore vcoil
.endc
.end
