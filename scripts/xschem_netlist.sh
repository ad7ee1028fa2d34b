#!/usr/bin/env bash
# SPICE netlist of an xschem schematic as one subcircuit, for simulation and the schematic side
# of LVS, checked against the schematic's ports and devices.
set -euo pipefail

usage() { echo "usage: bash scripts/xschem_netlist.sh SCHEMATIC.sch OUTDIR" >&2; exit 2; }
netlist=""
# Remove the netlist on failure, so that make does not take a failed run as built.
fail() { echo "xschem_netlist: $*" >&2; [ -z "$netlist" ] || rm -f "$netlist"; exit 1; }

# arguments and tools
[ $# -eq 2 ] || usage
sch=$1
outdir=$2
. "$(dirname "$0")/xschem_setup.sh"

# output paths
name=$(basename "$sch" .sch)
mkdir -p "$outdir"
out_abs=$(cd "$outdir" && pwd)
netlist=$out_abs/$name.spice
log=$out_abs/$name.xschem.log
rm -f "$netlist" "$log"

# undo_type memory: without it, some of many xschem runs started in one second fail.
# top_is_subckt: the top level is written as .subckt NAME PORTS ... .ends.
# lvs_netlist 0: the symbols' format (XM1 ... sg13_lv_nmos w= l= ng= m=), not lvs_format.
status=0
HOME=$xhome xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0' \
    -o "$out_abs" -N "$name.spice" "$sch_abs" >"$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    cat "$log" >&2
    fail "xschem exited with status $status on $sch (log: $log)"
fi
[ -s "$netlist" ] || { cat "$log" >&2; fail "xschem wrote no netlist $netlist (log: $log)"; }

# check against schematic and symbol
cat >"$xhome/check.tcl" <<'TCL'
lassign $argv sch netlist name
proc fail {message} {
    puts stderr "xschem_netlist: $message"
    exit 1
}
# Elements of an xschem file: lines joined until their braces close.
proc elements {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set result {}
    set current ""
    foreach line [split $text \n] {
        if {$current eq ""} {set current $line} else {append current \n $line}
        if {[info complete $current]} {
            if {[string trim $current] ne ""} {lappend result $current}
            set current ""
        }
    }
    if {$current ne ""} {fail "unbalanced braces at the end of $path"}
    return $result
}
proc attr {attrs key} {
    if {[regexp "(?:^|\\s)$key=(\\S+)" $attrs -> value]} {return $value}
    return ""
}

set ports {}
set devices {}
foreach element [elements $sch] {
    if {[string index $element 0] ne "C"} continue
    if {[catch {lassign $element tag symbol x y rot flip attrs}]} {
        fail "cannot read this element of $sch: $element"
    }
    set base [file tail $symbol]
    switch -- $base {
        ipin.sym - opin.sym - iopin.sym {
            lappend ports [attr $attrs lab]
        }
        lab_pin.sym - lab_wire.sym - title.sym - launcher.sym - noconn.sym {}
        default {
            set devname [attr $attrs name]
            if {$devname eq ""} {fail "an instance of $symbol in $sch has no name"}
            lappend devices [string tolower "[attr $attrs spiceprefix]$devname"]
        }
    }
}
if {![llength $devices]} {fail "$sch has no devices"}

# Port order: the symbol's pins when the symbol is there, else the schematic's pins.
set order $ports
set sym [file rootname $sch].sym
if {[file exists $sym]} {
    set order {}
    foreach element [elements $sym] {
        if {[regexp {^B 5 } $element]} {
            lappend order [attr [lindex $element end] name]
        }
    }
    if {[lsort $order] ne [lsort $ports]} {
        fail "the pins of $sym ([join $order { }]) are not the ports of $sch ([join $ports { }])"
    }
}

set chan [open $netlist r]
set lines [split [read $chan] \n]
close $chan
# SPICE continuation lines (+) belong to the line before them.
set cards {}
foreach line $lines {
    if {[string index $line 0] eq "+" && [llength $cards]} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}
set state before
set found {}
foreach card $cards {
    set t [string trim $card]
    if {$t eq "" || [string index $t 0] eq "*"} continue
    set word [string tolower [lindex $t 0]]
    if {[regexp {^\.(lib|inc|include|model|param|option|options|control|endc|temp|global|save|op|ac|dc|tran|noise|sp)$} $word]} {
        fail "$netlist holds a $word line, which a schematic netlist must not: $t"
    }
    switch -- $state {
        before {
            if {$word ne ".subckt"} {fail "$netlist has \"$t\" before its .subckt line"}
            set want [list .subckt $name {*}$order]
            if {[string tolower [lrange $t 0 end]] ne [string tolower $want]} {
                fail "$netlist: the .subckt line is \"$t\", expected \"[join $want { }]\""
            }
            set state inside
        }
        inside {
            if {$word eq ".ends"} {set state after; continue}
            if {[string index $word 0] eq "."} {fail "$netlist holds \"$t\" inside the subcircuit"}
            if {$word ni $devices} {fail "$netlist holds $word, which is not a device of $sch"}
            if {$word in $found} {fail "$netlist holds $word twice"}
            lappend found $word
        }
        after {
            if {$word ne ".end"} {fail "$netlist holds \"$t\" after .ends"}
        }
    }
}
if {$state eq "before"} {fail "$netlist has no .subckt line"}
if {$state eq "inside"} {fail "$netlist has no .ends line"}
foreach dev $devices {
    if {$dev ni $found} {fail "$netlist lacks device $dev of $sch"}
}
TCL
tclsh "$xhome/check.tcl" "$sch_abs" "$netlist" "$name" || fail "the netlist does not match $sch"

echo "wrote $netlist ($name, devices checked against $sch)"
