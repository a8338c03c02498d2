# def.test -- the DEF reader qa/def.tcl on a hand-written DEF
# (tests/cases/def/small.def.in) and on broken copies of it.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path qa def.tcl]

set small [gcg::path tests cases def small.def.in]
set d [gcg::def::read $small]
file mkdir [gcg::test::out def]

# broken FROM TO NAME -- a copy of the small DEF with FROM replaced by TO
# (an error if FROM is not in it), written to build/tests/def/NAME.def
proc broken {from to name} {
    set text [gcg::readfile $::small]
    if {[string first $from $text] < 0} { error "'$from' is not in $::small" }
    set text [string map [list $from $to] $text]
    return [gcg::writefile [gcg::test::out def $name.def] $text]
}

test def-1.1 {header: design, units, die area, the sections read in order} -body {
    list [dict get $d design] [dict get $d units] [dict get $d diearea] [dict get $d sections]
} -result {small 1000 {{0 0} {9600 6660}} {PROPERTYDEFINITIONS VIAS COMPONENTS PINS SPECIALNETS NETS}}

test def-1.2 {rows: site, origin, orientation, repeat and step} -body {
    dict get $d rows
} -result {ROW_0 {gcg_site 0 0 N 20 1 480 0} ROW_1 {gcg_site 0 3330 FS 20 1 480 0}}

test def-1.3 {components: cell, position (DBU), orientation, status; a statement over two lines} -body {
    dict get $d components
} -result {TAP_0 {sky130_gcg_sc__tapvpwrvgnd_1 0 0 N FIXED} u1 {sky130_gcg_sc__inv_1 1440 3330 FS PLACED} u2 {sky130_gcg_sc__inv_1 {} {} {} UNPLACED}}

test def-1.4 {nets: connections (block pins as PIN) and routed only with + ROUTED} -body {
    dict get $d nets
} -result {a {pins {{PIN a} {u1 A}} routed 1} n1 {pins {{u1 Y} {u2 A}} routed 0} y {pins {{PIN y} {u2 Y}} routed 1}}

test def-1.5 {the special net's ( * VGND ) is not read as a net} -body {
    dict exists $d nets VGND
} -result 0

# ---- errors -------------------------------------------------------------

test def-2.1 {a missing file is a numbered error} -body {
    catch {gcg::def::read [gcg::test::out def no_such.def]} msg
    set msg
} -match glob -result {GCG-DEF-001 *no_such.def*}

test def-2.2 {COMPONENTS count larger than its items} -body {
    catch {gcg::def::read [broken "COMPONENTS 3 ;" "COMPONENTS 4 ;" comps_count]} msg
    set msg
} -match glob -result {GCG-DEF-003 *COMPONENTS says 4, has 3}

test def-2.3 {NETS count smaller than its items} -body {
    catch {gcg::def::read [broken "NETS 3 ;" "NETS 2 ;" nets_count]} msg
    set msg
} -match glob -result {GCG-DEF-003 *NETS says 2, has 3}

test def-2.4 {a component without its cell} -body {
    catch {gcg::def::read [broken "- u2 sky130_gcg_sc__inv_1 + UNPLACED" "- u2 + UNPLACED" no_cell]} msg
    set msg
} -match glob -result {GCG-DEF-002 *line 24: component needs*}

test def-2.5 {a placement with a non-integer coordinate} -body {
    catch {gcg::def::read [broken "PLACED ( 1440 3330 )" "PLACED ( 1440 3.5 )" bad_coord]} msg
    set msg
} -match glob -result {GCG-DEF-002 *'3.5' is not an integer}

test def-2.6 {a placement without its point} -body {
    catch {gcg::def::read [broken "FIXED ( 0 0 ) N" "FIXED N" no_point]} msg
    set msg
} -match glob -result {GCG-DEF-002 *expected ( x y )*}

test def-2.7 {a bad orientation} -body {
    catch {gcg::def::read [broken "( 1440 3330 ) FS" "( 1440 3330 ) XY" bad_orient]} msg
    set msg
} -match glob -result {GCG-DEF-002 *'XY' is not an orientation}

test def-2.8 {a section item that does not start with '-'} -body {
    catch {gcg::def::read [broken "    - n1 ( u1 Y )" "    n1 ( u1 Y )" no_dash]} msg
    set msg
} -match glob -result {GCG-DEF-002 *NETS item does not start with '-'*}

test def-2.9 {a net connection not closed by ')'} -body {
    catch {gcg::def::read [broken "( u1 Y ) ( u2 A ) +" "( u1 Y ) ( u2 A +" open_conn]} msg
    set msg
} -match glob -result {GCG-DEF-002 *net n1:*}

test def-2.10 {a statement not ended by ';'} -body {
    catch {gcg::def::read [broken "( * 5000 ) ;\nEND NETS\nEND DESIGN" "( * 5000 )\n" no_semicolon]} msg
    set msg
} -match glob -result {GCG-DEF-002 *not ended by ';'}

test def-2.11 {a section not closed by END} -body {
    catch {gcg::def::read [broken "END COMPONENTS\n" "" open_section]} msg
    set msg
} -match glob -result {GCG-DEF-002 *line 25: COMPONENTS item does not start with '-': 'PINS 2'}

test def-2.12 {a file cut after a section: no END DESIGN, or an open section} -body {
    set r {}
    catch {gcg::def::read [broken "END DESIGN\n" "" no_end_design]} msg
    lappend r [string match {GCG-DEF-004 *no END DESIGN} $msg]
    catch {gcg::def::read [broken "END NETS\nEND DESIGN\n" "" open_nets]} msg
    lappend r [string match {GCG-DEF-004 *NETS section not closed*} $msg]
} -result {1 1}

test def-2.13 {UNITS other than DISTANCE MICRONS n, and a section count that is not a number} -body {
    set r {}
    catch {gcg::def::read [broken "UNITS DISTANCE MICRONS 1000 ;" "UNITS DISTANCE 1000 ;" bad_units]} msg
    lappend r [string match {GCG-DEF-002 *UNITS DISTANCE MICRONS n*} $msg]
    catch {gcg::def::read [broken "COMPONENTS 3 ;" "COMPONENTS three ;" bad_count]} msg
    lappend r [string match {GCG-DEF-002 *'three' is not an integer} $msg]
} -result {1 1}

test def-2.14 {a component twice} -body {
    catch {gcg::def::read [broken "    - u2 sky130_gcg_sc__inv_1 + UNPLACED ;" "    - u1 sky130_gcg_sc__inv_1 + UNPLACED ;" twice]} msg
    set msg
} -match glob -result {GCG-DEF-002 *component u1 twice}

cleanupTests
