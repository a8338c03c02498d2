# specify.test -- the specify blocks of the Verilog models, simulated
# (issue 6, item 6): characterization/specify.tcl runs iverilog -gspecify
# on a chain through every Liberty arc and compares each stage's rise and
# fall delay with the Liberty cell_rise/cell_fall at the middle slew and
# load, within one unit of the models' timescale precision; the
# state-dependent (if) paths must be taken by their conditions.  The
# sign-off report is build/signoff/specify.rpt (make specify).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path characterization specify.tcl]

set models [gcg::build verilog [gcg::rule library name].v]
set lib    [gcg::build lib [gcg::char::libname].lib]
set script [gcg::path characterization specify.tcl]
file mkdir [gcg::test::out specify]

# run MODELS NAME -- the command line on MODELS, report
# build/tests/specify/NAME.rpt: {exit-code output report-path}
proc run {m name {l ""}} {
    global lib script
    if {$l eq ""} { set l $lib }
    set rpt [gcg::test::out specify $name.rpt]
    file delete -force $rpt
    lassign [gcg::test::run tclsh $script -verilog $m -lib $l -out $rpt] code out
    return [list $code $out $rpt]
}

# lines REPORT KEY -- every line of a report that starts with KEY
proc lines {rpt key} {
    set out {}
    foreach line [split [gcg::readfile $rpt] \n] {
        if {[lindex $line 0] eq $key} { lappend out $line }
    }
    return $out
}
proc value {rpt key} {
    set l [lines $rpt $key]
    if {[llength $l] != 1} { return -code error "[llength $l] '$key' lines in $rpt" }
    return [lrange [lindex $l 0] 1 end]
}

# paths TEXT -- the specify paths of a models text: list of
#   {cell in out cond rise fall line}
proc paths {text} {
    set out {}
    set cell ""
    foreach line [split $text \n] {
        regexp {^\s*module\s+(\w+)} $line -> cell
        if {[regexp {^\s*(?:if\s*\((.*?)\)\s*)?\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)\s*;} \
                 $line -> cond in o r f]} {
            lappend out [list $cell $in $o $cond $r $f $line]
        }
    }
    return $out
}

# edit_path TEXT CELL IN OUT COND LAMBDA -- TEXT with the (rise, fall) of
# one specify path replaced by LAMBDA applied to them (exactly one line)
proc edit_path {text cell in out cond lambda} {
    set hits [lsearch -all -inline -index 0 -exact [paths $text] $cell]
    set hit {}
    foreach p $hits {
        if {[lindex $p 1] eq $in && [lindex $p 2] eq $out && [lindex $p 3] eq $cond} { lappend hit $p }
    }
    if {[llength $hit] != 1} { return -code error "[llength $hit] paths $cell $in => $out if ($cond)" }
    lassign [lindex $hit 0] - - - - r f line
    lassign [apply $lambda $r $f] nr nf
    set new [string map [list "= ($r, $f);" "= ($nr, $nf);"] $line]
    if {$new eq $line || [string first $line $text] < 0} { return -code error "path line not rewritten" }
    return [string map [list $line $new] $text]
}

proc copy {name text} {
    return [gcg::writefile [gcg::test::out specify $name.v] $text]
}

# the Liberty's timing groups: {cell out in when} of each
proc lib_arcs {} {
    global lib
    set tree [gcg::lib::readlib $lib]
    set out {}
    foreach c [gcg::lib::cells $tree] {
        set cn [gcg::lib::cell $tree $c]
        foreach p [gcg::lib::kids $cn pin] {
            foreach t [gcg::lib::kids $p timing] {
                # a register's setup and hold are checks, not paths
                if {![catch {gcg::lib::attr $t timing_type} type] && $type in {setup_rising hold_rising}} continue
                lappend out [list $c [lindex [dict get $p args] 0] [gcg::lib::attr $t related_pin] [gcg::lib::when $t]]
            }
        }
    }
    return $out
}

test specify-1.1 {the built models pass: one stage per Liberty arc, both edges within one time unit} -body {
    lassign [run $models built] code out rpt
    set stages [lines $rpt stage]
    set ok [llength [lsearch -all -regexp $stages { ok( \(.*\))?$}]]
    set v [gcg::test::run tclsh [gcg::path signoff verdict.tcl] $rpt]
    list $code [value $rpt stages] [llength $stages] $ok [value $rpt timescale_precision] [value $rpt misses] \
        [value $rpt result] [lindex $v 0]
} -result [list 0 [llength [lib_arcs]] [expr {2 * [llength [lib_arcs]]}] [expr {2 * [llength [lib_arcs]]}] 1ps 0 pass 0]

