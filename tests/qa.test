# qa.test -- the QA kit command qa/gcgqa (issue 9): our library passes with
# no finding; the planted faults of tests/cases/qa/faults.tcl are each
# caught by the check named, and the case just inside each passes; bad
# input stops it with a numbered error and no report; a fixed sample of
# sky130_fd_sc_hd cells gives the committed golden findings.
# Copies and reports are written under build/tests/qa.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require json
source [gcg::path qa lefcheck.tcl]
source [gcg::path qa reach.tcl]
source [gcg::path tests cases qa faults.tcl]

set L    [gcg::rule library name]
set DIR  [gcg::test::out qa]
file delete -force $DIR
file mkdir $DIR
set PLAT [file join $DIR platform]
set LEF  [gcg::build lef $L.lef]
set LIB  [gcg::path views lib ${L}__tt_025C_1v80.lib]
set TAP  ${L}__tapvpwrvgnd_1
# the rectangle procedures of qa/lefcheck.tcl work to half the GDS unit
set gcg::qa::eps [gcg::qa::tolerance [dict get [gcg::gds::read [gcg::build gds ${L}__inv_1.gds]] dbu]]
lassign [gcg::test::run tclsh [gcg::path qa qaplatform.tcl] $PLAT] code out
if {$code} { error "qaplatform: $out" }

namespace eval qa {}

# gds ?cell file ...? -- the built GDS of every cell, the named ones replaced
proc qa::gds {args} {
    return [lmap c [gcg::cells] {
        expr {[dict exists $args $c] ? [dict get $args $c] : [gcg::build gds $c.gds]}
    }]
}

# run NAME ?-option value ...? -- qa/gcgqa on our library with the options
# given replacing the defaults (a value "-" leaves the option out):
# {exit-code output report-dict} (report "" when none was written)
# run NAME ?OPTION VALUE ..? -- qa/gcgqa on the library (an option "-"
# is left out); without -cells, on every cell but the secure register,
# whose OpenROAD pin access costs some 14 s a run: a planted fault in
# another cell needs no such run (qa-1.1, 1.2 and 2.5 check the whole
# library, -cells -)
proc qa::run {name args} {
    global PLAT LEF LIB DIR
    set opts [dict create -tech_lef [file join $PLAT lef sky130gcg.tlef] -lef $LEF \
        -gds [gds] -liberty $LIB -platform $PLAT -report [file join $DIR $name.json] \
        -cells [lsearch -all -inline -not -glob [gcg::cells] *__sdfxtp_*]]
    set opts [dict merge $opts $args]
    set argv {}
    dict for {k v} $opts { if {$v ne "-"} { lappend argv $k $v } }
    lassign [gcg::test::run [gcg::path qa gcgqa] {*}$argv] code out
    set rep [dict get $opts -report]
    set r [expr {[file exists $rep] ? [json::json2dict [gcg::readfile $rep]] : ""}]
    return [list $code $out $r]
}

# found REPORT CHECK -- {code cell} of a check's findings, sorted, unique
proc qa::found {r check} {
    set out {}
    foreach f [dict get $r findings] {
        if {[dict get $f check] eq $check} { lappend out [list [dict get $f code] [dict get $f cell]] }
    }
    return [lsort -unique $out]
}

# measured REPORT CHECK -- the smallest and largest measured value of a
# check's findings
proc qa::measured {r check} {
    set vs {}
    foreach f [dict get $r findings] {
        if {[dict get $f check] eq $check} { lappend vs [dict get $f measured] }
    }
    set vs [lsort -real $vs]
    return [list [lindex $vs 0] [lindex $vs end]]
}

# lefedit NAME CELL MAP -- a copy of the library LEF with MAP (string map)
# applied inside MACRO CELL only; an error when it changes nothing
proc qa::lefedit {name cell map} {
    global LEF DIR
    set text [gcg::readfile $LEF]
    set m [string first "MACRO $cell\n" $text]
    set e [string first "END $cell\n" $text $m]
    set body [string range $text $m $e]
    set new [string map $map $body]
    if {$new eq $body} { error "map $map changed nothing in $cell" }
    return [gcg::writefile [file join $DIR $name.lef] [string replace $text $m $e $new]]
}

