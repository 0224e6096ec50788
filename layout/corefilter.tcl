set cell_name corefilter
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/corefilter.gds"}]

# DEVICE TYPES
# name {generator w l nf extra}, sizes in um as everywhere below
set types {
    invp   {sky130_fd_pr__pfet_01v8 1 0.15 1 {topc 0}}
    invn   {sky130_fd_pr__nfet_01v8 0.5 0.15 1 {botc 0}}
    clampp {sky130_fd_pr__pfet_01v8 1 0.15 1 {topc 0}}
    clampn {sky130_fd_pr__nfet_01v8 1 0.15 1 {botc 0}}
    rlong  {sky130_fd_pr__res_high_po_0p35 0.35 50 0 {}}
    rshort {sky130_fd_pr__res_high_po_0p35 0.35 12 0 {}}
    cap    {sky130_fd_pr__cap_mim_m3_1 22.2 22.2 0 {}}
}

# Cells drawn without one row of gate contacts have their diffusion off centre by this much.
array set shift {invp 0.18 invn -0.155 clampp 0.18 clampn -0.155}

source [file join [file dirname [info script]] draw.tcl]

# Resistors lie along x, turned by 90 degrees about their centre, heads at cx -+ (l/2 + 1).
proc place_across {name type cx cy} {
    global types made geometry
    lassign [dict get $types $type] generator w l
    if {![info exists made($type)]} {
        set made($type) [magic::gencell_makecell sky130::$generator w $w l $l guard 0]
        load $::cell_name
    }
    setbox $cx $cy $cx $cy
    getcell $made($type) 90 child 0 0
    identify $name
    set geometry($name) [list $type $cx $cy]
}

proc end_x {name side} {
    global geometry types
    lassign $geometry($name) type cx cy
    lassign [dict get $types $type] generator w l
    return [expr {$side eq "right" ? $cx + $l / 2.0 + 1.0 : $cx - $l / 2.0 - 1.0}]
}

# Via1 on a head of a resistor drawn across, with the head's metal1 widened along x.
proc endvia {name side} {
    global geometry
    lassign $geometry($name) type cx cy
    set x [end_x $name $side]
    rect metal1 [expr {$x - 0.3}] [expr {$cy - 0.18}] [expr {$x + 0.3}] [expr {$cy + 0.18}]
    via1 $x $cy
    return $x
}

# Via1 and via2 on a device stripe, and a metal3 line from there to y.
proc riser {x y1 y2} {
    via1 $x $y1
    via2 $x $y1
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.19}]
}

# START
drc off
snap internal
load $cell_name
box values 0 0 0 0

# ROWS
set yn 3.0
set yp 7.0
set y_vss 1.8
set y_vdd 10.5
set y_cgate 12.5
set y_ngate 15.0
set y_pgate 17.5

# CONTROL INVERTERS AND CLAMPS
# The clamp drains sit left of the inverters, one column each, so every filtered track ends at
# its own clamp and no track crosses another net's column.
set x_cclamp 57.0
set x_nclamp 58.6
set x_inv1 60.2
set x_inv2 61.8
set x_pclamp 63.4
place cclamp clampn $x_cclamp $yn
place nclamp clampn $x_nclamp $yn
place invn1 invn $x_inv1 $yn
place invp1 invp $x_inv1 $yp
place invn2 invn $x_inv2 $yn
place invp2 invp $x_inv2 $yp
place pclamp clampp $x_pclamp $yp

# inverter gates between the n and p pads, outputs on metal3 between the right stripes
foreach xc [list $x_inv1 $x_inv2] {
    rect metal1 [expr {$xc - 0.145}] [expr {$yn + 0.41}] [expr {$xc + 0.145}] [expr {$yp - 0.705}]
    riser [expr {$xc + 0.22}] $yn $yp
    via1 [expr {$xc + 0.22}] $yp
    via2 [expr {$xc + 0.22}] $yp
}

# sources down to the vss rail and up to the vdd rail
foreach xc [list $x_cclamp $x_nclamp $x_inv1 $x_inv2] {
    rect metal1 [expr {$xc - 0.335}] $y_vss [expr {$xc - 0.105}] $yn
}
foreach xc [list $x_inv1 $x_inv2 $x_pclamp] {
    rect metal1 [expr {$xc - 0.335}] $yp [expr {$xc - 0.105}] $y_vdd
}
set rail_left 56.0
set rail_right 67.0
tap p 0.5 [expr {$y_vss - 0.085}] $rail_right [expr {$y_vss + 0.085}]
tap n $rail_left [expr {$y_vdd - 0.085}] $rail_right [expr {$y_vdd + 0.085}]
rect nwell [expr {$rail_left - 0.5}] [expr {$yp - 1.4}] [expr {$rail_right + 0.5}] [expr {$y_vdd + 0.8}]

