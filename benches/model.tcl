#!/usr/bin/env tclsh
# Every figure this bench prints, except q_transistors_nc, is the Verilog-A model's or one of
# the model's parameters, taken from block runs at the corner that signoff names.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

# ---------------------------------------------------------------- TABLES

# A finite number: ngspice writes nan or inf where a run went wrong.
proc is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# "name = number" lines of a log: a dict of the numbers.
proc read_figures {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {[is_number $value]} { dict set figures $name $value }
    }
    return $figures
}

# ---------------------------------------------------------------- SIGNALS

# Trapezoidal integral of y over from..to, both inside the record.
proc integrate {t y from to} {
    expr {[measure::mean_over $t $y $from $to] * ($to - $from)}
}

# First crossing of level, rising or falling, after which y stays on the new side for hold.
proc crossing {t y level direction {hold 0}} {
    set n [llength $t]
    if {$n < 2 || $n != [llength $y]} { error "crossing: no signal" }
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    for {set k 1} {$k < $n} {incr k} {
        set a [expr {$sign * ([lindex $y [expr {$k - 1}]] - $level)}]
        set b [expr {$sign * ([lindex $y $k] - $level)}]
        if {$a < 0 && $b >= 0} {
            set t0 [lindex $t [expr {$k - 1}]]
            set t1 [lindex $t $k]
            set tx [expr {$t0 + ($t1 - $t0) * double($a) / ($a - $b)}]
            set stays [expr {$tx + $hold <= [lindex $t end]}]
            for {set j $k} {$stays && $j < $n && [lindex $t $j] <= $tx + $hold} {incr j} {
                if {$sign * ([lindex $y $j] - $level) < 0} { set stays 0 }
            }
            if {$stays} { return $tx }
        }
    }
    error "crossing: y never crosses $level ($direction)"
}

