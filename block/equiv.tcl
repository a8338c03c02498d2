# equiv.tcl -- the routed netlist proved equal to the RTL (yosys).
#
#   tclsh block/equiv.tcl RTL NETLIST MODELS TOP REPORT
#
# RTL      the block's RTL (block/gcg_logic.v), the gold design
# NETLIST  the flow's routed gate-level Verilog (6_final.v), the gate design
# MODELS   the library's Verilog models (build/verilog/<lib>.v), read for
#          their function (assignments; yosys ignores the specify blocks)
# TOP      the top module of RTL and NETLIST
#
# Both designs are elaborated and flattened by yosys (the models read with
# USE_POWER_PINS, so that a netlist written with power pins reads too, and
# FUNCTIONAL, so that a register is its clocked process alone, without the
# timing-check notifier that makes it x).
# Physical cells (tap, fill: models without a signal port) flatten to
# nothing; the tie cell conb_1 flattens to its constants; after flattening
# the gate must hold no library cell (each one was replaced by its model's
# logic).  The two designs must have the same ports, but for the power
# ports of a netlist written with power pins (inout ports the RTL does not
# have that reach no logic: left out of the proof, listed as power_port).
# Then two proofs, both over every input value:
#   1. miter -equiv of gold and gate, and `sat -prove trigger 0`: a complete
#      SAT proof that no input makes any output differ (a counterexample is
#      reported when one does);
#   2. equiv_make / equiv_simple / equiv_induct / equiv_status: one $equiv
#      cell per matched signal (every output bit), each proven or not.
# A block with registers (flip-flops in the RTL or the netlist: the
# library's flip-flop model is a posedge always block) is proved over
# every input sequence: the SAT proof is a temporal induction
# (sat -tempinduct -set-init-zero: both designs from the same zero state,
# the induction step from any equal states), equiv_simple and
# equiv_induct look two clock cycles back (-seq 2).
# "result pass" when the SAT proof holds, every $equiv cell is proven and
# every output bit has one (both proofs must agree: a difference either
# one finds fails the block).  The yosys scripts and logs are kept in
# build/run/equiv/<top>/<report name>/.
#
# Bad input is a numbered error: GCG-BLK-001 usage, GCG-BLK-080 no yosys,
# GCG-BLK-081 a file that cannot be read, GCG-BLK-082 no module TOP,
# GCG-BLK-083 a netlist cell without a model, GCG-BLK-084 yosys cannot
# read or flatten the designs, GCG-BLK-085 the proof gave no verdict,
# GCG-BLK-086 a models file without a module.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path block cli.tcl]

namespace eval gcg::equiv {}

