# wacsizer: wac_lna's steps 5-7. LG, LS, LD and Cout are solved on the chained bench network
# around a core built from the characterisations' per-um figures, and the paper's lumped
# equations are worked out beside them.

# ---- chained solve ----

# per-um figures of M1, M2
proc ::wac::lna::DeviceFigures {design net data data2 corner} {
    set f0 [dict get $net f0]
    set w2 [expr {[dict get $design nf2] * [dict get $net wf]}]
    set j2 [expr {[dict get $design icore] / $w2 * 1e3}]
    return [list [At $data $corner $f0 [dict get $design j_ma_um]] [At $data2 $corner $f0 $j2]]
}

# M2 is read at its own VDS, VDD less M1's (about 0.7 V at 1.2 V): its Cdb and Cgd there are
# about 10% under their values at M1's VDS, which put the prediction up to 5% off near 6 GHz.
# M2's source stands about 0.5 V above its bulk, which no characterisation holds (VSB 0).
proc ::wac::lna::CharM2 {opts corners headroom wf cache} {
    variable vds_step
    set corner [dict get $opts -corner]
    set vds2 [expr {[dict get $corners $corner vdd] - [dict get $headroom corners $corner vds1]}]
    set vds2 [expr {double([format %.2f [expr {round($vds2 / $vds_step) * $vds_step}]])}]
    lassign [Characterisation [dict get $opts -dev] $wf $vds2 $corner [dict get $opts -f0] $corners $cache] path note
    return [list $vds2 $path $note]
}

# Each design is sized on the per-um figures scaled by W, never on its own ngspice Y, so that
# the prediction tests the characterisation (R20).
proc ::wac::lna::SizeNetwork {net designs data data2 corner} {
    set sized {}
    foreach design $designs {
        lassign [DeviceFigures $design $net $data $data2 $corner] m1 m2
        set n [dict replace $net rg [dict get $design rg]]
        set y [CoreModel $design $m1 $m2 $n]
        set gm [expr {[dict get $m1 gm_ms_um] * 1e-3 * [dict get $design nf1] * [dict get $net wf]}]
        if {[catch {Match $y $gm [dict get $design cin] $n} match options]} {
            if {[dict get $options -errorcode] eq {WAC LNA}} {return -options $options $match}
            Fail "step 6: the chained solve of the [dict get $design label] design at Cex [Num [expr {[dict get $design cex] * 1e15}]] fF stopped: $match"
        }
        foreach key {lg ls ld cout} {dict set design $key [dict get $match $key]}
        dict set design cout_s [MimSide [dict get $match cout]]
        dict set design match $match
        lappend sized $design
    }
    return $sized
}

# stop unless a Cex matches
proc ::wac::lna::ChainedSolutions {designs} {
    foreach d $designs {
        if {[dict get $d match status] eq "match"} return
    }
    set reasons [lmap d $designs {dict get $d match reason}]
    Fail "step 6: no Cex from [Num [expr {[dict get [lindex $designs 0] cex] * 1e15}]] to [Num [expr {[dict get [lindex $designs end] cex] * 1e15}]] fF gives LG and LS for ZIN = Z0 on the chained input network (at the grid's ends: [lindex $reasons 0]; [lindex $reasons end])"
}

# ---- lumped equations ----

# Equation (5) with the inductor losses (R1), w_T*LS = Z0 - RS - RG - R_LG - R_LS, iterated
# from the paper's LS. w_T counts Cex and Cgd1's Miller part; LG + LS resonate gm1/w_T in
# series with Cin.
proc ::wac::lna::Step5Lumped {design m1at m2at net {rs_ohm_um ""}} {
    set wf [dict get $net wf]
    set w0 [dict get $net w0]
    set q [dict get $net q]
    set z0 [dict get $net z0]
    set w1 [expr {[dict get $design nf1] * $wf}]
    set w2 [expr {[dict get $design nf2] * $wf}]
    set gm1 [expr {[dict get $m1at gm_ms_um] * 1e-3 * $w1}]
    set gm2 [expr {[dict get $m2at gm_ms_um] * 1e-3 * $w2}]

    # gate capacitance and w_T
    set cgs [expr {[dict get $m1at cgs_ff_um] * 1e-15 * $w1}]
    set cgd_part [expr {[dict get $m1at cgd_ff_um] * 1e-15 * $w1 * (1.0 + $gm1 / $gm2)}]
    set cex [expr {[dict get $design cex_s] > 0 ? [MimCap [dict get $design cex_s]] : 0.0}]
    set cgate [expr {$cgs + $cex + $cgd_part}]
    set wt [expr {$gm1 / $cgate}]
    set cin [MimCap [dict get $design cin_s]]
    set c [expr {1.0 / (1.0 / $cgate + 1.0 / $cin)}]

    # resistances and LG + LS
    if {$rs_ohm_um eq ""} {set rs_ohm_um [::wac::kit::fact nmos_rs_ohm_um]}
    set rs [expr {$rs_ohm_um / $w1}]
    set rg [dict get $design rg]
    set ltot [expr {1.0 / ($w0 * $w0 * $c)}]

    # iterate LS with the losses
    set out [dict create gm1 $gm1 gm2 $gm2 cgs $cgs cgd_part $cgd_part cex $cex cgate $cgate wt $wt \
        cin $cin c $c rs $rs rg $rg ltot $ltot ls_paper [expr {($z0 - $rs - $rg) / $wt}]]
    set ls [dict get $out ls_paper]
    for {set i 1} {$i <= 50} {incr i} {
        set lg [expr {$ltot - $ls}]
        set r_lg [expr {$w0 * $lg / $q}]
        set r_ls [expr {$w0 * $ls / $q}]
        set next [expr {($z0 - $rs - $rg - $r_lg - $r_ls) / $wt}]
        if {$next <= 0 || $lg <= 0} {
            return [dict replace $out status none iterations $i]
        }
        if {abs($next - $ls) <= 1e-9 * $ls} break
        set ls $next
    }
    set lg [expr {$ltot - $next}]
    return [dict replace $out status solved iterations $i ls $next lg $lg \
        r_lg [expr {$w0 * $lg / $q}] r_ls [expr {$w0 * $next / $q}]]
}

