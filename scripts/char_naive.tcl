# The naive characterisation, kept to time wac_char against: one ngspice process a bias point,
# each loading the model library again. It writes no table.

source [file join [file dirname [file dirname [file normalize [info script]]]] wacsizer.tcl]

set jobs 8
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set conditions [::wac::char::Conditions [::wac::char::Options $argv]]
set stem [::wac::char::Stem $conditions]
# one deck a bias point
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

# run, JOBS at a time
set start [clock milliseconds]
set cpu 0.0
for {set i 0} {$i < [llength $all]} {incr i $jobs} {
    foreach run [::wac::spice::run [lrange $all $i [expr {$i + $jobs - 1}]]] {
        # A point past VGS_MAX stops its deck early with a "top" line, which is not a failure.
        ::wac::spice::parse [dict get $run output] [dict get $run errors] [dict get $run dir]
        set cpu [expr {$cpu + [dict get $run cpu_s]}]
    }
}
puts [format "naive: %d ngspice processes, %d at a time: %.1f s wall, %.1f s ngspice CPU" \
    [llength $all] $jobs [expr {([clock milliseconds] - $start) / 1000.0}] $cpu]
