Kapnor sag: rail 1.8 to 1.4 V and back with 1 us edges, trim code found at the top held (design review, R8)
.include netlist/kapnor_rx.spice

* rail: from {vdd} (run at 1.8 V at every corner: make sag passes --at vdd=1.8)
* down from 1.5 to 2.5 us, 1.4 V until 4 us, back up by 5 us
vvdd vdd 0 dc {vdd} pwl(0 {vdd} 1.5u {vdd} 2.5u 1.4 4u 1.4 5u {vdd})
vpd pd 0 0

* bench coil: 5 uV emf at 123 MHz, 32.5 nH, 0.158 ohm
vemf inn e1 dc 0 ac 1 sin(0 5u 123e6)
rcoil e1 c1 0.158
lcoil c1 inp 32.5n

* bench LO: 118 MHz, 0.4 V peak a side behind 50 ohm, so the core drives the
* mixer's input as it does in operation
vlop lo1 0 dc 0 sin(0 0.4 118e6 0 0 0)
vlon lo2 0 dc 0 sin(0 0.4 118e6 0 0 180)
rlop lo1 lop 50
rlon lo2 lon 50
vblank tx_blank 0 0

* trim pins: code found by the search, on level following the rail as it moves
.include benches/lib/trim_rail.inc

cifp ifp 0 1p
cifn ifn 0 1p
.include benches/lib/cal_idle.inc
xrx inp inn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 trim6 tx_blank pd cal busy osc_en clk_lo clk_if ready
+ vdd 0 kapnor_rx

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

* the core gain through the sag: node and core output at 0.1 ns, 7 us
save v(inp) v(inn) v(xrx.rfp) v(xrx.rfn) v(vdd)
tran 0.1n 7u 0 0.1n
let vnode = v(inp) - v(inn)
let vcore = v(xrx.rfp) - v(xrx.rfn)
wrdata sag.txt vnode vcore v(vdd)

* the same sag with no RF and no LO, long steps, 2 ms: the slow parts (the
* LNA current, the node's DC, the bank's mid-points) back to their levels
alter @vemf[sin] = [ 0 0 123e6 ]
alter @vlop[sin] = [ 0 0 118e6 0 0 0 ]
alter @vlon[sin] = [ 0 0 118e6 0 0 180 ]
save v(inp) v(inn) v(vdd)
* the LNA current: every input-pair finger of the extracted core (scripts/lna_probe.py)
.include benches/lib/lna_current_save.inc
foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6
  save v(xrx.xtrim.$n)
end
tran 10n 2m 0 1u
.include benches/lib/lna_current.inc
let vcm = (v(inp) + v(inn)) / 2
wrdata sag_bias.txt v(vdd) ilna_ua vcm v(xrx.xtrim.a0) v(xrx.xtrim.b0) v(xrx.xtrim.a1) v(xrx.xtrim.b1) v(xrx.xtrim.a2) v(xrx.xtrim.b2) v(xrx.xtrim.a3) v(xrx.xtrim.b3) v(xrx.xtrim.a4) v(xrx.xtrim.b4) v(xrx.xtrim.a5) v(xrx.xtrim.b5) v(xrx.xtrim.a6) v(xrx.xtrim.b6)
.endc
.end