# Least-squares straight line: {slope intercept}.
proc line_fit {x y} {
    set n [llength $x]
    if {$n < 2 || $n != [llength $y]} { error "line_fit: no signal" }
    set sx 0.0; set sy 0.0
    foreach a $x b $y { set sx [expr {$sx + $a}]; set sy [expr {$sy + $b}] }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach a $x b $y {
        set sxx [expr {$sxx + ($a - $mx) ** 2}]
        set sxy [expr {$sxy + ($a - $mx) * ($b - $my)}]
    }
    if {$sxx == 0} { error "line_fit: one abscissa" }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# ---------------------------------------------------------------- FITS

# The held current's shape: I(t) = i0/2 (1 + x^2), x = max(1 - t/tau, 0).
proc decay_shape {t rate} {
    set x [expr {max(1.0 - $t * $rate, 0.0)}]
    return [expr {0.5 * (1.0 + $x * $x)}]
}

# For one fall rate 1/tau, the best i0 and the squared error.
proc decay_error {t i rate} {
    set sff 0.0; set syf 0.0
    foreach tk $t ik $i {
        set f [decay_shape $tk $rate]
        set sff [expr {$sff + $f * $f}]
        set syf [expr {$syf + $ik * $f}]
    }
    set i0 [expr {$syf / $sff}]
    set err 0.0
    foreach tk $t ik $i { set err [expr {$err + ($ik - $i0 * [decay_shape $tk $rate]) ** 2}] }
    return [list $i0 $err]
}

# Fits i0 and tau to a held current sampled at times t from the phase start: {i0 tau}.
# Golden-section search over the fall rate, from none to one that empties MA in half the record.
proc fit_decay {t i} {
    if {[llength $t] < 4 || [llength $t] != [llength $i]} { error "fit_decay: too few samples" }
    set span [expr {[lindex $t end] - [lindex $t 0]}]
    if {$span <= 0} { error "fit_decay: no time span" }
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a 0.0
    set b [expr {2.0 / [lindex $t end]}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set ec [lindex [decay_error $t $i $c] 1]
    set ed [lindex [decay_error $t $i $d] 1]
    for {set k 0} {$k < 80} {incr k} {
        if {$ec < $ed} {
            set b $d; set d $c; set ed $ec
            set c [expr {$b - $golden * ($b - $a)}]
            set ec [lindex [decay_error $t $i $c] 1]
        } else {
            set a $c; set c $d; set ec $ed
            set d [expr {$a + $golden * ($b - $a)}]
            set ed [lindex [decay_error $t $i $d] 1]
        }
    }
    set rate [expr {($a + $b) / 2.0}]
    if {$rate * [lindex $t end] < 1e-6} { error "fit_decay: the current does not decay" }
    set i0 [lindex [decay_error $t $i $rate] 0]
    if {$i0 <= 0} { error "fit_decay: no held current" }
    return [list $i0 [expr {1.0 / $rate}]]
}

# Output stage from a sweep of headroom (VDDH - V(out)): {ratio lambda vsat}.
# ratio is the output against the input current at vref; lambda the relative slope over
# 1 V..2.5 V; vsat scales the tanh that gives 90 % of the straight line where the sweep does.
proc fit_compliance {headroom iout iin vref} {
    if {[llength $headroom] < 4 || [llength $headroom] != [llength $iout]} {
        error "fit_compliance: no sweep"
    }
    if {$iin <= 0} { error "fit_compliance: no input current" }
    set order [lsort -real -indices $headroom]
    set h {}; set i {}
    foreach k $order { lappend h [lindex $headroom $k]; lappend i [lindex $iout $k] }
    if {[lindex $h 0] > 0.1 || [lindex $h end] < 2.5 || [lindex $h end] < $vref} {
        error "fit_compliance: the sweep must span 0.1..2.5 V of headroom"
    }
    set iref [measure::interp $h $i $vref]
    if {$iref <= 0} { error "fit_compliance: no output current" }
    set lambda [expr {([measure::interp $h $i 2.5] - [measure::interp $h $i 1.0]) / (1.5 * $iref)}]
    set fraction {}
    foreach hk $h ik $i { lappend fraction [expr {$ik / ($iref * (1.0 + $lambda * ($hk - $vref)))}] }
    set h90 [crossing $h $fraction 0.9 rise]
    return [list [expr {$iref / $iin}] $lambda [expr {$h90 / (0.5 * log(1.9 / 0.1))}]]
}

proc charge_error_pct {q_model q_transistors} {
    if {$q_transistors == 0} { error "charge_error_pct: no transistor charge" }
    return [expr {100.0 * ($q_model - $q_transistors) / $q_transistors}]
}

# ---------------------------------------------------------------- RUNS

proc decay_pins {code node} {
    set pins {}
    for {set b 3} {$b >= 0} {incr b -1} {
        set level [expr {($code >> $b) & 1 ? "hi_s" : "lo_s"}]
        lappend pins "RK$b $level $node$b 1k"
    }
    return [join $pins \n]
}

# The six CODE pins of a deck, MSB first: NAME$b from level or lo_s to NODE$b.
proc code_pins {code name node level} {
    set pins {}
    for {set b 5} {$b >= 0} {incr b -1} {
        set on [expr {($code >> $b) & 1 ? $level : "lo_s"}]
        lappend pins "$name$b $on $node$b 1k"
    }
    return [join $pins \n]
}

# The copier's region pins for a code, as the sequencer decodes it (rtl/kulora_pkg.sv).
proc region_pins {code} {
    set region [expr {$code <= 2 ? 0 : $code <= 5 ? 1 : $code <= 12 ? 2 : $code <= 28 ? 3 : 4}]
    set pins {}
    for {set r 4} {$r >= 0} {incr r -1} {
        lappend pins "RG$r [expr {$r == $region ? "hi_s" : "lo_s"}] reg$r 1k"
    }
    return [join $pins \n]
}

# Ve(t_ref) and Ve(t_end) - Ve(t_ref) of a phase that starts at start: {v_ref dv}.
proc electrode_change {t ve start {t_ref 10e-6} {t_end 199.95e-6}} {
    if {$t_end <= $t_ref} { error "electrode_change: the end comes before the reference" }
    set v_ref [measure::interp $t $ve [expr {$start + $t_ref}]]
    set v_end [measure::interp $t $ve [expr {$start + $t_end}]]
    return [list $v_ref [expr {$v_end - $v_ref}]]
}

# The model's change of the electrode voltage against the transistors', in % of Ve(10 us).
proc change_error_pct {dv_model dv_transistors v_ref} {
    if {$v_ref <= 0} { error "change_error_pct: no electrode voltage at 10 us" }
    return [expr {100.0 * ($dv_model - $dv_transistors) / $v_ref}]
}

# Fits the held current of a phase that starts at start, and its storage gate's slope, over
# ages 0.5 us..length: {i0 tau slope}.
proc phase_fit {t icp gate start length} {
    set phase_t {}; set phase_i {}; set phase_g {}
    foreach tk $t ik $icp gk $gate {
        set age [expr {$tk - $start}]
        if {$age >= 0.5e-6 && $age <= $length} {
            lappend phase_t $age; lappend phase_i $ik; lappend phase_g $gk
        }
    }
    lassign [fit_decay $phase_t $phase_i] i0 tau
    set slope [lindex [line_fit $phase_t $phase_g] 0]
    if {$slope >= 0} { error "the storage gate does not fall under the leak" }
    return [list $i0 $tau $slope]
}

# Writes a deck from a template under benches/model and runs it in the run folder.
proc simulate {template name substitutions outputs} {
    global here run_dir
    set f [open [file join $here model $template]]
    set text [read $f]
    close $f
    set deck [file join $run_dir $name.sp]
    set f [open $deck w]
    puts -nonewline $f [string map $substitutions $text]
    close $f
    foreach output $outputs { file delete -force [file join $run_dir $output] }
    set log [file join $run_dir $name.log]
    set home [pwd]
    cd $run_dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $home
    if {$failed} { error "ngspice failed on $name: $message (see $log)" }
    set f [open $log]
    set text [read $f]
    close $f
    set failure {^.*(Error|ERROR|Fatal|FATAL|aborted|Timestep too small|no such command|Unable to open|Undefined parameter).*$}
    if {[regexp -line $failure $text line]} {
        error "ngspice reported on $name: $line"
    }
    foreach output $outputs {
        if {![file exists [file join $run_dir $output]]} { error "$name wrote no $output" }
    }
    return $log
}

# With "leak", the splitter's leak alone (the bench model_leak); else the whole comparison.
proc main {mode} {
    global env run_dir here
    foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDH} {
        if {![info exists env($var)]} { error "$var must be set" }
    }
    set run_dir $env(SIGNOFF_DIR)
    set root [pwd]
    set decay 10
    set common [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
                    @OPTIONS@ "klu bypass=0" @ROOT@ $root @DECAY@ $decay \
                    @DECAY_PINS@ [decay_pins $decay dec] @CHANNEL_DECAY_PINS@ [decay_pins $decay k]]

    # signoff's own .spiceinit loads the model's osdi and finds benches/ from the run folder
    if {![info exists env(SPICE_USERINIT_DIR)]} { error "SPICE_USERINIT_DIR must be set" }

    # SPLITTER LEAK AT EVERY CODE
    set leaks [read_figures [simulate splitter_leak.sp splitter_leak $common {}]]
    for {set code 0} {$code <= 15} {incr code} {
        if {![dict exists $leaks leak_na_$code]} { error "no leak at DECAY $code" }
    }
    # Each leak is the park current's change from the baseline with the park open, so DECAY 0
    # and DECAY 10 are judged apart, and a leak of the wrong sense is negative.
    set leak [expr {[dict get $leaks leak_na_$decay] * 1e-9}]
    set leak0 [expr {[dict get $leaks leak_na_0] * 1e-9}]
    if {$mode eq "leak"} {
        puts [format "leak_na = %.4f" [expr {$leak * 1e9}]]
        puts [format "leak0_na = %.4f" [expr {$leak0 * 1e9}]]
        return
    }
    if {$leak <= 0} { error "the splitter sinks no leak at DECAY $decay" }

    # COPIER DECAY
    # Code 48 in both phases: the leak switch's control rises at 21 us in 2 ns, so the cathodic
    # phase starts at 21.001 us, and the anodic one at 242.001 us.
    set copier [list @CODE@ 48 @CODE_PINS@ [code_pins 48 RD dac_d code_s] \
                    @REGION_PINS@ [region_pins 48] @END@ 342u @TABLE@ copier_decay.txt]
    simulate copier_decay.sp copier_decay [concat $common $copier] copier_decay.txt
    set table [measure::read_table [file join $run_dir copier_decay.txt]]
    set t [measure::column $table time]
    set icp [measure::column $table i(vicp)]
    lassign [phase_fit $t $icp [measure::column $table v(xcp.ga)] 21.001e-6 200e-6] i0 tau slope
    set cstore [expr {$leak / -$slope}]
    set vov [expr {$tau * -$slope}]
    lassign [phase_fit $t $icp [measure::column $table v(xcp.gb)] 242.001e-6 100e-6] i0a taua slopea
    set vova [expr {$taua * -$slopea}]

    # Code 24 in region 3, cathodic phase alone: the held current and overdrive of another
    # array size
    set copier [list @CODE@ 24 @CODE_PINS@ [code_pins 24 RD dac_d code_s] \
                    @REGION_PINS@ [region_pins 24] @END@ 222u @TABLE@ copier_decay_24.txt]
    simulate copier_decay.sp copier_decay_24 [concat $common $copier] copier_decay_24.txt
    set table [measure::read_table [file join $run_dir copier_decay_24.txt]]
    lassign [phase_fit [measure::column $table time] [measure::column $table i(vicp)] \
                 [measure::column $table v(xcp.ga)] 21.001e-6 200e-6] i0_r3 tau_r3 slope_r3
    set vov_r3 [expr {$tau_r3 * -$slope_r3}]

    # OUTPUT STAGE
    set vref 2.0
    simulate hbridge_compliance.sp hbridge_compliance \
        [concat $common [list @ICP@ $i0]] hbridge_compliance.txt
    set table [measure::read_table [file join $run_dir hbridge_compliance.txt]]
    set iin [lindex [measure::column $table iin] 0]
    lassign [fit_compliance [measure::column $table headroom] [measure::column $table iout] $iin $vref] \
        ratio lambda vsat

    set params [dict create i0 $i0 tau $tau cstore $cstore vov $vov vova $vova taua $taua \
                    vov_r3 $vov_r3 ileak [expr {$leak / $decay}] \
                    ratio $ratio lambda $lambda vsat $vsat vref $vref decay $decay]
    set f [open [file join $run_dir params.txt] w]
    dict for {name value} $params { puts $f "$name $value" }
    for {set code 1} {$code <= 15} {incr code} {
        puts $f "leak_$code [expr {[dict get $leaks leak_na_$code] * 1e-9}]"
    }
    close $f

    # MODEL
    set q_model [model_charge $params $common 3.7e3 240e-9 model_phase]

    # TRANSISTORS
    set table [channel_phase $common 48 3.7k 240n channel_phase]
    set t [measure::column $table time]
    set start [crossing $t [measure::column $table v(xdut.snk_e2)] [expr {$env(SIGNOFF_VDD) / 2.0}] fall 10e-6]
    set q_transistors [integrate $t [measure::column $table i(vload)] [expr {$start - 0.5e-6}] [lindex $t end]]

    # A CASE OUTSIDE THE FIT
    # Code 24 into 2.2 kOhm + 470 nF, with region 3's held current and overdrive from the
    # copier alone: the load, the output stage and the electrode are outside the fit.
    set outside [dict replace $params i0 $i0_r3 vov $vov_r3]
    model_charge $outside $common 2.2e3 470e-9 model_outside
    set table [measure::read_table [file join $run_dir model_outside.txt]]
    lassign [electrode_change [measure::column $table time] [measure::column $table v(e2)] 5e-6] \
        v_model dv_model
    set table [channel_phase $common 24 2.2k 470n channel_outside]
    set t [measure::column $table time]
    set ve {}
    foreach a [measure::column $table v(e2)] b [measure::column $table v(e1)] { lappend ve [expr {$a - $b}] }
    set start_out [crossing $t [measure::column $table v(xdut.snk_e2)] [expr {$env(SIGNOFF_VDD) / 2.0}] fall 10e-6]
    lassign [electrode_change $t $ve $start_out] v_transistors dv_transistors

    # FIGURES (all but q_transistors_nc and dv_transistors_mv are the model's)
    puts [format "charge_err_pct = %.4f" [charge_error_pct $q_model $q_transistors]]
    puts [format "dv_err_pct = %.4f" [change_error_pct $dv_model $dv_transistors $v_transistors]]
    puts [format "dv_model_mv = %.2f" [expr {$dv_model * 1e3}]]
    puts [format "dv_transistors_mv = %.2f" [expr {$dv_transistors * 1e3}]]
    puts [format "tau_anodic_us = %.1f" [expr {$taua * 1e6}]]
    puts [format "vov_anodic_mv = %.1f" [expr {$vova * 1e3}]]
    puts [format "vov_region3_mv = %.1f" [expr {$vov_r3 * 1e3}]]
    puts [format "tau_region3_us = %.1f" [expr {$tau_r3 * 1e6}]]
    puts [format "q_model_nc = %.3f" [expr {$q_model * 1e9}]]
    puts [format "q_transistors_nc = %.3f" [expr {$q_transistors * 1e9}]]
    puts [format "i0_ua = %.4f" [expr {$i0 * 1e6}]]
    puts [format "tau_us = %.1f" [expr {$tau * 1e6}]]
    puts [format "leak_na = %.4f" [expr {$leak * 1e9}]]
    puts [format "gate_slope_mv_per_us = %.4f" [expr {$slope * 1e-3}]]
    puts [format "cstore_pf = %.3f" [expr {$cstore * 1e12}]]
    puts [format "vov_mv = %.1f" [expr {$vov * 1e3}]]
    puts [format "ratio = %.3f" $ratio]
    puts [format "vsat_mv = %.1f" [expr {$vsat * 1e3}]]
    puts [format "lambda_pct_per_v = %.4f" [expr {$lambda * 100}]]
}

# Runs the transistor channel for one code and load; returns its table.
proc channel_phase {common code rload cload name} {
    global run_dir
    set subs [list @CODE@ $code @CHANNEL_CODE_PINS@ [code_pins $code RC c hi_s] \
                  @RLOAD@ $rload @CLOAD@ $cload @TABLE@ $name.txt]
    simulate channel_phase.sp $name [concat $subs $common] $name.txt
    return [measure::read_table [file join $run_dir $name.txt]]
}

# Runs the model deck for one load and returns the delivered charge of its phase.
proc model_charge {params common rload cload name {length 200e-6}} {
    global run_dir
    set start 5e-6
    set subs [list @START@ $start @START_EDGE@ [expr {$start + 10e-9}] \
                  @STOP@ [expr {$start + $length}] @STOP_EDGE@ [expr {$start + $length + 10e-9}] \
                  @END@ [expr {$start + $length + 1.5e-6}] @TABLE@ $name.txt \
                  @RLOAD@ $rload @CLOAD@ $cload]
    foreach {key value} $params { lappend subs @[string toupper $key]@ $value }
    simulate model_phase.sp $name [concat $subs $common] $name.txt
    set table [measure::read_table [file join $run_dir $name.txt]]
    set t [measure::column $table time]
    return [integrate $t [measure::column $table i(vload)] [expr {$start - 0.5e-6}] [lindex $t end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
