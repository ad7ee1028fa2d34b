# wacsizer: ngspice runs for the tool's own decks.
#
# Each run has its own folder holding the kit's .spiceinit with `set num_threads=1` added
# (ngspice 45 runs two threads a run otherwise; design review R9). Runs go side by side,
# one ngspice process each, with PDK=ihp-sg13g2 whatever the environment says. A deck
# prints its figures as lines "wac: NAME = VALUE" or "wac: NAME[I,J] = VALUE"; parse
# turns them into a dict and fails on anything that makes a figure doubtful.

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
    # lines of ngspice's that void a run
    variable error_re {^\s*error|\merror:|no such vector|no such variable|checkvalid|can't evaluate|singular matrix|timestep too small|doanalyses:|source stepping failed|simulation\(s\) aborted}
}

proc ::wac::spice::Fail {message} {
    return -level 2 -code error -errorcode {WAC SPICE} $message
}

# The kit's ngspice folder under PDK_ROOT.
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

# A new folder for one run's decks under PARENT, named by the process and a count, so that
# runs started at once from one folder never share one. The caller removes it after a run
# that succeeds and keeps it, for its logs, after one that fails.
proc ::wac::spice::scratch {parent} {
    variable scratch_count
    while 1 {
        set dir [file join $parent run.[pid].[incr scratch_count]]
        if {![file exists $dir]} break
    }
    file mkdir $dir
    return [file normalize $dir]
}

# Makes run folder DIR (emptied first) with the kit's .spiceinit and one thread a run.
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

# Runs every job of JOBS, a list of {DIR DECK}, at once: `ngspice -b DECK` in DIR, output
# to DIR/ngspice.out and DIR/ngspice.err. Returns one dict a job, in order: dir, deck,
# status (exit code), output and errors (text), cpu_s (user plus system time of ngspice;
# empty when unread), wall_s.
proc ::wac::spice::run {jobs} {
    variable done
    variable results
    KitDir
    if {[auto_execok ngspice] eq ""} {
        Fail "ngspice is not installed (not found on PATH)"
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    # Separate files for stdout and stderr: ngspice's notes on stderr would otherwise land
    # inside its buffered data lines. bash's `times` gives the finished child's CPU time,
    # which Tcl cannot read.
    set script {cd "$1" || exit 97; ngspice -b "$2" >ngspice.out 2>ngspice.err; status=$?; times; exit $status}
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
    while {$done < $index} {
        vwait ::wac::spice::done
    }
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
        # the last line of `times`: user and system time of the children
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

# The figures of one run's OUTPUT (its stdout) as a dict NAME -> VALUE (NAME keeps its
# [I,J] index); ERRORS is its stderr. Fails, naming LABEL, on: an ngspice error or a
# vector that does not exist (in either text), a data line
# that does not read "wac: NAME = VALUE", a value that is not a finite number (nan, inf,
# empty), a name given twice, and a missing "wac: end = 1" line (the deck stopped early).
proc ::wac::spice::parse {output errors label} {
    variable error_re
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

    # Every line that starts with "wac:" must be a data line. One pass of the regexp engine
    # reads them all; only when the counts differ are the lines walked to name the bad one.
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
    if {![dict exists $figures end] || [dict get $figures end] != 1} {
        Fail "$label: the run stopped before its last figure (no \"wac: end = 1\" line)"
    }
    return $figures
}

# Line number of the last occurrence of LINE in TEXT (used only to word an error).
proc ::wac::spice::LineOf {text line} {
    set at [string last $line $text]
    return [expr {[regexp -all {\n} [string range $text 0 $at]] + 1}]
}
