# ============================================================================
# flash3.tcl  The flash ADC and its parts
# ============================================================================

lappend auto_path [file join [pwd] lib]
package require sikmir

set units build/sizing/units.tcl
set out   build/flash3

# ---------------------------------------------------------------- comparator

# N1 is short and wide, so that its trip point lies low and a down step
# swings the node little. NR, long and narrow and fed half of P1's current
# by PR, sits about 0.1 V above that trip point, and the clamp MC, biased
# from its replica CR, sinks what the reference outputs leave once X rises
# past NR's voltage.
set comparator_devices {
    {N1   n 1    1    Y1 X  VSS}
    {P1   p 0.42 8    Y1 PB VDD}
    {NHO  n 0.5  4    X  HB SH}
    {NHS  n 0.42 8    SH Y1 VSS}
    {N2   n 1    0.35 Y2 Y1 VSS}
    {P2   p 0.42 8    Y2 PB VDD}
    {N3   n 0.42 0.5  T  Y2 VSS}
    {P3   p 0.42 2    T  Y2 VDD}
    {PR   p 0.42 16   R  PB VDD}
    {NR   n 0.42 20   R  R  VSS}
    {CR   p 4    2    CL CL R}
    {CS   n 0.5  4    CL HB VSS}
    {MC   p 4    2    VSS CL X}
}

proc flash3_comparator {} {
    global comparator_devices
    sikmir::devices flash3_comparator {X PB HB T VDD VSS} $comparator_devices
}

# ---------------------------------------------------------------- slice

