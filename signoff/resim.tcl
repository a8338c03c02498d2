# resim.tcl -- independent re-simulation of the Liberty files (issue 6,
# item 1).  Shares no code with the characterizer (characterization/):
# other decks, other stimulus, other measurement, other lookup.
#
#   tclsh signoff/resim.tcl -lib-dir DIR -out REPORT ?-corners {..}?
#         ?-cells {..}? ?-jobs N? ?-run-dir DIR? ?-reuse DIR?
#
# For every cell of gcg::cells whose Liberty cell has signal pins, at every
# corner asked for (default: the tt and ss corners of the rule file), one
# ngspice deck (build/run/resim/<corner>/<cell>/deck.sp) holds
#   - per timing arc (an input, an output and a state of the other inputs
#     under which the input moves the output; the XOR/XNOR "when" arcs are
#     one state each), the cell driven by a real cell of the library (the
#     "driver" of the bench table, itself fed by an ideal ramp, so that the
#     input transition is a real waveform) and loaded by real cells plus a
#     capacitor; the other inputs tied by sources; the cell on its own
#     supply source and its input behind a 0 V source.  The input rises,
#     then falls.  Measured per edge: the input's transition (at the cell's
#     input pin), the delay and the output transition, the direction the
#     output moved, the energy from the cell's supply and the charge into
#     the input pin;
#   - per input state, the cell alone with its inputs tied (DC operating
#     point): its supply power (leakage) and its output levels.
# The Liberty side comes from OpenSTA where it can give it: one Verilog
# netlist per cell and corner (run folder: resim.v, sta.tcl, sta.log) with
# the same arcs, loads and ties (side inputs and load ties by
# set_case_analysis), the measured input transitions as
# set_input_transition and the capacitor as set_load.  Per arc, OpenSTA's
# delay calculation of every timing arc between the two pins (what
# report_dcalc prints: the delay and output transition looked up at that
# input transition and at the load, i.e. the load cells' Liberty
# capacitance plus the capacitor); the arc taken is the one whose "when"
# holds for the tied inputs (OpenSTA's own path search does the same under
# set_case_analysis, but merges the output transition of all arcs into the
# pin), and the output edge each input edge reaches is the Liberty's
# timing sense.  The input pin's rise/fall capacitance is the Cap column of
# the input port in report_checks; the Liberty function and the leakage
# per input state (VPWR and VPB groups together) come from OpenSTA's
# constant propagation and sta::instance_power under set_case_analysis of
# every input (run folder <corner>/discover/).
#
# Own Liberty reader (gcg::resim::lib::*): OpenSTA gives internal power only
# as report_power's average of the rise and fall energy of an output, with
# the "when" groups of one input averaged by their duty whatever the case
# analysis, so rise_power/fall_power of one arc and one state cannot be
# read back from it; nor does it keep the mean "capacitance" attribute when
# rise_capacitance/fall_capacitance are given, nor (through its Tcl
# commands) the measurement thresholds of the library header.  Those few
# figures are read from the file here, and the tables interpolated
# bilinearly with OpenSTA's rule (the two index points around the value,
# the last two beyond the ends).
#
# The internal energy follows the Liberty convention of the files' header:
# the energy drawn from the cell's own VPWR+VPB over the event minus half
# of C_load * VDD^2 on each edge, C_load the load OpenSTA sees.
#
# Input capacitance is one Liberty figure per pin and edge, while the
# measured one depends on the state of the other inputs (XOR/XNOR: ~10 %):
# the measured figure reported is the one of the measured range over the
# pin's states nearest the Liberty figure (the range is in the line).
#
# -reuse DIR takes the ngspice measurements of an earlier run (DIR/<corner>
# /<cell>/ngspice.log, whose deck.sp must be this bench's deck) instead of
# simulating: the Liberty side, OpenSTA and the comparison still run.
#
# The report has one line per corner, cell and entry:
#   CORNER CELL TYPE WHAT MEASURED LIBERTY DIFF LIMIT PASS|FAIL ?key value..?
# then per corner and entry type the worst error ("worst ..."), and
# "result pass" or "result fail" (signoff/verdict.tcl).  Exit 1 on any FAIL.
# Errors (GCG-RESIM-0NN) leave no report.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]

namespace eval gcg::resim {

    # ---- limits ------------------------------------------------------------
    # A measured figure passes when it is within rel (fraction of the
    # Liberty figure) or abs (in the unit given), whichever is larger, of
    # the Liberty figure; an "exact" type must be equal.
    #   delays, transitions  5 % or 2 ps (issue 6)
    #   capacitance          5 % or 0.1 fF (the measured range over the
    #                        pin's states, see below; a plain cell's pin is
    #                        within 0.3 % of the Liberty figure)
    #   internal energy      10 % or 1 fJ (the energy crosses zero on the
    #                        falling edge; measured within about 2 %)
    #   leakage              10 % or 1 pW (the same DC solution: within
    #                        0.01 %; the floor for the fW states)
    #   timing_sense, function   equal
    # Each damage of tests/resim.test fails one of these: one table entry
    # x2 or x0.5, cell_rise/cell_fall swapped, timing_sense flipped, the ss
    # file holding the ff corner, a capacitance, an internal power table or
    # a leakage x2.
    variable limits {
        cell_rise        {rel 0.05 abs 0.002   unit ns}
        cell_fall        {rel 0.05 abs 0.002   unit ns}
        rise_transition  {rel 0.05 abs 0.002   unit ns}
        fall_transition  {rel 0.05 abs 0.002   unit ns}
        timing_sense     {exact 1}
        function         {exact 1}
        capacitance      {rel 0.05 abs 0.0001  unit pF}
        rise_capacitance {rel 0.05 abs 0.0001  unit pF}
        fall_capacitance {rel 0.05 abs 0.0001  unit pF}
        rise_power       {rel 0.10 abs 0.001   unit pJ}
        fall_power       {rel 0.10 abs 0.001   unit pJ}
        leakage          {rel 0.10 abs 0.001   unit nW}
    }
    # Registers (a Liberty cell with an ff group; issue 7): the clock-to-Q
    # arc under the same delay and transition limits, and the setup and
    # hold constraints as exact types: at the Liberty limit plus a margin
    # (seqbench margin_rel of the limit or margin_abs ns, whichever is
    # larger) outside the window the register must hold ("holds"), at the
    # limit minus the margin it must not ("fails"), each D edge.  A trial
    # holds when Q reaches the captured value and its clock-to-Q is at most
    # (1 + pushout) times the clock-to-Q with D settled long before (the
    # criterion the Liberty header states).  Damages of tests/resim.test
    # that fail here: clock-to-Q x2 and x0.5, the arc's rise and fall
    # tables swapped, setup and hold swapped, a setup too small.
    lappend limits setup_rising {exact 1} hold_rising {exact 1}
    # the order of the entry types in the summary
    variable types {cell_rise cell_fall rise_transition fall_transition timing_sense
        function capacitance rise_capacitance fall_capacitance rise_power fall_power leakage
        setup_rising hold_rising}
    # the entry types of a register
    variable seqtypes {cell_rise cell_fall rise_transition fall_transition setup_rising hold_rising}

    # ---- the bench ---------------------------------------------------------
    # driver      the cell (of the library) that drives the input under test,
    #             from its pin din to its pin dout, fed by an ideal ramp of
    #             ramp ns (0-100 %); driver_cap pF more on its output puts
    #             the input transition between the table's slew indices
    # loads       cells whose input pin (and ties of their other inputs)
    #             sit on the output, with cap pF more: a load between the
    #             table's load indices
    # tstart      ns before the first edge; window ns from an edge to the
    #             next (the output must have settled to within settled *
    #             VDD of a rail by then); tstep/tmax ns the transient's step
    #             and largest internal step
    # pg          the supply pins (SKY130's) and their rail
    # The point: buf_2, the library's strongest cell, drives the input
    # (input transitions of 19-34 ps at tt, 27-45 ps at ss, between the slew
    # indices 0.01, 0.03 and 0.08 ns); the load is inv_1's input plus 0.015 pF,
    # about 0.0175 pF, halfway between the load indices 0.01 and 0.025.
    # Against a real driver's waveform (slow tails, the cell's own Miller
    # kick on its input) the tables, characterized with linear ramps, are
    # optimistic: here by up to about 4 % (cell_fall of inv_1 and nor2_1).
    # The error grows with the input transition: with inv_1 plus 6 fF as
    # the driver (45-100 ps, load inv_1 plus 0.006 pF) the same arcs come
    # out up to 12 % (delay) and 17 % (transition) slower than the tables,
    # past the 5 % limit.
    variable bench {
        driver     sky130_gcg_sc__buf_2
        din        A
        dout       X
        ramp       0.10
        driver_cap 0.0
        loads      {{sky130_gcg_sc__inv_1 A {}}}
        cap        0.015
        tstart     0.2
        window     2.0
        tstep      0.001
        tmax       0.002
        settled    0.05
        pg         {VPWR vdd VPB vdd VGND gnd VNB gnd}
    }

    # The register bench: CLK and D each driven by the bench's driver (fed
    # by an ideal ramp of ramp ns) and Q loaded as a logic output (loads
    # and cap); ns of the sources' 50 % points: CLK rises at t_load (loads
    # the first value), falls at t_fall, rises at t_edge (the edge under
    # test); D settled settle_d before t_edge in the references; Q read at
    # t_stop.  A first deck measures the references (the CLK and D pin
    # transitions, the drivers' delays, clock-to-Q); the second places
    # each trial's D edge at its pin from the Liberty limit at those
    # transitions.  stages: cell -> {hold NETS own NET}: the internal nets
    # (labelled in its extracted netlist) that must keep their value on
    # the edge under test, which always moves Q: the secure register's
    # DFF2 stage s2 (one stage toggles per edge), read between t_fall and
    # t_edge and at t_stop, a trial that moves one failing; and the
    # register's own stage (DFF1's s1).  Each trial then runs once per
    # level of the held stages (Copies), every one of which must pass.
    variable seqbench {
        margin_rel 0.15
        margin_abs 0.015
        pushout    0.10
        t_load     1.0
        t_fall     3.0
        t_edge     5.0
        settle_d   1.5
        t_stop     8.0
        stages     {sky130_gcg_sc__sdfxtp_1 {hold {s2} own s1}}
    }
    proc seqbench {key} {
        variable seqbench
        return [dict get $seqbench $key]
    }

    proc bench {key} {
        variable bench
        return [dict get $bench $key]
    }

