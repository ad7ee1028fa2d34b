# wacsizer: source this file in tclsh for the tool's commands.
#   wac_char -dev sg13_lv_nmos -wf 1.0 -l 0.13 -corners {typ ff ss} ?-nf 10? ?-vds 0.45? ?-f {2.44e9}? ?-out DIR?
#   wac_lna -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50 ?-q 10? ?-corner typ? ?-name lna_core? ?-out DIR?
# wac_signoff is not built yet (signoff/pending).

package require Tcl 8.6
namespace eval ::wac {}
set ::wac::root [file dirname [file normalize [info script]]]
foreach module {kit sizing spice noise char lna schematic benches} {
    source [file join $::wac::root lib wacsizer $module.tcl]
}

# Measures the characteristic current densities of a kit device at each corner, prints
# them beside the paper's figures and writes the table, plot and summary. Returns nothing;
# a bad option or a failed run raises a one-line error.
proc wac_char {args} {
    set result [::wac::char::run {*}$args]
    puts [::wac::char::Report $result]
}

# Sizes the LNA core for a request by the paper's seven steps, prints each step and the
# three designs side by side, and writes sizing.json into -out (default: a folder named by
# -name under the caller's folder).
proc wac_lna {args} {
    set result [::wac::lna::run {*}$args]
    puts [::wac::lna::Report $result]
}
