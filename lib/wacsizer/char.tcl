# wacsizer: wac_char, the characteristic current densities of a kit device
#
# wac_char measures the drain current density J at peak fT, at peak fMAX and at minimum NF,
# at each corner. One ngspice run a corner drives a test device through a log grid of J at a
# fixed VDS, the gate following the current up to the model's VGS_MAX, and reads the Y
# parameters and, at each frequency asked for, NF from a set of noiseless source impedances.
# From these we build the per-J table of per-um figures, pick the densities, and write a CSV
# table and an SVG plot per corner and a JSON summary per condition set, which wac_lna reads.

package require Tcl 8.6
package require json
package provide wacsizer::char 0.1

foreach module {kit spice noise} {
    if {[info commands ::wac::${module}::*] eq ""} {
        source [file join [file dirname [info script]] $module.tcl]
    }
}

namespace eval ::wac::char {
    namespace export run
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    variable defaults [dict create \
        -dev sg13_lv_nmos -wf 1.0 -l 0.13 -nf 10 -vds 0.45 -corners {typ ff ss} \
        -f {2.44e9} -out ""]

    # conditions of the committed characterisation
    variable reference [dict create \
        dev sg13_lv_nmos wf_um 1.0 l_um 0.13 nf 10 vds_v 0.45 corners {typ ff ss} \
        freqs_hz {1e9 2e9 2.44e9 3e9 4e9 5e9 6e9}]

    # density grid, mA/um
    variable grid [dict create jmin 0.005 jmax 0.8 points 33]

    # Y parameters are read at 1 GHz and again at 2 GHz: f*|h21| and f*sqrt(U) must agree
    # within 5% there, or |h21| and U are not yet on their 20 dB a decade roll-off.
    variable f_ac {1e9 2e9}
    variable slope_tolerance 0.05

    # RSOPT from the noise fit and from the NF-against-Rs sweep must agree within 10%. The
    # sweep steps Rs through these multiples of the estimated RSOPT, at the estimated XSOPT.
    variable rsopt_tolerance 0.10
    variable sweep_factors {0.25 0.4 0.63 1.0 1.6 2.5 4.0}

    # The 90 nm figures of *Algorithmic Design of CMOS LNAs and PAs for 60-GHz Radio*,
    # section II-A, printed for comparison only, never a pass mark. Its peak fT lies at
    # 0.3-0.35 mA/um; its noise parameters, in ohm*um and ohm*um*GHz, are a cascode's at
    # 0.15 mA/um.
    variable paper [dict create \
        jpk_ft 0.3 jpk_fmax 0.2 jopt 0.15 gm 1.0 cgs 1.0 cgd 0.5 csb 1.5 \
        rn_w 1880 rsopt_w "1200 at 60 GHz" xsopt_wf 50000]
}

# table, summary and plot writers
source [file join [file dirname [info script]] char_files.tcl]

proc ::wac::char::Fail {message} {
    return -level 2 -code error -errorcode {WAC CHAR} "wac_char: $message"
}

proc ::wac::char::Num {value} {
    return [format %.6g $value]
}

proc ::wac::char::Options {arguments} {
    variable defaults
    set opts [::wac::kit::Options wac_char $arguments $defaults \
        "-dev DEV -wf UM -l UM -nf N -vds V -corners LIST -f HZ_LIST -out DIR"]

    # device and its sizes
    set dev [dict get $opts -dev]
    if {$dev ni [::wac::kit::devices]} {
        Fail "-dev \"$dev\" is not a device of [::wac::kit::name] that wac_char knows: expected [join [::wac::kit::devices] {, }]"
    }
    set limits [::wac::kit::device $dev]
    CheckRange -wf [dict get $opts -wf] [dict get $limits wmin_um] 10.0 um
    CheckRange -l [dict get $opts -l] [dict get $limits lmin_um] 10.0 um
    CheckRange -vds [dict get $opts -vds] 0.1 [dict get $limits vds_max_v] V
    set nf [dict get $opts -nf]
    if {![regexp {^[1-9][0-9]*$} $nf] || $nf > 200} {
        Fail "-nf \"$nf\" must be a whole number of fingers from 1 to 200"
    }

    # frequencies for NF
    set freqs [dict get $opts -f]
    if {[catch {llength $freqs}] || [llength $freqs] == 0} {
        Fail "-f must be a list of one or more frequencies in Hz, from 0.5e9 to 10e9"
    }
    foreach f $freqs {
        CheckRange -f $f 0.5e9 10e9 Hz
    }
    if {[llength [lsort -unique -real $freqs]] != [llength $freqs]} {
        Fail "-f \"$freqs\" names a frequency twice"
    }

    # corners of the limits file
    set corners [dict get $opts -corners]
    if {[catch {llength $corners}] || [llength $corners] == 0} {
        Fail "-corners must name one or more corners of the limits file: [join [dict keys [Corners]] {, }]"
    }
    set known [Corners]
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            Fail "-corners: unknown corner \"$corner\": expected one of [join [dict keys $known] {, }]"
        }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        Fail "-corners \"$corners\" names a corner twice"
    }
    # default: the caller's folder (R19)
    if {[dict get $opts -out] eq ""} {
        dict set opts -out [pwd]
    }
    dict set opts -out [file normalize [dict get $opts -out]]
    return $opts
}

