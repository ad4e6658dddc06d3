#!/usr/bin/env tclsh
# ==============================================================================
# sizing.tcl  Unit sizes of the flash3 input and reference mirrors
# ==============================================================================

namespace eval ::sizing {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable device
    array set device {
        n sky130_fd_pr__nfet_01v8_lvt
        p sky130_fd_pr__pfet_01v8_lvt
    }

    # Design targets
    variable iref        10e-9
    variable top         7
    variable n_units     8
    variable p_units     29
    variable inl_limit   0.5
    variable mc_samples  200
    variable run_yield   0.995
    variable step_time   50e-6
    variable slew_share  0.5
    variable step_from   0.0
    variable step_to     15e-9
    variable l_max       20.0
    variable w_min       0.42
    variable w_max       40.0
    variable grid        0.5

    # Reconciliation of the card constants
    variable tol_mean    0.10
    variable tol_point   0.20
    variable min_samples 50

    # Physics
    variable boltzmann_q 8.617333262e-5
    variable eps0        8.8541878128e-12
    variable overlap     0.25e-15

    # Corner runs: name, library section, supply, temperature
    variable corners {
        tt tt 1.2  27
        ss ss 1.0 -40
        ff ff 1.5  85
    }
}

proc ::sizing::fail {message} {
    return -code error -errorcode {SIZING} $message
}

proc ::sizing::is_number {text} {
    variable number
    return [regexp $number $text]
}

# ------------------------------------------------------------------ ngspice

# Runs one deck in its own folder, where a .spiceinit pins ngspice to one
# thread; returns what ngspice printed.
proc ::sizing::run_ngspice {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.spice]
    set out [open $deck w]
    puts -nonewline $out $text
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    close $out

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.spice 2>@1} output]
    cd $here

    set log [open [file join $folder $name.out] w]
    puts -nonewline $log $output
    close $log
    if {$status} {
        set tail [join [lrange [split $output \n] end-8 end] \n]
        fail "ngspice failed on $deck:\n$tail"
    }
    return $output
}

# Values of 'name = number' lines, for exactly the names asked for
proc ::sizing::printed_values {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set values {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            fail "ngspice output has no value for $name"
        }
        set value [dict get $found $key]
        if {![is_number $value]} {
            fail "ngspice output has a garbled value for $name: '$value'"
        }
        lappend values [expr {double($value)}]
    }
    return $values
}

# Mean and sigma of (value / reference - 1) over the named output currents
proc ::sizing::measure_sigma {output names reference min_count} {
    if {![is_number $reference] || $reference == 0} {
        fail "bad reference current '$reference'"
    }
    if {[llength $names] < $min_count} {
        fail "[llength $names] samples asked for, at least $min_count needed"
    }
    set errors {}
    foreach value [printed_values $output $names] {
        set ratio [expr {$value / double($reference)}]
        if {$ratio <= 0} {
            fail "output current $value has the wrong sign for reference $reference"
        }
        lappend errors [expr {$ratio - 1.0}]
    }
    return [statistics $errors $min_count]
}

proc ::sizing::statistics {values min_count} {
    set count [llength $values]
    if {$count < $min_count || $count < 2} {
        fail "$count samples, at least $min_count needed"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create count $count mean $mean sigma $sigma]
}

# ------------------------------------------------------------------ selection