# gdsedit NAME CELL LAYER RECTS -- a copy of the cell's built GDS with its
# drawn shapes of LAYER replaced by RECTS (microns), record by record (the
# rest, labels included, as Magic wrote it)
proc qa::gdsedit {name cell layer rects} {
    global DIR
    set src [gcg::build gds $cell.gds]
    set upm [gcg::gds::upm [gcg::gds::read $src]]
    lassign [gcg::gdslayer $layer] ln dt
    set fh [open $src rb]
    set data [read $fh]
    close $fh
    set new ""
    foreach r $rects {
        set pts [lmap v $r {expr {round($v * $upm)}}]
        lassign $pts x1 y1 x2 y2
        append new [binary format SucucuSucucuS 4 0x08 0 6 0x0d 2 $ln] \
                   [binary format SucucuS 6 0x0e 2 $dt] \
                   [binary format Sucucu 44 0x10 3] [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] \
                   [binary format Sucucu 4 0x11 0]
    }
    set out ""
    set el ""
    set ld {}
    set n [string length $data]
    set dropped 0
    for {set off 0} {$off + 4 <= $n} {incr off $len} {
        binary scan $data @${off}Sucu len type
        if {$len < 4} { error "bad record at $off" }
        set rec [string range $data $off [expr {$off + $len - 1}]]
        if {$type == 7} { append out $new }
        if {$type in {8 9 10 11 12 21 45}} { set el $rec; set ld {}; continue }
        if {$el ne ""} {
            append el $rec
            if {$type in {13 14 22 46}} { binary scan $rec @4S v; lappend ld $v }
            if {$type == 17} {
                if {$ld eq [list $ln $dt]} { incr dropped } else { append out $el }
                set el ""
            }
            continue
        }
        append out $rec
        if {$type == 4} break
    }
    if {!$dropped} { error "no $layer in $cell" }
    set f [file join $DIR $name.gds]
    set fh [open $f wb]
    puts -nonewline $fh $out
    close $fh
    return $f
}

# ---------------------------------------------------------------------------
test qa-1.1 {our library: exit 0, no finding in any of the five checks, result pass, summary written} -body {
    lassign [qa::run lib -cells -] code out r
    set summary [file join $DIR lib.txt]
    list $code [dict get $r result] [llength [dict get $r findings]] \
        [lsort [dict keys [dict get $r checks]]] \
        [lmap c {site tracks abutment tapreach lef} {dict get $r checks $c findings}] \
        [dict get $r cells] [file exists $summary] [regexp {\nresult pass\n} [gcg::readfile $summary]]
} -result [list 0 pass 0 {abutment lef site tapreach tracks} {0 0 0 0 0} [llength [gcg::cells]] 1 1]

