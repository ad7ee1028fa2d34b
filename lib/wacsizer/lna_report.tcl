# wacsizer: wac_lna's printed report and the sizing.json it writes.

package require json::write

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

    # request and notes
    set lines [list "wac_lna [dict get $opts -name]: f0 $ghz GHz, VDD [Num [dict get $opts -vdd]] V, IDD [Num [expr {[dict get $opts -idd] * 1e3}]] mA, Z0 [Num [dict get $opts -z0]] ohm, Q [Num [dict get $opts -q]], sized at $corner"]
    foreach note [dict get $result notes] {lappend lines "  note: $note"}

    # steps 1 and 2
    lappend lines "" "Step 1. Bias at J_OPT, the density of least NFmin at f0 ($corner)" \
        [format "  J_OPT = %.4f mA/um, NFmin %.3f dB (%s, VDS %.2f V, L %s um, kit's default model)" \
            [dict get $result jopt] [dict get $s12 nfmin] [file tail [dict get $s12 char]] [dict get $result vds] [Num [dict get $net l]]]

    lappend lines "" "Step 2. Finger width: the Wf with the greatest fMAX (rfmode=1) and the least NFmin at its J_OPT" \
        [format "  %-8s %-14s %-11s %s" "Wf (um)" "J_OPT (mA/um)" "fMAX (GHz)" "NFmin (dB)"]
    foreach row [dict get $s12 rows] {
        lappend lines [format "  %-8.2f %-14.4f %-11.1f %.3f" [dict get $row wf_um] [dict get $row j_ma_um] [dict get $row fmax_ghz] [dict get $row nfmin_db]]
    }
    lappend lines "  Wf = [Num $wf] um: [dict get $s12 reason]"

    # step 3, LM sweep
    set widened [llength [dict get $h widened]]
    set j_first [dict get [lindex [dict get $result grid] 0] j_ma_um]
    set density [expr {$widened ? [format "M1's %.4f mA/um (step 4 widened M1)" $j_first] : "J_OPT"}]
    lappend lines "" "Step 3. LM: fT of a cascode of $::wac::lna::char_nf x [Num $wf] um at $density under [dict get $s3 nf2] x [Num $wf] um (the core's M2/M1 of step 4), LM scaled as 1/Nf" \
        [format "  %-12s %-10s %s" "LM*Nf (nH)" "LM (pH)" "fT (GHz)"]
    foreach row [dict get $s3 rows] {
        lappend lines [format "  %-12g %-10.1f %.1f" [dict get $row lm_nf_nh] [expr {[dict get $row lm_h] * 1e12}] [dict get $row ft_ghz]]
    }
    set best [lindex [dict get $s3 rows] [dict get $s3 best]]
    lappend lines "  best LM*Nf = [Num [dict get $best lm_nf_nh]] nH (fT [format %.1f [dict get $best ft_ghz]] GHz)" \
        "  rule, checked on step 4's chosen design: LM is kept when it changes S21 at f0 by $::wac::lna::lm_keep_db dB or more" \
        "  [dict get $s3 reason]"

    # step 4, devices and headroom
    set n $::wac::lna::mirror_ratio
    set nf_jopt [dict get $h nf1_jopt]
    lappend lines "" "Step 4. Devices under the current budget" \
        [format "  core current = IDD*N/(N + 1) = %.3f mA (first estimate, mirror 1:%d; the corner check draws each design's mirror and trims IBIAS)" [expr {[dict get $result icore] * 1e3}] $n] \
        [format "  W1 = I_core/J_OPT = %.2f um: M1 %d x %s um" [expr {[dict get $result icore] / ([dict get $result jopt] * 1e-3)}] $nf_jopt [Num $wf]] \
        "  headroom at [dict get $h corner] ([Num [dict get $h vdd]] V): VGS2 + VDSsat1 + 50 mV <= VDD, M2 widened (design review R3)"
    if {$widened} {
        lappend lines {*}[HeadroomTable [dict get $h rows_jopt]] \
            "  no M2 up to [lindex $::wac::lna::m2_ratios end] x M1 holds; M1 widened at the same current, lower J and VDSsat1 (design review R17)" \
            [format "  %-7s %-11s %-17s %s" "M1 Nf" "J (mA/um)" "least sum (V)" "holds"]
        foreach row [dict get $h widened] {
            lappend lines [format "  %-7d %-11.4f %-17.3f %s" [dict get $row nf1] [dict get $row j_ma_um] [dict get $row least_v] [expr {[dict get $row holds] ? "yes" : "no"}]]
        }
        lappend lines [format "  M1 = %d x %s um at J = %.4f mA/um, %.2f x its width at J_OPT, carried into the rest of the sizing; M2 at that width:" \
            [dict get $result nf1] [Num $wf] $j_first [expr {double([dict get $result nf1]) / $nf_jopt}]]
    } else {
        lappend lines [format "  M1 = %d x %s um at J = %.4f mA/um" [dict get $result nf1] [Num $wf] $j_first]
    }
    lappend lines {*}[HeadroomTable [dict get $h rows]]
    lappend lines [format "  M2 = %d x %s um (%s x M1); at each corner:" [dict get $h nf2] [Num $wf] [dict get $h ratio]] \
        [format "  %-7s %-8s %-9s %-12s %-9s %s" corner "VDD (V)" "VGS2 (V)" "VDSsat1 (V)" "VDS1 (V)" "margin (mV)"]
    dict for {c row} [dict get $h corners] {
        lappend lines [format "  %-7s %-8.3f %-9.3f %-12.3f %-9.3f %.0f" $c [dict get $row vdd] [dict get $row vgs2] [dict get $row vdsat1] [dict get $row vds1] [expr {[dict get $row margin] * 1e3}]]
    }
    lappend lines "  [VdsKept $corner [dict get $h vds1] [dict get $result vds] [dict get $result vds_loop]]"

    # paper's design and Cex grid
    set paper [dict get $result paper]
    lappend lines "" "  The paper's step 4: Nf for RSOPT = Z0 at J_OPT" \
        [format "    W = RSOPT*W / Z0 = %.0f ohm*um / %s ohm = %.0f um: %d fingers, core current J_OPT*W = %.2f mA" \
            [expr {[dict get $result w_paper] * [dict get $net z0]}] [Num [dict get $net z0]] [dict get $result w_paper] [dict get $paper nf1] [expr {[dict get $paper icore] * 1e3}]]
    set rsopt [dict get $result rsopt]
    lappend lines "  RSOPT = Z0 by Cex at W1: Bopt' = Bopt - w0*Cex = -sqrt(Gopt/Z0 - Gopt^2)"
    if {[dict exists $rsopt empty]} {
        lappend lines "    none: [dict get $rsopt empty]; that column stays empty"
    } else {
        lappend lines [format "    Cex = %.1f fF (MIM %.2f um square)" [expr {[dict get $rsopt cex] * 1e15}] [dict get $rsopt cex_s]]
    }
    lappend lines \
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
    foreach d [dict get $result grid] {
        if {[dict get $d match status] ne "match"} {
            lappend lines [format "  Cex %.1f fF, no match: %s" [expr {[dict get $d cex] * 1e15}] [dict get $d match reason]]
        }
    }

    lappend lines {*}[TriedReport $net [dict get $result widen] "" [dict get $result limits] \
        [dict get $result budget] [dict get $result check_corners]]

    # three designs side by side
    lappend lines "" "  Three designs, each simulated in ngspice with the bench network (Q [Num [dict get $net q]], pad and end caps, RG of equation (1)), M1's gate fed ideally for the core current"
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
        foreach d $designs {
            append line [format "%-26s" [expr {[dict exists $d empty] ? "none" : [eval $script]}]]
        }
        lappend lines $line
    }
    foreach d $designs {
        if {[dict exists $d empty]} continue
        if {[dict get $d match status] ne "match"} {
            set how [expr {[dict get $d match lumped_lg] ? "LG and LS from the lumped equation (5)" : "LS from the lumped equation (5), LG tuning out Im{ZIN}"}]
            lappend lines "  [dict get $d label]: no match on the bench's input network ([dict get $d match reason]); $how, without the losses, as the paper sizes them"
        }
    }
    lappend lines {*}[Steps57Report $result] "" \
        "sizing.json (steps 1-7): [dict get $result sizing]" \
        [format "wac_lna took %.1f s" [dict get $result wall_s]]
    return [join $lines \n]
}