# Key of the largest value in a dict; the first one wins a tie
proc ::sizing::largest {values} {
    if {[dict size $values] == 0} {
        fail "nothing to choose from"
    }
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

# Worst corner is the one with the largest gate voltage: it takes headroom
proc ::sizing::worst_corner {table quantity} {
    set values [dict create]
    dict for {corner figures} $table {
        if {![dict exists $figures $quantity]} {
            fail "corner $corner has no $quantity"
        }
        dict set values $corner [dict get $figures $quantity]
    }
    set corner [largest $values]
    return [list $corner [dict get $values $corner]]
}

# ------------------------------------------------------------------ constants file

proc ::sizing::check_entry {entry keys where} {
    if {[catch {dict size $entry}] || [llength $entry] % 2} {
        fail "$where: not a list of key value pairs: $entry"
    }
    foreach key $keys {
        if {![dict exists $entry $key]} {
            fail "$where: no $key in {$entry}"
        }
        set value [dict get $entry $key]
        if {$key eq "type"} {
            if {$value ni {n p}} {
                fail "$where: type '$value' is neither n nor p"
            }
        } elseif {![is_number $value]} {
            fail "$where: $key '$value' is not a number"
        } elseif {$key ni {mean} && $value <= 0} {
            fail "$where: $key $value is not positive"
        }
    }
}

# The file is Tcl, so it is evaluated in a safe interpreter of its own
proc ::sizing::load_constants {path} {
    variable min_samples
    if {![file exists $path]} {
        fail "mismatch constants $path not found (it is made by tclsh tools/mismatch_mc.tcl)"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set child [interp create -safe]
    set status [catch {
        $child eval $text
        set points [$child eval {set mismatch(points)}]
        set gmid [expr {[$child eval {info exists mismatch(gmid)}] ? [$child eval {set mismatch(gmid)}] : {}}]
    } message]
    interp delete $child
    if {$status} {
        fail "garbled mismatch constants $path: $message"
    }

    set index 0
    foreach point $points {
        incr index
        check_entry $point {type w l current samples seed mean sigma vt_sigma vt_gain gmid vgs} "$path point $index"
        if {[dict get $point samples] < $min_samples} {
            fail "$path point $index: [dict get $point samples] samples, at least $min_samples needed"
        }
    }
    set index 0
    foreach point $gmid {
        incr index
        check_entry $point {type w l current gmid vgs} "$path gm/Id point $index"
    }

    foreach type {n p} {
        set sizes {}
        set currents {}
        foreach point $points {
            if {[dict get $point type] ne $type} {
                continue
            }
            set size [format %.2f,%.2f [dict get $point w] [dict get $point l]]
            if {$size ni $sizes} {
                lappend sizes $size
            }
            set current [format %.3e [dict get $point current]]
            if {$current ni $currents} {
                lappend currents $current
            }
        }
        if {[llength $sizes] < 2 || [llength $currents] < 2} {
            fail "$path has too few $type points: [llength $sizes] sizes and [llength $currents] currents, at least 2 of each needed"
        }
    }
    return [dict create points $points gmid $gmid]
}

# ------------------------------------------------------------------ model card

proc ::sizing::card_folder {pdk_root pdk} {
    set folder [file join $pdk_root $pdk libs.tech combined continuous]
    if {![file isdirectory [file join $pdk_root $pdk]]} {
        fail "kit $pdk not found under $pdk_root"
    }
    if {![file isdirectory $folder]} {
        fail "kit $pdk has no model folder $folder"
    }
    return $folder
}

proc ::sizing::read_text {path} {
    if {![file readable $path]} {
        fail "model file $path not found"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# VT mismatch constants (V um) and the n oxide of the kit's model card
proc ::sizing::read_card {pdk_root pdk} {
    variable device
    set folder [card_folder $pdk_root $pdk]
    set global [file join $folder models_global.spice]
    set text [read_text $global]

    set card [dict create]
    foreach type {n p} {
        set name sw_mm_vth0_$device($type)
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            fail "parameter $name not found in $global"
        }
        if {![is_number $value] || $value <= 0} {
            fail "parameter $name in $global is not a positive number: '$value'"
        }
        dict set card $type [expr {double($value)}]
    }

    set fets [file join $folder models_fet.spice]
    set text [read_text $fets]
    set start [string first ".model nlowvt_model." $text]
    if {$start < 0} {
        fail "no nlowvt_model card in $fets"
    }
    set end [string first ".model" $text [expr {$start + 6}]]
    set block [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    foreach name {toxe epsrox} {
        if {![regexp -nocase "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $block -> value] || ![is_number $value]} {
            fail "no $name in the first nlowvt_model card of $fets"
        }
        dict set card $name [expr {double($value)}]
    }
    return $card
}

# ------------------------------------------------------------------ reconciliation

# VT constants (V um) of one point: the spread that the run drew, and the one
# that its pair sigma implies through gm/Id
proc ::sizing::point_constants {point} {
    dict with point {
        set root_area [expr {sqrt($w * $l)}]
        return [dict create \
            drawn [expr {$vt_sigma / sqrt(2.0) * $root_area}] \
            implied [expr {$sigma / (sqrt(2.0) * $gmid) * $root_area}] \
            gain [expr {$vt_gain / $gmid}]]
    }
}

proc ::sizing::mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Ratios to the card constant for each point and their means, by type
proc ::sizing::reconcile {points card} {
    set result [dict create]
    foreach type {n p} {
        set rows {}
        foreach point $points {
            if {[dict get $point type] ne $type} {
                continue
            }
            set constants [point_constants $point]
            dict set constants drawn_ratio [expr {[dict get $constants drawn] / [dict get $card $type]}]
            dict set constants implied_ratio [expr {[dict get $constants implied] / [dict get $card $type]}]
            lappend rows [dict merge $point $constants]
        }
        set entry [dict create card [dict get $card $type] rows $rows]
        foreach key {drawn implied gain drawn_ratio implied_ratio} {
            dict set entry $key [mean [lmap row $rows {dict get $row $key}]]
        }
        dict set result $type $entry
    }
    return $result
}

# The run must draw the card's spread. The pair sigma that gm/Id implies may
# fall below the card but not above it, because the sizing takes gm/Id as the
# current's VT sensitivity; where the model's own sensitivity is lower (the
# p card) that only overstates the sigma.
proc ::sizing::check_reconciled {result} {
    variable tol_mean
    variable tol_point
    dict for {type entry} $result {
        set ratio [dict get $entry drawn_ratio]
        if {abs($ratio - 1.0) > $tol_mean} {
            fail [format "the Monte Carlo drew a %s VT constant of %.3f mV um, %.2f times the card's %.3f mV um, outside %.0f %%" \
                $type [expr {1e3 * [dict get $entry drawn]}] $ratio [expr {1e3 * [dict get $entry card]}] [expr {100 * $tol_mean}]]
        }
        set ratio [dict get $entry implied_ratio]
        if {$ratio > 1.0 + $tol_mean} {
            fail [format "the %s pair sigma implies a VT constant of %.3f mV um through gm/Id, %.2f times the card's %.3f mV um, above %.0f %%" \
                $type [expr {1e3 * [dict get $entry implied]}] $ratio [expr {1e3 * [dict get $entry card]}] [expr {100 * $tol_mean}]]
        }
        foreach row [dict get $entry rows] {
            set where [format "%s point %g x %g um at %g nA" $type [dict get $row w] [dict get $row l] \
                [expr {1e9 * [dict get $row current]}]]
            if {abs([dict get $row drawn_ratio] - 1.0) > $tol_point} {
                fail [format "the %s drew %.2f times the card constant, outside %.0f %%" \
                    $where [dict get $row drawn_ratio] [expr {100 * $tol_point}]]
            }
            if {[dict get $row implied_ratio] > 1.0 + $tol_point} {
                fail [format "the %s implies %.2f times the card constant through gm/Id, above %.0f %%" \
                    $where [dict get $row implied_ratio] [expr {100 * $tol_point}]]
            }
        }
    }
}

# ------------------------------------------------------------------ gm/Id

proc ::sizing::thermal_voltage {celsius} {
    variable boltzmann_q
    return [expr {$boltzmann_q * ($celsius + 273.15)}]
}

proc ::sizing::ekv_gmid {slope specific w l current {celsius 27.0}} {
    set ut [thermal_voltage $celsius]
    set ic [expr {$current / ($specific * $w / $l)}]
    return [expr {2.0 / ($slope * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
}

# Least squares in log gm/Id: the slope factor n is solved in closed form for
# each I0, and I0 is found by a coarse log grid and a golden section.
proc ::sizing::ekv_fit {points} {
    if {[llength $points] < 2} {
        fail "at least 2 gm/Id points needed for the EKV fit"
    }
    set cost {{log_i0} {
        upvar 1 points points
        set logs {}
        foreach point $points {
            dict with point {
                set model [::sizing::ekv_gmid 1.0 [expr {exp($log_i0)}] $w $l $current]
                lappend logs [expr {log($model) - log($gmid)}]
            }
        }
        set log_n [expr {[::tcl::mathop::+ {*}$logs] / [llength $logs]}]
        set sum 0.0
        foreach value $logs {
            set sum [expr {$sum + ($value - $log_n) ** 2}]
        }
        return [list $sum $log_n]
    }}

    set best_x ""
    set best_f ""
    for {set x [expr {log(1e-12)}]} {$x <= log(1e-3)} {set x [expr {$x + 0.25}]} {
        set f [lindex [apply $cost $x] 0]
        if {$best_f eq "" || $f < $best_f} {
            set best_f $f
            set best_x $x
        }
    }
    set a [expr {$best_x - 0.25}]
    set b [expr {$best_x + 0.25}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set step 0} {$step < 80} {incr step} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[lindex [apply $cost $c] 0] < [lindex [apply $cost $d] 0]} {
            set b $d
        } else {
            set a $c
        }
    }
    set log_i0 [expr {($a + $b) / 2.0}]
    set log_n [lindex [apply $cost $log_i0] 1]
    set slope [expr {exp($log_n)}]
    set specific [expr {exp($log_i0)}]

    set worst 0.0
    set squares 0.0
    foreach point $points {
        dict with point {
            set error [expr {[ekv_gmid $slope $specific $w $l $current] / $gmid - 1.0}]
        }
        set squares [expr {$squares + $error ** 2}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return [dict create slope $slope specific $specific \
        rms [expr {sqrt($squares / [llength $points])}] worst $worst count [llength $points]]
}

proc ::sizing::gmid_key {type w l current} {
    return [format "%s %.2f %.2f %.4e" $type $w $l $current]
}

# Measured gm/Id points of both lists, one per type, size and current
proc ::sizing::gmid_table {constants} {
    set table [dict create]
    foreach point [concat [dict get $constants gmid] [dict get $constants points]] {
        dict with point {
            dict set table [gmid_key $type $w $l $current] $gmid
        }
    }
    return $table
}

proc ::sizing::gmid_points {table type} {
    set points {}
    dict for {key gmid} $table {
        lassign $key kind w l current
        if {$kind eq $type} {
            lappend points [dict create w $w l $l current $current gmid $gmid]
        }
    }
    return $points
}

# Measured where the fixture ran that point, EKV fit elsewhere
proc ::sizing::gmid {model type w l current} {
    set key [gmid_key $type $w $l $current]
    if {[dict exists $model table $key]} {
        return [dict get $model table $key]
    }
    set fit [dict get $model fit $type]
    return [ekv_gmid [dict get $fit slope] [dict get $fit specific] $w $l $current]
}

proc ::sizing::sigma_unit {model type w l current} {
    set constant [dict get $model constant $type]
    return [expr {$constant * [gmid $model $type $w $l $current] / sqrt($w * $l)}]
}

# ------------------------------------------------------------------ INL

# Threshold k in LSB is k (1 + d_k) with d_k the relative error of reference
# output k less that of input copy k. The endpoint line through thresholds 1
# and top leaves INL_k = sum of c_j d_j over j in {1, k, top}.
proc ::sizing::inl_terms {k {top 7}} {
    if {$top < 2 || $k < 1 || $k > $top} {
        fail "threshold $k outside 1 to $top"
    }
    set span [expr {double($top - 1)}]
    set terms [dict create]
    foreach {index coefficient} [list \
            $k     [expr {double($k)}] \
            1      [expr {-($top - $k) / $span}] \
            $top   [expr {-$top * ($k - 1) / $span}]] {
        if {[dict exists $terms $index]} {
            set coefficient [expr {[dict get $terms $index] + $coefficient}]
        }
        dict set terms $index $coefficient
    }
    return $terms
}

# Variance coefficients: input copy (one unit per copy) and reference unit
# (output j holds j units)
proc ::sizing::inl_coefficients {k {top 7}} {
    set copy 0.0
    set reference 0.0
    dict for {index coefficient} [inl_terms $k $top] {
        set copy [expr {$copy + $coefficient ** 2}]
        set reference [expr {$reference + $coefficient ** 2 / $index}]
    }
    return [dict create copy $copy reference $reference]
}

# INL sigma at threshold k. copy_sigma maps j to the copy sigma at j IREF.
# The input diode carries j IREF at threshold j too, and since its gm/Id
# changes with j the endpoint line leaves a small part of it.
proc ::sizing::inl_sigma {k copy_sigma reference_sigma {top 7}} {
    set variance 0.0
    set diode 0.0
    dict for {index coefficient} [inl_terms $k $top] {
        set copy [dict get $copy_sigma $index]
        set variance [expr {$variance + $coefficient ** 2 * ($copy ** 2 + $reference_sigma ** 2 / $index)}]
        set diode [expr {$diode + $coefficient * $copy}]
    }
    return [expr {sqrt($variance + $diode ** 2)}]
}

# INL sigma of every inner threshold, as a dict k -> sigma
proc ::sizing::inl_profile {copy_sigma reference_sigma {top 7}} {
    set profile [dict create]
    for {set k 2} {$k < $top} {incr k} {
        dict set profile $k [inl_sigma $k $copy_sigma $reference_sigma $top]
    }
    return $profile
}

# Threshold sigma of one slice, in LSB. A slice holds its own p diode and
# k reference units, and an n diode with one input copy, both copy and diode
# at k IREF at threshold. No endpoint fit removes the diodes here.
proc ::sizing::slice_sigma {k copy_sigma reference_sigma} {
    if {![string is integer -strict $k] || $k < 1} {
        fail "slice threshold $k is not a whole number of units"
    }
    return [expr {$k * sqrt($reference_sigma ** 2 * (1.0 + 1.0 / $k) + 2.0 * $copy_sigma ** 2)}]
}

# ------------------------------------------------------------------ budget

# Numerical Recipes erfc, fractional error under 1.2e-7
proc ::sizing::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set poly [expr {-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418 \
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587 \
        + $t * (-0.82215223 + $t * 0.17087277))))))))}]
    set value [expr {$t * exp($poly)}]
    return [expr {$x >= 0 ? $value : 2.0 - $value}]
}

