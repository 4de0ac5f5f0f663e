package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# Each planted fault must still apply to the tree it is planted in.
foreach patch [lsort [glob [file join $root tests faults *.patch]]] {
    test applies-[file rootname [file tail $patch]] "[file tail $patch] applies cleanly" -body {
        exec patch -p1 --dry-run --directory $root --input $patch
    } -match glob -result {checking file *}
    test marked-[file rootname [file tail $patch]] "[file tail $patch] says it is a deliberate test bug" -body {
        set fh [open $patch]
        set first [gets $fh]
        close $fh
        string match -nocase "deliberate test bug*" $first
    } -result 1
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
