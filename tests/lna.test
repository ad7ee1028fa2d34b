# Tests of lib/wacsizer/lna.tcl: the pickers, the noise match with Cex, the network algebra,
# bad requests, and one wac_lna run of the user's request checked against hand calculations
# and second simulations.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wacsizer.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_lna_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc near {a b tol} {
    expr {abs($a - $b) <= $tol * abs($b)}
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# ---- pickers ----

test lna-wf-1 {step 2: the width with both the greatest fMAX and the least NFmin, in both orders} -body {
    set a [::wac::lna::PickWf {{wf_um 1.0 fmax_ghz 70 nfmin_db 0.08} {wf_um 2.0 fmax_ghz 64 nfmin_db 0.09}}]
    set b [::wac::lna::PickWf {{wf_um 1.0 fmax_ghz 64 nfmin_db 0.09} {wf_um 2.0 fmax_ghz 70 nfmin_db 0.08}}]
    list [lindex $a 0] [lindex $b 0]
} -result {1.0 2.0}

test lna-wf-2 {step 2: when the figures disagree, the default width stays} -body {
    set a [::wac::lna::PickWf {{wf_um 1.0 fmax_ghz 70 nfmin_db 0.09} {wf_um 2.0 fmax_ghz 64 nfmin_db 0.08}}]
    set b [::wac::lna::PickWf {{wf_um 1.0 fmax_ghz 64 nfmin_db 0.08} {wf_um 2.0 fmax_ghz 70 nfmin_db 0.09}}]
    list [lindex $a 0] [lindex $b 0] [string match "*default 1 um*" [lindex $a 1]]
} -result {1.0 1.0 1}

test lna-lm-1 {step 3: LM is kept at 0.5 dB or more either way, omitted below} -body {
    lmap delta {0.49 0.51 -0.49 -0.51 0.5} {::wac::lna::KeepLm $delta}
} -result {0 1 0 1 1}

test lna-greatest-1 {the greatest value, unequal values in both orders} -body {
    list [::wac::lna::Greatest {-12 -9 -15}] [::wac::lna::Greatest {-15 -9 -12}] [::wac::lna::Greatest {-9 -12 -15}] \
        [error_of {::wac::lna::Greatest {}}]
} -result {1 1 0 {wac_lna: no values to pick the greatest of}}

test lna-headroom-1 {headroom: a case just inside and just outside VGS2 + VDSsat1 + 50 mV <= VDD} -body {
    list [::wac::lna::HeadroomHolds 0.70 0.39 1.1401] [::wac::lna::HeadroomHolds 0.70 0.39 1.1399]
} -result {1 0}

test lna-headroom-2 {headroom: the narrowest M2 that holds, the first one too; none fails in the caller} -body {
    list [::wac::lna::FirstHolding {0 0 1 1}] [::wac::lna::FirstHolding {0 1 0 1}] [::wac::lna::FirstHolding {0 0 0}] \
        [::wac::lna::FirstHolding {1 0 1}] [::wac::lna::FirstHolding {1 1}]
} -result {2 1 -1 0 0}

test lna-s11-1 {the S11 rule alone: -10.01 dB holds, -9.99 dB does not, at any corner} -body {
    list [::wac::lna::S11Holds {-10.01}] [::wac::lna::S11Holds {-9.99}] [::wac::lna::S11Holds {-10.0}] \
        [::wac::lna::S11Holds {-20 -10.01 -15}] [::wac::lna::S11Holds {-20 -9.99 -15}] [::wac::lna::S11Holds {-9.99 -20 -15}] \
        [::wac::lna::S11Holds {-20 -15 -9.99}] [::wac::lna::S11Holds {-20 nan -15}]
} -result {1 0 1 1 0 0 0 0}

test lna-edge-1 {a bisection 0.2989 V from its centre passes, 0.2991 V fails, on either side} -body {
    list [error_of {::wac::lna::EdgeCheck 1.1989 0.9 t}] [error_of {::wac::lna::EdgeCheck 0.6011 0.9 t}] \
        [error_of {::wac::lna::EdgeCheck 1.1991 0.9 t}] [error_of {::wac::lna::EdgeCheck 0.6009 0.9 t}]
} -result {{no error} {no error} {wac_lna: t: no gate voltage within 0.3 V of 0.9 V gives the current; the bisection ends at 1.1991 V} {wac_lna: t: no gate voltage within 0.3 V of 0.9 V gives the current; the bisection ends at 0.6009 V}}

# The refusal of R17. At the tool's own widening limit (four times) even a 0.9 V request,
# the lowest that wac_lna takes, is sized at 3 mA (doc/lna_study.md), so this test narrows
# the limit to 1.25 times: the 0.9 V request is then refused, naming the least supply X for
# the core current; a request 5 mV above X holds, one 5 mV below is refused. Steps 1-4 run
# once each on the committed characterisation at 0.45 V.
proc headroom_at {vdd} {
    global tmp
    set opts [::wac::lna::Options [list -vdd $vdd -out [file join $tmp refuse]]]
    file mkdir [file join $tmp refuse]
    set base [::wac::spice::scratch [file join $tmp refuse]]
    set state [::wac::lna::Pass $opts [::wac::lna::Corners $vdd] [expr {3e-3 * 20 / 21.0}] \
        [file join $tmp refuse char] $base 0.45]
    return [dict get $state headroom]
}

test lna-headroom-3 {a request past the widening limit is refused, naming the least supply; 5 mV above it holds} -body {
    set saved $::wac::lna::m1_widths
    set ::wac::lna::m1_widths {1.25}
    try {
        set message [error_of {headroom_at 0.9}]
        set named ""
        regexp {fits from a supply of about ([0-9.]+) V up} $message -> named
        set above [headroom_at [expr {$named + 0.005}]]
        set below [error_of {headroom_at [expr {$named - 0.005}]}]
    } finally {
        set ::wac::lna::m1_widths $saved
    }
    list [string match "wac_lna: step 4: no M1 up to 1.25 times its width at J_OPT *" $message] \
        [expr {$named > 0.9 && $named < 1.2}] [llength [dict get $above widened]] \
        [dict get [lindex [dict get $above widened] end] holds] [string match "*fits from a supply of about*" $below]
} -result {1 1 1 1 1}

# ---- M1's VDS loop (design review R18) ----

# A stand-in for one pass of steps 1-4: M1's VDS in the circuit sized on the characterisation
# at VDS, read from the table MEASURED (characterisation VDS -> vds1).
proc vds_pass {measured vds} {
    set key [format %.2f $vds]
    if {![dict exists $measured $key]} {error "no pass at $key V"}
    return [dict create vds1 [dict get $measured $key] tag $key]
}

test lna-vds-1 {the loop moves to the nearest 50 mV point and ends where it stands} -body {
    set loop [::wac::lna::SettleVds 0.45 [list vds_pass {0.45 0.512 0.50 0.508}]]
    list [dict get $loop vds] [dict get $loop state tag] [llength [dict get $loop notes]]
} -result {0.5 0.50 1}

test lna-vds-2 {a two-cycle ends on the point nearer the mean of its two VDS, in both orders} -body {
    # 0.526 at 0.50 V and 0.519 at 0.55 V: mean 0.5225, nearer 0.50 V
    set a [::wac::lna::SettleVds 0.50 [list vds_pass {0.50 0.526 0.55 0.519}]]
    set b [::wac::lna::SettleVds 0.55 [list vds_pass {0.50 0.526 0.55 0.519}]]
    # 0.531 at 0.50 V and 0.528 at 0.55 V: mean 0.5295, nearer 0.55 V
    set c [::wac::lna::SettleVds 0.50 [list vds_pass {0.50 0.531 0.55 0.528}]]
    set d [::wac::lna::SettleVds 0.55 [list vds_pass {0.50 0.531 0.55 0.528}]]
    list [dict get $a vds] [dict get $b vds] [dict get $c vds] [dict get $d vds] \
        [dict get $a state tag] [dict get $c state tag] \
        [string match "*cycles between the characterisations at 0.50 and 0.55 V*kept 0.50 V*" [lindex [dict get $a notes] end]]
} -result {0.5 0.5 0.55 0.55 0.50 0.55 1}

