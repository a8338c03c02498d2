# signoff.test -- Magic DRC, netgen LVS and the LEF check of the library,
# each on the real build and on a damaged copy that must turn it red.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set L   [gcg::rule library name]
set INV ${L}__inv_1
set SO  [gcg::build signoff]

proc magic_drc {layout top report} {
    lassign [gcg::test::magic [gcg::path signoff drc_magic.tcl] \
        [dict create GCG_LAYOUT $layout GCG_TOP $top GCG_REPORT $report] \
        [gcg::test::out run drc_[file rootname [file tail $report]]]] code msg
    if {$code} { return -code error $msg }
    return [gcg::test::report $report]
}
proc netgen_lvs {netlist top report} {
    set old [pwd]
    set d [gcg::test::out run lvs_[file rootname [file tail $report]]]
    file mkdir $d
    cd $d
    lassign [gcg::test::run env GCG_LAYOUT_NETLIST=$netlist \
        GCG_REF_NETLIST=[gcg::build cdl [gcg::rule library name].cdl] \
        GCG_TOP=$top GCG_REPORT=$report netgen -batch source [gcg::path signoff lvs.tcl]] code msg
    cd $old
    if {$code} { return -code error $msg }
    return [gcg::test::report $report]
}

# ---------------------------------------------------------------------------
test signoff-1.1 {make signoff builds the library and passes every step} -body {
    lassign [gcg::test::make signoff] code out
    set code
} -result 0

test signoff-1.2 {Magic full DRC: zero on every cell between taps and on the abutment array} -body {
    set r {}
    foreach l {between_taps abut} {
        set d [gcg::test::report [file join $SO drc_magic_$l.rpt]]
        lappend r $l [dict get $d style] [dict get $d total]
    }
    set r
} -result {between_taps drc(full) 0 abut drc(full) 0}

test signoff-1.3 {the abutment array has three rows, flipped and mirrored instances} -body {
    source [gcg::path qa gds.tcl]
    set g [gcg::gds::read [file join $SO layouts abut.gds]]
    set refs [gcg::gds::refs $g abut]
    # row bottom: an instance upside down (mirrored about x, or turned by
    # 180 without the mirror) has its origin at the row top
    set h [gcg::rule site height]
    set rows [lsort -unique -real [lmap r $refs {
        lassign $r name x y m a
        expr {($m != (round($a) == 180)) ? round(($y - $h) * 1000) : round($y * 1000)}
    }]]
    set mirrored [llength [lsearch -all -index 3 $refs 1]]
    set turned [llength [lsearch -all -regexp -index 4 $refs {^180}]]
    # every cell but the tap twice in each row, the tap between them
    set missing {}
    foreach c [gcg::cells] {
        set n [llength [lsearch -all -index 0 $refs $c]]
        if {$c ne "${L}__tapvpwrvgnd_1" && $n != 6} { lappend missing "$c:$n" }
    }
    list [llength $rows] [expr {$mirrored > 0}] [expr {$turned > 0}] $missing
} -result {3 1 1 {}}

test signoff-1.4 {a lone inv_1 shows the tap faults: the DRC sees the cell} -body {
    set d [magic_drc [gcg::build gds $INV.gds] $INV [gcg::test::out drc_lone.rpt]]
    expr {[dict get $d total] > 0}
} -result 1

test signoff-1.5 {Magic DRC: a spacing cut below li.3 is caught} -body {
    set dir [gcg::test::damage spacing]
    set d [magic_drc [file join $dir tap_inv_tap.gds] tap_inv_tap [gcg::test::out drc_spacing.rpt]]
    list [expr {[dict get $d total] > 0}] \
         [regexp {li\.3} [gcg::readfile [gcg::test::out drc_spacing.rpt]]]
} -result {1 1}

test signoff-1.6 {drc_magic: a missing layout is a numbered error} -body {
    catch {magic_drc /nonexistent/x.gds x [gcg::test::out drc_missing.rpt]} msg
    regexp {GCG-MAG-001} $msg
} -result 1

