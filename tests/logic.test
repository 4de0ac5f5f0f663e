package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 {}
source [file join $root benches logic.tcl]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases logic]

proc slurp {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# LOGIC BENCH SUMMARY
test bench-pass {a clean run reads its counts} -body {
    summary [slurp bench_pass.log] {cases failures}
} -result {cases 2 failures 0}

test bench-miss {a listed miss reads its failure count} -body {
    summary [slurp bench_miss.log] {failures cases}
} -result {failures 6 cases 24}

test reset-count {the reset test's unknown count} -body {
    summary [slurp reset.log] {looks reset_unknowns}
} -result {looks 35 reset_unknowns 10}

test garbled-count {a count that is not a number fails} -body {
    summary [slurp garbled.log] {cases failures}
} -returnCodes error -match glob -result {*not a count*}

test negative-count {a negative count fails} -body {
    summary [slurp negative.log] {cases failures}
} -returnCodes error -match glob -result {*not a count*}

test missing-summary {a run cut short fails} -body {
    summary [slurp missing.log] {cases failures}
} -returnCodes error -match glob -result {no line 'failures = N'}

test twice {two summaries fail} -body {
    summary [slurp twice.log] {cases failures}
} -returnCodes error -match glob -result {more than one*}

# FLOW REPORTS
test drc-two {two violations in a router report} -body {
    drc_count [slurp drc.rpt]
} -result 2

test drc-clean {an empty report is clean} -body {
    drc_count [slurp drc_clean.rpt]
} -result 0

test slack-read {setup and hold read apart} -body {
    list [slack "setup = 794.5\nhold = 0.083\n" setup] [slack "setup = 794.5\nhold = 0.083\n" hold]
} -result {794.5 0.083}

test slack-missing {a log without the slack fails} -body {
    slack "setup = 794.5\n" hold
} -returnCodes error -result {no hold slack}

test slack-garbled {a slack that is not a number fails} -body {
    slack "setup = INF\nhold = -nan\n" hold
} -returnCodes error -result {no hold slack}

test slack-unconstrained {an endless slack fails} -body {
    slack "setup = 1e+30\nhold = 1e+30\n" setup
} -returnCodes error -result {no setup slack}

test worst-both-orders {the lesser slack wins in either order, negative kept} -body {
    list [worst {0.25 -0.5}] [worst {-0.5 0.25}] [worst {1.5 0.75}] [worst {0.75 1.5}]
} -result {-0.500 -0.500 0.750 0.750}

test worst-empty {no corner fails} -body {
    worst {}
} -returnCodes error -result {no slack}

# STATE REGISTER IN A NETLIST
test flops-binary {four state flops read by bit, whatever their drive or order} -body {
    set flops [state_flops [slurp netlist_binary.v]]
    list [dict get $flops 0] [dict get $flops 2] [dict size $flops]
} -result [list {\state[0]$_DFF_PN0_} {\state[2]$_DFF_PN0_} 4]

test flops-onehot {a recoded state register fails} -body {
    state_flops [slurp netlist_onehot.v]
} -returnCodes error -result {state register recoded: bit 4}

test flops-missing {a netlist without one state bit fails} -body {
    state_flops [slurp netlist_missing.v]
} -returnCodes error -result {no flop for state bit 2}

test flops-empty {a netlist without a state register fails} -body {
    state_flops [slurp drc_clean.rpt]
} -returnCodes error -result {no flop for state bit 0}

test flops-access {the generated access names each flop's output, bit 3 first} -body {
    set text [state_access [state_flops [slurp netlist_binary.v]]]
    list [regexp -line {^wire \[3:0\] state_now = \{dut\.\\state\[3\]\$_DFF_PN0_ \.Q, .*\\state\[0\]\$_DFF_PN0_ \.Q\};$} $text] \
         [regexp -all -line {^\s+if \(upset\[(\d)\]\) force dut\.\\state\[\1\]\S* \.Q = 1'b1; else force dut\.\\state\[\1\]\S* \.Q = 1'b0;$} $text] \
         [regexp -all -line {^\s+release dut\.\\state\[\d\]\S* \.Q;$} $text]
} -result {1 4 4}

# UPSET TEST SUMMARY
test upset-pass {a clean run reads its counts} -body {
    upset_counts [slurp upset_pass.log]
} -result {upsets 56 upset_failures 0}

test upset-fail {failed upsets are counted} -body {
    dict get [upset_counts [slurp upset_fail.log]] upset_failures
} -result 2

test upset-garbled {a count that is not a number fails} -body {
    upset_counts [slurp upset_garbled.log]
} -returnCodes error -match glob -result {*not a count*}

test upset-cut {a run cut short fails} -body {
    upset_counts [slurp upset_cut.log]
} -returnCodes error -result {no single line 'upset_failures = N'}

test upset-twice {two summaries fail} -body {
    upset_counts "[slurp upset_pass.log][slurp upset_fail.log]"
} -returnCodes error -result {no single line 'upsets = N'}

test upset-none {a run that tried no upset fails} -body {
    upset_counts [slurp upset_none.log]
} -returnCodes error -result {no upset was tried}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
