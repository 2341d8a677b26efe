# kapnor_mixer layout: the Gilbert mixer drawn as one cell with the kit's device generators
# (sky130A.tcl), hand-placed and hand-wired.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kapnor_mixer.tcl
# writes build/layout/kapnor_mixer.gds ('make layout'). Units: um. Layers: m1 inside devices,
# m2 along rows and rails, m3 across rows, m4 on the MIM plates and the buses along the top.

# ---- sizes, from xschem/kapnor_mixer.sch --------------------------------------------------------
set W_rf    2       ;# RF pair XMRP/XMRN: 24 fingers of 2 a side, L 0.3, the unit of the reference XMB1
set L_rf    0.3
set N_rf    24      ;# ... 12 two-finger units a side, A B B A: 25 a side has no common centroid
set W_q     5       ;# LO quad XMQ1..4: W 10 = 2 fingers of 5 each, L 0.15, lvt
set L_q     0.15
set W_ld    2       ;# PMOS loads XMLP/XMLN: 22 fingers of 2 a side, L 0.5, lvt, one n-well
set L_ld    0.5
set N_ld    22
set W_c12   2.2     ;# CMFB tails XMC1/XMC2, one diffusion sharing vss, L 0.3
set L_c12   0.3
set W_c34   12      ;# CMFB pair XMC3/XMC4, lvt, L 0.5
set L_c34   0.5
set W_c5    2       ;# cmo diode XMC5, the load's finger, L 0.5
set L_c5    0.5
set W_h     1       ;# standby inverter XMH2 (pfet) / XMH3 (nfet), L 0.15
set L_h     0.15
set W_h4    1       ;# standby hold XMH4, pfet lvt, L 0.5
set L_h4    0.5
set L_rlo   20      ;# XRLO, ib_mix to vbrf, res_high_po_0p35
set L_rg    19      ;# XRGP/XRGN RF gate bias, and XRLP/XRLN LO gate bias, res_high_po_0p35
set L_rdg   16      ;# XRDG CMFB degeneration, res_high_po_0p35
set L_rs    11.6    ;# XRSP/XRSN sense, res_high_po_1p41
set L_rrb   27      ;# XRR1 (L 108) and XRR2 (L 162) as bars of 27 in one array: 4 and 6 bars,
set N_rr1   4       ;# ... so each bar's end resistance keeps the 2:3 ratio
set N_rr2   6
set C_c     21      ;# XCGP/XCGN, XCLP/XCLN: MIM 21 x 21

source layout/lib/draw.tcl
load kapnor_mixer

