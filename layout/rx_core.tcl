set cell_name rx_core
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/rx_core.gds"}]

# DEVICE TYPES
# name {generator w l nf extra}, sizes in um as everywhere below
set types {
    input   {sky130_fd_pr__nfet_01v8_lvt 10 0.15 4 {}}
    inend   {sky130_fd_pr__nfet_01v8_lvt 10 0.15 2 {}}
    cascode {sky130_fd_pr__nfet_01v8 5 0.15 2 {}}
    follow  {sky130_fd_pr__nfet_01v8 8 0.15 4 {}}
    sink    {sky130_fd_pr__nfet_01v8 6 1 2 {}}
    sinklo  {sky130_fd_pr__nfet_01v8 5 0.5 2 {}}
    source  {sky130_fd_pr__pfet_01v8 20 1 5 {}}
    header  {sky130_fd_pr__pfet_01v8 5 0.35 4 {}}
    invp    {sky130_fd_pr__pfet_01v8 1 0.15 1 {topc 0}}
    invn    {sky130_fd_pr__nfet_01v8 0.5 0.15 1 {botc 0}}
    switch  {sky130_fd_pr__pfet_01v8_lvt 3 0.35 1 {topc 0}}
    swdummy {sky130_fd_pr__pfet_01v8_lvt 1.5 0.35 1 {topc 0}}
    rf      {sky130_fd_pr__res_high_po_1p41 1.41 30 0 {}}
    load    {sky130_fd_pr__res_high_po_1p41 1.41 6 0 {}}
    filter  {sky130_fd_pr__res_high_po_0p35 0.35 54 0 {}}
    cap     {sky130_fd_pr__cap_mim_m3_1 50 50 0 {}}
}

# Cells drawn without one row of gate contacts have their diffusion off centre by this much.
array set shift {invp 0.18 invn -0.155 switch 0.18 swdummy 0.18}

source [file join [file dirname [info script]] draw.tcl]

# START
drc off
snap internal
load $cell_name
box values 0 0 0 0

# COLUMNS
# left side, next to the resistors
column vssl 12.0
column fbd 14.0
column fbm 15.0
column doutl 11.0
column out 17.0
column din 18.0
column in 19.0
# between the two channels, for the follower headers
column folm 21.0
column fold 22.0
# right side, clear of the low-gain sinks at the end of the follower row
column dm 53.5
column dd 54.5
column cgate 55.5
column ngate 56.5
column pgate 57.5
column vss 58.5
column vdd 59.5
column dout 60.5
column ref 61.5
column sinkgate 62.5

# INPUT PAIR
# Two rows of four units a device, ABBA over BAAB, with a shorted unit at each row end.
set gap 0.34
set x0 21.4
# bottom of diffusion, pattern, gate tracks below (in, din) and above (in, din)
set rows {
    {3.0 {e a b b a a b b a e} 2.15 1.55 13.85 14.45}
    {15.3 {e b a a b b a a b e} 13.85 14.45 26.15 26.75}
}
set ring_left [expr {$x0 - 1.2}]
set row_index 0
foreach row $rows {
    lassign $row db pattern below_in below_din above_in above_din
    set cy [expr {$db + 5.0}]
    set dt [expr {$db + 10.0}]
    set ys [dict create vss [expr {$db + 1.0}] dm [expr {$db + 3.7}] dd [expr {$db + 6.3}]]
    set ys2 [dict create vss [expr {$db + 9.0}]]
    set x $x0
    set unit 0
    foreach kind $pattern {
        set type [expr {$kind eq "e" ? "inend" : "input"}]
        set width [expr {$kind eq "e" ? 1.25 : 2.21}]
        set cx [expr {$x + $width / 2}]
        set name "in${row_index}_$unit"
        place $name $type $cx $cy
        if {$kind eq "e"} {
            # shorted end unit: gate, drain and source on vss
            rect metal1 [expr {$cx - 0.595}] [expr {$db - 0.39}] [expr {$cx + 0.595}] $db
            rect metal1 [expr {$cx - 0.595}] $dt [expr {$cx + 0.595}] [expr {$dt + 0.39}]
            stripes $name {vss vss vss} $ys
            stripes $name {vss vss vss} $ys2
        } else {
            set drain [expr {$kind eq "a" ? "dm" : "dd"}]
            stripes $name [list vss $drain vss $drain vss] $ys
            stripes $name {vss - vss - vss} $ys2
            if {$kind eq "a"} {
                gate $name bottom $below_in first
                gate $name top $above_in last
            } else {
                gate $name bottom $below_din first
                gate $name top $above_din last
            }
        }
        set x [expr {$x + $width + $gap}]
        incr unit
    }
    set x_right [expr {$x - $gap}]
    incr row_index
}
set ring_right [expr {$x_right + 1.2}]
set array_center [expr {($x0 + $x_right) / 2}]

