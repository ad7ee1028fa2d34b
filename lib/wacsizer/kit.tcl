# wacsizer: the IHP SG13G2 kit facts that wacsizer uses, each with its source
#   [PS] SG13G2 Process Specification, Rev. 1.2 (2023-12-20), IHP
#   [LR] SG13G2 Layout Rules, Rev. 0.4 (2024-12-19), IHP
#   [PC] the kit's KLayout PCell of sg13_lv_nmos (class nmos, sg13g2_pycell_lib, genLayout)
#   [Y]  Yao et al., Algorithmic Design of CMOS LNAs and PAs for 60-GHz Radio, IEEE JSSC 2007

package require Tcl 8.6
package provide wacsizer::kit 0.1

namespace eval ::wac::kit {
    namespace export fact corner_lib rg_eq1 require_kit

    # the only kit known
    variable kit ihp-sg13g2

    variable facts [dict create]

    # RSNRSIL (gate poly), [PS] 2.7
    dict set facts rgsq_ohm_sq 7.0

    # RCM1NPLY (gate contact), [PS] 2.14
    dict set facts rcont_ohm 15.0

    # Gat.a1, [LR] 5.8; [PC] nmos_minL
    dict set facts lmin_lv_nmos_um 0.13

    # l_access of equation (1), the poly between Activ and the gate contact: [PC] draws 0.18 um
    # end caps (Gat.c, [LR] 5.8) and no contact (tests/kit.test, kit-fact-4), so the contact
    # sits on a poly head at the cap's end, which meets Cnt.e's 0.14 um ([LR] 5.14).
    dict set facts gate_laccess_um 0.18

    # One gate contact a finger, on one side, which our layout must draw: at [PC]'s 0.51 um
    # pitch (l_g + 2 Cnt.f + Cnt.a) a one-contact head, Cnt.a + 2 Cnt.d = 0.30 um, clears the
    # next by 0.21 um (Gat.b 0.18 um), and two contacts would need 0.64 um ([LR] 5.8, 5.14).
    dict set facts gate_ncont_per_finger 1

    # cap_cmim, capacitors_mod.lib at cap_typ
    dict set facts mim_carea_f_um2 1.5e-15
    dict set facts mim_cperim_f_um 40e-18
    dict set facts mim_rseries_ohm 0.055
    dict set facts mim_scale_wcs 1.1

    # Add the bottom plate (Metal5) to substrate to a MIM: cap_cmim leaves it out. Metal5 over
    # pwell, nominal variant of libs.tech/magic/ihp-sg13g2-extract.tech; a 30 um square has 9.7 fF.
    dict set facts mim_bottom_area_f_um2 7.136e-18
    dict set facts mim_bottom_perim_f_um 27.527e-18

    # No external source or drain resistance: the nmos card of sg13g2_moslv_parm.lib sets RSH
    # and RSHD to 0, and its RSW1 acts inside the drain current, which the characterised gm carries.
    dict set facts nmos_rs_ohm_um 0.0

    # rppd: resistors_mod.lib, cornerRES.lib
    dict set facts rppd_rsh_ohm_sq {typ 260.0 bcs 234.0 wcs 286.0}
    dict set facts rppd_dw_um 0.006
    dict set facts rppd_kappa 1.85
    dict set facts rppd_ps_um 0.18
    dict set facts rppd_tc1 170e-6
    dict set facts rppd_tc2 0.4e-6

    # sg13_lv_pmos on-resistance times width at L = 0.13 um, |VGS| 1.14 V, |VDS| 10 mV, mos_ss and
    # 125 C: the least supply, slowest process and hottest temperature of the specification's
    # corners at once. An ngspice .op gives 1307.6 ohm at W = 2 um (tests/kit.test, kit-pmos-1).
    dict set facts pmos_ron_ohm_um 2615.0

    # sg13_lv_nmos mismatch (sg13g2_moslv_mismatch.lib): one sigma of VT and of the mobility
    # factor for a device of W*L = 1 um^2, each scaling as 1/sqrt(W*L), and of L and W, which
    # do not scale with area
    dict set facts nmos_mismatch_vt_v 0.0039
    dict set facts nmos_mismatch_u 0.005
    dict set facts nmos_mismatch_dl_um 0.002
    dict set facts nmos_mismatch_dw_um 0.004

    # corner libraries and .LIB sections
    variable corners [dict create \
        mos [dict create file cornerMOSlv.lib sections {tt mos_tt ff mos_ff ss mos_ss}] \
        cap [dict create file cornerCAP.lib   sections {typ cap_typ bcs cap_bcs wcs cap_wcs}] \
        res [dict create file cornerRES.lib   sections {typ res_typ bcs res_bcs wcs res_wcs}]]
}

