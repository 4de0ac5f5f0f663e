#!/usr/bin/env tclsh
# The model's best DECAY over a grid of electrode loads, and its electrode voltage against DECAY
# at the bench load. Arguments: the params.txt of a model bench run, a work folder, the doc folder.

set argv0_saved $argv0
set argv0 {}
source [file join [file dirname [file dirname [file normalize [info script]]]] model.tcl]
set argv0 $argv0_saved

set resistances {1.8e3 2.7e3 3.7e3 4.7e3}
set capacitances {120e-9 180e-9 240e-9 330e-9 470e-9 680e-9 1e-6 1.5e-6}
set curve_codes {0 4 8 10 12 15}

proc read_params {path} {
    if {![file exists $path]} { error "no parameters $path: run the model bench at tt first" }
    set f [open $path]
    set params [dict create]
    foreach line [split [string trim [read $f]] \n] {
        lassign $line name value
        if {![is_number $value]} { error "$path: not a number for $name: $value" }
        dict set params $name $value
    }
    close $f
    foreach name {i0 cstore vov ratio lambda vsat vref} {
        if {![dict exists $params $name]} { error "$path has no $name" }
    }
    for {set code 1} {$code <= 15} {incr code} {
        if {![dict exists $params leak_$code]} { error "$path has no leak_$code" }
    }
    return $params
}

# The model's phase at one code into one load: {t v(e2)}, the phase starting at 5.001 us.
proc phase_record {params code rload cload name} {
    global run_dir common
    set model [dict create]
    foreach key {i0 cstore vov ratio lambda vsat vref} { dict set model $key [dict get $params $key] }
    dict set model decay $code
    dict set model ileak [expr {$code == 0 ? 0.0 : [dict get $params leak_$code] / $code}]
    # half a microsecond longer than PW 200, so that the reading at 200 us is not on the falling edge
    model_charge $model $common $rload $cload $name 200.5e-6
    set table [measure::read_table [file join $run_dir $name.txt]]
    list [measure::column $table time] [measure::column $table v(e2)]
}

