# wacsizer: wac_lna, steps 1-4 of the paper's LNA sizing under a current budget.
#
# Step 1 reads J_OPT from a characterisation whose conditions match (running wac_char when
# none does), step 2 picks the finger width, step 3 decides LM from a cascode fT sweep, and
# step 4 checks the cascode headroom at the lowest supply, then sizes M1 for the budget and
# picks Cex for the least NF at ss with S11 held at every corner. Each candidate input is
# matched on the bench's input network from ngspice Y parameters of the core and checked in
# ngspice at typ, ff and ss. Steps 5-7 (the final LS, LG, LD and Cout) come later.

package require Tcl 8.6
package require json
package require json::write
package require math::complexnumbers
package provide wacsizer::lna 0.1

foreach module {kit spice noise char} {
    if {[info commands ::wac::${module}::*] eq ""} {
        source [file join [file dirname [info script]] $module.tcl]
    }
}

namespace eval ::wac::lna {
    namespace export run
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # run folders (never committed)
    variable build [file join $root build lna]
    # where characterisations are looked for: the committed ones, then those that wac_lna ran
    variable char_dir [file join $root char]
    variable cache_dir [file join $root build char]

    variable defaults [dict create \
        -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50 -q 10 -corner typ -name lna_core \
        -dev sg13_lv_nmos -kit ihp-sg13g2 -out ""]

    # Finger widths of step 2, um; the first is the default
    variable wf_candidates {1.0 2.0}
    # The characterisation's test device: fingers and the reference frequency set
    variable char_nf 10
    variable char_freqs {1e9 2e9 2.44e9 3e9 4e9 5e9 6e9}
    # Characterisations are kept on a 50 mV grid of VDS, so requests whose M1 sits within
    # 25 mV of each other share one.
    variable vds_step 0.05

    # Bias mirror 1:N; the bias branch takes IDD/(N + 1). N = 20 keeps at least 95% of the
    # budget in the core (design review R16); the corner-check issue makes N a sizing choice.
    variable mirror_ratio 20
    # Headroom (design review R3): VGS2 + VDSsat1 + 50 mV <= VDD, M2 widened by these ratios
    variable headroom_margin 0.05
    variable m2_ratios {1 1.5 2 2.5 3 4 5 6}

    # Step 3: LM*Nf of the sweep in nH (LM scales as 1/Nf), and the rule's threshold
    variable lm_nf_nh {0 0.25 0.5 1 2 4 8 16}
    variable lm_keep_db 0.5

    # Bench conventions (*wacsizer: architecture*, section 2): 100 fF at the pad, 50 fF at
    # each inductor end. The exploration decks feed M1's gate through a 10 kohm resistor from
    # an ideal bias, the value of the hand core's rppd RB.
    variable c_pad 100e-15
    variable c_end 50e-15
    variable rb 10e3
    # Cin, the DC block: five times the gate's capacitance with Cex, at least 0.5 pF
    variable cin_ratio 5.0
    variable cin_min 0.5e-12
    # Cex grid, F: 25 fF to 1.6 pF in steps of 2^(1/3)
    variable cex_grid {}
    for {set k 0} {$k <= 18} {incr k} {
        lappend cex_grid [expr {25e-15 * pow(2.0, $k / 3.0)}]
    }
    # S11 band and sweep around f0 (design review R13): steps of 0.41% of f0, the band
    # f0*(1 +- 1.64%) on points 11-19 and f0 on point 15 of 33, f0*(0.9385-1.0697)
    variable sweep_step 0.0041
    variable sweep_points 33
    variable sweep_center 15
    variable band_half 4
    variable s11_max_db -10.0
}

proc ::wac::lna::Fail {message} {
    return -level 2 -code error -errorcode {WAC LNA} "wac_lna: [regsub -all {\s*\n\s*} $message { }]"
}

interp alias {} ::wac::lna::Num {} ::wac::char::Num

# ---- request ----

# Options of wac_lna, checked; returns the option dict with every default filled in.
proc ::wac::lna::Options {arguments} {
    variable defaults
    variable build
    set opts [::wac::kit::Options wac_lna $arguments $defaults \
        "-f0 HZ -vdd V -idd A -z0 OHM -q Q -corner NAME -name CELL -dev DEV -kit KIT -out DIR"]
    if {[catch {::wac::kit::require_kit [dict get $opts -kit]} message]} {
        Fail "-kit: $message"
    }
    set dev [dict get $opts -dev]
    if {$dev ni [::wac::kit::devices]} {
        Fail "-dev \"$dev\" is not a device of [::wac::kit::name] that wac_lna sizes: expected [join [::wac::kit::devices] {, }]"
    }
    CheckRange -f0 [dict get $opts -f0] 0.5e9 10e9 Hz
    CheckRange -vdd [dict get $opts -vdd] 0.9 1.5 V
    set idd [dict get $opts -idd]
    if {![::wac::kit::IsFinite $idd] || !($idd > 0) || $idd > 50e-3} {
        Fail "-idd \"$idd\" must be a current budget above 0 and at most 50e-3 A"
    }
    CheckRange -z0 [dict get $opts -z0] 10 200 ohm
    CheckRange -q [dict get $opts -q] 2 100 ""
    set corner [dict get $opts -corner]
    set corners [Corners [dict get $opts -vdd]]
    if {![dict exists $corners $corner]} {
        Fail "-corner \"$corner\": expected one of [join [dict keys $corners] {, }]"
    }
    set name [dict get $opts -name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        Fail "-name \"$name\" is not a cell name (letters, digits, _)"
    }
    if {[dict get $opts -out] eq ""} {
        dict set opts -out [file join $build $name]
    }
    return $opts
}

proc ::wac::lna::CheckRange {option value low high unit} {
    ::wac::kit::CheckRange wac_lna $option $value $low $high $unit
}

# The binding corners of the limits file (typ, ff, ss), each supply scaled with the
# request's VDD against typ's: name -> dict process temp vdd cap res.
proc ::wac::lna::Corners {vdd} {
    variable root
    set all [::wac::kit::limits_corners [file join $root signoff lna_core.limits.toml]]
    set typ_vdd [dict get $all typ vdd]
    set out [dict create]
    foreach name {typ ff ss} {
        set spec [dict get $all $name]
        foreach key {cap res} {
            if {![dict exists $spec $key]} {dict set spec $key typ}
        }
        dict set spec vdd [expr {$vdd * [dict get $spec vdd] / double($typ_vdd)}]
        dict set out $name $spec
    }
    return $out
}

# The corner with the lowest supply (ss in the limits file).
proc ::wac::lna::LowestSupply {corners} {
    set best ""
    dict for {name spec} $corners {
        if {$best eq "" || [dict get $spec vdd] < [dict get $corners $best vdd]} {
            set best $name
        }
    }
    return $best
}

# ---- characterisation (step 1) ----

# Conditions as wac_char writes them, for ::wac::char::Stem.
proc ::wac::lna::CharConditions {dev wf vds corners freqs} {
    variable char_nf
    return [dict create dev $dev wf_um [expr {double($wf)}] \
        l_um [dict get [::wac::kit::device $dev] lmin_um] nf $char_nf vds_v [expr {double($vds)}] \
        corners [concat {*}[lmap c $corners {list $c {}}]] freqs_hz $freqs]
}

# Path of the characterisation of DEV at finger width WF and VDS that holds CORNER at
# frequency F0 with the limits file's process and temperature, or "" when none is found.
# The reference frequency set serves any F0 inside it.
proc ::wac::lna::FindChar {dev wf vds corner f0 corners} {
    variable char_dir
    variable cache_dir
    variable char_freqs
    set sets [list \
        [list {typ ff ss} $char_freqs] [list {typ ff ss} [list $f0]] [list [list $corner] [list $f0]]]
    foreach set $sets {
        lassign $set names freqs
        set conditions [CharConditions $dev $wf $vds $names $freqs]
        foreach dir [list $char_dir $cache_dir] {
            set path [file join $dir [::wac::char::Stem $conditions].json]
            if {![file isfile $path]} continue
            set data [LoadChar $path]
            if {[CharMatches $data $dev $wf $vds $corner $f0 $corners]} {
                return $path
            }
        }
    }
    return ""
}

# Whether characterisation DATA was made for DEV, WF, VDS and holds CORNER (its process
# and temperature) and a frequency range that covers F0.
proc ::wac::lna::CharMatches {data dev wf vds corner f0 corners} {
    set c [dict get $data conditions]
    if {[dict get $c kit] ne [::wac::kit::name] || [dict get $c dev] ne $dev} {return 0}
    if {abs([dict get $c wf_um] - $wf) > 1e-9 || abs([dict get $c vds_v] - $vds) > 1e-9} {return 0}
    if {abs([dict get $c l_um] - [dict get [::wac::kit::device $dev] lmin_um]) > 1e-9} {return 0}
    if {![dict exists $data corners $corner]} {return 0}
    set spec [dict get $corners $corner]
    if {[dict get $data corners $corner process] ne [dict get $spec process] ||
        [dict get $data corners $corner temp_c] != [dict get $spec temp]} {return 0}
    set freqs [dict get $c freqs_hz]
    set low [tcl::mathfunc::min {*}$freqs]
    set high [tcl::mathfunc::max {*}$freqs]
    return [expr {$f0 >= $low * (1 - 1e-9) && $f0 <= $high * (1 + 1e-9)}]
}

proc ::wac::lna::LoadChar {path} {
    variable loaded
    if {[info exists loaded($path)]} {return $loaded($path)}
    if {[catch {
        set chan [open $path r]
        set text [read $chan]
        close $chan
        set data [json::json2dict $text]
    } message]} {
        Fail "characterisation $path: cannot read: $message"
    }
    foreach key {conditions corners} {
        if {![dict exists $data $key]} {
            Fail "characterisation $path: no \"$key\""
        }
    }
    set loaded($path) $data
    return $data
}

# A characterisation that matches, run when none does. Returns {path note}.
proc ::wac::lna::Characterisation {dev wf vds corner f0 corners} {
    variable cache_dir
    variable char_nf
    set path [FindChar $dev $wf $vds $corner $f0 $corners]
    if {$path ne ""} {return [list $path ""]}
    set args [list -dev $dev -wf $wf -l [dict get [::wac::kit::device $dev] lmin_um] \
        -nf $char_nf -vds $vds -corners [list $corner] -f [list $f0] -out $cache_dir]
    if {[catch {::wac::char::run {*}$args} result]} {
        Fail "running wac_char [join $args { }]: $result"
    }
    set path [dict get $result json]
    return [list $path "no characterisation of $dev at Wf [Num $wf] um, VDS [Num $vds] V, $corner, [Num [expr {$f0 / 1e9}]] GHz was found; ran wac_char [join $args { }], which wrote $path"]
}

