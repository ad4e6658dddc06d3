# ============================================================================
# sikmir.tcl  Matched unit, mirror and guard ring generators
# ============================================================================

package provide sikmir 0.1

namespace eval sikmir {
    namespace export unit mirror guard_ring write_cell

    # Magic internal units per micron (sky130A, magscale 1 2)
    variable scale 200

    # model bins of the lvt devices
    variable lmin 0.35
    variable lmax 20.0
    variable wmin 0.42
    variable wmax 100.0

    # unit geometry in um, gate at x 0..L, y 0..W
    variable sd_ext     0.29
    variable cont_in    0.06
    variable cont_w     0.17
    variable col_in     0.015
    variable col_w      0.26
    variable gap        1.0
    variable poly_top   0.55
    variable pc_lo      0.30
    variable pc_hi      0.47
    variable gate_lo    0.24
    variable gate_hi    0.53
    variable endcap     0.13

    # track geometry below each row
    variable track_top  -0.60
    variable track_h    0.32
    variable track_p    0.64
    variable row_gap    1.20

    # guard ring
    variable ring_space 1.0
    variable ring_w     0.60
    variable well_ext   0.50
}

# ---------------------------------------------------------------- errors

proc sikmir::fail {message} {
    return -code error -errorcode {SIKMIR PARAM} "sikmir: $message"
}

# ---------------------------------------------------------------- parameters

proc sikmir::check_type {type} {
    if {$type ni {n p}} {
        fail "type must be n or p, not '$type'"
    }
}

proc sikmir::on_grid {value} {
    expr {abs($value * 100.0 - round($value * 100.0)) < 1e-6}
}

proc sikmir::check_size {w l} {
    variable lmin
    variable lmax
    variable wmin
    variable wmax
    foreach {name value} [list W $w L $l] {
        if {![string is double -strict $value]} {
            fail "$name must be a number in um, not '$value'"
        }
        if {![on_grid $value]} {
            fail "$name = $value um is off the 0.01 um grid"
        }
    }
    if {$l < $lmin} {
        fail "L = $l um is under the project's least length of $lmin um"
    }
    if {$l > $lmax} {
        fail "L = $l um has no model bin (longest $lmax um); stack units in series"
    }
    if {$w < $wmin} {
        fail "W = $w um has no model bin (narrowest $wmin um)"
    }
    if {$w > $wmax} {
        fail "W = $w um is wider than the library draws one unit ($wmax um)"
    }
}

proc sikmir::check_ratios {ratios} {
    if {[llength $ratios] < 2} {
        fail "ratio list '$ratios' needs the diode's units and at least one output"
    }
    foreach k $ratios {
        if {![string is integer -strict $k] || $k < 1} {
            fail "ratio '$k' in '$ratios' must be a whole number of units, 1 or more"
        }
    }
}

proc sikmir::check_name {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        fail "cell name '$name' must be letters, digits and _"
    }
}

# ---------------------------------------------------------------- drawing

proc sikmir::i {um} {
    variable scale
    expr {int(round($um * $scale))}
}

proc sikmir::rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc sikmir::layers {type} {
    if {$type eq "n"} {
        return {diff ndiff fet nmoslvt cont ndiffc tap psubdiff tapc psubdiffcont}
    }
    return {diff pdiff fet pmoslvt cont pdiffc tap nsubdiff tapc nsubdiffcont}
}

