# drc.tcl -- the kit's KLayout DRC deck (sky130A_mr.drc) on one layout.
#
# As a library (source it):
#   klayout_drc GDS TOP REPORT ?-threads N?
#       runs the deck on cell TOP of GDS in build/run/klayout_drc/TOP,
#       keeps the deck's lyrdb as REPORT's root name + .lyrdb, writes a
#       short text report REPORT, and returns a dict
#         total   number of faults (sum of the items' multiplicities)
#         rules   {rule count ...}, the rules that fired
#         checked number of rule categories the deck ran
#         categories  the names of those rule categories
#         items   {{rule cell value} ...}, every fault with its location (um)
#       Faults are data, not errors: the caller decides.  Errors:
#         GCG-KLD-001 wrong arguments
#         GCG-KLD-002 GDS file missing or unreadable
#         GCG-KLD-003 TOP is not a cell of GDS
#         GCG-KLD-004 klayout failed or wrote no report
#         GCG-KLD-005 malformed lyrdb report
#         GCG-KIT-00n nokit (from gcg::kitfile)
#   klayout_drc_parse LYRDB    the parser alone (the same dict)
#
# As a program:
#   tclsh drc.tcl GDS TOP REPORT          exit 1 when the deck finds faults
#   tclsh drc.tcl -dir LAYOUTDIR OUTDIR   every LAYOUTDIR/*.gds, top cell =
#                                         file root name; OUTDIR/<name>.rpt
#                                         and OUTDIR/summary.rpt; exit 1 on
#                                         any fault or when there is no GDS
#
# Switches passed to the deck (its variables, read in sky130A_mr.drc):
#   input, report (absolute paths), top_cell, feol=1, beol=1, offgrid=1,
#   floating_met=1, thr (its thread count; it would take 4 otherwise).
#   seal stays off: there is no seal ring in a cell or a block.
#   sram_exclude is left at its default (true): no SRAM cells here.
#
# floating_met on a lone cell or an array: the deck's only floating-metal
# rules are m1.x .. m5.x ("metal N not interacting with a via or contact
# below/above"), i.e. metal with no cut at all.  A standard cell's met1 is
# its rails, which carry mcon to the li1 rails, and a cell has no met2..met5,
# so the rule group applies honestly to a cell, to an array of cells and to
# the routed block alike: it stays on everywhere.

source [file join [file dirname [file normalize [info script]]] .. .. common gcg.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. qa strm.tcl]

namespace eval gcg::kld {
    # the deck's rule groups, always on (see the header)
    variable switches {feol 1 beol 1 offgrid 1 floating_met 1}

    proc xml_text {s} {
        return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $s]
    }
    proc unquote {s} {
        set s [string trim [xml_text $s]]
        if {[string length $s] >= 2 && [string index $s 0] eq "'" && [string index $s end] eq "'"} {
            set s [string range $s 1 end-1]
        }
        return $s
    }
}

# klayout_drc_parse lyrdb -- count the faults of a KLayout report database
proc klayout_drc_parse {lyrdb} {
    if {![file readable $lyrdb]} {
        return -code error "GCG-KLD-005 malformed report: cannot read '$lyrdb'"
    }
    set fh [open $lyrdb r]
    fconfigure $fh -encoding utf-8
    set x [read $fh]
    close $fh
    if {![regexp {<report-database>(.*)</report-database>\s*$} $x -> body]} {
        return -code error "GCG-KLD-005 malformed report '$lyrdb': no <report-database> element"
    }
    if {![regexp {<categories>(.*?)</categories>\s*<cells>} $body -> cats]} {
        return -code error "GCG-KLD-005 malformed report '$lyrdb': no categories list"
    }
    if {![regexp {<items>(.*)</items>} $body -> itemtext] && ![regexp {<items/>} $body]} {
        return -code error "GCG-KLD-005 malformed report '$lyrdb': no items list"
    }
    if {![info exists itemtext]} { set itemtext "" }
    set known [dict create]
    foreach {- n} [regexp -all -inline {<name>([^<]*)</name>} $cats] {
        dict set known [gcg::kld::unquote $n] 1
    }
    set nopen [regexp -all {<item>} $itemtext]
    set nclose [regexp -all {</item>} $itemtext]
    if {$nopen != $nclose} {
        return -code error "GCG-KLD-005 malformed report '$lyrdb': $nopen <item> but $nclose </item>"
    }
    set rules [dict create]
    set items {}
    set total 0
    foreach {- it} [regexp -all -inline {<item>(.*?)</item>} $itemtext] {
        if {![regexp {<category>([^<]*)</category>} $it -> cat]
            || ![regexp {<cell>([^<]*)</cell>} $it -> cell]} {
            return -code error "GCG-KLD-005 malformed report '$lyrdb': item without category or cell"
        }
        set cat [gcg::kld::unquote $cat]
        if {![dict exists $known $cat]} {
            return -code error "GCG-KLD-005 malformed report '$lyrdb': item of undeclared rule '$cat'"
        }
        set mult 1
        if {[regexp {<multiplicity>([^<]*)</multiplicity>} $it -> m]} {
            if {![string is integer -strict $m] || $m < 1} {
                return -code error "GCG-KLD-005 malformed report '$lyrdb': multiplicity '$m'"
            }
            set mult $m
        }
        set vals {}
        foreach {- v} [regexp -all -inline {<value>([^<]*)</value>} $it] {
            lappend vals [gcg::kld::xml_text $v]
        }
        dict incr rules $cat $mult
        incr total $mult
        lappend items [list $cat [gcg::kld::unquote $cell] [join $vals "; "]]
    }
    return [dict create total $total rules $rules checked [dict size $known] \
        categories [dict keys $known] items $items]
}

