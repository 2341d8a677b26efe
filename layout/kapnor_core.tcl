# kapnor_core layout: the LNA and the gain stage drawn as one cell (Design review, R14),
# with the kit's device generators (sky130A.tcl), hand-placed and hand-wired.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kapnor_core.tcl
# writes build/layout/kapnor_core.gds ('make layout'). Units: um. Layers: m1 inside devices,
# m2 along rows, m3 across rows, m4 on the MIM plates.

# ---- sizes, from xschem/kapnor_lna.sch and xschem/kapnor_gain.sch ----------------------------
set Lbias   60      ;# LNA gate-bias line: segment length (res_high_po_0p35), Design review R10, R19
set Nbias   8       ;# ... and segments a side, each its own device
set Wf_in   5       ;# input pair M1P/M1N: W 400 = 80 fingers of 5, L 0.15
set Nf_in   80
set L_in    0.15
set Cov_in  40      ;# ... contacted over 40% of each finger's width, centred: less gate-drain and drain wiring capacitance
set Wf_cas  5       ;# cascodes M2P/M2N: W 100 = 20 fingers of 5, L 0.25
set Nf_cas  20
set L_cas   0.25
set W_cp    2       ;# standby pass MCP (pfet_01v8_lvt, body vdd): ib_cas to cas while pd is low; the gates draw no DC
set L_cp    0.35
set W_cs    1       ;# standby pull-down MCS (nfet_01v8): cas to vss while pd is high
set L_cs    0.15
set Wf_ld   9       ;# PMOS loads M3P/M3N: W 36 = 4 fingers of 9, L 0.5
set Nf_ld   4
set L_ld    0.5
set L_rb    9.7     ;# bleed RBP/RBN, res_high_po_1p41
set L_rc    9.08    ;# Rcf RCP/RCN, res_high_po_0p35
set L_rcs   20      ;# RCS, res_high_po_0p35
set W_mr    6.4     ;# replica MR
set L_mr    0.15
set W_mrc   1.6     ;# replica cascode MRC and cascode-bias diode MCD
set L_mrc   0.25
set C_cb    20      ;# XCB, XCC: MIM 20 x 20
set C_n     6.3     ;# CNP, CNN: neutralisation MIM 6.3 x 6.3 (80 fF), gate to the other side's drain
set Wf_g    5       ;# gain pair M1P/M1N: W 40 = 8 fingers of 5, L 0.15
set Nf_g    8
set L_g     0.15
set Wf_t    4.2     ;# tail MT: W 42 = 10 fingers of 4.2, L 0.5
set Nf_t    10
set L_t     0.5
set W_mtr   1.2     ;# tail reference MTR, L 0.5
set L_rg    40      ;# gain-stage gate bias RGP/RGN, res_high_po_0p35
set L_rl    6       ;# gain-stage loads RLP/RLN, res_high_po_1p41
set L_rlv   14      ;# RLV, res_high_po_0p35
set C_ac    22      ;# XCAP/XCAN: MIM 22 x 22
set C_cg    10      ;# XCG: MIM 10 x 10

source layout/lib/draw.tcl
load kapnor_core

# =================================================================================================
# LNA (kapnor_lna)
# =================================================================================================
set yL 12                      ;# LNA row: input pair and cascodes
set x0in 30                    ;# first diffusion of the input pair

# ---- input pair M1P (A: inp, drain xp) / M1N (B: inn, drain xn), A B B A ..., dummies at the ends
set p [pitch $L_in 2]
set cxin [expr {$x0in + ($Nf_in + 1) * $p}]
pairstrip M1 sky130_fd_pr__nfet_01v8_lvt $cxin $yL $Wf_in $L_in $Nf_in 1 $Cov_in
array set IN [array get PS]
# gate straps to the inp and inn bars on the left (metal 3), both sides joined there
set xinp 28.0
set xinn 26.8
gatebars IN $xinp $xinn
set yinp 2.0
set yinn 1.0
set yibl -0.5
set yvss -2.5
vw m3 $xinp [- $yinp 0.2] [lindex $IN(ga1) 1] 0.4
vw m3 $xinn [- $yinn 0.2] [lindex $IN(gb1) 1] 0.4
via2 $xinp $yinp 0.4
via2 $xinn $yinn 0.4