# LD resonates Cdb2 + Cgd2 + its end cap + Cout*Qm^2/(1 + Qm^2), and Cout with the load is the
# L-match to Rp = Q*w0*LD: Qm = sqrt(Rp/Z0 - 1), Cout = 1/(w0*Qm*Z0). Cout's bottom plate sits
# on RFOUT; the cascode's output conductance is left to the chained solve.
proc ::wac::lna::Step7Lumped {design m2at net} {
    set w0 [dict get $net w0]
    set q [dict get $net q]
    set z0 [dict get $net z0]
    set w2 [expr {[dict get $design nf2] * [dict get $net wf]}]
    set cdev [expr {([dict get $m2at cdb_ff_um] + [dict get $m2at cgd_ff_um]) * 1e-15 * $w2}]
    set cend [dict get $net c_end]

    # iterate from no shunt part
    set cp 0.0
    for {set i 1} {$i <= 50} {incr i} {
        set cdrn [expr {$cdev + $cend + $cp}]
        set ld [expr {1.0 / ($w0 * $w0 * $cdrn)}]
        set rp [expr {$q * $w0 * $ld}]
        if {$rp <= $z0} {
            return [dict create status none cdev $cdev cend $cend ld $ld rp $rp iterations $i]
        }
        set qm [expr {sqrt($rp / $z0 - 1.0)}]
        set cout [expr {1.0 / ($w0 * $qm * $z0)}]
        set next [expr {$cout * $qm * $qm / (1.0 + $qm * $qm)}]
        if {abs($next - $cp) <= 1e-9 * $next} break
        set cp $next
    }
    return [dict create status solved cdev $cdev cend $cend cp $next cdrn $cdrn ld $ld rp $rp \
        qm $qm cout $cout iterations $i]
}

# ---- prediction ----

# check sweep frequencies
proc ::wac::lna::SweepFreqs {f0} {
    variable sweep_step
    variable sweep_points
    variable sweep_center
    set out {}
    for {set k 0} {$k < $sweep_points} {incr k} {
        lappend out [expr {$f0 * (1 + ($k - $sweep_center) * $sweep_step)}]
    }
    return $out
}

# ZIN over the sweep
proc ::wac::lna::PredictZin {design m1at m2at net freqs} {
    set out {}
    foreach f $freqs {
        set n [dict replace $net w [expr {2.0 * acos(-1.0) * $f}] rg [dict get $design rg]]
        set y [CoreModel $design $m1at $m2at $n]
        lappend out [Zin [Yrfin $y [dict get $design ls] [dict get $design ld] [dict get $design cout] $n] [dict get $design lg] $n]
    }
    return $out
}

# Im{Z} = 0 nearest f0
proc ::wac::lna::ImZero {freqs zs f0} {
    set best ""
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set a [Im [lindex $zs [expr {$k - 1}]]]
        set b [Im [lindex $zs $k]]
        if {($a < 0) == ($b < 0) && $b != 0} continue
        set fa [lindex $freqs [expr {$k - 1}]]
        set fb [lindex $freqs $k]
        set f [expr {$a == $b ? double($fa) : $fa + ($fb - $fa) * double($a) / ($a - $b)}]
        if {$best eq "" || abs($f - $f0) < abs($best - $f0)} {set best $f}
    }
    return $best
}

# lumped steps and predicted ZIN
proc ::wac::lna::Steps57 {design net data data2 corner} {
    lassign [DeviceFigures $design $net $data $data2 $corner] m1 m2
    set n [dict replace $net rg [dict get $design rg]]
    set freqs [SweepFreqs [dict get $net f0]]
    set predicted [PredictZin $design $m1 $m2 $net $freqs]
    set simulated [dict get $design check $corner zin]
    set k $::wac::lna::sweep_center
    return [dict create m1 $m1 m2 $m2 \
        step5 [Step5Lumped $design $m1 $m2 $n] step7 [Step7Lumped $design $m2 $n] \
        freqs $freqs zin_predicted $predicted zin_simulated $simulated \
        zin_f0_predicted [lindex $predicted $k] zin_f0_simulated [lindex $simulated $k] \
        f0_predicted [ImZero $freqs $predicted [dict get $net f0]] \
        f0_simulated [ImZero $freqs $simulated [dict get $net f0]]]
}
