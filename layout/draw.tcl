# HELPERS
proc um {v} {return [expr {round($v * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

proc setbox {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# Via1 with its metal1 extension along y, for the vertical device stripes.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# tap strip: psc or nsc under local interconnect and metal1
proc tap {kind x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        pushbox
        if {$x2 - $x1 > $y2 - $y1} {
            box grow e 0.08um; box grow w 0.08um; paint li
            box grow e 0.04um; box grow w 0.04um
        } else {
            box grow n 0.08um; box grow s 0.08um; paint li
            box grow n 0.04um; box grow s 0.04um
        }
        paint nsd
        popbox
    }
    setbox $x1 $y1 $x2 $y2
    sky130::mcon_draw
}

# Substrate ring of four p tap strips centred on the given edges.
proc tap_ring {left bottom right top} {
    tap p [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$bottom + 0.085}]
    tap p [expr {$left - 0.085}] [expr {$top - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
    tap p [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$left + 0.085}] [expr {$top + 0.085}]
    tap p [expr {$right - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
}

# COLUMNS AND TRACKS
# A column is a vertical metal3 line; its extent follows the tracks that reach it.
array set column {}
array set low {}
array set high {}

proc column {net x} {
    global column
    set column($net) $x
}

proc reach {x y} {
    global low high
    if {![info exists low($x)] || $y < $low($x)} {set low($x) $y}
    if {![info exists high($x)] || $y > $high($x)} {set high($x) $y}
}

# Horizontal metal2 track from x1 to x2, carried on to the net's columns.
proc track {nets y x1 x2 {width 0.3}} {
    global column
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    foreach net $nets {
        set x $column($net)
        set xa [expr {min($xa, $x - 0.2)}]
        set xb [expr {max($xb, $x + 0.2)}]
        via2 $x $y
        reach $x $y
    }
    rect metal2 $xa [expr {$y - $width / 2}] $xb [expr {$y + $width / 2}]
}

proc draw_columns {} {
    global low high
    foreach x [array names low] {
        set y1 [expr {min($low($x) - 0.19, ($low($x) + $high($x)) / 2 - 0.4)}]
        set y2 [expr {max($high($x) + 0.19, ($low($x) + $high($x)) / 2 + 0.4)}]
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

# DEVICES
# Generated cells are centred on their origin, and placed by their centre.
array set made {}
array set geometry {}

proc place {name type cx cy} {
    global types made geometry shift
    lassign [dict get $types $type] generator w l nf extra
    if {![info exists made($type)]} {
        if {$nf > 0} {
            set params [list w $w l $l nf $nf guard 0 {*}$extra]
        } elseif {[string match *cap* $generator]} {
            set params [list w $w l $l]
        } else {
            set params [list w $w l $l guard 0]
        }
        set made($type) [magic::gencell_makecell sky130::$generator {*}$params]
        load $::cell_name
    }
    set oy [expr {[info exists shift($type)] ? $cy - $shift($type) : $cy}]
    setbox $cx $oy $cx $oy
    getcell $made($type) child 0 0
    identify $name
    set geometry($name) [list $type $cx $cy]
}

proc finger_pitch {l nf} {
    if {$nf > 1 && $l < 0.26} {return [expr {$l + 0.33}]}
    return [expr {$l + 0.29}]
}

# x of the source/drain stripe k
proc stripe {name k} {
    global geometry types
    lassign $geometry($name) type cx cy
    lassign [dict get $types $type] generator w l nf
    set w [expr {double($w)}]; set l [expr {double($l)}]
    set pitch [finger_pitch $l $nf]
    return [expr {$cx - $nf * $pitch / 2.0 + $k * $pitch}]
}

# Tie the stripes to tracks: nets lists one net a stripe, at the y of the track given in ys.
proc stripes {name nets ys} {
    set k 0
    foreach net $nets {
        if {[dict exists $ys $net]} {
            via1 [stripe $name $k] [dict get $ys $net]
        }
        incr k
    }
}

# Gate pads on one side ("top" or "bottom") joined by a metal1 strap, then a stub to a track at y.
# at picks the pad under the stub: "first" or "last".
proc gate {name side y {at last}} {
    global geometry types
    lassign $geometry($name) type cx cy
    lassign [dict get $types $type] generator w l nf
    set w [expr {double($w)}]; set l [expr {double($l)}]
    set pitch [finger_pitch $l $nf]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set pads {}
    for {set k 0} {$k < $nf} {incr k} {
        set onbottom [expr {$k % 2 == 0}]
        if {$interleaved && (($side eq "top") == $onbottom)} continue
        lappend pads [expr {$cx - $nf * $pitch / 2.0 + ($k + 0.5) * $pitch}]
    }
    if {$side eq "top"} {
        set y1 [expr {$cy + $w / 2 + 0.21}]; set y2 [expr {$cy + $w / 2 + 0.38}]
    } else {
        set y1 [expr {$cy - $w / 2 - 0.38}]; set y2 [expr {$cy - $w / 2 - 0.21}]
    }
    set xa [expr {[lindex $pads 0] - 0.145}]
    set xb [expr {[lindex $pads end] + 0.145}]
    rect metal1 $xa $y1 $xb $y2
    set xs [expr {$at eq "first" ? [lindex $pads 0] : [lindex $pads end]}]
    set ys [expr {$side eq "top" ? $y1 : $y2}]
    rect metal1 [expr {$xs - 0.13}] $ys [expr {$xs + 0.13}] [expr {$y > $ys ? $y + 0.18 : $y - 0.18}]
    via1 $xs $y
}

# Resistor head: y of its contact centre, "top" or "bottom".
proc head {name side} {
    global geometry types
    lassign $geometry($name) type cx cy
    lassign [dict get $types $type] generator w l
    set l [expr {double($l)}]
    return [expr {$side eq "top" ? $cy + $l / 2 + 1.0 : $cy - $l / 2 - 1.0}]
}

# Via1 on a resistor head, with metal1 added where the head is narrow.
proc headvia {name side {dy 0}} {
    global geometry
    lassign $geometry($name) type cx cy
    set y [expr {[head $name $side] + $dy}]
    rect metal1 [expr {$cx - 0.18}] [expr {$y - 0.3}] [expr {$cx + 0.18}] [expr {$y + 0.3}]
    via1 $cx $y
    return $y
}

# Metal1 strap from a dummy resistor's bottom head to its top head, on the outer side.
proc jumper {name dir} {
    global geometry
    lassign $geometry($name) type cx cy
    set top [head $name top]
    set bottom [head $name bottom]
    set xo [expr {$cx + $dir * 1.3}]
    rect metal1 $cx [expr {$bottom - 0.2}] $xo [expr {$bottom + 0.2}]
    rect metal1 $cx [expr {$top - 0.2}] $xo [expr {$top + 0.2}]
    rect metal1 [expr {$xo - 0.2}] [expr {$bottom - 0.2}] [expr {$xo + 0.2}] [expr {$top + 0.2}]
}

proc port {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# Write the top cell to out_gds and leave Magic.
proc write_cell {} {
    global cell_name out_gds
    select top cell
    puts "$cell_name bounding box (internal units): [box values]"
    file mkdir [file dirname $out_gds]
    gds write $out_gds
    quit -noprompt
}
