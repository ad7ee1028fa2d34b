# Tests of ::wac::benches::write_values (lib/wacsizer/benches.tcl): the values, the inductor Q
# that the sign-off benches hold, and the bias time constants with the tran bench's step window.
# A sizing request may ask for another Q (second review, case 2); the benches that signoff runs
# keep the specification's Q = 10 from network.spice whatever sizing.json says.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer sizing.tcl]
source [file join $root lib wacsizer benches.tcl]
source [file join $root lib wacsizer spice.tcl]

set design [::wac::sizing::read [file join $root designs lna_core sizing.json]]
set char_path [file join $root char sg13_lv_nmos.json]
set char [::wac::char::load $char_path]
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
    global tmp char_path
    set dir [file join $tmp $label]
    file delete -force $dir
    slurp [::wac::benches::write_values $sizing $dir $char_path]
}

# The .param names of a SPICE text, in order
proc params {text} {
    regexp -all -inline -line {^\.param\s+(\w+)} $text
}

# Writes SIZING into folder LABEL and returns the error, or "no error"
proc write_error {label sizing {char_file ""}} {
    global tmp char_path
    if {$char_file eq ""} {set char_file $char_path}
    if {[catch {::wac::benches::write_values $sizing [file join $tmp $label] $char_file} message]} {
        return $message
    }
    return "no error"
}

# ---- the values written ----

test benches-values-1 {the design's values, the time constants and the window, in that order} -body {
    set names {}
    foreach {line name} [params [written values-1 $design]] {lappend names $name}
    set names
} -result {f0 lg ls ld rg ibias tau_gate tau_mirror tau_cascode t_en_max t_window}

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

# ---- bias time constants and the step window (design review N5) ----

# The design's sizing with field KEY of device NAME set to VALUE, or the device removed when
# KEY is empty
proc with_device {name key value} {
    global design
    set sizing $design
    set devices {}
    foreach device [dict get $sizing devices] {
        if {[dict get $device name] eq $name} {
            if {$key eq ""} continue
            dict set device {*}$key $value
        }
        lappend devices $device
    }
    dict set sizing devices $devices
    return $sizing
}

# The time constant NAME of SIZING, in ns
proc tau_ns {sizing name} {
    global char
    foreach tau [::wac::benches::bias_time_constants $sizing $char] {
        if {[dict get $tau name] eq $name} {return [expr {[dict get $tau tau_s] * 1e9}]}
    }
    error "no time constant $name"
}

# The specification's t_en limit, s, from the project's copy of the limits file
set limit [::wac::benches::t_en_limit [file join $root signoff lna_core.limits.toml]]

proc window_ns {sizing} {
    global char limit
    expr {[::wac::benches::step_window [::wac::benches::bias_time_constants $sizing $char] $limit] * 1e9}
}

# The window of TAUS_NS (ns) under LIMIT_NS, ns
proc window_of {taus_ns limit_ns} {
    set taus [lmap tau $taus_ns {dict create name a tau_s [expr {$tau * 1e-9}]}]
    format %.6g [expr {[::wac::benches::step_window $taus [expr {$limit_ns * 1e-9}]] * 1e9}]
}

# Writes SIZING with the limits file tests/cases/LIMITS into folder LABEL and returns the error,
# or "no error"
proc limits_error {label sizing limits} {
    global tmp char_path root
    if {[catch {::wac::benches::write_values $sizing [file join $tmp $label] $char_path \
            [file join $root tests cases $limits]} message]} {
        return [string map [list [file join $root tests cases]/ {}] $message]
    }
    return "no error"
}

# Hand calculation from the kit facts and the characterisation's rows, the worst corner of each:
#   RB, rppd 0.5 x 20 um at res_wcs and 125 C: 286 * 20 / 0.506 * (1 + 170e-6 * 98 + 0.4e-6 * 98^2)
#     = 11304.35 * 1.020502 = 11536.1 ohm
#   1/gm of M3, 4 um at 0.3 mA (0.075 mA/um); ss rows 0.3892 and 0.4158 mS/um at 0.0741 and
#     0.0869 mA/um, log-J weight 0.0748: 0.3912 mS/um, 1.5647 mS, 639.1 ohm
#   caps on G1 at cap_wcs: CIN (900 * 1.5 + 120 * 0.04) * 1.1 = 1490.28 fF, CEX (174.24 * 1.5
#     + 52.8 * 0.04) * 1.1 = 289.82 fF; M1 40 um * 1.4659 fF/um (ff) = 58.63 fF; 1838.73 fF
#   tau_gate = 12175.2 ohm * 1838.73 fF = 22.387 ns
# Twice either part, or a part left out, moves it by 3% or more (M1's Cgg, the least); 1e-3.
test benches-tau-1 {tau_gate: RB and 1/gm3 with CIN, CEX and M1's gate, the hand calculation's 22.387 ns} -body {
    expr {abs([tau_ns $design gate] - 22.387) < 0.022}
} -result 1