# ---- neutralisation CNP (top plate inp, bottom xn) and CNN (top inn, bottom xp), below the rails.
# inp and inn come down on their metal-3 bars and reach the top plates on metal 4; each bottom
# plate rises on metal 3 across the pair to the other side's drain row.
set yN -10.0
set cnx(P) 40.0
set cnx(N) 52.0
dev CNP sky130_fd_pr__cap_mim_m3_1 $cnx(P) $yN [list w $C_n l $C_n]
dev CNN sky130_fd_pr__cap_mim_m3_1 $cnx(N) $yN [list w $C_n l $C_n]
vw m3 $xinp [- $yN 0.3] $yinp 0.4
via3 $xinp $yN 0.32 0.6
hw m4 $xinp [- $cnx(P) [+ [/ $C_n 2.] 0.3]] $yN 0.6
set yNn [- $yN [+ [/ $C_n 2.] 2.0]]
vw m3 $xinn [- $yNn 0.3] $yinn 0.4
via3 $xinn $yNn 0.32 0.6
hw m4 $xinn 49.0 $yNn 0.6
vw m4 49.0 $yNn $yN 0.6
foreach d {P N} xv {45.0 56.0} row {yb ya} {
    set xr [+ $cnx($d) [+ [/ $C_n 2.] 0.93]]
    hw m3 [- $xr 0.3] [+ $xv 0.2] $yN 0.6
    set yr [expr {([lindex $IN($row) 0] + [lindex $IN($row) 1]) / 2.0}]
    vw m3 $xv [- $yN 0.3] [+ $yr 0.2] 0.4
    via2 $xv $yr
}

# ---- cascodes M2P (source xp, drain lnap) and M2N (source xn, drain lnan), gates cas
set pc [pitch $L_cas $Nf_cas]
set hc [expr {$Wf_cas / 2.0}]
set cas(P) [expr {$IN(x1) + 1.24 + $Nf_cas / 2.0 * $pc}]
set cas(N) [expr {$cas(P) + ($Nf_cas + 2.2) * $pc}]
foreach d {P N} src {ya yb} {
    set cx $cas($d)
    dev M2$d sky130_fd_pr__nfet_01v8_lvt $cx $yL [list w $Wf_cas l $L_cas nf $Nf_cas guard 0]
    for {set j 0} {$j <= $Nf_cas} {incr j} {
        set r [expr {$j % 2 ? $IN(ys) : $IN($src)}]
        set x [xd $cx $pc $Nf_cas $j]
        v1 [- $x 0.13] [+ [lindex $r 0] 0.05] [+ $x 0.13] [- [lindex $r 1] 0.05]
    }
    set c0($d) [- [xd $cx $pc $Nf_cas 0] 0.13]
    set c1($d) [+ [xd $cx $pc $Nf_cas $Nf_cas] 0.13]
    rect m2 $c0($d) [lindex $IN(ys) 0] $c1($d) [lindex $IN(ys) 1]
}
# xp and xn: the pair's drain straps run on under the cascodes
rect m2 $IN(x1) [lindex $IN(ya) 0] $c1(P) [lindex $IN(ya) 1]
rect m2 $IN(x1) [lindex $IN(yb) 0] $c1(N) [lindex $IN(yb) 1]
# gate bars over the alternating contacts, joined at the right end
set xcasj [+ $c1(N) 0.8]
set gt [+ $yL [+ $hc 0.16]]
rect m1 [- [xg $cas(P) $pc $Nf_cas 1] 0.145] $gt [+ $xcasj 0.15] [+ $gt 0.28]
set gb [- $yL [+ $hc 0.16]]
rect m1 [- [xg $cas(P) $pc $Nf_cas 0] 0.145] $gb [+ $xcasj 0.15] [- $gb 0.28]
vw m1 $xcasj [- $gb 0.28] [+ $gt 0.28] 0.3
via12 $xcasj $yL

