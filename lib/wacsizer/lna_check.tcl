# wacsizer: wac_lna's corner check on the schematic core, IBIAS trimmed at typ for IDD = the
# request, at the locked corners and their crossings. LG is placed for the largest smallest S11
# margin over them; M1 is walked wider at the same current while the smallest margin grows
# (R30); IDD rows lower the budget (R31); a request that no width holds is refused with the least IDD.

namespace eval ::wac::lna {
    # bias mirror 1:N, N at least 20: the core keeps 95% of the budget (R16)
    variable mirror_min 20
    # M1's width over the first design's: sqrt(2) steps up to eight times
    variable widen_factors {1.4142 2.0 2.8284 4.0 5.6569 8.0}
    # Widths simulated a round of the walk. Three a round take the user's request to eight times
    # in two rounds; a walk that stops early has simulated up to two widths past its stop.
    variable walk_batch 3
    # margins closer than this tie, the report's resolution (dB)
    variable margin_tie 0.01
    # LG's placement over the solved LG: the span, the step of the S11 search and the step of
    # the simulated grid on which NF and S21 are interpolated
    variable lg_span {0.90 1.10}
    variable lg_step 0.0025
    variable lg_grid_step 0.02
    # Cex grid points each side of the first design's pick
    variable cex_window 3
    # the least IDD search's halvings of the ratio between miss and hold
    variable least_halvings 4
    # the IDD Monte Carlo estimate's sigmas
    variable mc_sigmas 3.0
    variable limits_path [file join $root signoff lna_core.limits.toml]
    # A lowered budget stays this share under the IDD rows' ratio, for the typ trim's error: IDD
    # at typ lands 0.1% from the request at 3 mA and 0.3% at 5 mA; a miss left lowers it again.
    variable trim_accuracy 1e-3