# strip Verilog comments
proc gcg::equiv::uncomment {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {//[^\n]*} $text "" text
    return $text
}

# modules TEXT -- dict name -> body of every module of a Verilog text
# (comments removed)
proc gcg::equiv::modules {text} {
    set out [dict create]
    foreach chunk [split [string map [list endmodule \x01] [uncomment $text]] \x01] {
        if {[regexp -indices {\mmodule\s+([A-Za-z_][\w$]*)} $chunk -> n]} {
            dict set out [string range $chunk {*}$n] [string range $chunk [lindex $n 1]+1 end]
        }
    }
    return $out
}

# models FILE -- dict cell -> number of signal outputs, for every module of
# the models file
proc gcg::equiv::models {file} {
    set out [dict create]
    dict for {name body} [modules [gcg::readfile $file]] {
        dict set out $name [regexp -all {(?:^|[;\s])output\s} $body]
    }
    if {[dict size $out] == 0} {
        return -code error "GCG-BLK-086 equiv: no module in the models file '$file'"
    }
    return $out
}

# insts FILE TOP -- dict instance -> cell of module TOP of a gate netlist
proc gcg::equiv::insts {file top} {
    set mods [modules [gcg::readfile $file]]
    if {![dict exists $mods $top]} {
        return -code error "GCG-BLK-082 equiv: no module $top in '$file'"
    }
    set body [dict get $mods $top]
    set out [dict create]
    foreach stmt [split $body \;] {
        set stmt [string trim $stmt]
        if {[regexp {^([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(} $stmt -> cell name]
            && $cell ni {input output inout wire assign supply0 supply1 reg}} {
            dict set out $name $cell
        }
    }
    return $out
}

# ports RTLIL MODULE -- dict port -> {direction width} of a module of an
# RTLIL text written by yosys
proc gcg::equiv::ports {text module} {
    if {![regexp "\nmodule \\\\[string map {$ \\$} $module]\n(.*?)\nend\n" "\n$text" -> body]} {
        return -code error "GCG-BLK-084 equiv: yosys wrote no module $module"
    }
    set out [dict create]
    foreach line [split $body \n] {
        if {[regexp {^\s*wire\s+(.*)\s+\\(\S+)\s*$} $line -> opts name]} {
            set width 1
            regexp {\mwidth\s+(\d+)} $opts -> width
            if {[regexp {\m(input|output|inout)\s+\d+} $opts -> dir]} {
                dict set out $name [list $dir $width]
            }
        }
    }
    return $out
}

# regbits RTLIL -- the register bits of an RTLIL text: the WIDTH of every
# $dff-like cell, 1 for every gate-level flip-flop ($_DFF_P_ ...)
proc gcg::equiv::regbits {text} {
    set n 0
    foreach {- type body} [regexp -all -inline -line -- {^\s*cell \$(\w*dff\w*|_\w*DFF\w*_)\s+\S+\n((?:(?!^\s*end$).*\n)*)} $text] {
        if {[string match _* $type]} {
            incr n
        } elseif {[regexp {parameter \\WIDTH (\d+)} $body -> w]} {
            incr n $w
        } else {
            return -code error "GCG-BLK-084 equiv: register cell \$$type without a WIDTH"
        }
    }
    return $n
}

# yosys WORK NAME SCRIPT -- run a yosys script written into WORK; returns
# {exit-code log-text}
proc gcg::equiv::yosys {work name script} {
    set ys [gcg::writefile [file join $work $name.ys] $script]
    set log [file join $work $name.log]
    file delete -force $log
    set code [catch {exec env TMPDIR=/tmp TERM=dumb yosys -q -l $log $ys 2>@1} out]
    if {[file readable $log]} { set out [gcg::readfile $log] }
    return [list $code $out]
}

# errline LOG -- the first ERROR line of a yosys log
proc gcg::equiv::errline {log} {
    if {[regexp {(?n)^ERROR:.*$} $log line]} { return $line }
    return [string trim [lindex [split [string trim $log] \n] end]]
}

# q PATH -- a path as a yosys command argument
proc gcg::equiv::q {p} {
    return "\"[file normalize $p]\""
}

# check RTL NETLIST MODELS TOP WORK -- dict of the findings (see report)
proc gcg::equiv::check {rtl netlist models top work} {
    if {[auto_execok yosys] eq ""} {
        return -code error "GCG-BLK-080 equiv: yosys is not on the PATH"
    }
    foreach f [list $rtl $netlist $models] {
        if {![file isfile $f] || ![file readable $f]} {
            return -code error "GCG-BLK-081 equiv: cannot read '$f'"
        }
    }
    # the gold RTL and the gate netlist both hold TOP; every cell of the
    # netlist has a model
    insts $rtl $top
    set insts [insts $netlist $top]
    set cells [models $models]
    set counts [dict create]
    set physical 0
    dict for {name cell} $insts {
        if {![dict exists $cells $cell]} {
            return -code error "GCG-BLK-083 equiv: instance $name is a $cell, which the models file '$models' does not define"
        }
        dict incr counts $cell
        if {[dict get $cells $cell] == 0} { incr physical }
    }

    # 1. elaborate and flatten both designs; no library cell may be left
    file mkdir $work
    set gold_il [file join $work gold.il]
    set gate_il [file join $work gate.il]
    set s "# written by block/equiv.tcl: elaborate and flatten gold (RTL) and gate (netlist)\n"
    append s "read_verilog [q $rtl]\nhierarchy -check -top $top\nproc\nflatten\nopt_clean -purge\n"
    append s "select -assert-none t:* t:\$* %d\nrename $top gold\nhierarchy -top gold\nwrite_rtlil [q $gold_il]\n"
    append s "design -reset\n"
    append s "read_verilog -DUSE_POWER_PINS -DFUNCTIONAL [q $models]\nread_verilog [q $netlist]\nhierarchy -check -top $top\n"
    append s "proc\nflatten\nopt_clean -purge\nselect -assert-none t:* t:\$* %d\nrename $top gate\nhierarchy -top gate\nwrite_rtlil [q $gate_il]\n"
    lassign [yosys $work read $s] code log
    if {$code} {
        return -code error "GCG-BLK-084 equiv: yosys cannot read or flatten the designs ([file join $work read.log]): [errline $log]"
    }
    set gp [ports [gcg::readfile $gold_il] gold]
    set gate_text [gcg::readfile $gate_il]
    set tp [ports $gate_text gate]
    set faults {}
    # power ports: inout ports of the netlist (a netlist written with power
    # pins) that the RTL does not have and that reach no logic once the
    # cells are replaced by their models (only the power pins, which the
    # models do not use, connect to them)
    set power {}
    dict for {p dw} $tp {
        if {[dict exists $gp $p] || [lindex $dw 0] ne "inout"} continue
        set uses 0
        foreach line [split $gate_text \n] {
            if {[lsearch -exact [regexp -all -inline {\S+} $line] "\\$p"] >= 0} { incr uses }
        }
        dict unset tp $p
        if {$uses == 1} {
            lappend power $p
        } else {
            lappend faults "port $p (inout) of the netlist is not a port of the RTL and reaches logic"
        }
    }
    set inputs 0; set outputs 0
    dict for {p dw} $gp {
        lassign $dw dir w
        if {$dir eq "input"} { incr inputs $w } elseif {$dir eq "output"} { incr outputs $w }
        if {![dict exists $tp $p]} {
            lappend faults "port $p ($dir) of the RTL is not a port of the netlist"
        } elseif {[dict get $tp $p] ne $dw} {
            lappend faults "port $p is '$dw' in the RTL, '[dict get $tp $p]' in the netlist"
        }
    }
    dict for {p dw} $tp {
        if {![dict exists $gp $p]} {
            lappend faults "port $p ([lindex $dw 0]) of the netlist is not a port of the RTL"
        }
    }
    # registers: a block with flip-flops is proved over its states
    set rg [regbits [gcg::readfile $gold_il]]
    set rt [regbits $gate_text]
    set seq [expr {$rg + $rt > 0}]
    set r [dict create counts $counts instances [dict size $insts] physical $physical power $power \
               inputs $inputs outputs $outputs registers [list $rg $rt] sequential $seq \
               sat not_run counterexample {} differs {} \
               equiv_cells 0 proven 0 unproven 0 unproven_cells {} faults $faults]
    if {[llength $faults] > 0} { return $r }

    # 2. the proofs
    set sat_txt [file join $work sat.txt]
    set eq_txt [file join $work equiv_status.txt]
    set s "# written by block/equiv.tcl: prove gate == gold\n"
    append s "read_rtlil [q $gold_il]\nread_rtlil [q $gate_il]\n"
    if {$power ne {}} {
        append s "delete -port [join [lmap p $power {string cat gate/w:$p}]]\n"
    }
    append s "miter -equiv -flatten -make_outputs gold gate miter\n"
    if {$seq} {
        # both start from the same (zero) state; induction over the states
        append s "tee -o [q $sat_txt] sat -tempinduct -prove trigger 0 -set-init-zero -seq 1 -maxsteps 4 -show-inputs -show-outputs miter\n"
        append s "equiv_make gold gate equiv\nhierarchy -top equiv\nequiv_simple -seq 2\nequiv_induct -seq 2\n"
    } else {
        append s "tee -o [q $sat_txt] sat -prove trigger 0 -show-inputs -show-outputs miter\n"
        append s "equiv_make gold gate equiv\nhierarchy -top equiv\nequiv_simple\nequiv_induct\n"
    }
    append s "tee -o [q $eq_txt] equiv_status\n"
    foreach f [list $sat_txt $eq_txt] { file delete -force $f }
    lassign [yosys $work prove $s] code log
    if {$code || ![file readable $sat_txt] || ![file readable $eq_txt]} {
        return -code error "GCG-BLK-085 equiv: the proof gave no verdict ([file join $work prove.log]): [errline $log]"
    }
    set sat [gcg::readfile $sat_txt]
    if {(!$seq && [regexp {SAT proof finished - no model found: SUCCESS!} $sat])
        || ($seq && [regexp {Induction step proven: SUCCESS!} $sat])} {
        dict set r sat proven
    } elseif {(!$seq && [regexp {SAT proof finished - model found: FAIL!} $sat])
              || ($seq && [regexp {model found.*FAIL!|Reached maximum number of time steps} $sat])} {
        dict set r sat failed
        # the model: the input values and the outputs that differ (the
        # table's columns: signal, decimal, hex, binary; a sequential
        # model has the time step first: the values of its last step are
        # kept, where the outputs differ)
        set vals [dict create]
        set steps [dict create]
        # the last table of the output is the model (a temporal induction
        # prints the failed induction steps' tables before the base case)
        set k [string last "Signal Name" $sat]
        foreach line [split [string range $sat [expr {max($k, 0)}] end] \n] {
            if {[regexp {^\s*(?:(\d+)\s+)?\\(in|gold|gate)_(\S+)\s+\S+\s+\S+\s+([01xz]+)\s*$} $line -> step kind sig val]} {
                dict set vals $kind $sig $val
                if {$kind eq "in" && $step ne ""} { dict lappend steps $step "$sig=$val" }
            }
        }
        if {![dict exists $vals in]} {
            return -code error "GCG-BLK-085 equiv: the SAT proof failed but $sat_txt shows no input values"
        }
        set cex {}
        if {[dict size $steps] > 0} {
            # a sequence: the inputs of each clock cycle
            dict for {step v} $steps { lappend cex "cycle$step:[join $v ,]" }
        } else {
            dict for {sig val} [dict get $vals in] { lappend cex "$sig=$val" }
        }
        set diff {}
        if {[dict exists $vals gold]} {
            dict for {sig val} [dict get $vals gold] {
                if {[dict exists $vals gate $sig] && [dict get $vals gate $sig] ne $val} {
                    lappend diff "$sig (rtl $val, netlist [dict get $vals gate $sig])"
                }
            }
        }
        dict set r counterexample $cex
        dict set r differs $diff
    } else {
        return -code error "GCG-BLK-085 equiv: no SAT verdict in $sat_txt"
    }
    set st [gcg::readfile $eq_txt]
    if {![regexp {Found (\d+) \$equiv cells} $st -> n]} {
        return -code error "GCG-BLK-085 equiv: no equiv_status count in $eq_txt"
    }
    dict set r equiv_cells $n
    if {$n > 0} {
        if {![regexp {Of those cells (\d+) are proven and (\d+) are unproven} $st -> pr un]} {
            return -code error "GCG-BLK-085 equiv: no proven/unproven count in $eq_txt"
        }
        dict set r proven $pr
        dict set r unproven $un
        set uc {}
        foreach line [split $st \n] {
            # a bit of a vector reads "\q_gold [1] \q_gate [1]"
            if {[regexp {Unproven \$equiv \S+: \\(\S+)_gold(?: \[(\d+)\])? \\(\S+)_gate(?: \[(\d+)\])?\s*$} $line -> a ai b bi]} {
                if {$ai ne ""} { append a "\[$ai\]" }
                if {$bi ne ""} { append b "\[$bi\]" }
                lappend uc [expr {$a eq $b ? $a : "$a $b"}]
            }
        }
        dict set r unproven_cells $uc
    }
    return $r
}

# pass R -- the verdict of a check result
proc gcg::equiv::pass {r} {
    return [expr {[llength [dict get $r faults]] == 0 && [dict get $r sat] eq "proven"
                  && [dict get $r unproven] == 0 && [dict get $r proven] == [dict get $r equiv_cells]
                  && [dict get $r equiv_cells] >= [dict get $r outputs] && [dict get $r outputs] > 0}]
}

proc gcg::equiv::report {rtl netlist models top out} {
    set work [gcg::build run equiv $top [file rootname [file tail $out]]]
    set r [check $rtl $netlist $models $top $work]
    if {[dict get $r sequential]} {
        set t "method yosys: miter -equiv + sat -tempinduct -prove trigger 0 -set-init-zero (every input sequence from equal states); equiv_make + equiv_simple -seq + equiv_induct -seq + equiv_status (per output)\n"
    } else {
        set t "method yosys: miter -equiv + sat -prove trigger 0 (every input value); equiv_make + equiv_simple + equiv_induct + equiv_status (per output)\n"
    }
    append t "rtl [file normalize $rtl]\nnetlist [file normalize $netlist]\nmodels [file normalize $models]\ntop $top\nwork $work\n"
    dict for {cell n} [dict get $r counts] { append t "cell $cell $n\n" }
    append t "instances [dict get $r instances]\nphysical [dict get $r physical]\n"
    foreach p [dict get $r power] { append t "power_port $p (reaches no logic: left out of the proof)\n" }
    append t "inputs [dict get $r inputs]\noutputs [dict get $r outputs]\n"
    append t "registers [join [dict get $r registers] { }] (rtl, netlist)\n"
    foreach f [dict get $r faults] { append t "fault $f\n" }
    append t "sat [dict get $r sat]\n"
    if {[dict get $r counterexample] ne {}} {
        append t "counterexample [join [dict get $r counterexample]]\n"
    }
    foreach d [dict get $r differs] { append t "differs $d\n" }
    append t "equiv_cells [dict get $r equiv_cells]\nproven [dict get $r proven]\nunproven [dict get $r unproven]\n"
    foreach u [dict get $r unproven_cells] { append t "unproven_cell $u\n" }
    append t "result [expr {[pass $r] ? {pass} : {fail}}]\n"
    gcg::writefile $out $t
    return $r
}

gcg::block::cli [info script] {RTL NETLIST MODELS TOP REPORT} 0 gcg::equiv::report
