# wacsizer: wac_lna, the paper's seven LNA sizing steps under a current budget.
#
# Step 1 reads J_OPT from a characterisation whose conditions match (running wac_char when
# none does), step 2 picks the finger width, step 3 decides LM from a cascode fT sweep, and
# step 4 sizes the devices under the budget and the cascode headroom. Steps 5-7 solve LS, LG,
# LD and Cout on the chained bench network with the characterisation's per-um figures, for
# every Cex of a grid; step 4 keeps the Cex of least NF at ss with S11 held at every corner.
# The decks, the network algebra, steps 5-7 and the report live in lna_decks.tcl,
# lna_network.tcl, lna_match.tcl and lna_report.tcl.

package require Tcl 8.6
package require json
package require json::write
package require math::complexnumbers
package provide wacsizer::lna 0.1

foreach module {kit spice noise char benches} {
    if {[info commands ::wac::${module}::*] eq ""} {
        source [file join [file dirname [info script]] $module.tcl]
    }
}

namespace eval ::wac::lna {
    namespace export run
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # the committed characterisations, read only; those that wac_lna runs go into -out/char
    variable char_dir [file join $root char]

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
    # of M1; where none holds, M1 widened by these factors at the same current (R17), the
    # last being the widest the tool tries before it refuses the request
    variable headroom_margin 0.05
    variable m2_ratios {1 1.5 2 2.5 3 4 5 6}
    variable m1_widths {1.25 1.5 2 2.5 3 4}

    # Step 3: LM*Nf of the sweep in nH (LM scales as 1/Nf), and the rule's threshold
    variable lm_nf_nh {0 0.25 0.5 1 2 4 8 16}
    variable lm_keep_db 0.5

