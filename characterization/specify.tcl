# specify.tcl -- the specify blocks of the Verilog models, simulated (issue
# 6, item 6): iverilog -gspecify on a chain of cells must change each node
# at the time the Liberty file gives.
#
#   tclsh characterization/specify.tcl -verilog MODELS.v -lib LIB -out REPORT
#       writes REPORT, exits 1 when a stage misses (2 on a usage error)
#   gcg::spec::check MODELS LIB WORK    -> dict of the findings (see report)
#
# The chain: one stage per timing group of the Liberty file (every cell
# with an arc: inv_1, buf_2, nand2_1 A and B, nor2_1 A and B, and
# xor2_1/xnor2_1 A and B under each side state of their `when` groups).
# Each stage's related pin is driven by the previous stage's output, its
# other inputs are tied to the first values (binary counting order) that
# make the group's `when` true and let the related pin switch the output.
# The testbench (run folder build/run/specify/<report name>/) holds the
# chain input low, raises it, lowers it, and prints every change of every
# node; the expected delay of a stage is the Liberty cell_rise (output
# rises) or cell_fall (output falls) of its group at the middle input
# transition and middle load of the table (entry (n-1)/2 of index_1 and
# index_2, no interpolation -- the entry characterization/mkverilog.tcl
# writes into the specify block).  A stage edge passes when the simulated
# delay is within one time unit of the models' `timescale precision.
#
# State-dependent paths: iverilog must take the path whose `if` condition
# holds.  For every conditional arc and output edge (xor2 A->X rise, under
# !B and under B) the report says "honoured" when each state's stage shows
# its own condition's delay and those delays differ (no path taken
# regardless of the state gives them all), "not honoured" when a state
# shows another condition's delay (a finding; the result fails),
# "indistinct" when the states' delays are equal within the tolerance (the
# conditions cannot be told apart there: a finding, not a pass of them).
#
# Numbered errors (bad input): GCG-SPEC-001 usage, 002 a file that cannot
# be read, 003 iverilog or vvp missing, 004 no or mixed `timescale in the
# models, 005 a time unit that is not understood, 006 a Liberty arc no side
# state enables, 007 no timing arc in the Liberty file, 008 the Liberty
# file cannot be parsed, 009 an arc without a function or a delay table,
# 010 iverilog cannot compile the models, 011 vvp failed, 012 the
# testbench printed nothing.
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval gcg::spec {}

# fs TEXT -- a Verilog/Liberty time unit ("1ns", "10 ps") in femtoseconds
proc gcg::spec::fs {text} {
    set exp [dict create s 15 ms 12 us 9 ns 6 ps 3 fs 0]
    if {![regexp {^\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*$} $text -> n u]} {
        return -code error "GCG-SPEC-005 time unit '$text' is not one of 1, 10, 100 s/ms/us/ns/ps/fs"
    }
    return [expr {$n * 10 ** [dict get $exp $u]}]
}

