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
source [file join [file dirname [file normalize [info script]]] sim.tcl]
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
            if {[gcg::char::conf cells $c kind] eq "logic"} { lappend cells $c }
        }
    }
    set corners [dict get $opts -corners]
    if {$corners eq ""} { set corners [gcg::rule library corners] }
    set rpt "extsim: extracted netlist (build/spice/<cell>.pex.spice) vs Verilog model\n"
    set nbad 0
    foreach cell $cells {
        foreach corner $corners {
            if {[catch {extsim $cell [gcg::build spice $cell.pex.spice] $corner} bad]} {
                puts stderr $bad
                exit 1
            }
            set n [llength [gcg::char::vectors [dict get [gcg::char::libpins $cell] inputs]]]
            if {[llength $bad] == 0} {
                append rpt "PASS $cell $corner: $n vectors match\n"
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