# The two frequencies of FREQS around F0 and the weight of the second: {i k t}.
proc ::wac::lna::Bracket {freqs f0} {
    set n [llength $freqs]
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $freqs $i] / $f0 - 1.0) < 1e-9} {return [list $i $i 0.0]}
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set fa [lindex $freqs $i]
        set fb [lindex $freqs [expr {$i + 1}]]
        if {$f0 > $fa && $f0 < $fb} {
            return [list $i [expr {$i + 1}] [expr {($f0 - $fa) / ($fb - $fa)}]]
        }
    }
    Fail "frequency [Num $f0] Hz lies outside the characterisation's [Num [lindex $freqs 0]]-[Num [lindex $freqs end]] Hz"
}

# J_OPT (mA/um) and NFmin (dB) at CORNER and F0, linear in f between characterised frequencies.
proc ::wac::lna::Jopt {data corner f0} {
    set freqs [dict get $data conditions freqs_hz]
    lassign [Bracket $freqs $f0] i k t
    set picks [dict get $data corners $corner picks min_nf]
    set a [lindex $picks $i]
    set b [lindex $picks $k]
    set j [expr {(1 - $t) * [dict get $a at j_ma_um] + $t * [dict get $b at j_ma_um]}]
    set nf [expr {(1 - $t) * [dict get $a at nfmin_db] + $t * [dict get $b at nfmin_db]}]
    return [dict create j_ma_um $j nfmin_db $nf]
}

# Per-um figures at density J (mA/um), CORNER and F0 from the per-J table (design review
# R14): log J between rows, linear f between frequencies. Noise: rn_w and rsopt_w in
# ohm*um, xsopt_w in ohm*um at F0, nfmin_db.
proc ::wac::lna::At {data corner f0 j} {
    set rows [dict get $data corners $corner table]
    set logj [lmap row $rows {expr {log10([dict get $row j_ma_um])}}]
    set x [expr {log10($j)}]
    if {$x < [lindex $logj 0] || $x > [lindex $logj end]} {
        Fail "J [Num $j] mA/um lies outside the characterised [Num [dict get [lindex $rows 0] j_ma_um]]-[Num [dict get [lindex $rows end] j_ma_um]] mA/um at $corner"
    }
    set out [dict create j_ma_um $j]
    foreach key {vgs_v gm_ms_um gds_ms_um cgg_ff_um cgs_ff_um cgd_ff_um csb_ff_um cdb_ff_um ft_ghz fmax_ghz} {
        dict set out $key [::wac::char::Interp $logj [lmap row $rows {dict get $row $key}] $x]
    }
    set freqs [dict get $data conditions freqs_hz]
    lassign [Bracket $freqs $f0] i k t
    foreach key {nfmin_db rn_w rsopt_f xsopt_wf} {
        set values {}
        foreach index [list $i $k] {
            set f [lindex $freqs $index]
            # RSOPT scales about as 1/f, so RSOPT*W*f is what is interpolated
            set column [lmap row $rows {
                set n [lindex [dict get $row noise] $index]
                if {$key eq "rsopt_f"} {expr {[dict get $n rsopt_w] * $f / 1e9}} else {dict get $n $key}
            }]
            lappend values [::wac::char::Interp $logj $column $x]
        }
        dict set out $key [expr {(1 - $t) * [lindex $values 0] + $t * [lindex $values 1]}]
    }
    dict set out rsopt_w [expr {[dict get $out rsopt_f] * 1e9 / $f0}]
    dict set out xsopt_w [expr {[dict get $out xsopt_wf] * 1e9 / $f0}]
    dict unset out rsopt_f
    return $out
}

# ---- noise match with Cex (step 4) ----

# A noiseless shunt Cex across the device's input leaves Gopt, Rn and NFmin and moves Bopt
# by -w*Cex. RSOPT + jXSOPT with Cex, from the device's RSOPT + jXSOPT (ohm) at F.
proc ::wac::lna::ZoptWithCex {rsopt xsopt f cex} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    set m [expr {$rsopt * $rsopt + $xsopt * $xsopt}]
    set g [expr {$rsopt / $m}]
    set b [expr {-$xsopt / $m - $w * $cex}]
    set m2 [expr {$g * $g + $b * $b}]
    return [list [expr {$g / $m2}] [expr {-$b / $m2}]]
}

# The Cex (F) that brings RSOPT to Z0: Bopt' = -sqrt(Gopt/Z0 - Gopt^2), Cex = (Bopt - Bopt')/w.
proc ::wac::lna::CexForRsopt {rsopt xsopt f z0} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    set m [expr {$rsopt * $rsopt + $xsopt * $xsopt}]
    set g [expr {$rsopt / $m}]
    set b [expr {-$xsopt / $m}]
    if {$g >= 1.0 / $z0} {
        Fail "RSOPT = Z0 by Cex: Gopt [Num $g] S is at or above 1/Z0; a shunt capacitance cannot raise RSOPT"
    }
    set cex [expr {($b + sqrt($g / $z0 - $g * $g)) / $w}]
    if {$cex < 0} {
        Fail "RSOPT = Z0 by Cex: the device's RSOPT already lies below Z0 at its Bopt; Cex would be negative"
    }
    return $cex
}

# ---- pickers ----

# Step 2: the finger width that has both the greatest fMAX and the least NFmin; when no
# width has both, the first candidate (the default). ROWS: dicts with wf_um fmax_ghz
# nfmin_db. Returns {wf reason}.
proc ::wac::lna::PickWf {rows} {
    if {[llength $rows] == 0} {Fail "step 2: no finger width to pick from"}
    set by_fmax 0
    set by_nf 0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[dict get [lindex $rows $i] fmax_ghz] > [dict get [lindex $rows $by_fmax] fmax_ghz]} {set by_fmax $i}
        if {[dict get [lindex $rows $i] nfmin_db] < [dict get [lindex $rows $by_nf] nfmin_db]} {set by_nf $i}
    }
    set a [dict get [lindex $rows $by_fmax] wf_um]
    set b [dict get [lindex $rows $by_nf] wf_um]
    if {$by_fmax == $by_nf} {
        return [list $a "[Num $a] um has both the greatest fMAX and the least NFmin"]
    }
    set default [dict get [lindex $rows 0] wf_um]
    return [list $default "[Num $a] um has the greatest fMAX and [Num $b] um the least NFmin; the default [Num $default] um is kept"]
}

# Step 3: LM is kept when it changes S21 at f0 by LIMIT dB or more either way.
proc ::wac::lna::KeepLm {delta_db {limit ""}} {
    variable lm_keep_db
    if {$limit eq ""} {set limit $lm_keep_db}
    return [expr {abs($delta_db) >= $limit}]
}

# Index of the greatest value of VALUES (the first of equals).
proc ::wac::lna::Greatest {values} {
    if {[llength $values] == 0} {Fail "no values to pick the greatest of"}
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {set best $i}
    }
    return $best
}

# Step 4, headroom: VGS2 + VDSsat1 + margin <= VDD.
proc ::wac::lna::HeadroomHolds {vgs2 vdsat1 vdd {margin ""}} {
    variable headroom_margin
    if {$margin eq ""} {set margin $headroom_margin}
    return [expr {$vgs2 + $vdsat1 + $margin <= $vdd}]
}

# Step 4, headroom: the index of the narrowest M2 (the first of HOLDS, in the order of
# growing width) that meets the headroom, or -1.
proc ::wac::lna::FirstHolding {holds} {
    for {set i 0} {$i < [llength $holds]} {incr i} {
        if {[lindex $holds $i]} {return $i}
    }
    return -1
}

# Step 4, Cex: the index of the least NF at ss among ROWS (dicts with nf_ss_db and pass,
# in the grid's order) that pass S11 at every corner. None passing, or the least on the
# grid's first or last point, fails: the range is too narrow.
proc ::wac::lna::PickCex {rows} {
    set best -1
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set row [lindex $rows $i]
        if {![dict get $row pass]} continue
        if {$best < 0 || [dict get $row nf_ss_db] < [dict get [lindex $rows $best] nf_ss_db]} {
            set best $i
        }
    }
    if {$best < 0} {
        Fail "step 4: no Cex of the grid holds S11 <= -10 dB over the band at every corner"
    }
    if {$best == 0 || $best == [llength $rows] - 1} {
        set end [expr {$best == 0 ? "first" : "last"}]
        Fail "step 4: the least NF at ss lies on the Cex grid's $end point ([Num [expr {[dict get [lindex $rows $best] cex_f] * 1e15}]] fF); widen the grid"
    }
    return $best
}

# ---- MIM ----

# Capacitance (F) of a square cap_cmim of side S um at CORNER's cap section.
proc ::wac::lna::MimCap {side {section typ}} {
    set area [::wac::kit::fact mim_carea_f_um2]
    if {$section eq "bcs"} {set area [expr {0.9 * $area}]}
    if {$section eq "wcs"} {set area [expr {1.1 * $area}]}
    return [expr {$area * $side * $side + [::wac::kit::fact mim_cperim_f_um] * 4.0 * $side}]
}

# Side (um, on a 0.05 um grid) of the square cap_cmim nearest capacitance C at cap typ.
proc ::wac::lna::MimSide {c} {
    set a [::wac::kit::fact mim_carea_f_um2]
    set p [expr {4.0 * [::wac::kit::fact mim_cperim_f_um]}]
    set side [expr {(-$p + sqrt($p * $p + 4.0 * $a * $c)) / (2.0 * $a)}]
    return [expr {max(0.05, double([format %.2f [expr {round($side / 0.05) * 0.05}]]))}]
}

# ---- complex arithmetic (tcllib math::complexnumbers) ----

proc ::wac::lna::Cx {re {im 0.0}} {return [::math::complexnumbers::complex $re $im]}
proc ::wac::lna::Add {a b} {return [::math::complexnumbers::+ $a $b]}
proc ::wac::lna::Sub {a b} {return [::math::complexnumbers::- $a $b]}
proc ::wac::lna::Mul {a b} {return [::math::complexnumbers::* $a $b]}
proc ::wac::lna::Div {a b} {
    if {[::math::complexnumbers::mod $b] == 0.0} {Fail "division by a zero impedance or admittance"}
    return [::math::complexnumbers::/ $a $b]
}
proc ::wac::lna::Inv {z} {return [Div [Cx 1.0] $z]}
proc ::wac::lna::Re {z} {return [::math::complexnumbers::real $z]}
proc ::wac::lna::Im {z} {return [::math::complexnumbers::imag $z]}

# Y matrix MATRIX (dict "i,j" -> complex over PORTS) with port K terminated by admittance YT:
# returns the matrix over the other ports.
proc ::wac::lna::Terminate {matrix ports k yt} {
    set rest [lsearch -all -inline -not -exact $ports $k]
    set ykk [Add [dict get $matrix $k,$k] $yt]
    set out [dict create]
    foreach i $rest {
        foreach j $rest {
            dict set out $i,$j [Sub [dict get $matrix $i,$j] \
                [Div [Mul [dict get $matrix $i,$k] [dict get $matrix $k,$j]] $ykk]]
        }
    }
    return $out
}

# ---- the bench network around the core (section 2), at angular frequency W ----

