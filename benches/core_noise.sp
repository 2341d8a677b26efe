Kapnor core_noise: differential input-referred noise of the drawn core at 123 MHz, mixer as load
* the core alone: LNA, interstage wiring and gain stage, output taken at the gain stage,
* loaded as in kapnor_rx by the wire, the mixer and the mixer's own next stage
* this configuration's library is the core alone, so the deck brings the load's cells
.include netlist/kapnor_mixer.spice
.include netlist/kapnor_lpf.spice

* bias pins from 10 uA bench sources (the bias cell stands in at the level above)
vvdd vdd 0 {vdd}
vpd pd 0 0
ibl vdd ib_lna 10u
ibc vdd ib_cas 10u
ibg vdd ib_gain 10u
ibm vdd ib_mix 10u
ibp vdd ib_lpf 10u

* differential ideal drive at the gates; 0 V DC, the LNA's own gate bias keeps the DC
vin inp inn dc 0 ac 1

* the core, its LNA common-mode loop closed by a wire as in kapnor_rx
xcore inp inn gp gn cm cm ib_lna ib_cas ib_gain pd vdd 0 kapnor_core

* core to mixer wire estimate, as in kapnor_rx
cwrp gp 0 12f
cwrn gn 0 12f

* LO pins at 0 V behind 50 ohm, the DC of the bench LO source: the mixer couples its
* LO through capacitors onto its own gate bias, so the quad sits balanced (both halves
* equally on, the LO's zero crossing) and the source is the AC ground the LO sees
vlop lo1 0 0
vlon lo2 0 0
rlop lo1 lop 50
rlon lo2 lon 50

* mixer, its common-mode loop closed cmo to cmg as in kapnor_rx
xmix gp gn lop lon mixp mixn cmfb cmfb ib_mix pd vdd 0 kapnor_mixer

* low-pass and followers, LED driver input as their load
xlpf mixp mixn ifp ifn ib_lpf vdd 0 kapnor_lpf
cifp ifp 0 1p
cifn ifn 0 1p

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
