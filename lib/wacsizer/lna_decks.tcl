# wacsizer: wac_lna's ngspice decks and their runs. The devices' gates are biased ideally,
# M2's at VDD, and every deck prints its figures as "wac: NAME = VALUE" lines.

# ---- decks ----

# title, models and temperature; RES adds the resistor corner for rppd
proc ::wac::lna::Head {title spec {res 0}} {
    lassign [::wac::kit::corner_lib mos [dict get $spec process]] mosfile mossection
    lassign [::wac::kit::corner_lib cap [dict get $spec cap]] capfile capsection
    set lines [list \
        "* $title" \
        "* Written by wac_lna (lib/wacsizer/lna.tcl); data lines start with \"wac: \"." \
        ".lib $mosfile $mossection" \
        ".lib $capfile $capsection"]
    if {$res} {
        lassign [::wac::kit::corner_lib res [dict get $spec res]] resfile ressection
        lappend lines ".lib $resfile $ressection"
    }
    lappend lines ".temp [dict get $spec temp]"
    return $lines
}

# end mark for spice::parse
proc ::wac::lna::Close {deck} {
    lappend deck "echo \"wac: end = 1\"" ".endc" ".end"
    return "[join $deck \n]\n"
}

# request and first design
proc ::wac::lna::Params {net spec first} {
    set lines [list ".param p_f0=[Num [dict get $net f0]] p_q=[Num [dict get $net q]] p_z0=[Num [dict get $net z0]] p_vdd=[Num [dict get $spec vdd]]" \
        ".param p_wf=[Num [dict get $net wf]] p_lch=[Num [dict get $net l]] p_rb=[Num [dict get $net rb]] p_cpad=[Num [dict get $net c_pad]] p_cend=[Num [dict get $net c_end]]" \
        ".param p_bot_area=[Num [::wac::kit::fact mim_bottom_area_f_um2]] p_bot_edge=[Num [::wac::kit::fact mim_bottom_perim_f_um]]"]
    set pairs {}
    foreach {key value} [DesignParams $first] {lappend pairs "$key=$value"}
    lappend lines ".param [join $pairs { }]" \
        ".param r_lg={6.283185307179586*p_f0*p_lg/p_q}" ".param r_ls={6.283185307179586*p_f0*p_ls/p_q}" \
        ".param r_ld={6.283185307179586*p_f0*p_ld/p_q}"
    return $lines
}

# deck values, placeholders where unset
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

# alterparam lines and reset; EXTRA adds parameter-value pairs
proc ::wac::lna::Alter {design {extra {}}} {
    set lines {}
    foreach {key value} [concat [DesignParams $design] $extra] {lappend lines "alterparam $key=$value"}
    lappend lines "reset"
    return $lines
}

# The core without its mirror and enable switches, fed from an ideal bias at GB. cap_cmim
# has no bottom plate, so each MIM's Metal5 plate to substrate is added where the layout
# puts it: Cin's on G1, Cex's on SRC.
proc ::wac::lna::CoreSubckt {dev} {
    set m "l={p_lch*1e-6}"
    return [list \
        ".subckt wac_core RFIN SRC DRN GB VCAS" \
        "XM1 D1 G1 SRC 0 $dev w={p_nf1*p_wf*1e-6} $m ng={p_nf1}" \
        ".if (p_lm > 0)" "LM D1 MID {p_lm}" ".else" "VLM D1 MID dc 0" ".endif" \
        "XM2 DRN VCAS MID 0 $dev w={p_nf2*p_wf*1e-6} $m ng={p_nf2}" \
        "XCIN RFIN G1 cap_cmim w={p_cin_s*1e-6} l={p_cin_s*1e-6}" \
        "CBOTIN G1 0 {[Bottom p_cin_s]}" \
        ".if (p_cex_s > 0)" \
        "XCEX G1 SRC cap_cmim w={p_cex_s*1e-6} l={p_cex_s*1e-6}" \
        "CBOTEX SRC 0 {[Bottom p_cex_s]}" \
        ".endif" \
        "RB G1 GB {p_rb}" \
        ".ends"]
}

# bottom plate expression
proc ::wac::lna::Bottom {param} {
    return "p_bot_area*$param*$param + p_bot_edge*4*$param"
}

# The gate voltage for a current is bisected over CENTER +- 0.3 V in 20 operating points: a
# current loop (an F source into a high resistance) did not converge at some widths. The
# bracket lives in the const plot, which "destroy all" spares; EdgeCheck tests the result.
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

