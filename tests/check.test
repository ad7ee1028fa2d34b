# Tests of lib/wacsizer/lna_check.tcl without a simulation: the rows, the margins, the crossings,
# the mirror, the walk of the return to step 4, LG's placement, the Cex window and the least IDD.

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

test check-misses-1 {each RF row at its limit holds and just past it misses; NaN misses} -body {
    set limits [::wac::lna::Limits]
    list [::wac::lna::RfMisses [checked -10.0 3.5 12.0] $limits] \
        [::wac::lna::RfMisses [checked -9.99 3.5 12.0] $limits] \
        [::wac::lna::RfMisses [checked -10.0 3.51 12.0] $limits] \
        [::wac::lna::RfMisses [checked -10.0 3.5 11.99] $limits] \
        [::wac::lna::RfMisses [checked NaN NaN NaN] $limits]
} -result {{} {{S11 -9.99 dB at ss}} {{NF 3.51 dB at ss}} {{S21 11.99 dB at ss}} {{S11 NaN dB at ss} {NF NaN dB at ss} {S21 NaN dB at ss}}}

test check-misses-2 {the RF rows by corner, and S11 alone by corner} -body {
    set limits [::wac::lna::Limits]
    set d [dict create label x mc [dict create idd_a 3.5e-3] corner [dict create \
        typ [dict create s11_db -9.0 nf_db 2.0 s21_db 15.0 idd_a 3e-3] \
        ss [dict create s11_db -12.0 nf_db 3.6 s21_db 11.0 idd_a 3e-3]]]
    list [::wac::lna::RfMisses $d $limits] [::wac::lna::S11Misses $d $limits]
} -result {{{S11 -9.00 dB at typ} {NF 3.60 dB at ss} {S21 11.00 dB at ss}} typ}

# S11 at exactly the limit holds: -10.0 dB at typ, -9.99 at ff, -10.01 at ss is ff alone. A
# strict < would add typ.
test check-misses-3 {S11 by corner: the limit itself holds, just past it at ff misses, just inside at ss holds} -body {
    set d [dict create corner [dict create typ [dict create s11_db -10.0] ff [dict create s11_db -9.99] ss [dict create s11_db -10.01]]]
    ::wac::lna::S11Misses $d [::wac::lna::Limits]
} -result {ff}

# The IDD rows (R31): IDD at every corner against the idd row, IDD + 3 sigma against idd_mc.
proc idd_design {typ ff mc} {
    dict create label x mc [dict create idd_a $mc] corner [dict create \
        typ [dict create s11_db -15.0 nf_db 2.0 s21_db 15.0 idd_a $typ] \
        ff [dict create s11_db -15.0 nf_db 2.0 s21_db 15.0 idd_a $ff]]
}

test check-idd-1 {IDD and IDD + 3 sigma at 4 mA hold, 4.001 mA misses, at either corner; NaN misses} -body {
    set limits [::wac::lna::Limits]
    list [::wac::lna::IddMisses [idd_design 4e-3 4e-3 4e-3] $limits] \
        [::wac::lna::IddMisses [idd_design 4.001e-3 3.9e-3 3.9e-3] $limits] \
        [::wac::lna::IddMisses [idd_design 3.9e-3 4.001e-3 3.9e-3] $limits] \
        [::wac::lna::IddMisses [idd_design 3.9e-3 3.9e-3 4.001e-3] $limits] \
        [::wac::lna::IddMisses [idd_design NaN 3.9e-3 NaN] $limits] \
        [::wac::lna::Misses [idd_design 4.001e-3 3.9e-3 3.9e-3] $limits]
} -result {{} {{IDD 4.001 mA at typ}} {{IDD 4.001 mA at ff}} {{IDD + 3 sigma 4.001 mA at typ}} {{IDD NaN mA at typ} {IDD + 3 sigma NaN mA at typ}} {{IDD 4.001 mA at typ}}}

test check-idd-2 {a design without its IDD + 3 sigma estimate fails the IDD rows} -body {
    set d [idd_design 3e-3 3e-3 3e-3]
    dict unset d mc
    error_of {::wac::lna::IddMisses $d [::wac::lna::Limits]}
} -result {wac_lna: the x design has no IDD + 3 sigma estimate to check against the idd_mc row}

# IBIAS 0.1 mA and a core of 2.9 mA whose spread is 5%: 0.1 + 2.9 * (1 + 3 * 0.05) = 3.435 mA.
# IDD - 3 sigma would read 2.565 mA.
test check-idd-3 {IDD + 3 sigma of the mirror against a hand calculation} -body {
    format %.4f [expr {[::wac::lna::McIdd 0.1e-3 2.9e-3 0.05] * 1e3}]
} -result {3.4350}

