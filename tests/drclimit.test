# drclimit.test -- the two DRC gates on both sides of one rule's limit:
# two li1 bars at exactly li.3 (rules/sky130_gcg.tcl) apart are clean,
# the same bars one manufacturing grid step closer are one fault, in Magic
# drc(full) and in the kit's KLayout deck (issue 6, item 2).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path signoff klayout drc.tcl]

set OUT [gcg::test::out drclimit]
file mkdir $OUT

# bars NAME SPACE -- a GDS with cell NAME: two li1 bars (li.1 wide, 1 um
# long) SPACE um apart; returns the file
proc bars {name space} {
    global OUT
    set li [gcg::gdslayer li1]
    set w [expr {round([gcg::drc li_width] * 1000)}]
    set s [expr {round($space * 1000)}]
    set h 1000
    set x2 [expr {$w + $s}]
    set polys [list \
        [list {*}$li [list 0 0 $w 0 $w $h 0 $h]] \
        [list {*}$li [list $x2 0 [expr {$x2 + $w}] 0 [expr {$x2 + $w}] $h $x2 $h]]]
    return [gcg::strm::write [file join $OUT $name.gds] [dict create $name $polys]]
}

proc magic_total {gds top} {
    global OUT
    set rpt [file join $OUT $top.magic.rpt]
    lassign [gcg::test::magic [gcg::path signoff drc_magic.tcl] \
        [dict create GCG_LAYOUT $gds GCG_TOP $top GCG_REPORT $rpt] \
        [gcg::test::out run drclimit_$top]] code msg
    if {$code} { return -code error $msg }
    # Magic counts the error tiles of a fault: one fault may be two tiles;
    # the rules that fired are the lines after "total"
    set t [gcg::readfile $rpt]
    regexp {(?n)^total (\d+)$} $t -> n
    set rules {}
    foreach line [lrange [split [string trim $t] \n] 4 end] {
        lappend rules [lindex [split $line \t] 1]
    }
    return [list [expr {$n > 0}] $rules]
}

set SPACE [gcg::drc li_space]
set GRID  [gcg::drc grid]

test drclimit-1.1 {Magic drc(full): li1 bars li.3 apart are clean, one grid step closer is a fault naming li.3} -body {
    list [magic_total [bars li3_ok $SPACE] li3_ok] \
         [magic_total [bars li3_bad [expr {$SPACE - $GRID}]] li3_bad]
} -result {{0 {}} {1 {{Local interconnect spacing < 0.17um (li.3)}}}}

test drclimit-1.2 {the kit's KLayout deck: li1 bars li.3 apart are clean, one grid step closer is one li.3 fault} -body {
    set ok  [klayout_drc [bars kl_ok $SPACE] kl_ok [file join $OUT kl_ok.rpt]]
    set bad [klayout_drc [bars kl_bad [expr {$SPACE - $GRID}]] kl_bad [file join $OUT kl_bad.rpt]]
    list [dict get $ok total] [dict get $bad total] [dict get $bad rules]
} -result {0 1 {li.3 1}}

cleanupTests
