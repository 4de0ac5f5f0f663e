package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 {}
source [file join $root benches flatness.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kulora-measure-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
# A fresh folder for each test.
proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

proc write_table {path names rows} {
    set fh [open $path w]
    puts $fh [join $names " "]
    foreach row $rows {
        set fields {}
        foreach value $row { lappend fields [format %.9e $value] }
        puts $fh [join $fields " "]
    }
    close $fh
}

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# ok when actual is within tolerance of expected: only abs when abs is given, else the
# larger of rel (default 1e-6) times expected and 1e-12.
proc near {actual expected args} {
    set options [dict merge {-rel {} -abs {}} $args]
    set rel [dict get $options -rel]
    set abs [dict get $options -abs]
    if {$rel eq "" && $abs ne ""} {
        set tolerance $abs
    } else {
        if {$rel eq ""} { set rel 1e-6 }
        if {$abs eq ""} { set abs 1e-12 }
        set tolerance [expr {max($rel * abs($expected), $abs)}]
    }
    if {abs($actual - $expected) <= $tolerance} { return ok }
    return "$actual is not $expected within $tolerance"
}

# MEASURE when the script raises a measurement failure, otherwise what it did.
proc fails {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] eq "MEASURE"} { return MEASURE }
        return "other error: $message"
    }
    return "no failure: $message"
}

proc absolute {values} {
    set out {}
    foreach value $values { lappend out [expr {abs($value)}] }
    return $out
}

proc largest {values} { tcl::mathfunc::max {*}[absolute $values] }

# INL AND DNL
proc ideal {{lsb 15.625e-6} {offset 0.0}} {
    set levels {}
    for {set k 0} {$k < 64} {incr k} { lappend levels [expr {$offset + $k * $lsb}] }
    return $levels
}

test inl-dnl-ideal-is-zero {an ideal transfer has no INL or DNL} -body {
    lassign [measure::inl_dnl [ideal]] inl dnl lsb
    list [expr {[largest $inl] < 1e-9 && [largest $dnl] < 1e-9}] [near $lsb 15.625e-6]
} -result {1 ok}

test inl-dnl-known-bump {one code 0.3 LSB high} -body {
    set levels [ideal]
    lset levels 31 [expr {[lindex $levels 31] + 0.3 * 15.625e-6}]
    lassign [measure::inl_dnl $levels] inl dnl
    list [near [lindex $inl 31] 0.3 -abs 1e-9] [near [lindex $dnl 30] 0.3 -abs 1e-9] \
        [near [lindex $dnl 31] -0.3 -abs 1e-9] [near [measure::worst $inl] 0.3 -abs 1e-9]
} -result {ok ok ok ok}

test inl-is-end-point-not-gain {a gain error of 2x leaves INL at zero, a bow of 0.4 LSB does not} -body {
    set doubled {}
    foreach value [ideal] { lappend doubled [expr {2 * $value}] }
    lassign [measure::inl_dnl $doubled] inl dnl lsb
    set flat [expr {[largest $inl] < 1e-9}]
    set bow {}
    set k 0
    foreach value [ideal] {
        lappend bow [expr {$value + 0.4 * 15.625e-6 * (1 - (($k - 31.5) / 31.5) ** 2)}]
        incr k
    }
    lassign [measure::inl_dnl $bow] inl
    list $flat [near $lsb 31.25e-6] [near [tcl::mathfunc::max {*}$inl] [expr {0.4 * (1 - (0.5 / 31.5) ** 2)}] -rel 0.05]
} -result {1 ok ok}

test inl-falling-transfer-same-figures {a falling transfer gives the same worst INL} -body {
    set levels [ideal]
    lset levels 10 [expr {[lindex $levels 10] - 0.2 * 15.625e-6}]
    set negated {}
    foreach value $levels { lappend negated [expr {-$value}] }
    near [measure::worst [lindex [measure::inl_dnl $levels] 0]] [measure::worst [lindex [measure::inl_dnl $negated] 0]]
} -result ok