    # The crossings that the check runs beside the locked corners (R30). Each takes its
    # process, supply, temperature and resistor and MIM corners from the named corner of the
    # limits file, so no supply or temperature is written here.
    variable crossings {
        ss_hot          {process ss  vdd ss  temp hot res ss  cap ss}
        ss_cold         {process ss  vdd ss  temp ff  res ss  cap ss}
        ff_hot_low_vdd  {process ff  vdd ss  temp hot res ff  cap ff}
        ff_hot          {process ff  vdd ff  temp hot res ff  cap ff}
        ss_res_cap_bcs  {process ss  vdd ss  temp ss  res ff  cap ff}
        ff_res_cap_wcs  {process ff  vdd ff  temp ff  res ss  cap ss}
        typ_cap_bcs     {process typ vdd typ temp typ res typ cap ff}
        typ_cap_wcs     {process typ vdd typ temp typ res typ cap ss}
    }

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

# The rows a design misses, as text: S11, NF and S21 at every corner it ran, then IDD at
# every corner and IDD + 3 sigma at typ (R31); NaN misses
proc ::wac::lna::Misses {design limits} {
    return [concat [RfMisses $design $limits] [IddMisses $design $limits]]
}

proc ::wac::lna::RfMisses {design limits} {
    set out {}
    dict for {c f} [dict get $design corner] {
        foreach {row key bound sense} {S11 s11_db s11_max max NF nf_db nf_max max S21 s21_db s21_min min} {
            set value [dict get $f $key]
            if {[Holds $value $sense [dict get $limits $bound]]} continue
            if {[::wac::kit::IsFinite $value]} {set value [format %.2f $value]}
            lappend out "$row $value dB at $c"
        }
    }
    return $out
}

proc ::wac::lna::IddMisses {design limits} {
    set out {}
    dict for {c f} [dict get $design corner] {
        if {![Holds [dict get $f idd_a] max [dict get $limits idd_max]]} {
            lappend out "IDD [MilliAmps [dict get $f idd_a]] mA at $c"
        }
    }
    if {![dict exists $design mc]} {
        Fail "the [dict get $design label] design has no IDD + 3 sigma estimate to check against the idd_mc row"
    }
    set mc [dict get $design mc idd_a]
    if {![Holds $mc max [dict get $limits idd_mc_max]]} {
        lappend out "IDD + 3 sigma [MilliAmps $mc] mA at typ"
    }
    return $out
}

# a figure against its bound; NaN never holds
proc ::wac::lna::Holds {value sense bound} {
    if {![::wac::kit::IsFinite $value]} {return 0}
    return [expr {$sense eq "max" ? $value <= $bound : $value >= $bound}]
}

proc ::wac::lna::MilliAmps {a} {
    if {![::wac::kit::IsFinite $a]} {return $a}
    return [format %.3f [expr {$a * 1e3}]]
}

proc ::wac::lna::S11Misses {design limits} {
    set out {}
    dict for {c f} [dict get $design corner] {
        if {!([dict get $f s11_db] <= [dict get $limits s11_max])} {lappend out $c}
    }
    return $out
}

# The smallest margin in dB over the S11, NF and S21 rows at every corner of DESIGN, with the
# row and corner that set it; a NaN figure is -Inf. The first of equal margins is kept.
proc ::wac::lna::Margin {design limits} {
    set best [dict create margin_db Inf row "" corner ""]
    dict for {c f} [dict get $design corner] {
        foreach {row key bound sense} {S11 s11_db s11_max max NF nf_db nf_max max S21 s21_db s21_min min} {
            set value [dict get $f $key]
            set limit [dict get $limits $bound]
            if {![::wac::kit::IsFinite $value]} {
                set m -Inf
            } else {
                set m [expr {$sense eq "max" ? $limit - $value : $value - $limit}]
            }
            if {$m < [dict get $best margin_db]} {
                set best [dict create margin_db $m row $row corner $c]
            }
        }
    }
    if {[dict get $best row] eq ""} {Fail "the [dict get $design label] design has no corner to take a margin over"}
    return $best
}

# ---- corners and crossings ----

# The locked corners typ, ff and ss, then the crossings, at the request's VDD: a supply scales
# as the limits file's corners scale from typ's.
proc ::wac::lna::CheckCorners {vdd} {
    variable root
    variable crossings
    set all [::wac::kit::limits_corners [file join $root signoff lna_core.limits.toml]]
    set out [Corners $vdd]
    foreach {name from} $crossings {
        set spec [dict create]
        foreach key {process vdd temp res cap} {
            set source [dict get $from $key]
            if {[dict exists $out $source]} {
                dict set spec $key [dict get $out $source $key]
            } elseif {[dict exists $all $source $key]} {
                dict set spec $key [dict get $all $source $key]
            } else {
                Fail "crossing $name takes its $key from corner \"$source\", which the limits file does not give one"
            }
        }
        dict set out $name $spec
    }
    return $out
}

# a corner as the report names it
proc ::wac::lna::CornerLabel {name spec} {
    return [format "%s (%s, %.2f V, %s C, res %s, cap %s)" $name [dict get $spec process] \
        [dict get $spec vdd] [Num [dict get $spec temp]] [dict get $spec res] [dict get $spec cap]]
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
# one step from a first operating point; the mirror is linear enough to land within 0.1% at 3 mA
# and 0.3% at 5 mA.
proc ::wac::lna::SchematicDeck {net spec designs dev {trim ""} {lg_grid {}}} {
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
            "let v = v(xc_s.mird)" "echo \"wac: vds3\[$d\] = \$&v\""] $lg_grid $design]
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
proc ::wac::lna::SchematicFigures {f d net design label {lg_grid {}}} {
    set figures [CheckFigures $f $d $net $label]
    set id [Get $f "id\[$d\]" $label]
    set ibias [dict get $design ibias]
    set grid {}
    set k 0
    foreach factor $lg_grid {
        lappend grid [dict create factor $factor s11_db [Get $f "s11g\[$d,$k\]" $label] s21_db [Get $f "s21g\[$d,$k\]" $label] \
            nf_db [::wac::noise::nf_db [::wac::noise::factor [Get $f "nzg\[$d,$k\]" $label] [dict get $net z0]]]]
        incr k
    }
    return [dict replace $figures idd_a [expr {$id + $ibias}] icore_a $id ibias_a $ibias \
        vds3 [Get $f "vds3\[$d\]" $label] mirror_ratio [expr {$id / $ibias}] lg_grid $grid]
}

# the LG factors of the corner check's decks: lg_grid_step over lg_span
proc ::wac::lna::LgGrid {} {
    variable lg_span
    variable lg_grid_step
    lassign $lg_span low high
    set out {}
    for {set i 0} {$low + $i * $lg_grid_step <= $high + 1e-12} {incr i} {
        lappend out [expr {double([format %.6f [expr {$low + $i * $lg_grid_step}]])}]
    }
    return $out
}

# ---- the return to step 4 ----

# Walk ROWS (dicts with usable and margin_db, from the first width up) while the smallest
# margin grows by more than margin_tie. Returns the index kept, which has the largest margin
# walked (ties to the narrower), why the walk stopped, and 0 where it reached the last row
# still growing.
proc ::wac::lna::Walk {rows} {
    variable margin_tie
    if {![llength $rows]} {Fail "the return to step 4 has no design to walk"}
    if {![dict get [lindex $rows 0] usable]} {Fail "the return to step 4 has no design at its first width"}
    set kept 0
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set a [lindex $rows $kept]
        set b [lindex $rows $k]
        if {![dict get $b usable]} {
            return [list $kept "the next width has no design: [dict get $b reason]" 1]
        }
        if {!([dict get $b margin_db] > [dict get $a margin_db] + $margin_tie)} {
            return [list $kept [format "the smallest margin stops growing (%.2f dB, then %.2f dB)" \
                [dict get $a margin_db] [dict get $b margin_db]] 1]
        }
        set kept $k
    }
    return [list $kept "" 0]
}

