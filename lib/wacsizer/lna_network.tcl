# wacsizer: wac_lna's network algebra. The core's nodal matrix and the bench network around it
# are chained in tcllib's complex numbers, and the input and output matches are solved on them.

package require math::complexnumbers

# ---- MIM ----

# cap_cmim capacitance at SECTION
proc ::wac::lna::MimCap {side {section typ}} {
    set area [::wac::kit::fact mim_carea_f_um2]
    if {$section eq "bcs"} {set area [expr {0.9 * $area}]}
    if {$section eq "wcs"} {set area [expr {1.1 * $area}]}
    return [expr {$area * $side * $side + [::wac::kit::fact mim_cperim_f_um] * 4.0 * $side}]
}

# square side for C at typ
proc ::wac::lna::MimSide {c} {
    set a [::wac::kit::fact mim_carea_f_um2]
    set p [expr {4.0 * [::wac::kit::fact mim_cperim_f_um]}]
    set side [expr {(-$p + sqrt($p * $p + 4.0 * $a * $c)) / (2.0 * $a)}]
    return [expr {max(0.05, double([format %.2f [expr {round($side / 0.05) * 0.05}]]))}]
}

# bottom plate, Metal5 to substrate
proc ::wac::lna::MimBottom {side} {
    if {$side <= 0} {return 0.0}
    return [expr {[::wac::kit::fact mim_bottom_area_f_um2] * $side * $side + [::wac::kit::fact mim_bottom_perim_f_um] * 4.0 * $side}]
}

# ---- complex arithmetic ----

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

# port K terminated by YT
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

# ---- bench network ----

# NET's w is the angular frequency of the solve. Every inductor has the benches' series loss
# w0*L/Q, fixed at f0, and a cap to ground at each end; the pad cap sits at RFIN's pad.
proc ::wac::lna::Rind {l net} {
    return [expr {[dict get $net w0] * $l / [dict get $net q]}]
}

# LS with its end cap
proc ::wac::lna::Yls {ls net} {
    set w [dict get $net w]
    return [Add [Cx 0 [expr {$w * [dict get $net c_end]}]] [Inv [Cx [Rind $ls $net] [expr {$w * $ls}]]]]
}

# ---- core model ----

# admittance Y, node 0 ground
proc ::wac::lna::Stamp {matrix a b y} {
    upvar 1 $matrix m
    foreach {i j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
        if {$i eq "0" || $j eq "0"} continue
        set add [expr {$sign > 0 ? $y : [Sub [Cx 0] $y]}]
        dict set m $i,$j [Add [expr {[dict exists $m $i,$j] ? [dict get $m $i,$j] : [Cx 0]}] $add]
    }
}

# transconductance from A into B
proc ::wac::lna::StampG {matrix a b p n g} {
    upvar 1 $matrix m
    foreach {row sign} [list $a 1 $b -1] {
        if {$row eq "0"} continue
        foreach {col s2} [list $p 1 $n -1] {
            if {$col eq "0"} continue
            set v [expr {$sign * $s2 * $g}]
            dict set m $row,$col [Add [expr {[dict exists $m $row,$col] ? [dict get $m $row,$col] : [Cx 0]}] [Cx $v]]
        }
    }
}

# A device from its per-um figures, bulk at ground. Keep gmb: with M1's source degenerated
# by LS it is about a seventh of gm, and without it the predicted ZIN was 3% off at 2.44 GHz.
proc ::wac::lna::StampDevice {matrix d g s w at wa} {
    upvar 1 $matrix m
    set gm [expr {[dict get $at gm_ms_um] * 1e-3 * $w}]
    set gmb [expr {[dict get $at gmb_ms_um] * 1e-3 * $w}]
    set gds [expr {[dict get $at gds_ms_um] * 1e-3 * $w}]
    StampG m $d $s $g $s $gm
    StampG m $d $s 0 $s $gmb
    Stamp m $d $s [Cx $gds]
    foreach {key a b} [list cgs $g $s cgd $g $d cgb $g 0 csb $s 0 cdb $d 0] {
        Stamp m $a $b [Cx 0 [expr {$wa * [dict get $at ${key}_ff_um] * 1e-15 * $w}]]
    }
}

# cap_cmim, bottom plate on B
proc ::wac::lna::StampMim {matrix a b side section wa} {
    upvar 1 $matrix m
    if {$side <= 0} return
    set z [Cx [::wac::kit::fact mim_rseries_ohm] [expr {-1.0 / ($wa * [MimCap $side $section])}]]
    Stamp m $a $b [Inv $z]
    Stamp m $b 0 [Cx 0 [expr {$wa * [MimBottom $side]}]]
}

