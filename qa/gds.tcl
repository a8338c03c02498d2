# gds.tcl -- a GDSII stream reader in plain Tcl, for the QA kit.
#
#   gcg::gds::read FILE
#       -> dict: dbu (microns per database unit) and cells: a dict of
#          cell name -> dict with
#            boundaries  list of {layer datatype {x y x y ...}}  (microns)
#            texts       list of {layer texttype x y string}
#            refs        list of {name x y mirror_x angle}
#   gcg::gds::shapes GDS CELL LAYER DATATYPE ?flat?
#       -> list of rectangles {x1 y1 x2 y2} covering the boundaries
#          (rectilinear ones are cut into horizontal slabs; a slanted edge
#          raises GCG-GDS-012); with flat 1, the shapes of the cell's
#          instances too, transformed
#   gcg::gds::texts GDS CELL LAYER TEXTTYPE
#       -> list of {string x y}
#
# Errors: GCG-GDS-001 unreadable file, GCG-GDS-002 not a GDSII stream,
# GCG-GDS-003 truncated record, GCG-GDS-004 unknown cell.

namespace eval gcg::gds {}

# GDSII 8-byte real (excess-64, base 16)
proc gcg::gds::real8 {bytes} {
    binary scan $bytes cu1cu7 b0 mant
    set sign [expr {$b0 & 0x80 ? -1 : 1}]
    set exp [expr {($b0 & 0x7f) - 64}]
    set m 0.0
    set scale [expr {1.0 / 256.0}]
    foreach b $mant {
        set m [expr {$m + $b * $scale}]
        set scale [expr {$scale / 256.0}]
    }
    return [expr {$sign * $m * pow(16.0, $exp)}]
}

proc gcg::gds::read {file} {
    if {![file readable $file]} {
        return -code error "GCG-GDS-001 cannot read GDS file '$file'"
    }
    set fh [open $file rb]
    set data [::read $fh]
    close $fh
    set n [string length $data]
    if {$n < 4 || [string range $data 2 3] ne "\x00\x02"} {
        return -code error "GCG-GDS-002 '$file' is not a GDSII stream (no HEADER record)"
    }
    set pos 0
    set dbu 0.001
    set upm 1000
    set cells [dict create]
    set cur ""
    set el {}
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucucu len rtype dtype
        if {$len < 4 || $pos + $len > $n} {
            return -code error "GCG-GDS-003 '$file': truncated record at byte $pos"
        }
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]]
        incr pos $len
        switch -- $rtype {
            3 {   ;# UNITS: user units per dbu, meters per dbu
                set dbu [expr {[real8 [string range $body 8 15]] * 1e6}]
                set upm [expr {round(1.0 / $dbu)}]
            }
            5 { set el {} }
            6 {   ;# STRNAME
                set cur [string trimright $body "\x00"]
                dict set cells $cur [dict create boundaries {} texts {} refs {}]
            }
            7 { set cur "" }
            8 - 45 { set el [dict create kind boundary] }
            9 { set el [dict create kind path] }
            10 - 11 { set el [dict create kind ref mirror 0 angle 0.0] }
            12 { set el [dict create kind text] }
            13 { binary scan $body S v; dict set el layer $v }
            14 - 22 - 46 { binary scan $body S v; dict set el dtype $v }
            16 {  ;# XY
                binary scan $body I* xy
                set pts {}
                foreach v $xy { lappend pts [expr {$v / double($upm)}] }
                dict set el xy $pts
            }
            18 { dict set el name [string trimright $body "\x00"] }
            25 { dict set el string [string trimright $body "\x00"] }
            26 { binary scan $body Su f; dict set el mirror [expr {($f & 0x8000) ? 1 : 0}] }
            28 { dict set el angle [real8 $body] }
            17 {  ;# ENDEL
                if {$cur ne "" && [dict exists $el kind]} {
                    switch -- [dict get $el kind] {
                        boundary {
                            dict with cells $cur {
                                lappend boundaries [list [dict get $el layer] [dict get $el dtype] [dict get $el xy]]
                            }
                        }
                        text {
                            lassign [dict get $el xy] x y
                            dict with cells $cur {
                                lappend texts [list [dict get $el layer] [dict get $el dtype] $x $y [dict get $el string]]
                            }
                        }
                        ref {
                            lassign [dict get $el xy] x y
                            dict with cells $cur {
                                lappend refs [list [dict get $el name] $x $y [dict get $el mirror] [dict get $el angle]]
                            }
                        }
                    }
                }
                set el {}
            }
            4 { break }
        }
    }
    return [dict create dbu $dbu cells $cells]
}

# rectangles covering a closed rectilinear boundary (horizontal slabs)
proc gcg::gds::polygon_rects {pts} {
    set n [expr {[llength $pts] / 2}]
    set ys {}
    set vedges {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [lindex $pts [expr {2 * $i}]]
        set y1 [lindex $pts [expr {2 * $i + 1}]]
        set x2 [lindex $pts [expr {2 * $i + 2}]]
        set y2 [lindex $pts [expr {2 * $i + 3}]]
        lappend ys $y1
        if {$x1 == $x2} {
            lappend vedges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        } elseif {$y1 != $y2} {
            return -code error "GCG-GDS-012 a boundary has a non-rectilinear edge ($x1 $y1 $x2 $y2)"
        }
    }
    set ys [lsort -real -unique $ys]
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
        set xs [lsort -real $xs]
        foreach {xa xb} $xs {
            if {$xb ne "" && $xb > $xa} { lappend out [list $xa $ya $xb $yb] }
        }
    }
    return $out
}

proc gcg::gds::xform {x y ox oy mirror angle} {
    if {$mirror} { set y [expr {-$y}] }
    set a [expr {round($angle) % 360}]
    switch -- $a {
        0   { set nx $x; set ny $y }
        90  { set nx [expr {-$y}]; set ny $x }
        180 { set nx [expr {-$x}]; set ny [expr {-$y}] }
        270 { set nx $y; set ny [expr {-$x}] }
        default { return -code error "GCG-GDS-011 instance angle $angle is not a multiple of 90" }
    }
    return [list [expr {$nx + $ox}] [expr {$ny + $oy}]]
}

proc gcg::gds::shapes {gds cell layer dtype {flat 0}} {
    if {![dict exists $gds cells $cell]} {
        return -code error "GCG-GDS-004 no cell '$cell' in the GDS"
    }
    set out {}
    foreach b [dict get $gds cells $cell boundaries] {
        lassign $b l d pts
        if {$l != $layer || $d != $dtype} continue
        lappend out {*}[polygon_rects $pts]
    }
    if {$flat} {
        foreach ref [dict get $gds cells $cell refs] {
            lassign $ref name ox oy mirror angle
            foreach r [shapes $gds $name $layer $dtype 1] {
                lassign $r x1 y1 x2 y2
                lassign [xform $x1 $y1 $ox $oy $mirror $angle] ax ay
                lassign [xform $x2 $y2 $ox $oy $mirror $angle] bx by
                lappend out [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                                  [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
            }
        }
    }
    return $out
}

proc gcg::gds::texts {gds cell layer ttype} {
    if {![dict exists $gds cells $cell]} {
        return -code error "GCG-GDS-004 no cell '$cell' in the GDS"
    }
    set out {}
    foreach t [dict get $gds cells $cell texts] {
        lassign $t l d x y s
        if {$l == $layer && $d == $ttype} { lappend out [list $s $x $y] }
    }
    return $out
}
