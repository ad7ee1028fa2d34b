# wacsizer: the facts of the IHP SG13G2 kit that wacsizer uses, each with its source.
# Documents cited:
#   [PS] SG13G2 Process Specification, Rev. 1.2 (2023-12-20), IHP.
#   [LR] SG13G2 Layout Rules, Rev. 0.4 (2024-12-19), IHP.
#   [PC] the kit's KLayout PCell of sg13_lv_nmos (class nmos, sg13g2_pycell_lib, genLayout).
#   [Y]  Yao et al., Algorithmic Design of CMOS LNAs and PAs for 60-GHz Radio, IEEE JSSC 2007.

package require Tcl 8.6
package provide wacsizer::kit 0.1

namespace eval ::wac::kit {
    namespace export fact corner_lib rg_eq1 require_kit

    # The one kit wacsizer knows. Any other name is an error (tests use nokit).
    variable kit ihp-sg13g2

    variable facts [dict create]

    # [PS] section 2.7 (Rsil: salicided, n-doped gate polysilicon): sheet resistance RSNRSIL,
    # target 7.0 ohm/sq (min 6.2, max 7.8). The gate of sg13_lv_nmos is this layer.
    dict set facts rgsq_ohm_sq 7.0

    # [PS] section 2.14 (Contact & Via Resistances): RCM1NPLY, Metal1 to silicide on
    # GatPoly (n+), target 15 ohm per contact (min 8, max 20).
    dict set facts rcont_ohm 15.0

    # [LR] section 5.8, rule Gat.a1: minimum GatPoly width for the channel length of a 1.2 V
    # NFET, 0.13 um. The PCell's technology file gives nmos_minL = 0.13u too.
    dict set facts lmin_lv_nmos_um 0.13

    # l_access of equation (1): the GatPoly run of gate width l_g between the Activ edge and
    # the gate contact. [PC] (genLayout) runs each finger's poly Gat_c past Activ at both
    # ends and draws no contact on GatPoly; drawn in KLayout at w=20u l=0.13u ng=20 it
    # gives 40 end caps of 0.13 x 0.18 um and no Cont on GatPoly (tests/kit.test,
    # kit-fact-4). [LR] section 5.8, rule Gat.c: end cap 0.18 um. The gate contact sits
    # on a poly head at the end of that end cap, 0.18 um from Activ, which meets [LR]
    # section 5.14, rule Cnt.e (Cont on GatPoly to Activ, 0.14 um).
    dict set facts gate_laccess_um 0.18

    # Gate contacts per finger, gate contacted on one side. [PC] draws none. A poly head
    # that holds one contact is Cnt.a + 2 Cnt.d = 0.16 + 2*0.07 = 0.30 um wide ([LR]
    # section 5.14). [PC]'s finger pitch at l_g = 0.13 um is l_g + 2 Cnt_f + Cnt_a =
    # 0.13 + 0.22 + 0.16 = 0.51 um (as drawn above: GatPoly from x = 0.34 to 10.16 um,
    # 19 pitches of 0.51 um), so heads side by side are 0.21 um apart ([LR] section 5.8,
    # Gat.b: 0.18 um),
    # and two contacts across one finger would need 2*0.16 + 0.18 + 2*0.07 = 0.64 um.
    # So one contact a finger, which the project's layout must draw.
    dict set facts gate_ncont_per_finger 1

    # cap_cmim of capacitors_mod.lib (model cmim_core): 1.5 fF/um^2 at cap_typ (cornerCAP.lib
    # scales it by 0.9 at cap_bcs and 1.1 at cap_wcs), 40 aF/um of perimeter, 55 mohm in series.
    dict set facts mim_carea_f_um2 1.5e-15
    dict set facts mim_cperim_f_um 40e-18
    dict set facts mim_rseries_ohm 0.055
    dict set facts mim_scale_wcs 1.1

    # The MIM's bottom plate (Metal5) to substrate, which cap_cmim leaves out: 7.136 aF/um^2
    # and 27.527 aF/um of edge (ihp-sg13g2-extract.tech of libs.tech/magic, metal5 over pwell
    # in the nominal variant; the high- and low-C variants give 7.782 and 6.480 aF/um^2).
    # A 30 um plate is about 9.7 fF.
    dict set facts mim_bottom_area_f_um2 7.136e-18
    dict set facts mim_bottom_perim_f_um 27.527e-18

    # The nmos card (sg13g2_moslv_mod.lib) sets RSH and RSHD to 0: no external source or drain
    # resistance. Its RSW1 acts inside the drain current, which the characterised gm carries.
    dict set facts nmos_rs_ohm_um 0.0

    # rppd of resistors_mod.lib (model res_rppd, r3_cmc): sheet resistance rsh_rppd of
    # cornerRES.lib, 260 ohm/sq at res_typ, 234 at res_bcs, 286 at res_wcs; weff = w + 6 nm;
    # leff = (b + 1) l + (2 weff / kappa + ps) b with kappa = 1.85 and ps = 0.18 um; tc1 =
    # 170 ppm/K and tc2 = 0.4 ppm/K^2 about 27 C. The model's contact ends are left out: at
    # w = 0.5 um, l = 20 um an ngspice .op reads 10296 ohm against 10277 at res_typ and 27 C, and
    # 11528 against 11536 at res_wcs and 125 C (tests/kit.test, kit-rppd-4, repeats the second).
    dict set facts rppd_rsh_ohm_sq {typ 260.0 bcs 234.0 wcs 286.0}
    dict set facts rppd_dw_um 0.006
    dict set facts rppd_kappa 1.85
    dict set facts rppd_ps_um 0.18
    dict set facts rppd_tc1 170e-6
    dict set facts rppd_tc2 0.4e-6