# ---- tap rows above and below the row; the pair's end stripes reach them
foreach s {1 -1} { ptap [- $IN(x0) 0.5] [- $xcasj 0.6] $IN(yt$s) }
# vss down to the rail on the left
vw m1 29.8 $yvss $IN(yt-1) 0.3
via1 29.8 $yvss

# ---- gate-bias line: RGP1..N and RGN1..N, separate res_high_po_0p35 bars (Design review R19)
# bar 1's free end is ib_lna, bar N's is the gate; joints alternate top and bottom
set cyrg [expr {$Lbias / 2.0 + 6}]
set prg 0.83
foreach side {P N} cx {5.0 14.5} gate {inp inn} yg [list $yinp $yinn] {
    dev RG$side sky130_fd_pr__res_high_po_0p35 $cx $cyrg [list l $Lbias nx $Nbias]
    for {set i 0} {$i < $Nbias - 1} {incr i} {
        set s [expr {$i % 2 ? -1 : 1}]
        set yj [ypad $cyrg $Lbias $s]
        rect m1 [- [xbar $cx $prg $Nbias $i] 0.125] [- $yj 0.25] [+ [xbar $cx $prg $Nbias [+ $i 1]] 0.125] [+ $yj 0.25]
    }
    # ib_lna end (bar 1, bottom) and gate end (bar N: bottom when N is even)
    set xb [xbar $cx $prg $Nbias 0]
    vw m1 $xb [- $yibl 0.2] [ypad $cyrg $Lbias -1] 0.25
    via1 $xb $yibl
    set xb [xbar $cx $prg $Nbias [- $Nbias 1]]
    set s [expr {$Nbias % 2 ? 1 : -1}]
    vw m1 $xb [- $yg 0.2] [ypad $cyrg $Lbias $s] 0.25
    via1 $xb $yg
}
hw m2 -0.5 [+ $xinp 0.14] $yinp 0.4
hw m2 -0.5 [+ $xinn 0.14] $yinn 0.4

# ---- bias decoupling MIMs: XCC (cas) and XCB (ib_lna), bottom plates to vss
set yC 32
foreach {name cx} {XCC 33.0 XCB 57.5} {
    dev $name sky130_fd_pr__cap_mim_m3_1 $cx $yC [list w $C_cb l $C_cb]
    vw m3 $cx $IN(yt1) [+ [- $yC [/ $C_cb 2.]] 0.1] 0.6
    via12 $cx $IN(yt1)
}