proc main {params_path work doc} {
    global run_dir common resistances capacitances curve_codes
    set params [read_params $params_path]
    file mkdir $work
    set run_dir [file normalize $work]
    set root [pwd]

    # ngspice loads the model from this folder's .spiceinit; only the supplies come from the header
    set f [open [file join $run_dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nosdi '[file join $root build model kulora.osdi]'"
    close $f
    set ::env(SPICE_USERINIT_DIR) $run_dir
    set header [file join $run_dir header.spice]
    set f [open $header w]
    puts $f ".param vdd=1.8\n.param vddh=5.0\n.temp 27"
    close $f
    set common [list @HEADER@ $header @OPTIONS@ "klu bypass=0"]
    set start 5.001e-6

    # BEST CODE FOR EACH LOAD
    set rows {}
    foreach r $resistances {
        foreach c $capacitances {
            set best {}
            for {set code 0} {$code <= 15} {incr code} {
                lassign [phase_record $params $code $r $c load] t v
                set dev [measure::flatness $t $v 10e-6 200e-6 $start]
                if {$best eq {} || abs($dev) < abs([lindex $best 1])} { set best [list $code $dev] }
            }
            lappend rows [list $r $c {*}$best]
            puts [format "# %.1f kOhm, %.0f nF: DECAY %d, %.2f %%" \
                      [expr {$r / 1e3}] [expr {$c / 1e-9}] {*}$best]
        }
    }

    # ELECTRODE VOLTAGE AGAINST DECAY AT THE BENCH LOAD
    set f [open [file join $run_dir curves.dat] w]
    foreach code $curve_codes {
        lassign [phase_record $params $code 3.7e3 240e-9 curve] t v
        puts $f "# DECAY $code"
        foreach tk $t vk $v {
            if {$tk >= $start && $tk <= $start + 200e-6} {
                puts $f [format "%.4f %.5f" [expr {($tk - $start) * 1e6}] $vk]
            }
        }
        puts $f "\n"
    }
    close $f

    set f [open [file join $run_dir loads.dat] w]
    foreach row $rows {
        lassign $row r c code dev
        puts $f [format "%.0f %.2f %d %.2f" [expr {$c / 1e-9}] [expr {$r / 1e3}] $code $dev]
    }
    close $f

    plot $run_dir $doc
    write_doc $rows $params $params_path [file join $doc decay_loads.md]
}

proc plot {work doc} {
    global curve_codes
    set script [file join $work plots.gp]
    set f [open $script w]
    puts $f "set terminal pngcairo size 640,420 font 'sans,10'"
    puts $f "set output '[file join $doc decay_curves.png]'"
    puts $f "set xlabel 'time into the cathodic phase (us)'"
    puts $f "set ylabel 'electrode voltage (V)'"
    puts $f "set key outside right title 'DECAY'"
    puts $f "set grid"
    puts $f "set yrange \[2.4:3.45\]"
    set lines {}
    foreach code $curve_codes index [lsearch -all $curve_codes *] {
        lappend lines "'[file join $work curves.dat]' index $index with lines lw 2 title '$code'"
    }
    puts $f "plot [join $lines {, }]"
    puts $f "set output '[file join $doc decay_loads.png]'"
    puts $f "set logscale x"
    puts $f "set xlabel 'double-layer capacitance (nF)'"
    puts $f "set ylabel 'access resistance (kOhm)'"
    puts $f "set xrange \[90:2000\]"
    puts $f "set xtics (120, 180, 240, 330, 470, 680, 1000, 1500)"
    puts $f "set yrange \[1.2:5.3\]"
    puts $f "set cbrange \[0:15\]"
    puts $f "set cblabel 'best DECAY'"
    puts $f "set palette defined (0 '#1f3b8c', 5 '#2a9d8f', 10 '#e9c46a', 15 '#d62828')"
    puts $f "unset key"
    # loads that no code holds within 5 % are grey; the bench load is ringed
    set data [file join $work loads.dat]
    puts $f "plot '$data' using 1:(abs(\$4) <= 5 ? \$2 : 1/0):3 with points pt 7 ps 4 palette, \\"
    puts $f "     '$data' using 1:(abs(\$4) > 5 ? \$2 : 1/0) with points pt 7 ps 4 lc rgb '#b0b0b0', \\"
    puts $f "     '$data' using 1:2:(sprintf('%d', \$3)) with labels tc 'white' font 'sans,9', \\"
    puts $f "     '-' using 1:2 with points pt 6 ps 5.5 lw 2 lc rgb 'black'"
    puts $f "240 3.7\ne"
    close $f
    exec gnuplot $script
}

proc write_doc {rows params params_path path} {
    global capacitances resistances
    set f [open $path w]
    puts $f "# DECAY over electrode loads (model)\n"
    puts $f "The Verilog-A model (model/kulora.va) ran one cathodic phase at code 48 on the 1 mA range"
    puts $f "into each load below, at every DECAY code from 0 to 15, on a 5 V rail. Its parameters are"
    puts $f "those that the model bench fitted at tt (`signoff sim signoff/kulora.toml model --corner tt"
    puts $f "--out build/model_tt`, which writes $params_path), and the record is"
    puts $f "`make decay-loads`. Every figure on this page is the model's, not the transistors'.\n"
    puts $f "Each cell gives the code whose electrode voltage stays flattest from 10 to 200 us into the"
    puts $f "phase, and the largest deviation from the value at 10 us, as the flatness row measures it."
    puts $f "The model's phase lasts 200.5 us here, so that the reading at 200 us is not on its falling"
    puts $f "edge. The access resistance and the double layer are a plain series R and C in the deck.\n"

    set header "| Access resistance |"
    set rule "|---|"
    foreach c $capacitances {
        append header [format " %.0f nF |" [expr {$c / 1e-9}]]
        append rule "---|"
    }
    puts $f $header
    puts $f $rule
    set missed {}
    foreach r $resistances {
        set line [format "| %.1f kOhm |" [expr {$r / 1e3}]]
        foreach row $rows {
            lassign $row rr c code dev
            if {$rr != $r} continue
            append line [format " %d (%.2f %%) |" $code [expr {abs($dev)}]]
            if {abs($dev) > 5} {
                lappend missed [format "%.1f kOhm with %.0f nF" [expr {$r / 1e3}] [expr {$c / 1e-9}]]
            }
            if {$r == 3.7e3 && $c == 240e-9} { set bench [list $code $dev] }
        }
        puts $f $line
    }
    puts $f ""
    puts $f [format "At the bench load (3.7 kOhm, 240 nF) the model picks DECAY %d, with %.2f %%." {*}$bench]
    if {[llength $missed]} {
        puts $f "No code holds the voltage within 5 % for [join $missed {, }]: these loads'"
        puts $f "time constants are shorter than the fastest decay that DECAY 15 gives."
    }
    puts $f ""
    puts $f "doc/decay_curves.png shows the electrode voltage over the phase at the bench load for"
    puts $f "DECAY 0, 4, 8, 10, 12 and 15. doc/decay_loads.png maps the best code over the grid, with"
    puts $f "the loads that no code holds within 5 % in grey and the bench load ringed.\n"

    puts $f "## Parameters\n"
    puts $f "| Parameter | Value |"
    puts $f "|---|---|"
    puts $f [format "| held current I0 | %.3f uA |" [expr {[dict get $params i0] * 1e6}]]
    puts $f [format "| storage capacitance | %.3f pF |" [expr {[dict get $params cstore] * 1e12}]]
    puts $f [format "| overdrive at the phase start | %.1f mV |" [expr {[dict get $params vov] * 1e3}]]
    foreach code {1 10 15} {
        puts $f [format "| leak at DECAY %d | %.4f nA |" $code [expr {[dict get $params leak_$code] * 1e9}]]
    }
    puts $f [format "| mirror ratio at 2 V of headroom | %.3f |" [dict get $params ratio]]
    puts $f [format "| compliance scale vsat | %.1f mV |" [expr {[dict get $params vsat] * 1e3}]]
    puts $f [format "| output slope lambda | %.4f %%/V |" [expr {[dict get $params lambda] * 100}]]
    close $f
}

if {[catch {main {*}$argv} message]} {
    puts stderr "decay_loads.tcl: $message"
    exit 1
}
