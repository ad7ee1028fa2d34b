# Runs every tests/*.test file, each in its own tclsh, and prints tcltest's totals line.
# Usage: tclsh tests/all.tcl ?tcltest options, e.g. -match sizing-* -file kit.test?
# Exits 1 when any test fails or any test file ends in an error.

package require Tcl 8.6
package require tcltest 2.5

::tcltest::configure -testdir [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    ::tcltest::configure {*}$argv
}
exit [::tcltest::runAllTests]
