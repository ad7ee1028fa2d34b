# Tests of ::wac::schematic::write (lib/wacsizer/schematic.tcl) and of
# scripts/xschem_netlist.sh: the schematic is generated into a temporary folder,
# netlisted with xschem, and every device of the sizing file is looked for in the netlist
# with its nets and sizes. Pin places are read from the kit's symbols, not from the
# generator's table. Needs xschem and the kit; without them the tests fail.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer sizing.tcl]
source [file join $root lib wacsizer schematic.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_xschem [file join $pdk_root ihp-sg13g2 libs.tech xschem]
set netlister [file join $root scripts xschem_netlist.sh]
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
    global kit_xschem
    set result [dict create]
    foreach element [elements [file join $kit_xschem $symbol]] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $element -> x1 y1 x2 y2 body]} {
            dict set result [dict get [attrs $body] name] \
                [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return $result
}

# The sizing file's pin names -> the kit symbol's pin names.
set symbol_of {sg13_lv_nmos sg13g2_pr/sg13_lv_nmos.sym sg13_lv_pmos sg13g2_pr/sg13_lv_pmos.sym
               cap_cmim sg13g2_pr/cap_cmim.sym rppd sg13g2_pr/rppd.sym}
set pin_map {sg13_lv_nmos {d D g G s S b B} sg13_lv_pmos {d D g G s S b B}
             cap_cmim {top c0 bot c1} rppd {p P m M}}
set pin_order {sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b} cap_cmim {top bot} rppd {p m bn}}

# Generates and netlists one sizing file; returns {sizing sch sym netlist log}.
proc build {label sizing_path} {
    global tmp netlister
    set sizing [::wac::sizing::read $sizing_path]
    set dir [file join $tmp $label]
    lassign [::wac::schematic::write $sizing [file join $dir xschem] -source $sizing_path] sch sym
    set status [catch {exec bash $netlister $sch [file join $dir netlist] 2>@1} log]
    set netlist [file join $dir netlist [dict get $sizing name].spice]
    return [list $sizing $sch $sym $netlist $status $log]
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
# file, and on each pin (placed from the kit symbol) a wire with the pin's net whose other
# end holds a lab_pin of that net. Returns the problems.
proc check_drawing {sizing sch} {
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
        if {$rot != 0 || $flip != 0} {lappend problems "$name: rotated or flipped"; continue}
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

test schematic-draw-1 {the design: kit symbols, sizes from sizing.json, a wire and label on every pin} -body {
    check_drawing [lindex $live 0] [lindex $live 1]
} -result {}

test schematic-draw-2 {the test case: the same} -body {
    check_drawing [lindex $tiny 0] [lindex $tiny 1]
} -result {}

test schematic-draw-3 {one lab_pin per device pin} -body {
    set pins 0
    foreach dev [dict get [lindex $live 0] devices] {
        incr pins [dict size [dict get $pin_map [dict get $dev type]]]
    }
    expr {[regexp -all -line {^C \{lab_pin\.sym\}} [slurp [lindex $live 1]]] == $pins}
} -result 1

# ---- netlist ----

test schematic-netlist-1 {the .subckt line holds the eight ports in order} -body {
    regexp -line -inline {^\.subckt .*$} [slurp [lindex $live 3]]
} -result {{.subckt lna_core RFIN SRC DRN RFOUT IBIAS EN VDD VSS}}

test schematic-netlist-2 {every device of the design's sizing file, with its nets and sizes} -body {
    check_devices [lindex $live 0] [lindex $live 3]
} -result {}

test schematic-netlist-3 {every device of the test case, with its nets and sizes (w = 0.5 um * 3)} -body {
    list [check_devices [lindex $tiny 0] [lindex $tiny 3]] \
        [regexp -line {^XMP1 G1 EN VDD VDD sg13_lv_pmos w=1\.5u l=0\.2u ng=3 m=1$} [slurp [lindex $tiny 3]]]
} -result {{} 1}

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

file delete -force $tmp
cleanupTests