proc ::sizing::two_sided_tail {z} {
    return [erfc [expr {$z / sqrt(2.0)}]]
}

# INL sigma at which all samples of one run stay inside the limit with the
# given probability, for one dominant threshold
proc ::sizing::inl_budget {limit samples yield} {
    if {$yield <= 0 || $yield >= 1 || $samples < 1} {
        fail "bad yield $yield or sample count $samples"
    }
    set tail [expr {1.0 - $yield ** (1.0 / $samples)}]
    set low 0.0
    set high 10.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[two_sided_tail $middle] > $tail} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set z [expr {($low + $high) / 2.0}]
    return [dict create sigma [expr {$limit / $z}] z $z tail $tail]
}

# Chance that every sample of a run stays inside the limit at every threshold
proc ::sizing::run_pass {profile limit samples} {
    set tail 0.0
    dict for {k sigma} $profile {
        set tail [expr {$tail + [two_sided_tail [expr {$limit / $sigma}]]}]
    }
    return [expr {(1.0 - min(1.0, $tail)) ** $samples}]
}

# ------------------------------------------------------------------ search

# Values from low to high in whole steps, held as multiples of 0.01 um
proc ::sizing::grid_values {low high step} {
    set values {}
    set hundredths [expr {round($step * 100)}]
    if {$hundredths < 1 || abs($step * 100 - $hundredths) > 1e-6} {
        fail "grid step $step is not a whole multiple of 0.01 um"
    }
    set first [expr {int(ceil($low * 100.0 / $hundredths - 1e-9)) * $hundredths}]
    for {set value $first} {$value <= round($high * 100)} {incr value $hundredths} {
        lappend values [expr {$value / 100.0}]
    }
    return $values
}

