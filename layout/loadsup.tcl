set cell_name loadsup
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/loadsup.gds"}]

# DEVICE TYPES
# name {generator w l nf extra}, sizes in um as everywhere below
set types {
    decap  {sky130_fd_pr__nfet_01v8 10 12 1 {botc 0}}
    supply {sky130_fd_pr__res_high_po_5p73 5.73 5.77 0 {}}
}

# Cells drawn without one row of gate contacts have their diffusion off centre by this much.
array set shift {decap -0.155}

source [file join [file dirname [info script]] draw.tcl]

# Via1 and via2 over the same box, for the heads that carry the DC current.
proc stack {x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sky130::via1_draw
    setbox $x1 $y1 $x2 $y2
    sky130::via2_draw
}

# START
drc off
snap internal
load $cell_name
box values 0 0 0 0

# GRID
set columns 7
set rows 7
set pitch_x 14.13
set pitch_y 11.0
set x0 8.5
set y0 7.0
set ring_left 0.6
set ring_bottom 0.6
set unit_half 6.29 ;# half width of a unit's diffusion
set ring_right [expr {$x0 + ($columns - 1) * $pitch_x + $unit_half + 1.3}]
set ring_top 91.8
set gate_dy 5.38 ;# gate pad row above the diffusion centre
set half_span [expr {$unit_half - 0.28}]
set x_first [expr {$x0 - $half_span}]
set x_last [expr {$x0 + ($columns - 1) * $pitch_x + $half_span}]

# DECOUPLING ARRAY
# Each row has a vss strap over the diffusion, tied to every stripe, and a vddl strap over the
# gate pads, which a metal1 strap joins along the row. A substrate tap sits in every gap between
# units, because the ring alone leaves the inner units more than 15 um from a tap (LU.2).
for {set r 0} {$r < $rows} {incr r} {
    set cy [expr {$y0 + $r * $pitch_y}]
    set yg [expr {$cy + $gate_dy}]
    for {set k 0} {$k < $columns} {incr k} {
        set name "decap_${r}_$k"
        set cx [expr {$x0 + $k * $pitch_x}]
        place $name decap $cx $cy
        stripes $name {vss vss} [dict create vss $cy]
        for {set j 0} {$j < 3} {incr j} {
            via1 [expr {$cx + ($j - 1) * 4.29}] $yg
        }
    }
    for {set k 1} {$k < $columns} {incr k} {
        set xt [expr {$x0 + $k * $pitch_x - $pitch_x / 2.0}]
        tap p [expr {$xt - 0.085}] [expr {$cy - 4.8}] [expr {$xt + 0.085}] [expr {$cy + 4.8}]
        via1 $xt $cy
    }
    rect metal1 $x_first [expr {$cy + 5.16}] $x_last [expr {$cy + 5.6}]
    rect metal2 $x_first [expr {$yg - 0.22}] $x_last [expr {$yg + 0.22}]
    rect metal2 $ring_left [expr {$cy - 0.5}] $ring_right [expr {$cy + 0.5}]
    via1 $ring_left $cy
    via1 $ring_right $cy
}
tap_ring $ring_left $ring_bottom $ring_right $ring_top

# COLUMNS
# one vss and one vddl column over every column of units, combed from the buses below and above
set y_top_row [expr {$y0 + ($rows - 1) * $pitch_y}]
set vss_bus_bottom 0.3
set vss_bus_top 2.3
set vddl_bus_bottom 79.8
set vddl_bus_top 83.2
for {set k 0} {$k < $columns} {incr k} {
    set cx [expr {$x0 + $k * $pitch_x}]
    set xs [expr {$cx - 3.0}]
    set xd [expr {$cx + 3.0}]
    rect metal3 [expr {$xs - 0.6}] $vss_bus_bottom [expr {$xs + 0.6}] [expr {$y_top_row + 0.6}]
    rect metal3 [expr {$xd - 0.6}] [expr {$y0 + $gate_dy - 0.6}] [expr {$xd + 0.6}] $vddl_bus_top
    for {set r 0} {$r < $rows} {incr r} {
        set cy [expr {$y0 + $r * $pitch_y}]
        via2 $xs $cy
        via2 $xd [expr {$cy + $gate_dy}]
    }
    via1 $xs $ring_bottom
    via2 $xs $ring_bottom
}
set x_vss_first [expr {$x0 - 3.6}]
set x_vss_last [expr {$x0 + ($columns - 1) * $pitch_x - 2.4}]
set x_vddl_first [expr {$x0 + 2.4}]
set x_vddl_last [expr {$x0 + ($columns - 1) * $pitch_x + 3.6}]
rect metal3 $x_vss_first $vss_bus_bottom $x_vss_last $vss_bus_top
rect metal3 $x_vddl_first $vddl_bus_bottom $x_vddl_last $vddl_bus_top

# SERIES RESISTOR
# Two segments above the array, vddl heads over the vddl bus, vdd heads under the vdd strap
set x_center [expr {$x0 + ($columns - 1) * $pitch_x / 2.0}]
set y_resistor 85.385
set x_supa [expr {$x_center - 3.75}]
set x_supb [expr {$x_center + 3.75}]
place supa supply $x_supa $y_resistor
place supb supply $x_supb $y_resistor
foreach x [list $x_supa $x_supb] {
    foreach side {bottom top} {
        set y [head supa $side]
        stack [expr {$x - 2.5}] [expr {$y - 0.7}] [expr {$x + 2.5}] [expr {$y + 0.7}]
    }
}
set y_vdd [head supa top]
rect metal3 [expr {$x_supa - 3.0}] [expr {$y_vdd - 1.0}] [expr {$x_supb + 3.0}] [expr {$y_vdd + 1.0}]

# PORTS
port vdd metal3 $x_center $y_vdd
port vddl metal3 $x_center [expr {($vddl_bus_bottom + $vddl_bus_top) / 2}]
port vss metal3 $x_center [expr {($vss_bus_bottom + $vss_bus_top) / 2}]

write_cell