proc ::wac::kit::require_kit {name} {
    variable kit
    if {$name ne $kit} {
        return -code error -errorcode {WAC KIT} \
            "unknown kit \"$name\": wacsizer knows only $kit"
    }
    return $name
}

proc ::wac::kit::Lookup {dictionary key what} {
    if {![dict exists $dictionary $key]} {
        return -level 2 -code error -errorcode {WAC KIT} \
            "unknown $what \"$key\": expected one of [join [dict keys $dictionary] {, }]"
    }
    return [dict get $dictionary $key]
}

proc ::wac::kit::fact {key} {
    variable facts
    return [Lookup $facts $key "kit fact"]
}

proc ::wac::kit::corner_lib {kind corner} {
    variable corners
    if {![dict exists $corners $kind]} {
        return -code error -errorcode {WAC KIT} \
            "unknown model kind \"$kind\": expected one of [join [dict keys $corners] {, }]"
    }
    set sections [dict get $corners $kind sections]
    if {![dict exists $sections $corner]} {
        return -code error -errorcode {WAC KIT} \
            "unknown $kind corner \"$corner\": expected one of [join [dict keys $sections] {, }]"
    }
    return [list [dict get $corners $kind file] [dict get $sections $corner]]
}

# Use this, not string is double alone: Tcl reads "Inf", "NaN" and 1e400 as doubles.
proc ::wac::kit::IsFinite {value} {
    if {![string is double -strict $value]} {return 0}
    # Inf and NaN fail here
    if {[catch {expr {$value * 0.0}} zero]} {return 0}
    return [expr {$zero == 0.0}]
}

proc ::wac::kit::Options {command arguments defaults usage} {
    if {[llength $arguments] % 2} {
        return -code error -errorcode {WAC OPTIONS} "$command: options come in pairs: $usage"
    }
    set opts $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return -code error -errorcode {WAC OPTIONS} \
                "$command: unknown option \"$key\": expected one of [join [dict keys $defaults] {, }]"
        }
        dict set opts $key $value
    }
    return $opts
}

proc ::wac::kit::CheckRange {command option value low high unit} {
    if {![IsFinite $value] || $value < $low || $value > $high} {
        return -code error -errorcode {WAC OPTIONS} \
            "$command: $option \"$value\" is outside [string trim "$low-$high $unit"]"
    }
}

proc ::wac::kit::CheckNumber {option value sense} {
    if {![IsFinite $value]} {
        return -code error -errorcode {WAC KIT} "$option \"$value\" is not a finite number"
    }
    if {$sense eq "positive" && !($value > 0)} {
        return -code error -errorcode {WAC KIT} "$option $value must be above 0"
    }
    if {$sense eq "nonnegative" && $value < 0} {
        return -code error -errorcode {WAC KIT} "$option $value must be 0 or above"
    }
}

# Decimal digits only: Tcl would read 010 as octal 8 and 0x10 as 16.
proc ::wac::kit::CheckCount {option value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        return -code error -errorcode {WAC KIT} \
            "$option \"$value\" must be a whole number of 1 or more"
    }
}

# Gate resistance of equation (1) of [Y], section III, gate contacted on one side:
#   RG = Rgsq*Wf/(3*Nf*lg) + Rcont/(Ncont*Nf) + Rgsq*laccess/(Nf*lg), lengths in um
proc ::wac::kit::rg_eq1 {args} {
    # options over the kit's defaults
    set opts [dict create -ncont [fact gate_ncont_per_finger] -laccess [fact gate_laccess_um]]
    if {[llength $args] % 2} {
        return -code error -errorcode {WAC KIT} \
            "rg_eq1: options come in pairs: -wf UM -nf N -lg UM ?-ncont N? ?-laccess UM?"
    }
    foreach {key value} $args {
        if {$key ni {-wf -nf -lg -ncont -laccess}} {
            return -code error -errorcode {WAC KIT} \
                "rg_eq1: unknown option \"$key\": expected -wf, -nf, -lg, -ncont or -laccess"
        }
        dict set opts $key $value
    }
    foreach key {-wf -nf -lg} {
        if {![dict exists $opts $key]} {
            return -code error -errorcode {WAC KIT} "rg_eq1: option $key is missing"
        }
    }
    set wf [dict get $opts -wf]
    set nf [dict get $opts -nf]
    set lg [dict get $opts -lg]
    set ncont [dict get $opts -ncont]
    set laccess [dict get $opts -laccess]
    CheckNumber "rg_eq1: -wf" $wf positive
    CheckCount "rg_eq1: -nf" $nf
    CheckNumber "rg_eq1: -lg" $lg positive
    CheckCount "rg_eq1: -ncont" $ncont
    CheckNumber "rg_eq1: -laccess" $laccess nonnegative
    # finger, contact and access terms
    set rsq [fact rgsq_ohm_sq]
    set rcont [fact rcont_ohm]
    set r_finger [expr {$rsq * $wf / (3.0 * $nf * $lg)}]
    set r_contact [expr {$rcont / double($ncont * $nf)}]
    set r_access [expr {$rsq * $laccess / ($nf * $lg)}]
    return [expr {$r_finger + $r_contact + $r_access}]
}

