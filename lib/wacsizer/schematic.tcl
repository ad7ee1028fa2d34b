# wacsizer: writer of a block's xschem schematic and symbol from its sizing dict
#
# A block with a drawing in the table below (lna_core) is drawn as a designer draws it: each
# device in its place, wires for the local connections, and a label on every pin that no wire
# reaches. A wire of the table is drawn only when the sizing puts both of its ends on one net, so
# the netlist follows the sizing whatever the table holds. A device without a place goes to a
# spare area with a labelled stub on each pin. Before writing, every point where wires, pins and
# labels meet is checked to carry a single net, since xschem joins whatever touches.

package require Tcl 8.6
package provide wacsizer::schematic 0.1

if {[info commands ::wac::kit::fact] eq ""} {
    source [file join [file dirname [info script]] kit.tcl]
}

namespace eval ::wac::schematic {
    namespace export write

    # Pins at rotation 0 as read in the kit's .sym files: pin, x, y, stub direction (l r u d)
    # and the stub length of the spare area. There the MOS body stub is long so that its label
    # clears the parameter text.
    variable symbols [dict create \
        sg13_lv_nmos [dict create sym sg13g2_pr/sg13_lv_nmos.sym \
            pins {d 20 -30 u 40  g -20 0 l 40  s 20 30 d 40  b 20 0 r 100}] \
        sg13_lv_pmos [dict create sym sg13g2_pr/sg13_lv_pmos.sym \
            pins {s 20 -30 u 40  g -20 0 l 40  d 20 30 d 40  b 20 0 r 100}] \
        cap_cmim [dict create sym sg13g2_pr/cap_cmim.sym \
            pins {top 0 -30 u 40  bot 0 30 d 40}] \
        rppd [dict create sym sg13g2_pr/rppd.sym \
            pins {p 0 -30 u 40  m 0 30 d 40}]]

    # LNA ports; others are iopins
    variable port_dirs [dict create RFIN in IBIAS in EN in RFOUT out]

    # spare area grid, xschem units; label stubs of placed devices
    variable columns 4
    variable col_pitch 400
    variable row_pitch 320
    variable stub 20