proc ::wac::char::CheckRange {option value low high unit} {
    ::wac::kit::CheckRange wac_char $option $value $low $high $unit
}

proc ::wac::char::Corners {} {
    variable root
    return [::wac::kit::limits_corners [file join $root signoff lna_core.limits.toml]]
}

# conditions a reader must match
proc ::wac::char::Conditions {opts} {
    variable grid
    set corners [dict create]
    set known [Corners]
    foreach corner [dict get $opts -corners] {
        dict set corners $corner [dict get $known $corner]
    }
    return [dict create \
        kit [::wac::kit::name] dev [dict get $opts -dev] \
        wf_um [expr {double([dict get $opts -wf])}] l_um [expr {double([dict get $opts -l])}] \
        nf [dict get $opts -nf] vds_v [expr {double([dict get $opts -vds])}] vsb_v 0.0 \
        corners $corners freqs_hz [lmap f [dict get $opts -f] {expr {double($f)}}] \
        grid $grid t0_k 290.0]
}

# reference set: device name only
proc ::wac::char::Stem {conditions} {
    variable reference
    set same 1
    foreach key {dev wf_um l_um nf vds_v} {
        # expr's != compares numbers as numbers (1 and 1.0) and names as text
        if {[dict get $reference $key] != [dict get $conditions $key]} {set same 0}
    }
    if {[dict keys [dict get $conditions corners]] ne [dict get $reference corners]} {set same 0}
    set freqs [dict get $conditions freqs_hz]
    if {[llength $freqs] != [llength [dict get $reference freqs_hz]]} {
        set same 0
    } else {
        foreach a $freqs b [dict get $reference freqs_hz] {
            if {$a != $b} {set same 0}
        }
    }
    set dev [dict get $conditions dev]
    if {$same} {return $dev}
    set ghz [lmap f $freqs {format %g [expr {$f / 1e9}]}]
    return [format "%s_l%g_wf%g_nf%d_vds%g_%s_f%s" $dev [dict get $conditions l_um] \
        [dict get $conditions wf_um] [dict get $conditions nf] [dict get $conditions vds_v] \
        [join [dict keys [dict get $conditions corners]] -] [join $ghz -]]
}

# target densities, mA/um
proc ::wac::char::Grid {} {
    variable grid
    dict with grid {}
    set out {}
    for {set i 0} {$i < $points} {incr i} {
        lappend out [expr {$jmin * pow($jmax / $jmin, double($i) / ($points - 1))}]
    }
    return $out
}

