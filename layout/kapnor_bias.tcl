# kapnor_bias layout: the constant-gm bias drawn as one cell, with the kit's device generators
# (sky130A.tcl), hand-placed and hand-wired.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kapnor_bias.tcl
# writes build/layout/kapnor_bias.gds ('make layout'). Units: um. Layers: m1 inside devices,
# m2 along rows, m3 across rows.
#   y 0..6    vss rail, RS lying along it, the multiplier's tracks
#   y 8..13   beta multiplier MN1/MN2 (5 units and 2 dummies in a row); start-up at the right
#   y 22..40  PMOS mirror: MP3, MP4 and the seven outputs, two rows in one n-well, a track channel between
#   x 106..125 standby switches MW and pull-downs MD, each MW in an n-well of its own

# ---- sizes, from xschem/kapnor_bias.sch ----------------------------------------------------------
set W_n     4       ;# beta multiplier MN1 and the four units of MN2: W 4, L 2 (L 2 for ro)
set L_n     2
set Pn      3.6     ;# ... unit pitch; every unit its own diffusion, since MN1 and MN2 differ in source
set L_rs    37.5    ;# RS, res_high_po_1p41: 9.7 kohm, 10 uA at tt; one straight bar
set Wf_p    4       ;# PMOS mirror MP3, MP4, MO1..MO7: W 16 = 4 fingers of 4, L 4 (ro and compliance)
set L_p     4
set Nu_p    9       ;# ... devices, each two 2-finger units, one in each row, point-symmetric about the centre
set W_s1    0.42    ;# start-up pull-up MS1 (pfet_01v8_lvt, gate vss): weak, about 3 uA
set L_s1    8
set W_s2    2       ;# MS2 (su to vss, gate vn): L 1
set L_s2    1
set W_s3    2       ;# MS3 (vp to vss, gate su): the kick, L 0.5
set L_s3    0.5
set Wf_w    12      ;# standby switches MW1, MW2, MW4, MW5: W 24 = 2 fingers of 12, L 0.5, body on source
set L_w     0.5
set W_d     1       ;# pull-downs MD1, MD2, MD4, MD5: W 1, L 0.15
set L_d     0.15

source layout/lib/draw.tcl
load kapnor_bias

set cx 60.0                    ;# common centre of the multiplier and the mirror
set yvss 0.0

