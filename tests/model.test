package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 {}
source [file join $root benches model.tcl]
set cases [file join $root tests cases model]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Samples of I = i0/2 (1 + (1 - t/tau)^2) from 0.5 us to 200 us, 1 us apart.
proc decaying {i0 tau} {
    set t {}; set i {}
    for {set k 0} {$k < 200} {incr k} {
        set tk [expr {0.5e-6 + $k * 1e-6}]
        lappend t $tk
        lappend i [expr {$i0 / 2.0 * (1.0 + (1.0 - $tk / $tau) ** 2)}]
    }
    list $t $i
}

# ---------------------------------------------------------------- TABLES

test table-known {columns by name, in order} -body {
    set table [measure::read_table [file join $cases table.txt]]
    list [measure::column $table time] [measure::column $table i(vload)]
} -result {{0.0 1e-6 2e-6} {0.0 0.00075 0.00074}}

test table-nan {a nan in a table fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*table_garbled.txt:3: nan or inf}

test table-ragged {a short line fails} -body {
    measure::read_table [file join $cases table_ragged.txt]
} -returnCodes error -match glob -result {*table_ragged.txt:3: 2 fields, header has 3}

test table-missing {no table fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table *}

test column-missing {a column the run did not write fails} -body {
    measure::column [measure::read_table [file join $cases table.txt]] v(e1)
} -returnCodes error -match glob -result {no column v(e1);*}

test figures-garbled {numbers are read, a garbled figure is left out} -body {
    read_figures [file join $cases leak.log]
} -result {vpark_mv 875.111 leak_na_1 0.117573}

# ---------------------------------------------------------------- SIGNALS

test integrate-constant {2 over one second of a longer record} -body {
    integrate {0 1 2 3} {2 2 2 2} 0.5 1.5
} -result 2.0

test integrate-ramp {a ramp between samples, and its sign} -body {
    list [integrate {0 1 2} {0 1 2} 0.5 1.5] [integrate {0 1 2} {0 -1 -2} 0 2]
} -result {1.0 -2.0}

test integrate-empty {a window that ends before it starts fails} -body {
    integrate {0 1 2} {0 1 2} 1.5 0.5
} -returnCodes error -match glob -result {empty interval 1.5..0.5}

test integrate-outside {a window outside the record fails} -body {
    integrate {0 1 2} {0 1 2} 0 3
} -returnCodes error -match glob -result {interval 0..3 outside the record*}

test crossing-edges {rising and falling edges are told apart} -body {
    set t {0 1 2 3 4}
    set y {0 0 2 2 0}
    list [crossing $t $y 1 rise] [crossing $t $y 1 fall]
} -result {1.5 3.5}

test crossing-glitch {a fall that does not stay low for the hold time is skipped} -body {
    crossing {0 1 2 3 4 5 20} {1.8 0 1.8 1.8 1.8 0 0} 0.9 fall 10
} -result 4.5

test crossing-none {a signal that never crosses fails} -body {
    crossing {0 1 2} {1.8 1.8 1.8} 0.9 fall
} -returnCodes error -match glob -result {crossing: y never crosses*}

test line-known {slope and intercept of a falling line} -body {
    lassign [line_fit {0 1 2 3} {1.0 0.5 0.0 -0.5}] slope intercept
    list [near $slope -0.5 1e-12] [expr {abs($intercept - 1.0) < 1e-12}]
} -result {1 1}

# ---------------------------------------------------------------- FITS

test decay-known {i0 and tau of a held current come back} -body {
    lassign [decaying 30e-6 888e-6] t i
    lassign [fit_decay $t $i] i0 tau
    list [near $i0 30e-6 1e-4] [near $tau 888e-6 1e-3]
} -result {1 1}

test decay-half {a decay twice as fast gives half the tau, not the same} -body {
    lassign [decaying 30e-6 444e-6] t i
    lassign [fit_decay $t $i] i0 tau
    list [near $i0 30e-6 1e-4] [near $tau 444e-6 1e-3]
} -result {1 1}

test decay-flat {a current that does not decay fails} -body {
    set t {}; set i {}
    for {set k 1} {$k <= 20} {incr k} { lappend t [expr {$k * 1e-5}]; lappend i 30e-6 }
    fit_decay $t $i
} -returnCodes error -result {fit_decay: the current does not decay}

test decay-empty {too few samples fail} -body {
    fit_decay {1e-6 2e-6} {30e-6 29e-6}
} -returnCodes error -result {fit_decay: too few samples}

