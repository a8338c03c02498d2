# sta.test -- OpenSTA reads the library's Liberty file and reports a timed
# path through inv_1 whose arrival is the sum of the Liberty delays
# (issue 2, item 4f).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path characterization sta.tcl]

set L     [gcg::rule library name]
set INV   ${L}__inv_1
set LIBF  [gcg::build lib [gcg::char::libname].lib]
set CHAIN [gcg::path tests cases char inv_chain.v]
file mkdir [gcg::test::out sta]

lassign [gcg::test::make lib] code out
if {$code} { puts stderr "make lib failed: $out" }

# the arrival at out of the chain in -> u1 -> u2 -> u3 -> out, computed
# here from the Liberty tables: the input at the middle slew, each inverter
# loaded by the next one's pin A, the last by the middle load
proc liberty_arrival {lib edge} {
    global INV
    set c [gcg::lib::cell [gcg::lib::readlib $lib] $INV]
    set capA [gcg::lib::attr [gcg::lib::pin $c A] capacitance]
    set slew [gcg::char::middle [gcg::char::conf slews]]
    set loads [list $capA $capA [gcg::char::middle [gcg::char::conf loads]]]
    set t 0.0
    foreach load $loads {
        # an inverter: the output edge is the opposite of the input edge
        set edge [expr {$edge eq "r" ? "f" : "r"}]
        set dk [expr {$edge eq "r" ? "cell_rise" : "cell_fall"}]
        set sk [expr {$edge eq "r" ? "rise_transition" : "fall_transition"}]
        set t [expr {$t + [gcg::lib::interp [gcg::lib::table $c Y A $dk] $slew $load]}]
        set slew [gcg::lib::interp [gcg::lib::table $c Y A $sk] $slew $load]
    }
    return $t
}

# arrival times of the rise and fall reports in OpenSTA's output
proc sta_arrivals {} {
    global INV
    set text [gcg::readfile [gcg::build run sta sta.out]]
    set r {}
    foreach part [lrange [split [string map [list "== " \x01] $text] \x01] 1 end] {
        regexp {([-0-9.]+)\s+data arrival time} $part -> a
        lappend r [string index $part 0] $a \
            [llength [regexp -all -inline "u\[123\]/Y \\($INV\\)" $part]]
    }
    return $r
}

test sta-1.1 {make sta: OpenSTA times the inv_1 chain, the report passes} -body {
    lassign [gcg::test::make sta] code out
    list $code [dict get [gcg::test::report [gcg::build signoff sta.rpt]] result]
} -result {0 pass}

test sta-1.1a {OpenSTA reads the Liberty file of every corner without a warning} -body {
    lmap c [gcg::rule library corners] { stareads [gcg::build lib [gcg::char::libname $c].lib] }
} -result [lmap c [gcg::rule library corners] { string cat "read [gcg::char::libname $c].lib: no warning" }]

