# xor.tcl -- is any of our cells a copy of a kit cell?
#
# Compares, for each of our cells, the geometry on the layers
#     diff 65/20, tap 65/44, poly 66/20, li1 67/20, met1 68/20
# (all five together) against every cell of sky130_fd_sc_hd (the kit's GDS)
# and sky130_fd_sc_hs (the flow's GDS), in the four orientations R0, MX, MY
# and R180 and at any offset, as a renamed, flipped or moved copy would be.
# The geometric XOR itself is KLayout's strmxor.
#
#   klayout_xor CELLS REPORT ?-work DIR?
#       CELLS: {name gdsfile ...} (our cells; top cell = name)
#       returns a dict
#         kitcells    number of kit cells compared against
#         candidates  {{ours kit orient} ...} that passed the prefilter
#         xors        number of strmxor runs
#         matches     {{ours kit orient} ...} whose XOR is empty
#       and writes the text report REPORT.
#   Errors: GCG-XOR-001 wrong arguments, GCG-XOR-002 missing GDS or cell,
#           GCG-XOR-003 strmxor failed, GCG-KIT-00n nokit / noflow,
#           GCG-STRM-00n unreadable GDS.
#
# Prefilter (exact, conservative).  For every layer L of the five, the
# width and height of the bounding box of all of the cell's shapes on L
# (flattened) is a property of the region on L alone: it does not depend
# on how the region is cut into polygons, and R0/MX/MY/R180 and any
# translation leave it unchanged.  So two cells whose regions are equal up
# to those transforms have the same five {w h} pairs (or the same empty
# layers); a kit cell that differs in any pair cannot be equal and is
# skipped.  For the remaining pairs, every orientation is aligned by the
# lower-left corner of the bounding box of all five layers (the only offset
# at which equal regions can coincide), the per-layer boxes are compared
# again at that offset, and what is still possible goes to strmxor.
#
# As a program:
#   tclsh xor.tcl REPORT            our cells (gcg::cells, build/gds/<c>.gds)
#   tclsh xor.tcl REPORT NAME=GDS ...
# exits 1 when any of our cells equals a kit cell.

source [file join [file dirname [file normalize [info script]]] .. .. common gcg.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. qa strm.tcl]

namespace eval gcg::xor {
    # layer/datatype of the compared kit layers, from the rule file
    variable layers [lmap n {diff tap poly li1 met1} {join [gcg::gdslayer $n] /}]
    variable orients {R0 MX MY R180}
    variable kitcache {}

    # polygons of a cell on the compared layers, in nanometres
    proc cellpolys {lib cell} {
        variable layers
        set p [gcg::strm::flatten $lib $cell $layers]
        set s [expr {[dict get $lib dbu] / 1e-9}]
        if {abs($s - 1.0) < 1e-6} { return $p }
        if {abs($s - round($s)) > 1e-6 || round($s) < 1} {
            return -code error "GCG-XOR-004 database unit [dict get $lib dbu] is not a multiple of 1 nm"
        }
        set s [expr {int(round($s))}]
        return [gcg::strm::transform_t $p [list $s 0 0 $s 0 0]]
    }

    # per-layer bounding boxes: dict layer -> {x1 y1 x2 y2}
    proc layerboxes {polys} {
        variable layers
        set by [dict create]
        foreach p $polys { dict lappend by [lindex $p 0]/[lindex $p 1] $p }
        set out [dict create]
        foreach l $layers {
            if {[dict exists $by $l]} { dict set out $l [gcg::strm::bbox [dict get $by $l]] }
        }
        return $out
    }

    # the orientation-free signature: {layer w h ...} over non-empty layers
    proc signature {boxes} {
        set s {}
        dict for {l b} $boxes {
            lassign $b x1 y1 x2 y2
            lappend s $l [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        }
        return $s
    }

    # kit cells: list of {lib cell polys signature}; read once per process
    proc kitcells {} {
        variable kitcache
        if {[llength $kitcache]} { return $kitcache }
        set out {}
        foreach {tag file} [list hd [gcg::kitfile hd_gds] hs [gcg::flowfile hs_gds]] {
            set lib [gcg::strm::read $file]
            foreach c [lsort [dict keys [dict get $lib cells]]] {
                set p [cellpolys $lib $c]
                lappend out [list $tag $c $p [signature [layerboxes $p]]]
            }
        }
        set kitcache $out
        return $out
    }

    proc runxor {a b} {
        set rc [catch {exec strmxor -s -l $a $b} out opts]
        if {!$rc} { return 1 }
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            # strmxor exits non-zero when the layouts differ; anything it
            # prints in silent mode is an error of its own
            set out [string trim [regsub {child process exited abnormally$} [string trim $out] ""]]
            if {$out ne ""} {
                return -code error "GCG-XOR-003 strmxor failed on $a $b: $out"
            }
            return 0
        }
        return -code error "GCG-XOR-003 strmxor failed on $a $b: $out"
    }
}

