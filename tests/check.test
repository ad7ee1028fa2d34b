# Tests of lib/wacsizer/lna_check.tcl without a simulation: the rows, the mirror, the walk of the
# return to step 4, the Cex window and the least IDD search.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root wacsizer.tcl]

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

# ---- the specification's rows ----

test check-limits-1 {the rows of the locked limits file} -body {
    ::wac::lna::Limits
} -result {s11_max -10.0 nf_max 3.5 s21_min 12.0 idd_max 0.004 idd_mc_max 0.004}

test check-limits-2 {a limits file without the nf row, or with S21 in another unit, fails} -body {
    list [error_of {::wac::lna::Limits [file join $root tests cases limits_no_nf.toml]}] \
        [error_of {::wac::lna::Limits [file join $root tests cases limits_s21_unit.toml]}] \
        [string match "wac_lna: limits file *: no such file" [error_of {::wac::lna::Limits [file join $root tests cases none.toml]}]]
} -match glob -result {{wac_lna: limits file */limits_no_nf.toml: no spec row of nf} {wac_lna: limits file */limits_s21_unit.toml: the s21 row needs a number as its min in dB, not "12" in "mdB"} 1}

proc checked {s11 nf s21} {
    dict create corner [dict create ss [dict create s11_db $s11 nf_db $nf s21_db $s21]]
}

test check-misses-1 {each row at its limit holds and just past it misses; NaN misses} -body {
    set limits [::wac::lna::Limits]
    list [::wac::lna::Misses [checked -10.0 3.5 12.0] $limits] \
        [::wac::lna::Misses [checked -9.99 3.5 12.0] $limits] \
        [::wac::lna::Misses [checked -10.0 3.51 12.0] $limits] \
        [::wac::lna::Misses [checked -10.0 3.5 11.99] $limits] \
        [::wac::lna::Misses [checked NaN NaN NaN] $limits]
} -result {{} {{S11 -9.99 dB at ss}} {{NF 3.51 dB at ss}} {{S21 11.99 dB at ss}} {{S11 NaN dB at ss} {NF NaN dB at ss} {S21 NaN dB at ss}}}

test check-misses-2 {the rows asked for, and S11 alone by corner} -body {
    set limits [::wac::lna::Limits]
    set d [dict create corner [dict create typ [dict create s11_db -9.0 nf_db 2.0 s21_db 15.0] \
        ss [dict create s11_db -12.0 nf_db 3.6 s21_db 11.0]]]
    list [::wac::lna::RowMisses $d $limits {nf s21}] [::wac::lna::S11Misses $d $limits]
} -result {{{NF 3.60 dB at ss} {S21 11.00 dB at ss}} typ}

# ---- the bias mirror ----

# M3 takes the most whole fingers that keep N at 20 or more; below 20 fingers of M1, one
# narrower finger of W1/20.
test check-mirror-1 {N at least 20: 21, 40 and 39 fingers of M1, and M4 nearest W2/N} -body {
    lmap pair {{21 105} {40 120} {39 117} {84 105}} {
        lassign $pair nf1 nf2
        set m [::wac::lna::Mirror $nf1 $nf2 1.0]
        list [dict get $m nf3] [format %.4g [dict get $m ratio]] [dict get $m nf4]
    }
} -result {{1 21 5} {2 20 6} {1 39 3} {4 21 5}}

test check-mirror-2 {20 fingers of M1 give one finger of M3; 19 give one of 0.95 um, N still 20} -body {
    set a [::wac::lna::Mirror 20 60 1.0]
    set b [::wac::lna::Mirror 19 60 1.0]
    list [dict get $a nf3] [dict get $a wf3] [format %.4g [dict get $a ratio]] \
        [dict get $b nf3] [dict get $b wf3] [format %.4g [dict get $b ratio]] [dict get $b nf4]
} -result {1 1.0 20 1 0.95 20 3}

test check-mirror-3 {a tiny M1 stops at the kit's least width, N below 20} -body {
    set m [::wac::lna::Mirror 2 6 1.0]
    list [dict get $m wf3] [format %.4g [dict get $m ratio]]
} -result {0.15 13.33}

# One point of the spread against the equation worked out here: M1 35 x 1 um, M3 1 x 1 um at
# L 0.13 um, gm/ID 5 /V.
test check-sigma-1 {the mirror's spread: VT through gm/ID, mobility, L and W} -body {
    set d [dict create nf1 35 wf 1.0 mirror [dict create nf3 1 wf3 1.0]]
    set at [dict create gm_ms_um 0.5 j_ma_um 0.1]
    set inverse [expr {1.0 / (35 * 0.13) + 1.0 / 0.13}]
    set hand [expr {sqrt(25.0 * 0.0039 ** 2 * $inverse + 0.005 ** 2 * $inverse
        + 2 * (0.002 / 0.13) ** 2 + (0.004 / 35) ** 2 + 0.004 ** 2)}]
    list [format %.6f $hand] [expr {abs([::wac::lna::MirrorSigma $d $at 0.13] / $hand - 1) < 1e-9}]
} -result {0.060793 1}