# a width as the walk sees it
proc ::wac::lna::WalkEntry {n tried unusable} {
    if {[dict exists $tried $n]} {
        return [dict create usable 1 margin_db [dict get $tried $n margin margin_db]]
    }
    return [dict create usable 0 reason [dict get $unusable $n]]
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
    set net [dict get $ctx net]
    set at [At [dict get $ctx data] [dict get $ctx corner] [dict get $net f0] [dict get $d j_ma_um]]
    set sigma [MirrorSigma $d $at [dict get $net l]]
    set typ [dict get $d corner typ]
    return [dict replace $d mc [dict create sigma $sigma idd_a [McIdd [dict get $typ ibias_a] [dict get $typ icore_a] $sigma]]]
}

# IBIAS plus the core current mc_sigmas of SIGMA above its mean
proc ::wac::lna::McIdd {ibias icore sigma} {
    variable mc_sigmas
    return [expr {$ibias + $icore * (1.0 + $mc_sigmas * $sigma)}]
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

# The return to step 4 from FIRST, the placed design at the first width: M1 wider at the same
# current on WidthSteps, walk_batch widths a round, while the smallest margin grows. A round can
# simulate a width past the walk's stop; it is printed and never kept. Returns the designs
# tried by M1's fingers, the widths without a design, the kept width and the stop.
proc ::wac::lna::Widen {ctx first centre tag} {
    variable walk_batch
    set nf1 [dict get $first nf1]
    set nf2 [dict get $first nf2]
    set tried [dict create $nf1 $first]
    set unusable [dict create]
    set order [list $nf1]
    set grid [WidthSteps $nf1]
    set round 0
    while 1 {
        lassign [Walk [lmap n $order {WalkEntry $n $tried $unusable}]] k reason stopped
        if {$stopped} break
        if {![llength $grid]} {
            set reason "the smallest margin still grows at the grid's widest M1, [Num [lindex $::wac::lna::widen_factors end]] times the first"
            break
        }

        # the next widths
        set batch [lrange $grid 0 [expr {$walk_batch - 1}]]
        set grid [lrange $grid $walk_batch end]
        set widths [ExploreWidths $ctx $batch $nf2 $centre $tag$round]
        set picks {}
        foreach n $batch {
            set w [dict get $widths $n]
            if {[dict exists $w reason]} {
                dict set unusable $n [dict get $w reason]
                continue
            }
            set d [WidthPick $w]
            lappend picks [dict set d label "M1 x[format %.2f [expr {double($n) / $nf1}]]"]
        }
        foreach d [Place $ctx $picks $tag$round] {dict set tried [dict get $d nf1] $d}
        lappend order {*}$batch
        incr round
    }
    return [dict create tried $tried unusable $unusable order $order kept [lindex $order $k] \
        reason $reason past [lrange $order [expr {$k + 2}] end]]
}

# ---- LG placed on the corners' spread ----

# Each DESIGN (corner-checked, IBIAS trimmed) at every corner and crossing with the LG grid, LG
# placed by PlaceLg; at the placed LG, S11 is PlaceLg's and NF and S21 are interpolated on the
# grid. The figures at the solved LG stay as corner_solved.
proc ::wac::lna::Place {ctx designs tag} {
    if {![llength $designs]} {return {}}
    set net [dict get $ctx net]
    set dev [dict get $ctx opts -dev]
    set limits [dict get $ctx limits]
    set all [dict get $ctx check_corners]

    # every corner at the solved LG, with the grid
    set figures [Simulate [dict get $ctx base] [lmap c [dict keys $all] {
        list place_${tag}_$c [SchematicDeck $net [dict get $all $c] $designs $dev "" [LgGrid]]}]]
    set out {}
    set k 0
    foreach d $designs {
        set corner [dict create]
        foreach c [dict keys $all] {
            dict set corner $c [SchematicFigures [dict get $figures place_${tag}_$c] $k $net $d "$c at the solved LG" [LgGrid]]
        }
        dict set d corner $corner

        # LG placed
        set p [PlaceLg $d $net $limits]
        set factor [dict get $p factor]
        dict set d placement $p
        dict set d corner_solved $corner
        dict set d lg_solved [dict get $d lg]
        dict set d lg [expr {[dict get $d lg] * $factor}]
        dict for {c f} $corner {
            dict set d corner $c [PlacedFigures $f [dict get $p s11_db $c] $factor]
        }
        set d [MonteCarlo $ctx $d]
        dict set d margin [Margin $d $limits]
        lappend out $d
        incr k
    }
    return $out
}

# a corner's figures at LG scaled by FACTOR: the operating point's, S11 given, NF and S21 on
# the LG grid
proc ::wac::lna::PlacedFigures {f s11 factor} {
    set grid [dict get $f lg_grid]
    set out [dict create s11_db $s11 \
        nf_db [GridValue [lmap g $grid {dict get $g factor}] [lmap g $grid {dict get $g nf_db}] $factor] \
        s21_db [GridValue [lmap g $grid {dict get $g factor}] [lmap g $grid {dict get $g s21_db}] $factor]]
    foreach key {idd_a icore_a ibias_a vds1 vdsat1 vds3 mirror_ratio} {dict set out $key [dict get $f $key]}
    return $out
}

# Y at X by a parabola through the three grid points nearest X, inside the grid only
proc ::wac::lna::GridValue {xs ys x} {
    set n [llength $xs]
    if {$n < 3 || $n != [llength $ys]} {Fail "the LG grid has [llength $xs] factors and [llength $ys] figures; three or more of each are needed"}
    if {$x < [lindex $xs 0] - 1e-9 || $x > [lindex $xs end] + 1e-9} {
        Fail "LG factor [Num $x] lies outside the simulated grid [Num [lindex $xs 0]]-[Num [lindex $xs end]]"
    }
    set i 0
    while {$i < $n - 3 && abs([lindex $xs [expr {$i + 3}]] - $x) < abs([lindex $xs $i] - $x)} {incr i}
    lassign [lrange $xs $i [expr {$i + 2}]] x0 x1 x2
    lassign [lrange $ys $i [expr {$i + 2}]] y0 y1 y2
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2)) +
                  $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2)) +
                  $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# The kept DESIGN simulated again at its placed LG at every corner: these figures replace the