test qa-1.2 {OpenROAD's pin access places every cell with signal pins four times (N, FN, FS, S) and sees every signal pin each time} -body {
    set r [lindex [qa::run lib2 -cells -] 2]
    set t [dict get $r checks tracks]
    # cells with signal pins: every cell but the tap and the fills
    set logic [llength [lsearch -all -inline -not -regexp [gcg::cells] {__(tap|fill_)}]]
    list [expr {[dict get $t pin_access_instances] == 4 * $logic}] \
        [expr {[dict get $t pin_access_pins] == 4 * [dict get $t signal_pins]}] [dict get $t pin_access_runs]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Planted faults: each past its limit caught by its check, and just inside
# passing that check.
test qa-2.1 {(a) a width one manufacturing grid off the 0.48 um site grid is caught; one site wider, on the grid, passes (a)} -body {
    set f [dict get $qafaults width]
    set cell ${L}__[dict get $f cell]
    lassign [dict get [gcg::lef::read $LEF] $cell size] w h
    set past [qa::lefedit width_past $cell [list "SIZE [format %.3f $w] BY" "SIZE [dict get $f past] BY"]]
    set in [qa::lefedit width_in $cell [list "SIZE [format %.3f $w] BY" "SIZE [dict get $f inside] BY"]]
    lassign [qa::run width_past -lef $past] c1 o1 r1
    lassign [qa::run width_in -lef $in] c2 o2 r2
    list $c1 [qa::found $r1 site] [qa::measured $r1 site] $c2 [qa::found $r2 site] \
        [expr {[list GCG-LEF-102 $cell] in [qa::found $r2 lef]}]
} -result [list 1 [list [list GCG-QA-101 ${L}__inv_1]] {1.445 1.445} 1 {} 1]

test qa-2.2 {(c) an nwell notch that breaks on abutment (1.265 um against nwell.2a 1.27) is caught; 1.275 um passes} -body {
    set f [dict get $qafaults notch]
    set cell ${L}__[dict get $f cell]
    set g [gcg::gds::read [gcg::build gds $cell.gds]]
    set nw [gcg::gds::shapes $g $cell {*}[gcg::gdslayer nwell] 1]
    lassign [gcg::gds::shapes $g $cell {*}[gcg::gdslayer prBoundary]] bnd
    lassign $bnd bx1 by1 bx2 by2
    set y1 [tcl::mathfunc::min {*}[lmap r $nw {lindex $r 1}]]
    set r {}
    foreach k {past inside} {
        set cut [list [expr {$bx2 - [dict get $f $k]}] $y1 [expr {$bx2 + 1.0}] [expr {$y1 + [dict get $f height]}]]
        set file [qa::gdsedit notch_$k $cell nwell [gcg::qa::diff $nw [list $cut]]]
        lassign [qa::run notch_$k -gds [qa::gds $cell $file]] code out rep
        lappend r $code [lsort -unique [lmap x [qa::found $rep abutment] {lindex $x 0}]] \
            [regexp $cell [join [qa::found $rep abutment]]] [lindex [qa::measured $rep abutment] 0]
    }
    set r
} -result [list 1 GCG-QA-122 1 [format %.3f [expr {1.31 - 0.045}]] 1 {} 0 {}]

test qa-2.3 {(e) a LEF pin square on a track crossing with no li1 beneath it is caught; so is a pin rectangle one manufacturing grid step off its li1} -body {
    set f [dict get $qafaults pin]
    set cell ${L}__[dict get $f cell]
    set pin [dict get $f pin]
    set g [gcg::gds::read [gcg::build gds $cell.gds]]
    set li [gcg::gds::shapes $g $cell {*}[gcg::gdslayer li1] 1]
    lassign [dict get [gcg::lef::read $LEF] $cell size] w h
    set a [gcg::track li1 width]
    # an li1 track crossing (li1 x track, met1 y track) with no li1 near
    set free ""
    for {set x [gcg::track li1 offset]} {$x < $w && $free eq ""} {set x [expr {$x + [gcg::track li1 pitch]}]} {
        for {set y [gcg::track met1 offset]} {$y < $h} {set y [expr {$y + [gcg::track met1 pitch]}]} {
            set sq [list [expr {$x - $a / 2}] [expr {$y - $a / 2}] [expr {$x + $a / 2}] [expr {$y + $a / 2}]]
            set hit 0
            foreach r $li { if {[gcg::qa::touch $sq $r]} { set hit 1; break } }
            if {!$hit} { set free [list $x $y]; break }
        }
    }
    lassign $free x y
    set rect [format "RECT %.3f %.3f %.3f %.3f ;" [expr {$x - $a / 2}] [expr {$y - $a / 2}] [expr {$x + $a / 2}] [expr {$y + $a / 2}]]
    # the pin's first li1 rectangle in the LEF text
    set r0 [lindex [dict get [gcg::lef::read $LEF] $cell pins $pin ports] 0 1]
    set old "RECT [join [lmap v $r0 {format %.3f $v}] { }] ;"
    set text [gcg::readfile $LEF]
    set m [string first "MACRO $cell\n" $text]
    set p [string first "PIN $pin\n" $text $m]
    set i [string first $old $text $p]
    set sqlef [gcg::writefile [file join $DIR pin_square.lef] \
        [string replace $text $i [expr {$i + [string length $old] - 1}] "$old\n        $rect"]]
    lassign $r0 x1 y1 x2 y2
    set grown "RECT [format "%.3f %.3f %.3f %.3f" $x1 $y1 [expr {$x2 + [dict get $f grow]}] $y2] ;"
    set glef [gcg::writefile [file join $DIR pin_grown.lef] \
        [string replace $text $i [expr {$i + [string length $old] - 1}] $grown]]
    lassign [qa::run pin_square -lef $sqlef] c1 o1 r1
    lassign [qa::run pin_grown -lef $glef] c2 o2 r2
    list [expr {$free ne ""}] $c1 [qa::found $r1 lef] [qa::found $r1 tracks] $c2 [qa::found $r2 lef]
} -result [list 1 1 [list [list GCG-LEF-104 ${L}__inv_1]] {} 1 [list [list GCG-LEF-104 ${L}__inv_1]]]

test qa-2.4 {(e) a cell with its OBS removed is caught (its drawn li1 in no pin and no OBS)} -body {
    set cell ${L}__[dict get $qafaults obs cell]
    set text [gcg::readfile $LEF]
    set m [string first "MACRO $cell\n" $text]
    set b [string first "  OBS\n" $text $m]
    set e [string first "  END\n" $text $b]
    set bad [gcg::writefile [file join $DIR noobs.lef] [string replace $text $b [expr {$e + 5}] ""]]
    lassign [qa::run noobs -lef $bad] code out r
    list [expr {$b > $m && $e > $b}] $code [qa::found $r lef] [llength [dict get $r findings]]
} -result [list 1 1 [list [list GCG-LEF-120 ${L}__nand2_1]] 1]

# the tap distance at which the farthest diffusion of the library is
# TARGET microns (bisection on the check's own measure)
proc qa::tapdist {target} {
    global TAP
    set gds [gcg::qa::read_gds [qa::gds]]
    set gcg::qa::eps [gcg::qa::tolerance [dict get $gds dbu]]
    set cells [gcg::cells]
    set bounds [dict create]
    foreach c $cells { dict set bounds $c [dict get [gcg::qa::boundary $gds $c] rect] }
    set lo [gcg::rule tap distance]
    set hi [expr {4.0 * [gcg::drc latchup_reach]}]
    while {$hi - $lo > 1e-4} {
        set mid [expr {($lo + $hi) / 2.0}]
        set w [lindex [dict get [gcg::reach::check $gds $cells $bounds $TAP $mid 1e9] worst] 1]
        if {$w < $target} { set lo $mid } else { set hi $mid }
    }
    return [format %.4f [expr {($lo + $hi) / 2.0}]]
}

test qa-2.5 {(d) the tap distance that puts the farthest diffusion 0.1 um past the reach (15.1 um) is caught; 0.1 um inside (14.9) passes} -body {
    set f [dict get $qafaults tap]
    set dp [qa::tapdist [dict get $f past]]
    set di [qa::tapdist [dict get $f inside]]
    lassign [qa::run tap_past -tap_distance $dp -cells -] c1 o1 r1
    lassign [qa::run tap_in -tap_distance $di -cells -] c2 o2 r2
    list $c1 [lsort -unique [lmap x [qa::found $r1 tapreach] {lindex $x 0}]] [lindex [qa::measured $r1 tapreach] 1] \
        [dict get $r1 checks tapreach reach] \
        $c2 [qa::found $r2 tapreach] [format %.3f [lindex [dict get $r2 checks tapreach worst] 1]]
} -result {1 GCG-QA-131 15.100 15.0 0 {} 14.900}

# pinrects NAME CELL PIN RECTS -- a copy of the library LEF in which the
# pin's port holds only RECTS (li1)
proc qa::pinrects {name cell pin rects} {
    global LEF DIR
    set text [gcg::readfile $LEF]
    set m [string first "MACRO $cell\n" $text]
    set p [string first "  PIN $pin\n" $text $m]
    set b [string first "    PORT\n" $text $p]
    set e [string first "    END\n" $text $b]
    if {$m < 0 || $p < 0 || $b < 0 || $e < 0} { error "no PIN $pin in $cell" }
    set port "    PORT\n      LAYER li1 ;\n"
    foreach r $rects { append port "        RECT [join [lmap v $r {format %.3f $v}] { }] ;\n" }
    return [gcg::writefile [file join $DIR $name.lef] [string replace $text $b [expr {$e - 1}] $port]]
}

test qa-2.6 {(b) a pin with no track crossing (an li1 square centred between two li1 tracks) is caught; centred on a track it passes (b)} -body {
    set cell ${L}__inv_1
    set a [gcg::track li1 width]
    set x [expr {[gcg::track li1 offset] + [gcg::track li1 pitch] / 2.0}]
    set y1 [expr {[gcg::track met1 offset] + 4 * [gcg::track met1 pitch] - 0.4}]
    set y2 [expr {$y1 + 0.8}]
    set off [qa::pinrects pin_off $cell A [list [list [expr {$x - $a / 2}] $y1 [expr {$x + $a / 2}] $y2]]]
    set x [gcg::track li1 offset]
    set on [qa::pinrects pin_on $cell A [list [list [expr {$x - $a / 2}] $y1 [expr {$x + $a / 2}] $y2]]]
    lassign [qa::run pin_off -lef $off] c1 o1 r1
    lassign [qa::run pin_on -lef $on] c2 o2 r2
    list $c1 [qa::found $r1 tracks] [regexp {^pin A \(li1\) N: } [dict get [lindex [dict get $r1 findings] 0] where]] \
        [qa::found $r2 tracks]
} -result [list 1 [list [list GCG-QA-111 ${L}__inv_1]] 1 {}]

test qa-2.7 {(b) OpenROAD's pin access stops on a pin shape off the manufacturing grid: the cell is a finding and the others are still checked} -body {
    set cell ${L}__inv_1
    set r0 [lindex [dict get [gcg::lef::read $LEF] $cell pins A ports] 0 1]
    lassign $r0 x1 y1 x2 y2
    set bad [qa::pinrects pin_offgrid $cell A [list [list $x1 $y1 [expr {$x2 + 0.001}] $y2]]]
    lassign [qa::run pin_offgrid -lef $bad] code out r
    set t [dict get $r checks tracks]
    list $code [lsearch -inline [qa::found $r tracks] GCG-QA-114*] [dict get $t pin_access_runs] \
        [regexp {DRT-0320} [join [lmap f [dict get $r findings] {dict get $f where}]]]
} -result [list 1 [list GCG-QA-114 ${L}__inv_1] 2 1]

# ---------------------------------------------------------------------------
# Bad input: a numbered error, exit 2, no report (an earlier one deleted).
proc qa::bad {name args} {
    global DIR
    set rep [gcg::writefile [file join $DIR $name.json] "{\"result\": \"pass\"}\n"]
    lassign [qa::run $name {*}$args] code out r
    return [list $code [lindex [regexp -inline {GCG-QA-[0-9]+} $out] 0] [file exists $rep] \
                [file exists [file join $DIR $name.txt]]]
}

test qa-3.1 {a missing LEF, GDS or Liberty file: GCG-QA-002} -body {
    list [qa::bad miss_lef -lef [file join $DIR none.lef]] \
         [qa::bad miss_gds -gds [qa::gds ${L}__inv_1 [file join $DIR none.gds]]] \
         [qa::bad miss_lib -liberty [file join $DIR none.lib]]
} -result {{2 GCG-QA-002 0 0} {2 GCG-QA-002 0 0} {2 GCG-QA-002 0 0}}

test qa-3.2 {a malformed LEF (cut in the middle of a MACRO): GCG-QA-003} -body {
    set text [gcg::readfile $LEF]
    set bad [gcg::writefile [file join $DIR cut.lef] [string range $text 0 [expr {[string length $text] / 2}]]]
    qa::bad cut_lef -lef $bad
} -result {2 GCG-QA-003 0 0}

test qa-3.3 {a malformed GDS (cut in half): GCG-QA-004} -body {
    set fh [open [gcg::build gds ${L}__inv_1.gds] rb]
    set data [read $fh]
    close $fh
    set cut [file join $DIR cut.gds]
    set fh [open $cut wb]
    puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]
    close $fh
    qa::bad cut_gds -gds [qa::gds ${L}__inv_1 $cut]
} -result {2 GCG-QA-004 0 0}

