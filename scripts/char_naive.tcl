# The naive way to characterise, kept to time wac_char against: one ngspice process per bias
# point (each loads the model library again), JOBS processes at a time.
#   tclsh scripts/char_naive.tcl ?-jobs N? ?wac_char options?
# Runs in build/char/naive/ and prints the process count and wall time; it fails when any
# run fails. It writes no table: wac_char makes the same figures in one process a corner.

source [file join [file dirname [file dirname [file normalize [info script]]]] wacsizer.tcl]

set jobs 8
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set conditions [::wac::char::Conditions [::wac::char::Options $argv]]
set stem [::wac::char::Stem $conditions]
set all {}
foreach corner [dict keys [dict get $conditions corners]] {
    set k 0
    foreach j [::wac::char::Grid] {
        set dir [::wac::spice::rundir [file join $::wac::root build char naive ${stem}_${corner}_$k]]
        set chan [open [file join $dir char.sp] w]
        puts -nonewline $chan [::wac::char::Deck $conditions $corner [list $j]]
        close $chan
        lappend all [list $dir char.sp]
        incr k
    }
}

set start [clock milliseconds]
set cpu 0.0
for {set i 0} {$i < [llength $all]} {incr i $jobs} {
    foreach run [::wac::spice::run [lrange $all $i [expr {$i + $jobs - 1}]]] {
        # a point past VGS_MAX stops its deck early with a "top" line; that is not a failure
        ::wac::spice::parse [dict get $run output] [dict get $run errors] [dict get $run dir]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
    }
}
puts [format "naive: %d ngspice processes, %d at a time: %.1f s wall, %.1f s ngspice CPU" \
    [llength $all] $jobs [expr {([clock milliseconds] - $start) / 1000.0}] $cpu]
