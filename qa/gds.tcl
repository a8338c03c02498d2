# gds.tcl -- the QA kit's view of a GDSII library, in microns, over the
# stream reader qa/strm.tcl.
#
#   gcg::gds::read FILE                      the library (gcg::strm::read)
#   gcg::gds::shapes LIB CELL LAYER DATATYPE ?FLAT?
#       -> rectangles {x1 y1 x2 y2} in microns covering the cell's shapes
#          on that layer (rectilinear polygons cut into horizontal slabs; a
#          slanted edge is GCG-GDS-012); FLAT 1 takes its instances too
#   gcg::gds::texts LIB CELL LAYER TEXTTYPE  -> {string x y} of its labels
#   gcg::gds::refs LIB CELL                  -> {name x y mirror angle} of
#                                               its instances
# Errors: GCG-STRM-nnn from the reader, GCG-GDS-004 unknown cell.

source [file join [file dirname [file normalize [info script]]] strm.tcl]

namespace eval gcg::gds {}

proc gcg::gds::read {file} {
    return [gcg::strm::read $file]
}

# database units per micron of a library
proc gcg::gds::upm {lib} {
    return [expr {round(1e-6 / [dict get $lib dbu])}]
}

proc gcg::gds::cell {lib cell} {
    if {![dict exists $lib cells $cell]} {
        return -code error "GCG-GDS-004 no cell '$cell' in the GDS"
    }
    return [dict get $lib cells $cell]
}

# rectangles covering a closed rectilinear polygon (horizontal slabs)
proc gcg::gds::polygon_rects {pts} {
    set n [expr {[llength $pts] / 2}]
    set ys {}
    set vedges {}
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {($i + 1) % $n}]
        set x1 [lindex $pts [expr {2 * $i}]]
        set y1 [lindex $pts [expr {2 * $i + 1}]]
        set x2 [lindex $pts [expr {2 * $j}]]
        set y2 [lindex $pts [expr {2 * $j + 1}]]
        lappend ys $y1
        if {$x1 == $x2} {
            if {$y1 != $y2} {
                lappend vedges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
            }
        } elseif {$y1 != $y2} {
            return -code error "GCG-GDS-012 a polygon has a non-rectilinear edge ($x1 $y1 $x2 $y2)"
        }
    }
    set ys [lsort -integer -unique $ys]
    set out {}
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set ya [lindex $ys $j]
        set yb [lindex $ys [expr {$j + 1}]]
        set ym [expr {($ya + $yb) / 2.0}]
        set xs {}
        foreach e $vedges {
            lassign $e x lo hi
            if {$lo < $ym && $ym < $hi} { lappend xs $x }
        }
        foreach {xa xb} [lsort -integer $xs] {
            if {$xb ne "" && $xb > $xa} { lappend out [list $xa $ya $xb $yb] }
        }
    }
    return $out
}

proc gcg::gds::shapes {lib cell layer dtype {flat 0}} {
    set elems [cell $lib $cell]
    set u [expr {double([upm $lib])}]
    if {$flat} {
        set polys [gcg::strm::flatten $lib $cell [list $layer/$dtype]]
    } else {
        set polys {}
        foreach e $elems {
            if {[lindex $e 0] eq "B" && [lindex $e 1] == $layer && [lindex $e 2] == $dtype} {
                # the stream repeats the first point at the end
                lappend polys [list $layer $dtype [lrange [lindex $e 3] 0 end-2]]
            }
        }
    }
    set out {}
    foreach p $polys {
        foreach r [polygon_rects [lindex $p 2]] {
            lappend out [lmap v $r {expr {$v / $u}}]
        }
    }
    return $out
}

proc gcg::gds::texts {lib cell layer ttype} {
    set u [expr {double([upm $lib])}]
    set out {}
    foreach e [cell $lib $cell] {
        if {[lindex $e 0] ne "T"} continue
        lassign $e - l d xy s
        if {$l == $layer && $d == $ttype} {
            lassign $xy x y
            lappend out [list $s [expr {$x / $u}] [expr {$y / $u}]]
        }
    }
    return $out
}

proc gcg::gds::refs {lib cell} {
    set u [expr {double([upm $lib])}]
    set out {}
    foreach e [cell $lib $cell] {
        if {[lindex $e 0] ne "S"} continue
        lassign $e - name reflect mag angle xy
        lassign $xy x y
        lappend out [list $name [expr {$x / $u}] [expr {$y / $u}] $reflect $angle]
    }
    return $out
}