# ---- a multi-finger MOS as one generated device, wired by lists (this script's own proc):
# dnets: net of each diffusion (nf+1), gnets: net of each gate (nf), "tieJ" ties a dummy gate
# to diffusion J; drows: net -> y of its metal-2 row over the diffusion, from the centre;
# gstraps: net -> list of {side y} metal-2 gate straps, side 1 above, -1 below. L under
# 0.26 has its gate contacts alternating (odd fingers above); otherwise both ends.
proc strip {name type cx cy w l dnets gnets drows gstraps {padc 0.275}} {
    global ST
    set nf [llength $gnets]
    set p [pitch $l $nf]
    set h [expr {$w / 2.0}]
    dev $name $type $cx $cy [list w $w l $l nf $nf guard 0]
    set ST($name,x0) [xd $cx $p $nf 0]
    set ST($name,x1) [xd $cx $p $nf $nf]
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $dnets $j]
        if {![dict exists $drows $net]} continue
        set y [+ $cy [dict get $drows $net]]
        set jn [expr {$j == 0 ? 1 : ($j == $nf ? $nf - 1 : -1)}]
        if {$jn >= 0 && [lindex $dnets $jn] eq $net} {
            # end diffusion: bridged in metal 1 to its neighbour, which has the via
            rect m1 [- [xd $cx $p $nf [expr {min($j, $jn)}]] 0.115] [- $y 0.15] [+ [xd $cx $p $nf [expr {max($j, $jn)}]] 0.115] [+ $y 0.15]
        } else {
            via1 [xd $cx $p $nf $j] $y 0.3
        }
    }
    dict for {net y} $drows {
        if {[lsearch $dnets $net] >= 0} { hw m2 [- $ST($name,x0) 0.13] [+ $ST($name,x1) 0.13] [+ $cy $y] 0.4 }
    }
    for {set k 0} {$k < $nf} {incr k} {
        set g [lindex $gnets $k]
        set x [xg $cx $p $nf $k]
        set sides [expr {$l < 0.26 ? [list [expr {$k % 2 ? 1 : -1}]] : {1 -1}}]
        if {[string match tie* $g]} {
            # dummy gate: its pad bridged in metal 1 to the end diffusion's stripe
            set xs [xd $cx $p $nf [string range $g 3 end]]
            foreach s $sides {
                set yp [+ $cy [* $s [+ $h $padc]]]
                rect m1 [- [expr {min($xs, $x)}] 0.115] [- $yp 0.115] [+ [expr {max($xs, $x)}] 0.115] [+ $yp 0.115]
                rect m1 [- $xs 0.115] [+ $cy [* $s $h]] [+ $xs 0.115] [+ $yp [* $s 0.115]]
            }
            continue
        }
        set done 0
        set used {}
        foreach st [dict get $gstraps $g] {
            lassign $st s y
            if {[lsearch $sides $s] < 0 || $done} continue
            set yp [+ $cy [* $s [+ $h $padc]]]
            set ys [+ $cy $y]
            if {abs($ys - $yp) > 0.01} { vw m1 $x $yp $ys 0.26 }
            via1 $x $ys
            lappend ST($name,$g,$y) $x
            set done 1
            set used $s
        }
        # the other end's pad, if any, left unconnected: grown to metal 1's least area
        foreach s $sides { if {$s != $used} { padfill $x [+ $cy [* $s [+ $h $padc]]] $s } }
        if {!$done} { error "strip $name: gate $k ($g) has no strap on its side" }
    }
    foreach key [array names ST $name,*,*] {
        set xs [lsort -real $ST($key)]
        set y [lindex [split $key ,] 2]
        hw m2 [- [lindex $xs 0] 0.13] [+ [lindex $xs end] 0.13] [+ $cy $y] 0.36
        unset ST($key)
    }
}
# an unconnected gate pad (0.29 x 0.23 at L 0.15 to 0.3) grown outward to metal 1's least area
proc padfill {x y s} { rect m1 [- $x 0.145] [- $y [* $s 0.115]] [+ $x 0.145] [+ $y [* $s 0.195]] }
# a single-finger MOS: stripe centres
proc sx {cx l side} { expr {$cx + $side * ($l + 0.29) / 2.0} }

# =================================================================================================
# placement: MIM row at the bottom, the pair, quad and loads stacked up the middle, the bias
# lines either side, the CMFB on the right, the reference divider and standby hold on the left
# =================================================================================================
set yvss -1.5                  ;# vss rail (metal 2)
set yvdd 35.5                  ;# vdd rail (metal 2)
set ybrf 37.0                  ;# buses on metal 4: vbrf, ib_mix, cms, vref, outp, outn
set yibm 38.0
set ycms 39.0
set yvrf 40.0
set yop  41.0
set yon  42.0
set ytop 44.0

# ---- coupling MIMs: XCLP (lop to lgp), XCGP (rfp to gp), XCGN (rfn to gn), XCLN (lon to lgn)
set yC -14.0
set cC(LP) 12.0
set cC(GP) 37.0
set cC(GN) 62.0
set cC(LN) 87.0
foreach d {LP GP GN LN} { dev XC$d sky130_fd_pr__cap_mim_m3_1 $cC($d) $yC [list w $C_c l $C_c] }
set yCt [expr {$yC + $C_c / 2.0 + 0.2}]        ;# top edge of the bottom plates (metal 3)

# ---- RF pair XMRP (A: gp, drain sp) / XMRN (B: gn, drain sn): A B B A units sharing a drain,
# a dummy at each end tied to vss; gp strapped above, gn below, each drain row facing the other
# side's strap
set cxr 49.5
set cyr 6.0
set nfr [expr {2 * $N_rf + 2}]
set dn [list vss vss]
set gn [list tie0]
for {set u 0} {$u < $N_rf} {incr u} {
    set a [expr {($u % 4 == 0 || $u % 4 == 3)}]
    lappend dn [expr {$a ? "sp" : "sn"}] vss
    lappend gn [expr {$a ? "gp" : "gn"}] [expr {$a ? "gp" : "gn"}]
}
lappend dn vss
lappend gn tie$nfr
set hr [expr {$W_rf / 2.0}]
strip RF sky130_fd_pr__nfet_01v8 $cxr $cyr $W_rf $L_rf $dn $gn \
    [dict create sn 0.65 vss 0 sp -0.65] [dict create gp [list [list 1 [+ $hr 0.275]]] gn [list [list -1 [- -0.275 $hr]]]]
