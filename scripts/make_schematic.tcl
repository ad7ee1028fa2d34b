# Writes the xschem schematic and symbol of a block from its sizing file.
# Usage: tclsh scripts/make_schematic.tcl designs/lna_core/sizing.json xschem
# (make schematic runs exactly this). Exits 1 with a one-line error on bad input.

set lib [file join [file dirname [file dirname [file normalize [info script]]]] lib wacsizer]
source [file join $lib kit.tcl]
source [file join $lib sizing.tcl]
source [file join $lib schematic.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/make_schematic.tcl SIZING_JSON OUTDIR"
    exit 2
}
lassign $argv sizing_path outdir
if {[catch {
    set sizing [::wac::sizing::read $sizing_path]
    set written [::wac::schematic::write $sizing $outdir -source $sizing_path]
} message]} {
    puts stderr "make_schematic: $message"
    exit 1
}
foreach path $written {
    puts "wrote $path"
}
