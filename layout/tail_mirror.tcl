# ==============================================================================
# tail_mirror.tcl  common-centroid layout of the core tail mirror
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan, um
# ------------------------------------------------------------------------------

# Slot 0 and 13 hold the dummies. I and Q share the centroid at slot 6.5.
set order {D I Q Q I I Q Q I I Q Q I D}

# The 2.85 um resistors set the pitch, 0.5 um apart, and the units follow them
# so that each source drops straight onto its own resistor.
set pitch     3.35
set slot0     3.0
set ring      1.2
set ring_foot 2.0

# res_l is the degeneration resistors' length; the rows above them move up
# with it, and their heads sit 0.07 um past each end of the body
set res_l     14.56
set res_grow  [expr {$res_l - 6.66}]
set res_half  [expr {2.08 + $res_l / 2.0}]
set res_head  [expr {0.07 + $res_l / 2.0}]
set y_res     [expr {7.9 + $res_grow / 2.0}]
set y_unit    [expr {19.4 + $res_grow}]
set y_switch  [expr {28.7 + $res_grow}]

set width  [expr {2 * $slot0 + 13 * $pitch}]
set height [expr {$y_switch + 4.1 + $ring}]
set middle [expr {$slot0 + 6.5 * $pitch}]

set x_switch_i [expr {$middle - 2.5}]
set x_switch_q [expr {$middle + 2.5}]

# drain buses, placed evenly about the middle of the unit diffusion
set sumi_bottom [expr {$y_unit - 2.3}]
set sumq_bottom [expr {$y_unit + 0.99}]
set bus_height  1.0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc slot_x {k} {
    global slot0 pitch
    return [expr {$slot0 + $k * $pitch}]
}

# gencell puts the device's lower-left corner at the box
proc device {generator name cx cy half_width half_height args} {
    set x [format %.3fum [expr {$cx - $half_width}]]
    set y [format %.3fum [expr {$cy - $half_height}]]
    box $x $y $x $y
    magic::gencell sky130::$generator $name {*}$args
}

# A column of metal1 is narrower than a via, so each via gets its own pad
proc via1_pad {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect via1   $x1 $y1 $x2 $y2
}