set xr0 $ST(RF,x0)
set xr1 $ST(RF,x1)
set ygp [+ $cyr [+ $hr 0.275]]
set ygn [- $cyr [+ $hr 0.275]]
# tap rows; the end stripes run out to them
set yrt1 [+ $cyr [+ $hr 2.4]]
set yrt0 [- $cyr [+ $hr 2.4]]
foreach y [list $yrt0 $yrt1] { ptap [- $xr0 0.5] [+ $xr1 0.5] $y }
foreach x [list $xr0 $xr1] { vw m1 $x $yrt0 $yrt1 0.23 }
vw m1 [- $xr0 0.45] $yvss $yrt0 0.3
via1 [- $xr0 0.45] $yvss

# gp: XCGP's bottom plate up on metal 3 to the strap; gn likewise from XCGN
set xgp 33.5
set xgn 65.5
vw m3 $xgp [- $yCt 0.3] [+ $ygp 0.2] 0.4
via2 $xgp $ygp
vw m3 $xgn [- $yCt 0.3] [+ $ygn 0.2] 0.4
via2 $xgn $ygn

# ---- RF gate bias XRGP (vbrf to gp) left of the pair, XRGN (vbrf to gn) right of it
set xrgp 29.0
set xrgn 70.0
dev RGP sky130_fd_pr__res_high_po_0p35 $xrgp [+ $ygp [+ [/ $L_rg 2.] 1.0]] [list l $L_rg]
dev RGN sky130_fd_pr__res_high_po_0p35 $xrgn [+ $ygn [+ [/ $L_rg 2.] 1.0]] [list l $L_rg]
via1 $xrgp $ygp
hw m2 [- $xrgp 0.13] [+ $xr0 3.0] $ygp 0.36
via1 $xrgn $ygn
hw m2 [- $xr1 3.0] [+ $xrgn 0.13] $ygn 0.36
set yrgpt [+ $ygp [+ $L_rg 2.0]]
set yrgnt [+ $ygn [+ $L_rg 2.0]]

# ---- LO quad: XMQ1 (outp, lgp, sp) XMQ2 (outn, lgn, sp) XMQ3 (outn, lgp, sn) XMQ4 (outp, lgn, sn),
# two fingers each, 1 2 3 4 4 3 2 1, with a dummy at each end shorted to outp
set cxq 49.5
set cyq 18.0
set hq [expr {$W_q / 2.0}]
strip Q sky130_fd_pr__nfet_01v8_lvt $cxq $cyq $W_q $L_q \
    {outp outp sp outn sn outp sn outn sp outp outp} {tie0 lgp lgn lgp lgn lgn lgp lgn lgp tie10} \
    [dict create outp 1.6 outn 0.8 sp -0.8 sn -1.6] \
    [dict create lgp [list [list 1 [+ $hq 0.275]] [list -1 [- -1.2 $hq]]] lgn [list [list 1 [+ $hq 1.2]] [list -1 [- -0.275 $hq]]]]
set xq0 $ST(Q,x0)
set xq1 $ST(Q,x1)
# gate straps to metal-3 bars: lgp at the left, lgn at the right
set xlgp [- $xq0 0.8]
set xlgn [+ $xq1 0.8]
set yl9 9.0                    ;# both LO gate lines come in on metal 3 at this height
foreach {x y} [list $xlgp [+ $cyq [+ $hq 0.275]] $xlgp [- $cyq [+ $hq 1.2]] $xlgn [+ $cyq [+ $hq 1.2]] $xlgn [- $cyq [+ $hq 0.275]]] {
    if {$x < $cxq} { hw m2 [- $x 0.14] $xq1 $y 0.36 } else { hw m2 $xq0 [+ $x 0.14] $y 0.36 }
    via2 $x $y
}
vw m3 $xlgp [- $yl9 0.2] [+ $cyq [+ $hq 0.475]] 0.4
vw m3 $xlgn [- $yl9 0.2] [+ $cyq [+ $hq 1.4]] 0.4
# a tap row under the quad, tied to the pair's
set yqt [- $cyq [+ $hq 2.5]]
ptap [- $xq0 0.3] [+ $xq1 0.3] $yqt
vw m1 [+ $xq0 0.1] $yrt1 $yqt 0.3