# fail at the bracket's ends
proc ::wac::lna::EdgeCheck {vg center label} {
    if {abs($vg - $center) > 0.299} {
        Fail "$label: no gate voltage within 0.3 V of [Num $center] V gives the current; the bisection ends at [Num $vg] V"
    }
}

# gate bias of each design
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

# gate feed and cascode gate
proc ::wac::lna::Supplies {} {
    return [list "VGB GB 0 dc {p_vg}" "VCAS VCAS 0 dc {p_vdd}"]
}

# phase A: the core's Y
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

        # one port driven at a time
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

# Phase B has two copies of the bench network: copy S between Z0 ports for the S parameters
# over the sweep, copy N between noiseless Z0 terminations for NF at f0. SP_NOISE adds the sp
# analysis's own NF, which is normalised to the circuit temperature, not 290 K.
proc ::wac::lna::CheckDeck {net spec designs dev {sp_noise 0}} {
    set deck [Head "wac_lna: S parameters and NF of the designs with the bench network" $spec]
    lappend deck {*}[Params $net $spec [lindex $designs 0]] {*}[CoreSubckt $dev] {*}[Supplies]
    foreach x {S N} {
        lappend deck {*}[BenchCopy $x [list "XC_$x RFIN_$x SRC_$x DRN_$x GB VCAS wac_core"] 1]
    }
    lappend deck {*}[Ports] ".control"
    set d 0
    foreach design $designs {
        lappend deck {*}[Alter $design] {*}[FigureLines $net $d $dev $sp_noise]
        incr d
    }
    return [Close $deck]
}

# One copy X of the bench network around CORE (its instance lines); COUT adds Cout and its
# bottom plate on RFOUT, which the schematic core holds itself.
proc ::wac::lna::BenchCopy {x core cout} {
    set lines [list \
        "* copy $x" \
        "CPAD_$x PAD_$x 0 {p_cpad}" "CLGA_$x PAD_$x 0 {p_cend}" \
        "LG_$x PAD_$x LGR_$x {p_lg}" "RLG_$x LGR_$x LGB_$x {r_lg}" "CLGB_$x LGB_$x 0 {p_cend}" \
        "RG_$x LGB_$x RFIN_$x {p_rg}" \
        {*}$core \
        "CLS_$x SRC_$x 0 {p_cend}" "LS_$x SRC_$x LSR_$x {p_ls}" "RLS_$x LSR_$x 0 {r_ls}" \
        "VDD_$x VDD_$x 0 dc {p_vdd}" \
        "LD_$x VDD_$x LDR_$x {p_ld}" "RLD_$x LDR_$x DRN_$x {r_ld}" "CLDB_$x DRN_$x 0 {p_cend}"]
    if {$cout} {
        lappend lines "XCOUT_$x DRN_$x RFOUT_$x cap_cmim w={p_cout_s*1e-6} l={p_cout_s*1e-6}" \
            "CBOTOUT_$x RFOUT_$x 0 {[Bottom p_cout_s]}"
    }
    return $lines
}

# ports and terminations
proc ::wac::lna::Ports {} {
    return [list \
        "VP1 PAD_S 0 dc 0 ac 1 portnum 1 z0 {p_z0}" "VP2 RFOUT_S 0 dc 0 ac 0 portnum 2 z0 {p_z0}" \
        "VS EMF 0 dc 0 ac 1" "RSRC EMF PAD_N {p_z0} noisy=0" "RLOAD RFOUT_N 0 {p_z0} noisy=0"]
}