# n candidates carry the copy sigma at each j IREF, p candidates their sigma
# at IREF
proc ::sizing::candidates {model type widths lengths} {
    variable iref
    variable top
    set result {}
    foreach w $widths {
        foreach l $lengths {
            set entry [dict create w $w l $l area [expr {$w * $l}]]
            if {$type eq "n"} {
                set sigmas [dict create]
                for {set j 1} {$j <= $top} {incr j} {
                    dict set sigmas $j [sigma_unit $model n $w $l [expr {$j * $iref}]]
                }
                dict set entry sigma $sigmas
            } else {
                dict set entry sigma [sigma_unit $model p $w $l $iref]
            }
            lappend result $entry
        }
    }
    return $result
}

proc ::sizing::accept {ncand psigma budget {top 7}} {
    set profile [inl_profile [dict get $ncand sigma] $psigma $top]
    set k [largest $profile]
    return [expr {[dict get $profile $k] <= $budget}]
}

# Least total gate area of n_count input and p_count reference units whose
# INL sigma stays within budget at every inner threshold. Ties keep the
# earlier candidate.
proc ::sizing::choose {ncands pcands budget n_count p_count {top 7}} {
    set front {}
    foreach cand [lsort -real -index 5 [lmap c $pcands {list w [dict get $c w] l [dict get $c l] area [dict get $c area] sigma [dict get $c sigma]}]] {
        if {![llength $front] || [dict get $cand sigma] < [dict get [lindex $front end] sigma]} {
            lappend front $cand
        }
    }

    set best ""
    set best_area ""
    foreach ncand $ncands {
        set room ""
        for {set k 2} {$k < $top} {incr k} {
            set copy_only [inl_sigma $k [dict get $ncand sigma] 0.0 $top]
            set rest [expr {$budget ** 2 - $copy_only ** 2}]
            if {$rest <= 0} {
                set room ""
                break
            }
            set allowed [expr {$rest / [dict get [inl_coefficients $k $top] reference]}]
            if {$room eq "" || $allowed < $room} {
                set room $allowed
            }
        }
        if {$room eq ""} {
            continue
        }
        foreach pcand $front {
            if {[dict get $pcand sigma] ** 2 <= $room} {
                set area [expr {$n_count * [dict get $ncand area] + $p_count * [dict get $pcand area]}]
                if {$best_area eq "" || $area < $best_area - 1e-9} {
                    if {[accept $ncand [dict get $pcand sigma] $budget $top]} {
                        set best [dict create n $ncand p $pcand area $area]
                        set best_area $area
                    }
                }
                break
            }
        }
    }
    if {$best eq ""} {
        fail "no unit pair on the grid keeps the INL sigma within [format %.4f $budget] LSB"
    }
    return $best
}

