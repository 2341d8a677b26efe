# kapnor_lpf layout: the IF low-pass and its followers, drawn as the core is, with the kit's
# device generators (sky130A.tcl), hand-placed and hand-wired.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kapnor_lpf.tcl
# writes build/layout/kapnor_lpf.gds ('make layout'). Units: um. Layers: m1 inside devices,
# m2 along rows, m3 across rows, m4 on the MIM plates.
# The P side (inp, fp, gp, outp) is drawn left of the centre line x = 0, the N side as its
# mirror image right of it; the level mirror and the sinks share one array on the line.

# ---- sizes, from xschem/kapnor_lpf.sch --------------------------------------------------------
set L_rf    4       ;# series poly RFP/RFN, res_high_po_1p41: 1 k, with the mixer 2.5 k sets 12 MHz
set C_f     44      ;# shunt CFP/CFN: MIM 44 x 44, 4 pF at the pole nodes fp/fn
set C_c     31      ;# coupling CCP/CCN: MIM 31 x 31, 2 pF, 20x the follower input
set L_rbar  23      ;# gate bias RBP/RBN: L 230 as separate res_high_po_0p35 bars of 23 in series
set N_rbar  10      ;# ... bars a side, each its own device (Design review R19)
set L_rlv   14      ;# level resistor RLV, res_high_po_0p35, vdd to vlev: its drop at 10 uA sets the follower gates
set W_mf    20      ;# followers MFP/MFN: nfet_01v8_lvt W 20 L 0.15, one finger, body to source
set L_mf    0.15
set W_ms    2       ;# diode MB0, level sink MB1 and the sinks MSP/MSN (14 a side): one finger each
set L_ms    1       ;# ... W 2 L 1, all in one common-centroid array
set C_wmax  44      ;# the generator stops at 30 um a side unless told

source layout/lib/draw.tcl
load kapnor_lpf

# a placed device flipped left to right about its own centre (the mirror side's MIMs)
proc flipx {name} {
    select cell $name
    sideways
    select clear
}

# ---- rails -------------------------------------------------------------------------------------
set yvss 46.5                  ;# vss rail (m2), above the MIMs
set yvdd 80.0                  ;# vdd rail (m2), above the followers
set xedge 84.5                 ;# cell edge, each side

# =================================================================================================
# mirror array on the centre line: MB0, MB1, 14 MSP and 14 MSN, single W 2 L 1 fingers in two
# rows of 15 columns with a dummy at each row end. Row A gate contacts below, row B above, so
# both rows' gates meet on one ib_lpf bar between them. Cross-coupled, with MB0 and MB1 in the
# centre column, so MSP, MSN and the MB0/MB1 pair share one centroid.
# =================================================================================================
set px 2.0                     ;# column pitch
set yb 51.5                    ;# row B diffusion centre
set ya [expr {$yb + 2.55}]     ;# row A: its gate contacts land on row B's
set rowA {P N P N P N P B1 N P N P N P N}
set rowB {N P N P N P N B0 P N P N P N P}
set hd [expr {$W_ms / 2.0}]
set ytA [expr {$ya + $hd + 0.65}]
set ytB [expr {$yb - $hd - 0.65}]
set ygb [expr {$yb + $hd + 0.275}]   ;# gate bar centre
proc xcol {c} { global px; expr {($c - 8) * $px} }
set xo 18.2                    ;# outp (left) and outn (right) lines, m3