# ---- replica: MR (vss, xr, gate ib_lna), MRC (xr, ib_lna, gate ib_cas), MCD (ib_cas diode, xcs),
# RCS (xcs to vss). Single fingers with the gate contact on top, so stripes run down freely.
set yrt 31.075                 ;# top gate pads of all three
set bo 0.155                   ;# a MOS drawn without its bottom contact sits this far below its box centre
set hmr [expr {$W_mr / 2.0}]
set hrc [expr {$W_mrc / 2.0}]
set cmr 75.0
set cmrc 80.0
set cmcd 85.0
dev MR sky130_fd_pr__nfet_01v8_lvt $cmr [expr {$yrt - $hmr - 0.275 + $bo}] [list w $W_mr l $L_mr nf 1 guard 0 botc 0]
dev MRC sky130_fd_pr__nfet_01v8_lvt $cmrc [expr {$yrt - $hrc - 0.275 + $bo}] [list w $W_mrc l $L_mrc nf 1 guard 0 botc 0]
dev MCD sky130_fd_pr__nfet_01v8_lvt $cmcd [expr {$yrt - $hrc - 0.275 + $bo}] [list w $W_mrc l $L_mrc nf 1 guard 0 botc 0]
set ytr 23.8
ptap 73.6 86.4 $ytr
vw m1 74.0 $IN(yt1) $ytr 0.3
set ybr [expr {$yrt - 0.275 - 2 * $hmr}]    ;# bottom of MR's diffusion
vw m1 [- $cmr 0.22] $ytr [+ $ybr 0.5] 0.23  ;# MR source to the taps
# xr: MR drain to MRC source, metal 2 below the stripes
vw m1 [- $cmrc 0.27] 25.3 [- $yrt 1.0] 0.23
via1 [+ $cmr 0.22] 25.5
via1 [- $cmrc 0.27] 25.5
hw m2 [+ $cmr 0.22] [- $cmrc 0.27] 25.5 0.36
# ib_lna: metal 3 at x 77.5 from the bias line to MR's gate, MRC's drain and XCB
set xibl 77.5
vw m3 $xibl [- $yibl 0.2] 45.3 0.4
via2 $xibl $yibl 0.4
hw m2 [xbar 5.0 $prg $Nbias 0] $xibl $yibl 0.4
vw m1 $cmr $yrt 33.45 0.26
via1 $cmr 33.3
hw m2 $cmr $xibl 33.3 0.36
via2 $xibl 33.3
via1 [+ $cmrc 0.27] 29.5
hw m2 $xibl [+ $cmrc 0.27] 29.5 0.36
via2 $xibl 29.5
via3 $xibl 45.0
hw m4 57.5 [+ $xibl 0.2] 45.0 0.6
vw m4 57.5 40.0 45.3 0.6
# ib_cas: MRC and MCD gates, MCD drain; over metal 4, one track above the cas line, to the
# standby pass switch
set xibc 82.5
set yibc 63.5
vw m1 $cmrc $yrt 33.15 0.26
vw m1 $cmcd $yrt 33.15 0.26
via1 $cmrc 33.0
via1 $cmcd 33.0
hw m2 $cmrc $cmcd 33.0 0.36
vw m1 [- $cmcd 0.27] 28.5 [- $yrt 1.0] 0.23
via1 [- $cmcd 0.27] 28.7
hw m2 $xibc [- $cmcd 0.27] 28.7 0.36
vw m3 $xibc 28.5 [+ $yibc 0.3] 0.4
via2 $xibc 28.7
via2 $xibc 33.0
via3 $xibc $yibc
hw m4 [- $xibc 0.2] [+ $xcasj 2.92] $yibc 0.6
# cas: XCC's top plate over metal 4 to the cascode gate joint, behind the pass switch, so the
# cascodes' gates are grounded at RF and not through the switch's 7.5 kohm
set ycas 62.0
vw m4 33.0 40.0 $ycas 0.6
hw m4 33.0 [+ $xcasj 0.2] $ycas 0.6
via3 $xcasj $ycas

# xcs: MCD source to RCS; RCS's top end to vss on XCB's bottom plate
set crcs 88.0
set cyrcs [expr {$L_rcs / 2.0 + 26.0}]
dev RCS sky130_fd_pr__res_high_po_0p35 $crcs $cyrcs [list l $L_rcs]
vw m1 [+ $cmcd 0.27] 25.6 [- $yrt 1.0] 0.23
rect m1 [+ $cmcd 0.155] 25.6 [+ $crcs 0.125] 26.0
set ytop [ypad $cyrcs $L_rcs 1]
via1 $crcs $ytop
hw m2 68.0 $crcs $ytop 0.4
via2 68.0 $ytop
vw m3 68.0 [- [+ $yC [/ $C_cb 2.]] 0.1] $ytop 0.4

# ---- LNA outputs: lnap and lnan rise on metal 3 from the cascode drains
set xlp $cas(P)
set xln $cas(N)
set ycd [expr {([lindex $IN(ys) 0] + [lindex $IN(ys) 1]) / 2.0}]
foreach x [list $xlp $xln] {
    via2 $x $ycd 0.4
    vw m3 $x [- $ycd 0.2] 55.8 0.4
}

