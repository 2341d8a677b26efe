Kapnor wake: the rail ramps from 0 V to the corner's level in 1 us and in 100 us, no RF (design review, R8)
.include netlist/kapnor_rx.spice

* rail: the corner's level for the operating point and the trim search; the
* ramp from 0 V for each transient (its length altered between the two runs)
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vpd pd 0 0

* coil with no emf in the transient; vemf carries the search's AC only
vemf inn e1 dc 0 ac 1
rcoil e1 c1 0.158
lcoil c1 inp 32.5n

* LO off, 50 ohm a side; blanking low
rlop lop 0 50
rlon lon 0 50
vblank tx_blank 0 0

* trim pins: code found by the search, on level following the rail as it moves
.include benches/lib/trim_rail.inc

cifp ifp 0 1p
cifn ifn 0 1p
.include benches/lib/cal_idle.inc
xrx inp inn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 trim6 tx_blank pd cal busy osc_en clk_lo clk_if ready
+ vdd 0 kapnor_rx

* Bench only: holds for alpha part-way through the wake. Each slow node (the
* bank's mid-points and the node's DC) can be held at its level from the
* transient through a resistor that is 1e18 ohm (open) except while alpha is
* taken, and a 1e12 H choke that is open at 123 MHz, so the AC sees the bank
* as it was at that moment with the fast parts of the circuit in equilibrium.
* Over a 5 ms run an open hold passes under 1e-14 A.
vha0 ha0 0 0
rha0 ha0 ja0 1e18
lha0 ja0 xrx.xtrim.a0 1e12
vhb0 hb0 0 0
rhb0 hb0 jb0 1e18
lhb0 jb0 xrx.xtrim.b0 1e12
vha1 ha1 0 0
rha1 ha1 ja1 1e18
lha1 ja1 xrx.xtrim.a1 1e12
vhb1 hb1 0 0
rhb1 hb1 jb1 1e18
lhb1 jb1 xrx.xtrim.b1 1e12
vha2 ha2 0 0
rha2 ha2 ja2 1e18
lha2 ja2 xrx.xtrim.a2 1e12
vhb2 hb2 0 0
rhb2 hb2 jb2 1e18
lhb2 jb2 xrx.xtrim.b2 1e12
vha3 ha3 0 0
rha3 ha3 ja3 1e18
lha3 ja3 xrx.xtrim.a3 1e12
vhb3 hb3 0 0
rhb3 hb3 jb3 1e18
lhb3 jb3 xrx.xtrim.b3 1e12
vha4 ha4 0 0
rha4 ha4 ja4 1e18
lha4 ja4 xrx.xtrim.a4 1e12
vhb4 hb4 0 0
rhb4 hb4 jb4 1e18
lhb4 jb4 xrx.xtrim.b4 1e12
vha5 ha5 0 0
rha5 ha5 ja5 1e18
lha5 ja5 xrx.xtrim.a5 1e12
vhb5 hb5 0 0
rhb5 hb5 jb5 1e18
lhb5 jb5 xrx.xtrim.b5 1e12
vha6 ha6 0 0
rha6 ha6 ja6 1e18
lha6 ja6 xrx.xtrim.a6 1e12
vhb6 hb6 0 0
rhb6 hb6 jb6 1e18
lhb6 jb6 xrx.xtrim.b6 1e12
vhcm hcm 0 0
rhcm hcm jcm 1e18
lhcm jcm inp 1e12

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"

* the settled state at the corner's level, with the code found: the levels
* the post measures the wake against
op
set fin_plot = $curplot
.include benches/lib/lna_current.inc
let vcm = (v(inp) + v(inn)) / 2
foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6
  let mid_$n = v(xrx.xtrim.$n)
end
let code_found = const.code
ac lin 1 123e6 123e6
let alpha_now = mag(v(inp, inn))
set alpha_now = "$&alpha_now"
setplot $fin_plot
let alpha_settled = $alpha_now
print code_found alpha_settled ilna_ua vcm mid_a0 mid_b0 mid_a1 mid_b1 mid_a2 mid_b2 mid_a3 mid_b3 mid_a4 mid_b4 mid_a5 mid_b5 mid_a6 mid_b6 > wake_final.txt

* the wake itself: every node at 0 V, the rail ramps in 1 us, then in 100 us
save v(inp) v(inn) v(vdd)
* the LNA current: every input-pair finger of the extracted core (scripts/lna_probe.py)
.include benches/lib/lna_current_save.inc
foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6
  save v(xrx.xtrim.$n)
end
foreach ramp 1 100
  let ramp_s = $ramp * 1e-6
  alter @vvdd[pwl] = [ 0 0 $&ramp_s $ts_vsup ]
  tran 10n 5m 0 1u uic
  set tran_plot = $curplot
  .include benches/lib/lna_current.inc
  let vcm = (v(inp) + v(inn)) / 2
  wrdata wake_ramp{$ramp}.txt ilna_ua vcm v(xrx.xtrim.a0) v(xrx.xtrim.b0) v(xrx.xtrim.a1) v(xrx.xtrim.b1) v(xrx.xtrim.a2) v(xrx.xtrim.b2) v(xrx.xtrim.a3) v(xrx.xtrim.b3) v(xrx.xtrim.a4) v(xrx.xtrim.b4) v(xrx.xtrim.a5) v(xrx.xtrim.b5) v(xrx.xtrim.a6) v(xrx.xtrim.b6)

  * alpha part-way: the bank's mid-points and the node's DC held at their
  * levels at that time, the rest of the circuit at its operating point
  foreach at 10 30 100 300 1000 2000 3000
    setplot $tran_plot
    let at_s = $at * 1e-6
    foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6
      meas tran held find v(xrx.xtrim.$n) at=$&at_s
      alter vh$n dc = $&held
      alter rh$n = 1
    end
    meas tran held find v(inp) at=$&at_s
    alter vhcm dc = $&held
    alter rhcm = 1
    ac lin 1 123e6 123e6
    let alpha_then = mag(v(inp, inn))
    echo "alpha_{$at}us_ramp{$ramp} = $&alpha_then"
    foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 cm
      alter rh$n = 1e18
    end
  end
end
.endc
.end