# chosen design's steps 5-7
proc ::wac::lna::Steps57Report {result} {
    set net [dict get $result net]
    set opts [dict get $result opts]
    set corner [dict get $opts -corner]
    set d [dict get $result chosen]
    set s [dict get $result steps57]
    set s5 [dict get $s step5]
    set s7 [dict get $s step7]
    set wf [dict get $net wf]
    set z0 [Num [dict get $net z0]]
    set q [Num [dict get $net q]]
    set pi2 [expr {2.0 * acos(-1.0)}]
    set fF {apply {{c} {format %.1f [expr {$c * 1e15}]}}}
    set nH {apply {{l} {format %.3f [expr {$l * 1e9}]}}}
    set change {apply {{a b} {format %+.1f%% [expr {($b / $a - 1.0) * 100.0}]}}}
    set j2 [expr {[dict get $d icore] / ([dict get $d nf2] * $wf) * 1e3}]

    # step 5, lumped LS
    set lines [list "" "Step 5. LS from equation (5) with the inductor losses at Q = $q (design review R1), chosen design" \
        [format "  w_T = gm1/(Cgs1 + Cex + Cgd1*(1 + gm1/gm2)) = %.2f mS/(%s + %s + %s fF) = 2*pi*%.2f GHz" \
            [expr {[dict get $s5 gm1] * 1e3}] [{*}$fF [dict get $s5 cgs]] [{*}$fF [dict get $s5 cex]] [{*}$fF [dict get $s5 cgd_part]] \
            [expr {[dict get $s5 wt] / $pi2 / 1e9}]] \
        [format "  C = gm1/w_T in series with Cin (%s fF) = %s fF; LG + LS = 1/(w0^2*C) = %s nH" \
            [{*}$fF [dict get $s5 cin]] [{*}$fF [dict get $s5 c]] [{*}$nH [dict get $s5 ltot]]] \
        [format "  RS = %.2f ohm (the kit's card has no external source resistance; gm carries its RSW1), RG = %.2f ohm (equation (1))" \
            [dict get $s5 rs] [dict get $s5 rg]] \
        "  the paper's LS = (Z0 - RS - RG)/w_T = [{*}$nH [dict get $s5 ls_paper]] nH"]
    if {[dict get $s5 status] eq "solved"} {
        lappend lines [format "  w_T*LS = Z0 - RS - RG - R_LG - R_LS, R = w0*L/Q: LS = %s nH, LG = %s nH, R_LG = %.2f ohm, R_LS = %.2f ohm (%d iterations)" \
            [{*}$nH [dict get $s5 ls]] [{*}$nH [dict get $s5 lg]] [dict get $s5 r_lg] [dict get $s5 r_ls] [dict get $s5 iterations]]
    } else {
        lappend lines "  w_T*LS = Z0 - RS - RG - R_LG - R_LS has no solution with LS and LG above 0: the losses of LG + LS alone reach Z0"
    }

    # step 6, chained input
    set zp [dict get $s zin_f0_predicted]
    set zs [dict get $s zin_f0_simulated]
    set dz [expr {hypot([Re $zs] - [Re $zp], [Im $zs] - [Im $zp]) / hypot([Re $zs], [Im $zs]) * 100.0}]
    set refined [dict get $d refined]
    lappend lines "" "Step 6. LG and LS on the chained bench input network (design review R12): Im{ZIN} = 0 and Re{ZIN} = Z0 at f0" \
        "  source $z0 ohm, pad [{*}$fF [dict get $net c_pad]] fF, LG with R_LG and [{*}$fF [dict get $net c_end]] fF at each end, RG, Cin with its bottom plate ([{*}$fF [MimBottom [dict get $d cin_s]]] fF on G1)," \
        [format "  M1 %d x %s um at %.4f mA/um (VDS %.2f V) and M2 %d x %s um at %.4f mA/um (VDS %.2f V, %s) from the characterisations' per-um figures (gm, gmb, gds, Cgs, Cgd, Cgb, Csb, Cdb)," \
            [dict get $d nf1] [Num $wf] [dict get $d j_ma_um] [dict get $result vds] [dict get $d nf2] [Num $wf] $j2 [dict get $s vds2] [file tail [dict get $s char2]]] \
        "  Cex with its bottom plate ([{*}$fF [MimBottom [dict get $d cex_s]]] fF on SRC), LS with R_LS and its end cap, DRN loaded by LD and Cout" \
        [format "  %-10s %-24s %-12s %-8s %s" "" "lumped, equation (5)" "chained" "change" "on the core's ngspice Y (not written)"]
    foreach {name key solved} {LG lg lg_solved LS ls ls} {
        set lumped none
        set delta ""
        if {[dict get $s5 status] eq "solved"} {
            set lumped [{*}$nH [dict get $s5 $key]]
            set delta [{*}$change [dict get $s5 $key] [dict get $d $solved]]
        }
        lappend lines [format "  %-10s %-24s %-12s %-8s %s" "$name (nH)" $lumped [{*}$nH [dict get $d $solved]] $delta [Refined $refined $key $nH]]
    }
    if {![dict exists $refined lg]} {
        lappend lines "  on the core's ngspice Y: no solve ([dict get $refined reason])"
    }
    set p [dict get $d placement]
    lappend lines [format "  LG placed on the corners' spread (design review R30): %s nH, %s on the chained solve, for the largest smallest S11 margin over every corner and crossing, %.2f dB%s" \
            [{*}$nH [dict get $d lg]] [{*}$change [dict get $d lg_solved] [dict get $d lg]] [dict get $p margin_db] \
            [expr {[dict get $p edge] ? " (on the edge of its span)" : ""}]] \
        [format "  ZIN at f0 with the placed LG: predicted %.2f %+.2fj ohm; the sp analysis at %s %.2f %+.2fj ohm (%.1f%% apart)" \
            [Re $zp] [Im $zp] $corner [Re $zs] [Im $zs] $dz] \
        [format "  Im{ZIN} = 0 at %s GHz predicted, %s GHz in the sp analysis" \
            [ShowGhz [dict get $s f0_predicted]] [ShowGhz [dict get $s f0_simulated]]]

    # step 7, LD and Cout
    lappend lines "" "Step 7. LD and Cout: LD resonates DRN's capacitance, Cout and the load form the L-match to LD's loss at Q = $q (design review R11)"
    if {[dict get $s7 status] eq "solved"} {
        lappend lines \
            [format "  C_DRN = Cdb2 + Cgd2 + LD's end cap + Cout's shunt part = %s + %s + %s fF = %s fF (M2 at %.4f mA/um; Cout's bottom plate loads RFOUT)" \
                [{*}$fF [dict get $s7 cdev]] [{*}$fF [dict get $s7 cend]] [{*}$fF [dict get $s7 cp]] [{*}$fF [dict get $s7 cdrn]] $j2] \
            [format "  LD = 1/(w0^2*C_DRN) = %s nH; Rp = Q*w0*LD = %.0f ohm; Qm = sqrt(Rp/Z0 - 1) = %.2f; Cout = 1/(w0*Qm*Z0) = %s fF (%d iterations)" \
                [{*}$nH [dict get $s7 ld]] [dict get $s7 rp] [dict get $s7 qm] [{*}$fF [dict get $s7 cout]] [dict get $s7 iterations]] \
            [format "  chained (DRN's admittance with the cascode's output conductance and the input network; Z0 seen through Cout): LD %s nH (%s), Cout %s fF (%s)" \
                [{*}$nH [dict get $d ld]] [{*}$change [dict get $s7 ld] [dict get $d ld]] [{*}$fF [dict get $d cout]] [{*}$change [dict get $s7 cout] [dict get $d cout]]]
    } else {
        lappend lines [format "  lumped: LD's parallel loss %.0f ohm at resonance is not above Z0; no L-match" [dict get $s7 rp]] \
            [format "  chained: LD %s nH, Cout %s fF" [{*}$nH [dict get $d ld]] [{*}$fF [dict get $d cout]]]
    }
    lappend lines [format "  on the core's ngspice Y (not written): LD %s nH, Cout %s fF; S21 peaks at %s GHz in the sp analysis at %s" \
        [Refined $refined ld $nH] [Refined $refined cout $fF] [ShowGhz [dict get $d check $corner f_s21_peak]] $corner]
    if {[dict get $net q] != 10} {
        lappend lines "  note: sized at Q = $q (-q); the sign-off benches keep Q = 10 (benches/lna_core/network.spice)"
    }
    return $lines
}