# klayout_drc gds top report ?-threads n?
proc klayout_drc {args} {
    set usage "klayout_drc GDS TOP REPORT ?-threads N?"
    if {[llength $args] != 3 && [llength $args] != 5} {
        return -code error "GCG-KLD-001 wrong arguments: $usage"
    }
    lassign $args gds top report
    set threads 1
    if {[llength $args] == 5} {
        lassign [lrange $args 3 4] opt threads
        if {$opt ne "-threads" || ![string is integer -strict $threads] || $threads < 1} {
            return -code error "GCG-KLD-001 wrong arguments: $usage"
        }
    }
    if {$top eq "" || $report eq ""} {
        return -code error "GCG-KLD-001 wrong arguments: $usage"
    }
    set gds [file normalize $gds]
    if {![file isfile $gds] || ![file readable $gds]} {
        return -code error "GCG-KLD-002 no GDS file '$gds'"
    }
    set deck [gcg::kitfile klayout_drc]
    if {[catch {gcg::strm::cellnames $gds} names]} {
        return -code error "GCG-KLD-002 unreadable GDS file '$gds': $names"
    }
    if {$top ni $names} {
        return -code error "GCG-KLD-003 no cell '$top' in '$gds' (cells: [lrange [lsort $names] 0 9][expr {[llength $names] > 10 ? { ...} : {}}])"
    }
    set report [file normalize $report]
    set lyrdb [file rootname $report].lyrdb
    file mkdir [file dirname $report]
    file delete -force $lyrdb
    set run [gcg::build run klayout_drc $top]
    file mkdir $run
    set log [file join $run klayout.log]
    set cmd [list klayout -b -r $deck -rd input=$gds -rd report=$lyrdb -rd top_cell=$top -rd thr=$threads]
    dict for {k v} $gcg::kld::switches { lappend cmd -rd $k=$v }
    set old [pwd]
    cd $run
    set rc [catch {exec {*}$cmd >$log 2>@1} out]
    cd $old
    if {$rc || ![file exists $lyrdb]} {
        set tail ""
        if {[file readable $log]} {
            set tail [join [lrange [split [string trim [gcg::readfile $log]] \n] end-5 end] \n]
        }
        return -code error "GCG-KLD-004 klayout failed on '$gds' (log $log): $out\n$tail"
    }
    set res [klayout_drc_parse $lyrdb]

    set t "klayout_drc $top\n"
    append t "layout   $gds\n"
    append t "deck     $deck\n"
    append t "switches [join [lmap {k v} $gcg::kld::switches {set _ $k=$v}] { }]\n"
    append t "lyrdb    $lyrdb\n"
    append t "rules checked [dict get $res checked]\n"
    append t "total    [dict get $res total]\n"
    dict for {r n} [dict get $res rules] {
        append t [format "rule %-14s %d\n" $r $n]
    }
    foreach it [dict get $res items] {
        lassign $it r c v
        append t "fault $r in $c: $v\n"
    }
    gcg::writefile $report $t
    return $res
}

# ---- program -----------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $::argv 0] eq "-dir"} {
            if {[llength $::argv] != 3} {
                error "GCG-KLD-001 wrong arguments: drc.tcl -dir LAYOUTDIR OUTDIR"
            }
            lassign $::argv - dir outdir
            set files [lsort [glob -nocomplain -directory $dir *.gds]]
            if {![llength $files]} {
                error "GCG-KLD-002 no GDS file in '$dir'"
            }
            set sum ""
            set bad 0
            foreach f $files {
                set top [file rootname [file tail $f]]
                set r [klayout_drc $f $top [file join $outdir $top.rpt]]
                append sum [format "%-20s %6d faults  %s\n" $top [dict get $r total] [dict get $r rules]]
                if {[dict get $r total] > 0} { incr bad }
            }
            gcg::writefile [file join $outdir summary.rpt] $sum
            puts -nonewline $sum
            if {$bad} { exit 1 }
        } else {
            if {[llength $::argv] != 3} {
                error "GCG-KLD-001 wrong arguments: drc.tcl GDS TOP REPORT"
            }
            set r [klayout_drc {*}$::argv]
            puts "[lindex $::argv 1]: [dict get $r total] faults [dict get $r rules]"
            if {[dict get $r total] > 0} {
                puts [gcg::readfile [lindex $::argv 2]]
                exit 1
            }
        }
    } msg]} {
        puts stderr $msg
        exit 2
    }
}
