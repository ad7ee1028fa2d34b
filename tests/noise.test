# Tests of lib/wacsizer/noise.tcl: the noise factor at T0 = 290 K and Lane's fit.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer spice.tcl]
source [file join $root lib wacsizer noise.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_noise_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc near {a b tol} {
    expr {abs($a - $b) <= $tol * abs($b)}
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

# ---- the noise factor ----

# Hand calculation: 4 k T0 = 4 * 1.380649e-23 * 290 = 1.601553e-20 V^2/Hz/ohm; at 50 ohm the
# source gives 8.007764e-19 V^2/Hz, so inoise = sqrt(8.007764e-19) = 8.948611e-10 V/sqrt(Hz)
# adds as much again: F = 2 (3.0103 dB). At 317 K (design review R6) it would read 1.915.
test noise-factor-1 {inoise equal to a 50 ohm source at 290 K gives F = 2} -body {
    set f [::wac::noise::factor 8.948611e-10 50]
    list [near $f 2.0 1e-6] [format %.4f [::wac::noise::nf_db $f]]
} -result {1 3.0103}

test noise-factor-2 {a negative or garbled inoise fails} -body {
    list [error_of {::wac::noise::factor -1e-9 50}] [error_of {::wac::noise::factor 1e-9x 50}]
} -result {{input noise "-1e-9" is not a finite number at or above 0} {input noise "1e-9x" is not a finite number at or above 0}}

test noise-factor-3 {a source resistance at 0 fails} -body {
    error_of {::wac::noise::factor 1e-9 0}
} -result {source resistance "0" is not a finite number above 0}

test noise-factor-4 {NF of a factor below 1 fails} -body {
    error_of {::wac::noise::nf_db 0.99}
} -result {noise factor "0.99" is not a finite number at or above 1}

# ---- Lane's fit ----

# Synthetic data from known parameters: Fmin 1.05 (0.2119 dB), Rn 200 ohm, ZSOPT 1300 +
# j4500 ohm, the sizes of a 10 x 1 um device at 2.44 GHz.
set known {fmin 1.05 rn 200.0 rsopt 1300.0 xsopt 4500.0}
proc synthetic {impedances} {
    global known
    lmap {r x} $impedances {list $r $x [::wac::noise::factor_at $known $r $x]}
}
set six {500 1000 1000 2000 2000 1000 1000 4000 3000 3000 650 9000}

test noise-fit-1 {the fit recovers known noise parameters from six impedances} -body {
    set p [::wac::noise::fit [synthetic $six]]
    list [near [dict get $p fmin] 1.05 1e-9] [near [dict get $p rn] 200.0 1e-9] \
        [near [dict get $p rsopt] 1300.0 1e-9] [near [dict get $p xsopt] 4500.0 1e-9] \
        [expr {[dict get $p rms_db] < 1e-9}]
} -result {1 1 1 1 1}

test noise-fit-2 {four impedances are enough; the order of the points does not matter} -body {
    set four [lrange $six 0 7]
    set a [::wac::noise::fit [synthetic $four]]
    set b [::wac::noise::fit [lreverse [synthetic $four]]]
    list [near [dict get $a rsopt] 1300.0 1e-9] [near [dict get $b rsopt] [dict get $a rsopt] 1e-12]
} -result {1 1}

test noise-fit-3 {a capacitive optimum comes out negative} -body {
    set known {fmin 1.1 rn 50.0 rsopt 40.0 xsopt -30.0}
    set p [::wac::noise::fit [synthetic {20 -10 40 -60 80 0 30 -30 60 20}]]
    set known {fmin 1.05 rn 200.0 rsopt 1300.0 xsopt 4500.0}
    list [near [dict get $p xsopt] -30.0 1e-9] [near [dict get $p rsopt] 40.0 1e-9]
} -result {1 1}

test noise-fit-4 {fewer than four points fail} -body {
    error_of {::wac::noise::fit [synthetic [lrange $six 0 5]]}
} -result {the noise fit needs 4 or more source impedances, got 3}

test noise-fit-5 {points that do not fix the form fail} -body {
    error_of {::wac::noise::fit [synthetic {1000 1000 1000 1000 1000 1000 1000 1000 1000 1000}]}
} -result {the noise points do not fix the fit (the impedances are degenerate)}

test noise-fit-6 {a garbled point fails} -body {
    error_of {::wac::noise::fit {{500 1000 1.2} {1000 2000 1.1} {2000 1000 nan} {1000 4000 1.05}}}
} -result {noise point "2000 1000 nan" holds a value that is not a finite number}

test noise-fit-7 {a point of two numbers fails} -body {
    error_of {::wac::noise::fit {{500 1000 1.2} {1000 2000} {2000 1000 1.1} {1000 4000 1.05}}}
} -result {noise point "1000 2000" is not {R X F}}

test noise-fit-8 {data that no passive two-port makes fail rather than give a number} -body {
    # F falls as the impedance moves anywhere from the first point: Si < 0
    error_of {::wac::noise::fit {{1000 1000 3.0} {2000 1000 1.2} {1000 2000 1.2} {500 500 1.2} {3000 3000 1.2}}}
} -match glob -result {the noise fit gives*}

# ---- a matched attenuator in ngspice (design review R6) ----

# A pi attenuator of power loss L = 2 (3.01 dB) between 50 ohm ports: shunt arms
# 50 (K+1)/(K-1) = 291.42 ohm and series arm 50 (K^2-1)/(2K) = 17.678 ohm, K = sqrt(2).
# Source and load are noiseless, the attenuator at the circuit temperature T; its noise
# factor is F = 1 + (L - 1) T / 290: 1.8038 at -40 C, 2.0350 at 27 C, 2.2350 at 85 C.
# A noise temperature of 317 K (the instance-temp fault of R6) would read 2.0931 at each.
proc attenuator_factor {celsius} {
    global tmp
    set dir [::wac::spice::rundir [file join $tmp att_$celsius]]
    set chan [open [file join $dir att.sp] w]
    puts $chan "* matched pi attenuator, L = 2, at $celsius C
.temp $celsius
Vsig sig 0 dc 0 ac 1
Rs sig in 50 noisy=0
R1 in 0 291.4214
R2 in out 17.67767
R3 out 0 291.4214
RL out 0 50 noisy=0
.control
noise v(out) vsig lin 1 2.44e9 2.44e9
let v = inoise_spectrum
echo \"wac: inoise = \$&v\"
echo \"wac: end = 1\"
.endc
.end"
    close $chan
    set run [lindex [::wac::spice::run [list [list $dir att.sp]]] 0]
    set figures [::wac::spice::parse [dict get $run output] [dict get $run errors] att]
    return [::wac::noise::factor [dict get $figures inoise] 50]
}

test noise-attenuator-1 {F of a matched 3 dB attenuator follows 1 + (L-1) T/290 at -40, 27 and 85 C} -body {
    lmap celsius {-40 27 85} {
        set expected [expr {1.0 + (2.0 - 1.0) * ($celsius + 273.15) / 290.0}]
        set f [attenuator_factor $celsius]
        list $celsius [near $f $expected 2e-3]
    }
} -result {{-40 1} {27 1} {85 1}}

file delete -force $tmp
cleanupTests
