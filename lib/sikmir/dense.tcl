# ============================================================================
# dense.tcl  Dense multi-output mirror with tracks over the devices
# ============================================================================

# dense_mirror type W L ratios ?-name CELL? ?-rows N? ?-sensitive 0|1? ?-dummy_l L?
#              ?-dummy_w W? ?-cascode 0|1?
# The first ratio is the diode's unit count, the rest are outputs, with the
# ports of mirror (IN, OUT1 to OUTn and the rail). With -cascode 1 the
# diode's drain is port D, apart from the gate line IN, for a cascode
# between the two. Rows stand 0.95 um apart.
# Every column carries a vertical metal2 track of each net over its gates,
# and metal3 lines over the rows join the tracks of one net. Each row ends in
# a short dummy, and a narrow dummy row lies below and above the units.
proc sikmir::dense_mirror {type w l ratios args} {
    variable wmin
    check_type $type
    check_size $w $l
    check_ratios $ratios
    array set option [list -name "" -rows 1 -sensitive 0 -dummy_l 2 -dummy_w $wmin -cascode 0]
    foreach {key value} $args {
        if {![info exists option($key)]} {
            fail "unknown option '$key' of dense_mirror"
        }
        set option($key) $value
    }
    if {[llength $ratios] < 2} {
        fail "dense_mirror needs the diode's units and at least one output in '$ratios'"
    }
    set total [tcl::mathop::+ {*}$ratios]
    if {![string is integer -strict $option(-rows)] || $option(-rows) < 1 || $option(-rows) > $total} {
        fail "rows must be a whole number from 1 to $total, not '$option(-rows)'"
    }
    if {$option(-sensitive) ni {0 1}} {
        fail "sensitive must be 0 or 1"
    }
    if {$option(-cascode) ni {0 1}} {
        fail "cascode must be 0 or 1"
    }
    if {[catch {check_size $option(-dummy_w) $option(-dummy_l)} message]} {
        fail "dummy: [string range $message 8 end]"
    }
    if {$w < 1.1} {
        fail "W = $w um is too narrow for the source and drain stubs (1.1 um or more)"
    }
    if {$option(-dummy_l) < 2.0} {
        fail "dummy L = $option(-dummy_l) um leaves no room for its rail track (2 um or more)"
    }
    if {$option(-dummy_w) > $w} {
        fail "dummy row W = $option(-dummy_w) um is wider than the unit"
    }
    if {$option(-name) eq ""} {
        set option(-name) "sikmir_${type}dense_[join $ratios _]"
    }
    check_name $option(-name)
    set name $option(-name)
    new_cell $name
    if {[catch {draw_dense $type $w $l $ratios $name [array get option]} message options]} {
        drop_cell $name
        return -options $options $message
    }
    return $name
}

