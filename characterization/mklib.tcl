# mklib.tcl -- the Liberty file of the library at its tt corner, from our
# own ngspice runs on the extracted netlists with parasitics
# (build/spice/<cell>.pex.spice).
#
#   tclsh characterization/mklib.tcl -jobs N -out FILE.lib
#
# One run folder per deck, build/run/char/<cell>_<n>/ (deck.sp and
# ngspice.out), at most N ngspice processes at a time, each with one
# thread.  Figures: NLDM cell_rise/cell_fall/rise_transition/
# fall_transition over the slews x loads of config.tcl, input pin
# capacitance, leakage per input state and its mean, area from the LEF.
source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval gcg::char {

    proc f6 {v} { return [format %.6f $v] }

    # plan CELLS CORNER -- the runs: a list of {dir kind cell arc slew}
    proc plan {cells corner} {
        set runs {}
        foreach cell $cells {
            set spec [spec $cell]
            if {[dict get $spec kind] ne "logic"} continue
            set n 0
            set arcs [arcs $spec]
            if {[llength $arcs] == 0} {
                return -code error "GCG-CHAR-070 logic cell $cell has no timing arc"
            }
            foreach arc $arcs {
                foreach slew [conf slews] {
                    set dir [gcg::build run char ${cell}_$n]
                    file mkdir $dir
                    gcg::writefile [file join $dir deck.sp] [timing_deck $cell $spec $arc $slew $corner]
                    lappend runs [dict create dir $dir kind timing cell $cell arc $arc slew $slew]
                    incr n
                }
            }
            set dir [gcg::build run char ${cell}_$n]
            file mkdir $dir
            gcg::writefile [file join $dir deck.sp] [static_deck $cell $spec $arcs $corner]
            lappend runs [dict create dir $dir kind static cell $cell arcs $arcs]
        }
        return $runs
    }

    # collect RUNS -- per cell: {tables {in,out {cell_rise {rows} ...}}
    # leak {K W} cap {pin pF}}; checks that every output settled
    proc collect {runs vdd} {
        set data [dict create]
        set settled [conf sim settled]
        foreach r $runs {
            set dir [dict get $r dir]
            set cell [dict get $r cell]
            set res [results $dir]
            if {[dict get $r kind] eq "timing"} {
                set arc [dict get $r arc]
                set pos [expr {[dict get $arc sense] eq "positive_unate"}]
                set key "[dict get $arc in],[dict get $arc out]"
                set row [dict create cell_rise {} cell_fall {} rise_transition {} fall_transition {}]
                for {set j 0} {$j < [llength [conf loads]]} {incr j} {
                    set d1 [figure $res m_d1_$j $dir]; set t1 [figure $res m_t1_$j $dir]
                    set d2 [figure $res m_d2_$j $dir]; set t2 [figure $res m_t2_$j $dir]
                    set s1 [figure $res m_s1_$j $dir]; set s2 [figure $res m_s2_$j $dir]
                    # after the input rise the output sits at 1 (positive
                    # unate) or 0; after the fall at the other rail
                    set want1 [expr {$pos ? $vdd : 0.0}]
                    set want2 [expr {$pos ? 0.0 : $vdd}]
                    if {abs($s1 - $want1) > $settled * $vdd || abs($s2 - $want2) > $settled * $vdd} {
                        return -code error "GCG-CHAR-071 $dir: the output did not settle (load $j: [format %.3f $s1] V and [format %.3f $s2] V); raise sim settle in characterization/config.tcl"
                    }
                    # first edge: output rises if positive unate
                    if {$pos} {
                        lassign [list $d1 $t1 $d2 $t2] dr tr df tf
                    } else {
                        lassign [list $d2 $t2 $d1 $t1] dr tr df tf
                    }
                    # seconds -> ns
                    dict lappend row cell_rise [expr {$dr * 1e9}]
                    dict lappend row rise_transition [expr {$tr * 1e9}]
                    dict lappend row cell_fall [expr {$df * 1e9}]
                    dict lappend row fall_transition [expr {$tf * 1e9}]
                }
                dict for {k v} $row {
                    dict set data $cell tables $key $k [dict get $r slew] $v
                }
                dict set data $cell sense $key [dict get $arc sense]
            } else {
                set spec [spec $cell]
                set k 0
                foreach v [vectors [dict get $spec inputs]] {
                    # W -> nW
                    dict set data $cell leak $k [expr {[figure $res m_leak_$k $dir] * 1e9}]
                    incr k
                }
                foreach i [dict get $spec inputs] {
                    set qr [figure $res m_qr_$i $dir]
                    set qf [figure $res m_qf_$i $dir]
                    # charge drawn on the rise, returned on the fall: C -> pF
                    set c [expr {(-$qr + $qf) / 2.0 / $vdd * 1e12}]
                    if {$c <= 0} {
                        return -code error "GCG-CHAR-072 $dir: input $i shows no capacitance ($qr C, $qf C)"
                    }
                    dict set data $cell cap $i $c
                }
            }
        }
        return $data
    }

    # when VECTOR -- Liberty when string of an input state
    proc when {v} {
        set t {}
        dict for {p x} $v { lappend t [expr {$x ? $p : "!$p"}] }
        return [join $t &]
    }

    proc liberty_header {corner} {
        set c [corner $corner]
        set vdd [dict get $c vdd]
        set ns [llength [conf slews]]
        set nl [llength [conf loads]]
        set s "/* [libname] -- generated by characterization/mklib.tcl from ngspice\n"
        append s "   runs on the extracted netlists with parasitics (build/spice/*.pex.spice).\n"
        append s "   Delays 50 % in to 50 % out; transitions [conf threshold slew_lower]-[conf threshold slew_upper] % of the supply. */\n"
        append s "library (\"[libname]\") \{\n"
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
        append s "    lu_table_template (\"delay_template${ns}x$nl\") {\n"
        append s "        variable_1 : input_net_transition;\n"
        append s "        variable_2 : total_output_net_capacitance;\n"
        append s "        index_1 (\"[join [lmap x [conf slews] {f6 $x}] {, }]\");\n"
        append s "        index_2 (\"[join [lmap x [conf loads] {f6 $x}] {, }]\");\n"
        append s "    }\n"
        return $s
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
        set ins [dict get $spec inputs]
        set total 0.0
        set k 0
        set lp ""
        foreach v [vectors $ins] {
            set w [dict get $data $cell leak $k]
            set total [expr {$total + $w}]
            append lp "        leakage_power () {\n"
            append lp "            value : [format %.6g $w];\n"
            append lp "            when : \"[when $v]\";\n"
            append lp "        }\n"
            incr k
        }
        append s "        cell_leakage_power : [format %.6g [expr {$total / $k}]];\n"
        append s $lp
        append s [pg_pins $spec]
        foreach i $ins {
            append s "        pin (\"$i\") {\n"
            append s "            direction : input;\n"
            append s "            capacitance : [f6 [dict get $data $cell cap $i]];\n"
            append s "            max_transition : [f6 [lindex [conf slews] end]];\n"
            append s [related $spec]
            append s "        }\n"
        }
        dict for {o f} [dict get $spec outputs] {
            append s "        pin (\"$o\") {\n"
            append s "            direction : output;\n"
            append s "            function : \"($f)\";\n"
            append s "            max_capacitance : [f6 [lindex [conf loads] end]];\n"
            append s [related $spec]
            foreach i $ins {
                set key "$i,$o"
                if {![dict exists $data $cell tables $key]} continue
                append s "            timing () {\n"
                append s "                related_pin : \"$i\";\n"
                append s "                timing_sense : [dict get $data $cell sense $key];\n"
                append s "                timing_type : combinational;\n"
                foreach t {cell_rise rise_transition cell_fall fall_transition} {
                    append s "                $t (\"delay_template${ns}x$nl\") {\n"
                    append s "                    index_1 (\"[join [lmap x [conf slews] {f6 $x}] {, }]\");\n"
                    append s "                    index_2 (\"[join [lmap x [conf loads] {f6 $x}] {, }]\");\n"
                    set rows {}
                    foreach slew [conf slews] {
                        lappend rows "\"[join [lmap x [dict get $data $cell tables $key $t $slew] {f6 $x}] {, }]\""
                    }
                    append s "                    values ([join $rows ", \\\n                            "]);\n"
                    append s "                }\n"
                }
                append s "            }\n"
            }
            append s "        }\n"
        }
        append s "    }\n"
        return $s
    }

    # mklib OUT NPROC -- characterize every cell, write the Liberty file
    proc mklib {out nproc} {
        set corner [dict get [libcorner] name]
        set vdd [dict get [libcorner] vdd]
        set cells [gcg::cells]
        file delete -force [gcg::build run char]
        set runs [plan $cells $corner]
        runjobs [lmap r $runs {dict get $r dir}] $nproc
        set data [collect $runs $vdd]
        set text [liberty_header $corner]
        foreach cell $cells {
            append text [liberty_cell $cell [spec $cell] $data]
        }
        append text "\}\n"
        # written whole, then moved: a failed run leaves no partial file
        gcg::writefile $out.tmp $text
        file rename -force $out.tmp $out
        return [llength $runs]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "mklib.tcl"} {
    set opts [dict create -jobs 1 -out ""]
    if {[llength $argv] % 2 != 0} {
        puts stderr "GCG-CHAR-002 usage: tclsh mklib.tcl -jobs N -out FILE.lib"
        exit 2
    }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            puts stderr "GCG-CHAR-002 unknown option '$k'; usage: tclsh mklib.tcl -jobs N -out FILE.lib"
            exit 2
        }
        dict set opts $k $v
    }
    if {[dict get $opts -out] eq ""} {
        puts stderr "GCG-CHAR-002 -out FILE.lib is required"
        exit 2
    }
    if {[catch {gcg::char::mklib [file normalize [dict get $opts -out]] [dict get $opts -jobs]} msg]} {
        puts stderr $msg
        exit 1
    }
    puts "[dict get $opts -out]: $msg ngspice runs"
}
