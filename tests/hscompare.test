# hscompare.test -- the comparison of our cells with sky130_fd_sc_hs
# (issue 5, item 5): the committed reports/hs_compare.md and the issue's
# rows of tests/unmet.txt are what the built tt Liberty file gives, the
# figures are the tables' own, and the targets can fail.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path characterization hscompare.tcl]

set L      [gcg::rule library name]
set INV    ${L}__inv_1
set XOR    ${L}__xor2_1
set CONB   ${L}__conb_1
set BUILT  [gcg::build lib [gcg::char::libname].lib]
set REPORT [gcg::path reports hs_compare.md]
set UNMET  [gcg::path tests unmet.txt]
set SCRIPT [gcg::path characterization hscompare.tcl]
set ISSUE  [gcg::char::conf hs issue]
set DMAX   [gcg::char::conf hs delay_max]
set AMAX   [gcg::char::conf hs area_max]
set SLEW   [gcg::char::middle [gcg::char::conf slews]]
set LOAD   [gcg::char::middle [gcg::char::conf loads]]
file mkdir [gcg::test::out hscompare]

# the rows of the built Liberty file, computed once
proc rows {} {
    global BUILT
    if {![info exists ::ROWS]} { set ::ROWS [concat [gcg::char::hsrows $BUILT] [gcg::char::hsseqrows $BUILT]] }
    return $::ROWS
}
proc row {cell} {
    foreach r [rows] {
        if {[dict get $r cell] eq $cell} { return $r }
    }
    error "no row for $cell"
}

# firstdiff A B -- "" when the texts are equal, else the first differing
# line of each
proc firstdiff {a b} {
    set la [split $a \n]
    set lb [split $b \n]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "line [expr {$i + 1}]: '[lindex $la $i]' / '[lindex $lb $i]'"
        }
    }
    return ""
}

# the rows of an unmet text that name one of the pairs (the cells', issue
# conf hs issue; the registers', each its own issue)
proc pairrows {text} {
    set pairs {}
    set issues {}
    foreach {o h} [gcg::char::conf hs cells] { lappend pairs $o $h; lappend issues [gcg::char::conf hs issue] }
    dict for {o p} [gcg::char::conf hs seq] { lappend pairs $o [dict get $p hs]; lappend issues [dict get $p issue] }
    set out {}
    foreach l [split $text \n] {
        if {[gcg::char::Ours $l $pairs $issues]} { lappend out $l }
    }
    return $out
}

# a copy of the built Liberty file with, in inv_1, every number of the
# first "values" of KEY (a table, e.g. cell_rise) or the value of the
# simple attribute KEY (e.g. area) multiplied by FACTOR
proc damaged {name key factor} {
    global BUILT INV
    set text [gcg::readfile $BUILT]
    set c [string first "cell (\"$INV\")" $text]
    set end [string first "\n    cell (" $text $c+1]
    if {$end < 0} { set end [string length $text] }
    set t [string first "$key (" $text $c]
    if {$t >= 0 && $t < $end} {
        set v [string first "values (" $text $t]
        set e [string first ");" $text $v]
        set block [regsub -all {[-0-9.]+(?:e[-+]?[0-9]+)?} [string range $text $v $e] {[format %.6f [expr {\0 * $factor}]]}]
        set text [string replace $text $v $e [subst -novariables -nobackslashes $block]]
    } else {
        set a [string first "$key : " $text $c]
        set e [string first ";" $text $a]
        regexp {: ([^;]+)} [string range $text $a $e] -> old
        set text [string replace $text $a $e "$key : [format %.4f [expr {$old * $factor}]];"]
    }
    return [gcg::writefile [gcg::test::out hscompare $name] $text]
}

# a synthetic row: hs cell with area 10 um^2 and delays 0.1 ns; ours with
# the area and rise/fall delays those times RA, RR, RF
proc synth {ra rr rf} {
    set hs [dict create area 10.0 cell_rise 0.1 cell_fall 0.1 rise_transition 0.05 \
        fall_transition 0.05 energy 1.0 cap 2.0 leakage 0.1]
    set ours [dict replace $hs area [expr {10.0 * $ra}] \
        cell_rise [expr {0.1 * $rr}] cell_fall [expr {0.1 * $rf}]]
    return [dict create cell sky130_gcg_sc__syn_1 hscell sky130_fd_sc_hs__syn_1 \
        ours $ours hs $hs ourlib ours hslib hs]
}

