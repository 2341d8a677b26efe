Kapnor lna_noise: LNA input-referred differential noise at 123 MHz, gain stage and mixer as its load
* bias pins from 10 uA bench sources
vvdd vdd 0 {vdd}
vpd pd 0 0
ibl vdd ib_lna 10u
ibc vdd ib_cas 10u
ibg vdd ib_gain 10u
ibm vdd ib_mix 10u
ibp vdd ib_lpf 10u

* differential ideal drive at the gates; 0 V DC, the LNA's own gate bias keeps the DC
vin inp inn dc 0 ac 1

* LNA and gain stage as drawn, CM loop closed by a wire as in kapnor_rx
xcore inp inn gp gn cm cm ib_lna ib_cas ib_gain pd vdd 0 kapnor_core

* core to mixer wire estimate, as in kapnor_rx
cwrp gp 0 12f
cwrn gn 0 12f

* LO pins at 0 V behind 50 ohm: the quad sits balanced, as in benches/core_noise.sp
vlop lo1 0 0
vlon lo2 0 0
rlop lo1 lop 50
rlon lo2 lon 50

* mixer with its common-mode loop closed, then the low-pass, followers and IF load
xmix gp gn lop lon mixp mixn cmfb cmfb ib_mix pd vdd 0 kapnor_mixer
xlpf mixp mixn ifp ifn ib_lpf vdd 0 kapnor_lpf
cifp ifp 0 1p
cifn ifn 0 1p

.control
set num_threads=1
op
* the core is its flat extraction: M1P and M1N are 80 fingers each, read at one finger as
* Magic numbered them (tests/test_probes.py holds the names to their nets):
* probe xcore.x3 is xlna.xm1p, probe xcore.x2 is xlna.xm1n
let lna_ma = (@m.xcore.x3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.x2.msky130_fd_pr__nfet_01v8_lvt[id]) * 80 * 1e3
let gm1_ms = @m.xcore.x3.msky130_fd_pr__nfet_01v8_lvt[gm] * 80 * 1e3
echo "lna_ma = $&lna_ma"
echo "gm1_ms = $&gm1_ms"
ac lin 1 123e6 123e6
let lna_gain_db = db(v(xcore.lnap, xcore.lnan) / v(inp, inn))
echo "lna_gain_db = $&lna_gain_db"
noise v(xcore.lnap, xcore.lnan) vin lin 1 123e6 123e6
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