# tau_mirror: 639.1 ohm * (CDBIAS (625 * 1.5 + 100 * 0.04) * 1.1 = 1035.65 fF + M3 4 um *
# 1.4659 fF/um = 5.86 fF) = 0.6656 ns
test benches-tau-2 {tau_mirror: 1/gm3 with CDBIAS and M3's gate, the hand calculation's 0.6656 ns} -body {
    expr {abs([tau_ns $design mirror] - 0.6656) < 0.0007}
} -result 1

# tau_cascode: MPSW 2615 / 2 um = 1307.5 ohm * (CDCAS, 25 x 25 um as CDBIAS, 1035.65 fF + M2 120 um and
# M4 12 um at 0.025 mA/um * 1.3749 fF/um (ff) = 181.49 fF) = 1.5914 ns
test benches-tau-3 {tau_cascode: MPSW on with CDCAS and the gates of M2 and M4, the hand calculation's 1.5914 ns} -body {
    expr {abs([tau_ns $design cascode] - 1.5914) < 0.0016}
} -result 1

test benches-window-1 {the window: six of 22.387 ns, 134.3 ns, rounded up to 140 ns} -body {
    format %.6g [window_ns $design]
} -result 140

# RB ten times longer: 115361 + 639 = 116000 ohm * 1838.73 fF = 213.29 ns; 6 x = 1279.7 ns,
# past the specification's 1 us (design review R22)
test benches-window-2 {RB ten times longer: tau_gate 213.29 ns, and the window stops at the 1 us limit} -body {
    set sizing [with_device RB l_um 200.0]
    list [expr {abs([tau_ns $sizing gate] - 213.29) < 0.21}] [format %.6g [window_ns $sizing]]
} -result {1 1000}

test benches-window-3 {the limit and the window as written into values.spice} -body {
    set text [written window-3 [with_device RB l_um 200.0]]
    regexp -line {^\.param t_en_max = (\S+)$} $text -> limit_written
    regexp -line {^\.param t_window = (\S+)$} $text -> window
    list $limit_written $window
} -result {1e-06 1e-06}

test benches-window-4 {six of exactly 20 ns is 120 ns; a hair more rounds up to 130 ns} -body {
    list [window_of 20 1000] [window_of 20.001 1000]
} -result {120 130}

test benches-window-5 {the slowest sets the window, in either order} -body {
    list [window_of {30 20} 1000] [window_of {20 30} 1000]
} -result {180 180}

# Six of 166.6666 ns is 999.9996 ns, which rounds up to the limit; six of 166.667 ns rounds past
# it to 1010 ns and is capped
test benches-window-6 {six of the slowest just inside and just past the limit} -body {
    list [window_of 164.9 1000] [window_of 166.6666 1000] [window_of 166.667 1000] [window_of 2000 1000]
} -result {990 1000 1000 1000}

test benches-window-7 {the cap is the limit given, not a number of its own} -body {
    list [window_of 200.001 500] [window_of 83.3 500]
} -result {500 500}

test benches-limit-1 {the project's limits file gives t_en at most 1 us} -body {
    format %.6g $limit
} -result 1e-06

test benches-limit-2 {a limits file of 0.5 us caps the window of RB ten times longer at 0.5 us} -body {
    set text [slurp [::wac::benches::write_values [with_device RB l_um 200.0] [file join $tmp limit-2] \
        $char_path [file join $root tests cases limits_t_en_half.toml]]]
    regexp -line {^\.param t_en_max = (\S+)$} $text -> limit_written
    regexp -line {^\.param t_window = (\S+)$} $text -> window
    list $limit_written $window
} -result {5e-07 5e-07}

test benches-limit-3 {a missing limits file fails} -body {
    string match {limits file */nothing.toml: no such file} \
        [limits_error limit-3 $design ../nothing.toml]
} -result 1

test benches-limit-4 {a limits file without, or with two, t_en rows fails} -body {
    list [limits_error limit-4a $design limits_t_en_none.toml] \
        [limits_error limit-4b $design limits_t_en_twice.toml]
} -result {{limits file limits_t_en_none.toml: no spec row of tran.t_en_us} {limits file limits_t_en_twice.toml: more than one spec row of tran.t_en_us}}