# The kit's rppd model, R = rsh leff / weff (1 + tc1 dT + tc2 dT^2) about 27 C, without its
# contact ends: within 0.2% of an ngspice .op at 0.5 x 20 um (tests/kit.test, kit-rppd-4).
proc ::wac::kit::rppd_ohm {w_um l_um b res temp_c} {
    CheckNumber "rppd_ohm: width" $w_um positive
    CheckNumber "rppd_ohm: length" $l_um positive
    CheckNumber "rppd_ohm: bends" $b nonnegative
    CheckNumber "rppd_ohm: temperature" $temp_c any
    set rsh [Lookup [fact rppd_rsh_ohm_sq] $res "res corner"]
    set weff [expr {$w_um + [fact rppd_dw_um]}]
    set leff [expr {($b + 1) * $l_um + (2 * $weff / [fact rppd_kappa] + [fact rppd_ps_um]) * $b}]
    set dt [expr {$temp_c - 27.0}]
    return [expr {$rsh * $leff / $weff * (1 + [fact rppd_tc1] * $dt + [fact rppd_tc2] * $dt * $dt)}]
}

# Devices wac_char characterises, with its option limits: below wmin (0.15 um) the subcircuit
# of sg13g2_moslv_mod.lib clamps its diffusion areas; VGS_MAX and VDS_MAX of sg13g2_moslv_parm.lib.
namespace eval ::wac::kit {
    variable devices [dict create \
        sg13_lv_nmos [dict create lmin_um [dict get $facts lmin_lv_nmos_um] wmin_um 0.15 \
                          vgs_max_v 1.6 vds_max_v 1.6]]
}

proc ::wac::kit::name {} {
    variable kit
    return $kit
}

proc ::wac::kit::devices {} {
    variable devices
    return [dict keys $devices]
}

proc ::wac::kit::device {name} {
    variable devices
    return [Lookup $devices $name device]
}

# A reader for the limits file's flat TOML only: a line in a [[KIND]] table that is not a
# string, number, boolean or one-line array fails rather than being skipped.
proc ::wac::kit::limits_tables {path kind} {
    if {![file isfile $path]} {
        return -code error -errorcode {WAC KIT} "limits file $path: no such file"
    }
    set in [open $path r]
    set lines [split [read $in] \n]
    close $in
    set rows {}
    set inside 0
    set current [dict create]
    set lineno 0
    # "[end]" closes the last table
    foreach line [concat $lines [list {[end]}]] {
        incr lineno
        set line [string trim [regsub {\s+#.*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {lappend rows [dict replace $current _line $lineno]}
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {[regexp {^([a-z_]+)\s*=\s*"([^"]*)"$} $line -> key value] ||
            ([regexp {^([a-z_]+)\s*=\s*(\S+)$} $line -> key value] && ([IsFinite $value] || $value in {true false})) ||
            [regexp {^([a-z_]+)\s*=\s*(\[.*\])$} $line -> key value]} {
            dict set current $key $value
            continue
        }
        return -code error -errorcode {WAC KIT} \
            "limits file $path, line $lineno: cannot read \"$line\" in a $kind table"
    }
    return $rows
}

# the one spec row whose KEY is VALUE
proc ::wac::kit::spec_row {path key value} {
    set found [lmap row [limits_tables $path spec] {
        expr {[dict exists $row $key] && [dict get $row $key] eq $value ? $row : [continue]}
    }]
    if {[llength $found] != 1} {
        return -code error -errorcode {WAC KIT} \
            "limits file $path: [expr {[llength $found] ? "more than one" : "no"}] spec row of $value"
    }
    return [lindex $found 0]
}

proc ::wac::kit::limits_corners {path} {
    set corners [dict create]
    foreach row [limits_tables $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $row $key]} {
                return -code error -errorcode {WAC KIT} \
                    "limits file $path: the corner table before line [dict get $row _line] has no $key"
            }
        }
        dict set corners [dict get $row name] [dict remove $row name _line]
    }
    if {[dict size $corners] == 0} {
        return -code error -errorcode {WAC KIT} "limits file $path: no \[\[corner\]\] tables"
    }
    return $corners
}