# ---- the walk of the return to step 4 ----

proc rows {nfs {s21s ""}} {
    set k 0
    lmap nf $nfs {
        set s21 [expr {$s21s eq "" ? 14.0 + $k : [lindex $s21s $k]}]
        incr k
        dict create usable 1 nf_db $nf s21_db $s21
    }
}

test check-walk-1 {NF falls then rises: the last width before the rise, at either place} -body {
    list [::wac::lna::Walk [rows {3.66 3.40 3.18 3.25}]] [::wac::lna::Walk [rows {3.66 3.30 3.40 3.18}]]
} -result {{2 {NF at ss stops falling}} {1 {NF at ss stops falling}}}

test check-walk-2 {the best width at either end: NF rising from the first, or falling to the last} -body {
    list [::wac::lna::Walk [rows {3.40 3.66 3.18}]] [::wac::lna::Walk [rows {3.66 3.40 3.18}]]
} -result {{0 {NF at ss stops falling}} {2 {NF at ss still falls at the widest M1 of the grid}}}

test check-walk-3 {equal NF stops; S21 falling stops while NF still falls} -body {
    list [::wac::lna::Walk [rows {3.66 3.40 3.40}]] \
        [::wac::lna::Walk [rows {3.66 3.40 3.18} {13.3 14.3 14.2}]] \
        [::wac::lna::Walk [rows {3.66 3.40 3.18} {13.3 14.3 14.3}]]
} -result {{1 {NF at ss stops falling}} {1 {S21 at ss starts to fall}} {2 {NF at ss still falls at the widest M1 of the grid}}}

test check-walk-4 {a width without a design stops the walk; none to walk fails} -body {
    set r [rows {3.66 3.40 3.18}]
    lset r 2 [dict create usable 0 reason "no Cex holds S11"]
    list [::wac::lna::Walk $r] [error_of {::wac::lna::Walk {}}]
} -result {{1 {the next width has no design: no Cex holds S11}} {wac_lna: the return to step 4 has no design to walk}}

test check-widths-1 {the coarse grid over 21 fingers, and the refinement beside each kept width} -body {
    set nfs [concat 21 [::wac::lna::WidthSteps 21]]
    list $nfs [::wac::lna::Midpoints $nfs 2] [::wac::lna::Midpoints $nfs 0] [::wac::lna::Midpoints $nfs 4]
} -result {{21 30 42 59 84} {35 50} 25 70}

test check-least-1 {the least NF among those that hold S11, in both orders; none gives -1} -body {
    set a [list [dict create nf_ss_db 3.2 pass 1] [dict create nf_ss_db 3.0 pass 0] [dict create nf_ss_db 3.1 pass 1]]
    list [::wac::lna::LeastHolding $a] [::wac::lna::LeastHolding [lreverse $a]] \
        [::wac::lna::LeastHolding [list [dict create nf_ss_db 3.0 pass 0]]]
} -result {2 0 -1}

proc tried {pairs} {
    set out [dict create]
    foreach {n nf s21} $pairs {
        dict set out $n [dict create corner [dict create ss [dict create s11_db -12.0 nf_db $nf s21_db $s21]]]
    }
    return $out
}

# The walk can stop on an S21 dip while its width still misses NF; a width tried on the way
# that holds every row is kept then, the least NF at ss of those that hold.
test check-holding-1 {the holding width of least NF at ss, unequal values in both orders; none holds gives ""} -body {
    set limits [::wac::lna::Limits]
    list [::wac::lna::HoldingLeast [tried {21 3.75 12.8  25 3.58 12.2  36 3.28 13.1  42 3.30 13.0}] $limits] \
        [::wac::lna::HoldingLeast [tried {21 3.75 12.8  36 3.30 13.1  42 3.28 13.0}] $limits] \
        [::wac::lna::HoldingLeast [tried {21 3.75 12.8  36 3.28 11.9}] $limits]
} -result {36 42 {}}

# ---- the Cex window on the schematic ----

# The sizing and the corner check stand in for their simulations: NF at ss falls to its least
# at grid point LEAST, and S11 holds from point HOLDS up.
proc stand_in {least holds} {
    rename ::wac::lna::SizedDesign ::wac::lna::SizedDesignAsBuilt
    rename ::wac::lna::SizeNetwork ::wac::lna::SizeNetworkAsBuilt
    rename ::wac::lna::CornerCheck ::wac::lna::CornerCheckAsBuilt
    rename ::wac::lna::MonteCarlo ::wac::lna::MonteCarloAsBuilt
    proc ::wac::lna::SizedDesign {ctx label nf1 nf2 cex} {
        dict create nf1 $nf1 cex $cex notes {} index [lsearch -exact $::wac::lna::cex_grid $cex]
    }
    proc ::wac::lna::SizeNetwork {net designs args} {lmap d $designs {dict set d match status match}}
    proc ::wac::lna::CornerCheck {opts corners net designs base tag} [string map [list @L $least @H $holds] {
        incr ::checked [llength $designs]
        lmap d $designs {
            set i [dict get $d index]
            dict set d corner [dict create ss [dict create nf_db [expr {3.0 + 0.1 * abs($i - @L)}] \
                s11_db [expr {$i >= @H ? -12.0 : -9.0}] s21_db 14.0]]
        }
    }]
    proc ::wac::lna::MonteCarlo {ctx d} {return $d}
}
proc stand_down {} {
    foreach p {SizedDesign SizeNetwork CornerCheck MonteCarlo} {
        rename ::wac::lna::$p {}
        rename ::wac::lna::${p}AsBuilt ::wac::lna::$p
    }
}
set ctx [dict create opts {} corners {} net {} base {} data {} data2 {} corner typ \
    limits [::wac::lna::Limits]]