test benches-limit-5 {a t_en row in ns, with a garbled or no max, or a line that is not key = value, fails} -body {
    list [limits_error limit-5a $design limits_t_en_ns.toml] \
        [limits_error limit-5b $design limits_t_en_max_garbled.toml] \
        [limits_error limit-5c $design limits_t_en_no_max.toml] \
        [limits_error limit-5d $design limits_spec_garbled.toml] \
        [file exists [file join $tmp limit-5a]]
} -result {{limits file limits_t_en_ns.toml: the tran.t_en_us row's unit is "ns", not "us"} {limits file limits_t_en_max_garbled.toml, line 5: cannot read "max = 1 us" in a spec table} {limits file limits_t_en_no_max.toml: the tran.t_en_us row's max "" is not a number above 0} {limits file limits_spec_garbled.toml, line 8: cannot read "max" in a spec table} 0}

test benches-tau-bad-1 {no rppd on M1's gate fails} -body {
    write_error tau-bad-1 [with_device RB {} {}]
} -result {sizing of lna_core: no rppd with a pin on G1}

test benches-tau-bad-2 {two rppd on M1's gate fail} -body {
    set sizing $design
    set second [lindex [dict get [with_device RB name RB2] devices] end]
    dict lappend sizing devices $second
    write_error tau-bad-2 $sizing
} -result {sizing of lna_core: more than one rppd with a pin on G1}

test benches-tau-bad-3 {no pmos switch on the cascode gate fails} -body {
    write_error tau-bad-3 [with_device MPSW {pins d} VDD]
} -result {sizing of lna_core: no sg13_lv_pmos with d on VCAS}

test benches-tau-bad-4 {M3's gate away from the far end of RB fails} -body {
    write_error tau-bad-4 [with_device M3 {pins g} MIRD]
} -result {sizing of lna_core: the gate of M3 is not on IBIAS, the far end of RB}

test benches-tau-bad-5 {a bias current far below the characterised densities fails, naming the figure} -body {
    write_error tau-bad-5 [with_bench ibias_a 1e-9]
} -result {sizing of lna_core: gm_ms_um: J 2.5e-07 mA/um lies outside the characterised 0.00499995-0.497111 mA/um at typ}

# M2 and M4 sit at IBIAS * (W1 / W3) / W2 = IBIAS / 12 per um, the least density of the core;
# the characterisation's rows start at 0.00499995 mA/um
test benches-tau-bad-5b {M2's density just inside and just outside the characterised rows} -body {
    set edge [expr {12 * 0.00499995e-3}]
    list [write_error tau-bad-5b-in [with_bench ibias_a [expr {$edge * (1 + 1e-6)}]]] \
        [string match {*cgg_ff_um: J * mA/um lies outside the characterised 0.00499995-*} \
             [write_error tau-bad-5b-out [with_bench ibias_a [expr {$edge * (1 - 1e-6)}]]]]
} -result {{no error} 1}

test benches-tau-bad-6 {a missing, garbled or cornerless characterisation fails} -body {
    set cases [file join $root tests cases]
    list [string match {characterisation */nothing.json: cannot read:*} \
              [write_error tau-bad-6a $design [file join $tmp nothing.json]]] \
        [string match {characterisation *char_garbled.json: cannot read:*} \
              [write_error tau-bad-6b $design [file join $cases char_garbled.json]]] \
        [string match {characterisation *char_no_corners.json: no "corners"} \
              [write_error tau-bad-6c $design [file join $cases char_no_corners.json]]]
} -result {1 1 1}

test benches-tau-bad-7 {M1 missing fails, naming it} -body {
    write_error tau-bad-7 [with_device M1 {} {}]
} -result {sizing of lna_core: no device M1}

# ---- bench parasitics, one home in network.spice ----

# network.spice's text with its .param line of the inductor Q and the parasitics set to LINE
proc network_with {line} {
    global bench_dir
    regsub -line {^\.param q_ind=.*$} [slurp [file join $bench_dir network.spice]] $line text
    return $text
}

proc parasitics_of {name text} {
    global tmp
    set path [file join $tmp $name.spice]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    ::wac::benches::parasitics $path
}

test benches-parasitics-1 {the committed network.spice gives 100 fF at the pad and 50 fF at each inductor end} -body {
    ::wac::benches::parasitics
} -result {c_pad 1e-13 c_end 5e-14}

