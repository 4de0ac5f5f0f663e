#!/usr/bin/env tclsh
# usage: tclsh benches/pulse.tcl   (make pulse: the channel bench at tt with DECAY 0 and 10, plotted to doc/pulse.png)

source [file join [file dirname [file normalize [info script]]] measure.tcl]

set out doc/pulse.png
set data build/pulse

# RUN
set command {signoff sim signoff/kulora.toml channel --corner tt --at decay=0,10}
puts "\$ [join $command]"
flush stdout
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message details]} {
    set code [lindex [dict get $details -errorcode] end]
    exit [expr {[string is integer -strict $code] && $code > 0 ? $code : 1}]
}

# RECORDS
set tables [lsort [glob -nocomplain build/signoff/kulora.sim.channel/spec/channel/*/pulse.txt]]
set runs [dict create]
foreach path $tables {
    if {[regexp {decay[_=](\d+)(\.0+)?$} [file tail [file dirname $path]] -> decay]} {
        dict set runs $decay $path
    }
}
if {[lsort [dict keys $runs]] ne {0 10}} {
    puts stderr "pulse.tcl: expected the records of decay 0 and 10, found $tables"
    exit 1
}

# One file a run for gnuplot: time in us, V(E2) - V(E1) in V, load current in uA.
file mkdir $data
foreach decay {0 10} {
    if {[catch {measure::read_table [dict get $runs $decay]} columns]} {
        puts stderr "pulse.tcl: $columns"
        exit 1
    }
    set fh [open [file join $data decay_$decay.dat] w]
    foreach t [measure::column $columns time] e1 [measure::column $columns v(e1)] \
            e2 [measure::column $columns v(e2)] i [measure::column $columns i(vload)] {
        puts $fh [format "%.6g %.6g %.6g" [expr {$t * 1e6}] [expr {$e2 - $e1}] [expr {$i * 1e6}]]
    }
    close $fh
}

# PLOT
set script [string map [list @OUT@ $out @DATA@ $data] {
set terminal pngcairo size 700,500 font "sans,9"
set output "@OUT@"
set multiplot layout 2,1 title "kulora, code 48, 1 mA range, 3.7 kOhm + 240 nF, tt 27 C\nextracted copier, other blocks schematic; run: make pulse (signoff sim channel --corner tt)"
set grid xtics ytics lt 1 lw 1 lc rgb "#d8d8d8"
set key top right opaque
set lmargin 10
set format x ""
set ylabel "V(E2) - V(E1) [V]"
plot "@DATA@/decay_10.dat" using 1:2 with lines lw 1.5 lc rgb "#1f77b4" title "DECAY 10 (decaying current)", \
     "@DATA@/decay_0.dat" using 1:2 with lines lw 1.5 lc rgb "#ff7f0e" title "DECAY 0 (constant current)"
set format x "%g"
set xlabel "time [us]"
set ylabel "load current [uA]"
unset key
plot "@DATA@/decay_10.dat" using 1:3 with lines lw 1.5 lc rgb "#1f77b4", \
     "@DATA@/decay_0.dat" using 1:3 with lines lw 1.5 lc rgb "#ff7f0e"
unset multiplot
}]
file mkdir [file dirname $out]
if {[catch {exec /usr/bin/gnuplot << $script 2>@1} message]} {
    puts stderr "pulse.tcl: gnuplot: $message"
    exit 1
}
puts "wrote $out"
