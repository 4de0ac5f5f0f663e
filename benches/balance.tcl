#!/usr/bin/env tclsh
# usage: tclsh benches/balance.tcl RUNS_FOLDER [OUT.md]

# FIGURES OF ONE RUN
proc read_figures {log names} {
    if {![file isfile $log]} { error "no run log $log" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set out {}
    foreach name $names {
        set pattern "(?n)^[string map {. \\.} $name] = (\\S+)\\s*$"
        if {![regexp $pattern $text -> value]} { error "$log: no figure $name" }
        if {![string is double -strict $value]} { error "$log: $name is not a number: $value" }
        dict set out $name $value
    }
    return $out
}

# ONE ROW A SAMPLE
# The nominal run comes first; samples follow in their number's order.
proc collect {folder} {
    set runs [glob -nocomplain -directory $folder -type d *]
    if {[llength $runs] == 0} { error "no runs under $folder" }
    set rows {}
    foreach run $runs {
        set name [file tail $run]
        if {[regexp {_sample_(\d+)$} $name -> number]} {
            set key $number
        } else {
            set key 0
        }
        lappend rows [list $key $name [read_figures [file join $run run.log] {residual_pre_mv residual_mv}]]
    }
    return [lsort -integer -index 0 $rows]
}

proc largest_magnitude {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

proc report {rows} {
    set lines [list "| Run | Before balance (mV) | After balance (mV) |" "|---|---|---|"]
    set before {}
    set after {}
    foreach row $rows {
        lassign $row key name figures
        set pre [dict get $figures residual_pre_mv]
        set post [dict get $figures residual_mv]
        lappend before $pre
        lappend after $post
        lappend lines [format "| %s | %.2f | %.2f |" $name $pre $post]
    }
    lappend lines [format "| largest magnitude | %.2f | %.2f |" [largest_magnitude $before] [largest_magnitude $after]]
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 1} { puts stderr "usage: balance.tcl RUNS_FOLDER \[OUT.md\]"; exit 2 }
    set table [report [collect [lindex $argv 0]]]
    if {[llength $argv] > 1} {
        set fh [open [lindex $argv 1] w]
        puts $fh $table
        close $fh
    }
    puts $table
}
