# equiv.test -- the routed netlist proved equal to the RTL (issue 6, item
# 4): block/equiv.tcl reads block/gcg_logic.v as gold and the flow's routed
# netlist with the library's Verilog models as gate, and yosys proves them
# equal (miter + SAT, equiv_make/simple/induct/status).  With the block LVS
# (layout = the flow's netlist) this closes layout = netlist = RTL.  The
# sign-off report is build/signoff/gcg_logic/block_equiv.rpt (make block_equiv).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path block flowcheck.tcl]

set top    gcg_logic
set rtl    [gcg::path block $top.v]
set res    [gcg::build block results sky130gcg $top base]
set final  [file join $res 6_final.v]
set pwrv   [gcg::build run $top block_lvs $top.pwr.v]
set models [gcg::build verilog [gcg::rule library name].v]
set script [gcg::path block equiv.tcl]
file mkdir [gcg::test::out equiv]

# run NETLIST NAME -- block/equiv.tcl on NETLIST, report
# build/tests/equiv/NAME.rpt: {exit-code output report-path}
proc run {netlist name {m ""}} {
    global rtl models script top
    if {$m eq ""} { set m $models }
    set rpt [gcg::test::out equiv $name.rpt]
    file delete -force $rpt
    lassign [gcg::test::run tclsh $script $rtl $netlist $m $top $rpt] code out
    return [list $code $out $rpt]
}

# values REPORT KEY -- every value of the lines KEY of a report
proc values {rpt key} {
    set out {}
    foreach line [split [gcg::readfile $rpt] \n] {
        if {[lindex $line 0] eq $key} { lappend out [lrange $line 1 end] }
    }
    return $out
}
proc value {rpt key} {
    set v [values $rpt $key]
    if {[llength $v] != 1} { return -code error "[llength $v] '$key' lines in $rpt" }
    return [lindex $v 0]
}

# the outputs of the RTL, read here from its declarations
proc rtl_outputs {} {
    global rtl
    set out {}
    regsub -all {//[^\n]*} [gcg::readfile $rtl] "" text
    foreach {- l} [regexp -all -inline {\moutput\s+([^;]*);} $text] {
        lappend out {*}[regexp -all -inline {\w+} $l]
    }
    return $out
}

# the first instance of CELL in a netlist text: {name {pin net ..}}
proc inst_of {text cell} {
    if {![regexp "\\m$cell\\s+(\\S+)\\s*\\((\[^;\]*)\\)\\s*;" $text -> name conns]} {
        return -code error "no $cell instance in the netlist"
    }
    set c [dict create]
    foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $conns] { dict set c $p $n }
    return [list $name $c]
}

# reconnect PIN of instance INST to NET in a netlist text (exactly one
# connection changes)
proc set_pin {text inst pin net} {
    regsub -all {[][{}()*+?.\\^$|]} $inst {\\&} qi
    set re "((?:^|\\s)$qi\\s*\\(\[^;\]*?\\.$pin\\s*\\()\\s*\[^)\\s\]*\\s*(\\))"
    set n [regsub $re $text "\\1$net\\2" new]
    if {$n != 1 || $new eq $text} {
        return -code error "pin $pin of $inst: $n connection(s) changed"
    }
    return $new
}

# write a damaged copy of a netlist
proc damaged {name text} {
    return [gcg::writefile [gcg::test::out equiv $name.v] $text]
}

test equiv-1.1 {the routed netlist 6_final.v is proved equal to the RTL: every output, SAT and equiv_status} -body {
    lassign [run $final final] code out rpt
    set v [gcg::test::run tclsh [gcg::path signoff verdict.tcl] $rpt]
    list $code [value $rpt sat] [value $rpt outputs] [value $rpt equiv_cells] [value $rpt proven] \
        [value $rpt unproven] [value $rpt instances] [value $rpt result] [lindex $v 0]
} -result [list 0 proven [llength [rtl_outputs]] [llength [rtl_outputs]] [llength [rtl_outputs]] 0 \
               [dict size [gcg::flowcheck::netlist_insts $final $top]] pass 0]

test equiv-1.2 {the LVS reference (power pins, taps, fill) is proved equal too: layout = netlist = RTL} -body {
    lassign [run $pwrv lvs_ref] code out rpt
    set insts [gcg::flowcheck::netlist_insts $pwrv $top]
    set phys 0
    dict for {n c} $insts { if {[string match *__tap* $c] || [string match *__fill_* $c]} { incr phys } }
    list $code [expr {$phys > 0}] [expr {[value $rpt physical] == $phys}] \
        [lsort [lmap p [values $rpt power_port] {lindex $p 0}]] [value $rpt sat] [value $rpt unproven] [value $rpt result]
} -result {0 1 1 {VDD VSS} proven 0 pass}

