# Tests of ::wac::benches::write_values (lib/wacsizer/benches.tcl) and of the inductor Q that
# the sign-off benches hold. A sizing request may ask for another Q (second review, case 2);
# the benches that signoff runs keep the specification's Q = 10 from network.spice whatever
# sizing.json says.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer sizing.tcl]
source [file join $root lib wacsizer benches.tcl]

set design [::wac::sizing::read [file join $root designs lna_core sizing.json]]
set bench_dir [file join $root benches lna_core]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    wac_benches_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# The design's sizing with one bench value set to VALUE, or removed when VALUE is empty
proc with_bench {key value} {
    global design
    set sizing $design
    if {$value eq ""} {
        dict unset sizing bench $key
    } else {
        dict set sizing bench $key $value
    }
    return $sizing
}

# Writes SIZING into a fresh folder LABEL under tmp; returns the text written
proc written {label sizing} {
    global tmp
    set dir [file join $tmp $label]
    file delete -force $dir
    slurp [::wac::benches::write_values $sizing $dir]
}

# The .param names of a SPICE text, in order
proc params {text} {
    regexp -all -inline -line {^\.param\s+(\w+)} $text
}

# Writes SIZING into folder LABEL and returns the error, or "no error"
proc write_error {label sizing} {
    global tmp
    if {[catch {::wac::benches::write_values $sizing [file join $tmp $label]} message]} {
        return $message
    }
    return "no error"
}

# ---- the values written ----

test benches-values-1 {the design's values: f0, lg, ls, ld, rg and ibias, in that order} -body {
    set names {}
    foreach {line name} [params [written values-1 $design]] {lappend names $name}
    set names
} -result {f0 lg ls ld rg ibias}

test benches-values-3 {LG as written: 11.8 nH} -body {
    regexp -line {^\.param lg = (\S+)$} [written values-3 $design] -> lg
    set lg
} -result 1.18e-08

# ---- the inductor Q (second review, case 2) ----

test benches-q-1 {a sizing with Q = 20 writes the same values as Q = 10, and no Q} -body {
    set q20 [written q-1a [with_bench q 20]]
    set q10 [written q-1b [with_bench q 10]]
    list [expr {$q20 eq $q10}] [regexp -nocase -line {^\.param\s+q} $q20]
} -result {1 0}

test benches-q-2 {network.spice fixes q_ind = 10, once} -body {
    regexp -all -inline {q_ind\s*=\s*[^\s]+} [slurp [file join $bench_dir network.spice]]
} -result {q_ind=10}

test benches-q-3 {no bench deck sets q_ind again} -body {
    set setters {}
    foreach deck [lsort [glob -directory $bench_dir *.sp]] {
        if {[regexp {q_ind\s*=} [slurp $deck]]} {lappend setters [file tail $deck]}
    }
    set setters
} -result {}

# ---- bad input ----

test benches-bad-1 {a sizing without bench values fails} -body {
    set sizing $design
    dict unset sizing bench
    write_error bad-1 $sizing
} -result {sizing of lna_core: no "bench" values}

test benches-bad-2 {a missing LS fails, naming it} -body {
    write_error bad-2 [with_bench ls_h ""]
} -result {sizing of lna_core: bench value "ls_h" is missing}

test benches-bad-3 {an LS of 0 fails} -body {
    write_error bad-3 [with_bench ls_h 0]
} -result {sizing of lna_core: bench value "ls_h" = "0" is not a number above 0}

test benches-bad-4 {an LS just below 0 fails} -body {
    write_error bad-4 [with_bench ls_h -1e-30]
} -result {sizing of lna_core: bench value "ls_h" = "-1e-30" is not a number above 0}

test benches-bad-5 {an LS just above 0 is written} -body {
    regexp -line {^\.param ls = (\S+)$} [written bad-5 [with_bench ls_h 1e-30]] -> ls
    set ls
} -result 1e-30

test benches-bad-6 {an LS given with a SPICE suffix fails} -body {
    write_error bad-6 [with_bench ls_h 1.35n]
} -result {sizing of lna_core: bench value "ls_h" = "1.35n" is not a number above 0}

test benches-bad-7 {a failed write leaves no folder behind} -body {
    write_error bad-7 [with_bench ibias_a ""]
    file exists [file join $tmp bad-7]
} -result 0

file delete -force $tmp
cleanupTests
