# wacsizer: two-port noise parameters

package require Tcl 8.6
package require math::linearalgebra
package provide wacsizer::noise 0.1

if {[info commands ::wac::kit::IsFinite] eq ""} {
    source [file join [file dirname [info script]] kit.tcl]
}

namespace eval ::wac::noise {
    namespace export factor nf_db fit
    variable k_boltzmann 1.380649e-23
    variable t0 290.0
}

proc ::wac::noise::Fail {message} {
    return -level 2 -code error -errorcode {WAC NOISE} $message
}

# F = 1 + inoise^2 / (4 k T0 Rs) at T0 = 290 K, inoise being ngspice's input-referred noise
# behind a noisy=0 source resistance. A noisy source would sit at the circuit temperature,
# and one given temp=16.85 reads 317 K in ngspice 45 (R6).
proc ::wac::noise::factor {inoise rs} {
    variable k_boltzmann
    variable t0
    if {![::wac::kit::IsFinite $inoise] || $inoise < 0} {
        Fail "input noise \"$inoise\" is not a finite number at or above 0"
    }
    if {![::wac::kit::IsFinite $rs] || $rs <= 0} {
        Fail "source resistance \"$rs\" is not a finite number above 0"
    }
    return [expr {1.0 + $inoise * $inoise / (4.0 * $k_boltzmann * $t0 * $rs)}]
}

proc ::wac::noise::nf_db {factor} {
    if {![::wac::kit::IsFinite $factor] || $factor < 1.0} {
        Fail "noise factor \"$factor\" is not a finite number at or above 1"
    }
    return [expr {10.0 * log10($factor)}]
}

# Lane's method: N = inoise^2 = (F - 1) 4 k T0 R = Sv + Si*(R^2 + X^2) + 2*Cr*R + 2*Ci*X is
# linear in Sv, Si, Cr and Ci, so a least-squares fit to four or more {R X F} points gives
# NFmin, Rn, RSOPT and XSOPT in closed form. XSOPT > 0 is inductive.
proc ::wac::noise::fit {points} {
    variable k_boltzmann
    variable t0
    if {[llength $points] < 4} {
        Fail "the noise fit needs 4 or more source impedances, got [llength $points]"
    }
    set kt4 [expr {4.0 * $k_boltzmann * $t0}]
    set rows {}
    set rhs {}

    # check points, build rows
    foreach point $points {
        if {[llength $point] != 3} {
            Fail "noise point \"$point\" is not {R X F}"
        }
        lassign $point r x f
        foreach value [list $r $x $f] {
            if {![::wac::kit::IsFinite $value]} {Fail "noise point \"$point\" holds a value that is not a finite number"}
        }
        # doubles throughout: Tcl divides integers as integers
        set r [expr {double($r)}]
        set x [expr {double($x)}]
        set f [expr {double($f)}]
        if {$r <= 0} {Fail "noise point \"$point\": source resistance at or below 0"}
        if {$f < 1.0} {Fail "noise point \"$point\": noise factor below 1"}
        lappend rows [list 1.0 [expr {$r * $r + $x * $x}] [expr {2.0 * $r}] [expr {2.0 * $x}]]
        lappend rhs [expr {($f - 1.0) * $kt4 * $r}]
    }

    # Scale every column and the right-hand side to order 1: N is near 1e-18 V^2/Hz and
    # |Z|^2 near 1e7 ohm^2, and math::linearalgebra's elimination has absolute tolerances.
    set ncol 4
    set scale {}
    for {set c 0} {$c < $ncol} {incr c} {
        set big 0.0
        foreach row $rows {set big [expr {max($big, abs([lindex $row $c]))}]}
        if {$big == 0.0} {Fail "the noise points do not fix the fit (one column is all zero)"}
        lappend scale $big
    }
    set rhs_scale 0.0
    foreach value $rhs {set rhs_scale [expr {max($rhs_scale, abs($value))}]}
    if {$rhs_scale == 0.0} {set rhs_scale 1.0}
    set scaled {}
    foreach row $rows {
        set out {}
        foreach value $row s $scale {lappend out [expr {$value / $s}]}
        lappend scaled $out
    }
    set scaled_rhs {}
    foreach value $rhs {lappend scaled_rhs [expr {$value / $rhs_scale}]}
    set ata [math::linearalgebra::matmul [math::linearalgebra::transpose $scaled] $scaled]
    # det itself fails on an exactly singular matrix
    if {[catch {math::linearalgebra::det $ata} det] || ![::wac::kit::IsFinite $det] || abs($det) < 1e-12} {
        Fail "the noise points do not fix the fit (the impedances are degenerate)"
    }

    # solve, then undo the scaling
    set solution [math::linearalgebra::leastSquaresSVD $scaled $scaled_rhs]
    lassign $solution sv si cr ci
    set sv [expr {$sv * $rhs_scale / [lindex $scale 0]}]
    set si [expr {$si * $rhs_scale / [lindex $scale 1]}]
    set cr [expr {$cr * $rhs_scale / [lindex $scale 2]}]
    set ci [expr {$ci * $rhs_scale / [lindex $scale 3]}]

    # noise parameters in closed form
    if {!($si > 0) || !($sv > 0)} {
        Fail "the noise fit gives a noise source at or below 0 (Sv $sv, Si $si)"
    }
    set xsopt [expr {-$ci / $si}]
    set rsopt2 [expr {$sv / $si - $xsopt * $xsopt}]
    if {!($rsopt2 > 0)} {
        Fail "the noise fit gives no positive RSOPT (RSOPT^2 = $rsopt2 ohm^2)"
    }
    set rsopt [expr {sqrt($rsopt2)}]
    set fmin [expr {1.0 + 2.0 * ($si * $rsopt + $cr) / $kt4}]
    if {!($fmin >= 1.0)} {
        Fail "the noise fit gives NFmin below 0 dB (Fmin $fmin)"
    }

    # rms residual in dB
    set sum 0.0
    foreach point $points {
        lassign $point r x f
        set r [expr {double($r)}]
        set x [expr {double($x)}]
        set n [expr {$sv + $si * ($r * $r + $x * $x) + 2.0 * $cr * $r + 2.0 * $ci * $x}]
        set f_fit [expr {1.0 + $n / ($kt4 * $r)}]
        if {!($f_fit > 0)} {Fail "the noise fit predicts a noise factor at or below 0"}
        set d [expr {10.0 * log10($f_fit / $f)}]
        set sum [expr {$sum + $d * $d}]
    }
    return [dict create \
        fmin $fmin nfmin_db [expr {10.0 * log10($fmin)}] \
        rn [expr {$sv / $kt4}] rsopt $rsopt xsopt $xsopt \
        rms_db [expr {sqrt($sum / [llength $points])}]]
}

# F = Fmin + Rn/Gs * |Ys - Yopt|^2 at source impedance R + jX
proc ::wac::noise::factor_at {params r x} {
    dict with params {}
    set r [expr {double($r)}]
    set x [expr {double($x)}]
    set ys_re [expr {$r / ($r * $r + $x * $x)}]
    set ys_im [expr {-$x / ($r * $r + $x * $x)}]
    set den [expr {$rsopt * $rsopt + $xsopt * $xsopt}]
    set yo_re [expr {$rsopt / $den}]
    set yo_im [expr {-$xsopt / $den}]
    set d2 [expr {($ys_re - $yo_re) ** 2 + ($ys_im - $yo_im) ** 2}]
    return [expr {$fmin + $rn / $ys_re * $d2}]
}
