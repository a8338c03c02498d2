# drc_magic.tcl -- Magic batch script: full-style DRC of one layout.
#   env GCG_LAYOUT  a .gds or .mag file
#       GCG_TOP     its top cell
#       GCG_REPORT  the report to write
# The report holds "total N" and one line per rule with its count and the
# first boxes (microns).  Exits 0 when the check ran, whatever it found;
# errors (GCG-DRC-001, GCG-MAG-nnn) make Magic exit non-zero.
source [file join [file dirname [info script]] .. common gcg.tcl]
source [gcg::path signoff magic_layout.tcl]

proc drc_main {} {
    set e [gcg::envs GCG-DRC-001 drc_magic {GCG_LAYOUT GCG_TOP GCG_REPORT}]
    set layout [dict get $e GCG_LAYOUT]
    set top [dict get $e GCG_TOP]
    gcg::magic::open_layout $layout $top
    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    set why [drc listall why]
    set total 0
    set lines {}
    set unit [cif scale out]
    foreach {rule boxes} $why {
        set n [llength $boxes]
        incr total $n
        set first {}
        foreach b [lrange $boxes 0 2] {
            set um {}
            foreach v $b { lappend um [format %.3f [expr {$v * $unit}]] }
            lappend first "($um)"
        }
        lappend lines "$n\t$rule\t[join $first { }]"
    }
    set text "layout $layout\ntop $top\nstyle drc(full)\ntotal $total\n"
    foreach l [lsort -decreasing -integer -index 0 $lines] { append text "$l\n" }
    gcg::writefile [dict get $e GCG_REPORT] $text
}

if {[catch drc_main msg]} {
    puts stderr $msg
    exit 1
}
quit -noprompt