test signoff-1.7 {implants: every logic cell's nsdm and psdm are the template bands, the tap's the other way round} -body {
    source [gcg::path qa gds.tcl]
    foreach c [gcg::cells] {
        set g [gcg::gds::read [gcg::build gds $c.gds]]
        foreach layer {nsdm psdm} {
            set r [gcg::gds::shapes $g $c {*}[gcg::gdslayer $layer]]
            set ys [lsort -real -unique [concat {*}[lmap q $r {list [lindex $q 1] [lindex $q 3]}]]]
            set xs [lsort -real -unique [concat {*}[lmap q $r {list [lindex $q 0] [lindex $q 2]}]]]
            dict set got $c $layer [list $xs $ys]
        }
    }
    set L [gcg::rule library name]
    set fmt {apply {{l} {lmap v $l {format %.3f $v}}}}
    list [{*}$fmt [lindex [dict get $got ${L}__nand2_1 nsdm] 1]] [{*}$fmt [lindex [dict get $got ${L}__nand2_1 psdm] 1]] \
         [{*}$fmt [lindex [dict get $got ${L}__nand2_1 nsdm] 0]] \
         [{*}$fmt [lindex [dict get $got ${L}__tapvpwrvgnd_1 psdm] 1]] \
         [dict get $got ${L}__fill_1 nsdm]
} -result [list [list [format %.3f [expr {-[gcg::rule template tap_rail_implant]}]] [format %.3f [gcg::rule template implant_split_n]]] \
             [list [format %.3f [gcg::rule template implant_split_p]] [format %.3f [expr {[gcg::rule site height] + [gcg::rule template tap_rail_implant]}]]] \
             [list 0.000 1.440] \
             [list [format %.3f [gcg::rule template tap_rail_implant]] [format %.3f [gcg::rule template implant_split_n]] \
                   [format %.3f [expr {[gcg::rule site height] - [gcg::rule template tap_rail_implant]}]] \
                   [format %.3f [expr {[gcg::rule site height] + [gcg::rule template tap_rail_implant]}]]] {{} {}}]

# ---------------------------------------------------------------------------
test signoff-2.1 {LVS: every cell matches its hand-written CDL uniquely} -body {
    set r {}
    foreach c [gcg::cells] {
        lappend r [dict get [gcg::test::report [file join $SO lvs_$c.rpt]] result]
    }
    lsort -unique $r
} -result match

test signoff-2.2 {LVS: the only contact of node A removed is caught} -body {
    set dir [gcg::test::damage contact]
    dict get [netgen_lvs [file join $dir $INV.spice] $INV [gcg::test::out lvs_contact.rpt]] result
} -result mismatch

test signoff-2.3 {LVS: the output cut between the drains is caught} -body {
    set dir [gcg::test::damage outcut]
    dict get [netgen_lvs [file join $dir $INV.spice] $INV [gcg::test::out lvs_outcut.rpt]] result
} -result mismatch

test signoff-2.4 {LVS: a transistor width that differs from the CDL is caught (netgen ran: a fresh folder, its exit checked)} -body {
    set cdl [gcg::readfile [gcg::build cdl $L.cdl]]
    set dir [gcg::test::out run lvs_width]
    # a fresh folder: no report of an earlier run can answer for this one
    file delete -force $dir
    file mkdir $dir
    set bad [gcg::writefile [file join $dir lvs_width.cdl] [string map {"w=0.65" "w=0.42"} $cdl]]
    set rpt [file join $dir lvs_width.rpt]
    set old [pwd]
    cd $dir
    set r [gcg::test::run env GCG_LAYOUT_NETLIST=[gcg::build spice $INV.spice] GCG_REF_NETLIST=$bad \
        GCG_TOP=$INV GCG_REPORT=$rpt netgen -batch source [gcg::path signoff lvs.tcl]]
    cd $old
    set text [gcg::readfile $rpt]
    list [lindex $r 0] [dict get [gcg::test::report $rpt] result] \
        [regexp {Property errors were found} $text]
} -result {0 mismatch 1}

test signoff-2.5 {LVS: a missing netlist is a numbered error} -body {
    catch {netgen_lvs /nonexistent.spice $INV [gcg::test::out lvs_missing.rpt]} msg
    regexp {GCG-LVS-002} $msg
} -result 1

# ---------------------------------------------------------------------------
source [gcg::path qa lefcheck.tcl]

test signoff-3.1 {LEF: the built LEF equals the committed one} -body {
    expr {[gcg::readfile [gcg::build lef $L.lef]] eq [gcg::readfile [gcg::path views lef $L.lef]]}
} -result 1

