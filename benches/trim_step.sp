Kapnor trim step: a bit turned off through the bank's own input, resonance read part-way (design review R28, R38)
.include netlist/kapnor_rx.spice

vvdd vdd 0 {vdd}
vpd pd 0 0

* coil with no emf in the transient; vemf carries the search's AC only
vemf inn e1 dc 0 ac 1
rcoil e1 c1 0.158
lcoil c1 inp 32.5n

* AC test current into the node, for its capacitance with the coil removed
iinj inn inp dc 0 ac 0

* LO off, 50 ohm a side; blanking low
rlop lop 0 50
rlon lon 0 50
vblank tx_blank 0 0

* trim pins: the search sets their dc levels; each transient sets every pin's pwl, the
* stepped bit's with a 2 ns fall. They drive only the bank's input inverters.
vtrim0 trim0 0 dc 0 pwl(0 0 1 0)
vtrim1 trim1 0 dc 0 pwl(0 0 1 0)
vtrim2 trim2 0 dc 0 pwl(0 0 1 0)
vtrim3 trim3 0 dc 0 pwl(0 0 1 0)
vtrim4 trim4 0 dc 0 pwl(0 0 1 0)
vtrim5 trim5 0 dc 0 pwl(0 0 1 0)
vtrim6 trim6 0 dc 0 pwl(0 0 1 0)

cifp ifp 0 1p
cifn ifn 0 1p
.include benches/lib/cal_idle.inc
xrx inp inn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 trim6 tx_blank pd cal busy osc_en clk_lo clk_if ready
+ vdd 0 kapnor_rx

* Bench only: holds for the resonance part-way through the step, as in benches/wake.sp.
* Each slow node (the bank's mid-points, both node terminals and the stepped bit's
* switch gate) can be held at its level from the transient through a resistor that is
* 1e18 ohm (open) except while the capacitance is taken, and a 1e12 H choke that is
* open at 123 MHz.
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
vhp hp 0 0
rhp hp jp 1e18
lhp jp inp 1e12
vhn hn 0 0
rhn hn jn 1e18
lhn jn inn 1e12
vhg0 hg0 0 0
rhg0 hg0 jg0 1e18
lhg0 jg0 xrx.xtrim.g0 1e12
vhg6 hg6 0 0
rhg6 hg6 jg6 1e18
lhg6 jg6 xrx.xtrim.g6 1e12

.control
set num_threads=1
.include benches/lib/trim_search.inc
echo "code = $&code"
set code_found = "$&const.code"
set pin_level = $ts_vsup

* the stepped bits: the range bit and the smallest. Values that outlive an analysis are
* kept as strings, since each analysis starts a plot of its own
foreach step_bit 6 0
  let weight = 2^$step_bit
  let on_now = floor($code_found / weight) - 2 * floor($code_found / (2 * weight))
  let code_start = $code_found + (1 - on_now) * weight
  let code_end = code_start - weight
  let code_flip = code_end + 1 - 2 * (code_end - 2 * floor(code_end / 2))
  set code_start = "$&code_start"
  set code_end = "$&code_end"
  set code_flip = "$&code_flip"
  echo "bit $step_bit: code $code_start to $code_end"

  * the final state, from an operating point at the end code: the node's capacitance with
  * the coil removed, and the LSB as bit 0's own step there
  alter rcoil 1e12
  alter vemf acmag = 0
  alter iinj acmag = 1
  let code = $code_end
  .include benches/lib/trim_pins.inc
  ac lin 1 123e6 123e6
  let c_now = imag(1 / v(inp, inn)) / (2 * pi * 123e6)
  set ac_plot = $curplot
  setplot const
  let c_final = {$ac_plot}.c_now
  setplot $ac_plot
  let code = $code_flip
  .include benches/lib/trim_pins.inc
  ac lin 1 123e6 123e6
  let c_now = imag(1 / v(inp, inn)) / (2 * pi * 123e6)
  set ac_plot = $curplot
  setplot const
  let c_lsb = abs({$ac_plot}.c_now - c_final)
  setplot $ac_plot
  let c_final_pf = const.c_final * 1e12
  let c_lsb_pf = const.c_lsb * 1e12
  echo "final $step_bit $code_end $&c_final_pf $&c_lsb_pf" > trim_step_bit{$step_bit}_final.txt

  * the transient with the coil in place: every pin at the start code (its dc level too,
  * which the transient's operating point takes), the stepped bit falling at 100 ns in 2 ns
  alter rcoil 0.158
  alter iinj acmag = 0
  alter vemf acmag = 1
  let code = $code_start
  .include benches/lib/trim_pins.inc
  foreach pin 0 1 2 3 4 5 6
    let pin_v = (floor($code_start / 2^$pin) - 2 * floor($code_start / 2^($pin + 1))) * $pin_level
    if $pin = $step_bit
      alter @vtrim{$pin}[pwl] = [ 0 $&pin_v 100n $&pin_v 102n 0 ]
    else
      alter @vtrim{$pin}[pwl] = [ 0 $&pin_v 1 $&pin_v ]
    end
  end
  save v(inp) v(inn) v(xrx.xtrim.oe) i(vtrim{$step_bit})
  foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 g0 g6
    save v(xrx.xtrim.$n)
  end
  tran 0.5n 2.1u 0 1n
  set tran_plot = $curplot
  let vcm = (v(inp) + v(inn)) / 2
  wrdata trim_step_bit{$step_bit}_tran.txt v(xrx.xtrim.a{$step_bit}) v(xrx.xtrim.b{$step_bit}) vcm v(xrx.xtrim.oe)

  * the input's charge over its swing, from 1 ns before the edge to 30 ns after it
  meas tran q_in integ i(vtrim{$step_bit}) from=99n to=130n
  let c_in = abs(q_in) / $pin_level
  echo "input $step_bit $&c_in" > trim_step_bit{$step_bit}_input.txt

  * the capacitance part-way: every mid-point, both node terminals and the stepped bit's
  * switch gate held at their levels from the transient, the pins at the end code
  alter rcoil 1e12
  alter vemf acmag = 0
  alter iinj acmag = 1
  echo "samples $step_bit" > trim_step_bit{$step_bit}_samples.txt
  foreach after 25 50 75 100 125 150 175 200 225 250 275 300 325 350 375 400 425 450 475 500 550 600 700 800 1000 1500 2000
    setplot $tran_plot
    let at_s = 100e-9 + $after * 1e-9
    foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6
      meas tran held find v(xrx.xtrim.$n) at=$&at_s
      alter vh$n dc = $&held
      alter rh$n = 1
    end
    meas tran held find v(inp) at=$&at_s
    alter vhp dc = $&held
    alter rhp = 1
    meas tran held find v(inn) at=$&at_s
    alter vhn dc = $&held
    alter rhn = 1
    meas tran held find v(xrx.xtrim.g{$step_bit}) at=$&at_s
    alter vhg{$step_bit} dc = $&held
    alter rhg{$step_bit} = 1
    let code = $code_end
    .include benches/lib/trim_pins.inc
    ac lin 1 123e6 123e6
    let off_lsb = (imag(1 / v(inp, inn)) / (2 * pi * 123e6) - const.c_final) / const.c_lsb
    echo "sample $step_bit $after $&off_lsb" >> trim_step_bit{$step_bit}_samples.txt
    foreach n a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 p n g{$step_bit}
      alter rh$n = 1e18
    end
  end
  alter rcoil 0.158
  alter iinj acmag = 0
  alter vemf acmag = 1
end
.endc
.end
