Kapnor LO squarer: clk_lo's duty cycle from the bench LO, and the LO pins' capacitance on and off
* the LO as the receiver's bench drives it: 118 MHz, 0.4 V peak a side behind 50 ohm, no DC
vvdd vdd 0 {vdd}
vlop lo1 0 dc 0 ac 1 sin(0 0.4 118e6 0 0 0)
vlon lo2 0 dc 0 ac 1 180 sin(0 0.4 118e6 0 0 180)
rlop lo1 lop 50
rlon lo2 lon 50

* the mixer's LO input shares the pins in the receiver: its 0.9 pF coupling with the quad's
* gates and their wiring reads 180 to 355 fF a pin at 118 MHz (AC on the whole receiver less
* the squarer, ff_hot to ss_cold); 300 fF stands in for it, 1% of the LO's amplitude behind
* 50 ohm. The pins' capacitance below is the squarer's alone, read through the two ammeters
clmp lop 0 300f
clmn lon 0 300f
vilop lop sqp 0
vilon lon sqn 0

* cal from a logic output: 1 kohm and 0.2 ns edges; busy low (the logic is idle)
vcal calsrc 0 0
rcal calsrc cal 1k
vbusy busy 0 0

* clk_lo drives a logic input
cclk clk_lo 0 10f

xlosq sqp sqn cal busy clk_lo vdd 0 kapnor_losq

.control
set num_threads=1
* supply level for cal high
op
let vsup = v(vdd)
set vsup = "$&vsup"

* each pin's capacitance at 118 MHz, Im(I / V) / omega, with the squarer off, then on (cal
* high: the operating point puts its inputs at their own switching level, where the first
* inverter's gain and so its Miller capacitance are the largest)
ac lin 1 118e6 118e6
let c_lop = imag(vilop#branch / v(lop)) / (2 * pi * 118e6) * 1e15
let c_lon = imag(vilon#branch / v(lon)) / (2 * pi * 118e6) * 1e15
echo "lop_cap_off_ff = $&c_lop"
echo "lon_cap_off_ff = $&c_lon"
let c_max = max(c_lop, c_lon)
set cap_off = "$&c_max"
alter vcal dc = $vsup
ac lin 1 118e6 118e6
let c_lop = imag(vilop#branch / v(lop)) / (2 * pi * 118e6) * 1e15
let c_lon = imag(vilon#branch / v(lon)) / (2 * pi * 118e6) * 1e15
echo "lop_cap_on_ff = $&c_lop"
echo "lon_cap_on_ff = $&c_lon"
let c_max = max(max(c_lop, c_lon), $cap_off)
echo "pin_cap_ff = $&c_max"

* the squarer turned on by cal at 10 ns, from its off state, with the LO running: 600 ns at
* a 5 ps step (0.06% of the LO period), of which scripts/losq.py judges every cycle after 200 ns
alter vcal dc = 0
alter @vcal[pwl] = [ 0 0 10n 0 10.2n $vsup ]
save v(clk_lo) v(vdd) v(lo1) v(lop) v(lon) i(vilop) i(vilon) i(vvdd)
tran 5p 600n 0 5p
wrdata losq_tran.txt v(clk_lo) v(vdd) v(lo1) v(lop) v(lon) i(vilop) i(vilon)
meas tran idd_on avg i(vvdd) from=200n to=600n
let idd_on_ua = -idd_on * 1e6
echo "idd_on_ua = $&idd_on_ua"
.endc
.end
