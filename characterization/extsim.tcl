# extsim.tcl -- extracted simulation (issue 2, item 4d): the extracted
# netlist with parasitics, simulated in ngspice at a corner of the rule
# file, must give for every input vector the output levels the Verilog
# model gives in iverilog.
#
#   extsim CELL NETLIST CORNER     -> list of mismatches (empty: pass)
#   tclsh characterization/extsim.tcl -out REPORT [-cells {..}] [-corners {..}]
#       every logic cell at every corner on build/spice/<cell>.pex.spice;
#       writes REPORT, exits 1 on any mismatch
#
# The pins and their directions come from the Liberty file
# (build/lib), the expected levels from the Verilog models (build/verilog),
# run folders under build/run/extsim/<cell>_<corner>/.
source [file join [file dirname [file normalize [info script]]] seq.tcl]
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval gcg::char {

    proc libfile {} {
        return [gcg::build lib [libname].lib]
    }
    proc verilogfile {} {
        return [gcg::build verilog [gcg::rule library name].v]
    }

    # pins CELL -- {inputs {..} outputs {..}} of a cell in the Liberty file
    proc libpins {cell} {
        set lib [libfile]
        if {![file exists $lib]} {
            return -code error "GCG-EXT-004 no Liberty file $lib: run make lib"
        }
        set c [gcg::lib::cell [gcg::lib::readlib $lib] $cell]
        set ins {}; set outs {}
        foreach p [gcg::lib::kids $c pin] {
            set n [lindex [dict get $p args] 0]
            if {[gcg::lib::attr $p direction] eq "input"} { lappend ins $n } else { lappend outs $n }
        }
        return [dict create inputs $ins outputs $outs]
    }

    # level V VDD -- the logic level of a settled output voltage: 1 at or
    # above extsim vhigh of the supply, 0 at or below vlow, x between
    proc level {v vdd} {
        if {$v >= [conf extsim vhigh] * $vdd} { return 1 }
        if {$v <= [conf extsim vlow] * $vdd} { return 0 }
        return x
    }

    # verilog_levels CELL INS OUTS DIR -- list, per vector of INS (binary
    # counting order), of the output values (0/1/x/z) the Verilog model gives
    proc verilog_levels {cell ins outs dir} {
        set v [verilogfile]
        if {![file exists $v]} {
            return -code error "GCG-EXT-005 no Verilog file $v: run make verilog"
        }
        set tb "`timescale 1ns / 1ps\nmodule tb;\n"
        foreach i $ins { append tb "    reg $i;\n" }
        foreach o $outs { append tb "    wire $o;\n" }
        set conn [lmap p [concat $ins $outs] {string cat ".${p}($p)"}]
        append tb "    $cell dut ([join $conn {, }]);\n"
        append tb "    initial begin\n"
        foreach vec [vectors $ins] {
            dict for {p x} $vec { append tb "        $p = 1'b$x;\n" }
            append tb "        #10 \$display(\"VEC [join [lmap o $outs {string cat %b}] { }]\", [join $outs {, }]);\n"
        }
        append tb "        \$finish;\n    end\nendmodule\n"
        gcg::writefile [file join $dir tb.v] $tb
        set vvp [file join $dir tb.vvp]
        if {[catch {exec iverilog -o $vvp [file join $dir tb.v] $v 2>@1} msg]} {
            return -code error "GCG-EXT-006 iverilog failed on $v: $msg"
        }
        if {[catch {exec vvp -n $vvp 2>@1} out]} {
            return -code error "GCG-EXT-007 vvp failed: $out"
        }
        set levels {}
        foreach line [split $out \n] {
            if {[regexp {^VEC (.*)$} $line -> vals]} { lappend levels $vals }
        }
        if {[llength $levels] != (1 << [llength $ins])} {
            return -code error "GCG-EXT-008 the testbench printed [llength $levels] vectors, expected [expr {1 << [llength $ins]}]"
        }
        return $levels
    }

    # spice_levels CELL NETLIST CORNER INS OUTS DIR -- per vector, the output
    # voltages of the netlist in ngspice (inputs stepped through the vectors)
    proc spice_levels {cell netlist corner ins outs dir} {
        set sub [subckt $netlist $cell]
        set ports [dict get $sub ports]
        foreach p [concat $ins $outs] {
            if {[lsearch -exact $ports $p] < 0} {
                return -code error "GCG-EXT-009 $netlist: .subckt $cell has no port $p"
            }
        }
        set vdd [dict get [corner $corner] vdd]
        set per [conf extsim period]
        set ramp [conf extsim ramp]
        set vecs [vectors $ins]
        set d [header $corner $netlist "extsim $cell at $corner"]
        # a node cut from every device keeps a DC path to ground through
        # this shunt, so the simulation runs and shows it as a level 0
        append d ".option rshunt=1e12\n"
        foreach i $ins {
            # vector k holds from k*period; each change ramps over ramp ns
            set pwl ""
            set t 0.0
            set prev ""
            foreach vec $vecs {
                set lvl [expr {[dict get $vec $i] ? $vdd : 0}]
                if {$prev eq ""} {
                    set pwl "0 $lvl"
                } else {
                    append pwl " [ns $t] $prev [ns [expr {$t + $ramp}]] $lvl"
                }
                set prev $lvl
                set t [expr {$t + $per}]
            }
            append d "Vin_$i in_$i 0 PWL($pwl)\n"
        }
        set nodes [dict create]
        foreach i $ins { dict set nodes $i in_$i }
        foreach o $outs { dict set nodes $o out_$o }
        append d [instance dut $cell [dict create ports $ports] $nodes]
        foreach o $outs {
            append d "C_$o out_$o 0 [pf [middle [conf loads]]]\n"
        }
        set meas ""
        set k 0
        foreach vec $vecs {
            set at [expr {($k + 1) * $per - 0.01 * $per}]
            foreach o $outs {
                append meas "meas tran m_v_${k}_$o find v(out_$o) at=[ns $at]\n"
            }
            incr k
        }
        set tstop [expr {[llength $vecs] * $per}]
        append d [control "tran [ns [conf sim tstep]] [ns $tstop] 0 [ns [expr {$ramp / 5.0}]]\n$meas"]
        gcg::writefile [file join $dir deck.sp] $d
        runjobs [list $dir] 1
        set res [results $dir]
        set out {}
        set k 0
        foreach vec $vecs {
            set row {}
            foreach o $outs { lappend row [figure $res m_v_${k}_$o $dir] }
            lappend out $row
            incr k
        }
        return $out
    }
}

