Kapnor cal: the whole receiver calibrating itself, the logic through d_cosim in Icarus
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include netlist/kapnor_rx.spice

vvdd vdd 0 {vdd}

* coil with no emf: the oscillator's own kick starts the tank
rcoil inn c1 0.158
lcoil c1 inp 32.5n

* bench LO: 118 MHz, 0.4 V peak a side behind 50 ohm
vlop lo1 0 dc 0 sin(0 0.4 118e6 0 0 0)
vlon lo2 0 dc 0 sin(0 0.4 118e6 0 0 180)
rlop lo1 lop 50
rlon lo2 lon 50

* LED driver input as load
cifp ifp 0 1p
cifn ifn 0 1p

xrx inp inn lop lon ifp ifn trim0 trim1 trim2 trim3 trim4 trim5 trim6 tx_blank pd cal busy osc_en
+ clk_lo clk_if ready vdd 0 kapnor_rx

* the integrator's pins, 2 ns edges: reset released at 20 ns and cal raised at 200 ns, with
* the trim pins at 0 as at the operating point; auto rises at 1 us, once the bank follows
* the trial code, so the bank takes the result at the end without a step to 64 before
vrst rst_n 0 pwl(0 0 20n 0 22n {vdd})
vauto auto 0 pwl(0 0 1u 0 1.002u {vdd})
vcalp cal 0 pwl(0 0 200n 0 202n {vdd})
vpd pd 0 0
vblank tx_blank 0 0
vpin pin 0 0

* logic inputs: the receiver's clocks and ready level, and the pins, at half the rail
aclocks [clk_lo clk_if rst_n cal auto pd tx_blank ready pin pin pin pin pin pin pin]
+ [dclk dif drst dcal dauto dpd dblank dready dp6 dp5 dp4 dp3 dp2 dp1 dp0] bridge_in
.model bridge_in adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1p fall_delay = 1p)

* the calibration logic, compiled from rtl/ by scripts/cal.py into this run's folder
alogic [dclk dif drst dcal dauto dpd dblank dready dp6 dp5 dp4 dp3 dp2 dp1 dp0]
+ [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dosc dbusy ddone dstatus] cal_logic
.model cal_logic d_cosim simulation = "ivlng" sim_args = ["COSIM_VVP"]

* its outputs as an output cell drives them (0.3 ns edges): the bank's trim inputs, the
* oscillator's enable and the squarer's busy each take a gate of their own; done and
* status load a logic input each
aout [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dosc dbusy ddone dstatus]
+ [trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc_en busy done status] bridge_out
.model bridge_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 0.3n t_fall = 0.3n)
cdone done 0 10f
cstatus status 0 10f

* bench only: done delayed by 20 ns (1.0 V is reached 16 to 25 ns after done rises), so
* that the transient stops with the code after done in its record
rdone done done_late 1meg
cdone_late done_late 0 20f

.control
set num_threads=1
* the logic's events need no fine record: the output is kept on a 5 ns grid, while the
* solver's steps stay at STEP
set wr_singlescale
set wr_vecnames
option interp
* KLU takes about a tenth off this transient
option klu
save v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(done) v(status)
+ v(osc_en) v(cal) v(done_late)
+ v(xrx.xtrim.a0) v(xrx.xtrim.b0) v(xrx.xtrim.a1) v(xrx.xtrim.b1) v(xrx.xtrim.a2) v(xrx.xtrim.b2)
+ v(xrx.xtrim.a3) v(xrx.xtrim.b3) v(xrx.xtrim.a4) v(xrx.xtrim.b4) v(xrx.xtrim.a5) v(xrx.xtrim.b5)
+ v(xrx.xtrim.a6) v(xrx.xtrim.b6)
* a calibration that has not ended by TSTOP fails the bench
stop when v(done_late) > 1.0
tran 5n TSTOP 0 STEP
let half = v(vdd)[0] / 2
meas tran t_cal when v(cal) = $&half rise = 1
meas tran t_done when v(done) = $&half rise = 1
wrdata cal_tran.txt v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(done) v(status)
+ v(osc_en)
+ v(xrx.xtrim.a0) v(xrx.xtrim.b0) v(xrx.xtrim.a1) v(xrx.xtrim.b1) v(xrx.xtrim.a2) v(xrx.xtrim.b2)
+ v(xrx.xtrim.a3) v(xrx.xtrim.b3) v(xrx.xtrim.a4) v(xrx.xtrim.b4) v(xrx.xtrim.a5) v(xrx.xtrim.b5)
+ v(xrx.xtrim.a6) v(xrx.xtrim.b6)
echo "cal_tran t_cal $&t_cal"
echo "cal_tran t_done $&t_done"
echo "cal_tran vdd $&half"
rusage all
.endc
.end
