set cell_name strongarm
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/strongarm.gds"}]

# DEVICE TYPES
# name {generator w l nf extra}, w per finger
set types {
    pair    {sky130_fd_pr__nfet_01v8 4 1 2 {topc 0}}
    cross   {sky130_fd_pr__nfet_01v8 2 1 2 {}}
    load    {sky130_fd_pr__pfet_01v8 1 0.6 2 {}}
    reset   {sky130_fd_pr__pfet_01v8 1 0.15 1 {botc 0}}
    tail    {sky130_fd_pr__nfet_01v8 3 0.15 1 {topc 0}}
    bufp2   {sky130_fd_pr__pfet_01v8 3 0.35 2 {botc 0}}
    bufp1   {sky130_fd_pr__pfet_01v8 0.84 0.35 2 {botc 0}}
    bufn2   {sky130_fd_pr__nfet_01v8 0.75 0.15 1 {topc 0}}
    bufn1   {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {topc 0}}
    outp    {sky130_fd_pr__pfet_01v8 0.84 0.35 2 {topc 0}}
    outn    {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {botc 0}}
    nor_p   {sky130_fd_pr__pfet_01v8 1.68 0.35 1 {topc 0}}
    nor_n   {sky130_fd_pr__nfet_01v8 0.42 0.15 1 {botc 0}}
    nor_nw  {sky130_fd_pr__nfet_01v8 0.6 0.15 1 {botc 0}}
}

# Cells drawn without one row of gate contacts have their diffusion off centre by this much.
array set shift {
    pair 0.155 reset -0.18 tail 0.155 bufp2 -0.18 bufp1 -0.18 bufn2 0.155 bufn1 0.155
    outp 0.18 outn -0.155 nor_p 0.18 nor_n -0.155 nor_nw -0.155
}

source [file join [file dirname [info script]] draw.tcl]

# MIRROR HELPERS
# The latch is drawn about x = 0. A right-hand twin is the left one flipped, so every shape of a
# twin net has its image in the other.
proc flip {name} {
    select cell $name
    sideways
    select clear
}

proc twin {left right type x y} {
    place $left $type [expr {-$x}] $y
    place $right $type $x $y
    flip $right
}

