# mkverilog.tcl -- the Verilog models of the library, generated from its
# Liberty file.
#
#   tclsh characterization/mkverilog.tcl -lib FILE.lib -out FILE.v
#
# One module per cell: power pins in the port list under
# `ifdef USE_POWER_PINS (supply nets otherwise), as in the kit's models;
# the Liberty function of each output as a continuous assignment; a specify
# block with one path per timing arc whose (rise, fall) delays are the
# Liberty cell_rise and cell_fall at the middle input transition and the
# middle load of the table (the entries at index (n-1)/2 of index_1 and
# index_2, no interpolation).
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval gcg::char {

    # midpoint TABLE -- {slew load value} at the middle of a table
    proc midpoint {tab} {
        set i [expr {([llength [dict get $tab index_1]] - 1) / 2}]
        set j [expr {([llength [dict get $tab index_2]] - 1) / 2}]
        return [list [lindex [dict get $tab index_1] $i] [lindex [dict get $tab index_2] $j] \
                     [lindex [dict get $tab values] $i $j]]
    }

    proc vmodule {cellnode} {
        set cell [lindex [dict get $cellnode args] 0]
        set pgs {}
        foreach g [gcg::lib::kids $cellnode pg_pin] {
            lappend pgs [lindex [dict get $g args] 0] [gcg::lib::attr $g pg_type]
        }
        set ins {}; set outs {}
        foreach p [gcg::lib::kids $cellnode pin] {
            set n [lindex [dict get $p args] 0]
            switch -- [gcg::lib::attr $p direction] {
                input  { lappend ins $n }
                output { lappend outs $n [gcg::lib::attr $p function] }
                default {
                    return -code error "GCG-VLOG-003 $cell pin $n: direction [gcg::lib::attr $p direction] is not supported"
                }
            }
        }
        set sig [concat [dict keys $outs] $ins]
        # port list: the signal ports, then (with USE_POWER_PINS) the
        # power pins, each after a leading comma so either form is valid
        set s "\n`celldefine\nmodule $cell ("
        if {$sig ne {}} { append s "\n    [join $sig ",\n    "]" }
        if {$pgs ne {}} {
            append s "\n`ifdef USE_POWER_PINS"
            set first [expr {$sig eq {}}]
            foreach p [dict keys $pgs] {
                append s [expr {$first ? "\n    $p" : "\n  , $p"}]
                set first 0
            }
            append s "\n`endif"
        }
        append s "\n);\n"
        foreach {o f} $outs { append s "    output $o;\n" }
        foreach i $ins { append s "    input  $i;\n" }
        append s "`ifdef USE_POWER_PINS\n"
        dict for {p t} $pgs { append s "    input  $p;\n" }
        append s "`else\n"
        dict for {p t} $pgs {
            append s "    [expr {$t eq "primary_power" ? "supply1" : "supply0"}] $p;\n"
        }
        append s "`endif\n"
        if {$outs eq {}} {
            append s "    // no logic: a physical-only cell\n"
        }
        set ffs [gcg::lib::kids $cellnode ff]
        if {[llength $ffs] > 1} {
            return -code error "GCG-VLOG-005 $cell has [llength $ffs] ff groups; the models know one"
        }
        set checks ""
        if {$ffs ne {}} {
            lassign [Register $cell $cellnode [lindex $ffs 0]] body checks
            append s $body
        }
        foreach {o f} $outs {
            append s "    assign $o = [fverilog [fparse $f]];\n"
        }
        set paths ""
        foreach {o f} $outs {
            foreach t [gcg::lib::kids [gcg::lib::pin $cellnode $o] timing] {
                set type combinational
                catch {set type [gcg::lib::attr $t timing_type]}
                if {$type eq "rising_edge"} {
                    # an edge-sensitive path: Q takes D at the rising edge
                    set i [gcg::lib::attr $t related_pin]
                    lassign [midpoint [gcg::lib::table $cellnode $o $i cell_rise]] sl ld rise
                    lassign [midpoint [gcg::lib::table $cellnode $o $i cell_fall]] sl2 ld2 fall
                    set data [gcg::lib::attr [lindex $ffs 0] next_state]
                    append paths "        (posedge $i => ($o +: $data)) = ($rise, $fall);  // cell_rise, cell_fall at $sl ns, $ld pF, rising_edge\n"
                    continue
                }
                if {$type ne "combinational"} {
                    return -code error "GCG-VLOG-006 $cell pin $o: timing_type $type is not supported"
                }
                set i [gcg::lib::attr $t related_pin]
                set w [gcg::lib::when $t]
                lassign [midpoint [gcg::lib::table $cellnode $o $i cell_rise $w]] sl ld rise
                lassign [midpoint [gcg::lib::table $cellnode $o $i cell_fall $w]] sl2 ld2 fall
                # a conditional arc (when) is a state-dependent path
                set cond [expr {$w eq "" ? "" : "if ([fverilog [fparse $w]]) "}]
                append paths "        ${cond}($i => $o) = ($rise, $fall);  // cell_rise, cell_fall at $sl ns, $ld pF, [gcg::lib::attr $t timing_sense]\n"
            }
        }
        if {$paths ne "" || $checks ne ""} {
            append s "    specify\n$paths$checks    endspecify\n"
        }
        append s "endmodule\n`endcelldefine\n"
        return $s
    }

    # Register CELL CELLNODE FF -- {body checks}: the state of a
    # positive-edge D flip-flop (the Liberty ff group: clocked_on, next_state
    # one pin), set to x by the notifier of its timing checks, and the
    # $setuphold checks of the specify block: per D edge, the setup_rising
    # and hold_rising constraint (rise_constraint for D rising,
    # fall_constraint for D falling) at the middle D and CLK transition of
    # the table (index (n-1)/2)
    proc Register {cell cellnode ff} {
        lassign [dict get $ff args] iq iqn
        set clk [gcg::lib::attr $ff clocked_on]
        set data [gcg::lib::attr $ff next_state]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $clk] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $data]} {
            return -code error "GCG-VLOG-005 $cell: ff clocked_on '$clk' and next_state '$data' must each be a pin (a positive-edge D flip-flop)"
        }
        set lim [dict create]
        foreach t [gcg::lib::kids [gcg::lib::pin $cellnode $data] timing] {
            set type [gcg::lib::attr $t timing_type]
            if {$type ni {setup_rising hold_rising} || [gcg::lib::attr $t related_pin] ne $clk} {
                return -code error "GCG-VLOG-006 $cell pin $data: timing_type $type to [gcg::lib::attr $t related_pin] is not supported"
            }
            foreach e {rise fall} {
                set tab [gcg::lib::gtable $t ${e}_constraint]
                if {$tab eq ""} {
                    return -code error "GCG-VLOG-007 $cell pin $data: $type has no ${e}_constraint"
                }
                dict set lim [lindex [split $type _] 0] $e [midpoint $tab]
            }
        }
        foreach k {setup hold} {
            if {![dict exists $lim $k]} {
                return -code error "GCG-VLOG-007 $cell pin $data: no ${k}_rising constraint"
            }
        }
        set b "    // a positive-edge D flip-flop: $iq takes $data at the rising edge of\n"
        append b "    // $clk; a setup or hold violation (the notifier) makes it x\n"
        append b "    reg $iq;\n    reg notifier;\n"
        append b "    initial notifier = 1'b0;\n"
        append b "`ifdef __ICARUS__\n"
        append b "    // Icarus does not evaluate \$setuphold: the same windows are checked\n"
        append b "    // here, with the limits of the specify block.  A $data edge at td and\n"
        append b "    // a $clk rise at tc violate when tc - setup < td < tc + hold (the\n"
        append b "    // setup and hold of that $data edge), checked at the later of the two.\n"
        append b "    realtime tc, td;\n"
        append b "    initial begin tc = -1.0e9; td = -1.0e9; end\n"
        append b "    function inwin(input d); // the last $data edge against the last $clk rise\n"
        set s_r [lindex [dict get $lim setup rise] 2]; set h_r [lindex [dict get $lim hold rise] 2]
        set s_f [lindex [dict get $lim setup fall] 2]; set h_f [lindex [dict get $lim hold fall] 2]
        append b "        inwin = d ? (td > tc - $s_r && td < tc + $h_r) : (td > tc - $s_f && td < tc + $h_f);\n"
        append b "    endfunction\n"
        append b "    always @(posedge $clk) begin\n"
        append b "        tc = \$realtime;\n"
        append b "        if (inwin($data)) notifier = ~notifier;\n"
        append b "        $iq <= $data;\n"
        append b "    end\n"
        append b "    always @($data) begin\n"
        append b "        td = \$realtime;\n"
        append b "        if (inwin($data)) notifier = ~notifier;\n"
        append b "    end\n"
        append b "`else\n"
        append b "    always @(posedge $clk) $iq <= $data;\n"
        append b "`endif\n"
        # FUNCTIONAL (as the kit's models have it): the function alone, the
        # register one clocked process (block/equiv.tcl reads it so)
        append b "`ifndef FUNCTIONAL\n"
        append b "    always @(notifier) $iq <= 1'bx;\n"
        append b "`endif\n"
        set c ""
        foreach e {rise fall} v {posedge negedge} {
            lassign [dict get $lim setup $e] ds cs sv
            lassign [dict get $lim hold $e] - - hv
            append c "        \$setuphold(posedge $clk, $v $data, $sv, $hv, notifier);  // setup_rising, hold_rising ${e}_constraint at $data $ds ns, $clk $cs ns\n"
        }
        return [list $b $c]
    }

    # mkverilog LIB OUT -- write the Verilog models of every cell of LIB
    proc mkverilog {lib out} {
        set tree [gcg::lib::readlib $lib]
        set name [lindex [dict get $tree args] 0]
        set tu [gcg::lib::attr $tree time_unit]
        if {$tu ne "1ns"} {
            return -code error "GCG-VLOG-004 $lib: time_unit is $tu; the models are written in ns"
        }
        set s "// [gcg::rule library name].v -- Verilog models of the [gcg::rule library name] cells,\n"
        append s "// generated by characterization/mkverilog.tcl from the Liberty file $name.\n"
        append s "// specify: (rise, fall) = Liberty cell_rise, cell_fall at the middle\n"
        append s "// input transition and middle load of each table (index (n-1)/2);\n"
        append s "// \$setuphold limits = Liberty setup_rising and hold_rising at the middle\n"
        append s "// D and CLK transitions.\n"
        append s "`timescale 1ns / 1ps\n`default_nettype none\n"
        foreach c [gcg::lib::cells $tree] {
            append s [vmodule [gcg::lib::cell $tree $c]]
        }
        append s "\n`default_nettype wire\n"
        gcg::writefile $out.tmp $s
        file rename -force $out.tmp $out
        return $out
    }
}