# input array tracks
foreach {db} {3.0 15.3} {
    set dt [expr {$db + 10.0}]
    foreach y [list [expr {$db + 1.0}] [expr {$db + 9.0}]] {
        track {vssl vss} $y $ring_left $ring_right 0.6
        via1 $ring_left $y
        via1 $ring_right $y
    }
    track dm [expr {$db + 3.7}] $x0 $x_right 0.4
    track dd [expr {$db + 6.3}] $x0 $x_right 0.4
}
# the lowest in and din tracks run on to the Rf resistors
track in 2.15 4.0 $x_right
track din 1.55 7.0 $x_right
foreach y {13.85 26.15} {track in $y $x0 $x_right}
foreach y {14.45 26.75} {track din $y $x0 $x_right}

# substrate ring
set ring_bottom 0.6
set ring_top 27.7
tap_ring $ring_left $ring_bottom $ring_right $ring_top

# CASCODES
# ABABAB, one finger pair a unit, gates on cgate
set db 29.5
set cy [expr {$db + 2.5}]
set x [expr {$array_center - (6 * 1.25 + 5 * $gap) / 2}]
set ys [dict create dm 30.3 out 31.4 dd 32.5 dout 33.6]
set x_first [expr {$x}]
foreach kind {a b a b a b} unit {0 1 2 3 4 5} {
    set cx [expr {$x + 0.625}]
    set name "cas_$unit"
    place $name cascode $cx $cy
    if {$kind eq "a"} {
        stripes $name {dm out dm} $ys
    } else {
        stripes $name {dd dout dd} $ys
    }
    gate $name bottom 28.65
    gate $name top 35.35
    set x [expr {$x + 1.25 + $gap}]
}
set x_last [expr {$x - $gap}]
track dm 30.3 $x_first $x_last 0.4
track out 31.4 $x_first $x_last 0.4
track dd 32.5 $x_first $x_last 0.4
track dout 33.6 $x_first $x_last 0.4
track cgate 28.65 $x_first $x_last
track cgate 35.35 $x_first $x_last

# FOLLOWERS AND SINKS
# followers ABBA, then the two current sinks
set db 37.6
set dt [expr {$db + 8.0}]
set ys [dict create fbm 38.3 folm 39.5 fbd 40.7 vss 41.9 fold 43.1]
set width [expr {4 * 2.21 + 3 * $gap + 1.0 + 2 * 2.87 + $gap}]
set x [expr {$array_center - $width / 2}]
set x_first $x
set unit 0
foreach kind {a b b a} {
    set cx [expr {$x + 1.105}]
    set name "fol_$unit"
    place $name follow $cx [expr {$db + 4.0}]
    if {$kind eq "a"} {
        stripes $name {fbm folm fbm folm fbm} $ys
        gate $name bottom 36.75 first
        gate $name top 46.45 last
    } else {
        stripes $name {fbd fold fbd fold fbd} $ys
        gate $name bottom 36.15 first
        gate $name top 47.05 last
    }
    set x [expr {$x + 2.21 + $gap}]
    incr unit
}
set x_followers [expr {$x - $gap}]
# sinks ABBA, the low-gain pair outside, switched on with lo
set x [expr {$x - $gap + 1.0}]
foreach name {sinklo_a sink_a sink_b sinklo_b} {
    set type [string range $name 0 end-2]
    set width [expr {$type eq "sink" ? 2.87 : 1.87}]
    place $name $type [expr {$x + $width / 2}] [expr {$db + ($type eq "sink" ? 3.0 : 2.5)}]
    set drain [expr {[string index $name end] eq "a" ? "fbm" : "fbd"}]
    stripes $name [list vss $drain vss] $ys
    if {$type eq "sink"} {
        gate $name top 47.65
    } else {
        gate $name top 48.25
    }
    if {$name eq "sink_a"} {set x_main [expr {$x + $width}]}
    set x [expr {$x + $width + $gap}]
}
set x_last [expr {$x - $gap}]
track fbm 38.3 $x_first $x_main 0.4
track folm 39.5 $x_first $x_followers 0.6
track fbd 40.7 $x_first $x_last 0.4
track fold 43.1 $x_first $x_followers 0.6
track vss 41.9 $x_followers $x_last 0.6
track out 36.75 $x_first $x_followers
track out 46.45 $x_first $x_followers
track {doutl dout} 36.15 $x_first $x_followers
track dout 47.05 $x_first $x_followers
track ngate 47.65 $x_followers $x_last
track sinkgate 48.25 $x_followers $x_last