# sp and sn: the pair's drain rows up on metal 3 to the quad's source rows
set xsp 48.6
set xsn 50.4
via2 $xsp [- $cyr 0.65]
via2 $xsp [- $cyq 0.8]
vw m3 $xsp [- $cyr 0.85] [+ [- $cyq 0.8] 0.2] 0.4
via2 $xsn [+ $cyr 0.65]
via2 $xsn [- $cyq 1.6]
vw m3 $xsn [+ $cyr 0.45] [+ [- $cyq 1.6] 0.2] 0.4

# ---- LO lines: XCLP's plate to the lgp bar and XRLP; XCLN's to the lgn bar and XRLN
set xclp 20.5
set xcln 78.5
set xrlp 25.5
set xrln 73.5
vw m3 $xclp [- $yCt 0.3] [+ $yl9 0.2] 0.4
hw m3 [- $xclp 0.2] [+ $xlgp 0.2] $yl9 0.4
vw m3 $xcln [- $yCt 0.3] [+ $yl9 0.2] 0.4
hw m3 [- $xlgn 0.2] [+ $xcln 0.2] $yl9 0.4
set cyrl [+ $yl9 [+ [/ $L_rg 2.] 1.0]]
dev RLP sky130_fd_pr__res_high_po_0p35 $xrlp $cyrl [list l $L_rg]
dev RLN sky130_fd_pr__res_high_po_0p35 $xrln $cyrl [list l $L_rg]
via12 $xrlp $yl9
via12 $xrln $yl9
set yrlt [+ $yl9 [+ $L_rg 2.0]]

# ---- PMOS loads XMLP (A: outp) / XMLN (B: outn), A B B A, gates cmg, sources vdd, one n-well
set cxl 49.5
set cyl 30.0
set hl [expr {$W_ld / 2.0}]
set dn [list vdd]
set gn {}
for {set u 0} {$u < $N_ld} {incr u} {
    set a [expr {($u % 4 == 0 || $u % 4 == 3)}]
    lappend dn [expr {$a ? "outp" : "outn"}] vdd
    lappend gn cmg cmg
}
strip L sky130_fd_pr__pfet_01v8_lvt $cxl $cyl $W_ld $L_ld $dn $gn \
    [dict create outp 0.65 vdd 0 outn -0.65] [dict create cmg [list [list 1 [+ $hl 0.32]]]] 0.32
set xl0 $ST(L,x0)
set xl1 $ST(L,x1)
set ylt1 [+ $cyl [+ $hl 1.3]]
set ylt0 [- $cyl [+ $hl 1.3]]
rect nwell [- $xl0 1.6] [- $ylt0 0.6] [+ $xl1 1.6] [+ $ylt1 0.6]
foreach y [list $ylt0 $ylt1] { ntap [- $xl0 0.9] [+ $xl1 0.6] $y }
# taps to the rail on the left; the source row to it on the right
set xlv [- $xl0 0.62]
vw m1 $xlv $ylt0 $yvdd 0.3
via1 $xlv $yvdd
set xlv1 [+ $xl1 0.7]
hw m2 $xl1 [+ $xlv1 0.14] $cyl 0.4
via2 $xlv1 $cyl
vw m3 $xlv1 [- $cyl 0.2] [+ $yvdd 0.2] 0.4
via2 $xlv1 $yvdd
# cmg: the strap to a metal-3 pin at the left
set xcmg [- $xl0 1.4]
set ycmg [+ $cyl [+ $hl 0.32]]
hw m2 [- $xcmg 0.14] [+ $xl0 0.5] $ycmg 0.36
via2 $xcmg $ycmg

# outp and outn: quad drain rows up on metal 3 to the load rows, on to the pins at the top
via2 $xsp [+ $cyq 1.6]
via2 $xsp [+ $cyl 0.65]
vw m3 $xsp [+ $cyq 1.4] $ytop 0.4
via2 $xsn [+ $cyq 0.8]
via2 $xsn [- $cyl 0.65]
vw m3 $xsn [+ $cyq 0.6] $ytop 0.4
via3 $xsp $yop
via3 $xsn $yon

