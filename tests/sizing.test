# ==============================================================================
# sizing.test  Tests of the unit sizing script
# ==============================================================================

package require tcltest 2.5

# tests/all.tcl sources every suite in one interpreter, so this suite keeps
# its names in a namespace of its own.
namespace eval ::sizing_test {
    namespace import ::tcltest::*
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable script  [file join $root tools sizing.tcl]
    variable cases   [file join $root tests cases sizing]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable corners
    foreach name {budget card chosen coefficients constants copies copy fit in l limit limit_small
                  line message out path point points result status sum text w} {
        variable $name
    }
}
source $::sizing_test::script

namespace eval ::sizing_test {

# ------------------------------------------------------------------ helpers

proc case {name} {
    variable cases
    return [file join $cases $name]
}

# Message of a SIZING error, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SIZING"} {
            return "other error: $message"
        }
        return $message
    }
    return "no error"
}

# Copy sigma that is equal at every threshold current
proc flat {sigma} {
    set result [dict create]
    for {set j 1} {$j <= 7} {incr j} {
        dict set result $j $sigma
    }
    return $result
}

proc ncand {w l sigma} {
    return [dict create w $w l $l area [expr {$w * $l}] sigma [flat $sigma]]
}

proc pcand {w l sigma} {
    return [dict create w $w l $l area [expr {$w * $l}] sigma $sigma]
}

# Copy sigma at which k = 6 just meets the budget, with reference sigma r
proc copy_limit {budget r} {
    set coefficients [sizing::inl_coefficients 6]
    return [expr {sqrt(($budget ** 2 - [dict get $coefficients reference] * $r ** 2) / [dict get $coefficients copy])}]
}

# Made-up constants with one field of every point scaled
proc scaled_constants {name key factor} {
    set in [open [case constants_made_up.tcl]]
    set text [read $in]
    close $in
    set scaled [regsub -all "\\m$key (\[0-9.e-\]+)" $text "$key \[expr {\\1 * $factor}\]"]
    return [makeFile [subst -nobackslashes -novariables $scaled] $name]
}

# Reconciliation of the made-up points with one field of the first scaled
proc reconcile_first {key factor} {
    variable pdk_root
    set points [dict get [sizing::load_constants [case constants_made_up.tcl]] points]
    set point [lindex $points 0]
    dict set point $key [expr {[dict get $point $key] * $factor}]
    lset points 0 $point
    set result [sizing::reconcile $points [sizing::read_card $pdk_root sky130A]]
    return [failure {sizing::check_reconciled $result}]
}

proc reconcile_all {key factor} {
    variable pdk_root
    set path [scaled_constants constants_scaled.tcl $key $factor]
    set constants [sizing::load_constants $path]
    removeFile constants_scaled.tcl
    set result [sizing::reconcile [dict get $constants points] [sizing::read_card $pdk_root sky130A]]
    set message [failure {sizing::check_reconciled $result}]
    return [list [format %.3f [dict get $result p implied_ratio]] [format %.3f [dict get $result p drawn_ratio]] $message]
}

proc stub_corners {table} {
    rename ::sizing::corner_op ::sizing_test::real_corner_op
    proc ::sizing::corner_op {library folder nw nl pw pl} [list return $table]
}

proc restore_corners {} {
    rename ::sizing::corner_op {}
    rename ::sizing_test::real_corner_op ::sizing::corner_op
}

variable corners {
    tt {vgs_n_10 0.37 vgs_n_15 0.38 vgs_n_80 0.46 vsg_p_10 0.43}
    ss {vgs_n_10 0.44 vgs_n_15 0.45 vgs_n_80 0.52 vsg_p_10 0.65}
    ff {vgs_n_10 0.30 vgs_n_15 0.31 vgs_n_80 0.40 vsg_p_10 0.24}
}

# ------------------------------------------------------------------ INL coefficients

test sizing-1.1 {k = 6 variance coefficients of the endpoint fit} -body {
    set coefficients [sizing::inl_coefficients 6]
    format "%.1f %.1f" [dict get $coefficients copy] [dict get $coefficients reference]
} -result {70.1 10.9}