# =================================================================================================
# PMOS mirror: 9 devices x 2 units (S D S) in two rows of 18 fingers, a dummy finger at each end.
# Row 1 (top) holds the units in order, row 2 (bottom) in reverse, so each device's two units
# sit point-symmetric about the centre; MP3 takes the middle unit of both rows, MP4 the two beside it. Sources, n-well and
# dummies (gate, source and drain) are vdd; gates vp. Row 1's gate contacts are on top and its
# drains leave downwards on metal 1; row 2's contacts are below and its drains rise on metal 3;
# both land on one metal-2 track a device in the channel between the rows.
# =================================================================================================
set row1 {mo3 mo4 mo2 mp4 mp3 mo1 mo7 mo6 mo8}
set nfp [expr {2 * $Nu_p + 2}]
set pp [pitch $L_p $nfp]
set hp [expr {$Wf_p / 2.0}]
set yd1 36.0                   ;# row 1 diffusion centre
set ytk0 [expr {$yd1 - $hp - 0.8}]
set ptk 0.7                    ;# channel track pitch
# channel tracks, top to bottom, and where each device's drain goes
set tracks {mp3 mp4 mo1 mo2 mo7 mo3 mo4 mo6 mo8}
foreach d $tracks k {0 1 2 3 4 5 6 7 8} { set ytk($d) [expr {$ytk0 - $k * $ptk}] }
set yd2 [expr {$ytk($d) - 0.8 - $hp}]   ;# row 2 diffusion centre, below the last track
# the generators put a row's diffusion 0.095 um off its box centre, away from the gate contacts
dev MPA sky130_fd_pr__pfet_01v8_lvt $cx [+ $yd1 0.095] [list w $Wf_p l $L_p nf $nfp guard 0 topc 1 botc 0]
dev MPB sky130_fd_pr__pfet_01v8_lvt $cx [- $yd2 0.095] [list w $Wf_p l $L_p nf $nfp guard 0 topc 0 botc 1]
set xp0 [xd $cx $pp $nfp 0]
set xp1 [xd $cx $pp $nfp $nfp]
set xvdd [+ $xp1 1.9]          ;# vdd on metal 3, right of the well
# per row: s = 1 (row 1, contacts on top) or -1 (row 2, contacts below)
foreach s {1 -1} yd [list $yd1 $yd2] {
    set ytop [+ $yd [* $s $hp]]                 ;# diffusion edge on the contact side
    set ypad [+ $ytop [* $s 0.32]]              ;# gate contact row
    set ytap($s) [+ $ytop [* $s 1.4]]
    # vdd strap over the contact-side half: every odd diffusion and both ends
    set ys [list [+ $yd [* $s 0.3]] [- $ytop [* $s 0.3]]]
    set ys [list [expr {min([lindex $ys 0], [lindex $ys 1])}] [expr {max([lindex $ys 0], [lindex $ys 1])}]]
    for {set j 0} {$j <= $nfp} {incr j} {
        if {$j % 2 || $j == 0 || $j == $nfp} {
            set x [xd $cx $pp $nfp $j]
            v1 [- $x 0.13] [+ [lindex $ys 0] 0.05] [+ $x 0.13] [- [lindex $ys 1] 0.05]
        }
    }
    rect m2 [- $xp0 0.13] [lindex $ys 0] [+ $xvdd 0.14] [lindex $ys 1]
    via2 $xvdd [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}] 0.4
    # gate bar over the units' contacts; the dummies' contacts go to the tap row
    set xg1 [- [xg $cx $pp $nfp 1] [- [/ $L_p 2.] 0.02]]
    set xg2 [+ [xg $cx $pp $nfp [- $nfp 2]] [- [/ $L_p 2.] 0.02]]
    hw m1 $xg1 $xg2 $ypad 0.23
    foreach k [list 0 [- $nfp 1]] {
        set x [xg $cx $pp $nfp $k]
        vw m1 $x $ypad $ytap($s) 0.5
    }
    ntap [- $xp0 0.3] [+ $xp1 0.3] $ytap($s)
    hw m1 [+ $xp1 0.2] [+ $xvdd 0.1] $ytap($s) 0.24
    via12 $xvdd $ytap($s)
    set ypadv($s) $ypad
}
rect nwell [- $xp0 0.6] [- $ytap(-1) 0.6] [+ $xp1 0.6] [+ $ytap(1) 0.6]
# drains: unit u of row 1 is device u of the list, of row 2 device 7-u; its drain is diffusion 2u+2
for {set u 0} {$u < $Nu_p} {incr u} {
    set x [xd $cx $pp $nfp [expr {2 * $u + 2}]]
    set d1 [lindex $row1 $u]
    set y1 $ytk($d1)
    vw m1 $x [- $y1 0.2] [- $yd1 $hp] 0.23
    via1 $x $y1
    lappend xdr($d1) $x
    set d2 [lindex $row1 [expr {$Nu_p - 1 - $u}]]
    set y2 $ytk($d2)
    via12 $x [+ $yd2 1.1]
    vw m3 $x [+ $yd2 0.9] [+ $y2 0.2] 0.4
    via2 $x $y2
    lappend xdr($d2) $x
}
# tracks: MP3 (vp) and MP4 (vn) span their own drains; ib_lna, ib_cas and ib_trim leave at the
# left edge, sw_gain, sw_mix, sw_lpf and sw_osc run right to their standby switches
set xleft [- $xp0 2.1]
set xm(mo3) [+ $xvdd 3.5]      ;# MW1 (sw_gain to ib_gain) centre
set xm(mo4) [+ $xvdd 8.5]      ;# MW2 (sw_mix to ib_mix)
set xm(mo6) [+ $xvdd 13.5]     ;# MW4 (sw_lpf to ib_lpf)
set xm(mo8) [+ $xvdd 18.5]     ;# MW5 (sw_osc to ib_osc)
foreach d $tracks {
    set xa [expr {min([lindex $xdr($d) 0], [lindex $xdr($d) 1])}]
    set xb [expr {max([lindex $xdr($d) 0], [lindex $xdr($d) 1])}]
    switch $d {
        mp3 - mp4 {
            # each also reaches its riser to the gate bars at the centre (vp at gate 9, vn at gate 10)
            set xr [xg $cx $pp $nfp [expr {$d eq "mp3" ? 9 : 10}]]
            hw m2 [- [expr {min($xa, $xr)}] 0.13] [+ [expr {max($xb, $xr)}] 0.13] $ytk($d) 0.36
        }
        mo1 - mo2 - mo7 { hw m2 $xleft [+ $xb 0.13] $ytk($d) 0.36 }
        default { hw m2 [- $xa 0.13] [+ [- $xm($d) 0.79] 0.13] $ytk($d) 0.36 }
    }
}

