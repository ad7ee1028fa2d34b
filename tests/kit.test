# Tests of lib/wacsizer/kit.tcl: the kit facts, the corner sections and equation (1).

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer kit.tcl]
source [file join $root lib wacsizer spice.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_dir [file join $pdk_root ihp-sg13g2]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_kit_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# True when A and B agree within a relative tolerance TOL.
proc near {a b tol} {
    expr {abs($a - $b) <= $tol * abs($b)}
}

# ---- equation (1) ----

# Hand calculation, 20 fingers of Wf = 1 um at lg = 0.13 um, one gate contact a finger,
# l_access = 0.18 um, Rgsq = 7.0 ohm/sq, Rcont = 15 ohm:
#   finger:  7.0 * 1    / (3 * 20 * 0.13) = 7.0 / 7.8  = 0.897436 ohm
#   contact: 15         / (1 * 20)        = 15 / 20    = 0.750000 ohm
#   access:  7.0 * 0.18 / (20 * 0.13)     = 1.26 / 2.6 = 0.484615 ohm
#   RG = 0.897436 + 0.750000 + 0.484615 = 2.132051 ohm
# Doubling any one term moves RG by at least 0.48 ohm (23%); the tolerance is 0.1%.
test kit-rg-1 {RG of 20 x 1 um at 0.13 um agrees with the hand calculation} -body {
    set rg [::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13 -ncont 1 -laccess 0.18]
    near $rg 2.132051 1e-3
} -result 1

test kit-rg-2 {the defaults of -ncont and -laccess are the kit facts} -body {
    expr {[::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13]
          == [::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13 -ncont 1 -laccess 0.18]}
} -result 1

# Each term alone: two contacts halve the contact term (0.375 ohm), l_access 0 drops the
# access term, and twice the fingers halve the whole.
test kit-rg-3 {two contacts a finger: 0.897436 + 0.375 + 0.484615 = 1.757051 ohm} -body {
    near [::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13 -ncont 2 -laccess 0.18] 1.757051 1e-3
} -result 1

test kit-rg-4 {no access run: 0.897436 + 0.75 = 1.647436 ohm} -body {
    near [::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13 -ncont 1 -laccess 0] 1.647436 1e-3
} -result 1

test kit-rg-5 {40 fingers give half the RG of 20} -body {
    near [::wac::kit::rg_eq1 -wf 1.0 -nf 40 -lg 0.13] 1.066026 1e-3
} -result 1

test kit-rg-6 {a 2 um finger: 1.794872 + 0.75 + 0.484615 = 3.029487 ohm} -body {
    near [::wac::kit::rg_eq1 -wf 2.0 -nf 20 -lg 0.13] 3.029487 1e-3
} -result 1

test kit-rg-bad-1 {zero fingers fail} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 0 -lg 0.13
} -returnCodes error -match glob -result {*-nf "0" must be a whole number of 1 or more*}

test kit-rg-bad-2 {a negative gate length fails} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg -0.13
} -returnCodes error -match glob -result {*-lg -0.13 must be above 0*}

test kit-rg-bad-3 {a gate length of 0 fails} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0
} -returnCodes error -match glob -result {*-lg 0 must be above 0*}

test kit-rg-bad-4 {a negative finger width fails} -body {
    ::wac::kit::rg_eq1 -wf -1.0 -nf 20 -lg 0.13
} -returnCodes error -match glob -result {*-wf -1.0 must be above 0*}

test kit-rg-bad-5 {an access length just below 0 fails} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13 -laccess -1e-9
} -returnCodes error -match glob -result {*-laccess -1e-9 must be 0 or above*}

test kit-rg-bad-6 {zero contacts fail} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13 -ncont 0
} -returnCodes error -match glob -result {*-ncont "0" must be a whole number*}

test kit-rg-bad-7 {a fractional finger count fails} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 2.5 -lg 0.13
} -returnCodes error -match glob -result {*-nf "2.5" must be a whole number*}

test kit-rg-bad-8 {a finger width that is not a number fails} -body {
    ::wac::kit::rg_eq1 -wf 1um -nf 20 -lg 0.13
} -returnCodes error -match glob -result {*-wf "1um" is not a finite number*}

test kit-rg-bad-9 {a missing gate length fails} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 20
} -returnCodes error -match glob -result {*option -lg is missing*}

