# lefcheck.tcl -- QA kit: a library's LEF against its layout (GDS).
#
#   gcg::qa::check LEF GDSFILES
#   gcg::qa::check_macros MACROS GDS ?WELLS?   the same on a macro dict (the
#       form of gcg::lef::read) and a GDS of read_gds; qa/gcgqa.tcl calls it
#       with the macros OpenROAD's odb read.  WELLS "area" (this library's
#       rule, the default: the well pins hold the whole wells, 110-114) or
#       "port" (a library whose VPB/VNB are port shapes only, as the kit's
#       sky130_fd_sc_hd: 110, 113 and 114 do not apply; 104 still puts
#       every well pin shape on drawn nwell, 111 and 112 still apply)
#       -> dict with
#            findings   list of {code cell kind detail}, empty when the LEF
#                       agrees with the layout (codes GCG-LEF-1NN below)
#            notes      list of {cell text}: how a cell was checked where it
#                       differs from the rule (a GDS without prBoundary)
#            unchecked  list of {cell owner layer}: LEF shapes on a layer the
#                       check cannot see (no drawing in the kit map, not a well)
#            tolerance  microns (see below)   cells  number of MACROs
#   gcg::qa::lef_vs_layout LEF GDSFILES
#       -> the cell-and-pin part of the findings (kinds missing size pin
#          label net), each {cell kind detail}; kept for its callers
#   gcg::qa::lef_unchecked LEF -> {cell pin layer} of pins on layers without
#          a drawing purpose in the kit map
#
# Findings (one line each in the report, "fault CODE cell kind detail"):
#   GCG-LEF-101 missing  no cell of the MACRO's name in the GDS
#   GCG-LEF-102 size     SIZE/ORIGIN differ from the cell's boundary: its
#                        prBoundary; without one the stdcell marker
#                        (areaid.standardc), else the drawn rails (the
#                        bounding box of the rail layer's shapes less half
#                        the rail width at the bottom and the top: the
#                        template centres the rails on the cell edges).  The
#                        report says which (a "note" line).
#   GCG-LEF-103 size     no SIZE in the MACRO, or nothing to take a boundary
#                        from (no prBoundary, marker or rail shape)
#   GCG-LEF-104 pin      a pin rectangle (on a layer with a drawing purpose)
#                        is not on drawn shapes of its layer (flattened)
#   GCG-LEF-105 label    a pin has no label of its name (label or pin
#                        purpose of the pin's layer) inside its rectangles,
#                        nor one on the metal below, on shapes joined to the
#                        pin's metal by a drawn cut (mcon, via...) under the
#                        pin (sky130_fd_sc_hd labels its met1 pins on the
#                        li1 they connect to)
#   GCG-LEF-106 net      a pin rectangle lies on drawn metal that carries
#                        the label of another pin of the cell
#   GCG-LEF-110 well     drawn nwell not covered by the nwell shapes of the
#                        cell's POWER pins (VPB; the tap's VPWR)
#   GCG-LEF-111 well     an nwell shape on a pin whose USE is not POWER, or
#                        a pwell shape on a pin whose USE is not GROUND
#   GCG-LEF-112 well     a well pin missing: nwell drawn but no POWER pin on
#                        nwell, or cell area outside the nwell but no GROUND
#                        pin on pwell
#   GCG-LEF-113 well     a GROUND pin's pwell shape outside the cell area
#                        that is not under drawn nwell
#   GCG-LEF-114 well     cell area outside the drawn nwell not covered by the
#                        pwell shapes of the GROUND pins
#   GCG-LEF-120 cover    drawn metal (every routing layer of the rule file's
#                        tracks: li1, met1, ...) that is in no pin and no OBS
#                        rectangle of its layer (area and place)
#   GCG-LEF-121 obs      an OBS rectangle not on drawn shapes of its layer
#
# Wells.  block/tapreach.tcl takes a cell's wells from its LEF: the nwell
# shapes of its USE POWER pins and the pwell shapes of its USE GROUND pins.
# Our GDS draws nwell but no pwell: the nwell shapes are checked against the
# drawn nwell both ways (104 and 110), the pwell shapes against the cell
# area (the boundary above) outside the drawn nwell, both ways (113, 114).
# The rule holds for every cell, with devices or without: a fill cell and
# the tap carry both wells (the tap on its VPWR and VGND), because
# tapreach chains the wells of a row cell by cell through these shapes and
# a cell without them would cut its row's well.
#
# Tolerance.  A LEF edge and a GDS edge closer than half the GDS database
# unit (0.0005 um for the kit's 1 nm) are one edge: both are written on
# that unit, so any larger difference is a real one.  It is taken from the
# GDS files read (gcg::qa::tolerance) and stated in the report.
#
# Errors (the check could not be made): GCG-LEF-010..012 from the LEF
# reader, GCG-STRM-/GCG-GDS- from the GDS reader, GCG-LEF-013 LEF without
# MACRO, GCG-LEF-020 usage, GCG-LEF-021 no GDS file, GCG-LEF-023 database
# units differ, GCG-LEF-024 report not written, GCG-LEF-029 anything else.
#
# Command line:
#   tclsh qa/lefcheck.tcl LEF GDS ?GDS ...? ?-report FILE?
# exit 0: checked, no finding; exit 1: findings (the report says "result
# fail"); exit 2: usage error or the check could not be made (a numbered
# error on stderr, and no report: a report of an earlier run is deleted
# first).  The report text is also printed on stdout.

