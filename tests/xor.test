# xor.test -- the XOR of our cells against every sky130_fd_sc_hd and
# sky130_fd_sc_hs cell, per layer group (diff/tap, poly, licon, li1, mcon,
# met1), boundary on boundary in R0/MX/MY/R180: none of ours equals a kit
# cell, and copies of kit cells built here (an extra met1 square, a
# front-end copy with its wiring redrawn, flipped and moved copies, copies
# at the two sides of the threshold) are found or not as they must be.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path signoff klayout xor.tcl]

set OUT  [gcg::test::out xor]
set L    [gcg::rule library name]
set T    [gcg::rule xor equal_fraction]
set INV  sky130_fd_sc_hs__inv_1
set NAND sky130_fd_sc_hs__nand2_1
set ASYM sky130_fd_sc_hs__a21oi_1
file mkdir $OUT

# the number of cells in the two kit libraries
proc nkit {} {
    expr {[llength [gcg::strm::cellnames [gcg::kitfile hd_gds]]]
          + [llength [gcg::strm::cellnames [gcg::flowfile hs_gds]]]}
}

# our cells as a CELLS list
proc ourcells {} {
    set cells {}
    foreach c [gcg::cells] { lappend cells $c [gcg::build gds $c.gds] }
    return $cells
}

# ---------------------------------------------------------------------------
test xor-1.1 {make xor passes and writes build/signoff/xor.rpt with no equal cell} -body {
    lassign [gcg::test::make xor] code out
    set d [gcg::test::report [gcg::build signoff xor.rpt]]
    list $code [dict get $d total] [dict get $d equal] [dict get $d matches] \
        [expr {[dict get $d kitcells] == [nkit]}] [expr {[dict get $d ourcells] == [llength [gcg::cells]]}]
} -result {0 0 0 0 1 1}

# one run over our cells, shared by the tests below
set OURS [klayout_xor [ourcells] [file join $OUT ours.rpt] -work [file join $OUT work_ours]]

test xor-1.2 {every kit cell, in four orientations, against every one of our cells} -body {
    list [expr {[dict get $OURS kitcells] == [nkit]}] \
        [expr {[dict get $OURS pairs] == [nkit] * 4 * [llength [gcg::cells]]}] \
        [expr {[dict get $OURS exact] > 0 && [dict get $OURS exact] <= [dict get $OURS pairs]}] \
        [expr {[dict get $OURS checked] == [llength [gcg::cells]]}]
} -result {1 1 1 1}

test xor-1.3 {each of our cells: a nearest kit cell, six fractions, clear or rails-only, none equal} -body {
    set bad {}
    set rpt [gcg::readfile [file join $OUT ours.rpt]]
    foreach c [gcg::cells] {
        set r [dict get $OURS cells $c]
        set g [gcg::xor::geometry [gcg::strm::read [gcg::build gds $c.gds]] $c]
        # rails-only exactly when the cell has nothing on diff, tap and poly
        set fe 0
        foreach l {65/20 65/44 66/20} { incr fe [dict get $g areas $l] }
        set want [expr {$fe > 0 ? "clear" : "rails-only"}]
        if {[dict get $r verdict] ne $want} { lappend bad "$c [dict get $r verdict]" }
        if {[llength [dict get $r fractions]] != 12} { lappend bad "$c fractions" }
        if {$want eq "clear" && [dict get $r frontend] < $T} { lappend bad "$c front end [dict get $r frontend]" }
        if {[dict get $r boundary] ne "prBoundary"} { lappend bad "$c boundary" }
        if {![regexp -line "^$c +prBoundary +[dict get $r nearest] +[dict get $r orient] .* $want\$" $rpt]} {
            lappend bad "$c report line"
        }
    }
    list $bad [dict get $OURS equal] [dict get $OURS matches]
} -result {{} {} {}}

