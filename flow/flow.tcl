# One "violation type" record a violation in the detailed router's report; an empty report is clean.
proc drc_count {text} {
    return [regexp -all -line {^violation type: } $text]
}

# A "name = value" line of an OpenSTA log, in ns. An unconstrained design reads as a
# huge slack, which fails like a missing one.
proc slack {text name} {
    set number {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
    if {![regexp -line "^$name = ($number)\$" $text -> value] || abs($value) > 1e6} {
        error "no $name slack"
    }
    return $value
}

# The least of the corners' slacks.
proc worst {values} {
    if {[llength $values] == 0} { error "no slack" }
    return [format %.3f [tcl::mathfunc::min {*}$values]]
}

# The state register's flops in a netlist, by bit. Exactly bits 0 to 3, binary: a
# recoded (one-hot) register shows more bits and fails, as does a netlist without them.
proc state_flops {text} {
    set flops [dict create]
    foreach {line name bit} [regexp -all -inline -line {^\s*sky130_fd_sc_hd__df\w+\s+(\\state\[(\d+)\]\S*)\s+\(} $text] {
        if {$bit > 3} { error "state register recoded: bit $bit" }
        if {[dict exists $flops $bit]} { error "state bit $bit twice" }
        dict set flops $bit $name
    }
    foreach bit {0 1 2 3} {
        if {![dict exists $flops $bit]} { error "no flop for state bit $bit" }
    }
    return $flops
}

# Icarus access to those flops: state_now, force_state and release_state (the value is
# upset_tb's own variable "upset").
proc state_access {flops} {
    set lines {}
    set bits {}
    foreach bit {3 2 1 0} { lappend bits "dut.[dict get $flops $bit] .Q" }
    lappend lines "wire \[3:0\] state_now = {[join $bits {, }]};"
    lappend lines "task force_state;"
    lappend lines "    begin"
    foreach bit {0 1 2 3} {
        set q "dut.[dict get $flops $bit] .Q"
        lappend lines "        if (upset\[$bit\]) force $q = 1'b1; else force $q = 1'b0;"
    }
    lappend lines "    end"
    lappend lines "endtask"
    lappend lines "task release_state;"
    lappend lines "    begin"
    foreach bit {0 1 2 3} {
        lappend lines "        release dut.[dict get $flops $bit] .Q;"
    }
    lappend lines "    end"
    lappend lines "endtask"
    return "[join $lines \n]\n"
}

# The upset test's two counts, each printed exactly once.
proc upset_counts {text} {
    set counts [dict create]
    foreach name {upsets upset_failures} {
        set lines [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text]
        if {[llength $lines] != 2} { error "no single line '$name = N'" }
        set value [lindex $lines 1]
        if {![string is digit -strict $value]} { error "'$name = $value' is not a count" }
        dict set counts $name [scan $value %d]
    }
    if {[dict get $counts upsets] == 0} { error "no upset was tried" }
    return $counts
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info script] eq $::argv0} {
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow]
    }

    # TOOLS
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found" }
    }
    foreach var {FLOW_HOME PDK_ROOT} {
        if {![info exists env($var)]} { fail "$var is not set" }
    }

    # STOCK FLOW
    # Two cores, so that the flow shares the machine with the benches.
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                     WORK_HOME=$work KULORA_ROOT=$root NUM_CORES=2 finish >& $log}]} {
        puts [exec tail -n 30 $log]
        fail "the flow stopped (see $log)"
    }
    set results [file join $work results sky130hd sequencer base]
    set reports [file join $work reports sky130hd sequencer base]
    foreach name {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file exists [file join $results $name]]} { fail "no $name" }
    }

    # ROUTING VIOLATIONS
    set drc_report [file join $reports 5_route_drc.rpt]
    if {![file exists $drc_report]} { fail "no detailed-route DRC report" }
    set handle [open $drc_report]
    set drc [drc_count [read $handle]]
    close $handle

    # OPENSTA ON THE FINAL DATABASE, ONE LIBRARY AT A TIME
    set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set setup {}
    set hold {}
    set antenna -1
    foreach corner {slow fast} library {ss_n40C_1v60 ff_n40C_1v95} {
        set script [file join $work sta_$corner.tcl]
        set handle [open $script w]
        puts $handle "read_liberty [file join $libraries sky130_fd_sc_hd__$library.lib]"
        puts $handle "read_db [file join $results 6_final.odb]"
        puts $handle "read_sdc [file join $results 6_final.sdc]"
        puts $handle "read_spef [file join $results 6_final.spef]"
        puts $handle "puts \"setup = \[expr {\[sta::worst_slack_cmd max\] * 1e9}\]\""
        puts $handle "puts \"hold = \[expr {\[sta::worst_slack_cmd min\] * 1e9}\]\""
        puts $handle "report_checks -path_delay min_max -format full_clock_expanded"
        if {$corner eq "slow"} { puts $handle "puts \"antenna = \[check_antennas\]\"" }
        close $handle
        set sta_log [file join $work sta_$corner.log]
        if {[catch {exec openroad -exit -no_init $script >& $sta_log}]} {
            puts [exec tail -n 20 $sta_log]
            fail "OpenSTA stopped at the $corner library"
        }
        set handle [open $sta_log]
        set text [read $handle]
        close $handle
        if {[catch {lappend setup [slack $text setup]} message]
            || [catch {lappend hold [slack $text hold]} message]} {
            fail "$message at the $corner library"
        }
        if {$corner eq "slow"} {
            if {![regexp -line {^antenna = (\d+)$} $text -> antenna]} { fail "no antenna count" }
        }
        puts "$corner ($library): setup [lindex $setup end] ns, hold [lindex $hold end] ns"
    }

    # UPSETS ON THE ROUTED NETLIST
    # Icarus with the kit's functional cell models, one unit of delay a cell.
    set iverilog [lindex [auto_execok iverilog] 0]
    if {$iverilog eq ""} { fail "iverilog not found" }
    set vvp [file join [file dirname $iverilog] vvp]
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set synthesised {}
    foreach name {1_2_yosys.v 6_final.v} {
        set handle [open [file join $results $name]]
        set text [read $handle]
        close $handle
        if {[catch {state_flops $text} flops]} { fail "$name: $flops" }
        lappend synthesised $name
    }
    set handle [open [file join $work state_flops.vh] w]
    puts -nonewline $handle [state_access $flops]
    close $handle
    set upset_log [file join $work upset.log]
    if {[catch {exec $iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I $work -o [file join $work upset.vvp] \
                     [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] \
                     [file join $results 6_final.v] [file join $root benches logic upset_tb.sv] \
                     >& [file join $work upset.compile.log]}]} {
        puts [exec tail -n 20 [file join $work upset.compile.log]]
        fail "the upset test does not compile"
    }
    if {[catch {exec $vvp -n [file join $work upset.vvp] >& $upset_log}]} {
        puts [exec tail -n 20 $upset_log]
        fail "the upset test ended with an error"
    }
    set handle [open $upset_log]
    set text [read $handle]
    close $handle
    if {[catch {upset_counts $text} upset]} { fail "upset test: $upset" }
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "  FAIL *" $line]} { puts $line }
    }
    puts "state register binary in [join $synthesised { and }]"

    # FIGURES
    puts "drc = $drc"
    puts "antenna = $antenna"
    puts "violations = [expr {$drc + $antenna}]"
    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
    puts "upsets = [dict get $upset upsets]"
    puts "upset_failures = [dict get $upset upset_failures]"
}