    # Drawings by cell. devices: type x y rotation flip, text offset and alignment (l r c).
    # wires: two ends (DEVICE.pin or @PORT), corners ({x y} or {END dx dy}), and the net's label
    # where no port names it ({x y flip}, a pin's stub, or by default the first pin's stub).
    variable drawings [dict create lna_core [dict create \
        title {100 -60} \
        spare {100 1340} \
        devices {
            M4     {sg13_lv_nmos  200  200 0 0 -25 -56 r}
            M3     {sg13_lv_nmos  240  320 0 1 -52 -30 r}
            CDBIAS {cap_cmim      380  200 0 0  15 -28 l}
            RB     {rppd          500  300 0 0  15 -26 l}
            MPSW   {sg13_lv_pmos  600  240 0 0  48 -18 l}
            CDCAS  {cap_cmim      700  320 0 0  15 -28 l}
            CIN    {cap_cmim      300  520 3 0   0 -44 c}
            CEX    {cap_cmim      700  590 0 0  15 -28 l}
            M2     {sg13_lv_nmos  840  400 0 0  28 -50 l}
            M1     {sg13_lv_nmos  840  520 0 0  28 -50 l}
            COUT   {cap_cmim      960  340 3 0   0 -42 c}
            MNEN   {sg13_lv_nmos  200 1020 0 0  48 -18 l}
            MPINV  {sg13_lv_pmos  420  880 0 0  48 -12 l}
            MNINV  {sg13_lv_nmos  420 1000 0 0  48 -18 l}
            MNCAS  {sg13_lv_nmos  640 1020 0 0  48 -18 l}
            MNG1   {sg13_lv_nmos  840 1020 0 0  48 -18 l}
            MNBIAS {sg13_lv_nmos 1040 1020 0 0  48 -18 l}
        } \
        ports {
            IBIAS {120 120 0 0}
            VDD   {620 160 0 0}
            DRN   {860 260 0 0}
            RFOUT {1060 340 0 0}
            RFIN  {120 520 0 0}
            SRC   {860 680 0 0}
            VSS   {220 420 0 0}
            EN    {120 940 0 0}
        } \
        wires {
            {M4.d @IBIAS {{220 120}}}
            {M3.g @IBIAS {{300 320} {300 120}}}
            {M4.s M3.d {} {220 260 0}}
            {M3.s @VSS}
            {M3.s M3.b {{M3.s -20 0} {M3.b -20 0}}}
            {CDBIAS.top @IBIAS {{380 120}}}
            {RB.p @IBIAS {{500 120}}}
            {MPSW.s @VDD}
            {MPSW.s MPSW.b {{MPSW.s 20 0} {MPSW.b 20 0}}}
            {MPSW.d M2.g {{620 400}} {620 340 0}}
            {CDCAS.top MPSW.d {{700 270}}}
            {CIN.top @RFIN}
            {CIN.bot M1.g {} {400 520 1}}
            {RB.m CIN.bot {{500 520}}}
            {CEX.top CIN.bot {{700 520}}}
            {M1.d M2.s {} {860 460 0}}
            {M1.s @SRC}
            {CEX.bot @SRC {{700 640} {860 640}}}
            {M2.d @DRN}
            {COUT.top M2.d {{860 340}}}
            {COUT.bot @RFOUT}
            {MNEN.d @EN {{220 940}}}
            {MNEN.s MNEN.b {{MNEN.s 20 0} {MNEN.b 20 0}}}
            {MPINV.g @EN {{380 880} {380 940}}}
            {MNINV.g @EN {{380 1000} {380 940}}}
            {MPINV.s MPINV.b {{MPINV.s 20 0} {MPINV.b 20 0}}}
            {MNINV.s MNINV.b {{MNINV.s 20 0} {MNINV.b 20 0}}}
            {MPINV.d MNINV.d {} {520 940 1}}
            {MNCAS.g MPINV.d {{600 1020} {600 940} {440 940}}}
            {MNG1.g MPINV.d {{800 1020} {800 940} {440 940}}}
            {MNBIAS.g MPINV.d {{1000 1020} {1000 940} {440 940}}}
            {MNCAS.s MNCAS.b {{MNCAS.s 20 0} {MNCAS.b 20 0}}}
            {MNG1.s MNG1.b {{MNG1.s 20 0} {MNG1.b 20 0}}}
            {MNBIAS.s MNBIAS.b {{MNBIAS.s 20 0} {MNBIAS.b 20 0}}}
        } \
        texts {
            {100 40 0.3 {bias mirror}}
            {100 64 0.2 {M3 diode under M4, the replica cascode}}
            {560 40 0.3 {RF core}}
            {560 64 0.2 {M1 common source, M2 cascode; MPSW ties VCAS to VDD when EN is high}}
            {100 760 0.3 {enable}}
            {100 784 0.2 {EN low: MNCAS, MNG1 and MNBIAS pull VCAS, G1 and IBIAS to VSS;}}
            {100 800 0.2 {MNEN holds an open EN low}}
        } \
        frames {
            {60 20 1220 720}
            {60 740 1220 1120}
        }]]
}

proc ::wac::schematic::Fail {message} {
    return -level 2 -code error -errorcode {WAC SCHEMATIC} "schematic: $message"
}

proc ::wac::schematic::PortDir {port} {
    variable port_dirs
    if {[dict exists $port_dirs $port]} {return [dict get $port_dirs $port]}
    return inout
}