# The core of CoreSubckt as a Y matrix over ports 1 RFIN, 2 SRC, 3 DRN; internal nodes 4 G1,
# 5 MID and, with LM, 6 M1's drain are left open. The bottom plates sit where the layout
# draws them, Cin's on G1 and Cex's on SRC.
proc ::wac::lna::CoreModel {design m1at m2at net {section typ}} {
    set wa [dict get $net w]
    set wf [dict get $net wf]
    set m [dict create]
    foreach i {1 2 3} {dict set m $i,$i [Cx 0]}

    # devices, LM, MIMs and RB
    set lm [expr {[dict exists $design lm] ? [dict get $design lm] : 0.0}]
    set d1 [expr {$lm > 0 ? 6 : 5}]
    StampDevice m $d1 4 2 [expr {[dict get $design nf1] * $wf}] $m1at $wa
    StampDevice m 3 0 5 [expr {[dict get $design nf2] * $wf}] $m2at $wa
    if {$lm > 0} {Stamp m 6 5 [Inv [Cx 0 [expr {$wa * $lm}]]]}
    StampMim m 1 4 [dict get $design cin_s] $section $wa
    StampMim m 4 2 [dict get $design cex_s] $section $wa
    Stamp m 4 0 [Cx [expr {1.0 / [dict get $net rb]}]]

    # fill, then reduce to ports
    set ports [expr {$lm > 0 ? {1 2 3 4 5 6} : {1 2 3 4 5}}]
    foreach i $ports {
        foreach j $ports {
            if {![dict exists $m $i,$j]} {dict set m $i,$j [Cx 0]}
        }
    }
    foreach k [lrange $ports 3 end] {
        set m [Terminate $m $ports $k [Cx 0]]
        set ports [lsearch -all -inline -not -exact $ports $k]
    }
    return $m
}

# DRN's load through Cout
proc ::wac::lna::Yload {ld cout net} {
    set w [dict get $net w]
    set zcout [Cx [::wac::kit::fact mim_rseries_ohm] [expr {-1.0 / ($w * $cout)}]]
    set yout [Add [Cx [expr {1.0 / [dict get $net z0]}]] [Cx 0 [expr {$w * [MimBottom [MimSide $cout]]}]]]
    return [Add [Add [Cx 0 [expr {$w * [dict get $net c_end]}]] [Inv [Cx [Rind $ld $net] [expr {$w * $ld}]]]] \
        [Inv [Add $zcout [Inv $yout]]]]
}

# RFIN back to the source
proc ::wac::lna::Yback {lg net} {
    set w [dict get $net w]
    set ypad [Add [Cx 0 [expr {$w * ([dict get $net c_end] + [dict get $net c_pad])}]] [Inv [Cx [dict get $net z0]]]]
    set z [Add [Cx [Rind $lg $net] [expr {$w * $lg}]] [Inv $ypad]]
    set y [Add [Cx 0 [expr {$w * [dict get $net c_end]}]] [Inv $z]]
    return [Inv [Add [Cx [dict get $net rg]] [Inv $y]]]
}

# ZIN at the pad
proc ::wac::lna::Zin {yrfin lg net} {
    set w [dict get $net w]
    set zb [Add [Inv $yrfin] [Cx [dict get $net rg]]]
    set yb [Add [Inv $zb] [Cx 0 [expr {$w * [dict get $net c_end]}]]]
    set zc [Add [Inv $yb] [Cx [Rind $lg $net] [expr {$w * $lg}]]]
    return [Inv [Add [Inv $zc] [Cx 0 [expr {$w * ([dict get $net c_end] + [dict get $net c_pad])}]]]]
}

# LG for Im{ZIN} = 0 given RFIN's admittance: the smaller of the two roots (LG tuning the
# gate; the larger would resonate the pad).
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

# RFIN with LS and load
proc ::wac::lna::Yrfin {ymatrix ls ld cout net} {
    set y2 [Terminate $ymatrix {1 2 3} 3 [Yload $ld $cout $net]]
    set y1 [Terminate $y2 {1 2} 2 [Yls $ls $net]]
    return [dict get $y1 1,1]
}

# DRN with LS and source
proc ::wac::lna::Ydrn {ymatrix lg ls net} {
    set y2 [Terminate $ymatrix {1 2 3} 1 [Yback $lg $net]]
    set y1 [Terminate $y2 {2 3} 2 [Yls $ls $net]]
    return [dict get $y1 3,3]
}

