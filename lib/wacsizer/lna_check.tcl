# wacsizer: wac_lna's corner check (step 6) on the schematic core at typ, ff and ss, IBIAS
# trimmed at typ for IDD = the request. Where NF or S21 misses, step 4 runs again with M1 wider
# at the same current (R16); where no width holds, the request is refused with the least IDD.

namespace eval ::wac::lna {
    # bias mirror 1:N, N at least 20: the core keeps 95% of the budget (R16)
    variable mirror_min 20
    # M1's width over the first design's; refined once between neighbours
    variable widen_factors {1.4142 2.0 2.8284 4.0}
    # Cex grid points each side of the first design's pick
    variable cex_window 3
    # the least IDD search's halvings of the ratio between miss and hold
    variable least_halvings 4
    # the IDD Monte Carlo estimate's sigmas
    variable mc_sigmas 3.0
    variable limits_path [file join $root signoff lna_core.limits.toml]

    # The parts of the core that no step sizes: the enable switch and its inverter, the
    # pull-downs, the decoupling MIMs and RB, as drawn in the first cut.
    variable fixed_devices {
        {name MPSW type sg13_lv_pmos pins {d VCAS g ENB s VDD b VDD} wf_um 1.0 nf 2 l_um 0.13 role "enable switch: VCAS = VDD when EN is high"}
        {name MPINV type sg13_lv_pmos pins {d ENB g EN s VDD b VDD} wf_um 1.0 nf 1 l_um 0.13 role "EN inverter, pull-up"}
        {name MNINV type sg13_lv_nmos pins {d ENB g EN s VSS b VSS} wf_um 0.5 nf 1 l_um 0.13 role "EN inverter, pull-down"}
        {name MNCAS type sg13_lv_nmos pins {d VCAS g ENB s VSS b VSS} wf_um 1.0 nf 1 l_um 0.13 role "pulls VCAS to VSS when EN is low"}
        {name MNG1 type sg13_lv_nmos pins {d G1 g ENB s VSS b VSS} wf_um 1.0 nf 1 l_um 0.13 role "pulls M1's gate to VSS when EN is low"}
        {name MNBIAS type sg13_lv_nmos pins {d IBIAS g ENB s VSS b VSS} wf_um 1.0 nf 1 l_um 0.13 role "pulls the mirror node to VSS when EN is low"}
        {name MNEN type sg13_lv_nmos pins {d EN g VDD s VSS b VSS} wf_um 0.15 nf 1 l_um 5.0 role "weak pull-down: an open EN means off"}
    }
    variable fixed_passives {
        {name CDBIAS type cap_cmim pins {top IBIAS bot VSS} w_um 25.0 l_um 25.0 role "mirror node decoupling"}
        {name RB type rppd pins {p IBIAS m G1 bn VSS} w_um 0.5 l_um 20.0 b 0 role "bias feed to M1's gate, RF choke"}
    }
    variable ports {RFIN SRC DRN RFOUT IBIAS EN VDD VSS}
}

# ---- the specification's rows ----

