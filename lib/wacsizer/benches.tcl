# wacsizer: values.spice, the bench values that follow a core's sizing, and the benches' parasitics
#
# The inductor Q is not among them: the specification fixes Q = 10 in network.spice for every
# bench the sign-off runs. The tran bench's step window is written here too, six times the
# slowest bias time constant, which keeps the start-up runs short (N5), and at most the
# specification's t_en limit (R22).

package require Tcl 8.6
package provide wacsizer::benches 0.1

foreach module {kit char} {
    if {[info commands ::wac::${module}::*] eq ""} {
        source [file join [file dirname [info script]] $module.tcl]
    }
}

namespace eval ::wac::benches {
    namespace export write_values
    # bench key, parameter, unit
    variable values {
        f0_hz    f0    Hz
        lg_h     lg    H
        ls_h     ls    H
        ld_h     ld    H
        rg_ohm   rg    ohm
        ibias_a  ibias A
    }

    # Tran step window. Six taus: G1 takes about one to charge to M1's threshold before the core
    # conducts, and the core needs five more to settle.
    variable window_taus 6
    variable window_grain 10e-9
    variable t_en_figure tran.t_en_us
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # Each time constant takes every part at its own worst corner at once: rppd at res_wcs and
    # 125 C, cmim at cap_wcs, the pmos switch at ss, 125 C and 1.14 V (its kit fact), and the
    # least gm and the most Cgg of the characterisation's corners.
    variable worst_res wcs
    variable worst_temp_c 125.0

    # bench parasitics in network.spice
    variable network [file join $root benches lna_core network.spice]
    variable parasitic_params {c_pad c_pad c_ind c_end}
}

# The pad and inductor-end capacitances, in F, from the .param lines of network.spice. wac_lna
# sizes on these so that its network is the one the sign-off benches simulate; a value must be
# a plain number with at most an SI suffix, set once, or the read fails.
proc ::wac::benches::parasitics {{path ""}} {
    variable network
    variable parasitic_params
    if {$path eq ""} {
        set path $network
    }
    if {[catch {open $path r} chan]} {
        return -code error -errorcode {WAC BENCHES} "bench network $path: can't be read"
    }
    set text [read $chan]
    close $chan

    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $rest] {
            set name [string tolower $name]
            if {![dict exists $parasitic_params $name]} {
                continue
            }
            set key [dict get $parasitic_params $name]
            if {[dict exists $found $key]} {
                return -code error -errorcode {WAC BENCHES} "bench network $path: $name is set twice"
            }
            if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?$} $value -> number suffix]
                    || $number <= 0} {
                return -code error -errorcode {WAC BENCHES} "bench network $path: $name = \"$value\" is not a number above 0"
            }
            set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
            dict set found $key [expr {$number * $factor}]
        }
    }

    foreach {name key} $parasitic_params {
        if {![dict exists $found $key]} {
            return -code error -errorcode {WAC BENCHES} "bench network $path: no .param $name"
        }
    }
    return [dict create c_pad [dict get $found c_pad] c_end [dict get $found c_end]]
}

proc ::wac::benches::Fail {sizing message} {
    return -level 2 -code error -errorcode {WAC BENCHES} "sizing of [dict get $sizing name]: $message"
}

# With NAME empty, the one device of TYPE with pin PIN on NET; PIN any takes a pin of
# either end.
proc ::wac::benches::Device {sizing name {type ""} {pin ""} {net ""}} {
    set found {}
    foreach device [dict get $sizing devices] {
        if {$name ne ""} {
            if {[dict get $device name] eq $name} {lappend found $device}
        } elseif {[dict get $device type] eq $type} {
            set pins [dict get $device pins]
            if {$pin eq "any" ? $net in [dict values $pins]
                    : [dict exists $pins $pin] && [dict get $pins $pin] eq $net} {
                lappend found $device
            }
        }
    }
    if {[llength $found] != 1} {
        set what [expr {$name ne "" ? "device $name" : "$type with [expr {$pin eq "any" ? "a pin" : $pin}] on $net"}]
        Fail $sizing "[expr {[llength $found] ? "more than one" : "no"}] $what"
    }
    return [lindex $found 0]
}

# gate width, um
proc ::wac::benches::Width {device} {
    expr {[dict get $device wf_um] * [dict get $device nf]}
}