# ---- PMOS loads M3P (A: lnap) / M3N (B: lnan), A B B A, gates cmg, sources vdd, in one n-well
set yld 27.0
set cxl [+ $xlp 5.6]
pairstrip M3 sky130_fd_pr__pfet_01v8_lvt $cxl $yld $Wf_ld $L_ld $Nf_ld 0
array set LD [array get PS]
rect nwell [- $LD(x0) 1.6] [- $LD(yt-1) 0.6] [+ $LD(x1) 1.6] [+ $LD(yt1) 0.6]
set xvdd [+ $xlp 1.6]
set xcmg [+ $LD(x1) 2.0]
foreach s {1 -1} { ntap [- $xvdd 0.4] [+ $LD(x1) 0.6] $LD(yt$s); via12 $xvdd $LD(yt$s) }
rect m2 [- $xlp 0.14] [lindex $LD(ya) 0] $LD(x0) [lindex $LD(ya) 1]
via2 $xlp [expr {([lindex $LD(ya) 0] + [lindex $LD(ya) 1]) / 2.0}] 0.4
rect m2 $LD(x1) [lindex $LD(yb) 0] [+ $xln 0.14] [lindex $LD(yb) 1]
via2 $xln [expr {([lindex $LD(yb) 0] + [lindex $LD(yb) 1]) / 2.0}] 0.4
rect m2 [- $xvdd 0.14] [lindex $LD(ys) 0] $LD(x0) [lindex $LD(ys) 1]
via2 $xvdd [expr {([lindex $LD(ys) 0] + [lindex $LD(ys) 1]) / 2.0}] 0.4
foreach g {ga1 gb1 ga-1 gb-1} {
    rect m2 $LD(xg1) [lindex $LD($g) 0] [+ $xcmg 0.14] [lindex $LD($g) 1]
    via2 $xcmg [expr {([lindex $LD($g) 0] + [lindex $LD($g) 1]) / 2.0}] 0.4
}
vw m3 $xcmg [- $yld [+ [/ $Wf_ld 2.] 2.2]] [+ $yld [+ [/ $Wf_ld 2.] 2.2]] 0.4
set yvddr 71.0
vw m3 $xvdd $LD(yt-1) [+ $yvddr 0.2] 0.4

# ---- bleed RBP/RBN (lnap, lnan to vdd) and Rcf RCP/RCN (lnap, lnan to cms), above the loads
set cxr [expr {($xlp + $xln) / 2.0}]
set yrb 43.5
set yrc 61.0
dev RB sky130_fd_pr__res_high_po_1p41 $cxr $yrb [list l $L_rb nx 2]
dev RC sky130_fd_pr__res_high_po_0p35 $cxr $yrc [list l $L_rc nx 2]
foreach {inst pitch l y} [list RB 1.89 $L_rb $yrb RC 0.83 $L_rc $yrc] {
    set xa [xbar $cxr $pitch 2 0]
    set xb [xbar $cxr $pitch 2 1]
    set yb [ypad $y $l -1]
    via1 $xa $yb; via1 $xb $yb
    hw m2 $xlp [+ $xa 0.13] $yb 0.36
    hw m2 [- $xb 0.13] $xln $yb 0.36
    via2 $xlp $yb; via2 $xln $yb
    set yend($inst) [ypad $y $l 1]
    rect m1 [- $xa 0.125] [- $yend($inst) 0.25] [+ $xb 0.125] [+ $yend($inst) 0.25]
}
via1 [xbar $cxr 1.89 2 0] $yend(RB)
hw m2 $xvdd [xbar $cxr 1.89 2 0] $yend(RB) 0.36
via2 $xvdd $yend(RB)