# Series R of an inductor L at Q at f0.
proc ::wac::lna::Rind {l net} {
    return [expr {[dict get $net w0] * $l / [dict get $net q]}]
}

# LS to VSS with its end cap at SRC.
proc ::wac::lna::Yls {ls net} {
    set w [dict get $net w]
    return [Add [Cx 0 [expr {$w * [dict get $net c_end]}]] [Inv [Cx [Rind $ls $net] [expr {$w * $ls}]]]]
}

# DRN's load: LD to VDD with its end cap, and Cout in series with the load.
proc ::wac::lna::Yload {ld cout net} {
    set w [dict get $net w]
    set zcout [Cx [::wac::kit::fact mim_rseries_ohm] [expr {-1.0 / ($w * $cout)}]]
    return [Add [Add [Cx 0 [expr {$w * [dict get $net c_end]}]] [Inv [Cx [Rind $ld $net] [expr {$w * $ld}]]]] \
        [Inv [Add $zcout [Cx [dict get $net z0]]]]]
}

# Admittance seen from RFIN back toward the source: RG, LG's end cap, LG, the pad and Z0.
proc ::wac::lna::Yback {lg net} {
    set w [dict get $net w]
    set ypad [Add [Cx 0 [expr {$w * ([dict get $net c_end] + [dict get $net c_pad])}]] [Inv [Cx [dict get $net z0]]]]
    set z [Add [Cx [Rind $lg $net] [expr {$w * $lg}]] [Inv $ypad]]
    set y [Add [Cx 0 [expr {$w * [dict get $net c_end]}]] [Inv $z]]
    return [Inv [Add [Cx [dict get $net rg]] [Inv $y]]]
}

# ZIN at the pad from RFIN's admittance YRFIN (the core with LS and DRN's load) and LG.
proc ::wac::lna::Zin {yrfin lg net} {
    set w [dict get $net w]
    set zb [Add [Inv $yrfin] [Cx [dict get $net rg]]]
    set yb [Add [Inv $zb] [Cx 0 [expr {$w * [dict get $net c_end]}]]]
    set zc [Add [Inv $yb] [Cx [Rind $lg $net] [expr {$w * $lg}]]]
    return [Inv [Add [Inv $zc] [Cx 0 [expr {$w * ([dict get $net c_end] + [dict get $net c_pad])}]]]]
}

# LG for Im{ZIN} = 0 given RFIN's admittance: the smaller of the two roots (LG tuning the
# gate; the larger would resonate the pad). "" when there is none.
proc ::wac::lna::SolveLg {yrfin net} {
    set w [dict get $net w]
    set zb [Add [Inv $yrfin] [Cx [dict get $net rg]]]
    set zb [Inv [Add [Inv $zb] [Cx 0 [expr {$w * [dict get $net c_end]}]]]]
    set rb [Re $zb]
    set xb [Im $zb]
    set bp [expr {$w * ([dict get $net c_end] + [dict get $net c_pad])}]
    set lg [expr {max(1e-12, -$xb / $w)}]
    # Im{1/(Zb + w LG (1/Q + j))} = -bp, fixed point in LG
    for {set i 0} {$i < 100} {incr i} {
        set rc [expr {$rb + [Rind $lg $net]}]
        set disc [expr {1.0 - 4.0 * $bp * $bp * $rc * $rc}]
        if {$disc < 0} {return ""}
        set xc [expr {(1.0 - sqrt($disc)) / (2.0 * $bp)}]
        set next [expr {($xc - $xb) / $w}]
        if {$next <= 0} {return ""}
        if {abs($next - $lg) <= 1e-9 * $lg} {return $next}
        set lg $next
    }
    return $lg
}

# RFIN's admittance: the core (ports 1 RFIN, 2 SRC, 3 DRN) with LS and DRN's load.
proc ::wac::lna::Yrfin {ymatrix ls ld cout net} {
    set y2 [Terminate $ymatrix {1 2 3} 3 [Yload $ld $cout $net]]
    set y1 [Terminate $y2 {1 2} 2 [Yls $ls $net]]
    return [dict get $y1 1,1]
}

# DRN's admittance: the core with LS and the source side through LG.
proc ::wac::lna::Ydrn {ymatrix lg ls net} {
    set y2 [Terminate $ymatrix {1 2 3} 1 [Yback $lg $net]]
    set y1 [Terminate $y2 {2 3} 2 [Yls $ls $net]]
    return [dict get $y1 3,3]
}

# LG and LS for ZIN = Z0 at f0: LS scanned on a log grid from 10 pH to 100 nH for the first
# rise of Re{ZIN} through Z0, then bisected. Returns dict status (match or nomatch), lg,
# ls, zin, and reason when there is no match.
proc ::wac::lna::SolveInput {ymatrix ld cout net} {
    set z0 [dict get $net z0]
    set previous ""
    set lows {}
    for {set k 0} {$k <= 80} {incr k} {
        set ls [expr {1e-11 * pow(10.0, $k / 20.0)}]
        set lg [SolveLg [Yrfin $ymatrix $ls $ld $cout $net] $net]
        if {$lg eq ""} {set previous ""; continue}
        set r [Re [Zin [Yrfin $ymatrix $ls $ld $cout $net] $lg $net]]
        lappend lows $r
        if {$previous ne "" && [lindex $previous 1] < $z0 && $r >= $z0} {
            set a [lindex $previous 0]
            set b $ls
            for {set i 0} {$i < 60} {incr i} {
                set m [expr {sqrt($a * $b)}]
                set lgm [SolveLg [Yrfin $ymatrix $m $ld $cout $net] $net]
                if {$lgm eq ""} break
                if {[Re [Zin [Yrfin $ymatrix $m $ld $cout $net] $lgm $net]] < $z0} {set a $m} else {set b $m}
            }
            set ls [expr {sqrt($a * $b)}]
            set lg [SolveLg [Yrfin $ymatrix $ls $ld $cout $net] $net]
            return [dict create status match lg $lg ls $ls \
                zin [Zin [Yrfin $ymatrix $ls $ld $cout $net] $lg $net]]
        }
        set previous [list $ls $r]
    }
    if {[llength $lows] == 0} {
        set reason "no LG tunes out Im{ZIN} for any LS"
    } elseif {[tcl::mathfunc::min {*}$lows] >= $z0} {
        set reason "Re{ZIN} is [Num [tcl::mathfunc::min {*}$lows]] ohm or more for every LS (the input's losses exceed Z0)"
    } else {
        set reason "Re{ZIN} reaches at most [Num [tcl::mathfunc::max {*}$lows]] ohm"
    }
    return [dict create status nomatch reason $reason]
}

# LD and Cout: the load seen through Cout is Z0 (an L-match of DRN's tank, LD with its loss
# at Q, to the load), on the branch where LD is below DRN's resonance. Returns {ld cout}.
proc ::wac::lna::SolveOutput {ydrn net} {
    set w [dict get $net w]
    set z0 [dict get $net z0]
    set rs [::wac::kit::fact mim_rseries_ohm]
    set ytank [list apply {{ydrn ld net} {
        set w [dict get $net w]
        ::wac::lna::Add [::wac::lna::Add $ydrn [::wac::lna::Cx 0 [expr {$w * [dict get $net c_end]}]]] \
            [::wac::lna::Inv [::wac::lna::Cx [::wac::lna::Rind $ld $net] [expr {$w * $ld}]]]
    }} $ydrn]
    # resonance: Im{Y} rises through 0 as LD grows
    set a 1e-11
    set b 1e-6
    if {[Im [{*}$ytank $a $net]] >= 0 || [Im [{*}$ytank $b $net]] <= 0} {
        Fail "step 4: DRN's admittance [Num [Re $ydrn]] + j[Num [Im $ydrn]] S has no LD resonance between 10 pH and 1 uH"
    }
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {sqrt($a * $b)}]
        if {[Im [{*}$ytank $m $net]] < 0} {set a $m} else {set b $m}
    }
    set ld_res $a
    set r_res [Re [Inv [{*}$ytank $ld_res $net]]]
    if {$r_res + $rs < $z0} {
        Fail "step 4: DRN's tank resistance at resonance, [Num $r_res] ohm, lies below Z0; no L-match with a series Cout"
    }
    set a 1e-11
    set b $ld_res
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {sqrt($a * $b)}]
        if {[Re [Inv [{*}$ytank $m $net]]] + $rs < $z0} {set a $m} else {set b $m}
    }
    set ld [expr {sqrt($a * $b)}]
    set x [Im [Inv [{*}$ytank $ld $net]]]
    return [list $ld [expr {1.0 / ($w * $x)}]]
}

# Input and output solved in turn, three rounds. Returns dict status, lg, ls, ld, cout,
# zin (and reason). Without a match, LS comes from the lumped equation (5), the losses left
# out as the paper does (w_T*LS = Z0 - RG), and LG tunes out Im{ZIN} on the bench network
# (the lumped LG = 1/(w0^2 Ct) - LS where no LG does).
proc ::wac::lna::Match {ymatrix gm cin net} {
    set w [dict get $net w]
    set lg 10e-9
    set ls 1e-9
    set match ""
    for {set round 0} {$round < 3} {incr round} {
        lassign [SolveOutput [Ydrn $ymatrix $lg $ls $net] $net] ld cout
        set match [SolveInput $ymatrix $ld $cout $net]
        if {[dict get $match status] ne "match"} break
        set lg [dict get $match lg]
        set ls [dict get $match ls]
    }
    if {[dict get $match status] eq "match"} {
        lassign [SolveOutput [Ydrn $ymatrix $lg $ls $net] $net] ld cout
        dict set match ld $ld
        dict set match cout $cout
        dict set match lumped 0
        return $match
    }
    # lumped: Ct from RFIN with SRC grounded, Cin taken out
    set y11 [dict get [Terminate $ymatrix {1 2 3} 3 [Yload $ld $cout $net]] 1,1]
    set cseries [expr {[Im $y11] / $w}]
    set cgate [expr {1.0 / (1.0 / $cseries - 1.0 / $cin)}]
    set wt [expr {$gm / $cgate}]
    set ls [expr {max(1e-12, ([dict get $net z0] - [dict get $net rg]) / $wt)}]
    set lg [SolveLg [Yrfin $ymatrix $ls $ld $cout $net] $net]
    set lumped_lg [expr {$lg eq ""}]
    if {$lumped_lg} {set lg [expr {max(1e-12, 1.0 / ($w * $w * $cseries) - $ls)}]}
    lassign [SolveOutput [Ydrn $ymatrix $lg $ls $net] $net] ld cout
    if {!$lumped_lg} {
        set tuned [SolveLg [Yrfin $ymatrix $ls $ld $cout $net] $net]
        if {$tuned ne ""} {set lg $tuned}
    }
    return [dict create status nomatch reason [dict get $match reason] lg $lg ls $ls ld $ld \
        cout $cout zin [Zin [Yrfin $ymatrix $ls $ld $cout $net] $lg $net] lumped 1 lumped_lg $lumped_lg]
}

