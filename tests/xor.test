# xor.test -- the XOR of our cells against every sky130_fd_sc_hd and
# sky130_fd_sc_hs cell (diff, tap, poly, li1, met1): none of ours equals a
# kit cell, and a renamed, flipped or moved kit cell is found.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path signoff klayout xor.tcl]

set OUT [gcg::test::out xor]
set L   [gcg::rule library name]
set KIT sky130_fd_sc_hs__inv_1

# the number of cells in the two kit libraries
proc nkit {} {
    expr {[llength [gcg::strm::cellnames [gcg::kitfile hd_gds]]]
          + [llength [gcg::strm::cellnames [gcg::flowfile hs_gds]]]}
}

# ---------------------------------------------------------------------------
test xor-1.1 {make xor passes and writes build/signoff/xor.rpt} -body {
    lassign [gcg::test::make xor] code out
    set d [gcg::test::report [gcg::build signoff xor.rpt]]
    list $code [dict get $d matches] [dict get $d total]
} -result {0 0 0}

test xor-1.2 {none of our cells equals any kit cell, every kit cell compared} -body {
    set cells {}
    foreach c [gcg::cells] { lappend cells $c [gcg::build gds $c.gds] }
    set r [klayout_xor $cells [file join $OUT ours.rpt] -work [file join $OUT work]]
    set ours [regexp -inline {our cells (\d+)} [gcg::readfile [file join $OUT ours.rpt]]]
    list [expr {[lindex $ours 1] == [llength [gcg::cells]]}] [expr {[dict get $r kitcells] == [nkit]}] [dict get $r matches]
} -result {1 1 {}}

# ---------------------------------------------------------------------------
# copies of a kit cell, written by the Tcl GDS writer under our names
proc kit_copies {} {
    global OUT L KIT
    set lib [gcg::strm::read [gcg::flowfile hs_gds]]
    set p [gcg::strm::flatten $lib $KIT]
    lassign [gcg::strm::bbox $p] x1 y1 x2 y2
    set cells [dict create]
    # renamed
    dict set cells ${L}__copy_r0 $p
    # upside down in place (MX about the cell's middle row), and moved
    dict set cells ${L}__copy_mx [gcg::strm::translate [gcg::strm::transform $p MX] 1000 [expr {$y1 + $y2}]]
    # mirrored left-right (MY)
    dict set cells ${L}__copy_my [gcg::strm::translate [gcg::strm::transform $p MY] [expr {$x1 + $x2}] 0]
    # turned by 180 degrees, moved by an odd offset
    dict set cells ${L}__copy_r180 [gcg::strm::translate [gcg::strm::transform $p R180] 12345 -6789]
    # near miss: the largest inner li1 polygon moved right by 5 nm; the
    # per-layer boxes stay the same, so only the XOR can tell
    set li [join [gcg::gdslayer li1] /]
    set lip [lsearch -all -inline -regexp $p "^[split $li /] "]
    lassign [gcg::strm::bbox $lip] lx1 ly1 lx2 ly2
    set best -1
    set bestarea 0
    set i 0
    foreach q $p {
        if {"[lindex $q 0]/[lindex $q 1]" eq $li} {
            lassign [gcg::strm::bbox [list $q]] a b c d
            set area [expr {($c - $a) * ($d - $b)}]
            if {$a > $lx1 && $b > $ly1 && $c + 5 < $lx2 && $d < $ly2 && $area > $bestarea} {
                set best $i
                set bestarea $area
            }
        }
        incr i
    }
    if {$best < 0} { return -code error "no inner li1 polygon in $KIT" }
    set q [lindex $p $best]
    set moved [lreplace $p $best $best [lindex [gcg::strm::translate [list $q] 5 0] 0]]
    dict set cells ${L}__nearmiss $moved
    set list {}
    dict for {name polys} $cells {
        set f [file join $OUT $name.gds]
        gcg::strm::write $f [dict create $name $polys]
        lappend list $name $f
    }
    return $list
}

test xor-2.1 {a renamed, flipped, mirrored or turned kit cell is found; a 5 nm near miss is not} -body {
    set r [klayout_xor [kit_copies] [file join $OUT copies.rpt] -work [file join $OUT work]]
    set m [dict get $r matches]
    set out {}
    foreach {c o} [list ${L}__copy_r0 R0 ${L}__copy_mx MX ${L}__copy_my MY ${L}__copy_r180 R180] {
        lappend out [expr {[lsearch -exact $m [list $c $KIT $o]] >= 0}]
    }
    # the near miss went through the XOR (same layer boxes) and was not equal
    lappend out [expr {[lsearch -exact -index 0 [dict get $r candidates] ${L}__nearmiss] >= 0}]
    lappend out [lsearch -exact -index 0 $m ${L}__nearmiss]
} -result {1 1 1 1 1 -1}

test xor-2.2 {xor.tcl exits 1 and names the kit cell when a copy is given} -body {
    set f [file join $OUT ${L}__copy_r0.gds]
    lassign [gcg::test::run tclsh [gcg::path signoff klayout xor.tcl] [file join $OUT prog.rpt] ${L}__copy_r0=$f] code msg
    list $code [regexp "MATCH ${L}__copy_r0 $KIT R0" [gcg::readfile [file join $OUT prog.rpt]]]
} -result {1 1}

test xor-2.3 {the GDS reader and writer keep the geometry: a rewrite of our inv_1 XORs empty with the original} -body {
    set g [gcg::build gds ${L}__inv_1.gds]
    set lib [gcg::strm::read $g]
    set p [gcg::strm::flatten $lib ${L}__inv_1]
    set f [file join $OUT rewrite.gds]
    gcg::strm::write $f [dict create ${L}__inv_1 $p]
    set r [gcg::xor::runxor $g $f]
    # and a moved copy is not empty
    gcg::strm::write $f [dict create ${L}__inv_1 [gcg::strm::translate $p 5 0]]
    lappend r [gcg::xor::runxor $g $f]
} -result {1 0}

# ---------------------------------------------------------------------------
test xor-3.1 {a missing GDS or cell is GCG-XOR-002, wrong arguments GCG-XOR-001} -body {
    set r {}
    catch {klayout_xor [list ${L}__inv_1 /nonexistent/x.gds] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-002 } $msg]
    catch {klayout_xor [list nosuchcell [gcg::build gds ${L}__inv_1.gds]] [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-002 .*nosuchcell} $msg]
    catch {klayout_xor onlyone [file join $OUT e.rpt]} msg
    lappend r [regexp {^GCG-XOR-001 } $msg]
} -result {1 1 1}

test xor-3.2 {PDK_ROOT pointing to an empty folder stops with nokit} -body {
    set empty [gcg::test::out xor emptykit]
    file mkdir $empty
    lassign [gcg::test::run env PDK_ROOT=$empty tclsh [gcg::path signoff klayout xor.tcl] \
        [file join $OUT nokit.rpt]] code msg
    list [expr {$code != 0}] [regexp {nokit} $msg]
} -result {1 1}

cleanupTests