test specify-1.2 {every stage's measured delay is its Liberty value to within 1 ps, rise and fall, in-process} -body {
    set r [gcg::spec::check $models $lib [gcg::test::out specify run inproc]]
    set bad {}
    set edges {}
    foreach l [dict get $r lines] {
        if {abs([dict get $l measured] - [dict get $l liberty]) > 0.001 + 1e-9} { lappend bad [dict get $l label] }
        dict lappend edges [dict get $l stage] [dict get $l edge]
    }
    set both [lsort -unique [lmap {k e} $edges {lsort $e}]]
    list $bad $both [dict get $r tolerance] [llength [dict get $r faults]]
} -result {{} {{fall rise}} 0.001 0}

test specify-1.3 {the Liberty entries compared are the ones mkverilog wrote into each specify path} -body {
    set r [gcg::spec::check $models $lib [gcg::test::out specify run inproc]]
    set ps [paths [gcg::readfile $models]]
    set wrong {}
    set n 0
    foreach st [dict get $r stages] {
        set w [dict get $st when]
        set cond [expr {$w eq "" ? "" : [gcg::char::fverilog [gcg::char::fparse $w]]}]
        set hit {}
        foreach p $ps {
            if {[lrange $p 0 3] eq [list [dict get $st cell] [dict get $st in] [dict get $st out] $cond]} { lappend hit $p }
        }
        if {[llength $hit] != 1} { lappend wrong "[gcg::spec::label $st]: [llength $hit] paths"; continue }
        lassign [lindex $hit 0] - - - - pr pf
        if {$pr != [dict get $st rise] || $pf != [dict get $st fall]} { lappend wrong [gcg::spec::label $st] }
        incr n
    }
    # the middle entry of config.tcl's indices
    set mid {}
    foreach st [dict get $r stages] {
        lappend mid [expr {[dict get $st slew] == [lindex [gcg::char::conf slews] 3]
                           && [dict get $st load] == [lindex [gcg::char::conf loads] 3]}]
    }
    list $wrong [expr {$n == [llength $ps]}] [lsort -unique $mid]
} -result {{} 1 1}

test specify-1.4 {iverilog honours the state-dependent paths: each side state shows its own condition's delay} -body {
    lassign [run $models built] code out rpt
    set cond [lsort -unique [lmap a [lib_arcs] {expr {[lindex $a 3] eq "" ? [continue] : [lrange $a 0 2]}}]]
    # two output edges of every arc the Liberty gives with a when
    set want [expr {2 * [llength $cond]}]
    set sd [lines $rpt state_dependent]
    set counts [value $rpt state_dependent_edges]
    list [expr {$want > 0}] [expr {[llength $sd] == $want}] [expr {[llength [lsearch -all $sd {* -> honoured}]] == $want}] \
        [expr {[lindex $counts 0] == $want && [lindex $counts 2] == $want}] [lrange $counts 3 end]
} -result {1 1 1 1 {not_honoured 0 indistinct 0 missed 0}}

# ---- a damaged model fails ---------------------------------------------

test specify-2.1 {one specify delay halved (nand2_1 B->Y rise) fails, naming that stage and edge only} -body {
    set t [edit_path [gcg::readfile $models] sky130_gcg_sc__nand2_1 B Y "" {{r f} {list [format %.6f [expr {$r / 2.0}]] $f}}]
    lassign [run [copy half $t] half] code out rpt
    set miss [lines $rpt miss]
    list $code [llength $miss] [string match {miss stage * sky130_gcg_sc__nand2_1 B->Y (A=1) rise} [lindex $miss 0]] \
        [value $rpt result] [lindex [gcg::test::run tclsh [gcg::path signoff verdict.tcl] $rpt] 0]
} -result {1 1 1 fail 1}

test specify-2.1a {the gate on both sides of one time unit: the inverter's rise delay moved to the simulated times just inside and just past 1 ps, late and early} -body {
    set text [gcg::readfile $models]
    lassign [lindex [lsearch -all -inline -index 0 -exact [paths $text] sky130_gcg_sc__inv_1] 0] - - - - r f
    # the models' precision is 1 ps: the simulated delay is a whole number
    # of ps; the Liberty value r lies between two of them
    set lo [expr {floor($r * 1000) / 1000.0}]
    set hi [expr {$lo + 0.001}]
    set out {}
    foreach {name d} [list late_in $hi late_past [expr {$hi + 0.001}] early_in $lo early_past [expr {$lo - 0.001}]] {
        set t [edit_path $text sky130_gcg_sc__inv_1 A Y "" [list {r f} "list [format %.3f $d] \$f"]]
        lassign [run [copy $name $t] $name] code - rpt
        lappend out $name [format %.2f [expr {abs($d - $r) * 1000}]] [value $rpt result]
    }
    set out
} -match regexp -result {^late_in 0\.\d\d pass late_past 1\.\d\d fail early_in 0\.\d\d pass early_past 1\.\d\d fail$}