    # On-resistance times width of sg13_lv_pmos at L = 0.13 um, |VGS| = 1.14 V, |VDS| = 10 mV,
    # mos_ss at 125 C: the least supply and the slowest device of the specification's corners
    # together. Measured by an ngspice .op of W = 2 um, ng = 2 (1307.6 ohm); tests/kit.test,
    # kit-pmos-1, measures it again.
    dict set facts pmos_ron_ohm_um 2615.0

    # Corner sections of the kit's ngspice model libraries (read in the .LIB lines of
    # cornerMOSlv.lib, cornerCAP.lib and cornerRES.lib of libs.tech/ngspice/models).
    variable corners [dict create \
        mos [dict create file cornerMOSlv.lib sections {tt mos_tt ff mos_ff ss mos_ss}] \
        cap [dict create file cornerCAP.lib   sections {typ cap_typ bcs cap_bcs wcs cap_wcs}] \
        res [dict create file cornerRES.lib   sections {typ res_typ bcs res_bcs wcs res_wcs}]]
}

# Fails unless NAME is the kit wacsizer knows.
proc ::wac::kit::require_kit {name} {
    variable kit
    if {$name ne $kit} {
        return -code error -errorcode {WAC KIT} \
            "unknown kit \"$name\": wacsizer knows only $kit"
    }
    return $name
}

# The entry KEY of DICTIONARY; an unknown key fails, naming WHAT and the known keys.
proc ::wac::kit::Lookup {dictionary key what} {
    if {![dict exists $dictionary $key]} {
        return -level 2 -code error -errorcode {WAC KIT} \
            "unknown $what \"$key\": expected one of [join [dict keys $dictionary] {, }]"
    }
    return [dict get $dictionary $key]
}

# Returns the value of one kit fact by key (see the dict above).
proc ::wac::kit::fact {key} {
    variable facts
    return [Lookup $facts $key "kit fact"]
}

# Returns {FILE SECTION} for KIND (mos, cap, res) at CORNER (mos: tt ff ss; cap, res: typ bcs wcs).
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

# True when VALUE is a finite number (Tcl reads "Inf", "NaN" and 1e400 as doubles).
proc ::wac::kit::IsFinite {value} {
    if {![string is double -strict $value]} {return 0}
    # Inf*0 and NaN*0 raise a domain error in expr
    if {[catch {expr {$value * 0.0}} zero]} {return 0}
    return [expr {$zero == 0.0}]
}

# Options of COMMAND (wac_char, wac_lna) from ARGUMENTS, name-value pairs, over DEFAULTS;
# an odd count or an unknown name fails with a line that starts with COMMAND.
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

# Fails, naming COMMAND, unless VALUE of OPTION is a finite number from LOW to HIGH.
proc ::wac::kit::CheckRange {command option value low high unit} {
    if {![IsFinite $value] || $value < $low || $value > $high} {
        return -code error -errorcode {WAC OPTIONS} \
            "$command: $option \"$value\" is outside [string trim "$low-$high $unit"]"
    }
}

# Fails unless VALUE of OPTION is a finite number, above 0 (SENSE positive) or at or above 0
# (SENSE nonnegative); SENSE any takes every finite number.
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

# Fails unless VALUE of OPTION is a whole number of 1 or more, written in decimal digits
# (Tcl would read 010 as octal 8 and 0x10 as 16).
proc ::wac::kit::CheckCount {option value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        return -code error -errorcode {WAC KIT} \
            "$option \"$value\" must be a whole number of 1 or more"
    }
}

# Gate resistance of a multi-finger MOSFET, equation (1) of [Y], section III, gate contacted
# on one side:
#   RG = Rgsq*Wf/(3*Nf*lg) + Rcont/(Ncont*Nf) + Rgsq*laccess/(Nf*lg)
# Lengths in um, result in ohm. -ncont and -laccess default to the kit facts above.
# Usage: rg_eq1 -wf UM -nf N -lg UM ?-ncont N? ?-laccess UM?
proc ::wac::kit::rg_eq1 {args} {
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
    set rsq [fact rgsq_ohm_sq]
    set rcont [fact rcont_ohm]
    # distributed finger resistance: one third of the finger's end-to-end value
    set r_finger [expr {$rsq * $wf / (3.0 * $nf * $lg)}]
    set r_contact [expr {$rcont / double($ncont * $nf)}]
    set r_access [expr {$rsq * $laccess / ($nf * $lg)}]
    return [expr {$r_finger + $r_contact + $r_access}]
}

# Resistance of an rppd of width W_UM and length L_UM with B bends, at the res corner
# RES (typ bcs wcs) and TEMP_C, from the model's effective length and width (facts above).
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

# The devices that wac_char characterises and the model limits its options are checked
# against: lmin_um is the fact lmin_lv_nmos_um above; wmin_um is the finger width below
# which the sg13_lv_nmos subcircuit of sg13g2_moslv_mod.lib clamps its diffusion areas
# (wmin=0.15e-6); vgs_max_v and vds_max_v are the VGS_MAX and VDS_MAX of the model card
# in sg13g2_moslv_parm.lib.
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

# The [[KIND]] tables of a limits file (TOML), in order: a list of dicts, key -> value (text
# without its quotes, a number, true or false, or an array as written), each with _line, the
# line that closed it. A line inside one of them that is none of these fails.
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
    # a table header closes the table before it; "[end]" closes the last one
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

# The [[corner]] tables of a limits file as a dict: name -> dict of process, vdd, temp, and
# res and cap where given. A corner without name, process, vdd or temp fails.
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