# =================================================================================================
# Beta multiplier: MN2 MN2 MN1 MN2 MN2 between two dummies, one diffusion each, all alike (source
# left, drain right, gate contact on top), so MN2's four units centre on MN1. Gates vn on one bar.
# =================================================================================================
set ydn 10.0                   ;# diffusion centre
set hn [expr {$W_n / 2.0}]
set bo 0.155                   ;# an NMOS drawn without its bottom contact sits this far below its box centre
set ypn [+ $ydn [+ $hn 0.305]] ;# gate bar, contact row and up
set yvp 7.2                    ;# vp track (MN2 drains, MS3 drain)
set yvr 6.5                    ;# vr track (MN2 sources, RS)
set ytb 5.6                    ;# tap row below (vss)
set ytu 13.2                   ;# tap row above (vss)
set sn [expr {$L_n / 2.0 + 0.145}]       ;# stripe offset from a unit's centre
set units {dummy mn2 mn2 mn1 mn2 mn2 dummy}
set i 0
foreach u $units {
    set x [expr {$cx + ($i - 3) * $Pn}]
    dev MN$i sky130_fd_pr__nfet_01v8 $x [+ $ydn $bo] [list w $W_n l $L_n nf 1 guard 0 topc 1 botc 0]
    set xs [- $x $sn]
    set xdn [+ $x $sn]
    switch $u {
        dummy {
            # gate, source and drain on vss, up to the top taps and down to the bottom ones
            rect m1 [- $xs 0.115] [- [+ $ydn $hn] 0.1] [+ $xdn 0.115] [+ $ytu 0.1]
            vw m1 $xs $ytb [+ $ydn $hn] 0.23
            vw m1 $xdn $ytb [+ $ydn $hn] 0.23
        }
        mn1 {
            vw m1 $xs $ytb [- $ydn $hn] 0.23
            vw m1 $xdn [- [+ $ydn $hn] 0.1] [+ $ypn 0.05] 0.23
        }
        mn2 {
            vw m1 $xs [- $yvr 0.2] [- $ydn $hn] 0.23
            via1 $xs $yvr
            vw m1 $xdn [- $yvp 0.2] [- $ydn $hn] 0.23
            via1 $xdn $yvp
        }
    }
    incr i
}
set xn1 [expr {$cx - 2 * $Pn - $L_n / 2.0 + 0.02}]
set xn2 [expr {$cx + 2 * $Pn + $L_n / 2.0 - 0.02}]
rect m1 $xn1 [- $ypn 0.145] $xn2 [+ $ypn 0.145]
set xtl [expr {$cx - 3 * $Pn - 1.6}]
set xtr 95.0
ptap $xtl 87.0 $ytb
ptap $xtl $xtr $ytu

# ---- RS (vr to vss) lying below the row, its vr end left, its vss end on the rail
set yrs 3.0
dev XRS sky130_fd_pr__res_high_po_1p41 $cx $yrs [list l $L_rs] 90   ;# turned a quarter: along the vss rail
set xrl [- $cx [+ [/ $L_rs 2.] 1.0]]
set xrr [+ $cx [+ [/ $L_rs 2.] 1.0]]
via1 $xrl $yrs
vw m2 $xrl $yrs [+ $yvr 0.18] 0.3
hw m2 [- $xrl 0.15] [+ [- [+ $cx [* 2 $Pn]] $sn] 0.13] $yvr 0.36
via1 $xrr $yrs
vw m2 $xrr $yvss $yrs 0.3

