Kapnor if_corner: IF path's -3 dB corner and its droop at 5 MHz, mixer output to ifp/ifn
* the receiver on its bench (1 pF a side of IF load, bias from its own bias cell); an AC
* current into the mixer's outputs sees the mixer's output impedance, the RC low-pass
* and the followers, so the response is the path that the mixer's IF current takes
.include benches/lib/receiver.inc

* LO steered: the LO reaches the quad's gates through capacitors, so a DC level at the
* pins cannot steer it; a floating 0.8 V across the gates turns one side fully on and
* leaves their common mode the mixer's own
vsw xrx.xmix.lgp xrx.xmix.lgn dc 0.8

* differential test current into the mixer's outputs, 1 A in AC
iinj_mix xrx.mixn xrx.mixp dc 0 ac 1

.control
set num_threads=1
alter vemf acmag = 0

* transimpedance to the IF output, from below the followers' AC coupling
ac dec 100 1e3 1e9
let zdb = db(v(ifp, ifn))

* the AC coupling's high-pass and the low-pass leave a pass band between them:
* the corner and the droop are taken against its peak
let pk = vecmax(zdb)
let lvl = pk - 3
meas ac f3 when zdb=lvl fall=1
meas ac f3low when zdb=lvl rise=1
meas ac z5 find zdb at=5e6
let dz = deriv(zdb)
meas ac fpk when dz=0 fall=1

let f3db_mhz = f3 / 1e6
let droop_5mhz_db = pk - z5
let f3db_low_khz = f3low / 1e3
let peak_mhz = fpk / 1e6
let peak_kohm = 10^(pk / 20) / 1e3
echo "f3db_mhz = $&f3db_mhz"
echo "droop_5mhz_db = $&droop_5mhz_db"
echo "f3db_low_khz = $&f3db_low_khz"
echo "peak_mhz = $&peak_mhz"
echo "peak_kohm = $&peak_kohm"
.endc
.end
