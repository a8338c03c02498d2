# mklib.tcl -- the Liberty files of the library, one per corner of the rule
# file, from our own ngspice runs on the extracted netlists with parasitics
# (build/spice/<cell>.pex.spice).
#
#   tclsh characterization/mklib.tcl -jobs N -dir FOLDER ?-corners {..}?
#     writes FOLDER/<library>__<corner>.lib for each corner (default: every
#     corner of rules/sky130_gcg.tcl)
#
# One run folder per deck, build/run/char/<corner>/<cell>_<n>/ (deck.sp and
# ngspice.out), at most N ngspice processes at a time over all corners,
# each with one thread.  Figures: NLDM cell_rise/cell_fall/rise_transition/
# fall_transition and internal energy rise_power/fall_power over the slews
# x loads of config.tcl per arc (binate arcs per side state, with when),
# input pin capacitance (rise, fall and their mean), leakage per input
# state and power pin and its mean, area from the LEF.  Registers (kind
# seq): characterization/seq.tcl.
source [file join [file dirname [file normalize [info script]]] seq.tcl]

namespace eval gcg::char {

    proc f6 {v} { return [format %.6f $v] }

    # plan CELLS CORNER -- the runs: a list of {dir kind cell arc}, one
    # timing run per arc and one static run per cell
    proc plan {cells corner} {
        set runs {}
        foreach cell $cells {
            set spec [spec $cell]
            if {[dict get $spec kind] eq "seq"} {
                lappend runs {*}[seqplan $cell $spec $corner]
                continue
            }
            if {[dict get $spec kind] ne "logic"} continue
            set n 0
            set arcs [arcs $spec]
            if {[llength $arcs] == 0 && ![constant $spec]} {
                return -code error "GCG-CHAR-070 logic cell $cell has no timing arc"
            }
            foreach arc $arcs {
                set dir [gcg::build run char $corner ${cell}_$n]
                file mkdir $dir
                gcg::writefile [file join $dir deck.sp] [timing_deck $cell $spec $arc $corner]
                lappend runs [dict create dir $dir kind timing cell $cell arc $arc]
                incr n
            }
            set dir [gcg::build run char $corner ${cell}_$n]
            file mkdir $dir
            gcg::writefile [file join $dir deck.sp] [static_deck $cell $spec $arcs $corner]
            lappend runs [dict create dir $dir kind static cell $cell arcs $arcs]
        }
        return $runs
    }