# S11, NF and S21 rows and the IDD rows of the locked limits file
proc ::wac::lna::Limits {{path ""}} {
    variable limits_path
    if {$path eq ""} {set path $limits_path}
    set out [dict create]
    foreach {name bound unit key} {s11 max dB s11_max nf max dB nf_max s21 min dB s21_min idd max mA idd_max idd_mc max mA idd_mc_max} {
        if {[catch {::wac::kit::spec_row $path name $name} row]} {Fail $row}
        set value [expr {[dict exists $row $bound] ? [dict get $row $bound] : ""}]
        set got [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        if {![::wac::kit::IsFinite $value] || $got ne $unit} {
            Fail "limits file $path: the $name row needs a number as its $bound in $unit, not \"$value\" in \"$got\""
        }
        dict set out $key [expr {$unit eq "mA" ? $value * 1e-3 : double($value)}]
    }
    return $out
}

# The rows a design misses, as text, from its corner check figures; NaN misses
proc ::wac::lna::Misses {design limits} {
    set out {}
    dict for {c f} [dict get $design corner] {
        foreach {row key bound sense} {S11 s11_db s11_max max NF nf_db nf_max max S21 s21_db s21_min min} {
            set value [dict get $f $key]
            set holds [expr {$sense eq "max" ? $value <= [dict get $limits $bound] : $value >= [dict get $limits $bound]}]
            if {$holds} continue
            if {[::wac::kit::IsFinite $value]} {set value [format %.2f $value]}
            lappend out "$row $value dB at $c"
        }
    }
    return $out
}

proc ::wac::lna::S11Misses {design limits} {
    set out {}
    dict for {c f} [dict get $design corner] {
        if {!([dict get $f s11_db] <= [dict get $limits s11_max])} {lappend out $c}
    }
    return $out
}

# ---- bias mirror ----

# M3 takes the most fingers of M1's width that keep N = W1/W3 at 20 or more, M4 the fingers
# nearest W2/N; below 20 fingers of M1, M3 is one narrower finger.
proc ::wac::lna::Mirror {nf1 nf2 wf} {
    variable mirror_min
    set wmin [dict get [::wac::kit::device sg13_lv_nmos] wmin_um]
    if {$nf1 >= $mirror_min} {
        set nf3 [expr {$nf1 / $mirror_min}]
        set wf3 $wf
    } else {
        set nf3 1
        set wf3 [expr {max($wmin, double([format %.3f [expr {round($nf1 * $wf / $mirror_min / 0.005) * 0.005}]]))}]
    }
    set ratio [expr {$nf1 * $wf / ($nf3 * $wf3)}]
    set nf4 [expr {max(1, int(round($nf2 * $wf / $ratio / $wf3)))}]
    return [dict create nf3 $nf3 nf4 $nf4 wf3 $wf3 ratio $ratio]
}

# One sigma of the core current's mismatch from the kit's terms of M1 and M3: VT through gm/ID
# at the core's density, the mobility factor, L and W directly (tests/mirror.test holds it
# against a 30-sample ngspice Monte Carlo).
proc ::wac::lna::MirrorSigma {design at l} {
    set avt [::wac::kit::fact nmos_mismatch_vt_v]
    set au [::wac::kit::fact nmos_mismatch_u]
    set dl [::wac::kit::fact nmos_mismatch_dl_um]
    set dw [::wac::kit::fact nmos_mismatch_dw_um]
    set gm_id [expr {[dict get $at gm_ms_um] / [dict get $at j_ma_um]}]
    set m [dict get $design mirror]
    set w1 [expr {[dict get $design nf1] * [dict get $design wf]}]
    set w3 [expr {[dict get $m nf3] * [dict get $m wf3]}]
    set inverse [expr {1.0 / ($w1 * $l) + 1.0 / ($w3 * $l)}]
    set vt2 [expr {$avt * $avt * $inverse}]
    set u2 [expr {$au * $au * $inverse}]
    set lw2 [expr {2.0 * ($dl / $l) ** 2 + ($dw / $w1) ** 2 + ($dw / $w3) ** 2}]
    return [expr {sqrt($gm_id * $gm_id * $vt2 + $u2 + $lw2)}]
}

# ---- the schematic core ----

# lna_core's devices for DESIGN, in the order of the sizing file
proc ::wac::lna::ViewDevices {design net} {
    variable fixed_devices
    variable fixed_passives
    set wf [dict get $net wf]
    set l [dict get $net l]
    set m [dict get $design mirror]
    set j [dict get $design j_ma_um]
    set where [expr {[dict exists $design j_opt] && $j < 0.98 * [dict get $design j_opt] ? ", below J_OPT" : ""}]
    set ratio [format %.3g [dict get $m ratio]]
    set out [list \
        [dict create name M1 type sg13_lv_nmos pins {d MID g G1 s SRC b VSS} wf_um $wf nf [dict get $design nf1] l_um $l \
            role [format "common-source input at %.3f mA/um%s" $j $where]] \
        [dict create name M2 type sg13_lv_nmos pins {d DRN g VCAS s MID b VSS} wf_um $wf nf [dict get $design nf2] l_um $l \
            role [format "common-gate cascode, %.3g times M1's width" [expr {double([dict get $design nf2]) / [dict get $design nf1]}]]] \
        [dict create name M3 type sg13_lv_nmos pins {d MIRD g IBIAS s VSS b VSS} wf_um [dict get $m wf3] nf [dict get $m nf3] l_um $l \
            role "bias mirror diode, W1/$ratio"] \
        [dict create name M4 type sg13_lv_nmos pins {d IBIAS g VCAS s MIRD b VSS} wf_um [dict get $m wf3] nf [dict get $m nf4] l_um $l \
            role "replica cascode, about W2/$ratio, so that VDS3 = VDS1"]]
    foreach dev $fixed_devices {lappend out [dict create {*}$dev]}
    lappend out \
        [dict create name CIN type cap_cmim pins {top RFIN bot G1} w_um [dict get $design cin_s] l_um [dict get $design cin_s] role "input DC block"] \
        [dict create name CEX type cap_cmim pins {top G1 bot SRC} w_um [dict get $design cex_s] l_um [dict get $design cex_s] role "gate-source MIM for a low-Q input (R1, R2)"] \
        [dict create name COUT type cap_cmim pins {top DRN bot RFOUT} w_um [dict get $design cout_s] l_um [dict get $design cout_s] role "output series C of the L-match"]
    set side [dict get $design cdcas_s]
    lappend out [dict create name CDCAS type cap_cmim pins {top VCAS bot VSS} w_um $side l_um $side role "cascode gate decoupling"]
    foreach dev $fixed_passives {lappend out [dict create {*}$dev]}
    return $out
}

# A subcircuit from a device list as xschem netlists it, with each MIM's Metal5 plate to
# substrate on its bottom net, as the other decks put it. PARAMS maps a device to the deck
# parameters of its size: a MOS to its fingers and finger width, a square MIM to its side.
proc ::wac::lna::SubcktLines {name ports devices {params {}}} {
    set lines [list ".subckt $name [join $ports]"]
    foreach dev $devices {
        set n [dict get $dev name]
        set p [dict get $dev pins]
        set param [expr {[dict exists $params $n] ? [dict get $params $n] : ""}]
        switch -- [dict get $dev type] {
            sg13_lv_nmos - sg13_lv_pmos {
                if {$param ne ""} {
                    lassign $param nf wf
                    set size "w={$nf*$wf*1e-6} l=[Num [dict get $dev l_um]]u ng={$nf}"
                } else {
                    set size "w=[Num [expr {[dict get $dev wf_um] * [dict get $dev nf]}]]u l=[Num [dict get $dev l_um]]u ng=[dict get $dev nf]"
                }
                lappend lines "X$n [dict get $p d] [dict get $p g] [dict get $p s] [dict get $p b] [dict get $dev type] $size m=1"
            }
            cap_cmim {
                set w [dict get $dev w_um]
                set l [dict get $dev l_um]
                if {$param ne ""} {
                    set size "w={$param*1e-6} l={$param*1e-6}"
                    set bottom "{[Bottom $param]}"
                } else {
                    set size "w=[Num $w]e-6 l=[Num $l]e-6"
                    set bottom [Num [expr {[::wac::kit::fact mim_bottom_area_f_um2] * $w * $l + [::wac::kit::fact mim_bottom_perim_f_um] * 2 * ($w + $l)}]]
                }
                lappend lines "X$n [dict get $p top] [dict get $p bot] cap_cmim $size m=1"
                if {[dict get $p bot] ne "VSS"} {
                    lappend lines "CBOT$n [dict get $p bot] VSS $bottom"
                }
            }
            rppd {
                lappend lines "X$n [dict get $p p] [dict get $p m] [dict get $p bn] rppd w=[Num [dict get $dev w_um]]e-6 l=[Num [dict get $dev l_um]]e-6 m=1 b=[dict get $dev b]"
            }
            default {Fail "no deck line for device $n of type [dict get $dev type]"}
        }
    }
    lappend lines ".ends"
    return $lines
}

# the schematic core's sizes as deck parameters
proc ::wac::lna::SchematicParams {design} {
    set m [dict get $design mirror]
    return [list p_nf3 [dict get $m nf3] p_wf3 [Num [dict get $m wf3]] p_nf4 [dict get $m nf4] \
        p_cdcas_s [Num [dict get $design cdcas_s]] p_ibias [Num [dict get $design ibias]]]
}

# The schematic core in the bench network, IBIAS from a source, EN at VDD. A nodeset starts the
# operating point: from zero, gmin stepping doubles the run. TRIM scales IBIAS for IDD = TRIM in
# one step from a first operating point; the mirror is linear enough to land within 0.1%.
proc ::wac::lna::SchematicDeck {net spec designs dev {trim ""}} {
    variable ports
    set first [lindex $designs 0]
    set deck [Head "wac_lna: corner check of the schematic core with the bench network" $spec 1]
    lappend deck {*}[Params $net $spec $first] \
        ".param [join [lmap {k v} [SchematicParams $first] {string cat $k = $v}] { }]" \
        {*}[SubcktLines wac_sch $ports [ViewDevices $first $net] \
            {M1 {p_nf1 p_wf} M2 {p_nf2 p_wf} M3 {p_nf3 p_wf3} M4 {p_nf4 p_wf3}
             CIN p_cin_s CEX p_cex_s COUT p_cout_s CDCAS p_cdcas_s}]
    set vg [Num [dict get $net vg_est]]
    set vdd [Num [dict get $spec vdd]]
    foreach x {S N} {
        lappend deck {*}[BenchCopy $x [list "XC_$x RFIN_$x SRC_$x DRN_$x RFOUT_$x IBIAS_$x EN VDD_$x 0 wac_sch" \
            "IB_$x 0 IBIAS_$x dc {p_ibias}"] 0] \
            ".nodeset v(ibias_$x)=$vg v(xc_$x.g1)=$vg v(xc_$x.vcas)=$vdd v(xc_$x.enb)=0 v(xc_$x.mid)=0.5 v(xc_$x.mird)=0.5"
    }
    lappend deck {*}[Ports] "VEN EN 0 dc {p_vdd}" ".control"
    set d 0
    foreach design $designs {
        set ibias [dict get $design ibias]
        lappend deck {*}[Alter $design [SchematicParams $design]]
        if {$trim ne ""} {
            lappend deck "op" "let v = -i(vdd_s)" "let ib = [Num $trim] / (v / [Num $ibias] + 1)" \
                "alter ib_s dc = \$&ib" "alter ib_n dc = \$&ib" "echo \"wac: ibias\[$d\] = \$&ib\"" \
                "setplot const" "destroy all"
        }
        lappend deck {*}[FigureLines $net $d $dev 0 [list \
            "let v = v(xc_s.mird)" "echo \"wac: vds3\[$d\] = \$&v\""]]
        incr d
    }
    return [Close $deck]
}

# The corner check of DESIGNS: typ first, whose run trims IBIAS, then the other corners with
# that IBIAS side by side.
proc ::wac::lna::CornerCheck {opts corners net designs base tag} {
    set dev [dict get $opts -dev]
    set idd [dict get $opts -idd]
    set designs [lmap d $designs {
        dict set d devices [ViewDevices $d $net]
        dict set d ibias [expr {[dict get $d icore] / [dict get $d mirror ratio]}]
    }]
    set name corner_${tag}_typ
    set f [dict get [Simulate $base [list [list $name [SchematicDeck $net [dict get $corners typ] $designs $dev $idd]]]] $name]
    set k 0
    set trimmed {}
    foreach d $designs {
        dict set d ibias [Get $f "ibias\[$k\]" "corner check at typ"]
        dict set d corner typ [SchematicFigures $f $k $net $d "corner check at typ"]
        lappend trimmed $d
        incr k
    }
    set others [lmap c [dict keys $corners] {expr {$c eq "typ" ? [continue] : $c}}]
    set jobs [lmap c $others {list corner_${tag}_$c [SchematicDeck $net [dict get $corners $c] $trimmed $dev]}]
    set figures [Simulate $base $jobs]
    set out {}
    set k 0
    foreach d $trimmed {
        foreach c $others {
            dict set d corner $c [SchematicFigures [dict get $figures corner_${tag}_$c] $k $net $d "corner check at $c"]
        }
        set ordered [dict create]
        foreach c [dict keys $corners] {dict set ordered $c [dict get $d corner $c]}
        dict set d corner $ordered
        lappend out $d
        incr k
    }
    return $out
}

# the check's figures; IDD is VDD's current and IBIAS
proc ::wac::lna::SchematicFigures {f d net design label} {
    set figures [CheckFigures $f $d $net $label]
    set id [Get $f "id\[$d\]" $label]
    set ibias [dict get $design ibias]
    return [dict replace $figures idd_a [expr {$id + $ibias}] icore_a $id ibias_a $ibias \
        vds3 [Get $f "vds3\[$d\]" $label] mirror_ratio [expr {$id / $ibias}]]
}

# ---- the return to step 4 ----

# Walk ROWS (dicts with nf_db and s21_db at ss, usable) from the narrowest M1 and stop where NF
# stops falling or S21 starts to, keeping the design before (R16); an unusable width stops the
# walk too.
proc ::wac::lna::Walk {rows} {
    if {![llength $rows]} {Fail "the return to step 4 has no design to walk"}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set a [lindex $rows [expr {$k - 1}]]
        set b [lindex $rows $k]
        if {![dict get $b usable]} {
            return [list [expr {$k - 1}] "the next width has no design: [dict get $b reason]"]
        }
        if {[dict get $b nf_db] >= [dict get $a nf_db]} {
            return [list [expr {$k - 1}] "NF at ss stops falling"]
        }
        if {[dict get $b s21_db] < [dict get $a s21_db]} {
            return [list [expr {$k - 1}] "S21 at ss starts to fall"]
        }
    }
    return [list [expr {[llength $rows] - 1}] "NF at ss still falls at the widest M1 of the grid"]
}