# placement's, which stay as corner_placed, and the margin and the IDD rows are taken again.
proc ::wac::lna::Verify {ctx design tag} {
    set net [dict get $ctx net]
    set all [dict get $ctx check_corners]
    set figures [Simulate [dict get $ctx base] [lmap c [dict keys $all] {
        list verify_${tag}_$c [SchematicDeck $net [dict get $all $c] [list $design] [dict get $ctx opts -dev]]}]]
    set corner [dict create]
    foreach c [dict keys $all] {
        dict set corner $c [SchematicFigures [dict get $figures verify_${tag}_$c] 0 $net $design "$c at the placed LG"]
    }
    dict set design corner_placed [dict get $design corner]
    dict set design corner $corner
    set design [MonteCarlo $ctx $design]
    dict set design margin [Margin $design [dict get $ctx limits]]
    return $design
}

# The impedance behind LG at each corner's band points, from the corner's ZIN at the pad at
# DESIGN's LG: Zb = 1/(1/ZIN - jw(Cpad + Cend)) - (jw*LG + R_LG). LG carries no DC, so Zb is
# the same for any LG; R_LG is w0*LG/Q at f0, as in the benches. Returns corner -> {re im w}.
proc ::wac::lna::LgBehind {design net} {
    variable sweep_center
    variable band_half
    set lg [dict get $design lg]
    set rlg [expr {[dict get $net w0] * $lg / [dict get $net q]}]
    set cp [expr {[dict get $net c_pad] + [dict get $net c_end]}]
    set freqs [SweepFreqs [dict get $net f0]]
    set behind [dict create]
    dict for {c f} [dict get $design corner] {
        set points {}
        for {set k [expr {$sweep_center - $band_half}]} {$k <= $sweep_center + $band_half} {incr k} {
            set w [expr {2.0 * acos(-1.0) * [lindex $freqs $k]}]
            set y [Sub [Inv [lindex [dict get $f zin] $k]] [Cx 0 [expr {$w * $cp}]]]
            set zb [Sub [Inv $y] [Cx $rlg [expr {$w * $lg}]]]
            lappend points [list [Re $zb] [Im $zb] $w]
        }
        dict set behind $c $points
    }
    return $behind
}