# ---- decks ----

# The title, model sections and temperature of a deck at CORNER (spec from Corners).
proc ::wac::lna::Head {title spec} {
    lassign [::wac::kit::corner_lib mos [dict get $spec process]] mosfile mossection
    lassign [::wac::kit::corner_lib cap [dict get $spec cap]] capfile capsection
    return [list \
        "* $title" \
        "* Written by wac_lna (lib/wacsizer/lna.tcl); data lines start with \"wac: \"." \
        ".lib $mosfile $mossection" \
        ".lib $capfile $capsection" \
        ".temp [dict get $spec temp]"]
}

# The deck's text: its lines, then the end mark that spice::parse asks for.
proc ::wac::lna::Close {deck} {
    lappend deck "echo \"wac: end = 1\"" ".endc" ".end"
    return "[join $deck \n]\n"
}

# .param lines of the request at one corner (SPEC gives the supply) and of the first design
# (each design sets its own later).
proc ::wac::lna::Params {net spec first} {
    set lines [list ".param p_f0=[Num [dict get $net f0]] p_q=[Num [dict get $net q]] p_z0=[Num [dict get $net z0]] p_vdd=[Num [dict get $spec vdd]]" \
        ".param p_wf=[Num [dict get $net wf]] p_lch=[Num [dict get $net l]] p_rb=[Num [dict get $net rb]] p_cpad=[Num [dict get $net c_pad]] p_cend=[Num [dict get $net c_end]]"]
    set pairs {}
    foreach {key value} [DesignParams $first] {lappend pairs "$key=$value"}
    lappend lines ".param [join $pairs { }]" \
        ".param r_lg={6.283185307179586*p_f0*p_lg/p_q}" ".param r_ls={6.283185307179586*p_f0*p_ls/p_q}" \
        ".param r_ld={6.283185307179586*p_f0*p_ld/p_q}"
    return $lines
}

# The parameters of one design as deck values.
proc ::wac::lna::DesignParams {design} {
    set out {}
    foreach {key param} {nf1 p_nf1 nf2 p_nf2 cex_s p_cex_s cin_s p_cin_s cout_s p_cout_s lg p_lg ls p_ls ld p_ld icore p_icore rg p_rg vg p_vg lm p_lm} {
        set value [expr {[dict exists $design $key] ? [dict get $design $key] : 1e-9}]
        if {$key eq "lm" && ![dict exists $design $key]} {set value 0}
        if {$key eq "cout_s" && ![dict exists $design $key]} {set value 10}
        if {$key eq "vg" && ![dict exists $design $key]} {set value 0.8}
        lappend out $param [Num $value]
    }
    return $out
}

proc ::wac::lna::Alter {design} {
    set lines {}
    foreach {key value} [DesignParams $design] {lappend lines "alterparam $key=$value"}
    lappend lines "reset"
    return $lines
}

# The core as the exploration decks hold it: M1, LM (a short when p_lm is 0), M2 (gate at
# VCAS), Cin, Cex (none when its side is 0) and the gate feed from the bias node GB. The later issues draw the mirror
# and the enable switches; here the bias is ideal.
proc ::wac::lna::CoreSubckt {dev} {
    set m "l={p_lch*1e-6}"
    return [list \
        ".subckt wac_core RFIN SRC DRN GB VCAS" \
        "XM1 D1 G1 SRC 0 $dev w={p_nf1*p_wf*1e-6} $m ng={p_nf1}" \
        ".if (p_lm > 0)" "LM D1 MID {p_lm}" ".else" "VLM D1 MID dc 0" ".endif" \
        "XM2 DRN VCAS MID 0 $dev w={p_nf2*p_wf*1e-6} $m ng={p_nf2}" \
        "XCIN RFIN G1 cap_cmim w={p_cin_s*1e-6} l={p_cin_s*1e-6}" \
        ".if (p_cex_s > 0)" \
        "XCEX G1 SRC cap_cmim w={p_cex_s*1e-6} l={p_cex_s*1e-6}" \
        ".endif" \
        "RB G1 GB {p_rb}" \
        ".ends"]
}

# Control lines that find the gate voltage of SOURCE at which CURRENT (an expression read
# after op) equals TARGET (A): bisection over CENTER +- 0.3 V, 20 operating points, each
# with fixed sources. A current loop (F source into a high resistance) did not converge at
# some widths; bisection always does. Leaves SOURCE at the result and prints wac: vg[D];
# the caller checks that it lies inside the bracket (EdgeCheck).
proc ::wac::lna::BisectLines {source current target center d} {
    return [list \
        "setplot const" \
        "let reg = vector(4)" \
        "let reg\[0\] = [Num [expr {$center - 0.3}]]" \
        "let reg\[1\] = [Num [expr {$center + 0.3}]]" \
        "let kb = 0" \
        "while kb < 20" \
        "  let reg\[2\] = (reg\[0\] + reg\[1\]) / 2" \
        "  let vm = reg\[2\]" \
        "  alter $source dc = \$&vm" \
        "  op" \
        "  let im = $current" \
        "  if im > [Num $target]" \
        "    let reg\[1\] = reg\[2\]" \
        "  else" \
        "    let reg\[0\] = reg\[2\]" \
        "  end" \
        "  setplot const" \
        "  destroy all" \
        "  let kb = kb + 1" \
        "end" \
        "let vm = (reg\[0\] + reg\[1\]) / 2" \
        "alter $source dc = \$&vm" \
        "echo \"wac: vg\[$d\] = \$&vm\""]
}

# A bisection's result VG at the end of its bracket around CENTER means the current lies
# outside it: fail.
proc ::wac::lna::EdgeCheck {vg center label} {
    if {abs($vg - $center) > 0.299} {
        Fail "$label: no gate voltage within 0.3 V of [Num $center] V gives the current; the bisection ends at [Num $vg] V"
    }
}

# Gate voltages of the designs at one corner: a copy of M1 and M2 with the DC drops of LS
# and LD, M2's gate at VDD, the gate set for each design's core current.
proc ::wac::lna::BiasDeck {net spec designs dev} {
    set m "l={p_lch*1e-6}"
    set deck [Head "wac_lna: gate bias of each design" $spec]
    lappend deck {*}[Params $net $spec [lindex $designs 0]] \
        "XRM1 RMID RGB RSRC 0 $dev w={p_nf1*p_wf*1e-6} $m ng={p_nf1}" \
        "XRM2 RDRN RVDD RMID 0 $dev w={p_nf2*p_wf*1e-6} $m ng={p_nf2}" \
        "RRLS RSRC 0 {r_ls}" \
        "RRLD RVDD RDRN {r_ld}" \
        "VREP RVDD 0 dc {p_vdd}" \
        "VRG RGB 0 dc [Num [dict get $net vg_est]]" \
        ".control"
    set d 0
    foreach design $designs {
        lappend deck {*}[Alter $design] \
            {*}[BisectLines vrg -i(vrep) [dict get $design icore] [dict get $design vg_est] $d] \
            "op" "let v = -i(vrep)" "echo \"wac: id\[$d\] = \$&v\"" \
            "let v = v(rmid) - v(rsrc)" "echo \"wac: vds1\[$d\] = \$&v\"" \
            "setplot const" "destroy all"
        incr d
    }
    return [Close $deck]
}

# Gate feed and cascode gate of the decks that hold the core.
proc ::wac::lna::Supplies {} {
    return [list "VGB GB 0 dc {p_vg}" "VCAS VCAS 0 dc {p_vdd}"]
}

# Phase A: the core's Y parameters at f0 between RFIN, SRC and DRN, each design in turn.
proc ::wac::lna::MatchDeck {net spec designs dev} {
    set deck [Head "wac_lna: Y parameters of the core at f0" $spec]
    lappend deck {*}[Params $net $spec [lindex $designs 0]] {*}[CoreSubckt $dev] {*}[Supplies] \
        "XC RFIN SRC DRN GB VCAS wac_core" \
        "VP1 RFIN 0 dc 0 ac 0" "VP2 SRC 0 dc 0 ac 0" "VP3 DRN 0 dc {p_vdd} ac 0" \
        ".control"
    set f0 [Num [dict get $net f0]]
    set d 0
    foreach design $designs {
        lappend deck {*}[Alter $design] "op" \
            "let v = @n.xc.xm1.n$dev\[gm\]" "echo \"wac: gm\[$d\] = \$&v\"" \
            "let v = -i(vp3)" "echo \"wac: id\[$d\] = \$&v\""
        foreach j {1 2 3} {
            lappend deck "alter vp$j acmag = 1" "ac lin 1 $f0 $f0"
            foreach i {1 2 3} {
                lappend deck "let t = -i(vp$i)" \
                    "let v = real(t)" "echo \"wac: y_re\[$d,$i,$j\] = \$&v\"" \
                    "let v = imag(t)" "echo \"wac: y_im\[$d,$i,$j\] = \$&v\""
            }
            lappend deck "alter vp$j acmag = 0"
        }
        lappend deck "setplot const" "destroy all"
        incr d
    }
    return [Close $deck]
}

