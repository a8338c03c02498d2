# verdict.tcl -- tclsh signoff/verdict.tcl REPORT ...
# Reads sign-off reports and exits 1 when one of them records a miss (a
# report passes when every verdict line in it passes):
#   "total N"   (DRC)          passes when N is 0
#   "result X"  (LVS, checks)  passes when X is match or pass
#   "faults N"  (LEF, QA)      passes when N is 0
# A report with none of these lines is itself a miss (GCG-SO-002).
source [file join [file dirname [info script]] .. common gcg.tcl]

# every verdict line of a report must pass
proc verdict {report} {
    set text [gcg::readfile $report]
    set seen 0
    set misses {}
    foreach line [split $text \n] {
        set k [lindex $line 0]
        set v [lindex $line 1]
        switch -exact -- $k {
            total - faults {
                incr seen
                if {$v ne "0"} { lappend misses "$k $v" }
            }
            result {
                incr seen
                if {$v ni {match pass}} { lappend misses "result $v" }
            }
        }
    }
    if {!$seen} {
        return -code error "GCG-SO-002 $report holds no verdict line (total, faults or result)"
    }
    return [expr {[llength $misses] ? [list fail {*}$misses] : "pass"}]
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh signoff/verdict.tcl REPORT ..."
    exit 2
}
set bad 0
foreach r $argv {
    if {[catch {verdict $r} v]} {
        puts stderr $v
        set bad 1
        continue
    }
    puts "[format %-5s [lindex $v 0]] [file tail $r] [lrange $v 1 end]"
    if {[lindex $v 0] ne "pass"} { set bad 1 }
}
exit $bad