# timescale FILE -- {unit precision precision-text} of the `timescale of
# a Verilog file (every directive the same)
proc gcg::spec::timescale {file} {
    set text [gcg::readfile $file]
    set found [regexp -all -inline {`timescale\s+([0-9]+\s*[a-z]+)\s*/\s*([0-9]+\s*[a-z]+)} $text]
    if {[llength $found] == 0} {
        return -code error "GCG-SPEC-004 $file has no `timescale directive: its delays have no unit"
    }
    set ts {}
    foreach {- u p} $found {
        set t [list [fs $u] [fs $p] [string map {" " ""} $p]]
        if {$ts ne {} && $t ne $ts} {
            return -code error "GCG-SPEC-004 $file has more than one `timescale ([lindex $ts 2], [lindex $t 2])"
        }
        set ts $t
    }
    return $ts
}

# midpoint TABLE -- {slew load value} at entry (n-1)/2 of both indices
proc gcg::spec::midpoint {tab} {
    set i [expr {([llength [dict get $tab index_1]] - 1) / 2}]
    set j [expr {([llength [dict get $tab index_2]] - 1) / 2}]
    return [list [lindex [dict get $tab index_1] $i] [lindex [dict get $tab index_2] $j] \
                 [lindex [dict get $tab values] $i $j]]
}

# stages TREE -- the chain: a list of dicts
#   {cell out in when side {pin value ..} func TREE rise NS fall NS slew load}
# one per timing group of every output pin, in the order of the file
proc gcg::spec::stages {tree} {
    set out {}
    foreach cname [gcg::lib::cells $tree] {
        set c [gcg::lib::cell $tree $cname]
        set ins {}
        set outs {}
        foreach p [gcg::lib::kids $c pin] {
            set n [lindex [dict get $p args] 0]
            switch -- [gcg::lib::attr $p direction] {
                input  { lappend ins $n }
                output { lappend outs $n }
            }
        }
        foreach o $outs {
            set pin [gcg::lib::pin $c $o]
            set timings [gcg::lib::kids $pin timing]
            if {[llength $timings] == 0} continue
            set func [gcg::char::fparse [gcg::lib::attr $pin function]]
            foreach t $timings {
                # a register's clock-to-Q arc is not a chain stage (regstages)
                if {![catch {gcg::lib::attr $t timing_type} type] && $type ne "combinational"} continue
                set i [gcg::lib::attr $t related_pin]
                if {$i ni $ins} {
                    return -code error "GCG-SPEC-006 $cname: the arc $i -> $o names no input pin $i"
                }
                set w [gcg::lib::when $t]
                set others [lsearch -all -inline -exact -not $ins $i]
                set side ""
                set found 0
                foreach v [gcg::char::vectors $others] {
                    if {$w ne ""} {
                        if {[catch {gcg::char::feval [gcg::char::fparse $w] $v} on]} {
                            return -code error "GCG-SPEC-006 $cname: the condition '$w' of $i -> $o is not a function of the other inputs ($on)"
                        }
                        if {!$on} continue
                    }
                    set f0 [gcg::char::feval $func [dict merge $v [list $i 0]]]
                    set f1 [gcg::char::feval $func [dict merge $v [list $i 1]]]
                    if {$f0 != $f1} { set side $v; set found 1; break }
                }
                if {!$found} {
                    set under [expr {$w eq "" ? "" : " under '$w'"}]
                    return -code error "GCG-SPEC-006 $cname: no state of the other inputs$under lets $i switch $o"
                }
                lassign [midpoint [gcg::lib::table $c $o $i cell_rise $w]] slew load rise
                lassign [midpoint [gcg::lib::table $c $o $i cell_fall $w]] - - fall
                lappend out [dict create cell $cname out $o in $i when $w side $side func $func \
                                 rise $rise fall $fall slew $slew load $load]
            }
        }
    }
    return $out
}

# regstages TREE -- the clock-to-Q arcs of the registers: a list of dicts
#   {cell out clk data rise NS fall NS slew load}
# one per rising_edge timing group (the cell's ff gives the data pin)
proc gcg::spec::regstages {tree} {
    set out {}
    foreach cname [gcg::lib::cells $tree] {
        set c [gcg::lib::cell $tree $cname]
        set ff [lindex [gcg::lib::kids $c ff] 0]
        foreach p [gcg::lib::kids $c pin] {
            set o [lindex [dict get $p args] 0]
            foreach t [gcg::lib::kids $p timing] {
                if {[catch {gcg::lib::attr $t timing_type} type] || $type ne "rising_edge"} continue
                if {$ff eq ""} {
                    return -code error "GCG-SPEC-009 $cname: a rising_edge arc to $o but no ff group"
                }
                set clk [gcg::lib::attr $t related_pin]
                lassign [midpoint [gcg::lib::table $c $o $clk cell_rise]] slew load rise
                lassign [midpoint [gcg::lib::table $c $o $clk cell_fall]] - - fall
                lappend out [dict create cell $cname out $o clk $clk data [gcg::lib::attr $ff next_state] \
                                 rise $rise fall $fall slew $slew load $load]
            }
        }
    }
    return $out
}

# regbench REGS PREC SETTLE -- one instance per register arc, all driven
# alike: D low, a CLK rise that loads the 0, D high, a CLK rise (the
# output rises), D low, a CLK rise (it falls); every D change SETTLE units
# away from every CLK edge (outside any setup or hold window); prints each
# CLK rise and each output change
proc gcg::spec::regbench {regs prec settle} {
    set s "// written by characterization/specify.tcl: the registers' clock-to-Q arcs\n"
    append s "`timescale $prec / $prec\nmodule gcg_specify_reg_tb;\n    reg ck, d;\n"
    set k 0
    foreach r $regs {
        incr k
        append s "    wire q$k;\n"
        append s "    [dict get $r cell] r$k (.[dict get $r clk](ck), .[dict get $r data](d), .[dict get $r out](q$k));  // [dict get $r cell] [dict get $r clk]->[dict get $r out]\n"
        append s "    always @(q$k) \$display(\"GCGRQ $k %0t %b\", \$time, q$k);\n"
    }
    append s "    always @(posedge ck) \$display(\"GCGRC %0t\", \$time);\n"
    append s "    initial begin\n        ck = 1'b0; d = 1'b0;\n"
    foreach step {{ck 1} {ck 0} {d 1} {ck 1} {ck 0} {d 0} {ck 1}} {
        lassign $step n v
        append s "        #$settle $n = 1'b$v;\n"
    }
    append s "        #$settle \$finish;\n    end\nendmodule\n"
    return $s
}

# regcheck REGS MODELS WORK PREC SCALE SETTLE TOL -- {lines faults}: the
# register bench simulated; per arc a line for the rise and the fall
proc gcg::spec::regcheck {regs models work prec scale settle tol first} {
    set tb [gcg::writefile [file join $work reg_tb.v] [regbench $regs $prec $settle]]
    set vvp [file join $work reg.vvp]
    if {[catch {exec iverilog -gspecify -o $vvp $models $tb 2>@1} msg]} {
        return -code error "GCG-SPEC-010 iverilog -gspecify cannot compile $models with the register bench: $msg"
    }
    if {[catch {exec vvp -n $vvp 2>@1} out]} {
        return -code error "GCG-SPEC-011 vvp failed on the register bench: $out"
    }
    gcg::writefile [file join $work reg_vvp.log] $out
    set edges {}
    set q [dict create]
    foreach line [split $out \n] {
        if {[regexp {^GCGRC (\d+)$} $line -> t]} { lappend edges $t }
        if {[regexp {^GCGRQ (\d+) (\d+) (\S+)$} $line -> k t v]} { dict lappend q $k [list $t $v] }
    }
    set lines {}
    set faults {}
    if {[llength $edges] != 3} {
        return -code error "GCG-SPEC-012 the register bench printed [llength $edges] CLK rises, not 3 ([file join $work reg_vvp.log])"
    }
    set k 0
    foreach r $regs {
        incr k
        set label "[dict get $r cell] [dict get $r clk]->[dict get $r out] (rising_edge)"
        set ev [expr {[dict exists $q $k] ? [dict get $q $k] : {}}]
        foreach edge {rise fall} e0 [lrange $edges 1 2] want {1 0} {
            set lib_ns [dict get $r $edge]
            set line [dict create stage [expr {$first + $k - 1}] label $label edge $edge liberty $lib_ns \
                          measured "" status miss note ""]
            set in {}
            foreach e $ev {
                if {[lindex $e 0] >= $e0 && [lindex $e 0] < $e0 + $settle} { lappend in $e }
            }
            if {[llength $in] == 1 && [lindex $in 0 1] eq $want} {
                set d [expr {[lindex $in 0 0] - $e0}]
                set digits [expr {max(0, int(round(log10($scale))))}]
                dict set line measured [format %.${digits}f [expr {$d / $scale}]]
                dict set line diff [format %+.6f [expr {($d - $lib_ns * $scale) / $scale}]]
                dict set line status [expr {abs($d - $lib_ns * $scale) <= $tol + 1e-9 ? "ok" : "miss"}]
            } else {
                set seen [join [lmap e $in {string cat "to [lindex $e 1] at [lindex $e 0]"}] {, }]
                lappend faults "[dict get $r cell] [dict get $r out] changes [llength $in] time(s) after the CLK rise at $e0 ($seen, in units of $prec), expected once to $want"
                dict set line note "no single change to measure"
            }
            lappend lines $line
        }
    }
    return [list $lines $faults]
}

# label STAGE -- "cell in->out (side)" for the report
proc gcg::spec::label {st} {
    set s "[dict get $st cell] [dict get $st in]->[dict get $st out]"
    set side [dict get $st side]
    if {[dict get $st when] ne ""} { append s " when [dict get $st when]" }
    if {$side ne ""} {
        append s " ([join [lmap {p v} $side {string cat $p=$v}] ,])"
    }
    return $s
}

# testbench STAGES PREC SETTLE -- the chain and its stimulus; node k is the
# output of stage k, node 0 the chain input; SETTLE in units of PREC
proc gcg::spec::testbench {stages prec settle} {
    set n [llength $stages]
    set s "// written by characterization/specify.tcl: a chain through every Liberty arc\n"
    append s "`timescale $prec / $prec\nmodule gcg_specify_tb;\n    reg n0;\n"
    for {set k 1} {$k <= $n} {incr k} { append s "    wire n$k;\n" }
    set k 0
    foreach st $stages {
        set conn [list ".[dict get $st out](n[expr {$k + 1}])" ".[dict get $st in](n$k)"]
        foreach {p v} [dict get $st side] { lappend conn ".$p\(1'b$v)" }
        append s "    [dict get $st cell] s[expr {$k + 1}] ([join $conn {, }]);  // [label $st]\n"
        incr k
    }
    for {set k 0} {$k <= $n} {incr k} {
        append s "    always @(n$k) \$display(\"GCGEV $k %0t %b\", \$time, n$k);\n"
    }
    # the levels of every node just before the first edge
    set fmt {}; set nodes {}
    for {set k 0} {$k <= $n} {incr k} { lappend fmt %b; lappend nodes n$k }
    set lv [join $fmt " "]
    set nodes [join $nodes ", "]
    append s "    initial begin\n        n0 = 1'b0;\n        #[expr {$settle - 1}] \$display(\"GCGLV $lv\", $nodes);\n"
    append s "        #1 n0 = 1'b1;\n"
    append s "        #$settle n0 = 1'b0;\n        #$settle \$finish;\n    end\nendmodule\n"
    return $s
}

# simulate MODELS TB WORK -- dict node -> {{time value} ..} of the changes
# the testbench printed; also {compile text} under the key "iverilog"
proc gcg::spec::simulate {models tb work} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            return -code error "GCG-SPEC-003 $tool is not on the PATH"
        }
    }
    set vvp [file join $work chain.vvp]
    file delete -force $vvp
    if {[catch {exec iverilog -gspecify -o $vvp $models $tb 2>@1} msg]} {
        return -code error "GCG-SPEC-010 iverilog -gspecify cannot compile $models with the chain: $msg"
    }
    gcg::writefile [file join $work iverilog.log] $msg
    if {[catch {exec vvp -n $vvp 2>@1} out]} {
        return -code error "GCG-SPEC-011 vvp failed: $out"
    }
    gcg::writefile [file join $work vvp.log] $out
    set ev [dict create]
    set levels {}
    foreach line [split $out \n] {
        if {[regexp {^GCGEV (\d+) (\d+) (\S+)$} $line -> k t v]} {
            dict lappend ev $k [list $t $v]
        }
        regexp {^GCGLV (.*)$} $line -> levels
    }
    if {[dict size $ev] == 0 || $levels eq {}} {
        return -code error "GCG-SPEC-012 the testbench printed no node change or no levels ([file join $work vvp.log])"
    }
    return [dict create events $ev levels $levels iverilog [string trim $msg]]
}

