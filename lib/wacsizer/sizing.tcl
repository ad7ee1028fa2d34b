# wacsizer: reader of designs/<name>/sizing.json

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

    # Pins in the kit symbol's order: cap_cmim's top and bot are its c0 and c1, rppd's p and m
    # its P and M, and rppd's bn the symbol's body attribute.
    variable device_types [dict create \
        sg13_lv_nmos [dict create class mos pins {d g s b} sizes {wf_um l_um}] \
        sg13_lv_pmos [dict create class mos pins {d g s b} sizes {wf_um l_um}] \
        cap_cmim     [dict create class cap pins {top bot}  sizes {w_um l_um}] \
        rppd         [dict create class res pins {p m bn}   sizes {w_um l_um}]]

    # cell, device and net names
    variable name_re {^[A-Za-z_][A-Za-z0-9_]*$}
}

proc ::wac::sizing::Fail {path where message} {
    set text "sizing file $path"
    if {$where ne ""} {append text ": $where"}
    append text ": $message"
    return -level 2 -code error -errorcode {WAC SIZING} [regsub -all {\s*\n\s*} $text { }]
}

# JSON type names, not huddle's: object for its dict and array for its list.
proc ::wac::sizing::TypeOf {h args} {
    if {[catch {huddle type $h {*}$args} type]} {return missing}
    return [string map {dict object list array} $type]
}

proc ::wac::sizing::read {path} {
    variable device_types
    variable name_re

    # read the text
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

    # Wrap the text in an array and require one element: the parser alone stops after the
    # first value and ignores what follows.
    if {[catch {json::json2dict "\[$text\n\]"} wrapped]} {
        Fail $path "" "garbled JSON: $wrapped"
    }
    if {[llength $wrapped] != 1} {
        Fail $path "" "garbled JSON: more than one value at the top level"
    }
    set data [lindex $wrapped 0]
    # Parse again with huddle, which keeps the JSON types: json2dict reads "1" and 1 alike,
    # and "1 2" like [1, 2].
    if {[catch {huddle::json2huddle $text} h]} {
        Fail $path "" "garbled JSON: $h"
    }
    if {[TypeOf $h] ne "object"} {
        Fail $path "" "the top level is a JSON [TypeOf $h], expected an object"
    }

    # top-level keys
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

    # ports, in port order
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

    # each device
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

        # exactly the type's pins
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

        # sizes above 0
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

        # MOS fingers, rppd bends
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
