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
# run folders and characterisations that wac_lna runs go under tmp; the committed ones are read
set ::wac::lna::build [file join $tmp build]
set ::wac::lna::cache_dir [file join $tmp char]
set ::wac::char::build [file join $tmp build char]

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

test lna-headroom-2 {headroom: the narrowest M2 that holds; none fails in the caller} -body {
    list [::wac::lna::FirstHolding {0 0 1 1}] [::wac::lna::FirstHolding {0 1 0 1}] [::wac::lna::FirstHolding {0 0 0}]
} -result {2 1 -1}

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

# The closed form (a noiseless shunt Cex moves Bopt by -w*Cex and leaves Gopt, Rn and NFmin)
# against a .noise fit of the device with an ideal Cex from gate to source: 21 x 1 um, VGS
# 0.9 V, VDS 0.5 V, tt, 27 C, 2.44 GHz, Cex 250 fF. Six source impedances each, around each
# configuration's optimum.
proc noise_deck {} {
    set f 2.44e9
    set lines [list "* wac_lna test: noise parameters of a device with and without Cex" \
        ".lib cornerMOSlv.lib mos_tt" ".temp 27"]
    foreach tag {a b} {
        lappend lines "X$tag d$tag g$tag 0 0 sg13_lv_nmos w=21u l=0.13u ng=21" \
            "Vsig$tag s$tag 0 dc 0.9 ac 1" "Rsig$tag s$tag x$tag 100 noisy=0" "Lsig$tag x$tag g$tag 10n" \
            "Vd$tag d$tag 0 dc 0.5" "H$tag out$tag 0 Vd$tag 1"
    }
    lappend lines "Cex gb 0 250f" ".control"
    set points [dict create a {{644 2190} {1288 2190} {322 2190} {644 1500} {644 2900} {1288 2900}} \
                            b {{7 235} {14 235} {3.5 235} {7 165} {7 305} {14 305}}]
    dict for {tag list} $points {
        set k 0
        foreach point $list {
            lassign $point r x
            lappend lines "alter rsig$tag = $r" "alter lsig$tag = [expr {$x / (2 * acos(-1.0) * $f)}]" \
                "noise v(out$tag) vsig$tag lin 1 $f $f" "let v = inoise_spectrum" \
                "echo \"wac: in_$tag\[$k\] = \$&v\"" "setplot const" "destroy all"
            incr k
        }
    }
    lappend lines "echo \"wac: end = 1\"" ".endc" ".end"
    return [list [join $lines \n] $points]
}

test lna-cex-noise-1 {RSOPT and XSOPT with Cex: the closed form against a .noise fit (one point)} -body {
    lassign [noise_deck] deck points
    set dir [::wac::spice::rundir [file join $tmp noise_cex]]
    set chan [open [file join $dir deck.sp] w]
    puts $chan $deck
    close $chan
    set run [lindex [::wac::spice::run [list [list $dir deck.sp]]] 0]
    set figures [::wac::spice::parse [dict get $run output] [dict get $run errors] noise_cex]
    foreach tag {a b} {
        set fit_points {}
        set k 0
        foreach point [dict get $points $tag] {
            lassign $point r x
            lappend fit_points [list $r $x [::wac::noise::factor [dict get $figures "in_$tag\[$k\]"] $r]]
            incr k
        }
        set fit($tag) [::wac::noise::fit $fit_points]
    }
    lassign [::wac::lna::ZoptWithCex [dict get $fit(a) rsopt] [dict get $fit(a) xsopt] 2.44e9 250e-15] r x
    list [near $r [dict get $fit(b) rsopt] 0.03] [near $x [dict get $fit(b) xsopt] 0.03] \
        [near [dict get $fit(b) rn] [dict get $fit(a) rn] 0.02] \
        [expr {abs([dict get $fit(b) nfmin_db] - [dict get $fit(a) nfmin_db]) < 0.01}] \
        [expr {$r < 0.05 * [dict get $fit(a) rsopt]}]
} -result {1 1 1 1 1}

test lna-cex-noise-2 {the Cex for RSOPT = Z0 gives RSOPT = Z0 back; a device already below Z0 fails} -body {
    set cex [::wac::lna::CexForRsopt 644.0 2190.0 2.44e9 50.0]
    lassign [::wac::lna::ZoptWithCex 644.0 2190.0 2.44e9 $cex] r x
    list [format %.1f [expr {$cex * 1e15}]] [format %.6f $r] \
        [error_of {::wac::lna::CexForRsopt 30.0 10.0 2.44e9 50.0}]
} -result {74.8 50.000000 {wac_lna: RSOPT = Z0 by Cex: Gopt 0.03 S is at or above 1/Z0; a shunt capacitance cannot raise RSOPT}}

