# wacsizer: source in tclsh for wac_char and wac_lna

package require Tcl 8.6
namespace eval ::wac {}
set ::wac::root [file dirname [file normalize [info script]]]
foreach module {kit sizing spice noise char lna schematic benches} {
    source [file join $::wac::root lib wacsizer $module.tcl]
}

proc wac_char {args} {
    set result [::wac::char::run {*}$args]
    puts [::wac::char::Report $result]
}

proc wac_lna {args} {
    set result [::wac::lna::run {*}$args]
    puts [::wac::lna::Report $result]
}