# ------------------------------------------------------------------ corners

# Gate voltages of one n and one p unit, diode connected, at each corner.
# Tests replace this procedure.
proc ::sizing::corner_op {library folder nw nl pw pl} {
    variable corners
    variable device
    set table [dict create]
    foreach {corner section vdd celsius} $corners {
        set deck "* sikmir sizing, unit gate voltages at $corner\n"
        append deck ".lib $library $section\n"
        append deck ".temp $celsius\n"
        append deck "Vdd vdd 0 $vdd\n"
        foreach {name current} {n10 10n n15 15n n80 80n} {
            append deck "I$name 0 $name $current\n"
            append deck "X$name $name $name 0 0 $device(n) w=$nw l=$nl\n"
        }
        append deck "Ip10 p10 0 10n\n"
        append deck "Xp10 p10 p10 vdd vdd $device(p) w=$pw l=$pl\n"
        append deck ".control\nset num_threads=1\nop\nprint v(n10) v(n15) v(n80) v(vdd)-v(p10)\n.endc\n.end\n"
        set output [run_ngspice $folder corner_$corner $deck]
        lassign [printed_values $output {v(n10) v(n15) v(n80) v(vdd)-v(p10)}] n10 n15 n80 p10
        dict set table $corner [dict create vgs_n_10 $n10 vgs_n_15 $n15 vgs_n_80 $n80 vsg_p_10 $p10]
    }
    return $table
}

# ------------------------------------------------------------------ design