# ---- the characterisation that step 1 reads ----

test lna-char-1 {the committed characterisation is found for the reference conditions, not for another VDS} -body {
    set corners [::wac::lna::Corners 1.2]
    list [file tail [::wac::lna::FindChar sg13_lv_nmos 1.0 0.45 typ 2.44e9 $corners]] \
        [file tail [::wac::lna::FindChar sg13_lv_nmos 2.0 0.45 ss 3.3e9 $corners]] \
        [::wac::lna::FindChar sg13_lv_nmos 1.0 0.40 typ 2.44e9 $corners] \
        [::wac::lna::FindChar sg13_lv_nmos 1.0 0.45 typ 8e9 $corners]
} -result {sg13_lv_nmos.json sg13_lv_nmos_l0.13_wf2_nf10_vds0.45_typ-ff-ss_f1-2-2.44-3-4-5-6.json {} {}}

test lna-char-2 {the per-J table read at a row's own density and frequency gives that row} -body {
    set data [::wac::lna::LoadChar [file join $root char sg13_lv_nmos.json]]
    set row [lindex [dict get $data corners typ table] 12]
    set at [::wac::lna::At $data typ 2.44e9 [dict get $row j_ma_um]]
    set noise [lindex [dict get $row noise] 2]
    list [near [dict get $at gm_ms_um] [dict get $row gm_ms_um] 1e-9] \
        [near [dict get $at fmax_ghz] [dict get $row fmax_ghz] 1e-9] \
        [near [dict get $at rsopt_w] [dict get $noise rsopt_w] 1e-6] \
        [near [dict get $at xsopt_w] [expr {[dict get $noise xsopt_wf] / 2.44}] 1e-6]
} -result {1 1 1 1}

test lna-char-4 {a garbled characterisation or one without corners fails, naming the file} -body {
    list [string match "wac_lna: characterisation */char_garbled.json: cannot read: *" \
              [error_of {::wac::lna::LoadChar [file join $root tests cases char_garbled.json]}]] \
        [error_of {::wac::lna::LoadChar [file join $root tests cases char_no_corners.json]}]
} -result [list 1 "wac_lna: characterisation [file join $root tests cases char_no_corners.json]: no \"corners\""]

test lna-char-3 {J_OPT halfway between two characterised frequencies is the mean of theirs} -body {
    set data [::wac::lna::LoadChar [file join $root char sg13_lv_nmos.json]]
    set a [dict get [::wac::lna::Jopt $data typ 3e9] j_ma_um]
    set b [dict get [::wac::lna::Jopt $data typ 4e9] j_ma_um]
    set m [dict get [::wac::lna::Jopt $data typ 3.5e9] j_ma_um]
    list [near $m [expr {($a + $b) / 2}] 1e-9] [error_of {::wac::lna::Jopt $data typ 7e9}]
} -result {1 {wac_lna: frequency 7e+09 Hz lies outside the characterisation's 1e+09-6e+09 Hz}}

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
        list $message [llength [split $message \n]] [file exists $out] [file exists [file join $::wac::lna::build run]]
    } -result [list $message 1 0 0]
}

# ---- the user's request, run once and shared by the tests below ----

set out [file join $tmp lna_core]
set run_error ""
if {[catch {::wac::lna::run -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50 -out $out} result]} {
    set run_error $result
}

test lna-run-1 {wac_lna runs the user's request} -body {
    set run_error
} -result {}

test lna-run-2 {the report prints steps 1-4, each with its figure and equation, and the three designs} -body {
    set text [::wac::lna::Report $result]
    lmap pattern {"*Step 1. *J_OPT = *" "*Step 2. *Wf = 1 um*" "*Step 3. *LM*Nf*" "*Step 4. *W1 = I_core/J_OPT*"
                  "*VGS2 + VDSsat1 + 50 mV <= VDD*" "*W = RSOPT*W / Z0*" "*-sqrt(Gopt/Z0 - Gopt^2)*"
                  "*paper (RSOPT = Z0 by W)*RSOPT = Z0 by Cex*chosen*" "*NF typ / ss*" "*S21 typ / ss*" "*IDD at typ*"} {
        string match $pattern $text
    }
} -result {1 1 1 1 1 1 1 1 1 1 1}

