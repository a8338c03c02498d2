# lefcheck.test -- qa/lefcheck.tcl, the LEF against the layout: the
# library passes with no finding; damaged copies of its LEF and GDS (an
# OBS removed, a SIZE one site wide, a well pin removed, no prBoundary, a
# pin moved just inside and just past the tolerance) turn it red; input it
# cannot read stops it with a numbered error, exit 2 and no report.
# Copies are written under build/tests/lefcheck.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path qa lefcheck.tcl]

set L    [gcg::rule library name]
set INV  ${L}__inv_1
set LEF  [gcg::path views lef $L.lef]
set DIR  [gcg::test::out lefcheck]
file mkdir $DIR
# the tolerance: half the GDS database unit, from the GDS read
set TOL [gcg::qa::tolerance [dict get [gcg::gds::read [gcg::build gds $INV.gds]] dbu]]

namespace eval lc {}

# gds ?cell file ...? -- the built GDS of every cell, with the named cells'
# files replaced
proc lc::gds {args} {
    set out {}
    foreach c [gcg::cells] {
        if {[dict exists $args $c]} {
            lappend out [dict get $args $c]
        } else {
            lappend out [gcg::build gds $c.gds]
        }
    }
    return $out
}

# run LEF GDSFILES REPORT -- the command line: {exit-code output text},
# the report's text ("" when it was not written)
proc lc::run {lef gdsfiles report} {
    lassign [gcg::test::run tclsh [gcg::path qa lefcheck.tcl] $lef {*}$gdsfiles -report $report] code out
    set text [expr {[file exists $report] ? [gcg::readfile $report] : ""}]
    return [list $code $out $text]
}

# faults TEXT -- the fault lines of a report as {code cell kind}, sorted
proc lc::faults {text} {
    set out {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "fault"} { lappend out [lrange $line 1 3] }
    }
    return [lsort -unique $out]
}

# block TEXT MACRO HEAD -- {first last} character indices of the block of a
# macro that starts with the line HEAD ("PIN VPB", "OBS") and ends with its
# END line, the newline included; an error when there is none
proc lc::block {text macro head} {
    set m [string first "MACRO $macro\n" $text]
    set e [string first "END $macro\n" $text $m]
    if {$m < 0 || $e < 0} { error "no MACRO $macro" }
    set b [string first "  $head\n" $text $m]
    if {$b < 0 || $b > $e} { error "no $head in $macro" }
    set close [expr {$head eq "OBS" ? "  END\n" : "  END [lindex $head 1]\n"}]
    set z [string first $close $text $b]
    return [list $b [expr {$z + [string length $close] - 1}]]
}

# lef NAME EDIT MACRO HEAD -- a copy of the library LEF in which the block
# HEAD of MACRO (lc::block) is replaced by {*}EDIT BLOCKTEXT; an error when
# the edit changes nothing
proc lc::lef {name edit macro head} {
    set text [gcg::readfile $::LEF]
    lassign [block $text $macro $head] b z
    set body [string range $text $b $z]
    set new [{*}$edit $body]
    if {$new eq $body} { error "edit of $head in $macro changed nothing" }
    return [gcg::writefile [file join $::DIR $name.lef] [string replace $text $b $z $new]]
}

# macro NAME MAP CELL -- a copy of the library LEF with MAP (string map)
# applied inside MACRO CELL only
proc lc::macro {name map cell} {
    set text [gcg::readfile $::LEF]
    set m [string first "MACRO $cell\n" $text]
    set e [string first "END $cell\n" $text $m]
    set body [string range $text $m $e]
    set new [string map $map $body]
    if {$new eq $body} { error "map $map changed nothing in $cell" }
    return [gcg::writefile [file join $::DIR $name.lef] [string replace $text $m $e $new]]
}