# check MODELS LIB WORK -- dict:
#   timescale, tolerance (ns), simulator, stages {..}, lines {..} (one per
#   stage edge: {stage k label L edge rise|fall liberty NS measured NS|""
#   status ok|miss note ..}), faults {..}, cond {..} (one per conditional
#   arc and output edge: {cell in out edge verdict states})
proc gcg::spec::check {models lib work} {
    foreach f [list $models $lib] {
        if {![file isfile $f] || ![file readable $f]} {
            return -code error "GCG-SPEC-002 cannot read '$f'"
        }
    }
    lassign [timescale $models] - precfs prec
    if {[catch {gcg::lib::readlib $lib} tree]} {
        return -code error "GCG-SPEC-008 $lib: $tree"
    }
    if {[catch {gcg::lib::attr $tree time_unit} tu]} {
        return -code error "GCG-SPEC-005 $lib has no time_unit: its delays have no unit"
    }
    # Liberty values to precision units
    set scale [expr {double([fs $tu]) / $precfs}]
    if {[catch {stages $tree} stages]} {
        if {[string match GCG-SPEC-* $stages]} { return -code error $stages }
        return -code error "GCG-SPEC-009 $lib: a timing arc the chain cannot use: $stages"
    }
    set regs [regstages $tree]
    if {[llength $stages] == 0 && [llength $regs] == 0} {
        return -code error "GCG-SPEC-007 $lib has no timing arc: nothing to simulate"
    }
    # each input edge is followed by SETTLE: four times the slowest
    # possible chain, plus 1 ns
    set sum 0.0
    foreach st [concat $stages $regs] { set sum [expr {$sum + max([dict get $st rise], [dict get $st fall])}] }
    set settle [expr {int(ceil(4.0 * $sum * $scale + 1e6 / double($precfs)))}]
    file mkdir $work
    set tb [gcg::writefile [file join $work chain_tb.v] [testbench $stages $prec $settle]]
    set sim [simulate $models $tb $work]
    set ev [dict get $sim events]
    set n [llength $stages]

    # the level of every node with the chain input at 0 and at 1
    set level [dict create 0 [dict create 0 0] 1 [dict create 0 1]]
    foreach x {0 1} {
        set v $x
        set k 0
        foreach st $stages {
            incr k
            set v [gcg::char::feval [dict get $st func] [dict merge [dict get $st side] [list [dict get $st in] $v]]]
            dict set level $x $k $v
        }
    }

    set faults {}
    # settled before the first edge, at the levels of the chain input 0
    set levels [dict get $sim levels]
    for {set k 0} {$k <= $n} {incr k} {
        set before [lindex $levels $k]
        if {$before ne [dict get $level 0 $k]} {
            lappend faults "node $k is '$before' before the first edge, the Liberty functions give [dict get $level 0 $k]"
        }
    }
    # the change of every node after each edge of the chain input
    set at [dict create]
    foreach {x t0} [list 1 $settle 0 [expr {2 * $settle}]] {
        for {set k 0} {$k <= $n} {incr k} {
            set in {}
            if {[dict exists $ev $k]} {
                foreach e [dict get $ev $k] {
                    lassign $e t v
                    if {$t >= $t0 && $t < $t0 + $settle} { lappend in $e }
                }
            }
            set want [dict get $level $x $k]
            if {[llength $in] == 1 && [lindex $in 0 1] eq $want} {
                dict set at $x $k [lindex $in 0 0]
            } else {
                set seen [join [lmap e $in {string cat "to [lindex $e 1] at [lindex $e 0]"}] {, }]
                if {$seen ne ""} { set seen " ($seen, in units of $prec)" }
                lappend faults "node $k changes [llength $in] time(s) after the chain input goes to $x$seen, expected once to $want"
            }
        }
    }

    # stage edges
    set tol 1.0
    set digits [expr {max(0, int(round(log10(1e6 / double($precfs)))))}]
    set lines {}
    set k 0
    foreach st $stages {
        incr k
        # the rising output edge first
        set xs [expr {[dict get $level 1 $k] ? {1 0} : {0 1}}]
        foreach x $xs {
            set out [dict get $level $x $k]
            set edge [expr {$out ? "rise" : "fall"}]
            set lib_ns [dict get $st $edge]
            set want [expr {$lib_ns * $scale}]
            set line [dict create stage $k label [label $st] edge $edge liberty $lib_ns measured "" status miss note ""]
            if {[dict exists $at $x $k] && [dict exists $at $x [expr {$k - 1}]]} {
                set d [expr {[dict get $at $x $k] - [dict get $at $x [expr {$k - 1}]]}]
                dict set line measured [format %.${digits}f [expr {$d / $scale}]]
                dict set line diff [format %+.6f [expr {($d - $want) / $scale}]]
                set ok [expr {abs($d - $want) <= $tol + 1e-9}]
                dict set line status [expr {$ok ? "ok" : "miss"}]
                if {[dict get $st when] ne ""} {
                    # the other conditions of this arc
                    set alts {}
                    foreach o $stages {
                        if {[dict get $o cell] eq [dict get $st cell] && [dict get $o in] eq [dict get $st in]
                            && [dict get $o out] eq [dict get $st out] && [dict get $o when] ne [dict get $st when]} {
                            lappend alts [dict get $o when] [expr {[dict get $o $edge] * $scale}]
                        }
                    }
                    set same {}; set took {}
                    foreach {w a} $alts {
                        if {abs($a - $want) <= $tol + 1e-9} { lappend same $w }
                        if {abs($d - $a) <= $tol + 1e-9} { lappend took $w }
                    }
                    if {$ok && $same eq {}} {
                        dict set line note "the delay of its own condition"
                    } elseif {$ok} {
                        dict set line note "indistinct: when [join $same ,] has the same delay"
                    } elseif {$took ne {}} {
                        dict set line note "the delay of when [join $took ,]"
                    }
                }
            } else {
                dict set line note "no single change to measure"
            }
            lappend lines $line
        }
    }
    # state dependence, per arc and output edge: iverilog honours the
    # conditions when every state's delay is its own condition's and the
    # states' delays differ (no single path delay gives them all); it does
    # not when a state shows another condition's delay
    set groups [dict create]
    foreach l $lines {
        set st [lindex $stages [dict get $l stage]-1]
        if {[dict get $st when] eq ""} continue
        dict lappend groups [list [dict get $st cell] [dict get $st in] [dict get $st out] [dict get $l edge]] \
            [list [dict get $st when] [dict get $l liberty] [dict get $l measured] [dict get $l status] [dict get $l note]]
    }
    set cond {}
    dict for {key states} $groups {
        lassign $key cell in out edge
        set vals [lsort -real -unique [lmap s $states {expr {round([lindex $s 1] * $scale)}}]]
        set ok [expr {[llength [lsearch -all -exact -not [lmap s $states {lindex $s 3}] ok]] == 0}]
        set other [llength [lsearch -all -glob [lmap s $states {lindex $s 4}] "the delay of when *"]]
        if {$other > 0} {
            set verdict "not honoured"
        } elseif {$ok && [llength $vals] > 1} {
            set verdict honoured
        } elseif {$ok} {
            set verdict indistinct
        } else {
            set verdict "delay missed"
        }
        lappend cond [dict create cell $cell in $in out $out edge $edge verdict $verdict \
                          states [lmap s $states {list [lindex $s 0] [lindex $s 1] [lindex $s 2]}]]
    }
    # the registers' clock-to-Q arcs, numbered after the chain's stages
    if {[llength $regs] > 0} {
        lassign [regcheck $regs $models $work $prec $scale $settle $tol [expr {[llength $stages] + 1}]] rl rf
        lappend lines {*}$rl
        lappend faults {*}$rf
    }
    set ver [lindex [split [exec iverilog -V 2>@1] \n] 0]
    return [dict create timescale $prec tolerance [expr {1.0 / $scale}] digits $digits \
                settle [expr {$settle / $scale}] simulator $ver compile [dict get $sim iverilog] \
                stages $stages regs $regs lines $lines faults $faults cond $cond]
}