test qa-3.4 {a site the technology LEF does not define: GCG-QA-005} -body {
    qa::bad nosite -site no_such_site
} -result {2 GCG-QA-005 0 0}

test qa-3.5 {a cell of the LEF with no cell in the GDS: GCG-QA-006} -body {
    qa::bad nocell -gds [lrange [qa::gds] 1 end]
} -result {2 GCG-QA-006 0 0}

test qa-3.6 {a tap cell not in the LEF, a cell of -cells not in the LEF, a malformed tracks file: 007, 011, 008} -body {
    set tr [gcg::writefile [file join $DIR bad_tracks.tcl] "make_tracks li1 -x_offset 0.24 -x_pitch\n"]
    list [qa::bad notap -tap_cell no_such_tap] [qa::bad nocells -cells no_such_cell] \
         [qa::bad badtracks -tracks $tr]
} -result {{2 GCG-QA-007 0 0} {2 GCG-QA-011 0 0} {2 GCG-QA-008 0 0}}

test qa-3.7 {usage: an unknown option, no -report, a tap distance that is not a number, well pins neither area nor port: GCG-QA-001} -body {
    list [qa::bad opt -bogus 1] [lrange [qa::bad norep -report -] 0 1] \
         [qa::bad dist -tap_distance far] [qa::bad wells -well_pins all]
} -result {{2 GCG-QA-001 0 0} {2 GCG-QA-001} {2 GCG-QA-001 0 0} {2 GCG-QA-001 0 0}}

