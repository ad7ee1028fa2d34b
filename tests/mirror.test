# Tests of wac_lna's IDD mismatch estimate (MirrorSigma in lib/wacsizer/lna_check.tcl) against a
# second simulation: lna_core's bias mirror and core at DC with the kit's mismatch models, 30
# samples of fixed seed, one ngspice process each. The spread of the core current over its mean
# must agree with the estimate within 35%, and the mean with the run without mismatch within 1%.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wacsizer.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_mirror_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

# ---- the two points ----

# Point 1 is wac_lna's pick for 3 mA at 1.2 V and 2.44 GHz, typ, whose core draws 2.915 mA;
# point 2 is the first cut's 1:10 mirror, whose core draws 10 times its 0.3 mA IBIAS.
set points {
    tool {nf1 35 nf2 105 nf3 1 nf4 3 wf 1.0 l 0.13 ibias 84.4e-6 icore 2.915e-3 first_seed 1}
    first_cut {nf1 40 nf2 120 nf3 4 nf4 12 wf 1.0 l 0.13 ibias 0.3e-3 icore 3.0e-3 first_seed 31}
}
set samples 30
set batch 3
set spread_tolerance 0.35
set mean_tolerance 0.01
set typ [dict get [::wac::kit::limits_corners [file join $root signoff lna_core.limits.toml]] typ]

# the design as MirrorSigma reads it
proc design_of {point} {
    dict with point {}
    return [dict create nf1 $nf1 nf2 $nf2 wf $wf \
        mirror [dict create nf3 $nf3 nf4 $nf4 wf3 $wf ratio [expr {double($nf1) / $nf3}]]]
}

proc estimate {point} {
    global root
    set data [::wac::lna::LoadChar [file join $root char sg13_lv_nmos.json]]
    set j [expr {[dict get $point icore] * 1e3 / ([dict get $point nf1] * [dict get $point wf])}]
    set at [::wac::lna::At $data typ 2.44e9 $j]
    return [::wac::lna::MirrorSigma [design_of $point] $at [dict get $point l]]
}

# ---- the deck ----