# Three copies of the device take the gate voltage that the current-driven Xbias finds: Xy
# (rfmode=0, a source on every terminal) for the Y parameters, Xr (rfmode=1, with gate
# resistance) for fMAX and Xn (rfmode=0, behind a noiseless source) for NF. Xtop, at VGS_MAX,
# gives the largest current the sweep can reach. TARGETS, in mA/um, replaces the density grid.
proc ::wac::char::Deck {conditions corner {targets ""}} {
    variable f_ac
    variable sweep_factors
    dict with conditions {}
    set spec [dict get $corners $corner]
    lassign [::wac::kit::corner_lib mos [dict get $spec process]] libfile section
    set width [expr {$wf_um * $nf}]
    set inst "w=[Num $width]u l=[Num $l_um]u ng=$nf"
    set vgs_max [dict get [::wac::kit::device $dev] vgs_max_v]
    if {$targets eq ""} {set targets [Grid]}
    set targets [lmap j $targets {Num [expr {$j * $width * 1e-3}]}]
    set nfreq [llength $freqs_hz]

    # netlist and bias loop
    set deck [list \
        "* wac_char $dev at $corner ([dict get $spec process], [dict get $spec temp] C): $nf x [Num $wf_um] um, L [Num $l_um] um, VDS [Num $vds_v] V" \
        "* Written by wac_char (lib/wacsizer/char.tcl); data lines start with \"wac: \"." \
        ".lib $libfile $section" \
        ".temp [dict get $spec temp]" \
        "" \
        "* Bias: the current into nbias settles where the drain takes it all. The sweep ends at" \
        "* the model's VGS_MAX of [Num $vgs_max] V: a target above Xtop's drain current there is" \
        "* never asked of the loop. The table clamps the gate 0.4 V above VGS_MAX: a clamp at" \
        "* VGS_MAX stopped the operating point from converging near it (seen at 10 x 2 um)." \
        "Xbias dbias gbias 0 0 $dev $inst rfmode=0" \
        "Vbias dbias 0 dc [Num $vds_v]" \
        "Ibias 0 nbias dc 1u" \
        "Fbias nbias 0 Vbias -1" \
        "Rbias nbias 0 1e9" \
        "Ebias gbias 0 TABLE {V(nbias)} = (0,0) ([Num [expr {$vgs_max + 0.4}]],[Num [expr {$vgs_max + 0.4}]])" \
        ".nodeset v(nbias)=0.6" \
        "" \
        "* the drain current at VGS_MAX" \
        "Xtop dtop gtop 0 0 $dev $inst rfmode=0" \
        "Vgtop gtop 0 dc [Num $vgs_max]" \
        "Vdtop dtop 0 dc [Num $vds_v]" \
        "" \
        "* Y parameters, rfmode=0; one source driven at a time" \
        "Xy dy gy sy by $dev $inst rfmode=0" \
        "Vgy gy 0 dc 0 ac 0" \
        "Vdy dy 0 dc [Num $vds_v] ac 0" \
        "Vsy sy 0 dc 0 ac 0" \
        "Vby by 0 dc 0 ac 0" \
        "" \
        "* Y parameters with the kit's RF model (rfmode=1: gate and substrate resistances), for fMAX" \
        "Xr dr gr 0 0 $dev $inst rfmode=1" \
        "Vgr gr 0 dc 0 ac 0" \
        "Vdr dr 0 dc [Num $vds_v] ac 0" \
        "" \
        "* Noise: noiseless source resistance and reactance; the drain current comes out as v(out)" \
        "Xn dn gn 0 0 $dev $inst rfmode=0" \
        "Vsig sig 0 dc 0 ac 1" \
        "Rsig sig sx 1k noisy=0" \
        "Lsig sx gn 1n" \
        "Vdn dn 0 dc [Num $vds_v]" \
        "Hout out 0 Vdn 1" \
        "" \
        ".control" \
        "* a trailing 0 on each list: ngspice cannot index a vector of length 1" \
        "compose itargets values $targets 0" \
        "compose freqs values [join [lmap f $freqs_hz {Num $f}]] 0" \
        "let nj = [llength $targets]" \
        "let nfq = $nfreq" \
        "* registers: analysis plots are destroyed after each run, const keeps these" \
        "let reg = vector([expr {4 + 6 + [llength $sweep_factors]}])" \
        "op" \
        "let reg\[3\] = -i(vdtop)" \
        "setplot const" \
        "destroy all" \
        "let kj = 0" \
        "while kj < nj" \
        "  let itarget = itargets\[kj\]" \
        "  if itarget > reg\[3\]" \
        "    echo \"wac: top = \$&kj\"" \
        "    break" \
        "  end" \
        "  alter ibias dc = \$&itarget" \
        "  alter rbias = 1e9" \
        "  op" \
        "  let reg\[0\] = v(gbias)" \
        "  let reg\[1\] = -i(vbias)" \
        "  setplot const" \
        "  destroy all" \
        "  let vgs = reg\[0\]" \
        "  let idrain = reg\[1\]" \
        "  if vgs > [Num [expr {$vgs_max - 1e-4}]]" \
        "    echo \"wac: top = \$&kj\"" \
        "    break" \
        "  end" \
        "  echo \"wac: vgs\[\$&kj\] = \$&vgs\"" \
        "  echo \"wac: id\[\$&kj\] = \$&idrain\"" \
        "  * the bias loop, found, is parked (1 ohm: Xbias off) so later analyses converge at once" \
        "  alter rbias = 1" \
        "  alter vgy dc = \$&vgs" \
        "  alter vgr dc = \$&vgs" \
        "  alter vsig dc = \$&vgs" \
        "  op"]

    # operating-point figures
    foreach var {gm gds cgg cgsol cgdol} {
        lappend deck "  let v = @n.xy.n${dev}\[$var\]" "  echo \"wac: op_$var\[\$&kj\] = \$&v\""
    }
    lappend deck "  setplot const" "  destroy all"

    # Y parameters by driven terminal
    set runs {
        g {vgy vgr} {ygg vgy ydg vdy r11 vgr r21 vdr}
        d {vdy vdr} {ygd vgy ydd vdy ybd vby r12 vgr r22 vdr}
        b {vby}     {ygb vgy ydb vdy}
        s {vsy}     {ybs vby}
    }
    foreach {label sources reads} $runs {
        lappend deck "  * driven: $label"
        foreach source $sources {lappend deck "  alter $source acmag = 1"}
        lappend deck "  ac oct 1 [Num [lindex $f_ac 0]] [Num [lindex $f_ac 1]]"
        foreach {name source} $reads {
            lappend deck "  let t = -i($source)"
            foreach k {0 1} {
                lappend deck \
                    "  let v = real(t\[$k\])" "  echo \"wac: ${name}_re\[\$&kj,$k\] = \$&v\"" \
                    "  let v = imag(t\[$k\])" "  echo \"wac: ${name}_im\[\$&kj,$k\] = \$&v\""
            }
            # Cgg for the noise impedances
            if {$name eq "ygg"} {
                lappend deck "  let reg\[2\] = imag(t\[0\])/(2*pi*[Num [lindex $f_ac 0]])"
            }
        }
        lappend deck "  setplot const" "  destroy all"
        foreach source $sources {lappend deck "  alter $source acmag = 0"}
    }

    # Noise at each frequency: with a = 1/(w Cgg), the impedances (a,a) (a,2a) (a,3a) (2a,a)
    # solve the noise form in closed form for an estimate of the optimum, and (a/2,2a) and
    # (2a,3a) complete the six fit points. The Rs sweep then runs about that estimate.
    lappend deck \
        "  let cgg = reg\[2\]" \
        "  let kf = 0" \
        "  while kf < nfq" \
        "    let fr = freqs\[kf\]" \
        "    let om = 2*pi*fr" \
        "    let a = 1/(om*cgg)"
    set fit_points {{a a} {a 2*a} {a 3*a} {2*a a} {0.5*a 2*a} {2*a 3*a}}
    set p 0
    foreach point $fit_points {
        lassign $point r x
        lappend deck "    let rs = $r" "    let xs = $x"
        lappend deck {*}[NoisePoint $p]
        incr p
    }
    lappend deck \
        "    let n1 = reg\[4\]" "    let n2 = reg\[5\]" "    let n3 = reg\[6\]" "    let n4 = reg\[7\]" \
        "    let si = ((n3 - n2) - (n2 - n1))/(2*a*a)" \
        "    let ci = ((n2 - n1) - 3*si*a*a)/(2*a)" \
        "    let cr = ((n4 - n1) - 3*si*a*a)/(2*a)" \
        "    let sv = n1 - si*2*a*a - 2*cr*a - 2*ci*a" \
        "    let xo = -ci/si" \
        "    let ro = sqrt(abs(sv/si - xo*xo))" \
        "    echo \"wac: est_rsopt\[\$&kj,\$&kf\] = \$&ro\"" \
        "    echo \"wac: est_xsopt\[\$&kj,\$&kf\] = \$&xo\""
    foreach factor $sweep_factors {
        lappend deck "    let rs = [Num $factor]*ro" "    let xs = xo"
        lappend deck {*}[NoisePoint $p]
        incr p
    }
    lappend deck \
        "    let kf = kf + 1" \
        "  end" \
        "  let kj = kj + 1" \
        "end" \
        "echo \"wac: end = 1\"" \
        ".endc" \
        ".end"
    return "[join $deck \n]\n"
}

