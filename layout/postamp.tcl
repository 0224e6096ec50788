set cell_name postamp
set out_gds [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/layout/postamp.gds"}]

# DEVICE TYPES
# name {generator w l nf extra}, sizes in um as everywhere below
set types {
    pair    {sky130_fd_pr__nfet_01v8_lvt 3.5 0.15 1 {topc 0}}
    tail    {sky130_fd_pr__nfet_01v8 10 1 8 {topc 0}}
    switch  {sky130_fd_pr__nfet_01v8 10 0.15 4 {}}
    clamp   {sky130_fd_pr__nfet_01v8 1 0.15 1 {topc 0}}
    invp    {sky130_fd_pr__pfet_01v8 1 0.15 1 {topc 0}}
    invn    {sky130_fd_pr__nfet_01v8 0.5 0.15 1 {botc 0}}
    load    {sky130_fd_pr__res_high_po_5p73 5.73 1.03 0 {}}
    degen   {sky130_fd_pr__res_high_po_1p41 1.41 4.25 0 {}}
    filter  {sky130_fd_pr__res_high_po_0p35 0.35 25 0 {}}
    cap     {sky130_fd_pr__cap_mim_m3_1 8.51 8.51 0 {}}
}

# Cells drawn without one row of gate contacts have their diffusion off centre by this much.
array set shift {pair 0.155 tail 0.155 clamp 0.155 invp 0.18 invn -0.155}

source [file join [file dirname [info script]] draw.tcl]

# START
drc off
snap internal
load $cell_name
box values 0 0 0 0

# The pair's centre line; the block is drawn mirror-symmetric about it, apart from the
# filter, clamp and inverters at the right.
set xc 17.5
set top 37.4
set right 39.2

# COLUMNS
column vssl 0.6
column tailp [expr {$xc - 2.0}]
column tailn [expr {$xc + 2.0}]
column outp [expr {$xc - 5.18}]
column outn [expr {$xc + 5.18}]
column vss 34.4
column lob 35.1
column vdd 38.7

# INPUT PAIR
# One row, ABBABAAB with a shorted unit at each end: common centroid, and the mirror image of
# every xmsig unit is an xmref unit. Every source stripe faces the nearer edge, so each device
# has two units of each orientation.
set pitch 1.0
set db 3.0
set cy [expr {$db + 1.75}]
set dt [expr {$db + 3.5}]
set y_sig 1.3
set y_ref 2.1
set y_tailp 4.0
set y_tailn 5.5
set y_outp 7.0
set y_outn 7.6
set pattern {e a b b a b a a b e}
set units [llength $pattern]
for {set k 0} {$k < $units} {incr k} {
    set x($k) [expr {$xc + ($k - ($units - 1) / 2.0) * $pitch}]
}
for {set k 0} {$k < $units} {incr k} {
    set kind [lindex $pattern $k]
    set name "in_$k"
    place $name pair $x($k) $cy
    if {$kind eq "e"} {
        # shorted end unit: gate, drain and source on vss, tied to the ring
        rect metal1 [expr {$x($k) - 0.335}] [expr {$db - 0.39}] [expr {$x($k) + 0.335}] [expr {$db + 0.2}]
        continue
    }
    set source [expr {$kind eq "a" ? "tailp" : "tailn"}]
    set drain [expr {$kind eq "a" ? "outp" : "outn"}]
    set nets [expr {$x($k) < $xc ? [list $source $drain] : [list $drain $source]}]
    stripes $name [list [lindex $nets 0] [lindex $nets 1]] [dict create $source [set y_$source]]
    set xd [stripe $name [lsearch $nets $drain]]
    rect metal1 [expr {$xd - 0.115}] [expr {$dt - 0.1}] [expr {$xd + 0.115}] [set y_$drain]
    via1 $xd [set y_$drain]
    gate $name bottom [expr {$kind eq "a" ? $y_sig : $y_ref}]
}
set x_first [expr {$x(1) - 0.4}]
set x_last [expr {$x([expr {$units - 2}]) + 0.4}]
# each gate track runs over its own units only, so the two are mirror images
set a_first [expr {$x([lsearch $pattern a]) - 0.2}]
set a_last [expr {$x([lindex [lsearch -all $pattern a] end]) + 0.2}]
set b_first [expr {$x([lsearch $pattern b]) - 0.2}]
set b_last [expr {$x([lindex [lsearch -all $pattern b] end]) + 0.2}]
track {} $y_sig $a_first $a_last
track {} $y_ref $b_first $b_last
track tailp $y_tailp $x_first $x_last 0.4
track tailn $y_tailn $x_first $x_last 0.4
track outp $y_outp $x_first $x_last
track outn $y_outn $x_first $x_last

# sig and ref straight down to the bottom edge
foreach net {sig ref} dx {-1.0 1.0} {
    set xe [expr {$xc + $dx}]
    set ye [set y_$net]
    via2 $xe $ye
    rect metal3 [expr {$xe - 0.2}] 0 [expr {$xe + 0.2}] [expr {$ye + 0.19}]
    set x_$net $xe
}

# substrate ring, on vss at both lower corners
set ring_left [expr {$x(0) - 1.09}]
set ring_right [expr {$x([expr {$units - 1}]) + 1.09}]
set ring_bottom 0.6
set ring_top 8.4
tap_ring $ring_left $ring_bottom $ring_right $ring_top
foreach k [list 0 [expr {$units - 1}]] xr [list $ring_left $ring_right] {
    set xo [stripe in_$k [expr {$k == 0 ? 0 : 1}]]
    rect metal1 $xr [expr {$cy - 0.15}] $xo [expr {$cy + 0.15}]
}
via1 $ring_left $ring_bottom
via1 $ring_right $ring_bottom
track vssl $ring_bottom $column(vssl) $ring_left
track vss $ring_bottom $ring_right $column(vss)

# TAILS AND DEGENERATION
# tailp, switch half, degeneration resistor, switch half, tailn. The switch halves carry
# mirrored stripes, so tailp and tailn each get five.
set yt 10.4
set cy [expr {$yt + 5.0}]
set y_lob_low 9.6
set y_tgate 9.0
set y_lob_high 21.3
set ys [dict create vss [expr {$yt + 0.6}] tailn [expr {$yt + 2.0}] tailp [expr {$yt + 8.0}]]
set ys2 [dict create vss [expr {$yt + 9.4}]]
set x_switch [expr {0.905 + 0.6 + 1.23}]
set x_tail [expr {$x_switch + 1.23 + 0.6 + 5.43}]
place tailp tail [expr {$xc - $x_tail}] $cy
place tailn tail [expr {$xc + $x_tail}] $cy
place swp switch [expr {$xc - $x_switch}] $cy
place swn switch [expr {$xc + $x_switch}] $cy
place rdegen degen $xc $cy
foreach name {tailp tailn} {
    set nets [list vss $name vss $name vss $name vss $name vss]
    stripes $name $nets $ys
    stripes $name $nets $ys2
}
stripes swp {tailp tailn tailp tailn tailp} $ys
stripes swn {tailn tailp tailn tailp tailn} $ys
gate tailp bottom $y_tgate first
gate tailn bottom $y_tgate last
gate swp bottom $y_lob_low first
gate swp top $y_lob_high first
gate swn bottom $y_lob_low last
gate swn top $y_lob_high last
headvia rdegen top [expr {[dict get $ys tailp] - [head rdegen top]}]
headvia rdegen bottom [expr {[dict get $ys tailn] - [head rdegen bottom]}]

set x_first [expr {$xc - $x_tail - 5.4}]
set x_last [expr {$xc + $x_tail + 5.4}]
foreach y [list [dict get $ys vss] [dict get $ys2 vss]] {
    track {vssl vss} $y $x_first $x_last 0.6
}
track tailn [dict get $ys tailn] $x_first $x_last 0.4
track tailp [dict get $ys tailp] $x_first $x_last 0.4
# the lob tracks start past the outp column, so that both outputs cross them alike
set x_lob_first [expr {$column(outp) - 0.6}]
track lob $y_lob_low $x_lob_first [stripe swn 4]
track lob $y_lob_high $x_lob_first [stripe swn 4]

# substrate taps beside the tails
set tap_left [expr {$xc - 16.2}]
set tap_right [expr {$xc + 16.2}]
foreach xt [list $tap_left $tap_right] {
    tap p [expr {$xt - 0.085}] 9.8 [expr {$xt + 0.085}] 21.0
    via1 $xt [dict get $ys vss]
    via1 $xt [dict get $ys2 vss]
}

# LOADS
# dummy, rloadp, rloadn, dummy; tops on vdd, the dummies shorted to vdd on their outer side
set yl 24.7
set y_vdd 26.2
foreach name {ldl ldp ldn ldr} dx {-9.9 -3.3 3.3 9.9} {
    place $name load [expr {$xc + $dx}] $yl
    headvia $name top [expr {$y_vdd - [head $name top]}]
}
track vdd $y_vdd [expr {$xc - 9.9}] [expr {$xc + 9.9}] 0.6
foreach name {ldl ldr} dir {-1 1} {
    lassign $geometry($name) type cx
    set xo [expr {$cx + $dir * 3.3}]
    set xh [expr {$cx + $dir * 2.6}]
    foreach y [list [expr {$yl - 1.5}] [expr {$yl + 1.5}]] {
        rect metal1 $xh [expr {$y - 0.2}] $xo [expr {$y + 0.2}]
    }
    rect metal1 [expr {$xo - 0.15 * $dir}] [expr {$yl - 1.7}] [expr {$xo + 0.15 * $dir}] [expr {$yl + 1.7}]
}
set y_head [expr {$yl - 1.5}]
foreach net {outp outn} {
    set xo $column($net)
    via1 $xo $y_head
    via2 $xo $y_head
    reach $xo $y_head
}

# OUTPUT CAPACITORS
# Both drawn alike, bottom plates on vss and merged, each top plate reached at the centre of its
# capacitor by a metal4 tab from its output column; a second tab carries the output to the top
# edge.
set yc 32.6
set y_via3 26.6
set cap_offset 0.73
foreach name {cloadp cloadn} net {outp outn} {
    set xo $column($net)
    place $name cap [expr {$xo + $cap_offset}] $yc
    via3 $xo $y_via3
    rect metal3 [expr {$xo - 0.2}] [expr {$y_via3 - 0.2}] [expr {$xo + 0.2}] [expr {$y_via3 + 0.2}]
    rect metal4 [expr {$xo - 0.25}] [expr {$y_via3 - 0.25}] [expr {$xo + 0.25}] [expr {$yc - 3.9}]
    rect metal4 [expr {$xo - 0.25}] [expr {$yc + 3.9}] [expr {$xo + 0.25}] $top
    reach $xo $y_via3
}
set cap_left [expr {$column(outp) + $cap_offset - 5.185}]
rect metal3 [expr {$column(vssl) - 0.2}] [expr {$yc - 0.3}] [expr {$cap_left + 0.3}] [expr {$yc + 0.3}]
reach $column(vssl) $yc

# The bottom-plate strip of cloadp lies 0.4 um from the top plate of cloadn. A vss strip at the
# same distance left of cloadp gives its top plate the same neighbour.
set strip_right [expr {$column(outp) + $cap_offset - 4.79 - 0.405}]
rect metal4 [expr {$strip_right - 0.48}] [expr {$yc - 4.395}] $strip_right [expr {$yc + 4.395}]
via3 [expr {$strip_right - 0.24}] $yc

# TAIL FILTER
# 51 kohm as two l=25 segments in series, joined at the top; tgate at the inner segment's foot
set xfa 35.9
set xfb 37.4
set yf 22.6
place rfilta filter $xfa $yf
place rfiltb filter $xfb $yf
rect metal1 $xfa [expr {[head rfilta top] - 0.2}] $xfb [expr {[head rfilta top] + 0.2}]
headvia rfilta bottom [expr {$y_tgate - [head rfilta bottom]}]
set y_nbias [head rfiltb bottom]
headvia rfiltb bottom 0.0
track {} $y_tgate [stripe tailp 0] $xfa
track {} $y_nbias $xfb $right

# CLAMP AND CONTROL INVERTERS
# clamp, on inverter, lo inverter, in the corner below tailn
set yn 1.5
set yp 4.5
set xk 26.8
set xon 28.4
set xlo 30.0
place invn_on invn $xon $yn
place invp_on invp $xon $yp
place invn_lo invn $xlo $yn
place invp_lo invp $xlo $yp
foreach xi [list $xon $xlo] {
    rect metal1 [expr {$xi - 0.145}] [expr {$yn + 0.41}] [expr {$xi + 0.145}] [expr {$yp - 0.705}]
    set xo [expr {$xi + 0.22}]
    via1 $xo $yn
    via2 $xo $yn
    via1 $xo $yp
    via2 $xo $yp
    # sources to the rails
    rect metal1 [expr {$xi - 0.335}] $ring_bottom [expr {$xi - 0.105}] $yn
    rect metal1 [expr {$xi - 0.335}] $yp [expr {$xi - 0.105}] [expr {$yp + 1.3}]
}
set x_onb [expr {$xon + 0.22}]
set x_lob [expr {$xlo + 0.22}]
rect metal3 [expr {$x_onb - 0.2}] $yn [expr {$x_onb + 0.2}] $yp
rect metal3 [expr {$x_lob - 0.2}] $yn [expr {$x_lob + 0.2}] [expr {$y_lob_low + 0.2}]
via2 $x_lob $y_lob_low
track lob $y_lob_low $x_lob $x_lob

# clamp: drain up to tgate, gate on onb below it, source round to the rail on the left
set yk 3.0
place clamp clamp $xk $yk
set xd [stripe clamp 1]
rect metal1 [expr {$xd - 0.115}] $yk [expr {$xd + 0.115}] [expr {$y_tgate + 0.18}]
via1 $xd $y_tgate
gate clamp bottom $yn
rect metal2 $xk [expr {$yn - 0.15}] $x_onb [expr {$yn + 0.15}]
set xs [expr {$xk - 0.9}]
rect metal1 $xs [expr {$yk - 0.15}] [stripe clamp 0] [expr {$yk + 0.15}]
rect metal1 $xs $ring_bottom [expr {$xs + 0.3}] [expr {$yk + 0.15}]

# rails: vss below, vdd above in the well
tap p [expr {$xk - 1.0}] [expr {$ring_bottom - 0.085}] [expr {$xlo + 0.7}] [expr {$ring_bottom + 0.085}]
via1 [expr {$xlo + 0.5}] $ring_bottom
set y_rail [expr {$yp + 1.3}]
tap n [expr {$xon - 0.4}] [expr {$y_rail - 0.085}] [expr {$xlo + 0.4}] [expr {$y_rail + 0.085}]
via1 [expr {$xlo + 0.3}] $y_rail
track vdd $y_rail [expr {$xlo + 0.3}] [expr {$xlo + 0.3}]
rect nwell [expr {$xon - 0.8}] [expr {$yp - 1.2}] [expr {$xlo + 0.8}] [expr {$y_rail + 0.6}]

# inputs out to the right edge
via1 $xon 3.3
rect metal2 $xon 3.15 $right 3.45
via1 $xlo 2.6
rect metal2 $xlo 2.45 $right 2.75

draw_columns

# PORTS
port sig metal3 $x_sig 0.2
port ref metal3 $x_ref 0.2
port outp metal4 $column(outp) [expr {$top - 0.2}]
port outn metal4 $column(outn) [expr {$top - 0.2}]
port nbias metal2 [expr {$right - 0.2}] $y_nbias
port on metal2 [expr {$right - 0.2}] 3.3
port lo metal2 [expr {$right - 0.2}] 2.6
port vdd metal3 $column(vdd) 16.0
port vss metal3 $column(vssl) 16.0

write_cell
