# Drawing procs that every cell's Magic script sources (layout/CELL.tcl): painting, vias,
# wires, taps and ports, the kit's device generators placed by centre, and the finger
# geometry of a generated MOS, with the core's common-centroid pair strip. Units: um.
namespace path ::tcl::mathop
units microns
snap internal
drc off

# ---- painting ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# contacts with the metal overlaps of the kit's own via procs
proc mcon {x1 y1 x2 y2} { rect mcon $x1 $y1 $x2 $y2; rect m1 [- $x1 0.06] [- $y1 0.03] [+ $x2 0.06] [+ $y2 0.03] }
proc v1 {x1 y1 x2 y2} { rect via1 $x1 $y1 $x2 $y2; rect m1 [- $x1 0.05] $y1 [+ $x2 0.05] $y2; rect m2 $x1 [- $y1 0.05] $x2 [+ $y2 0.05] }
proc v2 {x1 y1 x2 y2} { rect via2 $x1 $y1 $x2 $y2; rect m2 $x1 [- $y1 0.05] $x2 [+ $y2 0.05]; rect m3 [- $x1 0.05] [- $y1 0.025] [+ $x2 0.05] [+ $y2 0.025] }
proc v3 {x1 y1 x2 y2} { rect via3 $x1 $y1 $x2 $y2; rect m4 [- $x1 0.005] [- $y1 0.005] [+ $x2 0.005] [+ $y2 0.005]; rect m3 [- $x1 0.05] $y1 [+ $x2 0.05] $y2 }
# a via centred on (x, y), at least the minimum size
proc via1 {x y {h 0.26}} { v1 [- $x 0.13] [- $y [/ $h 2.]] [+ $x 0.13] [+ $y [/ $h 2.]] }
proc via2 {x y {h 0.28}} { v2 [- $x 0.14] [- $y [/ $h 2.]] [+ $x 0.14] [+ $y [/ $h 2.]] }
proc via3 {x y {w 0.32} {h 0.32}} { v3 [- $x [/ $w 2.]] [- $y [/ $h 2.]] [+ $x [/ $w 2.]] [+ $y [/ $h 2.]] }
# wires: horizontal (hw) and vertical (vw) of a given width about a centre line
proc hw {layer x1 x2 y w} { rect $layer $x1 [- $y [/ $w 2.]] $x2 [+ $y [/ $w 2.]] }
proc vw {layer x y1 y2 w} { rect $layer [- $x [/ $w 2.]] $y1 [+ $x [/ $w 2.]] $y2 }
# a substrate tap strip along x at y, as the kit's subconn_draw paints it, tied up to m1
proc ptap {x1 x2 y} {
    rect psc $x1 [- $y 0.09] $x2 [+ $y 0.09]
    rect li [- $x1 0.08] [- $y 0.09] [+ $x2 0.08] [+ $y 0.09]
    rect psd [- $x1 0.12] [- $y 0.09] [+ $x2 0.12] [+ $y 0.09]
    mcon [+ $x1 0.1] [- $y 0.09] [- $x2 0.1] [+ $y 0.09]
}
# a port: label on metal in this cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---- devices from the kit's generators, centred on (cx, cy), turned by `turn` degrees ---------
proc dev {name type cx cy params {turn 0}} {
    box values 0 0 0 0
    set p [dict merge [sky130::${type}_defaults] $params]
    set inst [magic::gencell_create $type sky130 $p]
    select cell $inst
    if {$turn} { rotate $turn }
    identify $name
    set b [box values]
    move e [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um
    move n [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
    select clear
}
# finger geometry of a generated MOS: pitch, diffusion j and gate k centres
proc pitch {l nf} { expr {round((($nf > 1 ? max($l, 0.185) : $l) + 0.29) * 100) / 100.0} }
proc xd {cx p nf j} { expr {$cx + ($j - $nf / 2.0) * $p} }
proc xg {cx p nf k} { expr {$cx + ($k + 0.5 - $nf / 2.0) * $p} }

# ---- a common-centroid pair in one diffusion: units of two fingers sharing a drain, A B B A ...
# Sources are shared. Gate contacts alternate top and bottom (L under 0.26), so each net has a
# metal-2 strap on both sides. With dummies, the end fingers
# and diffusions are the source net (gates too), and the end stripes run out to the tap rows.
# Drawn and checked at L 0.15 only (the core): at L 0.26 and above the generator contacts every
# gate at both ends, and with dummies the end stripes' metal stands 0.035 um from the dummy gate
# pads, which fails DRC.
proc pairstrip {name type cx cy w l nunit dummy {cov 100}} {
    global PS
    set nf [expr {2 * $nunit + 2 * $dummy}]
    set p [pitch $l $nf]
    dev $name $type $cx $cy [list w $w l $l nf $nf guard 0 diffcov $cov viasrc $cov viadrn $cov]
    set h [expr {$w / 2.0}]
    # metal-2 rows across the contacted part of the diffusion (cov per cent of it, centred):
    # drain A on top, source in the middle between the drains, drain B below
    set e [expr {($w - 0.12) * $cov / 200.0}]
    set PS(ya) [list [+ $cy [* 0.55 $e]] [+ $cy $e]]
    set PS(ys) [list [- $cy [* 0.21 $e]] [+ $cy [* 0.21 $e]]]
    set PS(yb) [list [- $cy $e] [- $cy [* 0.55 $e]]]
    set PS(x0) [xd $cx $p $nf 0]
    set PS(x1) [xd $cx $p $nf $nf]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [xd $cx $p $nf $j]
        if {$dummy && ($j == 0 || $j == $nf) || ($j - $dummy) % 2 == 0} {
            set r $PS(ys)
        } elseif {[lsearch {0 3} [expr {(($j - $dummy - 1) / 2) % 4}]] >= 0} {
            set r $PS(ya)
        } else {
            set r $PS(yb)
        }
        if {$dummy && ($j == 0 || $j == $nf)} {
            # end stripe: bridged in metal 1 to its neighbour, which has the via
            set xn [xd $cx $p $nf [expr {$j ? $nf - 1 : 1}]]
            rect m1 [- $x 0.115] [lindex $r 0] [+ $xn 0.115] [lindex $r 1]
        } else {
            v1 [- $x 0.13] [+ [lindex $r 0] 0.05] [+ $x 0.13] [- [lindex $r 1] 0.05]
        }
    }
    foreach r {ys ya yb} { rect m2 [- $PS(x0) 0.13] [lindex $PS($r) 0] [+ $PS(x1) 0.13] [lindex $PS($r) 1] }
    # gate straps at h+0.8..1.3 and h+1.7..2.2 from the centre: each drain row faces the
    # other side's gate (B's above drain A, A's below drain B), so that what a drain couples
    # to a gate is cross-coupled and cancels the pair's own gate-drain coupling
    foreach s {1 -1} {
        set near [list [+ $cy [* $s [+ $h 0.8]]] [+ $cy [* $s [+ $h 1.3]]]]
        set far [list [+ $cy [* $s [+ $h 1.7]]] [+ $cy [* $s [+ $h 2.2]]]]
        if {$s == 1} { set PS(gb$s) $near; set PS(ga$s) $far } else { set PS(ga$s) $near; set PS(gb$s) $far }
    }
    for {set k $dummy} {$k < $nf - $dummy} {incr k} {
        set x [xg $cx $p $nf $k]
        set s [expr {$k % 2 ? 1 : -1}]
        set u [expr {(($k - $dummy) / 2) % 4}]
        set g [expr {($u == 0 || $u == 3) ? "ga$s" : "gb$s"}]
        set far [lindex $PS($g) 1]
        vw m1 $x [+ $cy [* $s [+ $h 0.16]]] $far 0.26
        v1 [- $x 0.13] [+ [lindex $PS($g) 0] [* $s 0.05]] [+ $x 0.13] [- $far [* $s 0.05]]
    }
    set PS(xg0) [- [xg $cx $p $nf $dummy] 0.13]
    set PS(xg1) [+ [xg $cx $p $nf [expr {$nf - 1 - $dummy}]] 0.13]
    foreach g {ga1 gb1 ga-1 gb-1} { rect m2 $PS(xg0) [lindex $PS($g) 0] $PS(xg1) [lindex $PS($g) 1] }
    # tap rows beyond the gate straps
    set PS(yt1) [+ $cy [+ $h 2.75]]
    set PS(yt-1) [- $cy [+ $h 2.75]]
    if {$dummy} {
        foreach x [list $PS(x0) $PS(x1)] { vw m1 $x $PS(yt-1) $PS(yt1) 0.23 }
    }
}

# a pair's gate straps (both sides of the strip) run left to metal-3 bars at xa (A) and xb (B)
proc gatebars {arr xa xb} {
    upvar $arr P
    foreach s {1 -1} {
        foreach g [list ga$s gb$s] x [list $xa $xb] {
            rect m2 [- $x 0.14] [lindex $P($g) 0] $P(xg0) [lindex $P($g) 1]
            via2 $x [expr {([lindex $P($g) 0] + [lindex $P($g) 1]) / 2.0}] 0.4
        }
    }
}

# an n-well tap strip along x at y (for the PMOS loads)
proc ntap {x1 x2 y} {
    rect nsc $x1 [- $y 0.09] $x2 [+ $y 0.09]
    rect li [- $x1 0.08] [- $y 0.09] [+ $x2 0.08] [+ $y 0.09]
    rect nsd [- $x1 0.12] [- $y 0.09] [+ $x2 0.12] [+ $y 0.09]
    mcon [+ $x1 0.1] [- $y 0.09] [- $x2 0.1] [+ $y 0.09]
}
# resistor bars of a generated array: centre x of bar i (0-based), and its end pads' y
proc xbar {cx pitch nx i} { expr {$cx + ($i - ($nx - 1) / 2.0) * $pitch} }
proc ypad {cy l side} { expr {$cy + $side * ($l / 2.0 + 1.0)} }
# stacked vias from metal 1 to metal 3 at (x, y)
proc via12 {x y} { via1 $x $y; via2 $x $y }

# ---- write the top cell to build/layout/CELL.gds; KAPNOR_DRC=1 runs Magic's DRC first ---------
proc finish {cell} {
    global env
    select top cell
    if {[info exists env(KAPNOR_DRC)]} {
        drc on
        drc check
        drc catchup
        puts "DRC count: [drc list count total]"
        foreach {why boxes} [drc listall why] { puts "DRC: $why [llength $boxes] at [lrange $boxes 0 2]" }
    }
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "wrote build/layout/$cell.gds"
}