test sta-1.1b {a Liberty copy whose table names an undefined template makes OpenSTA warn, and the read check fails} -body {
    set text [gcg::readfile $LIBF]
    set i [string first {rise_power ("power_template} $text]
    set f [gcg::test::out sta badtemplate.lib]
    gcg::writefile $f [string replace $text $i [expr {$i + [string length {rise_power ("power_template}] - 1}] {rise_power ("no_template}]
    set code [catch {stareads $f} msg]
    list $code [regexp -nocase {^GCG-STA-020 .*warning.*no_template} $msg]
} -result {1 1}

test sta-1.1c {the STA agreement gate: a stage delay, slew or arrival 0.49 ps off passes, 0.51 ps off fails, early and late} -body {
    set tol [gcg::char::conf tolerance time]
    set want {{u1 C r 0.100000 0.050000 0.01 0.2} {u2 C f 0.080000 0.040000 0.01 0.05}}
    set r {}
    foreach f {0.98 1.02 -0.98 -1.02} {
        set d [expr {$f * $tol}]
        set row {}
        # the first stage's delay, its slew, and the arrival
        set got [list [list u1 C r [expr {0.1 + $d}] 0.05] {u2 C f 0.08 0.04}]
        lappend row [llength [lindex [gcg::char::stacompare r out $got [expr {0.18 + $d}] $want $tol] 1]]
        set got [list [list u1 C r 0.1 [expr {0.05 + $d}]] {u2 C f 0.08 0.04}]
        lappend row [llength [lindex [gcg::char::stacompare r out $got 0.18 $want $tol] 1]]
        set got {{u1 C r 0.1 0.05} {u2 C f 0.08 0.04}}
        lappend row [llength [lindex [gcg::char::stacompare r out $got [expr {0.18 + $d}] $want $tol] 1]]
        lappend r $row
    }
    set r
} -result {{0 0 0} {2 1 1} {0 0 0} {2 1 1}}

test sta-1.2 {the arrival through three inv_1 is the sum of the Liberty delays (both edges)} -body {
    stacheck $LIBF $CHAIN inv_chain
    set tol [gcg::char::conf tolerance time]
    set r {}
    foreach {e a n} [sta_arrivals] {
        set want [liberty_arrival $LIBF [expr {$e eq "r" ? "r" : "f"}]]
        lappend r $e $n [expr {abs($a - $want) <= $tol}] [expr {$a > 0}]
    }
    set r
} -result {r 3 1 1 f 3 1 1}

test sta-1.3 {OpenSTA follows the tables: delays halved in a copy halve the arrival} -body {
    set text [gcg::readfile $LIBF]
    set out {}
    set inval 0
    # every value of every cell_rise/cell_fall table halved
    foreach line [split $text \n] {
        if {[regexp {^\s*(cell_rise|cell_fall) \(} $line]} { set inval 1 }
        if {$inval && [regexp {^(\s*)(values \(|)(".*)$} $line -> ind head rest]
            && ($head ne "" || [string index [string trim $line] 0] eq "\"")} {
            set rest [regsub -all {[0-9]+\.[0-9]+} $rest {[format %.6f [expr {\0 / 2.0}]]}]
            set line "$ind$head[subst -nobackslashes -novariables $rest]"
            if {[string match *)\; $line]} { set inval 0 }
        }
        lappend out $line
    }
    set f [gcg::test::out sta halved.lib]
    gcg::writefile $f [join $out \n]
    stacheck $LIBF $CHAIN inv_chain
    set full [dict get [sta_arrivals] r]
    stacheck $f $CHAIN inv_chain
    set half [dict get [sta_arrivals] r]
    expr {abs($half - $full / 2.0) <= [gcg::char::conf tolerance time]}
} -result 1

test sta-1.4 {a netlist with a cell the Liberty file lacks, or no timed path, is a numbered error} -body {
    set f [gcg::test::out sta unknown.v]
    gcg::writefile $f [string map [list $INV ${L}__nosuch_1] [gcg::readfile $CHAIN]]
    catch {stacheck $LIBF $f inv_chain} msg
    set r [lindex $msg 0]
    # the output driven by no cell: OpenSTA finds no path from the input
    set f [gcg::test::out sta nopath.v]
    gcg::writefile $f "module nopath (in, out);\n    input in;\n    output out;\n    wire n1;\n    $INV u1 (.A(in), .Y(n1));\nendmodule\n"
    catch {stacheck $LIBF $f nopath} msg
    lappend r [lindex $msg 0]
} -result {GCG-STA-008 GCG-STA-011}

test sta-1.5 {stacheck checks its arguments} -body {
    set r {}
    catch {stacheck $LIBF $CHAIN} msg;                     lappend r [lindex $msg 0]
    catch {stacheck /nonexistent.lib $CHAIN inv_chain} msg; lappend r [lindex $msg 0]
    catch {stacheck $LIBF $CHAIN no_such_top} msg;          lappend r [lindex $msg 0]
    set r
} -result {GCG-STA-001 GCG-STA-002 GCG-STA-003}

# ---------------------------------------------------------------------------
# The register (issue 7): OpenSTA times dfxtp_1 from the tables
set DFF   ${L}__dfxtp_1
set DPATH [gcg::path tests cases char dff_path.v]

# sta_dff LIB SLEW LOAD -- OpenSTA on dff_path, the clock's and d's
# transitions SLEW and LOAD on q: {setup-rise setup-fall hold-rise
# hold-fall clkq-rise clkq-fall} as OpenSTA reports them: the library
# setup time (a reduction of the required time, so -S), the library hold
# time (H), the r1/Q delay of each Q edge
proc sta_dff {lib slew load} {
    set dir [gcg::test::out sta]
    set s "read_liberty {$lib}\nread_verilog {$::DPATH}\nlink_design dff_path\n"
    append s "create_clock -name c -period 10 \[get_ports clk\]\nset_clock_transition $slew \[get_clocks c\]\n"
    append s "set_input_delay 1 -clock c \[get_ports d\]\nset_output_delay 0 -clock c \[get_ports q\]\n"
    append s "set_input_transition $slew \[get_ports d\]\nset_load $load \[get_ports q\]\n"
    foreach {m e} {max rise max fall min rise min fall} {
        append s "puts \"== $m $e\"\nreport_checks -path_delay $m -${e}_to \[get_pins r1/D\] -digits 6\n"
    }
    foreach e {rise fall} {
        append s "puts \"== q $e\"\nreport_checks -from \[get_pins r1/CLK\] -${e}_to \[get_ports q\] -digits 6\n"
    }
    append s "exit\n"
    set f [gcg::writefile [file join $dir dff.tcl] $s]
    set text [exec sta -no_init -no_splash -exit $f 2>@1]
    gcg::writefile [file join $dir dff.out] $text
    set out {}
    foreach part [lrange [split [string map [list "== " \x01] $text] \x01] 1 end] {
        set v none
        if {[regexp {^max} $part]} {
            if {[regexp -line {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+library setup time} $part -> x]} { set v [expr {-$x}] }
        } elseif {[regexp {^min} $part]} {
            regexp -line {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+library hold time} $part -> v
        } else {
            regexp -line {^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+[v^] r1/Q } $part -> v
        }
        lappend out $v
    }
    return $out
}

test sta-2.1 {OpenSTA reads the register's constraint and clock-to-Q tables: setup, hold and clock-to-Q as the tables give them} -body {
    set slew 0.0586
    set load 0.0084
    set got [sta_dff $LIBF $slew $load]
    set c [gcg::lib::cell [gcg::lib::readlib $LIBF] $DFF]
    set want {}
    foreach t [gcg::lib::kids [gcg::lib::pin $c D] timing] {
        foreach e {rise fall} {
            lappend want [gcg::lib::interp [gcg::lib::gtable $t ${e}_constraint] $slew $slew]
        }
    }
    lappend want [gcg::lib::interp [gcg::lib::table $c Q CLK cell_rise] $slew $load] \
                 [gcg::lib::interp [gcg::lib::table $c Q CLK cell_fall] $slew $load]
    set bad {}
    foreach g $got w $want k {setup-rise setup-fall hold-rise hold-fall clkq-rise clkq-fall} {
        if {$g eq "none" || abs($g - $w) > [gcg::char::conf tolerance time]} { lappend bad "$k: OpenSTA $g, tables [format %.6f $w]" }
    }
    list [llength $got] $bad
} -result {6 {}}

cleanupTests
