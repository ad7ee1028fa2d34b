# Runs wac_char from the shell: tclsh scripts/wac_char.tcl ?wac_char options?
# Exits 1 with wac_char's one-line error on bad input or a failed run.

source [file join [file dirname [file dirname [file normalize [info script]]]] wacsizer.tcl]
if {[catch {wac_char {*}$argv} message]} {
    puts stderr $message
    exit 1
}