# ---- vp and vn up on metal 3 between the fingers at the centre: vp from the multiplier's
# drains to both gate bars and MP3's track, vn from the gate bar to MP4's track
set xvp [xg $cx $pp $nfp 9]
set xvn [xg $cx $pp $nfp 10]
hw m2 [- [+ [- $cx [* 2 $Pn]] $sn] 0.13] 84.6 $yvp 0.36
via2 $xvp $yvp
vw m3 $xvp [- $yvp 0.2] [+ $ypadv(1) 0.2] 0.4
via12 $xvp $ypadv(-1)
via12 $xvp $ypadv(1)
via2 $xvp $ytk(mp3)
via12 $xvn $ypn
vw m3 $xvn [- $ypn 0.2] [+ $ytk(mp4) 0.2] 0.4
via2 $xvn $ytk(mp4)

# =================================================================================================
# Start-up, apart at the right of the multiplier: MS1 (vdd to su, gate vss) in its own n-well,
# MS2 (su to vss, gate vn), MS3 (vp to vss, gate su)
# =================================================================================================
set xs2 80.0
set xs3 84.0
set ys23 11.0                  ;# diffusion centre of MS2 and MS3, tops level with the multiplier's
foreach {name x w l} [list MS2 $xs2 $W_s2 $L_s2 MS3 $xs3 $W_s3 $L_s3] {
    dev $name sky130_fd_pr__nfet_01v8 $x [+ $ys23 $bo] [list w $w l $l nf 1 guard 0 topc 1 botc 0]
}
set ybs [- $ys23 [/ $W_s2 2.]]
set s2 [expr {$L_s2 / 2.0 + 0.145}]
set s3 [expr {$L_s3 / 2.0 + 0.145}]
set ypsu [+ [+ $ys23 [/ $W_s2 2.]] 0.275]
# sources down to the taps; MS3's drain down to the vp track
vw m1 [- $xs2 $s2] $ytb $ybs 0.23
vw m1 [- $xs3 $s3] $ytb $ybs 0.23
vw m1 [+ $xs3 $s3] [- $yvp 0.2] $ybs 0.23
via1 [+ $xs3 $s3] $yvp
# vn: the multiplier's gate bar on metal 2 to MS2's gate
hw m2 $xvn [+ $xs2 0.13] [+ $ypn 0.03] 0.36
via1 $xs2 [+ $ypn 0.03]
# su: MS2's drain, MS3's gate and MS1's drain on metal 2
set ysu 10.6
via1 [+ $xs2 $s2] $ysu
hw m2 [+ $xs2 $s2] 86.0 $ysu 0.36
vw m2 $xs3 $ysu [+ $ypsu 0.18] 0.3
via1 $xs3 $ypsu
# MS1: gate contact below, to the upper tap row; source right, to a tap strip above and vdd
set xs1 90.0
set yd1s 15.0                  ;# MS1 diffusion centre
set hs1 [expr {$W_s1 / 2.0}]
dev MS1 sky130_fd_pr__pfet_01v8_lvt $xs1 [- $yd1s 0.095] [list w $W_s1 l $L_s1 nf 1 guard 0 topc 0 botc 1]
set ss1 [expr {$L_s1 / 2.0 + 0.145}]
set ynt1 [+ $yd1s 1.0]
rect nwell [- $xs1 [+ $ss1 0.8]] [- $yd1s 0.8] [+ $xs1 [+ $ss1 0.8]] [+ $ynt1 0.6]
ntap [- $xs1 [+ $ss1 0.3]] [+ $xs1 [+ $ss1 0.3]] $ynt1
vw m1 [+ $xs1 $ss1] [- $yd1s $hs1] $ynt1 0.23
hw m1 [+ $xs1 $ss1] [+ $xvdd 0.1] $ynt1 0.24
via12 $xvdd $ynt1
vw m1 $xs1 $ytu [- $yd1s [+ $hs1 0.3]] 0.5
via1 [- $xs1 $ss1] $yd1s
vw m2 [- $xs1 $ss1] [- $ysu 0.18] [+ $yd1s 0.13] 0.3