proc hbar {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vbar {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc hbars {layer y x1 x2 {width 0.3}} {
    hbar $layer $y $x1 $x2 $width
    hbar $layer $y [expr {-$x1}] [expr {-$x2}] $width
}

proc vbars {layer x y1 y2 {width 0.4}} {
    vbar $layer $x $y1 $y2 $width
    vbar $layer [expr {-$x}] $y1 $y2 $width
}

proc via1s {x y} {via1 $x $y; via1 [expr {-$x}] $y}
proc via2s {x y} {via2 $x $y; via2 [expr {-$x}] $y}

# via1 with both metals extended along x, for gate pads next to a diffusion edge
proc via1h {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Two nets exchange their levels at x = 0. over runs at y1 left of the centre line and at y2
# right of it, under the other way. Both cross on the same Z, over on a metal3 bridge and under
# on metal2, so the two shapes are mirror images. The bars on either side are drawn by the caller
# and stop at x = -0.5 and 0.5.
proc twist {y1 y2} {
    set ym [expr {($y1 + $y2) / 2}]
    via2 -0.5 $y1
    via2 0.5 $y2
    vbar metal3 -0.5 [expr {min($y1, $ym) - 0.165}] [expr {max($y1, $ym) + 0.165}] 0.38
    hbar metal3 $ym -0.69 0.69 0.33
    vbar metal3 0.5 [expr {min($y2, $ym) - 0.165}] [expr {max($y2, $ym) + 0.165}] 0.38
    vbar metal2 -0.5 [expr {min($y2, $ym) - 0.15}] [expr {max($y2, $ym) + 0.15}] 0.3
    hbar metal2 $ym -0.65 0.65
    vbar metal2 0.5 [expr {min($y1, $ym) - 0.15}] [expr {max($y1, $ym) + 0.15}] 0.3
}

# a level carried on both halves of the row up to the twist
proc halves {y x} {
    hbar metal2 $y [expr {-$x}] -0.5
    hbar metal2 $y 0.5 $x
}

# Static ring around a twist, metal3 on all four sides and metal2 above and below. The bridge
# of a twist couples to metal up to 8 um away in the extraction, and only one of the two nets
# has it, so every net that moves is kept outside the ring.
proc cage {x y1 y2} {
    hbar metal3 $y1 [expr {-$x - 0.2}] [expr {$x + 0.2}] 0.4
    hbar metal3 $y2 [expr {-$x - 0.2}] [expr {$x + 0.2}] 0.4
    vbars metal3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    hbar metal2 $y1 [expr {-$x - 0.2}] [expr {$x + 0.2}]
    hbar metal2 $y2 [expr {-$x - 0.2}] [expr {$x + 0.2}]
    via2s $x $y1
    via2s $x $y2
}

# START
drc off
snap internal
load $cell_name
box values 0 0 0 0

# LEVELS
set y_rail 0.4
set y_strobe_low 1.825
set y_tail_dev 3.6
set y_tail_vss 4.6
set y_gate_far 7.05
set y_gate_near 8.05
set y_row 11.0
set y_drain_near 13.7
set y_drain_far 14.7
set y_tap 15.6
set y_n 17.6
set y_n_drain 17.05
set y_n_node 18.05
set y_cross_low 19.43
set y_cross_high 20.43
set y_p 21.8
set y_p_vdd 21.55
set y_p_node 22.05
set y_strobe 23.2
set y_ntap 31.0
set y_top_tap 35.2
set y_setb 36.0
set y_resetb 36.6
set y_top 36.9

# COLUMNS
set pitch 3.37
set x_riser $pitch
set x_in $pitch
set x_tail [expr {2 * $pitch}]
set x_strobe [expr {3 * $pitch}]
set x_vdd 8.0
set x_vss 17.2
set x_out 13.0
set x_set 12.78
set x_clkb 1.5
set x_clk 2.3

# INPUT PAIR
# One row read ABBABAAB, xmin as A and xmip as B, four units of w=8 a device and a shorted
# dummy at each end. The right half is the left half mirrored with A and B exchanged. Gates are
# strapped below the row on two levels, drains are carried above it on two more, and each pair of
# levels changes hands at x = 0.
set units {A B B A B A A B}
set k 0
foreach kind $units {
    set cx [expr {($k - 3.5) * $pitch}]
    set name "in_$k"
    place $name pair $cx $y_row
    if {$cx > 0} {flip $name}
    set left [expr {$cx < 0}]
    set near [expr {($kind eq "A") == $left}]
    set y_gate [expr {$near ? $y_gate_near : $y_gate_far}]
    gate $name bottom $y_gate [expr {$left ? "first" : "last"}]
    set y_drain [expr {$near ? $y_drain_far : $y_drain_near}]
    rect metal1 [expr {$cx - 0.115}] [expr {$y_row + 1.9}] [expr {$cx + 0.115}] $y_drain
    via1 $cx $y_drain
    via1 [expr {$cx - 1.29}] $y_row
    via1 [expr {$cx + 1.29}] $y_row
    incr k
}

# dummies: gate, drain and source on vss
set x_dummy [expr {4.5 * $pitch}]
twin dummy_l dummy_r pair $x_dummy $y_row
both metal1 [expr {$x_dummy - 1.405}] [expr {$y_row - 2.39}] [expr {$x_dummy + 1.405}] [expr {$y_row - 1.9}]
foreach dx {-1.29 0 1.29} {
    via1s [expr {$x_dummy + $dx}] $y_row
}
hbars metal2 $y_row [expr {$x_dummy - 1.47}] [expr {$x_vss + 0.2}]
via2s $x_vss $y_row

# tracks of the row
set x_row_end [expr {3.5 * $pitch + 1.49}]
set x_drain_end [expr {3.5 * $pitch + 0.2}]
set x_gate_end [expr {3.5 * $pitch + 0.85}]
hbar metal2 $y_row [expr {-$x_row_end}] $x_row_end
halves $y_drain_far $x_drain_end
halves $y_drain_near $x_drain_end
twist $y_drain_far $y_drain_near
halves $y_gate_near $x_gate_end
halves $y_gate_far $x_gate_end
twist $y_gate_near $y_gate_far

# CAGES AND TRIMS
# The bridge net of each twist ends up with more capacitance to the ring than its twin. A stub
# of metal2 on the twin inside the same ring makes up the difference to within 2 aF, which the
# latch needs because 10 aF on one node moves its offset by 0.25 mV.

# gate crossing on vss, trims on inn
cage 2.4 6.3 8.85
vbars metal3 2.4 4.4 6.3
via2s 2.4 $y_tail_vss
rect metal2 -2.2 6.695 -0.8 $y_gate_far
rect metal2 0.8 $y_gate_near 2.2 8.405

# drain crossing on the vss tap row, trims on drainn
cage 2.4 13.0 $y_tap
via1 0 $y_tap
via1s 2.4 $y_tap
rect metal2 0.8 $y_drain_far 1.7 15.01
rect metal2 -2.1 13.3 -0.8 $y_drain_near

# latch crossing on the vdd track of the pfet row, trims on latp
cage 2.6 18.45 $y_p_vdd
rect metal2 0.8 18.95 1.7 $y_cross_low
rect metal2 -2.2 19.73 -0.8 $y_cross_high

# inputs down to the bottom edge
via2s $x_in $y_gate_near
vbars metal3 $x_in -0.3 [expr {$y_gate_near + 0.2}]

# TAIL
# two units of w=3, drains inside, gates strapped below on the strobe track
twin tail_l tail_r tail 0.6 $y_tail_dev
via1s 0.38 $y_tail_dev
hbar metal2 $y_tail_dev [expr {-$x_tail - 0.2}] [expr {$x_tail + 0.2}]
via2s $x_tail $y_tail_dev
vbars metal3 $x_tail [expr {$y_tail_dev - 0.2}] [expr {$y_row + 0.2}]
via2s $x_tail $y_row
via1s 0.82 $y_tail_vss
hbars metal2 $y_tail_vss 0.64 2.6
via2s 1.6 $y_tail_vss
vbars metal3 1.6 [expr {$y_rail - 0.2}] [expr {$y_tail_vss + 0.2}]
via2s 1.6 $y_rail
via1s 1.6 $y_rail
via1h -0.6 $y_strobe_low
via1h 0.6 $y_strobe_low
hbar metal2 $y_strobe_low [expr {-$x_strobe - 0.2}] [expr {$x_strobe + 0.2}]
via2s $x_strobe $y_strobe_low

# SUBSTRATE TAPS
set x_left [expr {-$x_vss - 0.2}]
set x_right 28.9
tap p $x_left [expr {$y_rail - 0.085}] $x_right [expr {$y_rail + 0.085}]
rect metal1 $x_left [expr {$y_rail - 0.2}] $x_right [expr {$y_rail + 0.2}]
foreach y [list $y_tap $y_top_tap] {
    tap p $x_left [expr {$y - 0.085}] [expr {$x_vss + 0.2}] [expr {$y + 0.085}]
    rect metal1 $x_left [expr {$y - 0.2}] [expr {$x_vss + 0.2}] [expr {$y + 0.2}]
}
foreach y [list $y_rail $y_tap $y_top_tap] {
    via1s $x_vss $y
    via2s $x_vss $y
}
vbars metal3 $x_vss [expr {$y_rail - 0.2}] [expr {$y_top_tap + 0.2}]

# CROSS-COUPLED NFETS
twin xmnn_u xmnp_u cross $x_riser $y_n
via2s $x_riser $y_drain_far
vbars metal3 $x_riser [expr {$y_drain_far - 0.2}] [expr {$y_n_drain + 0.2}]
via1s [expr {$x_riser - 1.29}] $y_n_drain
via1s [expr {$x_riser + 1.29}] $y_n_drain
hbars metal2 $y_n_drain [expr {$x_riser - 1.49}] 5.58
via2s $x_riser $y_n_drain
via2s 5.38 $y_n_drain
vbars metal3 5.38 [expr {$y_n_drain - 0.2}] [expr {$y_p_node + 0.2}]
via1s $x_riser $y_n_node
via2s $x_riser $y_n_node
vbars metal3 $x_riser [expr {$y_n_node - 0.2}] [expr {$y_p_node + 0.2}]

# gate straps joined to the pfet loads above
both metal1 [expr {$x_riser - 0.79}] [expr {$y_n + 1.16}] [expr {$x_riser + 0.79}] [expr {$y_n + 1.39}]
both metal1 [expr {$x_riser - 0.59}] [expr {$y_p - 0.935}] [expr {$x_riser + 0.59}] [expr {$y_p - 0.705}]
vbars metal1 [expr {$x_riser - 0.445}] [expr {$y_n + 1.16}] [expr {$y_p - 0.705}] 0.26

# LATCH CROSSING
# latn runs on the lower level left of the centre line and on the upper level right of it,
# latp the other way.
via2s $x_riser $y_cross_low
via1s [expr {$x_riser - 0.445}] $y_cross_high
halves $y_cross_low [expr {$x_out + 0.2}]
halves $y_cross_high [expr {$x_riser - 0.245}]
twist $y_cross_low $y_cross_high

# PFET LOADS AND PRECHARGE
twin xmpn_u xmpp_u load $x_riser $y_p
twin xmrn_u xmrp_u reset 1.5 $y_p
twin xmrsn_u xmrsp_u reset 5.6 $y_p
via1s [expr {$x_riser - 0.89}] $y_p_vdd
via1s [expr {$x_riser + 0.89}] $y_p_vdd
via1s 1.72 $y_p_vdd
via1s 5.82 $y_p_vdd
via1s $x_riser $y_p_node
via2s $x_riser $y_p_node
via1s 1.28 $y_p_node
hbars metal2 $y_p_node [expr {$x_riser + 0.2}] 1.1
via1s 5.38 $y_p_node
via2s 5.38 $y_p_node
foreach name {xmrn_u xmrp_u xmrsn_u xmrsp_u} {
    gate $name top $y_strobe
}
hbar metal2 $y_p_vdd [expr {-$x_out - 0.84}] [expr {$x_out + 0.84}]
hbar metal2 $y_strobe [expr {-$x_strobe - 0.2}] [expr {$x_strobe + 0.2}]
via2s $x_strobe $y_strobe
vbars metal3 $x_strobe [expr {$y_strobe_low - 0.2}] [expr {$y_strobe + 0.2}]

# OUTPUT INVERTERS
# one beside each half, its gate on its own latch node
twin xmnbn_u xmnbp_u outn $x_out $y_n
twin xmpbn_u xmpbp_u outp $x_out $y_p
both metal1 [expr {$x_out + 0.475}] [expr {$y_p - 0.86}] [expr {$x_out - 0.475}] [expr {$y_p - 0.62}]
vbars metal1 $x_out [expr {$y_n + 0.37}] [expr {$y_p - 0.62}] 0.26
via1s $x_out $y_cross_low
via1s [expr {$x_out + 0.64}] $y_p_vdd
via1s [expr {$x_out - 0.64}] $y_p_vdd
both metal1 [expr {$x_out + 0.105}] $y_tap [expr {$x_out + 0.335}] [expr {$y_n - 0.2}]
via1s $x_set $y_n
via2s $x_set $y_n
via1s $x_out $y_p_node
hbars metal2 $y_p_node [expr {$x_out + 0.18}] [expr {$x_set - 0.14}]
via2s $x_set $y_p_node
vbars metal3 $x_set [expr {$y_n - 0.2}] $y_top
via2 -$x_set $y_setb
via2 $x_set $y_resetb

# STROBE BUFFER
# on the centre line, pfets in the latch well and nfets above it, mirrored but for xmnc1
place xmpc2_u bufp2 0 25.3
place xmpc1_u bufp1 0 29.0
twin xmnc2_l xmnc2_r bufn2 0.6 32.6
place xmnc1_u bufn1 0 34.0

# strobe from both halves of the buffer down to the precharge track
via1 0 24.2
via2 0 24.2
vbar metal2 0 $y_strobe 24.4 0.3
vbar metal3 0 24.0 32.8
via1s 0.38 32.6
hbar metal2 32.6 -0.56 0.56
via2 0 32.6

# supplies of the buffer
via1s 0.64 26.4
hbar metal2 26.4 [expr {-$x_vdd - 0.2}] [expr {$x_vdd + 0.2}]
via1s 0.64 28.75
hbar metal2 28.75 [expr {-$x_vdd - 0.2}] [expr {$x_vdd + 0.2}]
both metal1 0.705 32.9 0.935 $y_top_tap
rect metal1 -0.335 34.1 -0.105 $y_top_tap

# clkb from the first stage to the gates of the second, on two columns
rect metal1 -0.465 27.01 0.465 27.18
vbars metal1 0.32 27.01 27.78 0.26
via1s 0.32 27.6
hbar metal2 27.6 [expr {-$x_clkb - 0.2}] [expr {$x_clkb + 0.2}]
via2s $x_clkb 27.6
via1 0 29.25
hbar metal2 29.25 [expr {-$x_clkb - 0.2}] [expr {$x_clkb + 0.2}]
via2s $x_clkb 29.25
rect metal1 [expr {-$x_clkb - 0.18}] 31.86 [expr {$x_clkb + 0.18}] 32.04
via1h -$x_clkb 31.95
via1h $x_clkb 31.95
via2s $x_clkb 31.95
via1 0.22 34.0
hbar metal2 34.0 [expr {-$x_clkb - 0.2}] [expr {$x_clkb + 0.2}]
via2s $x_clkb 34.0
vbars metal3 $x_clkb 27.4 34.2

# clk from the top edge to both gates of the first stage
rect metal1 -0.465 29.63 0.465 29.8
vbars metal1 0.32 29.63 30.48 0.26
via1s 0.32 30.3
hbar metal2 30.3 [expr {-$x_clk - 0.2}] [expr {$x_clk + 0.2}]
via2s $x_clk 30.3
via1h 0 33.515
hbar metal2 33.515 [expr {-$x_clk - 0.2}] [expr {$x_clk + 0.2}]
via2s $x_clk 33.515
via2 0 33.515
vbars metal3 $x_clk 30.1 33.715
vbar metal3 0 33.315 $y_top

# SR LATCH
# NOR pair on the right, one column a gate: setb, dec, resetb, decb. It stands more than 8 um
# from the latch, beyond the reach of the extraction's coupling, so the twins see no difference.
set x_sr {23.0 24.5 26.0 27.5}
lassign $x_sr x_s1 x_s2 x_r1 x_r2
place xmsp1_u nor_p $x_s1 $y_p
place xmsp2_u nor_p $x_s2 $y_p
place xmrp1_u nor_p $x_r1 $y_p
place xmrp2_u nor_p $x_r2 $y_p
place xmsn1_u nor_n $x_s1 $y_n
place xmsn2_u nor_n $x_s2 $y_n
flip xmsn2_u
place xmrn1_u nor_n $x_r1 $y_n
place xmrn2_u nor_nw $x_r2 $y_n
flip xmrn2_u
foreach x $x_sr {
    vbar metal1 $x [expr {$y_n + 0.45}] [expr {$y_p - 1.0}] 0.26
}
# series nodes, drains in the n row, supplies
foreach x [list $x_s1 $x_r1] {
    rect metal1 [expr {$x + 0.32}] 22.2 [expr {$x + 1.18}] 22.4
    rect metal1 [expr {$x + 0.22}] [expr {$y_n - 0.1}] [expr {$x + 1.28}] [expr {$y_n + 0.1}]
    via1 [expr {$x - 0.32}] $y_p_vdd
}
foreach x [list [expr {$x_s1 - 0.22}] [expr {$x_s2 + 0.22}] [expr {$x_r1 - 0.22}] [expr {$x_r2 + 0.22}]] {
    rect metal1 [expr {$x - 0.115}] $y_tap [expr {$x + 0.115}] [expr {$y_n - 0.2}]
}
tap p [expr {$x_s1 - 0.8}] [expr {$y_tap - 0.085}] $x_right [expr {$y_tap + 0.085}]
rect metal1 [expr {$x_s1 - 0.8}] [expr {$y_tap - 0.2}] $x_right [expr {$y_tap + 0.2}]
foreach y [list $y_rail $y_tap] {
    via1 28.6 $y
    via2 28.6 $y
}
vbar metal3 28.6 [expr {$y_rail - 0.2}] [expr {$y_tap + 0.2}]
hbar metal2 $y_p_vdd [expr {$x_s1 - 0.5}] 28.8
via2 28.6 $y_p_vdd
vbar metal3 28.6 [expr {$y_p_vdd - 0.2}] [expr {$y_ntap + 0.2}]
via2 28.6 $y_ntap
via1 28.6 $y_ntap
foreach {x_bar x_col} [list [expr {$x_s1 + 0.75}] [expr {$x_s2 + 0.32}] [expr {$x_r1 + 0.75}] [expr {$x_r2 + 0.32}]] {
    via1 $x_bar $y_n
    hbar metal2 $y_n [expr {$x_bar - 0.18}] [expr {$x_col + 0.14}]
    via2 $x_col $y_n
    vbar metal3 $x_col [expr {$y_n - 0.2}] 22.45
    via2 $x_col 22.25
    via1 $x_col 22.25
}
# decb to its gate, dec to its gate and out on the right edge
set x_decb [expr {$x_s2 + 0.32}]
set x_dec [expr {$x_r2 + 0.32}]
via2 $x_decb 19.25
hbar metal2 19.25 [expr {$x_decb - 0.14}] [expr {$x_r2 + 0.18}]
via1 $x_r2 19.25
via1 $x_s2 20.55
hbar metal2 20.55 [expr {$x_s2 - 0.18}] 29.2
via2 $x_dec 20.55
# setb and resetb from the top tracks
set x_setb_col [expr {$x_s1 - 0.8}]
hbar metal2 $y_setb [expr {-$x_set - 0.2}] [expr {$x_setb_col + 0.2}]
via2 $x_setb_col $y_setb
vbar metal3 $x_setb_col 19.7 [expr {$y_setb + 0.2}]
via2 $x_setb_col 19.9
hbar metal2 19.9 [expr {$x_setb_col - 0.14}] [expr {$x_s1 + 0.18}]
via1 $x_s1 19.9
hbar metal2 $y_resetb [expr {$x_set - 0.2}] [expr {$x_r1 + 0.2}]
via2 $x_r1 $y_resetb
vbar metal3 $x_r1 19.7 [expr {$y_resetb + 0.2}]
via2 $x_r1 19.9
via1 $x_r1 19.9

# WELLS AND SUPPLY RAILS
rect nwell [expr {-$x_out - 1.3}] 20.6 [expr {$x_out + 1.3}] 31.4
rect nwell [expr {$x_s1 - 1.1}] 20.0 [expr {$x_right - 0.1}] 31.4
tap n [expr {-$x_out - 1.0}] [expr {$y_ntap - 0.085}] [expr {$x_out + 1.0}] [expr {$y_ntap + 0.085}]
tap n [expr {$x_s1 - 0.8}] [expr {$y_ntap - 0.085}] [expr {$x_right - 0.4}] [expr {$y_ntap + 0.085}]
rect metal1 [expr {-$x_out - 1.0}] [expr {$y_ntap - 0.2}] [expr {$x_right - 0.1}] [expr {$y_ntap + 0.2}]
foreach y [list $y_p_vdd 26.4 28.75] {
    via2s $x_vdd $y
}
via1s $x_vdd $y_ntap
via2s $x_vdd $y_ntap
vbars metal3 $x_vdd [expr {$y_p_vdd - 0.2}] [expr {$y_ntap + 0.2}]

# PORTS
port inp metal3 -$x_in -0.2
port inn metal3 $x_in -0.2
port clk metal3 0 [expr {$y_top - 0.2}]
port dec metal2 29.1 20.55
port vdd metal1 [expr {-$x_out}] $y_ntap
port vss metal1 -15.0 $y_rail

write_cell
