Kapnor core_noise: differential input-referred noise of the drawn core at 123 MHz, mixer input as load
* the core alone: LNA, interstage wiring and gain stage, output taken at the gain stage
* bias pins from 10 uA bench sources (the bias cell stands in at the level above)
vvdd vdd 0 {vdd}
vpd pd 0 0
ibl vdd ib_lna 10u
ibc vdd ib_cas 10u
ibg vdd ib_gain 10u

* differential ideal drive at the gates; 0 V DC, the LNA's own gate bias keeps the DC
vin inp inn dc 0 ac 1

* the core, its LNA common-mode loop closed by a wire as in kapnor_rx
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
ac lin 1 123e6 123e6
let core_gain_db = db(v(gp, gn) / v(inp, inn))
echo "core_gain_db = $&core_gain_db"
noise v(gp, gn) vin lin 1 123e6 123e6
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