# A 5 mA design reading 5.0 mA at typ, 5.05 at ff and 5.8 mA at typ + 3 sigma scales by
# 4/5.8 (the worse ratio), less the trim's 0.1%, to 3.444 mA; with the ratios swapped (ff 5.8,
# 3 sigma 5.05) the same budget is set by ff.
test check-budget-1 {the lowered budget holds both IDD rows and names the row that set it, in both orders} -body {
    set limits [::wac::lna::Limits]
    set a [::wac::lna::LoweredBudget [idd_design 5.0e-3 5.05e-3 5.8e-3] 5e-3 $limits]
    set b [::wac::lna::LoweredBudget [idd_design 5.0e-3 5.8e-3 5.05e-3] 5e-3 $limits]
    list [format %.6f [lindex $a 0]] [lindex $a 1] [format %.6f [lindex $b 0]] [lindex $b 1]
} -result {0.003444 {IDD + 3 sigma 5.800 mA at typ against the idd_mc row's 4.000 mA} 0.003444 {IDD 5.800 mA at ff against the idd row's 4.000 mA}}

# ---- the smallest margin ----

proc margin_design {corners} {
    set c [dict create]
    foreach {name s11 nf s21} $corners {dict set c $name [dict create s11_db $s11 nf_db $nf s21_db $s21]}
    dict create label x corner $c
}

# S11 -14 dB is 4 dB inside, NF 3.40 dB 0.10 dB, S21 13.5 dB 1.5 dB: NF at ss sets 0.10 dB.
# Reading ff's figures for every corner would give 1.00 dB (S21 at ff); the corners in the
# other order give the same answer.
test check-margin-1 {the smallest margin, its row and corner, each row's sense, corners in both orders} -body {
    set limits [::wac::lna::Limits]
    set a [::wac::lna::Margin [margin_design {typ -14.0 2.5 15.0  ff -12.0 2.0 13.0  ss -14.0 3.40 13.5}] $limits]
    set b [::wac::lna::Margin [margin_design {ss -14.0 3.40 13.5  ff -12.0 2.0 13.0  typ -14.0 2.5 15.0}] $limits]
    set c [::wac::lna::Margin [margin_design {typ -10.5 2.5 15.0  ss -14.0 2.0 12.8}] $limits]
    set d [::wac::lna::Margin [margin_design {typ -14.0 2.5 11.9  ss -9.9 2.0 12.8}] $limits]
    lmap m [list $a $b $c $d] {list [format %.2f [dict get $m margin_db]] [dict get $m row] [dict get $m corner]}
} -result {{0.10 NF ss} {0.10 NF ss} {0.50 S11 typ} {-0.10 S21 typ}}

test check-margin-2 {a NaN figure is the smallest margin; a design without corners fails} -body {
    set limits [::wac::lna::Limits]
    set m [::wac::lna::Margin [margin_design {typ -14.0 NaN 15.0  ss -20.0 2.0 14.0}] $limits]
    list [dict get $m margin_db] [dict get $m row] [dict get $m corner] \
        [error_of {::wac::lna::Margin [dict create label x corner {}] $limits}]
} -result {-Inf NF typ {wac_lna: the x design has no corner to take a margin over}}

# ---- the crossings ----

# Each crossing's supply and temperature are the limits file's: ss_hot is ss at 1.14 V with
# hot's 125 C, ff_hot_low_vdd ff devices at ss's 1.14 V and 125 C with ff's bcs passives. At a
# 1.3 V request every supply scales by 1.3/1.2.
test check-corners-1 {the locked corners and the crossings from the limits file, at 1.2 V and at 1.3 V} -body {
    set c [::wac::lna::CheckCorners 1.2]
    set d [::wac::lna::CheckCorners 1.3]
    list [dict keys $c] [dict get $c ss_hot] [dict get $c ff_hot_low_vdd] [dict get $c typ_cap_bcs] \
        [format %.4f [dict get $d ss_cold vdd]] [format %.4f [dict get $d ff_res_cap_wcs vdd]] \
        [::wac::lna::CornerLabel ss_cold [dict get $c ss_cold]]
} -result {{typ ff ss ss_hot ss_cold ff_hot_low_vdd ff_hot ss_res_cap_bcs ff_res_cap_wcs typ_cap_bcs typ_cap_wcs} {process ss vdd 1.14 temp 125 res wcs cap wcs} {process ff vdd 1.14 temp 125 res bcs cap bcs} {process tt vdd 1.2 temp 27 res typ cap bcs} 1.2350 1.3650 {ss_cold (ss, 1.14 V, -40 C, res wcs, cap wcs)}}

test check-corners-2 {a crossing that names a corner the limits file lacks fails, naming both} -body {
    set saved $::wac::lna::crossings
    set ::wac::lna::crossings {ss_warm {process ss vdd ss temp warm res ss cap ss}}
    set message [error_of {::wac::lna::CheckCorners 1.2}]
    set ::wac::lna::crossings $saved
    set message
} -result {wac_lna: crossing ss_warm takes its temp from corner "warm", which the limits file does not give one}

# ---- the walk of the return to step 4 ----

proc margins {values} {
    lmap m $values {dict create usable 1 margin_db $m}
}