# ---- standby switches (Design review R24) beside the cascode gate joint:
# MCP passes ib_cas to cas while pd is low, MCS pulls cas to vss while pd is high. One column
# right of the joint, MCS below and MCP above in an n-well under the vdd rail; single fingers,
# gate contacts on top. Left stripes cas, right stripes vss (MCS) and ib_cas (MCP).
set xsw [+ $xcasj 2.3]
set ysn 65.0                   ;# MCS box centre: diffusion from -0.655 to +0.345 of it, gate pad at +0.62
set ysp 67.8                   ;# MCP box centre: diffusion from -1.095 to +0.905 of it, gate pad at +1.225
dev MCS sky130_fd_pr__nfet_01v8 $xsw $ysn [list w $W_cs l $L_cs nf 1 guard 0 botc 0]
dev MCP sky130_fd_pr__pfet_01v8_lvt $xsw $ysp [list w $W_cp l $L_cp nf 1 guard 0 botc 0]
# MCP's n-well, tapped below the vdd rail
set ysnt [- $yvddr 1.0]
rect nwell [- $xsw 0.9] [- $ysp 1.6] [+ $xsw 0.9] [+ $ysnt 0.45]
ntap [- $xsw 0.5] [+ $xsw 0.5] $ysnt
vw m1 $xsw $ysnt [+ $yvddr 0.13] 0.3
via1 $xsw $yvddr
# cas: the joint rises on metal 3 at xcasj, metal 2 to both left stripes
vw m3 $xcasj $yL 64.8 0.4
via2 $xcasj 64.6
hw m2 [- $xcasj 0.14] [- $xsw 0.09] 64.6 0.36
via1 [- $xsw 0.22] 64.6
via1 [- $xsw 0.32] 67.0
rect m2 [- $xsw 0.45] 64.42 [- $xsw 0.09] 67.18
# ib_cas: the line rises on metal 4 to MCP's right stripe
vw m4 [+ $xsw 0.32] $yibc 67.3 0.6
via12 [+ $xsw 0.32] 67.0
rect m3 [+ $xsw 0.11] 66.7 [+ $xsw 0.53] 67.3
via3 [+ $xsw 0.32] 67.0
# vss: MCS's right stripe down to a tap strip, metal 3 down to the rail
set ysst 63.6
vw m1 [+ $xsw 0.22] $ysst $ysn 0.23
ptap [- $xsw 1.2] [+ $xsw 0.6] $ysst
via12 [- $xsw 1.0] $ysst
vw m3 [- $xsw 1.0] [- $yvss 0.2] [+ $ysst 0.2] 0.4
via2 [- $xsw 1.0] $yvss 0.4
# pd: both gate pads on metal 1 to a metal-3 line that leaves at the top edge
set xpd [+ $xsw 1.2]
hw m1 [- $xsw 0.145] [+ $xpd 0.18] [+ $ysn 0.62] 0.23
hw m1 [- $xsw 0.155] [+ $xpd 0.18] [+ $ysp 1.225] 0.23
via12 $xpd [+ $ysn 0.62]
via12 $xpd [+ $ysp 1.225]
vw m3 $xpd [+ $ysn 0.42] [+ $yvddr 1.0] 0.4
# =================================================================================================
# Gain stage (kapnor_gain)
# =================================================================================================
# ---- AC coupling XCAP (lnap to gp) and XCAN (lnan to gn): top plates from the LNA on metal 4
set cxac 148.0
set yap 20.0
set yan 45.0
dev XCAP sky130_fd_pr__cap_mim_m3_1 $cxac $yap [list w $C_ac l $C_ac]
dev XCAN sky130_fd_pr__cap_mim_m3_1 $cxac $yan [list w $C_ac l $C_ac]
set xacl [expr {$cxac - $C_ac / 2.0 - 0.3}]      ;# inside the top plate's left edge
via3 $xlp $yap 0.32 0.6
hw m4 $xlp $xacl $yap 0.6
via3 $xln $yan 0.32 0.6
hw m4 $xln $xacl $yan 0.6
set xacr [expr {$cxac + $C_ac / 2.0 + 0.93}]     ;# the bottom plate's right edge

# ---- pair M1P (A: gp, drain outp) / M1N (B: gn, drain outn), A B B A, sources tail
set yg 20.0
set x0g 168.0
set pg [pitch $L_g 2]
pairstrip G1 sky130_fd_pr__nfet_01v8_lvt [expr {$x0g + $Nf_g * $pg}] $yg $Wf_g $L_g $Nf_g 0
array set GP [array get PS]
set xgp 164.8
set xgn 166.0
gatebars GP $xgp $xgn
vw m3 $xgp [lindex $GP(ga-1) 1] [lindex $GP(ga1) 1] 0.4
vw m3 $xgn [lindex $GP(gb-1) 1] [+ $yan 0.3] 0.4
hw m3 [- $xacr 0.3] $xgp $yap 0.6
hw m3 [- $xacr 0.3] [+ $xgn 0.2] $yan 0.6
foreach s {1 -1} { ptap 166.9 [+ $GP(x1) 0.4] $GP(yt$s) }

