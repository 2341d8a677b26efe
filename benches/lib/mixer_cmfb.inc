* Mixer CMFB loop gain, broken between cmo and cmg (Middlebrook double injection): the deck's
* body, shared by benches/mixer_cmfb.sp (receiver) and benches/mixer_cmfb_cell.sp (drawn mixer)

* The quad sits at the LO's DC bias (both halves equally on), so it is static in AC.
* The loop is broken with a 0 V source from cmg (forward side, the loads' gates) to cmo
* (return side, the CMFB amplifier's output) and a current source into cmo.

vvdd vdd 0 {vdd}

* bias stand-ins for kapnor_bias
ibmix vdd ib_mix 10u
iblpf vdd ib_lpf 10u

* LO from 50 ohm a side at 0 V, RF from the gain stage's output resistance
vlop lops 0 0
vlon lons 0 0
rlop lops lop 50
rlon lons lon 50
rrfp rfp 0 1k
rrfn rfn 0 1k

* awake: pd low, the standby hold off
xmix rfp rfn lop lon mixp mixn cmo cmg ib_mix 0 vdd 0 kapnor_mixer
xlpf mixp mixn ifp ifn ib_lpf vdd 0 kapnor_lpf
cifp ifp 0 1p
cifn ifn 0 1p

* loop break
vinj cmg cmo dc 0 ac 0
iinj 0 cmo dc 0 ac 0

.control
set num_threads=1
save cmo cmg i(vinj)
op

* voltage injection: Tv = -v(return) / v(forward)
alter vinj acmag = 1
alter iinj acmag = 0
ac dec 40 1e4 1e10
let tv = -v(cmo)/v(cmg)

* current injection into cmo: i(vinj) runs from cmg through the source into cmo, so
* -i(vinj) flows into the forward side (cmg) and 1 + i(vinj) into the return side (cmo);
* Ti = return / forward
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1e4 1e10
let ti = -(1 + i(vinj))/i(vinj)

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phugf find tph at=ugf
meas ac tdc find tdb at=1e4
let pm = 180 + phugf
let ugfmhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfmhz"
echo "dc_gain_db = $&tdc"
.endc
