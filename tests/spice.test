# Tests of lib/wacsizer/spice.tcl: run folders, side-by-side runs and the output parser.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer spice.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_spice_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc spit {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Parses TEXT as stdout (stderr empty); returns the error message or "ok: DICT".
proc parse_result {text {errors ""}} {
    if {[catch {::wac::spice::parse $text $errors deck} result]} {
        return $result
    }
    return "ok: $result"
}

# ---- parser ----

test spice-parse-1 {data lines become a dict; other lines are skipped} -body {
    parse_result "Note: something\nwac: gm\[3,0\] = 5.1E-03\nwac: vgs = 0.8\nDoing analysis\nwac: end = 1\n"
} -result {ok: {gm[3,0]} 0.0051 vgs 0.8 end 1.0}

test spice-parse-2 {a data line without " = " fails} -body {
    parse_result "wac: gm 5e-3\nwac: end = 1\n"
} -result {deck: unparsed data line "wac: gm 5e-3" (line 1)}

test spice-parse-3 {a data line with text after the value fails} -body {
    parse_result "wac: gm = 5e-3 S\nwac: end = 1\n"
} -result {deck: unparsed data line "wac: gm = 5e-3 S" (line 1)}

test spice-parse-4 {an empty value fails} -body {
    parse_result "wac: gm = \nwac: end = 1\n"
} -result {deck: unparsed data line "wac: gm =" (line 1)}

test spice-parse-5 {nan fails} -body {
    parse_result "wac: gm = nan\nwac: end = 1\n"
} -result {deck: gm is "nan", not a finite number (line 1)}

test spice-parse-6 {inf fails} -body {
    parse_result "wac: gm = -inf\nwac: end = 1\n"
} -result {deck: gm is "-inf", not a finite number (line 1)}

test spice-parse-7 {a name printed twice fails} -body {
    parse_result "wac: gm = 1\nwac: gm = 2\nwac: end = 1\n"
} -result {deck: gm is printed twice (line 2)}

test spice-parse-8 {a run without its end line fails} -body {
    parse_result "wac: gm = 1\n"
} -result {deck: the run stopped before its last figure (no "wac: end = 1" line)}

test spice-parse-9 {an ngspice error in stdout fails} -body {
    parse_result "wac: gm = 1\nError: no such vector v(x)\nwac: end = 1\n"
} -result {deck: ngspice says "Error: no such vector v(x)" (line 2)}

test spice-parse-10 {an ngspice error in stderr fails} -body {
    parse_result "wac: gm = 1\nwac: end = 1\n" "Note: fine\nError: RHS \"1/x\" invalid\n"
} -result {deck: ngspice says "Error: RHS "1/x" invalid" (stderr line 2)}

test spice-parse-11 {an empty output fails} -body {
    parse_result ""
} -result {deck: the run stopped before its last figure (no "wac: end = 1" line)}

# ---- run folders and runs ----

test spice-rundir-1 {the run folder holds the kit's .spiceinit and one thread a run} -body {
    set dir [::wac::spice::rundir [file join $tmp run1]]
    set init [slurp [file join $dir .spiceinit]]
    set kit [slurp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    list [string first $kit $init] [regexp {\nset num_threads=1\n$} $init]
} -result {0 1}

test spice-rundir-2 {a PDK_ROOT without the kit fails, naming PDK_ROOT} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $tmp nokit]
    file mkdir $env(PDK_ROOT)
    set status [catch {::wac::spice::rundir [file join $tmp run2]} message]
    set env(PDK_ROOT) $saved
    list $status [string match "PDK_ROOT * holds no ihp-sg13g2 ngspice setup*" $message] \
        [file exists [file join $tmp run2]]
} -result {1 1 0}

test spice-run-1 {two decks run side by side; figures, status and CPU time come back} -body {
    set out {}
    foreach {name value} {a 2 b 3} {
        set dir [::wac::spice::rundir [file join $tmp run_$name]]
        spit [file join $dir t.sp] "* divider\nV1 in 0 $value\nR1 in mid 1k\nR2 mid 0 1k\n.control\nop\nlet v = v(mid)\necho \"wac: mid = \$&v\"\necho \"wac: end = 1\"\n.endc\n.end\n"
        lappend jobs [list $dir t.sp]
    }
    foreach run [::wac::spice::run $jobs] {
        set figures [::wac::spice::parse [dict get $run output] [dict get $run errors] t]
        lappend out [dict get $run status] [dict get $figures mid] [string is double -strict [dict get $run cpu_s]]
    }
    set out
} -result {0 1.0 1 0 1.5 1}

test spice-run-2 {a deck that ngspice cannot read exits non-zero or fails the parser} -body {
    set dir [::wac::spice::rundir [file join $tmp run_bad]]
    spit [file join $dir t.sp] "* bad\n.lib nokit.lib tt\nV1 in 0 1\n.control\nop\necho \"wac: end = 1\"\n.endc\n.end\n"
    set run [lindex [::wac::spice::run [list [list $dir t.sp]]] 0]
    set failed [expr {[dict get $run status] != 0 ||
        [catch {::wac::spice::parse [dict get $run output] [dict get $run errors] t}]}]
} -result 1

file delete -force $tmp
cleanupTests