# M1's fingers for the coarse grid over NF1
proc ::wac::lna::WidthSteps {nf1} {
    variable widen_factors
    set out {}
    foreach f $widen_factors {
        set n [expr {int(round($nf1 * $f))}]
        if {$n > $nf1 && $n ni $out} {lappend out $n}
    }
    return $out
}

# the refinement: geometric means beside the kept width
proc ::wac::lna::Midpoints {nfs k} {
    set out {}
    foreach other [list [expr {$k - 1}] [expr {$k + 1}]] {
        if {$other < 0 || $other >= [llength $nfs]} continue
        set n [expr {int(round(sqrt(double([lindex $nfs $k]) * [lindex $nfs $other])))}]
        if {$n ni $nfs && $n ni $out} {lappend out $n}
    }
    return [lsort -integer $out]
}

# Least NF at ss among ROWS that hold S11, -1 for none
proc ::wac::lna::LeastHolding {rows} {
    set best -1
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set row [lindex $rows $i]
        if {![dict get $row pass]} continue
        if {$best < 0 || [dict get $row nf_ss_db] < [dict get [lindex $rows $best] nf_ss_db]} {
            set best $i
        }
    }
    return $best
}

proc ::wac::lna::CexRow {d} {
    return [dict create cex_f [dict get $d cex] nf_ss_db [dict get $d check ss nf_db] \
        pass [expr {[dict get $d pass] && [dict get $d match status] eq "match"}]]
}