# A copy of the tool and its benches with the parasitics moved: wac_lna's network, read in a
# tclsh of its own, and ngspice on the copy's network.spice both take the new values.
test benches-parasitics-2 {120 fF and 60 fF written once in a copy reach wac_lna and the benches} -body {
    set tree [file join $tmp tree]
    file mkdir $tree
    foreach part {wacsizer.tcl lib benches} {
        file copy [file join $root $part] $tree
    }
    set network [file join $tree benches lna_core network.spice]
    set chan [open $network w]
    puts -nonewline $chan [network_with ".param q_ind=10 c_ind=60f c_pad=120f"]
    close $chan

    set script [file join $tmp network.tcl]
    set chan [open $script w]
    puts $chan "source [list [file join $tree wacsizer.tcl]]"
    puts $chan {set net [::wac::lna::Network $::wac::lna::defaults 1.0]}
    puts $chan {puts [format "%.3g %.3g" [dict get $net c_pad] [dict get $net c_end]]}
    close $chan
    set tool [exec [info nameofexecutable] $script]

    # a stub core: the network's capacitors alone decide what ngspice reports
    set run [file join $tmp parasitics_run]
    ::wac::spice::rundir $run
    set deck [file join $run stub.sp]
    set chan [open $deck w]
    puts $chan "* bench network with a stub core"
    puts $chan ".include [file join $tree benches lna_core values.spice]"
    puts $chan ".param vdd=1.2"
    puts $chan ".subckt lna_core rfin src drn rfout ibias en vdd vss"
    puts $chan "R1 rfin vss 1k\nR2 src vss 1k\nR3 drn vss 1k\nR4 rfout vss 1k\nR5 ibias vss 1k\nR6 en vss 1k"
    puts $chan ".ends"
    puts $chan ".include $network"
    puts $chan ".control\nop\necho wac: c_pad = \$&@cpad\[capacitance\]\necho wac: c_lg_a = \$&@clg_a\[capacitance\]\necho wac: c_ld_b = \$&@cld_b\[capacitance\]\necho wac: end = 1\nquit\n.endc\n.end"
    close $chan
    set job [lindex [::wac::spice::run [list [list $run $deck]]] 0]
    set figures [::wac::spice::parse [dict get $job output] [dict get $job errors] stub]
    list $tool [lmap key {c_pad c_lg_a c_ld_b} {format %.3g [dict get $figures $key]}]
} -result {{1.2e-13 6e-14} {1.2e-13 6e-14 6e-14}}

test benches-parasitics-3 {a missing network file fails} -body {
    ::wac::benches::parasitics [file join $tmp no_network.spice]
} -returnCodes error -match glob -result {bench network */no_network.spice: can't be read}

test benches-parasitics-4 {a network without c_pad, or without c_ind, fails} -body {
    list [catch {parasitics_of p4a [network_with ".param q_ind=10 c_ind=50f"]} a] $a \
        [catch {parasitics_of p4b [network_with ".param q_ind=10 c_pad=100f"]} b] $b
} -match glob -result {1 {bench network */p4a.spice: no .param c_pad} 1 {bench network */p4b.spice: no .param c_ind}}

test benches-parasitics-5 {a garbled, zero, braced or unit-suffixed value fails} -body {
    lmap value {abc 0 {{100f}} 100fF -50f} {
        catch {parasitics_of p5 [network_with ".param q_ind=10 c_ind=50f c_pad=$value"]} message
        regsub {^bench network \S+: } $message {}
    }
} -result {{c_pad = "abc" is not a number above 0} {c_pad = "0" is not a number above 0} {c_pad = "{100f}" is not a number above 0} {c_pad = "100fF" is not a number above 0} {c_pad = "-50f" is not a number above 0}}

test benches-parasitics-6 {c_pad set twice fails, even to the same value} -body {
    parasitics_of p6 [network_with ".param q_ind=10 c_ind=50f c_pad=100f\n.param C_PAD=100f"]
} -returnCodes error -match glob -result {bench network */p6.spice: c_pad is set twice}

test benches-parasitics-7 {plain numbers, exponents and SI suffixes read alike} -body {
    lmap value {1e-13 100f 0.1p 1.0E-13 100F} {
        format %.4g [dict get [parasitics_of p7 [network_with ".param q_ind=10 c_ind=50f c_pad=$value"]] c_pad]
    }
} -result {1e-13 1e-13 1e-13 1e-13 1e-13}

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
