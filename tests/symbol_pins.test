# ============================================================================
# symbol_pins.test  Symbols in cells/ against their generated subcircuits
# ============================================================================

package require tcltest 2.5

namespace eval ::symbol_pins_test {
    namespace import ::tcltest::*
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases symbol_pins]
    variable symbols
    variable symbol
    variable found
    variable message
}
source [file join $::symbol_pins_test::root tools symbol_pins.tcl]

namespace eval ::symbol_pins_test {

proc compare {folder {spice t_mirror.spice}} {
    variable cases
    symbol_pins::compare [file join $cases $folder t_mirror.sym] [file join $cases $spice]
}

# ---------------------------------------------------------------- the check

test pins-equal {pins equal to the ports, across a continuation line} -body {
    compare .
} -result {}

test pins-missing {a port without a pin is named} -body {
    compare missing
} -result {t_mirror: symbol lacks {OUT2} and has {} beyond the subcircuit}

test pins-extra {a pin without a port is named} -body {
    compare extra
} -result {t_mirror: symbol lacks {} and has {OUT3} beyond the subcircuit}

test pins-renamed {a renamed pin is named both ways} -body {
    compare renamed
} -result {t_mirror: symbol lacks {VSS} and has {GND} beyond the subcircuit}

test pins-order {the same names in another order fail} -body {
    compare swapped
} -result {t_mirror: symbol pins {IN OUT2 OUT1 VSS} are in another order than ports {IN OUT1 OUT2 VSS}}

test pins-none {a symbol without pins fails} -body {
    list [catch {compare nopins} message] [string match {*no pins} $message]
} -result {1 1}

test pins-garbled {a pin line that cannot be read fails} -body {
    list [catch {compare garbled} message] [string match {*cannot read pin line*} $message]
} -result {1 1}

test pins-pinnumber {a pin order by sim_pinnumber is refused} -body {
    list [catch {compare pinnumber} message] [string match {*sim_pinnumber is not read} $message]
} -result {1 1}

test ports-other-cell {a SPICE file without the cell fails} -body {
    list [catch {compare . no_subckt.spice} message] [string match {*no subcircuit t_mirror} $message]
} -result {1 1}

test ports-none {a subcircuit without ports fails} -body {
    list [catch {compare . no_ports.spice} message] [string match {*has no ports} $message]
} -result {1 1}

test ports-missing-file {a missing SPICE file fails} -body {
    list [catch {compare . absent.spice} message] [string match {*cannot be read} $message]
} -result {1 1}

# ---------------------------------------------------------------- the cells

set symbols [lsort [glob -nocomplain -directory [file join $root cells] *.sym]]

test cells-found {cells/ holds symbols to compare} -body {
    expr {[llength $symbols] > 0}
} -result 1

foreach symbol $symbols {
    set cell [file rootname [file tail $symbol]]
    test cell-$cell "symbol $cell has the ports of its generated subcircuit" -body {
        # build/schematics holds xschem's netlists, which take their pins from the symbol
        set found [lsearch -all -inline -not [glob -nocomplain -directory [file join $root build] */$cell.spice] */build/schematics/*]
        if {[llength $found] != 1} {
            error "expected one generated build/*/$cell.spice, found [llength $found]"
        }
        symbol_pins::compare $symbol [lindex $found 0]
    } -result {}
}

}

namespace eval ::symbol_pins_test {
    cleanupTests
}
