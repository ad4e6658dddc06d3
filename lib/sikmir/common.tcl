# ============================================================================
# common.tcl  Namespace settings, checks and drawing helpers
# ============================================================================

package provide sikmir 0.1

namespace eval sikmir {
    namespace export unit mirror dense_mirror guard_ring devices assemble landings bounds write_cell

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

    # cells of sized devices: columns, tap strips and the routing channel
    variable gate_col   0.545
    variable dev_pitch  1.10
    variable dev_lead   1.075
    variable dev_tail   0.375
    variable seg_gap    0.80
    variable tap_gap    0.71
    variable tap_h      0.60
    variable dtrack_h   0.28
    variable dtrack_p   0.42
    variable chan_edge  0.15
    variable chan_min   1.64
    variable pin_w      0.50
    variable pin_gap    0.20
    variable via_end    0.16

    # assembly: blocks on both sides of a channel of metal2 lines
    variable block_gap  1.50
    variable line_h     0.34
    variable line_p     0.64
    variable drop_w     0.34
    variable drop_p     0.70
    variable land_gap   0.45
    variable land_end   0.20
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
    if {[llength $ratios] < 1} {
        fail "ratio list '$ratios' needs the diode's units"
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

proc sikmir::check_net {net what} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "$what '$net' must be letters, digits and _"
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

proc sikmir::pin {name layer x1 y1 x2 y2 index} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc sikmir::snap {um} {
    expr {round($um * 200.0) / 200.0}
}

# ---------------------------------------------------------------- lists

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
