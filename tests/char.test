# Tests of lib/wacsizer/char.tcl: the pickers, the options, the project's own limits on a saved
# run, and the README's wac_char command run once from a fresh folder, checked against second
# simulations of the kit's model.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wacsizer.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_char_test_[pid]]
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

# The README's command (wac_char is ::wac::char::run and its report), run from a fresh
# folder: its results land there (design review R19).
proc git_status {} {
    global root
    return [exec git -C $root status --porcelain --untracked-files=all]
}
set status_before [git_status]
set out [file join $tmp fresh]
file mkdir $out
set here [pwd]
cd $out
set run_error ""
if {[catch {
    set result [::wac::char::run -dev sg13_lv_nmos -wf 1.0 -l 0.13 -corners {typ ff ss}]
    set report [::wac::char::Report $result]
} message]} {
    set run_error $message
}
cd $here
set status_after [git_status]

test char-run-1 {the README's wac_char command runs at typ, ff and ss} -body {
    set run_error
} -result {}

test char-out-1 {from a fresh folder, wac_char writes there and leaves the checkout as it was (R19)} -body {
    set stem sg13_lv_nmos_l0.13_wf1_nf10_vds0.45_typ-ff-ss_f2.44
    list [file isfile [file join $out $stem.json]] [file isfile [file join $out ${stem}_ff.svg]] \
        [file isfile [file join $out ${stem}_ss.csv]] [glob -nocomplain -directory $out run.*] \
        [expr {$status_after eq $status_before}] [string match "*summary $out/$stem.json*" $report]
} -result {1 1 1 {} 1 1}

test char-report-1 {the report counts one corner as one corner} -body {
    set one [dict replace $result corners [dict create typ [dict get $result corners typ]]]
    list [string match "* s wall for 1 corner" [::wac::char::Report $one]] \
        [string match "* s wall for 3 corners side by side" [::wac::char::Report $result]]
} -result {1 1}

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
} -result {sg13_lv_nmos_l0.13_wf1_nf10_vds0.45_typ-ff-ss_f2.44.json ihp-sg13g2 sg13_lv_nmos 0.13 1 10 0.45 {typ ff ss} 2.44e+09 27 85 ss}

test char-run-4 {the summary holds the per-J table with noise parameters (design review R14)} -body {
    set data [::json::json2dict [slurp [dict get $result json]]]
    set table [dict get $data corners typ table]
    set row [lindex $table 10]
    list [expr {[llength $table] == [llength [dict get $result corners typ rows]]}] \
        [lsort [dict keys $row]] [lsort [dict keys [lindex [dict get $row noise] 0]]]
} -result {1 {cdb_ff_um cgb_ff_um cgd_ff_um cgg_ff_um cgs_ff_um csb_ff_um fmax_ghz ft_ghz gds_ms_um gm_ms_um gmb_ms_um j_ma_um noise vgs_v} {nfmin_db rn_w rsopt_w xsopt_wf}}

test char-run-5 {a CSV table and an SVG plot for each corner} -body {
    lmap corner {typ ff ss} {
        set csv [split [string trim [slurp [dict get $result corners $corner csv]]] \n]
        set svg [slurp [dict get $result corners $corner svg]]
        list [expr {[llength $csv] - 2 == [llength [dict get $result corners $corner rows]]}] \
            [string match {<?xml*<svg*</svg>*} $svg]
    }
} -result {{1 1} {1 1} {1 1}}

test char-run-6 {the report prints each corner's picks beside the paper's} -body {
    set report [::wac::char::Report $result]
    list [regexp -all {(?n)^  peak fT } $report] [regexp -all {(?n)^  NFmin [0-9.]+ dB @ 2.44 GHz} $report] \
        [regexp -all {(?n)^  at J_OPT, 2.44 GHz: Rn\*W \d+ ohm\*um \(paper 1880\)} $report]
} -result {3 3 3}