namespace eval gcg::char {

    # seqwave CELL CORNER -- the register bench: {clk {times} d {{t bit}
    # ..} bits {..} samples {times} per P} with every time in ns; D's
    # changes outside the setup/hold windows of the corner's Liberty file
    # and of the tt one (the model's), by seq_margin
    proc seqwave {cell corner} {
        set per [conf extsim period]
        set ramp [conf extsim ramp]
        set bits [conf extsim seq_bits]
        # the ramp's 20-80 % transition: the tables' index
        set slew [expr {$ramp * ([conf threshold slew_upper] - [conf threshold slew_lower]) / 100.0}]
        set lim [dict create setup,rise 0 setup,fall 0 hold,rise 0 hold,fall 0]
        foreach c [lsort -unique [list $corner [dict get [libcorner] name]]] {
            set lib [gcg::build lib [libname $c].lib]
            if {![file exists $lib]} {
                return -code error "GCG-EXT-004 no Liberty file $lib: run make lib"
            }
            set cn [gcg::lib::cell [gcg::lib::readlib $lib] $cell]
            set ff [lindex [gcg::lib::kids $cn ff] 0]
            set clk [gcg::lib::attr $ff clocked_on]
            set dat [gcg::lib::attr $ff next_state]
            foreach t [gcg::lib::kids [gcg::lib::pin $cn $dat] timing] {
                set type [lindex [split [gcg::lib::attr $t timing_type] _] 0]
                foreach e {rise fall} {
                    set v [gcg::lib::interp [gcg::lib::gtable $t ${e}_constraint] $slew $slew]
                    if {$v > [dict get $lim $type,$e]} { dict set lim $type,$e $v }
                }
            }
        }
        set m [conf extsim seq_margin]
        set clkt {}
        set dev {}
        set samples {}
        set sides [conf extsim seq_sides]
        set prev [lindex $bits 0]
        set j 0
        set last ""
        for {set k 0} {$k < [llength $bits]} {incr k} {
            set t [expr {($k + 1) * $per}]
            lappend clkt $t
            lappend samples [expr {$t + $per / 2.0}]
            set b [lindex $bits $k]
            set side ""
            if {$k > 0 && $b != $prev} {
                set e [expr {$b ? "rise" : "fall"}]
                set side [lindex $sides $j]
                incr j
                if {$side eq "setup"} {
                    # just before the setup window of this rise
                    set at [expr {$t - [dict get $lim setup,$e] - $m}]
                } elseif {$side eq "hold" && $last ne "setup"} {
                    # just after the hold window of the last rise (after
                    # the rise itself when the hold is negative)
                    set at [expr {$t - $per + max(0.0, [dict get $lim hold,$e]) + $m}]
                } else {
                    return -code error "GCG-EXT-011 conf extsim seq_sides: change [expr {$j}] is '$side' after a setup-side change at the rise before (or not setup/hold)"
                }
                lappend dev [list $at $b]
            }
            set last $side
            set prev $b
        }
        if {$j != [llength $sides]} {
            return -code error "GCG-EXT-011 conf extsim seq_bits has $j changes of D, seq_sides [llength $sides] sides"
        }
        return [dict create clk $clkt d $dev bits $bits samples $samples per $per \
                    clock $clk data $dat limits $lim]
    }