test qa-3.8 {the argument checks in the process: the numbered messages of qa/qaargs.tcl} -setup {
    source [gcg::path qa qaargs.tcl]
    set plat [file join $DIR noplat]
    file mkdir $plat
    gcg::writefile [file join $plat config.mk] "export PLACE_SITE = unithd\n"
    gcg::writefile [file join $plat tapcell.tcl] "tapcell -distance 14\n"
    gcg::writefile [file join $plat make_tracks.tcl] "make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34\n"
    set good [list -tech_lef $LEF -lef $LEF -gds [lindex [qa::gds] 0] -liberty $LIB -report [file join $DIR x.json]]
} -body {
    set r {}
    foreach argv [list [lrange $good 0 end-2] [concat $good -bogus 1] [concat $good -first -2] \
                       [concat $good -platform $plat] [concat $good -platform [file join $DIR none]]] {
        catch {gcg::qaargs::parse $argv} msg
        lappend r [lindex $msg 0]
    }
    catch {gcg::qaargs::tracks [gcg::writefile [file join $DIR t1.tcl] "make_tracks li1 -x_offset 0.2 -x_pitch 0 -y_offset 0 -y_pitch 1\n"]} msg
    lappend r [lindex $msg 0]
    catch {gcg::qaargs::tracks [gcg::writefile [file join $DIR t2.tcl] "# no tracks\n"]} msg
    lappend r [lindex $msg 0]
    catch {gcg::qaargs::tracks [gcg::writefile [file join $DIR t3.tcl] "make_tracks li1 -x_offset a -x_pitch 1 -y_offset 0 -y_pitch 1\n"]} msg
    lappend r [lindex $msg 0] [dict get [gcg::qaargs::tracks [file join $plat make_tracks.tcl]] li1 ypitch]
} -result {GCG-QA-001 GCG-QA-001 GCG-QA-001 GCG-QA-012 GCG-QA-002 GCG-QA-008 GCG-QA-008 GCG-QA-008 0.34}