proc ::sizing::design {constants card corner_folder library} {
    variable top
    variable n_units
    variable p_units
    variable inl_limit
    variable mc_samples
    variable run_yield
    variable step_time
    variable slew_share
    variable step_from
    variable step_to
    variable l_max
    variable w_min
    variable w_max
    variable grid
    variable eps0
    variable overlap

    # Card against Monte Carlo
    set reconciled [reconcile [dict get $constants points] $card]
    check_reconciled $reconciled

    # gm/Id model
    set table [gmid_table $constants]
    set model [dict create table $table constant [dict create n [dict get $card n] p [dict get $card p]]]
    set lengths_seen {}
    foreach type {n p} {
        dict set model fit $type [ekv_fit [gmid_points $table $type]]
    }
    foreach point [dict get $constants points] {
        lappend lengths_seen [dict get $point l]
    }

    # Search grid, inside the lengths that the fixture measured
    set l_low [tcl::mathfunc::min {*}$lengths_seen]
    set lengths [grid_values $l_low $l_max $grid]
    set widths [grid_values [expr {max($w_min, $grid)}] $w_max $grid]
    set ncands [candidates $model n $widths $lengths]
    set pcands [candidates $model p $widths $lengths]

    # Budget and choice
    set budget [inl_budget $inl_limit $mc_samples $run_yield]
    set chosen [choose $ncands $pcands [dict get $budget sigma] $n_units $p_units $top]
    set ncand [dict get $chosen n]
    set pcand [dict get $chosen p]
    set profile [inl_profile [dict get $ncand sigma] [dict get $pcand sigma] $top]
    set dominant [largest $profile]
    set coefficients [dict create]
    for {set k 2} {$k < $top} {incr k} {
        dict set coefficients $k [inl_coefficients $k $top]
    }

    # Gate line and step. The whole channel counts at Cox, which bounds the
    # weak-inversion gate capacitance from above, and the line is taken to
    # start from 0 V after a long time at no input current.
    set cox [expr {[dict get $card epsrox] * $eps0 / [dict get $card toxe]}]
    set nw [dict get $ncand w]
    set nl [dict get $ncand l]
    set unit_cap [expr {$cox * $nw * $nl * 1e-12 + 2.0 * $overlap * $nw}]
    set line_cap [expr {$n_units * $unit_cap}]
    set voltages [corner_op $library $corner_folder $nw $nl [dict get $pcand w] [dict get $pcand l]]
    set worst [dict create]
    foreach quantity {vgs_n_10 vgs_n_15 vgs_n_80 vsg_p_10} {
        dict set worst $quantity [worst_corner $voltages $quantity]
    }
    set passive [expr {$line_cap * [lindex [dict get $worst vgs_n_15] 1] / ($step_to - $step_from)}]
    set slew [expr {$line_cap * [lindex [dict get $worst vgs_n_80] 1] / ($slew_share * $step_time)}]

    # Mirror ratios
    set n_sigma [dict get $ncand sigma 1]
    set mirrors [dict create]
    for {set k 1} {$k <= $top} {incr k} {
        dict set mirrors $k [expr {[dict get $pcand sigma] * sqrt(1.0 + 1.0 / $k)}]
    }

    # Slices of the flash3 sign-off
    set slices [dict create]
    foreach k {1 7} {
        dict set slices $k [slice_sigma $k [dict get $ncand sigma $k] [dict get $pcand sigma]]
    }

    return [dict create reconciled $reconciled model $model budget $budget slices $slices \
        chosen $chosen profile $profile dominant $dominant coefficients $coefficients \
        cox $cox unit_cap $unit_cap line_cap $line_cap voltages $voltages worst $worst \
        passive $passive slew $slew n_sigma $n_sigma \
        mirror14 [expr {$n_sigma * sqrt(1.0 + 1.0 / 4)}] mirrors $mirrors \
        lengths [list [lindex $lengths 0] [lindex $lengths end]] \
        widths [list [lindex $widths 0] [lindex $widths end]] \
        candidates [list [llength $ncands] [llength $pcands]]]
}

# ------------------------------------------------------------------ report