# =================================================================================================
# RF reference and bias on the left of the pair
# =================================================================================================
# ---- XMB1: vbrf diode, the pair's finger; XRLO from ib_mix above it
set xmb 16.0
set ymb 4.5
set hmb [expr {$W_rf / 2.0}]
dev MB1 sky130_fd_pr__nfet_01v8 $xmb $ymb [list w $W_rf l $L_rf nf 1 guard 0]
set yrlo [+ $ymb [+ $hmb [+ 2.55 [+ [/ $L_rlo 2.] 1.0]]]]
dev RLO sky130_fd_pr__res_high_po_0p35 $xmb $yrlo [list l $L_rlo]
set yrlob [ypad $yrlo $L_rlo -1]
# gate pad, drain stripe and XRLO's foot joined in metal 1
set ypm [+ $ymb [+ $hmb 0.275]]
vw m1 $xmb $ypm $yrlob 0.25
rect m1 $xmb [+ $ymb $hmb] [+ [sx $xmb $L_rf 1] 0.115] [+ $ypm 0.115]
padfill $xmb [- $ymb [+ $hmb 0.275]] -1
set xbrf 17.0
hw m1 $xmb [+ $xbrf 0.2] [+ $ymb 2.5] 0.3
via12 $xbrf [+ $ymb 2.5]
vw m3 $xbrf [+ $ymb 2.3] [+ $ybrf 0.2] 0.4
via3 $xbrf $ybrf
# source to vss, with a tap row below
set xmbs 14.5
via1 [sx $xmb $L_rf -1] $ymb 0.3
hw m2 [- $xmbs 0.14] [sx $xmb $L_rf -1] $ymb 0.4
vw m2 $xmbs $yvss $ymb 0.28
ptap [- $xmbs 0.2] [+ $xmb 1.3] 1.8
via1 $xmbs 1.8

# ---- the bias lines' far ends: vbrf (XRGP, XRGN) and ib_mix (XRLO, XRLP, XRLN) up to the buses
foreach {x y bus} [list $xrgp $yrgpt $ybrf $xrgn $yrgnt $ybrf $xmb [ypad $yrlo $L_rlo 1] $yibm $xrlp $yrlt $yibm $xrln $yrlt $yibm] {
    via12 $x $y
    vw m3 $x [- $y 0.2] [+ $bus 0.2] 0.4
    via3 $x $bus
}

# ---- reference divider XRR1 (vdd to vref, bars 0..3) and XRR2 (vref to vss, bars 4..9):
# one array of separate bars, joints alternating bottom and top
set nrr [expr {$N_rr1 + $N_rr2}]
set cxrr 7.0
set cyrr [expr {$L_rrb / 2.0 + 3.5}]
set prr 0.83
dev RR sky130_fd_pr__res_high_po_0p35 $cxrr $cyrr [list l $L_rrb nx $nrr]
for {set i 0} {$i < $nrr - 1} {incr i} {
    set yj [ypad $cyrr $L_rrb [expr {$i % 2 ? 1 : -1}]]
    rect m1 [- [xbar $cxrr $prr $nrr $i] 0.125] [- $yj 0.25] [+ [xbar $cxrr $prr $nrr [+ $i 1]] 0.125] [+ $yj 0.25]
}
set yrrt [ypad $cyrr $L_rrb 1]
set x0rr [xbar $cxrr $prr $nrr 0]
vw m1 $x0rr $yrrt [+ $yvdd 0.13] 0.25
via1 $x0rr $yvdd
set xvref [expr {([xbar $cxrr $prr $nrr [- $N_rr1 1]] + [xbar $cxrr $prr $nrr $N_rr1]) / 2.0}]
via12 $xvref $yrrt
vw m3 $xvref [- $yrrt 0.2] [+ $yvrf 0.2] 0.4
via3 $xvref $yvrf
set x9rr [xbar $cxrr $prr $nrr [- $nrr 1]]
via12 $x9rr $yrrt
vw m3 $x9rr [- $yvss 0.2] [+ $yrrt 0.2] 0.4
via2 $x9rr $yvss 0.4