test equiv-1.3 {a swap that changes nothing (the two inputs of the nand2) still proves: the proof is functional} -body {
    set v [gcg::readfile $final]
    lassign [inst_of $v sky130_gcg_sc__nand2_1] nand c
    set v [set_pin $v $nand A [dict get $c B]]
    set v [set_pin $v $nand B [dict get $c A]]
    lassign [run [damaged nand_ab $v] nand_ab] code out rpt
    list [expr {[dict get $c A] ne [dict get $c B]}] [value $rpt sat] [value $rpt unproven] [value $rpt result]
} -result {1 proven 0 pass}

test equiv-1.4 {tap and fill instances added to the routed netlist are harmless} -body {
    set v [gcg::readfile $final]
    set n [regsub {(\n\s*)(sky130_gcg_sc__)} $v "\\1sky130_gcg_sc__tapvpwrvgnd_1 TAP_X ();\\1sky130_gcg_sc__fill_2 FILL_X ();\\1\\2" v]
    lassign [run [damaged with_taps $v] with_taps] code out rpt
    list $n [value $rpt physical] [value $rpt sat] [value $rpt result]
} -result {1 2 proven pass}

# ---- a damaged netlist fails -------------------------------------------

test equiv-2.1 {the inverter's input moved onto the nor2's input net and back: fails on the two outputs} -body {
    set v [gcg::readfile $final]
    lassign [inst_of $v sky130_gcg_sc__inv_1] inv ic
    lassign [inst_of $v sky130_gcg_sc__nor2_1] nor nc
    set v [set_pin $v $inv A [dict get $nc A]]
    set v [set_pin $v $nor A [dict get $ic A]]
    lassign [run [damaged swap_inv_nor $v] swap_inv_nor] code out rpt
    set verdict [gcg::test::run tclsh [gcg::path signoff verdict.tcl] $rpt]
    list [expr {[dict get $ic A] ne [dict get $nc A]}] $code [value $rpt sat] \
        [expr {[llength [value $rpt counterexample]] == 4}] \
        [lsort [lmap u [values $rpt unproven_cell] {lindex $u 0}]] [value $rpt result] [lindex $verdict 0]
} -result {1 0 failed 1 {r s} fail 1}

# equiv_status proves each output assuming the others' $equiv cells hold
# (yosys' equiv framework): the unproven cells locate the difference (t,
# computed from the xor2's output, is proved given p; p is not); the miter
# SAT proof is the complete one.
test equiv-2.2 {an xor2 input and a nand2 input exchanged: fails, located at the two gates' outputs} -body {
    set v [gcg::readfile $final]
    lassign [inst_of $v sky130_gcg_sc__xor2_1] xor xc
    lassign [inst_of $v sky130_gcg_sc__nand2_1] nand nc
    set v [set_pin $v $xor B [dict get $nc B]]
    set v [set_pin $v $nand B [dict get $xc B]]
    lassign [run [damaged swap_xor_nand $v] swap_xor_nand] code out rpt
    list [expr {[dict get $xc B] ne [dict get $nc B]}] [value $rpt sat] \
        [lsort [lmap u [values $rpt unproven_cell] {lindex $u 0}]] [value $rpt result]
} -result {1 failed {n p} fail}

test equiv-2.3 {the nand2 on its output net replaced by a nor2: fails on that output only} -body {
    set v [gcg::readfile $final]
    lassign [inst_of $v sky130_gcg_sc__nand2_1] nand nc
    set n [regsub "\\msky130_gcg_sc__nand2_1(\\s+[string map {$ \\$} $nand]\\M)" $v {sky130_gcg_sc__nor2_1\1} v]
    lassign [run [damaged nand_to_nor $v] nand_to_nor] code out rpt
    list $n [value $rpt sat] [value $rpt proven] [lsort [lmap u [values $rpt unproven_cell] {lindex $u 0}]] \
        [lindex [value $rpt differs] 0] [value $rpt result]
} -result [list 1 failed [expr {[llength [rtl_outputs]] - 1}] n n fail]

test equiv-2.4 {the tie-high output taken from the tie cell's LO pin: fails on hi} -body {
    set v [gcg::readfile $final]
    set n [regsub {\.HI\(\s*hi\s*\)} $v {.LO(hi)} v]
    lassign [run [damaged tie_lo $v] tie_lo] code out rpt
    list $n [value $rpt sat] [lsort [lmap u [values $rpt unproven_cell] {lindex $u 0}]] [value $rpt result]
} -result {1 failed hi fail}

test equiv-2.5 {a power port of the netlist that reaches logic is a fault, not a power port} -body {
    set v [gcg::readfile $pwrv]
    lassign [inst_of $v sky130_gcg_sc__nand2_1] nand nc
    set v [set_pin $v $nand B VDD]
    lassign [run [damaged pwr_logic $v] pwr_logic] code out rpt
    list [values $rpt fault] [lmap p [values $rpt power_port] {lindex $p 0}] [value $rpt sat] [value $rpt result]
} -result {{{port VDD (inout) of the netlist is not a port of the RTL and reaches logic}} VSS not_run fail}