foreach row {A B} y [list $ya $yb] pat [list $rowA $rowB] yt [list $ytA $ytB] {
    # gate contact toward the other row: the box centre sits 0.155 off the diffusion's
    if {$row eq "A"} { set cy [- $y 0.155]; set opt {topc 0}; set s 1 } else { set cy [+ $y 0.155]; set opt {botc 0}; set s -1 }
    for {set c 0} {$c <= 16} {incr c} {
        set x [xcol $c]
        dev M$row$c sky130_fd_pr__nfet_01v8 $x $cy [concat [list w $W_ms l $L_ms nf 1 guard 0] $opt]
        set xs [- $x 0.645]
        set xdr [+ $x 0.645]
        # sources (left stripe) out to the tap row
        if {$s == 1} { rect m1 [- $xs 0.115] [+ $y $hd] [+ $xs 0.115] $yt } else { rect m1 [- $xs 0.115] $yt [+ $xs 0.115] [- $y $hd] }
        if {$c == 0 || $c == 16} {
            # dummy: drain stripe to the taps too, gate to both stripes between the rows
            if {$s == 1} { rect m1 [- $xdr 0.115] [+ $y $hd] [+ $xdr 0.115] $yt } else { rect m1 [- $xdr 0.115] $yt [+ $xdr 0.115] [- $y $hd] }
            continue
        }
        set role [lindex $pat [- $c 1]]
        switch $role {
            P  { via1 $xdr [+ $y 0.55]; lappend dx(P$row) $xdr }
            N  { via1 $xdr [- $y 0.55]; lappend dx(N$row) $xdr }
            B1 {
                # vlev: on a short middle track to the centre line, up on m3
                via1 $xdr $y
                hw m2 -0.14 [+ $xdr 0.13] $y 0.36
                via2 0 $y
            }
            B0 {
                # diode: drain stripe up to the gate bar
                rect m1 [- $xdr 0.115] [- $y $hd] [+ $xdr 0.115] [+ $ygb 0.1]
            }
        }
    }
    ptap -17.0 17.0 $yt
}
# dummies' gates: stripes of both rows joined across the gate level
foreach c {0 16} {
    set x [xcol $c]
    rect m1 [- $x 0.76] [+ $yb $hd] [+ $x 0.76] [- $ya $hd]
}
# ib_lpf gate bar across columns 1 to 15, down on m3 along the centre line to the pin
rect m1 [- [xcol 1] 0.48] [- $ygb 0.115] [+ [xcol 15] 0.48] [+ $ygb 0.115]
via1 0 $ygb
via2 0 $ygb
vw m3 0 0 [+ $ygb 0.2] 0.4
# drain tracks: outp to the left, outn to the right
foreach row {A B} y [list $ya $yb] {
    set xs [lsort -real $dx(P$row)]
    hw m2 [- -$xo 0.14] [+ [lindex $xs end] 0.13] [+ $y 0.55] 0.36
    via2 -$xo [+ $y 0.55]
    set xs [lsort -real $dx(N$row)]
    hw m2 [- [lindex $xs 0] 0.13] [+ $xo 0.14] [- $y 0.55] 0.36
    via2 $xo [- $y 0.55]
}
# taps to the vss rail
foreach x {-10.0 10.0} {
    vw m1 $x $yvss $ytB 0.3
    via1 $x $yvss
}

# =================================================================================================
# level resistor RLV (vdd to vlev) on the centre line above the array; its bottom end stays put
# whatever its length, so it grows up and out of the cell
# =================================================================================================
set yrlvb [expr {$ytA + 0.95 + 1.91}]                ;# bottom pad: guard ring clear of the tap row
set cyrlv [expr {$yrlvb + $L_rlv / 2.0 + 1.0}]
dev RLV sky130_fd_pr__res_high_po_0p35 0 $cyrlv [list l $L_rlv]
set yrlvt [ypad $cyrlv $L_rlv 1]
via1 0 $yrlvb
via2 0 $yrlvb
# vdd: m1 from the top pad to the rail (up or down, as the length puts it)
vw m1 0 [expr {min($yrlvt, $yvdd)}] [expr {max($yrlvt, $yvdd) + 0.13}] 0.3
via1 0 $yvdd