test lna-vds-3 {settling on the fourth pass ends; a walk that needs a fifth fails} -body {
    set ok [::wac::lna::SettleVds 0.45 [list vds_pass {0.45 0.49 0.50 0.54 0.55 0.59 0.60 0.61}]]
    list [dict get $ok vds] \
        [error_of {::wac::lna::SettleVds 0.45 [list vds_pass {0.45 0.49 0.50 0.54 0.55 0.59 0.60 0.64}]}]
} -result {0.6 {wac_lna: M1's VDS does not settle: VDS1 0.64 V after 4 characterisations at 0.45, 0.50, 0.55, 0.60 V, with no cycle}}

proc cex_rows {nfs {passes ""}} {
    set rows {}
    set k 0
    foreach nf $nfs {
        set pass [expr {$passes eq "" ? 1 : [lindex $passes $k]}]
        lappend rows [dict create cex_f [expr {($k + 1) * 50e-15}] nf_ss_db $nf pass $pass]
        incr k
    }
    return $rows
}

test lna-cex-1 {step 4: the least NF at ss, unequal values in both orders} -body {
    list [::wac::lna::PickCex [cex_rows {4.0 3.6 3.7 3.9 4.2}]] [::wac::lna::PickCex [cex_rows {4.2 3.9 3.7 3.6 4.0}]]
} -result {1 3}

test lna-cex-2 {step 4: a design that misses S11 is never picked} -body {
    ::wac::lna::PickCex [cex_rows {4.0 3.5 3.6 3.7 4.2} {1 0 1 1 1}]
} -result {2}

test lna-cex-3 {step 4: the least NF on either end of the Cex grid fails} -body {
    list [error_of {::wac::lna::PickCex [cex_rows {3.5 3.6 3.7}]}] [error_of {::wac::lna::PickCex [cex_rows {3.9 3.6 3.5}]}]
} -result {{wac_lna: step 4: the least NF at ss lies on the Cex grid's first point (50 fF); widen the grid} {wac_lna: step 4: the least NF at ss lies on the Cex grid's last point (150 fF); widen the grid}}

test lna-cex-4 {step 4: no design that holds S11 fails} -body {
    error_of {::wac::lna::PickCex [cex_rows {3.5 3.6 3.7} {0 0 0}]}
} -result {wac_lna: step 4: no Cex of the grid holds S11 <= -10 dB over the band at every corner}

test lna-crossing-1 {fT at |h21| = 1 on a 20 dB/decade roll-off: |h21| = 50 GHz / f} -body {
    set freqs {}
    for {set k 0} {$k <= 60} {incr k} {lappend freqs [expr {1e9 * pow(10.0, $k / 20.0)}]}
    set mags [lmap f $freqs {expr {50e9 / $f}}]
    format %.6g [::wac::lna::CrossingFt $freqs $mags test]
} -result {5e+10}

test lna-crossing-2 {no crossing, or none to start from, fails} -body {
    list [error_of {::wac::lna::CrossingFt {1e9 2e9 4e9} {3 2 1.5} t}] [error_of {::wac::lna::CrossingFt {1e9 2e9} {0.9 0.5} t}]
} -result {{wac_lna: t: |h21| stays above 1 up to 4e+09 Hz} {wac_lna: t: |h21| is at or below 1 at the sweep's first point}}

# ---- MIM and network algebra ----

test lna-mim-1 {cap_cmim: 10 um square is 150 fF of area and 1.6 fF of perimeter; the side back from C} -body {
    list [format %.4g [::wac::lna::MimCap 10.0]] [format %.4g [::wac::lna::MimCap 10.0 wcs]] \
        [::wac::lna::MimSide 151.6e-15] [::wac::lna::MimSide 260e-15]
} -result {1.516e-13 1.666e-13 10.0 13.1}

# Two ports, Y = [[2 1] [1 3]] mS, port 2 loaded with 1 mS: y11' = 2 - 1*1/(3 + 1) = 1.75 mS.
test lna-terminate-1 {terminating a port of a Y matrix} -body {
    set y [dict create 1,1 [::wac::lna::Cx 2e-3] 1,2 [::wac::lna::Cx 1e-3] 2,1 [::wac::lna::Cx 1e-3] 2,2 [::wac::lna::Cx 3e-3]]
    set out [::wac::lna::Terminate $y {1 2} 2 [::wac::lna::Cx 1e-3]]
    list [dict keys $out] [format %.6g [::wac::lna::Re [dict get $out 1,1]]]
} -result {1,1 0.00175}

# A lossless L (Q huge) seen from RFIN back to a 50 ohm source with no caps and RG = 0 is
# 50 + jwL: Yback = 1/(50 + j*2*pi*1e9*8e-9) = 1/(50 + j50.27).
test lna-yback-1 {the source side of the bench network, reduced to a hand case} -body {
    set net [dict create w [expr {2 * acos(-1.0) * 1e9}] w0 [expr {2 * acos(-1.0) * 1e9}] q 1e12 z0 50.0 \
        c_end 0.0 c_pad 0.0 rg 0.0]
    set z [::wac::lna::Inv [::wac::lna::Yback 8e-9 $net]]
    list [format %.4f [::wac::lna::Re $z]] [format %.4f [::wac::lna::Im $z]]
} -result {50.0000 50.2655}

# ---- the noise match with Cex ----

# Noise parameters at 2.44 GHz, tt, 27 C, by a .noise fit of each device of DEVICES, a dict
# TAG -> dict w_um nf vgs vds cex points: the device with an ideal capacitance CEX (F, 0 for
# none) from gate to source, driven from six noiseless source impedances POINTS {R X} (X > 0,
# by an inductor). Returns TAG -> the fit of ::wac::noise::fit.
proc noise_fit {label devices} {
    global tmp
    set f 2.44e9
    set lines [list "* wac_lna test: noise parameters by a .noise fit ($label)" \
        ".lib cornerMOSlv.lib mos_tt" ".temp 27"]
    dict for {tag d} $devices {
        dict with d {}
        lappend lines "X$tag d$tag g$tag 0 0 sg13_lv_nmos w=${w_um}u l=0.13u ng=$nf" \
            "Vsig$tag s$tag 0 dc $vgs ac 1" "Rsig$tag s$tag x$tag 100 noisy=0" "Lsig$tag x$tag g$tag 10n" \
            "Vd$tag d$tag 0 dc $vds" "H$tag out$tag 0 Vd$tag 1"
        if {$cex > 0} {lappend lines "Cex$tag g$tag 0 $cex"}
    }
    lappend lines ".control"
    dict for {tag d} $devices {
        set k 0
        foreach point [dict get $d points] {
            lassign $point r x
            lappend lines "alter rsig$tag = $r" "alter lsig$tag = [expr {$x / (2 * acos(-1.0) * $f)}]" \
                "noise v(out$tag) vsig$tag lin 1 $f $f" "let v = inoise_spectrum" \
                "echo \"wac: in_$tag\[$k\] = \$&v\"" "setplot const" "destroy all"
            incr k
        }
    }
    lappend lines "echo \"wac: end = 1\"" ".endc" ".end"
    set dir [::wac::spice::rundir [file join $tmp $label]]
    set chan [open [file join $dir deck.sp] w]
    puts $chan [join $lines \n]
    close $chan
    set run [lindex [::wac::spice::run [list [list $dir deck.sp]]] 0]
    set figures [::wac::spice::parse [dict get $run output] [dict get $run errors] $label]
    set fits [dict create]
    dict for {tag d} $devices {
        set fit_points {}
        set k 0
        foreach point [dict get $d points] {
            lassign $point r x
            lappend fit_points [list $r $x [::wac::noise::factor [dict get $figures "in_$tag\[$k\]"] $r]]
            incr k
        }
        dict set fits $tag [::wac::noise::fit $fit_points]
    }
    return $fits
}

# The closed form (a noiseless shunt Cex moves Bopt by -w*Cex and leaves Gopt, Rn and NFmin)
# against a .noise fit of the device with an ideal Cex from gate to source: 21 x 1 um, VGS
# 0.9 V, VDS 0.5 V, tt, 27 C, 2.44 GHz, Cex 250 fF. Six source impedances each, around each
# configuration's optimum.
test lna-cex-noise-1 {RSOPT and XSOPT with Cex: the closed form against a .noise fit (one point)} -body {
    set device [dict create w_um 21 nf 21 vgs 0.9 vds 0.5]
    set fits [noise_fit noise_cex [dict create \
        a [dict replace $device cex 0 points {{644 2190} {1288 2190} {322 2190} {644 1500} {644 2900} {1288 2900}}] \
        b [dict replace $device cex 250e-15 points {{7 235} {14 235} {3.5 235} {7 165} {7 305} {14 305}}]]]
    set a [dict get $fits a]
    set b [dict get $fits b]
    lassign [::wac::lna::ZoptWithCex [dict get $a rsopt] [dict get $a xsopt] 2.44e9 250e-15] r x
    list [near $r [dict get $b rsopt] 0.03] [near $x [dict get $b xsopt] 0.03] \
        [near [dict get $b rn] [dict get $a rn] 0.02] \
        [expr {abs([dict get $b nfmin_db] - [dict get $a nfmin_db]) < 0.01}] \
        [expr {$r < 0.05 * [dict get $a rsopt]}]
} -result {1 1 1 1 1}

test lna-cex-noise-2 {the Cex for RSOPT = Z0 gives RSOPT = Z0 back; a device already below Z0 fails} -body {
    set cex [::wac::lna::CexForRsopt 644.0 2190.0 2.44e9 50.0]
    lassign [::wac::lna::ZoptWithCex 644.0 2190.0 2.44e9 $cex] r x
    list [format %.1f [expr {$cex * 1e15}]] [format %.6f $r] \
        [error_of {::wac::lna::CexForRsopt 30.0 10.0 2.44e9 50.0}]
} -result {74.8 50.000000 {wac_lna: RSOPT = Z0 by Cex: Gopt 0.03 S is at or above 1/Z0; a shunt capacitance cannot raise RSOPT}}

# Gopt 10 mS at Z0 = 50 ohm: the Bopt that RSOPT = Z0 asks for is -sqrt(Gopt/Z0 - Gopt^2) =
# -10 mS. A device whose Bopt lies 1 nS above that needs Cex = 1 nS/w0 > 0; 1 nS below, a
# negative Cex, which the closed form refuses.
test lna-cex-noise-3 {the Cex for RSOPT = Z0 just above 0 passes; just below 0 fails} -body {
    set zopt [list apply {{g b} {list [expr {$g / ($g * $g + $b * $b)}] [expr {-$b / ($g * $g + $b * $b)}]}}]
    lassign [{*}$zopt 0.01 [expr {-0.01 + 1e-9}]] r1 x1
    lassign [{*}$zopt 0.01 [expr {-0.01 - 1e-9}]] r2 x2
    set cex [::wac::lna::CexForRsopt $r1 $x1 2.44e9 50.0]
    list [expr {$cex > 0 && $cex < 1e-19}] [error_of {::wac::lna::CexForRsopt $r2 $x2 2.44e9 50.0}]
} -result {1 {wac_lna: RSOPT = Z0 by Cex: the device's RSOPT already lies below Z0 at its Bopt; Cex would be negative}}

# ---- the characterisation that step 1 reads ----

test lna-char-1 {the committed characterisation is found for the reference conditions, not for another VDS} -body {
    set corners [::wac::lna::Corners 1.2]
    list [file tail [::wac::lna::FindChar sg13_lv_nmos 1.0 0.45 typ 2.44e9 $corners]] \
        [file tail [::wac::lna::FindChar sg13_lv_nmos 2.0 0.45 ss 3.3e9 $corners]] \
        [::wac::lna::FindChar sg13_lv_nmos 1.0 0.40 typ 2.44e9 $corners] \
        [::wac::lna::FindChar sg13_lv_nmos 1.0 0.45 typ 8e9 $corners]
} -result {sg13_lv_nmos.json sg13_lv_nmos_l0.13_wf2_nf10_vds0.45_typ-ff-ss_f1-2-2.44-3-4-5-6.json {} {}}

# The table read at a row's own density and a characterised frequency gives that row; read
# at the geometric mean of two rows it gives their mean (log J interpolation: a linear one
# would weight the upper row 0.46 there, the nearest row 1); read at 3.25 GHz it weights the
# 3 and 4 GHz columns 0.75 and 0.25, RSOPT and XSOPT scaled as 1/f (RSOPT*W*f and XSOPT*W*f
# are what is interpolated). The swapped frequency weights must miss.
test lna-char-2 {the per-J table at a row, between two rows, and between two frequencies} -body {
    set data [::wac::lna::LoadChar [file join $root char sg13_lv_nmos.json]]
    set table [dict get $data corners typ table]
    set a [lindex $table 12]
    set b [lindex $table 13]
    set mid [expr {sqrt([dict get $a j_ma_um] * [dict get $b j_ma_um])}]
    set at_row [::wac::lna::At $data typ 2.44e9 [dict get $a j_ma_um]]
    set at_mid [::wac::lna::At $data typ 2.44e9 $mid]
    set at_f [::wac::lna::At $data typ 3.25e9 [dict get $a j_ma_um]]
    set both [::wac::lna::At $data typ 3.25e9 $mid]
    set n3 [lindex [dict get $a noise] 3]
    set n4 [lindex [dict get $a noise] 4]
    set m3 [lindex [dict get $b noise] 3]
    set m4 [lindex [dict get $b noise] 4]
    set rsopt_f [expr {(0.75 * 3.0 * [dict get $n3 rsopt_w] + 0.25 * 4.0 * [dict get $n4 rsopt_w]) / 3.25}]
    set xsopt_f [expr {(0.75 * [dict get $n3 xsopt_wf] + 0.25 * [dict get $n4 xsopt_wf]) / 3.25}]
    set nfmin_f [expr {0.75 * [dict get $n3 nfmin_db] + 0.25 * [dict get $n4 nfmin_db]}]
    set rn_both [expr {0.5 * (0.75 * [dict get $n3 rn_w] + 0.25 * [dict get $n4 rn_w]) \
                     + 0.5 * (0.75 * [dict get $m3 rn_w] + 0.25 * [dict get $m4 rn_w])}]
    list [near [dict get $at_row gm_ms_um] [dict get $a gm_ms_um] 1e-9] \
        [near [dict get $at_row rsopt_w] [dict get [lindex [dict get $a noise] 2] rsopt_w] 1e-6] \
        [near [dict get $at_mid gm_ms_um] [expr {([dict get $a gm_ms_um] + [dict get $b gm_ms_um]) / 2}] 1e-9] \
        [near [dict get $at_mid cgs_ff_um] [expr {([dict get $a cgs_ff_um] + [dict get $b cgs_ff_um]) / 2}] 1e-9] \
        [near [dict get $at_f rsopt_w] $rsopt_f 1e-9] [near [dict get $at_f xsopt_w] $xsopt_f 1e-9] \
        [near [dict get $at_f nfmin_db] $nfmin_f 1e-9] [near [dict get $both rn_w] $rn_both 1e-9] \
        [expr {abs([dict get $b gm_ms_um] / [dict get $a gm_ms_um] - 1) > 0.05}] \
        [near [dict get $at_f rsopt_w] [expr {(0.25 * 3.0 * [dict get $n3 rsopt_w] + 0.75 * 4.0 * [dict get $n4 rsopt_w]) / 3.25}] 1e-6] \
        [near [dict get $at_f nfmin_db] [expr {0.25 * [dict get $n3 nfmin_db] + 0.75 * [dict get $n4 nfmin_db]}] 1e-6]
} -result {1 1 1 1 1 1 1 1 1 0 0}

test lna-char-4 {a garbled characterisation or one without corners fails, naming the file} -body {
    list [string match "wac_lna: characterisation */char_garbled.json: cannot read: *" \
              [error_of {::wac::lna::LoadChar [file join $root tests cases char_garbled.json]}]] \
        [error_of {::wac::lna::LoadChar [file join $root tests cases char_no_corners.json]}]
} -result [list 1 "wac_lna: characterisation [file join $root tests cases char_no_corners.json]: no \"corners\""]

# The swapped weights (0.25 and 0.75) must miss, or the test could not tell them apart.
test lna-char-3 {J_OPT at 3.25 GHz weights the 3 and 4 GHz picks 0.75 and 0.25} -body {
    set data [::wac::lna::LoadChar [file join $root char sg13_lv_nmos.json]]
    set a [::wac::lna::Jopt $data typ 3e9]
    set b [::wac::lna::Jopt $data typ 4e9]
    set m [::wac::lna::Jopt $data typ 3.25e9]
    list [near [dict get $m j_ma_um] [expr {0.75 * [dict get $a j_ma_um] + 0.25 * [dict get $b j_ma_um]}] 1e-9] \
        [near [dict get $m nfmin_db] [expr {0.75 * [dict get $a nfmin_db] + 0.25 * [dict get $b nfmin_db]}] 1e-9] \
        [near [dict get $m j_ma_um] [expr {0.25 * [dict get $a j_ma_um] + 0.75 * [dict get $b j_ma_um]}] 1e-6] \
        [near [dict get $m nfmin_db] [expr {0.25 * [dict get $a nfmin_db] + 0.75 * [dict get $b nfmin_db]}] 1e-6] \
        [error_of {::wac::lna::Jopt $data typ 7e9}]
} -result {1 1 0 0 {wac_lna: frequency 7e+09 Hz lies outside the characterisation's 1e+09-6e+09 Hz}}

# ---- bad requests: one line, nothing written ----

foreach {name options message} {
    idd    {-idd 0}       {wac_lna: -idd "0" must be a current budget above 0 and at most 50e-3 A}
    f0     {-f0 20e9}     {wac_lna: -f0 "20e9" is outside 0.5e9-10e9 Hz}
    vdd    {-vdd 2.0}     {wac_lna: -vdd "2.0" is outside 0.9-1.5 V}
    dev    {-dev nokit}   {wac_lna: -dev "nokit" is not a device of ihp-sg13g2 that wac_lna sizes: expected sg13_lv_nmos}
    kit    {-kit nokit}   {wac_lna: -kit: unknown kit "nokit": wacsizer knows only ihp-sg13g2}
    corner {-corner hot}  {wac_lna: -corner "hot": expected one of typ, ff, ss}
    option {-iddq 3e-3}   {wac_lna: unknown option "-iddq": expected one of -f0, -vdd, -idd, -z0, -q, -corner, -name, -dev, -kit, -out}
} {
    test lna-request-$name "a bad request ($options) fails in one line and writes nothing" -body {
        set out [file join $tmp bad_$name]
        set message [error_of {wac_lna -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50 {*}$options -out $out}]
        list $message [llength [split $message \n]] [file exists $out]
    } -result [list $message 1 0]
}

# ---- the user's request, run once and shared by the tests below ----

# Three runs start at once. The README's command runs here from a fresh folder, writing into
# its default -out there; a second process runs the same command from the same folder, so
# both write the same sizing.json and characterise the same VDS into one folder (design
# review R19); a third sizes the low-supply case of tests/cases (R17).
proc git_status {} {
    global root
    return [exec git -C $root status --porcelain --untracked-files=all]
}
set status_before [git_status]
set fresh [file join $tmp fresh]
file mkdir $fresh
set here [pwd]
cd $fresh
set tclsh [info nameofexecutable]
set script [file join $root scripts wac_lna.tcl]
set twin [open |[list $tclsh $script -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50 >& [file join $tmp twin.txt]] w]
set case [::json::json2dict [slurp [file join $root tests cases lna_low_supply.json]]]
set request [dict get $case request]
set low_out [file join $tmp low]
set low [open |[list $tclsh $script -f0 [dict get $request f0_hz] -vdd [dict get $request vdd_v] \
    -idd [dict get $request idd_a] -z0 [dict get $request z0_ohm] -out $low_out >& [file join $tmp low.txt]] w]
# Three more requests run beside them: 6 GHz (the chained prediction at the top of the
# range), -q 20 (the tool's own Q, never the benches'), and 1 GHz at Q = 2, whose inductor
# losses exceed Z0 at every Cex, so that no chained network has a solution.
set requests [dict create \
    f6 {-f0 6e9 -vdd 1.2 -idd 3e-3 -z0 50} \
    q20 {-f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50 -q 20} \
    nosolution {-f0 1e9 -vdd 1.2 -idd 3e-3 -z0 50 -q 2}]
set channels [dict create]
dict for {name request} $requests {
    dict set channels $name [open |[list $tclsh $script {*}$request -out [file join $tmp $name] >& [file join $tmp $name.txt]] w]
}
set run_error ""
if {[catch {::wac::lna::run -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50} result]} {
    set run_error $result
}
set twin_error [expr {[catch {close $twin} message] ? $message : ""}]
set low_error [expr {[catch {close $low} message] ? $message : ""}]
set errors [dict create]
dict for {name channel} $channels {
    dict set errors $name [expr {[catch {close $channel} message] ? $message : ""}]
}
cd $here
set out [file join $fresh lna_core]
set status_after [git_status]

test lna-run-1 {wac_lna runs the user's request} -body {
    set run_error
} -result {}

test lna-out-1 {run from a fresh folder, wac_lna writes there and leaves the checkout as it was (R19)} -body {
    list [file isfile [file join $out sizing.json]] [glob -nocomplain -directory $out run.*] \
        [expr {$status_after eq $status_before}] [string match "$out/char/*" [dict get $result step12 char]]
} -result {1 {} 1 1}

test lna-out-2 {two runs started at once from one folder both finish (R19)} -body {
    set text [slurp [file join $tmp twin.txt]]
    list $twin_error [string match "*sizing.json (steps 1-7): $out/sizing.json*wac_lna took*" $text] \
        [dict get [::json::json2dict [slurp [file join $out sizing.json]]] generator]
} -result {{} 1 wac_lna}

test lna-low-1 {the low-supply case of tests/cases meets its expected step-4 outcome (R17)} -body {
    set expected [dict get $case expected_step4]
    set sized [expr {$low_error eq "" && [file isfile [file join $low_out sizing.json]]}]
    set h {}
    if {$sized} {
        set h [dict get [::json::json2dict [slurp [file join $low_out sizing.json]]] step4 headroom]
    }
    set outcome [dict create sized $sized]
    if {$sized} {
        set at [dict get $h corners [dict get $expected headroom_holds_at]]
        dict set outcome m1_widened [dict get $h m1_widened]
        dict set outcome within_widest [expr {[dict get $h m1_nf] <= [dict get $expected m1_widest_times_jopt] * [dict get $h m1_nf_at_jopt]}]
        dict set outcome holds [expr {[dict get $at margin_v] >= 0 && [dict get $at vds1_v] - [dict get $at vdsat1_v] >= 0.05}]
    }
    list $low_error $outcome
} -result {{} {sized 1 m1_widened true within_widest 1 holds 1}}

test lna-run-2 {the report prints steps 1-7, each with its figure and equation, and the three designs} -body {
    set text [::wac::lna::Report $result]
    lmap pattern {"*Step 1. *J_OPT = *" "*Step 2. *Wf = 1 um*" "*Step 3. *LM*Nf*" "*Step 4. *W1 = I_core/J_OPT*"
                  "*VGS2 + VDSsat1 + 50 mV <= VDD*" "*W = RSOPT*W / Z0*" "*-sqrt(Gopt/Z0 - Gopt^2)*"
                  "*paper (RSOPT = Z0 by W)*RSOPT = Z0 by Cex*chosen*" "*NF typ / ss*" "*S21 typ / ss*" "*IDD at typ*"
                  "*Step 5. *w_T = gm1/(Cgs1 + Cex + Cgd1*(1 + gm1/gm2))*the paper's LS = (Z0 - RS - RG)/w_T*w_T*LS = Z0 - RS - RG - R_LG - R_LS*"
                  "*Step 6. *lumped, equation (5)*chained*LG (nH)*LS (nH)*ZIN at f0: predicted*"
                  "*Step 7. *LD = 1/(w0^2*C_DRN)*Cout = 1/(w0*Qm*Z0)*chained*S21 peaks at*"} {
        string match $pattern $text
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test lna-run-3 {sizing.json says it is generated by wac_lna and holds the request and steps 1-7} -body {
    set data [::json::json2dict [slurp [file join $out sizing.json]]]
    set chosen [dict get $result chosen]
    list [dict get $data generator] [string match "generated by wac_lna*" [dict get $data about]] \
        [dict get $data steps] [dict get $data request f0_hz] [dict get $data request idd_a] \
        [dict exists $data step4 designs chosen cex_f] [dict get $data step3 kept] \
        [lmap key {lg_h ls_h ld_h cout_f} {near [dict get $data bench $key] [dict get $chosen [lindex [split $key _] 0]] 1e-5}] \
        [dict get $data bench q_sized] [dict exists $data step5 ls_paper_h] [dict exists $data step6 refined_on_spice_y lg_h] \
        [dict exists $data step7 lumped ld_h]
} -result {wac_lna 1 {1 2 3 4 5 6 7} 2.44e+09 0.003 1 false {1 1 1 1} 10 1 1 1}

test lna-run-4 {M1 at J_OPT takes the core's share of the budget; IDD at typ is the request} -body {
    set icore [dict get $result icore]
    set chosen [dict get $result chosen]
    list [near $icore [expr {3e-3 * 20 / 21.0}] 1e-9] \
        [expr {[dict get $result nf1] == round($icore / ([dict get $result jopt] * 1e-3))}] \
        [near [dict get $chosen check typ idd_a] 3e-3 0.005] [near [dict get $chosen check ss idd_a] 3e-3 0.005]
} -result {1 1 1 1}

test lna-run-5 {headroom: the picked M2 holds at ss, the next narrower does not} -body {
    set h [dict get $result headroom]
    set rows [dict get $h rows]
    set k [lsearch -exact [lmap r $rows {dict get $r ratio}] [dict get $h ratio]]
    list [dict get $h corner] [dict get [lindex $rows $k] holds] \
        [expr {$k == 0 || ![dict get [lindex $rows [expr {$k - 1}]] holds]}] \
        [expr {[dict get $result vds] == round([dict get $h vds1] / 0.05) * 0.05}]
} -result {ss 1 1 1}

# A second opinion on RSOPT = Z0, apart from the characterisation and the closed form: a
# .noise fit of M1 of the paper's design (no Cex) and of the RSOPT = Z0 design (its Cex as an
# ideal capacitance) at their gate and drain voltages in the whole circuit at typ (the gate
# less LS's DC drop), six source impedances around 50 ohm and each design's XSOPT.
test lna-run-6 {the paper's design and the RSOPT = Z0 Cex both put RSOPT at Z0 in a .noise fit} -body {
    set net [dict get $result net]
    set devices [dict create]
    foreach tag {paper rsopt} {
        set d [dict get $result $tag]
        set id [expr {[dict get $d check typ idd_a] / (1.0 + 1.0 / $::wac::lna::mirror_ratio)}]
        set vsrc [expr {$id * [::wac::lna::Rind [dict get $d ls] $net]}]
        set x [dict get $d xsopt]
        dict set devices $tag [dict create w_um [dict get $d nf1] nf [dict get $d nf1] \
            vgs [expr {[dict get $d vg,typ] - $vsrc}] vds [dict get $d check typ vds1] cex [dict get $d cex] \
            points [list [list 50 $x] [list 100 $x] [list 25 $x] [list 50 [expr {0.7 * $x}]] \
                         [list 50 [expr {1.3 * $x}]] [list 100 [expr {1.3 * $x}]]]]
    }
    set fits [noise_fit rsopt_check $devices]
    list [near [dict get $fits paper rsopt] 50.0 0.05] [near [dict get $fits rsopt rsopt] 50.0 0.05] \
        [expr {[dict get $result paper cex] == 0.0}]
} -result {1 1 1}

# The rule recomputed from the S11 stored for every grid design at typ, ff and ss: the worst
# point of each band, then -10 dB at every corner; the chosen design is the least NF at ss of
# those that hold.
test lna-run-7 {the chosen Cex holds S11 at every corner and has the least NF at ss of those that do} -body {
    set holding {}
    set flags {}
    foreach d [dict get $result grid] {
        set holds 1
        foreach c {typ ff ss} {
            set worst [tcl::mathfunc::max {*}[dict get $d check $c s11_band_db]]
            if {$worst != [dict get $d check $c s11_db]} {lappend flags "worst of band at $c"}
            if {$worst > -10.0} {set holds 0}
        }
        if {$holds != [dict get $d pass]} {lappend flags "pass flag at [dict get $d cex]"}
        if {$holds} {lappend holding [dict get $d check ss nf_db]}
    }
    set chosen [dict get $result chosen]
    list $flags [llength $holding] [expr {[dict get $chosen check ss nf_db] == [tcl::mathfunc::min {*}$holding]}]
} -result [list {} [llength [lmap d [dict get $result grid] {if {![dict get $d pass]} continue; set d}]] 1]

# Second simulation of the input match: the chained network predicts ZIN = Z0 at f0 from
# the characterisation's per-um figures; phase B simulates the whole circuit. |S11| <= -20 dB means ZIN
# within about 20% of 50 ohm; LS off by a factor of 2 would read about -10 dB.
test lna-run-8 {the matched input simulates to S11 <= -20 dB at f0 at the sizing corner} -body {
    expr {[dict get $result chosen check typ s11_f0_db] <= -20.0}
} -result {1}

# Hand calculation of the cascode's fT at LM = 0 from the small-signal model, per um of M1
# at J_OPT, with M2 r times as wide at J_OPT/r (r, the core's M2/M1), each device's figures
# from the characterisation that step 1 read. Middle node: gm1 vg + jw Cgd1 (vm - vg) +
# (gm2 + jw (Cgs2 + Csb2 + Cdb1)) vm = 0; input current jw (Cgg1 vg - Cgd1 vm); output
# current gm2 vm. fT where |h21| = 1, by bisection on f. M2's body effect gmb2 and both
# devices' gds are left out; gmb2 adds to gm2 at the middle node and raises the true fT, so
# the simulated fT must lie above the hand figure, within 20%.
test lna-run-9 {step 3: the cascode's fT without LM against a hand calculation} -body {
    set data [::wac::lna::LoadChar [dict get $result step12 char]]
    set j [dict get $result jopt]
    set r [expr {double([dict get $result step3 nf2]) / $::wac::lna::char_nf}]
    set a [::wac::lna::At $data typ 2.44e9 $j]
    set b [::wac::lna::At $data typ 2.44e9 [expr {$j / $r}]]
    set gm1 [expr {[dict get $a gm_ms_um] * 1e-3}]
    set gm2 [expr {$r * [dict get $b gm_ms_um] * 1e-3}]
    set cgg1 [expr {[dict get $a cgg_ff_um] * 1e-15}]
    set cgd1 [expr {[dict get $a cgd_ff_um] * 1e-15}]
    set cmid [expr {($r * ([dict get $b cgs_ff_um] + [dict get $b csb_ff_um]) + [dict get $a cdb_ff_um] + [dict get $a cgd_ff_um]) * 1e-15}]
    set h21 [list apply {{f gm1 gm2 cgg1 cgd1 cmid} {
        set w [expr {2 * acos(-1.0) * $f}]
        set vm [::wac::lna::Div [::wac::lna::Cx [expr {-$gm1}] [expr {$w * $cgd1}]] [::wac::lna::Cx $gm2 [expr {$w * $cmid}]]]
        set iin [::wac::lna::Mul [::wac::lna::Cx 0 $w] [::wac::lna::Sub [::wac::lna::Cx $cgg1] [::wac::lna::Mul [::wac::lna::Cx $cgd1] $vm]]]
        set iout [::wac::lna::Mul [::wac::lna::Cx $gm2] $vm]
        ::math::complexnumbers::mod [::wac::lna::Div $iout $iin]
    }}]
    set lo 1e9
    set hi 4e11
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {sqrt($lo * $hi)}]
        if {[{*}$h21 $m $gm1 $gm2 $cgg1 $cgd1 $cmid] > 1.0} {set lo $m} else {set hi $m}
    }
    set hand [expr {$lo / 1e9}]
    set sim [dict get [lindex [dict get $result step3 rows] 0] ft_ghz]
    list [expr {$sim > $hand}] [near $sim $hand 0.2] [expr {$sim < [dict get $a ft_ghz]}]
} -result {1 1 1}

# Second simulations of two more kinds of figure: S21 from the noise copy's AC gain
# (2 v(RFOUT)/v(EMF), no sp analysis) against the sp analysis, and M1's VDS in the whole
# circuit at ss (LS and LD's DC drops, the bias found again) against the headroom deck's.
# The VDS check allows 10 mV (the DC drops of LS and LD are about 4 mV), under the 13 mV of
# margin that the headroom leaves at ss, and the whole circuit must keep M1 50 mV out of
# saturation's edge there.
test lna-run-11 {S21 from an AC run against the sp analysis, and M1's VDS against the headroom deck} -body {
    set chosen [dict get $result chosen]
    set agree {}
    foreach c {typ ff ss} {
        lappend agree [expr {abs([dict get $chosen check $c s21_db] - [dict get $chosen check $c s21_ac_db]) < 0.05}]
    }
    lappend agree [expr {abs([dict get $chosen check ss vds1] - [dict get $result headroom corners ss vds1]) < 0.010}] \
        [expr {[dict get $chosen check ss vds1] - [dict get $chosen check ss vdsat1] >= 0.05}]
} -result {1 1 1 1 1}

# Step 3's rule reads S21 at f0 of the chosen design with and without LM from the sp
# analysis; the AC run of the same decks gives it again (2 v(RFOUT)/v(EMF)).
test lna-run-12 {step 3's S21 change with LM from sp against the AC run; LM omitted} -body {
    set s3 [dict get $result step3]
    list [expr {abs([dict get $s3 ds21_db] - [dict get $s3 ds21_ac_db]) < 0.002}] \
        [expr {[dict get $s3 ds21_db] != 0.0}] [dict get $s3 keep] \
        [expr {[dict get $s3 lm_core_h] > 0}]
} -result {1 1 0 1}

# Second simulation of the designs' NF: the sp analysis's own noise figure of the chosen
# design at typ (its two-port noise parameters at the 50 ohm source), against the .noise
# figure from a noiseless source at 290 K. The sp figure is normalised to the circuit
# temperature (tests/char.test, char-second-3), so F - 1 is compared after the factor
# 290/300.15.
set check_base [file join $tmp nf_check]
test lna-run-13 {NF of the chosen design at typ against the sp analysis's noise figure} -body {
    set chosen [dict get $result chosen]
    set net [dict get $result net]
    set corners [dict get $result corners]
    set data [::wac::lna::LoadChar [dict get $result step12 char]]
    set designs [::wac::lna::Bias $net $corners {typ} [list $chosen] sg13_lv_nmos $data 2.44e9 $check_base nf]
    set designs [lmap d $designs {dict set d vg [dict get $d vg,typ]}]
    set deck [::wac::lna::CheckDeck $net [dict get $corners typ] $designs sg13_lv_nmos 1]
    set f [dict get [::wac::lna::Simulate $check_base [list [list check $deck]]] check]
    set f_sp [expr {pow(10.0, [dict get $f "nfsp\[0\]"] / 10.0)}]
    set f_ours [expr {pow(10.0, [dict get $chosen check typ nf_db] / 10.0)}]
    list [near [expr {$f_sp - 1.0}] [expr {($f_ours - 1.0) * 290.0 / 300.15}] 0.03] \
        [expr {abs([::wac::noise::nf_db [::wac::noise::factor [dict get $f "nz\[0\]"] 50.0]] - [dict get $chosen check typ nf_db]) < 0.01}]
} -result {1 1}

# The check deck's output of lna-run-13, saved in its run folder, edited so that the sweep's
# middle point lies 0.99 and 1.01 ppm from f0.
# The same output without one point of the complex S11 sweep, and with one garbled.
test lna-f0-2 {a check run missing or garbling a point of the S11 sweep fails} -body {
    set text [slurp [file join $check_base check ngspice.out]]
    set net [dict get $result net]
    regsub {(?n)^wac: s11re\[0,20\] = .*\n} $text "" missing
    regsub {(?n)^(wac: s11im\[0,3\] = ).*$} $text {\1nan} garbled
    list [error_of {::wac::lna::CheckFigures [::wac::spice::parse $missing "" check] 0 $net edited}] \
        [string match "*s11im\\\[0,3\\\]*" [error_of {::wac::spice::parse $garbled "" check}]]
} -result {{wac_lna: edited: the run printed no s11re[0,20]} 1}

test lna-f0-1 {a check run whose middle point is f0 to 0.99 ppm passes, 1.01 ppm fails} -body {
    set text [slurp [file join $check_base check ngspice.out]]
    set net [dict get $result net]
    set outcome {}
    foreach ppm {0.99 -0.99 1.01 -1.01} {
        regsub {(?n)^wac: f0\[0\] = .*$} $text "wac: f0\[0\] = [format %.17g [expr {2.44e9 * (1 + $ppm * 1e-6)}]]" edited
        set f [::wac::spice::parse $edited "" check]
        lappend outcome [error_of {::wac::lna::CheckFigures $f 0 $net edited}]
    }
    lmap o $outcome {expr {[string match "wac_lna: *" $o] ? $o : "pass"}}
} -result {pass pass {wac_lna: edited: the sweep's point 15 is not f0} {wac_lna: edited: the sweep's point 15 is not f0}}

# ---- steps 5-7 ----

# A device alone, its source and bulk at ground, per-um figures with only gm, gmb, gds and
# Cgs set, 10 um at 1 GHz: y(d,g) = gm, y(g,g) = jwCgs, y(d,d) = gds. With the source a
# port (gate and drain grounded) the source sees gm + gmb + gds: gmb must add, not cancel.
test lna-model-1 {one device stamped from per-um figures: the signs of gm, gmb and gds} -body {
    set at [dict create gm_ms_um 0.5 gmb_ms_um 0.07 gds_ms_um 0.04 cgs_ff_um 1.0 cgd_ff_um 0 cgb_ff_um 0 csb_ff_um 0 cdb_ff_um 0]
    set wa [expr {2 * acos(-1.0) * 1e9}]
    set m [dict create]
    ::wac::lna::StampDevice m d g 0 10.0 $at $wa
    set n [dict create]
    ::wac::lna::StampDevice n 0 0 s 10.0 $at $wa
    list [format %.4g [::wac::lna::Re [dict get $m d,g]]] [format %.4g [::wac::lna::Re [dict get $m d,d]]] \
        [format %.4g [expr {[::wac::lna::Im [dict get $m g,g]] / $wa}]] [format %.4g [::wac::lna::Re [dict get $n s,s]]]
} -result {0.005 0.0004 1e-14 0.0061}

# Step 5 by the hand calculation's closed form: R_LG + R_LS = w0 (LG + LS)/Q and LG + LS =
# 1/(w0^2 C) is fixed by the resonance, so LS = (Z0 - RS - RG - 1/(Q w0 C))/w_T without
# iterating; w_T and C from the chosen design's per-um figures, written out here.
test lna-step5-1 {step 5's lumped LS and LG against the hand calculation's closed form} -body {
    set d [dict get $result chosen]
    set s57 [dict get $result steps57]
    set m1 [dict get $s57 m1]
    set m2 [dict get $s57 m2]
    set w0 [expr {2 * acos(-1.0) * 2.44e9}]
    set w1 [expr {[dict get $d nf1] * 1.0}]
    set gm1 [expr {[dict get $m1 gm_ms_um] * 1e-3 * $w1}]
    set gm2 [expr {[dict get $m2 gm_ms_um] * 1e-3 * [dict get $d nf2]}]
    set cgate [expr {([dict get $m1 cgs_ff_um] + [dict get $m1 cgd_ff_um] * (1 + $gm1 / $gm2)) * 1e-15 * $w1 + [dict get $d cex]}]
    set wt [expr {$gm1 / $cgate}]
    set c [expr {1.0 / (1.0 / $cgate + 1.0 / [dict get $d cin])}]
    set rg [dict get $d rg]
    set ls [expr {(50.0 - $rg - 1.0 / (10.0 * $w0 * $c)) / $wt}]
    set lg [expr {1.0 / ($w0 * $w0 * $c) - $ls}]
    set s5 [dict get $s57 step5]
    list [dict get $s5 status] [near [dict get $s5 wt] $wt 1e-9] [near [dict get $s5 ls] $ls 1e-6] \
        [near [dict get $s5 lg] $lg 1e-6] [near [dict get $s5 ls_paper] [expr {(50.0 - $rg) / $wt}] 1e-9]
} -result {solved 1 1 1 1}

# The lumped equations without a solution: at Q = 2 the losses of LG + LS alone, 1/(Q w0 C),
# pass Z0; a tank whose parallel loss at resonance lies under Z0 has no L-match.
test lna-step5-2 {steps 5 and 7 lumped: losses past Z0 give no solution} -body {
    set net [dict replace [dict get $result net] q 2.0]
    set s57 [dict get $result steps57]
    set d [dict get $result chosen]
    list [dict get [::wac::lna::Step5Lumped $d [dict get $s57 m1] [dict get $s57 m2] $net] status] \
        [dict get [::wac::lna::Step5Lumped $d [dict get $s57 m1] [dict get $s57 m2] [dict get $result net]] status] \
        [dict get [::wac::lna::Step7Lumped $d [dict get $s57 m2] [dict replace $net q 0.01]] status]
} -result {none solved none}

# The crossing of Im{Z} = 0 nearest f0, with two crossings in either order of distance, and
# none in the sweep.
test lna-imzero-1 {the Im{ZIN} = 0 crossing nearest f0; none in the sweep gives ""} -body {
    set freqs {1 2 3 4 5}
    set zs [lmap x {-2 2 2 2 -2} {::wac::lna::Cx 50 $x}]
    list [::wac::lna::ImZero $freqs $zs 1.8] [::wac::lna::ImZero $freqs $zs 4.2] \
        [::wac::lna::ImZero $freqs [lmap x {-2 -1 -1 -1 -3} {::wac::lna::Cx 50 $x}] 3]
} -result {1.5 4.5 {}}

# A characterisation written before the per-J table held gmb does not match, so wac_lna runs
# wac_char again rather than stop on a missing figure.
test lna-char-5 {a characterisation without gmb in its table is not used} -body {
    set data [::wac::char::load [file join $root char sg13_lv_nmos.json]]
    set corners [::wac::lna::Corners 1.2]
    set old $data
    foreach c {typ ff ss} {
        dict set old corners $c table [lmap row [dict get $data corners $c table] {dict remove $row gmb_ms_um}]
    }
    list [::wac::lna::CharMatches $data sg13_lv_nmos 1.0 0.45 typ 2.44e9 $corners] \
        [::wac::lna::CharMatches $old sg13_lv_nmos 1.0 0.45 typ 2.44e9 $corners]
} -result {1 0}

# Step 6's prediction (design review R12): ZIN at f0 on the chained network against the
# tool's own sp analysis of the whole circuit at typ, as a complex distance over |ZIN|, and
# the frequency where Im{ZIN} crosses zero, at 2.44 GHz and at 6 GHz; 3% each. The solve on
# the core's own ngspice Y parameters is a second opinion on LG and LS, 3%.
set f6 ""
if {[file isfile [file join $tmp f6 sizing.json]]} {
    set f6 [::json::json2dict [slurp [file join $tmp f6 sizing.json]]]
}
proc zin_apart {predicted simulated} {
    lassign $predicted pr pi
    lassign $simulated sr si
    expr {hypot($sr - $pr, $si - $pi) / hypot($sr, $si)}
}
test lna-step6-1 {step 6: predicted ZIN and f0 against the sp analysis at 2.44 GHz and 6 GHz} -body {
    set s57 [dict get $result steps57]
    set d [dict get $result chosen]
    set got [list [expr {[zin_apart [dict get $s57 zin_f0_predicted] [dict get $s57 zin_f0_simulated]] <= 0.03}] \
        [near [dict get $s57 f0_simulated] [dict get $s57 f0_predicted] 0.03] \
        [near [dict get $d refined lg] [dict get $d lg] 0.03] [near [dict get $d refined ls] [dict get $d ls] 0.03]]
    set s6 [dict get $f6 step6]
    lappend got [dict get $errors f6] \
        [expr {[zin_apart [dict get $s6 zin_f0_predicted_ohm] [dict get $s6 zin_f0_simulated_ohm]] <= 0.03}] \
        [near [dict get $s6 f_im_zero_simulated_hz] [dict get $s6 f_im_zero_predicted_hz] 0.03]
} -result {1 1 1 1 {} 1 1}

# The prediction is the flow's model, not the simulation (design review R20): per-um
# figures of M1 and M2 moved by 10% move the predicted ZIN at f0 by more than 1 ohm, while
# the check deck that the sp figure comes from holds no per-um figure at all.
test lna-r20-1 {per-um figures moved by 10% move the prediction and leave the sp deck as it was} -body {
    set s57 [dict get $result steps57]
    set d [dict get $result chosen]
    set net [dict get $result net]
    set scaled {}
    foreach m [list [dict get $s57 m1] [dict get $s57 m2]] {
        lappend scaled [dict map {key value} $m {expr {[string match *_um $key] ? 1.1 * $value : $value}}]
    }
    set moved [lindex [::wac::lna::PredictZin $d {*}$scaled $net [list 2.44e9]] 0]
    set base [dict get $s57 zin_f0_predicted]
    set deck [::wac::lna::CheckDeck $net [dict get $result corners typ] [list $d] sg13_lv_nmos]
    list [expr {hypot([::wac::lna::Re $moved] - [::wac::lna::Re $base], [::wac::lna::Im $moved] - [::wac::lna::Im $base]) > 1.0}] \
        [regexp {gm_ms_um|cgs_ff_um|[0-9]\.[0-9]+e-15\*} $deck]
} -result {1 0}

# The chained solve itself: the written LG and LS put ZIN at f0 on Z0 + j0 on the network
# that solved them, and step 6 changes the lumped figures (the pad and the end caps count).
test lna-step6-2 {step 6: the chained network at the written LG and LS gives Z0 at f0} -body {
    set z [dict get $result steps57 zin_f0_predicted]
    set s5 [dict get $result steps57 step5]
    list [expr {abs([::wac::lna::Re $z] - 50.0) < 1e-4}] [expr {abs([::wac::lna::Im $z]) < 1e-4}] \
        [expr {abs([dict get $result chosen lg] / [dict get $s5 lg] - 1) > 0.05}]
} -result {1 1 1}

# Step 7 by the hand calculation: with Rp = Q/(w0 C) and Qm = sqrt(Rp/Z0 - 1), the shunt part
# of Cout is Qm C/Q, so C = C0 + C sqrt(Q/(w0 C Z0) - 1)/Q with C0 = Cdb2 + Cgd2 + 50 fF;
# solved by bisection here, then LD = 1/(w0^2 C) and Cout = 1/(w0 Qm Z0). The chained LD and
# Cout against the solve on the core's ngspice Y, 5%; the sp analysis's S21 peak at typ
# within 5% of f0 (design review R11).
test lna-step7-1 {step 7's lumped LD and Cout against the hand calculation; the chained ones against ngspice} -body {
    set d [dict get $result chosen]
    set m2 [dict get $result steps57 m2]
    set w0 [expr {2 * acos(-1.0) * 2.44e9}]
    set c0 [expr {([dict get $m2 cdb_ff_um] + [dict get $m2 cgd_ff_um]) * 1e-15 * [dict get $d nf2] + 50e-15}]
    set lo $c0
    set hi [expr {10 * $c0}]
    for {set i 0} {$i < 100} {incr i} {
        set c [expr {($lo + $hi) / 2}]
        if {$c - $c0 - $c * sqrt(10.0 / ($w0 * $c * 50.0) - 1.0) / 10.0 < 0} {set lo $c} else {set hi $c}
    }
    set qm [expr {sqrt(10.0 / ($w0 * $c * 50.0) - 1.0)}]
    set s7 [dict get $result steps57 step7]
    list [near [dict get $s7 ld] [expr {1.0 / ($w0 * $w0 * $c)}] 1e-6] [near [dict get $s7 cout] [expr {1.0 / ($w0 * $qm * 50.0)}] 1e-6] \
        [near [dict get $d ld] [dict get $d refined ld] 0.05] [near [dict get $d cout] [dict get $d refined cout] 0.05] \
        [near [dict get $d check typ f_s21_peak] 2.44e9 0.05]
} -result {1 1 1 1 1}

# The tool's own band and sweep at any f0 (design review R13): points 11-19 of 33 span
# f0*(1 +- 1.64%), point 15 is f0, the sweep runs f0*(0.9385-1.0697); at 1 GHz and 6 GHz.
test lna-band-1 {the check deck's sweep and S11 band follow f0 at 1 GHz and 6 GHz} -body {
    set got {}
    foreach f0 {1e9 6e9} {
        set net [dict replace [dict get $result net] f0 $f0]
        set deck [::wac::lna::CheckDeck $net [dict get $result corners typ] [list [dict get $result chosen]] sg13_lv_nmos]
        regexp {sp lin (\d+) (\S+) (\S+) 0} $deck -> n fa fb
        set freqs [::wac::lna::SweepFreqs $f0]
        lappend got $n [format %.4f [expr {$fa / $f0}]] [format %.4f [expr {$fb / $f0}]] \
            [format %.4f [expr {[lindex $freqs 11] / $f0}]] [format %.4f [expr {[lindex $freqs 19] / $f0}]] \
            [expr {[lindex $freqs 15] == $f0}] [expr {abs([lindex $freqs end] - $fb) < 1e-3 * $f0}]
    }
    set got
} -result {33 0.9385 1.0697 0.9836 1.0164 1 1 33 0.9385 1.0697 0.9836 1.0164 1 1}

# -q reaches the tool's own decks only (second review, case 2): the -q 20 run sizes other
# inductors and says so, and the benches' network keeps Q = 10.
test lna-q-1 {-q 20 changes the tool's own sizing and leaves network.spice at Q = 10} -body {
    set q20 [::json::json2dict [slurp [file join $tmp q20 sizing.json]]]
    set text [slurp [file join $tmp q20.txt]]
    list [dict get $errors q20] [dict get $q20 request q] [dict get $q20 bench q_sized] \
        [expr {[dict get $q20 bench lg_h] != [dict get $result chosen lg]}] \
        [string match "*sized at Q = 20 (-q); the sign-off benches keep Q = 10*" $text] \
        [regexp -line {^\.param q_ind=10 } [slurp [file join $root benches lna_core network.spice]]] \
        [exec git -C $root status --porcelain -- benches]
} -result {{} 20 20 1 1 1 {}}

# A request whose chained network has no solution at any Cex fails in one line and leaves
# no sizing.json and no run folder.
test lna-nosolution-1 {no chained solution: one line, no sizing.json, no run folder} -body {
    set message [string trim [slurp [file join $tmp nosolution.txt]]]
    list [string match "wac_lna: step 6: no Cex from * gives LG and LS for ZIN = Z0 on the chained input network *" $message] \
        [llength [split $message \n]] [file exists [file join $tmp nosolution sizing.json]] \
        [glob -nocomplain -directory [file join $tmp nosolution] run.*] [expr {[dict get $errors nosolution] ne ""}]
} -result {1 1 0 {} 1}

# M2's characterisation stands at VDD less M1's VDS at typ (1.2 - 0.508 V), on the 50 mV grid.
test lna-run-10 {the characterisations at M1's and M2's VDS were run into -out, not the committed folder} -body {
    set s57 [dict get $result steps57]
    list [string match "$out/char/*" [dict get $result step12 char]] \
        [string match "*_vds0.5_typ_f2.44.json" [dict get $result step12 char]] \
        [string match "$out/char/*_vds0.7_typ_f2.44.json" [dict get $s57 char2]] \
        [expr {abs(1.2 - [dict get $result headroom corners typ vds1] - [dict get $s57 vds2]) <= 0.025}]
} -result {1 1 1 1}

file delete -force $tmp
cleanupTests
