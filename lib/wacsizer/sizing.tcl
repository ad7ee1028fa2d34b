# wacsizer: the reader of a sizing file (designs/<name>/sizing.json), the seam between the
# sizing tool and every view (schematic, benches, layout).
#
#   ::wac::sizing::read PATH   -> the file as a Tcl dict (JSON objects as dicts, arrays as lists)
#
# It fails with a one-line error that names the file on: a missing or unreadable file,
# garbled JSON, a missing key, an unknown kit or device type, a size that is not a number
# above 0, a device pin whose net is not a string, and a MOS whose nf (or ng) is not a
# positive integer.

package require Tcl 8.6
package require json
package require huddle
package require huddle::json
package provide wacsizer::sizing 0.1

if {[info commands ::wac::kit::require_kit] eq ""} {
    source [file join [file dirname [info script]] kit.tcl]
}

namespace eval ::wac::sizing {
    namespace export read

    # The device types a sizing file may hold. pins: the kit symbol's pin order
    # (MOS d g s b; cap_cmim top bot = c0 c1; rppd p m = P M, bn = the symbol's body).
    # sizes: numbers that must be above 0.
    variable device_types [dict create \
        sg13_lv_nmos [dict create class mos pins {d g s b} sizes {wf_um l_um}] \
        sg13_lv_pmos [dict create class mos pins {d g s b} sizes {wf_um l_um}] \
        cap_cmim     [dict create class cap pins {top bot}  sizes {w_um l_um}] \
        rppd         [dict create class res pins {p m bn}   sizes {w_um l_um}]]

    # Names that go into the schematic and the netlist unchanged.
    variable name_re {^[A-Za-z_][A-Za-z0-9_]*$}
}

# Raises the one-line error of the reader.
proc ::wac::sizing::Fail {path where message} {
    set text "sizing file $path"
    if {$where ne ""} {append text ": $where"}
    append text ": $message"
    return -level 2 -code error -errorcode {WAC SIZING} [regsub -all {\s*\n\s*} $text { }]
}

# The JSON type of the value at KEYS (a key or a list index each) of huddle H, or "missing".
# JSON names: huddle says dict for an object and list for an array.
proc ::wac::sizing::TypeOf {h args} {
    if {[catch {huddle type $h {*}$args} type]} {return missing}
    return [string map {dict object list array} $type]
}

