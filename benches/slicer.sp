Kapnor IF slicer: clk_if's edges against the IF at the lowest and highest IF and amplitude, and the IF pins' capacitance
* The IF as the followers give it during a calibration, each side: its common mode, half the
* differential sine (phase -90 degrees: its upward crossings fall a quarter period after each
* whole microsecond), 1 mV of LO residue at 118 MHz (the whole receiver shows at most 0.25 mV
* there with the tank oscillating), and a common-mode swing at twice the IF (about 0.1 V at
* the large amplitudes the oscillation gives); then the followers' output resistance, about
* 0.5 kohm, and the LED driver's 1 pF a side. Each case sets the sines' amplitude and
* frequency and the common mode below.
vvdd vdd 0 {vdd}
vcm cm 0 dc 0.9
vdp sp cm dc 0 ac 0.5 sin(0 0.015 0.5e6 0 0 -90)
vdn sn cm dc 0 ac 0.5 180 sin(0 -0.015 0.5e6 0 0 -90)
vrp sp2 sp dc 0 sin(0 1m 118e6 0 0 0)
vrn sn2 sn dc 0 sin(0 -1m 118e6 0 0 0)
vwp ep sp2 dc 0 sin(0 0 1e6 0 0 0)
vwn en sn2 dc 0 sin(0 0 1e6 0 0 0)
rop ep ifp 500
ron en ifn 500
cifp ifp 0 1p
cifn ifn 0 1p

* ammeters: the current into the slicer alone
viifp ifp slp 0
viifn ifn sln 0

* cal from a logic output: 1 kohm and 0.2 ns edges
vcal calsrc 0 0
rcal calsrc cal 1k

* clk_if drives a logic input
cclk clk_if 0 10f

xslicer slp sln cal clk_if vdd 0 kapnor_slicer

.control
set num_threads=1
op
let vsup = v(vdd)
set vsup = "$&vsup"

* each pin's capacitance, Im(I / V) / omega, at the lowest IF, the receiver's 5 MHz and the
* highest IF, with the slicer off (as while the receiver listens), then on (cal high; at
* the operating point its inputs sit balanced between its two states)
let c_max = 0
set cap_max = "$&c_max"
foreach state 0 1
  if $state = 1
    alter vcal dc = $vsup
  end
  foreach freq 0.5e6 5e6 16e6
    ac lin 1 $freq $freq
    let c_ifp = imag(viifp#branch / v(ifp)) / (2 * pi * $freq) * 1e15
    let c_ifn = imag(viifn#branch / v(ifn)) / (2 * pi * $freq) * 1e15
    echo "cap_cal{$state}_f{$freq} ifp $&c_ifp fF, ifn $&c_ifn fF"
    let c_max = max(max(c_ifp, c_ifn), $cap_max)
    set cap_max = "$&c_max"
  end
end
echo "pin_cap_ff = $cap_max"

* the four cases, each a transient from the slicer off with cal rising at 10 ns;
* scripts/slicer.py counts clk_if's edges from 2 us on
alter vcal dc = 0
alter @vcal[pwl] = [ 0 0 10n 0 10.2n $vsup ]
save v(sp) v(sn) v(clk_if) v(vdd) i(vvdd)
foreach case 1 2 3 4
  if $case = 1
    * low_if_small: 0.5 MHz, 30 mV differential peak, common mode at 0.4 V
    alter vcm dc = 0.4
    alter @vdp[sin] = [ 0 0.015 0.5e6 0 0 -90 ]
    alter @vdn[sin] = [ 0 -0.015 0.5e6 0 0 -90 ]
    alter @vwp[sin] = [ 0 0 1e6 0 0 0 ]
    alter @vwn[sin] = [ 0 0 1e6 0 0 0 ]
    set name = low_if_small
  end
  if $case = 2
    * low_if_large: 0.5 MHz, 1.2 V differential peak, common mode at VDD / 2 with 0.1 V at 1 MHz
    let level = $vsup / 2
    alter vcm dc = $&level
    alter @vdp[sin] = [ 0 0.6 0.5e6 0 0 -90 ]
    alter @vdn[sin] = [ 0 -0.6 0.5e6 0 0 -90 ]
    alter @vwp[sin] = [ 0 0.1 1e6 0 0 0 ]
    alter @vwn[sin] = [ 0 0.1 1e6 0 0 0 ]
    set name = low_if_large
  end
  if $case = 3
    * high_if_small: 16 MHz, 30 mV differential peak, common mode at VDD - 0.4 V
    let level = $vsup - 0.4
    alter vcm dc = $&level
    alter @vdp[sin] = [ 0 0.015 16e6 0 0 -90 ]
    alter @vdn[sin] = [ 0 -0.015 16e6 0 0 -90 ]
    alter @vwp[sin] = [ 0 0 32e6 0 0 0 ]
    alter @vwn[sin] = [ 0 0 32e6 0 0 0 ]
    set name = high_if_small
  end
  if $case = 4
    * high_if_large: 16 MHz, 1.2 V differential peak, common mode at VDD / 2 with 0.1 V at 32 MHz
    let level = $vsup / 2
    alter vcm dc = $&level
    alter @vdp[sin] = [ 0 0.6 16e6 0 0 -90 ]
    alter @vdn[sin] = [ 0 -0.6 16e6 0 0 -90 ]
    alter @vwp[sin] = [ 0 0.1 32e6 0 0 0 ]
    alter @vwn[sin] = [ 0 0.1 32e6 0 0 0 ]
    set name = high_if_large
  end
  * 8 us holds three periods of 0.5 MHz after 2 us, 3 us sixteen of 16 MHz; the 0.1 ns step
  * puts 85 points on a period of the LO residue
  if $case < 3
    tran 0.1n 8.05u 0 0.1n
  else
    tran 0.1n 3.05u 0 0.1n
  end
  let vid = v(sp) - v(sn)
  wrdata slicer_{$name}.txt vid v(clk_if) v(vdd)
  meas tran idd_on avg i(vvdd) from=2u to=3u
  let idd_ua = -idd_on * 1e6
  echo "{$name}_idd_ua = $&idd_ua"
end
.endc
.end
