# wac_lna from the shell

source [file join [file dirname [file dirname [file normalize [info script]]]] wacsizer.tcl]
if {[catch {wac_lna {*}$argv} message]} {
    puts stderr $message
    exit 1
}