test worst-keeps-sign-in-both-orders {the larger magnitude wins in either order, sign kept} -body {
    list [measure::worst {0.2 -0.4 0.1}] [measure::worst {0.1 -0.4 0.2}] \
        [measure::worst {-0.1 0.45 -0.44}] [measure::worst {-0.44 0.45 -0.1}]
} -result {-0.4 -0.4 0.45 0.45}

test inl-wrong-count-fails {63 levels, or a transfer with no span, fail} -body {
    list [fails {measure::inl_dnl [lrange [ideal] 0 62]}] [fails {measure::inl_dnl [lrepeat 64 1e-6]}]
} -result {MEASURE MEASURE}

# TIME AVERAGES
test mean-over-uneven-grid {the mean of a ramp over an uneven grid, and a window past the record} -body {
    set t {0 1e-7 5e-7 6e-7 2e-6 3e-6}
    set y {}
    foreach x $t { lappend y [expr {2 * $x}] }
    list [near [measure::mean_over $t $y 5e-7 2.5e-6] 3e-6] [fails {measure::mean_over $t $y 1e-6 4e-6}]
} -result {ok MEASURE}

# A linearity record: each code a 25 us slot with a 3 us read window, odd codes still
# settling in its first half. Over the last 1 us it reads the level; over the whole window
# it would show a DNL of about 0.1 LSB at every step.
proc make_lin_table {path levels {tail_open 0} {drop {}}} {
    set rows {}
    set t 0.0
    set k 0
    foreach level $levels {
        if {$drop ne "" && $k == $drop} { incr k; continue }
        set early [expr {$level * ($k % 2 ? 0.9 : 1.0)}]
        foreach {at current busy} [list 0.5e-6 0.0 0 20e-6 [expr {$level * 0.5}] 0 22e-6 $early 0 \
                22.001e-6 $early 1.8 23.5e-6 $level 1.8 24.999e-6 $level 1.8 25e-6 $level 0] {
            lappend rows [list [expr {$t + $at}] $current $busy]
        }
        set t [expr {$t + 25e-6}]
        incr k
    }
    if {$tail_open} { lappend rows [list [expr {$t + 1e-6}] 0.0 1.8] }
    write_table $path {time i(vread) v(busy)} $rows
}

test linearity-file-known-answer {figures of a record with two codes off} -body {
    set levels [ideal]
    lset levels 40 [expr {[lindex $levels 40] + 0.25 * 15.625e-6}]
    lset levels 41 [expr {[lindex $levels 41] - 0.1 * 15.625e-6}]
    set path [file join [folder linearity-file-known-answer] lin.txt]
    make_lin_table $path $levels
    set figures [measure::linearity $path]
    list [near [dict get $figures inl_lsb] 0.25 -abs 1e-3] [near [dict get $figures dnl_lsb] 0.35 -abs 1e-3] \
        [near [dict get $figures lsb_ua] 15.625 -rel 1e-4] [near [dict get $figures dnl1_lsb] 0.0 -abs 1e-3]
} -result {ok ok ok ok}

test linearity-code1-step-sign {code 1 short of charge gives a negative first step} -body {
    set levels [ideal]
    lset levels 1 [expr {[lindex $levels 1] - 0.4 * 15.625e-6}]
    set path [file join [folder linearity-code1-step-sign] lin.txt]
    make_lin_table $path $levels
    near [dict get [measure::linearity $path] dnl1_lsb] -0.4 -abs 2e-3
} -result ok

test linearity-ignores-power-up-glitch {a BUSY pulse of a few ns at power-up is no read} -body {
    set path [file join [folder linearity-ignores-power-up-glitch] lin.txt]
    make_lin_table $path [ideal]
    set lines [split [string trimright [read_text $path] \n] \n]
    set glitch [list "0 0 1.8" "2e-9 0 1.8" "3e-9 0 0"]
    write_text $path [join [concat [lrange $lines 0 0] $glitch [lrange $lines 1 end]] \n]\n
    expr {[dict get [measure::linearity $path] inl_lsb] < 1e-6}
} -result 1

test linearity-missing-window-fails {63 read windows fail} -body {
    set path [file join [folder linearity-missing-window-fails] lin.txt]
    make_lin_table $path [ideal] 0 17
    fails {measure::linearity $path}
} -result MEASURE

