# wacsizer: wac_lna, the paper's seven LNA sizing steps under a current budget: steps 1-4 and
# the flow here; the decks and their runs, the network algebra, steps 5-7, the corner check and
# the report in lna_decks.tcl, lna_network.tcl, lna_match.tcl, lna_check.tcl and lna_report.tcl.

package require Tcl 8.6
package require json
package require json::write
package require math::complexnumbers
package provide wacsizer::lna 0.1

foreach module {kit spice noise char sizing schematic benches} {
    if {[info commands ::wac::${module}::*] eq ""} {
        source [file join [file dirname [info script]] $module.tcl]
    }
}

namespace eval ::wac::lna {
    namespace export run
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # committed characterisations, read only
    variable char_dir [file join $root char]

    variable defaults [dict create \
        -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50 -q 10 -corner typ -name lna_core \
        -dev sg13_lv_nmos -kit ihp-sg13g2 -out ""]

    # step 2's finger widths, um
    variable wf_candidates {1.0 2.0}
    # test device and reference frequencies
    variable char_nf 10
    variable char_freqs {1e9 2e9 2.44e9 3e9 4e9 5e9 6e9}
    # characterisations' VDS grid, V
    variable vds_step 0.05

    # Bias mirror 1:N for steps 1-4, the bias branch taking IDD/(N + 1); the corner check
    # draws each design's own mirror, N at least 20 (R16).
    variable mirror_ratio 20
    # the IDD rows' lowerings of the budget before a request fails (R31)
    variable budget_rounds 4
    # step 4's headroom search
    variable headroom_margin 0.05
    variable m2_ratios {1 1.5 2 2.5 3 4 5 6}
    variable m1_widths {1.25 1.5 2 2.5 3 4}

    # step 3's sweep and threshold
    variable lm_nf_nh {0 0.25 0.5 1 2 4 8 16}
    variable lm_keep_db 0.5

    # The exploration decks feed M1's gate from an ideal bias through 10 kohm, about the value
    # of lna_core's rppd RB (0.5 x 20 um).
    variable rb 10e3
    # DC block Cin
    variable cin_ratio 5.0
    variable cin_min 0.5e-12
    # Cex grid, F
    variable cex_grid {}
    for {set k 0} {$k <= 18} {incr k} {
        lappend cex_grid [expr {25e-15 * pow(2.0, $k / 3.0)}]
    }
    # The sweep around f0 (R13) has 33 points 0.41% of f0 apart, f0*(0.9385-1.0697), with f0
    # on point 15 and the S11 band f0*(1 +- 1.64%) on points 11-19.
    variable sweep_step 0.0041
    variable sweep_points 33
    variable sweep_center 15
    variable band_half 4
}

proc ::wac::lna::Fail {message} {
    return -level 2 -code error -errorcode {WAC LNA} "wac_lna: [regsub -all {\s*\n\s*} $message { }]"
}

interp alias {} ::wac::lna::Num {} ::wac::char::Num

foreach part {lna_network lna_match lna_decks lna_check lna_report} {
    source [file join [file dirname [info script]] $part.tcl]
}

# ---- request ----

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
    # default -out in pwd (R19)
    if {[dict get $opts -out] eq ""} {
        dict set opts -out [file join [pwd] $name]
    }
    dict set opts -out [file normalize [dict get $opts -out]]
    return $opts
}

proc ::wac::lna::CheckRange {option value low high unit} {
    ::wac::kit::CheckRange wac_lna $option $value $low $high $unit
}

# corners at the request's VDD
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

# conditions as wac_char writes them
proc ::wac::lna::CharConditions {dev wf vds corners freqs} {
    variable char_nf
    return [dict create dev $dev wf_um [expr {double($wf)}] \
        l_um [dict get [::wac::kit::device $dev] lmin_um] nf $char_nf vds_v [expr {double($vds)}] \
        corners [concat {*}[lmap c $corners {list $c {}}]] freqs_hz $freqs]
}