source [file join [file dirname [info script]] .. common gcg.tcl]
source [gcg::path qa gds.tcl]
source [gcg::path qa lef.tcl]

namespace eval gcg::qa {
    # set by check from the GDS database unit (gcg::qa::tolerance)
    variable eps ""
}

# tolerance DBU -- microns below which two edges are one: half the
# database unit DBU (metres)
proc gcg::qa::tolerance {dbu} {
    return [expr {$dbu / 1e-6 / 2.0}]
}

# ---------------------------------------------------------------------------
# Rectangle sets.  A rectangle is {x1 y1 x2 y2} in microns; a strip
# narrower than eps is nothing.
# ---------------------------------------------------------------------------

# minus r rects -- the parts of rectangle r outside the union of rects, as
# rectangles of the grid their edges cut r into
proc gcg::qa::minus {r rects} {
    variable eps
    lassign $r x1 y1 x2 y2
    if {$x2 - $x1 < $eps || $y2 - $y1 < $eps} { return {} }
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
    if {[llength $near] == 0} { return [list $r] }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set out {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs $i+1]
        if {$xb - $xa < $eps} continue
        set xm [expr {($xa + $xb) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set ya [lindex $ys $j]
            set yb [lindex $ys $j+1]
            if {$yb - $ya < $eps} continue
            set ym [expr {($ya + $yb) / 2.0}]
            set in 0
            foreach u $near {
                lassign $u a b c d
                if {$xm > $a && $xm < $c && $ym > $b && $ym < $d} { set in 1; break }
            }
            if {!$in} { lappend out [list $xa $ya $xb $yb] }
        }
    }
    return $out
}

# is rectangle r covered by the union of rects?
proc gcg::qa::covered {r rects} {
    return [expr {[llength [minus $r $rects]] == 0}]
}

# diff A B -- the union of rectangles A less the union of B, as disjoint
# rectangles
proc gcg::qa::diff {a b} {
    set out {}
    set done {}
    foreach r $a {
        lappend out {*}[minus $r [concat $b $done]]
        lappend done $r
    }
    return $out
}

# do two rectangles overlap or touch (within eps)?
proc gcg::qa::touch {p q} {
    variable eps
    lassign $p a b c d
    lassign $q e f g h
    return [expr {$a <= $g + $eps && $e <= $c + $eps && $b <= $h + $eps && $f <= $d + $eps}]
}