    # The exploration decks feed M1's gate through a 10 kohm resistor from an ideal bias, the
    # value of the hand core's rppd RB.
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

foreach part {lna_network lna_match lna_decks lna_report} {
    source [file join [file dirname [info script]] $part.tcl]
}

# ---- request ----

# Options of wac_lna, checked; returns the option dict with every default filled in.
proc ::wac::lna::Options {arguments} {
    variable defaults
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
    # results go where the caller works, never into the checkout (design review R19)
    if {[dict get $opts -out] eq ""} {
        dict set opts -out [file join [pwd] $name]
    }
    dict set opts -out [file normalize [dict get $opts -out]]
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
# frequency F0 with the limits file's process and temperature, or "" when none is found:
# first among the committed ones, then in CACHE (those that wac_lna ran) when given. The
# reference frequency set serves any F0 inside it.
proc ::wac::lna::FindChar {dev wf vds corner f0 corners {cache ""}} {
    variable char_dir
    variable char_freqs
    set sets [list \
        [list {typ ff ss} $char_freqs] [list {typ ff ss} [list $f0]] [list [list $corner] [list $f0]]]
    foreach set $sets {
        lassign $set names freqs
        set conditions [CharConditions $dev $wf $vds $names $freqs]
        foreach dir [concat [list $char_dir] $cache] {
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
    # a characterisation from before the per-J table held gmb is run again
    if {![dict exists [lindex [dict get $data corners $corner table] 0] gmb_ms_um]} {return 0}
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
    if {[catch {::wac::char::load $path} data]} {
        Fail $data
    }
    set loaded($path) $data
    return $data
}

# A characterisation that matches, run into CACHE when none does. Returns {path note}.
proc ::wac::lna::Characterisation {dev wf vds corner f0 corners cache} {
    variable char_nf
    set path [FindChar $dev $wf $vds $corner $f0 $corners $cache]
    if {$path ne ""} {return [list $path ""]}
    set args [list -dev $dev -wf $wf -l [dict get [::wac::kit::device $dev] lmin_um] \
        -nf $char_nf -vds $vds -corners [list $corner] -f [list $f0] -out $cache]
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
    if {[catch {::wac::char::density_axis $rows $j $corner} axis]} {
        Fail $axis
    }
    lassign $axis logj x
    set out [dict create j_ma_um $j]
    foreach key {vgs_v gm_ms_um gmb_ms_um gds_ms_um cgg_ff_um cgs_ff_um cgd_ff_um cgb_ff_um csb_ff_um cdb_ff_um ft_ghz fmax_ghz} {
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

# ---- steps ----

# Steps 1 and 2 at VDS: J_OPT of each finger width and the pick. Returns dict notes,
# rows (wf_um char j_ma_um nfmin_db fmax_ghz), wf, reason, char (path), jopt, nfmin.
proc ::wac::lna::Steps12 {opts corners vds cache} {
    variable wf_candidates
    set dev [dict get $opts -dev]
    set corner [dict get $opts -corner]
    set f0 [dict get $opts -f0]
    set notes {}
    set rows {}
    foreach wf $wf_candidates {
        lassign [Characterisation $dev $wf $vds $corner $f0 $corners $cache] path note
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

# Step 4's headroom (design review R3 and R17): VGS2 + VDSsat1 + 50 mV <= VDD at the lowest
# supply, M2 widened first. Where no M2 up to the last ratio holds with M1 of NF1 fingers, M1
# is widened at the same current (lower J, lower VDSsat1) and M2 widened again at each width;
# past the last width the request is refused, naming the least supply for this current.
# Returns dict corner and vdd (the lowest supply), rows (one an M2 ratio, at the final M1),
# rows_jopt (the same at NF1), widened (one a wider M1 tried: nf1, j_ma_um, least_v, holds;
# empty when NF1 holds), nf1_jopt (NF1), nf1 (M1's final fingers), ratio, nf2, vds1 (M1's
# VDS at the sizing corner) and corners (the picked pair at every corner).
proc ::wac::lna::Headroom {opts corners net nf1 icore data base} {
    variable m2_ratios
    variable m1_widths
    variable headroom_margin
    set low [LowestSupply $corners]
    set vdd [dict get $corners $low vdd]
    set wf [dict get $net wf]
    set nf1_jopt $nf1

    # M2 widened, M1 at NF1
    set figures [HeadroomRun $opts $corners $net [list $nf1] $icore $data $base m1]
    set rows [dict get $figures $low $nf1]
    set rows_jopt $rows
    set pick [FirstHolding [lmap r $rows {dict get $r holds}]]

    # M1 widened at the same current
    set widened {}
    if {$pick < 0} {
        set nf1s {}
        foreach factor $m1_widths {
            set n [expr {int(round($factor * $nf1))}]
            if {$n > $nf1 && $n ni $nf1s} {lappend nf1s $n}
        }
        set wider [HeadroomRun $opts $corners $net $nf1s $icore $data $base m1wide]
        foreach n $nf1s {
            set candidate [dict get $wider $low $n]
            set p [FirstHolding [lmap r $candidate {dict get $r holds}]]
            lappend widened [dict create nf1 $n j_ma_um [expr {$icore / ($n * $wf) * 1e3}] \
                least_v [LeastSum $candidate] holds [expr {$p >= 0}]]
            if {$p >= 0} {
                set nf1 $n
                set rows $candidate
                set pick $p
                set figures $wider
                break
            }
        }
    }
    if {$pick < 0} {
        set least [tcl::mathfunc::min {*}[lmap w $widened {dict get $w least_v}]]
        set widest [lindex $widened end]
        set words "step 4: no M1 up to [lindex $m1_widths end] times its width at J_OPT ([dict get $widest nf1] x [Num $wf] um,
            [format %.4f [dict get $widest j_ma_um]] mA/um) with an M2 up to [lindex $m2_ratios end] times M1's width
            gives VGS2 + VDSsat1 + 50 mV <= [Num $vdd] V at $low"
        if {$least == Inf} {
            Fail "$words; no pair leaves M1 the VDS to take a core current of [format %.3f [expr {$icore * 1e3}]] mA"
        }
        # VGS2 grows with the supply through M2's body effect: the widest M1 is run again at
        # each estimate, up to five times, until the least sum moves by under 1 mV
        for {set k 0} {$k < 5} {incr k} {
            set spec [dict replace [dict get $corners $low] vdd $least]
            set rows [dict get [HeadroomRun $opts [dict create $low $spec] $net \
                [list [dict get $widest nf1]] $icore $data $base refuse$k] $low [dict get $widest nf1]]
            set next [LeastSum $rows]
            if {$next == Inf} break
            set moved [expr {abs($next - $least)}]
            set least $next
            if {$moved < 1e-3} break
        }
        set request [expr {$least * [dict get $opts -vdd] / $vdd}]
        Fail "$words; a core current of [format %.3f [expr {$icore * 1e3}]] mA fits from a supply of about
            [format %.3f $request] V up ([format %.3f $least] V at $low)"
    }

    # the picked pair at every corner: M1's VDS and the budget's margin
    set at [dict create]
    foreach c [dict keys $corners] {
        set row [lindex [dict get $figures $c $nf1] $pick]
        dict set at $c [dict create vdd [dict get $corners $c vdd] vgs2 [dict get $row vgs2] \
            vdsat1 [dict get $row vdsat1] vds1 [dict get $row vmid] \
            margin [expr {[dict get $row vmid] - [dict get $row vdsat1] - $headroom_margin}]]
    }
    return [dict create corner $low vdd $vdd rows $rows rows_jopt $rows_jopt widened $widened \
        nf1_jopt $nf1_jopt nf1 $nf1 ratio [dict get [lindex $rows $pick] ratio] nf2 [dict get [lindex $rows $pick] nf2] \
        vds1 [dict get $at [dict get $opts -corner] vds1] corners $at]
}

# The least VGS2 + VDSsat1 + 50 mV over headroom ROWS whose M1 takes its current, or Inf
# when none does.
proc ::wac::lna::LeastSum {rows} {
    variable headroom_margin
    set least Inf
    foreach r $rows {
        if {[dict get $r starved]} continue
        set least [expr {min($least, [dict get $r vgs2] + [dict get $r vdsat1] + $headroom_margin)}]
    }
    return $least
}

# The headroom decks, one a corner side by side, for M1 of each of NF1S fingers under M2 at
# each ratio. Returns corner -> nf1 -> rows (ratio nf2 vgs2 vdsat1 vmid starved holds margin),
# each judged against that corner's supply.
proc ::wac::lna::HeadroomRun {opts corners net nf1s icore data base tag} {
    variable m2_ratios
    variable headroom_margin
    set corner [dict get $opts -corner]
    set wf [dict get $net wf]
    set jobs {}
    set pairs [dict create]
    foreach c [dict keys $corners] {
        set source [expr {[dict exists $data corners $c] ? $c : $corner}]
        set list {}
        foreach nf1 $nf1s {
            set centre [dict get [At $data $source [dict get $net f0] [expr {$icore / ($nf1 * $wf) * 1e3}]] vgs_v]
            foreach r $m2_ratios {
                lappend list [list $nf1 [expr {max($nf1, int(round($r * $nf1)))}] $centre $r]
            }
        }
        dict set pairs $c $list
        lappend jobs [list ${tag}_$c [HeadroomDeck $net [dict get $corners $c] $list $icore [dict get $opts -dev]]]
    }
    set figures [Simulate $base $jobs]
    set out [dict create]
    foreach c [dict keys $corners] {
        set f [dict get $figures ${tag}_$c]
        set cvdd [dict get $corners $c vdd]
        set by_width [dict create]
        set k 0
        foreach pair [dict get $pairs $c] {
            lassign $pair nf1 nf2 centre ratio
            set label "headroom at $c, M1 of $nf1 and M2 of $nf2 fingers"
            # a gate at the bracket's top means M2 leaves M1 too little VDS to take the
            # current: that pair cannot hold, and its voltages are no measure of the budget
            set vg [Get $f "vg\[$k\]" $label]
            set starved [expr {$vg - $centre > 0.299}]
            if {!$starved} {EdgeCheck $vg $centre $label}
            set vmid [Get $f "vmid\[$k\]" $label]
            set vdsat [Get $f "vdsat1\[$k\]" $label]
            set vgs2 [expr {$cvdd - $vmid}]
            dict lappend by_width $nf1 [dict create ratio $ratio nf2 $nf2 vgs2 $vgs2 vdsat1 $vdsat \
                vmid $vmid starved $starved holds [expr {!$starved && [HeadroomHolds $vgs2 $vdsat $cvdd]}] \
                margin [expr {$cvdd - $vgs2 - $vdsat - $headroom_margin}]]
            incr k
        }
        dict set out $c $by_width
    }
    return $out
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

# Phase A and phase B for DESIGNS, sized by SizeNetwork. Phase A's solve on the core's own
# ngspice Y parameters is kept beside as "refined" and never replaces the sized values.
# Returns the designs with refined and check figures.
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
        dict set design refined [RefinedSolve $y [Get $f "gm\[$d\]" "phase A"] [dict get $design cin] $n]
        dict set design y_spice $y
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
            dict set design check $c [CheckFigures [dict get $figures check_${tag}_$c] $d $net "phase B at $c"]
        }
        dict set design pass [S11Holds [lmap c [dict keys $corners] {dict get $design check $c s11_db}]]
        lappend checked $design
        incr d
    }
    return $checked
}

# The solve on the core's own ngspice Y parameters: printed beside, never written, so a
# failure leaves status failed with its reason and never stops the request (R21)
proc ::wac::lna::RefinedSolve {y gm cin net} {
    if {[catch {Match $y $gm $cin $net} match]} {
        return [dict create status failed reason [regsub {^wac_lna: } $match {}]]
    }
    return $match
}

# The figures of design D in the figures F of a check deck: S11 over the band (s11_band_db)
# and its worst point, S21 from the sp and the AC runs, NF from the noiseless source at
# 290 K, M1's VDS and VDSsat, and IDD with the bias branch. The sweep's middle point must
# be f0 to within 1 ppm.
proc ::wac::lna::CheckFigures {f d net label} {
    variable sweep_center
    variable band_half
    variable mirror_ratio
    set f0 [dict get $net f0]
    if {abs([Get $f "f0\[$d\]" $label] / $f0 - 1.0) > 1e-6} {
        Fail "$label: the sweep's point $sweep_center is not f0"
    }
    set s11 {}
    for {set k [expr {$sweep_center - $band_half}]} {$k <= $sweep_center + $band_half} {incr k} {
        lappend s11 [Get $f "s11\[$d,$k\]" $label]
    }
    set factor [::wac::noise::factor [Get $f "nz\[$d\]" $label] [dict get $net z0]]
    set id [Get $f "id\[$d\]" $label]
    variable sweep_points
    set zin {}
    set s21 {}
    for {set k 0} {$k < $sweep_points} {incr k} {
        set gamma [Cx [Get $f "s11re\[$d,$k\]" $label] [Get $f "s11im\[$d,$k\]" $label]]
        lappend zin [Mul [Cx [dict get $net z0]] [Div [Add [Cx 1.0] $gamma] [Sub [Cx 1.0] $gamma]]]
        lappend s21 [Get $f "s21sw\[$d,$k\]" $label]
    }
    set peak [Greatest $s21]
    return [dict create zin $zin s21_sweep_db $s21 \
        f_s21_peak [lindex [SweepFreqs $f0] $peak] \
        s11_db [lindex $s11 [Greatest $s11]] s11_f0_db [lindex $s11 $band_half] s11_band_db $s11 \
        s21_db [Get $f "s21\[$d\]" $label] s21_ac_db [Get $f "s21ac\[$d\]" $label] \
        vds1 [Get $f "vds1\[$d\]" $label] vdsat1 [Get $f "vdsat1\[$d\]" $label] \
        nf_db [::wac::noise::nf_db $factor] \
        idd_a [expr {$id * (1.0 + 1.0 / $mirror_ratio)}]]
}

# The S11 rule of step 4: every worst-of-band S11 of S11S (dB, one a corner) at or below
# the specification's -10 dB.
proc ::wac::lna::S11Holds {s11s} {
    variable s11_max_db
    foreach s11 $s11s {
        if {!($s11 <= $s11_max_db)} {return 0}
    }
    return 1
}

# Runs wac_lna steps 1-7; returns the result dict (see Report and WriteSizing). A request
# that fails writes no sizing.json; its run folder is kept only when the error names a log
# in it (a failed ngspice run).
proc ::wac::lna::run {args} {
    set opts [Options $args]
    file mkdir [dict get $opts -out]
    set base [::wac::spice::scratch [dict get $opts -out]]
    try {
        set result [Run $opts $base]
    } on error {message options} {
        if {[string first $base $message] < 0} {file delete -force $base}
        return -options $options $message
    }
    file delete -force $base
    return $result
}

proc ::wac::lna::Run {opts base} {
    variable mirror_ratio
    variable cex_grid
    set start [clock milliseconds]
    set corners [Corners [dict get $opts -vdd]]
    set corner [dict get $opts -corner]
    set f0 [expr {double([dict get $opts -f0])}]
    set dev [dict get $opts -dev]
    set idd [expr {double([dict get $opts -idd])}]
    set icore [expr {$idd * $mirror_ratio / ($mirror_ratio + 1.0)}]
    set out [dict get $opts -out]

    # Steps 1 and 2, the budget and the headroom, until M1's VDS matches the characterisation's
    set measure [list ::wac::lna::Pass $opts $corners $icore [file join $out char] $base]
    set loop [SettleVds [dict get $::wac::char::reference vds_v] $measure]
    set vds [dict get $loop vds]
    set notes [dict get $loop notes]
    set vds_loop [dict create cycle [dict get $loop cycle] mean [dict get $loop mean]]
    foreach key {s12 net jopt nf1 headroom} {
        set $key [dict get $loop state $key]
    }
    set wf [dict get $s12 wf]
    set data [LoadChar [dict get $s12 char]]

    # Step 3, at J_OPT or, where the headroom widened M1, at M1's lower density (R17)
    set j_m1 $jopt
    if {[llength [dict get $headroom widened]]} {
        set j_m1 [expr {$icore / ($nf1 * $wf) * 1e3}]
    }
    set net_m1 [dict replace $net vg_est [dict get [At $data $corner $f0 $j_m1] vgs_v]]
    set step3 [Step3 $opts $corners $net_m1 $j_m1 [dict get $headroom ratio] $base]

    # Step 4: the paper's, the RSOPT = Z0 and the Cex grid designs
    set ratio [dict get $headroom ratio]
    set at_opt [At $data $corner $f0 $jopt]
    set w_paper [expr {[dict get $at_opt rsopt_w] / [dict get $net z0]}]
    set nf_paper [expr {max(1, int(round($w_paper / $wf)))}]
    set i_paper [expr {$jopt * 1e-3 * $nf_paper * $wf}]
    set w1 [expr {$nf1 * $wf}]
    set at_core [At $data $corner $f0 [expr {$icore / $w1 * 1e3}]]
    # the RSOPT = Z0 column stays empty, with its reason, where no Cex can form it
    set designs [list [Design paper $net $ratio $nf_paper $i_paper 0.0 $data $corner $f0]]
    if {[catch {CexForRsopt [expr {[dict get $at_core rsopt_w] / $w1}] [expr {[dict get $at_core xsopt_w] / $w1}] $f0 [dict get $net z0]} cex_rsopt options]} {
        if {[dict get $options -errorcode] ne {WAC LNA}} {return -options $options $cex_rsopt}
        set rsopt [dict create label rsopt empty [regsub {^wac_lna: } $cex_rsopt {}]]
    } else {
        lappend designs [Design rsopt $net $ratio $nf1 $icore $cex_rsopt $data $corner $f0]
    }
    set first [llength $designs]
    foreach cex $cex_grid {
        lappend designs [Design grid $net $ratio $nf1 $icore $cex $data $corner $f0]
    }
    lassign [CharM2 $opts $corners $headroom $wf [file join $out char]] vds2 char2 note
    if {$note ne ""} {lappend notes $note}
    set data2 [LoadChar $char2]
    set designs [SizeNetwork $net $designs $data $data2 $corner]
    ChainedSolutions [lrange $designs $first end]
    set designs [Evaluate $opts $corners $net $designs $data $base all]
    set grid [lrange $designs $first end]
    if {$first == 2} {set rsopt [lindex $designs 1]}
    set rows [lmap d $grid {dict create cex_f [dict get $d cex] nf_ss_db [dict get $d check ss nf_db] \
        pass [expr {[dict get $d pass] && [dict get $d match status] eq "match"}]}]
    set pick [PickCex $rows]
    set chosen [lindex $grid $pick]
    dict set chosen label chosen
    set step3 [LmRule $opts $corners $net $step3 $chosen $data $base]

    # Steps 5-7 of the chosen design: the lumped equations beside the chained solve
    set steps57 [dict replace [Steps57 $chosen $net $data $data2 $corner] vds2 $vds2 char2 $char2]

    set result [dict create opts $opts corners $corners net $net notes $notes vds $vds vds_loop $vds_loop \
        icore $icore step12 $s12 jopt $jopt nf1 $nf1 headroom $headroom step3 $step3 \
        paper [lindex $designs 0] rsopt $rsopt grid $grid pick $pick chosen $chosen \
        steps57 $steps57 w_paper $w_paper wall_s [expr {([clock milliseconds] - $start) / 1000.0}]]
    set path [file join $out sizing.json]
    WriteSizing $path $result
    dict set result sizing $path
    return $result
}

# The bench network around the core, with the pad and inductor-end capacitances of the
# sign-off benches' network.spice
proc ::wac::lna::Network {opts wf} {
    variable rb
    set f0 [expr {double([dict get $opts -f0])}]
    set net [dict create f0 $f0 w [expr {2 * acos(-1.0) * $f0}] w0 [expr {2 * acos(-1.0) * $f0}] \
        q [expr {double([dict get $opts -q])}] z0 [expr {double([dict get $opts -z0])}] \
        wf $wf l [dict get [::wac::kit::device [dict get $opts -dev]] lmin_um] \
        rb $rb rg 0 corner [dict get $opts -corner]]
    return [dict merge $net [::wac::benches::parasitics]]
}

# One pass of steps 1 and 2, the budget and the headroom on a characterisation at VDS.
# Returns dict vds1 (M1's VDS at the sizing corner), notes, s12, net, jopt, nf1, headroom.
proc ::wac::lna::Pass {opts corners icore cache base vds} {
    set corner [dict get $opts -corner]
    set f0 [expr {double([dict get $opts -f0])}]
    set s12 [Steps12 $opts $corners $vds $cache]
    set wf [dict get $s12 wf]
    set net [Network $opts $wf]
    set jopt [dict get $s12 jopt]
    set data [LoadChar [dict get $s12 char]]
    # the bias loops start from the gate voltage at J_OPT
    dict set net vg_est [dict get [At $data $corner $f0 $jopt] vgs_v]
    set nf1 [expr {max(1, int(round($icore / ($jopt * 1e-3) / $wf)))}]
    set headroom [Headroom $opts $corners $net $nf1 $icore $data $base]
    return [dict create vds1 [dict get $headroom vds1] notes [dict get $s12 notes] s12 $s12 \
        net $net jopt $jopt nf1 [dict get $headroom nf1] headroom $headroom]
}

# M1's VDS loop (design review R18): MEASURE, a command prefix, takes the characterisation's
# VDS and returns a dict with vds1 (and notes), M1's VDS in the circuit sized on it. The loop
# moves to the 50 mV grid point nearest vds1 until that is the point it stands on. A return
# to a point tried before is a cycle around a VDS near a boundary of the grid: the loop ends
# on the cycle's point nearest the mean of their vds1, with a note. Only LIMIT passes without
# either fail. Returns dict vds, state (MEASURE's result there), notes, cycle (the grid
# points of the cycle, empty when the loop settled) and mean (the cycle's mean vds1).
proc ::wac::lna::SettleVds {start measure {limit 4}} {
    variable vds_step
    set vds [expr {double($start)}]
    set tried {}
    set states [dict create]
    set notes {}
    for {set pass 1} {$pass <= $limit} {incr pass} {
        set state [{*}$measure $vds]
        if {[dict exists $state notes]} {lappend notes {*}[dict get $state notes]}
        set vds1 [dict get $state vds1]
        set key [format %.2f $vds]
        lappend tried $key
        dict set states $key $state
        set next [format %.2f [expr {round($vds1 / $vds_step) * $vds_step}]]
        if {$next eq $key} {
            return [dict create vds $vds state $state notes $notes cycle {} mean $vds1]
        }
        if {[dict exists $states $next]} {
            set cycle [lrange $tried [lsearch -exact $tried $next] end]
            set mean [expr {[tcl::mathop::+ {*}[lmap k $cycle {dict get $states $k vds1}]] / [llength $cycle]}]
            set best [lindex $cycle 0]
            foreach k $cycle {
                if {abs($k - $mean) < abs($best - $mean)} {set best $k}
            }
            set measured [join [lmap k $cycle {format "%.3f V at %s V" [dict get $states $k vds1] $k}] ", "]
            lappend notes "M1's VDS cycles between the characterisations at [join $cycle { and }] V ($measured); kept $best V, the nearer to their mean [format %.3f $mean] V (design review R18)"
            return [dict create vds [expr {double($best)}] state [dict get $states $best] notes $notes \
                cycle $cycle mean $mean]
        }
        lappend notes "pass $pass: M1's VDS is [format %.3f $vds1] V, not the characterisation's $key V; steps 1-4 again on a characterisation at $next V"
        set vds [expr {double($next)}]
    }
    Fail "M1's VDS does not settle: VDS1 [Num $vds1] V after $limit characterisations at [join $tried {, }] V, with no cycle"
}
