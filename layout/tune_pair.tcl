# ==============================================================================
# tune_pair.tcl  tuning pair drawn in Magic, common centroid
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing helpers, in microns
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

# Single via and its metal pads; via2 and via3 pads meet the metal 3 minimum area
proc via {layer x y} {
    set cuts   {via1 0.13 via2 0.14 via3 0.16}
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    set half   [dict get $cuts $layer]
    set pad    [expr {$layer eq "via1" ? $half + 0.06 : 0.25}]
    foreach metal [dict get $metals $layer] {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via column along a 0.3 um strip
proc via_column {layer x y1 y2} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Kit device, lower left corner at (x, y)
proc device {name cell x y args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$cell $name {*}$args
    select clear
}

# Source or drain column, contacted up to metal 2
proc diffusion_column {x y1 y2 {upper 1}} {
    rect ndiffc  [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li      [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali   [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect metal1  [expr {$x - 0.15}]  [expr {$y1 + 0.06}] [expr {$x + 0.15}]  [expr {$y2 - 0.06}]
    if {$upper} {
        via_column via1 $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
        rect metal2 [expr {$x - 0.15}] [expr {$y1 + 0.06}] [expr {$x + 0.15}] [expr {$y2 - 0.06}]
    }
}

# Gate bar beyond the diffusion edge, above (1) or below (-1), tapped at x_pad
proc gate_bar {x1 x2 y_edge direction x_pad} {
    set near [expr {$y_edge + $direction * 0.13}]
    set far  [expr {$y_edge + $direction * 0.60}]
    set cut1 [expr {$y_edge + $direction * 0.29}]
    set cut2 [expr {$y_edge + $direction * 0.46}]
    set pad1 [expr {$y_edge + $direction * 0.23}]
    set pad2 [expr {$y_edge + $direction * 0.52}]
    rect poly     $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    rect polycont [expr {$x1 + 0.1}] [expr {min($cut1, $cut2)}] [expr {$x2 - 0.1}] [expr {max($cut1, $cut2)}]
    rect li       [expr {min($x1 + 0.02, $x_pad - 0.18)}] [expr {min($cut1, $cut2)}] \
                  [expr {max($x2 - 0.02, $x_pad + 0.18)}] [expr {max($cut1, $cut2)}]
    rect viali    [expr {$x_pad - 0.085}] [expr {min($cut1, $cut2)}] [expr {$x_pad + 0.085}] [expr {max($cut1, $cut2)}]
    rect metal1   [expr {$x_pad - 0.15}] [expr {min($pad1, $pad2)}] [expr {$x_pad + 0.15}] [expr {max($pad1, $pad2)}]
}

# Fingers 6 x 0.15 um on a 0.55 um pitch, first column at x0
proc finger_row {x0 y1 fingers} {
    set y2 [expr {$y1 + 6.0}]
    rect ndiff [expr {$x0 - 0.2}] $y1 [expr {$x0 - 0.2 + $fingers * 0.55 + 0.4}] $y2
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate [expr {$x0 + 0.2 + $finger * 0.55}]
        rect poly $gate [expr {$y1 - 0.13}] [expr {$gate + 0.15}] [expr {$y2 + 0.13}]
    }
}

# Dummy finger, all terminals on local interconnect out to x_tap
proc dummy_finger {x0 y1 side x_tap} {
    set y2 [expr {$y1 + 6.0}]
    set gate [expr {$x0 + 0.2}]
    rect ndiff [expr {$x0 - 0.2}] $y1 [expr {$x0 + 0.75}] $y2
    if {$side > 0} {
        set edge $y2
        rect poly $gate [expr {$y1 - 0.13}] [expr {$gate + 0.15}] [expr {$y2 + 0.15}]
    } else {
        set edge $y1
        rect poly $gate [expr {$y1 - 0.15}] [expr {$gate + 0.15}] [expr {$y2 + 0.13}]
    }
    set pad1 [expr {$edge + $side * 0.15}]
    set pad2 [expr {$edge + $side * 0.54}]
    set cut1 [expr {$edge + $side * 0.29}]
    set cut2 [expr {$edge + $side * 0.46}]
    rect poly     [expr {$gate - 0.09}] [expr {min($pad1, $pad2)}] [expr {$gate + 0.24}] [expr {max($pad1, $pad2)}]
    rect polycont [expr {$gate - 0.01}] [expr {min($cut1, $cut2)}] [expr {$gate + 0.16}] [expr {max($cut1, $cut2)}]
    foreach column [list $x0 [expr {$x0 + 0.55}]] {
        rect ndiffc [expr {$column - 0.085}] [expr {$y1 + 0.12}] [expr {$column + 0.085}] [expr {$y2 - 0.12}]
        if {$side > 0} {
            rect li [expr {$column - 0.085}] [expr {$y1 + 0.04}] [expr {$column + 0.085}] [expr {max($cut1, $cut2)}]
        } else {
            rect li [expr {$column - 0.085}] [expr {min($cut1, $cut2)}] [expr {$column + 0.085}] [expr {$y2 - 0.04}]
        }
    }
    set left  [expr {min($x0 - 0.085, $x_tap)}]
    set right [expr {max($x0 + 0.635, $x_tap)}]
    rect li $left [expr {min($cut1, $cut2)}] $right [expr {max($cut1, $cut2)}]
}

# Substrate tap strip, 0.41 um wide
proc substrate_tap {x1 y1 x2 y2 {metal 1}} {
    rect psubdiff $x1 $y1 $x2 $y2
    set cut_left   [expr {$x1 + 0.12}]
    set cut_bottom [expr {$y1 + 0.12}]
    set cut_right  [expr {$x2 - 0.12}]
    set cut_top    [expr {$y2 - 0.12}]
    rect psubdiffcont $cut_left $cut_bottom $cut_right $cut_top
    if {$x2 - $x1 < $y2 - $y1} {
        rect li $cut_left [expr {$cut_bottom - 0.08}] $cut_right [expr {$cut_top + 0.08}]
    } else {
        rect li [expr {$cut_left - 0.08}] $cut_bottom [expr {$cut_right + 0.08}] $cut_top
    }
    if {$metal} {
        rect viali  $cut_left $cut_bottom $cut_right $cut_top
        rect metal1 $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

load tune_pair

# ------------------------------------------------------------------------------
# Pair: cross quad of two W = 12 um units per device
# ------------------------------------------------------------------------------

# Rows A B over B A around x = 0. Columns at -1.1 (tail), -0.55 (drain),
# 0 (tail), 0.55 (drain) and 1.1 (tail); unit M1 drains on sp, unit M2 on sn.
# Both rows take their gate bars in the gap between them, where the
# diagonals cross, which keeps the gate wiring short.
set lower 0.0
set upper 8.0
set columns {-1.1 -0.55 0.0 0.55 1.1}

foreach row [list $lower $upper] {
    finger_row -1.1 $row 4
    foreach x $columns {
        diffusion_column $x $row [expr {$row + 6.0}]
    }
}

# gate bars: gate_p upper left and lower right, gate_n upper right and lower left
set lower_edge [expr {$lower + 6.0}]
gate_bar -0.9 -0.2 $upper -1 -0.35
gate_bar  0.2  0.9 $upper -1  0.8
gate_bar -0.9 -0.2 $lower_edge 1 -0.8
gate_bar  0.2  0.9 $lower_edge 1  0.35

# dummy fingers at both ends of both rows
foreach row [list $lower $upper] side {1 -1} {
    dummy_finger  1.8  $row $side  3.29
    dummy_finger -2.35 $row $side -3.29
}

# ------------------------------------------------------------------------------
# Gates of the pair
# ------------------------------------------------------------------------------

# gate_p on metal 1, out to the left; gate_n on metal 2 across it, out to the right
set gate_p_y 6.87
set gate_n_y 7.33
set upper_pad [expr {$upper - 0.375}]
set lower_pad [expr {$lower_edge + 0.375}]
rect metal1 -0.5 [expr {$gate_p_y - 0.15}] -0.2 [expr {$upper - 0.23}]
rect metal1 -4.0 [expr {$gate_p_y - 0.15}] 0.5 [expr {$gate_p_y + 0.15}]
rect metal1 0.2 [expr {$lower_edge + 0.23}] 0.5 [expr {$gate_p_y + 0.15}]

via via1 0.8 $upper_pad
via via1 -0.8 $lower_pad
rect metal2 -0.95 [expr {$gate_n_y - 0.15}] 0.95 [expr {$gate_n_y + 0.15}]
rect metal2 -0.95 $lower_pad -0.65 [expr {$gate_n_y + 0.15}]
rect metal1 0.8 [expr {$gate_n_y - 0.15}] 4.0 [expr {$gate_n_y + 0.15}]

# up the sides into the lower heads of rp and rn
foreach sign {-1 1} y [list $gate_p_y $gate_n_y] {
    rect metal1 [expr {$sign * 4.0}] [expr {$y - 0.15}] [expr {$sign * 3.7}] 17.3
}

# ------------------------------------------------------------------------------
# Substrate ring around the pair
# ------------------------------------------------------------------------------

set ring_x 3.41
set ring_bottom -1.9
set ring_top 15.81
substrate_tap [expr {-$ring_x}] $ring_bottom [expr {-$ring_x + 0.41}] $ring_top 0
substrate_tap [expr {$ring_x - 0.41}] $ring_bottom $ring_x $ring_top 0
substrate_tap [expr {-$ring_x}] $ring_bottom $ring_x [expr {$ring_bottom + 0.41}]
substrate_tap [expr {-$ring_x}] [expr {$ring_top - 0.41}] $ring_x $ring_top 0

# vss from the ring's lower side to the cell's lower edge
rect metal1 -3.41 -4.5 -2.3 $ring_bottom
rect metal1  2.3  -4.5  3.41 $ring_bottom

# ------------------------------------------------------------------------------
# Drains: sp to the left, sn to the right, on metal 3
# ------------------------------------------------------------------------------

set drain_left  -7.2
set drain_right  7.2
set band_bottom [expr {$upper + 1.5}]
set band_top    [expr {$upper + 4.5}]

# upper row: sp at -0.55, sn at 0.55
rect metal3 $drain_left $band_bottom -0.25 $band_top
rect metal3 0.25 $band_bottom $drain_right $band_top
via_column via2 -0.55 [expr {$band_bottom + 0.1}] [expr {$band_top - 0.1}]
via_column via2  0.55 [expr {$band_bottom + 0.1}] [expr {$band_top - 0.1}]

# lower row: sn at -0.55, sp at 0.55
rect metal3 $drain_left 3.2 0.85 5.7
rect metal3 -0.85 0.3 $drain_right 2.8
via_column via2  0.55 3.3 5.6
via_column via2 -0.55 0.4 2.7

# buses to the lower edge
rect metal3 $drain_left -4.5 -4.4 $band_top
rect metal3 4.4 -4.5 $drain_right $band_top

# ------------------------------------------------------------------------------
# Tail: source columns joined above and below the pair, out on metal 4
# ------------------------------------------------------------------------------

# The tail current, up to 3.8 mA, takes arrays of via2 and via3 cuts.
set strap_low  -1.05
set strap_high [expr {$upper + 7.05}]
foreach x {-1.1 0.0 1.1} {
    rect metal2 [expr {$x - 0.15}] $strap_low [expr {$x + 0.15}] [expr {$lower + 5.94}]
    rect metal2 [expr {$x - 0.15}] [expr {$upper + 0.06}] [expr {$x + 0.15}] $strap_high
}
foreach y [list $strap_low [expr {$strap_high - 0.8}]] {
    rect metal2 -1.25 $y 1.25 [expr {$y + 0.8}]
    rect metal3 -1.25 $y 1.25 [expr {$y + 0.8}]
    rect metal4 -1.2 [expr {$y - 0.05}] 1.2 [expr {$y + 0.85}]
    rect via2 -1.1  [expr {$y + 0.1}] 1.1  [expr {$y + 0.7}]
    rect via3 -1.05 [expr {$y + 0.1}] 1.05 [expr {$y + 0.7}]
}

# Each source column also runs down on metal 1 into its strap, since on
# metal 2 alone the middle column, which serves two fingers, would carry
# 1.1 mA on 0.3 um, over the kit's DC figure.
foreach x {-1.1 0.0 1.1} {
    foreach {edge y1 y2} [list $lower [expr {$strap_low + 0.05}] [expr {$strap_low + 0.75}] \
                               [expr {$upper + 6.0}] [expr {$strap_high - 0.75}] [expr {$strap_high - 0.05}]] {
        rect metal1 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
        rect metal2 [expr {$x - 0.45}] [expr {$y1 - 0.05}] [expr {$x + 0.45}] [expr {$y2 + 0.05}]
        rect via1   [expr {$x - 0.33}] [expr {$y1 + 0.05}] [expr {$x + 0.33}] [expr {$y2 - 0.05}]
        rect metal1 [expr {$x - 0.15}] [expr {min($edge, $y1) - 0.1}] [expr {$x + 0.15}] [expr {max($edge, $y2) + 0.1}]
    }
}

set rb_tail 27.55
rect metal4 -0.6 -4.5 0.6 $rb_tail

# ------------------------------------------------------------------------------
# Gate resistors with their dummies
# ------------------------------------------------------------------------------

# Four strips 6.13 um wide, 0.2 um apart, rp and rn either side of x = 0.
# The heads stop 0.22 um inside each strip's sides and span y = 16.96 to
# 19.0 (gates, dummy) and 20.36 to 22.4 (drives, dummy).
set gate_row 16.9
device rp       sky130_fd_pr__res_high_po_5p73 -6.03  $gate_row l 1.4 guard 0
device rn       sky130_fd_pr__res_high_po_5p73  0.3   $gate_row l 1.4 guard 0
device rp_dummy sky130_fd_pr__res_high_po_5p73 -12.36 $gate_row l 1.4 guard 0
device rn_dummy sky130_fd_pr__res_high_po_5p73  6.63  $gate_row l 1.4 guard 0

# dummies: both heads strapped down to a tap under the strip
foreach sign {-1 1} {
    substrate_tap [expr {min($sign * 6.85, $sign * 12.14)}] [expr {$gate_row - 0.91}] \
                  [expr {max($sign * 6.85, $sign * 12.14)}] [expr {$gate_row - 0.5}]
    rect metal1 [expr {$sign * 12.34}] [expr {$gate_row - 0.91}] [expr {$sign * 11.96}] 22.4
}

# drive_p and drive_n from the outer ends of the upper heads to the side edges
set drive_y 23.5
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 5.4}] 22.0 [expr {$sign * 5.8}] [expr {$drive_y + 0.4}]
    rect metal1 [expr {$sign * 5.4}] $drive_y [expr {$sign * 22.0}] [expr {$drive_y + 0.4}]
}

# ------------------------------------------------------------------------------
# Lag capacitors, the bottom plate strip facing out
# ------------------------------------------------------------------------------

device cp sky130_fd_pr__cap_mim_m3_1 -20.62 16.8 w 6 l 6
select cell cp
sideways
select clear
device cn sky130_fd_pr__cap_mim_m3_1 12.76 16.8 w 6 l 6

# top plates to the outer ends of the gate heads on metal 4
foreach sign {-1 1} {
    foreach layer {via1 via2 via3} {
        via $layer [expr {$sign * 5.75}] 18.0
    }
    rect metal4 [expr {$sign * 5.5}] 17.75 [expr {$sign * 13.3}] 18.25
}

# ------------------------------------------------------------------------------
# Acquisition switch across the lower plates
# ------------------------------------------------------------------------------

# Two horizontal fingers: rows lag_n, lag_p, lag_n from the bottom, as the
# schematic's source and drain areas. lag_p leaves the middle row to the
# left and lag_n the joined outer rows to the right, so the two plates cross
# nowhere.
set switch_row 25.8
set switch_left -3.0
set switch_right 3.0
rect ndiff $switch_left $switch_row $switch_right [expr {$switch_row + 1.5}]
foreach offset {0.4 0.95} {
    set y [expr {$switch_row + $offset}]
    rect poly -3.64 $y [expr {$switch_right + 0.13}] [expr {$y + 0.15}]
}
foreach offset {0.2 0.75 1.3} {
    set y [expr {$switch_row + $offset}]
    set right [expr {$offset == 0.75 ? 2.5 : $switch_right - 0.06}]
    rect ndiffc [expr {$switch_left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect li     [expr {$switch_left + 0.04}] [expr {$y - 0.085}] [expr {$right - 0.04}] [expr {$y + 0.085}]
    rect viali  [expr {$switch_left + 0.12}] [expr {$y - 0.085}] [expr {$right - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$switch_left + 0.06}] [expr {$y - 0.15}]  $right [expr {$y + 0.15}]
}
set plate_y [expr {$switch_row + 0.75}]
rect metal1 -5.6 [expr {$plate_y - 0.15}] [expr {$switch_left + 0.1}] [expr {$plate_y + 0.15}]
rect metal1 2.8 [expr {$switch_row + 0.05}] 3.2 [expr {$switch_row + 1.45}]
rect metal1 3.2 [expr {$plate_y - 0.15}] 5.6 [expr {$plate_y + 0.15}]

# gate bar on the left, contacted above the diffusion, out to acquire
set bar_top [expr {$switch_row + 2.05}]
rect poly     -3.64 [expr {$switch_row + 0.4}] -3.15 $bar_top
rect polycont -3.56 [expr {$bar_top - 0.3}] -3.23 [expr {$bar_top - 0.13}]
rect li       -3.64 [expr {$bar_top - 0.3}] -3.15 [expr {$bar_top - 0.13}]
rect viali    -3.48 [expr {$bar_top - 0.3}] -3.31 [expr {$bar_top - 0.13}]
rect metal1   -3.545 [expr {$bar_top - 0.36}] -3.245 [expr {$bar_top + 0.5}]
via via1 -3.395 [expr {$bar_top + 0.36}]
rect metal2 -3.6 [expr {$bar_top + 0.1}] -3.2 [expr {$switch_row + 6.25}]
rect metal2 -3.6 [expr {$switch_row + 5.95}] 22.0 [expr {$switch_row + 6.25}]

# substrate tap below the switch, joined to the lower dummy straps of the bias resistors
substrate_tap $switch_left [expr {$switch_row - 0.95}] $switch_right [expr {$switch_row - 0.54}]
foreach sign {-1 1} {
    rect metal1 [expr {$sign * 2.9}] [expr {$switch_row - 0.95}] [expr {$sign * 4.7}] [expr {$switch_row - 0.2}]
}

# ------------------------------------------------------------------------------
# Bias resistors, folded halves
# ------------------------------------------------------------------------------

# Each bias resistor is two L = 10 um halves in series, which LVS merges, to
# keep the row as short as the switch; the second head adds about 4 % to its
# 21 kohm. Strips from the bottom: dummy, lag half, tail half, dummy.
set rb_inner 4.6
set rb_length 14.16
set rb_levels {25.3 26.2 27.1 28.0}
foreach sign {-1 1} side {l r} {
    set x0 [expr {$sign < 0 ? -$rb_inner - $rb_length : $rb_inner}]
    foreach y $rb_levels part {d1 a b d2} {
        device rb$side$part sky130_fd_pr__res_high_po_0p35 $x0 $y l 10 guard 0
        select cell rb$side$part
        rotate 90
        select clear
    }
}

foreach sign {-1 1} {
    set x0 [expr {$sign < 0 ? -$rb_inner - $rb_length : $rb_inner}]
    set outer [expr {$sign < 0 ? $x0 : $x0 + $rb_length}]
    set inner [expr {$sign < 0 ? $x0 + $rb_length : $x0}]
    lassign $rb_levels dummy_low lag tail dummy_high

    # halves joined at the outer heads
    rect metal1 [expr {$outer - $sign * 0.2}] [expr {$lag + 0.05}] \
                [expr {$outer - $sign * 0.6}] [expr {$tail + 0.3}]

    # plate wire down to metal 3 for the capacitor
    set x_lag [expr {$sign * 5.6}]
    rect metal1 [expr {$x_lag - 0.25}] [expr {$plate_y - 0.25}] [expr {$x_lag + 0.25}] [expr {$plate_y + 0.25}]
    via via1 $x_lag $plate_y
    via via2 $x_lag $plate_y
    rect metal3 [expr {$x_lag - 0.25}] 24.2 [expr {$x_lag + 0.25}] [expr {$plate_y + 0.25}]
    rect metal3 [expr {$x_lag - 0.25}] 24.2 [expr {$sign * 13.32}] 24.8
    rect metal3 [expr {$sign * 12.82}] 23.0 [expr {$sign * 13.32}] 24.8

    # tail halves up to metal 4 and across to the trunk
    set x_tail [expr {$sign * 6.45}]
    rect metal1 [expr {$x_tail - 0.3}] [expr {$tail - 0.1}] [expr {$x_tail + 0.3}] [expr {$tail + 0.45}]
    via via1 $x_tail [expr {$tail + 0.175}]
    via via2 $x_tail [expr {$tail + 0.175}]
    via via3 $x_tail [expr {$tail + 0.175}]
    rect metal4 $x_tail [expr {$tail - 0.075}] [expr {-$sign * 0.6}] $rb_tail

    # dummies shorted along their length and tied to a tap beyond the outer heads
    set tap_x [expr {$outer + $sign * 0.5}]
    substrate_tap [expr {min($tap_x, $tap_x + $sign * 0.41)}] [expr {$dummy_low - 0.1}] \
                  [expr {max($tap_x, $tap_x + $sign * 0.41)}] [expr {$dummy_high + 0.45}]
    foreach y [list $dummy_low $dummy_high] {
        rect metal1 [expr {$tap_x + $sign * 0.41}] [expr {$y + 0.05}] [expr {$inner - $sign * 0.03}] [expr {$y + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Centre-tap damping: five resistors in parallel, a dummy at each end
# ------------------------------------------------------------------------------

set rt_row    32.8
set rt_pitch  6.33
set rt_length 6.0
set rt_rise   [expr {$rt_length - 0.51}]
for {set k 0} {$k < 7} {incr k} {
    set x [expr {-21.85 + $k * $rt_pitch}]
    device rt$k sky130_fd_pr__res_high_po_5p73 $x $rt_row l $rt_length guard 0
}

# heads: lower ones on tap, upper ones on vdd
set rt_left  [expr {-21.85 + $rt_pitch}]
set rt_right [expr {-21.85 + 5 * $rt_pitch + 5.73}]
rect metal1 $rt_left [expr {$rt_row + 0.06}] $rt_right [expr {$rt_row + 2.105}]
rect metal1 $rt_left [expr {$rt_row + $rt_rise + 2.565}] $rt_right [expr {$rt_row + $rt_rise + 5.2}]

# end dummies shorted over their body and tied to taps below them
foreach x [list -21.85 [expr {-21.85 + 6 * $rt_pitch}]] {
    rect metal1 [expr {$x + 0.02}] [expr {$rt_row + 0.06}] [expr {$x + 5.71}] [expr {$rt_row + $rt_rise + 4.61}]
    substrate_tap $x [expr {$rt_row - 1.0}] [expr {$x + 5.73}] [expr {$rt_row - 0.59}]
    rect metal1 $x [expr {$rt_row - 1.0}] [expr {$x + 5.73}] [expr {$rt_row + 0.1}]
}

# ------------------------------------------------------------------------------
# vss straps to every tap
# ------------------------------------------------------------------------------

# A metal2 trunk up each side edge, fed from the vss pin on metal1 along the
# lower edge. The right trunk stops under the acquire wire and reaches the
# damping dummy's tap on metal1.
set trunk_inner 21.3
set trunk_outer 21.9
set trunk_x     21.6
foreach sign {-1 1} top {32.3 31.45} {
    rect metal1 [expr {$sign * 2.3}] -4.5 [expr {$sign * $trunk_outer}] -3.9
    rect metal2 [expr {$sign * $trunk_inner}] -4.5 [expr {$sign * $trunk_outer}] $top
    via via1 [expr {$sign * $trunk_x}] -4.2

    # gate resistor dummies
    rect metal1 [expr {$sign * $trunk_outer}] [expr {$gate_row - 0.91}] [expr {$sign * 12.14}] [expr {$gate_row - 0.5}]
    via via1 [expr {$sign * $trunk_x}] [expr {$gate_row - 0.705}]

    # bias resistor dummies
    rect metal1 [expr {$sign * $trunk_outer}] 26.6 [expr {$sign * 19.5}] 27.0
    via via1 [expr {$sign * $trunk_x}] 26.8
}

# damping resistor dummies
via via1 [expr {-$trunk_x}] 32.0
rect metal1 $trunk_inner 30.9 21.86 [expr {$rt_row - 0.9}]
via via1 $trunk_x 31.15

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

pin drive_p metal1 -22.0 $drive_y -21.6 [expr {$drive_y + 0.4}]
pin drive_n metal1  21.6 $drive_y  22.0 [expr {$drive_y + 0.4}]
pin sp      metal3 $drain_left -4.5 -4.4 -4.0
pin sn      metal3 4.4 -4.5 $drain_right -4.0
pin tap     metal1 -1.0 [expr {$rt_row + 0.5}] 1.0 [expr {$rt_row + 1.5}]
pin tail    metal4 -0.6 -4.5 0.6 -4.0
pin acquire metal2 21.6 [expr {$switch_row + 5.95}] 22.0 [expr {$switch_row + 6.25}]
pin vdd     metal1 -1.0 [expr {$rt_row + $rt_rise + 4.5}] 1.0 [expr {$rt_row + $rt_rise + 5.2}]
pin vss     metal1 -3.34 -4.5 -2.3 -4.0

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "drc [drc listall count total]"
foreach {rule boxes} [drc listall why] {
    puts "drc rule: $rule ([llength $boxes]) [lrange $boxes 0 2]"
}
gds write tune_pair.gds
quit -noprompt