proc sikmir::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# One unit device with its lower left gate corner at x0 y0. Its source and
# drain columns reach down to ybot. A dummy ties its gate to its source in li.
proc sikmir::paint_unit {type w l x0 y0 ybot dummy} {
    variable sd_ext
    variable cont_in
    variable cont_w
    variable col_in
    variable col_w
    variable poly_top
    variable pc_lo
    variable pc_hi
    variable endcap
    array set layer [layers $type]

    # diffusion, gate and poly
    rect $layer(diff) [expr {$x0 - $sd_ext}] $y0 [expr {$x0 + $l + $sd_ext}] [expr {$y0 + $w}]
    rect $layer(fet) $x0 $y0 [expr {$x0 + $l}] [expr {$y0 + $w}]
    rect poly $x0 [expr {$y0 + $w}] [expr {$x0 + $l}] [expr {$y0 + $w + $poly_top}]
    rect poly $x0 [expr {$y0 - $endcap}] [expr {$x0 + $l}] $y0

    # source and drain contacts, li and metal columns
    set s1 [expr {$x0 - $cont_in - $cont_w}]
    set d1 [expr {$x0 + $l + $cont_in}]
    foreach x [list $s1 $d1] {
        set cy1 [expr {$y0 + $cont_in}]
        set cy2 [expr {$y0 + $w - $cont_in}]
        rect locali $x [expr {$cy1 - 0.08}] [expr {$x + $cont_w}] [expr {$cy2 + 0.08}]
        rect $layer(cont) $x $cy1 [expr {$x + $cont_w}] $cy2
        rect viali $x $cy1 [expr {$x + $cont_w}] $cy2
    }
    set sc [expr {$s1 + $cont_w / 2.0}]
    set dc [expr {$d1 + $cont_w / 2.0}]
    foreach x [list $sc $dc] {
        rect metal1 [expr {$x - $col_w / 2.0}] $ybot [expr {$x + $col_w / 2.0}] [expr {$y0 + $w}]
    }

    # gate contact
    set py1 [expr {$y0 + $w + $pc_lo}]
    set py2 [expr {$y0 + $w + $pc_hi}]
    rect locali $x0 $py1 [expr {$x0 + $l}] $py2
    rect polycont [expr {$x0 + 0.08}] $py1 [expr {$x0 + $l - 0.08}] $py2
    if {$dummy} {
        rect locali $s1 [expr {$y0 + $w - $cont_in}] [expr {$s1 + $cont_w}] $py2
        rect locali $s1 $py1 $x0 $py2
    } else {
        rect viali [expr {$x0 + 0.08}] $py1 [expr {$x0 + $l - 0.08}] $py2
    }
    return [list $sc $dc]
}

proc sikmir::pin {name layer x1 y1 x2 y2 index} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ---------------------------------------------------------------- placement

# Spread the units of every output evenly along a row: each slot goes to the
# net whose next unit is most overdue.
proc sikmir::interdigitate {ratios} {
    set total [tcl::mathop::+ {*}$ratios]
    set placed [lrepeat [llength $ratios] 0]
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set best -1
        set due 0
        foreach k $ratios index [lsequence [llength $ratios]] {
            set n [lindex $placed $index]
            if {$n >= $k} {
                continue
            }
            set when [expr {($n + 0.5) * $total / double($k)}]
            if {$best < 0 || $when < $due - 1e-9} {
                set best $index
                set due $when
            }
        }
        lappend order $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $order
}

proc sikmir::lsequence {n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out $k
    }
    return $out
}

# ---------------------------------------------------------------- cells

proc sikmir::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        fail "cell $name exists already"
    }
    units internal
    cellname create $name
    load $name -silent
    select top cell
    edit
    return $name
}

proc sikmir::drop_cell {name} {
    catch {load sikmir_scratch -silent}
    catch {cellname delete $name}
}

proc sikmir::device_name {type} {
    return "sky130_fd_pr__${type}fet_01v8_lvt"
}

proc sikmir::rail_name {type} {
    expr {$type eq "n" ? "VSS" : "VDD"}
}

# unit type W L ?-name CELL? ?-sensitive 0|1?
proc sikmir::unit {type w l args} {
    check_type $type
    check_size $w $l
    array set option [list -name "sikmir_unit_${type}" -sensitive 0]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            fail "unknown option '$key' of unit"
        }
        set option($key) $value
    }
    check_name $option(-name)
    set name $option(-name)
    new_cell $name
    if {[catch {draw_unit $type $w $l $name $option(-sensitive)} message options]} {
        drop_cell $name
        return -options $options $message
    }
    return $name
}

