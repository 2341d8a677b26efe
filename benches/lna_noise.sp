Kapnor lna_noise: LNA input-referred differential noise at 123 MHz, gain stage as its load
* bias pins from 10 uA bench sources (the bias cell stands in later)
vvdd vdd 0 {vdd}
vpd pd 0 0
ibl vdd ib_lna 10u
ibc vdd ib_cas 10u
ibg vdd ib_gain 10u

* differential ideal drive at the gates; 0 V DC, the LNA's own gate bias keeps the DC
vin inp inn dc 0 ac 1

* LNA and gain stage as drawn, CM loop closed by a wire as in kapnor_rx
xcore inp inn gp gn cm cm ib_lna ib_cas ib_gain pd vdd 0 kapnor_core

* mixer RF input as load: 1 pF AC coupling into 50 fF a side, 100 k bias (bench model)
cmp gp mp 1p
cmn gn mn 1p
cmp2 mp 0 50f
cmn2 mn 0 50f
rmp mp 0 100k
rmn mn 0 100k

.control
set num_threads=1
op
* the core is its flat extraction: M1P and M1N are 80 fingers each, read at one finger as
* Magic numbered them (tests/test_core_probes.py holds the names to their nets):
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