# One design's figures; EXTRA lines print more at the operating point. LG_GRID, a list of
# factors with DESIGN's LG, adds S11's worst over the band, S21 and the noise at f0 with LG
# scaled by each factor, its series loss with it (alter, no new operating point).
proc ::wac::lna::FigureLines {net d dev sp_noise {extra {}} {lg_grid {}} {design {}}} {
    variable sweep_points
    variable sweep_center
    variable band_half
    set sp_noise [expr {$sp_noise ? 1 : 0}]
    set f0 [dict get $net f0]
    set freqs [SweepFreqs $f0]
    set fa [Num [lindex $freqs 0]]
    set fb [Num [lindex $freqs end]]
    set lines [list "op" \
        "let v = -i(vdd_s)" "echo \"wac: id\[$d\] = \$&v\"" \
        "let v = v(xc_s.mid) - v(src_s)" "echo \"wac: vds1\[$d\] = \$&v\"" \
        "let v = @n.xc_s.xm1.n$dev\[vdss\]" "echo \"wac: vdsat1\[$d\] = \$&v\"" \
        {*}$extra \
        "sp lin $sweep_points $fa $fb $sp_noise" \
        "let v = real(frequency\[$sweep_center\])" "echo \"wac: f0\[$d\] = \$&v\"" \
        "let s11 = db(S_1_1)" "let s21 = db(S_2_1)"]
    if {$sp_noise} {
        lappend lines "let v = real(nf\[$sweep_center\])" "echo \"wac: nfsp\[$d\] = \$&v\""
    }

    # S11 over the band
    for {set k [expr {$sweep_center - $band_half}]} {$k <= $sweep_center + $band_half} {incr k} {
        lappend lines "let v = s11\[$k\]" "echo \"wac: s11\[$d,$k\] = \$&v\""
    }

    # S11 and S21 over the sweep
    lappend lines "let k = 0" "while k < length(frequency)" \
        "  let v = real(S_1_1\[k\])" "  echo \"wac: s11re\[$d,\$&k\] = \$&v\"" \
        "  let v = imag(S_1_1\[k\])" "  echo \"wac: s11im\[$d,\$&k\] = \$&v\"" \
        "  let v = s21\[k\]" "  echo \"wac: s21sw\[$d,\$&k\] = \$&v\"" \
        "  let k = k + 1" "end"

    # S21 at f0, then copy N
    lappend lines "let v = s21\[$sweep_center\]" "echo \"wac: s21\[$d\] = \$&v\"" \
        "noise v(rfout_n) vs lin 1 [Num $f0] [Num $f0]" \
        "let v = inoise_spectrum" "echo \"wac: nz\[$d\] = \$&v\"" \
        "setplot const" "destroy all" \
        "* S21 again from copy N: 2 v(RFOUT)/v(EMF) between equal terminations" \
        "ac lin 1 [Num $f0] [Num $f0]" \
        "let v = db(2 * v(rfout_n))" "echo \"wac: s21ac\[$d\] = \$&v\"" \
        "setplot const" "destroy all"

    # LG scaled
    if {[llength $lg_grid]} {
        set lg [dict get $design lg]
        set k 0
        foreach factor [concat $lg_grid 1.0] {
            set l [Num [expr {$lg * $factor}]]
            set r [Num [expr {[dict get $net w0] * $lg * $factor / [dict get $net q]}]]
            lappend lines "alter lg_s = $l" "alter rlg_s = $r" "alter lg_n = $l" "alter rlg_n = $r"
            if {$k == [llength $lg_grid]} break
            lappend lines "sp lin $sweep_points $fa $fb 0" \
                "let s11 = db(S_1_1)" "let v = vecmax(s11\[[expr {$sweep_center - $band_half}],[expr {$sweep_center + $band_half}]\])" \
                "echo \"wac: s11g\[$d,$k\] = \$&v\"" \
                "let s21 = db(S_2_1)" "let v = s21\[$sweep_center\]" "echo \"wac: s21g\[$d,$k\] = \$&v\"" \
                "noise v(rfout_n) vs lin 1 [Num $f0] [Num $f0]" \
                "let v = inoise_spectrum" "echo \"wac: nzg\[$d,$k\] = \$&v\"" \
                "setplot const" "destroy all"
            incr k
        }
    }
    return $lines
}

# headroom of each pair
proc ::wac::lna::HeadroomDeck {net spec pairs icore dev} {
    set deck [Head "wac_lna: cascode headroom" $spec]
    set m "l=[Num [dict get $net l]]u"
    set wf [Num [dict get $net wf]]
    lassign [lindex $pairs 0] nf1 nf2 centre
    lappend deck \
        ".param p_nf1=$nf1 p_nf2=$nf2" \
        "XM1 MID G 0 0 $dev w={p_nf1*$wf*1e-6} $m ng={p_nf1}" \
        "XM2 VD VD MID 0 $dev w={p_nf2*$wf*1e-6} $m ng={p_nf2}" \
        "VD VD 0 dc [Num [dict get $spec vdd]]" \
        "VG G 0 dc [Num $centre]" \
        ".control"
    set k 0
    foreach pair $pairs {
        lassign $pair nf1 nf2 centre
        lappend deck "alterparam p_nf1=$nf1" "alterparam p_nf2=$nf2" "reset" \
            {*}[BisectLines vg -i(vd) $icore $centre $k] "op" \
            "let v = v(mid)" "echo \"wac: vmid\[$k\] = \$&v\"" \
            "let v = @n.xm1.n$dev\[vdss\]" "echo \"wac: vdsat1\[$k\] = \$&v\"" \
            "let v = -i(vd)" "echo \"wac: id\[$k\] = \$&v\"" \
            "setplot const" "destroy all"
        incr k
    }
    return [Close $deck]
}