# A design of M1 NF1 x Wf and M2 NF2 x Wf at Cex, with its mirror and its share of IDD
proc ::wac::lna::SizedDesign {ctx label nf1 nf2 cex} {
    set net [dict get $ctx net]
    set mirror [Mirror $nf1 $nf2 [dict get $net wf]]
    set n [dict get $mirror ratio]
    set icore [expr {[dict get $ctx idd] * $n / ($n + 1.0)}]
    set d [Design $label $net 1 $nf1 $icore $cex [dict get $ctx data] [dict get $ctx corner] [dict get $net f0] $nf2]
    return [dict replace $d mirror $mirror wf [dict get $net wf] j_opt [dict get $ctx jopt] notes {} \
        cdcas_s [DecouplingSide $ctx $nf2 $icore]]
}

# CDCAS holds VCAS at AC ground for M2: ten times M2's gate capacitance, so that a tenth of
# the signal at M2's gate reaches VCAS, and no less than the first cut's 25 um square.
proc ::wac::lna::DecouplingSide {ctx nf2 icore} {
    set net [dict get $ctx net]
    set w2 [expr {$nf2 * [dict get $net wf]}]
    set at [At [dict get $ctx data] [dict get $ctx corner] [dict get $net f0] [expr {$icore / $w2 * 1e3}]]
    set side [MimSide [expr {10.0 * [dict get $at cgg_ff_um] * 1e-15 * $w2}]]
    return [expr {max(25.0, $side)}]
}