# ---------------------------------------------------------------------------
# The abutment measures on drawn pairs (qa/abut.tcl, in the frame of a
# pair: A at u <= 0, B at u >= 0, the common edge at u = 0), each just past
# and just inside the nwell limits (nwell.1 0.84, nwell.2a 1.27).
source [gcg::path qa abut.tcl]
set NW [dict get [gcg::abut::layers] nwell]

# kinds and measures of the violations of a pair
proc qa::pair {rects} {
    global NW
    return [lmap v [gcg::abut::pair $rects -2.6 2.6 -10 10 $NW] { list [lindex $v 0] [format %.3f [lindex $v 1]] }]
}

test qa-5.1 {width across the edge: an nwell stub of A 0.835 um wide not continued by B is caught, 0.845 passes} -body {
    list [qa::pair {{A -0.835 0 0 2} {A -2.6 3 0 5} {B 0 3 2.6 5}}] \
         [qa::pair {{A -0.845 0 0 2} {A -2.6 3 0 5} {B 0 3 2.6 5}}]
} -result {{{width 0.835}} {}}

test qa-5.2 {space: a gap of 1.265 um between A's and B's nwell is caught (as is a notch), 1.275 passes; a gap inside one cell is not the abutment's} -body {
    list [qa::pair {{A -2 0 -0.6 2} {B 0.665 0 2 2}}] \
         [qa::pair {{A -2 0 -0.6 2} {B 0.675 0 2 2}}] \
         [qa::pair {{A -2 0 -0.6 2} {A -2 2 2 3} {B 0.665 0 2 3}}] \
         [qa::pair {{A -2.5 0 -1.7 2} {A -1.2 0 0 2} {B 0 0 2 2}}]
} -result {{{space 1.265}} {} {{space 1.265}} {}}

