# Tests of lib/wacsizer/char.tcl: the pickers, the options, and one wac_char run at typ and ss
# checked against second simulations of the kit's model.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wacsizer.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_char_test_[pid]]
file delete -force $tmp
file mkdir $tmp
# run folders, tables and plots of this file's runs go under tmp, not build/char
set ::wac::char::build [file join $tmp build]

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

# ---- the picker ----

test char-extreme-1 {a maximum inside: unequal values in both orders} -body {
    set a [::wac::char::Extreme {0 1 2 3} {1 5 4 2} max m]
    set b [::wac::char::Extreme {0 1 2 3} {2 4 5 1} max m]
    list [dict get $a index] [dict get $b index]
} -result {1 2}

test char-extreme-2 {a minimum inside: unequal values in both orders} -body {
    set a [::wac::char::Extreme {0 1 2 3} {5 1 2 4} min m]
    set b [::wac::char::Extreme {0 1 2 3} {4 2 1 5} min m]
    list [dict get $a index] [dict get $b index]
} -result {1 2}

# Parabola through (0, 1), (1, 3), (2, 2): y = 1 + 2x - 1.5 x(x - 1), vertex at x = 7/6,
# y = 1 + 7/3 - 1.5 (7/6)(1/6) = 3.041667.
test char-extreme-3 {the parabola refines the maximum between the grid points} -body {
    set p [::wac::char::Extreme {0 1 2} {1 3 2} max m]
    list [format %.6f [dict get $p x]] [format %.6f [dict get $p y]] \
        [format %.6f [dict get $p from_first]] [format %.6f [dict get $p to_last]]
} -result {1.166667 3.041667 1.166667 0.833333}