test sizing-1.2 {endpoint thresholds carry no INL} -body {
    lmap k {1 7} {
        set coefficients [sizing::inl_coefficients $k]
        format "%.6f %.6f" [dict get $coefficients copy] [dict get $coefficients reference]
    }
} -result {{0.000000 0.000000} {0.000000 0.000000}}

test sizing-1.3 {a copy error common to all thresholds leaves no INL} -body {
    set sum 0.0
    dict for {index coefficient} [sizing::inl_terms 4] {
        set sum [expr {$sum + $coefficient}]
    }
    format %.9f $sum
} -result 0.000000000

test sizing-1.4 {INL sigma at k = 6 from the coefficients} -body {
    format %.5f [sizing::inl_sigma 6 [flat 0.01] 0.02]
} -result [format %.5f [expr {sqrt(70.0556 * 0.01 ** 2 + 10.8889 * 0.02 ** 2)}]]

test sizing-1.5 {threshold outside the range fails} -body {
    failure {sizing::inl_terms 8}
} -result {threshold 8 outside 1 to 7}

# ------------------------------------------------------------------ slice sigma

test sizing-1.6 {slice threshold sigma of 1:7 with its own diodes} -body {
    format %.5f [sizing::slice_sigma 7 0.01 0.026]
} -result [format %.5f [expr {7 * sqrt(0.026 ** 2 * 8.0 / 7.0 + 2 * 0.01 ** 2)}]]

test sizing-1.7 {slice of one unit counts the diode as much as the output} -body {
    format %.5f [sizing::slice_sigma 1 0.0 0.02]
} -result [format %.5f [expr {0.02 * sqrt(2.0)}]]

test sizing-1.8 {slice of no units fails} -body {
    failure {sizing::slice_sigma 0 0.01 0.02}
} -result {slice threshold 0 is not a whole number of units}

# ------------------------------------------------------------------ budget

test sizing-2.1 {budget of 0.5 LSB over 200 samples at 99.5 % run yield} -body {
    set budget [sizing::inl_budget 0.5 200 0.995]
    format "%.3f %.4f" [dict get $budget z] [dict get $budget sigma]
} -result {4.214 0.1186}

test sizing-2.2 {INL sigma just above the budget is refused} -body {
    set limit [copy_limit 0.1 0.02]
    sizing::accept [ncand 5 20 [expr {$limit * 1.001}]] 0.02 0.1
} -result 0

test sizing-2.3 {INL sigma just below the budget is taken} -body {
    set limit [copy_limit 0.1 0.02]
    sizing::accept [ncand 5 20 [expr {$limit * 0.999}]] 0.02 0.1
} -result 1

test sizing-2.4 {smaller copy just above the budget loses to a larger one} -body {
    set limit [copy_limit 0.1 0.02]
    set chosen [sizing::choose [list [ncand 5 20 [expr {$limit * 1.001}]] [ncand 6 20 [expr {$limit * 0.9}]]] \
        [list [pcand 4 20 0.02]] 0.1 8 29]
    dict get $chosen n w
} -result 6

test sizing-2.5 {smaller copy just below the budget is taken} -body {
    set limit [copy_limit 0.1 0.02]
    set chosen [sizing::choose [list [ncand 5 20 [expr {$limit * 0.999}]] [ncand 6 20 [expr {$limit * 0.9}]]] \
        [list [pcand 4 20 0.02]] 0.1 8 29]
    dict get $chosen n w
} -result 5

test sizing-2.6 {reference just above its share of the budget is refused} -body {
    set copy 0.008
    set coefficients [sizing::inl_coefficients 6]
    set limit [expr {sqrt((0.1 ** 2 - [dict get $coefficients copy] * $copy ** 2) / [dict get $coefficients reference])}]
    set chosen [sizing::choose [list [ncand 5 20 $copy]] \
        [list [pcand 3 20 [expr {$limit * 1.001}]] [pcand 4 20 [expr {$limit * 0.9}]]] 0.1 8 29]
    dict get $chosen p w
} -result 4

test sizing-2.7 {reference just below its share of the budget is taken} -body {
    set copy 0.008
    set coefficients [sizing::inl_coefficients 6]
    set limit [expr {sqrt((0.1 ** 2 - [dict get $coefficients copy] * $copy ** 2) / [dict get $coefficients reference])}]
    set chosen [sizing::choose [list [ncand 5 20 $copy]] \
        [list [pcand 3 20 [expr {$limit * 0.999}]] [pcand 4 20 [expr {$limit * 0.9}]]] 0.1 8 29]
    dict get $chosen p w
} -result 3