# Step 3's cascode at M1's density J. The gate voltage is found once without LM, which
# carries no DC, and kept in reg[3] across the resets.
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

# ---- the designs' runs ----

proc ::wac::lna::Bias {net corners names designs dev data f0 base tag} {
    # one bias deck a corner
    set jobs {}
    set jobs_centres [lmap d $designs {dict create}]
    foreach c $names {
        set source [expr {[dict exists $data corners $c] ? $c : [dict get $net corner]}]
        set list [lmap d $designs {dict set d vg_est [dict get [At $data $source $f0 [dict get $d j_ma_um]] vgs_v]}]
        set jobs_centres [lmap centres $jobs_centres d $list {dict set centres $c [dict get $d vg_est]}]
        lappend jobs [list bias_${tag}_$c [BiasDeck $net [dict get $corners $c] $list $dev]]
    }
    set figures [Simulate $base $jobs]

    # check each gate voltage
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

# Phase A solves on the core's own ngspice Y parameters at the sizing corner, SRC and DRN at
# their DC levels without LS and LD; kept beside as "refined", it never replaces the values of
# SizeNetwork. Phase B checks every corner, biased again with the DC drops of LS and LD.
proc ::wac::lna::PhaseA {ctx designs tag} {
    dict with ctx {}
    set dev [dict get $opts -dev]
    set corner [dict get $opts -corner]
    set f0 [dict get $net f0]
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
    return $out
}

proc ::wac::lna::PhaseB {ctx designs tag} {
    dict with ctx {}
    set dev [dict get $opts -dev]
    set f0 [dict get $net f0]
    set out [Bias $net $corners [dict keys $corners] $designs $dev $data $f0 $base b$tag]
    set jobs {}
    foreach c [dict keys $corners] {
        set list [lmap d $out {dict set d vg [dict get $d vg,$c]}]
        lappend jobs [list check_${tag}_$c [CheckDeck $net [dict get $corners $c] $list $dev]]
    }
    set figures [Simulate $base $jobs]

    # figures and S11 rule
    set checked {}
    set d 0
    foreach design $out {
        set ratio [expr {[dict exists $design mirror] ? [dict get $design mirror ratio] : ""}]
        foreach c [dict keys $corners] {
            dict set design check $c [CheckFigures [dict get $figures check_${tag}_$c] $d $net "phase B at $c" $ratio]
        }
        dict set design pass [S11Holds [lmap c [dict keys $corners] {dict get $design check $c s11_db}] [dict get $limits s11_max]]
        lappend checked $design
        incr d
    }
    return $checked
}

# The refined solve is printed beside, never written: a failure leaves status failed with its
# reason and never stops the request (R21).
proc ::wac::lna::RefinedSolve {y gm cin net} {
    if {[catch {Match $y $gm $cin $net} match]} {
        return [dict create status failed reason [regsub {^wac_lna: } $match {}]]
    }
    return $match
}

# The sweep's centre point must be f0 to within 1 ppm. NF is taken behind a noiseless source
# and referred to 290 K; IDD adds the bias branch of a mirror 1:RATIO.
proc ::wac::lna::CheckFigures {f d net label {ratio ""}} {
    variable sweep_center
    variable band_half
    variable mirror_ratio
    if {$ratio eq ""} {set ratio $mirror_ratio}
    set f0 [dict get $net f0]
    if {abs([Get $f "f0\[$d\]" $label] / $f0 - 1.0) > 1e-6} {
        Fail "$label: the sweep's point $sweep_center is not f0"
    }

    # S11 over the band
    set s11 {}
    for {set k [expr {$sweep_center - $band_half}]} {$k <= $sweep_center + $band_half} {incr k} {
        lappend s11 [Get $f "s11\[$d,$k\]" $label]
    }
    set factor [::wac::noise::factor [Get $f "nz\[$d\]" $label] [dict get $net z0]]
    set id [Get $f "id\[$d\]" $label]
    variable sweep_points

    # ZIN and S21 sweep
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
        idd_a [expr {$id * (1.0 + 1.0 / $ratio)}]]
}

# every corner at the S11 row's LIMIT; a NaN fails
proc ::wac::lna::S11Holds {s11s limit} {
    foreach s11 $s11s {
        if {!($s11 <= $limit)} {return 0}
    }
    return 1
}

# ---- runs ----

# run decks side by side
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

# fT at |h21| = 1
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