proc sikmir::draw_dense {type w l ratios name optionlist} {
    variable gap
    variable col_w
    variable gate_lo
    variable gate_hi
    variable drop_p
    variable line_h
    array set option $optionlist
    set rail [rail_name $type]
    set device [device_name $type]
    set outputs [expr {[llength $ratios] - 1}]
    set nets [list IN]
    set drains [list IN]
    if {$option(-cascode)} {
        lappend nets D
        set drains [list D]
    }
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend nets OUT$k
        lappend drains OUT$k
    }
    # A rail track stands between every two signal tracks, because the
    # outputs are comparison nodes that swing and would couple into each
    # other and into the gate line.
    set tracks [list IN]
    foreach net [lrange $nets 1 end] {
        lappend tracks $rail $net
    }
    lappend tracks $rail
    set ntracks [llength $tracks]
    set dl $option(-dummy_l)
    set dw $option(-dummy_w)

    # geometry
    set row_space 0.95
    set stub_h 0.32
    set stub_in 0.15
    set half [expr {$line_h / 2.0}]
    set span [expr {($ntracks - 1) * $drop_p}]
    if {$span + 2 * $half + 1.0 > $l} {
        fail "L = $l um is too short for $ntracks tracks at $drop_p um"
    }
    # rows of the interdigitated order, every other row reversed, then
    # units swapped towards a common centre
    set order [interdigitate $ratios]
    set total [llength $order]
    set per_row [expr {($total + $option(-rows) - 1) / $option(-rows)}]
    set rows {}
    for {set start 0} {$start < $option(-rows) * $per_row} {incr start $per_row} {
        set row [lrange $order $start [expr {$start + $per_row - 1}]]
        while {[llength $row] < $per_row} {
            lappend row dummy
        }
        if {[llength $rows] % 2} {
            set row [lreverse $row]
        }
        lappend rows $row
    }

    set rows [centre_units $rows [expr {$l + $gap}] [expr {$w + $row_space}]]

    # columns: short dummy, units, short dummy
    set columns [expr {$per_row + 2}]
    set column_x {}
    set column_l {}
    set x 0.5
    for {set c 0} {$c < $columns} {incr c} {
        set cl [expr {$c == 0 || $c == $columns - 1 ? $dl : $l}]
        lappend column_x $x
        lappend column_l $cl
        set x [expr {$x + $cl + $gap}]
    }

    # row bottoms, dummy row first and last
    set row_w [concat [list $dw] [lrepeat $option(-rows) $w] [list $dw]]
    set row_y {}
    set y 0.0
    foreach rw $row_w {
        lappend row_y $y
        set y [expr {$y + $rw + $row_space}]
    }
    set y_land [expr {-0.6}]
    set y_top [expr {[lindex $row_y end] + $dw + $gate_hi}]

    # track x in every column
    set track_x {}
    foreach x0 $column_x cl $column_l c [lsequence $columns] {
        if {$c == 0 || $c == $columns - 1} {
            lappend track_x [list $rail [snap [expr {$x0 + $cl / 2.0}]]]
            continue
        }
        set first [snap [expr {$x0 + ($cl - $span) / 2.0}]]
        set each {}
        foreach net $tracks t [lsequence $ntracks] {
            lappend each $net [expr {$first + $t * $drop_p}]
        }
        lappend track_x $each
    }

    set lines [list ".subckt $name [concat $nets [list $rail]]"]
    set devices 0
    set dummies {}
    set via_y {}
    foreach r [lsequence [llength $row_w]] {
        set y0 [lindex $row_y $r]
        set rw [lindex $row_w $r]
        set unit_row [expr {$r > 0 && $r < [llength $row_w] - 1}]
        foreach c [lsequence $columns] {
            set x0 [lindex $column_x $c]
            set cl [lindex $column_l $c]
            set slot dummy
            if {$unit_row && $c > 0 && $c < $columns - 1} {
                set slot [lindex $rows [expr {$r - 1}] [expr {$c - 1}]]
            }
            set is_dummy [expr {$slot eq "dummy"}]
            lassign [paint_unit $type $rw $cl $x0 $y0 $y0 $is_dummy] sc dc
            array unset at
            foreach {net x} [lindex $track_x $c] {
                if {![info exists at($net)]} {
                    set at($net) $x
                }
            }
            set sy1 [expr {$y0 + $rw - $stub_in - $stub_h}]
            set dy1 [expr {$y0 + $stub_in}]
            incr devices
            if {$is_dummy} {
                # source, drain and gate on the rail, one strip across
                set sy1 [expr {$y0 + ($rw - $stub_h) / 2.0}]
                rect metal1 [expr {$sc - $col_w / 2}] $sy1 [expr {$dc + $col_w / 2}] [expr {$sy1 + $stub_h}]
                via1 $at($rail) [expr {$sy1 + $stub_h / 2.0}]
                lappend via_y [expr {$sy1 + $stub_h / 2.0}]
                lappend dummies [list [expr {$x0 + $cl / 2.0}] [expr {$y0 + $rw / 2.0}]]
                lappend lines "XD$devices $rail $rail $rail $rail $device w=$rw l=$cl"
                continue
            }
            set net [lindex $drains $slot]

            # source stub right to the rail track, drain stub left to its
            # own, the gate strip onto IN
            rect metal1 [expr {$sc - $col_w / 2}] $sy1 [expr {$at($rail) + 0.19}] [expr {$sy1 + $stub_h}]
            via1 $at($rail) [expr {$sy1 + $stub_h / 2.0}]
            rect metal1 [expr {$at($net) - 0.19}] $dy1 [expr {$dc + $col_w / 2}] [expr {$dy1 + $stub_h}]
            via1 $at($net) [expr {$dy1 + $stub_h / 2.0}]
            set gy1 [expr {$y0 + $rw + $gate_lo}]
            set gy2 [expr {$y0 + $rw + $gate_hi}]
            rect metal1 [expr {$x0 + 0.02}] $gy1 [expr {$x0 + $cl - 0.02}] $gy2
            via1 $at(IN) [expr {($gy1 + $gy2) / 2.0}]
            lappend via_y [expr {$sy1 + $stub_h / 2.0}] [expr {$dy1 + $stub_h / 2.0}] [expr {($gy1 + $gy2) / 2.0}]
            lappend lines "XM$devices $net IN $rail $rail $device w=$w l=$l"
        }
    }

    # vertical metal2 tracks
    foreach each $track_x {
        foreach {net x} $each {
            rect metal2 [expr {$x - $half}] [expr {$y_land - 0.2}] [expr {$x + $half}] $y_top
            lappend spots($net) [list $x $y_land]
        }
    }

    # metal3 lines, each with a via2 on every track of its net, where no
    # via1 lies under the via2
    set via_y [lsort -real -unique $via_y]
    set slots {}
    set last [expr {$y_land}]
    for {set y [expr {$y_land + 0.7}]} {$y < $y_top - 0.3} {set y [expr {$y + 0.05}]} {
        if {$y < $last + 0.7 - 1e-9} {
            continue
        }
        set clear 1
        foreach v $via_y {
            if {abs($v - $y) < 0.32} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set y [snap $y]
            lappend slots $y
            set last $y
        }
    }
    if {[llength $slots] < $ntracks} {
        fail "$option(-rows) rows of W = $w um leave room for [llength $slots] metal3 lines, $ntracks needed"
    }
    foreach net $tracks ly [lrange $slots 0 [expr {$ntracks - 1}]] {
        set xs {}
        foreach spot $spots($net) {
            lappend xs [lindex $spot 0]
        }
        set xs [lsort -real $xs]
        # a net on a single column still needs the least metal3 area
        set x1 [expr {min([lindex $xs 0] - $half, ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.4)}]
        set x2 [expr {max([lindex $xs end] + $half, ([lindex $xs 0] + [lindex $xs end]) / 2.0 + 0.4)}]
        rect metal3 $x1 [expr {$ly - $half}] $x2 [expr {$ly + $half}]
        foreach x $xs {
            rect via2 [expr {$x - 0.14}] [expr {$ly - 0.14}] [expr {$x + 0.14}] [expr {$ly + 0.14}]
        }
    }

    # ports on the foot of the first unit column's tracks, the rail on the
    # left dummy's
    array unset at
    foreach {net x} [lindex $track_x 1] {
        set at($net) $x
    }
    set at($rail) [lindex $track_x 0 1]
    foreach net [concat $nets [list $rail]] index [lsequence [expr {[llength $nets] + 1}]] {
        set x $at($net)
        pin $net metal2 [expr {$x - $half}] [expr {$y_land - 0.2}] [expr {$x + $half}] [expr {$y_land + 0.2}] [expr {$index + 1}]
    }

    lappend lines ".ends $name"
    variable spice
    set spice($name) $lines
    set landing [list $y_land]
    foreach net [concat $nets [list $rail]] {
        set xs {}
        foreach spot $spots($net) {
            lappend xs [lindex $spot 0]
        }
        lappend landing $net $xs
    }
    set left_x [lindex $track_x 0 1]
    set right_x [lindex $track_x end 1]
    set ry [expr {[lindex $row_y 1] + $w / 2.0}]
    property sikmir_kind dense
    property sikmir_type $type
    property sikmir_ratios $ratios
    property sikmir_cascode $option(-cascode)
    property sikmir_unit "$w $l"
    property sikmir_rows $option(-rows)
    property sikmir_sensitive $option(-sensitive)
    property sikmir_dummies $dummies
    property sikmir_ports [concat $nets [list $rail]]
    # Magic refuses a property of more than 2048 characters with a message
    # only, so the record is read back
    property sikmir_landings $landing
    if {[property sikmir_landings] ne $landing} {
        fail "the landings of $name do not fit in one property; use more rows"
    }
    property sikmir_rail [list $rail [expr {$left_x - $half}] [expr {$right_x + $half}] \
        [list [expr {$ry - $half}] [expr {$ry + $half}]]]
    if {$type eq "p"} {
        well_cover
    }
    set reach {}
    set diff_right [expr {[lindex $column_x end] + $dl + 0.29}]
    foreach y0 $row_y {
        lappend reach [list $y0 $diff_right "" ""]
    }
    check_reach $w $reach
}