# noise point P at rs + j xs
proc ::wac::char::NoisePoint {p} {
    return [list \
        "    let lv = xs/om" \
        "    alter rsig = \$&rs" \
        "    alter lsig = \$&lv" \
        "    noise v(out) vsig lin 1 \$&fr \$&fr" \
        "    let v = inoise_spectrum" \
        "    let reg\[[expr {4 + $p}]\] = v*v" \
        "    echo \"wac: nz_r\[\$&kj,\$&kf,$p\] = \$&rs\"" \
        "    echo \"wac: nz_x\[\$&kj,\$&kf,$p\] = \$&xs\"" \
        "    echo \"wac: nz_in\[\$&kj,\$&kf,$p\] = \$&v\"" \
        "    setplot const" \
        "    destroy all"]
}

proc ::wac::char::Get {figures name label} {
    if {![dict exists $figures $name]} {
        Fail "$label: the run printed no $name"
    }
    return [dict get $figures $name]
}

proc ::wac::char::Table {conditions figures label} {
    variable f_ac
    variable slope_tolerance
    variable rsopt_tolerance
    variable sweep_factors
    dict with conditions {}
    set width [expr {$wf_um * $nf}]
    set targets [Grid]
    set npoints [llength $targets]

    # points below VGS_MAX
    if {[dict exists $figures top]} {
        set count [expr {int([dict get $figures top])}]
        if {$count < 5} {
            Fail "$label: the gate reaches VGS_MAX at [Num [lindex $targets $count]] mA/um, leaving $count points of the sweep"
        }
    } else {
        set count $npoints
    }
    set pi [expr {acos(-1.0)}]
    set w1 [expr {2.0 * $pi * [lindex $f_ac 0]}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        # check the settled density
        set id [Get $figures "id\[$k\]" $label]
        set j [expr {$id / $width * 1e3}]
        set target [lindex $targets $k]
        if {abs($j / $target - 1.0) > 0.01} {
            Fail "$label: point $k draws [Num $j] mA/um against [Num $target] asked; the bias loop did not settle"
        }

        # per-um figures at 1 GHz
        foreach name {ygg ydg r11 r21 ygd ydd ybd r12 r22 ygb ydb ybs} {
            foreach f {0 1} {
                set y($name,$f) [list [Get $figures "${name}_re\[$k,$f\]" $label] \
                                      [Get $figures "${name}_im\[$k,$f\]" $label]]
            }
        }
        set row [dict create j_ma_um $j vgs_v [Get $figures "vgs\[$k\]" $label]]
        set gm [lindex $y(ydg,0) 0]
        set cgg [expr {[lindex $y(ygg,0) 1] / $w1}]
        set cgd [expr {-[lindex $y(ygd,0) 1] / $w1}]
        set cgb [expr {-[lindex $y(ygb,0) 1] / $w1}]
        set cgs [expr {$cgg - $cgd - $cgb}]
        set csb [expr {-[lindex $y(ybs,0) 1] / $w1}]
        set cdb [expr {-[lindex $y(ybd,0) 1] / $w1}]
        set gds [lindex $y(ydd,0) 0]
        dict set row gm_ms_um [expr {$gm / $width * 1e3}]
        dict set row gmb_ms_um [expr {[lindex $y(ydb,0) 0] / $width * 1e3}]
        dict set row gds_ms_um [expr {$gds / $width * 1e3}]
        foreach {key value} [list cgg $cgg cgs $cgs cgd $cgd cgb $cgb csb $csb cdb $cdb] {
            dict set row ${key}_ff_um [expr {$value / $width * 1e15}]
        }

        # fT = f*|h21|, fMAX = f*sqrt(U) with Mason's U, at both frequencies
        set ft {}
        set fmax {}
        foreach f {0 1} {
            set freq [lindex $f_ac $f]
            lappend ft [expr {$freq * [Abs [Div $y(ydg,$f) $y(ygg,$f)]]}]
            lassign $y(r11,$f) g11
            lassign $y(r12,$f) g12
            lassign $y(r21,$f) g21
            lassign $y(r22,$f) g22
            set num [Abs [Sub $y(r21,$f) $y(r12,$f)]]
            set den [expr {4.0 * ($g11 * $g22 - $g12 * $g21)}]
            if {!($den > 0)} {
                Fail "$label: point $k, [Num $freq] Hz: Mason's U has a denominator at or below 0"
            }
            lappend fmax [expr {$freq * sqrt($num * $num / $den)}]
        }
        foreach name {ft fmax} {
            set values [set $name]
            if {abs([lindex $values 1] / [lindex $values 0] - 1.0) > $slope_tolerance} {
                Fail "$label: point $k ([Num $j] mA/um): $name reads [Num [lindex $values 0]] Hz at 1 GHz and [Num [lindex $values 1]] Hz at 2 GHz, not a 20 dB/decade roll-off"
            }
        }
        dict set row ft_ghz [expr {[lindex $ft 0] / 1e9}]
        dict set row fmax_ghz [expr {[lindex $fmax 0] / 1e9}]

        # operating-point gm, Cgg and fT
        set gm_op [Get $figures "op_gm\[$k\]" $label]
        set cgg_op [expr {[Get $figures "op_cgg\[$k\]" $label] + [Get $figures "op_cgsol\[$k\]" $label] + [Get $figures "op_cgdol\[$k\]" $label]}]
        dict set row gm_op_ms_um [expr {$gm_op / $width * 1e3}]
        dict set row cgg_op_ff_um [expr {$cgg_op / $width * 1e15}]
        dict set row ft_op_ghz [expr {$gm_op / (2.0 * $pi * $cgg_op) / 1e9}]

        # noise parameters at each frequency
        set noise [dict create]
        set nfit 6
        for {set f 0} {$f < [llength $freqs_hz]} {incr f} {
            set freq [lindex $freqs_hz $f]
            set where "$label: point $k ([Num $j] mA/um), [Num $freq] Hz"
            set points {}
            set sweep {}
            for {set p 0} {$p < $nfit + [llength $sweep_factors]} {incr p} {
                set r [Get $figures "nz_r\[$k,$f,$p\]" $label]
                set x [Get $figures "nz_x\[$k,$f,$p\]" $label]
                set in [Get $figures "nz_in\[$k,$f,$p\]" $label]
                if {[catch {::wac::noise::factor $in $r} factor]} {
                    Fail "$where: $factor"
                }
                if {$p < $nfit} {
                    lappend points [list $r $x $factor]
                } else {
                    lappend sweep [list $r [::wac::noise::nf_db $factor]]
                }
            }
            # fit and sweep must agree
            if {[catch {::wac::noise::fit $points} params]} {
                Fail "$where: $params"
            }
            set rsweep [SweepMinimum $sweep "$where: NF against Rs"]
            set rsopt [dict get $params rsopt]
            if {abs($rsweep / $rsopt - 1.0) > $rsopt_tolerance} {
                Fail "$where: RSOPT from the fit ([Num $rsopt] ohm) and from the NF-versus-Rs sweep ([Num $rsweep] ohm) differ by more than 10%"
            }
            dict set noise $f [dict create \
                nfmin_db [dict get $params nfmin_db] \
                rn_w [expr {[dict get $params rn] * $width}] \
                rsopt_w [expr {$rsopt * $width}] \
                xsopt_wf [expr {[dict get $params xsopt] * $width * $freq / 1e9}] \
                rsopt_sweep_w [expr {$rsweep * $width}] \
                fit_rms_db [dict get $params rms_db]]
        }
        dict set row noise $noise
        lappend rows $row
    }
    return $rows
}

