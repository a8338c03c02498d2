# lefcheck.tcl -- QA kit: a library's LEF against its layout (GDS).
#
#   gcg::qa::lef_vs_layout LEF GDSFILES
#       -> list of faults, each {cell what detail}; empty when the LEF
#          agrees with the layout:
#          - every MACRO has a cell of that name in the GDS
#          - SIZE equals the cell boundary (prBoundary) when the GDS has one
#          - every pin rectangle on a kit layer with a drawing purpose lies
#            on drawn shapes of that layer (flattened)
#          - every pin has a label of its name, on the pin's layer (label or
#            pin purpose), inside one of its rectangles on that layer
#       Pins on layers the kit map has no drawing for (e.g. pwell) are not
#       checked; they are listed by gcg::qa::lef_unchecked.
#
# Command line:
#   tclsh qa/lefcheck.tcl LEF GDS ?GDS ...? ?-report FILE?
# exits 1 and prints the faults when there are any, 2 on bad input.

source [file join [file dirname [info script]] .. common gcg.tcl]
source [gcg::path qa gds.tcl]
source [gcg::path qa lef.tcl]

namespace eval gcg::qa {
    variable eps 0.0005
}

# is rectangle r covered by the union of rects?
proc gcg::qa::covered {r rects} {
    variable eps
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    set near {}
    foreach u $rects {
        lassign $u a b c d
        if {$c <= $x1 + $eps || $a >= $x2 - $eps || $d <= $y1 + $eps || $b >= $y2 - $eps} continue
        lappend near $u
        foreach v [list $a $c] { if {$v > $x1 && $v < $x2} { lappend xs $v } }
        foreach v [list $b $d] { if {$v > $y1 && $v < $y2} { lappend ys $v } }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xm [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        if {[lindex $xs $i+1] - [lindex $xs $i] < $eps} continue
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            if {[lindex $ys $j+1] - [lindex $ys $j] < $eps} continue
            set ym [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set in 0
            foreach u $near {
                lassign $u a b c d
                if {$xm > $a && $xm < $c && $ym > $b && $ym < $d} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

proc gcg::qa::inside {x y r} {
    variable eps
    lassign $r x1 y1 x2 y2
    return [expr {$x >= $x1 - $eps && $x <= $x2 + $eps && $y >= $y1 - $eps && $y <= $y2 + $eps}]
}

# read several GDS files into one cell dict
proc gcg::qa::read_gds {files} {
    if {[llength $files] == 0} {
        return -code error "GCG-QA-001 no GDS file given"
    }
    set all [dict create dbu 1e-9 cells [dict create]]
    foreach f $files {
        set g [gcg::gds::read $f]
        if {[dict get $all cells] ne "" && abs([dict get $g dbu] - [dict get $all dbu]) > 1e-15} {
            return -code error "GCG-QA-003 $f: database unit [dict get $g dbu] differs from the other GDS files"
        }
        dict set all dbu [dict get $g dbu]
        dict for {name c} [dict get $g cells] {
            dict set all cells $name $c
        }
    }
    return $all
}

proc gcg::qa::has_drawing {layer} {
    return [expr {[dict exists [gcg::rule gds_layers] $layer]
                  && [lindex [gcg::rule gds_layers $layer] 0] ne ""}]
}

proc gcg::qa::lef_vs_layout {lef gdsfiles} {
    variable eps
    set macros [gcg::lef::read $lef]
    if {[dict size $macros] == 0} {
        return -code error "GCG-QA-002 $lef holds no MACRO"
    }
    set gds [read_gds $gdsfiles]
    set faults {}
    dict for {cell m} $macros {
        if {![dict exists $gds cells $cell]} {
            lappend faults [list $cell missing "no cell $cell in the GDS"]
            continue
        }
        # size against the boundary
        set bnd [gcg::gds::shapes $gds $cell {*}[gcg::gdslayer prBoundary]]
        if {[llength $bnd] > 0 && [llength [dict get $m size]] == 2} {
            lassign [lindex $bnd 0] bx1 by1 bx2 by2
            lassign [dict get $m size] w h
            lassign [dict get $m origin] ox oy
            if {abs(($bx2 - $bx1) - $w) > $eps || abs(($by2 - $by1) - $h) > $eps
                || abs($bx1 + $ox) > $eps || abs($by1 + $oy) > $eps} {
                lappend faults [list $cell size "SIZE $w BY $h ORIGIN $ox $oy, boundary ($bx1 $by1 $bx2 $by2)"]
            }
        }
        set drawn [dict create]
        dict for {pin p} [dict get $m pins] {
            set labelled 0
            set checked 0
            foreach port [dict get $p ports] {
                lassign $port layer r
                if {![has_drawing $layer]} continue
                set checked 1
                if {![dict exists $drawn $layer]} {
                    dict set drawn $layer [gcg::gds::shapes $gds $cell {*}[gcg::gdslayer $layer] 1]
                }
                if {![covered $r [dict get $drawn $layer]]} {
                    lappend faults [list $cell pin "$pin: $layer rectangle ($r) is not on drawn $layer"]
                }
                foreach purpose {label pin} {
                    if {[catch {gcg::gdslayer $layer $purpose} ld]} continue
                    foreach t [gcg::gds::texts $gds $cell {*}$ld] {
                        lassign $t s x y
                        if {$s eq $pin && [inside $x $y $r]} { set labelled 1 }
                    }
                }
            }
            if {$checked && !$labelled} {
                lappend faults [list $cell label "$pin: no label $pin inside its pin shapes"]
            }
        }
    }
    return $faults
}

# pins of a LEF whose layers the check cannot see: {cell pin layer}
proc gcg::qa::lef_unchecked {lef} {
    set out {}
    dict for {cell m} [gcg::lef::read $lef] {
        dict for {pin p} [dict get $m pins] {
            foreach port [dict get $p ports] {
                set layer [lindex $port 0]
                if {![has_drawing $layer]} { lappend out [list $cell $pin $layer] }
            }
        }
    }
    return [lsort -unique $out]
}

if {[info exists argv0] && [file tail $argv0] eq "lefcheck.tcl"} {
    set report ""
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-report"} {
            incr i
            set report [lindex $argv $i]
        } else {
            lappend files $a
        }
    }
    if {[llength $files] < 2 || ($report eq "" && "-report" in $argv)} {
        puts stderr "usage: tclsh qa/lefcheck.tcl LEF GDS ?GDS ...? ?-report FILE?"
        exit 2
    }
    if {[catch {gcg::qa::lef_vs_layout [lindex $files 0] [lrange $files 1 end]} faults]} {
        puts stderr $faults
        exit 2
    }
    set text "lef [lindex $files 0]\n"
    foreach u [gcg::qa::lef_unchecked [lindex $files 0]] {
        append text "unchecked [join $u { }] (no drawing layer in the kit map)\n"
    }
    foreach f $faults { append text "fault [join $f { }]\n" }
    append text "faults [llength $faults]\n"
    if {$report ne ""} { gcg::writefile $report $text }
    puts -nonewline $text
    exit [expr {[llength $faults] ? 1 : 0}]
}