test check-window-1 {the least inside the window is kept after one round of seven designs} -setup {
    stand_in 11 0
    set ::checked 0
} -body {
    set w [dict get [::wac::lna::ExploreWidths $ctx {30} 105 10 t] 30]
    list [dict get $w pick] $::checked
} -cleanup {stand_down} -result {11 7}

test check-window-2 {a least on the window's edge widens it, on either side} -body {
    set out {}
    foreach least {14 5} {
        stand_in $least 0
        set ::checked 0
        set w [dict get [::wac::lna::ExploreWidths $ctx {30} 105 10 t] 30]
        lappend out [dict get $w pick] $::checked
        stand_down
    }
    set out
} -result {14 10 5 10}

test check-window-3 {a least on the grid's end, or no Cex that holds S11, leaves the width without a design} -body {
    set out {}
    foreach {least holds} {0 0 9 40} {
        stand_in $least $holds
        set w [dict get [::wac::lna::ExploreWidths $ctx {30} 105 2 t] 30]
        lappend out [dict exists $w pick] [dict get $w reason]
        stand_down
    }
    set out
} -match glob -result {0 {the least NF at ss lies on the Cex grid's first point} 0 {no Cex from * to * fF holds S11 over the band at every corner}}

test check-window-4 {S11 moves the pick to more Cex, and the pick's note says so (R2)} -setup {
    stand_in 10 12
} -body {
    set w [dict get [::wac::lna::ExploreWidths $ctx {30} 105 10 t] 30]
    list [dict get $w pick] [string match "the least NF at ss, 3.00 dB at Cex 252.0 fF, misses S11 on the schematic (-9.00 dB at ss): Cex raised to 400.0 fF (design review R2)" \
        [lindex [dict get $w designs 12 notes] 0]]
} -cleanup {stand_down} -result {12 1}

# ---- the least IDD ----

# Probe stands in: every budget from HOLDS times the request up holds.
proc probe_from {holds} {
    rename ::wac::lna::Probe ::wac::lna::ProbeAsBuilt
    proc ::wac::lna::Probe {ctx idd tag} [string map [list @H $holds] {
        lappend ::probed [format %.4g [expr {$idd * 1e3}]]
        set misses [expr {$idd >= @H * 2e-3 * (1 - 1e-9) ? {} : {{NF 3.60 dB at ss}}}]
        dict create idd $idd design {} misses $misses
    }]
}
proc probe_down {} {
    rename ::wac::lna::Probe {}
    rename ::wac::lna::ProbeAsBuilt ::wac::lna::Probe
}

test check-leastidd-1 {a probe at the IDD row's limit, then four halvings between the last miss and the least hold} -setup {
    probe_from 1.39
    set ::probed {}
} -body {
    set least [::wac::lna::LeastIdd [dict create idd 2e-3 limits [::wac::lna::Limits]]]
    list $::probed [format %.4g [expr {[dict get $least least] * 1e3}]] \
        [lmap p [dict get $least probes] {format %.4g [expr {[dict get $p idd] * 1e3}]}]
} -cleanup {probe_down} -result {{4 2.828 2.378 2.594 2.709} 2.828 {2.378 2.594 2.709 2.828 4}}

test check-leastidd-2 {the least hold after misses and holds in turn; a miss at the limit ends with no least} -body {
    set out {}
    foreach holds {1.5 3.0} {
        probe_from $holds
        set ::probed {}
        set least [::wac::lna::LeastIdd [dict create idd 2e-3 limits [::wac::lna::Limits]]]
        lappend out [expr {[dict get $least least] eq "" ? "none" : [format %.4g [expr {[dict get $least least] * 1e3}]]}] $::probed
        probe_down
    }
    set out
} -result {3.084 {4 2.828 3.364 3.084 2.954} none 4}

test check-leastidd-3 {a request over the IDD row's limit probes twice the request first} -setup {
    probe_from 1.0
    set ::probed {}
} -body {
    ::wac::lna::LeastIdd [dict create idd 5e-3 limits [::wac::lna::Limits]]
    lindex $::probed 0
} -cleanup {probe_down} -result {10}

cleanupTests