    # seq_verilog CELL OUT W DIR -- Q of the Verilog model at each sample
    proc seq_verilog {cell out w dir} {
        set v [verilogfile]
        if {![file exists $v]} {
            return -code error "GCG-EXT-005 no Verilog file $v: run make verilog"
        }
        set clk [dict get $w clock]
        set dat [dict get $w data]
        # every event in ps, in time order
        set ev {}
        foreach t [dict get $w clk] {
            lappend ev [list [expr {round($t * 1000)}] "$clk = 1'b1"]
            lappend ev [list [expr {round(($t + [dict get $w per] / 2.0) * 1000)}] "$clk = 1'b0"]
        }
        foreach d [dict get $w d] {
            lappend ev [list [expr {round([lindex $d 0] * 1000)}] "$dat = 1'b[lindex $d 1]"]
        }
        foreach t [dict get $w samples] {
            lappend ev [list [expr {round($t * 1000) - 1}] "\$display(\"SAMPLE %b\", $out)"]
        }
        set ev [lsort -integer -index 0 $ev]
        set tb "`timescale 1ns / 1ps\nmodule tb;\n    reg $clk, $dat;\n    wire $out;\n"
        append tb "    $cell dut (.$clk\($clk), .$dat\($dat), .$out\($out));\n"
        append tb "    initial begin\n        $clk = 1'b0; $dat = 1'b[lindex [dict get $w bits] 0];\n"
        set now 0
        foreach e $ev {
            lassign $e t what
            append tb "        #[format %.3f [expr {($t - $now) / 1000.0}]] $what;\n"
            set now $t
        }
        append tb "        \$finish;\n    end\nendmodule\n"
        gcg::writefile [file join $dir tb.v] $tb
        set vvp [file join $dir tb.vvp]
        if {[catch {exec iverilog -gspecify -o $vvp [file join $dir tb.v] $v 2>@1} msg]} {
            return -code error "GCG-EXT-006 iverilog failed on $v: $msg"
        }
        if {[catch {exec vvp -n $vvp 2>@1} vout]} {
            return -code error "GCG-EXT-007 vvp failed: $vout"
        }
        set levels {}
        foreach line [split $vout \n] {
            if {[regexp {^SAMPLE (.*)$} $line -> x]} { lappend levels $x }
        }
        if {[llength $levels] != [llength [dict get $w samples]]} {
            return -code error "GCG-EXT-008 the testbench printed [llength $levels] samples, expected [llength [dict get $w samples]]"
        }
        return $levels
    }

    # seq_spice CELL NETLIST CORNER OUT W DIR -- Q's voltage at each sample
    proc seq_spice {cell netlist corner out w dir} {
        set sub [subckt $netlist $cell]
        set ports [dict get $sub ports]
        set clk [dict get $w clock]
        set dat [dict get $w data]
        foreach p [list $clk $dat $out] {
            if {[lsearch -exact $ports $p] < 0} {
                return -code error "GCG-EXT-009 $netlist: .subckt $cell has no port $p"
            }
        }
        set vdd [dict get [corner $corner] vdd]
        set ramp [conf extsim ramp]
        set d [header $corner $netlist "extsim $cell at $corner (register)"]
        append d ".option rshunt=1e12\n"
        set ck {}
        foreach t [dict get $w clk] { lappend ck [list $t 1] [list [expr {$t + [dict get $w per] / 2.0}] 0] }
        append d "Vin_$clk in_$clk 0 [wave 0 $vdd $ramp $ck]\n"
        append d "Vin_$dat in_$dat 0 [wave [lindex [dict get $w bits] 0] $vdd $ramp [dict get $w d]]\n"
        append d [instance dut $cell [dict create ports $ports] [dict create $clk in_$clk $dat in_$dat $out out_$out]]
        append d "C_$out out_$out 0 [pf [middle [conf loads]]]\n"
        set meas ""
        set k 0
        foreach t [dict get $w samples] {
            append meas "meas tran m_v_$k find v(out_$out) at=[ns $t]\n"
            incr k
        }
        set tstop [expr {[lindex [dict get $w samples] end] + 0.1}]
        append d [control "tran [ns [conf sim tstep]] [ns $tstop] 0 [ns [expr {$ramp / 5.0}]]\n$meas"]
        gcg::writefile [file join $dir deck.sp] $d
        runjobs [list $dir] 1
        set res [results $dir]
        set vals {}
        for {set i 0} {$i < $k} {incr i} { lappend vals [figure $res m_v_$i $dir] }
        return $vals
    }
}