proc ::wac::char::Abs {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc ::wac::char::Sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ::wac::char::Div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {Fail "division by a zero admittance"}
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# NF minimum over log Rs
proc ::wac::char::SweepMinimum {sweep label} {
    set xs [lmap point $sweep {expr {log10([lindex $point 0])}}]
    set ys [lmap point $sweep {lindex $point 1}]
    set pick [Extreme $xs $ys min $label {apply {{x} {format "%.4g ohm" [expr {pow(10.0, $x)}]}}}]
    return [expr {pow(10.0, [dict get $pick x])}]
}

# The grid extreme of YS over XS, refined by the parabola through it and its neighbours.
# An extreme on the first or last point fails, since the true one may lie outside (R5).
proc ::wac::char::Extreme {xs ys sense label {show ::wac::char::Num}} {
    set n [llength $xs]
    if {$n < 3 || [llength $ys] != $n} {
        Fail "$label: needs 3 or more points with one value each, got [llength $xs] and [llength $ys]"
    }
    foreach x $xs y $ys {
        if {![::wac::kit::IsFinite $x] || ![::wac::kit::IsFinite $y]} {
            Fail "$label: \"$x\" \"$y\" is not a pair of finite numbers"
        }
    }
    # doubles: Tcl divides integers as integers
    set xs [lmap x $xs {expr {double($x)}}]
    set ys [lmap y $ys {expr {double($y)}}]

    # check the sweep increases
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $xs $i] > [lindex $xs [expr {$i - 1}]])} {
            Fail "$label: the sweep does not increase at point $i"
        }
    }

    # extreme on the grid
    set best 0
    for {set i 1} {$i < $n} {incr i} {
        set y [lindex $ys $i]
        set y_best [lindex $ys $best]
        if {($sense eq "max" && $y > $y_best) || ($sense eq "min" && $y < $y_best)} {
            set best $i
        }
    }
    set word [expr {$sense eq "max" ? "maximum" : "minimum"}]
    if {$best == 0 || $best == $n - 1} {
        set end [expr {$best == 0 ? "first" : "last"}]
        Fail "$label: the $word lies on the sweep's $end point ([{*}$show [lindex $xs $best]]); widen the sweep"
    }
    lassign [lrange $xs [expr {$best - 1}] [expr {$best + 1}]] x0 x1 x2
    lassign [lrange $ys [expr {$best - 1}] [expr {$best + 1}]] y0 y1 y2
    # parabola through three points
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($d12 - $d01) / ($x2 - $x0)}]
    if {$curvature == 0.0} {
        set x $x1
        set y $y1
    } else {
        # vertex of y = y0 + d01 (x - x0) + c (x - x0)(x - x1)
        set x [expr {($x0 + $x1) / 2.0 - $d01 / (2.0 * $curvature)}]
        set x [expr {min(max($x, $x0), $x2)}]
        set y [expr {$y0 + $d01 * ($x - $x0) + $curvature * ($x - $x0) * ($x - $x1)}]
    }
    return [dict create x $x y $y index $best \
        from_first [expr {$x - [lindex $xs 0]}] to_last [expr {[lindex $xs end] - $x}]]
}