# ---- gate bias RGP/RGN (gp, gn to ib_gain)
set cxrg 162.0
set yrg [expr {$L_rg / 2.0 + 25.0}]
dev RGG sky130_fd_pr__res_high_po_0p35 $cxrg $yrg [list l $L_rg nx 2]
set xa [xbar $cxrg 0.83 2 0]
set xb [xbar $cxrg 0.83 2 1]
set yb [ypad $yrg $L_rg -1]
set ygp [+ [lindex $GP(ga1) 1] 0.1]
via12 $xa $ygp
hw m3 $xa [+ $xgp 0.2] $ygp 0.4
set ygn [expr {([lindex $GP(gb1) 0] + [lindex $GP(gb1) 1]) / 2.0}]
via1 $xb $ygn
rect m2 [- $xb 0.13] [lindex $GP(gb1) 0] $GP(xg0) [lindex $GP(gb1) 1]
set ytg [ypad $yrg $L_rg 1]
rect m1 [- $xa 0.125] [- $ytg 0.25] [+ $xb 0.125] [+ $ytg 0.25]
via12 $cxrg $ytg
set xibg 179.0
hw m3 $cxrg $xibg $ytg 0.4

# ---- tail MT (drain tail, source vss, gate tg) with its reference MTR and RLV from ib_gain
set yt 8.0
set pt [pitch $L_t $Nf_t]
set ht [expr {$Wf_t / 2.0}]
set cxt [expr {$x0g + $Nf_t / 2.0 * $pt}]
dev MT sky130_fd_pr__nfet_01v8 $cxt [+ $yt $bo] [list w $Wf_t l $L_t nf $Nf_t guard 0 botc 0]
set ytap [- $yt [+ $ht 0.6]]
set xtail 177.5
for {set j 0} {$j <= $Nf_t} {incr j} {
    set x [xd $cxt $pt $Nf_t $j]
    if {$j % 2} {
        v1 [- $x 0.13] [- $yt 1.7] [+ $x 0.13] [- $yt 0.7]
    } else {
        vw m1 $x $ytap [- $yt $ht] 0.23
    }
}
rect m2 [- [xd $cxt $pt $Nf_t 1] 0.13] [- $yt 1.75] [+ $xtail 0.14] [- $yt 0.65]
via2 $xtail [- $yt 1.2] 0.4
vw m3 $xtail [- $yt 1.4] [+ [lindex $GP(ys) 1] 0.0] 0.4
rect m2 $GP(x1) [lindex $GP(ys) 0] [+ $xtail 0.14] [lindex $GP(ys) 1]
via2 $xtail [expr {([lindex $GP(ys) 0] + [lindex $GP(ys) 1]) / 2.0}] 0.4
set ygt [+ $yt [+ $ht 0.16]]
set cxtr [+ [xd $cxt $pt $Nf_t $Nf_t] 1.5]
set xrlv 180.5
dev MTR sky130_fd_pr__nfet_01v8 $cxtr [expr {$yt + $ht - $W_mtr / 2.0 + $bo}] [list w $W_mtr l $L_t nf 1 guard 0 botc 0]
rect m1 [- [xg $cxt $pt $Nf_t 0] 0.23] $ygt [+ $xrlv 0.125] [+ $ygt 0.28]
rect m1 [- $cxtr 0.51] [- $ygt 0.26] [- $cxtr 0.05] [+ $ygt 0.05]
vw m1 [+ $cxtr 0.395] $ytap [- [+ $yt $ht] $W_mtr] 0.23
ptap 166.9 [+ $cxtr 0.8] $ytap
dev RLV sky130_fd_pr__res_high_po_0p35 $xrlv [- [+ $ygt 0.14] [+ [/ $L_rlv 2.] 1.0]] [list l $L_rlv]
set yrlvb [ypad [- [+ $ygt 0.14] [+ [/ $L_rlv 2.] 1.0]] $L_rlv -1]
via12 $xrlv $yrlvb
hw m3 $xibg $xrlv $yrlvb 0.4
# vss: tap rows down to the rail
vw m1 167.0 $yvss $GP(yt1) 0.3
via1 167.0 $yvss