# Step 4 on the schematic core at each M1 of NF1S, M2 held: Cex within cex_window of CENTRE,
# widened where the least NF at ss lands on an edge. Each width gets its pick (the least NF of
# the designs that hold S11 at every corner) or the reason it has none.
proc ::wac::lna::ExploreWidths {ctx nf1s nf2 centre tag} {
    variable cex_grid
    variable cex_window
    set last [expr {[llength $cex_grid] - 1}]
    set widths [dict create]
    foreach nf1 $nf1s {
        dict set widths $nf1 [dict create low [expr {max(0, $centre - $cex_window)}] \
            high [expr {min($last, $centre + $cex_window)}] designs [dict create]]
    }
    set round 0
    while 1 {
        # designs not yet checked
        set pending {}
        dict for {nf1 w} $widths {
            if {[dict exists $w pick] || [dict exists $w reason]} continue
            for {set i [dict get $w low]} {$i <= [dict get $w high]} {incr i} {
                if {[dict exists $w designs $i]} continue
                if {[catch {SizedDesign $ctx widened $nf1 $nf2 [lindex $cex_grid $i]} d]} {
                    dict set widths $nf1 reason [regsub {^wac_lna: } $d {}]
                    break
                }
                lappend pending [list $nf1 $i $d]
            }
        }
        set pending [lmap p $pending {expr {[dict exists $widths [lindex $p 0] reason] ? [continue] : $p}}]
        if {![llength $pending]} break
        set sized [SizeNetwork [dict get $ctx net] [lmap p $pending {lindex $p 2}] [dict get $ctx data] [dict get $ctx data2] [dict get $ctx corner]]
        set matched {}
        foreach p $pending d $sized {
            lassign $p nf1 i
            if {[dict get $d match status] eq "match"} {
                lappend matched [list $nf1 $i] $d
            } else {
                dict set widths $nf1 designs $i $d
            }
        }
        if {[llength $matched]} {
            set checked [CornerCheck [dict get $ctx opts] [dict get $ctx corners] [dict get $ctx net] \
                [dict values $matched] [dict get $ctx base] ${tag}r$round]
            foreach key [dict keys $matched] d $checked {
                lassign $key nf1 i
                dict set widths $nf1 designs $i [MonteCarlo $ctx $d]
            }
        }
        incr round

        # pick, or widen the window
        dict for {nf1 w} $widths {
            if {[dict exists $w pick] || [dict exists $w reason]} continue
            set indices [lsort -integer [dict keys [dict get $w designs]]]
            set rows [lmap i $indices {CheckedRow [dict get $w designs $i] [dict get $ctx limits]}]
            set best [LeastHolding $rows]
            if {$best < 0} {
                dict set widths $nf1 reason "no Cex from [Num [expr {[lindex $cex_grid [lindex $indices 0]] * 1e15}]] to [Num [expr {[lindex $cex_grid [lindex $indices end]] * 1e15}]] fF holds S11 over the band at every corner"
                continue
            }
            set index [lindex $indices $best]
            if {$index == [dict get $w low] && $index > 0} {
                dict set widths $nf1 low [expr {max(0, $index - $cex_window)}]
            } elseif {$index == [dict get $w high] && $index < $last} {
                dict set widths $nf1 high [expr {min($last, $index + $cex_window)}]
            } elseif {$index == 0 || $index == $last} {
                dict set widths $nf1 reason "the least NF at ss lies on the Cex grid's [expr {$index == 0 ? "first" : "last"}] point"
            } else {
                dict set widths $nf1 pick $index
                set note [RaisedNote [lmap i $indices {dict get $w designs $i}] $best $rows [dict get $ctx limits]]
                if {$note ne ""} {dict set widths $nf1 designs $index notes [list $note]}
            }
        }
    }
    return $widths
}

