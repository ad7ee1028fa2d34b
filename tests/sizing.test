# Tests of ::wac::sizing::read (lib/wacsizer/sizing.tcl).
# Inputs: tests/cases/sizing_*.json, and one-edit variants of tests/cases/sizing_ok.json
# written to a temporary folder.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer sizing.tcl]

set cases [file join $root tests cases]
set ok_path [file join $cases sizing_ok.json]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    wac_sizing_test_[pid]]
file mkdir $tmp

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Writes sizing_ok.json with FROM replaced by TO (FROM must occur exactly once) and
# returns the path of the variant.
proc variant {label from to} {
    global ok_path tmp
    set text [slurp $ok_path]
    set count 0
    set at 0
    while {[set at [string first $from $text $at]] >= 0} {incr count; incr at}
    if {$count != 1} {
        error "variant $label: \"$from\" occurs $count times in $ok_path"
    }
    set path [file join $tmp $label.json]
    set chan [open $path w]
    puts -nonewline $chan [string map [list $from $to] $text]
    close $chan
    return $path
}

# Reads PATH and returns the error message, or "no error".
proc read_error {path} {
    if {[catch {::wac::sizing::read $path} message]} {
        return $message
    }
    return "no error"
}

# True when MESSAGE is one line that names PATH and matches PATTERN.
proc names {message path pattern} {
    expr {[string first $path $message] >= 0 && [string first \n $message] < 0
          && [regexp -- $pattern $message]}
}

# ---- good input ----

test sizing-ok-1 {the test case reads: name, ports in order, devices} -body {
    set d [::wac::sizing::read $ok_path]
    list [dict get $d name] [dict get $d pins] [llength [dict get $d devices]] \
        [dict get [lindex [dict get $d devices] 0] nf] \
        [dict get [lindex [dict get $d devices] 4] pins bn]
} -result {tiny_lna {RFIN RFOUT EN VDD VSS} 5 20 VSUB}

test sizing-ok-2 {the design's sizing file reads, with the eight ports in order} -body {
    set d [::wac::sizing::read [file join $root designs lna_core sizing.json]]
    list [dict get $d name] [dict get $d pins]
} -result {lna_core {RFIN SRC DRN RFOUT IBIAS EN VDD VSS}}

test sizing-ok-3 {just inside the limits: nf 1, a size of 1e-9 um, b 0, ng equal to nf} -body {
    set path [variant inside {"wf_um": 1.0, "nf": 20, "l_um": 0.13} \
        {"wf_um": 1e-9, "nf": 1, "ng": 1, "l_um": 0.13}]
    set d [::wac::sizing::read $path]
    set m1 [lindex [dict get $d devices] 0]
    list [dict get $m1 nf] [dict get $m1 wf_um] [dict get [lindex [dict get $d devices] 4] b]
} -result {1 1e-9 0}

# ---- missing or garbled file ----

test sizing-file-1 {a missing file fails, naming it} -body {
    set path [file join $tmp no_such_sizing.json]
    names [read_error $path] $path {no such file}
} -result 1

test sizing-file-2 {a truncated file fails as garbled JSON} -body {
    set path [file join $cases sizing_truncated.json]
    names [read_error $path] $path {garbled JSON}
} -result 1

test sizing-file-3 {a second value after the object fails as garbled JSON} -body {
    set path [file join $cases sizing_trailing_text.json]
    names [read_error $path] $path {garbled JSON}
} -result 1

test sizing-file-4 {an empty file fails as garbled JSON} -body {
    set path [file join $tmp empty.json]
    close [open $path w]
    names [read_error $path] $path {garbled JSON}
} -result 1

test sizing-file-5 {a top level that is an array fails} -body {
    set path [file join $tmp array.json]
    set chan [open $path w]; puts $chan {[1, 2]}; close $chan
    names [read_error $path] $path {top level is a JSON array}
} -result 1

test sizing-file-6 {a trailing comma fails as garbled JSON} -body {
    set path [variant comma {"b": 0} {"b": 0,}]
    names [read_error $path] $path {garbled JSON}
} -result 1

# ---- missing keys ----