proc sikmir::draw_unit {type w l name sensitive} {
    variable track_top
    variable track_h
    variable col_w
    variable gate_lo
    variable gate_hi
    set rail [rail_name $type]
    set ybot [expr {$track_top - 2 * $track_h}]
    lassign [paint_unit $type $w $l 0 0 $ybot 0] sc dc
    rect metal1 0.02 [expr {$w + $gate_lo}] [expr {$l - 0.02}] [expr {$w + $gate_hi}]
    pin D metal1 [expr {$dc - $col_w / 2}] $ybot [expr {$dc + $col_w / 2}] [expr {$ybot + 0.3}] 1
    pin G metal1 [expr {$l / 2 - 0.1}] [expr {$w + $gate_lo}] [expr {$l / 2 + 0.1}] [expr {$w + $gate_hi}] 2
    pin S metal1 [expr {$sc - $col_w / 2}] $ybot [expr {$sc + $col_w / 2}] [expr {$ybot + 0.3}] 3
    property sikmir_kind unit
    property sikmir_sensitive $sensitive
    property sikmir_ports "D G S $rail"
    set device [device_name $type]
    variable spice
    set spice($name) [list \
        ".subckt $name D G S $rail" \
        "XM1 D G S $rail $device w=$w l=$l" \
        ".ends $name"]
    if {$type eq "p"} {
        well_cover
    }
}

# mirror type W L ratios ?-name CELL? ?-pattern interdigitated? ?-rows N?
#        ?-dummies 1? ?-sensitive 0|1?
# The first ratio is the diode's unit count, the rest are outputs.
proc sikmir::mirror {type w l ratios args} {
    check_type $type
    check_size $w $l
    check_ratios $ratios
    array set option [list -name "" -pattern interdigitated -rows 1 -dummies 1 -sensitive 0]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            fail "unknown option '$key' of mirror"
        }
        set option($key) $value
    }
    if {$option(-pattern) ne "interdigitated"} {
        fail "pattern '$option(-pattern)' is not known to mirror (interdigitated)"
    }
    set total [tcl::mathop::+ {*}$ratios]
    if {![string is integer -strict $option(-rows)] || $option(-rows) < 1 || $option(-rows) > $total} {
        fail "rows must be a whole number from 1 to $total, not '$option(-rows)'"
    }
    if {$option(-dummies) ni {0 1}} {
        fail "dummies must be 0 or 1"
    }
    if {$option(-name) eq ""} {
        set option(-name) "sikmir_${type}mirror_[join $ratios _]"
    }
    check_name $option(-name)
    set name $option(-name)
    new_cell $name
    if {[catch {draw_mirror $type $w $l $ratios $name [array get option]} message options]} {
        drop_cell $name
        return -options $options $message
    }
    return $name
}