test specify-2.2 {rise and fall swapped in one path (xor2_1 A->X when B) fails on both of its edges only} -body {
    set t [edit_path [gcg::readfile $models] sky130_gcg_sc__xor2_1 A X B {{r f} {list $f $r}}]
    lassign [run [copy swap $t] swap] code out rpt
    set miss [lmap l [lines $rpt miss] {lrange $l 3 end}]
    list $code $miss [value $rpt result]
} -result {1 {{sky130_gcg_sc__xor2_1 A->X when B (B=1) rise} {sky130_gcg_sc__xor2_1 A->X when B (B=1) fall}} fail}

test specify-2.3 {models whose paths lost their if-conditions fail as not honoured (a simulator that ignored them would too)} -body {
    set n [regsub -all {(\n\s*)if\s*\([^)]*\)\s*(\()} [gcg::readfile $models] {\1\2} t]
    lassign [run [copy nocond $t] nocond] code out rpt
    set sd [value $rpt state_dependent_edges]
    list [expr {$n > 0}] $code [expr {[lindex $sd 4] > 0}] [llength [lines $rpt finding]] [value $rpt result]
} -result {1 1 1 1 fail}

test specify-2.4 {a chain stage whose model has the wrong function is a fault, not a pass} -body {
    set n [regsub {(module sky130_gcg_sc__nor2_1\M.*?assign Y = )~\(A \| B\)} [gcg::readfile $models] {\1~(A \& B)} t]
    lassign [run [copy nor_func $t] nor_func] code out rpt
    list $n $code [expr {[llength [lines $rpt fault]] > 0}] [value $rpt result]
} -result {1 1 1 fail}

# ---- the register (issue 7, item 3) ------------------------------------
set DFF sky130_gcg_sc__dfxtp_1

# the register's Liberty limits at the middle of the constraint table:
# {setup,rise S setup,fall S hold,rise H hold,fall H}
proc dff_limits {} {
    global lib DFF
    set c [gcg::lib::cell [gcg::lib::readlib $lib] $DFF]
    set out {}
    foreach t [gcg::lib::kids [gcg::lib::pin $c D] timing] {
        set type [lindex [split [gcg::lib::attr $t timing_type] _] 0]
        foreach e {rise fall} {
            lappend out $type,$e [lindex [gcg::spec::midpoint [gcg::lib::gtable $t ${e}_constraint]] 2]
        }
    }
    return $out
}