proc ::wac::sizing::read {path} {
    variable device_types
    variable name_re

    if {![file isfile $path]} {
        Fail $path "" "no such file"
    }
    if {[catch {
        set chan [open $path r]
        fconfigure $chan -encoding utf-8
        set text [::read $chan]
        close $chan
    } message]} {
        Fail $path "" "cannot read: $message"
    }

    # Wrapped in an array, the text must hold exactly one JSON value: the parser alone
    # stops after the first value and ignores what follows.
    if {[catch {json::json2dict "\[$text\n\]"} wrapped]} {
        Fail $path "" "garbled JSON: $wrapped"
    }
    if {[llength $wrapped] != 1} {
        Fail $path "" "garbled JSON: more than one value at the top level"
    }
    set data [lindex $wrapped 0]
    # The same text with its JSON types, to tell a string from a number, list or object.
    if {[catch {huddle::json2huddle $text} h]} {
        Fail $path "" "garbled JSON: $h"
    }
    if {[TypeOf $h] ne "object"} {
        Fail $path "" "the top level is a JSON [TypeOf $h], expected an object"
    }

    # Top-level keys
    foreach {key type} {name string kit string pins array devices array} {
        set found [TypeOf $h $key]
        if {$found eq "missing"} {
            Fail $path "" "missing key \"$key\""
        }
        if {$found ne $type} {
            Fail $path $key "is a JSON $found, expected a JSON $type"
        }
    }
    set name [dict get $data name]
    if {![regexp $name_re $name]} {
        Fail $path name "\"$name\" is not a cell name (letters, digits, _)"
    }
    if {[catch {::wac::kit::require_kit [dict get $data kit]} message]} {
        Fail $path kit $message
    }

    # Ports, in port order
    set npins [huddle llength [huddle get $h pins]]
    if {$npins == 0} {
        Fail $path pins "the list is empty"
    }
    set ports {}
    for {set i 0} {$i < $npins} {incr i} {
        set type [TypeOf $h pins $i]
        if {$type ne "string"} {
            Fail $path "pins\[$i\]" "is a JSON $type, expected a string"
        }
        set port [lindex [dict get $data pins] $i]
        if {![regexp $name_re $port]} {
            Fail $path "pins\[$i\]" "\"$port\" is not a net name (letters, digits, _)"
        }
        if {$port in $ports} {
            Fail $path "pins\[$i\]" "port \"$port\" appears twice"
        }
        lappend ports $port
    }

    # Devices
    set ndev [huddle llength [huddle get $h devices]]
    if {$ndev == 0} {
        Fail $path devices "the list is empty"
    }
    set names {}
    for {set i 0} {$i < $ndev} {incr i} {
        set where "devices\[$i\]"
        set type [TypeOf $h devices $i]
        if {$type ne "object"} {
            Fail $path $where "is a JSON $type, expected an object"
        }
        set dev [lindex [dict get $data devices] $i]
        foreach {key want} {name string type string pins object} {
            set found [TypeOf $h devices $i $key]
            if {$found eq "missing"} {
                Fail $path $where "missing key \"$key\""
            }
            if {$found ne $want} {
                Fail $path "$where.$key" "is a JSON $found, expected a JSON $want"
            }
        }
        set dname [dict get $dev name]
        if {![regexp $name_re $dname]} {
            Fail $path "$where.name" "\"$dname\" is not a device name (letters, digits, _)"
        }
        if {$dname in $names} {
            Fail $path "$where.name" "device \"$dname\" appears twice"
        }
        lappend names $dname
        set where "$where ($dname)"
        set dtype [dict get $dev type]
        if {![dict exists $device_types $dtype]} {
            Fail $path "$where.type" "unknown device type \"$dtype\": expected one of\
                [join [dict keys $device_types] {, }]"
        }
        set spec [dict get $device_types $dtype]

        # Pins: exactly the type's pins, each a net name given as a JSON string
        set want_pins [dict get $spec pins]
        foreach pin $want_pins {
            set found [TypeOf $h devices $i pins $pin]
            if {$found eq "missing"} {
                Fail $path "$where.pins" "missing key \"$pin\" (a $dtype has pins [join $want_pins {, }])"
            }
            if {$found ne "string"} {
                Fail $path "$where.pins.$pin" "is a JSON $found, expected a string (a net name)"
            }
            set net [dict get $dev pins $pin]
            if {![regexp $name_re $net]} {
                Fail $path "$where.pins.$pin" "\"$net\" is not a net name (letters, digits, _)"
            }
        }
        foreach pin [huddle keys [huddle get $h devices $i pins]] {
            if {$pin ni $want_pins} {
                Fail $path "$where.pins" "unknown pin \"$pin\" (a $dtype has pins [join $want_pins {, }])"
            }
        }

        # Sizes: numbers above 0
        foreach key [dict get $spec sizes] {
            set found [TypeOf $h devices $i $key]
            if {$found eq "missing"} {
                Fail $path $where "missing key \"$key\""
            }
            set value [dict get $dev $key]
            if {$found ne "number" || ![::wac::kit::IsFinite $value]} {
                Fail $path "$where.$key" "\"$value\" is not a finite number"
            }
            if {!($value > 0)} {
                Fail $path "$where.$key" "size $value is not above 0"
            }
        }

        # Counts: nf (and ng when given) of a MOS, b (bends) of an rppd
        switch -- [dict get $spec class] {
            mos {
                foreach key {nf ng} {
                    set found [TypeOf $h devices $i $key]
                    if {$found eq "missing"} {
                        if {$key eq "nf"} {Fail $path $where "missing key \"nf\""}
                        continue
                    }
                    set value [dict get $dev $key]
                    if {$found ne "number" || ![regexp {^[1-9][0-9]*$} $value]} {
                        Fail $path "$where.$key" "\"$value\" is not a positive integer"
                    }
                }
                if {[dict exists $dev ng] && [dict get $dev ng] != [dict get $dev nf]} {
                    Fail $path "$where.ng" "ng [dict get $dev ng] differs from nf [dict get $dev nf]"
                }
            }
            res {
                set found [TypeOf $h devices $i b]
                if {$found eq "missing"} {
                    Fail $path $where "missing key \"b\""
                }
                set value [dict get $dev b]
                if {$found ne "number" || ![regexp {^(0|[1-9][0-9]*)$} $value]} {
                    Fail $path "$where.b" "\"$value\" is not a whole number of bends (0 or more)"
                }
            }
        }
    }
    return $data
}