test qa-5.3 {corner: A's and B's nwell apart in u and v by 0.89 um each (1.259 um) is caught, 0.9 um each (1.273 um) passes; a corner that is not one of the merged shapes is not measured} -body {
    list [qa::pair {{A -2 0 -0.445 2} {B 0.445 2.89 2 5}}] \
         [qa::pair {{A -2 0 -0.45 2} {B 0.45 2.9 2 5}}] \
         [qa::pair {{A -2 1.66 0.19 3} {B -0.19 1.66 2 3} {B 0.85 1.0 2 1.66}}]
} -result {{{corner 1.259}} {} {}}

# ---------------------------------------------------------------------------
# A fixed sample of sky130_fd_sc_hd: the findings against the golden
# (tests/golden/qa/hd_sample.tsv; reports/qa_hd_hs.md says what they mean).
set HDCELLS {
    inv_1 inv_2 buf_1 clkbuf_1 nand2_1 nor2_1 a21oi_1 o21ai_1 xor2_1 mux2_1
    and2_0 or3b_2 dfxtp_1 dfrtp_1 dlxtp_1 fa_1 conb_1 fill_1 decap_4 lpflow_inputiso1n_1
}

# tsv REPORT -> the findings as tab-separated lines (check code cell rule
# where measured limit), the golden's form
proc qa::tsv {r} {
    set out {}
    foreach f [dict get $r findings] {
        lappend out [join [lmap k {check code cell rule where measured limit} {dict get $f $k}] \t]
    }
    return "[join $out \n]\n"
}

test qa-4.1 {sky130_fd_sc_hd, 20 cells: the findings equal the golden} -body {
    set k [file join [gcg::kit] libs.ref sky130_fd_sc_hd]
    set p [file join [gcg::flow] platforms sky130hd]
    lassign [qa::run hd_sample -tech_lef [file join $k techlef sky130_fd_sc_hd__nom.tlef] \
        -lef [file join $k lef sky130_fd_sc_hd.lef] -gds [file join $k gds sky130_fd_sc_hd.gds] \
        -liberty [file join $k lib sky130_fd_sc_hd__tt_025C_1v80.lib] -platform $p -well_pins port \
        -tap_cell sky130_fd_sc_hd__tapvpwrvgnd_1 \
        -cells [lmap c $HDCELLS {set c sky130_fd_sc_hd__$c}]] code out r
    set got [qa::tsv $r]
    gcg::writefile [file join $DIR hd_sample.tsv] $got
    set golden [gcg::readfile [gcg::path tests golden qa hd_sample.tsv]]
    list $code [dict get $r cells] [expr {$got eq $golden}]
} -result {1 20 1}

cleanupTests
