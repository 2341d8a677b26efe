Kapnor devices: the kit's 1.8 V devices at the bias the receiver gives them

vvdd vdd 0 {vdd}
vpd pd 0 0

* bias cell as in kapnor_rx; outputs this deck does not use go to a 0.6 V bench source
xbias ib_lna ib_cas ib_gain spare spare spare spare pd vdd 0 kapnor_bias
vspare spare 0 dc 0.6

* LNA gate level and cascode level (kapnor_lna: XMR, XMRC, XMCD, XRCS, XCB, XCC)
xmr xr ib_lna 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6.4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmrc ib_lna ib_cas xr 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=1.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmcd ib_cas ib_cas xcs 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=1.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrcs 0 xcs 0 sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
xcb ib_lna 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcc ib_cas 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* gate line: one of the eight L 60 um bars; it carries no DC
xrg lg ib_lna 0 sky130_fd_pr__res_high_po_0p35 L=60 mult=1 m=1

* one LNA half at DC: input device, cascode, PMOS load, bleed and Rcf; with both
* halves alike the common-mode tie leaves the load's gate on its own drain
xm1 lx lg 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2 lo ib_cas lx 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm3 lo lcm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=36 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrb lo vdd 0 sky130_fd_pr__res_high_po_1p41 L=9.7 mult=1 m=1
xrc lcm lo 0 sky130_fd_pr__res_high_po_0p35 L=9.08 mult=1 m=1

* gain stage at DC (kapnor_gain): tail reference, gate bias, pair, poly loads, tail
xrlv tg ib_gain 0 sky130_fd_pr__res_high_po_0p35 L=14 mult=1 m=1
xmtr tg tg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcg ib_gain 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xrgp gg ib_gain 0 sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
xg1p gop gg gtail 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xg1n gon gg gtail 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrlp gop vdd 0 sky130_fd_pr__res_high_po_1p41 L=6 mult=1 m=1
xrln gon vdd 0 sky130_fd_pr__res_high_po_1p41 L=6 mult=1 m=1
xmt gtail tg 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=42 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* copies of the same devices (tests/test_devices_deck.py holds every size here to
* netlist/kapnor_core.spice); each terminal on a source, set from the device in place.
* ngspice's .noise takes a voltage, so a 1 V/A probe reads the drain source's current
xc1 c1d c1g c1s c1b sky130_fd_pr__nfet_01v8_lvt L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vc1g c1g c1s dc 0.5 ac 1
vc1d c1d c1s dc 0.2
vc1s c1s 0 dc 0
vc1b c1b 0 dc 0
hc1 c1n 0 vc1d 1

xc2 c2d c2g c2s c2b sky130_fd_pr__nfet_01v8_lvt L=0.25 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vc2g c2g c2s dc 0.5 ac 1
vc2d c2d c2s dc 0.5
vc2s c2s 0 dc 0.2
vc2b c2b 0 dc 0
hc2 c2n 0 vc2d 1

xc3 c3d c3g c3s c3b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=36 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vc3g c3g c3s dc -0.6 ac 1
vc3d c3d c3s dc -0.6
vc3s c3s 0 dc 1.8
vc3b c3b 0 dc 1.8
hc3 c3n 0 vc3d 1

xc4 c4d c4g c4s c4b sky130_fd_pr__nfet_01v8 L=0.5 W=42 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vc4g c4g c4s dc 0.6 ac 1
vc4d c4d c4s dc 0.3
vc4s c4s 0 dc 0
vc4b c4b 0 dc 0
hc4 c4n 0 vc4d 1

* the input device's size in regular Vt, against which the lvt choice is read
xc5 c5d c5g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vc5g c5g 0 dc 0.6
vc5d c5d 0 dc 0.2

* MIM: the trim bank's unit (14.86 um square) and Cfix's (28.69 um), each through 50 ohm
vk1 k1s 0 dc 0 ac 1
rk1 k1s k1 50
xk1 k1 0 sky130_fd_pr__cap_mim_m3_1 W=14.86 L=14.86 MF=1 m=1
vk2 k2s 0 dc 0 ac 1
rk2 k2s k2 50
xk2 k2 0 sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69 MF=1 m=1

* poly: the lengths the design draws most, short and long, 0.1 V across each
vp1 p1 0 dc 0.1
xp1 p1 0 0 sky130_fd_pr__res_high_po_0p35 L=9.08 mult=1 m=1
vp2 p2 0 dc 0.1
xp2 p2 0 0 sky130_fd_pr__res_high_po_0p35 L=60 mult=1 m=1
vp3 p3 0 dc 0.1
xp3 p3 0 0 sky130_fd_pr__res_high_po_1p41 L=6 mult=1 m=1
vp4 p4 0 dc 0.1
xp4 p4 0 0 sky130_fd_pr__res_high_po_1p41 L=37.5 mult=1 m=1

