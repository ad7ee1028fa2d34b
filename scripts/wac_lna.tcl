# Runs wac_lna from the shell: tclsh scripts/wac_lna.tcl ?wac_lna options?
# Exits 1 with wac_lna's one-line error on a bad request or a failed run.

source [file join [file dirname [file dirname [file normalize [info script]]]] wacsizer.tcl]
if {[catch {wac_lna {*}$argv} message]} {
    puts stderr $message
    exit 1
}
