#!/usr/bin/env tclsh
# usage: tclsh tools/linearity_plot.tcl SPEC_DIR RUN_NAME OUT.png   (SPEC_DIR: a signoff run's spec folder)
source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

proc fail {message} {
    puts stderr "linearity_plot: $message"
    exit 1
}

if {[llength $argv] != 3} { fail "usage: tclsh tools/linearity_plot.tcl SPEC_DIR RUN_NAME OUT.png" }
lassign $argv spec run out
set data build/linearity_plot
file mkdir $data

# RECORDS: every mismatch sample at tt, both ranges
set plots {}
foreach range {0.1 1} name {100u 1m} {
    set tables [lsort -dictionary [glob -nocomplain [file join $spec linearity tt_range_ma_${range}_sample_*/lin.txt]]]
    if {[llength $tables] == 0} { fail "no linearity records at tt, range $range, under $spec" }
    set sample 0
    foreach table $tables {
        incr sample
        if {[catch {measure::levels $table} levels]} { fail "$table: $levels" }
        lassign [measure::inl_dnl $levels] inl dnl
        set file [file join $data ${name}_$sample.dat]
        set fh [open $file w]
        for {set code 0} {$code < 64} {incr code} {
            set step NaN
            if {$code > 0} { set step [lindex $dnl $code-1] }
            puts $fh "$code [lindex $inl $code] $step"
        }
        close $fh
        dict lappend plots $name $file
    }
}

# PLOT
proc curves {files column} {
    return [join [lmap file $files {format {"%s" using 1:%d with linespoints pt 7 ps 0.3 lw 1 lc rgb "#1f77b4" notitle} $file $column}] ", "]
}
set script "set terminal pngcairo size 800,560 font \"sans,9\"
set output \"$out\"
set multiplot layout 2,2 title \"kulora INL and DNL, tt, [llength [dict get $plots 1m]] mismatch samples a range; transistors, copier extracted\\nrun: $run\"
set grid xtics ytics lt 1 lw 1 lc rgb \"#d8d8d8\"
set xrange \[0:63\]
set yrange \[-0.5:0.5\]
set xlabel \"code\"
set ylabel \"INL (LSB)\"
set title \"100 uA range\"
plot [curves [dict get $plots 100u] 2]
set title \"1 mA range\"
plot [curves [dict get $plots 1m] 2]
set ylabel \"DNL (LSB)\"
set title \"100 uA range\"
plot [curves [dict get $plots 100u] 3]
set title \"1 mA range\"
plot [curves [dict get $plots 1m] 3]
unset multiplot
"
if {[catch {exec /usr/bin/gnuplot << $script 2>@1} message]} { fail "gnuplot: $message" }
puts "wrote $out"
