Kapnor lna_cmfb: LNA common-mode loop gain and phase margin, loop broken between cms and cmg
* Middlebrook double injection (Tian's form) at the break: a 0 V source in series
* (voltage run) and a current into cmg (current run); both sides stay loaded
* bias pins from 10 uA bench sources, as the core_noise bench has them
vvdd vdd 0 {vdd}
vpd pd 0 0
ibl vdd ib_lna 10u
ibc vdd ib_cas 10u
ibg vdd ib_gain 10u
ibm vdd ib_mix 10u
ibp vdd ib_lpf 10u

* gates at their own bias, no differential drive
vin inp inn dc 0

* LNA and gain stage as drawn, the LNA's common-mode loop open at cms and cmg
xcore inp inn gp gn cms cmg ib_lna ib_cas ib_gain pd vdd 0 kapnor_core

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

* the break: forward side cmg (load gates), return side cms (Rcf mid-point)
vbrk cmg cms dc 0 ac 1
iinj 0 cmg dc 0 ac 0

.control
set num_threads=1
* voltage injection: Tv = -v(return) / v(forward)
ac dec 40 1e6 1e11
let tv = -v(cms) / v(cmg)
* current injection: Ti = current into the return side / current into the forward side
alter vbrk ac = 0
alter iinj ac = 1
ac dec 40 1e6 1e11
let ti = i(vbrk) / (1 - i(vbrk))
* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac t0_db find tdb at=1e6
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
