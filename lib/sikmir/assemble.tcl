# ============================================================================
# assemble.tcl  Blocks joined across a channel of metal2 lines
# ============================================================================

# assemble NAME PORTS TOP BOTTOM
# Blocks are {instance cell nets}, the nets in the order of the cell's ports.
# TOP blocks stand left to right above a channel, BOTTOM blocks upside down
# below it. Every net found on two ports, or named in PORTS, gets a metal2
# line in the channel and a metal3 drop onto each port's track.
proc sikmir::assemble {name ports top bottom} {
    check_name $name
    set instances {}
    set found {}
    foreach block [concat $top $bottom] {
        if {[llength $block] != 3} {
            fail "block '$block' must be {instance cell nets}"
        }
        lassign $block instance cell nets
        check_name $instance
        if {$instance in $instances} {
            fail "instance name '$instance' is used twice"
        }
        lappend instances $instance
        set cell_ports [port_list $cell]
        if {[llength $nets] != [llength $cell_ports]} {
            fail "instance $instance joins [llength $nets] nets to the [llength $cell_ports] ports of $cell"
        }
        foreach net $nets {
            check_net $net "net of instance $instance"
            lappend found $net
        }
    }
    if {[llength $top] == 0} {
        fail "no block to place above the channel"
    }
    foreach port $ports {
        check_net $port port
        if {$port ni $found} {
            fail "port '$port' is joined to no block"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        fail "port list '$ports' names a port twice"
    }

    # The whole plan is made before the cell is opened. A cell deleted after
    # instances were placed in it made a later DRC run crash Magic 8.3.629.
    set plan [plan_assembly $ports $top $bottom]
    new_cell $name
    if {[catch {draw_assembly $name $ports [concat $top $bottom] $plan} message options]} {
        drop_cell $name
        return -options $options $message
    }
    return $name
}

# Lines, block places and drops of an assembly, as a dict.
proc sikmir::plan_assembly {ports top bottom} {
    variable block_gap
    variable line_p

    # nets that need a line, those used mostly above the channel lying high
    set nets {}
    foreach tier {top bottom} {
        foreach block [set $tier] {
            foreach net [lindex $block 2] {
                if {$net ni $nets} {
                    lappend nets $net
                    set uses($net,top) 0
                    set uses($net,bottom) 0
                }
                incr uses($net,$tier)
            }
        }
    }
    set scored {}
    foreach net $nets {
        set total [expr {$uses($net,top) + $uses($net,bottom)}]
        if {$total > 1 || $net in $ports} {
            lappend scored [list $net [expr {double($uses($net,top) - $uses($net,bottom)) / $total}]]
        }
    }
    set lined {}
    foreach item [lsort -real -decreasing -index 1 $scored] {
        lappend lined [lindex $item 0]
    }
    set height [expr {$line_p * ([llength $lined] + 1)}]
    set lines {}
    foreach net $lined index [lsequence [llength $lined]] {
        set line_y($net) [snap [expr {$height - $line_p * ($index + 1)}]]
        lappend lines $net $line_y($net)
    }

    # blocks on both sides of the channel; an upside-down block maps y to
    # its top edge minus y
    set places {}
    set pins {}
    foreach tier {top bottom} orient {0 v} {
        set x 0.0
        foreach block [set $tier] {
            lassign $block instance cell nets
            lassign [bounds $cell] bx1 by1 bx2 by2
            set y [expr {$orient eq "v" ? -($by2 - $by1) : $height}]
            lappend places [list $instance $cell $orient $x $y]
            foreach net $nets port [port_list $cell] {
                if {$net ni $lined} {
                    continue
                }
                set spots {}
                foreach spot [landings $cell $port] {
                    lassign $spot px py
                    set qx [expr {$px - $bx1 + $x}]
                    set qy [expr {$orient eq "v" ? $by2 - $py + $y : $py - $by1 + $y}]
                    lappend spots [list [snap $qx] [snap $qy]]
                }
                lappend pins [list $net $tier $spots $instance]
            }
            set x [expr {$x + $bx2 - $bx1 + $block_gap}]
        }
    }

    # One drop per pin, pins with fewest spots first, searched depth first
    # with a bound on the steps
    set ranked {}
    foreach pin $pins {
        lappend ranked [list [llength [lindex $pin 2]] $pin]
    }
    set order {}
    foreach item [lsort -integer -index 0 $ranked] {
        lappend order [lindex $item 1]
    }
    set steps 20000
    set drops [choose_drops $order {} [array get line_y] steps]
    if {$drops eq ""} {
        fail "no free place for a drop of every net; widen the blocks or change their sides"
    }
    return [dict create lines $lines places $places drops $drops]
}

# Two drops may share an x only when one comes down from above onto a line
# that lies clear above the line of the other, which comes up from below.
proc sikmir::drops_clash {net tier x other_net other_tier other_x line_list} {
    variable drop_w
    variable drop_p
    if {abs($other_x - $x) >= $drop_p - 1e-9} {
        return 0
    }
    if {$tier eq $other_tier} {
        return 1
    }
    array set line_y $line_list
    set upper [expr {$tier eq "top" ? $net : $other_net}]
    set lower [expr {$tier eq "top" ? $other_net : $net}]
    expr {$line_y($upper) - $line_y($lower) < $drop_w + 0.3 - 1e-9}
}

proc sikmir::choose_drops {pins drops line_list steps_name} {
    upvar $steps_name steps
    if {[llength $pins] == 0} {
        return $drops
    }
    lassign [lindex $pins 0] net tier spots instance
    foreach spot $spots {
        if {[incr steps -1] < 0} {
            return ""
        }
        set free 1
        foreach drop $drops {
            lassign $drop other_net other_tier other_x
            if {[drops_clash $net $tier [lindex $spot 0] $other_net $other_tier $other_x $line_list]} {
                set free 0
                break
            }
        }
        if {!$free} {
            continue
        }
        set found [choose_drops [lrange $pins 1 end] [concat $drops [list [list $net $tier {*}$spot]]] $line_list steps]
        if {$found ne ""} {
            return $found
        }
    }
    return ""
}

proc sikmir::draw_assembly {name ports blocks plan} {
    variable block_gap
    variable line_h
    variable drop_w
    variable pin_w
    variable spice
    variable children
    array set line_y [dict get $plan lines]

    foreach place [dict get $plan places] {
        lassign $place instance cell orient x y
        box values [i $x] [i $y] [i $x] [i $y]
        set id [getcell $cell $orient]
        select cell $id
        identify $instance
        select clear
    }

    # drops and lines
    set half [expr {$drop_w / 2.0}]
    foreach drop [dict get $plan drops] {
        lassign $drop net tier px py
        set ly $line_y($net)
        rect metal3 [expr {$px - $half}] [expr {min($py, $ly) - $half}] [expr {$px + $half}] [expr {max($py, $ly) + $half}]
        foreach cy [list $py $ly] {
            rect via2 [expr {$px - 0.14}] [expr {$cy - 0.14}] [expr {$px + 0.14}] [expr {$cy + 0.14}]
        }
        lappend line_x($net) $px
    }
    set left [expr {-$block_gap - $pin_w}]
    set record {}
    variable drop_p
    set reach [expr {$drop_p * [llength $ports]}]
    foreach {net ly} [dict get $plan lines] {
        set xs [lsort -real $line_x($net)]
        set x1 [expr {$net in $ports ? $left : [lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        # A port line runs on past its last drop, so that an assembly one
        # level up finds a landing for every port clear of the drops here.
        if {$net in $ports} {
            set x2 [expr {$x2 + $reach}]
        }
        rect metal2 $x1 [expr {$ly - $line_h / 2.0}] $x2 [expr {$ly + $line_h / 2.0}]
        if {$net in $ports} {
            lappend record [list $net $ly $x1 $x2]
        }
    }
    foreach port $ports index [lsequence [llength $ports]] {
        set ly $line_y($port)
        pin $port metal2 $left [expr {$ly - $line_h / 2.0}] [expr {$left + $pin_w}] [expr {$ly + $line_h / 2.0}] [expr {$index + 1}]
    }

    # netlist and record
    set lines [list ".subckt $name $ports"]
    set cells {}
    foreach block $blocks {
        lassign $block instance cell nets
        lappend lines "X$instance $nets $cell"
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    lappend lines ".ends $name"
    set spice($name) $lines
    set children($name) $cells
    property sikmir_kind assembly
    property sikmir_ports $ports
    property sikmir_blocks $blocks
    # port lines and the x of every drop, for an assembly one level up that
    # lands on the ports
    set drop_x {}
    foreach drop [dict get $plan drops] {
        lappend drop_x [lindex $drop 2]
    }
    property sikmir_lines $record
    property sikmir_drops [lsort -real -unique $drop_x]
    if {[property sikmir_lines] ne $record || [property sikmir_drops] ne [lsort -real -unique $drop_x]} {
        fail "the lines and drops of $name do not fit in a property"
    }
}

proc sikmir::bounds {cell} {
    variable scale
    load $cell -silent
    select top cell
    set out {}
    foreach value [box values] {
        lappend out [expr {$value / double($scale)}]
    }
    select clear
    return $out
}

proc sikmir::port_list {cell} {
    variable spice
    if {![info exists spice($cell)]} {
        fail "cell $cell was not drawn by this library in this run"
    }
    lrange [lindex $spice($cell) 0] 2 end
}

# landings CELL NET
# Places {x y} on the cell's metal2 of port NET, in the cell's own um, where
# a via2 can land clear of every via1.
proc sikmir::landings {cell net} {
    variable track_top
    variable track_h
    variable track_p
    variable gap
    variable cont_in
    variable cont_w
    variable land_gap
    variable land_end
    if {$net ni [port_list $cell]} {
        fail "cell $cell has no port $net"
    }
    load $cell -silent
    if {[catch {property sikmir_kind} kind]} {
        set kind ""
    }
    set found {}
    switch -- $kind {
        devices {
            foreach track [property sikmir_tracks] {
                lassign $track each y1 y2 x1 x2 vias
                if {$each ne $net} {
                    continue
                }
                set y [snap [expr {($y1 + $y2) / 2.0}]]
                for {set x [expr {$x1 + $land_end}]} {$x <= $x2 - $land_end + 1e-9} {set x [expr {$x + 0.1}]} {
                    set free 1
                    foreach via $vias {
                        if {abs($via - $x) < $land_gap} {
                            set free 0
                        }
                    }
                    if {$free} {
                        lappend found [list [snap $x] $y]
                    }
                }
            }
        }
        mirror {
            # Row 0 is the lowest and its tracks hold the ports. Its slots
            # are counted from its dummies, and each track carries a via1
            # only where a column of its own net meets it.
            lassign [property sikmir_unit] w l
            set ports [property sikmir_ports]
            set tracks [property sikmir_track_nets]
            set t [lsearch -exact $ports $net]
            set rail [expr {[llength $ports] - 1}]
            set track [expr {$t == $rail ? [llength $tracks] - 1 : [lsearch -exact $tracks $net]}]
            set y0 [expr {-$track_top + [llength $tracks] * $track_p}]
            set y [snap [expr {$y0 + $track_top - $track * $track_p - $track_h / 2.0}]]
            set pitch [expr {$l + $gap}]
            set into [expr {$cont_in + $cont_w / 2.0}]
            set last -1
            foreach dummy [property sikmir_dummies] {
                lassign $dummy dx dy
                if {abs($dy - ($y0 + $w / 2.0)) < 1e-6} {
                    set last [expr {max($last, round(($dx - 0.5 - $l / 2.0) / $pitch))}]
                }
            }
            if {$last < 1} {
                fail "cell $cell records no dummies to find its first row by"
            }
            set order [interdigitate [property sikmir_ratios]]
            if {[catch {property sikmir_gate} driven] || $driven eq ""} {
                set driven 0
            }
            set vias {}
            for {set slot 0} {$slot <= $last} {incr slot} {
                set x0 [expr {$slot * $pitch + 0.5}]
                set unit [expr {$slot == 0 || $slot == $last ? "dummy" : [lindex $order $slot-1]}]
                if {$t == $rail} {
                    lappend vias [expr {$x0 - $into}]
                    if {$unit eq "dummy"} {
                        lappend vias [expr {$x0 + $l + $into}]
                    }
                } elseif {$unit ne "dummy" && $unit + $driven == $t} {
                    lappend vias [expr {$x0 + $l + $into}]
                }
            }
            set x_end [expr {$last * $pitch + 0.5 + $l}]
            for {set x -0.25} {$x <= $x_end} {set x [expr {$x + 0.1}]} {
                set free 1
                foreach via $vias {
                    if {abs($via - $x) < $land_gap} {
                        set free 0
                    }
                }
                if {$free} {
                    lappend found [list [snap $x] $y]
                }
            }
        }
        dense {
            # the foot of every track of the net, below the lowest row
            set landing [lassign [property sikmir_landings] y]
            if {![dict exists $landing $net]} {
                fail "cell $cell records no landing of $net"
            }
            foreach x [dict get $landing $net] {
                lappend found [list $x $y]
            }
        }
        assembly {
            # A drop from a parent runs from the port's line across the
            # blocks on the channel side of it, so it keeps a drop's pitch
            # from every drop of this assembly. No block may hold metal3 of
            # its own there.
            variable drop_p
            set drops [property sikmir_drops]
            set lines [property sikmir_lines]
            foreach block [property sikmir_blocks] {
                load [lindex $block 1] -silent
                if {![catch {property sikmir_kind} kind] && $kind eq "dense"} {
                    fail "cell $cell holds the dense block [lindex $block 1], whose metal3 a drop would cross"
                }
            }
            load $cell -silent
            foreach line $lines {
                lassign $line each y x1 x2
                if {$each ne $net} {
                    continue
                }
                for {set x [expr {$x1 + $land_end}]} {$x <= $x2 - $land_end + 1e-9} {set x [expr {$x + 0.1}]} {
                    set free 1
                    foreach drop $drops {
                        if {abs($drop - $x) < $drop_p - 1e-9} {
                            set free 0
                            break
                        }
                    }
                    if {$free} {
                        lappend found [list [snap $x] $y]
                    }
                }
            }
        }
        default {
            fail "cell $cell records no tracks to land on"
        }
    }
    return $found
}