proc sikmir::draw_mirror {type w l ratios name optionlist} {
    variable gap
    variable sd_ext
    variable col_w
    variable gate_lo
    variable gate_hi
    variable track_top
    variable track_h
    variable track_p
    variable row_gap
    variable endcap
    array set option $optionlist
    set rail [rail_name $type]
    set device [device_name $type]
    set outputs [expr {[llength $ratios] - 1}]
    set nets [list IN]
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend nets OUT$k
    }
    set tracks [concat $nets [list $rail]]
    set ntracks [llength $tracks]

    # rows of the interdigitated order, a dummy at both ends of each
    set order [interdigitate $ratios]
    set total [llength $order]
    set per_row [expr {($total + $option(-rows) - 1) / $option(-rows)}]
    set rows {}
    for {set start 0} {$start < $total} {incr start $per_row} {
        lappend rows [lrange $order $start [expr {$start + $per_row - 1}]]
    }
    set pitch [expr {$l + $gap}]
    set track_span [expr {$ntracks * $track_p}]
    set row_h [expr {-$track_top + $track_span + $w + $gate_hi + $row_gap}]
    if {$option(-rows) > 1} {
        set row_h [expr {$row_h + 0.8}]
    }

    # vertical joins right of the rows, one metal1 column per track
    set longest [expr {$per_row + 2 * $option(-dummies)}]
    set x_end [expr {$longest * $pitch}]
    set join_x {}
    for {set t 0} {$t < $ntracks} {incr t} {
        lappend join_x [expr {$x_end + 0.4 + $t * 0.8}]
    }
    set x_right [expr {[lindex $join_x end] + 0.4}]
    set gate_x -0.9

    set lines [list ".subckt $name [concat $nets [list $rail]]"]
    set devices 0
    set dummies {}
    set rail_tracks {}
    set gate_strips {}
    set reach_rows {}
    set tap_below ""
    set y_base 0.0
    foreach row $rows {
        set y0 [expr {$y_base - $track_top + $track_span}]
        set ybot [expr {$y0 + $track_top - $track_span + $track_p - $track_h}]
        set slots $row
        if {$option(-dummies)} {
            set slots [concat [list dummy] $row [list dummy]]
        }

        # tracks of this row
        set track_y {}
        for {set t 0} {$t < $ntracks} {incr t} {
            set ty2 [expr {$y0 + $track_top - $t * $track_p}]
            set ty1 [expr {$ty2 - $track_h}]
            rect metal2 -0.5 $ty1 [expr {[lindex $join_x $t] + 0.13}] $ty2
            lappend track_y [expr {($ty1 + $ty2) / 2.0}]
            if {[lindex $tracks $t] eq $rail} {
                lappend rail_tracks [list $ty1 $ty2]
            }
        }

        # units
        set strip_end ""
        foreach slot $slots index [lsequence [llength $slots]] {
            set x0 [expr {$index * $pitch + 0.5}]
            set is_dummy [expr {$slot eq "dummy"}]
            lassign [paint_unit $type $w $l $x0 $y0 $ybot $is_dummy] sc dc
            set source_t [expr {$ntracks - 1}]
            via1 $sc [lindex $track_y $source_t]
            if {$is_dummy} {
                via1 $dc [lindex $track_y $source_t]
                lappend dummies [list [expr {$x0 + $l / 2.0}] [expr {$y0 + $w / 2.0}]]
                incr devices
                lappend lines "XD$devices $rail $rail $rail $rail $device w=$w l=$l"
                continue
            }
            via1 $dc [lindex $track_y $slot]
            set strip_end [expr {$x0 + $l - 0.02}]
            incr devices
            lappend lines "XM$devices [lindex $nets $slot] IN $rail $rail $device w=$w l=$l"
            if {$slot == 0} {
                # A diode's drain column rises into the gate strip. Where the
                # diode is last in its row the strip is carried over that
                # column, or it would stop 0.035 um short of it (met1.2 and
                # an open gate).
                rect metal1 [expr {$dc - $col_w / 2}] [expr {$y0 + $w - 0.1}] [expr {$dc + $col_w / 2}] [expr {$y0 + $w + $gate_hi}]
                set strip_end [expr {$dc + $col_w / 2}]
            }
        }

        # gate strip, joined left of the row to the other rows
        set gy1 [expr {$y0 + $w + $gate_lo}]
        set gy2 [expr {$y0 + $w + $gate_hi}]
        rect metal1 [expr {$gate_x - 0.13}] $gy1 $strip_end $gy2
        lappend gate_strips [list $gy1 $gy2]

        for {set t 0} {$t < $ntracks} {incr t} {
            lappend centres($t) [lindex $track_y $t]
        }
        set y_base [expr {$y_base + $row_h}]

        # tap strip between rows, tied to the next row's rail track
        set diff_right [expr {([llength $slots] - 1) * $pitch + 0.5 + $l + $sd_ext}]
        if {$y_base < [llength $rows] * $row_h - 1e-6} {
            array set layer [layers $type]
            set ty1 [expr {$gy2 + 0.4}]
            set ty2 [expr {$ty1 + 0.6}]
            lappend reach_rows [list $y0 $diff_right $tap_below $ty1]
            set tap_below $ty2
            set tx2 [expr {$x_end - 0.3}]
            rect $layer(tap) 0.3 $ty1 $tx2 $ty2
            rect locali 0.3 $ty1 $tx2 $ty2
            rect metal1 0.3 $ty1 $tx2 $ty2
            rect $layer(tapc) 0.6 [expr {$ty1 + 0.215}] [expr {$tx2 - 0.3}] [expr {$ty1 + 0.385}]
            rect viali 0.6 [expr {$ty1 + 0.215}] [expr {$tx2 - 0.3}] [expr {$ty1 + 0.385}]
            set rail_bottom [expr {$y_base + $track_p - $track_h}]
            for {set x [expr {$pitch / 2.0 + 0.5}]} {$x < $tx2 - 0.5} {set x [expr {$x + $pitch}]} {
                via1 $x [expr {$ty1 + 0.3}]
                rect metal2 [expr {$x - 0.13}] [expr {$ty1 + 0.14}] [expr {$x + 0.13}] [expr {$rail_bottom + 0.1}]
            }
        } else {
            lappend reach_rows [list $y0 $diff_right $tap_below ""]
        }
    }

    # vertical joins between rows
    if {[llength $rows] > 1} {
        foreach x $join_x t [lsequence $ntracks] {
            set ys [lsort -real $centres($t)]
            rect metal1 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
            foreach y $ys {
                via1 $x $y
            }
        }
        set first [lindex $gate_strips 0 0]
        set last [lindex $gate_strips end 1]
        rect metal1 [expr {$gate_x - 0.13}] $first [expr {$gate_x + 0.13}] $last
    }

    # ports on the first row's tracks
    set y0 [expr {-$track_top + $track_span}]
    foreach net $tracks t [lsequence $ntracks] {
        set ty2 [expr {$y0 + $track_top - $t * $track_p}]
        pin $net metal2 -0.5 [expr {$ty2 - $track_h}] 0.0 $ty2 [expr {$t + 1}]
    }

    lappend lines ".ends $name"
    variable spice
    set spice($name) $lines
    property sikmir_kind mirror
    property sikmir_type $type
    property sikmir_ratios $ratios
    property sikmir_unit "$w $l"
    property sikmir_sensitive $option(-sensitive)
    property sikmir_dummies $dummies
    property sikmir_ports [concat $nets [list $rail]]
    property sikmir_rail [list $rail -0.5 [expr {[lindex $join_x end] + 0.13}] {*}$rail_tracks]
    if {$type eq "p"} {
        well_cover
    }
    check_reach $w $reach_rows
}