# ---- standby: inverter XMH2/XMH3 on pd (awake), hold XMH4 (vref to cms, gate awake) in an n-well
set xh 19.8
set yh3 14.0
set yh2 26.0
set xh4 22.6
dev MH3 sky130_fd_pr__nfet_01v8 $xh $yh3 [list w $W_h l $L_h nf 1 guard 0]
dev MH2 sky130_fd_pr__pfet_01v8 $xh $yh2 [list w $W_h l $L_h nf 1 guard 0]
dev MH4 sky130_fd_pr__pfet_01v8_lvt $xh4 $yh2 [list w $W_h4 l $L_h4 nf 1 guard 0]
set hh [expr {$W_h / 2.0}]
padfill $xh [- $yh3 [+ $hh 0.275]] -1
padfill $xh [+ $yh2 [+ $hh 0.32]] 1
rect nwell 18.2 [- $yh2 1.8] 23.9 [+ $yh2 3.0]
set yht [+ $yh2 2.3]
ntap 18.6 23.4 $yht
# pd: both gates on a metal-1 line, up on metal 3 to the pin
vw m1 $xh [+ $yh3 [+ $hh 0.275]] [- $yh2 [+ $hh 0.32]] 0.26
via12 $xh 20.0
vw m3 $xh 19.8 $ytop 0.4
# awake: both right stripes and XMH4's lower gate pad, over metal 2
set xaw 21.1
via1 [sx $xh $L_h 1] [+ $yh3 0.25]
via1 [sx $xh $L_h 1] [+ $yh2 0.25]
via1 $xh4 [- $yh2 [+ $hh 0.32]]
hw m2 [sx $xh $L_h 1] [+ $xaw 0.14] [+ $yh3 0.25] 0.36
hw m2 [sx $xh $L_h 1] [+ $xaw 0.14] [+ $yh2 0.25] 0.36
hw m2 [- $xaw 0.14] $xh4 [- $yh2 [+ $hh 0.32]] 0.36
vw m2 $xaw [+ $yh3 0.07] [+ $yh2 0.43] 0.28
# vss: XMH3's left stripe and a tap row down on metal 3 to the rail
set xh3s 18.5
set yh3t [- $yh3 1.8]
via1 [sx $xh $L_h -1] [- $yh3 0.25]
hw m2 [- $xh3s 0.14] [sx $xh $L_h -1] [- $yh3 0.25] 0.36
vw m2 $xh3s $yh3t [- $yh3 0.07] 0.28
ptap [- $xh3s 0.2] [+ $xh 0.8] $yh3t
via12 $xh3s $yh3t
vw m3 $xh3s [- $yvss 0.2] [+ $yh3t 0.2] 0.4
via2 $xh3s $yvss 0.4
# vdd: XMH2's left stripe and the well tap up on metal 2 to the rail
set xh2v 18.7
via1 [sx $xh $L_h -1] [- $yh2 0.25]
hw m2 [- $xh2v 0.14] [sx $xh $L_h -1] [- $yh2 0.25] 0.36
vw m2 $xh2v [- $yh2 0.43] $yvdd 0.28
via1 [+ $xh2v 0.12] $yht
# vref (left stripe) and cms (right stripe) of XMH4 up to their buses
set yh4 [+ $yh2 1.4]
via1 [sx $xh4 $L_h4 -1] [+ $yh2 0.25]
via1 [sx $xh4 $L_h4 1] [+ $yh2 0.25]
foreach side {-1 1} bus [list $yvrf $ycms] {
    set x [sx $xh4 $L_h4 $side]
    vw m2 $x [+ $yh2 0.05] [+ $yh4 0.2] 0.26
    via2 $x $yh4
    vw m3 $x [- $yh4 0.2] [+ $bus 0.2] 0.4
    via3 $x $bus
}

# =================================================================================================
# CMFB amplifier on the right: tails XMC1/XMC2 in one diffusion (t1 vss t2), pair XMC3 (cmo, vref,
# t1) / XMC4 (vdd, cms, t2), degeneration XRDG between t1 and t2, cmo diode XMC5, sense XRSP/XRSN
# =================================================================================================
set cxm 86.0
set cym 4.0
strip MC sky130_fd_pr__nfet_01v8 $cxm $cym $W_c12 $L_c12 {t1 vss t2} {vbrf vbrf} \
    [dict create] [dict create vbrf [list [list 1 [+ [/ $W_c12 2.] 0.275]]]]