# ---------------------------------------------------------------------------
test hscmp-1.1 {the committed reports/hs_compare.md is the report of the built Liberty file} -body {
    set f [gcg::writefile [gcg::test::out hscompare hs_compare.md] [gcg::char::hsreport [rows]]]
    firstdiff [gcg::readfile $REPORT] [gcg::readfile $f]
} -result {}

test hscmp-1.2 {every pair of config.tcl (cells, then registers) has a table row for our cell then one for the hs cell, in order} -body {
    set names {}
    foreach l [split [gcg::readfile $REPORT] \n] {
        if {[regexp {^\| (sky130_\S+) \|} $l -> n]} { lappend names $n }
    }
    set want [gcg::char::conf hs cells]
    dict for {o p} [gcg::char::conf hs seq] { lappend want $o [dict get $p hs] }
    expr {$names eq $want}
} -result 1

test hscmp-1.3 {inv_1: delays and transitions are the tables of both libraries at the middle point} -body {
    set r [row $INV]
    set hs [gcg::char::hscell [dict get $r hscell]]
    set our [gcg::lib::cell [gcg::lib::readlib $BUILT] $INV]
    set bad {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        foreach side {ours hs} node [list $our $hs] {
            set want [gcg::lib::interp [gcg::lib::table $node Y A $k] $SLEW $LOAD]
            set got [dict get $r $side $k]
            if {abs($got - $want) > 1e-12 || $got <= 0} { lappend bad "$side $k $got $want" }
        }
    }
    set bad
} -result {}

test hscmp-1.4 {xor2_1: the worst delay over every when-group, the energy their mean, Cin the larger pin} -body {
    set r [row $XOR]
    set our [gcg::lib::cell [gcg::lib::readlib $BUILT] $XOR]
    set out [lindex [dict get [gcg::char::conf cells $XOR] outputs] 0]
    set rises {}
    set energies {}
    foreach rel {A B} {
        foreach w [list "!" ""] {
            set other [expr {$rel eq "A" ? "B" : "A"}]
            lappend rises [gcg::lib::interp [gcg::lib::table $our $out $rel cell_rise $w$other] $SLEW $LOAD]
            lappend energies [expr {([gcg::lib::interp [gcg::lib::table $our $out $rel rise_power $w$other] $SLEW $LOAD]
                + [gcg::lib::interp [gcg::lib::table $our $out $rel fall_power $w$other] $SLEW $LOAD]) / 2.0}]
        }
    }
    set caps [lmap p {A B} {gcg::lib::attr [gcg::lib::pin $our $p] capacitance}]
    set pin [gcg::lib::pin $our $out]
    list [llength [gcg::lib::kids $pin timing]] [llength [gcg::lib::kids $pin internal_power]] \
        [expr {abs([dict get $r ours cell_rise] - [tcl::mathfunc::max {*}$rises]) < 1e-12}] \
        [expr {abs([dict get $r ours energy] - 1000.0 * [tcl::mathop::+ {*}$energies] / 4.0) < 1e-9}] \
        [expr {abs([dict get $r ours cap] - 1000.0 * [tcl::mathfunc::max {*}$caps]) < 1e-9}]
} -result {4 4 1 1 1}

test hscmp-1.5 {conb_1 (no timing) shows "-" for delay, transition and energy, and has no delay row} -body {
    set line ""
    foreach l [split [gcg::readfile $REPORT] \n] {
        if {[string match "| $CONB |*" $l]} { set line $l }
    }
    set cols [lmap c [split [string trim $line |] |] {string trim $c}]
    list [lrange $cols 2 6] [lindex $cols 10] \
        [llength [lsearch -all [gcg::char::hsmisses [rows]] "$CONB delay*"]]
} -result {{- - - - -} - 0}

# ---------------------------------------------------------------------------
test hscmp-2.1 {the rows of tests/unmet.txt of this issue are exactly the misses found} -body {
    set want [gcg::char::hsmisses [rows]]
    set listed {}
    foreach m $want {
        lassign [split $m \t] fig target measured
        lappend listed [expr {[string first "\n- $fig: $measured, target $target\n" [gcg::readfile $REPORT]] >= 0}]
    }
    list [expr {[pairrows [gcg::readfile $UNMET]] eq $want}] [lsort -unique [concat 1 $listed]]
} -result {1 1}

