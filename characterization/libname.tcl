# libname.tcl -- prints Liberty library names for characterization/char.mk:
#   tclsh libname.tcl          the tt corner's (e.g. sky130_gcg_sc__tt_025C_1v80)
#   tclsh libname.tcl -all     every corner's, in the rule file's order
source [file join [file dirname [file normalize [info script]]] char.tcl]
if {$argv ni {{} -all}} {
    puts stderr "GCG-CHAR-003 usage: tclsh libname.tcl ?-all?"
    exit 2
}
if {[catch {
    if {$argv eq "-all"} {
        puts [lmap c [gcg::rule library corners] {gcg::char::libname $c}]
    } else {
        puts [gcg::char::libname]
    }
} msg]} {
    puts stderr $msg
    exit 1
}
