Kapnor model parameters: the low-pass and its followers alone, at 5 MHz
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* the low-pass, biased by kapnor_bias
vvdd vdd 0 {vdd}
vpd pd 0 0
xbias ib_lna ib_cas ib_gain ib_mix ib_lpf ib_trim ib_osc pd vdd 0 kapnor_bias
xlpf inp inn outp outn ib_lpf vdd 0 kapnor_lpf

* inputs driven straight at the mixer's output common mode, vref = 0.6 VDD (kapnor_mixer's
* divider); only the series poly carries it, into the MIMs
vinp inp 0 dc {0.6 * vdd} ac 0
vinn inn 0 dc {0.6 * vdd} ac 0

* outputs: a source behind 10 nF a side, opened by a 1e15 ohm resistor while the input
* is driven
voutp soutp 0 dc 0 ac 0
voutn soutn 0 dc 0 ac 0
routp soutp soutp1 1e15
routn soutn soutn1 1e15
coutp soutp1 outp 10n
coutn soutn1 outn 10n

.control
set num_threads=1
op

* input driven, outputs open: the series poly, the shunt at the pole node, the followers
alter vinp acmag = 0.5
alter vinn acmag = -0.5
ac lin 1 5e6 5e6
let vd = v(inp) - v(inn)
let vf = v(xlpf.fp) - v(xlpf.fn)
let id = -(i(vinp) - i(vinn)) / 2
let y = (vd - vf) / id
let re = real(y)
let im = imag(y)
echo "block lpf_z_series $&re $&im"
let y = id / vf
let re = real(y)
let im = imag(y)
echo "block lpf_y_shunt $&re $&im"
let y = v(outp, outn) / vf
let re = real(y)
let im = imag(y)
echo "block lpf_buf $&re $&im"
alter vinp acmag = 0
alter vinn acmag = 0

* outputs driven, inputs grounded: the followers' output admittance
alter routp 1e-3
alter routn 1e-3
alter voutp acmag = 0.5
alter voutn acmag = -0.5
ac lin 1 5e6 5e6
let vd = v(outp) - v(outn)
let y = -(i(voutp) - i(voutn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block lpf_y22 $&re $&im"
.endc
.end