# a corner-checked design as a Cex row
proc ::wac::lna::CheckedRow {d limits} {
    if {[dict get $d match status] ne "match"} {
        return [dict create cex_f [dict get $d cex] nf_ss_db Inf pass 0 matched 0]
    }
    return [dict create cex_f [dict get $d cex] nf_ss_db [dict get $d corner ss nf_db] \
        pass [expr {![llength [S11Misses $d $limits]]}] matched 1]
}

# R2 on the schematic: where S11 moved the pick from the least NF at ss
proc ::wac::lna::RaisedNote {designs pick rows limits} {
    set best -1
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set row [lindex $rows $i]
        if {![dict get $row matched]} continue
        if {$best < 0 || [dict get $row nf_ss_db] < [dict get [lindex $rows $best] nf_ss_db]} {set best $i}
    }
    if {$best < 0 || $best == $pick} {return ""}
    set d [lindex $designs $best]
    set missed [lmap c [S11Misses $d $limits] {format "%.2f dB at %s" [dict get $d corner $c s11_db] $c}]
    return [format "the least NF at ss, %.2f dB at Cex %.1f fF, misses S11 on the schematic (%s): Cex raised to %.1f fF (design review R2)" \
        [dict get $d corner ss nf_db] [expr {[dict get $d cex] * 1e15}] [join $missed {, }] [expr {[dict get [lindex $designs $pick] cex] * 1e15}]]
}