# do two rectangles overlap by more than eps each way?
proc gcg::qa::overlap {p q} {
    variable eps
    lassign $p a b c d
    lassign $q e f g h
    return [expr {min($c, $g) - max($a, $e) >= $eps && min($d, $h) - max($b, $f) >= $eps}]
}

# clusters rects -- lists of indices of rects that touch one another
proc gcg::qa::clusters {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {![touch [lindex $rects $i] [lindex $rects $j]]} continue
            set a $i
            while {$parent($a) != $a} { set a $parent($a) }
            set b $j
            while {$parent($b) != $b} { set b $parent($b) }
            if {$a != $b} { set parent($a) $b }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set a $i
        while {$parent($a) != $a} { set a $parent($a) }
        dict lappend groups $a $i
    }
    return [dict values $groups]
}

# regions pieces -- {area bbox} of each connected set of disjoint pieces,
# ordered by place
proc gcg::qa::regions {pieces} {
    set out {}
    foreach g [clusters $pieces] {
        set area 0.0
        set bb {}
        foreach i $g {
            lassign [lindex $pieces $i] x1 y1 x2 y2
            set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
            if {$bb eq ""} {
                set bb [list $x1 $y1 $x2 $y2]
            } else {
                lassign $bb a b c d
                set bb [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            }
        }
        lappend out [list $area $bb]
    }
    return [lsort -command {apply {{p q} {
        lassign [lindex $p 1] a b
        lassign [lindex $q 1] c d
        if {$a != $c} { return [expr {$a < $c ? -1 : 1}] }
        if {$b != $d} { return [expr {$b < $d ? -1 : 1}] }
        return 0
    }}} $out]
}

# numbers of a rectangle: three decimals, more where the value has them
# (a difference below a nanometre shows)
proc gcg::qa::fmt {r} {
    return [join [lmap v $r {
        regsub {(\.[0-9]{3}[0-9]*?)0+$} [format %.6f $v] {\1}
    }] { }]
}

# region text: "0.1173 um2 at (x1 y1 x2 y2)"
proc gcg::qa::where {reg} {
    lassign $reg area bb
    return [format "%.4f um2 at (%s)" $area [fmt $bb]]
}

proc gcg::qa::inside {x y r} {
    variable eps
    lassign $r x1 y1 x2 y2
    return [expr {$x >= $x1 - $eps && $x <= $x2 + $eps && $y >= $y1 - $eps && $y <= $y2 + $eps}]
}

# bounding box of rectangles, {} for none
proc gcg::qa::bbox {rects} {
    set bb {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$bb eq ""} { set bb $r; continue }
        lassign $bb a b c d
        set bb [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $bb
}

# ---------------------------------------------------------------------------
# Inputs.
# ---------------------------------------------------------------------------

# read several GDS files into one cell dict
proc gcg::qa::read_gds {files} {
    if {[llength $files] == 0} {
        return -code error "GCG-LEF-021 no GDS file given"
    }
    set all [dict create dbu "" cells [dict create]]
    foreach f $files {
        set g [gcg::gds::read $f]
        set dbu [dict get $g dbu]
        set first [dict get $all dbu]
        if {$first ne "" && abs($dbu - $first) > 1e-15} {
            return -code error "GCG-LEF-023 $f: database unit $dbu differs from the other GDS files ($first)"
        }
        dict set all dbu $dbu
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

# the layers whose LEF shapes are checked as wells (not as drawn shapes)
proc gcg::qa::well_layers {} {
    return {nwell pwell}
}

# the routing layers of the rule file that have a drawing purpose: every
# drawn shape of them must be in a pin or an OBS
proc gcg::qa::metal_layers {} {
    return [lmap l [dict keys [gcg::rule tracks]] {
        if {![has_drawing $l]} continue
        set l
    }]
}

# boundary GDS CELL -> dict rect source: the cell's prBoundary; without it
# the stdcell marker; else the drawn rails (see the header); rect {} when
# none of them is drawn
proc gcg::qa::boundary {gds cell} {
    set bnd [bbox [gcg::gds::shapes $gds $cell {*}[gcg::gdslayer prBoundary]]]
    if {$bnd ne ""} {
        return [dict create rect $bnd kind prBoundary source prBoundary]
    }
    set marker [gcg::rule template stdcell_marker]
    set m [bbox [gcg::gds::shapes $gds $cell {*}[gcg::gdslayer $marker]]]
    if {$m ne ""} {
        return [dict create rect $m kind $marker source \
            "$marker ([join [gcg::gdslayer $marker] /]) ([fmt $m])"]
    }
    set rail [gcg::rule template rail_layer]
    set half [expr {[gcg::rule template rail_width] / 2.0}]
    set rb [bbox [gcg::gds::shapes $gds $cell {*}[gcg::gdslayer $rail] 1]]
    if {$rb ne ""} {
        lassign $rb x1 y1 x2 y2
        set r [list $x1 [expr {$y1 + $half}] $x2 [expr {$y2 - $half}]]
        return [dict create rect $r kind "$rail rails" source \
            "the drawn $rail rails (bounding box of $rail less half the rail width [format %.3f $half] at the bottom and the top) ([fmt $r])"]
    }
    return [dict create rect {} kind none source none]
}

# the metal stack, bottom up, with the cut between each two metals
proc gcg::qa::stack {} {
    return {li1 mcon met1 via met2 via2 met3 via3 met4 via4 met5}
}

# label_below PIN PORTS DRAWN LABELS -- is a pin labelled through a cut: a
# label of its name on the metal below its layer, on a drawn shape of that
# metal joined (touching shapes) to a drawn cut under one of the pin's
# rectangles (the kit's sky130_fd_sc_hd labels met1 pins on the li1 they
# connect to)
proc gcg::qa::label_below {pin ports drawn labels} {
    set st [stack]
    foreach port $ports {
        lassign $port layer r
        set i [lsearch -exact $st $layer]
        if {$i < 2} continue
        set cut [lindex $st $i-1]
        set low [lindex $st $i-2]
        if {![dict exists $drawn $cut] || ![dict exists $labels $low]} continue
        set cuts [lmap c [dict get $drawn $cut] { if {![overlap $c $r]} continue; set c }]
        if {[llength $cuts] == 0} continue
        set lows [dict get $drawn $low]
        foreach t [dict get $labels $low] {
            lassign $t s x y
            if {$s ne $pin} continue
            foreach g [clusters $lows] {
                set comp [lmap k $g {lindex $lows $k}]
                set has 0
                foreach q $comp { if {[inside $x $y $q]} { set has 1; break } }
                if {!$has} continue
                foreach c $cuts {
                    foreach q $comp { if {[overlap $c $q]} { return 1 } }
                }
            }
        }
    }
    return 0
}

# ---------------------------------------------------------------------------
# The check.
# ---------------------------------------------------------------------------

proc gcg::qa::check {lef gdsfiles} {
    set macros [gcg::lef::read $lef]
    if {[dict size $macros] == 0} {
        return -code error "GCG-LEF-013 $lef holds no MACRO"
    }
    return [check_macros $macros [read_gds $gdsfiles]]
}

# check_macros MACROS GDS -- the check itself, on macros in the form of
# gcg::lef::read (qa/gcgqa.tcl gives the macros OpenROAD's odb read) and a
# GDS cell dict of read_gds
proc gcg::qa::check_macros {macros gds {wellmode area}} {
    if {$wellmode ni {area port}} {
        return -code error "GCG-LEF-025 well pins are 'area' or 'port', not '$wellmode'"
    }
    variable eps
    set eps [tolerance [dict get $gds dbu]]
    set findings {}
    set notes {}
    set unchecked {}
    dict for {cell m} $macros {
        if {![dict exists $gds cells $cell]} {
            lappend findings [list GCG-LEF-101 $cell missing "no cell $cell in the GDS"]
            continue
        }
        set pins [dict get $m pins]
        # drawn shapes (flattened) and labels per layer, read once
        set drawn [dict create]
        set labels [dict create]
        foreach layer [dict keys [gcg::rule gds_layers]] {
            if {![has_drawing $layer]} continue
            dict set drawn $layer [gcg::gds::shapes $gds $cell {*}[gcg::gdslayer $layer] 1]
            set ts {}
            foreach purpose {label pin} {
                if {[catch {gcg::gdslayer $layer $purpose} ld]} continue
                lappend ts {*}[gcg::gds::texts $gds $cell {*}$ld]
            }
            dict set labels $layer $ts
        }

        # --- size against the boundary
        set b [boundary $gds $cell]
        set bnd [dict get $b rect]
        set source [dict get $b source]
        if {[dict get $b kind] ne "prBoundary" && $bnd ne ""} {
            lappend notes [list $cell "no prBoundary: checked against $source"]
        }
        if {[llength [dict get $m size]] != 2} {
            lappend findings [list GCG-LEF-103 $cell size "no SIZE in the MACRO"]
        } elseif {$bnd eq ""} {
            lappend findings [list GCG-LEF-103 $cell size \
                "no prBoundary, no [gcg::rule template stdcell_marker] and no [gcg::rule template rail_layer] rail: nothing to check SIZE against"]
        } else {
            lassign $bnd bx1 by1 bx2 by2
            lassign [dict get $m size] w h
            lassign [dict get $m origin] ox oy
            if {abs(($bx2 - $bx1) - $w) > $eps || abs(($by2 - $by1) - $h) > $eps
                || abs($bx1 + $ox) > $eps || abs($by1 + $oy) > $eps} {
                lappend findings [list GCG-LEF-102 $cell size \
                    "SIZE $w BY $h ORIGIN $ox $oy, boundary ([fmt $bnd]) from [dict get $b kind]"]
            }
        }

        # --- pins on drawn, labelled shapes of their own net
        set comps [dict create]
        dict for {pin p} $pins {
            set labelled 0
            set checked 0
            foreach port [dict get $p ports] {
                lassign $port layer r
                if {![has_drawing $layer]} {
                    if {$layer ni [well_layers]} { lappend unchecked [list $cell $pin $layer] }
                    continue
                }
                set checked 1
                set shapes [dict get $drawn $layer]
                if {![covered $r $shapes]} {
                    lappend findings [list GCG-LEF-104 $cell pin "$pin: $layer rectangle ([fmt $r]) is not on drawn $layer"]
                }
                set others {}
                foreach t [dict get $labels $layer] {
                    lassign $t s x y
                    if {$s eq $pin && [inside $x $y $r]} { set labelled 1 }
                    if {$s ne $pin && [dict exists $pins $s]} { lappend others $t }
                }
                # the drawn pieces under r, and the labels of other pins on
                # the shapes connected to them
                if {[llength $others] == 0} continue
                if {![dict exists $comps $layer]} {
                    dict set comps $layer [lmap g [clusters $shapes] {
                        lmap i $g {lindex $shapes $i}
                    }]
                }
                set foreign {}
                foreach comp [dict get $comps $layer] {
                    set under 0
                    foreach q $comp { if {[overlap $q $r]} { set under 1; break } }
                    if {!$under} continue
                    foreach t $others {
                        lassign $t name x y
                        foreach q $comp {
                            if {[inside $x $y $q]} { lappend foreign $name; break }
                        }
                    }
                }
                foreach name [lsort -unique $foreign] {
                    lappend findings [list GCG-LEF-106 $cell net \
                        "$pin: $layer rectangle ([fmt $r]) lies on drawn $layer labelled $name"]
                }
            }
            if {$checked && !$labelled} {
                set labelled [label_below $pin [dict get $p ports] $drawn $labels]
            }
            if {$checked && !$labelled} {
                lappend findings [list GCG-LEF-105 $cell label "$pin: no label $pin inside its pin shapes"]
            }
        }

        # --- wells, as block/tapreach.tcl reads them
        set wells [dict create nwell {} pwell {}]
        foreach {kind use} {nwell POWER pwell GROUND} {
            dict for {pin p} $pins {
                foreach port [dict get $p ports] {
                    lassign $port layer r
                    if {$layer ne $kind} continue
                    if {[dict get $p use] ne $use} {
                        lappend findings [list GCG-LEF-111 $cell well \
                            "$pin: $kind rectangle ([fmt $r]) on a pin of USE '[dict get $p use]', not $use"]
                        continue
                    }
                    dict lappend wells $kind $r
                }
            }
        }
        set nw [dict get $drawn nwell]
        set vpb [dict get $wells nwell]
        if {[llength $nw] > 0 && [llength $vpb] == 0} {
            lappend findings [list GCG-LEF-112 $cell well "nwell is drawn but no POWER pin (VPB) has an nwell shape"]
        } elseif {$wellmode eq "area"} {
            foreach reg [regions [diff $nw $vpb]] {
                lappend findings [list GCG-LEF-110 $cell well "drawn nwell not in a POWER pin's nwell: [where $reg]"]
            }
        }
        if {$bnd ne "" && $wellmode eq "area"} {
            set pw [diff [list $bnd] $nw]
            set vnb [dict get $wells pwell]
            if {[llength $pw] > 0 && [llength $vnb] == 0} {
                lappend findings [list GCG-LEF-112 $cell well \
                    "the cell has area outside the nwell but no GROUND pin (VNB) has a pwell shape"]
            } else {
                foreach reg [regions [diff $pw $vnb]] {
                    lappend findings [list GCG-LEF-114 $cell well "cell area outside the nwell not in a GROUND pin's pwell: [where $reg]"]
                }
                foreach reg [regions [diff $vnb $pw]] {
                    lappend findings [list GCG-LEF-113 $cell well "pwell of a GROUND pin outside the cell area outside the nwell: [where $reg]"]
                }
            }
        }

        # --- OBS on drawn shapes
        set obs [dict create]
        foreach o [dict get $m obs] {
            lassign $o layer r
            if {![has_drawing $layer]} {
                lappend unchecked [list $cell OBS $layer]
                continue
            }
            dict lappend obs $layer $r
            if {![covered $r [dict get $drawn $layer]]} {
                lappend findings [list GCG-LEF-121 $cell obs "OBS $layer rectangle ([fmt $r]) is not on drawn $layer"]
            }
        }

        # --- every drawn metal shape in a pin or an OBS
        foreach layer [metal_layers] {
            set lefr [expr {[dict exists $obs $layer] ? [dict get $obs $layer] : {}}]
            dict for {pin p} $pins {
                foreach port [dict get $p ports] {
                    lassign $port l r
                    if {$l eq $layer} { lappend lefr $r }
                }
            }
            foreach reg [regions [diff [dict get $drawn $layer] $lefr]] {
                lappend findings [list GCG-LEF-120 $cell cover "drawn $layer in no pin and no OBS: [where $reg]"]
            }
        }
    }
    return [dict create findings $findings notes $notes unchecked [lsort -unique $unchecked] \
                tolerance $eps cells [dict size $macros]]
}

# the cell-and-pin findings as {cell kind detail} (what signoff-3.x reads)
proc gcg::qa::lef_vs_layout {lef gdsfiles} {
    set out {}
    foreach f [dict get [check $lef $gdsfiles] findings] {
        lassign $f code cell kind detail
        if {$kind in {missing size pin label net}} { lappend out [list $cell $kind $detail] }
    }
    return $out
}

# pins of a LEF whose layers have no drawing in the kit map: {cell pin layer}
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

# report text of a check result
proc gcg::qa::report_text {lef gdsfiles r} {
    set nw [join [gcg::gdslayer nwell] /]
    set pb [join [gcg::gdslayer prBoundary] /]
    set mk [gcg::rule template stdcell_marker]
    set text "lef $lef\n"
    append text "gds [llength $gdsfiles] files\n"
    append text [format "tolerance %g um (half the GDS database unit)\n" [dict get $r tolerance]]
    append text "rule size: SIZE and ORIGIN against the prBoundary ($pb); without one against $mk\
                 ([join [gcg::gdslayer $mk] /]), else against the drawn [gcg::rule template rail_layer] rails\n"
    append text "rule pins: every pin rectangle on drawn shapes of its layer, a label of the pin inside, no other pin's label on those shapes\n"
    append text "rule wells: nwell ($nw) drawn = nwell of the POWER pins (VPB; the tap's VPWR); the GDS draws no pwell:\
                 the pwell of the GROUND pins (VNB; the tap's VGND) = the cell area outside the drawn nwell;\
                 for every cell, fill and tap included (tapreach chains the wells of a row through them)\n"
    append text "rule cover: every drawn [join [metal_layers] /] shape in a pin or an OBS of its layer; every OBS on drawn shapes\n"
    foreach n [dict get $r notes] {
        lassign $n cell t
        append text "note $cell $t\n"
    }
    foreach u [dict get $r unchecked] {
        append text "unchecked [join $u { }] (no drawing layer in the kit map)\n"
    }
    foreach f [dict get $r findings] { append text "fault [join $f { }]\n" }
    set n [llength [dict get $r findings]]
    append text "cells [dict get $r cells]\n"
    append text "faults $n\n"
    append text "result [expr {$n ? {fail} : {pass}}]\n"
    return $text
}

# main ARGV -> exit code (see the header)
proc gcg::qa::main {argv} {
    set usage "GCG-LEF-020 usage: tclsh qa/lefcheck.tcl LEF GDS ?GDS ...? ?-report FILE?"
    set report ""
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-report"} {
            incr i
            if {$i >= [llength $argv] || [lindex $argv $i] eq ""} {
                puts stderr "$usage (-report needs a file)"
                return 2
            }
            set report [lindex $argv $i]
        } elseif {[string match -* $a]} {
            puts stderr "$usage (unknown option $a)"
            return 2
        } else {
            lappend files $a
        }
    }
    if {[llength $files] < 2} {
        puts stderr $usage
        return 2
    }
    # a report of an earlier run must not stand for this one
    if {$report ne "" && [catch {file delete -force $report} msg]} {
        puts stderr "GCG-LEF-024 cannot remove the old report '$report': $msg"
        return 2
    }
    set lef [lindex $files 0]
    set gdsfiles [lrange $files 1 end]
    if {[catch {
        set r [check $lef $gdsfiles]
        set text [report_text $lef $gdsfiles $r]
    } msg]} {
        if {![regexp {^GCG-[A-Z]+-[0-9]+ } $msg]} {
            set msg "GCG-LEF-029 lefcheck could not check: $msg\n$::errorInfo"
        }
        puts stderr $msg
        return 2
    }
    if {$report ne ""} {
        # written whole or not at all
        set tmp $report.tmp[pid]
        if {[catch {
            gcg::writefile $tmp $text
            file rename -force $tmp $report
        } msg]} {
            catch {file delete -force $tmp}
            puts stderr "GCG-LEF-024 cannot write the report '$report': $msg"
            return 2
        }
    }
    puts -nonewline $text
    return [expr {[llength [dict get $r findings]] ? 1 : 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "lefcheck.tcl"} {
    exit [gcg::qa::main $argv]
}