proc ::sizing::report {result card} {
    variable n_units
    variable p_units
    variable mc_samples
    variable run_yield
    variable inl_limit
    variable tol_mean
    variable tol_point
    variable grid
    variable overlap
    variable slew_share
    variable step_time
    variable step_to
    set lines {}

    lappend lines "VT mismatch constants (sigma(VT) = A / sqrt(W L), W and L in um)"
    lappend lines "         card     drawn   ratio    gm/Id form   ratio   worst point   VT gain / gm/Id"
    dict for {type entry} [dict get $result reconciled] {
        set worst 1.0
        foreach row [dict get $entry rows] {
            if {abs([dict get $row implied_ratio] - 1.0) > abs($worst - 1.0)} {
                set worst [dict get $row implied_ratio]
            }
        }
        lappend lines [format "  %s   %6.3f    %6.3f   %5.3f    %6.3f       %5.3f   %5.3f         %5.3f" \
            $type [expr {1e3 * [dict get $entry card]}] [expr {1e3 * [dict get $entry drawn]}] \
            [dict get $entry drawn_ratio] [expr {1e3 * [dict get $entry implied]}] \
            [dict get $entry implied_ratio] $worst [dict get $entry gain]]
    }
    lappend lines "  in mV um; drawn from the sampled delvto spread, gm/Id form is sigma_pair / (sqrt(2) gm/Id) sqrt(W L)"
    lappend lines [format "  card used: drawn within %.0f %% (mean) and %.0f %% (each point), gm/Id form at most %.0f %% and %.0f %% above" \
        [expr {100 * $tol_mean}] [expr {100 * $tol_point}] [expr {100 * $tol_mean}] [expr {100 * $tol_point}]]
    lappend lines [format "  p to n card ratio %.2f" [expr {[dict get $card p] / [dict get $card n]}]]
    dict for {type entry} [dict get $result reconciled] {
        lappend lines [format "  %s: sigma_unit from the card and gm/Id is %+.1f %% against the Monte Carlo pair sigma" \
            $type [expr {100 * (1.0 / [dict get $entry implied_ratio] - 1.0)}]]
    }
    lappend lines ""

    lappend lines "gm/Id, EKV fit 2 / (n UT (1 + sqrt(1 + 4 IC))), IC = I / (I0 W/L), UT at 27 C"
    dict for {type fit} [dict get $result model fit] {
        lappend lines [format "  %s  slope n %.3f   I0 %.3e A   rms error %.1f %%   worst %+.1f %% over %d points" \
            $type [dict get $fit slope] [dict get $fit specific] [expr {100 * [dict get $fit rms]}] \
            [expr {100 * [dict get $fit worst]}] [dict get $fit count]]
    }
    lappend lines "  measured gm/Id is used at the fixture's own sizes and currents"
    lappend lines ""

    set budget [dict get $result budget]
    lappend lines "INL budget"
    lappend lines [format "  %.1f LSB over %d samples, run passes with %.1f %% chance, one dominant threshold" \
        $inl_limit $mc_samples [expr {100 * $run_yield}]]
    lappend lines [format "  z %.3f   INL sigma at most %.4f LSB" [dict get $budget z] [dict get $budget sigma]]
    lappend lines "  variance coefficients of the endpoint fit (input copy, reference unit)"
    dict for {k entry} [dict get $result coefficients] {
        lappend lines [format "    k = %d   %6.1f   %6.1f" $k [dict get $entry copy] [dict get $entry reference]]
    }
    lappend lines ""

    set chosen [dict get $result chosen]
    set ncand [dict get $chosen n]
    set pcand [dict get $chosen p]
    lappend lines [format "Units (grid %.2f um, W %.2f to %.2f um, L %.2f to %.2f um, single devices, no series stacks)" \
        $grid {*}[dict get $result widths] {*}[dict get $result lengths]]
    lappend lines [format "  input copy  n  W %5.2f  L %5.2f  area %6.1f um2   sigma %.2f %% at 10 nA, %.2f %% at 60 nA" \
        [dict get $ncand w] [dict get $ncand l] [dict get $ncand area] \
        [expr {100 * [dict get $ncand sigma 1]}] [expr {100 * [dict get $ncand sigma 6]}]]
    lappend lines [format "  reference   p  W %5.2f  L %5.2f  area %6.1f um2   sigma %.2f %% at 10 nA" \
        [dict get $pcand w] [dict get $pcand l] [dict get $pcand area] [expr {100 * [dict get $pcand sigma]}]]
    lappend lines [format "  gate area of %d input and %d reference units %.0f um2" $n_units $p_units [dict get $chosen area]]
    lappend lines ""

    lappend lines "Predicted INL sigma"
    dict for {k sigma} [dict get $result profile] {
        lappend lines [format "  k = %d   %.4f LSB" $k $sigma]
    }
    set profile [dict get $result profile]
    lappend lines [format "  largest at k = %d; run passes with %.2f %% chance" [dict get $result dominant] \
        [expr {100 * [run_pass $profile $inl_limit $mc_samples]}]]
    lappend lines ""

    lappend lines "Gate line and step"
    lappend lines [format "  Cox %.3f fF/um2 (toxe %.3f nm), overlap allowance %.2f fF/um on each side" \
        [expr {1e3 * [dict get $result cox]}] [expr {1e9 * [dict get $card toxe]}] [expr {1e15 * $overlap}]]
    lappend lines [format "  gate line of %d input units %.2f pF" $n_units [expr {1e12 * [dict get $result line_cap]}]]
    dict for {corner figures} [dict get $result voltages] {
        lappend lines [format "  %s   VGS n %.3f V at 10 nA, %.3f V at 15 nA, %.3f V at 80 nA   VSG p %.3f V at 10 nA" \
            $corner [dict get $figures vgs_n_10] [dict get $figures vgs_n_15] [dict get $figures vgs_n_80] [dict get $figures vsg_p_10]]
    }
    foreach quantity {vgs_n_10 vgs_n_80 vsg_p_10} {
        lassign [dict get $result worst $quantity] corner value
        lappend lines [format "  worst %-9s %.3f V at %s" $quantity $value $corner]
    }
    lassign [dict get $result worst vgs_n_15] corner value
    lappend lines [format "  passive step 0 to %.0f nA, line from 0 V to %.3f V (%s): %.0f us" \
        [expr {1e9 * $step_to}] $value $corner [expr {1e6 * [dict get $result passive]}]]
    lassign [dict get $result worst vgs_n_80] corner value
    lappend lines [format "  slew current for a %.0f us step, %.0f %% of it slewing over %.3f V (%s): %.0f nA" \
        [expr {1e6 * $step_time}] [expr {100 * $slew_share}] $value $corner [expr {1e9 * [dict get $result slew]}]]
    lappend lines ""

    lappend lines "Mirror ratio sigma"
    lappend lines [format "  n 1:4 at 10 nA per unit   %.2f %%" [expr {100 * [dict get $result mirror14]}]]
    dict for {k sigma} [dict get $result mirrors] {
        lappend lines [format "  p reference 1:%d          %.2f %%" $k [expr {100 * $sigma}]]
    }
    lappend lines ""

    lappend lines "Slice threshold sigma (own diodes, copy at k IREF)"
    dict for {k sigma} [dict get $result slices] {
        lappend lines [format "  k = %d   %.4f LSB" $k $sigma]
    }
    return [join $lines \n]
}

