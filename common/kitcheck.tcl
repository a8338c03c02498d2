# kitcheck.tcl -- tclsh common/kitcheck.tcl ?flow?
# Exits 1 with a GCG-KIT message when the kit (or, with "flow", the flow)
# is missing; prints the Magic rc file otherwise.
source [file join [file dirname [info script]] gcg.tcl]
if {[catch {
    set rc [gcg::kitfile magicrc]
    if {[lindex $argv 0] eq "flow"} { gcg::flow }
} msg]} {
    puts stderr $msg
    exit 1
}
puts $rc