# substrate taps beside the cascodes and followers, joined to the ring
foreach xt [list [expr {$x_first - 1.0}] [expr {$x_last + 1.0}]] {
    tap p [expr {$xt - 0.085}] $ring_top [expr {$xt + 0.085}] 46.0
}

# PFET SOURCES
# ABBA, five fingers a unit, in one well with a tap row below and above
set db 50.0
set dt [expr {$db + 20.0}]
set ys [dict create vdd [expr {$db + 2.0}] dm [expr {$db + 7.0}] dd [expr {$db + 13.0}]]
set ys2 [dict create vdd [expr {$db + 18.0}]]
set x [expr {$array_center - (4 * 6.74 + 3 * 0.5) / 2}]
set x_first $x
set unit 0
foreach kind {a b b a} {
    set cx [expr {$x + 3.37}]
    set name "src_$unit"
    place $name source $cx [expr {$db + 10.0}]
    if {$kind eq "a"} {
        stripes $name {vdd dm vdd dm vdd dm} $ys
    } else {
        stripes $name {vdd dd vdd dd vdd dd} $ys
    }
    stripes $name {vdd - vdd - vdd -} $ys2
    gate $name top 71.0
    set x [expr {$x + 6.74 + 0.5}]
    incr unit
}
set x_last [expr {$x - 0.5}]
rect metal1 [expr {$x_first + 0.3}] [expr {$dt + 0.21}] [expr {$x_last - 0.3}] [expr {$dt + 0.38}]
track vdd [expr {$db + 2.0}] $x_first $x_last 0.8
track vdd [expr {$db + 18.0}] $x_first $x_last 0.8
track dm [expr {$db + 7.0}] $x_first $x_last 0.4
track dd [expr {$db + 13.0}] $x_first $x_last 0.4
track pgate 71.0 $x_first $x_last
tap n [expr {$x_first + 0.5}] 72.115 [expr {$x_last - 0.5}] 72.285
foreach xv [list [expr {$x_first + 1.0}] [expr {$x_last - 1.0}]] {
    via1 $xv 72.2
}
track vdd 72.2 [expr {$x_first + 1.0}] $x_last
tap n [expr {$x_first + 0.5}] 49.115 [expr {$x_last - 0.5}] 49.285
via1 [expr {$x_last - 1.0}] 49.2
track vdd 49.2 [expr {$x_last - 1.0}] $x_last
rect nwell [expr {$x_first - 0.4}] 48.6 [expr {$x_last + 0.4}] 72.9

# FOLLOWER HEADERS
# ABBA left of the sources in the same well, gates on the pgate track of the sources
set db 64.0
set ys [dict create vdd 68.0 folm 66.6 fold 65.2]
set header_width [expr {4 * 0.64 + 0.29}]
set x [expr {$x_first - 2.3 - 4 * $header_width - 3 * $gap}]
set header_first $x
set unit 0
foreach kind {a b b a} {
    set name "hdr_$unit"
    place $name header [expr {$x + $header_width / 2}] [expr {$db + 2.5}]
    if {$kind eq "a"} {
        stripes $name {vdd folm vdd folm vdd} $ys
    } else {
        stripes $name {vdd fold vdd fold vdd} $ys
    }
    gate $name top 71.0
    # bottom pads strapped too, each alone is under the metal1 minimum area
    rect metal1 [expr {[stripe $name 0] + 0.175}] [expr {$db - 0.38}] [expr {[stripe $name 4] - 0.175}] [expr {$db - 0.21}]
    set x [expr {$x + $header_width + $gap}]
    incr unit
}
set header_last [expr {$x - $gap}]
track vdd 68.0 $header_first $x_first 0.8
track folm 66.6 $header_first $header_last
track fold 65.2 $header_first $header_last
track pgate 71.0 $header_first $x_first
tap n [expr {$header_first - 0.3}] 72.115 [expr {$header_last + 0.3}] 72.285
via1 [expr {$header_first + 0.2}] 72.2
track vdd 72.2 [expr {$header_first + 0.2}] [expr {$header_first + 0.2}]
rect nwell [expr {$header_first - 0.8}] [expr {$db - 0.8}] [expr {$x_first - 0.3}] 72.9