test sizing-2.8 {no pair within the budget fails} -body {
    failure {sizing::choose [list [ncand 5 20 0.05]] [list [pcand 4 20 0.05]] 0.1 8 29}
} -result {no unit pair on the grid keeps the INL sigma within 0.1000 LSB}

# ------------------------------------------------------------------ least, largest, worst

test sizing-3.1 {least area of two passing copies, smaller first} -body {
    dict get [sizing::choose [list [ncand 4 20 0.005] [ncand 5 20 0.005]] [list [pcand 4 20 0.02]] 0.1 8 29] n w
} -result 4

test sizing-3.2 {least area of two passing copies, smaller last} -body {
    dict get [sizing::choose [list [ncand 5 20 0.005] [ncand 4 20 0.005]] [list [pcand 4 20 0.02]] 0.1 8 29] n w
} -result 4

test sizing-3.3 {least area of two passing references, smaller first} -body {
    dict get [sizing::choose [list [ncand 5 20 0.005]] [list [pcand 3 20 0.02] [pcand 4 20 0.02]] 0.1 8 29] p w
} -result 3

test sizing-3.4 {least area of two passing references, smaller last} -body {
    dict get [sizing::choose [list [ncand 5 20 0.005]] [list [pcand 4 20 0.02] [pcand 3 20 0.02]] 0.1 8 29] p w
} -result 3

test sizing-3.5 {least total area trades copy against reference} -body {
    # 8 x 100 + 29 x 80 = 3120 against 8 x 140 + 29 x 60 = 2860
    set limit_small [copy_limit 0.1 0.024]
    set chosen [sizing::choose \
        [list [ncand 5 20 [expr {$limit_small * 0.99}]] [ncand 7 20 0.001]] \
        [list [pcand 4 20 0.024] [pcand 3 20 0.03]] 0.1 8 29]
    list [dict get $chosen n w] [dict get $chosen p w] [format %.0f [dict get $chosen area]]
} -result {7 3 2860}

test sizing-3.6 {largest value, larger first} -body {
    sizing::largest {5 0.14 6 0.11}
} -result 5

test sizing-3.7 {largest value, larger last} -body {
    sizing::largest {5 0.11 6 0.14}
} -result 6

test sizing-3.8 {largest INL coefficient is at k = 6} -body {
    set copies [dict create]
    for {set k 2} {$k <= 6} {incr k} {
        dict set copies $k [dict get [sizing::inl_coefficients $k] copy]
    }
    sizing::largest $copies
} -result 6

test sizing-3.9 {worst corner is the largest VGS, largest first} -body {
    sizing::worst_corner {ss {vgs_n_80 0.52} tt {vgs_n_80 0.46} ff {vgs_n_80 0.40}} vgs_n_80
} -result {ss 0.52}

test sizing-3.10 {worst corner is the largest VGS, largest last} -body {
    sizing::worst_corner {ff {vgs_n_80 0.40} tt {vgs_n_80 0.46} ss {vgs_n_80 0.52}} vgs_n_80
} -result {ss 0.52}

test sizing-3.11 {worst corner of VSG p, largest in the middle} -body {
    sizing::worst_corner {tt {vsg_p_10 0.43} ss {vsg_p_10 0.65} ff {vsg_p_10 0.24}} vsg_p_10
} -result {ss 0.65}

test sizing-3.12 {corner without the quantity fails} -body {
    failure {sizing::worst_corner {tt {vsg_p_10 0.43} ss {}} vsg_p_10}
} -result {corner ss has no vsg_p_10}

# ------------------------------------------------------------------ constants file

test sizing-4.1 {missing constants file fails} -body {
    failure {sizing::load_constants [case no_such_constants.tcl]}
} -match glob -result {mismatch constants * not found (it is made by tclsh tools/mismatch_mc.tcl)}

test sizing-4.2 {constants file cut off fails} -body {
    failure {sizing::load_constants [case constants_garbled.tcl]}
} -match glob -result {garbled mismatch constants *constants_garbled.tcl: *}