# The committed characterisations are searched before CACHE, those that wac_lna ran; the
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

proc ::wac::lna::CharMatches {data dev wf vds corner f0 corners} {
    set c [dict get $data conditions]
    if {[dict get $c kit] ne [::wac::kit::name] || [dict get $c dev] ne $dev} {return 0}
    if {abs([dict get $c wf_um] - $wf) > 1e-9 || abs([dict get $c vds_v] - $vds) > 1e-9} {return 0}
    if {abs([dict get $c l_um] - [dict get [::wac::kit::device $dev] lmin_um]) > 1e-9} {return 0}
    if {![dict exists $data corners $corner]} {return 0}
    # without gmb: run again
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

# indices around F0, weight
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

# linear in f between frequencies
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

# Per-um figures at density J, log J between the per-J table's rows and linear in f between
# frequencies (R14); rsopt_w and xsopt_w come out in ohm*um at F0.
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
            # RSOPT ~ 1/f: interpolate RSOPT*f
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

# ---- Cex noise match ----

# A noiseless shunt Cex across the device's input leaves Gopt, Rn and NFmin and moves Bopt
# by -w*Cex.
proc ::wac::lna::ZoptWithCex {rsopt xsopt f cex} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    set m [expr {$rsopt * $rsopt + $xsopt * $xsopt}]
    set g [expr {$rsopt / $m}]
    set b [expr {-$xsopt / $m - $w * $cex}]
    set m2 [expr {$g * $g + $b * $b}]
    return [list [expr {$g / $m2}] [expr {-$b / $m2}]]
}

# Cex for RSOPT = Z0: Bopt' = -sqrt(Gopt/Z0 - Gopt^2), Cex = (Bopt - Bopt')/w.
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

# best at both, else default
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

# step 3's keep rule
proc ::wac::lna::KeepLm {delta_db {limit ""}} {
    variable lm_keep_db
    if {$limit eq ""} {set limit $lm_keep_db}
    return [expr {abs($delta_db) >= $limit}]
}

# greatest's index, first of equals
proc ::wac::lna::Greatest {values} {
    if {[llength $values] == 0} {Fail "no values to pick the greatest of"}
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {set best $i}
    }
    return $best
}

proc ::wac::lna::HeadroomHolds {vgs2 vdsat1 vdd {margin ""}} {
    variable headroom_margin
    if {$margin eq ""} {set margin $headroom_margin}
    return [expr {$vgs2 + $vdsat1 + $margin <= $vdd}]
}

# narrowest holding M2, or -1
proc ::wac::lna::FirstHolding {holds} {
    for {set i 0} {$i < [llength $holds]} {incr i} {
        if {[lindex $holds $i]} {return $i}
    }
    return -1
}