test kit-rg-bad-10 {an unknown option fails} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg 0.13 -rsq 7
} -returnCodes error -match glob -result {*unknown option "-rsq"*}

test kit-rg-bad-11 {an option without a value fails} -body {
    ::wac::kit::rg_eq1 -wf 1.0 -nf 20 -lg
} -returnCodes error -match glob -result {*options come in pairs*}

test kit-rg-bad-12 {an infinite width fails} -body {
    ::wac::kit::rg_eq1 -wf Inf -nf 20 -lg 0.13
} -returnCodes error -match glob -result {*-wf "Inf" is not a finite number*}

# ---- facts ----

test kit-fact-1 {sheet and contact resistance, minimum length} -body {
    list [::wac::kit::fact rgsq_ohm_sq] [::wac::kit::fact rcont_ohm] \
        [::wac::kit::fact lmin_lv_nmos_um] [::wac::kit::fact gate_ncont_per_finger]
} -result {7.0 15.0 0.13 1}

test kit-fact-2 {an unknown fact fails} -body {
    ::wac::kit::fact rg_nokit
} -returnCodes error -match glob -result {unknown kit fact "rg_nokit"*}

test kit-fact-3 {l_access and the minimum length match the kit's PCell technology file} -body {
    set text [slurp [file join $kit_dir libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]]
    regexp {"Gat_c":\s*([0-9.]+)} $text -> gat_c
    regexp {"nmos_minL":\s*"([0-9.]+)u"} $text -> minl
    list [expr {$gat_c == [::wac::kit::fact gate_laccess_um]}] \
        [expr {$minl == [::wac::kit::fact lmin_lv_nmos_um]}]
} -result {1 1}

# Draws sg13_lv_nmos (w=20u l=0.13u ng=20) with the kit's PCell in KLayout and measures
# what equation (1) takes from it: the GatPoly beyond Activ (l_access, of width l_g) and
# the contacts on GatPoly (none: the PCell leaves the gate contact to the layout).
# Layers: Activ 1/0, GatPoly 5/0, Cont 6/0.
test kit-fact-4 {the kit's nmos PCell as drawn: 0.18 um end caps, no gate contact} -body {
    set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wac_kit_test_[pid]]
    file mkdir $dir
    set script [file join $dir draw.py]
    set chan [open $script w]
    puts $chan {
import pya
ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("top")
pc = ly.create_cell("nmos", "SG13_dev", {"w": "20u", "l": "0.13u", "ng": "20"})
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
def region(layer):
    li = ly.find_layer(layer, 0)
    return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))
activ, poly, cont = region(1), region(5), region(6)
caps = sorted(set((round(p.bbox().width() * ly.dbu, 3), round(p.bbox().height() * ly.dbu, 3))
                  for p in (poly - activ).each()))
print("fingers = %d" % poly.count())
print("end_caps = %d" % (poly - activ).count())
print("end_cap_sizes = %s" % " ".join("%gx%g" % c for c in caps))
print("cont_on_poly = %d" % (cont & poly).count())
}
    close $chan
    set env(KLAYOUT_PATH) [file join $kit_dir libs.tech klayout]
    # KLayout's TMPDIR too: the kit's PCell library loads its modules through fixed names there
    set status [catch {exec env TMPDIR=$dir klayout -zz -r $script 2>@1} out]
    file delete -force $dir
    if {$status} {return -code error $out}
    set result {}
    foreach key {fingers end_caps end_cap_sizes cont_on_poly} {
        set value "(not printed)"
        regexp -line "^$key = (.*)\$" $out -> value
        lappend result $key $value
    }
    set result
} -result {fingers 20 end_caps 40 end_cap_sizes 0.13x0.18 cont_on_poly 0}

# ---- kit and corners ----

test kit-name-1 {the kit is ihp-sg13g2} -body {
    ::wac::kit::require_kit ihp-sg13g2
} -result ihp-sg13g2

test kit-name-2 {an unknown kit fails} -body {
    ::wac::kit::require_kit nokit
} -returnCodes error -result {unknown kit "nokit": wacsizer knows only ihp-sg13g2}