# vcheck REF NEW -- user command: a regenerated Verilog file must equal the
# committed one, line for line; GCG-VCHK-010 names the first differing line
proc vcheck {args} {
    if {[llength $args] != 2} {
        return -code error "GCG-VCHK-001 usage: vcheck COMMITTED.v REGENERATED.v"
    }
    lassign $args ref new
    foreach f [list $ref $new] {
        if {![file isfile $f]} {
            return -code error "GCG-VCHK-002 no Verilog file '$f'"
        }
    }
    set a [split [gcg::readfile $ref] \n]
    set b [split [gcg::readfile $new] \n]
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} {
            return -code error "GCG-VCHK-010 $new differs from the committed $ref at line [expr {$i + 1}]: '[lindex $b $i]', committed '[lindex $a $i]'"
        }
    }
    return "[llength $a] lines equal"
}

if {[info exists argv0] && [file tail $argv0] eq "mkverilog.tcl"} {
    set opts [dict create -lib "" -out ""]
    foreach {k v} $argv {
        if {![dict exists $opts $k] || $v eq ""} {
            puts stderr "GCG-VLOG-001 usage: tclsh mkverilog.tcl -lib FILE.lib -out FILE.v"
            exit 2
        }
        dict set opts $k $v
    }
    if {[dict get $opts -lib] eq "" || [dict get $opts -out] eq ""} {
        puts stderr "GCG-VLOG-001 usage: tclsh mkverilog.tcl -lib FILE.lib -out FILE.v"
        exit 2
    }
    if {[catch {gcg::char::mkverilog [dict get $opts -lib] [dict get $opts -out]} msg]} {
        puts stderr $msg
        exit 1
    }
    puts $msg
}