# a width's pick
proc ::wac::lna::WidthPick {w} {
    return [dict get $w designs [dict get $w pick]]
}

# IDD under mismatch: IBIAS and the core at typ with mc_sigmas of the mirror's spread
proc ::wac::lna::MonteCarlo {ctx d} {
    variable mc_sigmas
    set net [dict get $ctx net]
    set at [At [dict get $ctx data] [dict get $ctx corner] [dict get $net f0] [dict get $d j_ma_um]]
    set sigma [MirrorSigma $d $at [dict get $net l]]
    set typ [dict get $d corner typ]
    return [dict replace $d mc [dict create sigma $sigma \
        idd_a [expr {[dict get $typ ibias_a] + [dict get $typ icore_a] * (1.0 + $mc_sigmas * $sigma)}]]]
}

# R2's note: where S11 moved the pick from the least NF at ss of the matched designs
proc ::wac::lna::R2Note {grid pick limits} {
    set best -1
    for {set i 0} {$i < [llength $grid]} {incr i} {
        set d [lindex $grid $i]
        if {[dict get $d match status] ne "match"} continue
        if {$best < 0 || [dict get $d check ss nf_db] < [dict get [lindex $grid $best] check ss nf_db]} {set best $i}
    }
    if {$best < 0 || $best == $pick} {return ""}
    set d [lindex $grid $best]
    set missed [lmap c [dict keys [dict get $d check]] {
        expr {[dict get $d check $c s11_db] <= [dict get $limits s11_max] ? [continue] : [format "%.2f dB at %s" [dict get $d check $c s11_db] $c]}
    }]
    return [format "the least NF at ss, %.2f dB at Cex %.1f fF, misses S11 over the band (%s): Cex raised to %.1f fF, the least NF of those that hold at every corner (design review R2)" \
        [dict get $d check ss nf_db] [expr {[dict get $d cex] * 1e15}] [join $missed {, }] [expr {[dict get [lindex $grid $pick] cex] * 1e15}]]
}

# walk row of a checked design
proc ::wac::lna::WalkRow {d} {
    return [dict create usable 1 nf_db [dict get $d corner ss nf_db] s21_db [dict get $d corner ss s21_db]]
}