    # ---- corners -----------------------------------------------------------
    # corner NAME -- {process temp vdd} of a corner name of the rule file
    # (PP_TTTC_VvVV, n for a negative temperature)
    proc corner {name} {
        set corners [gcg::rule library corners]
        if {$name ni $corners} {
            return -code error "GCG-RESIM-004 corner '$name' is not one of the library corners ($corners) of rules/sky130_gcg.tcl"
        }
        if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> p neg t vi vf]} {
            return -code error "GCG-RESIM-005 corner name '$name' is not of the form tt_025C_1v80"
        }
        scan $t %d temp
        if {$neg ne ""} { set temp [expr {-$temp}] }
        return [dict create process $p temp $temp vdd [expr {double("$vi.$vf")}]]
    }

    # default_corners -- the tt and ss corners of the rule file
    proc default_corners {} {
        set out {}
        foreach c [gcg::rule library corners] {
            if {[dict get [corner $c] process] in {tt ss}} { lappend out $c }
        }
        return $out
    }

    proc libfile {dir corner} {
        return [file join $dir "[gcg::rule library name]__$corner.lib"]
    }

    # ---- the comparison ----------------------------------------------------
    # judge TYPE MEASURED LIBERTY -- {diff D limit L verdict PASS|FAIL}; a
    # Liberty figure "none" (the Liberty has no such entry) fails
    proc judge {type measured liberty} {
        variable limits
        if {![dict exists $limits $type]} {
            return -code error "GCG-RESIM-060 no limit for entry type '$type'"
        }
        set lim [dict get $limits $type]
        if {[dict exists $lim exact]} {
            set ok [expr {$measured eq $liberty}]
            return [dict create diff [expr {$ok ? "same" : "differs"}] limit equal \
                verdict [expr {$ok ? "PASS" : "FAIL"}]]
        }
        if {![string is double -strict $measured]} {
            return -code error "GCG-RESIM-061 $type: measured figure '$measured' is not a number"
        }
        if {![string is double -strict $liberty]} {
            return [dict create diff - limit - verdict FAIL]
        }
        set limit [expr {max([dict get $lim rel] * abs($liberty), [dict get $lim abs])}]
        set diff [expr {$measured - $liberty}]
        return [dict create diff $diff limit $limit \
            verdict [expr {abs($diff) <= $limit ? "PASS" : "FAIL"}]]
    }

    # ---- Liberty reader (internal power, mean capacitance, thresholds) -----
    namespace eval lib {
        # read FILE -- the library group: a dict {type T args A attrs D
        # groups L}; attrs maps a simple attribute to its value and a
        # complex one to the list of its arguments
        proc read {file} {
            set text [gcg::readfile $file]
            regsub -all {/\*.*?\*/} $text " " text
            regsub -all {\\\r?\n} $text " " text
            set toks [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
            set pos 0
            set g [Statement $toks pos $file]
            if {[dict get $g type] ne "library"} {
                return -code error "GCG-RESIM-040 $file: the file does not start with a library group"
            }
            return $g
        }
        proc Unq {t} {
            if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
            return $t
        }
        proc Statement {toks posv file} {
            upvar 1 $posv pos
            set name [lindex $toks $pos]
            set next [lindex $toks [expr {$pos + 1}]]
            if {$next eq ":"} {
                set v [Unq [lindex $toks [expr {$pos + 2}]]]
                incr pos 3
                if {[lindex $toks $pos] eq ";"} { incr pos }
                return [dict create kind simple name $name value $v]
            }
            if {$next ne "("} {
                return -code error "GCG-RESIM-040 $file: unexpected '$name $next' in the Liberty file"
            }
            incr pos 2
            set args {}
            while {[lindex $toks $pos] ne ")"} {
                if {$pos >= [llength $toks]} {
                    return -code error "GCG-RESIM-040 $file: unclosed '(' after $name"
                }
                set t [lindex $toks $pos]
                if {$t ne ","} { lappend args [Unq $t] }
                incr pos
            }
            incr pos
            if {[lindex $toks $pos] eq "\{"} {
                incr pos
                set g [dict create type $name args $args attrs {} groups {}]
                while {[lindex $toks $pos] ne "\}"} {
                    if {$pos >= [llength $toks]} {
                        return -code error "GCG-RESIM-040 $file: unclosed group $name ($args)"
                    }
                    set s [Statement $toks pos $file]
                    switch -exact -- [dict get $s kind] {
                        simple  { dict set g attrs [dict get $s name] [dict get $s value] }
                        complex { dict set g attrs [dict get $s name] [dict get $s args] }
                        default { dict lappend g groups $s }
                    }
                }
                incr pos
                dict set g kind group
                return $g
            }
            if {[lindex $toks $pos] eq ";"} { incr pos }
            return [dict create kind complex name $name args $args]
        }

        # attr GROUP NAME -- an attribute's value, "" when absent
        proc attr {g name} {
            if {[dict exists $g attrs $name]} { return [dict get $g attrs $name] }
            return ""
        }
        # groups GROUP TYPE ?ARG? -- the subgroups of a type (and first arg)
        proc groups {g type {arg ""}} {
            set out {}
            foreach s [dict get $g groups] {
                if {[dict get $s type] ne $type} continue
                if {$arg ne "" && [lindex [dict get $s args] 0] ne $arg} continue
                lappend out $s
            }
            return $out
        }
        proc one {g type arg what} {
            set l [groups $g $type $arg]
            if {[llength $l] != 1} {
                return -code error "GCG-RESIM-041 the Liberty file has [llength $l] $type ($arg) groups in $what, not one"
            }
            return [lindex $l 0]
        }
        proc numbers {s} {
            set out {}
            foreach x [split $s ,] {
                set x [string trim $x]
                if {![string is double -strict $x]} {
                    return -code error "GCG-RESIM-040 '$x' in a Liberty table is not a number"
                }
                lappend out $x
            }
            return $out
        }

        # table LIB GROUP -- {slews loads values} of a 2-D table group,
        # indices from the group or its template; values[slew][load]
        proc table {libg g} {
            set tname [lindex [dict get $g args] 0]
            set tmpl {}
            foreach tt {power_lut_template lu_table_template} {
                foreach t [groups $libg $tt $tname] { set tmpl $t }
            }
            if {$tmpl eq {}} {
                return -code error "GCG-RESIM-041 the Liberty file has no template $tname"
            }
            set v1 [attr $tmpl variable_1]
            set v2 [attr $tmpl variable_2]
            set i1 [numbers [lindex [expr {[attr $g index_1] ne "" ? [attr $g index_1] : [attr $tmpl index_1]}] 0]]
            set i2 [numbers [lindex [expr {[attr $g index_2] ne "" ? [attr $g index_2] : [attr $tmpl index_2]}] 0]]
            set rows [lmap r [attr $g values] {numbers $r}]
            if {[llength $rows] != [llength $i1]} {
                return -code error "GCG-RESIM-041 table $tname: [llength $rows] rows for [llength $i1] index_1 values"
            }
            foreach r $rows {
                if {[llength $r] != [llength $i2]} {
                    return -code error "GCG-RESIM-041 table $tname: a row of [llength $r] values for [llength $i2] index_2 values"
                }
            }
            set slewvars {input_transition_time input_net_transition}
            set capvar total_output_net_capacitance
            if {$v1 in $slewvars && $v2 eq $capvar} {
                return [list $i1 $i2 $rows]
            }
            if {$v2 in $slewvars && $v1 eq $capvar} {
                # transpose: rows by slew
                set t {}
                for {set j 0} {$j < [llength $i2]} {incr j} {
                    lappend t [lmap r $rows {lindex $r $j}]
                }
                return [list $i2 $i1 $t]
            }
            return -code error "GCG-RESIM-041 template $tname has variables '$v1' and '$v2', not a transition and a load"
        }
    }

    # axis AXIS X -- {index fraction}: OpenSTA's two points around X (the
    # first or last two beyond the ends) and X's place between them
    proc axis {ax x} {
        set n [llength $ax]
        if {$n == 1} { return [list 0 0.0] }
        set i 0
        if {$x >= [lindex $ax end]} {
            set i [expr {$n - 2}]
        } elseif {$x > [lindex $ax 0]} {
            while {$i < $n - 2 && $x >= [lindex $ax [expr {$i + 1}]]} { incr i }
        }
        set lo [lindex $ax $i]
        set hi [lindex $ax [expr {$i + 1}]]
        return [list $i [expr {($x - $lo) / ($hi - $lo)}]]
    }

    # interp TABLE SLEW LOAD -- bilinear interpolation of {slews loads values}
    proc interp {tab slew load} {
        lassign $tab s l v
        lassign [axis $s $slew] i dx
        lassign [axis $l $load] j dy
        set i1 [expr {[llength $s] > 1 ? $i + 1 : $i}]
        set j1 [expr {[llength $l] > 1 ? $j + 1 : $j}]
        set y00 [lindex $v $i $j]
        set y01 [lindex $v $i $j1]
        set y10 [lindex $v $i1 $j]
        set y11 [lindex $v $i1 $j1]
        return [expr {(1 - $dx) * (1 - $dy) * $y00 + (1 - $dx) * $dy * $y01
                      + $dx * (1 - $dy) * $y10 + $dx * $dy * $y11}]
    }

    # beval EXPR STATE -- 0/1 of a Liberty boolean expression (! ' & * | +
    # ^, parentheses, 0 1) with the pins' values of the dict STATE
    proc beval {text state} {
        set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S} $text]
        set pos 0
        set v [Bor $toks pos $state $text]
        if {$pos != [llength $toks]} {
            return -code error "GCG-RESIM-042 expression '$text': unexpected '[lindex $toks $pos]'"
        }
        return $v
    }
    proc Bor {toks posv state text} {
        upvar 1 $posv pos
        set v [Bxor $toks pos $state $text]
        while {[lindex $toks $pos] in {| +}} {
            incr pos
            set w [Bxor $toks pos $state $text]
            set v [expr {$v || $w}]
        }
        return $v
    }
    proc Bxor {toks posv state text} {
        upvar 1 $posv pos
        set v [Band $toks pos $state $text]
        while {[lindex $toks $pos] eq "^"} {
            incr pos
            set w [Band $toks pos $state $text]
            set v [expr {$v != $w}]
        }
        return $v
    }
    proc Band {toks posv state text} {
        upvar 1 $posv pos
        set v [Bnot $toks pos $state $text]
        while {[lindex $toks $pos] in {& *}} {
            incr pos
            set w [Bnot $toks pos $state $text]
            set v [expr {$v && $w}]
        }
        return $v
    }
    proc Bnot {toks posv state text} {
        upvar 1 $posv pos
        set t [lindex $toks $pos]
        if {$t eq "!"} {
            incr pos
            return [expr {![Bnot $toks pos $state $text]}]
        }
        if {$t eq "("} {
            incr pos
            set v [Bor $toks pos $state $text]
            if {[lindex $toks $pos] ne ")"} {
                return -code error "GCG-RESIM-042 expression '$text': missing ')'"
            }
            incr pos
        } elseif {$t in {0 1}} {
            incr pos
            set v $t
        } elseif {[regexp {^[A-Za-z_]} $t]} {
            if {![dict exists $state $t]} {
                return -code error "GCG-RESIM-042 expression '$text': no value for pin $t"
            }
            incr pos
            set v [expr {[dict get $state $t] ? 1 : 0}]
        } else {
            return -code error "GCG-RESIM-042 expression '$text': unexpected '$t'"
        }
        while {[lindex $toks $pos] eq "'"} {
            incr pos
            set v [expr {!$v}]
        }
        return $v
    }

    # internal_energy LIBG CELL OUT IN STATE EDGE SLEW LOAD -- the Liberty's
    # rise_power/fall_power (EDGE of the output) of the internal_power group
    # of OUT related to IN whose "when" holds in STATE, at SLEW and LOAD;
    # "none" when no group applies
    proc internal_energy {libg cell out in state edge slew load} {
        set c [lib::one $libg cell $cell "the library"]
        set p [lib::one $c pin $out "cell $cell"]
        set hits {}
        foreach g [lib::groups $p internal_power] {
            if {[lib::attr $g related_pin] ne $in} continue
            set w [lib::attr $g when]
            if {$w ne "" && ![beval $w $state]} continue
            lappend hits $g
        }
        if {[llength $hits] == 0} { return none }
        if {[llength $hits] > 1} {
            return -code error "GCG-RESIM-041 $cell: [llength $hits] internal_power groups of $out related to $in hold in state $state"
        }
        set t [lib::groups [lindex $hits 0] ${edge}_power]
        if {[llength $t] != 1} { return none }
        return [interp [lib::table $libg [lindex $t 0]] $slew $load]
    }

    # mean_capacitance LIBG CELL PIN -- the pin's "capacitance" attribute
    proc mean_capacitance {libg cell pin} {
        set c [lib::one $libg cell $cell "the library"]
        set p [lib::one $c pin $pin "cell $cell"]
        set v [lib::attr $p capacitance]
        return [expr {[string is double -strict $v] ? $v : "none"}]
    }

    # thresholds LIBG -- {delay lower upper} (% of the supply) of the
    # library header; rise and fall must agree
    proc thresholds {libg file} {
        set out {}
        foreach {k a} {delay input_threshold_pct lower slew_lower_threshold_pct upper slew_upper_threshold_pct} {
            set r [lib::attr $libg ${a}_rise]
            set f [lib::attr $libg ${a}_fall]
            if {![string is double -strict $r] || $r != $f} {
                return -code error "GCG-RESIM-043 $file: ${a}_rise '$r' and ${a}_fall '$f' are not one number"
            }
            lappend out $r
        }
        set o [lib::attr $libg output_threshold_pct_rise]
        if {$o ne "" && $o != [lindex $out 0]} {
            return -code error "GCG-RESIM-043 $file: output threshold $o differs from the input threshold [lindex $out 0]"
        }
        return $out
    }

    # ---- netlists ----------------------------------------------------------
    # ports CELL -- the port order of CELL's extracted netlist
    variable portcache [dict create]
    proc ports {cell} {
        variable portcache
        if {[dict exists $portcache $cell]} { return [dict get $portcache $cell] }
        set f [gcg::build spice $cell.pex.spice]
        foreach line [split [gcg::readfile $f] \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> name rest] && $name eq $cell} {
                set ports [regexp -all -inline {\S+} $rest]
                dict set portcache $cell $ports
                return $ports
            }
        }
        return -code error "GCG-RESIM-020 $f has no .subckt $cell"
    }

    # xline NAME CELL NODES SUPPLY -- an X line, ports by name; supply pins
    # not in NODES go to SUPPLY (power) or 0 (ground)
    proc xline {name cell nodes supply} {
        set line "X$name"
        foreach p [ports $cell] {
            if {[dict exists $nodes $p]} {
                append line " [dict get $nodes $p]"
            } elseif {[dict exists [bench pg] $p]} {
                append line " [expr {[dict get [bench pg] $p] eq "vdd" ? $supply : 0}]"
            } else {
                return -code error "GCG-RESIM-021 instance $name of $cell: no node for port $p"
            }
        }
        return "$line $cell\n"
    }

    proc ns {v} { return "[format %.6g $v]n" }

    # states PINS -- every assignment of 0/1 to PINS, as dicts
    proc states {pins} {
        set out [list [dict create]]
        foreach p $pins {
            set next {}
            foreach s $out {
                foreach v {0 1} { lappend next [dict merge $s [dict create $p $v]] }
            }
            set out $next
        }
        return $out
    }
    proc statestr {s} {
        if {[dict size $s] == 0} { return "-" }
        set l {}
        dict for {p v} $s { lappend l "$p=$v" }
        return [join $l ,]
    }

    # arcs INFO -- the timing arcs of a cell from its Liberty truth table
    # (OpenSTA's): {in out side} for every input, output and state of the
    # other inputs in which the input moves the output
    proc arcs {info} {
        set ins [dict get $info inputs]
        set tt [dict get $info truth]
        set out {}
        foreach o [dict get $info outputs] {
            foreach i $ins {
                set others [lsearch -all -inline -exact -not $ins $i]
                foreach s [states $others] {
                    set v0 [dict get $tt [statestr [Ordered $ins [dict merge $s [dict create $i 0]]]] $o]
                    set v1 [dict get $tt [statestr [Ordered $ins [dict merge $s [dict create $i 1]]]] $o]
                    if {$v0 in {0 1} && $v1 in {0 1} && $v0 != $v1} {
                        lappend out [dict create in $i out $o side $s]
                    }
                }
            }
        }
        return $out
    }
    proc Ordered {pins s} {
        set d [dict create]
        foreach p $pins { dict set d $p [dict get $s $p] }
        return $d
    }
    proc arcname {a} {
        set n "[dict get $a in]->[dict get $a out]"
        if {[dict size [dict get $a side]] > 0} { append n "([statestr [dict get $a side]])" }
        return $n
    }

    # Head TITLE CORNER CELL DRIVER -- a deck's first lines: the models at
    # the corner, the extracted netlists of the cell, its driver and the
    # bench's loads, the supply and the tie nodes
    proc Head {title c cell drv} {
        set d "$title\n"
        append d ".lib \"[gcg::kitfile models]\" [dict get $c process]\n"
        append d ".temp [dict get $c temp]\n"
        set subs [list $cell $drv]
        foreach l [bench loads] { lappend subs [lindex $l 0] }
        foreach x [lsort -unique $subs] {
            append d ".include \"[gcg::build spice $x.pex.spice]\"\n"
        }
        set vdd [dict get $c vdd]
        append d "Vvdd vdd 0 $vdd\nVhi hi 0 $vdd\nVlo lo 0 0\n"
        return $d
    }

    # deck CELL INFO CORNER THRESH -- the ngspice deck of one cell at one
    # corner (see the header); THRESH {delay lower upper} in %
    proc deck {cell info corner thresh} {
        set c [corner $corner]
        set vdd [dict get $c vdd]
        lassign $thresh pd pl pu
        set vm [expr {$vdd * $pd / 100.0}]
        set vl [expr {$vdd * $pl / 100.0}]
        set vu [expr {$vdd * $pu / 100.0}]
        set t1 [bench tstart]
        set t2 [expr {$t1 + [bench window]}]
        set t3 [expr {$t2 + [bench window]}]
        set r [bench ramp]
        set drv [bench driver]
        set d [Head "* resim $cell $corner" $c $cell $drv]
        set ctl "op\n"
        set meas ""
        # leakage and output levels per input state
        set j 0
        foreach s [states [dict get $info inputs]] {
            set nodes [dict create]
            dict for {p v} $s { dict set nodes $p [expr {$v ? "hi" : "lo"}] }
            foreach o [dict get $info outputs] { dict set nodes $o z${j}_$o }
            append d "Vq$j q$j 0 $vdd\n"
            append d [xline L$j $cell $nodes q$j]
            append ctl "let lk_$j = -$vdd * vq$j#branch\necho \"RESIM lk_$j \$&lk_$j\"\n"
            foreach o [dict get $info outputs] {
                append ctl "let lv_${j}_$o = v(z${j}_$o)\necho \"RESIM lv_${j}_$o \$&lv_${j}_$o\"\n"
            }
            incr j
        }
        # one bench per arc: source -> driver -> 0 V sense -> cell -> loads
        set k 0
        foreach a [dict get $info arcs] {
            set in [dict get $a in]
            set o [dict get $a out]
            # the cell's input rises at t1 and falls at t2: the source does
            # the same through a buffer, the opposite through an inverter
            set v0 [expr {[dict get $info driver_inverts] ? $vdd : 0}]
            set v1 [expr {$vdd - $v0}]
            append d "Vsrc$k s$k 0 PWL(0 $v0 [ns $t1] $v0 [ns [expr {$t1 + $r}]] $v1 [ns $t2] $v1 [ns [expr {$t2 + $r}]] $v0)\n"
            append d [xline D$k $drv [dict create [bench din] s$k [bench dout] d$k] vdd]
            if {[bench driver_cap] > 0} { append d "Cd$k d$k 0 [bench driver_cap]p\n" }
            append d "Vs$k d$k i$k 0\n"
            append d "Vp$k p$k 0 $vdd\n"
            set nodes [dict create $in i$k]
            dict for {p v} [dict get $a side] { dict set nodes $p [expr {$v ? "hi" : "lo"}] }
            foreach oo [dict get $info outputs] { dict set nodes $oo [expr {$oo eq $o ? "o$k" : "n${k}_$oo"}] }
            append d [xline U$k $cell $nodes p$k]
            set m 0
            foreach l [bench loads] {
                lassign $l lc lp lties
                set ln [dict create $lp o$k]
                dict for {p v} $lties { dict set ln $p [expr {$v ? "hi" : "lo"}] }
                foreach {pp pdir} [dict get $info loadpins $lc] {
                    if {![dict exists $ln $pp]} { dict set ln $pp "m${k}_${m}_$pp" }
                }
                append d [xline M${k}_$m $lc $ln vdd]
                incr m
            }
            append d "Cl$k o$k 0 [bench cap]p\n"
            foreach n {1 2} from [list $t1 $t2] to [list $t2 $t3] {
                set td [ns $from]
                foreach {v node} [list i i$k o o$k] {
                    append meas "meas tran ${v}m${n}_$k when v($node)=$vm td=$td cross=1\n"
                    append meas "meas tran ${v}l${n}_$k when v($node)=$vl td=$td cross=1\n"
                    append meas "meas tran ${v}u${n}_$k when v($node)=$vu td=$td cross=1\n"
                }
                append meas "meas tran qp${n}_$k integ i(Vp$k) from=$td to=[ns $to]\n"
                append meas "meas tran qs${n}_$k integ i(Vs$k) from=$td to=[ns $to]\n"
                append meas "let dl${n}_$k = om${n}_$k - im${n}_$k\n"
                append meas "let ot${n}_$k = abs(ou${n}_$k - ol${n}_$k)\n"
                append meas "let it${n}_$k = abs(iu${n}_$k - il${n}_$k)\n"
                append meas "let en${n}_$k = -$vdd * qp${n}_$k\n"
                foreach x {dl ot it en qs} {
                    append meas "echo \"RESIM ${x}${n}_$k \$&${x}${n}_$k\"\n"
                }
            }
            foreach n {0 1 2} at [list $t1 $t2 $t3] {
                foreach {v node} [list vi i$k vo o$k] {
                    append meas "meas tran ${v}${n}_$k find v($node) at=[ns $at]\n"
                    append meas "echo \"RESIM ${v}${n}_$k \$&${v}${n}_$k\"\n"
                }
            }
            incr k
        }
        if {$k > 0} {
            append ctl "tran [ns [bench tstep]] [ns $t3] 0 [ns [bench tmax]]\n$meas"
        }
        append d ".control\nset num_threads=1\n${ctl}echo \"RESIM done 1\"\n.endc\n.end\n"
        return $d
    }

    # measured LOG -- dict of the RESIM figures of an ngspice log
    proc measured {log} {
        set r [dict create]
        foreach line [split [gcg::readfile $log] \n] {
            if {[regexp {^RESIM (\S+) (\S+)\s*$} $line -> n v] && [string is double -strict $v]} {
                dict set r $n $v
            }
        }
        if {![dict exists $r done]} {
            return -code error "GCG-RESIM-031 $log: ngspice did not finish the deck"
        }
        return $r
    }
    proc fig {res name log} {
        if {![dict exists $res $name]} {
            return -code error "GCG-RESIM-031 ngspice measured no $name (see $log)"
        }
        return [dict get $res $name]
    }

    # level V VDD WHAT -- 0 or 1 for a settled node; GCG-RESIM-032 otherwise
    proc level {v vdd what} {
        set tol [expr {[bench settled] * $vdd}]
        if {$v <= $tol} { return 0 }
        if {$v >= $vdd - $tol} { return 1 }
        return -code error "GCG-RESIM-032 $what is at $v V, not settled at a rail (within [bench settled] of $vdd V)"
    }

    # ---- OpenSTA -----------------------------------------------------------
    # runsta SCRIPT LOG -- run OpenSTA on a script, its output into LOG
    proc runsta {script log} {
        if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} text]} {
            gcg::writefile $log $text
            return -code error "GCG-RESIM-010 OpenSTA failed on $script (see $log): [lindex [split $text \n] end]"
        }
        gcg::writefile $log $text
        return $text
    }

    # discover LIBFILE CELLS DIR -- per cell of CELLS that the Liberty holds:
    # {pins {P dir ..} inputs outputs truth {STATE {OUT v}} leak {STATE nW}}
    # from OpenSTA (constant propagation and instance power under
    # set_case_analysis of every input)
    proc discover {libfile cells dir} {
        file mkdir $dir
        set s "read_liberty {$libfile}\n"
        append s "foreach c {$cells} {\n"
        append s "  set lc \[get_lib_cells -quiet */\$c\]\n"
        append s "  if {\[llength \$lc\] == 0} { puts \"RESIM nocell \$c\"; continue }\n"
        append s "  foreach p \[get_lib_pins -quiet */\$c/*\] { puts \"RESIM pin \$c \[get_name \$p\] \[get_property \$p direction\]\" }\n"
        append s "}\n"
        gcg::writefile [file join $dir pins.tcl] $s
        set text [runsta [file join $dir pins.tcl] [file join $dir pins.log]]
        set info [dict create]
        set missing {}
        foreach line [split $text \n] {
            if {![string match "RESIM *" $line]} continue
            switch -exact -- [lindex $line 1] {
                nocell { lappend missing [lindex $line 2] }
                pin {
                    lassign [lrange $line 2 end] c p pdir
                    dict set info $c pins $p $pdir
                }
            }
        }
        if {[llength $missing] > 0} {
            return -code error "GCG-RESIM-011 $libfile has no cell [join $missing {, }]"
        }
        # the cells with signal pins: truth table and leakage per state
        set ports {}
        set body ""
        set i 0
        set withpins {}
        foreach c $cells {
            if {![dict exists $info $c pins]} continue
            lappend withpins $c
            set conns {}
            set ins {}
            set outs {}
            dict for {p pdir} [dict get $info $c pins] {
                if {$pdir ni {input output}} {
                    return -code error "GCG-RESIM-012 $c pin $p is $pdir; the bench knows input and output pins only"
                }
                lappend ports "u${i}_$p"
                lappend conns ".$p\(u${i}_$p\)"
                if {$pdir eq "input"} { lappend ins $p } else { lappend outs $p }
            }
            dict set info $c inputs $ins
            dict set info $c outputs $outs
            append body "  $c u$i ([join $conns {, }]);\n"
            incr i
        }
        if {[llength $withpins] == 0} { return $info }
        set v "module resim_discover ([join $ports {, }]);\n"
        set i 0
        foreach c $cells {
            if {![dict exists $info $c pins]} continue
            dict for {p pdir} [dict get $info $c pins] { append v "  $pdir u${i}_$p;\n" }
            incr i
        }
        append v "$body\endmodule\n"
        gcg::writefile [file join $dir discover.v] $v
        set s "read_liberty {$libfile}\nread_verilog {[file join $dir discover.v]}\nlink_design resim_discover\n"
        set i 0
        foreach c $cells {
            if {![dict exists $info $c pins]} continue
            foreach st [states [dict get $info $c inputs]] {
                dict for {p x} $st { append s "set_case_analysis $x \[get_ports u${i}_$p\]\n" }
                append s "puts \"RESIM state $c [statestr $st] leak \[lindex \[sta::instance_power \[get_cells u$i\] \[sta::cmd_scene\]\] 2\]\"\n"
                foreach o [dict get $info $c outputs] {
                    append s "puts \"RESIM state $c [statestr $st] out $o \[sta::pin_sim_logic_value \[get_pins u$i/$o\]\]\"\n"
                }
            }
            incr i
        }
        gcg::writefile [file join $dir discover.tcl] $s
        set text [runsta [file join $dir discover.tcl] [file join $dir discover.log]]
        foreach line [split $text \n] {
            if {![string match "RESIM state *" $line]} continue
            lassign [lrange $line 2 end] c st kind a b
            if {$kind eq "leak"} {
                dict set info $c leak $st [expr {$a * 1e9}]
            } else {
                dict set info $c truth $st $a $b
            }
        }
        foreach c $withpins {
            foreach st [states [dict get $info $c inputs]] {
                set k [statestr $st]
                if {![dict exists $info $c leak $k]} {
                    return -code error "GCG-RESIM-013 OpenSTA gave no leakage of $c in state $k (see [file join $dir discover.log])"
                }
                foreach o [dict get $info $c outputs] {
                    if {![dict exists $info $c truth $k $o]} {
                        return -code error "GCG-RESIM-013 OpenSTA gave no value of $c/$o in state $k (see [file join $dir discover.log])"
                    }
                }
            }
        }
        return $info
    }

    # stacompare LIBFILE CELL INFO SIMS DIR -- OpenSTA's figures for the
    # arcs of the bench: per arc K, input edge IE and output edge OE the
    # path's {delay slew outcap incap}, as dict K -> IE -> OE -> {...}
    proc stacompare {libfile cell info sims dir} {
        set arcs [dict get $info arcs]
        set ports {}
        set decl ""
        set body ""
        set k 0
        foreach a $arcs {
            set in [dict get $a in]
            set o [dict get $a out]
            lappend ports a$k y$k
            append decl "  input a$k;\n  output y$k;\n"
            set conns [list ".$in\(a$k\)"]
            dict for {p v} [dict get $a side] {
                lappend ports s${k}_$p
                append decl "  input s${k}_$p;\n"
                lappend conns ".$p\(s${k}_$p\)"
            }
            foreach oo [dict get $info outputs] {
                if {$oo eq $o} {
                    lappend conns ".$oo\(y$k\)"
                } else {
                    append decl "  wire n${k}_$oo;\n"
                    lappend conns ".$oo\(n${k}_$oo\)"
                }
            }
            append body "  $cell dut$k ([join $conns {, }]);\n"
            set m 0
            foreach l [bench loads] {
                lassign $l lc lp lties
                set lconns [list ".$lp\(y$k\)"]
                dict for {p v} $lties {
                    lappend ports t${k}_${m}_$p
                    append decl "  input t${k}_${m}_$p;\n"
                    lappend lconns ".$p\(t${k}_${m}_$p\)"
                }
                foreach {pp pdir} [dict get $info loadpins $lc] {
                    if {$pp ne $lp && ![dict exists $lties $pp]} {
                        append decl "  wire w${k}_${m}_$pp;\n"
                        lappend lconns ".$pp\(w${k}_${m}_$pp\)"
                    }
                }
                append body "  $lc ld${k}_$m ([join $lconns {, }]);\n"
                incr m
            }
            incr k
        }
        gcg::writefile [file join $dir resim.v] "module resim ([join $ports {, }]);\n$decl$body\endmodule\n"
        set s "read_liberty {$libfile}\nread_verilog {[file join $dir resim.v]}\nlink_design resim\n"
        set k 0
        foreach a $arcs {
            dict for {p v} [dict get $a side] { append s "set_case_analysis $v \[get_ports s${k}_$p\]\n" }
            set m 0
            foreach l [bench loads] {
                dict for {p v} [lindex $l 2] { append s "set_case_analysis $v \[get_ports t${k}_${m}_$p\]\n" }
                incr m
            }
            append s "set_input_transition -rise [dict get $sims $k rise slew_in] \[get_ports a$k\]\n"
            append s "set_input_transition -fall [dict get $sims $k fall slew_in] \[get_ports a$k\]\n"
            append s "set_load [bench cap] \[get_ports y$k\]\n"
            incr k
        }
        # every timing arc of the instance (each "when" group apart) with
        # OpenSTA's delay calculation at the input transition and the load
        # (the per-arc figures of report_dcalc); and report_checks per input
        # edge for the input pin's capacitance (the Cap of the input port)
        append s {proc resim_arcs {k from to} {
    foreach fv [[get_pins $from] vertices] {
        foreach tv [[get_pins $to] vertices] {
            set it [$fv out_edge_iterator]
            while {[$it has_next]} {
                set e [$it next]
                if {[$e to] ne $tv} continue
                foreach arc [$e timing_arcs] {
                    set t [sta::report_delay_calc_cmd $e $arc [sta::cmd_scene] max 6]
                    foreach {key pat} {delay {Delay = (\S+)} slew {Slew = (\S+)} load {total_output_net_capacitance = (\S+)} inslew {input_net_transition = (\S+)}} {
                        if {![regexp $pat $t -> v($key)]} { set v($key) none }
                    }
                    puts [list RESIM-ARC $k [$e cond] [$arc from_edge_name] [$arc to_edge_name] $v(delay) $v(slew) $v(load) $v(inslew)]
                }
            }
            $it finish
        }
    }
}
}
        set k 0
        foreach a $arcs {
            append s "resim_arcs $k dut$k/[dict get $a in] dut$k/[dict get $a out]\n"
            foreach ie {rise fall} {
                append s "puts \"RESIM-PATH $k $ie\"\n"
                append s "report_checks -unconstrained -${ie}_from \[get_ports a$k\] -to \[get_ports y$k\] -fields {slew cap} -digits 6\n"
            }
            incr k
        }
        append s "puts \"RESIM-PATH end\"\n"
        gcg::writefile [file join $dir sta.tcl] $s
        set text [runsta [file join $dir sta.tcl] [file join $dir sta.log]]
        set num {(-?[0-9.]+(?:e-?[0-9]+)?)}
        set res [dict create]
        set cur {}
        foreach line [split $text \n] {
            if {[string match "RESIM-ARC *" $line]} {
                lassign [lrange $line 1 end] k cond fe te delay slew load inslew
                dict lappend res arcs [dict create k $k cond $cond from $fe to $te \
                    delay $delay slew $slew load $load inslew $inslew]
                continue
            }
            if {[regexp {^RESIM-PATH (\S+)(?: (\S+))?} $line -> k ie]} {
                set cur [list $k $ie]
                continue
            }
            if {$cur eq {} || [lindex $cur 0] eq "end"} continue
            lassign $cur k ie
            set ei [expr {$ie eq "rise" ? "^" : "v"}]
            if {[regexp "^\\s*$num\\s+$num\\s+$num\\s+$num\\s+(\\^|v)\\s+a$k\\s+\\(in\\)" $line -> cap - - - edge]
                && $edge eq $ei} {
                dict set res incap $k $ie $cap
            }
        }
        if {![dict exists $res arcs]} { dict set res arcs {} }
        return $res
    }

    # ---- worker pool -------------------------------------------------------
    variable pool
    variable buf

    # runjobs DIRS N -- "ngspice -b deck.sp" in each folder (its output in
    # ngspice.log there), at most N at a time
    proc runjobs {dirs n} {
        variable pool
        set pool [dict create queue $dirs running 0 failed {}]
        Fill $n
        while {[dict get $pool running] > 0} {
            vwait gcg::resim::pool
        }
        set failed [dict get $pool failed]
        if {[llength $failed] > 0} {
            return -code error "GCG-RESIM-030 ngspice failed in [join $failed {, }]"
        }
    }
    proc Fill {n} {
        variable pool
        variable buf
        while {[dict get $pool running] < $n && [llength [dict get $pool queue]] > 0} {
            set dir [lindex [dict get $pool queue] 0]
            dict set pool queue [lrange [dict get $pool queue] 1 end]
            set old [pwd]
            cd $dir
            set err [catch {open [list |ngspice -b deck.sp 2>@1] r} fh]
            cd $old
            if {$err} {
                dict lappend pool failed "$dir (cannot start ngspice: $fh)"
                continue
            }
            fconfigure $fh -blocking 0
            set buf($fh) ""
            fileevent $fh readable [list gcg::resim::Done $fh $dir $n]
            dict incr pool running
        }
    }
    proc Done {fh dir n} {
        variable pool
        variable buf
        append buf($fh) [::read $fh]
        if {![eof $fh]} return
        gcg::writefile [file join $dir ngspice.log] $buf($fh)
        unset buf($fh)
        fconfigure $fh -blocking 1
        if {[catch {close $fh} msg]} {
            dict lappend pool failed "$dir ($msg)"
        }
        dict incr pool running -1
        Fill $n
    }

    # ---- one cell at one corner --------------------------------------------
    # sims INFO RES VDD LOG -- the measured figures per arc K and input edge:
    # {slew_in, oedge, delay, slew, energy (J), charge (C)} and the
    # measured timing sense
    proc sims {info res vdd log} {
        set out [dict create]
        set k 0
        foreach a [dict get $info arcs] {
            set what "[arcname $a] bench"
            set in0 [level [fig $res vi0_$k $log] $vdd "$what: the input before the rise"]
            set in1 [level [fig $res vi1_$k $log] $vdd "$what: the input after the rise"]
            set in2 [level [fig $res vi2_$k $log] $vdd "$what: the input after the fall"]
            if {$in0 != 0 || $in1 != 1 || $in2 != 0} {
                return -code error "GCG-RESIM-032 $what: the input did not rise and fall ($in0 $in1 $in2)"
            }
            set o0 [level [fig $res vo0_$k $log] $vdd "$what: the output before the input rise"]
            set o1 [level [fig $res vo1_$k $log] $vdd "$what: the output after the input rise"]
            set o2 [level [fig $res vo2_$k $log] $vdd "$what: the output after the input fall"]
            if {$o0 == $o1 || $o1 == $o2} {
                return -code error "GCG-RESIM-033 $what: the output did not follow the input ($o0 $o1 $o2)"
            }
            dict set out $k sense [expr {$o1 == 1 ? "positive_unate" : "negative_unate"}]
            # times in ns
            foreach n {1 2} ie {rise fall} {
                dict set out $k $ie slew_in [expr {[fig $res it${n}_$k $log] * 1e9}]
                dict set out $k $ie oedge [expr {[expr {$n == 1 ? $o1 : $o2}] ? "rise" : "fall"}]
                dict set out $k $ie delay [expr {[fig $res dl${n}_$k $log] * 1e9}]
                dict set out $k $ie slew [expr {[fig $res ot${n}_$k $log] * 1e9}]
                dict set out $k $ie energy [fig $res en${n}_$k $log]
                dict set out $k $ie charge [fig $res qs${n}_$k $log]
            }
            incr k
        }
        return $out
    }

    # check CORNER CELL INFO RES LIBFILE LIBG DIR LOG -- the report lines of
    # one cell at one corner, each {corner cell type what measured liberty
    # diff limit verdict ?extra?}
    proc check {corner cell info res libfile libg dir log} {
        set vdd [dict get [corner $corner] vdd]
        set lines {}
        set caps [dict create]
        set ins [dict get $info inputs]
        # function and leakage per input state
        set j 0
        foreach s [states $ins] {
            set key [statestr $s]
            foreach o [dict get $info outputs] {
                set m [level [fig $res lv_${j}_$o $log] $vdd "$cell $o in state $key"]
                set l [dict get $info truth $key $o]
                lappend lines [Line $corner $cell function "$o@$key" $m $l]
            }
            set m [expr {[fig $res lk_$j $log] * 1e9}]
            lappend lines [Line $corner $cell leakage $key $m [dict get $info leak $key]]
            incr j
        }
        if {[llength [dict get $info arcs]] == 0} { return $lines }
        set sims [sims $info $res $vdd $log]
        set sta [stacompare $libfile $cell $info $sims $dir]
        set k 0
        foreach a [dict get $info arcs] {
            set name [arcname $a]
            set in [dict get $a in]
            set o [dict get $a out]
            # the Liberty's arcs of this instance that hold in its state
            # (no "when", or a "when" true for the tied inputs), per input
            # edge: {output-edge {delay slew load}}
            set lib [dict create rise {} fall {}]
            foreach x [dict get $sta arcs] {
                if {[dict get $x k] != $k} continue
                set cond [dict get $x cond]
                set st [dict merge [dict get $a side] [dict create $in [expr {[dict get $x from] eq "rise"}]]]
                if {$cond ne "" && ![beval $cond $st]} continue
                dict set lib [dict get $x from] [dict get $x to] $x
            }
            # the Liberty's sense as OpenSTA applies it: which output edge
            # each input edge reaches
            set reach {}
            foreach ie {rise fall} {
                foreach oe [dict keys [dict get $lib $ie]] { lappend reach "$ie$oe" }
            }
            set lsense [switch -exact -- [lsort $reach] {
                {fallfall riserise} { format positive_unate }
                {fallrise risefall} { format negative_unate }
                {} { format none }
                default { format non_unate }
            }]
            lappend lines [Line $corner $cell timing_sense $name [dict get $sims $k sense] $lsense]
            # input capacitance: the charge into the pin over each edge, in
            # this state (compared per pin below, over its states)
            foreach ie {rise fall} {
                dict lappend caps "$in $ie" [list [statestr [dict get $a side]] \
                    [expr {abs([dict get $sims $k $ie charge]) / $vdd * 1e12}] \
                    [expr {[dict exists $sta incap $k $ie] ? [dict get $sta incap $k $ie] : "none"}]]
            }
            foreach ie {rise fall} {
                set oe [dict get $sims $k $ie oedge]
                set slew [dict get $sims $k $ie slew_in]
                set dk [expr {$oe eq "rise" ? "cell_rise" : "cell_fall"}]
                set tk [expr {$oe eq "rise" ? "rise_transition" : "fall_transition"}]
                if {[dict exists $lib $ie $oe]} {
                    set x [dict get $lib $ie $oe]
                    set ld [dict get $x delay]
                    set lt [dict get $x slew]
                    set load [dict get $x load]
                } else {
                    # the Liberty has no arc from this input edge to this
                    # output edge in this state: the load is the one its
                    # other arcs see
                    set ld none
                    set lt none
                    set load none
                    foreach x [dict get $sta arcs] {
                        if {[dict get $x k] == $k && [dict get $x to] eq $oe} { set load [dict get $x load] }
                    }
                }
                set extra [list in $ie slew [Num $slew] load $load]
                lappend lines [Line $corner $cell $dk $name [dict get $sims $k $ie delay] $ld {*}$extra]
                lappend lines [Line $corner $cell $tk $name [dict get $sims $k $ie slew] $lt {*}$extra]
                # internal energy, pJ: supply energy minus half C_load VDD^2
                set pk ${oe}_power
                set e [expr {[dict get $sims $k $ie energy] * 1e12}]
                if {![string is double -strict $load]} {
                    lappend lines [Line $corner $cell $pk $name $e none {*}$extra]
                    continue
                }
                set e [expr {$e - 0.5 * $load * $vdd * $vdd}]
                set st [dict merge [dict get $a side] [dict create $in [expr {$ie eq "rise" ? 1 : 0}]]]
                set le [internal_energy $libg $cell $o $in $st $oe $slew $load]
                lappend lines [Line $corner $cell $pk $name $e $le {*}$extra]
            }
            incr k
        }
        # Input capacitance per pin: the Liberty has one figure per pin and
        # edge, the pin's capacitance differs between the states in which
        # it moves the output (XOR/XNOR: about 10 %); the measured figure
        # is the one of the measured range (min..max over the states)
        # nearest the Liberty's, so that a figure inside the range passes
        # and one outside it is judged by its distance to the range.
        foreach in $ins {
            if {![dict exists $caps "$in rise"]} continue
            set mean {}
            foreach ie {rise fall} {
                set vals {}
                set lc none
                foreach x [dict get $caps "$in $ie"] {
                    lassign $x st v l
                    lappend vals $v
                    if {$lc eq "none"} { set lc $l }
                    if {$l ne $lc} {
                        return -code error "GCG-RESIM-015 $cell/$in: OpenSTA gives the pin $lc pF in one bench and $l pF in another"
                    }
                }
                lappend mean $vals
                lappend lines [CapLine $corner $cell ${ie}_capacitance $in $vals $lc]
            }
            set mv [lmap r [lindex $mean 0] f [lindex $mean 1] {expr {($r + $f) / 2.0}}]
            lappend lines [CapLine $corner $cell capacitance $in $mv [mean_capacitance $libg $cell $in]]
        }
        return $lines
    }

    # CapLine ... VALS LIB -- a capacitance line: the measured figure is the
    # value of [min(VALS), max(VALS)] nearest LIB
    proc CapLine {corner cell type pin vals lib} {
        set lo [tcl::mathfunc::min {*}$vals]
        set hi [tcl::mathfunc::max {*}$vals]
        set m $lo
        if {[string is double -strict $lib]} {
            set m [expr {min(max($lib, $lo), $hi)}]
        }
        return [Line $corner $cell $type $pin $m $lib states [llength $vals] min [Num $lo] max [Num $hi]]
    }

    proc Num {x} {
        if {[string is double -strict $x]} { return [format %.6g $x] }
        return $x
    }
    proc Line {corner cell type what m l args} {
        set j [judge $type $m $l]
        return [list $corner $cell $type $what [Num $m] [Num $l] [Num [dict get $j diff]] \
            [Num [dict get $j limit]] [dict get $j verdict] {*}$args]
    }

    # report LINES -- the report text and the overall verdict
    proc report {lines corners libdir} {
        variable types
        set t "# resim -- independent re-simulation of $libdir (signoff/resim.tcl)\n"
        append t "# corner cell type what measured liberty diff limit verdict ?in EDGE slew NS load PF?\n"
        append t "# units: ns (delay, transition), pF (capacitance, load), pJ (internal energy), nW (leakage)\n"
        set fails 0
        foreach l $lines {
            append t "[join $l { }]\n"
            if {[lindex $l 8] ne "PASS"} { incr fails }
        }
        append t "# worst error per corner and entry type: ratio = |diff| / limit (exact types: fails)\n"
        foreach c $corners {
            foreach ty $types {
                set worst {}
                set wr -1.0
                set n 0
                set nf 0
                foreach l $lines {
                    if {[lindex $l 0] ne $c || [lindex $l 2] ne $ty} continue
                    incr n
                    if {[lindex $l 8] ne "PASS"} { incr nf }
                    set d [lindex $l 6]
                    set lim [lindex $l 7]
                    if {[string is double -strict $d] && [string is double -strict $lim]} {
                        set r [expr {abs($d) / $lim}]
                    } else {
                        # an exact type, or no Liberty figure
                        set r [expr {[lindex $l 8] eq "PASS" ? 0.0 : "Inf"}]
                    }
                    if {$r > $wr} { set wr $r; set worst $l }
                }
                if {$n == 0} continue
                lassign $worst - cell - what m lv d lim
                set ratio -
                if {$wr < Inf} { set ratio [format %.3f $wr] }
                append t "worst $c $ty entries $n fails $nf ratio $ratio diff $d limit $lim at $cell $what\n"
            }
        }
        set verdict [expr {$fails ? "fail" : "pass"}]
        append t "result $verdict\n"
        return [list $t $verdict]
    }

    # driver_inverts INFO -- 1 when the bench's driver inverts, 0 when it
    # buffers (its Liberty truth table); GCG-RESIM-014 otherwise
    proc driver_inverts {info} {
        set drv [bench driver]
        set din [bench din]
        set dout [bench dout]
        if {![dict exists $info $drv inputs] || [dict get $info $drv inputs] ne $din
            || $dout ni [dict get $info $drv outputs]} {
            return -code error "GCG-RESIM-014 the bench's driver $drv must have the one input $din and an output $dout"
        }
        set lo [dict get $info $drv truth $din=0 $dout]
        set hi [dict get $info $drv truth $din=1 $dout]
        if {$lo eq "1" && $hi eq "0"} { return 1 }
        if {$lo eq "0" && $hi eq "1"} { return 0 }
        return -code error "GCG-RESIM-014 the bench's driver $drv is neither a buffer nor an inverter ($din=0: $lo, $din=1: $hi)"
    }

    # ---- registers -----------------------------------------------------------
    # register LIBG CELL -- {clock C data D out Q} of a cell with an ff group
    # (clocked_on and next_state each a pin, the output whose function is
    # the ff's first state), "" for any other cell
    proc register {libg cell} {
        set cg [lib::groups $libg cell $cell]
        if {[llength $cg] != 1} { return "" }
        set ff [lib::groups [lindex $cg 0] ff]
        if {[llength $ff] == 0} { return "" }
        set ff [lindex $ff 0]
        set iq [lindex [dict get $ff args] 0]
        set clk [lib::attr $ff clocked_on]
        set dat [lib::attr $ff next_state]
        set out ""
        foreach p [lib::groups [lindex $cg 0] pin] {
            if {[lib::attr $p direction] eq "output" && [string trim [lib::attr $p function] "()"] eq $iq} {
                set out [lindex [dict get $p args] 0]
            }
        }
        if {![regexp {^\w+$} $clk] || ![regexp {^\w+$} $dat] || $out eq ""} {
            return -code error "GCG-RESIM-015 $cell: the bench knows a D flip-flop (clocked_on and next_state a pin, an output of the state), not ff $clk/$dat"
        }
        return [dict create clock $clk data $dat out $out]
    }

    # ctable LIBG GROUP -- {dslews cslews values} of a constraint table
    # (values[D transition][CLK transition])
    proc ctable {libg g} {
        set tname [lindex [dict get $g args] 0]
        set tmpl [lib::one $libg lu_table_template $tname "the library"]
        set v1 [lib::attr $tmpl variable_1]
        set v2 [lib::attr $tmpl variable_2]
        set i1 [lib::numbers [lindex [expr {[lib::attr $g index_1] ne "" ? [lib::attr $g index_1] : [lib::attr $tmpl index_1]}] 0]]
        set i2 [lib::numbers [lindex [expr {[lib::attr $g index_2] ne "" ? [lib::attr $g index_2] : [lib::attr $tmpl index_2]}] 0]]
        set rows [lmap r [lib::attr $g values] {lib::numbers $r}]
        if {$v1 eq "constrained_pin_transition" && $v2 eq "related_pin_transition"} {
            return [list $i1 $i2 $rows]
        }
        if {$v2 eq "constrained_pin_transition" && $v1 eq "related_pin_transition"} {
            set t {}
            for {set j 0} {$j < [llength $i2]} {incr j} { lappend t [lmap r $rows {lindex $r $j}] }
            return [list $i2 $i1 $t]
        }
        return -code error "GCG-RESIM-041 template $tname has variables '$v1' and '$v2', not the constrained and related pin transitions"
    }

    # constraint LIBG CELL REG TYPE EDGE DSLEW CSLEW -- the Liberty's
    # TYPE (setup_rising|hold_rising) EDGE_constraint of the data pin at
    # these transitions; "none" without one
    proc constraint {libg cell reg type edge dslew cslew} {
        set c [lib::one $libg cell $cell "the library"]
        set p [lib::one $c pin [dict get $reg data] "cell $cell"]
        foreach g [lib::groups $p timing] {
            if {[lib::attr $g timing_type] ne $type || [lib::attr $g related_pin] ne [dict get $reg clock]} continue
            set t [lib::groups $g ${edge}_constraint]
            if {[llength $t] != 1} { return none }
            return [interp [ctable $libg [lindex $t 0]] $dslew $cslew]
        }
        return none
    }

    # clkq LIBG CELL REG KIND SLEW LOAD -- the rising_edge arc's KIND table
    # at SLEW and LOAD; "none" without one
    proc clkq {libg cell reg kind slew load} {
        set c [lib::one $libg cell $cell "the library"]
        set p [lib::one $c pin [dict get $reg out] "cell $cell"]
        foreach g [lib::groups $p timing] {
            if {[lib::attr $g timing_type] ne "rising_edge" || [lib::attr $g related_pin] ne [dict get $reg clock]} continue
            set t [lib::groups $g $kind]
            if {[llength $t] != 1} { return none }
            return [interp [lib::table $libg [lindex $t 0]] $slew $load]
        }
        return none
    }

    # seqdeck CELL REG CORNER THRESH TRIALS -- one instance per trial
    # {name N d0 0|1 dev {{T V} ..} qedge rise|fall dmeas {T rise|fall}},
    # T the sources' 50 % times (ns): CLK and D each through a driver, Q
    # loaded as in the logic bench.  Measured (RESIM lines, suffix _N):
    # ckm ckl cku (CLK pin 50/20/80 % times of the rise under test), dm dl
    # du (D pin, the edge dmeas), qm ql qu (Q, its edge qedge after the CLK
    # rise under test), qe (Q at t_stop)
    proc seqdeck {cell reg corner thresh trials} {
        set c [corner $corner]
        set vdd [dict get $c vdd]
        lassign $thresh pd pl pu
        set drv [bench driver]
        set r [bench ramp]
        set d [Head "* resim register $cell $corner" $c $cell $drv]
        set meas ""
        set tdc [ns [expr {([seqbench t_fall] + [seqbench t_edge]) / 2.0}]]
        foreach tr $trials {
            set n [dict get $tr name]
            # source PWL (the driver buffers; bench driver_inverts is
            # checked by the caller)
            foreach {src v0 ev} [list ck 0 [list [list [seqbench t_load] 1] [list [seqbench t_fall] 0] [list [seqbench t_edge] 1]] \
                                     d [dict get $tr d0] [dict get $tr dev]] {
                set pts "0 [expr {$v0 * $vdd}]"
                set lv $v0
                foreach e [lsort -real -index 0 $ev] {
                    lassign $e t v
                    append pts " [ns [expr {$t - $r / 2.0}]] [expr {$lv * $vdd}] [ns [expr {$t + $r / 2.0}]] [expr {$v * $vdd}]"
                    set lv $v
                }
                append d "V${src}s_$n ${src}s_$n 0 PWL($pts)\n"
                append d [xline D${src}_$n $drv [dict create [bench din] ${src}s_$n [bench dout] ${src}p_$n] vdd]
            }
            lassign [dict get $tr dmeas] dt de
            set tdd [ns [expr {$dt - 0.5}]]
            foreach {v node td e} [list ck ckp_$n $tdc rise d dp_$n $tdd $de] {
                foreach {k pct} [list m $pd l $pl u $pu] {
                    append meas "meas tran ${v}${k}_$n when v($node)=[expr {$vdd * $pct / 100.0}] td=$td $e=1\n"
                    append meas "echo \"RESIM ${v}${k}_$n \$&${v}${k}_$n\"\n"
                }
            }
            foreach {c ics} [Copies $cell $n [dict get $tr d0]] {
                append d [xline U_$c $cell [dict create [dict get $reg clock] ckp_$n [dict get $reg data] dp_$n [dict get $reg out] q_$c] vdd]
                foreach {net lvl} $ics {
                    append d ".ic v(xu_$c.[string tolower $net])=[expr {$lvl * $vdd}]\n"
                }
                set m 0
                foreach l [bench loads] {
                    lassign $l lc lp lties
                    set ln [dict create $lp q_$c]
                    dict for {p v} $lties { dict set ln $p [expr {$v ? "hi" : "lo"}] }
                    foreach pp [ports $lc] {
                        if {![dict exists $ln $pp] && ![dict exists [bench pg] $pp]} { dict set ln $pp "m${c}_${m}_$pp" }
                    }
                    append d [xline M${c}_$m $lc $ln vdd]
                    incr m
                }
                append d "Cl_$c q_$c 0 [bench cap]p\n"
                foreach {k pct} [list m $pd l $pl u $pu] {
                    append meas "meas tran q${k}_$c when v(q_$c)=[expr {$vdd * $pct / 100.0}] td=$tdc [dict get $tr qedge]=1\n"
                    append meas "echo \"RESIM q${k}_$c \$&q${k}_$c\"\n"
                }
                append meas "meas tran qe_$c find v(q_$c) at=[ns [seqbench t_stop]]\n"
                append meas "echo \"RESIM qe_$c \$&qe_$c\"\n"
                set k 0
                foreach st [dict get [Stages $cell] hold] {
                    foreach {v at} [list sa $tdc sb [ns [seqbench t_stop]]] {
                        append meas "meas tran ${v}${k}_$c find v(xu_$c.[string tolower $st]) at=$at\n"
                        append meas "echo \"RESIM ${v}${k}_$c \$&${v}${k}_$c\"\n"
                    }
                    incr k
                }
            }
        }
        append d ".control\nset num_threads=1\ntran [ns [bench tstep]] [ns [seqbench t_stop]] 0 [ns [bench tmax]]\n${meas}echo \"RESIM done 1\"\n.endc\n.end\n"
        return $d
    }

    # Stages CELL -- {hold NETS own NET}: the internal nets that must hold
    # on the edge under test and the register's own stage ({hold {}} for
    # a plain register)
    proc Stages {cell} {
        set st [seqbench stages]
        return [expr {[dict exists $st $cell] ? [dict get $st $cell] : {hold {}}}]
    }

    # Copies CELL N D0 -- name, initial conditions of each instance of
    # trial N: one (N, none) for a plain register; for one with stages
    # that must hold, one per level of each (the first N, then N_1 ..),
    # the register's own stage started opposite to D's first level D0 so
    # that the edge loading D0 moves it and leaves the held stages where
    # they started: a held stage's timing may depend on its level
    proc Copies {cell n d0} {
        set st [Stages $cell]
        set hold [dict get $st hold]
        if {$hold eq {}} { return [list $n {}] }
        set sets {{}}
        foreach h $hold {
            set next {}
            foreach x $sets { lappend next [concat $x [list $h 0]] [concat $x [list $h 1]] }
            set sets $next
        }
        set out {}
        set i 0
        foreach x $sets {
            lappend out [expr {$i ? "${n}_$i" : $n}] [concat [list [dict get $st own] [expr {1 - $d0}]] $x]
            incr i
        }
        return $out
    }

    # Reftrials REG -- the two references: D settled settle_d before the edge
    proc Reftrials {} {
        set out {}
        foreach e {rise fall} v {1 0} {
            set t [expr {[seqbench t_edge] - [seqbench settle_d]}]
            lappend out [dict create name ref_$e d0 [expr {1 - $v}] dev [list [list $t $v]] qedge $e dmeas [list $t $e]]
        }
        return $out
    }

    # seqrefs RES LOG -- per Q edge {ck (pin 50 % time) ckslew dslew dd
    # (D driver delay) dc (CLK driver delay) delay slew qe} in ns
    proc seqrefs {res log vdd} {
        set out [dict create]
        foreach e {rise fall} v {1 0} {
            set n ref_$e
            set qe [fig $res qe_$n $log]
            if {abs($qe - $v * $vdd) > [bench settled] * $vdd} {
                return -code error "GCG-RESIM-034 $log: Q did not take D in the reference of the $e edge ($qe V)"
            }
            set ck [expr {[fig $res ckm_$n $log] * 1e9}]
            dict set out $e ck $ck
            dict set out $e dc [expr {$ck - [seqbench t_edge]}]
            dict set out $e ckslew [expr {abs([fig $res cku_$n $log] - [fig $res ckl_$n $log]) * 1e9}]
            dict set out $e dslew [expr {abs([fig $res du_$n $log] - [fig $res dl_$n $log]) * 1e9}]
            dict set out $e dd [expr {[fig $res dm_$n $log] * 1e9 - ([seqbench t_edge] - [seqbench settle_d])}]
            dict set out $e delay [expr {[fig $res qm_$n $log] * 1e9 - $ck}]
            dict set out $e slew [expr {abs([fig $res qu_$n $log] - [fig $res ql_$n $log]) * 1e9}]
        }
        return $out
    }

    # margin LIMIT -- the distance of a trial from the Liberty limit
    proc margin {lim} {
        return [expr {max([seqbench margin_rel] * abs($lim), [seqbench margin_abs])}]
    }

    # seqtrials LIBG CELL REG REFS -- the eight trials {name .. type edge
    # side want limit x} placed from the Liberty's limits (none: no trial)
    proc seqtrials {libg cell reg refs} {
        set out {}
        set ckslew [dict get $refs rise ckslew]
        foreach type {setup_rising hold_rising} {
            foreach e {rise fall} v {1 0} {
                set lim [constraint $libg $cell $reg $type $e [dict get $refs $e dslew] $ckslew]
                foreach side {pass fail} {
                    set name [string range $type 0 0]${e}_$side
                    if {$lim eq "none"} {
                        lappend out [dict create name $name type $type edge $e side $side limit none]
                        continue
                    }
                    set x [expr {$side eq "pass" ? $lim + [margin $lim] : $lim - [margin $lim]}]
                    # the D pin's 50 % time; its source's, earlier by the
                    # D driver's delay
                    set ck [expr {[seqbench t_edge] + [dict get $refs rise dc]}]
                    set dd [dict get $refs $e dd]
                    if {$type eq "setup_rising"} {
                        set t [expr {$ck - $x - $dd}]
                        set tr [dict create d0 [expr {1 - $v}] dev [list [list $t $v]] qedge $e]
                    } else {
                        # D at the other value long before the edge, back
                        # x ns after it: Q must take the other value
                        set t0 [expr {[seqbench t_edge] - [seqbench settle_d]}]
                        set t [expr {$ck + $x - $dd}]
                        set tr [dict create d0 $v dev [list [list $t0 [expr {1 - $v}]] [list $t $v]] \
                                    qedge [expr {$v ? "fall" : "rise"}]]
                    }
                    dict set tr dmeas [list $t $e]
                    lappend out [dict merge $tr [dict create name $name type $type edge $e side $side limit $lim x $x]]
                }
            }
        }
        return $out
    }

    # seqlines CORNER CELL REG LIBG REFS TRIALS RES LOG -- the register's
    # report lines
    proc seqlines {corner cell reg libg refs trials res log} {
        set vdd [dict get [corner $corner] vdd]
        set lines {}
        # the load the Liberty sees: the load cells' pins and the capacitor
        set load [bench cap]
        foreach l [bench loads] {
            set cap [mean_capacitance $libg [lindex $l 0] [lindex $l 1]]
            if {$cap eq "none"} {
                return -code error "GCG-RESIM-042 the Liberty file gives no capacitance of the load [lindex $l 0]/[lindex $l 1]"
            }
            set load [expr {$load + $cap}]
        }
        set arc "[dict get $reg clock]->[dict get $reg out]"
        foreach e {rise fall} {
            set sl [dict get $refs $e ckslew]
            foreach {type key} [list cell_$e delay ${e}_transition slew] {
                lappend lines [Line $corner $cell $type $arc [dict get $refs $e $key] \
                    [clkq $libg $cell $reg $type $sl $load] in rise slew [Num $sl] load [Num $load]]
            }
        }
        foreach tr $trials {
            set what "[dict get $reg data]-[dict get $tr edge]-[dict get $tr side]"
            set want [expr {[dict get $tr side] eq "pass" ? "holds" : "fails"}]
            if {[dict get $tr limit] eq "none"} {
                lappend lines [Line $corner $cell [dict get $tr type] $what untested none]
                continue
            }
            set n [dict get $tr name]
            set qedge [dict get $tr qedge]
            set ref [dict get $refs $qedge delay]
            set qv [expr {$qedge eq "rise" ? 1 : 0}]
            set ok 1
            set pushes {}
            set moved {}
            set hold [dict get [Stages $cell] hold]
            foreach {c ics} [Copies $cell $n [dict get $tr d0]] {
                set qe [fig $res qe_$c $log]
                if {abs($qe - $qv * $vdd) > [bench settled] * $vdd || ![dict exists $res qm_$c] || ![dict exists $res ckm_$n]} {
                    set ok 0
                    lappend pushes -
                } else {
                    set push [expr {([dict get $res qm_$c] - [dict get $res ckm_$n]) * 1e9 / $ref}]
                    if {$push > 1.0 + [seqbench pushout]} { set ok 0 }
                    lappend pushes [format %.3f $push]
                }
                # a stage that must hold moved (its level before and after)
                for {set k 0} {$k < [llength $hold]} {incr k} {
                    set a [expr {[fig $res sa${k}_$c $log] > $vdd / 2.0}]
                    set b [expr {[fig $res sb${k}_$c $log] > $vdd / 2.0}]
                    if {$a != $b} { set ok 0; lappend moved "[lindex $hold $k]:[lindex $ics [expr {2 * $k + 3}]]" }
                }
            }
            set push [join $pushes /]
            # the offset reached at the pins (D before the CLK rise for
            # setup, after it for hold), ns
            set off [expr {([fig $res ckm_$n $log] - [fig $res dm_$n $log]) * 1e9}]
            if {[dict get $tr type] eq "hold_rising"} { set off [expr {-$off}] }
            set extra {}
            if {[llength $hold] > 0} { lappend extra moved [expr {$moved eq {} ? "-" : [join $moved ,]}] }
            lappend lines [Line $corner $cell [dict get $tr type] $what [expr {$ok ? "holds" : "fails"}] $want \
                limit [Num [dict get $tr limit]] at [Num $off] pushout $push \
                dslew [Num [dict get $refs [dict get $tr edge] dslew]] ckslew [Num [dict get $refs rise ckslew]] {*}$extra]
        }
        return $lines
    }

    # ---- main --------------------------------------------------------------
    proc usage {} {
        return "usage: tclsh signoff/resim.tcl -lib-dir DIR -out REPORT ?-corners {..}? ?-cells {..}? ?-jobs N? ?-run-dir DIR? ?-reuse DIR?"
    }

    proc main {argv} {
        set opt [dict create -lib-dir "" -out "" -corners [default_corners] -cells "" \
            -jobs 1 -run-dir [gcg::build run resim] -reuse ""]
        if {[llength $argv] % 2} {
            return -code error "GCG-RESIM-002 option '[lindex $argv end]' has no value; [usage]"
        }
        foreach {k v} $argv {
            if {![dict exists $opt $k]} {
                return -code error "GCG-RESIM-001 unknown option '$k'; [usage]"
            }
            dict set opt $k $v
        }
        set libdir [dict get $opt -lib-dir]
        set out [dict get $opt -out]
        set jobs [dict get $opt -jobs]
        if {$libdir eq "" || $out eq ""} {
            return -code error "GCG-RESIM-001 -lib-dir and -out are required; [usage]"
        }
        if {![file isdirectory $libdir]} {
            return -code error "GCG-RESIM-007 no Liberty folder '$libdir'"
        }
        if {![string is integer -strict $jobs] || $jobs < 1} {
            return -code error "GCG-RESIM-003 -jobs must be a positive integer, not '$jobs'"
        }
        set corners [dict get $opt -corners]
        if {[llength $corners] == 0} {
            return -code error "GCG-RESIM-004 no corner given"
        }
        foreach c $corners {
            corner $c
            if {![file isfile [libfile $libdir $c]]} {
                return -code error "GCG-RESIM-007 no Liberty file [libfile $libdir $c]"
            }
        }
        set all [gcg::cells]
        set cells {}
        if {[dict get $opt -cells] eq ""} {
            set cells $all
        } else {
            foreach c [dict get $opt -cells] {
                if {$c ni $all && "[gcg::rule library name]__$c" in $all} { set c "[gcg::rule library name]__$c" }
                if {$c ni $all} {
                    return -code error "GCG-RESIM-006 '$c' is not a cell of the library ([join $all {, }])"
                }
                lappend cells $c
            }
        }
        set rundir [file normalize [dict get $opt -run-dir]]
        set reuse [dict get $opt -reuse]
        if {$reuse ne ""} { set reuse [file normalize $reuse] }
        # the load and driver cells are read from every Liberty file too
        set benchcells [list [bench driver]]
        foreach l [bench loads] { lappend benchcells [lindex $l 0] }
        # discover, then write every deck; the registers have a bench of
        # their own (two decks: the references, then the trials)
        set jobsl {}
        set work {}
        set regwork {}
        foreach corner $corners {
            set lf [file normalize [libfile $libdir $corner]]
            set cdir [file join $rundir $corner]
            set libg [lib::read $lf]
            set thresh [thresholds $libg $lf]
            dict set libgs $corner $libg
            set logic {}
            foreach c $cells {
                set reg [register $libg $c]
                if {$reg eq ""} { lappend logic $c; continue }
                set dir [file join $cdir $c refs]
                set text [seqdeck $c $reg $corner $thresh [Reftrials]]
                set log [file join $dir ngspice.log]
                if {$reuse eq ""} {
                    gcg::writefile [file join $dir deck.sp] $text
                    file delete $log
                    lappend jobsl $dir
                } else {
                    set log [file join $reuse $corner $c refs ngspice.log]
                    set old [file join $reuse $corner $c refs deck.sp]
                    if {![file isfile $log] || ![file isfile $old] || [gcg::readfile $old] ne $text} {
                        return -code error "GCG-RESIM-051 -reuse: no run of this bench's reference deck of $c at $corner in $reuse"
                    }
                    gcg::writefile [file join $dir deck.sp] $text
                }
                lappend regwork [list $corner $c $reg $lf $thresh [file join $cdir $c] $log]
            }
            set info [discover $lf [lsort -unique [concat $logic $benchcells]] [file join $cdir discover]]
            if {[llength $logic] < [llength $cells] && [driver_inverts $info]} {
                return -code error "GCG-RESIM-015 the register bench needs a buffering driver, and [bench driver] inverts"
            }
            foreach c $logic {
                if {![dict exists $info $c pins]} continue
                set ci [dict get $info $c]
                dict set ci arcs [arcs $ci]
                foreach lc $benchcells { dict set ci loadpins $lc [dict get $info $lc pins] }
                dict set ci driver_inverts [driver_inverts $info]
                set dir [file join $cdir $c]
                set text [deck $c $ci $corner $thresh]
                if {$reuse eq ""} {
                    gcg::writefile [file join $dir deck.sp] $text
                    file delete [file join $dir ngspice.log]
                    lappend jobsl $dir
                    set log [file join $dir ngspice.log]
                } else {
                    # the measurements of an earlier run of this very deck
                    set log [file join $reuse $corner $c ngspice.log]
                    set old [file join $reuse $corner $c deck.sp]
                    if {![file isfile $log] || ![file isfile $old]} {
                        return -code error "GCG-RESIM-050 -reuse: no ngspice run of $c at $corner in $reuse"
                    }
                    if {[gcg::readfile $old] ne $text} {
                        return -code error "GCG-RESIM-051 -reuse: the deck of $c at $corner in $reuse is not this bench's"
                    }
                    gcg::writefile [file join $dir deck.sp] $text
                }
                lappend work [list $corner $c $ci $lf $dir $log]
            }
        }
        if {[llength $work] == 0 && [llength $regwork] == 0} {
            return -code error "GCG-RESIM-006 none of the cells ([join $cells {, }]) has signal pins in the Liberty files"
        }
        runjobs $jobsl $jobs
        set lines {}
        foreach w $work {
            lassign $w corner c ci lf dir log
            set res [measured $log]
            lappend lines {*}[check $corner $c $ci $res $lf [dict get $libgs $corner] $dir $log]
        }
        # the registers' trials, placed from the references and the
        # Liberty limits; with -reuse, simulated again when the limits (so
        # the deck) differ from the earlier run's
        set tjobs {}
        set tw {}
        foreach w $regwork {
            lassign $w corner c reg lf thresh dir log
            set vdd [dict get [corner $corner] vdd]
            set refs [seqrefs [measured $log] $log $vdd]
            set trials [seqtrials [dict get $libgs $corner] $c $reg $refs]
            set placed [lmap t $trials {expr {[dict get $t limit] eq "none" ? [continue] : $t}}]
            set tdir [file join $dir trials]
            set tlog [file join $tdir ngspice.log]
            if {[llength $placed] > 0} {
                set text [seqdeck $c $reg $corner $thresh $placed]
                set old [file join $reuse $corner $c trials deck.sp]
                if {$reuse ne "" && [file isfile $old] && [gcg::readfile $old] eq $text
                    && [file isfile [file join $reuse $corner $c trials ngspice.log]]} {
                    set tlog [file join $reuse $corner $c trials ngspice.log]
                    gcg::writefile [file join $tdir deck.sp] $text
                } else {
                    gcg::writefile [file join $tdir deck.sp] $text
                    file delete $tlog
                    lappend tjobs $tdir
                }
            }
            lappend tw [list $corner $c $reg $refs $trials $tlog $log]
        }
        runjobs $tjobs $jobs
        foreach w $tw {
            lassign $w corner c reg refs trials tlog log
            set res [expr {[file isfile $tlog] ? [measured $tlog] : [dict create]}]
            lappend lines {*}[seqlines $corner $c $reg [dict get $libgs $corner] $refs $trials $res $tlog]
        }
        lassign [report $lines $corners [file normalize $libdir]] text verdict
        gcg::writefile $out $text
        return $verdict
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gcg::resim::main $::argv} verdict]} {
        puts stderr $verdict
        exit 1
    }
    puts "resim: result $verdict"
    exit [expr {$verdict eq "pass" ? 0 : 1}]
}