    # collect RUNS VDD -- per cell: {tables {ID {cell_rise {SLEW {row}} ..}}
    # arcs {ID arc} leak {K {PIN W}} cap {PIN {rise pF fall pF}}}; checks
    # that every output settled
    proc collect {runs vdd} {
        set data [dict create]
        set settled [conf sim settled]
        set loads [conf loads]
        foreach r $runs {
            set dir [dict get $r dir]
            set cell [dict get $r cell]
            if {[dict get $r kind] in {clkq seqstatic}} {
                seqcollect $r $vdd data
                continue
            }
            set res [results $dir]
            if {[dict get $r kind] eq "timing"} {
                set arc [dict get $r arc]
                set pos [expr {[dict get $arc sense] eq "positive_unate"}]
                set key [dict get $arc id]
                set si 0
                foreach slew [conf slews] {
                    set row [dict create cell_rise {} cell_fall {} rise_transition {} fall_transition {} \
                                 rise_power {} fall_power {}]
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        set k ${si}_$j
                        foreach m {d1 t1 d2 t2 s1 s2 q1 q2} {
                            set $m [figure $res m_${m}_$k $dir]
                        }
                        # after the input rise the output sits at 1
                        # (positive unate) or 0; after the fall at the other
                        set want1 [expr {$pos ? $vdd : 0.0}]
                        set want2 [expr {$pos ? 0.0 : $vdd}]
                        if {abs($s1 - $want1) > $settled * $vdd || abs($s2 - $want2) > $settled * $vdd} {
                            return -code error "GCG-CHAR-071 $dir: the output did not settle (slew $slew, load $j: [format %.3f $s1] V and [format %.3f $s2] V); raise sim settle in characterization/config.tcl"
                        }
                        # internal energy of each event (config.tcl, units
                        # energy): the supply's energy minus half of the
                        # load's C V^2.  The source's current is negative
                        # while it delivers charge; V * C -> pJ: * 1e12
                        set half [expr {0.5 * [lindex $loads $j] * $vdd * $vdd}]
                        set e1 [expr {-$vdd * $q1 * 1e12 - $half}]
                        set e2 [expr {-$vdd * $q2 * 1e12 - $half}]
                        # first edge: the output rises if positive unate
                        if {$pos} {
                            lassign [list $d1 $t1 $e1 $d2 $t2 $e2] dr tr er df tf ef
                        } else {
                            lassign [list $d2 $t2 $e2 $d1 $t1 $e1] dr tr er df tf ef
                        }
                        # seconds -> ns
                        dict lappend row cell_rise [expr {$dr * 1e9}]
                        dict lappend row rise_transition [expr {$tr * 1e9}]
                        dict lappend row cell_fall [expr {$df * 1e9}]
                        dict lappend row fall_transition [expr {$tf * 1e9}]
                        dict lappend row rise_power $er
                        dict lappend row fall_power $ef
                    }
                    dict for {t v} $row {
                        dict set data $cell tables $key $t $slew $v
                    }
                    incr si
                }
                dict set data $cell arcs $key $arc
            } else {
                set spec [spec $cell]
                set k 0
                foreach v [vectors [dict get $spec inputs]] {
                    foreach p [dict get $spec pg] {
                        if {[conf pg $p rail] ne "vdd"} continue
                        # W -> nW
                        set w [expr {[figure $res m_leak_${k}_$p $dir] * 1e9}]
                        dict set data $cell leak $k $p [leak_nw $w $p $k $dir]
                    }
                    incr k
                }
                dict set data $cell cap [input_caps $res $dir $spec $vdd]
            }
        }
        return $data
    }

    proc liberty_header {corner} {
        set c [corner $corner]
        set vdd [dict get $c vdd]
        set ns [llength [conf slews]]
        set nl [llength [conf loads]]
        set s "/* [libname $corner] -- generated by characterization/mklib.tcl from ngspice\n"
        append s "   runs on the extracted netlists with parasitics (build/spice/*.pex.spice).\n"
        append s "   Delays 50 % in to 50 % out; transitions [conf threshold slew_lower]-[conf threshold slew_upper] % of the supply.\n"
        append s "   Internal energy (rise_power, fall_power, [conf units energy]): the energy drawn from the\n"
        append s "   cell's VPWR and VPB over the event minus half of C_load * VDD^2, on\n"
        append s "   both edges, as the kit's Liberty defines it (characterization/config.tcl).\n"
        if {[Registers] ne {}} { append s [seq_header_note] }
        append s "*/\n"
        append s "library (\"[libname $corner]\") \{\n"
        append s "    technology (cmos);\n"
        append s "    delay_model : table_lookup;\n"
        append s "    time_unit : \"[conf units time]\";\n"
        append s "    voltage_unit : \"1V\";\n"
        append s "    current_unit : \"1mA\";\n"
        append s "    leakage_power_unit : \"[conf units leakage]\";\n"
        append s "    pulling_resistance_unit : \"1kohm\";\n"
        regexp {^1(.*)$} [conf units cap] -> capu
        append s "    capacitive_load_unit (1, \"$capu\");\n"
        append s "    default_cell_leakage_power : 0;\n"
        append s "    default_fanout_load : 1;\n"
        append s "    default_inout_pin_cap : 0;\n"
        append s "    default_input_pin_cap : 0;\n"
        append s "    default_output_pin_cap : 0;\n"
        append s "    default_max_transition : [f6 [lindex [conf slews] end]];\n"
        append s "    nom_process : 1;\n"
        append s "    nom_temperature : [dict get $c temp];\n"
        append s "    nom_voltage : $vdd;\n"
        append s "    operating_conditions (\"$corner\") {\n"
        append s "        process : 1;\n"
        append s "        temperature : [dict get $c temp];\n"
        append s "        voltage : $vdd;\n"
        append s "        tree_type : balanced_tree;\n"
        append s "    }\n"
        append s "    default_operating_conditions : \"$corner\";\n"
        foreach {dir} {rise fall} {
            append s "    input_threshold_pct_$dir : [conf threshold delay];\n"
            append s "    output_threshold_pct_$dir : [conf threshold delay];\n"
            append s "    slew_lower_threshold_pct_$dir : [conf threshold slew_lower];\n"
            append s "    slew_upper_threshold_pct_$dir : [conf threshold slew_upper];\n"
        }
        append s "    slew_derate_from_library : 1;\n"
        foreach p [lsort [dict keys [conf pg]]] {
            set v [expr {[conf pg $p rail] eq "vdd" ? $vdd : 0}]
            append s "    voltage_map (\"$p\", $v);\n"
        }
        append s "    power_lut_template (\"power_template${ns}x$nl\") {\n"
        append s "        variable_1 : input_transition_time;\n"
        append s "        variable_2 : total_output_net_capacitance;\n"
        append s "        index_1 (\"[join [lmap x [conf slews] {f6 $x}] {, }]\");\n"
        append s "        index_2 (\"[join [lmap x [conf loads] {f6 $x}] {, }]\");\n"
        append s "    }\n"
        append s "    lu_table_template (\"delay_template${ns}x$nl\") {\n"
        append s "        variable_1 : input_net_transition;\n"
        append s "        variable_2 : total_output_net_capacitance;\n"
        append s "        index_1 (\"[join [lmap x [conf slews] {f6 $x}] {, }]\");\n"
        append s "        index_2 (\"[join [lmap x [conf loads] {f6 $x}] {, }]\");\n"
        append s "    }\n"
        if {[Registers] ne {}} { append s [seq_templates] }
        return $s
    }

    # Registers -- the cells of kind seq
    proc Registers {} {
        set out {}
        foreach c [gcg::cells] {
            if {[conf cells $c kind] eq "seq"} { lappend out $c }
        }
        return $out
    }

    proc pg_pins {spec} {
        set s ""
        foreach p [dict get $spec pg] {
            append s "        pg_pin (\"$p\") {\n"
            append s "            pg_type : [conf pg $p type];\n"
            append s "            voltage_name : \"$p\";\n"
            append s "        }\n"
        }
        return $s
    }

    proc related {spec} {
        set s ""
        foreach {attr type} {related_ground_pin primary_ground related_power_pin primary_power} {
            foreach p [dict get $spec pg] {
                if {[conf pg $p type] eq $type && $p in {VGND VPWR}} {
                    append s "            $attr : \"$p\";\n"
                }
            }
        }
        return $s
    }

    proc liberty_cell {cell spec data} {
        set ns [llength [conf slews]]
        set nl [llength [conf loads]]
        set s "\n    cell (\"$cell\") {\n"
        append s "        area : [format %.4f [dict get $spec area]];\n"
        append s "        cell_footprint : \"[dict get $spec footprint]\";\n"
        if {[dict get $spec kind] ne "logic"} {
            if {[dict get $spec devices] != 0} {
                return -code error "GCG-CHAR-073 $cell is a [dict get $spec kind] cell but its netlist has [dict get $spec devices] devices"
            }
            # no device, so no leakage path: 0 by construction
            append s "        cell_leakage_power : 0;\n"
            append s "        dont_touch : true;\n"
            append s "        dont_use : true;\n"
            append s [pg_pins $spec]
            append s "    \}\n"
            return $s
        }
        # the mean over the input states of the sum over the power pins,
        # and each state's groups
        set ins [dict get $spec inputs]
        append s [leakage_groups [dict get $data $cell leak] [vectors $ins]]
        append s [pg_pins $spec]
        foreach i $ins {
            set cr [dict get $data $cell cap $i rise]
            set cf [dict get $data $cell cap $i fall]
            append s "        pin (\"$i\") {\n"
            append s "            direction : input;\n"
            append s "            capacitance : [f6 [expr {($cr + $cf) / 2.0}]];\n"
            append s "            rise_capacitance : [f6 $cr];\n"
            append s "            fall_capacitance : [f6 $cf];\n"
            append s "            max_transition : [f6 [lindex [conf slews] end]];\n"
            append s [related $spec]
            append s "        }\n"
        }
        set idx "                    index_1 (\"[join [lmap x [conf slews] {f6 $x}] {, }]\");\n"
        append idx "                    index_2 (\"[join [lmap x [conf loads] {f6 $x}] {, }]\");\n"
        dict for {o f} [dict get $spec outputs] {
            append s "        pin (\"$o\") {\n"
            append s "            direction : output;\n"
            append s "            function : \"($f)\";\n"
            set arcs {}
            if {[dict exists $data $cell arcs]} {
                dict for {key arc} [dict get $data $cell arcs] {
                    if {[dict get $arc out] eq $o} { lappend arcs $key $arc }
                }
            }
            if {$arcs ne {}} {
                # the characterized range: the tables' largest load
                append s "            max_capacitance : [f6 [lindex [conf loads] end]];\n"
            }
            append s [related $spec]
            foreach {key arc} $arcs {
                set w [dict get $arc when]
                append s "            internal_power () {\n"
                append s "                related_pin : \"[dict get $arc in]\";\n"
                if {$w ne ""} { append s "                when : \"$w\";\n" }
                foreach t {rise_power fall_power} {
                    append s [Table $t power_template${ns}x$nl $idx [dict get $data $cell tables $key $t]]
                }
                append s "            }\n"
            }
            foreach {key arc} $arcs {
                set w [dict get $arc when]
                append s "            timing () {\n"
                append s "                related_pin : \"[dict get $arc in]\";\n"
                append s "                timing_sense : [dict get $arc sense];\n"
                append s "                timing_type : combinational;\n"
                if {$w ne ""} {
                    append s "                when : \"$w\";\n"
                    append s "                sdf_cond : \"$w\";\n"
                }
                foreach t {cell_rise rise_transition cell_fall fall_transition} {
                    append s [Table $t delay_template${ns}x$nl $idx [dict get $data $cell tables $key $t]]
                }
                append s "            }\n"
            }
            append s "        }\n"
        }
        append s "    }\n"
        return $s
    }

    # Table KIND TEMPLATE INDEX ROWS -- one table group; ROWS is a dict
    # slew -> values over the loads
    proc Table {kind template idx rows} {
        set s "                $kind (\"$template\") {\n$idx"
        set vals {}
        foreach slew [conf slews] {
            lappend vals "\"[join [lmap x [dict get $rows $slew] {f6 $x}] {, }]\""
        }
        append s "                    values ([join $vals ", \\\n                            "]);\n"
        append s "                }\n"
        return $s
    }

    # mklib DIR NPROC ?CORNERS? -- characterize every cell at every corner
    # (one pool of runs), write DIR/<library>__<corner>.lib; returns the
    # number of ngspice runs
    proc mklib {dir nproc {corners ""}} {
        if {$corners eq ""} { set corners [gcg::rule library corners] }
        set cells [gcg::cells]
        set runs [dict create]
        set all {}
        foreach corner $corners {
            corner $corner
            file delete -force [gcg::build run char $corner]
            dict set runs $corner [plan $cells $corner]
            lappend all {*}[lmap r [dict get $runs $corner] {dict get $r dir}]
        }
        runjobs $all $nproc
        # the registers' setup, hold and pulse-width searches, round by round
        set search [seqsearch $cells $corners $nproc]
        foreach corner $corners {
            set data [collect [dict get $runs $corner] [dict get [corner $corner] vdd]]
            set text [liberty_header $corner]
            foreach cell $cells {
                set spec [spec $cell]
                if {[dict get $spec kind] eq "seq"} {
                    append text [liberty_seq $cell $spec $data [dict get $search $corner $cell]]
                } else {
                    append text [liberty_cell $cell $spec $data]
                }
            }
            append text "\}\n"
            # written whole, then moved: a failed run leaves no partial file
            set out [file join $dir [libname $corner].lib]
            gcg::writefile $out.tmp $text
            file rename -force $out.tmp $out
        }
        set n [llength $all]
        dict for {corner cs} $search {
            dict for {cell d} $cs { set n [expr {max($n, [llength $all] + [dict get $d runs])}] }
        }
        return $n
    }
}

if {[info exists argv0] && [file tail $argv0] eq "mklib.tcl"} {
    set usage "usage: tclsh mklib.tcl -jobs N -dir FOLDER ?-corners {..}?"
    set opts [dict create -jobs 1 -dir "" -corners ""]
    if {[llength $argv] % 2 != 0} {
        puts stderr "GCG-CHAR-002 $usage"
        exit 2
    }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            puts stderr "GCG-CHAR-002 unknown option '$k'; $usage"
            exit 2
        }
        dict set opts $k $v
    }
    if {[dict get $opts -dir] eq ""} {
        puts stderr "GCG-CHAR-002 -dir FOLDER is required; $usage"
        exit 2
    }
    if {[catch {gcg::char::mklib [file normalize [dict get $opts -dir]] [dict get $opts -jobs] \
                    [dict get $opts -corners]} msg]} {
        puts stderr $msg
        exit 1
    }
    puts "[dict get $opts -dir]: $msg ngspice runs"
}