# The return to step 4 from FIRST, the corner-checked design at the first width: a coarse
# grid of wider M1 at the same current, walked, then refined once beside the kept width.
# Returns the designs tried by M1's fingers and the kept one.
proc ::wac::lna::Widen {ctx first centre tag} {
    set nf2 [dict get $first nf2]
    set tried [dict create [dict get $first nf1] $first]
    set unusable [dict create]
    set add [WidthSteps [dict get $first nf1]]
    for {set pass 0} {$pass < 2 && [llength $add]} {incr pass} {
        set widths [ExploreWidths $ctx $add $nf2 $centre $tag$pass]
        foreach nf1 $add {
            set w [dict get $widths $nf1]
            if {[dict exists $w reason]} {
                dict set unusable $nf1 [dict get $w reason]
                continue
            }
            set d [WidthPick $w]
            dict set tried $nf1 [dict set d label "M1 x[format %.2f [expr {double($nf1) / [dict get $first nf1]}]]"]
        }

        # walk every width so far
        set nfs [lsort -integer [concat [dict keys $tried] [dict keys $unusable]]]
        set rows [lmap n $nfs {
            expr {[dict exists $tried $n] ? [WalkRow [dict get $tried $n]] : [dict create usable 0 reason [dict get $unusable $n]]}
        }]
        lassign [Walk $rows] k reason
        set add [expr {$pass == 0 ? [Midpoints $nfs $k] : {}}]
    }
    set kept [lindex $nfs $k]

    # a width that holds where the walk's does not
    set limits [dict get $ctx limits]
    set misses [Misses [dict get $tried $kept] $limits]
    set held [HoldingLeast $tried $limits]
    if {[llength $misses] && $held ne ""} {
        append reason "; M1 $kept x [Num [dict get $ctx net wf]] um misses [join $misses {, }], and M1 $held x [Num [dict get $ctx net wf]] um, tried on the way, holds every row with the least NF at ss of those that do: kept instead"
        set kept $held
    }
    return [dict create tried $tried unusable $unusable kept $kept reason $reason]
}

# M1's fingers of the tried design that holds every row with the least NF at ss, or ""
proc ::wac::lna::HoldingLeast {tried limits} {
    set best ""
    dict for {n d} $tried {
        if {[llength [Misses $d $limits]]} continue
        if {$best eq "" || [dict get $d corner ss nf_db] < [dict get $tried $best corner ss nf_db]} {set best $n}
    }
    return $best
}

# ---- the least IDD ----

# The whole of steps 1-4 and the corner check at another budget IDD, as if it were the request
proc ::wac::lna::Probe {ctx idd tag} {
    set opts [dict replace [dict get $ctx opts] -idd $idd]
    if {[catch {Size $opts [dict get $ctx base]} state options]} {
        if {[dict get $options -errorcode] ne {WAC LNA}} {return -options $options $state}
        return [dict create idd $idd design {} misses [list [regsub {^wac_lna: } $state {}]]]
    }
    set chosen [dict replace [dict get $state chosen] label "IDD [format %.3g [expr {$idd * 1e3}]] mA"]
    return [dict create idd $idd design $chosen misses [Misses $chosen [dict get $ctx limits]]]
}

# A probe at the IDD row's limit (twice a request above it), then halvings of the ratio between
# the last miss and the least hold. Widths move in steps, so a budget above the least found need
# not hold. Returns the probes by IDD and the least that held, or "".
proc ::wac::lna::LeastIdd {ctx} {
    variable least_halvings
    set low [dict get $ctx idd]
    set high [expr {max([dict get $ctx limits idd_max], 2.0 * $low)}]
    set probes [list [Probe $ctx $high p0]]
    if {[llength [dict get [lindex $probes 0] misses]]} {
        return [dict create probes $probes least ""]
    }
    set held $high
    for {set k 1} {$k <= $least_halvings} {incr k} {
        set probe [Probe $ctx [expr {sqrt($low * $held)}] p$k]
        lappend probes $probe
        if {[llength [dict get $probe misses]]} {
            set low [dict get $probe idd]
        } else {
            set held [dict get $probe idd]
        }
    }
    # each probe's second element is its IDD
    return [dict create probes [lsort -real -index 1 $probes] least $held]
}

# misses of the rows named in KINDS (s11 nf s21)
proc ::wac::lna::RowMisses {design limits kinds} {
    set words [dict create s11 S11 nf NF s21 S21]
    set out {}
    foreach miss [Misses $design $limits] {
        foreach kind $kinds {
            if {[string match "[dict get $words $kind] *" $miss]} {lappend out $miss}
        }
    }
    return $out
}
