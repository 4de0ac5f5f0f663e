#!/usr/bin/env tclsh
# usage: tclsh benches/blocks/crossings.tcl OUT.md

set corners {ss_cold_rctyp ff_hot_low ss_rclow ff_rchigh}
set runs {
    benches/blocks/crossings.toml dac_unit
    benches/blocks/crossings.toml copier_unit
    benches/blocks/crossings.toml hbridge_unit
    benches/blocks/crossings.toml comparator_unit
    benches/blocks/crossings_splitter.toml splitter_unit
}

# FIGURES OF ONE BENCH AT ONE CORNER
# Every "name = number" line of the run's log; a failed command or a log without figures
# is recorded as failed.
proc run_one {config bench corner} {
    set folder build/crossings/$bench.$corner
    set command [list signoff sim $config $bench --corner $corner --out $folder]
    if {[catch {exec {*}$command 2>@1} output]} {
        return [list $command failed [lindex [split [string trim $output] \n] end]]
    }
    set log [file join $folder spec $bench $corner run.log]
    if {![file isfile $log]} { return [list $command failed "no run log"] }
    set fh [open $log]
    set figures {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { lappend figures "$name = $value" }
    }
    close $fh
    if {[llength $figures] == 0} { return [list $command failed "no figures printed"] }
    return [list $command ran [join $figures ", "]]
}

set out [lindex $argv 0]
set lines {}
set failures 0
foreach {config bench} $runs {
    foreach corner $corners {
        lassign [run_one $config $bench $corner] command status figures
        if {$status ne "ran"} { incr failures }
        lappend lines "### $bench at $corner ($status)" "" "    [join $command]" "" $figures ""
        puts "$bench $corner: $status"
    }
}
set fh [open $out w]
puts $fh [join $lines \n]
close $fh
exit [expr {$failures > 0}]