test linearity-open-last-window-is-not-counted {a window still open at the end is dropped} -body {
    set path [file join [folder linearity-open-last-window-is-not-counted] lin.txt]
    make_lin_table $path [ideal] 1
    expr {[dict get [measure::linearity $path] inl_lsb] < 1e-6}
} -result 1

test missing-and-garbled-tables-fail {no table, a word, a short row, a missing column, an empty file} -body {
    set dir [folder missing-and-garbled-tables-fail]
    set path [file join $dir lin.txt]
    set out [list [fails {measure::linearity [file join $dir none.txt]}]]
    foreach text [list "time i(vread) v(busy)\n0 1e-6 0\n1e-6 x 0\n" "time i(vread) v(busy)\n0 1e-6\n" \
                      "time i(vread)\n0 1e-6\n1e-6 1e-6\n" ""] {
        write_text $path $text
        lappend out [fails {measure::linearity $path}]
    }
    set out
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE}

test linearity-script-exit-codes {1 without a table, 0 with one, 2 for an unknown measurement} -setup {
    set saved [array get env SIGNOFF_DIR]
} -body {
    set dir [folder linearity-script-exit-codes]
    set env(SIGNOFF_DIR) $dir
    set out [list [measure::main linearity]]
    make_lin_table [file join $dir lin.txt] [ideal]
    lappend out [measure::main linearity] [measure::main nothing]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -output {*} -match glob -errorOutput {*} -result {1 0 2}

# FLATNESS AND THE TRIM SEARCH
proc ramp_phase {slope {t0 30e-6} {v0 3.0}} {
    set t {}
    set ve {}
    for {set i 0} {$i < 231} {incr i} {
        set x [expr {$t0 + $i * 1e-6}]
        lappend t $x
        lappend ve [expr {$v0 + $slope * ($x - $t0)}]
    }
    return [list $t $ve]
}

test flatness-known-ramp-both-signs {+-1 mV/us from 3.0 V} -body {
    lassign [ramp_phase 1000.0] t ve
    set rising [near [measure::flatness $t $ve 10e-6 200e-6 30e-6] [expr {100 * 0.19 / 3.01}] -rel 1e-6]
    lassign [ramp_phase -1000.0] t ve
    list $rising [near [measure::flatness $t $ve 10e-6 200e-6 30e-6] [expr {-100 * 0.19 / 2.99}] -rel 1e-6]
} -result {ok ok}

test flatness-reads-from-phase-start {a phase start 10 us late changes the answer} -body {
    lassign [ramp_phase 1000.0] t ve
    expr {[near [measure::flatness $t $ve 10e-6 200e-6 40e-6] [measure::flatness $t $ve 10e-6 200e-6 30e-6]] ne "ok"}
} -result 1

test flatness-picks-largest-excursion-either-order {a bump up and a smaller one down, and the reverse} -body {
    set t {}
    set up {}
    set down {}
    for {set i 0} {$i < 221} {incr i} {
        set x [expr {$i * 1e-6}]
        lappend t $x
        set early [expr {50e-6 < $x && $x < 60e-6}]
        set late [expr {150e-6 < $x && $x < 160e-6}]
        lappend up [expr {3.0 + ($early ? 0.06 : 0) - ($late ? 0.03 : 0)}]
        lappend down [expr {3.0 - ($late ? 0.06 : 0) + ($early ? 0.03 : 0)}]
    }
    list [near [measure::flatness $t $up] 2.0] [near [measure::flatness $t $down] -2.0]
} -result {ok ok}

test flatness-short-record-fails {too few points in the phase} -body {
    lassign [ramp_phase 0.0] t ve
    fails {measure::flatness [lrange $t 0 99] [lrange $ve 0 99] 10e-6 200e-6 30e-6}
} -result MEASURE

proc record_call {decay} {
    lappend ::calls $decay
    set slope [expr {$::best + 0.4 - $decay}]
    return [list $slope $slope]
}

foreach best {0 3 7 8 12 15} {
    test trim-search-finds-sign-change-$best "the search ends on code $best, each code run once" -body {
        set ::calls {}
        set ::best $best
        lassign [flatness::search record_call] decay deviation runs
        list $decay [expr {$runs <= 6}] [expr {[llength [lsort -unique $::calls]] == [llength $::calls]}]
    } -result [list $best 1 1]
}

proc shaped {shape zero decay} {
    set x [expr {$zero - $decay}]
    switch $shape {
        linear { set slope $x }
        sign { set slope [expr {$x > 0 ? 1.0 : -1.0}] }
        cubic { set slope [expr {$x ** 3}] }
        steep { set slope [expr {$x * (1 + 5 * abs($x))}] }
    }
    return [list [expr {abs($x)}] $slope]
}

foreach best {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    foreach shape {linear sign cubic steep} {
        test trim-search-budget-for-any-slope-$shape-$best "a $shape slope crossing at [expr {$best + 0.3}]" -body {
            lassign [flatness::search [list shaped $shape [expr {$best + 0.3}]]] decay deviation runs
            list $decay [expr {$runs <= 6}]
        } -result [list $best 1]
    }
}

proc line {zero decay} {
    list [expr {abs($zero - $decay)}] [expr {$zero - $decay}]
}

test trim-search-near-start-is-short {two runs when the sign change is next to DECAY 10} -body {
    list [lindex [flatness::search {line 10.3}] 2] [lindex [flatness::search {line 9.6}] 2] \
        [expr {[lindex [flatness::search {line 12.3}] 2] <= 4}]
} -result {2 2 1}

test trim-guess-crosses-zero-between-slopes {two slopes, one slope each way, equal slopes} -body {
    list [near [flatness::guess 9 11 {9 {0.0 1.0} 11 {0.0 -3.0}}] 9.5] \
        [flatness::guess 9 16 {9 {0.0 2.0}}] [flatness::guess -1 9 {9 {0.0 -2.0}}] \
        [flatness::guess 9 11 {9 {0.0 1.0} 11 {0.0 1.0}}]
} -result {ok 10 8 {}}

proc sign_change_at_5 {fixed decay} {
    if {[dict exists $fixed $decay]} { return [dict get $fixed $decay] }
    list [expr {10.0 * (5.5 - $decay)}] [expr {5.5 - $decay}]
}

test trim-search-prefers-smaller-deviation {of the two codes around the sign change, the flatter one} -body {
    list [lindex [flatness::search {sign_change_at_5 {5 {2.0 1.0} 6 {-0.5 -1.0}}}] 0] \
        [lindex [flatness::search {sign_change_at_5 {5 {0.5 1.0} 6 {-2.0 -1.0}}}] 0]
} -result {6 5}

test trim-search-failed-run-fails {a failed simulation fails the search} -body {
    fails {flatness::search {apply {{decay} { measure::fail "ngspice failed" }}}}
} -result MEASURE

test phase-start-and-evaluate {a rising record, and one whose sink never opens} -body {
    set t {}
    set e1 {}
    set e2 {}
    set open {}
    set shut {}
    for {set i 0} {$i < 236} {incr i} {
        set x [expr {$i * 1e-6}]
        lappend t $x
        lappend open [expr {$x < 29.5e-6 ? 1.8 : 0.0}]
        lappend shut 1.8
        lappend e1 0.05
        lappend e2 [expr {0.05 + 2.8 + ($x > 29e-6 ? 0.002e6 * ($x - 29e-6) : 0)}]
    }
    set path [file join [folder phase-start-and-evaluate] flat.txt]
    set names {time v(e1) v(e2) v(xdut.snk_e2)}
    set rows {}
    foreach x $t a $e1 b $e2 s $open { lappend rows [list $x $a $b $s] }
    write_table $path $names $rows
    lassign [flatness::evaluate $path] deviation slope
    set out [list [expr {$slope > 0 && $deviation > 0}] [near $deviation [expr {100 * 0.38 / 2.822}] -rel 1e-3]]
    set rows {}
    foreach x $t a $e1 b $e2 s $shut { lappend rows [list $x $a $b $s] }
    write_table $path $names $rows
    lappend out [fails {flatness::evaluate $path}]
} -result {1 ok MEASURE}

test evaluate-stops-before-phase-end {the source leaves E2 on the edge 200 us after the sink's first low sample: the reading is the plateau's} -body {
    set rows {}
    for {set i 0} {$i < 236} {incr i} {
        set x [expr {$i * 1e-6}]
        set sink [expr {$x < 29.5e-6 ? 1.8 : 0.0}]
        set ve [expr {$x > 29e-6 ? 2.8 : 0.0}]
        if {$i >= 230} { set ve 0.5 }
        lappend rows [list $x 0.0 $ve $sink]
        if {$i == 229} { lappend rows [list [expr {30e-6 + 199.99e-6}] 0.0 2.8 0.0] }
    }
    set path [file join [folder evaluate-stops-before-phase-end] flat.txt]
    write_table $path {time v(e1) v(e2) v(xdut.snk_e2)} $rows
    lassign [flatness::evaluate $path] deviation slope
    list [near $deviation 0.0 -abs 1e-9] [near $slope 0.0 -abs 1e-9]
} -result {ok ok}

test phase-start-skips-power-up-glitch {a few ns high at power-up is not the phase} -body {
    set t {0 1e-9 2e-9 3e-9}
    set snk {0.0 0.0 1.8 1.8}
    for {set i 1} {$i < 236} {incr i} {
        set x [expr {$i * 1e-6}]
        lappend t $x
        lappend snk [expr {$x < 29.5e-6 ? 1.8 : 0.0}]
    }
    near [flatness::phase_start $t $snk] [expr {29e-6 + 1e-6}]
} -result ok

# OFFSET
proc triangle_record {path up_mv down_mv {flips 1} {start_glitch 0}} {
    set rows {}
    # OUT settling while EN rises, before the ramp
    if {$start_glitch} { lappend rows {-3e-6 -0.03 0.0} {-2.9e-6 -0.03 1.5} {-2.8e-6 -0.03 0.1} }
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-8}]
        set rising [expr {$t <= 20e-6}]
        if {$rising} {
            set v [expr {-0.03 + 0.06 * ($t / 20e-6)}]
            set out [expr {$v > $up_mv / 1000.0 ? 1.8 : 0.0}]
        } else {
            set v [expr {0.03 - 0.06 * (($t - 20e-6) / 20e-6)}]
            set out [expr {$v > $down_mv / 1000.0 ? 1.8 : 0.0}]
        }
        lappend rows [list $t $v $out]
    }
    if {$flips > 1} { lappend rows {40.01e-6 0.03 1.8} {40.02e-6 0.03 0.0} }
    write_table $path {time v(vin) v(out)} $rows
}