proc ::sizing::write_units {path result command} {
    set chosen [dict get $result chosen]
    set values [list \
        n,w                 [dict get $chosen n w] \
        n,l                 [dict get $chosen n l] \
        n,area              [dict get $chosen n area] \
        p,w                 [dict get $chosen p w] \
        p,l                 [dict get $chosen p l] \
        p,area              [dict get $chosen p area] \
        n,sigma_unit_10n    [dict get $result n_sigma] \
        n,sigma_unit_60n    [dict get $chosen n sigma 6] \
        p,sigma_unit_10n    [dict get $chosen p sigma] \
        mirror14,sigma_ratio [dict get $result mirror14] \
        inl_sigma_k6        [dict get $result profile 6] \
        inl_sigma_max       [dict get $result profile [dict get $result dominant]] \
        inl_budget          [dict get $result budget sigma] \
        gate_line_f         [dict get $result line_cap] \
        vgs_n_worst         [lindex [dict get $result worst vgs_n_80] 1] \
        vsg_p_worst         [lindex [dict get $result worst vsg_p_10] 1] \
        step_passive_s      [dict get $result passive] \
        slew_a              [dict get $result slew]]
    dict for {k sigma} [dict get $result mirrors] {
        lappend values pref1$k,sigma_ratio $sigma
    }
    dict for {k sigma} [dict get $result slices] {
        lappend values slice$k,sigma_lsb $sigma
    }
    dict for {k sigma} [dict get $result profile] {
        lappend values inl$k,sigma_lsb $sigma
    }

    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "# Generated by `$command`; do not edit."
    puts $out "# Sigmas are relative (0.01 is 1 %), INL in LSB, lengths in um, SI elsewhere."
    foreach {key value} $values {
        puts $out [format "set sizing(%-21s %.6g" "$key)" $value]
    }
    close $out
}

# ------------------------------------------------------------------ main

proc ::sizing::parse_arguments {arguments} {
    variable root
    set options [dict create \
        -constants [file join $root tools mismatch_constants.tcl] \
        -out       [file join $root build sizing units.tcl] \
        -work      [file join $root build sizing corners] \
        -pdk-root  [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] \
        -pdk       sky130A]
    if {[llength $arguments] % 2} {
        fail "options come in pairs: [dict keys $options]"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            fail "unknown option $name, expected one of [dict keys $options]"
        }
        dict set options $name $value
    }
    if {[dict get $options -pdk-root] eq ""} {
        fail "PDK_ROOT is not set and no -pdk-root was given"
    }
    return $options
}

proc ::sizing::main {arguments} {
    set started [clock milliseconds]
    if {[catch {
        set options [parse_arguments $arguments]
        set constants [load_constants [dict get $options -constants]]
        set card [read_card [dict get $options -pdk-root] [dict get $options -pdk]]
        set library [file join [dict get $options -pdk-root] [dict get $options -pdk] libs.tech combined sky130.lib.spice]
        if {![file readable $library]} {
            fail "model library $library not found"
        }
        set result [design $constants $card [dict get $options -work] $library]
        puts [report $result $card]
        write_units [dict get $options -out] $result "tclsh tools/sizing.tcl $arguments"
        puts "\nwrote [dict get $options -out] in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    } message]} {
        puts stderr "sizing: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::sizing::main $::argv]
}