# shift DX BODY -- every RECT of a LEF text moved by DX in x
proc lc::shift {dx body} {
    set out {}
    foreach line [split $body \n] {
        if {[regexp {^(\s*)RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;$} $line -> sp x1 y1 x2 y2]} {
            set line [format "%sRECT %.6f %s %.6f %s ;" $sp [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        }
        lappend out $line
    }
    return [join $out \n]
}

# gdsdrop CELL NAME LAYERS -- a copy of the cell's built GDS without its
# elements on LAYERS (list of {layer datatype}), record by record, so that
# everything else (labels included) stays as Magic wrote it
proc lc::gdsdrop {cell name layers} {
    set fh [open [gcg::build gds $cell.gds] rb]
    set data [read $fh]
    close $fh
    set n [string length $data]
    set out ""
    set el ""
    set ld {}
    set dropped 0
    for {set off 0} {$off + 4 <= $n} {incr off $len} {
        binary scan $data @${off}Sucu len type
        if {$len < 4} { error "bad record at $off" }
        set rec [string range $data $off [expr {$off + $len - 1}]]
        # BOUNDARY PATH SREF AREF TEXT NODE BOX open an element, ENDEL (17)
        # closes it; LAYER (13) and DATATYPE/TEXTTYPE/BOXTYPE (14 22 46)
        if {$type == 4} { append out $rec; break }
        if {$type in {8 9 10 11 12 21 45}} {
            set el $rec
            set ld {}
            continue
        }
        if {$el ne ""} {
            append el $rec
            if {$type in {13 14 22 46}} { binary scan $rec @4S v; lappend ld $v }
            if {$type == 17} {
                if {$ld in $layers} { incr dropped } else { append out $el }
                set el ""
            }
            continue
        }
        append out $rec
    }
    if {!$dropped} { error "nothing on $layers in $cell" }
    set f [file join $::DIR $name.gds]
    set fh [open $f wb]
    puts -nonewline $fh $out
    close $fh
    return $f
}

# ---------------------------------------------------------------------------
test lefcheck-1.1 {the library passes: exit 0, no fault, result pass, the tolerance stated} -body {
    lassign [lc::run $LEF [lc::gds] [file join $DIR lib.rpt]] code out text
    set d [gcg::test::report [file join $DIR lib.rpt]]
    list $code [dict get $d faults] [dict get $d result] [dict get $d cells] \
        [expr {[dict get $d tolerance] eq [list [format %g $TOL] um (half the GDS database unit)]}] \
        [regexp {\nnote } $text]
} -result [list 0 0 pass [llength [gcg::cells]] 1 0]

test lefcheck-1.2 {the procedures: no finding, no unchecked shape, lef_vs_layout empty} -body {
    set r [gcg::qa::check $LEF [lc::gds]]
    list [dict get $r findings] [dict get $r unchecked] [gcg::qa::lef_vs_layout $LEF [lc::gds]]
} -result {{} {} {}}

# ---------------------------------------------------------------------------
test lefcheck-2.1 {an OBS removed (nand2_1's only one, on li1): its drawn li1 is in no pin and no OBS, exit 1} -body {
    set cell ${L}__nand2_1
    set obs [dict get [gcg::lef::read $LEF] $cell obs]
    set bad [lc::lef noobs {apply {{b} {return ""}}} $cell OBS]
    lassign [lc::run $bad [lc::gds] [file join $DIR noobs.rpt]] code out text
    # the place the report gives is the removed OBS rectangle
    set rect [lindex $obs 0 1]
    list [llength $obs] [lindex $obs 0 0] $code [dict get [gcg::test::report [file join $DIR noobs.rpt]] result] \
        [lc::faults $text] \
        [regexp "drawn li1 in no pin and no OBS: \[0-9.\]+ um2 at \\([gcg::qa::fmt $rect]\\)" $text]
} -result [list 1 li1 1 fail [list [list GCG-LEF-120 ${L}__nand2_1 cover]] 1]

test lefcheck-2.2 {one met1 OBS rectangle of buf_2 removed: the uncovered met1 and its place} -body {
    set cell ${L}__buf_2
    set met1 [lmap o [dict get [gcg::lef::read $LEF] $cell obs] {
        if {[lindex $o 0] ne "met1"} continue
        lindex $o 1
    }]
    # the middle one: the others stay
    set rect [lindex $met1 1]
    set line "        RECT [join [lmap v $rect {format %.3f $v}] { }] ;\n"
    set bad [lc::lef obs_met1 [list string map [list $line ""]] $cell OBS]
    lassign [lc::run $bad [lc::gds] [file join $DIR obs_met1.rpt]] code out text
    list [expr {[llength $met1] > 1}] $code [lc::faults $text] \
        [regexp "drawn met1 in no pin and no OBS: \[0-9.\]+ um2 at \\([gcg::qa::fmt $rect]\\)" $text]
} -result [list 1 1 [list [list GCG-LEF-120 ${L}__buf_2 cover]] 1]

test lefcheck-2.3 {an OBS moved off its metal: the OBS over nothing and the metal it left are both caught} -body {
    set bad [lc::lef obs_moved {lc::shift 0.3} ${L}__nand2_1 OBS]
    lassign [lc::run $bad [lc::gds] [file join $DIR obs_moved.rpt]] code out text
    list $code [lc::faults $text]
} -result [list 1 [list [list GCG-LEF-120 ${L}__nand2_1 cover] [list GCG-LEF-121 ${L}__nand2_1 obs]]]

test lefcheck-2.4 {a port rectangle of a pin removed (inv_1's Y, its last li1 one): the li1 under it is in no pin} -body {
    set y [dict get [gcg::lef::read $LEF] $INV pins Y ports]
    set rect [lindex $y end 1]
    set line "        RECT [join [lmap v $rect {format %.3f $v}] { }] ;\n"
    set bad [lc::lef y_part [list string map [list $line ""]] $INV "PIN Y"]
    lassign [lc::run $bad [lc::gds] [file join $DIR y_part.rpt]] code out text
    list [lindex $y end 0] $code [lc::faults $text] \
        [regexp "drawn li1 in no pin and no OBS: \[0-9.\]+ um2 at \\([gcg::qa::fmt $rect]\\)" $text]
} -result [list li1 1 [list [list GCG-LEF-120 ${L}__inv_1 cover]] 1]

# ---------------------------------------------------------------------------
test lefcheck-3.1 {inv_1 without prBoundary: its size is checked against the stdcell marker, and the report says so} -body {
    set g [lc::gdsdrop $INV noprb_inv [list [gcg::gdslayer prBoundary]]]
    lassign [lc::run $LEF [lc::gds $INV $g] [file join $DIR noprb_inv.rpt]] code out text
    list $code [regexp "\nnote $INV no prBoundary: checked against [gcg::rule template stdcell_marker] " $text]
} -result {0 1}

test lefcheck-3.2 {fill_1 (no marker) and inv_1 without prBoundary and marker: checked against the met1 rails} -body {
    set f1 ${L}__fill_1
    set g1 [lc::gdsdrop $f1 noprb_fill [list [gcg::gdslayer prBoundary]]]
    set g2 [lc::gdsdrop $INV noprb_nomark_inv [list [gcg::gdslayer prBoundary] [gcg::gdslayer areaid.standardc]]]
    lassign [lc::run $LEF [lc::gds $f1 $g1 $INV $g2] [file join $DIR noprb_rails.rpt]] code out text
    list $code [regexp "\nnote $f1 no prBoundary: checked against the drawn met1 rails " $text] \
        [regexp "\nnote $INV no prBoundary: checked against the drawn met1 rails " $text]
} -result {0 1 1}

test lefcheck-3.3 {no prBoundary and a SIZE one site too wide: caught, and the report says what it was checked against} -body {
    set g [lc::gdsdrop $INV noprb_inv2 [list [gcg::gdslayer prBoundary]]]
    lassign [dict get [gcg::lef::read $LEF] $INV size] w h
    set wide [format %.3f [expr {$w + [gcg::rule site width]}]]
    set bad [lc::macro wide_noprb [list "SIZE [format %.3f $w] BY" "SIZE $wide BY"] $INV]
    lassign [lc::run $bad [lc::gds $INV $g] [file join $DIR wide_noprb.rpt]] code out text
    list $code [lc::faults $text] [regexp "\nnote $INV no prBoundary: checked against " $text] \
        [regexp "SIZE $wide BY .* from [gcg::rule template stdcell_marker]" $text]
} -result [list 1 [list [list GCG-LEF-102 ${L}__inv_1 size]] 1 1]

test lefcheck-3.4 {a SIZE one site too wide (with prBoundary) is caught} -body {
    lassign [dict get [gcg::lef::read $LEF] $INV size] w h
    set wide [format %.3f [expr {$w + [gcg::rule site width]}]]
    set bad [lc::macro wide [list "SIZE [format %.3f $w] BY" "SIZE $wide BY"] $INV]
    lassign [lc::run $bad [lc::gds] [file join $DIR wide.rpt]] code out text
    list $code [lc::faults $text] [regexp {from prBoundary} $text]
} -result [list 1 [list [list GCG-LEF-102 ${L}__inv_1 size]] 1]

test lefcheck-3.5 {no prBoundary, no marker and no met1 rail: nothing to check the size against is a finding} -body {
    set f1 ${L}__fill_1
    set g [lc::gdsdrop $f1 nobound_fill [list [gcg::gdslayer prBoundary] [gcg::gdslayer met1]]]
    lassign [lc::run $LEF [lc::gds $f1 $g] [file join $DIR nobound.rpt]] code out text
    list $code [expr {[list GCG-LEF-103 $f1 size] in [lc::faults $text]}]
} -result {1 1}

# ---------------------------------------------------------------------------
test lefcheck-4.1 {VPB removed from inv_1: its drawn nwell has no well pin} -body {
    set bad [lc::lef novpb {apply {{b} {return ""}}} $INV "PIN VPB"]
    lassign [lc::run $bad [lc::gds] [file join $DIR novpb.rpt]] code out text
    list $code [lc::faults $text]
} -result [list 1 [list [list GCG-LEF-112 ${L}__inv_1 well]]]

test lefcheck-4.2 {one of VPB's two nwell rectangles removed: the drawn nwell left out, with its place} -body {
    set vpb [dict get [gcg::lef::read $LEF] $INV pins VPB ports]
    set rect [lindex $vpb end 1]
    set line "        RECT [join [lmap v $rect {format %.3f $v}] { }] ;\n"
    set bad [lc::lef vpb_part [list string map [list $line ""]] $INV "PIN VPB"]
    lassign [lc::run $bad [lc::gds] [file join $DIR vpb_part.rpt]] code out text
    list [llength $vpb] $code [lc::faults $text] \
        [regexp "drawn nwell not in a POWER pin's nwell: \[0-9.\]+ um2 at \\([gcg::qa::fmt $rect]\\)" $text]
} -result [list 2 1 [list [list GCG-LEF-110 ${L}__inv_1 well]] 1]

test lefcheck-4.3 {a VPB nwell rectangle where no nwell is drawn is caught} -body {
    set bad [lc::lef vpb_extra [list string map [list "      LAYER nwell ;\n" \
        "      LAYER nwell ;\n        RECT 0.000 0.300 0.480 0.600 ;\n"]] $INV "PIN VPB"]
    lassign [lc::run $bad [lc::gds] [file join $DIR vpb_extra.rpt]] code out text
    list $code [lc::faults $text] [regexp {VPB: nwell rectangle \(0.000 0.300 0.480 0.600\) is not on drawn nwell} $text]
} -result [list 1 [list [list GCG-LEF-104 ${L}__inv_1 pin]] 1]

test lefcheck-4.4 {VNB removed: the cell area outside the nwell has no well pin} -body {
    set bad [lc::lef novnb {apply {{b} {return ""}}} $INV "PIN VNB"]
    lassign [lc::run $bad [lc::gds] [file join $DIR novnb.rpt]] code out text
    list $code [lc::faults $text]
} -result [list 1 [list [list GCG-LEF-112 ${L}__inv_1 well]]]

test lefcheck-4.5 {VNB's pwell reaching into the nwell, and the tap's VGND pwell cut short, are caught} -body {
    set vnb [lindex [dict get [gcg::lef::read $LEF] $INV pins VNB ports] 0 1]
    lassign $vnb x1 y1 x2 y2
    set old "RECT [join [lmap v $vnb {format %.3f $v}] { }] ;"
    set new "RECT [format "%.3f %.3f %.3f %.3f" $x1 $y1 $x2 [expr {$y2 + 0.3}]] ;"
    set text [gcg::readfile [lc::macro vnb_high [list $old $new] $INV]]
    set tap ${L}__tapvpwrvgnd_1
    set vg [lindex [dict get [gcg::lef::read $LEF] $tap pins VGND ports] 0]
    lassign [lindex $vg 1] x1 y1 x2 y2
    set old "RECT [join [lmap v [lindex $vg 1] {format %.3f $v}] { }] ;"
    set new "RECT [format "%.3f %.3f %.3f %.3f" $x1 $y1 $x2 [expr {$y2 - 0.3}]] ;"
    set m [string first "MACRO $tap\n" $text]
    set i [string first $old $text $m]
    set bad [gcg::writefile [file join $DIR vnb_bad.lef] [string replace $text $i [expr {$i + [string length $old] - 1}] $new]]
    lassign [lc::run $bad [lc::gds] [file join $DIR vnb_bad.rpt]] code out text
    list [lindex $vg 0] $code [lc::faults $text]
} -result [list pwell 1 [list [list GCG-LEF-113 ${L}__inv_1 well] [list GCG-LEF-114 ${L}__tapvpwrvgnd_1 well]]]

test lefcheck-4.6 {a well on a pin of the wrong USE: VPB made a GROUND pin} -body {
    set bad [lc::lef vpb_ground [list string map {"USE POWER ;" "USE GROUND ;"}] $INV "PIN VPB"]
    lassign [lc::run $bad [lc::gds] [file join $DIR vpb_ground.rpt]] code out text
    list $code [lc::faults $text]
} -result [list 1 [list [list GCG-LEF-111 ${L}__inv_1 well] [list GCG-LEF-112 ${L}__inv_1 well]]]

# ---------------------------------------------------------------------------
test lefcheck-5.1 {a truncated LEF: exit 2, a numbered error, the stale report deleted, none written} -body {
    set text [gcg::readfile $LEF]
    set bad [gcg::writefile [file join $DIR truncated.lef] [string range $text 0 [expr {[string length $text] / 2}]]]
    set rpt [gcg::writefile [file join $DIR truncated.rpt] "result pass\n"]
    lassign [lc::run $bad [lc::gds] $rpt] code out text
    list $code [regexp {^GCG-LEF-01[12] } $out] [file exists $rpt]
} -result {2 1 0}

test lefcheck-5.2 {a missing LEF file: exit 2, GCG-LEF-010, no report} -body {
    lassign [lc::run [file join $DIR nonexistent.lef] [lc::gds] [file join $DIR missing.rpt]] code out text
    list $code [regexp {^GCG-LEF-010 } $out] [file exists [file join $DIR missing.rpt]]
} -result {2 1 0}

test lefcheck-5.3 {a missing or truncated GDS file: exit 2, numbered errors, no report} -body {
    lassign [lc::run $LEF [lc::gds $INV [file join $DIR nonexistent.gds]] [file join $DIR nogds.rpt]] c1 o1
    set fh [open [gcg::build gds $INV.gds] rb]
    set data [read $fh]
    close $fh
    set cut [file join $DIR cut.gds]
    set fh [open $cut wb]
    puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]
    close $fh
    lassign [lc::run $LEF [lc::gds $INV $cut] [file join $DIR cutgds.rpt]] c2 o2
    list $c1 [regexp {^GCG-STRM-001 } $o1] $c2 [regexp {^GCG-STRM-002 } $o2] \
        [file exists [file join $DIR nogds.rpt]] [file exists [file join $DIR cutgds.rpt]]
} -result {2 1 2 1 0 0}

test lefcheck-5.4 {usage errors: exit 2 and GCG-LEF-020} -body {
    set r {}
    foreach args [list {} [list $LEF] [list $LEF [gcg::build gds $INV.gds] -report] \
                       [list $LEF [gcg::build gds $INV.gds] -bogus]] {
        lassign [gcg::test::run tclsh [gcg::path qa lefcheck.tcl] {*}$args] code out
        lappend r $code [regexp {^GCG-LEF-020 } $out]
    }
    set r
} -result {2 1 2 1 2 1 2 1}

test lefcheck-5.5 {a crash inside the check (an error without a number) is exit 2, GCG-LEF-029, no report} -body {
    set rpt [gcg::writefile [file join $DIR crash.rpt] "result pass\n"]
    set script [gcg::writefile [file join $DIR crash.tcl] [string map [list @LC@ [gcg::path qa lefcheck.tcl]] {
        source @LC@
        proc gcg::qa::check {lef gdsfiles} { error "boom" }
        exit [gcg::qa::main $argv]
    }]]
    lassign [gcg::test::run tclsh $script $LEF [gcg::build gds $INV.gds] -report $rpt] code out
    list $code [regexp {^GCG-LEF-029 lefcheck could not check: boom} $out] [file exists $rpt]
} -result {2 1 0}

test lefcheck-5.6 {a LEF without MACRO: exit 2, GCG-LEF-013} -body {
    set bad [gcg::writefile [file join $DIR nomacro.lef] "VERSION 5.7 ;\nEND LIBRARY\n"]
    lassign [lc::run $bad [lc::gds] [file join $DIR nomacro.rpt]] code out text
    list $code [regexp {^GCG-LEF-013 } $out] $text
} -result {2 1 {}}

# ---------------------------------------------------------------------------

test lefcheck-6.1 {the tolerance is half the database unit of the GDS, and the report states it} -body {
    set d [gcg::test::report [file join $DIR lib.rpt]]
    list [expr {abs($TOL - 0.5e-9 / 1e-6) < 1e-12}] [lindex [dict get $d tolerance] 0]
} -result [list 1 [format %g $TOL]]

test lefcheck-6.2 {pin A moved by 0.9 of the tolerance: still one edge, passes} -body {
    set bad [lc::lef tol_in [list lc::shift [expr {0.9 * $TOL}]] $INV "PIN A"]
    lassign [lc::run $bad [lc::gds] [file join $DIR tol_in.rpt]] code out text
    list $code [lc::faults $text]
} -result {0 {}}

test lefcheck-6.3 {pin A moved by 1.1 of the tolerance: off its shape, and its drawn li1 uncovered} -body {
    set bad [lc::lef tol_out [list lc::shift [expr {1.1 * $TOL}]] $INV "PIN A"]
    lassign [lc::run $bad [lc::gds] [file join $DIR tol_out.rpt]] code out text
    list $code [lc::faults $text]
} -result [list 1 [list [list GCG-LEF-104 ${L}__inv_1 pin] [list GCG-LEF-120 ${L}__inv_1 cover]]]

test lefcheck-6.4 {a pin rectangle on another pin's labelled li1: pin A widened onto Y} -body {
    # A's middle rectangle reaches x of Y's column, on Y's drawn li1
    set a [dict get [gcg::lef::read $LEF] $INV pins A ports]
    set y [dict get [gcg::lef::read $LEF] $INV pins Y ports]
    set ar [lindex $a 1 1]
    set old "RECT [join [lmap v $ar {format %.3f $v}] { }] ;"
    # as far right as the left edge of Y's rightmost column, plus 0.05
    set yx [tcl::mathfunc::max {*}[lmap p $y {lindex $p 1 0}]]
    set new "RECT [format "%.3f %.3f %.3f %.3f" [lindex $ar 0] [lindex $ar 1] [expr {$yx + 0.05}] [lindex $ar 3]] ;"
    set bad [lc::lef a_on_y [list string map [list $old $new]] $INV "PIN A"]
    lassign [lc::run $bad [lc::gds] [file join $DIR a_on_y.rpt]] code out text
    list $code [expr {[list GCG-LEF-106 $INV net] in [lc::faults $text]}]
} -result {1 1}

cleanupTests
