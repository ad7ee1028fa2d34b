# Tests of ::wac::schematic::write (lib/wacsizer/schematic.tcl), scripts/xschem_netlist.sh
# and scripts/xschem_svg.sh: the schematic is generated into a temporary folder, netlisted
# with xschem, and every device of the sizing file is looked for in the netlist with its nets
# and sizes. The drawing's nets are also read from its geometry here, with pin places from the
# kit's symbols and xschem's rotation rule, not from the generator's table. Needs xschem and
# the kit; without them the tests fail.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer sizing.tcl]
source [file join $root lib wacsizer schematic.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_xschem [file join $pdk_root ihp-sg13g2 libs.tech xschem]
set netlister [file join $root scripts xschem_netlist.sh]
set svg_script [file join $root scripts xschem_svg.sh]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    wac_schematic_test_[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc spew {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Elements of an xschem file: lines joined until their braces close.
proc elements {path} {
    set result {}
    set current ""
    foreach line [split [slurp $path] \n] {
        if {$current eq ""} {set current $line} else {append current \n $line}
        if {[info complete $current]} {
            if {[string trim $current] ne ""} {lappend result $current}
            set current ""
        }
    }
    return $result
}

# key=value attributes of an instance as a dict.
proc attrs {text} {
    set result [dict create]
    foreach {- key value} [regexp -all -inline {([^\s=]+)=(\S+)} $text] {
        dict set result $key $value
    }
    return $result
}

# A SPICE number with an optional scale letter, as a double.
proc spice_num {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mant scale]} {
        error "not a SPICE number: $text"
    }
    set factor [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} \
        [string tolower $scale]]
    return [expr {$mant * $factor}]
}

proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Pin name -> {x y} of a kit symbol, from its B 5 lines (box centres).
proc kit_pins {symbol} {
    global kit_xschem kit_pins_read
    if {[info exists kit_pins_read($symbol)]} {return $kit_pins_read($symbol)}
    set result [dict create]
    foreach element [elements [file join $kit_xschem $symbol]] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $element -> x1 y1 x2 y2 body]} {
            dict set result [dict get [attrs $body] name] \
                [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set kit_pins_read($symbol) $result
    return $result
}

# The sizing file's pin names -> the kit symbol's pin names.
set symbol_of {sg13_lv_nmos sg13g2_pr/sg13_lv_nmos.sym sg13_lv_pmos sg13g2_pr/sg13_lv_pmos.sym
               cap_cmim sg13g2_pr/cap_cmim.sym rppd sg13g2_pr/rppd.sym}
set pin_map {sg13_lv_nmos {d D g G s S b B} sg13_lv_pmos {d D g G s S b B}
             cap_cmim {top c0 bot c1} rppd {p P m M}}
set pin_order {sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b} cap_cmim {top bot} rppd {p m bn}}

# Generates and netlists one sizing file; returns {sizing sch sym netlist status log}.
proc build {label sizing_path} {
    build_dict $label [::wac::sizing::read $sizing_path] $sizing_path
}

proc build_dict {label sizing source} {
    global tmp netlister
    set dir [file join $tmp $label]
    lassign [::wac::schematic::write $sizing [file join $dir xschem] -source $source] sch sym
    set status [catch {exec bash $netlister $sch [file join $dir netlist] 2>@1} log]
    set netlist [file join $dir netlist [dict get $sizing name].spice]
    return [list $sizing $sch $sym $netlist $status $log]
}

# A copy of SIZING with pin PIN of device DEVICE on NET.
proc with_net {sizing device pin net} {
    set devices {}
    foreach dev [dict get $sizing devices] {
        if {[dict get $dev name] eq $device} {dict set dev pins $pin $net}
        lappend devices $dev
    }
    dict set sizing devices $devices
    return $sizing
}

# Netlist cards inside the subcircuit: lower-case instance name -> tokens.
proc netlist_cards {path} {
    set result [dict create]
    foreach line [split [slurp $path] \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] in {* .}} continue
        dict set result [string tolower [lindex $t 0]] $t
    }
    return $result
}

