# ============================================================================
# symbol_pins.tcl  Symbol pins against generated subcircuit ports
# ============================================================================

namespace eval symbol_pins {}

proc symbol_pins::read_file {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Pins of an xschem symbol in netlist order, which is the order of the boxes
# on the pin layer (5). A pin order set by sim_pinnumber is not read here, so
# such a symbol is refused rather than compared in the wrong order.
proc symbol_pins::pins {path} {
    set pins {}
    foreach line [split [read_file $path] \n] {
        if {![string match {B 5 *} $line]} {
            continue
        }
        if {[string match *sim_pinnumber* $line]} {
            error "$path: pin order by sim_pinnumber is not read"
        }
        if {![regexp {^B 5(?: -?[0-9.e+-]+){4} \{(.*)\}\s*$} $line -> attributes]
                || ![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            error "$path: cannot read pin line '$line'"
        }
        lappend pins $name
    }
    if {![llength $pins]} {
        error "$path: no pins"
    }
    return $pins
}

# Ports of subcircuit cell in a SPICE file, with + continuation lines joined
proc symbol_pins::ports {path cell} {
    set text [string map {"\n+" " "} [read_file $path]]
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] .subckt]
                && [string equal -nocase [lindex $line 1] $cell]} {
            set ports {}
            foreach word [lrange $line 2 end] {
                if {[string match *=* $word]} {
                    break
                }
                lappend ports $word
            }
            if {![llength $ports]} {
                error "$path: subcircuit $cell has no ports"
            }
            return $ports
        }
    }
    error "$path: no subcircuit $cell"
}

# Empty when the symbol's pins equal the subcircuit's ports, name for name
# and in order; otherwise what differs.
proc symbol_pins::compare {symbol spice} {
    set cell [file rootname [file tail $symbol]]
    set pins [pins $symbol]
    set ports [ports $spice $cell]
    if {$pins eq $ports} {
        return ""
    }
    set missing {}
    foreach port $ports {
        if {$port ni $pins} {
            lappend missing $port
        }
    }
    set extra {}
    foreach pin $pins {
        if {$pin ni $ports} {
            lappend extra $pin
        }
    }
    if {[llength $missing] || [llength $extra]} {
        return "$cell: symbol lacks {$missing} and has {$extra} beyond the subcircuit"
    }
    return "$cell: symbol pins {$pins} are in another order than ports {$ports}"
}
