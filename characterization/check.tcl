# check.tcl -- the regenerated Liberty files (every corner) and Verilog
# views against the committed ones (views/lib, views/verilog):
#   tclsh characterization/check.tcl -out REPORT
# Liberty: structure identical, every number within tolerance (libcheck);
# Verilog: equal line for line (vcheck).  Exits 1 on any difference.
source [file join [file dirname [file normalize [info script]]] mkverilog.tcl]

if {[llength $argv] != 2 || [lindex $argv 0] ne "-out"} {
    puts stderr "GCG-LIBCHK-001 usage: tclsh check.tcl -out REPORT"
    exit 2
}
set v [gcg::rule library name].v
set checks {}
foreach c [gcg::rule library corners] {
    set lib [gcg::char::libname $c].lib
    lappend checks "Liberty $c" libcheck [gcg::path views lib $lib] [gcg::build lib $lib]
}
lappend checks Verilog vcheck [gcg::path views verilog $v] [gcg::build verilog $v]
set rpt ""
set fail 0
foreach {what cmd ref new} $checks {
    if {[catch {$cmd $ref $new} r]} {
        append rpt "FAIL $what: [string map {\" ' \{ ( \} )} $r]\n"
        set fail 1
    } else {
        append rpt "PASS $what [file tail $new]: $r\n"
    }
}
append rpt "result [expr {$fail ? "fail" : "pass"}]\n"
gcg::writefile [lindex $argv 1] $rpt
puts -nonewline $rpt
exit $fail