# Checks every device of SIZING in NETLIST: nets in the kit symbol's pin order, model,
# and sizes. Returns a list of mismatches (empty when all agree).
proc check_devices {sizing netlist} {
    global pin_order
    set cards [netlist_cards $netlist]
    set problems {}
    foreach dev [dict get $sizing devices] {
        set name [dict get $dev name]
        set type [dict get $dev type]
        set key [string tolower X$name]
        if {![dict exists $cards $key]} {
            lappend problems "$name: not in the netlist"
            continue
        }
        set tokens [dict get $cards $key]
        set nets {}
        foreach pin [dict get $pin_order $type] {lappend nets [dict get $dev pins $pin]}
        set n [llength $nets]
        if {[lrange $tokens 1 $n] ne $nets} {
            lappend problems "$name: nets [lrange $tokens 1 $n], expected $nets"
        }
        if {[lindex $tokens [expr {$n + 1}]] ne $type} {
            lappend problems "$name: model [lindex $tokens [expr {$n + 1}]], expected $type"
        }
        set params [dict create]
        foreach token [lrange $tokens [expr {$n + 2}] end] {
            if {[regexp {^(\w+)=(.*)$} $token -> k v]} {dict set params [string tolower $k] $v}
        }
        switch -- $type {
            sg13_lv_nmos - sg13_lv_pmos {
                set want [dict create w [expr {[dict get $dev wf_um] * [dict get $dev nf] * 1e-6}] \
                    l [expr {[dict get $dev l_um] * 1e-6}] ng [dict get $dev nf] m 1]
            }
            cap_cmim {
                set want [dict create w [expr {[dict get $dev w_um] * 1e-6}] \
                    l [expr {[dict get $dev l_um] * 1e-6}] m 1]
            }
            rppd {
                set want [dict create w [expr {[dict get $dev w_um] * 1e-6}] \
                    l [expr {[dict get $dev l_um] * 1e-6}] b [dict get $dev b] m 1]
            }
        }
        dict for {k v} $want {
            if {![dict exists $params $k]} {
                lappend problems "$name: no $k="
            } elseif {![same [spice_num [dict get $params $k]] $v]} {
                lappend problems "$name: $k=[dict get $params $k], expected $v"
            }
        }
    }
    # nothing in the subcircuit that the sizing file does not have
    set known {}
    foreach dev [dict get $sizing devices] {lappend known [string tolower X[dict get $dev name]]}
    foreach key [dict keys $cards] {
        if {$key ni $known} {lappend problems "$key: in the netlist, not in the sizing file"}
    }
    return $problems
}

set live [build live [file join $root designs lna_core sizing.json]]
set tiny [build tiny [file join $root tests cases sizing_ok.json]]

# ---- generated files ----

test schematic-files-1 {the netlister succeeds on both schematics} -body {
    list [lindex $live 4] [lindex $tiny 4]
} -result {0 0}

test schematic-files-2 {the first lines of the .sch and .sym say they are generated} -body {
    set result {}
    foreach path [lrange $live 1 2] {
        set head [join [lrange [split [slurp $path] \n] 0 3] \n]
        lappend result [regexp {^v \{xschem version=3\.4\.7} $head] \
            [regexp {Generated by wacsizer .* from \S*sizing\.json} $head] \
            [regexp {Do not edit} $head]
    }
    set result
} -result {1 1 1 1 1 1}

test schematic-files-3 {the sizing file's name names the two files} -body {
    list [file tail [lindex $live 1]] [file tail [lindex $live 2]] [file tail [lindex $tiny 1]]
} -result {lna_core.sch lna_core.sym tiny_lna.sch}

# ---- ports ----

# The ports of a schematic: {symbol lab} of each ipin, opin and iopin, in file order.
proc sch_ports {path} {
    set result {}
    foreach element [elements $path] {
        if {[regexp {^C \{(ipin|opin|iopin)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}$} $element -> kind body]} {
            lappend result $kind [dict get [attrs $body] lab]
        }
    }
    return $result
}

test schematic-ports-1 {one pin per port, in port order, with its direction} -body {
    sch_ports [lindex $live 1]
} -result {ipin RFIN iopin SRC iopin DRN opin RFOUT ipin IBIAS ipin EN iopin VDD iopin VSS}

test schematic-ports-2 {the test case's ports, in its order} -body {
    sch_ports [lindex $tiny 1]
} -result {ipin RFIN opin RFOUT ipin EN iopin VDD iopin VSS}

test schematic-sym-1 {the symbol's pins are the ports in port order} -body {
    set result {}
    foreach element [elements [lindex $live 2]] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$} $element -> body]} {
            lappend result [dict get [attrs $body] name]
        }
    }
    list [regexp {type=subcircuit} [slurp [lindex $live 2]]] $result
} -result {1 {RFIN SRC DRN RFOUT IBIAS EN VDD VSS}}

# ---- devices, wires and labels ----