# Latch-up rules LU.2 and LU.3 want every diffusion within 15 um of a tap.
# The taps are the strips between rows and the ring that guard_ring draws
# ring_space outside the cell. Magic's full rules flagged units 0.6 um
# narrower than this sum predicts, so 0.5 um of the reach is kept back on
# each side.
proc sikmir::check_reach {w reach_rows} {
    variable ring_space
    variable sd_ext
    variable scale
    set reach 14.5
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set left [expr {$bx1 / double($scale) - $ring_space}]
    set right [expr {$bx2 / double($scale) + $ring_space}]
    set bottom [expr {$by1 / double($scale) - $ring_space}]
    set top [expr {$by2 / double($scale) + $ring_space}]
    set x1 [expr {max(0.5 - $sd_ext, $left + $reach)}]
    foreach row $reach_rows index [lsequence [llength $reach_rows]] {
        lassign $row y0 diff_right below above
        if {$below eq ""} {
            set below $bottom
        }
        if {$above eq ""} {
            set above $top
        }
        set x2 [expr {min($diff_right, $right - $reach)}]
        set y1 [expr {max($y0, $below + $reach)}]
        set y2 [expr {min($y0 + $w, $above - $reach)}]
        if {$x1 <= $x2 && $y1 <= $y2} {
            fail "W = $w um leaves diffusion of row [expr {$index + 1}] more than 15 um from every tap (LU.2, LU.3); use a narrower unit or more rows"
        }
    }
}