# The worst S11 over the band at each corner of BEHIND with LG scaled by FACTOR (its loss too):
# ZIN = 1/(jw*Cp + 1/(Zb + FACTOR*(R_LG + jw*LG)))
proc ::wac::lna::S11WithLg {behind lg factor net} {
    set z0 [dict get $net z0]
    set rlg [expr {[dict get $net w0] * $lg / [dict get $net q]}]
    set cp [expr {[dict get $net c_pad] + [dict get $net c_end]}]
    set out [dict create]
    dict for {c points} $behind {
        set worst -Inf
        foreach point $points {
            lassign $point rb xb w
            set zr [expr {$rb + $factor * $rlg}]
            set zx [expr {$xb + $factor * $w * $lg}]
            set m [expr {$zr * $zr + $zx * $zx}]
            set yr [expr {$zr / $m}]
            set yx [expr {-$zx / $m + $w * $cp}]
            set m [expr {$yr * $yr + $yx * $yx}]
            set re [expr {$yr / $m}]
            set im [expr {-$yx / $m}]
            set worst [expr {max($worst, 20.0 * log10(hypot($re - $z0, $im) / hypot($re + $z0, $im)))}]
        }
        dict set out $c $worst
    }
    return $out
}

# LG's factor over the lg_span grid in lg_step with the largest smallest S11 margin over every
# corner of DESIGN, ties to the factor nearest 1. Returns the factor, that margin, the worst
# S11 at each corner there, and whether it lies on the span's edge.
proc ::wac::lna::PlaceLg {design net limits} {
    variable lg_span
    variable lg_step
    set behind [LgBehind $design $net]
    set limit [dict get $limits s11_max]
    lassign $lg_span low high
    set factors {}
    for {set i [expr {int(ceil(($low - 1.0) / $lg_step - 1e-9))}]} {1.0 + $i * $lg_step <= $high + 1e-12} {incr i} {
        lappend factors [expr {1.0 + $i * $lg_step}]
    }
    set best ""
    foreach factor [lsort -command NearerOne $factors] {
        set worst [S11WithLg $behind [dict get $design lg] $factor $net]
        set margin [expr {$limit - [tcl::mathfunc::max {*}[dict values $worst]]}]
        if {$best eq "" || $margin > [dict get $best margin_db]} {
            set best [dict create factor $factor margin_db $margin s11_db $worst]
        }
    }
    set factor [dict get $best factor]
    dict set best edge [expr {abs($factor - $low) < 1e-9 || abs($factor - $high) < 1e-9}]
    return $best
}

# order of factors by their distance from 1, the shorter first of equals
proc ::wac::lna::NearerOne {a b} {
    set da [expr {abs($a - 1.0)}]
    set db [expr {abs($b - 1.0)}]
    if {$da != $db} {return [expr {$da < $db ? -1 : 1}]}
    return [expr {$a < $b ? -1 : $a > $b}]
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
    return [dict create idd $idd design $chosen misses [RfMisses $chosen [dict get $ctx limits]]]
}

# A probe at the IDD row's limit (twice a request above it), then halvings of the ratio between
# the last miss and the least hold, each judged on the S11, NF and S21 rows; the IDD rows set
# the budget's ceiling, not its floor. Widths move in steps, so a budget above the least found
# need not hold. Returns the probes by IDD and the least that held, or "".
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

# ---- the IDD rows as a ceiling (R31) ----

# The budget that DESIGN, sized at IDD, scales to so that IDD at every corner and IDD + 3 sigma
# hold: IDD over the limit's worst ratio, less the trim's accuracy, down to 1 uA. Returns the
# budget and the row that set it.
proc ::wac::lna::LoweredBudget {design idd limits} {
    variable trim_accuracy
    set ratio Inf
    set row ""
    dict for {c f} [dict get $design corner] {
        set r [expr {[dict get $limits idd_max] / [dict get $f idd_a]}]
        if {$r < $ratio} {
            set ratio $r
            set row "IDD [MilliAmps [dict get $f idd_a]] mA at $c against the idd row's [MilliAmps [dict get $limits idd_max]] mA"
        }
    }
    set r [expr {[dict get $limits idd_mc_max] / [dict get $design mc idd_a]}]
    if {$r < $ratio} {
        set ratio $r
        set row "IDD + 3 sigma [MilliAmps [dict get $design mc idd_a]] mA at typ against the idd_mc row's [MilliAmps [dict get $limits idd_mc_max]] mA"
    }
    if {!($ratio > 0) || $ratio == Inf} {
        Fail "IDD rows: no budget scales the [dict get $design label] design's IDD under the rows"
    }
    return [list [expr {floor($idd * $ratio * (1.0 - $trim_accuracy) * 1e6) / 1e6}] $row]
}
