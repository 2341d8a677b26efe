Known devices for the device bench's measurement lines (benches/lib/drain_gamma.inc, vth_gmmax.inc, at_current.inc)
.param vt=0.5 rdut=100 theta=0.3
.temp 27

* copy 1: a resistor across the probed drain source, so gamma = 1 / (gm R)
vc1g c1g 0 dc 0 ac 1
vc1d c1d 0 dc 0
rdut c1d 0 {rdut}
hc1 c1n 0 vc1d 1

* copy 2: an NMOS-like linear region whose mobility falls off as 1 / (1 + theta Vov), so
* gm peaks just above a hard threshold and the tangent there meets zero at vt
vc2g c2g c2s dc 0
vc2d c2d c2s dc 0.05
vc2s c2s 0 dc 0
b2 c2d c2s i = 1e-3 * v(c2d, c2s) * max(v(c2g, c2s) - {vt} - v(c2d, c2s) / 2, 0) / (1 + {theta} * max(v(c2g, c2s) - {vt} - v(c2d, c2s) / 2, 0))

* copy 3: the same, PMOS-like, source at 1.8 V
vc3g c3g c3s dc 0
vc3d c3d c3s dc -0.05
vc3s c3s 0 dc 1.8
b3 c3s c3d i = 1e-3 * v(c3s, c3d) * max(v(c3s, c3g) - {vt} - v(c3s, c3d) / 2, 0) / (1 + {theta} * max(v(c3s, c3g) - {vt} - v(c3s, c3d) / 2, 0))

* copy 4: square law in saturation, 1 mA/V^2
vc4g c4g 0 dc 0
vc4d c4d 0 dc 1
b4 c4d 0 i = 1e-3 * max(v(c4g) - {vt}, 0)^2

rtemp vtemp 0 1k

.control
op
setplot const
let gm = 0.01
set n = 1
set freq = 123e6
.include benches/lib/drain_gamma.inc
echo "gamma = $&gamma"

setplot const
let vds_probe = 0.05
dc vc2g 0 1.2 0.001
let vgs = abs(v(c2g) - v(c2s))
let idv = abs(vc2d#branch)
.include benches/lib/vth_gmmax.inc
echo "vth_n = $&vth_v"
dc vc3g -1.2 0 0.001
let vgs = abs(v(c3g) - v(c3s))
let idv = abs(vc3d#branch)
.include benches/lib/vth_gmmax.inc
echo "vth_p = $&vth_v"

* square law above threshold: at 0.25 mA, Vgs = vt + 0.5 V and gm/Id = 2 / 0.5 V
setplot const
let target = 0.25e-3
dc vc4g 0 1.5 0.001
let vgs = v(c4g)
let idv = abs(vc4d#branch)
.include benches/lib/at_current.inc
echo "vgs_at = $&vgs_at"
echo "gm_id_at = $&gm_id_at"
.endc
.end
