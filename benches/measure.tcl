#!/usr/bin/env tclsh
# usage: tclsh benches/measure.tcl linearity|offset   (reads lin.txt or offset.txt in $SIGNOFF_DIR)

namespace eval measure {}

# A measurement that can't be made raises this error, and the script exits 1: never a pass or a zero.
proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

# TABLES
# An ngspice wrdata table written with wr_singlescale and wr_vecnames, as a dict of columns.
proc measure::read_table {path} {
    if {![file isfile $path]} { fail "no table $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend lines [regexp -all -inline {\S+} $line] }
    }
    if {[llength $lines] < 2} { fail "$path: no data rows" }
    set head [lindex $lines 0]
    set columns [dict create]
    foreach name $head { dict set columns $name {} }
    if {[dict size $columns] != [llength $head]} { fail "$path: repeated column names" }
    set number 1
    foreach row [lrange $lines 1 end] {
        incr number
        if {[llength $row] != [llength $head]} {
            fail "$path:$number: [llength $row] fields, header has [llength $head]"
        }
        set values {}
        foreach field $row {
            if {[regexp -nocase {^[+-]?(inf|infinity|nan)$} $field]} { fail "$path:$number: nan or inf" }
            if {![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $field]} {
                fail "$path:$number: not a number in {$row}"
            }
            set value [scan $field %g]
            if {abs($value) > 1.7976931348623157e308} { fail "$path:$number: nan or inf" }
            lappend values $value
        }
        foreach name $head value $values { dict lappend columns $name $value }
    }
    return $columns
}

proc measure::column {columns name} {
    dict for {key values} $columns {
        if {[string equal -nocase $key $name]} { return $values }
    }
    fail "no column $name; have [join [dict keys $columns] {, }]"
}

# SIGNALS
# Intervals where flag is above level. One still open at the end of the record is dropped.
proc measure::windows {t flag level} {
    set out {}
    set start {}
    foreach time $t value $flag {
        set high [expr {$value > $level}]
        if {$high && $start eq ""} {
            set start $time
        } elseif {!$high && $start ne ""} {
            lappend out [list $start $time]
            set start {}
        }
    }
    return $out
}

proc measure::interp {t y x} {
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { fail "time $x outside the record" }
    set lo 0
    set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set tlo [lindex $t $lo]
    set thi [lindex $t $hi]
    if {$thi == $tlo} { return [lindex $y $lo] }
    set ylo [lindex $y $lo]
    return [expr {$ylo + ([lindex $y $hi] - $ylo) * ($x - $tlo) / double($thi - $tlo)}]
}

# Trapezoid average on the simulator's own uneven time points, ends interpolated.
proc measure::mean_over {t y a b} {
    if {!($b > $a)} { fail "empty interval $a..$b" }
    if {$a < [lindex $t 0] || $b > [lindex $t end]} {
        fail "interval $a..$b outside the record [lindex $t 0]..[lindex $t end]"
    }
    set times [list $a]
    set values [list [interp $t $y $a]]
    foreach time $t value $y {
        if {$a < $time && $time < $b} {
            lappend times $time
            lappend values $value
        }
    }
    lappend times $b
    lappend values [interp $t $y $b]
    set area 0.0
    for {set i 0} {$i < [llength $times] - 1} {incr i} {
        set area [expr {$area + ([lindex $times $i+1] - [lindex $times $i])
                        * ([lindex $values $i+1] + [lindex $values $i]) / 2.0}]
    }
    return [expr {$area / double($b - $a)}]
}

# The value of largest magnitude, sign kept; the first one wins a tie.
proc measure::worst {values} {
    if {[llength $values] == 0} { fail "nothing to pick from" }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} { set result $value }
    }
    return $result
}

# LINEARITY
# End-point INL and DNL in LSB of the end-point line, so a falling transfer reads like a rising one.
proc measure::inl_dnl {levels} {
    set n [llength $levels]
    if {$n != 64} { fail "$n code levels, need 64" }
    set first [lindex $levels 0]
    set lsb [expr {([lindex $levels end] - $first) / double($n - 1)}]
    if {$lsb == 0} { fail "the transfer has no span" }
    set inl {}
    set dnl {}
    for {set k 0} {$k < $n} {incr k} {
        lappend inl [expr {([lindex $levels $k] - $first) / $lsb - $k}]
        if {$k > 0} {
            lappend dnl [expr {([lindex $levels $k] - [lindex $levels $k-1]) / $lsb - 1}]
        }
    }
    return [list $inl $dnl $lsb]
}