# ---- a register: the proof over its states --------------------------------
# The library's flip-flop is not drawn yet: tests/cases/equiv holds a
# two-bit register (reg2.v), its gate netlist of the library's nand2 and
# xnor2 and a test flip-flop model (case_dff.v, appended to the library's
# models for these tests).
set seqcases [gcg::path tests cases equiv]
set seqmodels [gcg::writefile [gcg::test::out equiv models_seq.v] \
    "[gcg::readfile $models]\n[gcg::readfile [file join $seqcases case_dff.v]]"]

# runseq NETLIST NAME -- block/equiv.tcl with reg2.v as the RTL
proc runseq {netlist name} {
    global seqcases seqmodels script
    set rpt [gcg::test::out equiv $name.rpt]
    file delete -force $rpt
    lassign [gcg::test::run tclsh $script [file join $seqcases reg2.v] $netlist $seqmodels reg2 $rpt] code out
    return [list $code $out $rpt]
}

test equiv-4.1 {a register: the gate netlist is proved equal over every input sequence (temporal induction, equiv_induct -seq)} -body {
    lassign [runseq [file join $seqcases reg2_gate.v] reg2] code out rpt
    list $code [string match {*sat -tempinduct*} [value $rpt method]] [value $rpt registers] [value $rpt sat] \
        [value $rpt equiv_cells] [value $rpt proven] [value $rpt unproven] [value $rpt result]
} -result {0 1 {2 2 (rtl, netlist)} proven 2 2 0 pass}

test equiv-4.2 {a register: the feedback of bit 1 taken from bit 0 fails, with the input sequence that shows it} -body {
    set v [gcg::readfile [file join $seqcases reg2_gate.v]]
    set v [set_pin $v u_n1 A {q[0]}]
    lassign [runseq [damaged reg2_feedback $v] reg2_feedback] code out rpt
    list $code [value $rpt sat] [regexp {^(cycle\d+:\S+ ?)+$} [value $rpt counterexample]] \
        [lindex [value $rpt differs] 0] [lindex [value $rpt unproven_cell] 0] [value $rpt result]
} -result {0 failed 1 q {q[1]} fail}

test equiv-4.3 {a register: a flip-flop that loads its input without the gate (D = d) fails} -body {
    set v [gcg::readfile [file join $seqcases reg2_gate.v]]
    set v [set_pin $v {\q[0]$_DFF_P_} D {d[0]}]
    lassign [runseq [damaged reg2_nogate $v] reg2_nogate] code out rpt
    list $code [value $rpt sat] [value $rpt result]
} -result {0 failed fail}

# ---- bad input: numbered errors ----------------------------------------

test equiv-3.1 {wrong number of arguments: usage} -body {
    gcg::test::run tclsh $script $rtl $final
} -match glob -result {1 {GCG-BLK-001 usage: tclsh block/equiv.tcl RTL NETLIST MODELS TOP REPORT*}}

test equiv-3.2 {a missing netlist is a numbered error naming it} -body {
    lrange [run [gcg::test::out equiv no_such.v] missing] 0 1
} -match glob -result {1 {GCG-BLK-081 equiv: cannot read '*no_such.v'*}}

test equiv-3.3 {a top module the netlist does not hold is a numbered error} -body {
    set v [string map [list "module $top " "module other "] [gcg::readfile $final]]
    lrange [run [damaged no_top $v] no_top] 0 1
} -match glob -result [list 1 "GCG-BLK-082 equiv: no module $top in '*no_top.v'*"]

test equiv-3.4 {a cell the models do not define is a numbered error} -body {
    set v [gcg::readfile $final]
    lassign [inst_of $v sky130_gcg_sc__inv_1] inv ic
    set v [string map [list "sky130_gcg_sc__inv_1 $inv" "sky130_fd_sc_hd__inv_1 $inv"] $v]
    lrange [run [damaged hd_cell $v] hd_cell] 0 1
} -match glob -result {1 {GCG-BLK-083 equiv: instance * is a sky130_fd_sc_hd__inv_1, *}}

test equiv-3.5 {a models file without a module is a numbered error} -body {
    set m [gcg::writefile [gcg::test::out equiv empty_models.v] "// no module here\n"]
    lrange [run $final empty_models $m] 0 1
} -match glob -result {1 {GCG-BLK-086 equiv: no module in the models file '*empty_models.v'*}}

test equiv-3.6 {a netlist yosys cannot read is a numbered error with yosys' message} -body {
    set v [string map [list ");\n" ")\n"] [gcg::readfile $final]]
    lrange [run [damaged syntax $v] syntax] 0 1
} -match glob -result {1 {GCG-BLK-084 equiv: yosys cannot read or flatten the designs *ERROR: *}}

cleanupTests
