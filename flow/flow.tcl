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

    # FIGURES
    puts "drc = $drc"
    puts "antenna = $antenna"
    puts "violations = [expr {$drc + $antenna}]"
    puts "setup_slack_ns = [worst $setup]"
    puts "hold_slack_ns = [worst $hold]"
}