# Checks, for each device of SIZING in SCH: the kit symbol, the parameters from the sizing
# file, and with STUBS, for a drawing of the spare area only, on each pin (placed from the
# kit symbol) a wire with the pin's net whose other end holds a lab_pin of that net. Returns
# the problems.
proc check_drawing {sizing sch stubs} {
    global symbol_of pin_map
    set instances [dict create]
    set wires {}
    set labels [dict create]
    foreach element [elements $sch] {
        if {[regexp {^C \{(\S+)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $element -> sym x y rot flip body]} {
            set a [attrs $body]
            if {$sym eq "lab_pin.sym"} {
                dict lappend labels "$x $y" [dict get $a lab]
            } elseif {[dict exists $a name] && ![string match *pin.sym $sym]} {
                dict set instances [dict get $a name] [list $sym $x $y $rot $flip $a]
            }
        } elseif {[regexp {^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}$} $element -> x1 y1 x2 y2 lab]} {
            lappend wires [list $x1 $y1 $x2 $y2 $lab]
        }
    }
    set problems {}
    foreach dev [dict get $sizing devices] {
        set name [dict get $dev name]
        set type [dict get $dev type]
        if {![dict exists $instances $name]} {lappend problems "$name: not drawn"; continue}
        lassign [dict get $instances $name] sym x y rot flip a
        if {$sym ne [dict get $symbol_of $type]} {lappend problems "$name: symbol $sym"}
        if {$stubs && ($rot != 0 || $flip != 0)} {lappend problems "$name: rotated or flipped"; continue}
        # parameters
        switch -- $type {
            sg13_lv_nmos - sg13_lv_pmos {
                set want [list w [expr {[dict get $dev wf_um] * [dict get $dev nf] * 1e-6}] \
                    l [expr {[dict get $dev l_um] * 1e-6}] ng [dict get $dev nf]]
            }
            cap_cmim {
                set want [list w [expr {[dict get $dev w_um] * 1e-6}] l [expr {[dict get $dev l_um] * 1e-6}]]
            }
            rppd {
                set want [list w [expr {[dict get $dev w_um] * 1e-6}] l [expr {[dict get $dev l_um] * 1e-6}] \
                    b [dict get $dev b]]
                if {[dict get $a body] ne [dict get $dev pins bn]} {
                    lappend problems "$name: body [dict get $a body], expected [dict get $dev pins bn]"
                }
            }
        }
        foreach {k v} $want {
            if {![dict exists $a $k] || ![same [spice_num [dict get $a $k]] $v]} {
                lappend problems "$name: $k=[expr {[dict exists $a $k] ? [dict get $a $k] : {}}], expected $v"
            }
        }
        if {[dict get $a model] ne $type} {lappend problems "$name: model [dict get $a model]"}
        if {!$stubs} continue
        # a wire and a label on every pin
        set places [kit_pins $sym]
        foreach {pin sympin} [dict get $pin_map $type] {
            set net [dict get $dev pins $pin]
            lassign [dict get $places $sympin] px py
            set px [expr {$x + $px}]
            set py [expr {$y + $py}]
            set found 0
            foreach wire $wires {
                lassign $wire x1 y1 x2 y2 lab
                if {$x1 == $px && $y1 == $py} {set far "$x2 $y2"} \
                elseif {$x2 == $px && $y2 == $py} {set far "$x1 $y1"} \
                else continue
                if {$lab ne $net} {lappend problems "$name.$pin: wire labelled $lab, expected $net"}
                if {![dict exists $labels $far] || $net ni [dict get $labels $far]} {
                    lappend problems "$name.$pin: no lab_pin $net at the wire's end"
                }
                set found 1
            }
            if {!$found} {lappend problems "$name.$pin: no wire at $px $py"}
        }
    }
    return $problems
}

# xschem's place of symbol point DX DY of an instance at X Y: the flip mirrors x first, then
# each rotation step turns (x, y) into (-y, x).
proc place {x y rot flip dx dy} {
    if {$flip} {set dx [expr {-$dx}]}
    for {set i 0} {$i < $rot} {incr i} {lassign [list [expr {-$dy}] $dx] dx dy}
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

proc on_wire {x y wire} {
    lassign $wire x1 y1 x2 y2
    expr {($x - $x1) * ($y2 - $y1) == ($y - $y1) * ($x2 - $x1)
        && $x >= min($x1, $x2) && $x <= max($x1, $x2) && $y >= min($y1, $y2) && $y <= max($y1, $y2)}
}

# The drawing of SCH as xschem joins it: a wire joins another where one's end lies on the
# other; a pin, label or port joins a wire anywhere on it and whatever sits at its place.
# Returns a dict: instances (name -> symbol x y rot flip attributes), wires, and groups, each
# {pins names wires}, pins as DEVICE.pin in the sizing's names, names the labels and ports.
proc drawing {sch} {
    global pin_map
    set back [dict create]
    dict for {type pairs} $pin_map {
        foreach {pin sympin} $pairs {dict set back $type $sympin $pin}
    }
    set instances [dict create]
    set wires {}
    set items {}
    foreach element [elements $sch] {
        if {[regexp {^C \{(\S+)\} (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $element -> sym x y rot flip body]} {
            set a [attrs $body]
            if {$sym in {lab_pin.sym lab_wire.sym ipin.sym opin.sym iopin.sym}} {
                lappend items [list $x $y name [dict get $a lab]]
            } else {
                dict set instances [dict get $a name] [list $sym $x $y $rot $flip $a]
                set type [dict get $a model]
                dict for {sympin point} [kit_pins $sym] {
                    if {![dict exists $back $type $sympin]} continue
                    lassign [place $x $y $rot $flip {*}$point] px py
                    lappend items [list $px $py pin [dict get $a name].[dict get $back $type $sympin]]
                }
            }
        } elseif {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $element -> x1 y1 x2 y2]} {
            lappend wires [list $x1 $y1 $x2 $y2]
        }
    }
    # wires first, then the points; one union-find over both
    set nodes [concat $wires $items]
    set count [llength $nodes]
    set nwires [llength $wires]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {lappend parent $i}
    set find {{parent i} {
        while {[lindex $parent $i] != $i} {set i [lindex $parent $i]}
        return $i
    }}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $nodes $i]
            set b [lindex $nodes $j]
            if {$j < $nwires} {
                lassign $a x1 y1 x2 y2
                lassign $b u1 v1 u2 v2
                set joined [expr {[on_wire $x1 $y1 $b] || [on_wire $x2 $y2 $b]
                    || [on_wire $u1 $v1 $a] || [on_wire $u2 $v2 $a]}]
            } elseif {$i < $nwires} {
                set joined [on_wire {*}[lrange $b 0 1] $a]
            } else {
                set joined [expr {[lrange $a 0 1] eq [lrange $b 0 1]}]
            }
            if {$joined} {
                set ra [apply $find $parent $i]
                set rb [apply $find $parent $j]
                if {$ra != $rb} {lset parent $ra $rb}
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set r [apply $find $parent $i]
        if {![dict exists $groups $r]} {dict set groups $r {pins {} names {} wires {}}}
        if {$i < $nwires} {
            dict set groups $r wires [linsert [dict get $groups $r wires] end [lindex $nodes $i]]
            continue
        }
        lassign [lindex $nodes $i] - - kind what
        if {$kind eq "pin"} {
            dict set groups $r pins [linsert [dict get $groups $r pins] end $what]
        } elseif {$what ni [dict get $groups $r names]} {
            dict set groups $r names [linsert [dict get $groups $r names] end $what]
        }
    }
    dict create instances $instances wires $wires groups [dict values $groups]
}

# Checks the nets of SCH read from its drawing against SIZING: each device pin in a group
# named by exactly one label or port, that name the pin's net. Returns the problems.
proc check_nets {sizing sch} {
    global pin_map
    set problems {}
    set net_of [dict create]
    foreach group [dict get [drawing $sch] groups] {
        set names [dict get $group names]
        set pins [dict get $group pins]
        if {[llength $names] > 1} {lappend problems "short: [join $names { and }] at [join $pins { }]"}
        if {![llength $names] && [llength $pins]} {lappend problems "unnamed: [join $pins { }]"}
        foreach pin $pins {dict set net_of $pin [lindex $names 0]}
    }
    foreach dev [dict get $sizing devices] {
        foreach {pin -} [dict get $pin_map [dict get $dev type]] {
            set key [dict get $dev name].$pin
            set want [dict get $dev pins $pin]
            if {![dict exists $net_of $key]} {
                lappend problems "$key: not drawn"
            } elseif {[dict get $net_of $key] ne $want} {
                lappend problems "$key: on [dict get $net_of $key], expected $want"
            }
        }
    }
    return $problems
}

# The group of SCH holding pin KEY, or {} when none does.
proc group_of {sch key} {
    foreach group [dict get [drawing $sch] groups] {
        if {$key in [dict get $group pins]} {return $group}
    }
    return {}
}

# lab_pin labels of SCH as {x y net}
proc lab_pins {sch} {
    set result {}
    foreach element [elements $sch] {
        if {[regexp {^C \{lab_pin\.sym\} (\S+) (\S+) \S+ \S+ \{(.*)\}$} $element -> x y body]} {
            lappend result [list $x $y [dict get [attrs $body] lab]]
        }
    }
    return $result
}

test schematic-draw-1 {the design: kit symbols and sizes from sizing.json} -body {
    check_drawing [lindex $live 0] [lindex $live 1] 0
} -result {}

test schematic-draw-2 {the test case, in the spare area: the same, and a wire and label on every pin} -body {
    check_drawing [lindex $tiny 0] [lindex $tiny 1] 1
} -result {}

test schematic-draw-3 {the test case: one lab_pin per device pin} -body {
    set pins 0
    foreach dev [dict get [lindex $tiny 0] devices] {
        incr pins [dict size [dict get $pin_map [dict get $dev type]]]
    }
    expr {[llength [lab_pins [lindex $tiny 1]]] == $pins}
} -result 1

test schematic-draw-4 {the design's nets, read from its wires, labels, ports and the kit's pins, are the sizing's} -body {
    check_nets [lindex $live 0] [lindex $live 1]
} -result {}

test schematic-draw-5 {the test case's nets, read the same way} -body {
    check_nets [lindex $tiny 0] [lindex $tiny 1]
} -result {}

test schematic-draw-6 {the net reading finds a short and an unnamed wire in edited copies of the design} -body {
    set dir [file join $tmp reading]
    file mkdir $dir
    set text [slurp [lindex $live 1]]
    spew [file join $dir short.sch] "$text\nN 860 460 880 460 \{lab=MID\}\nN 880 460 880 400 \{lab=MID\}\n"
    set unlabelled [regsub -line {^C \{lab_wire\.sym\} 860 460 .*$} $text {}]
    if {$unlabelled eq $text} {error "no MID label to remove"}
    spew [file join $dir unnamed.sch] $unlabelled
    set result {}
    foreach copy {short unnamed} {
        set problems [check_nets [lindex $live 0] [file join $dir $copy.sch]]
        lappend result [lsearch -inline -glob $problems "$copy:*"]
    }
    set result
} -result {{short: MID and VSS at M1.d M2.s M2.b} {unnamed: M1.d M2.s}}

# ---- wires of the design ----

test schematic-wires-1 {wires join M1's drain to M2's source and M3 to M4; no lab_pin on MID or MIRD} -body {
    set sch [lindex $live 1]
    set mid [group_of $sch M1.d]
    set mird [group_of $sch M4.s]
    set ibias [group_of $sch M4.d]
    set local {}
    foreach label [lab_pins $sch] {
        if {[lindex $label 2] in {MID MIRD}} {lappend local $label}
    }
    list [expr {"M2.s" in [dict get $mid pins]}] [llength [dict get $mid wires]] \
        [expr {"M3.d" in [dict get $mird pins]}] [llength [dict get $mird wires]] \
        [expr {"M3.g" in [dict get $ibias pins]}] [dict get $mid names] [dict get $mird names] $local
} -result {1 1 1 1 1 MID MIRD {}}

test schematic-wires-2 {the design: the RF path and the enable block are wired, not labelled} -body {
    set sch [lindex $live 1]
    set result {}
    foreach {a b} {CIN.top @RFIN CIN.bot M1.g CEX.top M1.g RB.m M1.g CEX.bot M1.s M2.d COUT.top
                   MPSW.d M2.g CDCAS.top M2.g MPINV.d MNINV.d MNCAS.g MPINV.d MNG1.g MNINV.d
                   MNBIAS.g MNINV.d MPINV.g MNINV.g MNEN.d MNINV.g} {
        set group [group_of $sch $a]
        if {[string index $b 0] eq "@"} {
            lappend result [expr {[string range $b 1 end] in [dict get $group names]}]
        } else {
            lappend result [expr {$b in [dict get $group pins] && [llength [dict get $group wires]]}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# A wire crosses a device when it runs through the inside of the symbol's body: the MOS
# channel and gate, the capacitor's plates, the resistor's zigzag, as boxes around the origin.
set bodies {sg13_lv_nmos {-15 -25 15 25} sg13_lv_pmos {-15 -25 15 25}
            cap_cmim {-10 -20 10 20} rppd {-8 -20 8 20}}

proc crossings {sch} {
    global bodies
    set d [drawing $sch]
    set problems {}
    dict for {name instance} [dict get $d instances] {
        lassign $instance sym x y rot flip a
        lassign [dict get $bodies [dict get $a model]] bx1 by1 bx2 by2
        lassign [place $x $y $rot $flip $bx1 $by1] ax1 ay1
        lassign [place $x $y $rot $flip $bx2 $by2] ax2 ay2
        set left [expr {min($ax1, $ax2)}]; set right [expr {max($ax1, $ax2)}]
        set top [expr {min($ay1, $ay2)}]; set bottom [expr {max($ay1, $ay2)}]
        foreach wire [dict get $d wires] {
            lassign $wire x1 y1 x2 y2
            if {$x1 == $x2} {
                set hit [expr {$x1 > $left && $x1 < $right
                    && min($y1, $y2) < $bottom && max($y1, $y2) > $top}]
            } else {
                set hit [expr {$y1 > $top && $y1 < $bottom
                    && min($x1, $x2) < $right && max($x1, $x2) > $left}]
            }
            if {$hit} {lappend problems "$name: crossed by $wire"}
        }
    }
    return $problems
}

test schematic-wires-3 {no wire of the design runs through a device} -body {
    crossings [lindex $live 1]
} -result {}

test schematic-wires-4 {a wire through a device body is found (M1's gate wire drawn on through M1)} -body {
    set dir [file join $tmp crossing]
    file mkdir $dir
    set text [slurp [lindex $live 1]]
    spew [file join $dir lna_core.sch] "$text\nN 800 520 880 520 \{lab=G1\}\n"
    crossings [file join $dir lna_core.sch]
} -result {{M1: crossed by 800 520 880 520}}

# M2's source moved to a net of its own: the wire from M1's drain is not drawn.
set edited [build_dict edited [with_net [lindex $live 0] M2 s MID2] edited.json]

test schematic-wires-5 {a planned wire between two nets is not drawn; both pins get a label of their net} -body {
    set sch [lindex $edited 1]
    set m1 [group_of $sch M1.d]
    set m2 [group_of $sch M2.s]
    set labels {}
    foreach label [lab_pins $sch] {
        if {[lindex $label 2] in {MID MID2}} {lappend labels $label}
    }
    list [expr {"M2.s" in [dict get $m1 pins]}] [dict get $m1 names] [dict get $m2 names] $labels \
        [expr {[llength [lab_pins $sch]] - [llength [lab_pins [lindex $live 1]]]}] \
        [check_nets [lindex $edited 0] $sch]
} -result {0 MID MID2 {{860 470 MID} {860 450 MID2}} 2 {}}

test schematic-wires-6 {the netlist of the edited copy holds the edited nets} -body {
    list [lindex $edited 4] [check_devices [lindex $edited 0] [lindex $edited 3]] \
        [regexp -line {^XM2 DRN VCAS MID2 VSS } [slurp [lindex $edited 3]]] \
        [regexp -line {^XM1 MID G1 SRC VSS } [slurp [lindex $edited 3]]]
} -result {0 {} 1 1}

test schematic-wires-7 {every pin of the design moved alone to a net of its own: the drawing keeps the edited nets} -body {
    set problems {}
    set count 0
    foreach dev [dict get [lindex $live 0] devices] {
        foreach {pin -} [dict get $pin_map [dict get $dev type]] {
            set copy [with_net [lindex $live 0] [dict get $dev name] $pin NEWNET]
            set dir [file join $tmp sweep [dict get $dev name].$pin]
            if {[catch {::wac::schematic::write $copy $dir} message]} {
                lappend problems "[dict get $dev name].$pin: $message"
                continue
            }
            foreach problem [check_nets $copy [file join $dir lna_core.sch]] {
                lappend problems "[dict get $dev name].$pin: $problem"
            }
            incr count
        }
    }
    list $count $problems
} -result {56 {}}

test schematic-spare-1 {devices the drawing has no place for, or of another type, go to the spare area on labelled stubs} -body {
    set copy [lindex $live 0]
    set devices {}
    foreach dev [dict get $copy devices] {
        if {[dict get $dev name] eq "MNEN"} {dict set dev type sg13_lv_pmos}
        lappend devices $dev
    }
    lappend devices {name CX type cap_cmim pins {top G1 bot VSS} w_um 10.0 l_um 10.0}
    dict set copy devices $devices
    set sch [lindex [::wac::schematic::write $copy [file join $tmp spare]] 0]
    set spare [dict create name lna_core devices {}]
    foreach dev $devices {
        if {[dict get $dev name] in {MNEN CX}} {dict lappend spare devices $dev}
    }
    set places {}
    dict for {name instance} [dict get [drawing $sch] instances] {
        if {$name in {MNEN CX}} {lappend places $name [lrange $instance 1 2]}
    }
    list [check_nets $copy $sch] [check_drawing $spare $sch 1] $places
} -result {{} {} {MNEN {100 1340} CX {500 1340}}}

# ---- the writer's net check ----

test schematic-check-1 {a wire ending on a wire of another net fails} -body {
    ::wac::schematic::CheckNets {{0 0 100 0 A} {50 0 50 50 B}} {}
} -returnCodes error -result {schematic: a wire of B at 50 0 touches a wire of A}

test schematic-check-2 {a wire ending one unit short of another net passes} -body {
    ::wac::schematic::CheckNets {{0 0 100 0 A} {50 1 50 50 B}} {}
} -result {}

test schematic-check-3 {wires of two nets that cross pass; a pin of one on the other fails} -body {
    list [catch {::wac::schematic::CheckNets {{0 0 100 0 A} {50 -50 50 50 B}} {}} m1] $m1 \
        [catch {::wac::schematic::CheckNets {{0 0 100 0 A}} {{40 0 B {pin M1.g}}}} m2] $m2
} -result {0 {} 1 {schematic: pin M1.g at 40 0 touches a wire of A}}

test schematic-check-4 {two labels of two nets at one place fail, in either order} -body {
    list [catch {::wac::schematic::CheckNets {} {{0 0 A {a label A}} {0 0 B {a label B}}}} m1] $m1 \
        [catch {::wac::schematic::CheckNets {} {{0 0 B {a label B}} {0 0 A {a label A}}}} m2] $m2
} -result {1 {schematic: a label A at 0 0 touches a label B of B} 1 {schematic: a label B at 0 0 touches a label A of A}}

test schematic-check-5 {collinear wires of one net are joined; of two nets they are kept apart} -body {
    list [lsort [::wac::schematic::Merge {{0 0 50 0 A} {30 0 100 0 A} {0 10 0 40 A}}]] \
        [lsort [::wac::schematic::Merge {{0 0 50 0 A} {60 0 100 0 B}}]]
} -result {{{0 0 100 0 A} {0 10 0 40 A}} {{0 0 50 0 A} {60 0 100 0 B}}}

test schematic-check-6 {a drawn wire of the table that meets another net makes the writer fail} -setup {
    set saved $::wac::schematic::drawings
    dict set ::wac::schematic::drawings lna_core wires \
        [linsert [dict get $::wac::schematic::drawings lna_core wires] end \
            {CEX.bot @SRC {{700 640} {760 640} {760 520} {760 680}}}]
} -body {
    ::wac::schematic::write [lindex $live 0] [file join $tmp short]
} -cleanup {
    set ::wac::schematic::drawings $saved
} -returnCodes error -result {schematic: a wire of SRC at 760 520 touches a wire of G1}

# B's end on the middle of A is given once as B's first end and once as its second: a check
# that probed one end of each wire would pass one of the two.
test schematic-check-7 {a wire of another net ending on a wire's middle fails, whichever of its ends it is} -body {
    list [catch {::wac::schematic::CheckNets {{0 0 100 0 A} {50 0 50 50 B}} {}} m1] $m1 \
        [catch {::wac::schematic::CheckNets {{0 0 100 0 A} {50 50 50 0 B}} {}} m2] $m2
} -result {1 {schematic: a wire of B at 50 0 touches a wire of A} 1 {schematic: a wire of B at 50 0 touches a wire of A}}

# ---- netlist ----

test schematic-netlist-1 {the .subckt line holds the eight ports in order} -body {
    regexp -line -inline {^\.subckt .*$} [slurp [lindex $live 3]]
} -result {{.subckt lna_core RFIN SRC DRN RFOUT IBIAS EN VDD VSS}}

test schematic-netlist-2 {every device of the design's sizing file, with its nets and sizes} -body {
    check_devices [lindex $live 0] [lindex $live 3]
} -result {}

# Mismatches of the device cards of NETLIST against EXPECTED: instance -> {nets model
# parameters}, the parameters as name value pairs in SI units. A card or parameter missing,
# extra or of another value is one problem each.
proc card_mismatches {netlist expected} {
    set cards [netlist_cards $netlist]
    set problems {}
    dict for {name card} $expected {
        lassign $card nets model params
        set key [string tolower $name]
        if {![dict exists $cards $key]} {
            lappend problems "$name: not in the netlist"
            continue
        }
        set tokens [dict get $cards $key]
        set n [llength $nets]
        if {[lrange $tokens 1 $n] ne $nets} {
            lappend problems "$name: nets [lrange $tokens 1 $n], expected $nets"
        }
        if {[lindex $tokens [expr {$n + 1}]] ne $model} {
            lappend problems "$name: model [lindex $tokens [expr {$n + 1}]], expected $model"
        }
        set found [dict create]
        foreach token [lrange $tokens [expr {$n + 2}] end] {
            if {[regexp {^(\w+)=(.*)$} $token -> k v]} {
                dict set found [string tolower $k] $v
            } else {
                lappend problems "$name: stray token $token"
            }
        }
        if {[lsort [dict keys $found]] ne [lsort [dict keys $params]]} {
            lappend problems "$name: parameters [dict keys $found], expected [dict keys $params]"
        }
        dict for {k v} $params {
            if {[dict exists $found $k] && ![same [spice_num [dict get $found $k]] $v]} {
                lappend problems "$name: $k=[dict get $found $k], expected $v"
            }
        }
    }
    foreach key [dict keys $cards] {
        if {[string toupper $key] ni [string toupper [dict keys $expected]]} {
            lappend problems "$key: in the netlist, not expected"
        }
    }
    return $problems
}

# The values of tests/cases/sizing_ok.json written out here, not derived from the sizing dict:
# a MOS w is the finger width times the fingers (M1 20 x 1 um, MP1 3 x 0.5 um).
test schematic-netlist-3 {every device of the test case, with its nets and sizes as written here} -body {
    card_mismatches [lindex $tiny 3] {
        XM1  {{DRN G1 VSS VSS} sg13_lv_nmos {w 20e-6 l 0.13e-6 ng 20 m 1}}
        XMP1 {{G1 EN VDD VDD}  sg13_lv_pmos {w 1.5e-6 l 0.2e-6 ng 3 m 1}}
        XC1  {{RFIN G1}        cap_cmim     {w 30e-6 l 25e-6 m 1}}
        XC2  {{DRN RFOUT}      cap_cmim     {w 8.7e-6 l 9.1e-6 m 1}}
        XR1  {{VDD DRN VSUB}   rppd         {w 0.5e-6 l 20e-6 b 0 m 1}}
    }
} -result {}

test schematic-netlist-4 {no model, library or option lines; nothing after .ends} -body {
    set text [slurp [lindex $live 3]]
    list [regexp -nocase -line {^\s*\.(lib|inc|include|model|param|option)} $text] \
        [regexp {\.ends\s*(\.end\s*)?$} $text]
} -result {0 1}

# ---- bad input ----

test schematic-bad-1 {a dict without devices fails} -body {
    ::wac::schematic::write {name x pins {A}} [file join $tmp bad1]
} -returnCodes error -match glob -result {*no key "devices"*}

test schematic-bad-2 {a device type without a kit symbol fails} -body {
    ::wac::schematic::write {name x pins {A} devices {{name Q1 type npn13G2 pins {c A}}}} \
        [file join $tmp bad2]
} -returnCodes error -match glob -result {*Q1 has type "npn13G2"*}

test schematic-bad-3 {the netlister fails on a missing schematic} -body {
    catch {exec bash $netlister [file join $tmp no_such.sch] [file join $tmp bad3] 2>@1} message
} -result 1

# Copies the tiny schematic and symbol into DIR with EDIT (a string map) on the .sch or
# the .sym, runs the netlister, and returns {status message}.
proc netlist_edited {dir which edit} {
    global tiny netlister
    file mkdir $dir
    foreach path [lrange $tiny 1 2] {
        set text [slurp $path]
        if {[file extension $path] eq ".$which"} {
            set edited [string map $edit $text]
            if {$edited eq $text} {error "the edit changed nothing in $path"}
            set text $edited
        }
        spew [file join $dir [file tail $path]] $text
    }
    set status [catch {exec bash $netlister [file join $dir tiny_lna.sch] [file join $dir out] 2>@1} message]
    list $status [regexp {lacks|not the ports|no such|unbalanced|not a device|exited|wrote no} $message] \
        [file exists [file join $dir out tiny_lna.spice]]
}

test schematic-bad-4 {a device whose symbol is missing from the kit makes the netlister fail} -body {
    netlist_edited [file join $tmp bad4] sch {sg13g2_pr/cap_cmim.sym sg13g2_pr/nokit_cmim.sym}
} -result {1 1 0}

test schematic-bad-5 {a symbol that lacks a port makes the netlister fail} -body {
    netlist_edited [file join $tmp bad5] sym {{name=EN dir=in} {name=ENX dir=in}}
} -result {1 1 0}

test schematic-bad-6 {a schematic with an unbalanced brace makes the netlister fail} -body {
    netlist_edited [file join $tmp bad6] sch [list "b=0 m=1\}" "b=0 m=1"]
} -result {1 1 0}

# ---- SVG view ----

# the lines a script printed, less the one exec adds on a non-zero exit
proc lines_of {message} {
    lsearch -all -inline -not -exact [split [string trim $message] \n] {child process exited abnormally}
}

set svg_live [file join $tmp live lna_core.svg]
set svg_status [catch {exec bash $svg_script [lindex $live 1] $svg_live 2>@1} svg_log]

test schematic-svg-1 {the SVG view of the design: generated by xschem, says so and from which file, small} -body {
    set text [slurp $svg_live]
    set head [split [string range $text 0 600] \n]
    list $svg_status [lindex $head 0] \
        [regexp {^<!-- Generated by scripts/xschem_svg\.sh \(XSCHEM V3\.4\.7 SVG export\) from \S*lna_core\.sch\. Do not edit} [lindex $head 1]] \
        [string match {<svg *} [lindex $head 2]] [expr {[file size $svg_live] < 60000}] \
        [regexp {>M1<} $text] [regexp {>RFIN<} $text] [regexp {>MID<} $text]
} -result {0 {<?xml version="1.0" encoding="UTF-8"?>} 1 1 1 1 1 1}

test schematic-svg-2 {the SVG step fails on a missing schematic, in one line, and writes nothing} -body {
    set out [file join $tmp svg2 none.svg]
    set status [catch {exec bash $svg_script [file join $tmp no_such.sch] $out 2>@1} message]
    list $status [llength [lines_of $message]] [string match {xschem_svg: no such schematic:*} $message] \
        [file exists $out]
} -result {1 1 1 0}

test schematic-svg-3 {the SVG step fails on a symbol missing from the kit, and removes the old view} -body {
    set dir [file join $tmp svg3]
    file mkdir $dir
    spew [file join $dir lna_core.sch] [string map {sg13g2_pr/cap_cmim.sym sg13g2_pr/nokit_cmim.sym} \
        [slurp [lindex $live 1]]]
    spew [file join $dir lna_core.svg] "old view"
    set status [catch {exec bash $svg_script [file join $dir lna_core.sch] [file join $dir lna_core.svg] 2>@1} message]
    list $status [llength [lines_of $message]] \
        [string match {xschem_svg: xschem found no symbol sg13g2_pr/nokit_cmim.sym in *} $message] \
        [file exists [file join $dir lna_core.svg]]
} -result {1 1 1 0}

file delete -force $tmp
cleanupTests
