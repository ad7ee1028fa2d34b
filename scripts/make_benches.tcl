# Writes benches/<name>/values.spice from a sizing file.
#   tclsh scripts/make_benches.tcl designs/lna_core/sizing.json benches/lna_core
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wacsizer sizing.tcl]
source [file join $root lib wacsizer benches.tcl]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/make_benches.tcl SIZING OUTDIR"
    exit 2
}
lassign $argv sizing_path outdir
if {[catch {
    set sizing [::wac::sizing::read $sizing_path]
    puts [::wac::benches::write_values $sizing $outdir]
} message]} {
    puts stderr $message
    exit 1
}