# Phase B: each design with the bench network at one corner: S parameters over the sweep
# (copy S, 50 ohm ports) and NF at f0 from a noiseless source (copy N). SP_NOISE adds the sp
# analysis's own noise figure at f0 (normalised to the circuit temperature, not 290 K).
proc ::wac::lna::CheckDeck {net spec designs dev {sp_noise 0}} {
    set sp_noise [expr {$sp_noise ? 1 : 0}]
    variable sweep_step
    variable sweep_points
    variable sweep_center
    variable band_half
    set deck [Head "wac_lna: S parameters and NF of the designs with the bench network" $spec]
    lappend deck {*}[Params $net $spec [lindex $designs 0]] {*}[CoreSubckt $dev] {*}[Supplies]
    foreach x {S N} {
        lappend deck \
            "* copy $x" \
            "CPAD_$x PAD_$x 0 {p_cpad}" "CLGA_$x PAD_$x 0 {p_cend}" \
            "LG_$x PAD_$x LGR_$x {p_lg}" "RLG_$x LGR_$x LGB_$x {r_lg}" "CLGB_$x LGB_$x 0 {p_cend}" \
            "RG_$x LGB_$x RFIN_$x {p_rg}" \
            "XC_$x RFIN_$x SRC_$x DRN_$x GB VCAS wac_core" \
            "CLS_$x SRC_$x 0 {p_cend}" "LS_$x SRC_$x LSR_$x {p_ls}" "RLS_$x LSR_$x 0 {r_ls}" \
            "VDD_$x VDD_$x 0 dc {p_vdd}" \
            "LD_$x VDD_$x LDR_$x {p_ld}" "RLD_$x LDR_$x DRN_$x {r_ld}" "CLDB_$x DRN_$x 0 {p_cend}" \
            "XCOUT_$x DRN_$x RFOUT_$x cap_cmim w={p_cout_s*1e-6} l={p_cout_s*1e-6}"
    }
    lappend deck \
        "VP1 PAD_S 0 dc 0 ac 1 portnum 1 z0 {p_z0}" "VP2 RFOUT_S 0 dc 0 ac 0 portnum 2 z0 {p_z0}" \
        "VS EMF 0 dc 0 ac 1" "RSRC EMF PAD_N {p_z0} noisy=0" "RLOAD RFOUT_N 0 {p_z0} noisy=0" \
        ".control"
    set f0 [dict get $net f0]
    set fa [Num [expr {$f0 * (1 - $sweep_center * $sweep_step)}]]
    set fb [Num [expr {$f0 * (1 + ($sweep_points - 1 - $sweep_center) * $sweep_step)}]]
    set d 0
    foreach design $designs {
        lappend deck {*}[Alter $design] "op" \
            "let v = -i(vdd_s)" "echo \"wac: id\[$d\] = \$&v\"" \
            "let v = v(xc_s.mid) - v(src_s)" "echo \"wac: vds1\[$d\] = \$&v\"" \
            "sp lin $sweep_points $fa $fb $sp_noise" \
            "let v = real(frequency\[$sweep_center\])" "echo \"wac: f0\[$d\] = \$&v\"" \
            "let s11 = db(S_1_1)" "let s21 = db(S_2_1)"
        if {$sp_noise} {
            lappend deck "let v = real(nf\[$sweep_center\])" "echo \"wac: nfsp\[$d\] = \$&v\""
        }
        for {set k [expr {$sweep_center - $band_half}]} {$k <= $sweep_center + $band_half} {incr k} {
            lappend deck "let v = s11\[$k\]" "echo \"wac: s11\[$d,$k\] = \$&v\""
        }
        lappend deck "let v = s21\[$sweep_center\]" "echo \"wac: s21\[$d\] = \$&v\"" \
            "noise v(rfout_n) vs lin 1 [Num $f0] [Num $f0]" \
            "let v = inoise_spectrum" "echo \"wac: nz\[$d\] = \$&v\"" \
            "setplot const" "destroy all" \
            "* S21 again from copy N: 2 v(RFOUT)/v(EMF) between equal terminations" \
            "ac lin 1 [Num $f0] [Num $f0]" \
            "let v = db(2 * v(rfout_n))" "echo \"wac: s21ac\[$d\] = \$&v\"" \
            "setplot const" "destroy all"
        incr d
    }
    return [Close $deck]
}

# Headroom at one corner: M1 set to the core current, M2 at each width ratio with its gate
# and drain at VDD; prints V(MID) and M1's VDSsat (PSP vdss).
proc ::wac::lna::HeadroomDeck {net spec nf1 nf2s icore dev} {
    set deck [Head "wac_lna: cascode headroom" $spec]
    set m "l=[Num [dict get $net l]]u"
    set wf [dict get $net wf]
    lappend deck \
        ".param p_nf2=[lindex $nf2s 0]" \
        "XM1 MID G 0 0 $dev w=[Num [expr {$nf1 * $wf}]]u $m ng=$nf1" \
        "XM2 VD VD MID 0 $dev w={p_nf2*[Num $wf]*1e-6} $m ng={p_nf2}" \
        "VD VD 0 dc [Num [dict get $spec vdd]]" \
        "VG G 0 dc [Num [dict get $net vg_est]]" \
        ".control"
    set k 0
    foreach nf2 $nf2s {
        lappend deck "alterparam p_nf2=$nf2" "reset" \
            {*}[BisectLines vg -i(vd) $icore [dict get $net vg_est] $k] "op" \
            "let v = v(mid)" "echo \"wac: vmid\[$k\] = \$&v\"" \
            "let v = @n.xm1.n$dev\[vdss\]" "echo \"wac: vdsat1\[$k\] = \$&v\"" \
            "let v = -i(vd)" "echo \"wac: id\[$k\] = \$&v\"" \
            "setplot const" "destroy all"
        incr k
    }
    return [Close $deck]
}

# Step 3: a cascode of the test device at J_OPT and an M2 of NF2 fingers (the core's width
# ratio) with LM between them (none at 0), |h21| from 1 GHz to 400 GHz for each LM. The gate
# voltage is found once without LM (LM carries no DC) and kept across the resets.
proc ::wac::lna::LmDeck {net spec nf nf2 lms j dev} {
    set wf [dict get $net wf]
    set w [Num [expr {$nf * $wf}]]
    set w2 [Num [expr {$nf2 * $wf}]]
    set m "l=[Num [dict get $net l]]u"
    set deck [Head "wac_lna: cascode fT against LM" $spec]
    lappend deck \
        ".param p_lm=0" \
        "XL1 D1 GIN 0 0 $dev w=${w}u $m ng=$nf" \
        ".if (p_lm > 0)" "LM D1 MID {p_lm}" ".else" "VLM D1 MID dc 0" ".endif" \
        "XL2 DOUT VCAS MID 0 $dev w=${w2}u $m ng=$nf2" \
        "VIN GIN 0 dc [Num [dict get $net vg_est]] ac 1" \
        "VOUT DOUT 0 dc [Num [dict get $spec vdd]]" \
        "VCAS VCAS 0 dc [Num [dict get $spec vdd]]" \
        ".control" \
        {*}[BisectLines vin -i(vout) [expr {$j * $nf * $wf * 1e-3}] [dict get $net vg_est] 0] \
        "let reg\[3\] = vm"
    set f0 [Num [dict get $net f0]]
    set d 0
    foreach lm $lms {
        lappend deck "alterparam p_lm=[Num $lm]" "reset" "let vm = reg\[3\]" "alter vin dc = \$&vm" \
            "ac dec 20 1e9 4e11" "let h = abs(i(vout)/i(vin))" "let k = 0" \
            "while k < length(h)" \
            "  let v = h\[k\]" "  echo \"wac: h\[$d,\$&k\] = \$&v\"" \
            "  let v = real(frequency\[k\])" "  echo \"wac: fh\[$d,\$&k\] = \$&v\"" \
            "  let k = k + 1" "end" \
            "let v = length(h)" "echo \"wac: nh\[$d\] = \$&v\"" \
            "setplot const" "destroy all"
        incr d
    }
    return [Close $deck]
}

# ---- runs ----

# Runs decks side by side; JOBS is a list of {name deck}. Returns name -> figures.
proc ::wac::lna::Simulate {base jobs} {
    set list {}
    foreach job $jobs {
        lassign $job name deck
        set dir [::wac::spice::rundir [file join $base $name]]
        set out [open [file join $dir deck.sp] w]
        puts -nonewline $out $deck
        close $out
        lappend list [list $dir deck.sp]
    }
    set runs [::wac::spice::run $list]
    set figures [dict create]
    foreach job $jobs run $runs {
        set name [lindex $job 0]
        set label "$name ([dict get $run dir])"
        if {[dict get $run status] != 0} {
            Fail "$label: ngspice exits with status [dict get $run status]; see [file join [dict get $run dir] ngspice.out]"
        }
        if {[catch {::wac::spice::parse [dict get $run output] [dict get $run errors] "wac_lna $label"} parsed]} {
            Fail $parsed
        }
        dict set figures $name $parsed
    }
    return $figures
}

proc ::wac::lna::Get {figures name label} {
    if {![dict exists $figures $name]} {
        Fail "$label: the run printed no $name"
    }
    return [dict get $figures $name]
}

# fT of the first downward crossing of |h21| = 1 (log-log between grid points).
proc ::wac::lna::CrossingFt {freqs mags label} {
    if {[lindex $mags 0] <= 1.0} {
        Fail "$label: |h21| is at or below 1 at the sweep's first point"
    }
    for {set k 1} {$k < [llength $mags]} {incr k} {
        set b [lindex $mags $k]
        if {$b <= 1.0} {
            set a [lindex $mags [expr {$k - 1}]]
            set fa [lindex $freqs [expr {$k - 1}]]
            set fb [lindex $freqs $k]
            set t [expr {log($a) / (log($a) - log($b))}]
            return [expr {$fa * pow($fb / $fa, $t)}]
        }
    }
    Fail "$label: |h21| stays above 1 up to [Num [lindex $freqs end]] Hz"
}

# ---- steps ----

# Steps 1 and 2 at VDS: J_OPT of each finger width and the pick. Returns dict notes,
# rows (wf_um char j_ma_um nfmin_db fmax_ghz), wf, reason, char (path), jopt, nfmin.
proc ::wac::lna::Steps12 {opts corners vds} {
    variable wf_candidates
    set dev [dict get $opts -dev]
    set corner [dict get $opts -corner]
    set f0 [dict get $opts -f0]
    set notes {}
    set rows {}
    foreach wf $wf_candidates {
        lassign [Characterisation $dev $wf $vds $corner $f0 $corners] path note
        if {$note ne ""} {lappend notes $note}
        set data [LoadChar $path]
        set opt [Jopt $data $corner $f0]
        set at [At $data $corner $f0 [dict get $opt j_ma_um]]
        lappend rows [dict create wf_um $wf char $path j_ma_um [dict get $opt j_ma_um] \
            nfmin_db [dict get $opt nfmin_db] fmax_ghz [dict get $at fmax_ghz]]
    }
    lassign [PickWf $rows] wf reason
    set row [lindex $rows [lsearch -exact [lmap r $rows {dict get $r wf_um}] $wf]]
    return [dict create notes $notes rows $rows wf $wf reason $reason char [dict get $row char] \
        jopt [dict get $row j_ma_um] nfmin [dict get $row nfmin_db]]
}