# ---- XCG (ib_gain decoupling), top plate to the ib_gain line under its bottom-plate contact
set cxcg 172.0
set ycg -9.0
dev XCG sky130_fd_pr__cap_mim_m3_1 $cxcg $ycg [list w $C_cg l $C_cg]
set ycgb [- $ycg [+ [/ $C_cg 2.] 2.0]]
vw m4 170.0 $ycgb [+ $ycg 0.0] 0.6
hw m4 170.0 [+ $xibg 0.2] $ycgb 0.6
via3 $xibg $ycgb
vw m3 $xibg [- $ycgb 0.2] [+ $ytg 0.2] 0.4
via2 168.5 $yvss 0.4
vw m3 168.5 [+ $ycg [/ $C_cg 2.]] $yvss 0.4

# ---- loads RLP/RLN (outp, outn to vdd); outp and outn leave on metal 3 at the right
set xop 184.0
set xon 186.0
set cxrl 191.0
set yrl 30.0
dev RL sky130_fd_pr__res_high_po_1p41 $cxrl $yrl [list l $L_rl nx 2]
set xa [xbar $cxrl 1.89 2 0]
set xb [xbar $cxrl 1.89 2 1]
set yb [ypad $yrl $L_rl -1]
via1 $xa [- $yb 0.5]
via1 $xb [+ $yb 0.6]
hw m2 [- $xop 0.14] [+ $xa 0.13] [- $yb 0.5] 0.36
hw m2 [- $xon 0.14] [+ $xb 0.13] [+ $yb 0.6] 0.36
via2 $xop [- $yb 0.5]
via2 $xon [+ $yb 0.6]
rect m2 $GP(x1) [lindex $GP(ya) 0] [+ $xop 0.14] [lindex $GP(ya) 1]
rect m2 $GP(x1) [lindex $GP(yb) 0] [+ $xon 0.14] [lindex $GP(yb) 1]
via2 $xop [expr {([lindex $GP(ya) 0] + [lindex $GP(ya) 1]) / 2.0}] 0.4
via2 $xon [expr {([lindex $GP(yb) 0] + [lindex $GP(yb) 1]) / 2.0}] 0.4
vw m3 $xop [lindex $GP(yb) 0] 60.0 0.4
vw m3 $xon [lindex $GP(yb) 0] 60.0 0.4
set ytl [ypad $yrl $L_rl 1]
rect m1 [- $xa 0.125] [- $ytl 0.25] [+ $xb 0.125] [+ $ytl 0.25]
via12 $cxrl $ytl
vw m3 $cxrl $ytl [+ $yvddr 0.2] 0.4

# ---- rails and ports
hw m2 -0.5 195.0 $yvss 0.6
hw m2 [- $xvdd 0.3] [+ $cxrl 0.3] $yvddr 0.6
via2 $xvdd $yvddr 0.4
via2 $cxrl $yvddr 0.4
pin inp m2 -0.5 [- $yinp 0.2] 0.5 [+ $yinp 0.2]
pin inn m2 -0.5 [- $yinn 0.2] 0.5 [+ $yinn 0.2]
pin ib_lna m2 20.0 [- $yibl 0.2] 21.0 [+ $yibl 0.2]
pin vss m2 -0.5 [- $yvss 0.3] 0.5 [+ $yvss 0.3]
pin vdd m2 [- $xvdd 0.3] [- $yvddr 0.3] [+ $xvdd 0.7] [+ $yvddr 0.3]
pin ib_cas m4 100.0 [- $yibc 0.3] 101.0 [+ $yibc 0.3]
pin pd m3 [- $xpd 0.2] [+ $yvddr 0.5] [+ $xpd 0.2] [+ $yvddr 1.0]
pin cmg m3 [- $xcmg 0.2] [lindex $LD(gb1) 0] [+ $xcmg 0.2] [lindex $LD(gb1) 1]
pin cms m1 [- [xbar $cxr 0.83 2 0] 0.125] [- $yend(RC) 0.25] [+ [xbar $cxr 0.83 2 1] 0.125] [+ $yend(RC) 0.25]
pin ib_gain m3 170.0 [- $ytg 0.2] 171.0 [+ $ytg 0.2]
pin outp m3 [- $xop 0.2] 59.0 [+ $xop 0.2] 60.0
pin outn m3 [- $xon 0.2] 59.0 [+ $xon 0.2] 60.0

# ---- write
finish kapnor_core
quit -noprompt
