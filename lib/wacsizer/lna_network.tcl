# wacsizer: wac_lna's network algebra. The bench network around the core, chained as the
# benches hold it, in complex arithmetic from tcllib; the input and output matches solved on it.

package require math::complexnumbers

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