# MIM on NET at cap_wcs
proc ::wac::benches::NetCaps {sizing net} {
    set total 0.0
    set names {}
    foreach device [dict get $sizing devices] {
        if {[dict get $device type] ne "cap_cmim"} continue
        if {$net ni [dict values [dict get $device pins]]} continue
        set w [dict get $device w_um]
        set l [dict get $device l_um]
        set c [expr {$w * $l * [::wac::kit::fact mim_carea_f_um2] +
                     2 * ($w + $l) * [::wac::kit::fact mim_cperim_f_um]}]
        set total [expr {$total + $c * [::wac::kit::fact mim_scale_wcs]}]
        lappend names [dict get $device name]
    }
    return [list $total $names]
}

# SENSE of KEY over corners
proc ::wac::benches::CharAt {sizing char key j sense} {
    set values {}
    dict for {corner data} [dict get $char corners] {
        set rows [dict get $data table]
        if {[catch {::wac::char::density_axis $rows $j $corner} axis]} {
            Fail $sizing "$key: $axis"
        }
        lassign $axis logj x
        lappend values [::wac::char::Interp $logj [lmap row $rows {dict get $row $key}] $x]
    }
    if {$values eq ""} {Fail $sizing "the characterisation has no corners"}
    return [tcl::mathfunc::$sense {*}$values]
}

# most Cgg over corners, F
proc ::wac::benches::GateCap {sizing char device current} {
    set w [Width $device]
    expr {[CharAt $sizing $char cgg_ff_um [expr {$current * 1e3 / $w}] max] * 1e-15 * $w}
}

# least gm over corners, S
proc ::wac::benches::Gm {sizing char device current} {
    set w [Width $device]
    expr {[CharAt $sizing $char gm_ms_um [expr {$current * 1e3 / $w}] min] * 1e-3 * $w}
}

proc ::wac::benches::bias_time_constants {sizing char} {
    variable worst_res
    variable worst_temp_c
    set m1 [Device $sizing M1]
    set m2 [Device $sizing M2]
    set m3 [Device $sizing M3]
    set m4 [Device $sizing M4]
    set ibias [dict get $sizing bench ibias_a]
    set i1 [expr {$ibias * [Width $m1] / [Width $m3]}]
    set gm3 [Gm $sizing $char $m3 $ibias]
    set taus {}

    # gate: RB and 1/gm3
    set gate [dict get $m1 pins g]
    set rb [Device $sizing "" rppd any $gate]
    set r_rb [::wac::kit::rppd_ohm [dict get $rb w_um] [dict get $rb l_um] \
        [expr {[dict exists $rb b] ? [dict get $rb b] : 0}] $worst_res $worst_temp_c]
    set mirror [dict get $rb pins [expr {[dict get $rb pins m] eq $gate ? "p" : "m"}]]
    lassign [NetCaps $sizing $gate] c names
    set c [expr {$c + [GateCap $sizing $char $m1 $i1]}]
    set r [expr {$r_rb + 1.0 / $gm3}]
    lappend taus [dict create name gate net $gate r_ohm $r c_f $c tau_s [expr {$r * $c}] \
        about "[dict get $rb name] and 1/gm of [dict get $m3 name] with [join $names {, }] and [dict get $m1 name]'s gate"]

    # mirror node: 1/gm3
    if {[dict get $m3 pins g] ne $mirror} {
        Fail $sizing "the gate of [dict get $m3 name] is not on $mirror, the far end of [dict get $rb name]"
    }
    lassign [NetCaps $sizing $mirror] c names
    set c [expr {$c + [GateCap $sizing $char $m3 $ibias]}]
    lappend taus [dict create name mirror net $mirror r_ohm [expr {1.0 / $gm3}] c_f $c \
        tau_s [expr {$c / $gm3}] about "1/gm of [dict get $m3 name] with [join $names {, }] and its gate"]

    # cascode gate: switch on-resistance
    set cascode [dict get $m2 pins g]
    set switch [Device $sizing "" sg13_lv_pmos d $cascode]
    set r [expr {[::wac::kit::fact pmos_ron_ohm_um] / [Width $switch]}]
    lassign [NetCaps $sizing $cascode] c names
    foreach {device current} [list $m2 $i1 $m4 $ibias] {
        if {[dict get $device pins g] ne $cascode} {
            Fail $sizing "the gate of [dict get $device name] is not on $cascode"
        }
        set c [expr {$c + [GateCap $sizing $char $device $current]}]
    }
    lappend taus [dict create name cascode net $cascode r_ohm $r c_f $c tau_s [expr {$r * $c}] \
        about "[dict get $switch name] on with [join $names {, }] and the gates of [dict get $m2 name] and [dict get $m4 name]"]
    return $taus
}