# M3 and M4 are the mirror's diode and replica cascode, M1 and M2 the core, with VCAS at VDD as
# the enable switch holds it and the series loss of LS (1.3 ohm) and LD (7.6 ohm). SECTION is
# mos_tt_mismatch for a sample and mos_tt for the nominal run; SEED goes to `.option seed`,
# which ngspice 45 applies before it draws the agauss terms (a `set rndseed` in .spiceinit
# is not: two runs of one rndseed differ).
proc mirror_deck {point section seed} {
    global typ
    dict with point {}
    set lines [list "* mirror.test: lna_core's bias mirror and core at DC, $section" \
        ".lib cornerMOSlv.lib $section" ".lib cornerRES.lib res_typ" ".temp [dict get $typ temp]"]
    if {$seed ne ""} {lappend lines ".option seed=$seed"}

    # IBIAS and G1 see only gates and an M4 that is off at the first iteration: without a
    # nodeset ngspice warns of a singular matrix there, which spice::parse refuses.
    lappend lines ".nodeset v(IBIAS)=0.6 v(G1)=0.6"

    foreach {name pins nf} [list M1 {MID G1 SRC} $nf1 M2 {DRN VCAS MID} $nf2 M3 {MIRD IBIAS 0} $nf3 M4 {IBIAS VCAS MIRD} $nf4] {
        lappend lines [format "X%s %s 0 sg13_lv_nmos w=%gu l=%gu ng=%d m=1" $name [join $pins] [expr {$nf * $wf}] $l $nf]
    }
    lappend lines \
        "XRB IBIAS G1 0 rppd w=0.5e-6 l=20e-6 m=1 b=0" \
        "RLS SRC 0 1.3" \
        "RLD VDD DRN 7.6" \
        "VDD VDD 0 dc [dict get $typ vdd]" \
        "VCAS VCAS 0 dc [dict get $typ vdd]" \
        "IB 0 IBIAS dc $ibias" \
        ".control" \
        "op" \
        "let i = -i(vdd)" \
        {echo "wac: icore = $&i"} \
        {echo "wac: end = 1"} \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# ---- runs and reader ----

# The core current of one run of spice::run; a failed run, or output without one finite
# core current and the end mark, is an error.
proc core_current {result label} {
    if {[dict get $result status] != 0} {
        error "$label: ngspice exited with status [dict get $result status]"
    }
    set figures [::wac::spice::parse [dict get $result output] [dict get $result errors] $label]
    if {![dict exists $figures icore]} {
        error "$label: no core current in the output"
    }
    set i [dict get $figures icore]
    if {!($i > 0)} {
        error "$label: core current $i A is not positive"
    }
    return $i
}

# Runs JOBS (name, deck text) three at a time, each in its own run folder under tmp, and
# returns the core currents in order.
proc run_decks {jobs} {
    global tmp batch
    set out {}
    for {set k 0} {$k < [llength $jobs]} {incr k $batch} {
        set chunk {}
        foreach {name deck} [concat {*}[lrange $jobs $k [expr {$k + $batch - 1}]]] {
            set dir [::wac::spice::rundir [file join $tmp $name]]
            set chan [open [file join $dir mirror.sp] w]
            puts -nonewline $chan $deck
            close $chan
            lappend chunk [list $dir mirror.sp]
        }
        foreach result [::wac::spice::run $chunk] {
            lappend out [core_current $result [file tail [dict get $result dir]]]
        }
    }
    return $out
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample standard deviation, n - 1
proc deviation {values} {
    set m [mean $values]
    set sum 0.0
    foreach v $values {set sum [expr {$sum + ($v - $m) ** 2}]}
    expr {sqrt($sum / ([llength $values] - 1))}
}

proc agrees {simulated estimated tolerance} {
    expr {abs($simulated / $estimated - 1.0) <= $tolerance}
}

# the nominal run and the samples of each point
set started [clock milliseconds]
foreach {name point} $points {
    set jobs [list [list ${name}_nominal [mirror_deck $point mos_tt ""]]]
    set seeds {}
    for {set k 0} {$k < $samples} {incr k} {
        set seed [expr {[dict get $point first_seed] + $k}]
        lappend seeds $seed
        lappend jobs [list ${name}_seed$seed [mirror_deck $point mos_tt_mismatch $seed]]
    }
    if {[catch {run_decks $jobs} currents]} {
        set runs($name) [dict create error $currents]
        continue
    }
    set values [lrange $currents 1 end]
    set runs($name) [dict create nominal [lindex $currents 0] seeds $seeds values $values \
        mean [mean $values] sigma [expr {[deviation $values] / [mean $values]}] estimate [estimate $point]]
    puts [format "mirror.test: %s: nominal %.4f mA, mean %.4f mA, sigma %.2f%% simulated, %.2f%% estimated" \
        $name [expr {[lindex $currents 0] * 1e3}] [expr {[dict get $runs($name) mean] * 1e3}] \
        [expr {[dict get $runs($name) sigma] * 100}] [expr {[dict get $runs($name) estimate] * 100}]]
}
puts [format "mirror.test: %d ngspice runs in %.1f s" [expr {2 * ($samples + 1)}] [expr {([clock milliseconds] - $started) / 1000.0}]]

# a point's figures, or its run's error
proc figures {name} {
    global runs
    if {[dict exists $runs($name) error]} {error [dict get $runs($name) error]}
    return $runs($name)
}

# ---- the comparison and the reader ----

test mirror-agree-1 {35% either way holds, just past it and a factor of 2 do not} -body {
    lmap ratio {1.349 1.351 0.651 0.649 2.0 0.5} {agrees [expr {$ratio * 0.06}] 0.06 $spread_tolerance}
} -result {1 0 1 0 0 0}

test mirror-reader-1 {a missing, garbled, cut or failed sample fails the reader} -body {
    set good "Note: op\nwac: icore = 2.93e-03\nwac: end = 1\n"
    set cases [list \
        [dict create status 0 output "" errors ""] \
        [dict create status 0 output "wac: icore 2.93e-03\nwac: end = 1\n" errors ""] \
        [dict create status 0 output "wac: icore = 2.93e-03mA\nwac: end = 1\n" errors ""] \
        [dict create status 0 output "wac: icore = nan\nwac: end = 1\n" errors ""] \
        [dict create status 0 output "wac: icore = 2.93e-03\n" errors ""] \
        [dict create status 0 output "wac: end = 1\n" errors ""] \
        [dict create status 1 output $good errors ""] \
        [dict create status 0 output $good errors ""]]
    lmap result $cases {error_of {core_current $result s}}
} -result {{s: the run stopped before its last figure (no "wac: end = 1" line)} {s: unparsed data line "wac: icore 2.93e-03" (line 1)} {s: icore is "2.93e-03mA", not a finite number (line 1)} {s: icore is "nan", not a finite number (line 1)} {s: the run stopped before its last figure (no "wac: end = 1" line)} {s: no core current in the output} {s: ngspice exited with status 1} {no error}}

test mirror-reader-2 {a sample whose deck is missing fails the run, not skipped} -body {
    set dir [::wac::spice::rundir [file join $tmp nodeck]]
    set result [lindex [::wac::spice::run [list [list $dir mirror.sp]]] 0]
    error_of {core_current $result nodeck}
} -result {nodeck: ngspice exited with status 1}

# ---- seeds ----

test mirror-seed-1 {one seed repeats in a second process, the next seed differs} -body {
    set point [dict get $points tool]
    set f [figures tool]
    set again [run_decks [list [list tool_again [mirror_deck $point mos_tt_mismatch [lindex [dict get $f seeds] 0]]]]]
    list [expr {[lindex $again 0] == [lindex [dict get $f values] 0]}] [expr {[lindex [dict get $f values] 0] != [lindex [dict get $f values] 1]}] \
        [llength [lsort -unique -real [dict get $f values]]]
} -result {1 1 30}

# ---- the two points ----

test mirror-sigma-1 {wac_lna's pick: the core current's spread over its mean within 35% of MirrorSigma, not of twice or half it} -body {
    set f [figures tool]
    lmap scale {1 2 0.5} {agrees [dict get $f sigma] [expr {$scale * [dict get $f estimate]}] $spread_tolerance}
} -result {1 0 0}

test mirror-mean-1 {wac_lna's pick: the mean core current within 1% of the run without mismatch} -body {
    set f [figures tool]
    agrees [dict get $f mean] [dict get $f nominal] $mean_tolerance
} -result 1

test mirror-sigma-2 {the first cut's mirror: the spread over its mean within 35% of MirrorSigma, not of twice or half it} -body {
    set f [figures first_cut]
    lmap scale {1 2 0.5} {agrees [dict get $f sigma] [expr {$scale * [dict get $f estimate]}] $spread_tolerance}
} -result {1 0 0}

test mirror-mean-2 {the first cut's mirror: the mean core current within 1% of the run without mismatch} -body {
    set f [figures first_cut]
    agrees [dict get $f mean] [dict get $f nominal] $mean_tolerance
} -result 1

file delete -force $tmp
cleanupTests