# The 64 code levels of a linearity record, each the mean of its read's last microsecond.
proc measure::levels {path {window 1e-6}} {
    set columns [read_table $path]
    set t [column $columns time]
    set current [column $columns i(vread)]
    set busy [column $columns v(busy)]

    # A BUSY pulse shorter than the window is the power-up settling, not a read.
    set spans {}
    foreach span [windows $t $busy 0.9] {
        lassign $span a b
        if {$b - $a >= $window} { lappend spans $span }
    }
    if {[llength $spans] != 64} { fail "[llength $spans] read windows, need 64" }

    # last microsecond of each read
    set levels {}
    foreach span $spans {
        lassign $span a b
        lappend levels [mean_over $t $current [expr {max($a, $b - $window)}] $b]
    }
    return $levels
}

proc measure::linearity {path {window 1e-6}} {
    set levels [levels $path $window]
    lassign [inl_dnl $levels] inl dnl lsb
    return [list inl_lsb [expr {abs([worst $inl])}] dnl_lsb [expr {abs([worst $dnl])}] \
                dnl1_lsb [lindex $dnl 0] lsb_ua [expr {abs($lsb) * 1e6}] \
                i63_ua [expr {abs([lindex $levels end]) * 1e6}]]
}

# FLATNESS
# Largest (Ve(t) - Ve(t0 + t_ref)) / Ve(t0 + t_ref) in percent up to t0 + t_end, with its sign.
proc measure::flatness {t ve {t_ref 10e-6} {t_end 200e-6} {t0 0.0}} {
    set a [expr {$t0 + $t_ref}]
    set b [expr {$t0 + $t_end}]
    set v_ref [interp $t $ve $a]
    if {$v_ref == 0} { fail "Ve(10 us) is zero" }
    set inside {}
    foreach time $t value $ve {
        if {$a <= $time && $time <= $b} { lappend inside $value }
    }
    lappend inside [interp $t $ve $b]
    if {[llength $inside] < 10} { fail "too few points in the phase" }
    set deviations {}
    foreach value $inside { lappend deviations [expr {($value - $v_ref) / double($v_ref) * 100}] }
    return [worst $deviations]
}

# COMPARATOR OFFSET
# Mean and difference of the rising and falling trips of a slow triangle, in mV.
proc measure::offset {path} {
    set columns [read_table $path]
    set t [column $columns time]
    set vin [column $columns v(vin)]
    set out [column $columns v(out)]
    set high [tcl::mathfunc::max {*}$out]
    set low [tcl::mathfunc::min {*}$out]
    set half [expr {($high + $low) / 2.0}]
    if {$high - $low < 0.9} { fail "the comparator's output never switched" }

    # Trips count once the triangle has moved, because OUT may settle while EN rises.
    set start {}
    set vin0 [lindex $vin 0]
    for {set k 0} {$k < [llength $t]} {incr k} {
        if {abs([lindex $vin $k] - $vin0) > 1e-4} { set start $k; break }
    }
    if {$start eq ""} { fail "the input never moved" }

    set ups {}
    set downs {}
    for {set k [expr {max($start, 1)}]} {$k < [llength $t]} {incr k} {
        set before [lindex $out $k-1]
        set now [lindex $out $k]
        if {$before <= $half && $half < $now} {
            lappend ups $k
        } elseif {$before > $half && $half >= $now} {
            lappend downs $k
        }
    }
    if {[llength $ups] != 1 || [llength $downs] != 1} {
        fail "[llength $ups] rising and [llength $downs] falling trips, need one each"
    }
    set trips {}
    foreach k [list [lindex $ups 0] [lindex $downs 0]] {
        set before [lindex $out $k-1]
        set f [expr {($half - $before) / double([lindex $out $k] - $before)}]
        set v [lindex $vin $k-1]
        lappend trips [expr {$v + $f * ([lindex $vin $k] - $v)}]
    }
    lassign $trips v_up v_down
    return [list offset_mv [expr {1000 * ($v_up + $v_down) / 2.0}] hyst_mv [expr {1000 * ($v_up - $v_down)}]]
}

# POST SCRIPT
proc measure::main {arguments} {
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni {linearity offset}} {
        puts stderr "usage: measure.tcl linearity|offset"
        return 2
    }
    set which [lindex $arguments 0]
    set folder .
    if {[info exists ::env(SIGNOFF_DIR)]} { set folder $::env(SIGNOFF_DIR) }
    set table [dict get {linearity lin.txt offset offset.txt} $which]
    if {[catch {$which [file join $folder $table]} figures options]} {
        if {[dict get $options -errorcode] ne "MEASURE"} { return -options $options $figures }
        puts stderr "measure.tcl $which: $figures"
        return 1
    }
    dict for {name value} $figures { puts [format "%s = %.6g" $name $value] }
    return 0
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    exit [measure::main $argv]
}