# LS scanned from 10 pH to 100 nH, 20 points a decade, for the first rise of Re{ZIN} through
# Z0 with LG tuning out Im{ZIN}, then bisected.
proc ::wac::lna::SolveInput {ymatrix ld cout net} {
    set z0 [dict get $net z0]
    set previous ""
    set gap 0
    set vanished ""
    set lows {}

    # scan LS
    for {set k 0} {$k <= 80} {incr k} {
        set ls [expr {1e-11 * pow(10.0, $k / 20.0)}]
        set y [Yrfin $ymatrix $ls $ld $cout $net]
        set lg [SolveLg $y $net]
        if {$lg eq ""} {set gap 1; continue}
        set r [Re [Zin $y $lg $net]]
        lappend lows $r
        if {$previous ne "" && [lindex $previous 1] < $z0 && $r >= $z0} {
            # LG can vanish inside the bracket where it falls towards zero just as Re{ZIN}
            # crosses Z0 (a large Cex at a high f0): no match there (R21).
            lassign $previous a r_a lg_a
            set words [format "LG vanishes where Re{ZIN} crosses Z0 (LG %.3g pH at %.1f ohm, %.3g pH at %.1f ohm, none between)" \
                [expr {$lg_a * 1e12}] $r_a [expr {$lg * 1e12}] $r]
            if {$gap} {
                if {$vanished eq ""} {set vanished $words}
            } else {
                # bisect the crossing
                set b $ls
                for {set i 0} {$i < 40} {incr i} {
                    set m [expr {sqrt($a * $b)}]
                    set y [Yrfin $ymatrix $m $ld $cout $net]
                    set lgm [SolveLg $y $net]
                    if {$lgm eq ""} {
                        return [dict create status nomatch reason $words]
                    }
                    if {[Re [Zin $y $lgm $net]] < $z0} {set a $m} else {set b $m}
                }
                set ls [expr {sqrt($a * $b)}]
                set lg [SolveLg [Yrfin $ymatrix $ls $ld $cout $net] $net]
                if {$lg eq ""} {
                    return [dict create status nomatch reason $words]
                }
                return [dict create status match lg $lg ls $ls \
                    zin [Zin [Yrfin $ymatrix $ls $ld $cout $net] $lg $net]]
            }
        }
        set previous [list $ls $r $lg]
        set gap 0
    }

    # why none matched
    if {$vanished ne ""} {
        set reason $vanished
    } elseif {[llength $lows] == 0} {
        set reason "no LG tunes out Im{ZIN} for any LS"
    } elseif {[tcl::mathfunc::min {*}$lows] >= $z0} {
        set reason "Re{ZIN} is [Num [tcl::mathfunc::min {*}$lows]] ohm or more for every LS (the input's losses exceed Z0)"
    } else {
        set reason "Re{ZIN} reaches at most [Num [tcl::mathfunc::max {*}$lows]] ohm"
    }
    return [dict create status nomatch reason $reason]
}

# L-match: LD below DRN's resonance where the tank's resistance plus Cout's series resistance
# is Z0, and Cout cancels the tank's reactance.
proc ::wac::lna::SolveOutput {ydrn net} {
    set w [dict get $net w]
    set z0 [dict get $net z0]
    set rs [::wac::kit::fact mim_rseries_ohm]
    set ytank [list apply {{ydrn ld net} {
        set w [dict get $net w]
        ::wac::lna::Add [::wac::lna::Add $ydrn [::wac::lna::Cx 0 [expr {$w * [dict get $net c_end]}]]] \
            [::wac::lna::Inv [::wac::lna::Cx [::wac::lna::Rind $ld $net] [expr {$w * $ld}]]]
    }} $ydrn]
    # LD at resonance
    set a 1e-11
    set b 1e-6
    if {[Im [{*}$ytank $a $net]] >= 0 || [Im [{*}$ytank $b $net]] <= 0} {
        Fail "step 7: DRN's admittance [Num [Re $ydrn]] + j[Num [Im $ydrn]] S has no LD resonance between 10 pH and 1 uH"
    }
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {sqrt($a * $b)}]
        if {[Im [{*}$ytank $m $net]] < 0} {set a $m} else {set b $m}
    }
    set ld_res $a
    set r_res [Re [Inv [{*}$ytank $ld_res $net]]]
    if {$r_res + $rs < $z0} {
        Fail "step 7: DRN's tank resistance at resonance, [Num $r_res] ohm, lies below Z0; no L-match with a series Cout"
    }

    # LD below resonance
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

# Output and input solved in turn for three rounds. Without a match, LS comes from equation
# (5) without the losses, as the paper has it (w_T*LS = Z0 - RG), and LG tunes out Im{ZIN},
# or is 1/(w0^2*Ct) - LS where no LG does, Ct read at RFIN with SRC grounded.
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

    # Matched: the output once more, then LG against it. The output reaches back to the input
    # through Cgd, so without the last LG a wide M1 (168 fingers) kept 3e-4 ohm of Im{ZIN}.
    if {[dict get $match status] eq "match"} {
        lassign [SolveOutput [Ydrn $ymatrix $lg $ls $net] $net] ld cout
        set y [Yrfin $ymatrix $ls $ld $cout $net]
        set tuned [SolveLg $y $net]
        if {$tuned ne ""} {
            dict set match lg $tuned
            dict set match zin [Zin $y $tuned $net]
        }
        dict set match ld $ld
        dict set match cout $cout
        dict set match lumped 0
        return $match
    }

    # no match: lumped LS
    set y11 [dict get [Terminate $ymatrix {1 2 3} 3 [Yload $ld $cout $net]] 1,1]
    set cseries [expr {[Im $y11] / $w}]
    set cgate [expr {1.0 / (1.0 / $cseries - 1.0 / $cin)}]
    set wt [expr {$gm / $cgate}]
    set ls [expr {max(1e-12, ([dict get $net z0] - [dict get $net rg]) / $wt)}]

    # LG tuned, or lumped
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