# RESISTORS
# Rf and loads of the two TIAs side by side, with a dummy at each end tied to a supply
set xs {1.0 4.0 7.0 10.0}
foreach name {rfdl rfa rfb rfdr} cx $xs {
    place $name rf $cx 18.1
}
foreach name {ldl lda ldb ldr} cx $xs {
    place $name load $cx 42.0
}
jumper rfdl -1
jumper rfdr 1
jumper ldl -1
jumper ldr 1

# Rf bottoms on the lowest in and din tracks of the input pair, tops are the rfm and rfd ports
headvia rfa bottom 0.05
headvia rfb bottom -0.55
track vssl [headvia rfdr top 0.0] 10.0 10.0
track vssl [headvia rfdl top 1.1] 1.0 1.0
# fbm and fbd brought beside rfm and rfd
track fbm 33.5 4.6 4.6
track fbd 32.9 7.6 7.6

# loads from vddl to out and dout
track out [headvia lda bottom -0.6] 4.0 4.0
track doutl [headvia ldb bottom 0.9] 7.0 7.0
foreach name {ldl lda ldb ldr} {
    headvia $name top 0.0
}

# The vddl strap over the top heads is 0.8 um wide for the 1.1 mA of both loads at ff_hot. It
# leaves the block at the left edge.
set y_vddl [head lda top]
rect metal2 -0.5 [expr {$y_vddl - 0.4}] 10.4 [expr {$y_vddl + 0.4}]

# FILTER
set filter_x 64.0
place rfilt filter $filter_x 29.58
track dout [headvia rfilt bottom 0.0] $filter_x $filter_x
track ref [headvia rfilt top 0.0] $filter_x $filter_x

# capacitor: bottom plate on vss through metal3 below it, top plate up through metal4
set cap_x [expr {65.5 + 25.93}]
place cfilt cap $cap_x 25.2
rect metal3 76.0 -1.5 78.0 0.5
via2 77.0 -1.0
track vss -1.0 77.0 77.0
rect metal4 67.0 49.0 69.0 52.8
via3 68.0 52.4
via2 68.0 52.4
rect metal3 67.7 52.1 68.3 52.7
track ref 52.4 68.0 68.0

# FAST SWITCH AND CONTROL INVERTERS
# left to right: switch, its half-size dummy, inverter 2, inverter 1, the lo inverter and the
# two switches of the low-gain sink gate
set xsw 67.0
set xsd 68.6
set xi2 70.2
set xi1 71.8
set xi3 73.4
set xs1 75.0
set xs2 76.6
set yn 55.0
set yp 59.0
place sw switch $xsw 60.0
place swd swdummy $xsd 60.8
place invn2 invn $xi2 $yn
place invp2 invp $xi2 $yp
place invn1 invn $xi1 $yn
place invp1 invp $xi1 $yp
place invn3 invn $xi3 $yn
place invp3 invp $xi3 $yp
place sinkon invn $xs1 $yn
place sinkoff invn $xs2 $yn

# inverter gates between the n and p pads
foreach xc [list $xi1 $xi2 $xi3] {
    rect metal1 [expr {$xc - 0.145}] [expr {$yn + 0.41}] [expr {$xc + 0.145}] [expr {$yp - 0.705}]
}
# outputs on metal3 between the right stripes
foreach xc [list $xi1 $xi2 $xi3] {
    set xo [expr {$xc + 0.22}]
    via1 $xo $yn
    via2 $xo $yn
    via1 $xo $yp
    via2 $xo $yp
    rect metal3 [expr {$xo - 0.2}] $yn [expr {$xo + 0.2}] $yp
}
# supplies through the outer stripes, vss rail below and vdd rail above
foreach xc [list $xi1 $xi2 $xi3] {
    rect metal1 [expr {$xc - 0.335}] [expr {$yn - 1.2}] [expr {$xc - 0.105}] $yn
    rect metal1 [expr {$xc - 0.335}] $yp [expr {$xc - 0.105}] [expr {$yp + 3.5}]
}
rect metal1 [expr {$xs2 - 0.335}] [expr {$yn - 1.2}] [expr {$xs2 - 0.105}] $yn
set rail_left [expr {$xsw - 1.0}]
set rail_right [expr {$xs2 + 0.8}]
tap p $rail_left [expr {$yn - 1.285}] $rail_right [expr {$yn - 1.115}]
tap n $rail_left [expr {$yp + 3.415}] $rail_right [expr {$yp + 3.585}]
via1 [expr {$rail_left + 0.3}] [expr {$yn - 1.2}]
via1 [expr {$rail_left + 0.3}] [expr {$yp + 3.5}]
track vss [expr {$yn - 1.2}] [expr {$rail_left + 0.3}] [expr {$rail_left + 0.3}]
track vdd [expr {$yp + 3.5}] [expr {$rail_left + 0.3}] [expr {$rail_left + 0.3}]
rect nwell [expr {$rail_left - 0.5}] [expr {$yp - 1.4}] [expr {$rail_right + 0.5}] [expr {$yp + 4.3}]

