set cell_name preamp
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/preamp.gds"}]

# DEVICE TYPES
# name {generator w l nf extra}, sizes in um as everywhere below
set types {
    input   {sky130_fd_pr__nfet_01v8 7.5 1.2 2 {}}
    inend   {sky130_fd_pr__nfet_01v8 7.5 1.2 1 {}}
    tail    {sky130_fd_pr__nfet_01v8 2 1 8 {}}
    switch  {sky130_fd_pr__nfet_01v8 2 0.15 4 {}}
    invp    {sky130_fd_pr__pfet_01v8 0.84 0.35 1 {topc 0}}
    invn    {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {botc 0}}
    load    {sky130_fd_pr__res_high_po_2p85 2.85 51.5 0 {}}
}

# Cells drawn without one row of gate contacts have their diffusion off centre by this much.
array set shift {invp 0.18 invn -0.155}

source [file join [file dirname [info script]] draw.tcl]

# width of a generated transistor, diffusion edge to diffusion edge
proc cell_width {type} {
    global types
    lassign [dict get $types $type] generator w l nf
    return [expr {$nf * [finger_pitch $l $nf] + 0.29}]
}

# START
drc off
snap internal
load $cell_name
box values 0 0 0 0

# COLUMNS
# inputs and vdd on the left, the outputs on the right with the tail column between them
column vdd -0.4
column on 0.5
column inp 0.8
column inn 1.8
column nbias 4.2
column outn 25.4
column tail 26.4
column outp 27.4

# INPUT PAIR
# Two rows of two units a device, ABBA over BAAB, with a shorted unit at each row end.
# a is xmin (inp, outn), b is xmip (inn, outp).
set gap 0.34
set x0 4.6
set unit_width [cell_width input]
set end_width [cell_width inend]
set ring_left [expr {$x0 - 1.2}]
# bottom of diffusion, pattern, drain tracks (lower, upper), gate tracks below (a, b) and above (a, b)
set rows {
    {10.8 {e a b b a e} outn outp 9.95 9.35 19.75 19.15}
    {20.6 {e b a a b e} outp outn 19.75 19.15 29.55 28.95}
}
set ends {}
set row_index 0
foreach row $rows {
    lassign $row db pattern lower upper below_a below_b above_a above_b
    set cy [expr {$db + 3.75}]
    set dt [expr {$db + 7.5}]
    set ys [dict create tail [expr {$db + 0.6}] $lower [expr {$db + 2.5}] $upper [expr {$db + 5.0}]]
    set ys2 [dict create tail [expr {$db + 6.9}]]
    set x $x0
    set unit 0
    set units {}
    foreach kind $pattern {
        set type [expr {$kind eq "e" ? "inend" : "input"}]
        set width [expr {$kind eq "e" ? $end_width : $unit_width}]
        set cx [expr {$x + $width / 2}]
        set name "in${row_index}_$unit"
        place $name $type $cx $cy
        if {$kind eq "e"} {
            # shorted end unit: gate, drain and source joined on metal1 and taken to the ring
            rect metal1 [expr {$cx - 0.86}] [expr {$db - 0.39}] [expr {$cx + 0.86}] [expr {$db + 0.1}]
            rect metal1 [expr {$cx - 0.86}] [expr {$dt - 0.1}] [expr {$cx + 0.86}] [expr {$dt + 0.39}]
            lappend ends $cx $db
        } else {
            set drain [expr {$kind eq "a" ? "outn" : "outp"}]
            stripes $name [list tail $drain tail] $ys
            stripes $name {tail - tail} $ys2
            if {$kind eq "a"} {
                gate $name bottom $below_a first
                gate $name top $above_a last
            } else {
                gate $name bottom $below_b first
                gate $name top $above_b last
            }
            lappend units $x [expr {$x + $width}]
        }
        set x [expr {$x + $width + $gap}]
        incr unit
    }
    set x_first [lindex $units 0]
    set x_last [lindex $units end]
    set x_right [expr {$x - $gap}]

    track tail [expr {$db + 0.6}] $x_first $x_last 0.6
    track tail [expr {$db + 6.9}] $x_first $x_last 0.6
    track $lower [expr {$db + 2.5}] $x_first $x_last 0.4
    track $upper [expr {$db + 5.0}] $x_first $x_last 0.4
    incr row_index
}
set ring_right [expr {$x_right + 1.2}]