test sizing-key-1 {a file without devices fails, naming the key} -body {
    set path [file join $cases sizing_no_devices.json]
    names [read_error $path] $path {missing key "devices"}
} -result 1

test sizing-key-2 {a file without name fails} -body {
    set path [variant noname {"name": "tiny_lna",} {}]
    names [read_error $path] $path {missing key "name"}
} -result 1

test sizing-key-3 {a file without pins fails} -body {
    set path [variant nopins {"pins": ["RFIN", "RFOUT", "EN", "VDD", "VSS"],} {}]
    names [read_error $path] $path {missing key "pins"}
} -result 1

test sizing-key-4 {a MOS without nf fails} -body {
    set path [variant nonf {"nf": 20, } {}]
    names [read_error $path] $path {devices\[0\] \(M1\): missing key "nf"}
} -result 1

test sizing-key-5 {a MOS without its body pin fails} -body {
    set path [variant nob {, "b": "VDD"} {}]
    names [read_error $path] $path {devices\[1\] \(MP1\).pins: missing key "b"}
} -result 1

test sizing-key-6 {an rppd without bn fails} -body {
    set path [variant nobn {, "bn": "VSUB"} {}]
    names [read_error $path] $path {devices\[4\] \(R1\).pins: missing key "bn"}
} -result 1

test sizing-key-7 {an rppd without b fails} -body {
    set path [variant nobends {, "b": 0} {}]
    names [read_error $path] $path {devices\[4\] \(R1\): missing key "b"}
} -result 1

test sizing-key-8 {a cap_cmim without l_um fails} -body {
    set path [variant nol {"w_um": 30.0, "l_um": 25.0} {"w_um": 30.0}]
    names [read_error $path] $path {devices\[2\] \(C1\): missing key "l_um"}
} -result 1

test sizing-key-9 {a device without type fails} -body {
    set path [variant notype {"name": "C2", "type": "cap_cmim",} {"name": "C2",}]
    names [read_error $path] $path {devices\[3\]: missing key "type"}
} -result 1

# ---- kit and device types ----

test sizing-type-1 {an unknown device type fails, naming it} -body {
    set path [variant badtype {"type": "rppd"} {"type": "rhigh"}]
    names [read_error $path] $path {unknown device type "rhigh"}
} -result 1

test sizing-type-2 {an unknown kit fails} -body {
    set path [variant nokit {"kit": "ihp-sg13g2"} {"kit": "nokit"}]
    names [read_error $path] $path {unknown kit "nokit"}
} -result 1

test sizing-type-3 {an unknown pin on a device fails} -body {
    set path [variant extrapin {"bot": "RFOUT"} {"bot": "RFOUT", "sub": "VSS"}]
    names [read_error $path] $path {unknown pin "sub"}
} -result 1

# ---- sizes ----

test sizing-size-1 {a finger width of 0 fails} -body {
    set path [variant wf0 {"wf_um": 1.0} {"wf_um": 0}]
    names [read_error $path] $path {devices\[0\] \(M1\).wf_um: size 0 is not above 0}
} -result 1

test sizing-size-2 {a negative gate length fails} -body {
    set path [variant lneg {"l_um": 0.2} {"l_um": -0.2}]
    names [read_error $path] $path {devices\[1\] \(MP1\).l_um: size -0.2 is not above 0}
} -result 1

test sizing-size-3 {a MIM width of 0 fails} -body {
    set path [variant cw0 {"w_um": 8.7} {"w_um": 0.0}]
    names [read_error $path] $path {devices\[3\] \(C2\).w_um: size 0.0 is not above 0}
} -result 1

test sizing-size-4 {an rppd length just below 0 fails} -body {
    set path [variant rl {"l_um": 20.0} {"l_um": -1e-9}]
    names [read_error $path] $path {devices\[4\] \(R1\).l_um: size -1e-9 is not above 0}
} -result 1

test sizing-size-5 {a size given as a string fails} -body {
    set path [variant wfstr {"wf_um": 0.5} {"wf_um": "0.5"}]
    names [read_error $path] $path {devices\[1\] \(MP1\).wf_um: "0.5" is not a finite number}
} -result 1