test lna-run-3 {sizing.json says it is generated by wac_lna and holds the request and steps 1-4} -body {
    set data [::json::json2dict [slurp [file join $out sizing.json]]]
    list [dict get $data generator] [string match "generated by wac_lna*" [dict get $data about]] \
        [dict get $data steps] [dict get $data request f0_hz] [dict get $data request idd_a] \
        [dict exists $data step4 designs chosen cex_f] [dict get $data step3 kept]
} -result {wac_lna 1 {1 2 3 4} 2.44e+09 0.003 1 false}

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

test lna-run-6 {the paper's design and the RSOPT = Z0 Cex both put RSOPT at Z0} -body {
    list [near [dict get $result paper rsopt] 50.0 0.02] [near [dict get $result rsopt rsopt] 50.0 0.01] \
        [expr {[dict get $result paper cex] == 0.0}]
} -result {1 1 1}

test lna-run-7 {the chosen Cex holds S11 at every corner and has the least NF at ss of those that do} -body {
    set chosen [dict get $result chosen]
    set best [tcl::mathfunc::min {*}[lmap d [dict get $result grid] {
        if {![dict get $d pass]} continue
        dict get $d check ss nf_db
    }]]
    list [dict get $chosen pass] [expr {[dict get $chosen check ss nf_db] == $best}]
} -result {1 1}

# Second simulation of the input match: the network algebra predicts ZIN = Z0 at f0 from
# phase A's Y parameters; phase B simulates the whole circuit. |S11| <= -20 dB means ZIN
# within about 20% of 50 ohm; LS off by a factor of 2 would read about -10 dB.
test lna-run-8 {the matched input simulates to S11 <= -20 dB at f0 at the sizing corner} -body {
    expr {[dict get $result chosen check typ s11_f0_db] <= -20.0}
} -result {1}

# Hand calculation of the cascode's fT at LM = 0 from the small-signal model, per um of M1
# at J_OPT, with M2 r times as wide at J_OPT/r (r, the core's M2/M1), each device's figures
# from the characterisation that step 1 read. Middle node: gm1 vg + jw Cgd1 (vm - vg) +
# (gm2 + jw (Cgs2 + Csb2 + Cdb1)) vm = 0; input current jw (Cgg1 vg - Cgd1 vm); output
# current gm2 vm. fT where |h21| = 1, by bisection on f. M2's body effect (gmb2, not in the
# per-J table) and both devices' gds are left out; gmb2 adds to gm2 at the middle node and
# raises the true fT, so the simulated fT must lie above the hand figure, within 20%.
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
test lna-run-11 {S21 from an AC run against the sp analysis, and M1's VDS against the headroom deck} -body {
    set chosen [dict get $result chosen]
    set out {}
    foreach c {typ ff ss} {
        lappend out [expr {abs([dict get $chosen check $c s21_db] - [dict get $chosen check $c s21_ac_db]) < 0.05}]
    }
    lappend out [expr {abs([dict get $chosen check ss vds1] - [dict get $result headroom corners ss vds1]) < 0.03}]
} -result {1 1 1 1}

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
test lna-run-13 {NF of the chosen design at typ against the sp analysis's noise figure} -body {
    set chosen [dict get $result chosen]
    set net [dict get $result net]
    set corners [dict get $result corners]
    set data [::wac::lna::LoadChar [dict get $result step12 char]]
    set base [file join $tmp nf_check]
    set designs [::wac::lna::Bias $net $corners {typ} [list $chosen] sg13_lv_nmos $data 2.44e9 $base nf]
    set designs [lmap d $designs {dict set d vg [dict get $d vg,typ]}]
    set deck [::wac::lna::CheckDeck $net [dict get $corners typ] $designs sg13_lv_nmos 1]
    set f [dict get [::wac::lna::Simulate $base [list [list check $deck]]] check]
    set f_sp [expr {pow(10.0, [dict get $f "nfsp\[0\]"] / 10.0)}]
    set f_ours [expr {pow(10.0, [dict get $chosen check typ nf_db] / 10.0)}]
    list [near [expr {$f_sp - 1.0}] [expr {($f_ours - 1.0) * 290.0 / 300.15}] 0.03] \
        [expr {abs([::wac::noise::nf_db [::wac::noise::factor [dict get $f "nz\[0\]"] 50.0]] - [dict get $chosen check typ nf_db]) < 0.01}]
} -result {1 1}

test lna-run-10 {the step-1 characterisation at M1's VDS was run into the cache, not the committed folder} -body {
    list [string match "$::wac::lna::cache_dir/*" [dict get $result step12 char]] \
        [string match "*_vds0.5_typ_f2.44.json" [dict get $result step12 char]]
} -result {1 1}

file delete -force $tmp
cleanupTests