test offset-known-trips-both-signs {trips at +5 and +3 mV, then at -3 and -5 mV} -body {
    set path [file join [folder offset-known-trips-both-signs] offset.txt]
    triangle_record $path 5.0 3.0
    set figures [measure::offset $path]
    set out [list [near [dict get $figures offset_mv] 4.0 -abs 0.05] [near [dict get $figures hyst_mv] 2.0 -abs 0.05]]
    triangle_record $path -3.0 -5.0
    set figures [measure::offset $path]
    lappend out [near [dict get $figures offset_mv] -4.0 -abs 0.05] [near [dict get $figures hyst_mv] 2.0 -abs 0.05]
} -result {ok ok ok ok}

test offset-ignores-settling-before-the-ramp {OUT settling before the triangle moves is no trip} -body {
    set path [file join [folder offset-ignores-settling-before-the-ramp] offset.txt]
    triangle_record $path 5.0 3.0 1 1
    near [dict get [measure::offset $path] offset_mv] 4.0 -abs 0.05
} -result ok

test offset-extra-trip-or-no-switching-fails {a third trip, or trips beyond the ramp} -body {
    set path [file join [folder offset-extra-trip-or-no-switching-fails] offset.txt]
    triangle_record $path 5.0 3.0 2
    set out [list [fails {measure::offset $path}]]
    triangle_record $path 50.0 40.0
    lappend out [fails {measure::offset $path}]
} -result {MEASURE MEASURE}

file delete -force $scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