set pm [pitch $L_c12 2]
foreach j {0 1 2} { via1 [xd $cxm $pm 2 $j] $cym 0.3 }
set ymcg [+ $cym [+ [/ $W_c12 2.] 0.275]]
via2 $cxm $ymcg
vw m3 $cxm [- $ymcg 0.2] [+ $ybrf 0.2] 0.4
via3 $cxm $ybrf
# vss: the shared source down on metal 2 to the rail, with a tap row on the way
vw m2 $cxm $yvss $cym 0.28
ptap [- $cxm 1.2] [+ $cxm 1.2] 1.3
via1 $cxm 1.3
set xt1 84.0
set xt2 88.0
set yc34 16.0
set hc [expr {$W_c34 / 2.0}]
set x3 83.0
set x4 89.0
dev MC3 sky130_fd_pr__nfet_01v8_lvt $x3 $yc34 [list w $W_c34 l $L_c34 nf 1 guard 0]
dev MC4 sky130_fd_pr__nfet_01v8_lvt $x4 $yc34 [list w $W_c34 l $L_c34 nf 1 guard 0]
set yrdg [expr {$yc34 + 1.5}]
dev RDG sky130_fd_pr__res_high_po_0p35 $cxm $yrdg [list l $L_rdg]
# t1: XMC1's drain, XMC3's source, XRDG's foot; t2: XMC2's drain, XMC4's source, XRDG's head
set y11 [expr {$yc34 - $hc + 1.0}]
foreach xt [list $xt1 $xt2] xd [list [xd $cxm $pm 2 0] [xd $cxm $pm 2 2]] xs [list [sx $x3 $L_c34 1] [sx $x4 $L_c34 -1]] {
    hw m2 $xt $xd $cym 0.4
    via2 $xt $cym
    via1 $xs $y11 0.3
    hw m2 $xt $xs $y11 0.4
    via2 $xt $y11
}
set yrb [ypad $yrdg $L_rdg -1]
set yrt [ypad $yrdg $L_rdg 1]
vw m3 $xt1 [- $cym 0.2] [+ $y11 0.2] 0.4
vw m3 $xt2 [- $cym 0.2] [+ $yrt 0.2] 0.4
via1 $cxm $yrb
hw m2 [- $xt1 0.14] $cxm $yrb 0.36
via2 $xt1 $yrb
via1 $cxm $yrt
hw m2 $cxm [+ $xt2 0.14] $yrt 0.36
via2 $xt2 $yrt
# taps beside the pair, down to the rail
set ycpt [expr {$yc34 - $hc - 2.0}]
ptap 81.8 84.4 $ycpt
vw m1 82.1 $yvss $ycpt 0.3
via1 82.1 $yvss
# gates: vref (XMC3) and cms (XMC4) from the top pads up to their buses
set ycp [+ $yc34 [+ $hc 0.275]]
foreach x [list $x3 $x4] bus [list $yvrf $ycms] {
    via12 $x $ycp
    vw m3 $x [- $ycp 0.2] [+ $bus 0.2] 0.4
    via3 $x $bus
}
# cmo: XMC3's drain up on metal 3 to XMC5 and the pin; vdd: XMC4's drain to the rail
set xcmo 81.0
set xmcv 90.5
set ycd [+ $yc34 4.0]
via1 [sx $x3 $L_c34 -1] $ycd 0.3
hw m2 [- $xcmo 0.14] [sx $x3 $L_c34 -1] $ycd 0.4
via2 $xcmo $ycd
via1 [sx $x4 $L_c34 1] $ycd 0.3
hw m2 [sx $x4 $L_c34 1] [+ $xmcv 0.14] $ycd 0.4
via2 $xmcv $ycd
vw m3 $xmcv [- $ycd 0.2] [+ $yvdd 0.2] 0.4
via2 $xmcv $yvdd

# ---- XMC5: cmo diode (drain and gate cmo, source vdd) in its own n-well under the rail
set y5 31.0
set h5 [expr {$W_c5 / 2.0}]
dev MC5 sky130_fd_pr__pfet_01v8_lvt $x3 $y5 [list w $W_c5 l $L_c5 nf 1 guard 0]
set xs5 [sx $x3 $L_c5 -1]
set yp5 [+ $y5 [+ $h5 0.32]]
rect m1 [- $xs5 0.115] [- $yp5 0.115] $x3 [+ $yp5 0.115]
rect m1 [- $xs5 0.115] [+ $y5 $h5] [+ $xs5 0.115] [+ $yp5 0.115]
via1 $xs5 $y5 0.3
hw m2 [- $xcmo 0.14] $xs5 $y5 0.4
via2 $xcmo $y5
vw m3 $xcmo [- $ycd 0.2] [+ $y5 1.5] 0.4
set x5v 84.5
via1 [sx $x3 $L_c5 1] $y5 0.3
hw m2 [sx $x3 $L_c5 1] [+ $x5v 0.14] $y5 0.4
vw m2 $x5v [- $y5 0.2] $yvdd 0.28
set y5t [+ $y5 2.6]
rect nwell 81.9 [- $y5 2.1] 85.3 [+ $y5t 0.6]
ntap 82.4 84.9 $y5t
via1 $x5v $y5t