proc ::wac::schematic::Num {value} {
    set text [format %.10g $value]
    if {[string first . $text] >= 0 && [string first e $text] < 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# escaped xschem T text
proc ::wac::schematic::Text {text} {
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
}

# note after xschem's version line
proc ::wac::schematic::Header {name source} {
    return [join [list \
        "* Generated by wacsizer (lib/wacsizer/schematic.tcl) from $source." \
        "* Do not edit: edit the sizing file and run make schematic." \
        "* Cell $name."] \n]
}

proc ::wac::schematic::Attributes {dev} {
    set name [dict get $dev name]
    set type [dict get $dev type]
    switch -- $type {
        sg13_lv_nmos - sg13_lv_pmos {
            set nf [dict get $dev nf]
            set w [expr {[dict get $dev wf_um] * $nf}]
            return "name=$name l=[Num [dict get $dev l_um]]u w=[Num $w]u ng=$nf m=1 model=$type spiceprefix=X"
        }
        cap_cmim {
            return "name=$name model=cap_cmim w=[Num [dict get $dev w_um]]e-6 l=[Num [dict get $dev l_um]]e-6 m=1 spiceprefix=X"
        }
        rppd {
            return "name=$name w=[Num [dict get $dev w_um]]e-6 l=[Num [dict get $dev l_um]]e-6 model=rppd body=[dict get $dev pins bn] spiceprefix=X b=[dict get $dev b] m=1"
        }
        default {
            Fail "device $name has type \"$type\", which has no kit symbol here"
        }
    }
}

# Text lines of a placed device, whose symbol texts are hidden: name and value, then sizes.
# The values are the kit's typical ones at 27 C (cap_cmim area and fringe, rppd without its
# contact ends).
proc ::wac::schematic::DeviceLines {dev} {
    set name [dict get $dev name]
    switch -- [dict get $dev type] {
        sg13_lv_nmos - sg13_lv_pmos {
            set nf [dict get $dev nf]
            set w [expr {[dict get $dev wf_um] * $nf}]
            return [list $name "w=[Num $w]u l=[Num [dict get $dev l_um]]u" "ng=$nf"]
        }
        cap_cmim {
            set w [dict get $dev w_um]
            set l [dict get $dev l_um]
            set farad [expr {($w * $l * [::wac::kit::fact mim_carea_f_um2] \
                + 2 * ($w + $l) * [::wac::kit::fact mim_cperim_f_um])}]
            if {$farad >= 1e-12} {
                set value "[format %.3g [expr {$farad * 1e12}]] pF"
            } else {
                set value "[format %.3g [expr {$farad * 1e15}]] fF"
            }
            return [list "$name  $value" "[Num $w] x [Num $l] um"]
        }
        rppd {
            set ohm [::wac::kit::rppd_ohm [dict get $dev w_um] [dict get $dev l_um] \
                [dict get $dev b] typ 27.0]
            return [list "$name  [format %.3g [expr {$ohm / 1e3}]] kohm" \
                "w=[Num [dict get $dev w_um]]u l=[Num [dict get $dev l_um]]u b=[dict get $dev b]"]
        }
    }
}

proc ::wac::schematic::WriteFile {path text} {
    set chan [open $path w]
    fconfigure $chan -encoding utf-8 -translation lf
    puts -nonewline $chan $text
    close $chan
}

# A symbol point {dx dy} at an instance's rotation and flip, as xschem places it: the flip
# mirrors x first, then each rotation step turns (x, y) into (-y, x).
proc ::wac::schematic::Turn {dx dy rot flip} {
    if {$flip} {set dx [expr {-$dx}]}
    switch -- $rot {
        0 {return [list $dx $dy]}
        1 {return [list [expr {-$dy}] $dx]}
        2 {return [list [expr {-$dx}] [expr {-$dy}]]}
        3 {return [list $dy [expr {-$dx}]]}
    }
    Fail "rotation $rot is not 0, 1, 2 or 3"
}

# stub direction of a pin after rotation and flip
proc ::wac::schematic::TurnDir {dir rot flip} {
    lassign [dict get {l {-1 0} r {1 0} u {0 -1} d {0 1}} $dir] dx dy
    lassign [Turn $dx $dy $rot $flip] dx dy
    return [dict get {-1,0 l 1,0 r 0,-1 u 0,1 d} "$dx,$dy"]
}

# true when point X Y lies on the segment, ends included
proc ::wac::schematic::OnSegment {x y seg} {
    lassign $seg x1 y1 x2 y2
    if {$x1 == $x2} {
        return [expr {$x == $x1 && $y >= min($y1, $y2) && $y <= max($y1, $y2)}]
    }
    return [expr {$y == $y1 && $x >= min($x1, $x2) && $x <= max($x1, $x2)}]
}

# Joins the collinear segments of one net that overlap or touch, so that a branch drawn along
# a trunk is written once. Segments are {x1 y1 x2 y2 net}, each vertical or horizontal.
proc ::wac::schematic::Merge {segments} {
    set runs [dict create]
    foreach seg $segments {
        lassign $seg x1 y1 x2 y2 net
        if {$x1 == $x2} {
            dict lappend runs [list v $x1 $net] [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        } else {
            dict lappend runs [list h $y1 $net] [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
        }
    }
    set result {}
    dict for {key spans} $runs {
        lassign $key axis at net
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span a b
            if {[llength $merged] && $a <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
            } else {
                lappend merged [list $a $b]
            }
        }
        foreach span $merged {
            lassign $span a b
            if {$axis eq "v"} {
                lappend result [list $at $a $at $b $net]
            } else {
                lappend result [list $a $at $b $at $net]
            }
        }
    }
    return $result
}

# Groups of segments joined at their ends, as xschem joins them: a list of index lists.
proc ::wac::schematic::Groups {segments} {
    set count [llength $segments]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {lappend parent $i}
    set root {{parent i} {
        while {[lindex $parent $i] != $i} {set i [lindex $parent $i]}
        return $i
    }}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] x1 y1 x2 y2
        for {set j 0} {$j < $count} {incr j} {
            if {$i == $j} continue
            set other [lindex $segments $j]
            if {[OnSegment $x1 $y1 $other] || [OnSegment $x2 $y2 $other]} {
                set a [apply $root $parent $i]
                set b [apply $root $parent $j]
                if {$a != $b} {lset parent $a $b}
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [apply $root $parent $i] $i
    }
    return [dict values $groups]
}

# True when the stub {x1 y1 x2 y2 net} touches no other net: its far end on no wire of another
# net, and no pin, label or wire end of another net on it.
proc ::wac::schematic::StubFree {stub segments points} {
    lassign $stub x1 y1 x2 y2 net
    foreach seg $segments {
        if {[lindex $seg 4] eq $net} continue
        lassign $seg a b c d
        if {[OnSegment $x2 $y2 $seg] || [OnSegment $a $b $stub] || [OnSegment $c $d $stub]} {return 0}
    }
    foreach point $points {
        lassign $point x y pnet
        if {$pnet ne $net && [OnSegment $x $y $stub]} {return 0}
    }
    return 1
}

# Fails when any point where a segment ends, a pin sits or a label sits touches two nets.
# Points are {x y net what}.
proc ::wac::schematic::CheckNets {segments points} {
    set probes $points
    foreach seg $segments {
        lassign $seg x1 y1 x2 y2 net
        lappend probes [list $x1 $y1 $net "a wire of $net"] [list $x2 $y2 $net "a wire of $net"]
    }
    foreach probe $probes {
        lassign $probe x y net what
        foreach seg $segments {
            if {[lindex $seg 4] ne $net && [OnSegment $x $y $seg]} {
                Fail "$what at $x $y touches a wire of [lindex $seg 4]"
            }
        }
        foreach point $points {
            lassign $point px py pnet pwhat
            if {$px == $x && $py == $y && $pnet ne $net} {
                Fail "$what at $x $y touches $pwhat of $pnet"
            }
        }
    }
}

proc ::wac::schematic::write {sizing outdir args} {
    variable symbols
    variable columns
    variable col_pitch
    variable row_pitch
    variable stub
    variable drawings

    # check options and keys
    set source "sizing.json"
    foreach {key value} $args {
        switch -- $key {
            -source {set source $value}
            default {Fail "unknown option \"$key\": expected -source"}
        }
    }
    foreach key {name pins devices} {
        if {![dict exists $sizing $key]} {
            Fail "the sizing dict has no key \"$key\" (read it with ::wac::sizing::read)"
        }
    }
    set name [dict get $sizing name]
    set ports [dict get $sizing pins]
    set devices [dict get $sizing devices]
    set drawing [expr {[dict exists $drawings $name] ? [dict get $drawings $name] : {}}]
    foreach key {devices ports wires texts frames} {
        if {![dict exists $drawing $key]} {dict set drawing $key {}}
    }
    lassign [expr {[dict exists $drawing spare] ? [dict get $drawing spare] : {0 0}}] sx sy

    # places: the drawing's, else the spare grid
    set places [dict create]
    set slot 0
    foreach dev $devices {
        set dname [dict get $dev name]
        set type [dict get $dev type]
        if {![dict exists $symbols $type]} {
            Fail "device $dname has type \"$type\", which has no kit symbol here"
        }
        if {[dict exists $drawing devices $dname] \
                && [lindex [dict get $drawing devices $dname] 0] eq $type} {
            lassign [dict get $drawing devices $dname] - x y rot flip tx ty align
            dict set places $dname [list $x $y $rot $flip 1 $tx $ty $align]
        } else {
            set x [expr {$sx + ($slot % $columns) * $col_pitch}]
            set y [expr {$sy + ($slot / $columns) * $row_pitch}]
            incr slot
            dict set places $dname [list $x $y 0 0 0 0 0 l]
        }
    }

    # ends: device pins and ports, {x y net stub-direction stub-length placed}
    set ends [dict create]
    foreach dev $devices {
        set dname [dict get $dev name]
        lassign [dict get $places $dname] x y rot flip placed
        foreach {pin dx dy dir length} [dict get $symbols [dict get $dev type] pins] {
            lassign [Turn $dx $dy $rot $flip] dx dy
            if {$placed} {set length $stub}
            dict set ends $dname.$pin [list [expr {$x + $dx}] [expr {$y + $dy}] \
                [dict get $dev pins $pin] [TurnDir $dir $rot $flip] $length $placed]
        }
    }
    set port_places [dict create]
    set py [expr {$sy - 160}]
    foreach port $ports {
        set placed [dict exists $drawing ports $port]
        if {$placed} {
            dict set port_places $port [dict get $drawing ports $port]
        } else {
            dict set port_places $port [list [expr {$sx - 400}] $py 0 0]
            incr py 40
        }
        lassign [dict get $port_places $port] x y
        dict set ends @$port [list $x $y $port - 0 $placed]
    }

    # Wires of the drawing whose two ends are in their places and on one net of the sizing
    set segments {}
    set planned {}
    foreach wire [dict get $drawing wires] {
        lassign $wire from to corners label
        if {![dict exists $ends $from] || ![dict exists $ends $to]} continue
        lassign [dict get $ends $from] fx fy net - - from_placed
        lassign [dict get $ends $to] tx ty to_net - - to_placed
        if {!$from_placed || !$to_placed || $net ne $to_net} continue
        set path [list [list $fx $fy]]
        foreach corner $corners {
            if {[llength $corner] == 3} {
                lassign $corner end dx dy
                if {![dict exists $ends $end]} {Fail "the drawing of $name has a corner at $end, which is no pin"}
                lassign [dict get $ends $end] ex ey
                lappend path [list [expr {$ex + $dx}] [expr {$ey + $dy}]]
            } else {
                lappend path $corner
            }
        }
        lappend path [list $tx $ty]
        foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
            lassign $a x1 y1
            lassign $b x2 y2
            if {$x1 != $x2 && $y1 != $y2} {
                Fail "the drawing of $name has a slanted wire from $from to $to at $x1 $y1"
            }
            if {$x1 != $x2 || $y1 != $y2} {lappend segments [list $x1 $y1 $x2 $y2 $net]}
        }
        lappend planned [list $from $fx $fy $net $label]
    }
    set segments [Merge $segments]

    # Pins that no wire reaches get a label on a stub; each wired group without a port gets
    # one label of its net, so that xschem names it from the sizing and not netN.
    set labels {}
    set unreached {}
    dict for {key end} $ends {
        lassign $end x y
        set reached 0
        foreach seg $segments {
            if {[OnSegment $x $y $seg]} {set reached 1; break}
        }
        if {!$reached && [string index $key 0] ne "@"} {lappend unreached $key}
    }
    foreach group [Groups $segments] {
        set named 0
        foreach port $ports {
            lassign [dict get $ends @$port] x y
            foreach i $group {
                if {[OnSegment $x $y [lindex $segments $i]]} {set named 1}
            }
        }
        if {$named} continue
        set label ""
        foreach plan $planned {
            lassign $plan from fx fy net spec
            foreach i $group {
                if {[OnSegment $fx $fy [lindex $segments $i]]} {
                    set label [expr {$spec eq "" ? $from : $spec}]
                    break
                }
            }
            if {$label ne ""} break
        }
        if {[llength $label] == 3} {
            lassign $label x y flip
        } elseif {[dict exists $ends $label]} {
            lassign [dict get $ends $label] x y
        } else {
            Fail "the drawing of $name labels $net at $label, which is no pin"
        }
        set on 0
        foreach i $group {
            if {[OnSegment $x $y [lindex $segments $i]]} {set on 1}
        }
        if {!$on} {Fail "the drawing of $name puts the label of $net at $x $y, off its wires"}
        if {[llength $label] == 3} {
            lappend labels [list lab_wire $x $y 0 $flip $net]
        } else {
            lappend unreached $label
        }
    }

    # Each stub is shortened, down to a label on the pin itself, until it touches no other net:
    # two facing pins whose wire is not drawn would otherwise meet at their labels.
    set points {}
    dict for {key end} $ends {
        lassign $end x y net
        if {[string index $key 0] eq "@"} {
            lappend points [list $x $y $net "port [string range $key 1 end]"]
        } else {
            lappend points [list $x $y $net "pin $key"]
        }
    }
    foreach label $labels {
        lassign $label kind x y - - net
        lappend points [list $x $y $net "a label $net"]
    }
    set stubbed {}
    foreach key $unreached {
        lassign [dict get $ends $key] x1 y1 net dir length
        foreach cut [list $length [expr {$length / 2}] 0] {
            switch -- $dir {
                l {set x2 [expr {$x1 - $cut}]; set y2 $y1}
                r {set x2 [expr {$x1 + $cut}]; set y2 $y1}
                u {set x2 $x1; set y2 [expr {$y1 - $cut}]}
                d {set x2 $x1; set y2 [expr {$y1 + $cut}]}
            }
            if {[StubFree [list $x1 $y1 $x2 $y2 $net] [concat $segments $stubbed] $points]} break
        }
        if {$cut > 0} {lappend stubbed [list $x1 $y1 $x2 $y2 $net]}
        # Flip lab_pin on all but left stubs: unflipped it writes its text left of the point.
        lappend labels [list lab_pin $x2 $y2 0 [expr {$dir ne "l"}] $net]
        lappend points [list $x2 $y2 $net "a label $net"]
    }

    # one net at every meeting point
    CheckNets [concat $segments $stubbed] $points

    # schematic header and title
    set sch {}
    lappend sch "v \{xschem version=3.4.7 file_version=1.2\n[Header $name $source]\n\}"
    lappend sch "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"
    lassign [expr {[dict exists $drawing title] ? [dict get $drawing title] : {-400 -260}}] x y
    lappend sch "T \{[Text "$name: generated by wacsizer from $source; do not edit"]\} $x $y 0 0 0.4 0.4 \{\}"

    # ports, in port order
    set index 0
    foreach port $ports {
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} [PortDir $port]]
        incr index
        lassign [dict get $port_places $port] x y rot flip
        lappend sch "C \{$sym\} $x $y $rot $flip \{name=p$index lab=$port\}"
    }

    # devices, placed ones with their own texts
    foreach dev $devices {
        set dname [dict get $dev name]
        lassign [dict get $places $dname] x y rot flip placed tx ty align
        set spec [dict get $symbols [dict get $dev type]]
        if {$placed} {
            lappend sch "C \{[dict get $spec sym]\} $x $y $rot $flip \{[Attributes $dev] hide_texts=true\}"
            lassign [dict get {l {0 {}} r {1 {}} c {0 hcenter=true}} $align] tflip tprops
            set line 0
            foreach text [DeviceLines $dev] {
                lappend sch "T \{[Text $text]\} [expr {$x + $tx}] [expr {$y + $ty + 12 * $line}] 0 $tflip 0.2 0.2 \{$tprops\}"
                incr line
            }
        } else {
            lappend sch "C \{[dict get $spec sym]\} $x $y 0 0 \{[Attributes $dev]\}"
            if {[dict exists $dev role]} {
                lappend sch "T \{[Text [dict get $dev role]]\} [expr {$x - 60}] [expr {$y + 100}] 0 0 0.2 0.2 \{\}"
            }
        }
    }

    # wires, stubs and labels
    foreach seg [concat $segments $stubbed] {
        lassign $seg x1 y1 x2 y2 net
        lappend sch "N $x1 $y1 $x2 $y2 \{lab=$net\}"
    }
    set index 0
    foreach label $labels {
        lassign $label kind x y rot flip net
        incr index
        lappend sch "C \{$kind.sym\} $x $y $rot $flip \{name=l$index sig_type=std_logic lab=$net\}"
    }

    # group texts and frames
    foreach text [dict get $drawing texts] {
        lassign $text x y size body
        lappend sch "T \{[Text $body]\} $x $y 0 0 $size $size \{\}"
    }
    foreach frame [dict get $drawing frames] {
        lassign $frame x1 y1 x2 y2
        foreach {a b c d} [list $x1 $y1 $x2 $y1  $x2 $y1 $x2 $y2  $x2 $y2 $x1 $y2  $x1 $y2 $x1 $y1] {
            lappend sch "L 4 $a $b $c $d \{dash=4\}"
        }
    }

    # symbol, inputs on the left
    set left {}
    set right {}
    foreach port $ports {
        if {[PortDir $port] eq "in"} {lappend left $port} else {lappend right $port}
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set half [expr {10 + 10 * $rows}]
    set bx 100
    set sym {}
    lappend sym "v \{xschem version=3.4.7 file_version=1.2\n[Header $name $source]\n\}"
    lappend sym "G \{\}"
    lappend sym "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}"
    lappend sym "V \{\}" "S \{\}" "E \{\}"
    lappend sym "L 4 -$bx -$half $bx -$half \{\}" "L 4 $bx -$half $bx $half \{\}" \
        "L 4 $bx $half -$bx $half \{\}" "L 4 -$bx $half -$bx -$half \{\}"
    # pins and their names
    set ly [dict create]
    set i 0
    foreach port $left {dict set ly $port [list -1 [expr {-$half + 20 + 20 * $i}]]; incr i}
    set i 0
    foreach port $right {dict set ly $port [list 1 [expr {-$half + 20 + 20 * $i}]]; incr i}
    foreach port $ports {
        lassign [dict get $ly $port] side py
        set dir [PortDir $port]
        set tip [expr {$side * ($bx + 20)}]
        set edge [expr {$side * $bx}]
        lappend sym "B 5 [expr {$tip - 2.5}] [expr {$py - 2.5}] [expr {$tip + 2.5}] [expr {$py + 2.5}] \{name=$port dir=$dir\}"
        lappend sym "L 4 $tip $py $edge $py \{\}"
        if {$side < 0} {
            lappend sym "T \{$port\} [expr {$edge + 5}] [expr {$py - 6}] 0 0 0.2 0.2 \{\}"
        } else {
            lappend sym "T \{$port\} [expr {$edge - 5}] [expr {$py - 6}] 0 1 0.2 0.2 \{\}"
        }
    }
    lappend sym "T \{@symname\} -$bx [expr {-$half - 25}] 0 0 0.3 0.3 \{\}"
    lappend sym "T \{@name\} -$bx [expr {$half + 5}] 0 0 0.2 0.2 \{\}"

    # write both files
    file mkdir $outdir
    set sch_path [file join $outdir $name.sch]
    set sym_path [file join $outdir $name.sym]
    WriteFile $sch_path "[join $sch \n]\n"
    WriteFile $sym_path "[join $sym \n]\n"
    return [list $sch_path $sym_path]
}