# Name the rule that kept M1's characterisation: a cycle of the VDS loop can keep the grid
# point further from M1's VDS (R18, R25).
proc ::wac::lna::VdsKept {corner vds1 vds loop} {
    set away [format "%.0f mV" [expr {abs($vds1 - $vds) * 1e3}]]
    set words [format "M1's VDS at %s is %.3f V; characterised at %.2f V, %s away" $corner $vds1 $vds $away]
    set cycle [dict get $loop cycle]
    if {![llength $cycle]} {
        return "$words, the nearest 50 mV grid point"
    }
    return [format "%s: the VDS loop cycled between %s V and kept %.2f V, the point nearer the cycle's mean VDS of %.3f V (design review R18)" \
        $words [join $cycle { and }] $vds [dict get $loop mean]]
}

# refined value or none
proc ::wac::lna::Refined {refined key show} {
    if {![dict exists $refined $key]} {return none}
    return [{*}$show [dict get $refined $key]]
}

proc ::wac::lna::ShowGhz {f} {
    if {$f eq ""} {return "none in the sweep"}
    return [format %.4f [expr {$f / 1e9}]]
}

# ---- sizing.json ----

proc ::wac::lna::JsonNum {value} {
    return [format %.6g $value]
}

proc ::wac::lna::DesignJson {d} {
    set pairs [list label [json::write string [dict get $d label]]]
    if {[dict exists $d empty]} {
        return [json::write object {*}$pairs empty [json::write string [dict get $d empty]]]
    }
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

    # request and steps 1-3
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

    # step 4
    set headroom [json::write object \
        corner [json::write string [dict get $h corner]] vdd_v [JsonNum [dict get $h vdd]] \
        m2_ratio [JsonNum [dict get $h ratio]] vds1_v [JsonNum [dict get $h vds1]] \
        corners [json::write object {*}[concat {*}[lmap c [dict keys [dict get $h corners]] {
            list $c [json::write object {*}[concat {*}[lmap k {vdd vgs2 vdsat1 vds1 margin} {
                list ${k}_v [JsonNum [dict get $h corners $c $k]]}]]]}]]] \
        sweep [json::write array {*}[lmap r [dict get $h rows] {
            json::write object ratio [JsonNum [dict get $r ratio]] nf2 [dict get $r nf2] vgs2_v [JsonNum [dict get $r vgs2]] \
                vdsat1_v [JsonNum [dict get $r vdsat1]] holds [expr {[dict get $r holds] ? "true" : "false"}]}]] \
        m1_nf_at_jopt [dict get $h nf1_jopt] m1_nf [dict get $h nf1] \
        m1_widened [expr {[llength [dict get $h widened]] ? "true" : "false"}] \
        m1_widths [json::write array {*}[lmap r [dict get $h widened] {
            json::write object nf1 [dict get $r nf1] j_ma_um [JsonNum [dict get $r j_ma_um]] \
                least_sum_v [JsonNum [dict get $r least_v]] holds [expr {[dict get $r holds] ? "true" : "false"}]}]]]
    set m [dict get $chosen mirror]
    set step4 [json::write object \
        j_opt_ma_um [JsonNum [dict get $result jopt]] j_core_ma_um [JsonNum [dict get $chosen j_ma_um]] \
        mirror_ratio [JsonNum [dict get $m ratio]] mirror_ratio_first_estimate $::wac::lna::mirror_ratio \
        icore_a [JsonNum [dict get $chosen icore]] icore_first_estimate_a [JsonNum [dict get $result icore]] \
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

    # steps 5-7
    set s57 [dict get $result steps57]
    set s5 [dict get $s57 step5]
    set s7 [dict get $s57 step7]
    set refined [dict get $chosen refined]
    set lumped [expr {[dict get $s5 status] eq "solved"}]
    set step5 [json::write object \
        equation [json::write string "w_T*LS = Z0 - RS - RG - R_LG - R_LS, R = w0*L/Q"] \
        wt_rad_s [JsonNum [dict get $s5 wt]] gm1_s [JsonNum [dict get $s5 gm1]] gm2_s [JsonNum [dict get $s5 gm2]] \
        cgs1_f [JsonNum [dict get $s5 cgs]] cgd1_miller_f [JsonNum [dict get $s5 cgd_part]] \
        c_series_f [JsonNum [dict get $s5 c]] rs_ohm [JsonNum [dict get $s5 rs]] rg_ohm [JsonNum [dict get $s5 rg]] \
        ls_paper_h [JsonNum [dict get $s5 ls_paper]] solved [expr {$lumped ? "true" : "false"}] \
        {*}[expr {$lumped ? [list ls_h [JsonNum [dict get $s5 ls]] lg_h [JsonNum [dict get $s5 lg]] \
            r_lg_ohm [JsonNum [dict get $s5 r_lg]] r_ls_ohm [JsonNum [dict get $s5 r_ls]]] : {}}]]
    set zp [dict get $s57 zin_f0_predicted]
    set zs [dict get $s57 zin_f0_simulated]
    set step6 [json::write object \
        network [json::write string "chained: pad, LG's end caps, LG with R_LG, RG, Cin with its bottom plate, M1 and M2 from the characterisations' per-um figures, Cex with its bottom plate, LS with R_LS and its end cap"] \
        m2_characterisation [json::write string [file tail [dict get $s57 char2]]] m2_vds_v [JsonNum [dict get $s57 vds2]] \
        lg_h [JsonNum [dict get $chosen lg]] lg_solved_h [JsonNum [dict get $chosen lg_solved]] \
        lg_placement [json::write string "LG placed for the largest smallest S11 margin over every corner and crossing"] \
        ls_h [JsonNum [dict get $chosen ls]] \
        zin_f0_predicted_ohm [json::write array [JsonNum [Re $zp]] [JsonNum [Im $zp]]] \
        zin_f0_simulated_ohm [json::write array [JsonNum [Re $zs]] [JsonNum [Im $zs]]] \
        f_im_zero_predicted_hz [JsonNum [dict get $s57 f0_predicted]] \
        f_im_zero_simulated_hz [expr {[dict get $s57 f0_simulated] eq "" ? "null" : [JsonNum [dict get $s57 f0_simulated]]}] \
        refined_on_spice_y [expr {[dict exists $refined lg] ?
            [json::write object lg_h [JsonNum [dict get $refined lg]] ls_h [JsonNum [dict get $refined ls]] \
                ld_h [JsonNum [dict get $refined ld]] cout_f [JsonNum [dict get $refined cout]]] :
            [json::write object failed [json::write string [dict get $refined reason]]]}]]
    set step7 [json::write object \
        ld_h [JsonNum [dict get $chosen ld]] cout_f [JsonNum [dict get $chosen cout]] cout_side_um [JsonNum [dict get $chosen cout_s]] \
        lumped [json::write object solved [expr {[dict get $s7 status] eq "solved" ? "true" : "false"}] \
            {*}[expr {[dict get $s7 status] eq "solved" ? [list c_drn_f [JsonNum [dict get $s7 cdrn]] ld_h [JsonNum [dict get $s7 ld]] \
                rp_ohm [JsonNum [dict get $s7 rp]] cout_f [JsonNum [dict get $s7 cout]]] : {}}]] \
        f_s21_peak_hz [JsonNum [dict get $chosen check [dict get $opts -corner] f_s21_peak]]]

    # corner check
    set widen [dict get $result widen]
    set budget [dict get $result budget]
    set check [json::write object \
        corners [json::write array {*}[lmap c [dict keys [dict get $result corners]] {json::write string $c}]] \
        crossings [json::write object {*}[concat {*}[lmap {c spec} [dict get $result check_corners] {
            expr {[dict exists [dict get $result corners] $c] ? [continue] :
                [list $c [json::write object process [json::write string [dict get $spec process]] vdd_v [JsonNum [dict get $spec vdd]] \
                    temp_c [JsonNum [dict get $spec temp]] res [json::write string [dict get $spec res]] cap [json::write string [dict get $spec cap]]]]}}]]] \
        rows [json::write object {*}[concat {*}[lmap {k v} [dict get $result limits] {list $k [JsonNum $v]}]]] \
        budget [json::write object request_a [JsonNum [dict get $budget request]] used_a [JsonNum [dict get $budget used]] \
            lowerings [json::write array {*}[lmap step [dict get $budget lowerings] {
                json::write object idd_a [JsonNum [dict get $step idd]] next_a [JsonNum [dict get $step next]] \
                    set_by [json::write string [dict get $step row]] \
                    misses [json::write array {*}[lmap m [dict get $step misses] {json::write string $m}]]}]]] \
        first_m1_nf [dict get $widen first] \
        widened [expr {[dict get $widen kept] != [dict get $widen first] ? "true" : "false"}] \
        stop [json::write string [dict get $widen reason]] kept_m1_nf [dict get $widen kept] \
        walked_m1_nf [json::write array {*}[dict get $widen order]] \
        past_stop_m1_nf [json::write array {*}[dict get $widen past]] \
        tried [json::write array {*}[lmap n [lsort -integer [dict keys [dict get $widen tried]]] {CheckedJson [dict get $widen tried $n]}]] \
        no_design [json::write array {*}[lmap {n reason} [dict get $widen unusable] {
            json::write object m1_nf $n reason [json::write string $reason]}]]]

    # views: devices and bench values
    set devices [json::write array {*}[lmap dev [ViewDevices $chosen $net] {DeviceJson $dev}]]
    set ibias [dict get $chosen ibias]
    set bench [json::write object \
        f0_hz [JsonNum [dict get $net f0]] q 10 lg_h [JsonNum [dict get $chosen lg]] ls_h [JsonNum [dict get $chosen ls]] \
        ld_h [JsonNum [dict get $chosen ld]] rg_ohm [JsonNum [dict get $chosen rg]] ibias_a [JsonNum $ibias] \
        cout_f [JsonNum [dict get $chosen cout]] q_sized [JsonNum [dict get $net q]]]
    set text [json::write object \
        about [json::write string "generated by wac_lna (lib/wacsizer/lna.tcl), steps 1-7 and the corner check of the request below; do not edit. The devices and bench values feed the schematic, benches and layout; the inductors and Cout are solved on the chained bench network with the characterisation's per-um figures (steps 5-7); the sign-off benches hold Q = 10 whatever q_sized says."] \
        generator [json::write string wac_lna] steps [json::write array 1 2 3 4 5 6 7] \
        name [json::write string [dict get $opts -name]] kit [json::write string [::wac::kit::name]] \
        request $request characterisation [CharJson $result] \
        pins [json::write array {*}[lmap p $::wac::lna::ports {json::write string $p}]] \
        rf_devices [json::write array {*}[lmap p {M1 M2 M3 M4} {json::write string $p}]] \
        devices $devices bench $bench \
        step1 $step1 step2 $step2 step3 $step3 step4 $step4 \
        step5 $step5 step6 $step6 step7 $step7 corner_check $check]
    ::wac::char::WriteText $path "$text\n"
}

# conditions of the characterisations that sized M1 and M2
proc ::wac::lna::CharJson {result} {
    set out {}
    foreach {key path} [list m1 [dict get $result step12 char] m2 [dict get $result steps57 char2]] {
        set c [dict get [LoadChar $path] conditions]
        lappend out $key [json::write object file [json::write string [file tail $path]] \
            dev [json::write string [dict get $c dev]] wf_um [JsonNum [dict get $c wf_um]] l_um [JsonNum [dict get $c l_um]] \
            nf [dict get $c nf] vds_v [JsonNum [dict get $c vds_v]] \
            corners [json::write array {*}[lmap n [dict keys [dict get [LoadChar $path] corners]] {json::write string $n}]] \
            freqs_hz [json::write array {*}[lmap f [dict get $c freqs_hz] {JsonNum $f}]]]
    }
    return [json::write object {*}$out]
}

# a device of the views, keys in the sizing file's order
proc ::wac::lna::DeviceJson {dev} {
    set pairs [list name [json::write string [dict get $dev name]] type [json::write string [dict get $dev type]] \
        pins [json::write object {*}[concat {*}[lmap {k v} [dict get $dev pins] {list $k [json::write string $v]}]]]]
    foreach key {wf_um nf w_um l_um b} {
        if {[dict exists $dev $key]} {
            lappend pairs $key [expr {$key in {nf b} ? [dict get $dev $key] : [JsonNum [dict get $dev $key]]}]
        }
    }
    lappend pairs role [json::write string [dict get $dev role]]
    return [json::write object {*}$pairs]
}

# a design of the corner check
proc ::wac::lna::CheckedJson {d} {
    set m [dict get $d mirror]
    set corners {}
    dict for {c f} [dict get $d corner] {
        lappend corners $c [json::write object {*}[concat {*}[lmap k {s11_db s21_db nf_db idd_a icore_a vds1 vdsat1 vds3} {list $k [JsonNum [dict get $f $k]]}]]]
    }
    return [json::write object label [json::write string [dict get $d label]] \
        m1_nf [dict get $d nf1] m2_nf [dict get $d nf2] j_ma_um [JsonNum [dict get $d j_ma_um]] \
        mirror [json::write object ratio [JsonNum [dict get $m ratio]] m3_nf [dict get $m nf3] m3_wf_um [JsonNum [dict get $m wf3]] m4_nf [dict get $m nf4]] \
        cex_f [JsonNum [dict get $d cex]] lg_h [JsonNum [dict get $d lg]] lg_solved_h [JsonNum [dict get $d lg_solved]] \
        lg_factor [JsonNum [dict get $d placement factor]] ls_h [JsonNum [dict get $d ls]] \
        margin_db [JsonNum [dict get $d margin margin_db]] margin_row [json::write string [dict get $d margin row]] \
        margin_corner [json::write string [dict get $d margin corner]] \
        ld_h [JsonNum [dict get $d ld]] cout_f [JsonNum [dict get $d cout]] ibias_a [JsonNum [dict get $d ibias]] \
        idd_3sigma_a [JsonNum [dict get $d mc idd_a]] corners [json::write object {*}$corners] \
        notes [json::write array {*}[lmap n [dict get $d notes] {json::write string $n}]]]
}

# headroom rows, one per ratio
proc ::wac::lna::HeadroomTable {rows} {
    set lines [list [format "  %-7s %-6s %-9s %-12s %-9s %s" "M2/M1" "M2 Nf" "VGS2 (V)" "VDSsat1 (V)" "sum (V)" "holds"]]
    foreach row $rows {
        lappend lines [format "  %-7s %-6d %-9.3f %-12.3f %-9.3f %s" [dict get $row ratio] [dict get $row nf2] [dict get $row vgs2] \
            [dict get $row vdsat1] [expr {[dict get $row vgs2] + [dict get $row vdsat1] + $::wac::lna::headroom_margin}] \
            [expr {[dict get $row holds] ? "yes" : "no"}]]
    }
    return $lines
}

# ---- the corner check ----

# every design of the return to step 4 side by side, widths without a design named below, the
# kept design at every corner and crossing, the budget's lowerings and the least IDD probes
proc ::wac::lna::TriedReport {net widen least limits budget corners} {
    set wf [Num [dict get $net wf]]
    set tried [dict get $widen tried]
    set nfs [lsort -integer [dict keys $tried]]
    set kept [dict get $widen kept]
    set locked {typ ff ss}
    set lines [list "" "  Corner check: each design on the schematic core (mirror, RB, enable switches) with the bench network at typ, ff, ss" \
        "  and the crossings below; IBIAS trimmed at typ for IDD = the budget; LG placed for the largest smallest S11 margin" \
        "  over every corner; rows S11 <= [Num [dict get $limits s11_max]] dB, NF <= [Num [dict get $limits nf_max]] dB, S21 >= [Num [dict get $limits s21_min]] dB, IDD <= [MilliAmps [dict get $limits idd_max]] mA," \
        "  IDD + 3 sigma at typ <= [MilliAmps [dict get $limits idd_mc_max]] mA"]
    set head [format "  %-24s" ""]
    foreach n $nfs {
        set label [dict get $tried $n label]
        if {$n in [dict get $widen past]} {append label " (past)"}
        append head [format "%-22s" $label]
    }
    lappend lines $head
    set table {
        "M1"                    {format "%d x %s um" [dict get $d nf1] $wf}
        "J (mA/um)"             {format %.4f [dict get $d j_ma_um]}
        "M2"                    {format "%d x %s um" [dict get $d nf2] $wf}
        "mirror 1:N, M3, M4"    {format "%.3g, %d x %s, %d" [dict get $d mirror ratio] [dict get $d mirror nf3] [Num [dict get $d mirror wf3]] [dict get $d mirror nf4]}
        "Cex (fF)"              {format %.1f [expr {[dict get $d cex] * 1e15}]}
        "LG solved, placed (nH)" {format "%.2f, %.2f" [expr {[dict get $d lg_solved] * 1e9}] [expr {[dict get $d lg] * 1e9}]}
        "LS (nH)"               {format "%.3f" [expr {[dict get $d ls] * 1e9}]}
        "LD (nH), Cout (fF)"    {format "%.2f, %.1f" [expr {[dict get $d ld] * 1e9}] [expr {[dict get $d cout] * 1e15}]}
        "IBIAS (uA)"            {format %.1f [expr {[dict get $d ibias] * 1e6}]}
        "core at typ (mA)"      {format %.3f [expr {[dict get $d corner typ icore_a] * 1e3}]}
        "IDD typ/ff/ss (mA)"    {join [lmap c $locked {format %.2f [expr {[dict get $d corner $c idd_a] * 1e3}]}] /}
        "IDD, 3 sigma (mA)"     {format %.2f [expr {[dict get $d mc idd_a] * 1e3}]}
        "NF typ/ff/ss (dB)"     {join [lmap c $locked {format %.2f [dict get $d corner $c nf_db]}] /}
        "S21 typ/ff/ss (dB)"    {join [lmap c $locked {format %.2f [dict get $d corner $c s21_db]}] /}
        "S11 typ/ff/ss (dB)"    {join [lmap c $locked {format %.1f [dict get $d corner $c s11_db]}] /}
        "smallest margin (dB)"  {format "%.2f %s" [dict get $d margin margin_db] [dict get $d margin row]}
        "  set at"              {dict get $d margin corner}
        "rows"                  {expr {[llength [Misses $d $limits]] ? "[llength [Misses $d $limits]] missed" : "all hold"}}
    }
    foreach {title script} $table {
        set line [format "  %-24s" $title]
        foreach n $nfs {
            set d [dict get $tried $n]
            append line [format "%-22s" [eval $script]]
        }
        lappend lines $line
    }
    foreach n $nfs {
        set d [dict get $tried $n]
        foreach note [dict get $d notes] {lappend lines "  [dict get $d label]: $note"}
        if {[dict get $d placement edge]} {
            lappend lines [format "  %s: LG placed on its grid's edge, %.4g times the solved LG" [dict get $d label] [dict get $d placement factor]]
        }
        set misses [Misses $d $limits]
        if {[llength $misses]} {lappend lines "  [dict get $d label] misses [join $misses {, }]"}
    }
    dict for {n reason} [dict get $widen unusable] {
        lappend lines "  M1 $n x $wf um: no design ($reason)"
    }
    set first [dict get $tried [dict get $widen first]]
    set cause [expr {[llength [RfMisses $first $limits]] ? "[join [RfMisses $first $limits] {, }] with the first M1" : "the first M1 holds S11, NF and S21"}]
    lappend lines "  back to step 4 for every request with M1 wider at the same current ($cause; design review R30):" \
        "  the walk goes on in sqrt(2) steps while the smallest margin grows and stops where [dict get $widen reason]; kept M1 $kept x $wf um"
    if {[llength [dict get $widen past]]} {
        lappend lines "  simulated in the walk's last round past its stop, never kept: M1 [join [dict get $widen past] {, }] fingers"
    }

    # the kept design at every corner and crossing
    set d [dict get $tried $kept]
    lappend lines "" [format "  M1 %d x %s um at every corner and crossing, LG %.2f nH placed (%+.1f%% on the solved %.2f nH)" \
        $kept $wf [expr {[dict get $d lg] * 1e9}] [expr {([dict get $d placement factor] - 1.0) * 100}] [expr {[dict get $d lg_solved] * 1e9}]] \
        [format "  %-58s %-9s %-9s %-9s %-9s" corner "S11 (dB)" "NF (dB)" "S21 (dB)" "IDD (mA)"]
    dict for {c f} [dict get $d corner] {
        lappend lines [format "  %-58s %-9.2f %-9.2f %-9.2f %-9.3f" [CornerLabel $c [dict get $corners $c]] \
            [dict get $f s11_db] [dict get $f nf_db] [dict get $f s21_db] [expr {[dict get $f idd_a] * 1e3}]]
    }

    # the budget's lowerings
    foreach step [dict get $budget lowerings] {
        lappend lines [format "  IDD rows: the budget of %s mA misses %s; lowered to %s mA, set by %s (design review R31)" \
            [MilliAmps [dict get $step idd]] [join [dict get $step misses] {, }] [MilliAmps [dict get $step next]] [dict get $step row]]
    }
    if {[llength [dict get $budget lowerings]]} {
        lappend lines "  the request of [MilliAmps [dict get $budget request]] mA is sized at [MilliAmps [dict get $budget used]] mA, the largest budget found that holds the IDD rows"
    }

    # least IDD probes
    if {$least ne ""} {
        lappend lines "" "  Least IDD: steps 1-4 and the corner check again, each as a request of that IDD: the IDD row's limit, then halvings;" \
            "  each probe is judged on S11, NF and S21, the IDD rows being the budget's ceiling" \
            [format "  %-10s %-14s %-10s %-10s %-10s %s" "IDD (mA)" "M1" "Cex (fF)" "NF ss" "S21 ss" "rows"]
        foreach p [dict get $least probes] {
            set d [dict get $p design]
            if {$d eq ""} {
                lappend lines [format "  %-10.3f %s" [expr {[dict get $p idd] * 1e3}] [join [dict get $p misses] {, }]]
                continue
            }
            lappend lines [format "  %-10.3f %-14s %-10.1f %-10.2f %-10.2f %s" [expr {[dict get $p idd] * 1e3}] \
                "[dict get $d nf1] x $wf um" [expr {[dict get $d cex] * 1e15}] [dict get $d corner ss nf_db] [dict get $d corner ss s21_db] \
                [expr {[llength [dict get $p misses]] ? [join [dict get $p misses] {, }] : "S11, NF and S21 hold"}]]
        }
    }
    return $lines
}