# ---- sense XRSP (outp to cms) and XRSN (outn to cms): one array of two bars, feet joined at cms
set cxs 94.5
set cys 16.0
set prs 1.89
dev RS sky130_fd_pr__res_high_po_1p41 $cxs $cys [list l $L_rs nx 2]
set xsa [xbar $cxs $prs 2 0]
set xsb [xbar $cxs $prs 2 1]
set ysb [ypad $cys $L_rs -1]
set yst [ypad $cys $L_rs 1]
set xcs 97.5
rect m1 [- $xsa 0.125] [- $ysb 0.25] [+ $xcs 0.2] [+ $ysb 0.25]
via12 $xcs $ysb
vw m3 $xcs [- $ysb 0.2] [+ $ycms 0.2] 0.4
via3 $xcs $ycms
foreach x [list $xsa $xsb] bus [list $yop $yon] {
    via12 $x $yst
    vw m3 $x [- $yst 0.2] [+ $bus 0.2] 0.4
    via3 $x $bus
}

# ---- buses (metal 4) and rails (metal 2)
hw m4 [- $xbrf 0.2] [+ $cxm 0.2] $ybrf 0.4
hw m4 [- $xmb 0.2] [+ $xrln 0.2] $yibm 0.4
hw m4 [- [sx $xh4 $L_h4 1] 0.2] [+ $xcs 0.2] $ycms 0.4
hw m4 [- $xvref 0.2] [+ $x3 0.2] $yvrf 0.4
hw m4 [- $xsp 0.2] [+ $xsa 0.2] $yop 0.4
hw m4 [- $xsn 0.2] [+ $xsb 0.2] $yon 0.4
hw m2 0.0 100.0 $yvss 0.6
hw m2 0.0 100.0 $yvdd 0.6

# ---- ports, in the schematic's order
set xtp(LP) [- $cC(LP) 0.73]
set xtp(GP) [- $cC(GP) 0.73]
set xtp(GN) [- $cC(GN) 0.73]
set xtp(LN) [- $cC(LN) 0.73]
pin rfp m4 [- $xtp(GP) 1.0] [- $yC 1.0] [+ $xtp(GP) 1.0] [+ $yC 1.0]
pin rfn m4 [- $xtp(GN) 1.0] [- $yC 1.0] [+ $xtp(GN) 1.0] [+ $yC 1.0]
pin lop m4 [- $xtp(LP) 1.0] [- $yC 1.0] [+ $xtp(LP) 1.0] [+ $yC 1.0]
pin lon m4 [- $xtp(LN) 1.0] [- $yC 1.0] [+ $xtp(LN) 1.0] [+ $yC 1.0]
pin outp m3 [- $xsp 0.2] [- $ytop 0.8] [+ $xsp 0.2] $ytop
pin outn m3 [- $xsn 0.2] [- $ytop 0.8] [+ $xsn 0.2] $ytop
pin cmo m3 [- $xcmo 0.2] [+ $y5 0.7] [+ $xcmo 0.2] [+ $y5 1.5]
pin cmg m3 [- $xcmg 0.2] [- $ycmg 0.4] [+ $xcmg 0.2] [+ $ycmg 0.4]
pin ib_mix m4 40.0 [- $yibm 0.2] 41.0 [+ $yibm 0.2]
pin pd m3 [- $xh 0.2] [- $ytop 0.8] [+ $xh 0.2] $ytop
pin vdd m2 0.0 [- $yvdd 0.3] 1.0 [+ $yvdd 0.3]
pin vss m2 0.0 [- $yvss 0.3] 1.0 [+ $yvss 0.3]

# ---- write
finish kapnor_mixer
quit -noprompt
