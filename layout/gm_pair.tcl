# ==============================================================================
# gm_pair.tcl  cross-coupled nfet quad of one tank
# ==============================================================================

# Lengths are in um. The origin is at the centre of the quad, and the upper
# row's diffusion starts at y = 0. Device A is XM1 (drain p, gate n) and device
# B is XM2 (drain n, gate p). Each row holds one W = 14, nf = 2 unit of each.

load gm_pair

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

set finger_w     7.0
set gate_l       0.15
set pitch        0.65
set row_pitch    [expr {$finger_w + 1.5}]
set band         0.6
set diff_half    1.55

set dummy_inner  1.82
set dummy_gate   2.2
set dummy_outer  2.73

set ring_in_x    3.03
set ring_w       0.41
set ring_top     [expr {$finger_w + 0.9}]
set ring_bottom  [expr {-$row_pitch - $band - 0.3}]

# m2 tracks by row, bottom to top, relative to the row's diffusion. The n and
# p tracks stay 2.2 um wide over the gate bands and the tail track is centred,
# so longer fingers widen the gaps, not the tank's wiring capacitance.
set track_n      {-0.6 1.6}
set track_tail   [list [expr {$finger_w / 2 - 1.1}] [expr {$finger_w / 2 + 1.1}]]
set track_p      [list [expr {$finger_w - 1.6}] [expr {$finger_w + 0.6}]]

# m3 straps over the whole quad
set strap_p      {-3.3 -1.2}
set strap_tail   {-0.9 0.9}
set strap_n      {1.2 3.3}

# Magic's internal unit is 5 nm
proc place {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %di [expr {round($v * 200)}]}]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# ------------------------------------------------------------------------------
# Source and drain strip
# ------------------------------------------------------------------------------

# Contact, li and m1 over one strip of diffusion centred on x
proc strip {x y0} {
    global finger_w
    set top [expr {$y0 + $finger_w}]
    rect ndiffc [expr {$x - 0.085}] [expr {$y0 + 0.1}]  [expr {$x + 0.085}] [expr {$top - 0.1}]
    rect locali [expr {$x - 0.085}] [expr {$y0 + 0.02}] [expr {$x + 0.085}] [expr {$top - 0.02}]
    rect viali  [expr {$x - 0.085}] [expr {$y0 + 0.15}] [expr {$x + 0.085}] [expr {$top - 0.15}]
    rect metal1 [expr {$x - 0.2}]   [expr {$y0 + 0.12}] [expr {$x + 0.2}]   [expr {$top - 0.12}]
}

# Via from a strip to the m2 track from y1 to y2, kept inside the strip's m1
proc strip_via {x y0 y1 y2} {
    global finger_w
    set lo [expr {max($y1 + 0.2, $y0 + 0.25)}]
    set hi [expr {min($y2 - 0.2, $y0 + $finger_w - 0.25)}]
    rect via1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
}

# ------------------------------------------------------------------------------
# Gate band
# ------------------------------------------------------------------------------

# Poly bar joining the two fingers of one unit, contacted up to the m2 track.
# side is bottom or top of the row whose diffusion starts at y0.
proc gate_band {x1 x2 y0 side} {
    global finger_w
    if {$side eq "bottom"} {
        set centre [expr {$y0 - 0.35}]
        set outer  [expr {$y0 - 0.6}]
        set inner  [expr {$y0 - 0.1}]
    } else {
        set centre [expr {$y0 + $finger_w + 0.35}]
        set outer  [expr {$y0 + $finger_w + 0.6}]
        set inner  [expr {$y0 + $finger_w + 0.1}]
    }
    set lo [expr {min($outer, $inner)}]
    set hi [expr {max($outer, $inner)}]
    rect poly     $x1 [expr {$centre - 0.165}] $x2 [expr {$centre + 0.165}]
    rect polycont [expr {$x1 + 0.05}] [expr {$centre - 0.085}] [expr {$x2 - 0.05}] [expr {$centre + 0.085}]
    rect locali   [expr {$x1 - 0.03}] [expr {$centre - 0.085}] [expr {$x2 + 0.03}] [expr {$centre + 0.085}]
    rect viali    [expr {$x1 + 0.05}] [expr {$centre - 0.085}] [expr {$x2 - 0.05}] [expr {$centre + 0.085}]
    rect metal1   [expr {$x1 - 0.03}] $lo [expr {$x2 + 0.03}] $hi
    rect via1     [expr {$x1 + 0.05}] [expr {$centre - 0.165}] [expr {$x2 - 0.05}] [expr {$centre + 0.165}]
}