# extsim CELL NETLIST CORNER -- user command; returns the mismatches, one
# string per vector and output where the extracted netlist and the Verilog
# model disagree (an empty list when they agree everywhere)
proc extsim {args} {
    if {[llength $args] != 3} {
        return -code error "GCG-EXT-001 usage: extsim CELL NETLIST CORNER"
    }
    lassign $args cell netlist corner
    if {$cell ni [gcg::cells]} {
        return -code error "GCG-EXT-002 '$cell' is not a cell of the library ([gcg::cells])"
    }
    if {![file isfile $netlist]} {
        return -code error "GCG-EXT-003 no netlist file '$netlist'"
    }
    set c [gcg::char::corner $corner]
    set vdd [dict get $c vdd]
    set p [gcg::char::libpins $cell]
    set ins [dict get $p inputs]
    set outs [dict get $p outputs]
    if {$outs eq {}} {
        return -code error "GCG-EXT-010 $cell has no output pin: nothing to simulate"
    }
    set dir [gcg::build run extsim ${cell}_$corner]
    file delete -force $dir
    file mkdir $dir
    if {[gcg::char::conf cells $cell kind] eq "seq"} {
        # a register: Q after each CLK rise of the D sequence
        set out [lindex $outs 0]
        set w [gcg::char::seqwave $cell $corner]
        set want [gcg::char::seq_verilog $cell $out $w $dir]
        set got [gcg::char::seq_spice $cell [file normalize $netlist] $corner $out $w $dir]
        set bad {}
        set prev ?
        foreach b [dict get $w bits] wv $want gv $got {
            set lvl [gcg::char::level $gv $vdd]
            if {$lvl ne $wv} {
                lappend bad "$cell $corner: D $prev->$b at a CLK rise -> $out is $lvl ([format %.3f $gv] V) in the netlist, $wv in the Verilog model"
            }
            set prev $b
        }
        return $bad
    }
    set want [gcg::char::verilog_levels $cell $ins $outs $dir]
    set got [gcg::char::spice_levels $cell [file normalize $netlist] $corner $ins $outs $dir]
    set bad {}
    set k 0
    foreach vec [gcg::char::vectors $ins] w $want g $got {
        foreach o $outs wv $w gv $g {
            set lvl [gcg::char::level $gv $vdd]
            if {$lvl ne $wv} {
                set in [join [lmap {pn pv} $vec {string cat $pn=$pv}] " "]
                lappend bad "$cell $corner: $in -> $o is $lvl ([format %.3f $gv] V) in the netlist, $wv in the Verilog model"
            }
        }
        incr k
    }
    return $bad
}

if {[info exists argv0] && [file tail $argv0] eq "extsim.tcl"} {
    set opts [dict create -out "" -cells "" -corners ""]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            puts stderr "GCG-EXT-001 usage: tclsh extsim.tcl -out REPORT ?-cells {..}? ?-corners {..}?"
            exit 2
        }
        dict set opts $k $v
    }
    if {[dict get $opts -out] eq "" || [llength $argv] % 2 != 0} {
        puts stderr "GCG-EXT-001 usage: tclsh extsim.tcl -out REPORT ?-cells {..}? ?-corners {..}?"
        exit 2
    }
    set cells [dict get $opts -cells]
    if {$cells eq ""} {
        foreach c [gcg::cells] {
            if {[gcg::char::conf cells $c kind] in {logic seq}} { lappend cells $c }
        }
    }
    set corners [dict get $opts -corners]
    if {$corners eq ""} { set corners [gcg::rule library corners] }
    set rpt "extsim: extracted netlist (build/spice/<cell>.pex.spice) vs Verilog model\n"
    set nbad 0
    foreach cell $cells {
        set seq [expr {[gcg::char::conf cells $cell kind] eq "seq"}]
        foreach corner $corners {
            if {$seq && [dict get [gcg::char::corner $corner] process] ni [gcg::char::conf extsim seq_processes]} continue
            if {[catch {extsim $cell [gcg::build spice $cell.pex.spice] $corner} bad]} {
                puts stderr $bad
                exit 1
            }
            if {$seq} {
                set n "[llength [gcg::char::conf extsim seq_bits]] CLK rises"
            } else {
                set n "[llength [gcg::char::vectors [dict get [gcg::char::libpins $cell] inputs]]] vectors"
            }
            if {[llength $bad] == 0} {
                append rpt "PASS $cell $corner: $n match\n"
            } else {
                append rpt "FAIL $cell $corner:\n  [join $bad "\n  "]\n"
                incr nbad [llength $bad]
            }
        }
    }
    append rpt "mismatches $nbad\nresult [expr {$nbad ? "fail" : "pass"}]\n"
    gcg::writefile [dict get $opts -out] $rpt
    puts -nonewline $rpt
    exit [expr {$nbad ? 1 : 0}]
}