# Step 4's headroom: M2 widened until it holds at the lowest supply; each corner run with
# every ratio. Returns dict corner and vdd (the lowest supply), rows (one a ratio there),
# ratio, nf2, vds1 (M1's VDS at the sizing corner), corners (the picked M2 at each corner).
proc ::wac::lna::Headroom {opts corners net nf1 icore data base} {
    variable m2_ratios
    set dev [dict get $opts -dev]
    set low [LowestSupply $corners]
    set corner [dict get $opts -corner]
    set nf2s [lmap r $m2_ratios {expr {max($nf1, int(round($r * $nf1)))}}]
    set jobs {}
    set centres [dict create]
    foreach c [dict keys $corners] {
        set source [expr {[dict exists $data corners $c] ? $c : $corner}]
        dict set centres $c [dict get [At $data $source [dict get $net f0] [expr {$icore / ($nf1 * [dict get $net wf]) * 1e3}]] vgs_v]
        lappend jobs [list headroom_$c [HeadroomDeck [dict set net vg_est [dict get $centres $c]] [dict get $corners $c] $nf1 $nf2s $icore $dev]]
    }
    set figures [Simulate $base $jobs]
    set vdd [dict get $corners $low vdd]
    set rows {}
    foreach c [dict keys $centres] {
        for {set k 0} {$k < [llength $nf2s]} {incr k} {
            EdgeCheck [Get [dict get $figures headroom_$c] "vg\[$k\]" "headroom at $c"] [dict get $centres $c] "headroom at $c, M2 of $k fingers"
        }
    }
    set f [dict get $figures headroom_$low]
    for {set k 0} {$k < [llength $nf2s]} {incr k} {
        set vmid [Get $f "vmid\[$k\]" "headroom at $low"]
        set vdsat [Get $f "vdsat1\[$k\]" "headroom at $low"]
        set vgs2 [expr {$vdd - $vmid}]
        set holds [HeadroomHolds $vgs2 $vdsat $vdd]
        lappend rows [dict create ratio [lindex $m2_ratios $k] nf2 [lindex $nf2s $k] vgs2 $vgs2 \
            vdsat1 $vdsat vmid $vmid holds $holds \
            margin [expr {$vdd - $vgs2 - $vdsat - [set ::wac::lna::headroom_margin]}]]
    }
    set pick [FirstHolding [lmap r $rows {dict get $r holds}]]
    if {$pick < 0} {
        Fail "step 4: no M2 up to [lindex $m2_ratios end] times M1's width gives VGS2 + VDSsat1 + 50 mV <= [Num $vdd] V at $low; the supply is too low for a cascode at this current"
    }
    # the picked M2 at every corner: M1's VDS and the budget's margin
    set at [dict create]
    foreach c [dict keys $corners] {
        set f [dict get $figures headroom_$c]
        set cvdd [dict get $corners $c vdd]
        set vmid [Get $f "vmid\[$pick\]" "headroom at $c"]
        set vdsat [Get $f "vdsat1\[$pick\]" "headroom at $c"]
        dict set at $c [dict create vdd $cvdd vgs2 [expr {$cvdd - $vmid}] vdsat1 $vdsat vds1 $vmid \
            margin [expr {$vmid - $vdsat - $::wac::lna::headroom_margin}]]
    }
    return [dict create corner $low vdd $vdd rows $rows ratio [lindex $m2_ratios $pick] \
        nf2 [lindex $nf2s $pick] vds1 [dict get $at $corner vds1] corners $at]
}

# Step 3: the LM sweep. Returns dict rows (lm_nf_nh lm_h ft_ghz), best (the index of the
# greatest fT), nf2; LmRule applies the rule once step 4 has a design.
proc ::wac::lna::Step3 {opts corners net j ratio base} {
    variable lm_nf_nh
    variable char_nf
    set corner [dict get $opts -corner]
    set lms [lmap x $lm_nf_nh {expr {$x * 1e-9 / $char_nf}}]
    set nf2 [expr {int(round($ratio * $char_nf))}]
    set figures [Simulate $base [list [list lm [LmDeck $net [dict get $corners $corner] $char_nf $nf2 $lms $j [dict get $opts -dev]]]]]
    set f [dict get $figures lm]
    EdgeCheck [Get $f "vg\[0\]" "LM sweep"] [dict get $net vg_est] "LM sweep"
    set rows {}
    for {set d 0} {$d < [llength $lms]} {incr d} {
        set n [expr {int([Get $f "nh\[$d\]" "LM sweep"])}]
        set freqs {}
        set mags {}
        for {set k 0} {$k < $n} {incr k} {
            lappend freqs [Get $f "fh\[$d,$k\]" "LM sweep"]
            lappend mags [Get $f "h\[$d,$k\]" "LM sweep"]
        }
        set ft [CrossingFt $freqs $mags "LM sweep, LM*Nf [lindex $lm_nf_nh $d] nH"]
        lappend rows [dict create lm_nf_nh [lindex $lm_nf_nh $d] lm_h [lindex $lms $d] ft_ghz [expr {$ft / 1e9}]]
    }
    set best [Greatest [lmap r $rows {dict get $r ft_ghz}]]
    return [dict create rows $rows best $best nf2 $nf2]
}

# Step 3's rule, once step 4 has a design: the best LM, scaled to M1's fingers, put into
# DESIGN's core and simulated with the bench network at the sizing corner beside the design
# without it. S21 at f0 from the sp analysis decides; the AC run's S21 is kept as a second
# reading. Returns STEP3 with lm_core_h, ds21_db, ds21_ac_db, keep and reason.
proc ::wac::lna::LmRule {opts corners net step3 design data base} {
    variable char_nf
    variable lm_keep_db
    set best [dict get $step3 best]
    if {$best == 0} {
        return [dict replace $step3 lm_core_h 0.0 ds21_db 0.0 ds21_ac_db 0.0 keep 0 \
            reason "no LM raises the cascode's fT; LM is omitted"]
    }
    set corner [dict get $opts -corner]
    set lm [expr {[dict get [lindex [dict get $step3 rows] $best] lm_h] * $char_nf / [dict get $design nf1]}]
    set designs [list [dict replace $design lm 0.0] [dict replace $design lm $lm]]
    set designs [Bias $net $corners [list $corner] $designs [dict get $opts -dev] $data [dict get $net f0] $base lm]
    set designs [lmap d $designs {dict set d vg [dict get $d vg,$corner]}]
    set deck [CheckDeck $net [dict get $corners $corner] $designs [dict get $opts -dev]]
    set f [dict get [Simulate $base [list [list lm_rule $deck]]] lm_rule]
    set delta [expr {[Get $f "s21\[1\]" "LM rule"] - [Get $f "s21\[0\]" "LM rule"]}]
    set delta_ac [expr {[Get $f "s21ac\[1\]" "LM rule"] - [Get $f "s21ac\[0\]" "LM rule"]}]
    set keep [KeepLm $delta]
    set words "LM [format %.0f [expr {$lm * 1e12}]] pH in the chosen core changes S21 at f0 by [format %+.3f $delta] dB at $corner"
    if {$keep} {
        set reason "$words, at least $lm_keep_db dB: LM is kept"
    } else {
        set reason "$words, under $lm_keep_db dB: LM is omitted and the core joins M1's drain to M2's source"
    }
    return [dict replace $step3 lm_core_h $lm ds21_db $delta ds21_ac_db $delta_ac keep $keep reason $reason]
}

# A design of step 4 from M1's fingers, the core current and Cex (F).
proc ::wac::lna::Design {label net ratio nf1 icore cex data corner f0} {
    variable cin_ratio
    variable cin_min
    set wf [dict get $net wf]
    set w1 [expr {$nf1 * $wf}]
    set j [expr {$icore / $w1 * 1e3}]
    set at [At $data $corner $f0 $j]
    set cgg [expr {[dict get $at cgg_ff_um] * $w1 * 1e-15}]
    set cex_s [expr {$cex > 0 ? [MimSide $cex] : 0.0}]
    set cex_real [expr {$cex > 0 ? [MimCap $cex_s] : 0.0}]
    set cin_s [MimSide [expr {max($cin_min, $cin_ratio * ($cgg + $cex_real))}]]
    lassign [ZoptWithCex [expr {[dict get $at rsopt_w] / $w1}] [expr {[dict get $at xsopt_w] / $w1}] $f0 $cex_real] rsopt xsopt
    return [dict create label $label nf1 $nf1 nf2 [expr {max($nf1, int(round($ratio * $nf1)))}] \
        icore $icore j_ma_um $j cex $cex_real cex_s $cex_s cin_s $cin_s cin [MimCap $cin_s] \
        rg [::wac::kit::rg_eq1 -wf $wf -nf $nf1 -lg [dict get $net l]] \
        rsopt $rsopt xsopt $xsopt]
}

# Gate voltages of DESIGNS at each corner of CORNERS (names), from one bias deck a corner.
# Returns the designs with vg,<corner> set. DATA gives each bisection's starting point.
proc ::wac::lna::Bias {net corners names designs dev data f0 base tag} {
    set jobs {}
    set jobs_centres [lmap d $designs {dict create}]
    foreach c $names {
        set source [expr {[dict exists $data corners $c] ? $c : [dict get $net corner]}]
        set list [lmap d $designs {dict set d vg_est [dict get [At $data $source $f0 [dict get $d j_ma_um]] vgs_v]}]
        set jobs_centres [lmap centres $jobs_centres d $list {dict set centres $c [dict get $d vg_est]}]
        lappend jobs [list bias_${tag}_$c [BiasDeck $net [dict get $corners $c] $list $dev]]
    }
    set figures [Simulate $base $jobs]
    set out {}
    set k 0
    foreach design $designs {
        foreach c $names {
            set f [dict get $figures bias_${tag}_$c]
            set vg [Get $f "vg\[$k\]" "bias at $c"]
            EdgeCheck $vg [dict get [lindex $jobs_centres $k] $c] "bias at $c, [dict get $design label]"
            dict set design vg,$c $vg
        }
        lappend out $design
        incr k
    }
    return $out
}

# Phase A then phase B for DESIGNS. Returns the designs with match and check figures.
proc ::wac::lna::Evaluate {opts corners net designs data base tag} {
    set dev [dict get $opts -dev]
    set corner [dict get $opts -corner]
    set f0 [dict get $net f0]

    # Phase A at the sizing corner, SRC and DRN at their DC levels without LS and LD
    set designs [Bias $net $corners [list $corner] $designs $dev $data $f0 $base a$tag]
    set list [lmap d $designs {dict set d vg [dict get $d vg,$corner]}]
    set f [dict get [Simulate $base [list [list match_$tag [MatchDeck $net [dict get $corners $corner] $list $dev]]]] match_$tag]
    set out {}
    set d 0
    foreach design $designs {
        set y [dict create]
        foreach i {1 2 3} {
            foreach j {1 2 3} {
                dict set y $i,$j [Cx [Get $f "y_re\[$d,$i,$j\]" "phase A"] [Get $f "y_im\[$d,$i,$j\]" "phase A"]]
            }
        }
        set n [dict replace $net rg [dict get $design rg]]
        set match [Match $y [Get $f "gm\[$d\]" "phase A"] [dict get $design cin] $n]
        foreach key {lg ls ld cout} {dict set design $key [dict get $match $key]}
        dict set design cout_s [MimSide [dict get $match cout]]
        dict set design match $match
        lappend out $design
        incr d
    }

    # Phase B at every corner, biased again with the DC drops of LS and LD
    set out [Bias $net $corners [dict keys $corners] $out $dev $data $f0 $base b$tag]
    set jobs {}
    foreach c [dict keys $corners] {
        set list [lmap d $out {dict set d vg [dict get $d vg,$c]}]
        lappend jobs [list check_${tag}_$c [CheckDeck $net [dict get $corners $c] $list $dev]]
    }
    set figures [Simulate $base $jobs]
    set checked {}
    set d 0
    foreach design $out {
        foreach c [dict keys $corners] {
            set f [dict get $figures check_${tag}_$c]
            set label "phase B at $c"
            if {abs([Get $f "f0\[$d\]" $label] / $f0 - 1.0) > 1e-6} {
                Fail "$label: the sweep's point $::wac::lna::sweep_center is not f0"
            }
            set s11 {}
            for {set k [expr {$::wac::lna::sweep_center - $::wac::lna::band_half}]} {$k <= $::wac::lna::sweep_center + $::wac::lna::band_half} {incr k} {
                lappend s11 [Get $f "s11\[$d,$k\]" $label]
            }
            set factor [::wac::noise::factor [Get $f "nz\[$d\]" $label] [dict get $net z0]]
            set id [Get $f "id\[$d\]" $label]
            dict set design check $c [dict create \
                s11_db [lindex $s11 [Greatest $s11]] s11_f0_db [lindex $s11 $::wac::lna::band_half] \
                s21_db [Get $f "s21\[$d\]" $label] s21_ac_db [Get $f "s21ac\[$d\]" $label] \
                vds1 [Get $f "vds1\[$d\]" $label] \
                nf_db [::wac::noise::nf_db $factor] \
                idd_a [expr {$id * (1.0 + 1.0 / $::wac::lna::mirror_ratio)}]]
        }
        set pass 1
        foreach c [dict keys $corners] {
            if {[dict get $design check $c s11_db] > $::wac::lna::s11_max_db} {set pass 0}
        }
        dict set design pass $pass
        lappend checked $design
        incr d
    }
    return $checked
}