# Width and height of a ringed mirror for each row count, from trial cells
# that are deleted again
proc ringed_sizes {type w l ratios rows_list args} {
    set sizes {}
    foreach rows $rows_list {
        set trial [sikmir::mirror $type $w $l $ratios -name flash3_trial -rows $rows -sensitive 1 {*}$args]
        sikmir::guard_ring $trial
        lassign [sikmir::bounds $trial] x1 y1 x2 y2
        lappend sizes $rows [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        sikmir::drop_cell $trial
    }
    return $sizes
}

# Blocks above and below the channel that give the least area, tried over
# every split that leaves a block above; sizes is {block {width height} ...}
proc best_split {sizes channel} {
    set gap $sikmir::block_gap
    set blocks [dict keys $sizes]
    set best ""
    for {set mask 1} {$mask < (1 << [llength $blocks]) - 1} {incr mask} {
        set top {}
        set bottom {}
        foreach block $blocks bit [sikmir::lsequence [llength $blocks]] {
            if {$mask & (1 << $bit)} {
                lappend top $block
            } else {
                lappend bottom $block
            }
        }
        set width 0.0
        set height $channel
        foreach tier [list $top $bottom] {
            set tier_w [expr {-$gap}]
            set tier_h 0.0
            foreach block $tier {
                lassign [dict get $sizes $block] bw bh
                set tier_w [expr {$tier_w + $bw + $gap}]
                set tier_h [expr {max($tier_h, $bh)}]
            }
            set width [expr {max($width, $tier_w)}]
            set height [expr {$height + $tier_h}]
        }
        set area [expr {$width * $height}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-6} {
            set best [list $area $top $bottom]
        }
    }
    return $best
}

proc bounds_size {cell} {
    lassign [sikmir::bounds $cell] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# Row count of least ringed area of a dense mirror; rows that put a row out
# of the ring's latch-up reach are refused by the generator and skipped
proc dense_rows {type w l ratios args} {
    set best ""
    for {set rows 1} {$rows <= min(8, [tcl::mathop::+ {*}$ratios])} {incr rows} {
        if {[catch {sikmir::dense_mirror $type $w $l $ratios -name flash3_trial -rows $rows {*}$args}]} {
            continue
        }
        sikmir::guard_ring flash3_trial
        lassign [bounds_size flash3_trial] width height
        sikmir::drop_cell flash3_trial
        if {$best eq "" || $width * $height < $best - 1e-6} {
            set best [expr {$width * $height}]
            set chosen $rows
        }
    }
    if {$best eq ""} {
        error "no row count gives a dense $type mirror of ratios $ratios"
    }
    return [list $chosen $best]
}

# Cascodes of the reference outputs and of the diode, and their bias. The
# diode's cascode CD takes the diode's drain D to the gate line IN, so the
# diode and every output unit sit within a few mV of one drain voltage, 0.15 V below
# VDD. Output k of the array (OKk, k units) feeds comparison node Kk through
# k cascode units in parallel. CB, a long p diode carrying four hysteresis
# units of current (CI), sets VCP; a shorter CB or less current left the
# units 60 mV from VDD at ff, 85 C, where they are no longer saturated.
# HB is fed by an output that is not cascoded, so the bias does not wait for
# the cascodes it sets.
proc flash3_cascode {name counts} {
    set unit_w 2.5
    set unit_l 2
    set devices [list [list CB p 0.42 16 VCP VCP VDD]]
    foreach unit {1 2 3 4} {
        lappend devices [list CI$unit n 0.5 4 VCP HB VSS]
    }
    lappend devices [list CD p $unit_w $unit_l IN VCP D]
    set ports {IN D}
    foreach count $counts index [sikmir::lsequence [llength $counts]] {
        set k [expr {$index + 1}]
        for {set unit 1} {$unit <= $count} {incr unit} {
            lappend devices [list C${k}_$unit p $unit_w $unit_l K$k VCP OK$k]
        }
        lappend ports OK$k K$k
    }
    lappend ports HB VDD VSS
    sikmir::devices $name $ports $devices
}

# flash3_slice K: the reference output of K units with its cascode, one
# input copy, the hysteresis diode and the comparator, joined through one
# channel, in the split and row counts of least area
proc flash3_slice {k} {
    global sizing
    set name flash3_slice_$k
    if {"flash3_comparator" ni [cellname list allcells]} {
        flash3_comparator
    }
    set ref_rows [lindex [dense_rows p $sizing(p,w) $sizing(p,l) [list 1 $k 1] -cascode 1] 0]
    sikmir::dense_mirror p $sizing(p,w) $sizing(p,l) [list 1 $k 1] -name ${name}_ref -rows $ref_rows \
        -sensitive 1 -cascode 1
    sikmir::guard_ring ${name}_ref
    flash3_cascode ${name}_cascode [list $k]
    set best ""
    foreach {rows wh} [ringed_sizes n $sizing(n,w) $sizing(n,l) {1 1} {1 2}] {
        if {$best eq "" || [lindex $wh 0] * [lindex $wh 1] < $best - 1e-6} {
            set best [expr {[lindex $wh 0] * [lindex $wh 1]}]
            set in_rows $rows
        }
    }
    sikmir::mirror n $sizing(n,w) $sizing(n,l) {1 1} -name ${name}_in -rows $in_rows -sensitive 1
    sikmir::guard_ring ${name}_in
    set best ""
    foreach {rows wh} [ringed_sizes n 0.5 4 {10} {1 2 3}] {
        if {$best eq "" || [lindex $wh 0] * [lindex $wh 1] < $best - 1e-6} {
            set best [expr {[lindex $wh 0] * [lindex $wh 1]}]
            set hyst_rows $rows
        }
    }
    sikmir::mirror n 0.5 4 {10} -name ${name}_hyst -rows $hyst_rows -sensitive 1
    sikmir::guard_ring ${name}_hyst

    array set block [list \
        ref        [list ref  ${name}_ref     {IREF D OK IB VDD}] \
        cascode    [list cas  ${name}_cascode {IREF D OK X IB VDD VSS}] \
        in         [list in   ${name}_in      {IIN X VSS}] \
        hyst       [list hyst ${name}_hyst    {IB VSS}] \
        comparator [list comp flash3_comparator {X IREF IB T VDD VSS}]]
    # nine lines: IIN IREF D OK X IB T VDD VSS
    set channel [expr {$sikmir::line_p * 10}]
    set sizes {}
    foreach part {ref cascode in hyst comparator} {
        lappend sizes $part [bounds_size [lindex $block($part) 1]]
    }
    lassign [best_split $sizes $channel] area top bottom
    set above [lmap part $top {set block($part)}]
    set below [lmap part $bottom {set block($part)}]
    sikmir::assemble $name {IIN IREF T VDD VSS} $above $below
    puts "flash3: $name with reference rows $ref_rows, input rows $in_rows, hysteresis rows $hyst_rows;\
        above the channel $top, below it $bottom"
    return $name
}

# ---------------------------------------------------------------- reference array

# The dense mirror in the row count of least ringed area. Output k sources
# k IREF towards comparison node k through its cascode, and OUT8 feeds the
# hysteresis diode. The diode's drain D goes to its own cascode.
proc flash3_reference {} {
    global sizing
    set ratios {1 1 2 3 4 5 6 7 1}
    lassign [dense_rows p $sizing(p,w) $sizing(p,l) $ratios -cascode 1] chosen best
    sikmir::dense_mirror p $sizing(p,w) $sizing(p,l) $ratios -name flash3_reference -rows $chosen \
        -sensitive 1 -cascode 1
    sikmir::guard_ring flash3_reference
    flash3_cascode flash3_cascode {1 2 3 4 5 6 7}
    puts [format "flash3: flash3_reference in %d rows, %.0f um2" $chosen $best]
    return flash3_reference
}

# ---------------------------------------------------------------- input stage

# unity-gain symmetric OTA driving the gate line, its bias and the pin floor
set driver_devices {
    {B1  p 2.5  19.5 NB   PB   VDD}
    {B2  n 1    4    NB   NB   VSS}
    {T1  n 1    4    TAIL NB   VSS}
    {T2  n 1    4    TAIL NB   VSS}
    {T3  n 1    4    TAIL NB   VSS}
    {T4  n 1    4    TAIL NB   VSS}
    {T5  n 1    4    TAIL NB   VSS}
    {T6  n 1    4    TAIL NB   VSS}
    {P1  n 10   4    A1   IIN  TAIL}
    {P2  n 10   4    A1   IIN  TAIL}
    {P3  n 10   4    A2   GF   TAIL}
    {P4  n 10   4    A2   GF   TAIL}
    {L1  p 8    8    A1   A1   VDD}
    {L2  p 8    8    A2   A2   VDD}
    {O1  p 8    8    N1   A2   VDD}
    {O2  n 8    8    N1   N1   VSS}
    {O3  n 8    8    G    N1   VSS}
    {O4  n 8    8    G    N1   VSS}
    {O5  p 8    8    G    A1   VDD}
    {O6  p 8    8    G    A1   VDD}
    {F1  p 2.5  19.5 KK   PB   VDD}
    {F2  n 2    1    KK   KK   FF}
    {F3  n 8.5  2    FF   FF   VSS}
    {F4  n 8.5  2    FF   FF   VSS}
    {F5  n 0.42 2    VDD  KK   IIN}
}

# The input diode, the seven copies on the driven gate line and the driver,
# joined through one channel. The driver's feedback input GF goes onto the
# gate line G, which makes it a follower.
proc flash3_input {} {
    global sizing driver_devices
    set ones {1 1 1 1 1 1 1}

    # copies in the row count of least ringed area
    set best ""
    foreach {rows wh} [ringed_sizes n $sizing(n,w) $sizing(n,l) $ones {1 2 3} -gate 1] {
        set area [expr {[lindex $wh 0] * [lindex $wh 1]}]
        if {$best eq "" || $area < $best - 1e-6} {
            set best $area
            set copy_rows $rows
        }
    }

    sikmir::mirror n $sizing(n,w) $sizing(n,l) {1} -name flash3_input_diode -sensitive 1
    sikmir::guard_ring flash3_input_diode
    sikmir::mirror n $sizing(n,w) $sizing(n,l) $ones -name flash3_input_copies -gate 1 \
        -rows $copy_rows -sensitive 1
    sikmir::guard_ring flash3_input_copies
    sikmir::devices flash3_input_driver {IIN PB G GF VDD VSS} $driver_devices

    # twelve lines: IIN PB G C1 to C7 VDD VSS
    set channel [expr {$sikmir::line_p * 13}]
    set sizes {}
    foreach part {diode copies driver} {
        lappend sizes $part [bounds_size flash3_input_$part]
    }
    lassign [best_split $sizes $channel] area top bottom

    array set block {
        diode   {diode   flash3_input_diode   {IIN VSS}}
        copies  {copies  flash3_input_copies  {G C1 C2 C3 C4 C5 C6 C7 VSS}}
        driver  {driver  flash3_input_driver  {IIN PB G G VDD VSS}}
    }
    set above [lmap part $top {set block($part)}]
    set below [lmap part $bottom {set block($part)}]
    sikmir::assemble flash3_input {IIN PB C1 C2 C3 C4 C5 C6 C7 VDD VSS} $above $below
    puts "flash3: flash3_input with copy rows $copy_rows; above the channel $top, below it $bottom"
    return flash3_input
}

# ---------------------------------------------------------------- encoder

proc nfet {name d g s} {
    list $name n 0.42 0.35 $d $g $s
}

proc pfet {name d g s} {
    list $name p 0.42 2 $d $g $s
}

# Vote k, NCk = not majority(a, b, c), and its inverter onto Ck
proc vote_devices {k a b c} {
    set i [expr {10 * ($k - 1)}]
    set j [expr {69 + 2 * $k}]
    set y NC$k
    list \
        [nfet N[incr i] $y $a V${k}_n1] [nfet N[incr i] V${k}_n1 $b VSS] \
        [nfet N[incr i] $y $c V${k}_x] [nfet N[incr i] V${k}_x $a VSS] [nfet N[incr i] V${k}_x $b VSS] \
        [pfet P[incr i] $y $b V${k}_p1] [pfet P[incr i] V${k}_p1 $a VDD] \
        [pfet P[incr i] $y $c V${k}_y] [pfet P[incr i] V${k}_y $a VDD] [pfet P[incr i] V${k}_y $b VDD] \
        [nfet N$j C$k $y VSS] [pfet P[incr j] C$k $y VDD]
}

# NAND2 term m of D0, Xm = not(a and b)
proc term_devices {m a b} {
    set i [expr {93 + 4 * $m}]
    list [nfet N$i X$m $a B${m}_m] [nfet N[incr i] B${m}_m $b VSS] \
        [pfet P[incr i] X$m $a VDD] [pfet P[incr i] X$m $b VDD]
}

# D2 = C4 through two inverters
set d2_devices [list \
    [nfet N85 NC4B C4 VSS]   [pfet P86 NC4B C4 VDD] \
    [nfet N87 D2 NC4B VSS]   [pfet P88 D2 NC4B VDD]]

# D1 = C2 NC4 + C6, an AOI21 and an inverter
set d1_devices [list \
    [nfet N89 ND1 C2 A1_m]   [nfet N90 A1_m NC4 VSS]   [nfet N91 ND1 C6 VSS] \
    [pfet P92 ND1 C6 A1_u]   [pfet P93 A1_u C2 VDD]    [pfet P94 A1_u NC4 VDD] \
    [nfet N95 D1 ND1 VSS]    [pfet P96 D1 ND1 VDD]]

# D0 = not(X1 X2 X3 NC7), a NAND4
set d0_devices [list \
    [nfet N109 D0 X1 B4_1]   [nfet N110 B4_1 X2 B4_2]  [nfet N111 B4_2 X3 B4_3]  [nfet N112 B4_3 NC7 VSS] \
    [pfet P113 D0 X1 VDD]    [pfet P114 D0 X2 VDD]     [pfet P115 D0 X3 VDD]     [pfet P116 D0 NC7 VDD]]

# Four cells of about 30 devices, each two votes and the logic that uses
# their bits, joined through one channel. Cells of one gate each cost more
# in channel lines than they save, and Magic refuses a property of more
# than 2048 characters, which limits a devices cell to about 60 devices.
proc flash3_encoder {} {
    global d2_devices d1_devices d0_devices
    sikmir::devices flash3_encoder_v12 {T1 T2 T3 C2 X1 VDD VSS} \
        [concat [vote_devices 1 VDD T1 T2] [vote_devices 2 T1 T2 T3] [term_devices 1 C1 NC2]]
    sikmir::devices flash3_encoder_v34 {T2 T3 T4 T5 NC4 X2 D2 VDD VSS} \
        [concat [vote_devices 3 T2 T3 T4] [vote_devices 4 T3 T4 T5] [term_devices 2 C3 NC4] $d2_devices]
    sikmir::devices flash3_encoder_v56 {T4 T5 T6 T7 C6 X3 VDD VSS} \
        [concat [vote_devices 5 T4 T5 T6] [vote_devices 6 T5 T6 T7] [term_devices 3 C5 NC6]]
    sikmir::devices flash3_encoder_out {T6 T7 C2 NC4 C6 X1 X2 X3 D0 D1 VDD VSS} \
        [concat [vote_devices 7 T6 T7 VSS] $d1_devices $d0_devices]

    array set block {
        v12  {v12  flash3_encoder_v12  {T1 T2 T3 C2 X1 VDD VSS}}
        v34  {v34  flash3_encoder_v34  {T2 T3 T4 T5 NC4 X2 D2 VDD VSS}}
        v56  {v56  flash3_encoder_v56  {T4 T5 T6 T7 C6 X3 VDD VSS}}
        out  {out  flash3_encoder_out  {T6 T7 C2 NC4 C6 X1 X2 X3 D0 D1 VDD VSS}}
    }
    # eighteen lines: T1 to T7, D0 to D2, C2 NC4 C6 X1 X2 X3, VDD, VSS
    set channel [expr {$sikmir::line_p * 19}]
    set sizes {}
    foreach part {v12 v34 v56 out} {
        lappend sizes $part [bounds_size flash3_encoder_$part]
    }
    lassign [best_split $sizes $channel] area top bottom
    set above [lmap part $top {set block($part)}]
    set below [lmap part $bottom {set block($part)}]
    sikmir::assemble flash3_encoder {T1 T2 T3 T4 T5 T6 T7 D0 D1 D2 VDD VSS} $above $below
    puts "flash3: flash3_encoder, above the channel $top, below it $bottom"
    return flash3_encoder
}

# ---------------------------------------------------------------- whole converter

# The reference array, the hysteresis diode, the input stage, seven
# comparators and the encoder, joined through one channel. The comparison
# nodes are K1 to K7 and IB is the hysteresis bias; IREF is the reference's
# gate line and biases the comparators and the input stage's driver.
proc flash3_top {} {
    set best ""
    foreach {rows wh} [ringed_sizes n 0.5 4 {10} {1 2 3}] {
        set area [expr {[lindex $wh 0] * [lindex $wh 1]}]
        if {$best eq "" || $area < $best - 1e-6} {
            set best $area
            set hyst_rows $rows
        }
    }
    sikmir::mirror n 0.5 4 {10} -name flash3_hyst -rows $hyst_rows -sensitive 1
    sikmir::guard_ring flash3_hyst

    set block(ref)   {ref flash3_reference {IREF D OK1 OK2 OK3 OK4 OK5 OK6 OK7 IB VDD}}
    set block(cas)   {cas flash3_cascode {IREF D OK1 K1 OK2 K2 OK3 K3 OK4 K4 OK5 K5 OK6 K6 OK7 K7 IB VDD VSS}}
    set block(hyst)  {hyst flash3_hyst {IB VSS}}
    set block(input) {input flash3_input {IIN IREF K1 K2 K3 K4 K5 K6 K7 VDD VSS}}
    for {set k 1} {$k <= 7} {incr k} {
        set block(c$k) [list c$k flash3_comparator [list K$k IREF IB T$k VDD VSS]]
    }
    set block(enc)   {enc flash3_encoder {T1 T2 T3 T4 T5 T6 T7 D0 D1 D2 VDD VSS}}
    set parts {ref cas hyst input c1 c2 c3 c4 c5 c6 c7 enc}

    # thirty lines: IIN IREF D OK1 to OK7 K1 to K7 IB T1 to T7 D0 to D2 VDD VSS
    set channel [expr {$sikmir::line_p * 31}]
    set sizes {}
    foreach part $parts {
        lappend sizes $part [bounds_size [lindex $block($part) 1]]
    }
    lassign [best_split $sizes $channel] area top bottom
    set above [lmap part $top {set block($part)}]
    set below [lmap part $bottom {set block($part)}]
    sikmir::assemble flash3 {IIN IREF T1 T2 T3 T4 T5 T6 T7 D0 D1 D2 VDD VSS} $above $below
    puts "flash3: flash3 with hysteresis rows $hyst_rows; above the channel $top, below it $bottom"
    return flash3
}

# ---------------------------------------------------------------- build

if {![file readable $units]} {
    puts stderr "flash3: $units is missing; run the sizing script first"
    exit 1
}
source $units
if {[catch {
    drc off
    flash3_comparator
    sikmir::write_cell flash3_comparator $out
    foreach k {1 7} {
        flash3_slice $k
        sikmir::write_cell flash3_slice_$k $out
    }
    flash3_input
    foreach cell {flash3_input_diode flash3_input_copies flash3_input_driver flash3_input} {
        sikmir::write_cell $cell $out
    }
    flash3_encoder
    sikmir::write_cell flash3_encoder $out
    flash3_reference
    sikmir::write_cell flash3_reference $out
    sikmir::write_cell flash3_cascode $out
    flash3_top
    sikmir::write_cell flash3_hyst $out
    sikmir::write_cell flash3 $out
} message]} {
    puts stderr "flash3: $message"
    exit 1
}
quit -noprompt