# ---------------------------------------------------------------------------
# copies of kit cells, built from the hs GDS and written under our names
proc kitcell {cell} {
    set lib [gcg::strm::read [gcg::flowfile hs_gds]]
    return [gcg::strm::flatten $lib $cell]
}
# the boundary (areaid.standardc) of a flattened kit cell
proc kitbox {polys} {
    set b [join [gcg::gdslayer areaid.standardc] /]
    return [gcg::strm::bbox [lsearch -all -inline -regexp $polys "^[split $b /] "]]
}
proc rect {ld x1 y1 x2 y2} {
    lassign $ld l d
    return [list $l $d [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
}
# a poly-free rectangle w x h inside the boundary (searched on a 10 nm grid)
proc freespot {polys ld w h} {
    lassign [kitbox $polys] bx1 by1 bx2 by2
    set rects {}
    foreach p $polys {
        if {"[lindex $p 0] [lindex $p 1]" eq $ld} {
            lappend rects {*}[gcg::gds::polygon_rects [lindex $p 2]]
        }
    }
    for {set y $by1} {$y + $h <= $by2} {incr y 10} {
        for {set x $bx1} {$x + $w <= $bx2} {incr x 10} {
            set free 1
            foreach r $rects {
                lassign $r a b c d
                if {$x < $c && $a < $x + $w && $y < $d && $b < $y + $h} { set free 0; break }
            }
            if {$free} { return [list $x $y] }
        }
    }
    return -code error "no free $w x $h spot on $ld"
}
# inv_1 with one extra poly rectangle making its poly fraction k * T
proc poly_at {k} {
    global INV T
    set p [kitcell $INV]
    set ld [gcg::gdslayer poly]
    set lib [gcg::strm::read [gcg::flowfile hs_gds]]
    set a [dict get [gcg::xor::geometry $lib $INV] areas [join $ld /]]
    # x / (a + x) = k T
    set f [expr {$k * $T}]
    set h 150
    set w [expr {5 * int(round($a * $f / (1.0 - $f) / $h / 5.0))}]
    lassign [freespot $p $ld $w $h] x y
    lappend p [rect $ld $x $y [expr {$x + $w}] [expr {$y + $h}]]
    return $p
}

proc controls {} {
    global OUT L INV NAND ASYM
    set cells [dict create]
    # 1. inv_1 and one extra met1 square of 0.5 x 0.5 um in its middle
    set p [kitcell $INV]
    lassign [kitbox $p] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2 / 5 * 5}]
    set cy [expr {($y1 + $y2) / 2 / 5 * 5}]
    lappend p [rect [gcg::gdslayer met1] [expr {$cx - 250}] [expr {$cy - 250}] [expr {$cx + 250}] [expr {$cy + 250}]]
    dict set cells ${L}__ctl_met1 $p
    # 2. nand2_1's front end (diff, tap, poly, licon, the boundary) kept,
    #    li1, mcon and met1 redrawn: li1 strips on the 0.48 um tracks, an
    #    mcon on each, met1 rails 0.34 um wide
    set p [kitcell $NAND]
    lassign [kitbox $p] x1 y1 x2 y2
    set drop [lmap n {li1 mcon met1} {gcg::gdslayer $n}]
    set keep {}
    foreach q $p {
        if {[lrange $q 0 1] ni $drop} { lappend keep $q }
    }
    for {set x [expr {$x1 + 155}]} {$x + 170 <= $x2} {incr x 480} {
        lappend keep [rect [gcg::gdslayer li1] $x [expr {$y1 + 300}] [expr {$x + 170}] [expr {$y2 - 300}]]
        lappend keep [rect [gcg::gdslayer mcon] $x [expr {$y1 + 1000}] [expr {$x + 170}] [expr {$y1 + 1170}]]
    }
    lappend keep [rect [gcg::gdslayer met1] $x1 [expr {$y1 - 170}] $x2 [expr {$y1 + 170}]]
    lappend keep [rect [gcg::gdslayer met1] $x1 [expr {$y2 - 170}] $x2 [expr {$y2 + 170}]]
    dict set cells ${L}__ctl_frontend $keep
    # 3. a21oi_1 (no symmetry) moved, and flipped about its boundary centre
    set p [kitcell $ASYM]
    lassign [kitbox $p] x1 y1 x2 y2
    dict set cells ${L}__ctl_r0 [gcg::strm::translate $p 12345 -6785]
    dict set cells ${L}__ctl_mx [gcg::strm::translate [gcg::strm::transform $p MX] 1000 [expr {$y1 + $y2}]]
    dict set cells ${L}__ctl_my [gcg::strm::translate [gcg::strm::transform $p MY] [expr {$x1 + $x2}] 0]
    dict set cells ${L}__ctl_r180 [gcg::strm::translate [gcg::strm::transform $p R180] -775 3335]
    # 4. inv_1 with its poly fraction at 0.9 and 1.1 times the threshold
    dict set cells ${L}__ctl_in [poly_at 0.9]
    dict set cells ${L}__ctl_out [poly_at 1.1]
    set list {}
    dict for {name polys} $cells {
        set f [file join $OUT $name.gds]
        gcg::strm::write $f [dict create $name $polys]
        lappend list $name $f
    }
    return $list
}
set CTL [klayout_xor [controls] [file join $OUT controls.rpt] -work [file join $OUT work_ctl]]

# the result of one control cell: {nearest orient verdict}
proc ctl {name} {
    global CTL L
    set r [dict get $CTL cells ${L}__$name]
    list [dict get $r nearest] [dict get $r orient] [dict get $r verdict]
}
proc frac {name group} {
    global CTL L
    return [dict get $CTL cells ${L}__$name fractions $group]
}