# fits_taps W MACROS -- 1 when a cell W um wide fits in a row between two
# taps as OpenROAD's tapcell places them at the rule file's tap distance
# (a row's taps twice the distance apart, the distance rounded down to
# whole sites; the tap cell's width from MACROS)
proc fits_taps {w macros} {
    set site [gcg::rule site width]
    set tap [dict get $macros [gcg::rule library name]__tapvpwrvgnd_1 size]
    set pitch [expr {2 * floor([gcg::rule tap distance] / $site + 1e-9) * $site}]
    return [expr {$w <= $pitch - [lindex $tap 0] + 1e-6}]
}
test signoff-3.8 {LEF: every cell fits in a row between two taps of a block (the widest, sdfxtp_1, too); a cell one site wider than the gap would not} -body {
    set macros [gcg::lef::read [gcg::build lef $L.lef]]
    set widest 0.0
    set bad {}
    dict for {m v} $macros {
        set w [lindex [dict get $v size] 0]
        if {![fits_taps $w $macros]} { lappend bad $m }
        set widest [expr {max($widest, $w)}]
    }
    set site [gcg::rule site width]
    set tap [lindex [dict get $macros ${L}__tapvpwrvgnd_1 size] 0]
    set gap [expr {2 * floor([gcg::rule tap distance] / $site + 1e-9) * $site - $tap}]
    list $bad [expr {$widest == [lindex [dict get $macros ${L}__sdfxtp_1 size] 0]}] \
        [fits_taps $gap $macros] [fits_taps [expr {$gap + $site}] $macros]
} -result {{} 1 1 0}

test signoff-3.2 {LEF: every pin lies on its drawn, labelled shape; sizes match} -body {
    gcg::qa::lef_vs_layout [gcg::path views lef $L.lef] \
        [lmap c [gcg::cells] {gcg::build gds $c.gds}]
} -result {}

test signoff-3.3 {LEF: a pin moved off its shape is caught} -body {
    set text [gcg::readfile [gcg::path views lef $L.lef]]
    # move every rectangle of pin A of inv_1 one micron to the right
    set macro [string first "MACRO $INV" $text]
    set pin [string first "PIN A" $text $macro]
    set end [string first "END A" $text $pin]
    set body [string range $text $pin $end]
    set n 0
    while {[regexp -indices {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $body all]} {
        regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} [string range $body {*}$all] -> x1 y1 x2 y2
        set body [string replace $body {*}$all [format "MOVED %.3f %.3f %.3f %.3f ;" \
            [expr {$x1 + 1.0}] $y1 [expr {$x2 + 1.0}] $y2]]
        incr n
    }
    set body [string map {MOVED RECT} $body]
    set bad [gcg::test::out lef_moved.lef]
    gcg::writefile $bad [string replace $text $pin $end $body]
    set faults [gcg::qa::lef_vs_layout $bad [lmap c [gcg::cells] {gcg::build gds $c.gds}]]
    list [expr {$n > 0}] [lsort -unique [lmap f $faults {list [lindex $f 0] [lindex $f 1] [lindex [lindex $f 2] 0]}]]
} -result [list 1 [list [list $INV label A:] [list $INV pin A:]]]

test signoff-3.4 {LEF reader: a malformed LEF is a numbered error with its line} -body {
    set bad [gcg::test::out lef_malformed.lef]
    gcg::writefile $bad "VERSION 5.7 ;\nMACRO x\n  SIZE 1.0 BY ;\nEND x\nEND LIBRARY\n"
    catch {gcg::lef::read $bad} msg
    set msg
} -match regexp -result {^GCG-LEF-011 .* line 3}

test signoff-3.5 {LEF reader: an unclosed MACRO is a numbered error} -body {
    set bad [gcg::test::out lef_open.lef]
    gcg::writefile $bad "VERSION 5.7 ;\nMACRO x\n  SIZE 1.0 BY 2.0 ;\n"
    catch {gcg::lef::read $bad} msg
    set msg
} -match regexp -result {^GCG-LEF-012 }

test signoff-3.6 {LEF reader: a missing file is a numbered error} -body {
    catch {gcg::qa::lef_vs_layout /nonexistent.lef {}} msg
    set msg
} -match glob -result {GCG-LEF-010 *}

test signoff-3.7 {GDS reader: a file that is not GDSII is a numbered error} -body {
    set bad [gcg::test::out not.gds]
    gcg::writefile $bad "hello"
    catch {gcg::gds::read $bad} msg
    set msg
} -match glob -result {GCG-STRM-002 *}

cleanupTests
