# resim.test -- the independent re-simulation of the Liberty files (issue
# 6, item 1, signoff/resim.tcl): make resim passes on the built library and
# reports every cell, entry type and corner; damaged Liberty copies (built
# in build/tests/resim/) each fail, naming the entry; the comparison's
# limits pass just inside and fail just past, too fast and too slow; bad
# arguments are numbered errors.
#
# The damage runs re-run OpenSTA and the comparison on the damaged copy of
# one corner (and the cells concerned) with the ngspice measurements of the
# passing run (-reuse build/run/resim: the Liberty side is what is damaged,
# the decks are checked to be the same).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path signoff resim.tcl]

set L      [gcg::rule library name]
set INV    ${L}__inv_1
set XOR    ${L}__xor2_1
set RPT    [gcg::build signoff resim.rpt]
set RUNS   [gcg::build run resim]
set OUT    [gcg::test::out resim]
file mkdir $OUT
foreach c [gcg::resim::default_corners] {
    set p [dict get [gcg::resim::corner $c] process]
    set CORNER($p) $c
}
foreach c [gcg::rule library corners] {
    if {[dict get [gcg::resim::corner $c] process] eq "ff"} { set CORNER(ff) $c }
}
set TT $CORNER(tt)

# the entry lines of a report: {corner cell type what measured liberty
# diff limit verdict ?key value ...?}
proc entries {file} {
    set out {}
    foreach line [split [gcg::readfile $file] \n] {
        if {[llength $line] >= 9 && [lindex $line 0] ni {# worst result}} { lappend out $line }
    }
    return $out
}
# the entry lines of CORNER CELL TYPE WHAT (WHAT "*" for any)
proc entry {lines corner cell type what} {
    set out {}
    foreach l $lines {
        if {[lindex $l 0] eq $corner && [lindex $l 1] eq $cell && [lindex $l 2] eq $type
            && ($what eq "*" || [lindex $l 3] eq $what)} { lappend out $l }
    }
    return $out
}
# the failing entries, as "corner cell type what"
proc fails {lines} {
    set out {}
    foreach l $lines {
        if {[lindex $l 8] ne "PASS"} { lappend out [lrange $l 0 3] }
    }
    return $out
}

# damaged NAME CORNER TEXT -- a Liberty folder holding TEXT as CORNER's file
proc damaged {name corner text} {
    global OUT
    set dir [file join $OUT $name]
    file delete -force $dir
    gcg::writefile [gcg::resim::libfile $dir $corner] $text
    return $dir
}
# resim DIR CORNERS CELLS NAME -- resim on a Liberty folder with the
# passing run's measurements; {exit-code entry-lines}
proc resim {dir corners cells name} {
    global OUT RUNS
    set rpt [file join $OUT $name.rpt]
    file delete $rpt
    lassign [gcg::test::run tclsh [gcg::path signoff resim.tcl] -lib-dir $dir -out $rpt \
        -corners $corners -cells $cells -run-dir [file join $OUT run_$name] -reuse $RUNS] code msg
    if {![file exists $rpt]} { return -code error "resim $name wrote no report: $msg" }
    return [list $code [entries $rpt]]
}

# the built Liberty text of a corner
proc libtext {corner} {
    return [gcg::readfile [gcg::resim::libfile [gcg::build lib] $corner]]
}
# index after the last of ANCHORS, searched in turn from CELL's group
proc anchor {text cell anchors} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { error "no cell $cell" }
    foreach a $anchors {
        set i [string first $a $text $i]
        if {$i < 0} { error "no '$a' after cell $cell" }
        incr i [string length $a]
    }
    return $i
}
# table_edit TEXT CELL ANCHORS CMD -- the table after ANCHORS with its
# values rows (list of lists) replaced by [CMD rows index_1 index_2];
# returns the new text
proc table_edit {text cell anchors cmd} {
    set i [anchor $text $cell $anchors]
    set e [string first "values (" $text $i]
    set z [string first ");" $text $e]
    set head [string range $text $i $e]
    set idx {}
    foreach k {index_1 index_2} {
        regexp "$k \\(\"(\[^\"\]*)\"\\)" $head -> v
        lappend idx [lmap x [split $v ,] {string trim $x}]
    }
    set block [string range $text $e $z]
    set rows [lmap r [regexp -all -inline {"[^"]*"} $block] {lmap x [split [string trim $r \"] ,] {string trim $x}}]
    set rows [{*}$cmd $rows {*}$idx]
    set new "values ([join [lmap r $rows {format {"%s"} [join [lmap x $r {format %.6f $x}] {, }]}] ", \\\n                            "]);"
    return [string replace $text $e [expr {$z + 1}] $new]
}
# entry_scale F SLEW LOAD rows i1 i2 -- the entry of the four around
# (SLEW, LOAD) with the largest weight * value, times F
proc entry_scale {f slew load rows i1 i2} {
    lassign [gcg::resim::axis $i1 $slew] i dx
    lassign [gcg::resim::axis $i2 $load] j dy
    set best {}
    set bw -1.0
    foreach {a b w} [list 0 0 [expr {(1 - $dx) * (1 - $dy)}] 0 1 [expr {(1 - $dx) * $dy}] \
                          1 0 [expr {$dx * (1 - $dy)}] 1 1 [expr {$dx * $dy}]] {
        set v [lindex $rows [expr {$i + $a}] [expr {$j + $b}]]
        if {$w * abs($v) > $bw} { set bw [expr {$w * abs($v)}]; set best [list [expr {$i + $a}] [expr {$j + $b}]] }
    }
    lassign $best r c
    lset rows $r $c [expr {[lindex $rows $r $c] * $f}]
    return $rows
}
proc all_scale {f rows i1 i2} {
    return [lmap r $rows {lmap x $r {expr {$x * $f}}}]
}
# number_edit TEXT CELL ANCHORS F -- the first number after ANCHORS times F
proc number_edit {text cell anchors f} {
    set i [anchor $text $cell $anchors]
    regexp -start $i -indices -- {-?[0-9]+\.[0-9]+(?:e-?[0-9]+)?} $text span
    lassign $span a b
    set old [string range $text $a $b]
    return [string replace $text $a $b [format %.6g [expr {$old * $f}]]]
}
# leak_edit TEXT CELL WHEN PG F -- the value of CELL's leakage_power group
# of WHEN and related_pg_pin PG times F
proc leak_edit {text cell when pg f} {
    set i [anchor $text $cell {}]
    set end [string first "\n    cell (" $text $i]
    while {[set i [string first "leakage_power () \{" $text $i]] >= 0 && ($end < 0 || $i < $end)} {
        set z [string first "\}" $text $i]
        set g [string range $text $i $z]
        if {[string first "when : \"$when\";" $g] >= 0 && [string first "related_pg_pin : \"$pg\";" $g] >= 0} {
            set v [expr {$i + [string first "value : " $g] + 8}]
            regexp -start $v -indices -- {-?[0-9.]+(?:e-?[0-9]+)?} $text span
            lassign $span a b
            return [string replace $text $a $b [format %.6g [expr {[string range $text $a $b] * $f}]]]
        }
        set i $z
    }
    error "no leakage_power of $cell when $when pin $pg"
}
# the lookup point {slew load} of an entry of the passing report
proc point {corner cell type what} {
    global RPT
    set l [lindex [entry [entries $RPT] $corner $cell $type $what] 0]
    set x [lrange $l 9 end]
    return [list [dict get $x slew] [dict get $x load]]
}

# ---------------------------------------------------------------------------
test resim-1.1 {make resim passes on the built library} -body {
    lassign [gcg::test::make resim] code out
    set text [gcg::readfile $RPT]
    list $code [lindex [split [string trim $text] \n] end] [llength [fails [entries $RPT]]]
} -result {0 {result pass} 0}

test resim-1.2 {every cell with pins, every entry type, every corner (tt, ss) is in the report} -body {
    set lines [entries $RPT]
    set missing {}
    set n 0
    foreach corner [gcg::resim::default_corners] {
        set g [gcg::resim::lib::read [gcg::resim::libfile [gcg::build lib] $corner]]
        foreach cell [gcg::cells] {
            set cg [gcg::resim::lib::groups $g cell $cell]
            if {[llength $cg] != 1} { lappend missing "$corner $cell: not in the Liberty file"; continue }
            set pins [gcg::resim::lib::groups [lindex $cg 0] pin]
            if {[llength $pins] == 0} continue
            set ins 0
            foreach p $pins { if {[gcg::resim::lib::attr $p direction] eq "input"} { incr ins } }
            set types [expr {$ins ? [lmap t $gcg::resim::types {expr {$t in {setup_rising hold_rising} ? [continue] : $t}}] : {function leakage}}]
            # a register: its clock-to-Q arc, setup and hold
            if {[gcg::resim::register $g $cell] ne ""} { set types $gcg::resim::seqtypes }
            foreach type $types {
                incr n
                if {[llength [entry $lines $corner $cell $type *]] == 0} { lappend missing "$corner $cell $type" }
            }
        }
        foreach type $gcg::resim::types {
            if {![regexp -line "^worst $corner $type entries \[1-9\]" [gcg::readfile $RPT]]} {
                lappend missing "worst $corner $type"
            }
        }
    }
    list [expr {$n > 100}] $missing
} -result {1 {}}

test resim-1.3 {the XOR/XNOR arcs are re-simulated once per side-input state (when)} -body {
    set lines [entries $RPT]
    lsort [lmap l [entry $lines $TT $XOR timing_sense *] {lrange $l 3 5}]
} -result {{A->X(B=0) positive_unate positive_unate} {A->X(B=1) negative_unate negative_unate} {B->X(A=0) positive_unate positive_unate} {B->X(A=1) negative_unate negative_unate}}

test resim-1.4 {the resim load is off the table grid and the input is driven by a library cell} -body {
    # every delay's load is more than 10 % away from every load index
    set g [gcg::resim::lib::read [gcg::resim::libfile [gcg::build lib] $TT]]
    set t [lindex [gcg::resim::lib::groups $g lu_table_template] 0]
    set s2 [lmap x [split [lindex [gcg::resim::lib::attr $t index_2] 0] ,] {string trim $x}]
    set on {}
    foreach l [entries $RPT] {
        if {[lindex $l 2] ni {cell_rise cell_fall}} continue
        set load [dict get [lrange $l 9 end] load]
        foreach a $s2 { if {abs($load - $a) < 0.1 * $a} { lappend on [lrange $l 0 3] } }
    }
    # the deck drives the cell through a library cell, not a source
    set deck [gcg::readfile [file join $RUNS $TT $INV deck.sp]]
    list $on [regexp {\nXD0 [^\n]* sky130_gcg_sc__[a-z0-9_]+\n} $deck] [regexp {\nVs0 d0 i0 0\n} $deck]
} -result {{} 1 1}

# ---------------------------------------------------------------------------
# Damaged Liberty copies: each fails, naming the entry.
test resim-2.1 {one cell_rise entry x2 fails cell_rise of that arc} -body {
    lassign [point $TT $INV cell_rise A->Y] s c
    set t [table_edit [libtext $TT] $INV {{pin ("Y")} {timing ()} {cell_rise (}} [list entry_scale 2.0 $s $c]]
    lassign [resim [damaged x2 $TT $t] $TT $INV x2] code lines
    list $code [fails $lines]
} -result [list 1 [list [list $TT $INV cell_rise A->Y]]]

test resim-2.2 {one cell_rise entry x0.5 fails cell_rise of that arc} -body {
    lassign [point $TT $INV cell_rise A->Y] s c
    set t [table_edit [libtext $TT] $INV {{pin ("Y")} {timing ()} {cell_rise (}} [list entry_scale 0.5 $s $c]]
    lassign [resim [damaged x05 $TT $t] $TT $INV x05] code lines
    list $code [fails $lines]
} -result [list 1 [list [list $TT $INV cell_rise A->Y]]]

test resim-2.3 {one entry x2 of a "when" arc fails that arc only} -body {
    # xor2_1 A -> X when "B": cell_fall (the input rises)
    lassign [point $TT $XOR cell_fall A->X(B=1)] s c
    set t [table_edit [libtext $TT] $XOR {{pin ("X")} {timing ()} {related_pin : "A"} {when : "B"} {cell_fall (}} \
        [list entry_scale 2.0 $s $c]]
    lassign [resim [damaged when $TT $t] $TT $XOR when] code lines
    list $code [fails $lines]
} -result [list 1 [list [list $TT $XOR cell_fall A->X(B=1)]]]

test resim-2.4 {cell_rise and cell_fall swapped fails both} -body {
    set t [libtext $TT]
    set i [anchor $t $INV {{pin ("Y")} {timing ()}}]
    set j [string first "cell_rise (" $t $i]
    set k [string first "cell_fall (" $t $i]
    set t [string replace $t $j [expr {$j + 8}] "cell_fall"]
    set t [string replace $t $k [expr {$k + 8}] "cell_rise"]
    lassign [resim [damaged swap $TT $t] $TT $INV swap] code lines
    list $code [lsort [fails $lines]]
} -result [list 1 [list [list $TT $INV cell_fall A->Y] [list $TT $INV cell_rise A->Y]]]

test resim-2.5 {timing_sense flipped fails timing_sense (and the arc's delays and transitions)} -body {
    set t [libtext $TT]
    set i [anchor $t $INV {{pin ("Y")} {timing ()} {timing_sense : }}]
    set t [string replace $t $i [expr {$i + 13}] "positive_unate"]
    lassign [resim [damaged sense $TT $t] $TT $INV sense] code lines
    set f [fails $lines]
    list $code [expr {[list $TT $INV timing_sense A->Y] in $f}] \
        [lsort -unique [lmap x $f {lindex $x 2}]] [lindex [entry $lines $TT $INV timing_sense A->Y] 0 5]
} -result [list 1 1 {cell_fall cell_rise fall_transition rise_transition timing_sense} positive_unate]

test resim-2.6 {timing_sense flipped in one "when" group of xor2_1 fails that state's sense} -body {
    set t [libtext $TT]
    set i [anchor $t $XOR {{pin ("X")} {timing ()} {related_pin : "A"} {timing_sense : }}]
    set old [string range $t $i [expr {$i + 13}]]
    set new [expr {$old eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    set t [string replace $t $i [expr {$i + 13}] $new]
    lassign [resim [damaged whensense $TT $t] $TT $XOR whensense] code lines
    set f [fails $lines]
    list $code [lsort -unique [lmap x $f {lrange $x 2 3}]]
} -result [list 1 {{cell_fall A->X(B=0)} {cell_rise A->X(B=0)} {fall_transition A->X(B=0)} {rise_transition A->X(B=0)} {timing_sense A->X(B=0)}}]

test resim-2.7 {the ss and ff files swapped fail the ss corner (delays, transitions, leakage)} -body {
    set dir [file join $OUT ssff]
    file delete -force $dir
    file mkdir $dir
    file copy [gcg::resim::libfile [gcg::build lib] $CORNER(ff)] [gcg::resim::libfile $dir $CORNER(ss)]
    file copy [gcg::resim::libfile [gcg::build lib] $CORNER(ss)] [gcg::resim::libfile $dir $CORNER(ff)]
    lassign [resim $dir $CORNER(ss) {} ssff] code lines
    set f [fails $lines]
    set types [lsort -unique [lmap x $f {lindex $x 2}]]
    list $code [lmap ty {cell_rise cell_fall rise_transition fall_transition leakage} {expr {$ty in $types}}] \
        [expr {[llength $f] > 50}]
} -result {1 {1 1 1 1 1} 1}

test resim-2.8 {a rise_capacitance x2 fails that pin's rise_capacitance} -body {
    set t [number_edit [libtext $TT] $XOR {{pin ("A")} {rise_capacitance : }} 2.0]
    lassign [resim [damaged cap $TT $t] $TT $XOR cap] code lines
    list $code [fails $lines]
} -result [list 1 [list [list $TT $XOR rise_capacitance A]]]

test resim-2.9 {a capacitance (mean) x2 fails that pin's capacitance} -body {
    set t [number_edit [libtext $TT] $XOR {{pin ("B")} {capacitance : }} 2.0]
    lassign [resim [damaged meancap $TT $t] $TT $XOR meancap] code lines
    list $code [fails $lines]
} -result [list 1 [list [list $TT $XOR capacitance B]]]

test resim-2.10 {an internal power (rise_power table) x2 fails rise_power of that arc} -body {
    set t [table_edit [libtext $TT] $INV {{pin ("Y")} {internal_power ()} {rise_power (}} {all_scale 2.0}]
    lassign [resim [damaged power $TT $t] $TT $INV power] code lines
    list $code [fails $lines]
} -result [list 1 [list [list $TT $INV rise_power A->Y]]]

test resim-2.11 {a leakage x2 fails the leakage of that state} -body {
    set t [leak_edit [libtext $TT] $INV A VPWR 2.0]
    lassign [resim [damaged leak $TT $t] $TT $INV leak] code lines
    list $code [fails $lines]
} -result [list 1 [list [list $TT $INV leakage A=1]]]

test resim-2.12 {the undamaged file through the same path passes (the damages above are what fails)} -body {
    set t [libtext $TT]
    lassign [resim [damaged none $TT $t] $TT [list $INV $XOR] none] code lines
    list $code [fails $lines] [expr {[llength $lines] > 40}]
} -result {0 {} 1}

# ---------------------------------------------------------------------------
# The register dfxtp_1 (issue 7): clock-to-Q, setup and hold re-simulated
# on a bench of resim's own; damaged copies fail.
set DFF ${L}__dfxtp_1

test resim-2.13 {dfxtp_1 at tt and ss: clock-to-Q rise and fall, and each D edge just outside the setup and hold windows holds, just inside fails} -body {
    set r {}
    foreach corner [gcg::resim::default_corners] {
        set e [lmap x [entries $RPT] {expr {[lrange $x 0 1] eq [list $corner $DFF] ? $x : [continue]}}]
        set l [lmap x $e {lrange $x 2 5}]
        lappend r [llength $l] [llength [fails $e]] \
            [lsort -unique [lmap x $l {expr {[lindex $x 0] in {setup_rising hold_rising} ? [join $x " "] : [continue]}}]]
    }
    set r
} -result [lrepeat 2 12 0 {{hold_rising D-fall-fail fails fails} {hold_rising D-fall-pass holds holds} {hold_rising D-rise-fail fails fails} {hold_rising D-rise-pass holds holds} {setup_rising D-fall-fail fails fails} {setup_rising D-fall-pass holds holds} {setup_rising D-rise-fail fails fails} {setup_rising D-rise-pass holds holds}}]

# dff_scale TEXT ANCHORS F -- dfxtp_1's table after ANCHORS with every
# value times F
proc dff_scale {text anchors f} {
    global DFF
    return [table_edit $text $DFF $anchors [list all_scale $f]]
}
# dff_swap TEXT PIN A B -- the values of the first A and B tables after
# PIN's first timing group of dfxtp_1 swapped
proc dff_swap {text pin a b} {
    global DFF
    set i [anchor $text $DFF [list "pin (\"$pin\")" "timing ()"]]
    set ja [string first "values (" $text [string first "$a (" $text $i]]
    set jb [string first "values (" $text [string first "$b (" $text $i]]
    set va [string range $text $ja [string first ");" $text $ja]]
    set vb [string range $text $jb [string first ");" $text $jb]]
    # the later one first
    foreach x [lsort -integer -index 0 -decreasing [list [list $ja $va $vb] [list $jb $vb $va]]] {
        lassign $x j v w
        set text [string replace $text $j [expr {$j + [string length $v] - 1}] $w]
    }
    return $text
}

test resim-2.14 {dfxtp_1 clock-to-Q x2 fails cell_rise, x0.5 fails cell_fall} -body {
    set t [dff_scale [libtext $TT] {{pin ("Q")} {timing ()} {cell_rise (}} 2.0]
    lassign [resim [damaged dff_x2 $TT $t] $TT $DFF dff_x2] code1 lines1
    set t [dff_scale [libtext $TT] {{pin ("Q")} {timing ()} {cell_fall (}} 0.5]
    lassign [resim [damaged dff_x05 $TT $t] $TT $DFF dff_x05] code2 lines2
    list $code1 [fails $lines1] $code2 [fails $lines2]
} -result [list 1 [list [list $TT $DFF cell_rise CLK->Q]] 1 [list [list $TT $DFF cell_fall CLK->Q]]]

test resim-2.15 {dfxtp_1 with the rise and fall tables of its clock-to-Q arc swapped fails (the transitions differ by far more than the limit)} -body {
    set t [dff_swap [libtext $TT] Q cell_rise cell_fall]
    set t [dff_swap $t Q rise_transition fall_transition]
    lassign [resim [damaged dff_swap $TT $t] $TT $DFF dff_swap] code lines
    set f [fails $lines]
    list $code [expr {[list $TT $DFF rise_transition CLK->Q] in $f}] [expr {[list $TT $DFF fall_transition CLK->Q] in $f}]
} -result {1 1 1}

test resim-2.16 {dfxtp_1 with setup and hold swapped fails setup and hold} -body {
    set text [libtext $TT]
    set i [anchor $text $DFF {{pin ("D")}}]
    set a [string first "timing_type : setup_rising;" $text $i]
    set b [string first "timing_type : hold_rising;" $text $i]
    set text [string replace $text $b [expr {$b + [string length "timing_type : hold_rising;"] - 1}] "timing_type : setup_rising;"]
    set text [string replace $text $a [expr {$a + [string length "timing_type : setup_rising;"] - 1}] "timing_type : hold_rising;"]
    lassign [resim [damaged dff_sh $TT $text] $TT $DFF dff_sh] code lines
    list $code [lsort -unique [lmap x [fails $lines] {lindex $x 2}]]
} -result {1 {hold_rising setup_rising}}

test resim-2.17 {dfxtp_1 with a setup too small (setup_rising x0.5) fails the setup's passing side, each D edge} -body {
    set t [dff_scale [libtext $TT] {{pin ("D")} {timing_type : setup_rising} {rise_constraint (}} 0.5]
    set t [dff_scale $t {{pin ("D")} {timing_type : setup_rising} {fall_constraint (}} 0.5]
    lassign [resim [damaged dff_setup $TT $t] $TT $DFF dff_setup] code lines
    list $code [lsort [lmap x [fails $lines] {lindex $x 3}]]
} -result {1 {D-fall-pass D-rise-pass}}

test resim-2.18 {dfxtp_1: the undamaged file through the same path (its trials reused) passes} -body {
    lassign [resim [damaged dff_same $TT [libtext $TT]] $TT $DFF dff_same] code lines
    list $code [llength $lines] [fails $lines]
} -result {0 12 {}}

# The secure register sdfxtp_1 (issue 8): its setup and hold keep DFF2's
# stage s2 where it was, at both levels of s2
set SDFF ${L}__sdfxtp_1

test resim-2.19 {sdfxtp_1 at tt and ss: clock-to-Q, and each D edge just outside the setup and hold windows holds at both levels of DFF2's stage (it stays), just inside fails} -body {
    set r {}
    foreach corner [gcg::resim::default_corners] {
        set e [lmap x [entries $RPT] {expr {[lrange $x 0 1] eq [list $corner $SDFF] ? $x : [continue]}}]
        set l [lmap x $e {lrange $x 2 5}]
        lappend r [llength $l] [llength [fails $e]] \
            [lsort -unique [lmap x $l {expr {[lindex $x 0] in {setup_rising hold_rising} ? [join $x " "] : [continue]}}]]
    }
    set r
} -result [lrepeat 2 12 0 {{hold_rising D-fall-fail fails fails} {hold_rising D-fall-pass holds holds} {hold_rising D-rise-fail fails fails} {hold_rising D-rise-pass holds holds} {setup_rising D-fall-fail fails fails} {setup_rising D-fall-pass holds holds} {setup_rising D-rise-fail fails fails} {setup_rising D-rise-pass holds holds}}]

test resim-2.20 {sdfxtp_1 with a setup of DFF1 alone (x0.75: what a characterization blind to DFF2, or at one level of its stage, gives) fails the setup's passing side: DFF2's stage moves} -body {
    set t [table_edit [libtext $TT] $SDFF {{pin ("D")} {timing_type : setup_rising} {rise_constraint (}} [list all_scale 0.75]]
    set t [table_edit $t $SDFF {{pin ("D")} {timing_type : setup_rising} {fall_constraint (}} [list all_scale 0.75]]
    lassign [resim [damaged sdff_setup $TT $t] $TT $SDFF sdff_setup] code lines
    set f [lmap x $lines {expr {[lindex $x 8] eq "FAIL" ? $x : [continue]}}]
    set what [lsort -unique [lmap x $f {lindex $x 3}]]
    list $code [expr {"D-rise-pass" in $what}] [lsort -unique [lmap w $what {string match *-pass $w}]] \
        [lsort -unique [lmap x $f {expr {[lsearch $x moved] >= 0 && [lindex $x [lsearch $x moved]+1] ne "-"}}]]
} -result {1 1 1 1}

test resim-3.6 {the register bench's stated margin and push-out: 15 % of the limit or 15 ps; 10 %} -body {
    list [gcg::resim::margin 0.2] [gcg::resim::margin -0.2] [gcg::resim::margin 0.05] [gcg::resim::seqbench pushout]
} -result {0.03 0.03 0.015 0.10}

# ---------------------------------------------------------------------------
# The comparison: just inside the limit passes, just past it fails, too
# fast and too slow, for every entry type; where the relative limit governs
# and where the absolute floor does.
test resim-3.1 {the stated limits: delays and transitions 5 % or 2 ps} -body {
    lmap ty {cell_rise cell_fall rise_transition fall_transition} {
        set l [dict get $gcg::resim::limits $ty]
        list [dict get $l rel] [dict get $l abs] [dict get $l unit]
    }
} -result {{0.05 0.002 ns} {0.05 0.002 ns} {0.05 0.002 ns} {0.05 0.002 ns}}

test resim-3.2 {0.99 of the limit passes and 1.01 fails, up and down, relative and absolute, every numeric type} -body {
    set bad {}
    set n 0
    dict for {ty lim} $gcg::resim::limits {
        if {[dict exists $lim exact]} continue
        set rel [dict get $lim rel]
        set abs [dict get $lim abs]
        # a Liberty figure where the relative limit governs, one where the
        # floor does, and a negative one (internal energy can be)
        foreach lib [list [expr {100.0 * $abs / $rel}] [expr {0.1 * $abs / $rel}] [expr {-100.0 * $abs / $rel}]] \
                want [list [expr {100.0 * $abs}] $abs [expr {100.0 * $abs}]] {
            set got [dict get [gcg::resim::judge $ty $lib $lib] limit]
            if {abs($got - $want) > 1e-9 * $want} { lappend bad "$ty $lib: limit $got, not $want" }
            foreach f {0.99 -0.99 1.01 -1.01} v {PASS PASS FAIL FAIL} {
                set m [expr {$lib + $f * $want}]
                incr n
                set j [gcg::resim::judge $ty $m $lib]
                if {[dict get $j verdict] ne $v} { lappend bad "$ty $lib measured $m: [dict get $j verdict]" }
            }
        }
    }
    list $n $bad
} -result {120 {}}

test resim-3.3 {exact types: equal passes, different fails; a missing Liberty figure fails} -body {
    list [dict get [gcg::resim::judge timing_sense negative_unate negative_unate] verdict] \
        [dict get [gcg::resim::judge timing_sense negative_unate positive_unate] verdict] \
        [dict get [gcg::resim::judge timing_sense negative_unate none] verdict] \
        [dict get [gcg::resim::judge function 1 1] verdict] \
        [dict get [gcg::resim::judge function 1 0] verdict] \
        [dict get [gcg::resim::judge cell_rise 0.1 none] verdict]
} -result {PASS FAIL FAIL PASS FAIL FAIL}

test resim-3.4 {capacitance: a Liberty figure inside the measured range over the states passes, one past it by more than the limit fails} -body {
    set in  [gcg::resim::CapLine c x rise_capacitance A {0.0040 0.0050} 0.0045]
    set lo  [gcg::resim::CapLine c x rise_capacitance A {0.0040 0.0050} [expr {0.0040 - 0.99 * 0.05 * 0.0038}]]
    set out [gcg::resim::CapLine c x rise_capacitance A {0.0040 0.0050} [expr {0.0050 * 1.06}]]
    list [lrange $in 4 8] [lindex $lo 8] [lindex $out 8]
} -result {{0.0045 0.0045 0 0.000225 PASS} PASS FAIL}

test resim-3.5 {the interpolation is OpenSTA's: bilinear between the two index points, the last two beyond the ends} -body {
    set tab {{0.0 1.0 2.0} {0.0 10.0} {{0.0 10.0} {1.0 11.0} {3.0 13.0}}}
    list [gcg::resim::interp $tab 0.5 5.0] [gcg::resim::interp $tab 1.5 10.0] \
        [gcg::resim::interp $tab 3.0 0.0] [gcg::resim::interp $tab -1.0 20.0]
} -result {5.5 12.0 5.0 19.0}

# ---------------------------------------------------------------------------
proc resim_args {args} {
    lassign [gcg::test::run tclsh [gcg::path signoff resim.tcl] {*}$args] code msg
    return [list $code [lindex [split [lindex [split $msg \n] 0] " "] 0]]
}
test resim-4.1 {bad arguments are numbered errors} -body {
    set lib [gcg::build lib]
    set r [gcg::test::out resim bad.rpt]
    set out {}
    foreach a [list {} [list -lib-dir $lib] [list -lib-dir $lib -out $r -bogus 1] [list -lib-dir $lib -out] \
            [list -lib-dir $lib -out $r -jobs 0] [list -lib-dir $lib -out $r -jobs x] \
            [list -lib-dir $lib -out $r -corners nosuch_025C_1v80] [list -lib-dir $lib -out $r -cells nosuch_1] \
            [list -lib-dir [gcg::test::out resim nosuchdir] -out $r] \
            [list -lib-dir [gcg::test::out resim] -out $r -corners $TT]] {
        lappend out [resim_args {*}$a]
    }
    set out
} -result {{1 GCG-RESIM-001} {1 GCG-RESIM-001} {1 GCG-RESIM-001} {1 GCG-RESIM-002} {1 GCG-RESIM-003} {1 GCG-RESIM-003} {1 GCG-RESIM-004} {1 GCG-RESIM-006} {1 GCG-RESIM-007} {1 GCG-RESIM-007}}

test resim-4.2 {-reuse with measurements of another deck is a numbered error} -body {
    set fake [file join $OUT fake]
    file delete -force $fake
    file mkdir [file join $fake $TT $INV]
    file copy [file join $RUNS $TT $INV ngspice.log] [file join $fake $TT $INV ngspice.log]
    gcg::writefile [file join $fake $TT $INV deck.sp] "[gcg::readfile [file join $RUNS $TT $INV deck.sp]]* changed\n"
    lassign [gcg::test::run tclsh [gcg::path signoff resim.tcl] -lib-dir [gcg::build lib] -out [file join $OUT fake.rpt] \
        -corners $TT -cells $INV -run-dir [file join $OUT run_fake] -reuse $fake] code msg
    list $code [lindex [split $msg " "] 0]
} -result {1 GCG-RESIM-051}

test resim-4.3 {no report is left by an error} -body {
    set r [file join $OUT err.rpt]
    file delete $r
    resim_args -lib-dir [gcg::build lib] -out $r -cells nosuch_1
    file exists $r
} -result 0

cleanupTests