# rounded up, at most LIMIT
proc ::wac::benches::step_window {taus limit} {
    variable window_taus
    variable window_grain
    set slowest [tcl::mathfunc::max {*}[lmap tau $taus {dict get $tau tau_s}]]
    set window [expr {ceil($window_taus * $slowest / $window_grain - 1e-9) * $window_grain}]
    return [expr {min($window, $limit)}]
}

# t_en row's max, in s
proc ::wac::benches::t_en_limit {path} {
    variable t_en_figure
    if {[catch {::wac::kit::spec_row $path figure $t_en_figure} row]} {
        return -code error -errorcode {WAC BENCHES} $row
    }
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set max [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$unit ne "us"} {
        return -code error -errorcode {WAC BENCHES} "limits file $path: the $t_en_figure row's unit is \"$unit\", not \"us\""
    }
    if {![::wac::kit::IsFinite $max] || $max <= 0} {
        return -code error -errorcode {WAC BENCHES} "limits file $path: the $t_en_figure row's max \"$max\" is not a number above 0"
    }
    return [expr {$max * 1e-6}]
}

proc ::wac::benches::write_values {sizing outdir char {limits ""}} {
    variable values
    variable root
    if {$limits eq ""} {
        set limits [file join $root signoff [dict get $sizing name].limits.toml]
    }
    if {![dict exists $sizing bench]} {
        return -code error -errorcode {WAC BENCHES} "sizing of [dict get $sizing name]: no \"bench\" values"
    }

    # sizing values
    set bench [dict get $sizing bench]
    set lines [list \
        "* values.spice: generated by wacsizer (lib/wacsizer/benches.tcl) from designs/[dict get $sizing name]/sizing.json." \
        "* Do not edit: run make benches. The benches include it before network.spice."]
    foreach {key param unit} $values {
        if {![dict exists $bench $key]} {
            return -code error -errorcode {WAC BENCHES} "sizing of [dict get $sizing name]: bench value \"$key\" is missing"
        }
        set value [dict get $bench $key]
        if {![string is double -strict $value] || $value <= 0} {
            return -code error -errorcode {WAC BENCHES} "sizing of [dict get $sizing name]: bench value \"$key\" = \"$value\" is not a number above 0"
        }
        lappend lines "* $param in $unit" [format ".param %s = %.6g" $param $value]
    }

    # bias time constants
    set taus [bias_time_constants $sizing [::wac::char::load $char]]
    lappend lines \
        "* Bias time constants at the worst of the corners for each part (rppd at res_wcs and 125 C," \
        "* cmim at cap_wcs, the pmos switch at ss, 125 C and 1.14 V, gm and Cgg at the worst corner" \
        "* of char/[file tail $char]); scripts/t_en.py prints them beside t_en"
    foreach tau $taus {
        lappend lines [format "* tau_%s in s: %s, %.3g kohm and %.3g pF on %s" [dict get $tau name] \
            [dict get $tau about] [expr {[dict get $tau r_ohm] / 1e3}] [expr {[dict get $tau c_f] * 1e12}] \
            [dict get $tau net]] [format ".param tau_%s = %.4g" [dict get $tau name] [dict get $tau tau_s]]
    }

    # t_en cap and step window
    set limit [t_en_limit $limits]
    lappend lines \
        "* t_en_max in s: the specification's t_en limit, from [file tail $limits]; the step window's cap" \
        [format ".param t_en_max = %.6g" $limit] \
        "* t_window in s: the tran bench's step window, six of the slowest above rounded up to 10 ns, at most t_en_max" \
        [format ".param t_window = %.6g" [step_window $taus $limit]]

    # write values.spice
    file mkdir $outdir
    set path [file join $outdir values.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
