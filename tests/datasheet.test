package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 {}
source [file join $root tools datasheet.tcl]
set cases [file join $root tests cases datasheet]

proc rows {} { datasheet::read_rows [file join $::cases rows.toml] }
proc values {} { datasheet::read_values [file join $::cases values.csv] }

test parameters {least, mean at tt and greatest; stretch rows left out; a pipe escaped; a row without values says so} -body {
    datasheet::parameter_table [rows] [values] "run A"
} -result {| Parameter | Min | Typ | Max | Unit | Limit | Conditions | Source |
|---|---|---|---|---|---|---|---|
| gain | -2.50 | -1 | 0.500 | % | min -5, max 5 | amplitude error | transistors, copier extracted |
| inl | -0.400 | -0.100 | 0.450 | LSB | max 0.5 | largest \|INL\| | transistors, copier extracted |
| charge | | | | % | min -3, max 3 |  | not measured in run A |}

test results {each corner's value farthest from zero} -body {
    datasheet::results_table [rows] [values]
} -result {| Row | Limit | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| gain | min -5, max 5 | -1 | -2.50 | 0.500 | % | transistors, copier extracted |
| inl | max 0.5 | -0.400 | 0.450 | 0.300 | LSB | transistors, copier extracted |
| charge | min -3, max 3 |  |  |  | % | model against transistors, copier extracted |}

test worst-both-orders {the larger magnitude wins in either order, sign kept} -body {
    list [datasheet::worst_at {{tt 0.2} {tt -0.4}} tt] [datasheet::worst_at {{tt -0.4} {tt 0.2}} tt] \
        [datasheet::worst_at {{tt 0.4} {tt -0.2}} tt] [datasheet::worst_at {{ss_cold 1.0}} tt]
} -result {-0.4 -0.4 0.4 {}}

test number-format {three significant figures, no exponent; whole counts as integers} -body {
    lmap x {0.01234 1.234 12.34 123.4 -0.5 0 0.0 3.0} {datasheet::number $x}
} -result {0.012 1.23 12.3 123 -0.500 0 0 3}

test splice {only the text between the markers changes} -setup {
    set page [makeFile {} page.md]
    file copy -force [file join $cases page.md] $page
} -body {
    datasheet::splice $page "<!-- parameters -->" "<!-- end of parameters -->" "new table"
    viewFile $page
} -result "# Page\n<!-- parameters -->\nnew table\n<!-- end of parameters -->\nafter" -cleanup {
    removeFile page.md
}

test splice-no-markers {a page without the markers fails} -setup {
    set page [makeFile "no markers here" plain.md]
} -body {
    datasheet::splice $page "<!-- parameters -->" "<!-- end of parameters -->" "x"
} -returnCodes error -match glob -result {*markers*not found} -cleanup {
    removeFile plain.md
}

test garbled-value {a value that is not a number fails} -body {
    datasheet::read_values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*not a number*}

test short-line {a line with a missing field fails} -body {
    datasheet::read_values [file join $cases short.csv]
} -returnCodes error -match glob -result {*unparsed line*}

test unknown-corner {a corner outside tt, ss_cold and ff_hot fails} -body {
    datasheet::read_values [file join $cases corner.csv]
} -returnCodes error -match glob -result {*unknown corner*}

test missing-file {a missing values file fails} -body {
    datasheet::read_values [file join $cases no_such.csv]
} -returnCodes error -match glob -result {couldn't open*}

test garbled-toml {a spec row with an unparsed line fails} -body {
    datasheet::read_rows [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*unparsed line*}

test unknown-row {a value of a row that no configuration has fails} -setup {
    set here [pwd]
    cd $root
} -body {
    datasheet::main [list [file join $cases unknown.csv] "run A" [file join $cases page.md] README.md]
} -returnCodes error -match glob -result {*row other is in no configuration} -cleanup {
    cd $here
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