# ------------------------------------------------------------------------------
# One unit: two fingers around a drain strip
# ------------------------------------------------------------------------------

# Device A has its gates contacted in the bottom band (n track) and its drain
# on the p track, device B the opposite.
proc unit {device centre y0} {
    global finger_w gate_l pitch track_n track_p
    set f1 [expr {$centre - $pitch / 2.0}]
    set f2 [expr {$centre + $pitch / 2.0}]
    set top [expr {$y0 + $finger_w}]
    set x1 [expr {$f1 - $gate_l / 2.0}]
    set x2 [expr {$f2 + $gate_l / 2.0}]

    if {$device eq "A"} {
        set poly_lo [expr {$y0 - 0.35}]
        set poly_hi [expr {$top + 0.13}]
        set side bottom
        set track $track_p
    } else {
        set poly_lo [expr {$y0 - 0.13}]
        set poly_hi [expr {$top + 0.35}]
        set side top
        set track $track_n
    }
    foreach f [list $f1 $f2] {
        rect poly [expr {$f - $gate_l / 2.0}] $poly_lo [expr {$f + $gate_l / 2.0}] $poly_hi
    }
    gate_band $x1 $x2 $y0 $side

    strip $centre $y0
    strip_via $centre $y0 [expr {$y0 + [lindex $track 0]}] [expr {$y0 + [lindex $track 1]}]
}

# ------------------------------------------------------------------------------
# Dummy finger on its own diffusion, every terminal on vss
# ------------------------------------------------------------------------------

# side is -1 for the left end of a row and 1 for the right end
proc dummy {side y0} {
    global finger_w gate_l dummy_inner dummy_gate dummy_outer ring_in_x
    set top [expr {$y0 + $finger_w}]
    set xs [list $dummy_inner $dummy_gate [expr {$dummy_gate + $gate_l}] $dummy_outer]
    set xs [lmap x $xs {expr {$side * $x}}]
    set d1 [lindex $xs 0]
    set g1 [lindex $xs 1]
    set g2 [lindex $xs 2]
    set d2 [lindex $xs 3]
    set inner_strip [expr {($d1 + $g1) / 2.0}]
    set outer_strip [expr {($g2 + $d2) / 2.0}]
    set gate_mid    [expr {($g1 + $g2) / 2.0}]
    set ring        [expr {$side * ($ring_in_x + 0.1)}]

    rect ndiff [expr {min($d1, $d2)}] $y0 [expr {max($d1, $d2)}] $top
    rect poly [expr {min($g1, $g2)}] [expr {$y0 - 0.13}] [expr {max($g1, $g2)}] [expr {$top + 0.515}]
    rect poly [expr {$gate_mid - 0.135}] [expr {$top + 0.185}] [expr {$gate_mid + 0.135}] [expr {$top + 0.515}]
    rect polycont [expr {$gate_mid - 0.085}] [expr {$top + 0.265}] [expr {$gate_mid + 0.085}] [expr {$top + 0.435}]
    rect locali [expr {min($gate_mid - 0.165, $ring)}] [expr {$top + 0.265}] \
        [expr {max($gate_mid + 0.165, $ring)}] [expr {$top + 0.435}]

    foreach x [list $inner_strip $outer_strip] {
        rect ndiffc [expr {$x - 0.085}] [expr {$y0 + 0.1}]  [expr {$x + 0.085}] [expr {$top - 0.1}]
        rect locali [expr {$x - 0.085}] [expr {$y0 - 0.435}] [expr {$x + 0.085}] [expr {$top - 0.02}]
    }
    rect locali [expr {min($inner_strip, $ring)}] [expr {$y0 - 0.435}] \
        [expr {max($inner_strip, $ring)}] [expr {$y0 - 0.265}]
}

