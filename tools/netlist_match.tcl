# ============================================================================
# netlist_match.tcl  Schematic netlist against generated subcircuit in netgen
# ============================================================================

namespace eval netlist_match {
    variable netgen    netgen
    variable devices   {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt}
    variable tolerance 0.0001
}

proc netlist_match::read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc netlist_match::default_setup {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's netgen setup cannot be found"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
}

# ---------------------------------------------------------------- netlists

# Logical lines of a SPICE file: continuations joined, comments and blank
# lines dropped
proc netlist_match::cards {text} {
    set text [string map {"\r" ""} $text]
    set text [regsub -all {\n[ \t]*\+} $text " "]
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Nodes of an X or M card, or {} for any other card
proc netlist_match::nodes {card} {
    set words [regexp -all -inline {\S+} $card]
    set head {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend head $word
    }
    switch -- [string toupper [string index $card 0]] {
        X {
            return [lrange $head 0 end-1]
        }
        M {
            return [lrange $head 0 3]
        }
    }
    return {}
}

# A device of four terminals that are all one net, such as a mirror's dummy
proc netlist_match::shorted {card} {
    set nodes [nodes $card]
    if {[llength $nodes] != 4} {
        return 0
    }
    set net [string tolower [lindex $nodes 0]]
    foreach node $nodes {
        if {[string tolower $node] ne $net} {
            return 0
        }
    }
    return 1
}

# Ports of every subcircuit, as a dict from lower-case name to port list
proc netlist_match::subcircuits {cards} {
    set found {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {![string equal -nocase [lindex $words 0] .subckt] || [llength $words] < 2} {
            continue
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend ports $word
        }
        dict set found [string tolower [lindex $words 1]] $ports
    }
    return $found
}

# Writes the netlist at path less its shorted devices to out and returns
# the number of devices dropped.
proc netlist_match::filter {path out} {
    set kept {}
    set dropped 0
    foreach card [cards [read_file $path]] {
        if {[shorted $card]} {
            incr dropped
            continue
        }
        lappend kept $card
    }
    set file [open $out w]
    puts $file "* $path less its shorted devices"
    puts $file [join $kept \n]
    close $file
    return $dropped
}

# ---------------------------------------------------------------- netgen

# The kit's setup followed by tighter rules for the project's devices. The
# kit allows 1 % on W and L and merges parallel units, which would pass
# L = 19.9 um for 20 um and one wide device for a row of units.
proc netlist_match::write_setup {kit path} {
    variable devices
    variable tolerance
    set file [open $path w]
    puts $file [list source $kit]
    puts $file [list foreach device $devices [string map [list @tolerance@ $tolerance] {
    foreach circuit {1 2} {
        if {[lsearch [set cells$circuit] $device] >= 0} {
            property "-circuit$circuit $device" tolerance {w @tolerance@} {l @tolerance@}
            property "-circuit$circuit $device" parallel disable
        }
    }
}]]
    close $file
    return $path
}

# Differences reported in a netgen comparison output, empty when it found
# none. An output without a final result cannot be read and is an error.
proc netlist_match::verdict {path} {
    set lines [split [read_file $path] \n]
    set final ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp {^Final result:\s*(.*?)\s*$} [lindex $lines $index] -> rest]} {
            if {$rest eq ""} {
                set rest [string trim [lindex $lines [expr {$index + 1}]]]
            }
            set final $rest
        }
    }
    if {$final eq ""} {
        error "$path: no final result of netgen in it, so it cannot be read"
    }
    set text [join $lines \n]

    set differences {}
    if {$final ne "Circuits match uniquely."} {
        lappend differences "final result: $final"
    }
    foreach {pattern label} {
        {Netlists do not match}         {netlists do not match}
        {\*\*Mismatch}                  {device or net counts differ}
        {\(no matching instance\)}      {a device has no counterpart}
        {\(no matching net\)}           {a net has no counterpart}
        {\(no matching pin\)}           {a port has no counterpart}
        {failed pin matching}           {ports differ}
        {with port errors}              {ports differ}
        {altered to match}              {ports differ}
        {[Pp]roperty errors}            {device properties differ}
    } {
        if {[regexp $pattern $text] && $label ni $differences} {
            lappend differences $label
        }
    }
    foreach line [regexp -all -inline -line {^\s*\S+\s+circuit1:.*circuit2:.*$} $text] {
        lappend differences [regsub -all {\s+} [string trim $line] " "]
    }
    return [join $differences "; "]
}

# Compares cell in the schematic netlist with the same cell in the generated
# netlist. Returns empty when they match, otherwise the differences found.
# Both copies, netgen's output and its log are left in folder.
proc netlist_match::compare {schematic generated cell folder {setup ""}} {
    variable netgen
    if {$setup eq ""} {
        set setup [default_setup]
    }
    if {![file readable $setup]} {
        error "netgen setup $setup cannot be read"
    }
    if {[auto_execok $netgen] eq ""} {
        error "netgen ($netgen) is not installed"
    }
    set differences {}

    # ports, which netgen matches by name and not by order
    set ports {}
    foreach side {schematic generated} path [list $schematic $generated] {
        set found [subcircuits [cards [read_file $path]]]
        if {![dict exists $found [string tolower $cell]]} {
            error "$path: no subcircuit $cell"
        }
        dict set ports $side $found
    }
    dict for {name list} [dict get $ports schematic] {
        if {![dict exists $ports generated $name]} {
            continue
        }
        set other [dict get $ports generated $name]
        if {[string tolower $list] ne [string tolower $other]} {
            lappend differences "ports of $name are {$list} in the schematic and {$other} generated"
        }
    }

    # copies without shorted dummies
    file mkdir $folder
    set copies {}
    foreach side {schematic generated} path [list $schematic $generated] {
        set copy [file join $folder $side.spice]
        filter $path $copy
        lappend copies $copy
    }

    set out [file join $folder netgen.out]
    set log [file join $folder netgen.log]
    set rules [write_setup $setup [file join $folder setup.tcl]]
    file delete $out $log
    set command [list {*}[auto_execok $netgen] -batch lvs \
        "[lindex $copies 0] $cell" "[lindex $copies 1] $cell" $rules $out]
    if {[catch {exec {*}$command < /dev/null >& $log} message]} {
        error "netgen failed on $cell ($message), see $log"
    }
    set result [verdict $out]
    if {$result ne ""} {
        lappend differences "netgen: $result"
    }
    return [join $differences "\n"]
}