test char-run-7 {the fit and the NF-versus-Rs sweep agree on RSOPT within 10% at every density} -body {
    set worst 0.0
    foreach corner {typ ff ss} {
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

# bias tees: a port's z0 would otherwise sit in the DC path and pull the drain down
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
test char-second-1 {gm, gmb, gds, capacitances and fT of one density against the model's operating point} -body {
    set names {gm gmb gds cgg cgsol cgdol cgs cgd cgb cbs cjs cbd cjd}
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
        gmb_ms_um [expr {$gmb / $w * 1e3}] \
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

# ---- the project's own limits, just inside and just outside ----

# tests/cases/char_run_typ.out holds the data lines of wac_char's typ deck at 2.44 GHz for the
# grid's first six densities (tests/cases/char_run_typ.tcl writes it). Its bias loop never
# reaches VGS_MAX, so each case adds a "top" line; each limit is then met by editing point 3.
set saved_conditions [::wac::char::Conditions [::wac::char::Options {-corners typ -f 2.44e9}]]
set saved_text [slurp [file join $root tests cases char_run_typ.out]]

# The saved output with EDITS, NAME VALUE pairs: a figure it holds takes the new value, any
# other name is added as a line. Values are written with every digit (%.17g), so a ratio
# set here reaches Table unrounded.
proc saved_output {edits} {
    set text $::saved_text
    dict for {name value} $edits {
        set line "wac: $name = [format %.17g $value]"
        set at [string first "\nwac: $name = " $text]
        if {$at < 0} {
            append text $line\n
        } else {
            set end [string first \n $text [expr {$at + 1}]]
            set text [string replace $text [expr {$at + 1}] [expr {$end - 1}] $line]
        }
    }
    return $text
}

# Table on the saved output with EDITS: "N rows" when it passes, its error otherwise.
proc saved_table {edits} {
    set figures [::wac::spice::parse [saved_output $edits] "" typ]
    if {[catch {::wac::char::Table $::saved_conditions $figures typ} rows]} {
        return $rows
    }
    return "[llength $rows] rows"
}

set saved_figures [::wac::spice::parse [saved_output {top 6}] "" typ]
set saved_rows [::wac::char::Table $saved_conditions $saved_figures typ]

proc saved {name} {
    dict get $::saved_figures $name
}

# Figure NAME of point 3 at ac point F (0: 1 GHz, 1: 2 GHz) as {re im}
proc saved_y {name f} {
    list [saved ${name}_re\[3,$f\]] [saved ${name}_im\[3,$f\]]
}

# Edits that scale figure NAME of point 3 at ac point F, both parts, by SCALE
proc scaled_y {name f scale} {
    lassign [saved_y $name $f] re im
    dict create ${name}_re\[3,$f\] [expr {$re * $scale}] ${name}_im\[3,$f\] [expr {$im * $scale}]
}

# Drain current of point 3 for J/target = RATIO (10 um wide)
proc drain_current {ratio} {
    expr {[lindex [::wac::char::Grid] 3] * $ratio * 10.0 * 1e-3}
}

# fT of point 3 at ac point F: f |ydg / ygg|
proc saved_ft {f} {
    lassign [saved_y ydg $f] dr di
    lassign [saved_y ygg $f] gr gi
    expr {($f + 1) * 1e9 * hypot($dr, $di) / hypot($gr, $gi)}
}

# Mason's U of point 3 at ac point F: {|y21 - y12|^2  4 (g11 g22 - g12 g21)} of rfmode=1
proc saved_mason {f} {
    lassign [saved_y r11 $f] g11
    lassign [saved_y r12 $f] g12 b12
    lassign [saved_y r21 $f] g21 b21
    lassign [saved_y r22 $f] g22
    list [expr {($g21 - $g12) ** 2 + ($b21 - $b12) ** 2}] [expr {4.0 * ($g11 * $g22 - $g12 * $g21)}]
}

# Edits of point 3's r22 at ac point F, both parts scaled, that make Mason's denominator DEN
proc mason_denominator {f den} {
    lassign [saved_y r11 $f] g11
    lassign [saved_y r12 $f] g12
    lassign [saved_y r21 $f] g21
    lassign [saved_y r22 $f] g22
    scaled_y r22 $f [expr {($den / 4.0 + $g12 * $g21) / $g11 / $g22}]
}

# Edits of point 3's r22 at 2 GHz for fMAX(2 GHz) / fMAX(1 GHz) = RATIO. From
# fMAX = f sqrt(U), U = num / den: den(2 GHz) = 4 num(2 GHz) den(1 GHz) / (RATIO^2 num(1 GHz)).
proc fmax_rolloff {ratio} {
    lassign [saved_mason 0] num1 den1
    lassign [saved_mason 1] num2
    mason_denominator 1 [expr {4.0 * $num2 * $den1 / ($ratio ** 2 * $num1)}]
}

# Edits of point 3's NF-versus-Rs sweep at 2.44 GHz (noise points 6-12) for rsweep / rsopt =
# RATIO: Rs times s and inoise times sqrt(s) keep each NF and move the sweep's minimum to s Rs.
proc rsopt_sweep {ratio} {
    set noise [dict get [lindex $::saved_rows 3] noise 0]
    set s [expr {$ratio * [dict get $noise rsopt_w] / [dict get $noise rsopt_sweep_w]}]
    set edits [dict create top 6]
    for {set p 6} {$p <= 12} {incr p} {
        dict set edits nz_r\[3,0,$p\] [expr {[saved nz_r\[3,0,$p\]] * $s}]
        dict set edits nz_in\[3,0,$p\] [expr {[saved nz_in\[3,0,$p\]] * sqrt($s)}]
    }
    return $edits
}

test char-limit-1 {the saved output, its top added, passes the table at every point} -body {
    list [llength $saved_rows] [saved_table {top 6}]
} -result {6 {6 rows}}

test char-limit-2 {five points of the sweep pass; four fail} -body {
    list [saved_table {top 5}] [saved_table {top 4}]
} -result {{5 rows} {wac_char: typ: the gate reaches VGS_MAX at 0.00942942 mA/um, leaving 4 points of the sweep}}

test char-limit-3 {a point drawing 0.99% above its target passes; 1.01% fails} -body {
    list [saved_table [list top 6 id\[3\] [drain_current 1.0099]]] \
        [saved_table [list top 6 id\[3\] [drain_current 1.0101]]]
} -result {{6 rows} {wac_char: typ: point 3 draws 0.00812776 mA/um against 0.00804649 asked; the bias loop did not settle}}

test char-limit-4 {a point drawing 0.99% below its target passes; 1.01% fails} -body {
    list [saved_table [list top 6 id\[3\] [drain_current 0.9901]]] \
        [saved_table [list top 6 id\[3\] [drain_current 0.9899]]]
} -result {{6 rows} {wac_char: typ: point 3 draws 0.00796522 mA/um against 0.00804649 asked; the bias loop did not settle}}

test char-limit-5 {fT 4.99% up from 1 to 2 GHz passes; 5.01% fails} -body {
    set ratio [expr {[saved_ft 1] / [saved_ft 0]}]
    list [saved_table [dict merge {top 6} [scaled_y ydg 1 [expr {1.0499 / $ratio}]]]] \
        [saved_table [dict merge {top 6} [scaled_y ydg 1 [expr {1.0501 / $ratio}]]]]
} -result {{6 rows} {wac_char: typ: point 3 (0.00804644 mA/um): ft reads 1.43103e+10 Hz at 1 GHz and 1.50273e+10 Hz at 2 GHz, not a 20 dB/decade roll-off}}

test char-limit-6 {fT 4.99% down from 1 to 2 GHz passes; 5.01% fails} -body {
    set ratio [expr {[saved_ft 1] / [saved_ft 0]}]
    list [saved_table [dict merge {top 6} [scaled_y ydg 1 [expr {0.9501 / $ratio}]]]] \
        [saved_table [dict merge {top 6} [scaled_y ydg 1 [expr {0.9499 / $ratio}]]]]
} -result {{6 rows} {wac_char: typ: point 3 (0.00804644 mA/um): ft reads 1.43103e+10 Hz at 1 GHz and 1.35934e+10 Hz at 2 GHz, not a 20 dB/decade roll-off}}

test char-limit-7 {fMAX 4.99% up from 1 to 2 GHz passes; 5.01% fails} -body {
    list [saved_table [dict merge {top 6} [fmax_rolloff 1.0499]]] \
        [saved_table [dict merge {top 6} [fmax_rolloff 1.0501]]]
} -result {{6 rows} {wac_char: typ: point 3 (0.00804644 mA/um): fmax reads 4.05211e+10 Hz at 1 GHz and 4.25512e+10 Hz at 2 GHz, not a 20 dB/decade roll-off}}

test char-limit-8 {fMAX 4.99% down from 1 to 2 GHz passes; 5.01% fails} -body {
    list [saved_table [dict merge {top 6} [fmax_rolloff 0.9501]]] \
        [saved_table [dict merge {top 6} [fmax_rolloff 0.9499]]]
} -result {{6 rows} {wac_char: typ: point 3 (0.00804644 mA/um): fmax reads 4.05211e+10 Hz at 1 GHz and 3.8491e+10 Hz at 2 GHz, not a 20 dB/decade roll-off}}

# g12 and g22 at 0 make the denominator exactly 0; a g22 solved for 0 would leave a
# rounding residue of either sign.
test char-limit-9 {Mason's U with a denominator of 0 or just below fails} -body {
    set den [lindex [saved_mason 0] 1]
    list [saved_table {top 6 r12_re[3,0] 0 r22_re[3,0] 0}] \
        [saved_table [dict merge {top 6} [mason_denominator 0 [expr {-1e-6 * $den}]]]]
} -result {{wac_char: typ: point 3, 1e+09 Hz: Mason's U has a denominator at or below 0} {wac_char: typ: point 3, 1e+09 Hz: Mason's U has a denominator at or below 0}}

# A millionth of each frequency's own denominator: fMAX rises a thousandfold and keeps its
# roll-off, so the whole table passes.
test char-limit-10 {Mason's U with a small positive denominator passes the table} -body {
    set edits [dict create top 6]
    foreach f {0 1} {
        set den [lindex [saved_mason $f] 1]
        set edits [dict merge $edits [mason_denominator $f [expr {1e-6 * $den}]]]
    }
    set rows [::wac::char::Table $saved_conditions [::wac::spice::parse [saved_output $edits] "" typ] typ]
    set fmax [dict get [lindex $rows 3] fmax_ghz]
    list [llength $rows] [format %.6f [expr {$fmax / [dict get [lindex $saved_rows 3] fmax_ghz]}]]
} -result {6 1000.000000}

test char-limit-11 {the sweep's RSOPT 9.99% above the fit's passes; 10.01% fails} -body {
    list [saved_table [rsopt_sweep 1.0999]] [saved_table [rsopt_sweep 1.1001]]
} -result {{6 rows} {wac_char: typ: point 3 (0.00804644 mA/um), 2.44e+09 Hz: RSOPT from the fit (860.065 ohm) and from the NF-versus-Rs sweep (946.157 ohm) differ by more than 10%}}

test char-limit-12 {the sweep's RSOPT 9.99% below the fit's passes; 10.01% fails} -body {
    list [saved_table [rsopt_sweep 0.9001]] [saved_table [rsopt_sweep 0.8999]]
} -result {{6 rows} {wac_char: typ: point 3 (0.00804644 mA/um), 2.44e+09 Hz: RSOPT from the fit (860.065 ohm) and from the NF-versus-Rs sweep (773.972 ohm) differ by more than 10%}}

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
    # the failed run's folder stays for its logs, and the message points into it
    set logs [glob -nocomplain -directory [file join $tmp fail1] run.*]
    list $status [string match "wac_char: typ *" $message] [glob -nocomplain -directory [file join $tmp fail1] *.json] \
        [llength $logs] [string match "*[lindex $logs 0]*" $message]
} -result {1 1 {} 1 1}

test char-fail-2 {a figure missing from a run fails the table, naming it} -body {
    set text [saved_output {top 6}]
    regsub {(?n)^wac: ydg_im\[4,1\] = .*$} $text {} text
    set figures [::wac::spice::parse $text "" typ]
    error_of {::wac::char::Table $saved_conditions $figures typ}
} -result {wac_char: typ: the run printed no ydg_im[4,1]}

test char-fail-3 {a garbled figure fails the parser, naming the line} -body {
    set text $saved_text
    regsub {(?n)^(wac: ygg_re\[2,0\] = ).*$} $text {\1-nan} text
    error_of {::wac::spice::parse $text "" typ}
} -result {typ: ygg_re[2,0] is "-nan", not a finite number (line 201)}

# ---- the committed table at another width ----

# sg13_lv_nmos w=40u l=0.13u ng=40 at VDS 0.45 V, typ, drawing 40 um x 0.074 mA/um = 2.96 mA;
# its gm and Cgs per um must agree within 2% with the table's, read at 0.074 mA/um.
test char-r14-1 {gm and Cgs per um interpolated at 0.074 mA/um against a 40 um device (design review R14)} -body {
    set at [::wac::lna::At [::wac::char::load [file join $root char sg13_lv_nmos.json]] typ 2.44e9 0.074]
    # gate settles where the drain takes IB
    set lines [list "X1 d g 0 0 sg13_lv_nmos w=40u l=0.13u ng=40 rfmode=0" "VD d 0 0.45" \
        "IB 0 g dc 2.96m" "FB g 0 VD -1" "RB g 0 1e9" ".nodeset v(g)=0.8" ".control" "op"]
    foreach name {gm cgs cgsol} {
        lappend lines "let v = @n.x1.nsg13_lv_nmos\[$name\]" "echo \"wac: $name = \$&v\""
    }
    lappend lines "echo \"wac: end = 1\"" ".endc"
    set op [second_run r14 [join $lines \n]]
    dict with op {}
    set out {}
    foreach {key value} [list gm_ms_um [expr {$gm / 40.0 * 1e3}] cgs_ff_um [expr {($cgs + $cgsol) / 40.0 * 1e15}]] {
        if {![near [dict get $at $key] $value 0.02]} {
            lappend out "$key: table [dict get $at $key], operating point $value"
        }
    }
    set out
} -result {}

file delete -force $tmp
cleanupTests