# ------------------------------------------------------------------------------
# One row: A B or B A, with its tracks
# ------------------------------------------------------------------------------

proc row {left right y0} {
    global finger_w pitch diff_half track_n track_tail track_p ring_in_x ring_w
    rect ndiff [expr {-$diff_half}] $y0 $diff_half [expr {$y0 + $finger_w}]

    unit $left  [expr {-$pitch}] $y0
    unit $right $pitch $y0

    foreach x [list [expr {-2 * $pitch}] 0 [expr {2 * $pitch}]] {
        strip $x $y0
        strip_via $x $y0 [expr {$y0 + [lindex $track_tail 0]}] [expr {$y0 + [lindex $track_tail 1]}]
    }

    dummy -1 $y0
    dummy 1 $y0

    set edge [expr {$ring_in_x + $ring_w}]
    foreach track [list $track_n $track_tail $track_p] {
        rect metal2 [expr {-$edge}] [expr {$y0 + [lindex $track 0]}] $edge [expr {$y0 + [lindex $track 1]}]
    }
}

# ------------------------------------------------------------------------------
# Quad
# ------------------------------------------------------------------------------

row A B 0
row B A [expr {-$row_pitch}]

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------

set xi $ring_in_x
set xo [expr {$ring_in_x + $ring_w}]
set yb [expr {$ring_bottom - $ring_w}]
set yt [expr {$ring_top + $ring_w}]
foreach {x1 y1 x2 y2} [list \
        [expr {-$xo}] $yb $xo $ring_bottom \
        [expr {-$xo}] $ring_top $xo $yt \
        [expr {-$xo}] $yb [expr {-$xi}] $yt \
        $xi $yb $xo $yt] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali   $x1 $y1 $x2 $y2
    rect metal1   $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
        [expr {-$xi}] [expr {$yb + 0.12}] $xi [expr {$ring_bottom - 0.12}] \
        [expr {-$xi}] [expr {$ring_top + 0.12}] $xi [expr {$yt - 0.12}] \
        [expr {-$xo + 0.12}] [expr {$ring_bottom + 0.1}] [expr {-$xi - 0.12}] [expr {$ring_top - 0.1}] \
        [expr {$xi + 0.12}] [expr {$ring_bottom + 0.1}] [expr {$xo - 0.12}] [expr {$ring_top - 0.1}]] {
    rect psubdiffcont $x1 $y1 $x2 $y2
    rect viali        $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Straps joining the rows
# ------------------------------------------------------------------------------

foreach {strap track} [list $strap_p $track_p $strap_tail $track_tail $strap_n $track_n] {
    set x1 [lindex $strap 0]
    set x2 [lindex $strap 1]
    rect metal3 $x1 $yb $x2 $yt
    foreach y0 [list 0 [expr {-$row_pitch}]] {
        rect via2 [expr {$x1 + 0.15}] [expr {$y0 + [lindex $track 0] + 0.15}] \
            [expr {$x2 - 0.15}] [expr {$y0 + [lindex $track 1] - 0.15}]
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach {name layer x1 x2} [list \
        p    metal3 [lindex $strap_p 0]    [lindex $strap_p 1] \
        n    metal3 [lindex $strap_n 0]    [lindex $strap_n 1] \
        tail metal3 [lindex $strap_tail 0] [lindex $strap_tail 1]] {
    place $x1 [expr {$yt - 0.4}] $x2 $yt
    label $name c $layer
    port make $index
    incr index
}
place [expr {-$xo}] $yb $xo $ring_bottom
label vss c metal1
port make $index

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "drc [drc listall count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 2] {puts "    [lmap v $b {expr {$v / 100.0}}]"}
}
gds write gm_pair.gds
quit -noprompt