# Units swapped pairwise, the best swap first, while the sum over the nets of
# (unit count times centroid offset from the array centre) squared falls.
# The pitches are in um, so the cost weighs x and y as a gradient would.
proc sikmir::centre_units {rows x_pitch y_pitch} {
    set cells {}
    foreach row $rows r [lsequence [llength $rows]] {
        foreach slot $row c [lsequence [llength $row]] {
            lappend cells [list $r $c]
        }
    }
    set best [centre_cost $rows $x_pitch $y_pitch]
    for {set step 0} {$step < 100} {incr step} {
        set found ""
        foreach a $cells {
            foreach b $cells {
                lassign $a r1 c1
                lassign $b r2 c2
                set u1 [lindex $rows $r1 $c1]
                set u2 [lindex $rows $r2 $c2]
                if {$u1 eq $u2} {
                    continue
                }
                set trial $rows
                lset trial $r1 $c1 $u2
                lset trial $r2 $c2 $u1
                set cost [centre_cost $trial $x_pitch $y_pitch]
                if {$cost < $best - 1e-9} {
                    set best $cost
                    set found $trial
                }
            }
        }
        if {$found eq ""} {
            break
        }
        set rows $found
    }
    return $rows
}

proc sikmir::centre_cost {rows x_pitch y_pitch} {
    set nrows [llength $rows]
    set sum_x {}
    set sum_y {}
    foreach row $rows r [lsequence $nrows] {
        set ncols [llength $row]
        foreach slot $row c [lsequence $ncols] {
            if {$slot eq "dummy"} {
                continue
            }
            if {![dict exists $sum_x $slot]} {
                dict set sum_x $slot 0.0
                dict set sum_y $slot 0.0
            }
            dict set sum_x $slot [expr {[dict get $sum_x $slot] + ($c - ($ncols - 1) / 2.0) * $x_pitch}]
            dict set sum_y $slot [expr {[dict get $sum_y $slot] + ($r - ($nrows - 1) / 2.0) * $y_pitch}]
        }
    }
    set cost 0.0
    dict for {slot x} $sum_x {
        set cost [expr {$cost + $x ** 2 + [dict get $sum_y $slot] ** 2}]
    }
    return $cost
}