# fastb from inverter 1 to inverter 2 and the switch, fastl from inverter 2 to the dummy
set y_fastb [expr {$yn + 1.5}]
set y_fastl [expr {$yn + 2.3}]
rect metal2 $xsw [expr {$y_fastb - 0.15}] [expr {$xi1 + 0.22}] [expr {$y_fastb + 0.15}]
via2 [expr {$xi1 + 0.22}] $y_fastb
via1 $xi2 $y_fastb
rect metal1 [expr {$xsw - 0.13}] [expr {$y_fastb - 0.18}] [expr {$xsw + 0.13}] [expr {60.0 - 1.5 - 0.21}]
via1 $xsw $y_fastb
rect metal2 $xsd [expr {$y_fastl - 0.15}] [expr {$xi2 + 0.22}] [expr {$y_fastl + 0.15}]
via2 [expr {$xi2 + 0.22}] $y_fastl
rect metal1 [expr {$xsd - 0.13}] [expr {$y_fastl - 0.18}] [expr {$xsd + 0.13}] [expr {60.8 - 0.75 - 0.21}]
via1 $xsd $y_fastl

# lo on the gate strap of the lo inverter and on the gate of the sink-gate switch
rect metal1 [expr {$xs1 - 0.145}] [expr {$yn + 0.41}] [expr {$xs1 + 0.145}] [expr {$yn + 0.9}]
rect metal1 [expr {$xi3 - 0.145}] [expr {$yn + 0.6}] [expr {$xs1 + 0.145}] [expr {$yn + 0.9}]
# lob from the inverter output to the gate of the sink-gate pull-down
set y_lob [expr {$yp - 1.0}]
via2 [expr {$xi3 + 0.22}] $y_lob
rect metal2 [expr {$xi3 + 0.22}] [expr {$y_lob - 0.15}] $xs2 [expr {$y_lob + 0.15}]
via1 $xs2 $y_lob
rect metal1 [expr {$xs2 - 0.145}] [expr {$yn + 0.41}] [expr {$xs2 + 0.145}] $y_lob
# ngate in, sinkgate out to its column, below the inverter outputs
rect metal1 [expr {[stripe sinkon 0] - 0.13}] 54.22 [expr {[stripe sinkon 0] + 0.13}] $yn
via1 [stripe sinkon 0] 54.4
track ngate 54.4 [stripe sinkon 0] [stripe sinkon 0]
via1 [stripe sinkon 1] $yn
via1 [stripe sinkoff 1] $yn
rect metal2 [stripe sinkon 1] [expr {$yn - 0.15}] [stripe sinkoff 1] [expr {$yn + 0.15}]
rect metal2 [expr {[stripe sinkoff 1] - 0.15}] 53.05 [expr {[stripe sinkoff 1] + 0.15}] $yn
track sinkgate 53.2 [stripe sinkoff 1] [stripe sinkoff 1]

# switch between dout and ref, dummy with both ends on ref
set y_ref 60.8
set y_dout 59.2
via1 [stripe sw 0] $y_dout
via1 [stripe sw 1] $y_ref
via1 [stripe swd 0] $y_ref
via1 [stripe swd 1] $y_ref
track dout $y_dout [stripe sw 0] [stripe sw 0]
track ref $y_ref [stripe swd 1] [stripe swd 1]

draw_columns

# PORTS
port vdd metal3 $column(vdd) 60.0
port vss metal1 30.0 $ring_bottom
port in metal3 $column(in) 20.0
port out metal3 $column(out) 35.0
port ref metal3 $column(ref) 56.0
port ngate metal3 $column(ngate) 47.65
port pgate metal3 $column(pgate) 71.0
port cgate metal3 $column(cgate) 32.0
port fast metal1 $xi1 [expr {$yn + 1.0}]
port lo metal1 $xi3 [expr {$yn + 1.5}]
port fbm metal2 4.6 33.5
port rfm metal1 4.0 [head rfa top]
port fbd metal2 7.6 32.9
port rfd metal1 7.0 [head rfb top]
port vddl metal2 -0.3 $y_vddl

write_cell