test sizing-4.3 {constants file with a sigma that is not a number fails} -body {
    failure {sizing::load_constants [case constants_bad_value.tcl]}
} -match glob -result {*point 2: sigma '4.3%' is not a number}

test sizing-4.4 {constants file with one p size fails} -body {
    failure {sizing::load_constants [case constants_short.tcl]}
} -match glob -result {*has too few p points: 1 sizes and 2 currents, at least 2 of each needed}

test sizing-4.5 {constants file with two sizes and two currents of each type loads} -body {
    llength [dict get [sizing::load_constants [case constants_made_up.tcl]] points]
} -result 8

test sizing-4.6 {point with 49 samples fails} -body {
    set in [open [case constants_made_up.tcl]]
    set text [read $in]
    close $in
    set path [makeFile [regsub {samples 200} $text {samples 49}] constants_49.tcl]
    failure {sizing::load_constants $path}
} -cleanup {
    removeFile constants_49.tcl
} -match glob -result {*point 1: 49 samples, at least 50 needed}

test sizing-4.7 {point with 50 samples loads} -body {
    set in [open [case constants_made_up.tcl]]
    set text [read $in]
    close $in
    set path [makeFile [regsub {samples 200} $text {samples 50}] constants_50.tcl]
    llength [dict get [sizing::load_constants $path] points]
} -cleanup {
    removeFile constants_50.tcl
} -result 8