test char-extreme-4 {a maximum on the last point fails (design review R5)} -body {
    error_of {::wac::char::Extreme {0 1 2 3} {1 2 3 4} max "peak fT"}
} -result {wac_char: peak fT: the maximum lies on the sweep's last point (3); widen the sweep}

test char-extreme-5 {a maximum on the first point fails} -body {
    error_of {::wac::char::Extreme {0 1 2 3} {4 3 2 1} max "peak fT"}
} -result {wac_char: peak fT: the maximum lies on the sweep's first point (0); widen the sweep}

test char-extreme-6 {a minimum on either end fails} -body {
    list [error_of {::wac::char::Extreme {0 1 2} {1 2 3} min NF}] \
        [error_of {::wac::char::Extreme {0 1 2} {3 2 1} min NF}]
} -result {{wac_char: NF: the minimum lies on the sweep's first point (0); widen the sweep} {wac_char: NF: the minimum lies on the sweep's last point (2); widen the sweep}}

test char-extreme-7 {nan, too few points and a sweep that does not increase fail} -body {
    list [error_of {::wac::char::Extreme {0 1 2} {1 nan 2} max m}] \
        [error_of {::wac::char::Extreme {0 1} {1 2} max m}] \
        [error_of {::wac::char::Extreme {0 2 1} {1 3 2} max m}]
} -result {{wac_char: m: "1" "nan" is not a pair of finite numbers} {wac_char: m: needs 3 or more points with one value each, got 2 and 2} {wac_char: m: the sweep does not increase at point 2}}

test char-interp-1 {linear interpolation inside; outside fails} -body {
    list [::wac::char::Interp {0 1 2} {10 20 40} 1.5] [error_of {::wac::char::Interp {0 1 2} {10 20 40} 2.5}]
} -result {30.0 {wac_char: interpolation at 2.5 outside 0-2}}

test char-sweep-1 {the minimum of NF against Rs, symmetric in log Rs, lands on its centre} -body {
    # NF - NFmin grows as sinh^2 of ln(Rs/Ropt)/2, even in log Rs about Ropt = 1300 ohm
    set sweep [lmap m {0.25 0.4 0.63 1.0 1.6 2.5 4.0} {
        set x [expr {log($m)}]
        list [expr {1300.0 * $m}] [expr {0.1 + 0.3 * sinh($x / 2) ** 2}]
    }]
    near [::wac::char::SweepMinimum $sweep s] 1300.0 0.02
} -result 1

# Picks on a synthetic table of five densities: fT peaks at the third, fMAX at the second,
# NFmin is least at the fourth.
proc synthetic_rows {ft fmax nfmin} {
    set rows {}
    foreach j {0.01 0.03 0.1 0.3 1.0} a $ft b $fmax c $nfmin {
        set row [dict create j_ma_um $j ft_ghz $a fmax_ghz $b vgs_v 0.5 gm_ms_um 0.1 \
            cgs_ff_um 1.0 cgd_ff_um 0.5 csb_ff_um 0.3 cdb_ff_um 0.2]
        dict set row noise 0 [dict create nfmin_db $c rn_w 2000.0 rsopt_w 10000.0 xsopt_wf 100000.0]
        lappend rows $row
    }
    return $rows
}
set one_frequency [dict create freqs_hz {2.44e9}]

test char-picks-1 {peak fT, peak fMAX and minimum NF each land on their own density} -body {
    set picks [::wac::char::Picks $one_frequency [synthetic_rows {10 40 60 50 20} {30 70 60 40 10} {1.0 0.5 0.3 0.2 0.4}] typ]
    list [expr {[dict get $picks ft j_ma_um] > 0.03 && [dict get $picks ft j_ma_um] < 0.3}] \
        [expr {[dict get $picks fmax j_ma_um] > 0.01 && [dict get $picks fmax j_ma_um] < 0.1}] \
        [expr {[dict get $picks nf,0 j_ma_um] > 0.1 && [dict get $picks nf,0 j_ma_um] < 1.0}]
} -result {1 1 1}

test char-picks-2 {fT still rising at the top of the sweep fails, naming the pick} -body {
    error_of {::wac::char::Picks $one_frequency [synthetic_rows {10 20 30 40 50} {30 70 60 40 10} {1.0 0.5 0.3 0.2 0.4}] ss}
} -result {wac_char: ss: peak ft: the maximum lies on the sweep's last point (1 mA/um); widen the sweep}

test char-picks-3 {NF still falling at the top of the sweep fails, naming the frequency} -body {
    error_of {::wac::char::Picks $one_frequency [synthetic_rows {10 40 60 50 20} {30 70 60 40 10} {1.0 0.5 0.3 0.2 0.1}] ss}
} -result {wac_char: ss: minimum NF at 2.44e+09 Hz: the minimum lies on the sweep's last point (1 mA/um); widen the sweep}

# ---- options: a one-line error naming the option, nothing written ----

set bad_options {
    {-dev nokit}                  {wac_char: -dev "nokit" is not a device of ihp-sg13g2 that wac_char knows: expected sg13_lv_nmos}
    {-l 0.12}                     {wac_char: -l "0.12" is outside 0.13-10.0 um}
    {-wf 0.1}                     {wac_char: -wf "0.1" is outside 0.15-10.0 um}
    {-f 0.4e9}                    {wac_char: -f "0.4e9" is outside 0.5e9-10e9 Hz}
    {-f {2.44e9 11e9}}            {wac_char: -f "11e9" is outside 0.5e9-10e9 Hz}
    {-f {}}                       {wac_char: -f must be a list of one or more frequencies in Hz, from 0.5e9 to 10e9}
    {-f {2.44e9 2.44e9}}          {wac_char: -f "2.44e9 2.44e9" names a frequency twice}
    {-corners {}}                 {wac_char: -corners must name one or more corners of the limits file: typ, ff, ss, hot}
    {-corners {typ nokit}}        {wac_char: -corners: unknown corner "nokit": expected one of typ, ff, ss, hot}
    {-nf 0}                       {wac_char: -nf "0" must be a whole number of fingers from 1 to 200}
    {-nf 2.5}                     {wac_char: -nf "2.5" must be a whole number of fingers from 1 to 200}
    {-vds 1.7}                    {wac_char: -vds "1.7" is outside 0.1-1.6 V}
    {-vds 0.45x}                  {wac_char: -vds "0.45x" is outside 0.1-1.6 V}
    {-temp 27}                    {wac_char: unknown option "-temp": expected one of -dev, -wf, -l, -nf, -vds, -corners, -f, -out}
    {-dev}                        {wac_char: options come in pairs: -dev DEV -wf UM -l UM -nf N -vds V -corners LIST -f HZ_LIST -out DIR}
}
set case 0
foreach {options message} $bad_options {
    incr case
    test char-options-$case "wac_char $options fails with one line and writes nothing" -body {
        set out [file join $tmp bad_$case]
        set got [error_of {wac_char {*}$options -out $out}]
        list [expr {$got eq $message}] [file exists $out] [string first \n $got]
    } -result {1 0 -1}
}

test char-stem-1 {the reference conditions keep the device's name; others carry theirs} -body {
    set reference [::wac::char::Conditions [::wac::char::Options {-f {1e9 2e9 2.44e9 3e9 4e9 5e9 6e9}}]]
    set other [::wac::char::Conditions [::wac::char::Options {-l 0.2 -f 2.44e9 -corners {typ ss}}]]
    list [::wac::char::Stem $reference] [::wac::char::Stem $other]
} -result {sg13_lv_nmos sg13_lv_nmos_l0.2_wf1_nf10_vds0.45_typ-ss_f2.44}

test char-deck-1 {the ss deck loads mos_ss once at 85 C; fMAX's copy has rfmode=1; the source is noiseless} -body {
    set conditions [::wac::char::Conditions [::wac::char::Options {-corners ss}]]
    set deck [::wac::char::Deck $conditions ss]
    list [regexp -all {(?n)^\.lib } $deck] [regexp {(?n)^\.lib cornerMOSlv\.lib mos_ss$} $deck] \
        [regexp {(?n)^\.temp 85$} $deck] [regexp {(?n)^Xr .* rfmode=1$} $deck] \
        [regexp {(?n)^Rsig sig sx 1k noisy=0$} $deck] [regexp {(?n)^Xy .* rfmode=0$} $deck]
} -result {1 1 1 1 1 1}

test char-grid-1 {the density grid runs 0.005-0.8 mA/um on a log scale} -body {
    set grid [::wac::char::Grid]
    list [llength $grid] [format %.4f [lindex $grid 0]] [format %.4f [lindex $grid end]] \
        [near [expr {[lindex $grid 1] / [lindex $grid 0]}] [expr {[lindex $grid end] / [lindex $grid end-1]}] 1e-9]
} -result {33 0.0050 0.8000 1}

# ---- one run at typ and ss, shared by the tests below ----

set out [file join $tmp char]
set run_error ""
if {[catch {::wac::char::run -corners {typ ss} -f 2.44e9 -out $out} result]} {
    set run_error $result
}

test char-run-1 {wac_char runs at typ and ss} -body {
    set run_error
} -result {}

test char-run-2 {ss at 85 C finds its fT peak inside the sweep (design review R5)} -body {
    set pick [dict get $result corners ss picks ft]
    list [expr {[dict get $pick from_first_dec] > 0.2}] [expr {[dict get $pick to_last_dec] > 0.1}] \
        [expr {[dict get $pick j_ma_um] > 0.1 && [dict get $pick j_ma_um] < 0.4}]
} -result {1 1 1}

test char-run-3 {the summary stores every condition of the run (second review, case 3)} -body {
    set data [::json::json2dict [slurp [dict get $result json]]]
    set c [dict get $data conditions]
    list [file tail [dict get $result json]] [dict get $c kit] [dict get $c dev] [dict get $c l_um] \
        [dict get $c wf_um] [dict get $c nf] [dict get $c vds_v] [dict get $c corners] [dict get $c freqs_hz] \
        [dict get $data corners typ temp_c] [dict get $data corners ss temp_c] [dict get $data corners ss process]
} -result {sg13_lv_nmos_l0.13_wf1_nf10_vds0.45_typ-ss_f2.44.json ihp-sg13g2 sg13_lv_nmos 0.13 1 10 0.45 {typ ss} 2.44e+09 27 85 ss}

test char-run-4 {the summary holds the per-J table with noise parameters (design review R14)} -body {
    set data [::json::json2dict [slurp [dict get $result json]]]
    set table [dict get $data corners typ table]
    set row [lindex $table 10]
    list [expr {[llength $table] == [llength [dict get $result corners typ rows]]}] \
        [lsort [dict keys $row]] [lsort [dict keys [lindex [dict get $row noise] 0]]]
} -result {1 {cdb_ff_um cgb_ff_um cgd_ff_um cgg_ff_um cgs_ff_um csb_ff_um fmax_ghz ft_ghz gds_ms_um gm_ms_um j_ma_um noise vgs_v} {nfmin_db rn_w rsopt_w xsopt_wf}}

test char-run-5 {a CSV table and an SVG plot for each corner} -body {
    lmap corner {typ ss} {
        set csv [split [string trim [slurp [dict get $result corners $corner csv]]] \n]
        set svg [slurp [dict get $result corners $corner svg]]
        list [expr {[llength $csv] - 2 == [llength [dict get $result corners $corner rows]]}] \
            [string match {<?xml*<svg*</svg>*} $svg]
    }
} -result {{1 1} {1 1}}

test char-run-6 {the report prints each corner's picks beside the paper's} -body {
    set report [::wac::char::Report $result]
    list [regexp -all {(?n)^  peak fT } $report] [regexp -all {(?n)^  NFmin [0-9.]+ dB @ 2.44 GHz} $report] \
        [regexp -all {(?n)^  at J_OPT, 2.44 GHz: Rn\*W \d+ ohm\*um \(paper 1880\)} $report]
} -result {2 2 2}

test char-run-7 {the fit and the NF-versus-Rs sweep agree on RSOPT within 10% at every density} -body {
    set worst 0.0
    foreach corner {typ ss} {
        foreach row [dict get $result corners $corner rows] {
            set n [dict get $row noise 0]
            set worst [expr {max($worst, abs([dict get $n rsopt_sweep_w] / [dict get $n rsopt_w] - 1.0))}]
        }
    }
    expr {$worst < 0.10}
} -result 1

# ---- second simulations at one density ----

# Runs DECK_BODY (netlist and control lines, data lines "wac: ...") at typ in a fresh folder;
# returns the figures.
proc second_run {label body} {
    global tmp
    set dir [::wac::spice::rundir [file join $tmp second_$label]]
    set chan [open [file join $dir second.sp] w]
    puts $chan "* second simulation: $label\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n$body\n.end"
    close $chan
    set run [lindex [::wac::spice::run [list [list $dir second.sp]]] 0]
    return [::wac::spice::parse [dict get $run output] [dict get $run errors] $label]
}

# Bias tees keep the 50 ohm ports of .sp out of the DC path (a port's z0 drops 60 mV of
# VDS at 1.2 mA otherwise).
proc two_port {vgs rfmode} {
    return "X1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=$rfmode
V1 p1 0 dc 0 ac 1 portnum=1 z0=50
V2 p2 0 dc 0 ac 0 portnum=2 z0=50
C1 p1 g 1
C2 p2 d 1
L1 bg g 1
L2 bd d 1
VG bg 0 $vgs
VD bd 0 0.45"
}

set rows [dict get $result corners typ rows]
set row [lindex $rows 20]
set vgs [dict get $row vgs_v]
set pi [expr {acos(-1.0)}]

# The model's own operating point at the same VGS: Cgg = cgg + cgsol + cgdol, Cgd = cgd +
# cgdol, Cgs = cgs + cgsol, Cgb = cgb, Csb = cbs + cjs, Cdb = cbd + cjd (intrinsic, overlap
# and junction parts, as PSP reports them); fT = gm / (2 pi Cgg); gds is Re(y22) at 1 GHz.
test char-second-1 {gm, gds, capacitances and fT of one density against the model's operating point} -body {
    set names {gm gds cgg cgsol cgdol cgs cgd cgb cbs cjs cbd cjd}
    set lines [list "X1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10 rfmode=0" "VG g 0 $vgs" "VD d 0 0.45" ".control" "op"]
    foreach name $names {
        lappend lines "let v = @n.x1.nsg13_lv_nmos\[$name\]" "echo \"wac: $name = \$&v\""
    }
    lappend lines "echo \"wac: end = 1\"" ".endc"
    set op [second_run op [join $lines \n]]
    dict with op {}
    set w 10.0
    set expected [dict create \
        gm_ms_um [expr {$gm / $w * 1e3}] \
        gds_ms_um [expr {$gds / $w * 1e3}] \
        cgg_ff_um [expr {($cgg + $cgsol + $cgdol) / $w * 1e15}] \
        cgd_ff_um [expr {($cgd + $cgdol) / $w * 1e15}] \
        cgs_ff_um [expr {($cgs + $cgsol) / $w * 1e15}] \
        cgb_ff_um [expr {$cgb / $w * 1e15}] \
        csb_ff_um [expr {($cbs + $cjs) / $w * 1e15}] \
        cdb_ff_um [expr {($cbd + $cjd) / $w * 1e15}] \
        ft_ghz [expr {$gm / (2.0 * $pi * ($cgg + $cgsol + $cgdol)) / 1e9}]]
    set out {}
    dict for {key value} $expected {
        if {![near [dict get $row $key] $value 0.01]} {
            lappend out "$key: table [dict get $row $key], operating point $value"
        }
    }
    set out
} -result {}

# fMAX from a second, independent analysis: the .sp Y parameters of the rfmode=1 device at
# 1 GHz, U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)), fMAX = f sqrt(U).
test char-second-2 {fMAX of one density against the .sp analysis of the RF model} -body {
    set lines [list [two_port $vgs 1] ".control" "sp lin 1 1e9 1e9 0"]
    foreach y {y_1_1 y_1_2 y_2_1 y_2_2} {
        lappend lines "let v = real($y)" "echo \"wac: ${y}_re = \$&v\"" "let v = imag($y)" "echo \"wac: ${y}_im = \$&v\""
    }
    lappend lines "echo \"wac: end = 1\"" ".endc"
    set sp [second_run fmax [join $lines \n]]
    dict with sp {}
    set num [expr {hypot($y_2_1_re - $y_1_2_re, $y_2_1_im - $y_1_2_im)}]
    set u [expr {$num * $num / (4.0 * ($y_1_1_re * $y_2_2_re - $y_1_2_re * $y_2_1_re))}]
    set fmax [expr {1e9 * sqrt($u) / 1e9}]
    list [near [dict get $row fmax_ghz] $fmax 0.01] [expr {$fmax > 20}]
} -result {1 1}

# NFmin and Rn at J_OPT against ngspice's .sp noise output. That output is normalised to the
# circuit temperature (300.15 K at typ), not to 290 K: found here, its Rn and NFmin-1 read
# 290/300.15 of the .noise fit's to four digits. The comparison scales by that ratio.
test char-second-3 {NFmin, Rn and ZSOPT at J_OPT against the .sp noise analysis} -body {
    set at [dict get $result corners typ picks nf,0]
    set lines [list [two_port [dict get $at vgs_v] 0] ".control" "sp lin 1 2.44e9 2.44e9 1"]
    lappend lines "let v = real(nfmin)" "echo \"wac: nfmin = \$&v\"" "let v = real(rn)" "echo \"wac: rn = \$&v\"" \
        "let v = real(sopt)" "echo \"wac: sopt_re = \$&v\"" "let v = imag(sopt)" "echo \"wac: sopt_im = \$&v\"" \
        "echo \"wac: end = 1\"" ".endc"
    set sp [second_run noise [join $lines \n]]
    set scale [expr {290.0 / 300.15}]
    set w 10.0
    set fmin_ours [expr {pow(10.0, [dict get $at value] / 10.0)}]
    set fmin_sp [expr {pow(10.0, [dict get $sp nfmin] / 10.0)}]
    # ZSOPT from the optimum reflection coefficient at 50 ohm
    set gr [dict get $sp sopt_re]
    set gi [dict get $sp sopt_im]
    set d [expr {(1.0 - $gr) ** 2 + $gi ** 2}]
    set rsopt [expr {50.0 * (1.0 - $gr * $gr - $gi * $gi) / $d}]
    set xsopt [expr {50.0 * 2.0 * $gi / $d}]
    list [near [expr {($fmin_ours - 1.0) * $scale}] [expr {$fmin_sp - 1.0}] 0.03] \
        [near [expr {[dict get $at rn_w] / $w * $scale}] [dict get $sp rn] 0.03] \
        [near [expr {[dict get $at rsopt_w] / $w}] $rsopt 0.05] \
        [near [expr {[dict get $at xsopt_wf] / $w / 2.44}] $xsopt 0.05]
} -result {1 1 1 1}

# ---- failures of the run itself ----

test char-fail-1 {a kit folder without models fails the run, names the corner, writes no summary} -body {
    set saved $env(PDK_ROOT)
    set fake [file join $tmp fakekit]
    file mkdir [file join $fake ihp-sg13g2 libs.tech ngspice]
    set chan [open [file join $fake ihp-sg13g2 libs.tech ngspice .spiceinit] w]
    puts $chan "* no models here"
    close $chan
    set env(PDK_ROOT) $fake
    set status [catch {::wac::char::run -corners typ -f 2.44e9 -out [file join $tmp fail1]} message]
    set env(PDK_ROOT) $saved
    list $status [string match "wac_char: typ *" $message] [file exists [file join $tmp fail1]]
} -result {1 1 0}

test char-fail-2 {a figure missing from a run fails the table, naming it} -body {
    set text [slurp [file join $::wac::char::build run sg13_lv_nmos_l0.13_wf1_nf10_vds0.45_typ-ss_f2.44_typ ngspice.out]]
    regsub {(?n)^wac: ydg_im\[4,1\] = .*$} $text {} text
    set conditions [::wac::char::Conditions [::wac::char::Options {-corners {typ ss} -f 2.44e9}]]
    set figures [::wac::spice::parse $text "" typ]
    error_of {::wac::char::Table $conditions $figures typ}
} -result {wac_char: typ: the run printed no ydg_im[4,1]}

test char-fail-3 {a garbled figure fails the parser, naming the line} -body {
    set text [slurp [file join $::wac::char::build run sg13_lv_nmos_l0.13_wf1_nf10_vds0.45_typ-ss_f2.44_typ ngspice.out]]
    regsub {(?n)^(wac: ygg_re\[2,0\] = ).*$} $text {\1-nan} text
    error_of {::wac::spice::parse $text "" typ}
} -match glob -result {typ: ygg_re\[2,0\] is "-nan", not a finite number (line *)}

file delete -force $tmp
cleanupTests