# dff_sim MODELS DEDGE AT -- Q of the model 3 ns after a CLK rise at 20 ns,
# D having made its DEDGE (rise|fall) AT ns after that rise (negative:
# before), D settled the other way long before
proc dff_sim {m dedge at name} {
    global DFF
    set v [expr {$dedge eq "rise" ? 1 : 0}]
    set t [expr {20.0 + $at}]
    set ev [lsort -real -index 0 [list [list 10.0 "CLK = 1'b1"] [list 15.0 "CLK = 1'b0"] [list 20.0 "CLK = 1'b1"] \
                                     [list $t "D = 1'b$v"] [list 23.0 "\$display(\"Q=%b\", Q)"]]]
    set tb "`timescale 1ns / 1ps\nmodule tb;\n  reg CLK, D; wire Q;\n  $DFF u (.CLK(CLK), .D(D), .Q(Q));\n"
    append tb "  initial begin\n    CLK = 1'b0; D = 1'b[expr {1 - $v}];\n"
    set now 0.0
    foreach e $ev {
        append tb "    #[format %.3f [expr {[lindex $e 0] - $now}]] [lindex $e 1];\n"
        set now [lindex $e 0]
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    set dir [gcg::test::out specify dff]
    file mkdir $dir
    set f [gcg::writefile [file join $dir $name.v] $tb]
    exec iverilog -gspecify -o [file join $dir $name.vvp] $f $m 2>@1
    regexp {Q=(\S+)} [exec vvp -n [file join $dir $name.vvp]] -> q
    return $q
}

test specify-4.1 {the register's specify block: the CLK->Q path is the Liberty cell_rise/cell_fall, each $setuphold the setup_rising/hold_rising constraint, at the middle of their tables} -body {
    set text [gcg::readfile $models]
    set c [gcg::lib::cell [gcg::lib::readlib $lib] $DFF]
    lassign [gcg::spec::midpoint [gcg::lib::table $c Q CLK cell_rise]] - - r
    lassign [gcg::spec::midpoint [gcg::lib::table $c Q CLK cell_fall]] - - f
    set l [dff_limits]
    list [regexp "\\(posedge CLK => \\(Q \\+: D\\)\\) = \\($r, $f\\);" $text] \
        [regexp "\\\$setuphold\\(posedge CLK, posedge D, [dict get $l setup,rise], [dict get $l hold,rise], notifier\\);" $text] \
        [regexp "\\\$setuphold\\(posedge CLK, negedge D, [dict get $l setup,fall], [dict get $l hold,fall], notifier\\);" $text] \
        [regexp {`ifdef __ICARUS__} $text]
} -result {1 1 1 1}

test specify-4.2 {a D change 1 ps inside the setup or the hold window makes Q x, 1 ps outside it does not; each D edge} -body {
    set l [dff_limits]
    set r {}
    foreach e {rise fall} {
        set s [dict get $l setup,$e]
        set h [dict get $l hold,$e]
        # setup: D moves S ns before the rise; hold: H ns after it
        foreach {what at} [list setup_in [expr {-$s + 0.001}] setup_out [expr {-$s - 0.001}] \
                               hold_in [expr {$h - 0.001}] hold_out [expr {$h + 0.001}]] {
            set q [dff_sim $models $e $at ${e}_$what]
            lappend r $e $what [expr {$q eq "x" ? "flagged" : "not flagged"}]
        }
    }
    set r
} -result {rise setup_in flagged rise setup_out {not flagged} rise hold_in flagged rise hold_out {not flagged} fall setup_in flagged fall setup_out {not flagged} fall hold_in flagged fall hold_out {not flagged}}

test specify-4.3 {D long before the rise, the model takes it; long after, it keeps the old value} -body {
    list [dff_sim $models rise -2.0 early] [dff_sim $models rise 2.0 late] [dff_sim $models fall -2.0 early_f]
} -result {1 0 0}

test specify-4.4 {the register's clock-to-Q delay halved in the models fails the specify check on that stage only} -body {
    set text [gcg::readfile $models]
    regexp {\(posedge CLK => \(Q \+: D\)\) = \(([0-9.]+), ([0-9.]+)\);} $text all r f
    set t [string map [list $all "(posedge CLK => (Q +: D)) = ([format %.6f [expr {$r / 2.0}]], $f);"] $text]
    lassign [run [copy dffhalf $t] dffhalf] code out rpt
    list $code [lmap x [lines $rpt miss] {lrange $x 3 end}] [value $rpt result]
} -result {1 {{sky130_gcg_sc__dfxtp_1 CLK->Q (rising_edge) rise}} fail}

# ---- bad input: numbered errors ----------------------------------------

test specify-3.1 {no arguments: usage, exit 2} -body {
    gcg::test::run tclsh $script
} -match glob -result {2 {GCG-SPEC-001 usage: *}}

test specify-3.2 {an unknown option: usage, exit 2} -body {
    gcg::test::run tclsh $script -verilog $models -lib $lib -report x.rpt
} -match glob -result {2 {GCG-SPEC-001 usage: *}}

test specify-3.3 {a missing models file is a numbered error naming it} -body {
    lrange [run [gcg::test::out specify no_such.v] missing] 0 1
} -match glob -result {1 {GCG-SPEC-002 cannot read '*no_such.v'*}}

test specify-3.4 {models without a timescale are a numbered error} -body {
    set t [string map [list "`timescale 1ns / 1ps" ""] [gcg::readfile $models]]
    lrange [run [copy no_ts $t] no_ts] 0 1
} -match glob -result {1 {GCG-SPEC-004 *no `timescale*}}

test specify-3.5 {a Liberty file that does not parse is a numbered error} -body {
    set l [gcg::writefile [gcg::test::out specify broken.lib] "library (x) \{\n  cell (y) \{\n"]
    lrange [run $models broken_lib $l] 0 1
} -match glob -result {1 {GCG-SPEC-008 *GCG-LIB-002*}}

test specify-3.6 {models without one of the chain's cells: iverilog's error as a numbered error} -body {
    set n [regsub {`celldefine\s*module sky130_gcg_sc__xor2_1\M.*?endmodule\s*`endcelldefine} [gcg::readfile $models] "" t]
    list $n {*}[lrange [run [copy no_xor $t] no_xor] 0 1]
} -match glob -result {1 1 {GCG-SPEC-010 *sky130_gcg_sc__xor2_1*}}

cleanupTests