# pass R -- every stage edge within the tolerance, no fault
proc gcg::spec::pass {r} {
    if {[llength [dict get $r faults]] > 0 || [llength [dict get $r lines]] == 0} { return 0 }
    foreach l [dict get $r lines] {
        if {[dict get $l status] ne "ok"} { return 0 }
    }
    foreach c [dict get $r cond] {
        if {[dict get $c verdict] ne "honoured" && [dict get $c verdict] ne "indistinct"} { return 0 }
    }
    return 1
}

# misses R -- labels "stage K LABEL EDGE" of the stage edges that missed
proc gcg::spec::misses {r} {
    set out {}
    foreach l [dict get $r lines] {
        if {[dict get $l status] ne "ok"} {
            lappend out "stage [dict get $l stage] [dict get $l label] [dict get $l edge]"
        }
    }
    return $out
}

proc gcg::spec::report {models lib out} {
    set work [gcg::build run specify [file rootname [file tail $out]]]
    set r [check $models $lib $work]
    set d [dict get $r digits]
    set t "specify: iverilog -gspecify on a chain of every Liberty arc; delays vs Liberty cell_rise/cell_fall at the middle slew and load\n"
    append t "models [file normalize $models]\nliberty [file normalize $lib]\nwork $work\n"
    append t "simulator [dict get $r simulator]\n"
    foreach l [split [dict get $r compile] \n] {
        if {[string trim $l] ne ""} { append t "iverilog_says $l\n" }
    }
    append t "timescale_precision [dict get $r timescale]\n"
    append t [format "tolerance %.${d}f ns\n" [dict get $r tolerance]]
    set st0 [lindex [dict get $r stages] 0]
    append t "table_entry slew [dict get $st0 slew] ns load [dict get $st0 load] pF\n"
    append t "stages [expr {[llength [dict get $r stages]] + [llength [dict get $r regs]]}]\n"
    foreach l [dict get $r lines] {
        set m [dict get $l measured]
        if {$m eq ""} { set m - }
        set diff ""
        if {[dict exists $l diff]} { set diff " diff [dict get $l diff]" }
        set note ""
        if {[dict get $l note] ne ""} { set note " ([dict get $l note])" }
        append t [format "stage %2d %-4s %-48s liberty %.6f measured %s%s ns %s%s\n" \
                      [dict get $l stage] [dict get $l edge] [dict get $l label] [dict get $l liberty] \
                      $m $diff [dict get $l status] $note]
    }
    foreach f [dict get $r faults] { append t "fault $f\n" }
    set count [dict create honoured 0 {not honoured} 0 indistinct 0 {delay missed} 0]
    foreach c [dict get $r cond] {
        set st [lmap x [dict get $c states] {
            lassign $x w lib m
            if {$m eq ""} { set m - }
            string cat "when $w liberty [format %.6f $lib] measured $m"
        }]
        append t "state_dependent [dict get $c cell] [dict get $c in]->[dict get $c out] [dict get $c edge]: [join $st {; }] -> [dict get $c verdict]\n"
        dict incr count [dict get $c verdict]
    }
    append t "state_dependent_edges [llength [dict get $r cond]] honoured [dict get $count honoured] not_honoured [dict get $count {not honoured}] indistinct [dict get $count indistinct] missed [dict get $count {delay missed}]\n"
    if {[dict get $count {not honoured}] > 0} {
        append t "finding iverilog did not take the path of the true if-condition on [dict get $count {not honoured}] arc edge(s) (state_dependent lines above)\n"
    }
    if {[dict get $count indistinct] > 0} {
        append t "finding [dict get $count indistinct] state-dependent arc edge(s) have the same delay in every state: their conditions are not tested\n"
    }
    set miss [misses $r]
    foreach m $miss { append t "miss $m\n" }
    append t "misses [llength $miss]\n"
    append t "result [expr {[pass $r] ? {pass} : {fail}}]\n"
    gcg::writefile $out $t
    return $r
}

if {[info exists argv0] && [file tail $argv0] eq "specify.tcl"} {
    set usage "GCG-SPEC-001 usage: tclsh characterization/specify.tcl -verilog MODELS.v -lib LIB -out REPORT"
    set opts [dict create -verilog "" -lib "" -out ""]
    if {[llength $argv] % 2 != 0} {
        puts stderr $usage
        exit 2
    }
    foreach {k v} $argv {
        if {![dict exists $opts $k] || $v eq ""} {
            puts stderr $usage
            exit 2
        }
        dict set opts $k $v
    }
    foreach k {-verilog -lib -out} {
        if {[dict get $opts $k] eq ""} {
            puts stderr $usage
            exit 2
        }
    }
    if {[catch {gcg::spec::report [dict get $opts -verilog] [dict get $opts -lib] [dict get $opts -out]} r]} {
        puts stderr $r
        exit 1
    }
    puts -nonewline [gcg::readfile [dict get $opts -out]]
    exit [expr {[gcg::spec::pass $r] ? 0 : 1}]
}
