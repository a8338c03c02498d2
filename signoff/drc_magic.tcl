# drc_magic.tcl -- Magic batch script: full-style DRC of one layout.
#   env GCG_LAYOUT  a .gds or .mag file
#       GCG_TOP     its top cell
#       GCG_REPORT  the report to write
# The report holds "total N" and one line per rule with its count and the
# first boxes (microns).  Exits 0 when the check ran, whatever it found;
# errors (GCG-DRC-nnn) make Magic exit non-zero.
source [file join [file dirname [info script]] .. common gcg.tcl]

proc drc_main {} {
    foreach v {GCG_LAYOUT GCG_TOP GCG_REPORT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            return -code error "GCG-DRC-001 drc_magic: $v is not set"
        }
    }
    set layout $::env(GCG_LAYOUT)
    set top $::env(GCG_TOP)
    if {![file readable $layout]} {
        return -code error "GCG-DRC-002 drc_magic: cannot read layout '$layout'"
    }
    switch -exact -- [file extension $layout] {
        .gds {
            gds flatglob *_CDNS_*
            gds readonly true
            gds read $layout
        }
        .mag {
            addpath [file dirname $layout]
            addpath [gcg::build mag]
        }
        default {
            return -code error "GCG-DRC-003 drc_magic: layout must be .gds or .mag, got '$layout'"
        }
    }
    if {[lsearch -exact [cellname list allcells] $top] < 0 && [file extension $layout] eq ".gds"} {
        return -code error "GCG-DRC-004 drc_magic: no cell '$top' in $layout"
    }
    load $top -quiet
    select top cell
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
    gcg::writefile $::env(GCG_REPORT) $text
}

if {[catch drc_main msg]} {
    puts stderr $msg
    exit 1
}
quit -noprompt