test sizing-size-6 {a size that overflows to infinity fails} -body {
    set path [variant wfinf {"w_um": 30.0} {"w_um": 1e400}]
    names [read_error $path] $path {devices\[2\] \(C1\).w_um: "1e400" is not a finite number}
} -result 1

test sizing-size-7 {a negative bend count fails} -body {
    set path [variant bneg {"b": 0} {"b": -1}]
    names [read_error $path] $path {devices\[4\] \(R1\).b: "-1" is not a whole number}
} -result 1

# ---- pins that are not strings ----

test sizing-pin-1 {a pin given as a number fails} -body {
    set path [variant pinnum {"g": "G1"} {"g": 1}]
    names [read_error $path] $path {devices\[0\] \(M1\).pins.g: is a JSON number, expected a string}
} -result 1

test sizing-pin-2 {a pin given as null fails} -body {
    set path [variant pinnull {"top": "RFIN"} {"top": null}]
    names [read_error $path] $path {devices\[2\] \(C1\).pins.top: is a JSON null, expected a string}
} -result 1

test sizing-pin-3 {a pin given as an array fails} -body {
    set path [variant pinlist {"m": "DRN"} {"m": ["DRN"]}]
    names [read_error $path] $path {devices\[4\] \(R1\).pins.m: is a JSON array, expected a string}
} -result 1

test sizing-pin-4 {a pin given as an object fails} -body {
    set path [variant pinobj {"s": "VDD"} {"s": {"net": "VDD"}}]
    names [read_error $path] $path {devices\[1\] \(MP1\).pins.s: is a JSON object, expected a string}
} -result 1

test sizing-pin-5 {a net name with a space fails} -body {
    set path [variant pinspace {"d": "DRN"} {"d": "DR N"}]
    names [read_error $path] $path {devices\[0\] \(M1\).pins.d: "DR N" is not a net name}
} -result 1

test sizing-pin-6 {a port given twice fails} -body {
    set path [variant port2 {"EN", "VDD"} {"EN", "EN"}]
    names [read_error $path] $path {port "EN" appears twice}
} -result 1

test sizing-pin-7 {a device name given twice fails} -body {
    set path [variant dev2 {"name": "C2"} {"name": "C1"}]
    names [read_error $path] $path {device "C1" appears twice}
} -result 1

# ---- nf and ng ----

test sizing-nf-1 {nf 0 fails} -body {
    set path [variant nf0 {"nf": 20} {"nf": 0}]
    names [read_error $path] $path {devices\[0\] \(M1\).nf: "0" is not a positive integer}
} -result 1

test sizing-nf-2 {a negative nf fails} -body {
    set path [variant nfneg {"nf": 3} {"nf": -3}]
    names [read_error $path] $path {devices\[1\] \(MP1\).nf: "-3" is not a positive integer}
} -result 1

test sizing-nf-3 {a fractional nf fails} -body {
    set path [variant nffrac {"nf": 20} {"nf": 2.5}]
    names [read_error $path] $path {nf: "2.5" is not a positive integer}
} -result 1

test sizing-nf-4 {nf written as 20.0 fails} -body {
    set path [variant nfdot {"nf": 20} {"nf": 20.0}]
    names [read_error $path] $path {nf: "20.0" is not a positive integer}
} -result 1

test sizing-nf-5 {nf given as a string fails} -body {
    set path [variant nfstr {"nf": 20} {"nf": "20"}]
    names [read_error $path] $path {nf: "20" is not a positive integer}
} -result 1

test sizing-nf-6 {ng 0 fails} -body {
    set path [variant ng0 {"nf": 20} {"nf": 20, "ng": 0}]
    names [read_error $path] $path {ng: "0" is not a positive integer}
} -result 1

test sizing-nf-7 {ng above nf fails} -body {
    set path [variant ngmore {"nf": 3} {"nf": 3, "ng": 4}]
    names [read_error $path] $path {ng 4 differs from nf 3}
} -result 1

test sizing-nf-8 {ng below nf fails} -body {
    set path [variant ngless {"nf": 3} {"nf": 3, "ng": 2}]
    names [read_error $path] $path {ng 2 differs from nf 3}
} -result 1

file delete -force $tmp
cleanupTests