test xor-2.1 {hs inv_1 with one extra met1 square: equal to inv_1, the square seen on met1} -body {
    list [ctl ctl_met1] [frac ctl_met1 diff/tap] [frac ctl_met1 poly] [expr {[frac ctl_met1 met1] > 0}]
} -result [list [list $INV R0 EQUAL] 0.0 0.0 1]

test xor-2.2 {hs nand2_1 with its diff/tap and poly kept and li1/mcon/met1 redrawn: a front-end copy} -body {
    list [ctl ctl_frontend] [frac ctl_frontend diff/tap] [frac ctl_frontend poly] \
        [expr {[frac ctl_frontend li1] >= $T}] [expr {[frac ctl_frontend mcon] >= $T}] \
        [expr {[frac ctl_frontend met1] >= $T}]
} -result [list [list $NAND R0 EQUAL] 0.0 0.0 1 1 1]

test xor-2.3 {a moved, flipped, mirrored or turned copy is found in the orientation that undoes it} -body {
    set out {}
    foreach o {r0 mx my r180} { lappend out [ctl ctl_$o] }
    # and only there: a21oi_1 is equal to itself in no other orientation
    set only {}
    foreach m [dict get $CTL matches] {
        lassign $m c k o
        if {[regexp {__ctl_(r0|mx|my|r180)$} $c -> want]} {
            lappend only [expr {$k eq $ASYM && $o eq [string toupper $want]}]
        }
    }
    list $out [lsort -unique $only] [llength $only]
} -result [list [lmap o {R0 MX MY R180} {list $ASYM $o EQUAL}] 1 4]

test xor-2.4 {poly fraction at 0.9 x the threshold is equal, at 1.1 x it is not} -body {
    list [ctl ctl_in] [ctl ctl_out] \
        [expr {abs([frac ctl_in poly] - 0.9 * $T) < 0.002}] \
        [expr {abs([frac ctl_out poly] - 1.1 * $T) < 0.002}] \
        [frac ctl_in diff/tap] [frac ctl_out diff/tap]
} -result [list [list $INV R0 EQUAL] [list $INV R0 clear] 1 1 0.0 0.0]

test xor-2.5 {the report lists the equal cells, and total counts them} -body {
    set d [gcg::test::report [file join $OUT controls.rpt]]
    set rpt [gcg::readfile [file join $OUT controls.rpt]]
    list [dict get $d total] [dict get $d equal] [dict get $d clear] \
        [regexp -line "^EQUAL ${L}__ctl_frontend $NAND R0 front-end\$" $rpt] \
        [regexp -line "^EQUAL ${L}__ctl_r180 $ASYM R180 full\$" $rpt] \
        [regexp -line "^EQUAL ${L}__ctl_out " $rpt]
} -result {7 7 1 1 1 0}

test xor-2.6 {xor.tcl exits 1 and names the kit cell when a copy is given} -body {
    set f [file join $OUT ${L}__ctl_met1.gds]
    lassign [gcg::test::run tclsh [gcg::path signoff klayout xor.tcl] [file join $OUT prog.rpt] ${L}__ctl_met1=$f] code msg
    list $code [regexp -line "^EQUAL ${L}__ctl_met1 $INV R0 front-end\$" [gcg::readfile [file join $OUT prog.rpt]]]
} -result {1 1}

# ---------------------------------------------------------------------------
test xor-3.1 {the Tcl XOR and OR areas equal KLayout's in all four orientations (xor2_1 against a21oi_1)} -body {
    set c ${L}__xor2_1
    set g [gcg::xor::geometry [gcg::strm::read [gcg::build gds $c.gds]] $c]
    set k [gcg::xor::geometry [gcg::strm::read [gcg::flowfile hs_gds]] $ASYM]
    set pairs {}
    foreach o $gcg::xor::orients {
        lappend pairs [list [dict get $g polys] [gcg::xor::orientpolys [dict get $k polys] $o [dict get $k w] [dict get $k h]]]
    }
    set ka [gcg::xor::klayout_areas $pairs [file join $OUT work_areas]]
    set bad {}
    set nonzero 0
    foreach o $gcg::xor::orients kl $ka {
        set mine [gcg::xor::layerareas $g $k $o [gcg::xor::layers]]
        foreach l [gcg::xor::layers] {
            if {[dict get $kl $l] ne [dict get $mine $l]} { lappend bad "$o $l [dict get $mine $l] [dict get $kl $l]" }
            if {[lindex [dict get $mine $l] 0] > 0} { incr nonzero }
        }
    }
    list $bad [expr {$nonzero > 0}]
} -result {{} 1}