test kit-corner-1 {MOS, cap and res corner sections} -body {
    list [::wac::kit::corner_lib mos tt] [::wac::kit::corner_lib mos ff] \
        [::wac::kit::corner_lib mos ss] [::wac::kit::corner_lib cap bcs] \
        [::wac::kit::corner_lib res wcs]
} -result {{cornerMOSlv.lib mos_tt} {cornerMOSlv.lib mos_ff} {cornerMOSlv.lib mos_ss} {cornerCAP.lib cap_bcs} {cornerRES.lib res_wcs}}

test kit-corner-2 {a MOS corner name on a cap fails} -body {
    ::wac::kit::corner_lib cap ff
} -returnCodes error -result {unknown cap corner "ff": expected one of typ, bcs, wcs}

test kit-corner-3 {an unknown model kind fails} -body {
    ::wac::kit::corner_lib hbt typ
} -returnCodes error -match glob -result {unknown model kind "hbt"*}

test kit-corner-4 {every corner section is a .LIB section of the kit's model files} -body {
    set missing {}
    foreach {kind corners} {mos {tt ff ss} cap {typ bcs wcs} res {typ bcs wcs}} {
        foreach corner $corners {
            lassign [::wac::kit::corner_lib $kind $corner] file section
            set text [slurp [file join $kit_dir libs.tech ngspice models $file]]
            if {![regexp -line -nocase "^\\.lib\\s+$section\\s*\$" $text]} {
                lappend missing "$file $section"
            }
        }
    }
    set missing
} -result {}

# ---- corners of the limits file and the devices wac_char knows ----

test kit-corners-1 {the corners of the project's limits file, with their temperatures and supplies} -body {
    set corners [::wac::kit::limits_corners [file join $root signoff lna_core.limits.toml]]
    list [dict keys $corners] [dict get $corners typ] [dict get $corners ss temp] [dict get $corners ff vdd]
} -result {{typ ff ss hot} {process tt vdd 1.2 temp 27} 85 1.26}

test kit-corners-2 {a corner without a temperature fails, naming the key} -body {
    catch {::wac::kit::limits_corners [file join $root tests cases limits_corner_no_temp.toml]} message
    string match {*: the corner table before line * has no temp} $message
} -result 1

test kit-corners-3 {a garbled corner line fails, naming the line} -body {
    catch {::wac::kit::limits_corners [file join $root tests cases limits_corner_garbled.toml]} message
    string match {*, line 5: cannot read "vdd = 1.2 V" in a corner table} $message
} -result 1

test kit-corners-4 {a missing limits file fails} -body {
    catch {::wac::kit::limits_corners [file join $root tests cases no_such.toml]} message
    string match {limits file *no_such.toml: no such file} $message
} -result 1

test kit-device-1 {the device limits of sg13_lv_nmos; the made-up nokit is unknown} -body {
    list [::wac::kit::device sg13_lv_nmos] [catch {::wac::kit::device nokit} message] $message
} -result {{lmin_um 0.13 wmin_um 0.15 vgs_max_v 1.6 vds_max_v 1.6} 1 {unknown device "nokit": expected one of sg13_lv_nmos}}

# The model card's own limits, read from the kit: VGS_MAX and VDS_MAX of 1.6 V and the
# subcircuit's wmin of 0.15 um.
test kit-device-2 {the device limits match the kit's model files} -body {
    set parm [slurp [file join $kit_dir libs.tech ngspice models sg13g2_moslv_parm.lib]]
    set mod [slurp [file join $kit_dir libs.tech ngspice models sg13g2_moslv_mod.lib]]
    list [regexp {VGS_MAX = 1\.6 } $parm] [regexp {VDS_MAX = 1\.6 } $parm] \
        [regexp {(?n)^\.subckt sg13_lv_nmos d g s b\s*\n\+ .*wmin=0\.15e-6} $mod]
} -result {1 1 1}

test kit-options-1 {options: pairs over the defaults; an odd count or an unknown name fails} -body {
    list [::wac::kit::Options cmd {-b 3} {-a 1 -b 2} "-a A -b B"] \
        [catch {::wac::kit::Options cmd {-a} {-a 1} "-a A"} m1] $m1 \
        [catch {::wac::kit::Options cmd {-c 1} {-a 1 -b 2} "-a A -b B"} m2] $m2
} -result {{-a 1 -b 3} 1 {cmd: options come in pairs: -a A} 1 {cmd: unknown option "-c": expected one of -a, -b}}