# Reads a summary that run wrote. Its errors name the file and no command, so that a caller
# can report them as its own.
proc ::wac::char::load {path} {
    if {[catch {
        set chan [open $path r]
        set text [read $chan]
        close $chan
        set data [json::json2dict $text]
    } message]} {
        return -code error -errorcode {WAC CHAR} "characterisation $path: cannot read: $message"
    }
    foreach key {conditions corners} {
        if {![dict exists $data $key]} {
            return -code error -errorcode {WAC CHAR} "characterisation $path: no \"$key\""
        }
    }
    return $data
}

# Interp's axis for the table ROWS at density J: the rows' log10 J and log10 of J itself.
# A J outside the rows fails, naming the corner LABEL but no command.
proc ::wac::char::density_axis {rows j label} {
    set low [dict get [lindex $rows 0] j_ma_um]
    set high [dict get [lindex $rows end] j_ma_um]
    if {!($j >= $low && $j <= $high)} {
        return -code error -errorcode {WAC CHAR} \
            "J [Num $j] mA/um lies outside the characterised [Num $low]-[Num $high] mA/um at $label"
    }
    return [list [lmap row $rows {expr {log10([dict get $row j_ma_um])}}] [expr {log10($j)}]]
}

# linear; XS must increase
proc ::wac::char::Interp {xs ys x} {
    set n [llength $xs]
    set x [expr {double($x)}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        Fail "interpolation at [Num $x] outside [Num [lindex $xs 0]]-[Num [lindex $xs end]]"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {$x <= [lindex $xs $i]} break
    }
    if {$i >= $n} {set i [expr {$n - 1}]}
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

proc ::wac::char::Picks {conditions rows label} {
    set logj [lmap row $rows {expr {log10([dict get $row j_ma_um])}}]
    set show {apply {{x} {format "%.3g mA/um" [expr {pow(10.0, $x)}]}}}
    set picks [dict create]

    # peak fT and fMAX
    foreach {name column sense} {ft ft_ghz max fmax fmax_ghz max} {
        set values [lmap row $rows {dict get $row $column}]
        set pick [Extreme $logj $values $sense "$label: peak $name" $show]
        dict set picks $name [PickAt $rows $logj $pick $column]
    }

    # minimum NF at each frequency
    set freqs [dict get $conditions freqs_hz]
    for {set f 0} {$f < [llength $freqs]} {incr f} {
        set values [lmap row $rows {dict get $row noise $f nfmin_db}]
        set pick [Extreme $logj $values min "$label: minimum NF at [Num [lindex $freqs $f]] Hz" $show]
        set at [PickAt $rows $logj $pick nfmin]
        foreach key {rn_w rsopt_w xsopt_wf} {
            dict set at $key [Interp $logj [lmap row $rows {dict get $row noise $f $key}] [dict get $pick x]]
        }
        dict set at f_hz [lindex $freqs $f]
        dict set picks nf,$f $at
    }
    return $picks
}

proc ::wac::char::PickAt {rows logj pick column} {
    set x [dict get $pick x]
    set out [dict create j_ma_um [expr {pow(10.0, $x)}] value [dict get $pick y] \
        from_first_dec [dict get $pick from_first] to_last_dec [dict get $pick to_last] \
        j_first [dict get [lindex $rows 0] j_ma_um] j_last [dict get [lindex $rows end] j_ma_um]]
    foreach key {vgs_v gm_ms_um cgs_ff_um cgd_ff_um csb_ff_um cdb_ff_um} {
        dict set out $key [Interp $logj [lmap row $rows {dict get $row $key}] $x]
    }
    return $out
}

# The run folders go into a scratch folder under -out, removed only once the whole run has
# succeeded, so that a failed run leaves its decks and logs to read.
proc ::wac::char::run {args} {
    set opts [Options $args]
    set conditions [Conditions $opts]
    set stem [Stem $conditions]
    set out [dict get $opts -out]
    file mkdir $out
    set scratch [::wac::spice::scratch $out]

    # one deck a corner
    set jobs {}
    foreach corner [dict keys [dict get $conditions corners]] {
        set dir [::wac::spice::rundir [file join $scratch ${stem}_$corner]]
        set chan [open [file join $dir char.sp] w]
        puts -nonewline $chan [Deck $conditions $corner]
        close $chan
        lappend jobs [list $dir char.sp]
    }
    set start [clock milliseconds]
    set runs [::wac::spice::run $jobs]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    # table and picks per corner
    set result [dict create conditions $conditions stem $stem wall_s $wall corners {}]
    foreach corner [dict keys [dict get $conditions corners]] run $runs {
        set label "$corner ([dict get $run dir])"
        if {[dict get $run status] != 0} {
            Fail "$label: ngspice exits with status [dict get $run status]; see [file join [dict get $run dir] ngspice.out]"
        }
        set figures [::wac::spice::parse [dict get $run output] [dict get $run errors] "wac_char $label"]
        set rows [Table $conditions $figures $label]
        set picks [Picks $conditions $rows $corner]
        dict set result corners $corner [dict create rows $rows picks $picks \
            cpu_s [dict get $run cpu_s] wall_s [dict get $run wall_s]]
    }

    # tables, plots and summary
    foreach corner [dict keys [dict get $result corners]] {
        set data [dict get $result corners $corner]
        set csv [file join $out ${stem}_$corner.csv]
        set svg [file join $out ${stem}_$corner.svg]
        WriteCsv $csv $conditions [dict get $data rows]
        WriteSvg $svg $conditions $corner [dict get $data rows] [dict get $data picks]
        dict set result corners $corner csv $csv
        dict set result corners $corner svg $svg
    }
    set json [file join $out $stem.json]
    WriteJson $json $result
    dict set result json $json
    file delete -force $scratch
    return $result
}

proc ::wac::char::Report {result} {
    variable paper
    set conditions [dict get $result conditions]
    set freqs [dict get $conditions freqs_hz]

    # run heading
    set lines {}
    lappend lines [format "wac_char %s, %d x %g um, L %g um, VDS %g V, VSB 0; fT, capacitances and noise with the kit's default model (rfmode=0, whose only gate resistance is RINT's), fMAX with rfmode=1" \
        [dict get $conditions dev] [dict get $conditions nf] [dict get $conditions wf_um] \
        [dict get $conditions l_um] [dict get $conditions vds_v]]
    lappend lines "Beside each, the 90 nm figure of Algorithmic Design of CMOS LNAs and PAs for 60-GHz Radio (section II-A), for comparison only."

    # one block a corner
    foreach corner [dict keys [dict get $result corners]] {
        set data [dict get $result corners $corner]
        set spec [dict get $conditions corners $corner]
        set rows [dict get $data rows]
        set picks [dict get $data picks]
        set cpu [dict get $data cpu_s]
        set cpu [expr {$cpu eq "" ? "CPU time not read" : [format "%.1f s CPU" $cpu]}]
        lappend lines "" [format "%s (%s, %s C): sweep %.3f-%.3f mA/um, %d points%s; ngspice %s, %.1f s wall" \
            $corner [dict get $spec process] [dict get $spec temp] \
            [dict get [lindex $rows 0] j_ma_um] [dict get [lindex $rows end] j_ma_um] [llength $rows] \
            [expr {[llength $rows] < [llength [Grid]] ? ", ends where the gate reaches VGS_MAX" : ""}] \
            $cpu [dict get $data wall_s]]

        # picks beside the paper
        lappend lines [format "  %-24s %8s %13s %9s %9s %9s %9s  %s" density "J mA/um" "ends (dec)" "gm mS/um" "Cgs fF/um" "Cgd fF/um" "Csb fF/um" "paper J"]
        set entries [list \
            [format "peak fT %.1f GHz" [dict get $picks ft value]] [dict get $picks ft] [dict get $paper jpk_ft] \
            [format "peak fMAX %.1f GHz" [dict get $picks fmax value]] [dict get $picks fmax] [dict get $paper jpk_fmax]]
        for {set f 0} {$f < [llength $freqs]} {incr f} {
            set at [dict get $picks nf,$f]
            lappend entries [format "NFmin %.2f dB @ %g GHz" [dict get $at value] [expr {[lindex $freqs $f] / 1e9}]] $at [dict get $paper jopt]
        }
        foreach {label pick paper_j} $entries {
            lappend lines [format "  %-24s %8.3f %6.2f/%-6.2f %9.3f %9.3f %9.3f %9.3f  %s" $label \
                [dict get $pick j_ma_um] [dict get $pick from_first_dec] [dict get $pick to_last_dec] \
                [dict get $pick gm_ms_um] [dict get $pick cgs_ff_um] [dict get $pick cgd_ff_um] \
                [dict get $pick csb_ff_um] $paper_j]
        }
        lappend lines [format "  %-24s %8s %13s %9.1f %9.1f %9.1f %9.1f" "paper 90 nm" "" "" \
            [dict get $paper gm] [dict get $paper cgs] [dict get $paper cgd] [dict get $paper csb]]

        # noise parameters at J_OPT
        for {set f 0} {$f < [llength $freqs]} {incr f} {
            set at [dict get $picks nf,$f]
            lappend lines [format "  at J_OPT, %g GHz: Rn*W %.0f ohm*um (paper %s), RSOPT*W %.0f ohm*um (paper %s), XSOPT*W*f %.0f ohm*um*GHz (paper %s)" \
                [expr {[lindex $freqs $f] / 1e9}] [dict get $at rn_w] [dict get $paper rn_w] \
                [dict get $at rsopt_w] [dict get $paper rsopt_w] [dict get $at xsopt_wf] [dict get $paper xsopt_wf]]
        }
        lappend lines "  table [dict get $data csv], plot [dict get $data svg]"
    }

    # summary line
    set count [dict size [dict get $result corners]]
    set corners [expr {$count == 1 ? "1 corner" : "$count corners side by side"}]
    lappend lines "" "summary [dict get $result json]; [format %.1f [dict get $result wall_s]] s wall for $corners"
    return [join $lines \n]
}
