package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 {}
source [file join $root benches balance.tcl]
set cases [file join $root tests cases]

test known-table {three runs in number order, both figures read} -body {
    report [collect [file join $cases balance]]
} -result {| Run | Before balance (mV) | After balance (mV) |
|---|---|---|
| tt | -0.25 | 1.50 |
| tt_sample_1 | -7.50 | 2.00 |
| tt_sample_2 | 3.00 | -4.00 |
| largest magnitude | -7.50 | -4.00 |}

test largest-both-orders {the larger magnitude wins in either order, sign kept} -body {
    list [largest_magnitude {2.0 -3.0}] [largest_magnitude {-3.0 2.0}] [largest_magnitude {3.0 -2.0}]
} -result {-3.0 -3.0 3.0}

test garbled-value {a figure that is not a number fails} -body {
    collect [file join $cases balance_garbled]
} -returnCodes error -match glob -result {*not a number*}

test missing-figure {a run without the figure fails} -body {
    collect [file join $cases balance_missing]
} -returnCodes error -match glob -result {*no figure residual_mv*}

test missing-folder {no runs fails} -body {
    collect [file join $cases no_such_folder]
} -returnCodes error -match glob -result {no runs under*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