proc klayout_xor {args} {
    set usage "klayout_xor CELLS REPORT ?-work DIR?"
    if {[llength $args] != 2 && [llength $args] != 4} {
        return -code error "GCG-XOR-001 wrong arguments: $usage"
    }
    lassign $args cells report
    set work [gcg::build run xor]
    if {[llength $args] == 4} {
        if {[lindex $args 2] ne "-work"} {
            return -code error "GCG-XOR-001 wrong arguments: $usage"
        }
        set work [lindex $args 3]
    }
    if {![llength $cells] || [llength $cells] % 2} {
        return -code error "GCG-XOR-001 CELLS must be a list {name gdsfile ...}"
    }
    # read ours first, so that a missing file stops before the kit is read
    set ours {}
    foreach {name file} $cells {
        if {![file isfile $file]} {
            return -code error "GCG-XOR-002 no GDS file '$file' for cell $name"
        }
        set lib [gcg::strm::read $file]
        if {![dict exists $lib cells $name]} {
            return -code error "GCG-XOR-002 no cell '$name' in '$file'"
        }
        set p [gcg::xor::cellpolys $lib $name]
        if {![llength $p]} {
            return -code error "GCG-XOR-002 cell '$name' in '$file' has no shape on $gcg::xor::layers"
        }
        lappend ours [list $name $file $p [gcg::xor::layerboxes $p]]
    }
    set kit [gcg::xor::kitcells]
    file mkdir $work
    set cands {}
    set matches {}
    set nxor 0
    set rpt ""
    foreach o $ours {
        lassign $o name file p boxes
        set sig [gcg::xor::signature $boxes]
        set ab [gcg::strm::bbox $p]
        set fa [file join $work $name.a.gds]
        gcg::strm::write $fa [dict create CMP $p]
        set mine {}
        foreach k $kit {
            lassign $k tag kc kp ksig
            if {$ksig ne $sig} continue
            foreach or $gcg::xor::orients {
                set t [gcg::strm::transform $kp $or]
                lassign [gcg::strm::bbox $t] x1 y1
                set t [gcg::strm::translate $t [expr {[lindex $ab 0] - $x1}] [expr {[lindex $ab 1] - $y1}]]
                if {[gcg::xor::layerboxes $t] ne $boxes} continue
                lappend cands [list $name $kc $or]
                set fb [file join $work $name.b.gds]
                gcg::strm::write $fb [dict create CMP $t]
                incr nxor
                if {[gcg::xor::runxor $fa $fb]} {
                    lappend matches [list $name $kc $or]
                    lappend mine "  EQUAL   $kc ($tag) $or"
                } else {
                    lappend mine "  differs $kc ($tag) $or (same layer boxes, XOR not empty)"
                }
            }
        }
        append rpt "$name ($file): [llength $mine] XOR run(s)\n"
        if {[llength $mine]} { append rpt [join $mine \n]\n }
    }
    set head "klayout_xor: layers $gcg::xor::layers, orientations $gcg::xor::orients, any offset\n"
    append head "kit: [gcg::kitfile hd_gds]\n     [gcg::flowfile hs_gds]\n"
    append head "kit cells [llength $kit], our cells [llength $ours], candidates [llength $cands], strmxor runs $nxor\n"
    append head "matches [llength $matches]\ntotal [llength $matches]\n"
    foreach m $matches { append head "MATCH [join $m { }]\n" }
    gcg::writefile $report $head$rpt
    return [dict create kitcells [llength $kit] candidates $cands xors $nxor matches $matches]
}

# ---- program -----------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] < 1} {
            error "GCG-XOR-001 wrong arguments: xor.tcl REPORT ?NAME=GDS ...?"
        }
        set report [lindex $::argv 0]
        set cells {}
        if {[llength $::argv] == 1} {
            foreach c [gcg::cells] { lappend cells $c [gcg::build gds $c.gds] }
        } else {
            foreach a [lrange $::argv 1 end] {
                if {![regexp {^([^=]+)=(.+)$} $a -> n f]} {
                    error "GCG-XOR-001 wrong argument '$a': expected NAME=GDS"
                }
                lappend cells $n $f
            }
        }
        set r [klayout_xor $cells $report]
        puts [gcg::readfile $report]
        if {[llength [dict get $r matches]]} { exit 1 }
    } msg]} {
        puts stderr $msg
        exit 2
    }
}