# =================================================================================================
# Standby switches: each MW (ib to sw, gate pd) in an n-well of its own tied to its sources
# (sw), its gate contacts below; each MD (ib to vss, gate pd) under it, gate contacts facing
# MW's, on one pd bar
# =================================================================================================
set ydw 26.0                   ;# MW diffusion centre: its sources cross the channel's tracks
set hw_ [expr {$Wf_w / 2.0}]
set ydd 17.96                  ;# MD diffusion centre
set hd [expr {$W_d / 2.0}]
set ypd 19.125                 ;# pd bar
set ytd 16.2                   ;# MD tap row (vss)
set ywt [+ [+ $ydw $hw_] 0.7]  ;# MW tap rows (sw)
set pw [pitch $L_w 2]
foreach d {mo3 mo4 mo6 mo8} name {1 2 4 5} {
    set x $xm($d)
    set xc [- $x 0.6]
    dev MW$name sky130_fd_pr__pfet_01v8_lvt $x [- $ydw 0.095] [list w $Wf_w l $L_w nf 2 guard 0 topc 0 botc 1]
    dev MD$name sky130_fd_pr__nfet_01v8 $xc [+ $ydd $bo] [list w $W_d l $L_d nf 1 guard 0 topc 1 botc 0]
    # sw: both sources up into the well's tap row; the channel track lands on the left one
    rect nwell [- $x 1.3] [- $ydw [+ $hw_ 0.7]] [+ $x 1.3] [+ $ywt 0.6]
    ntap [- $x 0.95] [+ $x 0.95] $ywt
    foreach sx {-1 1} { vw m1 [+ $x [* $sx $pw]] [- [+ $ydw $hw_] 0.1] $ywt 0.23 }
    via1 [- $x $pw] $ytk($d)
    # ib: MW's drain and MD's drain on metal 3 to the top edge
    via12 $x [- $ydw 3.0]
    vw m1 [+ $xc 0.22] [- $ydd [+ $hd 0.5]] [- $ydd $hd] 0.23
    rect m1 [+ $xc 0.105] [- $ydd [+ $hd 0.63]] [+ $x 0.18] [- $ydd [+ $hd 0.37]]
    via12 $x [- $ydd [+ $hd 0.5]]
    vw m3 $x [- $ydd [+ $hd 0.7]] 42.0 0.4
    # vss: MD's source down to the tap row
    vw m1 [- $xc 0.22] $ytd [- $ydd $hd] 0.23
    # pd: MD's contact up and MW's contacts down to the bar
    vw m1 $xc [+ $ydd [+ $hd 0.3]] [+ $ypd 0.1] 0.29
    hw m1 [- $x [- $pw 0.145]] [+ $x [- $pw 0.145]] [- $ydw [+ $hw_ 0.32]] 0.23
    vw m1 $x [- $ypd 0.1] [- $ydw [+ $hw_ 0.32]] 0.3
}
hw m1 [- $xm(mo3) 0.9] [+ $xm(mo8) 1.5] $ypd 0.25
ptap [- $xm(mo3) 1.5] [+ $xm(mo8) 3.2] $ytd
set xvssr [+ $xm(mo8) 3.0]
via12 $xvssr $ytd
vw m3 $xvssr $yvss [+ $ytd 0.2] 0.4
via2 $xvssr $yvss 0.4

# ---- rails and ports
set yvddr 41.5
hw m2 [- $xp0 0.3] [+ $xvdd 0.3] $yvddr 0.6
vw m3 $xvdd [- $ynt1 0.2] [+ $yvddr 0.2] 0.4
via2 $xvdd $yvddr 0.4
hw m2 [- $xrl 1.5] [+ $xvssr 0.3] $yvss 0.6
via1 86.5 $ytb
vw m2 86.5 $yvss $ytb 0.3
foreach {port d} {ib_lna mo1 ib_cas mo2} {
    pin $port m2 $xleft [- $ytk($d) 0.18] [+ $xleft 1.0] [+ $ytk($d) 0.18]
}
foreach {port d} {ib_gain mo3 ib_mix mo4 ib_lpf mo6 ib_osc mo8} {
    pin $port m3 [- $xm($d) 0.2] 41.0 [+ $xm($d) 0.2] 42.0
}
pin ib_trim m2 $xleft [- $ytk(mo7) 0.18] [+ $xleft 1.0] [+ $ytk(mo7) 0.18]
pin pd m1 [+ $xm(mo8) 0.5] [- $ypd 0.125] [+ $xm(mo8) 1.5] [+ $ypd 0.125]
pin vdd m2 [- $xp0 0.3] [- $yvddr 0.3] [+ $xp0 0.7] [+ $yvddr 0.3]
pin vss m2 [- $xrl 1.5] [- $yvss 0.3] [- $xrl 0.5] [+ $yvss 0.3]

# ---- write
finish kapnor_bias
quit -noprompt
