# libname.tcl -- prints the Liberty library name (e.g.
# sky130_gcg_sc__tt_025C_1v80) for characterization/char.mk
source [file join [file dirname [file normalize [info script]]] char.tcl]
if {[catch {puts [gcg::char::libname]} msg]} {
    puts stderr $msg
    exit 1
}
