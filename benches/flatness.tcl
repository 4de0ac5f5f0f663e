#!/usr/bin/env tclsh
# usage: tclsh benches/flatness.tcl   (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval flatness {
    # The phase ends on the clock edge at 200 us, and E2's level shifters move the source within
    # a few ns of it, so the last reading is 50 ns before that edge.
    variable t_end 199.95e-6
    variable spiceinit {set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '@ROOT@' )
}

    variable deck {kulora flatness run, DECAY = @DECAY@
.include @HEADER@
.include @NETLIST@
.include benches/top_common.inc
.include benches/clock.inc
.model kulora_seq d_cosim(simulation="@ROOT@/build/rtl/kulora_seq.so")
.option @OPTIONS@
VTRG trg_s 0 pwl(0 0 3u 0 3.005u {vdd} 6u {vdd} 6.005u 0)
RTRG trg_s trig 1k
* CODE 48 = 110000, RANGE 1, PW 200 = 11001000
RC5 hi_s c5 1k
RC4 hi_s c4 1k
RC3 lo_s c3 1k
RC2 lo_s c2 1k
RC1 lo_s c1 1k
RC0 lo_s c0 1k
RRG hi_s rng 1k
@DECAY_PINS@
RP7 hi_s p7 1k
RP6 hi_s p6 1k
RP5 lo_s p5 1k
RP4 lo_s p4 1k
RP3 hi_s p3 1k
RP2 lo_s p2 1k
RP1 lo_s p1 1k
RP0 lo_s p0 1k
RLOAD e2 nl 3.7k
VLOAD nl nc 0
CLOAD nc e1 240n
.save v(e1) v(e2) v(xdut.snk_e2)
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
tran 50n 229u 0 0.1u
wrdata @TABLE@ v(e1) v(e2) v(xdut.snk_e2)
.endc
.end
}

    # Bypass stays off. With it on, ngspice skipped the devices on the slow leak ramp of the
    # storage gate (DECAY 11 read +60 mV at tt, extracted, against -34 mV with it off).
    variable options "klu bypass=0"
}

proc flatness::decay_pins {decay} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "RK$bit [expr {($decay >> $bit) & 1 ? "hi_s" : "lo_s"}] k$bit 1k"
    }
    return [join $lines \n]
}

# RECORD OF ONE RUN
# The phase starts at the first fall of E2's sink control that then stays low for hold,
# because the controls settle for a few ns at power-up.
proc flatness::phase_start {t snk {hold 10e-6}} {
    set last [lindex $t end]
    for {set k 1} {$k < [llength $t]} {incr k} {
        if {[lindex $snk $k-1] > 0.9 && 0.9 >= [lindex $snk $k]} {
            set end [expr {[lindex $t $k] + $hold}]
            if {$end > $last} { continue }
            set low 1
            foreach time [lrange $t $k end] value [lrange $snk $k end] {
                if {$time <= $end && $value > 0.9} { set low 0; break }
            }
            if {$low} { return [lindex $t $k] }
        }
    }
    measure::fail "E2's sink never opened for a phase: no cathodic phase"
}

# The deviation in percent and the slope Ve(end) - Ve(10 us) of one run.
proc flatness::evaluate {table} {
    variable t_end
    set columns [measure::read_table $table]
    set t [measure::column $columns time]
    set e1 [measure::column $columns v(e1)]
    set e2 [measure::column $columns v(e2)]
    set snk [measure::column $columns v(xdut.snk_e2)]
    set t0 [phase_start $t $snk]
    set ve {}
    foreach a $e1 b $e2 { lappend ve [expr {$b - $a}] }
    set deviation [measure::flatness $t $ve 10e-6 $t_end $t0]
    set slope [expr {[measure::interp $t $ve [expr {$t0 + $t_end}]] - [measure::interp $t $ve [expr {$t0 + 10e-6}]]}]
    return [list $deviation $slope]
}

# TRIM SEARCH
# Probes that bisection needs to shrink a bracket of this width to one code.
proc flatness::bisections {width} {
    set probes 0
    while {(1 << $probes) < $width} { incr probes }
    return $probes
}

# Halves go to the even neighbour.
proc flatness::round_even {x} {
    set floor [expr {entier(floor($x))}]
    set fraction [expr {$x - $floor}]
    if {$fraction > 0.5 || ($fraction == 0.5 && $floor % 2)} { return [expr {$floor + 1}] }
    return $floor
}

