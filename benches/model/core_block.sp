Kapnor model parameters: the core alone (LNA and gain stage), y-parameters at 123 MHz
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* the core, biased by kapnor_bias; the LNA's common-mode loop closed as in kapnor_rx
vvdd vdd 0 {vdd}
vpd pd 0 0
xbias ib_lna ib_cas ib_gain ib_mix ib_lpf ib_trim ib_osc pd vdd 0 kapnor_bias
xcore inp inn outp outn lcm lcm ib_lna ib_cas ib_gain pd vdd 0 kapnor_core

* ports: a source behind 10 nF on each side (0.13 ohm at 123 MHz), an AC short while its
* AC is 0; the DC stays the core's own. Each source's current is the port's current.
vinp sinp 0 dc 0 ac 0 sin(0 0 123e6)
vinn sinn 0 dc 0 ac 0 sin(0 0 123e6)
cinp sinp inp 10n
cinn sinn inn 10n
vlnap slnap 0 dc 0 ac 0 sin(0 0 123e6)
vlnan slnan 0 dc 0 ac 0 sin(0 0 123e6)
clnap slnap xcore.lnap 10n
clnan slnan xcore.lnan 10n
voutp soutp 0 dc 0 ac 0
voutn soutn 0 dc 0 ac 0
coutp soutp outp 10n
coutn soutn outn 10n

* the gain pair's gates, shorted only to split the LNA's load from the gain stage's
* input: opened by a 1e15 ohm resistor. xgain_gp and xgain_gn are their names in the
* core's extraction; on the core's schematic (--schematic) they do not exist and the deck fails
vgp sgp 0 0
vgn sgn 0 0
rgp sgp sgp1 1e15
rgn sgn sgn1 1e15
cgp sgp1 xcore.xgain_gp 10n
cgn sgn1 xcore.xgain_gn 10n

.control
set num_threads=1
op

* LNA driven, its output and the gain stage's output shorted: its input admittance and
* short-circuit transconductance (port currents are -i(source))
alter vinp acmag = 0.5
alter vinn acmag = -0.5
ac lin 1 123e6 123e6
let vd = v(inp) - v(inn)
let y = -(i(vinp) - i(vinn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block lna_y11 $&re $&im"
let y = (i(vlnap) - i(vlnan)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block lna_y21 $&re $&im"
alter vinp acmag = 0
alter vinn acmag = 0

* the LNA's output node driven, the LNA's input and the gain stage's output shorted:
* the node's whole admittance, the gain stage's transconductance, the LNA's reverse
alter vlnap acmag = 0.5
alter vlnan acmag = -0.5
ac lin 1 123e6 123e6
let vd = v(xcore.lnap) - v(xcore.lnan)
let y = -(i(vlnap) - i(vlnan)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block mid_y $&re $&im"
let y = (i(voutp) - i(voutn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block gain_y21 $&re $&im"
let y = (i(vinp) - i(vinn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block lna_y12 $&re $&im"

* the same with the gain pair's gates shorted: what flows on into the gates is the
* gain stage's, the rest the LNA's load
alter rgp 1e-3
alter rgn 1e-3
ac lin 1 123e6 123e6
let vd = v(xcore.lnap) - v(xcore.lnan)
let y = -(i(vlnap) - i(vlnan)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block mid_y_gates $&re $&im"
let y = (i(vgp) - i(vgn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block gate_y $&re $&im"
alter rgp 1e15
alter rgn 1e15
alter vlnap acmag = 0
alter vlnan acmag = 0

* the gain stage's output driven, its input shorted
alter voutp acmag = 0.5
alter voutn acmag = -0.5
ac lin 1 123e6 123e6
let vd = v(outp) - v(outn)
let y = -(i(voutp) - i(voutn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block gain_y22 $&re $&im"
let y = (i(vlnap) - i(vlnan)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block gain_y12 $&re $&im"
alter voutp acmag = 0
alter voutn acmag = 0

* large signal: each stage driven at three amplitudes with its output shorted, the
* fundamentals of its drive and of its short-circuit current over the last ten periods
foreach amp 1m 48m 150m
  let half = $amp / 2
  let nhalf = -half
  alter @vinp[sin] = [ 0 $&half 123e6 ]
  alter @vinn[sin] = [ 0 $&nhalf 123e6 ]
  tran 0.1n 180n 98.6992n
  linearize v(inp) v(inn) i(vlnap) i(vlnan)
  let wt = 2 * pi * 123e6 * time
  let x = v(inp) - v(inn)
  let c = 2 * mean(x * cos(wt))
  let s = 2 * mean(x * sin(wt))
  echo "block lna_in_$amp $&c $&s"
  let x = (i(vlnap) - i(vlnan)) / 2
  let c = 2 * mean(x * cos(wt))
  let s = 2 * mean(x * sin(wt))
  echo "block lna_isc_$amp $&c $&s"
end
alter @vinp[sin] = [ 0 0 123e6 ]
alter @vinn[sin] = [ 0 0 123e6 ]
foreach amp 10m 100m 400m
  let half = $amp / 2
  let nhalf = -half
  alter @vlnap[sin] = [ 0 $&half 123e6 ]
  alter @vlnan[sin] = [ 0 $&nhalf 123e6 ]
  tran 0.1n 180n 98.6992n
  linearize v(xcore.lnap) v(xcore.lnan) i(voutp) i(voutn)
  let wt = 2 * pi * 123e6 * time
  let x = v(xcore.lnap) - v(xcore.lnan)
  let c = 2 * mean(x * cos(wt))
  let s = 2 * mean(x * sin(wt))
  echo "block gain_in_$amp $&c $&s"
  let x = (i(voutp) - i(voutn)) / 2
  let c = 2 * mean(x * cos(wt))
  let s = 2 * mean(x * sin(wt))
  echo "block gain_isc_$amp $&c $&s"
end
.endc
.end
