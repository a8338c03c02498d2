# char.test -- the Liberty file from our own ngspice runs, the Verilog
# models generated from it, and the checks of both against the committed
# views (issue 2, items 4e and 6: a Liberty delay halved is caught).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path characterization mklib.tcl]
source [gcg::path characterization mkverilog.tcl]

set L     [gcg::rule library name]
set INV   ${L}__inv_1
set TAP   ${L}__tapvpwrvgnd_1
set FILL  ${L}__fill_1
set LIBF  [gcg::char::libname].lib
set BUILT [gcg::build lib $LIBF]
set REF   [gcg::path views lib $LIBF]
set VBUILT [gcg::build verilog $L.v]
set VREF  [gcg::path views verilog $L.v]
file mkdir [gcg::test::out char]

# a copy of the committed Liberty file with entry ROW,COL of the TABLE of
# inv_1 (A -> Y) multiplied by FACTOR; returns {file old new}
proc damaged_lib {name table row col factor} {
    global REF INV
    set text [gcg::readfile $REF]
    set c [string first "cell (\"$INV\")" $text]
    set t [string first "$table (" $text $c]
    set v [string first "values (" $text $t]
    set e [string first ");" $text $v]
    set block [string range $text $v $e]
    set rows [regexp -all -inline {"[^"]*"} $block]
    set r [string trim [lindex $rows $row] \"]
    set nums [lmap x [split $r ,] {string trim $x}]
    set old [lindex $nums $col]
    set new [format %.6f [expr {$old * $factor}]]
    lset nums $col $new
    set rowtext "\"[join $nums {, }]\""
    set i [string first [lindex $rows $row] $block]
    set block [string replace $block $i [expr {$i + [string length [lindex $rows $row]] - 1}] $rowtext]
    set text [string replace $text $v $e $block]
    set f [gcg::test::out char $name]
    gcg::writefile $f $text
    return [list $f $old $new]
}

# ---------------------------------------------------------------------------
test char-1.1 {make lib builds the Liberty file from the extracted netlists} -body {
    lassign [gcg::test::make lib] code out
    list $code [file exists $BUILT] [gcg::lib::attr [gcg::lib::readlib $BUILT] time_unit]
} -result {0 1 1ns}

test char-1.2 {the regenerated Liberty file matches the committed one} -body {
    libcheck $REF $BUILT
} -match regexp -result {^[1-9][0-9]* numbers within tolerance$}

test char-1.3 {a copy with one delay halved fails the Liberty check, naming the figure} -body {
    lassign [damaged_lib halved.lib cell_rise 3 3 0.5] f old new
    set code [catch {libcheck $REF $f} msg]
    list $code [regexp {^GCG-LIBCHK-010 1 difference} $msg] \
        [regexp "cell\\($INV\\)/pin\\(Y\\)/timing\\(A\\)/cell_rise\[^ \]* values\\\[3\\\]\\\[3\\\]: $new, committed $old" $msg]
} -result {1 1 1}

test char-1.4 {a figure 0.5 % off is within the 1 % tolerance} -body {
    lassign [damaged_lib nudged.lib cell_fall 6 6 1.005] f old new
    list [expr {$old != $new}] [regexp {numbers within tolerance} [libcheck $REF $f]]
} -result {1 1}

test char-1.5 {a tiny delay off by more than 0.5 ps fails: the absolute floor is 0.5 ps} -body {
    # the smallest delay, made 0.6 ps larger
    set text [gcg::readfile $REF]
    set tree [gcg::lib::parse $text]
    set tab [gcg::lib::table [gcg::lib::cell $tree $INV] Y A cell_fall]
    set old [format %.6f [lindex [dict get $tab values] 0 0]]
    set new [format %.6f [expr {$old + 0.0006}]]
    set i [string first "cell_fall (" $text [string first "cell (\"$INV\")" $text]]
    set j [string first $old $text $i]
    set f [gcg::test::out char floor.lib]
    gcg::writefile $f [string replace $text $j [expr {$j + [string length $old] - 1}] $new]
    set code [catch {libcheck $REF $f} msg]
    list $code [regexp {cell_fall[^ ]* values\[0\]\[0\]} $msg] [regexp {, time\)} $msg]
} -result {1 1 1}

test char-1.6 {a structural change (one leakage state dropped) fails the check} -body {
    set text [gcg::readfile $REF]
    set i [string first "        leakage_power () \{" $text]
    set j [string first "        \}\n" $text $i]
    set f [gcg::test::out char structure.lib]
    gcg::writefile $f [string replace $text $i [expr {$j + 10}] ""]
    set code [catch {libcheck $REF $f} msg]
    list $code [regexp {GCG-LIBCHK-010} $msg] [regexp {structure} $msg]
} -result {1 1 1}

test char-1.7 {a missing Liberty file is a numbered error} -body {
    catch {libcheck $REF [gcg::test::out char nosuch.lib]} msg
    set msg
} -match glob -result {GCG-LIBCHK-002 *}

test char-1.8 {a malformed (truncated) Liberty file is a numbered error} -body {
    set text [gcg::readfile $REF]
    set f [gcg::test::out char truncated.lib]
    gcg::writefile $f [string range $text 0 [expr {[string length $text] / 2}]]
    catch {libcheck $REF $f} msg
    list [regexp {^GCG-LIBCHK-003 GCG-LIB-002 } $msg]
} -result 1

test char-1.9 {libcheck with wrong arguments is a numbered error} -body {
    catch {libcheck $REF} msg
    set msg
} -match glob -result {GCG-LIBCHK-001 *}

# ---------------------------------------------------------------------------
set tree [gcg::lib::readlib $BUILT]
set inv  [gcg::lib::cell $tree $INV]

test char-2.1 {inv_1 has cell_rise/fall and rise/fall_transition over the configured slews x loads} -body {
    set r {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set t [gcg::lib::table $inv Y A $k]
        lappend r [expr {[dict get $t index_1] == [lmap x [gcg::char::conf slews] {format %.6f $x}]}] \
                  [expr {[dict get $t index_2] == [lmap x [gcg::char::conf loads] {format %.6f $x}]}] \
                  [expr {[llength [dict get $t values]] >= 3 && [llength [lindex [dict get $t values] 0]] >= 3}]
    }
    lsort -unique $r
} -result 1

test char-2.2 {delays and transitions grow with the load in every row} -body {
    set bad {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        foreach row [dict get [gcg::lib::table $inv Y A $k] values] {
            for {set j 1} {$j < [llength $row]} {incr j} {
                if {[lindex $row $j] <= [lindex $row $j-1]} { lappend bad "$k $row" }
            }
        }
    }
    set bad
} -result {}

test char-2.3 {the area of every cell is its LEF SIZE} -body {
    set r {}
    foreach c [gcg::cells] {
        lassign [dict get [gcg::char::lef [gcg::build lef $c.lef] $c] size] w h
        set a [gcg::lib::attr [gcg::lib::cell $tree $c] area]
        lappend r [expr {abs($a - $w * $h) < 1e-4}]
    }
    lsort -unique $r
} -result 1

test char-2.4 {pg_pins are the power ports of each extracted netlist; signal pins only on logic cells} -body {
    set r {}
    foreach c [gcg::cells] {
        set cn [gcg::lib::cell $tree $c]
        set pg [lsort [lmap g [gcg::lib::kids $cn pg_pin] {lindex [dict get $g args] 0}]]
        set ports [dict get [gcg::char::subckt [gcg::build spice $c.pex.spice] $c] ports]
        set want [lsort [lmap p $ports {if {[dict exists [gcg::char::conf pg] $p]} {set p} else continue}]]
        lappend r $c $pg [expr {$pg eq $want}] [llength [gcg::lib::kids $cn pin]]
    }
    set r
} -result [list $FILL {VGND VNB VPB VPWR} 1 0 $INV {VGND VNB VPB VPWR} 1 2 $TAP {VGND VPWR} 1 0]

test char-2.5 {tap and fill cells are dont_touch and dont_use, with no leakage} -body {
    lmap c [list $TAP $FILL] {
        set cn [gcg::lib::cell $tree $c]
        list [gcg::lib::attr $cn dont_touch] [gcg::lib::attr $cn dont_use] [gcg::lib::attr $cn cell_leakage_power]
    }
} -result {{true true 0} {true true 0}}

test char-2.6 {inv_1: function, sense, leakage per state and its mean} -body {
    set y [gcg::lib::pin $inv Y]
    set t [lindex [gcg::lib::kids $y timing] 0]
    set states [gcg::lib::kids $inv leakage_power]
    set vals [lmap s $states {gcg::lib::attr $s value}]
    set mean [expr {([lindex $vals 0] + [lindex $vals 1]) / 2.0}]
    list [gcg::lib::attr $y function] [gcg::lib::attr $t timing_sense] \
        [lmap s $states {gcg::lib::attr $s when}] \
        [expr {abs([gcg::lib::attr $inv cell_leakage_power] - $mean) <= 1e-6 * $mean}] \
        [expr {[lindex $vals 1] > [lindex $vals 0] && [lindex $vals 0] > 0}]
} -result {(!A) negative_unate {!A A} 1 1}

test char-2.7 {header: thresholds of config.tcl, conditions of the tt corner of the rule file} -body {
    set c [gcg::char::libcorner]
    list [expr {[gcg::lib::attr $tree slew_lower_threshold_pct_rise] == [gcg::char::conf threshold slew_lower]}] \
         [expr {[gcg::lib::attr $tree slew_upper_threshold_pct_fall] == [gcg::char::conf threshold slew_upper]}] \
         [expr {[gcg::lib::attr $tree input_threshold_pct_rise] == [gcg::char::conf threshold delay]}] \
         [expr {[gcg::lib::attr $tree nom_voltage] == [gcg::rule library vdd]}] \
         [expr {[gcg::lib::attr $tree nom_temperature] == [dict get $c temp]}] \
         [lindex [dict get $tree args] 0]
} -result [list 1 1 1 1 1 [gcg::char::libname]]

test char-2.8 {inv_1 input capacitance within a factor 2 of sky130_fd_sc_hs__inv_1's} -body {
    set ours [gcg::lib::attr [gcg::lib::pin $inv A] capacitance]
    set hs [gcg::lib::attr [gcg::lib::pin [gcg::char::hscell sky130_fd_sc_hs__inv_1] A] capacitance]
    expr {$ours > $hs / 2.0 && $ours < $hs * 2.0}
} -setup {
    source [gcg::path characterization hscompare.tcl]
} -result 1

test char-2.9 {the ngspice runs: one folder per deck, one thread each} -body {
    set dirs [glob -directory [gcg::build run char] -type d ${INV}_*]
    set r {}
    foreach d $dirs {
        lappend r [regexp {set num_threads=1} [gcg::readfile [file join $d deck.sp]]]
    }
    list [expr {[llength $dirs] == [llength [gcg::char::conf slews]] + 1}] [lsort -unique $r]
} -result {1 1}

# ---------------------------------------------------------------------------
test char-3.1 {corners: process, temperature and supply from the name} -body {
    lmap c [gcg::rule library corners] {
        set d [gcg::char::corner $c]
        list [dict get $d process] [dict get $d temp] [dict get $d vdd]
    }
} -result {{tt 25 1.8} {ss 100 1.6}}

test char-3.2 {a corner that is not in the rule file is a numbered error} -body {
    catch {gcg::char::corner ff_n40C_1v95} msg
    set msg
} -match glob -result {GCG-CHAR-010 *}

test char-3.3 {mklib.tcl with a bad option exits with a numbered error} -body {
    gcg::test::run tclsh [gcg::path characterization mklib.tcl] -jobz 2 -out x.lib
} -match glob -result {2 {GCG-CHAR-002 *}}

test char-3.4 {the worker pool refuses a non-positive worker count} -body {
    catch {gcg::char::runjobs {} 0} msg
    set msg
} -match glob -result {GCG-CHAR-061 *}

test char-3.5 {a cell without a function in config.tcl is a numbered error} -body {
    catch {gcg::char::spec sky130_gcg_sc__nosuch_1} msg
    set msg
} -match glob -result {GCG-CHAR-040 *}

test char-3.6 {a failing measurement (output never crosses) is a numbered error} -body {
    set d [gcg::test::out char nomeas]
    file mkdir $d
    gcg::writefile [file join $d ngspice.out] "m_d1_0 = 1e-11\n"
    catch {gcg::char::figure [gcg::char::results $d] m_t1_0 $d} msg
    set msg
} -match glob -result {GCG-CHAR-062 *}

# ---------------------------------------------------------------------------
test char-4.1 {make verilog; the regenerated Verilog equals the committed one} -body {
    lassign [gcg::test::make verilog] code out
    list $code [vcheck $VREF $VBUILT]
} -match regexp -result {^0 \{[0-9]+ lines equal\}$}

test char-4.2 {a Verilog copy with one changed delay fails the Verilog check} -body {
    set text [gcg::readfile $VREF]
    regexp {\(A => Y\) = \(([0-9.]+),} $text -> rise
    set f [gcg::test::out char damaged.v]
    gcg::writefile $f [string map [list "($rise," "([expr {$rise / 2}],"] $text]
    catch {vcheck $VREF $f} msg
    regexp {^GCG-VCHK-010 .* at line [0-9]+: '.*A => Y} $msg
} -result 1

test char-4.3 {specify delays are the Liberty cell_rise, cell_fall at the middle slew and load} -body {
    set text [gcg::readfile $VBUILT]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\)} $text -> rise fall
    set s [gcg::char::middle [gcg::char::conf slews]]
    set l [gcg::char::middle [gcg::char::conf loads]]
    list [expr {$rise == [gcg::lib::interp [gcg::lib::table $inv Y A cell_rise] $s $l]}] \
         [expr {$fall == [gcg::lib::interp [gcg::lib::table $inv Y A cell_fall] $s $l]}]
} -result {1 1}

test char-4.4 {the Verilog model of inv_1 gives the golden truth table, with and without power pins} -body {
    set golden [string trim [gcg::readfile [gcg::path tests golden char inv_1.truth]]]
    set d [gcg::test::out char iverilog]
    file mkdir $d
    gcg::writefile [file join $d tb.v] [join {
        "module tb; reg A; wire Y;"
        "`ifdef USE_POWER_PINS"
        "  sky130_gcg_sc__inv_1 u (.A(A), .Y(Y), .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));"
        "`else"
        "  sky130_gcg_sc__inv_1 u (.A(A), .Y(Y));"
        "`endif"
        "  initial begin A = 0; #1 $display(\"A=%b Y=%b\", A, Y); A = 1; #1 $display(\"A=%b Y=%b\", A, Y); end"
        "endmodule" } \n]
    set r {}
    foreach def {{} -DUSE_POWER_PINS} {
        exec iverilog {*}$def -o [file join $d tb.vvp] [file join $d tb.v] $VBUILT
        lappend r [expr {[string trim [exec vvp -n [file join $d tb.vvp]]] eq $golden}]
    }
    set r
} -result {1 1}

test char-4.5 {make libcheck writes a passing report} -body {
    lassign [gcg::test::make libcheck] code out
    list $code [dict get [gcg::test::report [gcg::build signoff libcheck.rpt]] result]
} -result {0 pass}

cleanupTests