# onb from inverter 1 to inverter 2 and the two nfet clamps, onl from inverter 2 to the pfet clamp
set y_onb [expr {$yn + 1.5}]
set y_onl [expr {$yp - 1.5}]
gate cclamp top $y_onb
gate nclamp top $y_onb
via2 [expr {$x_inv1 + 0.22}] $y_onb
via1 $x_inv2 $y_onb
rect metal2 $x_cclamp [expr {$y_onb - 0.15}] $x_inv2 [expr {$y_onb + 0.15}]
gate pclamp bottom $y_onl
via2 [expr {$x_inv2 + 0.22}] $y_onl
rect metal2 [expr {$x_inv2 + 0.22}] [expr {$y_onl - 0.15}] $x_pclamp [expr {$y_onl + 0.15}]

# clamp drains up to the filtered tracks
riser [expr {$x_cclamp + 0.22}] $yn $y_cgate
via2 [expr {$x_cclamp + 0.22}] $y_cgate
riser [expr {$x_nclamp + 0.22}] $yn $y_ngate
via2 [expr {$x_nclamp + 0.22}] $y_ngate
set x_pgate [expr {$x_pclamp + 0.22}]
riser $x_pgate $yp 20.5
via2 $x_pgate $y_pgate

# FILTER RESISTORS
# inputs on the left edge, filtered ends together on the right
place_across rcfilt rlong 28.0 $y_cgate
place_across rnfilt rlong 28.0 $y_ngate
place_across rpfilt rshort 47.0 $y_pgate
foreach {name net y} [list rcfilt vcas $y_cgate rnfilt nbias $y_ngate rpfilt pbias $y_pgate] {
    set x [endvia $name left]
    rect metal2 0.3 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    port $net metal2 0.5 $y
    endvia $name right
}

# CAPACITORS
# cgate and ngate on the top plate with the bottom plate on vss, pgate on the bottom plate with
# the top plate on vdd, so pgate rides with the supply.
set y_cap 31.0
set x_ccap 13.5
set x_ncap 39.5
set x_pcap 65.5
place ccap cap $x_ccap $y_cap
place ncap cap $x_ncap $y_cap
place pcap cap $x_pcap $y_cap

# filtered tracks from the clamp columns to the capacitors
set x_cvia 20.0
set x_nvia 45.0
rect metal2 $x_cvia [expr {$y_cgate - 0.15}] [expr {$x_cclamp + 0.42}] [expr {$y_cgate + 0.15}]
rect metal2 $x_nvia [expr {$y_ngate - 0.15}] [expr {$x_nclamp + 0.42}] [expr {$y_ngate + 0.15}]
rect metal2 54.0 [expr {$y_pgate - 0.15}] [expr {$x_pgate + 0.2}] [expr {$y_pgate + 0.15}]
foreach {x y} [list $x_cvia $y_cgate $x_nvia $y_ngate] {
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] 17.7
    via3 $x 17.5
    rect metal4 [expr {$x - 0.3}] 17.2 [expr {$x + 0.3}] 20.5
}

# top plate of the pgate capacitor down to the vdd rail
set x_vdd 66.5
via3 $x_vdd 17.5
rect metal4 [expr {$x_vdd - 0.3}] 17.2 [expr {$x_vdd + 0.3}] 20.5
rect metal3 [expr {$x_vdd - 0.2}] [expr {$y_vdd - 0.19}] [expr {$x_vdd + 0.2}] 17.7
via2 $x_vdd $y_vdd
via1 $x_vdd $y_vdd

# bottom plates of the cgate and ngate capacitors down to the vss rail
foreach x {6.0 30.0} {
    via1 $x $y_vss
    via2 $x $y_vss
    rect metal3 [expr {$x - 0.3}] [expr {$y_vss - 0.19}] [expr {$x + 0.3}] 20.5
}

# OUTPUTS
# on the top edge, which faces the core
rect metal4 [expr {$x_ccap - 0.3}] 41.5 [expr {$x_ccap + 0.3}] 43.5
rect metal4 [expr {$x_ncap - 0.3}] 41.5 [expr {$x_ncap + 0.3}] 43.5
rect metal3 [expr {$x_pcap - 0.3}] 41.5 [expr {$x_pcap + 0.3}] 43.5

# PORTS
port cgate metal4 $x_ccap 43.2
port ngate metal4 $x_ncap 43.2
port pgate metal3 $x_pcap 43.2
port vdd metal3 $x_vdd 14.0
port vss metal1 30.0 $y_vss
port on metal1 $x_inv1 [expr {$yn + 2.0}]

write_cell
