Kapnor model parameters: the mixer alone; its RF and LO admittances and gm with the quad steered, its conversion and output admittance with the LO running
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* the mixer, biased by kapnor_bias; its common-mode loop closed as in kapnor_rx
vvdd vdd 0 {vdd}
vpd pd 0 0
xbias ib_lna ib_cas ib_gain ib_mix ib_lpf ib_trim ib_osc pd vdd 0 kapnor_bias
xmix rfp rfn lop lon outp outn cmfb cmfb ib_mix pd vdd 0 kapnor_mixer

* RF pins driven straight: they meet only the coupling MIMs, which the kit models as bare
* capacitors, so their DC level is free
vrfp rfp 0 dc 0 ac 0 sin(0 0 123e6)
vrfn rfn 0 dc 0 ac 0 sin(0 0 123e6)

* IF outputs: a source behind 10 nF a side, an AC short while its AC is 0
voutp soutp 0 dc 0 ac 0 sin(0 0 5e6)
voutn soutn 0 dc 0 ac 0 sin(0 0 5e6)
coutp soutp outp 10n
coutn soutn outn 10n

* bench LO: 118 MHz, 0.4 V peak a side behind 50 ohm; off for the AC runs
vlop lo1 0 dc 0 ac 0 sin(0 0 118e6 0 0 0)
vlon lo2 0 dc 0 ac 0 sin(0 0 118e6 0 0 180)
rlop lo1 lop 50
rlon lo2 lon 50

* the switch gates steered by a floating 0.8 V, their common mode the mixer's own;
* opened by a 1e15 ohm resistor for the LO's admittance and the conversion
vsw xmix.lgp sw1 dc 0.8
rsw sw1 xmix.lgn 1e-3

.control
set num_threads=1
op

* RF driven, the IF shorted, the quad steered: the RF input admittance and the RF pair's
* transconductance through the quad (port currents are -i(source))
alter vrfp acmag = 0.5
alter vrfn acmag = -0.5
ac lin 1 123e6 123e6
let vd = v(rfp) - v(rfn)
let y = -(i(vrfp) - i(vrfn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block mix_y11 $&re $&im"
let y = (i(voutp) - i(voutn)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block mix_y21 $&re $&im"
alter vrfp acmag = 0
alter vrfn acmag = 0

* the LO pins' admittance at 118 MHz, the gates free
alter rsw 1e15
alter vlop acmag = 0.5
alter vlon acmag = -0.5
ac lin 1 118e6 118e6
let vd = v(lop) - v(lon)
let y = -(i(vlop) - i(vlon)) / 2 / vd
let re = real(y)
let im = imag(y)
echo "block mix_ylo $&re $&im"
alter vlop acmag = 0
alter vlon acmag = 0

* conversion: the bench LO running, 1 mV of RF at 123 MHz, the IF shorted; the IF current
* at 5 MHz, the RF and the LO at the pins, over the last microsecond (whole cycles of each)
alter @vlop[sin] = [ 0 0.4 118e6 0 0 0 ]
alter @vlon[sin] = [ 0 0.4 118e6 0 0 180 ]
alter @vrfp[sin] = [ 0 0.5m 123e6 ]
alter @vrfn[sin] = [ 0 -0.5m 123e6 ]
tran 0.05n 1.5u 0.5u
linearize v(rfp) v(rfn) v(lop) v(lon) i(voutp) i(voutn)
let wt = 2 * pi * 123e6 * time
let x = v(rfp) - v(rfn)
let re = 2 * mean(x * cos(wt))
let im = 2 * mean(x * sin(wt))
echo "block conv_rf $&re $&im"
let wt = 2 * pi * 118e6 * time
let x = v(lop) - v(lon)
let re = 2 * mean(x * cos(wt))
let im = 2 * mean(x * sin(wt))
echo "block conv_lo $&re $&im"
let wt = 2 * pi * 5e6 * time
let x = (i(voutp) - i(voutn)) / 2
let re = 2 * mean(x * cos(wt))
let im = 2 * mean(x * sin(wt))
echo "block conv_if $&re $&im"

* the output admittance at 5 MHz with the LO running and the RF grounded: while the LO
* crosses, both halves of the quad join the outputs, so the steered quad's admittance
* is not the IF's
alter @vrfp[sin] = [ 0 0 123e6 ]
alter @vrfn[sin] = [ 0 0 123e6 ]
alter @voutp[sin] = [ 0 0.5m 5e6 ]
alter @voutn[sin] = [ 0 -0.5m 5e6 ]
tran 0.05n 1.5u 0.5u
linearize v(outp) v(outn) i(voutp) i(voutn)
let wt = 2 * pi * 5e6 * time
let x = v(outp) - v(outn)
let vc = 2 * mean(x * cos(wt))
let vs = 2 * mean(x * sin(wt))
let x = -(i(voutp) - i(voutn)) / 2
let ic = 2 * mean(x * cos(wt))
let is = 2 * mean(x * sin(wt))
let vif = vc - j(vs)
let y = (ic - j(is)) / vif
let re = real(y)
let im = imag(y)
echo "block mix_y22 $&re $&im"
.endc
.end