# Runs wac_lna steps 1-4; returns the result dict (see Report and WriteSizing).
proc ::wac::lna::run {args} {
    variable vds_step
    variable mirror_ratio
    variable cex_grid
    variable c_pad
    variable c_end
    variable rb
    set opts [Options $args]
    set start [clock milliseconds]
    set corners [Corners [dict get $opts -vdd]]
    set corner [dict get $opts -corner]
    set f0 [expr {double([dict get $opts -f0])}]
    set dev [dict get $opts -dev]
    set base [file join $::wac::lna::build run [dict get $opts -name]]
    set idd [expr {double([dict get $opts -idd])}]
    set icore [expr {$idd * $mirror_ratio / ($mirror_ratio + 1.0)}]

    # Steps 1 and 2, the budget and the headroom, until M1's VDS matches the characterisation's
    set vds [dict get $::wac::char::reference vds_v]
    set notes {}
    for {set pass 1} {1} {incr pass} {
        set s12 [Steps12 $opts $corners $vds]
        lappend notes {*}[dict get $s12 notes]
        set wf [dict get $s12 wf]
        set net [dict create f0 $f0 w [expr {2 * acos(-1.0) * $f0}] w0 [expr {2 * acos(-1.0) * $f0}] \
            q [expr {double([dict get $opts -q])}] z0 [expr {double([dict get $opts -z0])}] \
            wf $wf l [dict get [::wac::kit::device $dev] lmin_um] \
            rb $rb c_pad $c_pad c_end $c_end rg 0 corner $corner]
        set jopt [dict get $s12 jopt]
        # the bias loops start from the gate voltage at J_OPT
        dict set net vg_est [dict get [At [LoadChar [dict get $s12 char]] $corner $f0 $jopt] vgs_v]
        set nf1 [expr {max(1, int(round($icore / ($jopt * 1e-3) / $wf)))}]
        set headroom [Headroom $opts $corners $net $nf1 $icore [LoadChar [dict get $s12 char]] $base]
        set vds1 [dict get $headroom vds1]
        set vds_next [expr {round($vds1 / $vds_step) * $vds_step}]
        if {abs($vds_next - $vds) < 1e-9} break
        if {$pass == 3} {
            Fail "M1's VDS does not settle: VDS1 [Num $vds1] V after three characterisations, the last at [Num $vds] V"
        }
        lappend notes "pass $pass: M1's VDS at $corner is [format %.3f $vds1] V, not the characterisation's [Num $vds] V; steps 1-4 again on a characterisation at [format %.2f $vds_next] V"
        set vds [expr {double([format %.2f $vds_next])}]
    }
    set data [LoadChar [dict get $s12 char]]

    # Step 3
    set step3 [Step3 $opts $corners $net $jopt [dict get $headroom ratio] $base]

    # Step 4: the paper's, the RSOPT = Z0 and the Cex grid designs
    set ratio [dict get $headroom ratio]
    set at_opt [At $data $corner $f0 $jopt]
    set w_paper [expr {[dict get $at_opt rsopt_w] / [dict get $net z0]}]
    set nf_paper [expr {max(1, int(round($w_paper / $wf)))}]
    set i_paper [expr {$jopt * 1e-3 * $nf_paper * $wf}]
    set w1 [expr {$nf1 * $wf}]
    set at_core [At $data $corner $f0 [expr {$icore / $w1 * 1e3}]]
    set cex_rsopt [CexForRsopt [expr {[dict get $at_core rsopt_w] / $w1}] [expr {[dict get $at_core xsopt_w] / $w1}] $f0 [dict get $net z0]]
    set designs [list \
        [Design paper $net $ratio $nf_paper $i_paper 0.0 $data $corner $f0] \
        [Design rsopt $net $ratio $nf1 $icore $cex_rsopt $data $corner $f0]]
    foreach cex $cex_grid {
        lappend designs [Design grid $net $ratio $nf1 $icore $cex $data $corner $f0]
    }
    set designs [Evaluate $opts $corners $net $designs $data $base all]
    set grid [lrange $designs 2 end]
    set rows [lmap d $grid {dict create cex_f [dict get $d cex] nf_ss_db [dict get $d check ss nf_db] pass [dict get $d pass]}]
    set pick [PickCex $rows]
    set chosen [lindex $grid $pick]
    dict set chosen label chosen
    set step3 [LmRule $opts $corners $net $step3 $chosen $data $base]

    set result [dict create opts $opts corners $corners net $net notes $notes vds $vds \
        icore $icore step12 $s12 jopt $jopt nf1 $nf1 headroom $headroom step3 $step3 \
        paper [lindex $designs 0] rsopt [lindex $designs 1] grid $grid pick $pick chosen $chosen \
        w_paper $w_paper wall_s [expr {([clock milliseconds] - $start) / 1000.0}]]
    set out [dict get $opts -out]
    file mkdir $out
    set path [file join $out sizing.json]
    WriteSizing $path $result
    dict set result sizing $path
    return $result
}

# ---- report ----

proc ::wac::lna::Report {result} {
    set opts [dict get $result opts]
    set net [dict get $result net]
    set corner [dict get $opts -corner]
    set s12 [dict get $result step12]
    set h [dict get $result headroom]
    set s3 [dict get $result step3]
    set f0 [dict get $net f0]
    set wf [dict get $net wf]
    set ghz [format %g [expr {$f0 / 1e9}]]
    set lines [list "wac_lna [dict get $opts -name]: f0 $ghz GHz, VDD [Num [dict get $opts -vdd]] V, IDD [Num [expr {[dict get $opts -idd] * 1e3}]] mA, Z0 [Num [dict get $opts -z0]] ohm, Q [Num [dict get $opts -q]], sized at $corner"]
    foreach note [dict get $result notes] {lappend lines "  note: $note"}

    lappend lines "" "Step 1. Bias at J_OPT, the density of least NFmin at f0 ($corner)" \
        [format "  J_OPT = %.4f mA/um, NFmin %.3f dB (%s, VDS %.2f V, L %s um, kit's default model)" \
            [dict get $result jopt] [dict get $s12 nfmin] [file tail [dict get $s12 char]] [dict get $result vds] [Num [dict get $net l]]]

    lappend lines "" "Step 2. Finger width: the Wf with the greatest fMAX (rfmode=1) and the least NFmin at its J_OPT" \
        [format "  %-8s %-14s %-11s %s" "Wf (um)" "J_OPT (mA/um)" "fMAX (GHz)" "NFmin (dB)"]
    foreach row [dict get $s12 rows] {
        lappend lines [format "  %-8.2f %-14.4f %-11.1f %.3f" [dict get $row wf_um] [dict get $row j_ma_um] [dict get $row fmax_ghz] [dict get $row nfmin_db]]
    }
    lappend lines "  Wf = [Num $wf] um: [dict get $s12 reason]"

    lappend lines "" "Step 3. LM: fT of a cascode of $::wac::lna::char_nf x [Num $wf] um at J_OPT under [dict get $s3 nf2] x [Num $wf] um (the core's M2/M1 of step 4), LM scaled as 1/Nf" \
        [format "  %-12s %-10s %s" "LM*Nf (nH)" "LM (pH)" "fT (GHz)"]
    foreach row [dict get $s3 rows] {
        lappend lines [format "  %-12g %-10.1f %.1f" [dict get $row lm_nf_nh] [expr {[dict get $row lm_h] * 1e12}] [dict get $row ft_ghz]]
    }
    set best [lindex [dict get $s3 rows] [dict get $s3 best]]
    lappend lines "  best LM*Nf = [Num [dict get $best lm_nf_nh]] nH (fT [format %.1f [dict get $best ft_ghz]] GHz)" \
        "  rule, checked on step 4's chosen design: LM is kept when it changes S21 at f0 by $::wac::lna::lm_keep_db dB or more" \
        "  [dict get $s3 reason]"

    set n $::wac::lna::mirror_ratio
    lappend lines "" "Step 4. Devices under the current budget" \
        [format "  core current = IDD*N/(N + 1) = %.3f mA (mirror 1:%d; the bias branch takes IDD/(N + 1))" [expr {[dict get $result icore] * 1e3}] $n] \
        [format "  W1 = I_core/J_OPT = %.2f um: M1 %d x %s um, J = %.4f mA/um" [expr {[dict get $result icore] / ([dict get $result jopt] * 1e-3)}] [dict get $result nf1] [Num $wf] [dict get [dict get $result chosen] j_ma_um]] \
        "  headroom at [dict get $h corner] ([Num [dict get $h vdd]] V): VGS2 + VDSsat1 + 50 mV <= VDD, M2 widened (design review R3)" \
        [format "  %-7s %-6s %-9s %-12s %-9s %s" "M2/M1" "M2 Nf" "VGS2 (V)" "VDSsat1 (V)" "sum (V)" "holds"]
    foreach row [dict get $h rows] {
        lappend lines [format "  %-7s %-6d %-9.3f %-12.3f %-9.3f %s" [dict get $row ratio] [dict get $row nf2] [dict get $row vgs2] [dict get $row vdsat1] [expr {[dict get $row vgs2] + [dict get $row vdsat1] + $::wac::lna::headroom_margin}] [expr {[dict get $row holds] ? "yes" : "no"}]]
    }
    lappend lines [format "  M2 = %d x %s um (%s x M1); at each corner:" [dict get $h nf2] [Num $wf] [dict get $h ratio]] \
        [format "  %-7s %-8s %-9s %-12s %-9s %s" corner "VDD (V)" "VGS2 (V)" "VDSsat1 (V)" "VDS1 (V)" "margin (mV)"]
    dict for {c row} [dict get $h corners] {
        lappend lines [format "  %-7s %-8.3f %-9.3f %-12.3f %-9.3f %.0f" $c [dict get $row vdd] [dict get $row vgs2] [dict get $row vdsat1] [dict get $row vds1] [expr {[dict get $row margin] * 1e3}]]
    }
    lappend lines [format "  M1's VDS at %s is %.3f V; characterised at %.2f V (the nearest 50 mV)" $corner [dict get $h vds1] [dict get $result vds]]

    set paper [dict get $result paper]
    lappend lines "" "  The paper's step 4: Nf for RSOPT = Z0 at J_OPT" \
        [format "    W = RSOPT*W / Z0 = %.0f ohm*um / %s ohm = %.0f um: %d fingers, core current J_OPT*W = %.2f mA" \
            [expr {[dict get $result w_paper] * [dict get $net z0]}] [Num [dict get $net z0]] [dict get $result w_paper] [dict get $paper nf1] [expr {[dict get $paper icore] * 1e3}]]
    set rsopt [dict get $result rsopt]
    lappend lines "  RSOPT = Z0 by Cex at W1: Bopt' = Bopt - w0*Cex = -sqrt(Gopt/Z0 - Gopt^2)" \
        [format "    Cex = %.1f fF (MIM %.2f um square)" [expr {[dict get $rsopt cex] * 1e15}] [dict get $rsopt cex_s]] \
        "  Chosen Cex: least NF at ss with S11 <= -10 dB over f0*(1 +- 1.64%) at typ, ff (cap bcs) and ss (cap wcs)" \
        [format "  %-9s %-8s %-8s %-8s %-9s %-10s %-10s %-10s %s" "Cex (fF)" "LG (nH)" "LS (nH)" "RSOPT" "NF ss" "S11 typ" "S11 ff" "S11 ss" "S11 holds"]
    set k 0
    foreach d [dict get $result grid] {
        set mark [expr {$k == [dict get $result pick] ? " <-" : ""}]
        lappend lines [format "  %-9.1f %-8.2f %-8.2f %-8.1f %-9.2f %-10.1f %-10.1f %-10.1f %s%s" \
            [expr {[dict get $d cex] * 1e15}] [expr {[dict get $d lg] * 1e9}] [expr {[dict get $d ls] * 1e9}] [dict get $d rsopt] \
            [dict get $d check ss nf_db] [dict get $d check typ s11_db] [dict get $d check ff s11_db] [dict get $d check ss s11_db] \
            [expr {[dict get $d pass] ? "yes" : "no"}][expr {[dict get $d match status] eq "match" ? "" : " (no match)"}] $mark]
        incr k
    }

    lappend lines "" "  Three designs, each simulated in ngspice with the bench network (Q [Num [dict get $net q]], pad and end caps, RG of equation (1))"
    set designs [list $paper $rsopt [dict get $result chosen]]
    set head [format "  %-34s" ""]
    foreach title {"paper (RSOPT = Z0 by W)" "RSOPT = Z0 by Cex" "chosen"} {append head [format "%-26s" $title]}
    lappend lines $head
    set table {
        "M1"                         {format "%d x %s um" [dict get $d nf1] [Num $wf]}
        "J (mA/um)"                  {format %.4f [dict get $d j_ma_um]}
        "Cex (fF)"                   {format %.1f [expr {[dict get $d cex] * 1e15}]}
        "RSOPT (ohm, char. data)"    {format %.1f [dict get $d rsopt]}
        "LG, LS (nH)"                {format "%.2f, %.3f%s" [expr {[dict get $d lg] * 1e9}] [expr {[dict get $d ls] * 1e9}] [expr {[dict get $d match lumped] ? " (no match)" : ""}]}
        "LD (nH), Cout (fF)"         {format "%.2f, %.1f" [expr {[dict get $d ld] * 1e9}] [expr {[dict get $d cout] * 1e15}]}
        "IDD at typ (mA)"            {format %.3f [expr {[dict get $d check typ idd_a] * 1e3}]}
        "NF typ / ss (dB)"           {format "%.2f / %.2f" [dict get $d check typ nf_db] [dict get $d check ss nf_db]}
        "S21 typ / ss (dB)"          {format "%.2f / %.2f" [dict get $d check typ s21_db] [dict get $d check ss s21_db]}
        "S11 worst typ / ff / ss"    {format "%.1f / %.1f / %.1f" [dict get $d check typ s11_db] [dict get $d check ff s11_db] [dict get $d check ss s11_db]}
    }
    foreach {title script} $table {
        set line [format "  %-34s" $title]
        foreach d $designs {append line [format "%-26s" [eval $script]]}
        lappend lines $line
    }
    foreach d $designs {
        if {[dict get $d match status] ne "match"} {
            set how [expr {[dict get $d match lumped_lg] ? "LG and LS from the lumped equation (5)" : "LS from the lumped equation (5), LG tuning out Im{ZIN}"}]
            lappend lines "  [dict get $d label]: no match on the bench's input network ([dict get $d match reason]); $how, without the losses, as the paper sizes them"
        }
    }
    lappend lines "" "Steps 5-7 are not built yet: LG, LS, LD and Cout above serve the comparison only." \
        "sizing.json (steps 1-4): [dict get $result sizing]" \
        [format "wac_lna took %.1f s" [dict get $result wall_s]]
    return [join $lines \n]
}