test xor-3.2 {bands: overlapping rectangles are merged, areas and intersections exact} -body {
    set a [gcg::xor::bands {{0 0 100 100} {50 50 150 150} {0 100 100 120}}]
    set b [gcg::xor::bands {{0 0 150 150}}]
    list [gcg::xor::area $a] [gcg::xor::isect $a $b] [gcg::xor::isect $a [gcg::xor::orient $a MX 150 150]] \
        [gcg::xor::area [gcg::xor::orient $a R180 150 150]]
} -result {18500 18500 14500 18500}

# ---------------------------------------------------------------------------
test xor-4.1 {a missing GDS or cell is GCG-XOR-002, wrong arguments GCG-XOR-001} -body {
    set r {}
    set g [gcg::build gds ${L}__inv_1.gds]
    catch {klayout_xor [list ${L}__inv_1 /nonexistent/x.gds] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-002 } $msg]
    catch {klayout_xor [list nosuchcell $g] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-002 .*nosuchcell} $msg]
    catch {klayout_xor onlyone [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-001 } $msg]
    catch {klayout_xor [list ${L}__inv_1 $g] [file join $OUT e.rpt] -dir x} msg
    lappend r [regexp {^GCG-XOR-001 } $msg]
    catch {klayout_xor [list ${L}__inv_1 $g ${L}__inv_1 $g] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-001 .*twice} $msg]
} -result {1 1 1 1 1}

test xor-4.2 {a cell with no compared shape is GCG-XOR-002, a database unit off 1 nm GCG-XOR-004} -body {
    set r {}
    set f [file join $OUT ${L}__empty.gds]
    gcg::strm::write $f [dict create ${L}__empty [list [rect {64 20} 0 0 480 3330]]]
    catch {klayout_xor [list ${L}__empty $f] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-002 .*no shape} $msg]
    set f [file join $OUT ${L}__dbu.gds]
    gcg::strm::write $f [dict create ${L}__dbu [list [rect {68 20} 0 0 480 3330]]] gcg 2.5e-9
    catch {klayout_xor [list ${L}__dbu $f] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-004 } $msg]
} -result {1 1}

test xor-4.3 {no threshold in the rule file, or one out of range, is GCG-XOR-006} -body {
    set r {}
    set saved [dict get $gcg::rules xor]
    dict unset gcg::rules xor
    catch {klayout_xor [ourcells] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-006 } $msg]
    dict set gcg::rules xor equal_fraction 1.5
    catch {klayout_xor [ourcells] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-006 } $msg]
    dict set gcg::rules xor $saved
    lappend r [expr {[gcg::rule xor equal_fraction] == $T}]
} -result {1 1 1}

test xor-4.4 {the program: no argument or a bad one is GCG-XOR-001, a missing GDS GCG-XOR-002, exit 2} -body {
    set x [gcg::path signoff klayout xor.tcl]
    set r {}
    lassign [gcg::test::run tclsh $x] code msg
    lappend r $code [regexp {GCG-XOR-001 } $msg]
    lassign [gcg::test::run tclsh $x [file join $OUT e.rpt] notanassignment] code msg
    lappend r $code [regexp {GCG-XOR-001 } $msg]
    lassign [gcg::test::run tclsh $x [file join $OUT e.rpt] ${L}__inv_1=/nonexistent/x.gds] code msg
    lappend r $code [regexp {GCG-XOR-002 } $msg]
} -result {2 1 2 1 2 1}

test xor-4.5 {a klayout that fails is GCG-XOR-003} -body {
    set bin [file join $OUT fakebin]
    file mkdir $bin
    gcg::writefile [file join $bin klayout] "#!/bin/sh\necho broken >&2\nexit 3\n"
    file attributes [file join $bin klayout] -permissions 0755
    set f [file join $OUT ${L}__ctl_met1.gds]
    lassign [gcg::test::run env PATH=$bin:$::env(PATH) tclsh [gcg::path signoff klayout xor.tcl] \
        [file join $OUT e.rpt] ${L}__ctl_met1=$f] code msg
    list $code [regexp {GCG-XOR-003 klayout failed} $msg]
} -result {2 1}

test xor-4.6 {PDK_ROOT pointing to an empty folder stops with nokit} -body {
    set empty [gcg::test::out xor emptykit]
    file mkdir $empty
    lassign [gcg::test::run env PDK_ROOT=$empty tclsh [gcg::path signoff klayout xor.tcl] \
        [file join $OUT nokit.rpt]] code msg
    list $code [regexp {GCG-KIT-001 nokit} $msg]
} -result {2 1}

cleanupTests
