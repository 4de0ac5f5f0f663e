set root [pwd]
set rtl [list rtl/kulora_pkg.sv rtl/sequencer.sv rtl/kulora_seq.sv]

# Read "name = N" lines: each name exactly once, N a count.
proc summary {text names} {
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S*)\\s*$" $text]
        if {[llength $lines] == 0} { error "no line '$name = N'" }
        if {[llength $lines] > 2} { error "more than one line '$name = N'" }
        set value [lindex $lines 1]
        if {![string is digit -strict $value]} { error "'$name = $value' is not a count" }
        dict set figures $name [scan $value %d]
    }
    return $figures
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Compile from the d_cosim build's own RTL files and run; the benches stop themselves on
# a cycle count, so a run that does not end with its summary has crashed.
proc run_bench {work name sources} {
    global iverilog vvp
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    if {[catch {exec $iverilog -g2012 -Wall -o $image {*}$sources >& [file join $work $name.compile.log]}]} {
        puts [exec cat [file join $work $name.compile.log]]
        fail "$name does not compile"
    }
    set crashed [catch {exec $vvp -n $image >& $log}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    # the summary lines are printed once, below, as the bench's figures
    foreach line [split [string trimright $text] \n] {
        if {![regexp {^\w+ = } $line]} { puts $line }
    }
    if {$crashed} { fail "$name ended with an error" }
    return $text
}

if {[info script] eq $::argv0} {
    # Icarus 12 refuses a return from a task, so the benches need 13; vvp comes from the
    # same installation as the compiler.
    set iverilog [lindex [auto_execok iverilog] 0]
    if {$iverilog eq ""} { fail "iverilog not found" }
    catch {exec $iverilog -V} version
    if {![regexp {Icarus Verilog version (\d+)} $version -> major] || $major < 13} {
        fail "$iverilog is not Icarus 13 or later"
    }
    set vvp [file join [file dirname $iverilog] vvp]
    if {![file executable $vvp]} { fail "no vvp beside $iverilog" }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) logic]
    } else {
        set work [file join $root build logic]
    }
    file mkdir $work

    set text [run_bench $work sequencer_tb [concat $rtl benches/logic/channel_model.sv benches/logic/sequencer_tb.sv]]
    if {[catch {summary $text {cases failures}} bench]} { fail "sequencer_tb: $bench" }
    if {[dict get $bench cases] == 0} { fail "sequencer_tb ran no case" }

    set text [run_bench $work reset_tb [concat $rtl benches/logic/reset_tb.sv]]
    if {[catch {summary $text {looks reset_unknowns}} reset]} { fail "reset_tb: $reset" }
    if {[dict get $reset looks] == 0} { fail "reset_tb looked at no output" }

    puts "failures = [dict get $bench failures]"
    puts "reset_unknowns = [dict get $reset reset_unknowns]"
}