test kit-range-1 {a range check just inside and just past each limit, and a garbled value} -body {
    lmap value {0.9 1.5 0.8999 1.5001 abc nan} {
        catch {::wac::kit::CheckRange cmd -vdd $value 0.9 1.5 V} message
        set message
    }
} -result {{} {} {cmd: -vdd "0.8999" is outside 0.9-1.5 V} {cmd: -vdd "1.5001" is outside 0.9-1.5 V} {cmd: -vdd "abc" is outside 0.9-1.5 V} {cmd: -vdd "nan" is outside 0.9-1.5 V}}

# ---- rppd and the pmos switch, against ngspice ----

# Runs BODY (netlist and control lines printing "wac: NAME = VALUE") in a fresh folder; returns
# the figures.
proc op_run {label body} {
    global tmp
    set dir [::wac::spice::rundir [file join $tmp $label]]
    set chan [open [file join $dir op.sp] w]
    puts $chan "* kit fact check: $label\n$body\n.end"
    close $chan
    set run [lindex [::wac::spice::run [list [list $dir op.sp]]] 0]
    return [::wac::spice::parse [dict get $run output] [dict get $run errors] $label]
}

# Hand calculation, 0.5 x 20 um, no bends, res_wcs, 125 C:
#   286 ohm/sq * 20 / 0.506 = 11304.35 ohm; 1 + 170e-6 * 98 + 0.4e-6 * 98^2 = 1.020502
#   R = 11536.1 ohm; at typ and 27 C, 260 * 20 / 0.506 = 10276.7 ohm
test kit-rppd-1 {rppd 0.5 x 20 um: 11536.1 ohm at res_wcs and 125 C, 10276.7 at res_typ and 27 C} -body {
    list [near [::wac::kit::rppd_ohm 0.5 20 0 wcs 125] 11536.1 1e-4] \
        [near [::wac::kit::rppd_ohm 0.5 20 0 typ 27] 10276.7 1e-4]
} -result {1 1}

test kit-rppd-2 {rppd with one bend: leff = 2 l + 2 weff / 1.85 + 0.18 um} -body {
    # 2 * 20 + 2 * 0.506 / 1.85 + 0.18 = 40.72703 um; 260 * 40.72703 / 0.506 = 20927.0 ohm
    near [::wac::kit::rppd_ohm 0.5 20 1 typ 27] 20927.0 1e-4
} -result 1

test kit-rppd-3 {rppd: an unknown res corner, a zero width or a garbled temperature fails} -body {
    lmap call {{0.5 20 0 hot 27} {0 20 0 typ 27} {0.5 20 0 typ abc}} {
        catch {::wac::kit::rppd_ohm {*}$call} message
        set message
    }
} -result {{unknown res corner "hot": expected one of typ, bcs, wcs} {rppd_ohm: width 0 must be above 0} {rppd_ohm: temperature "abc" is not a finite number}}

# The formula against the kit's r3_cmc model, which adds the contact ends (under 0.2%)
test kit-rppd-4 {rppd_ohm agrees with an ngspice .op of the kit's rppd within 0.3%} -body {
    set figures [op_run rppd [join {
        ".lib cornerRES.lib res_wcs" ".temp 125" "V1 a 0 1"
        "XR a 0 0 rppd w=0.5e-6 l=20e-6 b=0 m=1"
        ".control" "op" "let r = -1 / i(V1)" "echo \"wac: r = \$&r\"" "echo \"wac: end = 1\"" ".endc"} \n]]
    near [dict get $figures r] [::wac::kit::rppd_ohm 0.5 20 0 wcs 125] 3e-3
} -result 1

# Measured: 1307.6 ohm for W = 2 um; the fact is 2615 ohm*um
test kit-pmos-1 {the pmos on-resistance fact agrees with an ngspice .op within 1%} -body {
    set figures [op_run pmos [join {
        ".lib cornerMOSlv.lib mos_ss" ".temp 125"
        "VG g 0 0" "VD d 0 1.13" "VS s 0 1.14"
        "XP d g s s sg13_lv_pmos w=2u l=0.13u ng=2"
        ".control" "op" "let r = 0.01 / i(VD)" "echo \"wac: r = \$&r\"" "echo \"wac: end = 1\"" ".endc"} \n]]
    near [expr {[dict get $figures r] * 2.0}] [::wac::kit::fact pmos_ron_ohm_um] 0.01
} -result 1

file delete -force $tmp
cleanupTests