* thermometer for 4kT: a resistor's [temp] is the run's temperature
rtemp vtemp 0 1k

.control
set num_threads=1
op

* LNA current (both halves) and gain-stage tail; vectors the later analyses need
setplot const
let lna_ua = 2 * @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let gain_tail_ua = @m.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
let id_place = vector(4)
let vds_place = vector(4)
let vgs_place = vector(4)
let width = vector(4)
echo "lna_ua = $&lna_ua"
echo "gain_tail_ua = $&gain_tail_ua"

* poly: sheet from the two lengths, the rest is the two heads
let r1 = 0.1 / abs(op1.vp1#branch)
let r2 = 0.1 / abs(op1.vp2#branch)
let r3 = 0.1 / abs(op1.vp3#branch)
let r4 = 0.1 / abs(op1.vp4#branch)
let poly_0p35_ohm_sq = (r2 - r1) / (60 - 9.08) * 0.35
let poly_0p35_heads_ohm = r1 - poly_0p35_ohm_sq * 9.08 / 0.35
let poly_0p35_l60_kohm = r2 / 1000
let poly_1p41_ohm_sq = (r4 - r3) / (37.5 - 6) * 1.41
let poly_1p41_heads_ohm = r3 - poly_1p41_ohm_sq * 6 / 1.41
echo "poly_0p35_ohm_sq = $&poly_0p35_ohm_sq"
echo "poly_0p35_heads_ohm = $&poly_0p35_heads_ohm"
echo "poly_0p35_l60_kohm = $&poly_0p35_l60_kohm"
echo "poly_1p41_ohm_sq = $&poly_1p41_ohm_sq"
echo "poly_1p41_heads_ohm = $&poly_1p41_heads_ohm"

* in place: operating point, density, gm/Id and gm/gds (magnitudes for the PMOS);
* the terminals then go to the copy's sources
foreach n 1 2 3 4
  if $n = 1
    set dev = lna_in
    set inst = xm1
    set model = sky130_fd_pr__nfet_01v8_lvt
    let vg = op1.lg
    let vd = op1.lx
    let vs = 0
    let vb = 0
  end
  if $n = 2
    set dev = lna_cas
    set inst = xm2
    set model = sky130_fd_pr__nfet_01v8_lvt
    let vg = op1.ib_cas
    let vd = op1.lo
    let vs = op1.lx
    let vb = 0
  end
  if $n = 3
    set dev = lna_load
    set inst = xm3
    set model = sky130_fd_pr__pfet_01v8_lvt
    let vg = op1.lcm
    let vd = op1.lo
    let vs = op1.vdd
    let vb = op1.vdd
  end
  if $n = 4
    set dev = gain_tail
    set inst = xmt
    set model = sky130_fd_pr__nfet_01v8
    let vg = op1.tg
    let vd = op1.gtail
    let vs = 0
    let vb = 0
  end
  let id = abs(@m.{$inst}.m{$model}[id])
  let gm = @m.{$inst}.m{$model}[gm]
  let gds = @m.{$inst}.m{$model}[gds]
  let vdsat = abs(@m.{$inst}.m{$model}[vdsat])
  let id_place[$n - 1] = id
  let vds_place[$n - 1] = vd - vs
  let vgs_place[$n - 1] = vg - vs
  let width[$n - 1] = @m.{$inst}.m{$model}[w]
  let vgs_v = abs(vg - vs)
  let vds_v = abs(vd - vs)
  let id_ua_um = id / width[$n - 1]
  let gm_id = gm / id
  let gm_gds = gm / gds
  echo "{$dev}_id_ua_um = $&id_ua_um"
  echo "{$dev}_vgs_v = $&vgs_v"
  echo "{$dev}_vds_v = $&vds_v"
  echo "{$dev}_vdsat_v = $&vdsat"
  echo "{$dev}_gm_id = $&gm_id"
  echo "{$dev}_gm_gds = $&gm_gds"
  let vgs = vg - vs
  let vds = vd - vs
  alter vc{$n}g dc = $&vgs
  alter vc{$n}d dc = $&vds
  alter vc{$n}s dc = $&vs
  alter vc{$n}b dc = $&vb
end

* the copies at those levels: Cgg from the gate current and fT from the current
* gain at 123 MHz, every other terminal held; the MIM units' admittance
ac lin 1 123e6 123e6
setplot const
let copy_error_pct = 0
foreach n 1 2 3 4
  if $n = 1
    set dev = lna_in
  end
  if $n = 2
    set dev = lna_cas
  end
  if $n = 3
    set dev = lna_load
  end
  if $n = 4
    set dev = gain_tail
  end
  let ig = ac1.vc{$n}g#branch
  let idr = ac1.vc{$n}d#branch
  let cgg_ff_um = abs(imag(ig)) / (2 * pi * 123e6) / width[$n - 1] * 1e9
  let ft_ghz = 123e6 * abs(idr / ig) / 1e9
  echo "{$dev}_cgg_ff_um = $&cgg_ff_um"
  echo "{$dev}_ft_ghz = $&ft_ghz"
end
let ck1 = imag((ac1.k1s - ac1.k1) / 50 / ac1.k1) / (2 * pi * 123e6)
let ck2 = imag((ac1.k2s - ac1.k2) / 50 / ac1.k2) / (2 * pi * 123e6)
* the kit's MIM is ca (W + dw) (L + dw): two squares give both
let slope = (sqrt(ck2) - sqrt(ck1)) / (28.77 - 14.86)
let mim_ca_ff_um2 = slope^2 * 1e15
let mim_dw_um = sqrt(ck1) / slope - 14.86
let mim_trim_unit_ff_um2 = ck1 / 14.86^2 * 1e15
let mim_cfix_unit_ff_um2 = ck2 / 28.77^2 * 1e15
echo "mim_ca_ff_um2 = $&mim_ca_ff_um2"
echo "mim_dw_um = $&mim_dw_um"
echo "mim_trim_unit_ff_um2 = $&mim_trim_unit_ff_um2"
echo "mim_cfix_unit_ff_um2 = $&mim_cfix_unit_ff_um2"

* drain noise factor at 123 MHz, and at 1 GHz where 1/f noise has gone
foreach n 1 2 3 4
  setplot const
  if $n = 1
    set dev = lna_in
    set model = sky130_fd_pr__nfet_01v8_lvt
  end
  if $n = 2
    set dev = lna_cas
    set model = sky130_fd_pr__nfet_01v8_lvt
  end
  if $n = 3
    set dev = lna_load
    set model = sky130_fd_pr__pfet_01v8_lvt
  end
  if $n = 4
    set dev = gain_tail
    set model = sky130_fd_pr__nfet_01v8
  end
  let gm = @m.xc{$n}.m{$model}[gm]
  * copy's current against the device in place, worst of the four
  let err = abs(abs(@m.xc{$n}.m{$model}[id]) / id_place[$n - 1] - 1) * 100
  let copy_error_pct = copy_error_pct + (err - copy_error_pct) * (err gt copy_error_pct)
  set freq = 123e6
  .include benches/lib/drain_gamma.inc
  echo "{$dev}_gamma = $&gamma"
  set freq = 1e9
  .include benches/lib/drain_gamma.inc
  echo "{$dev}_gamma_1g = $&gamma"
end
echo "copy_error_pct = $&copy_error_pct"

* threshold at the body bias each device sees
foreach n 1 2 3 4
  setplot const
  if $n = 1
    set dev = lna_in
    set sign = 1
  end
  if $n = 2
    set dev = lna_cas
    set sign = 1
  end
  if $n = 3
    set dev = lna_load
    set sign = -1
  end
  if $n = 4
    set dev = gain_tail
    set sign = 1
  end
  let vds_probe = 0.05
  let probe = $sign * vds_probe
  alter vc{$n}d dc = $&probe
  if $sign = 1
    dc vc{$n}g 0 1.2 0.001
  else
    dc vc{$n}g -1.2 0 0.001
  end
  let vgs = abs(v(c{$n}g) - v(c{$n}s))
  let idv = abs(vc{$n}d#branch)
  .include benches/lib/vth_gmmax.inc
  let vov_v = abs(const.vgs_place[$n - 1]) - vth_v
  echo "{$dev}_vth_v = $&vth_v"
  echo "{$dev}_vov_v = $&vov_v"
  let back = const.vds_place[$n - 1]
  alter vc{$n}d dc = $&back
end

* regular Vt at the input device's current and Vds: its Vgs, gm/Id and threshold
setplot const
let target = id_place[0]
let back = vds_place[0]
alter vc5d dc = $&back
dc vc5g 0 1.2 0.001
let vgs = v(c5g)
let idv = abs(vc5d#branch)
.include benches/lib/at_current.inc
echo "lna_in_rvt_vgs_v = $&vgs_at"
echo "lna_in_rvt_gm_id = $&gm_id_at"
alter vc5d dc = 0.05
dc vc5g 0 1.2 0.001
let vgs = v(c5g)
let idv = abs(vc5d#branch)
.include benches/lib/vth_gmmax.inc
echo "lna_in_rvt_vth_v = $&vth_v"
.endc
.end