proc tap {x1 y1 x2 y2} {
    rect psubdiff     $x1 $y1 $x2 $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set xm [expr {($x1 + $x2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    } else {
        rect psubdiffcont [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
    }
}

load tail_mirror
units microns
snap internal

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set count(I) 0
set count(Q) 0
set dummy 0
for {set k 0} {$k < 14} {incr k} {
    set kind [lindex $order $k]
    set cx [slot_x $k]
    if {$kind eq "D"} {
        set suffix dummy$dummy
        incr dummy
    } else {
        set suffix [string tolower $kind]$count($kind)
        incr count($kind)
    }
    device sky130_fd_pr__nfet_01v8 unit_$suffix $cx $y_unit 0.935 4.285 \
        w 8 l 0.5 nf 2 guard 0 topc 1 botc 0
    device sky130_fd_pr__res_high_po_2p85 res_$suffix $cx $y_res 1.425 $res_half \
        l $res_l guard 0
}

device sky130_fd_pr__nfet_01v8 switch_i $x_switch_i $y_switch 1.105 2.94 \
    w 5 l 0.15 nf 4 guard 0
device sky130_fd_pr__nfet_01v8 switch_q $x_switch_q $y_switch 1.105 2.94 \
    w 5 l 0.15 nf 4 guard 0

# ------------------------------------------------------------------------------
# Substrate ring and tap rows
# ------------------------------------------------------------------------------

foreach band [list \
        [list 0 0 $width $ring_foot] \
        [list 0 [expr {$height - $ring}] $width $height] \
        [list 0 0 $ring $height] \
        [list [expr {$width - $ring}] 0 $width $height]] {
    lassign $band x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    tap [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# rows between the resistors and the units, and under the switches
foreach y_tap [list [expr {$y_unit - 5.27}] [expr {$y_unit + 5.4}]] {
    tap    0.15 [expr {$y_tap - 0.25}] [expr {$width - 0.15}] [expr {$y_tap + 0.25}]
    rect locali 0.05 [expr {$y_tap - 0.2}] [expr {$width - 0.05}] [expr {$y_tap + 0.2}]
}

# ------------------------------------------------------------------------------
# Sources to their own resistors, resistors to vss
# ------------------------------------------------------------------------------

set strap_bottom [expr {$y_unit - 4.9}]
set strap_top    [expr {$y_unit - 4.6}]
set diff_bottom  [expr {$y_unit - 4.155}]

for {set k 0} {$k < 14} {incr k} {
    set cx [slot_x $k]
    rect metal1 [expr {$cx - 0.905}] $diff_bottom [expr {$cx - 0.675}] $strap_bottom
    rect metal1 [expr {$cx + 0.675}] $diff_bottom [expr {$cx + 0.905}] $strap_bottom
    rect metal1 [expr {$cx - 0.905}] $strap_bottom [expr {$cx + 0.905}] $strap_top
    rect metal1 [expr {$cx - 0.295}] [expr {$y_res + $res_head}] [expr {$cx + 0.295}] $strap_top
    rect metal1 [expr {$cx - 0.295}] [expr {$ring_foot - 0.1}] [expr {$cx + 0.295}] [expr {$y_res - $res_head}]
}

# ------------------------------------------------------------------------------
# Dummies to vss
# ------------------------------------------------------------------------------

set gate_bottom [expr {$y_unit + 4.005}]
set gate_top    [expr {$y_unit + 4.5}]

foreach k {0 13} side {-1 1} {
    set cx [slot_x $k]
    set edge [expr {$side < 0 ? $ring - 0.2 : $width - $ring + 0.2}]
    rect metal1 [expr {$cx - 0.115}] $strap_top [expr {$cx + 0.115}] [expr {$diff_bottom + 0.1}]
    rect metal1 [expr {min($edge, $cx)}] $strap_bottom [expr {max($edge, $cx)}] $strap_top
    rect metal1 [expr {min($edge, $cx - 0.625)}] $gate_bottom [expr {max($edge, $cx + 0.625)}] $gate_top
}

# ------------------------------------------------------------------------------
# Gate line
# ------------------------------------------------------------------------------

set first [slot_x 1]
set last  [slot_x 12]
rect metal1 [expr {$first - 0.625}] $gate_bottom [expr {$last + 0.625}] $gate_top
rect via1   [expr {$first - 0.55}] [expr {$gate_bottom + 0.115}] [expr {$first - 0.25}] [expr {$gate_bottom + 0.375}]
rect metal2 0 [expr {$gate_bottom + 0.045}] [expr {$first - 0.2}] [expr {$gate_bottom + 0.445}]

# ------------------------------------------------------------------------------
# Drains to the sumi and sumq buses
# ------------------------------------------------------------------------------

rect metal2 [expr {$first - 0.5}] $sumi_bottom [expr {$last + 0.5}] [expr {$sumi_bottom + $bus_height}]
rect metal2 [expr {$first - 0.5}] $sumq_bottom [expr {$last + 0.5}] [expr {$sumq_bottom + $bus_height}]

for {set k 1} {$k < 13} {incr k} {
    set cx [slot_x $k]
    set bus [expr {[lindex $order $k] eq "I" ? $sumi_bottom : $sumq_bottom}]
    via1_pad [expr {$cx - 0.13}] [expr {$bus + 0.1}] [expr {$cx + 0.13}] [expr {$bus + $bus_height - 0.1}]
}

# ------------------------------------------------------------------------------
# Enable switches
# ------------------------------------------------------------------------------

# Each switch has its gate contacts on both ends, closed into a ring on the
# side that faces the other switch. Columns 0, 2 and 4 take the sum node,
# columns 1 and 3 the tail.
foreach xs [list $x_switch_i $x_switch_q] side {1 -1} bus [list $sumi_bottom $sumq_bottom] {
    set inner_near [expr {$xs + $side * 1.3}]
    set inner_far  [expr {$xs + $side * 1.6}]
    if {$side > 0} {
        rect metal1 [expr {$xs - 0.385}] [expr {$y_switch + 2.66}] $inner_far [expr {$y_switch + 2.89}]
        rect metal1 [expr {$xs - 0.865}] [expr {$y_switch - 2.89}] $inner_far [expr {$y_switch - 2.66}]
        rect metal1 $inner_near [expr {$y_switch - 2.89}] $inner_far [expr {$y_switch + 2.89}]
    } else {
        rect metal1 $inner_far [expr {$y_switch + 2.66}] [expr {$xs + 0.865}] [expr {$y_switch + 2.89}]
        rect metal1 $inner_far [expr {$y_switch - 2.89}] [expr {$xs + 0.385}] [expr {$y_switch - 2.66}]
        rect metal1 $inner_far [expr {$y_switch - 2.89}] $inner_near [expr {$y_switch + 2.89}]
    }

    # sum node strip, reached from its bus by a riser on metal3
    rect metal2 [expr {$xs - 1.2}] [expr {$y_switch - 3.6}] [expr {$xs + 1.2}] [expr {$y_switch - 0.6}]
    foreach column {0 2 4} {
        set xc [expr {$xs - 0.96 + 0.48 * $column}]
        via1_pad [expr {$xc - 0.13}] [expr {$y_switch - 2.3}] [expr {$xc + 0.13}] [expr {$y_switch - 0.8}]
    }
    rect via2   [expr {$xs - 0.4}] [expr {$y_switch - 3.5}] [expr {$xs + 0.4}] [expr {$y_switch - 2.7}]
    rect metal3 [expr {$xs - 0.5}] [expr {$bus + 0.05}] [expr {$xs + 0.5}] [expr {$y_switch - 2.6}]
    rect via2   [expr {$xs - 0.4}] [expr {$bus + 0.1}] [expr {$xs + 0.4}] [expr {$bus + $bus_height - 0.1}]

    # tail strip, out to the top edge on wide metal3
    rect metal2 [expr {$xs - 1.2}] [expr {$y_switch - 0.3}] [expr {$xs + 1.2}] [expr {$y_switch + 3.9}]
    foreach column {1 3} {
        set xc [expr {$xs - 0.96 + 0.48 * $column}]
        via1_pad [expr {$xc - 0.13}] [expr {$y_switch - 0.1}] [expr {$xc + 0.13}] [expr {$y_switch + 2.3}]
    }
    rect via2   [expr {$xs - 0.9}] [expr {$y_switch + 3.0}] [expr {$xs + 0.9}] [expr {$y_switch + 3.8}]
    rect metal3 [expr {$xs - 1.5}] [expr {$y_switch + 2.9}] [expr {$xs + 1.5}] $height
}

# enable, between the switches and out to the top edge
rect metal1 [expr {$x_switch_i + 1.6}] [expr {$y_switch - 0.4}] [expr {$x_switch_q - 1.6}] [expr {$y_switch + 0.4}]
rect via1   [expr {$middle - 0.13}] [expr {$y_switch - 0.13}] [expr {$middle + 0.13}] [expr {$y_switch + 0.13}]
rect metal2 [expr {$middle - 0.3}] [expr {$y_switch - 0.3}] [expr {$middle + 0.3}] $height

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set ports [list \
    ngate   metal2 0.1 [expr {$gate_bottom + 0.1}] 0.6 [expr {$gate_bottom + 0.39}] \
    core_en metal2 [expr {$middle - 0.25}] [expr {$height - 0.5}] [expr {$middle + 0.25}] [expr {$height - 0.1}] \
    taili   metal3 [expr {$x_switch_i - 1.4}] [expr {$height - 1.0}] [expr {$x_switch_i + 1.4}] [expr {$height - 0.1}] \
    tailq   metal3 [expr {$x_switch_q - 1.4}] [expr {$height - 1.0}] [expr {$x_switch_q + 1.4}] [expr {$height - 0.1}] \
    vss     metal1 [expr {$middle - 1.0}] 0.2 [expr {$middle + 1.0}] [expr {$ring_foot - 0.2}]]

set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "drc [drc listall count total]"
gds write tail_mirror.gds
quit -noprompt