# gate tracks, the middle pair shared by both rows
foreach y {9.95 19.75 29.55} {track inp $y $x_first $x_last}
foreach y {9.35 19.15 28.95} {track inn $y $x_first $x_last}

# substrate ring, joined to the end units
set ring_bottom 8.4
set ring_top 30.5
tap_ring $ring_left $ring_bottom $ring_right $ring_top
foreach {cx db} $ends {
    set xr [expr {$cx < ($ring_left + $ring_right) / 2 ? $ring_left : $ring_right}]
    rect metal1 $xr [expr {$db - 0.39}] $cx $db
    rect metal1 $xr [expr {$db + 7.5}] $cx [expr {$db + 7.89}]
}

# TAIL ROW
# enable inverters, the eight tail units as one nf=8 device, then the enable switch
set rail_y 0.6
set cy 2.6
set xi1 1.2
set xi2 2.8
set yn 2.0
set yp 5.0
set tail_x [expr {4.9 + [cell_width tail] / 2}]
set switch_x [expr {16.5 + [cell_width switch] / 2}]
place tailunits tail $tail_x $cy
place sw switch $switch_x $cy

# tail units: sources to vss, drains to mirror, gates to nbias
stripes tailunits {vss mirror vss mirror vss mirror vss mirror vss} [dict create vss [expr {$cy - 0.5}] mirror [expr {$cy + 0.5}]]
gate tailunits top 5.0 first
track nbias 5.0 [stripe tailunits 0] [stripe tailunits 1]
track {} [expr {$cy - 0.5}] 4.2 [stripe tailunits 8]
via1 4.2 [expr {$cy - 0.5}]

# switch: mirror to tail, gate pads on both sides joined round its right end
stripes sw {mirror tail mirror tail mirror} [dict create mirror [expr {$cy + 0.5}] tail [expr {$cy - 0.5}]]
track {} [expr {$cy + 0.5}] [stripe tailunits 1] [stripe sw 4]
track tail [expr {$cy - 0.5}] [stripe sw 1] [stripe sw 3]
gate sw top 4.4 last
set bar_x [expr {$switch_x + 1.105 + 0.4}]
rect metal1 [expr {[stripe sw 0] + 0.095}] [expr {$cy - 1.38}] [expr {$bar_x + 0.15}] [expr {$cy - 1.21}]
rect metal1 [expr {[stripe sw 3] + 0.095}] [expr {$cy + 1.21}] [expr {$bar_x + 0.15}] [expr {$cy + 1.38}]
rect metal1 [expr {$bar_x - 0.15}] [expr {$cy - 1.38}] [expr {$bar_x + 0.15}] [expr {$cy + 1.38}]

# vss rail below the row, and a tap strip up to the ring
set rail_right [expr {$bar_x + 0.6}]
tap p 0.4 [expr {$rail_y - 0.085}] $rail_right [expr {$rail_y + 0.085}]
tap p 4.115 $rail_y 4.285 $ring_bottom

