# One generated view of a block from its sizing file: the xschem schematic and symbol, or the
# benches' values.spice, whose tran step window comes from the committed characterisation.

set lib [file join [file dirname [file dirname [file normalize [info script]]]] lib wacsizer]
source [file join $lib kit.tcl]
source [file join $lib sizing.tcl]
source [file join $lib schematic.tcl]
source [file join $lib benches.tcl]
set char [file join [file dirname [file dirname $lib]] char sg13_lv_nmos.json]

if {[llength $argv] != 3 || [lindex $argv 0] ni {schematic benches}} {
    puts stderr "usage: tclsh scripts/make_view.tcl schematic|benches SIZING_JSON OUTDIR"
    exit 2
}
lassign $argv view sizing_path outdir
if {[catch {
    set sizing [::wac::sizing::read $sizing_path]
    switch -- $view {
        schematic {set written [::wac::schematic::write $sizing $outdir -source $sizing_path]}
        benches   {set written [list [::wac::benches::write_values $sizing $outdir $char]]}
    }
} message]} {
    puts stderr "make_view $view: $message"
    exit 1
}
foreach path $written {
    puts "wrote $path"
}