# ---- sizing.json ----

proc ::wac::lna::JsonNum {value} {
    return [format %.6g $value]
}

proc ::wac::lna::DesignJson {d} {
    set pairs [list label [json::write string [dict get $d label]]]
    foreach key {nf1 nf2} {lappend pairs $key [dict get $d $key]}
    foreach {key name} {j_ma_um j_ma_um icore icore_a cex cex_f cex_s cex_side_um cin cin_f cin_s cin_side_um rg rg_ohm rsopt rsopt_ohm xsopt xsopt_ohm lg lg_h ls ls_h ld ld_h cout cout_f cout_s cout_side_um} {
        lappend pairs $name [JsonNum [dict get $d $key]]
    }
    lappend pairs match [json::write string [dict get $d match status]]
    set checks {}
    dict for {c figures} [dict get $d check] {
        lappend checks $c [json::write object {*}[concat {*}[lmap k {s11_db s21_db nf_db idd_a} {list $k [JsonNum [dict get $figures $k]]}]]]
    }
    lappend pairs check [json::write object {*}$checks] s11_holds [expr {[dict get $d pass] ? "true" : "false"}]
    return [json::write object {*}$pairs]
}

proc ::wac::lna::WriteSizing {path result} {
    set opts [dict get $result opts]
    set net [dict get $result net]
    set s12 [dict get $result step12]
    set h [dict get $result headroom]
    set s3 [dict get $result step3]
    set chosen [dict get $result chosen]
    json::write indented 1
    set request [json::write object \
        f0_hz [JsonNum [dict get $opts -f0]] vdd_v [JsonNum [dict get $opts -vdd]] \
        idd_a [JsonNum [dict get $opts -idd]] z0_ohm [JsonNum [dict get $opts -z0]] \
        q [JsonNum [dict get $opts -q]] corner [json::write string [dict get $opts -corner]] \
        dev [json::write string [dict get $opts -dev]]]
    set step1 [json::write object \
        characterisation [json::write string [file tail [dict get $s12 char]]] \
        vds_v [JsonNum [dict get $result vds]] j_opt_ma_um [JsonNum [dict get $result jopt]] \
        nfmin_db [JsonNum [dict get $s12 nfmin]]]
    set step2 [json::write object \
        wf_um [JsonNum [dict get $net wf]] reason [json::write string [dict get $s12 reason]] \
        candidates [json::write array {*}[lmap r [dict get $s12 rows] {
            json::write object wf_um [JsonNum [dict get $r wf_um]] j_opt_ma_um [JsonNum [dict get $r j_ma_um]] \
                fmax_ghz [JsonNum [dict get $r fmax_ghz]] nfmin_db [JsonNum [dict get $r nfmin_db]]}]]]
    set best [lindex [dict get $s3 rows] [dict get $s3 best]]
    set step3 [json::write object \
        kept [expr {[dict get $s3 keep] ? "true" : "false"}] \
        lm_h [JsonNum [expr {[dict get $s3 keep] ? [dict get $s3 lm_core_h] : 0}]] \
        best_lm_nf_nh [JsonNum [dict get $best lm_nf_nh]] m2_nf [dict get $s3 nf2] \
        ds21_db [JsonNum [dict get $s3 ds21_db]] reason [json::write string [dict get $s3 reason]] \
        sweep [json::write array {*}[lmap r [dict get $s3 rows] {
            json::write object lm_nf_nh [JsonNum [dict get $r lm_nf_nh]] ft_ghz [JsonNum [dict get $r ft_ghz]]}]]]
    set headroom [json::write object \
        corner [json::write string [dict get $h corner]] vdd_v [JsonNum [dict get $h vdd]] \
        m2_ratio [JsonNum [dict get $h ratio]] vds1_v [JsonNum [dict get $h vds1]] \
        corners [json::write object {*}[concat {*}[lmap c [dict keys [dict get $h corners]] {
            list $c [json::write object {*}[concat {*}[lmap k {vdd vgs2 vdsat1 vds1 margin} {
                list ${k}_v [JsonNum [dict get $h corners $c $k]]}]]]}]]] \
        sweep [json::write array {*}[lmap r [dict get $h rows] {
            json::write object ratio [JsonNum [dict get $r ratio]] nf2 [dict get $r nf2] vgs2_v [JsonNum [dict get $r vgs2]] \
                vdsat1_v [JsonNum [dict get $r vdsat1]] holds [expr {[dict get $r holds] ? "true" : "false"}]}]]]
    set step4 [json::write object \
        mirror_ratio $::wac::lna::mirror_ratio icore_a [JsonNum [dict get $result icore]] \
        headroom $headroom \
        m1 [json::write object nf [dict get $chosen nf1] wf_um [JsonNum [dict get $net wf]] l_um [JsonNum [dict get $net l]] j_ma_um [JsonNum [dict get $chosen j_ma_um]]] \
        m2 [json::write object nf [dict get $chosen nf2] wf_um [JsonNum [dict get $net wf]] l_um [JsonNum [dict get $net l]]] \
        cex [json::write object c_f [JsonNum [dict get $chosen cex]] side_um [JsonNum [dict get $chosen cex_s]]] \
        cin [json::write object c_f [JsonNum [dict get $chosen cin]] side_um [JsonNum [dict get $chosen cin_s]]] \
        rg_ohm [JsonNum [dict get $chosen rg]] \
        designs [json::write object \
            paper [DesignJson [dict get $result paper]] rsopt [DesignJson [dict get $result rsopt]] \
            chosen [DesignJson $chosen]] \
        cex_grid [json::write array {*}[lmap d [dict get $result grid] {DesignJson $d}]]]
    set text [json::write object \
        about [json::write string "generated by wac_lna (lib/wacsizer/lna.tcl), steps 1-4 of the request below; do not edit. LG, LS, LD and Cout of the designs are those of the step-4 comparison; steps 5-7 write the final ones."] \
        generator [json::write string wac_lna] steps [json::write array 1 2 3 4] \
        name [json::write string [dict get $opts -name]] kit [json::write string [::wac::kit::name]] \
        request $request step1 $step1 step2 $step2 step3 $step3 step4 $step4]
    set chan [open $path w]
    puts $chan $text
    close $chan
}