test hscmp-2.2 {every miss row has four fields, the issue number and a ratio over its target} -body {
    set bad {}
    foreach m [gcg::char::hsmisses [gcg::char::hsrows $BUILT]] {
        lassign [split $m \t] fig target measured issue
        regexp {^<= ([0-9.]+)x hs$} $target -> max
        regexp {^([0-9.]+)x \(} $measured -> ratio
        if {[llength [split $m \t]] != 4 || $issue ne $ISSUE || ![info exists max]
            || ![info exists ratio] || $ratio <= $max} { lappend bad $m }
        unset -nocomplain max ratio
    }
    set bad
} -result {}

test hscmp-2.3 {rewriting the unmet rows keeps every other line and is idempotent} -body {
    set rows [list [synth 1.5 1.0 1.0] [synth 1.0 1.0 1.3]]
    set text "# header\n# figure\ttarget\tmeasured\tissue\nother figure\t<= 1\t2\t4\n"
    append text "sky130_gcg_sc__syn_1 delay vs sky130_fd_sc_hs__syn_1\told target\told\t$ISSUE\n"
    append text "sky130_gcg_sc__other_1 area vs sky130_fd_sc_hs__other_1\t<= 1.0x hs\t1.1x\t$ISSUE\n"
    append text "sky130_gcg_sc__syn_1 area vs sky130_fd_sc_hs__syn_1\told\told\t[expr {$ISSUE + 1}]\n"
    set once [gcg::char::hsunmet $text [list [lindex $rows 0]]]
    set twice [gcg::char::hsunmet $once [list [lindex $rows 0]]]
    set lines [split $once \n]
    list [expr {$once eq $twice}] [llength $lines] [lindex $lines 3] [lrange $lines 4 end] \
        [lrange $lines 0 2]
} -result [list 1 7 "sky130_gcg_sc__syn_1 area vs sky130_fd_sc_hs__syn_1\t<= [gcg::char::conf hs area_max]x hs\t1.50x (15.00 um^2 vs 10.00 um^2)\t$ISSUE" \
    [list "sky130_gcg_sc__other_1 area vs sky130_fd_sc_hs__other_1\t<= 1.0x hs\t1.1x\t$ISSUE" \
          "sky130_gcg_sc__syn_1 area vs sky130_fd_sc_hs__syn_1\told\told\t[expr {$ISSUE + 1}]" ""] \
    [list "# header" "# figure\ttarget\tmeasured\tissue" "other figure\t<= 1\t2\t4"]]

test hscmp-2.4 {the command line on a copy of tests/unmet.txt writes the report and changes no line of it} -body {
    set u [gcg::test::out hscompare unmet.txt]
    file copy -force $UNMET $u
    set md [gcg::test::out hscompare cli.md]
    file delete $md
    lassign [gcg::test::run tclsh $SCRIPT -lib $BUILT -out $md -unmet $u] code out
    list $code [regexp {unchanged} $out] [expr {[gcg::readfile $u] eq [gcg::readfile $UNMET]}] \
        [expr {[gcg::readfile $md] eq [gcg::readfile $REPORT]}]
} -result {0 1 1 1}

# ---------------------------------------------------------------------------
test hscmp-3.1 {inv_1 with one delay table doubled gives a delay miss row naming that table} -body {
    set f [damaged rise2.lib cell_rise 2.0]
    set r [lindex [gcg::char::hsrows $f] [lsearch -exact [dict keys [gcg::char::conf hs cells]] $INV]]
    set orig [dict get [row $INV] ours cell_rise]
    set hs [dict get [row $INV] hs cell_rise]
    set m [lsearch -all -inline [gcg::char::hsmisses [list $r]] "$INV delay vs *"]
    list [expr {abs([dict get $r ours cell_rise] - 2 * $orig) < 1e-5}] [llength $m] \
        [regexp "worst cell_rise [string map {. \.} [format %.3f [dict get $r ours cell_rise]]] ns vs [string map {. \.} [format %.3f $hs]] ns\\)\t$ISSUE\$" [lindex $m 0]] \
        [regexp {worst cell_rise} [lindex $m 0]]
} -result {1 1 1 1}

test hscmp-3.2 {inv_1 with its area doubled gives an area miss row} -body {
    set f [damaged area2.lib area 2.0]
    set m [gcg::char::hsmisses [gcg::char::hsrows $f]]
    set a [lsearch -all -inline $m "$INV area vs *"]
    set ours [dict get [row $INV] ours area]
    set hs [dict get [row $INV] hs area]
    list [llength $a] [lindex [split [lindex $a 0] \t] 1] \
        [expr {[lindex [split [lindex $a 0] \t] 2] eq [format "%.2fx (%.2f um^2 vs %.2f um^2)" \
            [expr {2.0 * $ours / $hs}] [expr {2.0 * $ours}] $hs]}]
} -result [list 1 "<= [gcg::char::conf hs area_max]x hs" 1]

test hscmp-3.3 {just inside the delay target passes, just outside fails, the target itself passes} -body {
    lmap x [list [expr {$DMAX - 0.01}] $DMAX [expr {$DMAX + 0.01}]] {
        llength [gcg::char::hsmisses [list [synth 1.0 $x 1.0] [synth 1.0 1.0 $x]]]
    }
} -result {0 0 2}

test hscmp-3.4 {just inside the area target passes, just outside fails} -body {
    lmap x [list [expr {$AMAX - 0.01}] $AMAX [expr {$AMAX + 0.01}]] {
        llength [gcg::char::hsmisses [list [synth $x 1.0 1.0]]]
    }
} -result {0 0 1}

test hscmp-3.5 {the delay ratio is the larger of rise and fall; the ratio shows on the side of its target} -body {
    set m [lindex [gcg::char::hsmisses [list [synth 1.0 1.1 [expr {$DMAX + 0.001}]]]] 0]
    lindex [split $m \t] 2
} -result [format "%.3fx (worst cell_fall %.3f ns vs 0.100 ns)" [expr {$DMAX + 0.001}] [expr {0.1 * ($DMAX + 0.001)}]]

# a register row with hs figures of 1 and ours scaled: area by A, clk-to-Q
# rise by R and fall by F; targets 1.0 and 1.2, issue 7
proc seqsynth {a r f} {
    set hs [dict create area 10.0 clkq_rise 0.2 clkq_fall 0.2 setup 0.1 hold 0.01 clkcap 3.0 clkenergy 20.0]
    set ours [dict merge $hs [dict create area [expr {10.0 * $a}] clkq_rise [expr {0.2 * $r}] clkq_fall [expr {0.2 * $f}]]]
    return [dict create kind seq cell sky130_gcg_sc__dfxtp_1 hscell sky130_fd_sc_hs__dfxtp_1 ours $ours hs $hs \
                issue 7 area_max 1.0 clkq_max 1.2 ourlib ours hslib hs]
}

test hscmp-3.6 {registers: just inside the clk-to-Q target passes, just outside fails, rise and fall; the row names issue 7} -body {
    set r {}
    foreach x {1.19 1.2 1.21} {
        lappend r [llength [gcg::char::hsmisses [list [seqsynth 1.0 $x 1.0] [seqsynth 1.0 1.0 $x]]]]
    }
    set m [lindex [gcg::char::hsmisses [list [seqsynth 1.0 1.21 1.0]]] 0]
    list $r [lindex [split $m \t] 0] [lindex [split $m \t] 3] [string match "1.21x (clkq_rise *" [lindex [split $m \t] 2]]
} -result {{0 0 2} {sky130_gcg_sc__dfxtp_1 clk-to-Q vs sky130_fd_sc_hs__dfxtp_1} 7 1}

test hscmp-3.7 {registers: just inside the area target passes, just outside fails} -body {
    lmap x {0.99 1.0 1.01} { llength [gcg::char::hsmisses [list [seqsynth $x 1.0 1.0]]] }
} -result {0 0 1}

test hscmp-3.8 {registers: the hs dfxtp_1 figures at the register point are read from its Liberty (clk-to-Q, setup, hold, CLK pin)} -body {
    set f [gcg::char::hsseqfigures [gcg::char::hscell sky130_fd_sc_hs__dfxtp_1] CLK D Q]
    lassign [gcg::char::SeqPoint] slew load
    set c [gcg::char::hscell sky130_fd_sc_hs__dfxtp_1]
    set t [lindex [gcg::char::Typed [gcg::lib::pin $c Q] rising_edge CLK] 0]
    list [expr {[dict get $f clkq_rise] == [gcg::lib::interp [gcg::lib::gtable $t cell_rise] $slew $load]}] \
        [expr {[dict get $f setup] > 0 && [dict get $f hold] < [dict get $f setup]}] \
        [expr {[dict get $f clkcap] == 1000.0 * [gcg::lib::attr [gcg::lib::pin $c CLK] capacitance]}] \
        [expr {[dict get $f clkenergy] > 0}]
} -result {1 1 1 1}

test hscmp-3.9 {registers: our dfxtp_1 row is read from the built Liberty at the register point (clk-to-Q, setup, hold, CLK pin)} -body {
    set r [lindex [gcg::char::hsseqrows $BUILT] 0]
    set c [gcg::lib::cell [gcg::lib::readlib $BUILT] [dict get $r cell]]
    lassign [gcg::char::SeqPoint] slew load
    set o [dict get $r ours]
    set d [lindex [gcg::lib::kids [gcg::lib::pin $c D] timing] 0]
    list [dict get $r cell] [dict get $r issue] \
        [expr {[dict get $o clkq_rise] == [gcg::lib::interp [gcg::lib::table $c Q CLK cell_rise] $slew $load]}] \
        [expr {[dict get $o setup] == max([gcg::lib::interp [gcg::lib::gtable $d rise_constraint] $slew $slew], [gcg::lib::interp [gcg::lib::gtable $d fall_constraint] $slew $slew])}] \
        [expr {[dict get $o clkcap] == 1000.0 * [gcg::lib::attr [gcg::lib::pin $c CLK] capacitance]}] \
        [expr {[dict get $o clkenergy] > 0}]
} -result {sky130_gcg_sc__dfxtp_1 7 1 1 1 1}

# ---------------------------------------------------------------------------
test hscmp-4.1 {no arguments: usage error GCG-HSCMP-001, exit 2} -body {
    gcg::test::run tclsh $SCRIPT
} -match glob -result {2 {GCG-HSCMP-001 usage: *}}

test hscmp-4.2 {an unknown option or a missing -out: GCG-HSCMP-001, exit 2} -body {
    list [lindex [gcg::test::run tclsh $SCRIPT -lib $BUILT -out x.md -bogus 1] 0] \
        [string range [lindex [gcg::test::run tclsh $SCRIPT -lib $BUILT] 1] 0 12]
} -result {2 GCG-HSCMP-001}

test hscmp-4.3 {a missing Liberty file: GCG-HSCMP-002, exit 1, no report} -body {
    set md [gcg::test::out hscompare nolib.md]
    file delete $md
    lassign [gcg::test::run tclsh $SCRIPT -lib [gcg::test::out hscompare nosuch.lib] -out $md] code out
    list $code [string range $out 0 12] [file exists $md]
} -result {1 GCG-HSCMP-002 0}

test hscmp-4.4 {a missing unmet file: GCG-HSCMP-003, exit 1, no report} -body {
    set md [gcg::test::out hscompare nounmet.md]
    file delete $md
    lassign [gcg::test::run tclsh $SCRIPT -lib $BUILT -out $md -unmet [gcg::test::out hscompare nosuch.txt]] code out
    list $code [string range $out 0 12] [file exists $md]
} -result {1 GCG-HSCMP-003 0}

test hscmp-4.5 {a Liberty file in other time units: GCG-HSCMP-006} -body {
    set f [gcg::writefile [gcg::test::out hscompare ps.lib] \
        [string map {{time_unit : "1ns";} {time_unit : "1ps";}} [gcg::readfile $BUILT]]]
    catch {gcg::char::hsrows $f} msg
    set msg
} -match glob -result {GCG-HSCMP-006 *time_unit is '1ps', not '1ns'*}

test hscmp-4.6 {a Liberty file without one of the paired cells: GCG-HSCMP-004 naming it} -body {
    set f [gcg::writefile [gcg::test::out hscompare noinv.lib] \
        [string map [list "cell (\"$INV\")" "cell (\"${L}__inv_9\")"] [gcg::readfile $BUILT]]]
    catch {gcg::char::hsrows $f} msg
    set msg
} -match glob -result "GCG-HSCMP-004 * has no cell $INV *"

cleanupTests