# Step 4 keeps the Cex of least NF at ss among those that hold S11 at every corner. None
# holding fails, and so does a least on the grid's first or last point: the grid is too narrow.
proc ::wac::lna::PickCex {rows} {
    set best [LeastHolding $rows]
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

# Step 4's headroom: VGS2 + VDSsat1 + 50 mV <= VDD at the lowest supply (R3). M1 is widened
# at the same current, lowering VDSsat1, only where no M2 holds (R17); past the widest M1 the
# request is refused, naming the least supply for this current.
proc ::wac::lna::Headroom {opts corners net nf1 icore data base} {
    variable m2_ratios
    variable m1_widths
    variable headroom_margin
    set low [LowestSupply $corners]
    set vdd [dict get $corners $low vdd]
    set wf [dict get $net wf]
    set nf1_jopt $nf1

    # widen M2 first
    set figures [HeadroomRun $opts $corners $net [list $nf1] $icore $data $base m1]
    set rows [dict get $figures $low $nf1]
    set rows_jopt $rows
    set pick [FirstHolding [lmap r $rows {dict get $r holds}]]

    # then widen M1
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
    # refuse with the least supply
    if {$pick < 0} {
        set least [tcl::mathfunc::min {*}[lmap w $widened {dict get $w least_v}]]
        set widest [lindex $widened end]
        set words "step 4: no M1 up to [lindex $m1_widths end] times its width at J_OPT ([dict get $widest nf1] x [Num $wf] um,
            [format %.4f [dict get $widest j_ma_um]] mA/um) with an M2 up to [lindex $m2_ratios end] times M1's width
            gives VGS2 + VDSsat1 + 50 mV <= [Num $vdd] V at $low"
        if {$least == Inf} {
            Fail "$words; no pair leaves M1 the VDS to take a core current of [format %.3f [expr {$icore * 1e3}]] mA"
        }
        # VGS2 grows with the supply through M2's body effect, so the widest M1 is run again at
        # each estimate, up to five times, until the least sum moves by under 1 mV.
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

    # picked pair at every corner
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

# least unstarved sum, or Inf
proc ::wac::lna::LeastSum {rows} {
    variable headroom_margin
    set least Inf
    foreach r $rows {
        if {[dict get $r starved]} continue
        set least [expr {min($least, [dict get $r vgs2] + [dict get $r vdsat1] + $headroom_margin)}]
    }
    return $least
}

proc ::wac::lna::HeadroomRun {opts corners net nf1s icore data base tag} {
    variable m2_ratios
    variable headroom_margin
    set corner [dict get $opts -corner]
    set wf [dict get $net wf]

    # one deck a corner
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

    # rows against their corner's supply
    set out [dict create]
    foreach c [dict keys $corners] {
        set f [dict get $figures ${tag}_$c]
        set cvdd [dict get $corners $c vdd]
        set by_width [dict create]
        set k 0
        foreach pair [dict get $pairs $c] {
            lassign $pair nf1 nf2 centre ratio
            set label "headroom at $c, M1 of $nf1 and M2 of $nf2 fingers"
            # A gate at the bracket's top means M2 leaves M1 too little VDS to take the
            # current: that pair cannot hold, and its voltages are no measure of the budget.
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

# LM scales as 1/Nf
proc ::wac::lna::Step3 {opts corners net j ratio base} {
    variable lm_nf_nh
    variable char_nf
    set corner [dict get $opts -corner]
    set lms [lmap x $lm_nf_nh {expr {$x * 1e-9 / $char_nf}}]
    set nf2 [expr {int(round($ratio * $char_nf))}]
    set figures [Simulate $base [list [list lm [LmDeck $net [dict get $corners $corner] $char_nf $nf2 $lms $j [dict get $opts -dev]]]]]
    set f [dict get $figures lm]
    EdgeCheck [Get $f "vg\[0\]" "LM sweep"] [dict get $net vg_est] "LM sweep"

    # fT at each LM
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

# Step 3's rule, once step 4 has a design: the best LM, scaled to M1's fingers, is simulated
# in DESIGN's core beside none at the sizing corner. S21 at f0 of the sp analysis decides; the
# AC run's is kept as a second reading.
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

    # bias with and without LM
    set designs [list [dict replace $design lm 0.0] [dict replace $design lm $lm]]
    set designs [Bias $net $corners [list $corner] $designs [dict get $opts -dev] $data [dict get $net f0] $base lm]
    set designs [lmap d $designs {dict set d vg [dict get $d vg,$corner]}]

    # S21 change at f0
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

# The design whose Cex brings RSOPT to Z0 at M1's width, or a column that says why it stays
# empty (R27)
proc ::wac::lna::RsoptColumn {net ratio nf1 icore at data corner f0} {
    set w1 [expr {$nf1 * [dict get $net wf]}]
    if {[catch {CexForRsopt [expr {[dict get $at rsopt_w] / $w1}] [expr {[dict get $at xsopt_w] / $w1}] $f0 [dict get $net z0]} cex options]} {
        if {[dict get $options -errorcode] ne {WAC LNA}} {return -options $options $cex}
        return [dict create label rsopt empty [regsub {^wac_lna: } $cex {}]]
    }
    return [Design rsopt $net $ratio $nf1 $icore $cex $data $corner $f0]
}

# NF2, where given, holds M2's fingers instead of RATIO times M1's
proc ::wac::lna::Design {label net ratio nf1 icore cex data corner f0 {nf2 ""}} {
    variable cin_ratio
    variable cin_min
    set wf [dict get $net wf]
    set w1 [expr {$nf1 * $wf}]
    set j [expr {$icore / $w1 * 1e3}]
    set at [At $data $corner $f0 $j]
    set cgg [expr {[dict get $at cgg_ff_um] * $w1 * 1e-15}]

    # Cex and Cin as drawn
    set cex_s [expr {$cex > 0 ? [MimSide $cex] : 0.0}]
    set cex_real [expr {$cex > 0 ? [MimCap $cex_s] : 0.0}]
    set cin_s [MimSide [expr {max($cin_min, $cin_ratio * ($cgg + $cex_real))}]]
    lassign [ZoptWithCex [expr {[dict get $at rsopt_w] / $w1}] [expr {[dict get $at xsopt_w] / $w1}] $f0 $cex_real] rsopt xsopt
    if {$nf2 eq ""} {set nf2 [expr {max($nf1, int(round($ratio * $nf1)))}]}
    return [dict create label $label nf1 $nf1 nf2 $nf2 \
        icore $icore j_ma_um $j cex $cex_real cex_s $cex_s cin_s $cin_s cin [MimCap $cin_s] \
        rg [::wac::kit::rg_eq1 -wf $wf -nf $nf1 -lg [dict get $net l]] \
        rsopt $rsopt xsopt $xsopt]
}

# A request that fails writes no sizing.json, and keeps its run folder only when the error
# names a log in it (a failed ngspice run).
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
    variable budget_rounds
    set start [clock milliseconds]
    set request [expr {double([dict get $opts -idd])}]
    set state [Size $opts $base]

    # IDD rows lower the budget (R31)
    set lowerings {}
    while {[llength [IddMisses [dict get $state chosen] [dict get $state ctx limits]]]} {
        set chosen [dict get $state chosen]
        set limits [dict get $state ctx limits]
        set idd [dict get $state idd]
        if {[llength $lowerings] == $budget_rounds} {
            Fail "IDD rows: the design at [MilliAmps $idd] mA, after $budget_rounds lowerings of the [MilliAmps $request] mA request, still misses [join [IddMisses $chosen $limits] {, }]"
        }
        lassign [LoweredBudget $chosen $idd $limits] next row
        lappend lowerings [dict create idd $idd next $next row $row misses [IddMisses $chosen $limits]]
        set state [Size [dict replace $opts -idd $next] $base]
    }
    dict with state {}
    set budget [dict create request $request used $idd lowerings $lowerings]

    # a request that no core under it holds
    set misses [RfMisses $chosen [dict get $ctx limits]]
    if {[llength $misses]} {
        set least [LeastIdd $ctx]
        puts [join [TriedReport $net $widen $least [dict get $ctx limits] $budget [dict get $ctx check_corners]] \n]
        set words "corner check: no core within IDD [Num [expr {$idd * 1e3}]] mA holds every row ([join $misses {, }] for the best, M1 [dict get $chosen nf1] x [Num $wf] um)"
        if {[llength $lowerings]} {
            append words "; the IDD rows lowered the [MilliAmps $request] mA request to [MilliAmps $idd] mA"
        }
        if {[dict get $least least] eq ""} {
            Fail "$words; none up to [format %.2f [expr {[dict get [lindex [dict get $least probes] end] idd] * 1e3}]] mA holds S11, NF and S21 either"
        }
        Fail "$words; the least IDD that holds S11, NF and S21 is about [format %.2f [expr {[dict get $least least] * 1e3}]] mA"
    }

    # the chosen on the exploration decks, its refined solve, then LM
    dict set chosen label chosen
    set chosen [lindex [PhaseB $ctx [PhaseA $ctx [list $chosen] chosen] chosen] 0]
    set step3 [LmRule $opts $corners $net $step3 $chosen $data $base]

    # steps 5-7, lumped beside chained
    set steps57 [dict replace [Steps57 $chosen $net $data $data2 $corner] vds2 $vds2 char2 $char2]

    # result and sizing.json
    set result [dict create opts $opts corners $corners net $net notes $notes vds $vds vds_loop $vds_loop \
        icore $icore step12 $s12 jopt $jopt nf1 $nf1 headroom $headroom step3 $step3 \
        paper $paper rsopt $rsopt grid $grid pick $pick chosen $chosen widen $widen limits [dict get $ctx limits] \
        budget $budget check_corners [dict get $ctx check_corners] \
        steps57 $steps57 w_paper $w_paper wall_s [expr {([clock milliseconds] - $start) / 1000.0}]]
    set path [file join $out sizing.json]
    WriteSizing $path $result
    dict set result sizing $path
    dict set result views [WriteViews $path $out]
    return $result
}

# Steps 1-4 and the corner check with its return to step 4; the least IDD search runs it
# again at other budgets. Returns the state that the rest of the sizing needs.
proc ::wac::lna::Size {opts base} {
    variable mirror_ratio
    variable cex_grid
    set corners [Corners [dict get $opts -vdd]]
    set corner [dict get $opts -corner]
    set f0 [expr {double([dict get $opts -f0])}]
    set dev [dict get $opts -dev]
    set idd [expr {double([dict get $opts -idd])}]
    set icore [expr {$idd * $mirror_ratio / ($mirror_ratio + 1.0)}]
    set out [dict get $opts -out]

    # steps 1, 2 and headroom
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

    # step 3 at M1's density
    set j_m1 $jopt
    if {[llength [dict get $headroom widened]]} {
        set j_m1 [expr {$icore / ($nf1 * $wf) * 1e3}]
    }
    set net_m1 [dict replace $net vg_est [dict get [At $data $corner $f0 $j_m1] vgs_v]]
    set step3 [Step3 $opts $corners $net_m1 $j_m1 [dict get $headroom ratio] $base]

    # step 4's designs
    set ratio [dict get $headroom ratio]
    set at_opt [At $data $corner $f0 $jopt]
    set w_paper [expr {[dict get $at_opt rsopt_w] / [dict get $net z0]}]
    set nf_paper [expr {max(1, int(round($w_paper / $wf)))}]
    set i_paper [expr {$jopt * 1e-3 * $nf_paper * $wf}]
    set w1 [expr {$nf1 * $wf}]
    set at_core [At $data $corner $f0 [expr {$icore / $w1 * 1e3}]]
    # RSOPT column may be empty
    set designs [list [Design paper $net $ratio $nf_paper $i_paper 0.0 $data $corner $f0]]
    set rsopt [RsoptColumn $net $ratio $nf1 $icore $at_core $data $corner $f0]
    if {![dict exists $rsopt empty]} {lappend designs $rsopt}
    set first [llength $designs]
    set ctx [dict create opts $opts corners $corners net $net data $data corner $corner base $base \
        limits [Limits] idd $idd jopt $jopt check_corners [CheckCorners [dict get $opts -vdd]]]
    foreach cex $cex_grid {
        lappend designs [SizedDesign $ctx grid $nf1 [dict get $headroom nf2] $cex]
    }

    # M2's characterisation
    lassign [CharM2 $opts $corners $headroom $wf [file join $out char]] vds2 char2 note
    if {$note ne ""} {lappend notes $note}
    set data2 [LoadChar $char2]
    dict set ctx data2 $data2

    # size, solve and check
    set designs [SizeNetwork $net $designs $data $data2 $corner]
    ChainedSolutions [lrange $designs $first end]
    set designs [PhaseB $ctx $designs all]

    # pick Cex at the first width
    set grid [lrange $designs $first end]
    if {$first == 2} {set rsopt [lindex $designs 1]}
    set pick [PickCex [lmap d $grid {CexRow $d}]]
    set r2 [R2Note $grid $pick [dict get $ctx limits]]
    if {$r2 ne ""} {lappend notes $r2}

    # corner check around that pick, crossings and LG placed, then M1 wider while the smallest
    # margin grows (R30)
    set w [dict get [ExploreWidths $ctx [list $nf1] [dict get $headroom nf2] $pick first] $nf1]
    if {[dict exists $w reason]} {
        Fail "corner check: at M1 $nf1 x [Num $wf] um on the schematic core, [dict get $w reason]"
    }
    set checked [WidthPick $w]
    dict set checked label [expr {[llength [dict get $headroom widened]] ? "headroom's M1" : "M1 at J_OPT"}]
    set checked [lindex [Place $ctx [list $checked] first] 0]
    set widen [Widen $ctx $checked $pick widen]
    dict set widen first $nf1
    set kept [dict get $widen kept]
    dict set widen tried $kept [Verify $ctx [dict get $widen tried $kept] kept]
    set chosen [dict get $widen tried [dict get $widen kept]]
    set paper [lindex $designs 0]
    set state [dict create]
    foreach key {corners corner f0 idd icore out notes vds vds_loop s12 net jopt nf1 headroom step3 wf
                 paper rsopt grid pick widen chosen ctx data data2 vds2 char2 w_paper} {
        dict set state $key [set $key]
    }
    return $state
}

# the schematic, symbol and bench values from the written sizing.json, as make schematic and
# make benches build them from the committed one
proc ::wac::lna::WriteViews {path out} {
    variable root
    variable limits_path
    if {[catch {
        set sizing [::wac::sizing::read $path]
        set views [::wac::schematic::write $sizing [file join $out xschem] -source [file tail $path]]
        lappend views [::wac::benches::write_values $sizing [file join $out benches] \
            [file join $root char sg13_lv_nmos.json] $limits_path]
    } message]} {
        Fail "writing the views of $path: $message"
    }
    return $views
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

# one pass of SettleVds
proc ::wac::lna::Pass {opts corners icore cache base vds} {
    set corner [dict get $opts -corner]
    set f0 [expr {double([dict get $opts -f0])}]
    set s12 [Steps12 $opts $corners $vds $cache]
    set wf [dict get $s12 wf]
    set net [Network $opts $wf]
    set jopt [dict get $s12 jopt]
    set data [LoadChar [dict get $s12 char]]
    # bias start at J_OPT
    dict set net vg_est [dict get [At $data $corner $f0 $jopt] vgs_v]
    set nf1 [expr {max(1, int(round($icore / ($jopt * 1e-3) / $wf)))}]
    set headroom [Headroom $opts $corners $net $nf1 $icore $data $base]
    return [dict create vds1 [dict get $headroom vds1] notes [dict get $s12 notes] s12 $s12 \
        net $net jopt $jopt nf1 [dict get $headroom nf1] headroom $headroom]
}

# M1's VDS loop (R18): MEASURE gives vds1, M1's VDS in the core sized on the characterisation
# at VDS, and the loop moves to the 50 mV grid point nearest vds1 until it stands there. A
# return to a point tried before is a cycle near a grid boundary: the loop ends on the cycle's
# point nearest their mean vds1, with a note. LIMIT passes with neither fail.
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
        # settled on its point
        if {$next eq $key} {
            return [dict create vds $vds state $state notes $notes cycle {} mean $vds1]
        }

        # cycle: nearest the mean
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

        # on to the nearest point
        lappend notes "pass $pass: M1's VDS is [format %.3f $vds1] V, not the characterisation's $key V; steps 1-4 again on a characterisation at $next V"
        set vds [expr {double($next)}]
    }
    Fail "M1's VDS does not settle: VDS1 [Num $vds1] V after $limit characterisations at [join $tried {, }] V, with no cycle"
}