test compliance-known {ratio, output slope and saturation headroom of a tanh stage} -body {
    set h {}; set i {}
    for {set k 1} {$k <= 100} {incr k} {
        set hk [expr {$k * 0.025}]
        lappend h $hk
        lappend i [expr {25 * 30e-6 * (1 + 0.002 * ($hk - 2)) * tanh($hk / 0.13)}]
    }
    lassign [fit_compliance $h $i 30e-6 2.0] ratio lambda vsat
    list [near $ratio 25 1e-3] [near $lambda 0.002 0.05] [near $vsat 0.13 0.02]
} -result {1 1 1}

test compliance-order {a sweep from the top down gives the same fit} -body {
    set h {}; set i {}
    for {set k 100} {$k >= 1} {incr k -1} {
        set hk [expr {$k * 0.025}]
        lappend h $hk
        lappend i [expr {10 * 30e-6 * tanh($hk / 0.2)}]
    }
    lassign [fit_compliance $h $i 30e-6 2.0] ratio lambda vsat
    list [near $ratio 10 1e-3] [near $vsat 0.2 0.02]
} -result {1 1}

test compliance-short {a sweep that does not reach 2.5 V of headroom fails} -body {
    fit_compliance {0.05 0.5 1.0 1.5} {1 2 3 4} 1 1.0
} -returnCodes error -match glob -result {*must span*}

test charge-sign {the error's sign follows the model} -body {
    list [charge_error_pct 105.0 100.0] [charge_error_pct 95.0 100.0]
} -result {5.0 -5.0}

test charge-none {no transistor charge fails} -body {
    charge_error_pct 1.0 0
} -returnCodes error -match glob -result {*no transistor charge}

test decay-pins {DECAY 10 as the deck's pins, MSB first} -body {
    decay_pins 10 k
} -result "RK3 hi_s k3 1k\nRK2 lo_s k2 1k\nRK1 hi_s k1 1k\nRK0 lo_s k0 1k"

test code-pins {CODE 24 as the deck's pins, MSB first} -body {
    code_pins 24 RC c hi_s
} -result "RC5 lo_s c5 1k\nRC4 hi_s c4 1k\nRC3 hi_s c3 1k\nRC2 lo_s c2 1k\nRC1 lo_s c1 1k\nRC0 lo_s c0 1k"

test region-pins {the region of each boundary code, as the sequencer decodes it} -body {
    set regions {}
    foreach code {2 3 5 6 12 13 28 29 63} {
        regexp {RG(\d) hi_s} [region_pins $code] -> r
        lappend regions $r
    }
    set regions
} -result {0 1 1 2 2 3 3 4 4}

# Ve rising 1 mV/us from 100 mV, from a start at 5 us
proc ramp_record {} {
    set t {}; set v {}
    for {set k 0} {$k <= 2100} {incr k} {
        set tk [expr {$k * 0.1e-6}]
        lappend t $tk
        lappend v [expr {$tk < 5e-6 ? 0.0 : 0.1 + 1e3 * ($tk - 5e-6)}]
    }
    list $t $v
}

test change-known {Ve at 10 us and its change to the end of a rising phase} -body {
    lassign [ramp_record] t v
    lassign [electrode_change $t $v 5e-6] v_ref dv
    list [near $v_ref 0.11 1e-9] [near $dv 0.18995 1e-9]
} -result {1 1}

test change-outside {a phase that ends after the record fails} -body {
    lassign [ramp_record] t v
    electrode_change $t $v 50e-6
} -returnCodes error -match glob -result {*outside the record}

test change-error-sign {the change error's sign follows the model, in % of Ve(10 us)} -body {
    list [change_error_pct 0.012 0.010 0.5] [change_error_pct 0.010 0.012 0.5]
} -result {0.4 -0.4}

test change-error-none {no electrode voltage at 10 us fails} -body {
    change_error_pct 0.01 0.01 0.0
} -returnCodes error -match glob -result {*no electrode voltage*}

test phase-fit-known {the held current, its tau and the gate's slope of a phase that starts later} -body {
    lassign [decaying 30e-6 800e-6] t i
    set tt {}; set gate {}
    foreach tk $t { lappend tt [expr {$tk + 242e-6}]; lappend gate [expr {0.9 - 50.0 * $tk}] }
    lassign [phase_fit $tt $i $gate 242e-6 200e-6] i0 tau slope
    list [near $i0 30e-6 1e-3] [near $tau 800e-6 1e-3] [near $slope -50.0 1e-6]
} -result {1 1 1}

test phase-fit-rising {a gate that does not fall fails} -body {
    lassign [decaying 30e-6 800e-6] t i
    set gate {}
    foreach tk $t { lappend gate [expr {0.9 + 50.0 * $tk}] }
    phase_fit $t $i $gate 0 200e-6
} -returnCodes error -match glob -result {*does not fall*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