test check-walk-1 {the margin grows then falls: the last width before the fall, at either place} -body {
    list [::wac::lna::Walk [margins {-0.5 0.3 0.6 0.4}]] [::wac::lna::Walk [margins {-0.5 0.6 0.3 0.7}]]
} -result {{2 {the smallest margin stops growing (0.60 dB, then 0.40 dB)} 1} {1 {the smallest margin stops growing (0.60 dB, then 0.30 dB)} 1}}

test check-walk-2 {two widths of unequal margins in both orders; growing to the last row is not a stop} -body {
    list [::wac::lna::Walk [margins {0.4 0.6}]] [::wac::lna::Walk [margins {0.6 0.4}]] \
        [::wac::lna::Walk [margins {-0.5 0.3 0.6 0.9}]]
} -result {{1 {} 0} {0 {the smallest margin stops growing (0.60 dB, then 0.40 dB)} 1} {3 {} 0}}

# Margins within 0.01 dB tie and the narrower is kept: 0.5099 stops after 0.50, 0.5101 goes on.
test check-walk-3 {a tie keeps the narrower: just inside and just past the tie} -body {
    list [lindex [::wac::lna::Walk [margins {0.50 0.5099}]] 0] [lindex [::wac::lna::Walk [margins {0.50 0.5101}]] 0] \
        [lindex [::wac::lna::Walk [margins {0.50 0.50}]] 0]
} -result {0 1 0}

test check-walk-4 {a width without a design stops the walk; none to walk, or none at the first width, fails} -body {
    set r [margins {-0.5 0.3 0.6}]
    lset r 2 [dict create usable 0 reason "no Cex holds S11"]
    list [::wac::lna::Walk $r] [error_of {::wac::lna::Walk {}}] \
        [error_of {::wac::lna::Walk [list [dict create usable 0 reason x]]}]
} -result {{1 {the next width has no design: no Cex holds S11} 1} {wac_lna: the return to step 4 has no design to walk} {wac_lna: the return to step 4 has no design at its first width}}

# S21 at ss falls 0.70 dB from the first width to the second, as the review's 35 and 42 fingers
# did, while NF at ss, which sets the smallest margin, improves: the walk keeps the wider (R30).
test check-walk-5 {a walk whose S21 dips one step while the smallest margin grows keeps the wider width} -body {
    set limits [::wac::lna::Limits]
    set a [margin_design {typ -19.0 2.4 17.5  ss -13.0 3.03 15.69}]
    set b [margin_design {typ -21.0 2.3 16.6  ss -14.0 2.87 14.99}]
    set rows [lmap d [list $a $b] {dict create usable 1 margin_db [dict get [::wac::lna::Margin $d $limits] margin_db]}]
    ::wac::lna::Walk $rows
} -result {1 {} 0}

test check-widths-1 {the sqrt(2) grid over 21 fingers, up to eight times} -body {
    ::wac::lna::WidthSteps 21
} -result {30 42 59 84 119 168}

test check-least-1 {the least NF among those that hold S11, in both orders; none gives -1} -body {
    set a [list [dict create nf_ss_db 3.2 pass 1] [dict create nf_ss_db 3.0 pass 0] [dict create nf_ss_db 3.1 pass 1]]
    list [::wac::lna::LeastHolding $a] [::wac::lna::LeastHolding [lreverse $a]] \
        [::wac::lna::LeastHolding [list [dict create nf_ss_db 3.0 pass 0]]]
} -result {2 0 -1}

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

# ---- LG's placement ----

# No pad or end capacitance and a lossless LG (Q 1e12): ZIN = Zb + jw*LG*factor. Corner a's Zb
# is 50 - jw*LG*A, so LG scaled by A tunes it out; with A = 1.04 and B = 0.98 the largest
# smallest S11 margin lies halfway, at 1.01, whichever corner comes first. 1.15 and 1.13 ask
# for more than the span's 1.10, which is then kept and named its edge.
proc placed {a b} {
    set net [dict create f0 2.44e9 w0 [expr {2 * acos(-1.0) * 2.44e9}] q 1e12 c_pad 0.0 c_end 0.0 z0 50.0]
    set lg 10e-9
    set corner [dict create]
    foreach {name factor} [list one $a two $b] {
        set zin [lmap f [::wac::lna::SweepFreqs 2.44e9] {::wac::lna::Cx 50.0 [expr {2 * acos(-1.0) * $f * $lg * (1.0 - $factor)}]}]
        dict set corner $name [dict create zin $zin]
    }
    set p [::wac::lna::PlaceLg [dict create lg $lg corner $corner] $net [::wac::lna::Limits]]
    list [format %.4f [dict get $p factor]] [dict get $p edge] \
        [expr {abs([dict get $p s11_db one] - [dict get $p s11_db two]) < 1e-6}]
}

test check-place-1 {LG placed halfway between two corners' tunings, in both orders; beyond the span, on its edge} -body {
    list [placed 1.04 0.98] [placed 0.98 1.04] [placed 1.15 1.13]
} -result {{1.0100 0 1} {1.0100 0 1} {1.1000 1 0}}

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