test sizing-4.8 {constants file without a points list fails} -body {
    set path [makeFile "set mismatch(format) 1\n" constants_empty.tcl]
    failure {sizing::load_constants $path}
} -cleanup {
    removeFile constants_empty.tcl
} -match glob -result {garbled mismatch constants *: can't read "mismatch(points)": no such element in array}

test sizing-4.9 {constants file cannot run commands outside its interpreter} -body {
    set path [makeFile "exec true\nset mismatch(points) {}\n" constants_exec.tcl]
    failure {sizing::load_constants $path}
} -cleanup {
    removeFile constants_exec.tcl
} -match glob -result {garbled mismatch constants *: invalid command name "exec"}

# ------------------------------------------------------------------ model card

test sizing-5.1 {card constants and oxide of the kit} -body {
    set card [sizing::read_card $pdk_root sky130A]
    format "%.3e %.3e %.3e %.1f" [dict get $card n] [dict get $card p] [dict get $card toxe] [dict get $card epsrox]
} -result {5.456e-03 1.089e-02 4.148e-09 3.9}

test sizing-5.2 {missing card parameter fails} -body {
    failure {sizing::read_card [case kit_noparam] sky130A}
} -match glob -result {parameter sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt not found in *models_global.spice}

test sizing-5.3 {kit name nokit fails} -body {
    failure {sizing::read_card $pdk_root nokit}
} -match glob -result {kit nokit not found under *}

test sizing-5.4 {script with kit name nokit exits non-zero} -body {
    set status [catch {exec [info nameofexecutable] $script -pdk nokit \
        -constants [case constants_made_up.tcl] -out [file join [temporaryDirectory] units.tcl]} message]
    list $status [string match "*sizing: kit nokit not found under*" $message]
} -result {1 1}

# ------------------------------------------------------------------ reconciliation

test sizing-6.1 {made-up points agree with the card} -body {
    reconcile_all sigma 1.0
} -result {1.000 1.000 {no error}}

test sizing-6.2 {pair sigma 9 % above gm/Id and the card passes} -body {
    reconcile_all sigma 1.09
} -result {1.090 1.000 {no error}}

test sizing-6.3 {pair sigma 11 % above gm/Id and the card fails} -body {
    reconcile_all sigma 1.11
} -result {1.110 1.000 {the n pair sigma implies a VT constant of 6.056 mV um through gm/Id, 1.11 times the card's 5.456 mV um, above 10 %}}

test sizing-6.4 {pair sigma 11 % below gm/Id and the card passes} -body {
    reconcile_all sigma 0.89
} -result {0.890 1.000 {no error}}

test sizing-6.5 {drawn VT spread 9 % above the card passes} -body {
    lindex [reconcile_all vt_sigma 1.09] 2
} -result {no error}

test sizing-6.6 {drawn VT spread 11 % above the card fails} -body {
    lindex [reconcile_all vt_sigma 1.11] 2
} -result {the Monte Carlo drew a n VT constant of 6.056 mV um, 1.11 times the card's 5.456 mV um, outside 10 %}

test sizing-6.7 {drawn VT spread 9 % below the card passes} -body {
    lindex [reconcile_all vt_sigma 0.91] 2
} -result {no error}

test sizing-6.8 {drawn VT spread 11 % below the card fails} -body {
    lindex [reconcile_all vt_sigma 0.89] 2
} -result {the Monte Carlo drew a n VT constant of 4.856 mV um, 0.89 times the card's 5.456 mV um, outside 10 %}

test sizing-6.9 {one pair sigma 21 % above gm/Id fails while the mean agrees} -body {
    reconcile_first sigma 1.21
} -result {the n point 2 x 8 um at 10 nA implies 1.21 times the card constant through gm/Id, above 20 %}

test sizing-6.10 {one pair sigma 19 % above gm/Id passes} -body {
    reconcile_first sigma 1.19
} -result {no error}

test sizing-6.11 {one drawn spread 21 % above the card fails} -body {
    reconcile_first vt_sigma 1.21
} -result {the n point 2 x 8 um at 10 nA drew 1.21 times the card constant, outside 20 %}

test sizing-6.12 {one drawn spread 21 % below the card fails} -body {
    reconcile_first vt_sigma 0.79
} -result {the n point 2 x 8 um at 10 nA drew 0.79 times the card constant, outside 20 %}

test sizing-6.13 {one drawn spread 19 % below the card passes} -body {
    reconcile_first vt_sigma 0.81
} -result {no error}

# ------------------------------------------------------------------ EKV fit

test sizing-7.1 {EKV gm/Id at a known point} -body {
    # UT 25.865 mV at 27 C, IC = 60 nA / (200 nA x 4/20) = 1.5
    format %.3f [sizing::ekv_gmid 1.35 200e-9 4 20 60e-9]
} -result [format %.3f [expr {2.0 / (1.35 * 8.617333262e-5 * 300.15 * (1.0 + sqrt(7.0)))}]]

test sizing-7.2 {EKV fit recovers made-up n and I0} -body {
    set points {}
    foreach {w l} {2 8 4 16 1 20 5 20} {
        foreach current {10e-9 30e-9 60e-9 80e-9} {
            lappend points [dict create w $w l $l current $current \
                gmid [sizing::ekv_gmid 1.35 200e-9 $w $l $current]]
        }
    }
    set fit [sizing::ekv_fit $points]
    list [format %.4f [dict get $fit slope]] [format %.4e [dict get $fit specific]] \
        [expr {[dict get $fit rms] < 1e-6}] \
        [format %.3f [sizing::ekv_gmid [dict get $fit slope] [dict get $fit specific] 4 20 60e-9]]
} -result [list 1.3500 2.0000e-07 1 [format %.3f [expr {2.0 / (1.35 * 8.617333262e-5 * 300.15 * (1.0 + sqrt(7.0)))}]]]

test sizing-7.3 {EKV fit states its error on scattered data} -body {
    # Both sizes have W/L = 0.25, so no fit can remove the +-3 % between them
    set points {}
    foreach {w l error} {2 8 0.03 4 16 -0.03} {
        foreach current {10e-9 30e-9 60e-9 80e-9} {
            lappend points [dict create w $w l $l current $current \
                gmid [expr {[sizing::ekv_gmid 1.35 200e-9 $w $l $current] * (1.0 + $error)}]]
        }
    }
    set fit [sizing::ekv_fit $points]
    list [format %.2f [dict get $fit rms]] [format %.2f [expr {abs([dict get $fit worst])}]]
} -result {0.03 0.03}

test sizing-7.4 {EKV fit of one point fails} -body {
    failure {sizing::ekv_fit {{w 2 l 8 current 10e-9 gmid 25}}}
} -result {at least 2 gm/Id points needed for the EKV fit}

test sizing-7.5 {measured gm/Id is used at a fixture point, the fit elsewhere} -body {
    set model [dict create table [dict create [sizing::gmid_key n 2 8 10e-9] 25.8] \
        fit [dict create n [dict create slope 1.35 specific 200e-9]]]
    list [sizing::gmid $model n 2.0 8.0 1e-8] \
        [format %.3f [sizing::gmid $model n 4 20 60e-9]]
} -result [list 25.8 [format %.3f [expr {2.0 / (1.35 * 8.617333262e-5 * 300.15 * (1.0 + sqrt(7.0)))}]]]

# ------------------------------------------------------------------ grid

test sizing-8.1 {grid values are whole multiples of 0.01 um} -body {
    sizing::grid_values 0.42 2.0 0.5
} -result {0.5 1.0 1.5 2.0}

test sizing-8.2 {grid step below 0.01 um fails} -body {
    failure {sizing::grid_values 1 2 0.005}
} -result {grid step 0.005 is not a whole multiple of 0.01 um}

test sizing-8.3 {grid step off the 0.01 um grid fails} -body {
    failure {sizing::grid_values 1 2 0.015}
} -result {grid step 0.015 is not a whole multiple of 0.01 um}

# ------------------------------------------------------------------ whole design

test sizing-9.1 {design on made-up constants with a stub corner run} -setup {
    stub_corners $corners
} -body {
    set constants [sizing::load_constants [case constants_made_up.tcl]]
    set card [sizing::read_card $pdk_root sky130A]
    set result [sizing::design $constants $card [temporaryDirectory] unused]
    set path [file join [temporaryDirectory] units.tcl]
    sizing::write_units $path $result "tclsh tools/sizing.tcl test"
    source $path
    list [expr {$sizing(inl_sigma_max) <= $sizing(inl_budget)}] \
        [expr {$sizing(n,l) <= 20 && $sizing(p,l) <= 20}] \
        [format %.2f $sizing(vgs_n_worst)] [format %.2f $sizing(vsg_p_worst)] \
        [format %.4f [expr {$sizing(mirror14,sigma_ratio) / $sizing(n,sigma_unit_10n)}]] \
        [lindex [dict get $result worst vgs_n_15] 0]
} -cleanup {
    restore_corners
    file delete $path
    catch {unset sizing}
} -result {1 1 0.52 0.65 1.1180 ss}

test sizing-9.2 {gate line, passive step and slew current from the stub corners} -setup {
    stub_corners $corners
} -body {
    set constants [sizing::load_constants [case constants_made_up.tcl]]
    set card [sizing::read_card $pdk_root sky130A]
    set result [sizing::design $constants $card [temporaryDirectory] unused]
    set w [dict get $result chosen n w]
    set l [dict get $result chosen n l]
    set line [expr {8 * ($w * $l * 1e-12 * 3.9 * 8.8541878128e-12 / 4.148e-9 + 2 * 0.25e-15 * $w)}]
    list [format %.4g [expr {[dict get $result line_cap] / $line}]] \
        [format %.4g [expr {[dict get $result passive] / ($line * 0.45 / 15e-9)}]] \
        [format %.4g [expr {[dict get $result slew] / ($line * 0.52 / 25e-6)}]]
} -cleanup {
    restore_corners
} -result {1 1 1}

test sizing-9.4 {slice sigmas of the design come from its chosen units} -setup {
    stub_corners $corners
} -body {
    set constants [sizing::load_constants [case constants_made_up.tcl]]
    set card [sizing::read_card $pdk_root sky130A]
    set result [sizing::design $constants $card [temporaryDirectory] unused]
    set ncand [dict get $result chosen n]
    set psigma [dict get $result chosen p sigma]
    lmap k {1 7} {
        format %.6f [expr {[dict get $result slices $k] / [sizing::slice_sigma $k [dict get $ncand sigma $k] $psigma]}]
    }
} -cleanup {
    restore_corners
} -result {1.000000 1.000000}

test sizing-9.3 {script writes no units file when the constants are missing} -body {
    set out [file join [temporaryDirectory] units_missing.tcl]
    set status [catch {exec [info nameofexecutable] $script \
        -constants [case no_such_constants.tcl] -out $out} message]
    list $status [file exists $out] [string match "*sizing: mismatch constants*not found*" $message]
} -result {1 0 1}

cleanupTests
}