# inverters: on to onb, onb to enable
foreach xc [list $xi1 $xi2] index {1 2} {
    place invn$index invn $xc $yn
    place invp$index invp $xc $yp
    rect metal1 [expr {$xc - 0.145}] [expr {$yn + 0.41}] [expr {$xc + 0.145}] [expr {$yp - 0.7}]
    via1 [expr {$xc + 0.22}] $yn
    via2 [expr {$xc + 0.22}] $yn
    via1 [expr {$xc + 0.32}] $yp
    via2 [expr {$xc + 0.32}] $yp
    rect metal3 [expr {$xc + 0.02}] [expr {$yn - 0.2}] [expr {$xc + 0.52}] [expr {$yp + 0.2}]
    rect metal1 [expr {$xc - 0.335}] $rail_y [expr {$xc - 0.105}] $yn
    rect metal1 [expr {$xc - 0.435}] $yp [expr {$xc - 0.205}] [expr {$yp + 1.5}]
}
tap n [expr {$xi1 - 0.6}] [expr {$yp + 1.415}] [expr {$xi2 + 0.6}] [expr {$yp + 1.585}]
rect nwell [expr {$xi1 - 0.9}] [expr {$yp - 1.4}] [expr {$xi2 + 0.9}] [expr {$yp + 2.3}]

# on into the first gate, onb to the second, enable out to the switch
via1 $xi1 3.8
rect metal2 $column(on) 3.65 $xi1 3.95
via2 $column(on) 3.8
reach $column(on) 3.8
rect metal2 [expr {$xi1 + 0.22}] 3.05 $xi2 3.35
via2 [expr {$xi1 + 0.22}] 3.2
via1 $xi2 3.2
via2 [expr {$xi2 + 0.27}] 4.4
track {} 4.4 [expr {$xi2 + 0.27}] [stripe sw 4]

# vdd from the n-tap row to its column
via1 0.9 [expr {$yp + 1.5}]
track vdd [expr {$yp + 1.5}] 0.9 0.9

# LOADS
# Above the pair: dummy, n1, p1, p2, n2, dummy, so each side's two segments share one centroid.
set res_y 32.8
set res_cy [expr {$res_y + 26.75}]
set pitch 4.4
set x 4.0
foreach name {ldl rn1 rp1 rp2 rn2 ldr} {
    place $name load $x $res_cy
    set res_x($name) $x
    set x [expr {$x + $pitch}]
}
jumper ldl -1
jumper ldr 1

# vdd and the outputs on the bottom heads, the segment joints on the top heads
foreach name {ldl rn1 rp1 ldr} {
    headvia $name bottom 0.55
}
track vdd [expr {$res_y + 0.55}] $res_x(ldl) $res_x(ldr) 0.4
headvia rn2 bottom -0.45
headvia rp2 bottom -1.15
track outn [expr {$res_y - 0.45}] $res_x(rp2) $res_x(rn2)
track outp [expr {$res_y - 1.15}] $res_x(rp2) $res_x(rn2)
headvia rn1 top 0.55
headvia rn2 top 0.55
headvia rp1 top -0.45
headvia rp2 top -0.45
set top [head rn1 top]
track {} [expr {$top + 0.55}] $res_x(rn1) $res_x(rn2)
track {} [expr {$top - 0.45}] $res_x(rn1) $res_x(rn2)

# inputs to the left edge across the vdd column, outputs to the right edge between the rows
set left_edge [expr {$column(vdd) - 0.5}]
set edge [expr {$column(outp) + 0.5}]
track inp 14.4 $left_edge $left_edge
track inn 15.4 $left_edge $left_edge
track outn 18.9 $edge $edge
track outp 19.9 $edge $edge

# port stubs on the bottom edge
foreach net {on nbias vdd} {
    reach $column($net) 0.5
}

draw_columns

# PORTS
port inp metal2 [expr {$left_edge + 0.15}] 14.4
port inn metal2 [expr {$left_edge + 0.15}] 15.4
port outp metal2 [expr {$edge - 0.15}] 19.9
port outn metal2 [expr {$edge - 0.15}] 18.9
port vdd metal3 $column(vdd) 0.5
port vss metal1 10.0 $rail_y
port nbias metal3 $column(nbias) 0.5
port on metal3 $column(on) 0.5

write_cell
