#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet.tcl VALUES_CSV RUN_NAME [DATASHEET README]
package require csv

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot}

    # Where each bench's figures come from.
    variable sources {
        linearity     {transistors, copier extracted}
        idle          {transistors, copier extracted}
        flatness      {transistors, copier extracted}
        compliance    {transistors, copier extracted}
        channel       {transistors, copier extracted}
        channel_code1 {transistors, copier extracted}
        channel_change {transistors, copier extracted}
        channel_split {transistors, copier extracted}
        leak_step     {transistors, copier extracted}
        idle_power    {transistors, copier extracted}
        powerup       {transistors, copier extracted}
        loop          {transistors, copier extracted}
        offset        {transistors, schematic}
        model         {model against transistors, copier extracted}
        model_leak    {transistors, copier extracted}
        logic         {RTL in Icarus}
        flow          {routed netlist, OpenROAD}
    }
}

# ---- rows of a signoff configuration ----
proc datasheet::read_rows {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set rows {}
    set row {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} { lappend rows $row }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: unparsed line in a spec row: $line"
        }
        if {[regexp {^"(.*)"$} $value -> text]} { set value $text }
        dict set row $key $value
    }
    if {$inside} { lappend rows $row }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} { error "$path: a spec row has no $key" }
        }
    }
    return $rows
}

# ---- values.csv: row,where,value,unit,netlist ----
proc datasheet::read_values {path} {
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a signoff values.csv (header [lindex $lines 0])"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "$path: unparsed line: $line" }
        lassign $fields name where value unit netlist
        if {![string is double -strict $value]} { error "$path: not a number: $line" }
        set corner [lindex [split $where " ,"] 0]
        if {$corner ni $datasheet::corners} { error "$path: unknown corner: $line" }
        dict lappend values $name [list $corner $value $where]
    }
    return $values
}

proc datasheet::number {x} {
    set a [expr {abs($x)}]
    if {$x == round($x) && $a < 1e6} { return [expr {round($x)}] }
    if {$a >= 100} { return [format %.0f $x] }
    if {$a >= 10} { return [format %.1f $x] }
    if {$a >= 1} { return [format %.2f $x] }
    return [format %.3f $x]
}

proc datasheet::limit {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "min [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "max [dict get $row max]" }
    return [join $parts ", "]
}

proc datasheet::source {row} {
    variable sources
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $sources $bench]} { error "no source known for bench $bench" }
    return [dict get $sources $bench]
}

# Least, typical (mean at tt) and greatest value of a row.
proc datasheet::spread {entries} {
    set all {}
    set typical {}
    foreach entry $entries {
        lassign $entry corner value
        lappend all $value
        if {$corner eq "tt"} { lappend typical $value }
    }
    set typ ""
    if {[llength $typical]} {
        set typ [expr {[tcl::mathop::+ {*}$typical] / double([llength $typical])}]
    }
    return [list [tcl::mathfunc::min {*}$all] $typ [tcl::mathfunc::max {*}$all]]
}

# The value farthest from zero at one corner, or "" where the corner has none.
proc datasheet::worst_at {entries corner} {
    set worst ""
    foreach entry $entries {
        lassign $entry at value
        if {$at ne $corner} continue
        if {$worst eq "" || abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

proc datasheet::field {row key} {
    if {[dict exists $row $key]} { return [dict get $row $key] }
    return ""
}

proc datasheet::parameter_table {rows values run} {
    set out {}
    lappend out "| Parameter | Min | Typ | Max | Unit | Limit | Conditions | Source |"
    lappend out "|---|---|---|---|---|---|---|---|"
    foreach row [lsearch -all -inline -not -glob $rows {*stretch true*}] {
        set name [field $row name]
        set unit [field $row unit]
        set about [string map {| \\|} [field $row about]]
        if {![dict exists $values $name]} {
            lappend out "| $name | | | | $unit | [limit $row] | $about | not measured in $run |"
            continue
        }
        lassign [spread [dict get $values $name]] least typ greatest
        if {$typ ne ""} { set typ [number $typ] }
        lappend out "| $name | [number $least] | $typ | [number $greatest] | $unit | [limit $row] | $about | [source $row] |"
    }
    return [join $out \n]
}

proc datasheet::results_table {rows values} {
    variable corners
    set out {}
    lappend out "| Row | Limit | tt | ss_cold | ff_hot | Unit | Source |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach row [lsearch -all -inline -not -glob $rows {*stretch true*}] {
        set name [field $row name]
        set cells {}
        foreach corner $corners {
            set worst ""
            if {[dict exists $values $name]} { set worst [worst_at [dict get $values $name] $corner] }
            if {$worst ne ""} { set worst [number $worst] }
            lappend cells $worst
        }
        lappend out "| $name | [limit $row] | [join $cells " | "] | [field $row unit] | [source $row] |"
    }
    return [join $out \n]
}

# Replaces the text between a begin and an end marker line.
proc datasheet::splice {path begin end text} {
    set file [open $path]
    set content [read $file]
    close $file
    set first [string first $begin $content]
    set last [string first $end $content]
    if {$first < 0 || $last < $first} { error "$path: markers '$begin' and '$end' not found" }
    set head [string range $content 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $content $last end]
    set file [open $path w]
    puts -nonewline $file "$head\n$text\n$tail"
    close $file
}

proc datasheet::main {argv} {
    if {[llength $argv] ni {2 4}} {
        error "usage: tclsh tools/datasheet.tcl VALUES_CSV RUN_NAME \[DATASHEET README\]"
    }
    lassign $argv csv run datasheet readme
    if {$datasheet eq ""} { set datasheet doc/datasheet.md; set readme README.md }
    set rows [concat [read_rows signoff/kulora.limits.toml] [read_rows signoff/kulora.toml]]
    set values [read_values $csv]
    foreach name [dict keys $values] {
        if {$name ni [lmap row $rows {dict get $row name}]} { error "$csv: row $name is in no configuration" }
    }
    set note "Generated by tools/datasheet.tcl from $run; edit the generator, not this table."
    splice $datasheet "<!-- parameters -->" "<!-- end of parameters -->" \
        "$note\n\n[parameter_table $rows $values $run]\n"
    splice $readme "<!-- results -->" "<!-- end of results -->" \
        "$note Each corner's figure is the worst of its mismatch samples where the row has them.\n\n[results_table $rows $values]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