# Where a line through the two known slopes nearest the bracket crosses zero, or one code
# past a lone known point toward the sign change; empty when the slopes give no crossing.
proc flatness::guess {a b seen} {
    set keyed {}
    dict for {decay result} $seen {
        lappend keyed [list [expr {min(abs($decay - $a), abs($decay - $b))}] $decay]
    }
    set known {}
    foreach pair [lsort -integer -index 0 $keyed] { lappend known [lindex $pair 1] }
    if {[llength $known] == 1} {
        set decay [lindex $known 0]
        return [expr {[lindex [dict get $seen $decay] 1] > 0 ? $decay + 1 : $decay - 1}]
    }
    lassign $known d1 d2
    set s1 [lindex [dict get $seen $d1] 1]
    set s2 [lindex [dict get $seen $d2] 1]
    if {$s1 == $s2} { return {} }
    return [expr {$d1 - double($s1) * ($d2 - $d1) / ($s2 - $s1)}]
}

# The DECAY trim over lo..hi from start. run is a command prefix that takes a code and
# returns {deviation slope}. Each probe is where the known slopes cross zero, or the middle
# of the bracket when that guess could not close it by bisection within the budget. Codes
# below lo count as rising, above hi as falling. Returns {code deviation runs}.
proc flatness::search {run {lo 0} {hi 15} {start 10} {budget 6}} {
    set seen [dict create]
    set get [list apply {{run budget seenName decay} {
        upvar 1 $seenName seen
        if {![dict exists $seen $decay]} {
            if {[dict size $seen] >= $budget} { measure::fail "trim search over its run budget" }
            dict set seen $decay [{*}$run $decay]
        }
        return [dict get $seen $decay]
    }} $run $budget seen]

    # a: last code known rising, b: first code known falling
    set a [expr {$lo - 1}]
    set b [expr {$hi + 1}]
    set probe [expr {min(max($start, $lo), $hi)}]
    while 1 {
        if {[lindex [{*}$get $probe] 1] > 0} { set a $probe } else { set b $probe }
        if {$b - $a <= 1} { break }
        set left [expr {$budget - [dict size $seen] - 1}]
        set x [guess $a $b $seen]
        set probe [expr {($a + $b) / 2}]
        if {$x ne ""} {
            set g [expr {min(max([round_even $x], $a + 1), $b - 1)}]
            if {[bisections [expr {max($g - $a, $b - $g)}]] <= $left} { set probe $g }
        }
    }

    set best {}
    foreach decay [list $a $b] {
        if {$decay < $lo || $decay > $hi} { continue }
        set deviation [lindex [{*}$get $decay] 0]
        if {$best eq "" || abs($deviation) < abs($best_deviation)} {
            set best $decay
            set best_deviation $deviation
        }
    }
    return [list $best $best_deviation [dict size $seen]]
}

# COMMAND BENCH
proc flatness::run_one {root folder header netlist decay} {
    variable deck
    variable options
    set table flat_$decay.txt
    set name flat_$decay.sp
    set fh [open [file join $folder $name] w]
    puts -nonewline $fh [string map [list @DECAY_PINS@ [decay_pins $decay] @DECAY@ $decay \
        @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @OPTIONS@ $options @TABLE@ $table] $deck]
    close $fh
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name >& flat_$decay.log} message details]
    cd $here
    if {$status} {
        set code [lindex [dict get $details -errorcode] end]
        measure::fail "ngspice failed on DECAY = $decay (exit $code)"
    }
    lassign [evaluate [file join $folder $table]] deviation slope
    puts [format "# DECAY %d: dev %.3f %%, Ve(200 us) - Ve(10 us) is %.2f mV" $decay $deviation [expr {$slope * 1e3}]]
    flush stdout
    return [list $deviation $slope]
}

proc flatness::main {} {
    set root [pwd]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "flatness.tcl: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set"
            return 2
        }
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    variable spiceinit
    set fh [open [file join $folder .spiceinit] w]
    puts -nonewline $fh [string map [list @ROOT@ $root] $spiceinit]
    close $fh

    set run [list flatness::run_one $root $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    if {[catch {search $run} result options]} {
        if {[dict get $options -errorcode] ne "MEASURE"} { return -options $options $result }
        puts stderr "flatness.tcl: $result"
        return 1
    }
    lassign $result best deviation runs
    puts [format "dev_pct = %.4g" [expr {abs($deviation)}]]
    puts "decay_code = $best"
    puts "runs = $runs"
    return 0
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    exit [flatness::main]
}
