# klayout.test -- the kit's KLayout deck (sky130A_mr.drc, feol beol offgrid
# floating_met) on our array layouts, on damaged copies that must turn it
# red, and the errors of klayout_drc.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path signoff klayout drc.tcl]

set SO    [gcg::build signoff]
set KLD   [gcg::test::out klayout]
set CASES [gcg::path tests cases klayout]

# ---------------------------------------------------------------------------
test klayout-1.1 {make drc_klayout: zero faults on between_taps and abut} -body {
    lassign [gcg::test::make drc_klayout] code out
    set r [list $code]
    foreach l {between_taps abut} {
        set d [klayout_drc_parse [file join $SO klayout $l.lyrdb]]
        lappend r $l [dict get $d total]
    }
    set r
} -result {0 between_taps 0 abut 0}

test klayout-1.2 {the deck ran every rule group (feol beol offgrid floating_met): its rules equal the golden list} -body {
    set want [split [string trim [gcg::readfile [gcg::path tests golden klayout rules.txt]]] \n]
    set r {}
    foreach l {between_taps abut} {
        set d [klayout_drc_parse [file join $SO klayout $l.lyrdb]]
        lappend r [expr {[dict get $d categories] eq $want}]
    }
    # one rule of each group is present
    lappend r [expr {[lsearch -exact $want li.3] >= 0}] [expr {[lsearch -exact $want m1.x] >= 0}] \
        [expr {[lsearch -exact $want li_OFFGRID] >= 0}] [expr {[lsearch -exact $want nwell.1] >= 0}]
} -result {1 1 1 1 1 1}

test klayout-1.3 {the text report carries the total, read by the sign-off verdict} -body {
    set r {}
    foreach l {between_taps abut} {
        lappend r [dict get [gcg::test::report [file join $SO klayout $l.rpt]] total]
    }
    set r
} -result {0 0}

# ---------------------------------------------------------------------------
test klayout-2.1 {the lead's damaged copy (li1 of A widened to 0.10 um from Y) is caught as li.3} -body {
    set dir [gcg::test::damage spacing]
    set d [klayout_drc [file join $dir tap_inv_tap.gds] tap_inv_tap [file join $KLD damage_spacing.rpt]]
    list [expr {[dict get $d total] > 0}] [dict exists $d rules li.3]
} -result {1 1}

# our own damaged copy, written by the Tcl GDS writer: tap_inv_tap flattened,
# plus one li1 rectangle 0.10 um above the li1 of the VPWR rail
proc flat_tap_inv_tap {extra} {
    set lib [gcg::strm::read [file join [gcg::build signoff] layouts between_taps.gds]]
    set p [gcg::strm::flatten $lib between_taps]
    set li [join [gcg::gdslayer li1] /]
    set rail {}
    foreach q $p {
        if {"[lindex $q 0]/[lindex $q 1]" eq $li} { lappend rail $q }
    }
    lassign [gcg::strm::bbox $rail] x1 y1 x2 y2
    if {$extra} {
        set gap 100
        set w [expr {round([gcg::drc li_width] * 1000)}]
        set ya [expr {$y2 + $gap}]
        set yb [expr {$ya + $w}]
        set xa [expr {$x1 + 200}]
        set xb [expr {$xa + 500}]
        lappend p [list {*}[split $li /] [list $xa $ya $xb $ya $xb $yb $xa $yb]]
    }
    set f [gcg::test::out klayout tap_inv_tap_[expr {$extra ? "cut" : "flat"}].gds]
    gcg::strm::write $f [dict create between_taps $p]
    return $f
}

test klayout-2.2 {the flattened rewrite of tap_inv_tap is still clean (the writer adds no fault)} -body {
    set d [klayout_drc [flat_tap_inv_tap 0] between_taps [file join $KLD flat.rpt]]
    dict get $d total
} -result 0

test klayout-2.3 {a li1 rectangle 0.10 um from the rail (li.3 is 0.17 um) is caught as li.3 alone} -body {
    set d [klayout_drc [flat_tap_inv_tap 1] between_taps [file join $KLD cut.rpt]]
    list [expr {0.100 < [gcg::drc li_space]}] [dict get $d rules]
} -result {1 {li.3 1}}

# ---------------------------------------------------------------------------
test klayout-3.1 {parser: counts per rule with multiplicity} -body {
    set d [klayout_drc_parse [file join $CASES sample.lyrdb]]
    list [dict get $d total] [dict get $d rules] [dict get $d checked] [llength [dict get $d items]]
} -result {4 {li.3 2 m1.2 2} 3 3}

test klayout-3.2 {parser: a truncated report is GCG-KLD-005} -body {
    catch {klayout_drc_parse [file join $CASES truncated.lyrdb]} msg
    regexp {^GCG-KLD-005 } $msg
} -result 1

test klayout-3.3 {parser: an item of an undeclared rule is GCG-KLD-005} -body {
    catch {klayout_drc_parse [file join $CASES undeclared.lyrdb]} msg
    regexp {^GCG-KLD-005 .*m9\.9} $msg
} -result 1

test klayout-3.4 {a missing GDS is GCG-KLD-002} -body {
    catch {klayout_drc /nonexistent/x.gds x [file join $KLD x.rpt]} msg
    regexp {^GCG-KLD-002 } $msg
} -result 1

test klayout-3.5 {an unknown top cell is GCG-KLD-003} -body {
    catch {klayout_drc [file join $SO layouts abut.gds] no_such_cell [file join $KLD x.rpt]} msg
    regexp {^GCG-KLD-003 .*no_such_cell} $msg
} -result 1

test klayout-3.6 {wrong arguments are GCG-KLD-001} -body {
    set r {}
    catch {klayout_drc a b} msg
    lappend r [regexp {^GCG-KLD-001 } $msg]
    catch {klayout_drc a b c -threads zero} msg
    lappend r [regexp {^GCG-KLD-001 } $msg]
} -result {1 1}

test klayout-3.7 {klayout that cannot run is GCG-KLD-004} -body {
    # a PATH that holds tclsh but no klayout
    set bin [gcg::test::out klayout nobin]
    file mkdir $bin
    file delete -force [file join $bin tclsh]
    file link -symbolic [file join $bin tclsh] [auto_execok tclsh]
    lassign [gcg::test::run env PATH=$bin [file join $bin tclsh] [gcg::path signoff klayout drc.tcl] \
        [file join $SO layouts abut.gds] abut [file join $KLD nobin.rpt]] code msg
    list $code [regexp {GCG-KLD-004 } $msg]
} -result {2 1}

test klayout-3.8 {PDK_ROOT pointing to an empty folder stops with nokit} -body {
    set empty [gcg::test::out klayout emptykit]
    file mkdir $empty
    lassign [gcg::test::run env PDK_ROOT=$empty tclsh [gcg::path signoff klayout drc.tcl] \
        [file join $SO layouts abut.gds] abut [file join $KLD nokit.rpt]] code msg
    list [expr {$code != 0}] [regexp {nokit} $msg]
} -result {1 1}

cleanupTests
