# wacsizer: ngspice runs of the tool's decks, side by side, and their output parser

package require Tcl 8.6
package provide wacsizer::spice 0.1

if {[info commands ::wac::kit::IsFinite] eq ""} {
    source [file join [file dirname [info script]] kit.tcl]
}

namespace eval ::wac::spice {
    namespace export rundir run parse scratch
    variable done
    variable scratch_count 0
    variable results
    # lines that void a run
    variable error_re {^\s*error|\merror:|no such vector|no such variable|checkvalid|can't evaluate|singular matrix|timestep too small|doanalyses:|source stepping failed|simulation\(s\) aborted}
}

proc ::wac::spice::Fail {message} {
    return -level 2 -code error -errorcode {WAC SPICE} $message
}

proc ::wac::spice::KitDir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"
    }
    set dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isfile [file join $dir .spiceinit]]} {
        Fail "PDK_ROOT $::env(PDK_ROOT) holds no ihp-sg13g2 ngspice setup ($dir/.spiceinit)"
    }
    return $dir
}

# Name the folder by process and count: runs started at once from one folder must never
# share one.
proc ::wac::spice::scratch {parent} {
    variable scratch_count
    while 1 {
        set dir [file join $parent run.[pid].[incr scratch_count]]
        if {![file exists $dir]} break
    }
    file mkdir $dir
    return [file normalize $dir]
}

# Add `set num_threads=1` to the kit's .spiceinit: ngspice 45 runs two threads whatever
# OMP_NUM_THREADS says (design review R9).
proc ::wac::spice::rundir {dir} {
    set kit [KitDir]
    file delete -force $dir
    file mkdir $dir
    set in [open [file join $kit .spiceinit] r]
    set init [read $in]
    close $in
    set out [open [file join $dir .spiceinit] w]
    puts -nonewline $out $init
    puts $out "\n* wacsizer: one thread a run (design review R9)\nset num_threads=1"
    close $out
    return $dir
}

proc ::wac::spice::run {jobs} {
    variable done
    variable results
    KitDir
    if {[auto_execok ngspice] eq ""} {
        Fail "ngspice is not installed (not found on PATH)"
    }
    # Set PDK whatever the environment says: the kit's .spiceinit reads it.
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1

    # Separate files for stdout and stderr: ngspice's notes on stderr would otherwise land
    # inside its buffered data lines. bash's `times` gives the finished child's CPU time,
    # which Tcl cannot read.
    set script {cd "$1" || exit 97; ngspice -b "$2" >ngspice.out 2>ngspice.err; status=$?; times; exit $status}

    # start every job at once
    set done 0
    array unset results
    set index 0
    foreach job $jobs {
        lassign $job dir deck
        set chan [open |[list bash -c $script wacsizer $dir $deck 2>@1] r]
        fconfigure $chan -blocking 0
        set results($index) [dict create dir $dir deck $deck text "" start [clock milliseconds]]
        fileevent $chan readable [list ::wac::spice::Readable $chan $index]
        incr index
    }

    # wait for every job
    while {$done < $index} {
        vwait ::wac::spice::done
    }

    # read output and times
    set out {}
    for {set i 0} {$i < $index} {incr i} {
        set result $results($i)
        set dir [dict get $result dir]
        foreach {key file} {output ngspice.out errors ngspice.err} {
            set $key ""
            if {[file isfile [file join $dir $file]]} {
                set in [open [file join $dir $file] r]
                set $key [read $in]
                close $in
            }
        }
        # last line: children's CPU time
        set cpu ""
        set lines [split [string trim [dict get $result text]] \n]
        if {[regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines end] -> um us sm ss]} {
            set cpu [expr {60 * $um + $us + 60 * $sm + $ss}]
        }
        lappend out [dict create dir $dir deck [dict get $result deck] \
            status [dict get $result status] output $output errors $errors cpu_s $cpu \
            wall_s [expr {([dict get $result end] - [dict get $result start]) / 1000.0}]]
    }
    return $out
}

proc ::wac::spice::Readable {chan index} {
    variable done
    variable results
    dict append results($index) text [read $chan]
    if {![eof $chan]} {return}
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
            dict append results($index) text "\n$message"
        }
    }
    dict set results($index) status $status
    dict set results($index) end [clock milliseconds]
    incr done
}

# A deck prints its figures as lines "wac: NAME = VALUE", NAME with an [I,J] index where it
# has one, and a last "wac: end = 1"; any doubt about a figure fails the run.
proc ::wac::spice::parse {output errors label} {
    variable error_re
    # ngspice errors in either stream
    foreach {text where} [list $errors "stderr line" $output line] {
        if {[regexp -nocase -line -indices -- $error_re $text match]} {
            set start [lindex $match 0]
            set lineno [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
            set first [string last \n $text $start]
            set last [string first \n $text $start]
            if {$last < 0} {set last [string length $text]}
            set line [string trim [string range $text [expr {$first + 1}] [expr {$last - 1}]]]
            Fail "$label: ngspice says \"$line\" ($where $lineno)"
        }
    }

    # Read every "wac:" line in one regexp pass, which is fast; walk the lines only when the
    # counts differ, to name the one that is not a data line.
    set pairs [regexp -all -inline -line \
        {^wac: ([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+(?:,[0-9]+)*\])?) = (\S+)$} $output]
    if {[llength $pairs] / 3 != [regexp -all -line {^wac:} $output]} {
        set lineno 0
        foreach line [split $output \n] {
            incr lineno
            if {[string match "wac:*" $line] &&
                ![regexp {^wac: ([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+(?:,[0-9]+)*\])?) = (\S+)$} $line]} {
                Fail "$label: unparsed data line \"[string trimright $line]\" (line $lineno)"
            }
        }
    }

    # finite and given once
    set figures [dict create]
    foreach {whole name value} $pairs {
        if {![::wac::kit::IsFinite $value]} {
            Fail "$label: $name is \"$value\", not a finite number (line [LineOf $output $whole])"
        }
        if {[dict exists $figures $name]} {
            Fail "$label: $name is printed twice (line [LineOf $output $whole])"
        }
        dict set figures $name [expr {double($value)}]
    }

    # deck reached its end
    if {![dict exists $figures end] || [dict get $figures end] != 1} {
        Fail "$label: the run stopped before its last figure (no \"wac: end = 1\" line)"
    }
    return $figures
}

proc ::wac::spice::LineOf {text line} {
    set at [string last $line $text]
    return [expr {[regexp -all {\n} [string range $text 0 $at]] + 1}]
}