# n-well over the whole cell for p devices, tapped by the guard ring
proc sikmir::well_cover {} {
    variable well_ext
    select top cell
    set bb [box values]
    lassign $bb x1 y1 x2 y2
    set e [i $well_ext]
    box values [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    paint nwell
}

# guard_ring CELL ?-net NAME?
# A p tap ring to VSS around n devices, an n tap ring in n-well to VDD around
# p devices. The cell's rail tracks are carried out onto the ring.
proc sikmir::guard_ring {cell args} {
    variable ring_space
    variable ring_w
    variable scale
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "no cell $cell to ring"
    }
    load $cell -silent
    select top cell
    edit
    if {[catch {property sikmir_type} type] || $type ni {n p}} {
        fail "cell $cell records no device type (sikmir_type)"
    }
    if {![catch {property sikmir_ring} done] && $done ne ""} {
        fail "cell $cell has its ring already"
    }
    set rail [rail_name $type]
    array set layer [layers $type]

    # inner edge of the ring around the devices
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set x1 [expr {$bx1 / double($scale) - $ring_space}]
    set y1 [expr {$by1 / double($scale) - $ring_space}]
    set x2 [expr {$bx2 / double($scale) + $ring_space}]
    set y2 [expr {$by2 / double($scale) + $ring_space}]
    set x1 [expr {floor($x1 * 100) / 100.0}]
    set y1 [expr {floor($y1 * 100) / 100.0}]
    set x2 [expr {ceil($x2 * 100) / 100.0}]
    set y2 [expr {ceil($y2 * 100) / 100.0}]
    set X1 [expr {$x1 - $ring_w}]
    set Y1 [expr {$y1 - $ring_w}]
    set X2 [expr {$x2 + $ring_w}]
    set Y2 [expr {$y2 + $ring_w}]

    # tap, contacts, li and metal1 on four sides
    set sides [list \
        [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] \
        [list $X1 $y1 $x1 $y2] [list $x2 $y1 $X2 $y2]]
    foreach side $sides {
        rect $layer(tap) {*}$side
    }
    set c 0.21
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        rect locali {*}$side
        rect metal1 {*}$side
    }
    # contact strips inside the tap, kept clear of the corners
    set cx1 [expr {$X1 + $c}]
    set cx2 [expr {$X2 - $c}]
    set cy1 [expr {$Y1 + $c}]
    set cy2 [expr {$Y2 - $c}]
    set t 0.17
    foreach strip [list \
        [list [expr {$x1 + 0.3}] $cy1 [expr {$x2 - 0.3}] [expr {$cy1 + $t}]] \
        [list [expr {$x1 + 0.3}] [expr {$cy2 - $t}] [expr {$x2 - 0.3}] $cy2] \
        [list $cx1 [expr {$y1 + 0.3}] [expr {$cx1 + $t}] [expr {$y2 - 0.3}]] \
        [list [expr {$cx2 - $t}] [expr {$y1 + 0.3}] $cx2 [expr {$y2 - 0.3}]]] {
        rect $layer(tapc) {*}$strip
        rect viali {*}$strip
    }

    # rail tracks carried out to the ring on both sides
    set record [property sikmir_rail]
    lassign $record net left right
    foreach piece [lrange $record 3 end] {
        lassign $piece ty1 ty2
        set mid [expr {($ty1 + $ty2) / 2.0}]
        rect metal2 [expr {$X1 + 0.05}] $ty1 [expr {$left + 0.1}] $ty2
        rect metal2 [expr {$right - 0.1}] $ty1 [expr {$X2 - 0.05}] $ty2
        via1 [expr {($X1 + $x1) / 2.0}] $mid
        via1 [expr {($X2 + $x2) / 2.0}] $mid
    }
    if {$type eq "p"} {
        set e 0.18
        rect nwell [expr {$X1 - $e}] [expr {$Y1 - $e}] [expr {$X2 + $e}] [expr {$Y2 + $e}]
    }
    property sikmir_ring [list $type $rail $X1 $Y1 $X2 $Y2 $ring_w]
    return $cell
}

# ---------------------------------------------------------------- output

# Save the cell as .mag and .gds and write its subcircuit, all into dir.
proc sikmir::write_cell {cell dir} {
    file mkdir $dir
    set dir [file normalize $dir]
    load $cell -silent
    select top cell
    variable spice
    if {![info exists spice($cell)]} {
        fail "cell $cell was not drawn by this library in this run"
    }
    set lines $spice($cell)
    set out [open [file join $dir $cell.spice] w]
    puts $out "* $cell, written by the sikmir generator from the same parameters as its layout"
    foreach line $lines {
        puts $out $line
    }
    close $out
    # Magic names a cell after the path it is saved to, so save from its folder
    set here [pwd]
    cd $dir
    save $cell
    gds write $cell.gds
    cd $here
    return $cell
}