# =================================================================================================
# each side: series poly, shunt and coupling MIMs, gate-bias bars and follower
# =================================================================================================
set x_cc  19.5                 ;# coupling MIM centre, from the line
set x_cf  60.86                ;# shunt MIM centre
set y_cf  22.2
set y_cc  28.7                 ;# tops of both MIMs at y 44.4
set x_rf  62.0                 ;# series poly
set y_rf  53.0
set x_rb  25.0                 ;# gate-bias bars
set y_rb  64.0
set x_f   34.5                 ;# follower, in its own deep n-well
set y_f   63.5
set y_op  49.0                 ;# outp/outn from the follower to the array (m2)
set y_top [ypad $y_rb $L_rbar 1]

foreach side {P N} s {-1 1} in {inp inn} {
    # ---- MIMs: shunt CF (top plate f, bottom vss) outboard, coupling CC (top f, bottom g) inboard;
    # bottom-plate contact strips face out (CF) and in (CC) on both sides
    dev CF$side sky130_fd_pr__cap_mim_m3_1 [* $s $x_cf] $y_cf [list w $C_f l $C_f wmax $C_wmax lmax $C_wmax]
    dev CC$side sky130_fd_pr__cap_mim_m3_1 [* $s $x_cc] $y_cc [list w $C_c l $C_c wmax $C_wmax lmax $C_wmax]
    if {$s == -1} { flipx CF$side } else { flipx CC$side }
    # f: top plates joined on m4
    hw m4 [* $s $x_cc] [* $s $x_cf] 30.0 1.0
    # CF bottom plate up to the vss rail
    set x [* $s 45.0]
    vw m3 $x 44.2 [+ $yvss 0.2] 0.4
    via2 $x $yvss 0.4

    # ---- series poly: top end the input pin, bottom end down to the f plates on m4
    set x [* $s $x_rf]
    dev RF$side sky130_fd_pr__res_high_po_1p41 $x $y_rf [list l $L_rf]
    set yb_rf [ypad $y_rf $L_rf -1]
    set yt_rf [ypad $y_rf $L_rf 1]
    via12 $x $yb_rf
    via3 $x $yb_rf
    rect m3 [- $x 0.3] [- $yb_rf 0.3] [+ $x 0.3] [+ $yb_rf 0.3]
    vw m4 $x 40.0 [+ $yb_rf 0.3] 0.6
    via1 $x $yt_rf
    hw m2 [* $s $xedge] $x $yt_rf 0.4

    # ---- follower: drain (vdd) outboard stripe, source (out) inboard, gate g contacted at both
    # ends; body to source on a tap inside an isolated p-well (deep n-well, n-well ring at vdd)
    set xf [* $s $x_f]
    set xd_f [+ $xf [* $s 0.22]]
    set xs_f [- $xf [* $s 0.22]]
    set xg_f [- $xf [* $s 1.0]]
    set hf [expr {$W_mf / 2.0}]
    dev MF$side sky130_fd_pr__nfet_01v8_lvt $xf $y_f [list w $W_mf l $L_mf nf 1 guard 0]
    for {set k 0} {$k < 10} {incr k} {
        via1 $xs_f [expr {$y_f - $hf + 0.5 + 2 * $k}]
        via1 $xd_f [expr {$y_f - $hf + 1.5 + 2 * $k}]
    }
    vw m2 $xs_f $y_op [expr {$y_f + $hf + 1.38}] 0.26
    vw m2 $xd_f [- $y_f $hf] [+ $yvdd 0.3] 0.26
    foreach e {-1 1} {
        set yg [expr {$y_f + $e * ($hf + 0.275)}]
        rect m1 [expr {min($xf - 0.145, $xg_f - 0.18)}] [- $yg 0.115] [expr {max($xf + 0.145, $xg_f + 0.18)}] [+ $yg 0.115]
        via12 $xg_f $yg
    }
    # isolated p-well: deep n-well, n-well ring over its edge (0.4 out, 1.03 in), tap at vdd
    set dx0 [- $xf 2.53]; set dx1 [+ $xf 2.53]
    set dy0 [expr {$y_f - $hf - 3.13}]; set dy1 [expr {$y_f + $hf + 2.93}]
    rect dnwell $dx0 $dy0 $dx1 $dy1
    rect nwell [- $dx0 0.4] [- $dy0 0.4] [+ $dx1 0.4] [+ $dy0 1.03]
    rect nwell [- $dx0 0.4] [- $dy1 1.03] [+ $dx1 0.4] [+ $dy1 0.4]
    rect nwell [- $dx0 0.4] $dy0 [+ $dx0 1.03] $dy1
    rect nwell [- $dx1 1.03] $dy0 [+ $dx1 0.4] $dy1
    set ynt [- $dy1 0.33]
    ntap [- $xf 2.0] [+ $xf 2.0] $ynt
    via1 $xd_f $ynt
    # body taps at both ends: no part of the 20 um finger is 15 um from a tap (LU.2.1)
    foreach e {-1 1} {
        set ybt [expr {$y_f + $e * ($hf + 1.2)}]
        ptap [- $xf 0.8] [+ $xf 0.8] $ybt
        via1 $xs_f $ybt
    }
    # out: source line to the array's drain line
    hw m2 $xs_f [* $s $xo] $y_op 0.4
    via2 [* $s $xo] $y_op 0.4
    vw m3 [* $s $xo] [- $y_op 0.2] [+ $yvdd 1.5] 0.4
    # g: the CC bottom plate up to both gate contacts and the bias bars
    vw m3 $xg_f 44.2 [+ $y_top 0.2] 0.4

    # ---- gate bias: N_rbar bars in series, bar 1 (outboard) from g, the last (inboard) from vlev;
    # joints alternate bottom and top, both free ends at the top
    set xrb [* $s $x_rb]
    dev RB$side sky130_fd_pr__res_high_po_0p35 $xrb $y_rb [list l $L_rbar nx $N_rbar]
    for {set k 1} {$k <= $N_rbar} {incr k} {
        set i($k) [expr {$s == -1 ? $k - 1 : $N_rbar - $k}]
        set xb($k) [xbar $xrb 0.83 $N_rbar $i($k)]
    }
    for {set k 1} {$k < $N_rbar} {incr k} {
        set yj [ypad $y_rb $L_rbar [expr {$k % 2 ? -1 : 1}]]
        rect m1 [- [expr {min($xb($k), $xb([+ $k 1]))}] 0.125] [- $yj 0.25] [+ [expr {max($xb($k), $xb([+ $k 1]))}] 0.125] [+ $yj 0.25]
    }
    via1 $xb(1) $y_top
    hw m2 $xg_f $xb(1) $y_top 0.36
    via2 $xg_f $y_top
    via1 $xb($N_rbar) $y_top
    set xv($side) $xb($N_rbar)
}
# vlev: both bias lines' last bars joined on m2, down the centre line on m3 to RLV and MB1
hw m2 $xv(P) $xv(N) $y_top 0.36
via2 0 $y_top
vw m3 0 [- $ya 0.2] [+ $y_top 0.2] 0.4

# ---- rails and ports, in the schematic's order
hw m2 [- $xedge] $xedge $yvss 0.6
hw m2 [- -$x_f 0.35] [+ $x_f 0.35] $yvdd 0.6
pin inp m2 [- $xedge] [- $yt_rf 0.2] [+ -$xedge 1.0] [+ $yt_rf 0.2]
pin inn m2 [- $xedge 1.0] [- $yt_rf 0.2] $xedge [+ $yt_rf 0.2]
pin outp m3 [- -$xo 0.2] [+ $yvdd 0.5] [+ -$xo 0.2] [+ $yvdd 1.5]
pin outn m3 [- $xo 0.2] [+ $yvdd 0.5] [+ $xo 0.2] [+ $yvdd 1.5]
pin ib_lpf m3 -0.2 0 0.2 1.0
pin vdd m2 -4.0 [- $yvdd 0.3] -3.0 [+ $yvdd 0.3]
pin vss m2 [- $xedge] [- $yvss 0.3] [+ -$xedge 1.0] [+ $yvss 0.3]

# ---- write
finish kapnor_lpf
quit -noprompt
