# hscompare.tcl -- our cells beside the cells of sky130_fd_sc_hs they are
# paired with (issue 5, item 5): a short markdown report and the rows of
# tests/unmet.txt for the targets not met.
#
#   tclsh characterization/hscompare.tcl -lib OUR.lib -out REPORT.md ?-unmet FILE?
#
# OUR.lib is our tt Liberty file; the hs file is the flow's
# (gcg::flowfile hs_lib).  The pairs, the targets and the issue number are
# `hs` settings of characterization/config.tcl.  Every figure is taken at
# the middle input transition and load of our table indices (conf slews,
# conf loads), interpolated bilinearly in both libraries' tables.  With
# -unmet, the rows of FILE of that issue whose figure names one of the
# pairs are replaced by the misses found (other lines are kept as they
# are), so a second run changes nothing.
#
# Procedures (namespace gcg::char):
#   hscell NAME            tree of one cell of the hs Liberty file
#   hsfigures CELLNODE     the figures of one cell (see below)
#   hsrows OURLIB          one dict per pair: cell hscell ours hs ourlib hslib
#   hsseqfigures CELL ..   the figures of a register (conf hs seq_point)
#   hsseqrows OURLIB       one dict per register pair of conf hs seq
#   hsmisses ROWS          unmet rows (figure TAB target TAB measured TAB issue)
#   hsreport ROWS          the markdown report
#   hsunmet TEXT ROWS      TEXT of an unmet file with this report's rows redone
#   hsmain ARGS            the command line; returns a one-line summary
#
# Errors are GCG-HSCMP-0NN (001 is a usage error: exit 2; others exit 1).
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval gcg::char {
    # text of the hs Liberty file, read once per process: {path text}
    variable hstext {}

    # HsText -- the whole text of the hs Liberty file (read on first use)
    proc HsText {} {
        variable hstext
        set f [gcg::flowfile hs_lib]
        if {[lindex $hstext 0] ne $f} {
            set hstext [list $f [gcg::readfile $f]]
        }
        return [lindex $hstext 1]
    }

    # hscell NAME -- the tree of one cell of the hs Liberty file (only that
    # cell's text is parsed; the file is large)
    proc hscell {name} {
        set text [HsText]
        set i [string first "cell (\"$name\")" $text]
        if {$i < 0} {
            return -code error "GCG-CHAR-080 the hs Liberty file has no cell $name"
        }
        set j [string first "\n    cell (" $text $i+1]
        if {$j < 0} { set j [string last "\n\}" $text] }
        set lib [gcg::lib::parse "library (hs) \{\n[string range $text $i $j]\n\}\n"]
        return [gcg::lib::cell $lib $name]
    }

    # HsHeader -- the library group of the hs file without its cells
    proc HsHeader {} {
        set text [HsText]
        set j [string first "\n    cell (" $text]
        if {$j < 0} {
            return -code error "GCG-HSCMP-011 the hs Liberty file [gcg::flowfile hs_lib] has no cell"
        }
        return [gcg::lib::parse "[string range $text 0 $j]\}\n"]
    }

    # Units TREE WHAT -- GCG-HSCMP-006 unless the library writes time in
    # ns, capacitance in pF, voltage in V and leakage in nW (the units of
    # every figure of the report; internal energy is then in pJ)
    proc Units {tree what} {
        set bad {}
        foreach {attr want} {time_unit 1ns voltage_unit 1V leakage_power_unit 1nW} {
            if {[catch {gcg::lib::attr $tree $attr} v] || $v ne $want} {
                lappend bad "$attr is '$v', not '$want'"
            }
        }
        set c [lindex [gcg::lib::kids $tree capacitive_load_unit] 0]
        set a [expr {$c eq "" ? {} : [dict get $c args]}]
        if {[llength $a] != 2 || ![string is double -strict [lindex $a 0]]
            || [lindex $a 0] != 1 || [string tolower [lindex $a 1]] ne "pf"} {
            lappend bad "capacitive_load_unit is ([join $a ,]), not (1,pf)"
        }
        if {[llength $bad]} {
            return -code error "GCG-HSCMP-006 $what: [join $bad {; }]"
        }
    }

    # Pins CELLNODE DIRECTION -- the pin groups of that direction
    proc Pins {cellnode dir} {
        set out {}
        foreach p [gcg::lib::kids $cellnode pin] {
            if {![catch {gcg::lib::attr $p direction} d] && $d eq $dir} {
                lappend out $p
            }
        }
        return $out
    }

    # Arc GROUP -- "related -> out when ..." of a timing/internal_power group
    proc Arc {cellnode pin group} {
        set r [expr {[catch {gcg::lib::attr $group related_pin} x] ? "?" : $x}]
        set w [gcg::lib::when $group]
        return "[lindex [dict get $cellnode args] 0] $r -> [lindex [dict get $pin args] 0][expr {$w eq "" ? "" : " when $w"}]"
    }

    # hsfigures CELLNODE -- the figures of one cell at the middle input
    # transition and load of conf slews / conf loads:
    #   area             um^2, the Liberty area
    #   cell_rise cell_fall rise_transition fall_transition
    #                    ns, the largest over every timing group of every
    #                    output pin ("" for a cell without timing)
    #   energy           fJ, the mean over every internal_power group of the
    #                    output pins of (rise_power + fall_power) / 2 (""
    #                    without internal_power)
    #   cap              fF, the largest capacitance of an input pin (""
    #                    without input)
    #   leakage          nW, cell_leakage_power
    proc hsfigures {cellnode} {
        set slew [middle [conf slews]]
        set load [middle [conf loads]]
        set f [dict create area [gcg::lib::attr $cellnode area]]
        set kinds {cell_rise cell_fall rise_transition fall_transition}
        foreach k $kinds { dict set f $k "" }
        set energies {}
        foreach pin [Pins $cellnode output] {
            foreach t [gcg::lib::kids $pin timing] {
                foreach k $kinds {
                    set tab [gcg::lib::gtable $t $k]
                    if {$tab eq ""} {
                        return -code error "GCG-HSCMP-008 [Arc $cellnode $pin $t]: the timing group has no $k table"
                    }
                    set v [gcg::lib::interp $tab $slew $load]
                    if {[dict get $f $k] eq "" || $v > [dict get $f $k]} {
                        dict set f $k $v
                    }
                }
            }
            foreach g [gcg::lib::kids $pin internal_power] {
                set e {}
                foreach k {rise_power fall_power} {
                    set tab [gcg::lib::gtable $g $k]
                    if {$tab eq ""} {
                        return -code error "GCG-HSCMP-008 [Arc $cellnode $pin $g]: the internal_power group has no $k table"
                    }
                    lappend e [gcg::lib::interp $tab $slew $load]
                }
                lappend energies [expr {([lindex $e 0] + [lindex $e 1]) / 2.0}]
            }
        }
        if {[llength $energies]} {
            dict set f energy [expr {1000.0 * [tcl::mathop::+ {*}$energies] / [llength $energies]}]
        } else {
            dict set f energy ""
        }
        set cap ""
        foreach pin [Pins $cellnode input] {
            set c [gcg::lib::attr $pin capacitance]
            if {$cap eq "" || $c > $cap} { set cap $c }
        }
        dict set f cap [expr {$cap eq "" ? "" : 1000.0 * $cap}]
        dict set f leakage [gcg::lib::attr $cellnode cell_leakage_power]
        return $f
    }

    # Pairs -- the pairs of conf hs cells, {ours hs ...} in their order
    proc Pairs {} {
        set p [conf hs cells]
        if {[llength $p] == 0 || [llength $p] % 2} {
            return -code error "GCG-HSCMP-010 conf hs cells in characterization/config.tcl is not a list of pairs of cells"
        }
        return $p
    }

    # hsrows OURLIB -- one dict per pair of conf hs cells:
    #   cell hscell      our cell and its hs cell
    #   ours hs          their hsfigures
    #   ourlib hslib     the names of the two libraries
    proc hsrows {ourlib} {
        if {![file isfile $ourlib]} {
            return -code error "GCG-HSCMP-002 no Liberty file '$ourlib'"
        }
        if {[catch {gcg::lib::readlib $ourlib} tree]} {
            return -code error "GCG-HSCMP-011 $ourlib: $tree"
        }
        Units $tree $ourlib
        if {[catch {HsHeader} hshead]} {
            if {![string match GCG-HSCMP-* $hshead]} {
                set hshead "GCG-HSCMP-011 the hs Liberty file: $hshead"
            }
            return -code error $hshead
        }
        Units $hshead "the hs Liberty file"
        set rows {}
        foreach {ours hs} [Pairs] {
            if {[catch {gcg::lib::cell $tree $ours} oc]} {
                return -code error "GCG-HSCMP-004 $ourlib has no cell $ours (paired with $hs in conf hs cells)"
            }
            if {[catch {hscell $hs} hc]} {
                return -code error "GCG-HSCMP-005 $hc (paired with $ours in conf hs cells)"
            }
            set of [hsfigures $oc]
            set hf [hsfigures $hc]
            if {([dict get $of cell_rise] eq "") != ([dict get $hf cell_rise] eq "")} {
                return -code error "GCG-HSCMP-007 one of $ours and $hs has timing arcs and the other has none"
            }
            foreach k {area cell_rise cell_fall} {
                set v [dict get $hf $k]
                if {$v ne "" && $v <= 0} {
                    return -code error "GCG-HSCMP-009 $hs: $k is $v; no ratio to it"
                }
            }
            lappend rows [dict create cell $ours hscell $hs ours $of hs $hf \
                ourlib [lindex [dict get $tree args] 0] \
                hslib [lindex [dict get $hshead args] 0]]
        }
        return $rows
    }

    # ---- registers ---------------------------------------------------------
    # SeqPoint -- {slew load}: the input transition (CLK and D) and the Q
    # load the register figures are read at (conf hs seq_point)
    proc SeqPoint {} {
        set p [conf hs seq_point]
        return [list [dict get $p slew] [dict get $p load]]
    }

    # Lookup TABLE X1 X2 -- a table's value at (X1, X2), or at X1 for a
    # table of one index
    proc Lookup {tab x1 x2} {
        if {![dict exists $tab index_2] || [dict get $tab index_2] eq {}} {
            return [gcg::lib::interp1 $tab $x1]
        }
        return [gcg::lib::interp $tab $x1 $x2]
    }

    # Typed PIN TYPE RELATED -- the timing groups of PIN of a timing_type
    # with that related pin
    proc Typed {pin type related} {
        set out {}
        foreach t [gcg::lib::kids $pin timing] {
            if {[catch {gcg::lib::attr $t timing_type} tt] || $tt ne $type} continue
            if {[catch {gcg::lib::attr $t related_pin} r] || $r ne $related} continue
            lappend out $t
        }
        return $out
    }

    # hsseqfigures CELLNODE CLK DATA OUT -- the figures of a register at
    # SeqPoint:
    #   area                um^2
    #   clkq_rise clkq_fall ns, cell_rise and cell_fall of the rising_edge
    #                       arc CLK -> OUT
    #   setup hold          ns, the larger of rise_constraint and
    #                       fall_constraint of setup_rising / hold_rising
    #                       of DATA (both transitions at the point)
    #   clkcap              fF, the capacitance of CLK
    #   clkenergy           fJ, CLK's own internal energy: the mean over its
    #                       internal_power groups of (rise_power +
    #                       fall_power) / 2
    proc hsseqfigures {cellnode clk data out} {
        lassign [SeqPoint] slew load
        set name [lindex [dict get $cellnode args] 0]
        set f [dict create area [gcg::lib::attr $cellnode area]]
        set arcs [Typed [gcg::lib::pin $cellnode $out] rising_edge $clk]
        if {[llength $arcs] == 0} {
            return -code error "GCG-HSCMP-013 $name: no rising_edge arc $clk -> $out"
        }
        foreach {k key} {cell_rise clkq_rise cell_fall clkq_fall} {
            set v ""
            foreach t $arcs {
                set tab [gcg::lib::gtable $t $k]
                if {$tab eq ""} { continue }
                set x [Lookup $tab $slew $load]
                if {$v eq "" || $x > $v} { set v $x }
            }
            if {$v eq ""} {
                return -code error "GCG-HSCMP-013 $name: the arc $clk -> $out has no $k table"
            }
            dict set f $key $v
        }
        foreach {type key} {setup_rising setup hold_rising hold} {
            set v ""
            foreach t [Typed [gcg::lib::pin $cellnode $data] $type $clk] {
                foreach k {rise_constraint fall_constraint} {
                    set tab [gcg::lib::gtable $t $k]
                    if {$tab eq ""} continue
                    set x [Lookup $tab $slew $slew]
                    if {$v eq "" || $x > $v} { set v $x }
                }
            }
            if {$v eq ""} {
                return -code error "GCG-HSCMP-013 $name: no $type constraint of $data"
            }
            dict set f $key $v
        }
        set cp [gcg::lib::pin $cellnode $clk]
        dict set f clkcap [expr {1000.0 * [gcg::lib::attr $cp capacitance]}]
        set e {}
        foreach g [gcg::lib::kids $cp internal_power] {
            set r [gcg::lib::gtable $g rise_power]
            set fl [gcg::lib::gtable $g fall_power]
            if {$r eq "" || $fl eq ""} continue
            lappend e [expr {([Lookup $r $slew $load] + [Lookup $fl $slew $load]) / 2.0}]
        }
        dict set f clkenergy [expr {[llength $e] ? 1000.0 * [tcl::mathop::+ {*}$e] / [llength $e] : ""}]
        return $f
    }

    # hsseqrows OURLIB -- one row per register of conf hs seq:
    #   kind seq, cell hscell ours hs (hsseqfigures), issue, area_max,
    #   clkq_max, ourlib hslib
    proc hsseqrows {ourlib} {
        set pairs [conf hs seq]
        if {[llength $pairs] == 0} { return {} }
        if {[catch {gcg::lib::readlib $ourlib} tree]} {
            return -code error "GCG-HSCMP-011 $ourlib: $tree"
        }
        set hshead [HsHeader]
        set rows {}
        dict for {ours p} $pairs {
            foreach k {hs clock data out area_max clkq_max issue} {
                if {![dict exists $p $k]} {
                    return -code error "GCG-HSCMP-010 conf hs seq $ours has no $k"
                }
            }
            set hs [dict get $p hs]
            if {[catch {gcg::lib::cell $tree $ours} oc]} {
                return -code error "GCG-HSCMP-004 $ourlib has no cell $ours (paired with $hs in conf hs seq)"
            }
            if {[catch {hscell $hs} hc]} {
                return -code error "GCG-HSCMP-005 $hc (paired with $ours in conf hs seq)"
            }
            set args [list [dict get $p clock] [dict get $p data] [dict get $p out]]
            set of [hsseqfigures $oc {*}$args]
            set hf [hsseqfigures $hc {*}$args]
            foreach k {area clkq_rise clkq_fall} {
                if {[dict get $hf $k] <= 0} {
                    return -code error "GCG-HSCMP-009 $hs: $k is [dict get $hf $k]; no ratio to it"
                }
            }
            lappend rows [dict create kind seq cell $ours hscell $hs ours $of hs $hf \
                issue [dict get $p issue] area_max [dict get $p area_max] clkq_max [dict get $p clkq_max] \
                ourlib [lindex [dict get $tree args] 0] hslib [lindex [dict get $hshead args] 0]]
        }
        return $rows
    }

    # SeqRatios ROW -- {area R clkq R clkqkind KIND} of a register row
    proc SeqRatios {row} {
        lassign [MaxRatio $row {clkq_rise clkq_fall}] x k
        return [dict create area [AreaRatio $row] clkq $x clkqkind $k]
    }

    # ---- targets -----------------------------------------------------------
    # Ratios ROW -- {area R delay R delaykind KIND}: our area / hs area and
    # the larger of the worst-rise and worst-fall delay ratios (delay ""
    # for a cell without timing)
    proc Ratios {row} {
        set r [dict create area [AreaRatio $row] delay "" delaykind ""]
        if {[dict get $row ours cell_rise] ne ""} {
            lassign [MaxRatio $row {cell_rise cell_fall}] x k
            dict set r delay $x
            dict set r delaykind $k
        }
        return $r
    }

    # AreaRatio ROW -- our area / the hs cell's
    proc AreaRatio {row} {
        return [expr {double([dict get $row ours area]) / [dict get $row hs area]}]
    }

    # MaxRatio ROW KEYS -- {ratio key}: the largest of our figure / the hs
    # cell's over KEYS, and the key that gives it
    proc MaxRatio {row keys} {
        set best {}
        foreach k $keys {
            set x [expr {double([dict get $row ours $k]) / [dict get $row hs $k]}]
            if {$best eq {} || $x > [lindex $best 0]} { set best [list $x $k] }
        }
        return $best
    }

    # Over RATIO MAX -- 1 when RATIO exceeds MAX (a ratio equal to MAX, up
    # to the rounding of the division, meets the target)
    proc Over {ratio max} {
        return [expr {$ratio > $max * (1.0 + 1e-9)}]
    }

    # Fx RATIO MAX -- the ratio with two decimals, more when two would put
    # it on the other side of MAX than it is
    proc Fx {ratio max} {
        set over [Over $ratio $max]
        foreach d {2 3 4 5 6} {
            set s [format %.${d}f $ratio]
            if {[Over $s $max] == $over} { return $s }
        }
        return $s
    }

    # hsmisses ROWS -- the unmet rows, one line each:
    #   figure TAB target TAB measured TAB issue
    # in the order of the pairs, area before delay
    proc hsmisses {rows} {
        set amax [conf hs area_max]
        set dmax [conf hs delay_max]
        set issue [conf hs issue]
        set out {}
        foreach row $rows {
            set c [dict get $row cell]
            set h [dict get $row hscell]
            set o [dict get $row ours]
            set s [dict get $row hs]
            if {[dict exists $row kind] && [dict get $row kind] eq "seq"} {
                lappend out {*}[SeqMisses $row]
                continue
            }
            set r [Ratios $row]
            set a [dict get $r area]
            if {[Over $a $amax]} {
                lappend out [join [list "$c area vs $h" "<= ${amax}x hs" \
                    [format "%sx (%.2f um^2 vs %.2f um^2)" [Fx $a $amax] [dict get $o area] [dict get $s area]] \
                    $issue] \t]
            }
            set d [dict get $r delay]
            if {$d ne "" && [Over $d $dmax]} {
                set k [dict get $r delaykind]
                lappend out [join [list "$c delay vs $h" "<= ${dmax}x hs" \
                    [format "%sx (worst %s %.3f ns vs %.3f ns)" [Fx $d $dmax] $k [dict get $o $k] [dict get $s $k]] \
                    $issue] \t]
            }
        }
        return $out
    }

    # SeqMisses ROW -- the unmet rows of a register row (area, clk-to-Q)
    proc SeqMisses {row} {
        set c [dict get $row cell]
        set h [dict get $row hscell]
        set o [dict get $row ours]
        set s [dict get $row hs]
        set issue [dict get $row issue]
        set amax [dict get $row area_max]
        set qmax [dict get $row clkq_max]
        lassign [SeqPoint] slew load
        set r [SeqRatios $row]
        set out {}
        set a [dict get $r area]
        if {[Over $a $amax]} {
            lappend out [join [list "$c area vs $h" "<= ${amax}x hs" \
                [format "%sx (%.2f um^2 vs %.2f um^2)" [Fx $a $amax] [dict get $o area] [dict get $s area]] \
                $issue] \t]
        }
        set q [dict get $r clkq]
        if {[Over $q $qmax]} {
            set k [dict get $r clkqkind]
            lappend out [join [list "$c clk-to-Q vs $h" "<= ${qmax}x hs at $slew ns, [expr {$load * 1000}] fF" \
                [format "%sx (%s %.3f ns vs %.3f ns)" [Fx $q $qmax] $k [dict get $o $k] [dict get $s $k]] \
                $issue] \t]
        }
        return $out
    }

    # ---- report ------------------------------------------------------------
    proc F {fmt v} {
        if {$v eq ""} { return "-" }
        return [format $fmt $v]
    }

    # hsreport ROWS -- the markdown report
    proc hsreport {rows} {
        set amax [conf hs area_max]
        set dmax [conf hs delay_max]
        set issue [conf hs issue]
        set slew [middle [conf slews]]
        set load [middle [conf loads]]
        set row0 [lindex $rows 0]
        set ourlib [dict get $row0 ourlib]
        set hslib [dict get $row0 hslib]
        set misses [hsmisses $rows]
        set t "# sky130_gcg_sc beside sky130_fd_sc_hs\n\n"
        append t "Generated by `make hscompare` (characterization/hscompare.tcl) from our\n"
        append t "`$ourlib` and the flow's `$hslib`; do not edit.\n"
        append t "The pairs and the targets are `hs` settings of characterization/config.tcl\n"
        append t "(issue $issue).\n\n"
        append t "Every figure is read from the two Liberty files at input transition\n"
        append t "$slew ns and output load $load pF (the middle of our table indices),\n"
        append t "interpolated bilinearly in each table as OpenSTA does:\n\n"
        append t "- area: the Liberty `area`, um^2;\n"
        append t "- delay rise / fall: the largest `cell_rise` and the largest `cell_fall`\n"
        append t "  over every timing group of the output pins (every related pin and\n"
        append t "  every `when`), ns;\n"
        append t "- transition rise / fall: the largest `rise_transition` and\n"
        append t "  `fall_transition` likewise, ns;\n"
        append t "- energy: internal energy per transition, the mean over every\n"
        append t "  `internal_power` group of the output pins of\n"
        append t "  (`rise_power` + `fall_power`) / 2, fJ.  Both libraries write internal\n"
        append t "  energy as the energy drawn from the supply minus half of\n"
        append t "  C_load * VDD^2 on each edge (so a `fall_power` can be negative): the\n"
        append t "  load's own C_load * VDD^2 per rise and fall is not in it;\n"
        append t "- Cin: the largest `capacitance` of an input pin, fF;\n"
        append t "- leakage: `cell_leakage_power`, nW.\n\n"
        append t "A cell without timing (the tie cell) shows \"-\" for delay, transition\n"
        append t "and energy.  Targets: area at most ${amax}x the hs cell's; delay ratio,\n"
        append t "the larger of worst rise / hs worst rise and worst fall / hs worst fall,\n"
        append t "at most ${dmax}x.\n\n"
        append t "| cell | area | delay rise | delay fall | tran rise | tran fall | energy | Cin | leakage | area ratio | delay ratio | targets |\n"
        append t "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |\n"
        set seqrows {}
        foreach row $rows {
            if {[dict exists $row kind] && [dict get $row kind] eq "seq"} {
                lappend seqrows $row
                continue
            }
            set r [Ratios $row]
            set verdict {}
            if {[Over [dict get $r area] $amax]} { lappend verdict "area missed" }
            set d [dict get $r delay]
            if {$d ne "" && [Over $d $dmax]} { lappend verdict "delay missed" }
            if {![llength $verdict]} { set verdict met }
            foreach side {ours hs} name [list [dict get $row cell] [dict get $row hscell]] {
                set f [dict get $row $side]
                set cols [list $name [F %.2f [dict get $f area]]]
                foreach k {cell_rise cell_fall rise_transition fall_transition} {
                    lappend cols [F %.3f [dict get $f $k]]
                }
                lappend cols [F %.2f [dict get $f energy]] [F %.2f [dict get $f cap]] \
                    [F %#.3g [dict get $f leakage]]
                if {$side eq "ours"} {
                    lappend cols [Fx [dict get $r area] $amax] \
                        [expr {$d eq "" ? "-" : [Fx $d $dmax]}] [join $verdict ", "]
                } else {
                    lappend cols "" "" ""
                }
                append t "| [join $cols { | }] |\n"
            }
        }
        if {[llength $seqrows]} {
            lassign [SeqPoint] sslew sload
            append t "\n## Registers\n\n"
            append t "At CLK and D transition $sslew ns and Q load [expr {$sload * 1000}] fF: clk-to-Q rise and\n"
            append t "fall (the rising_edge arc), setup and hold (the larger of the rise and\n"
            append t "fall constraints), CLK capacitance and CLK's own internal energy (the\n"
            append t "mean of its rise_power and fall_power).  Targets per register: area\n"
            append t "and clk-to-Q ratios (conf hs seq).\n\n"
            append t "| cell | area | clk-Q rise | clk-Q fall | setup | hold | CLK cap fF | CLK energy fJ | area ratio | clk-Q ratio | targets |\n"
            append t "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |\n"
            foreach row $seqrows {
                set r [SeqRatios $row]
                set amax2 [dict get $row area_max]
                set qmax [dict get $row clkq_max]
                set verdict {}
                if {[Over [dict get $r area] $amax2]} { lappend verdict "area missed" }
                if {[Over [dict get $r clkq] $qmax]} { lappend verdict "clk-to-Q missed" }
                if {![llength $verdict]} { set verdict met }
                foreach side {ours hs} name [list [dict get $row cell] [dict get $row hscell]] {
                    set f [dict get $row $side]
                    set cols [list $name [F %.2f [dict get $f area]]]
                    foreach k {clkq_rise clkq_fall setup hold} { lappend cols [F %.3f [dict get $f $k]] }
                    lappend cols [F %.2f [dict get $f clkcap]] [F %.2f [dict get $f clkenergy]]
                    if {$side eq "ours"} {
                        lappend cols "[Fx [dict get $r area] $amax2] (<= $amax2)" \
                            "[Fx [dict get $r clkq] $qmax] (<= $qmax)" [join $verdict ", "]
                    } else {
                        lappend cols "" "" ""
                    }
                    append t "| [join $cols { | }] |\n"
                }
            }
        }
        append t "\n## Unmet\n\n"
        if {[llength $misses]} {
            append t "Each is a row of tests/unmet.txt:\n\n"
            foreach m $misses {
                lassign [split $m \t] fig target measured
                append t "- $fig: $measured, target $target\n"
            }
        } else {
            append t "Every target is met.\n"
        }
        return $t
    }

    # ---- tests/unmet.txt -----------------------------------------------------
    # Ours LINE PAIRS -- 1 when LINE is a row of issue conf hs issue whose
    # figure is "OURS <what> vs HS" of one of PAIRS
    proc Ours {line pairs {issues {}}} {
        set f [split $line \t]
        if {[string match "#*" $line] || [llength $f] != 4} { return 0 }
        set w [split [string trim [lindex $f 0]] " "]
        if {[llength $w] != 4 || [lindex $w 2] ne "vs"} { return 0 }
        set i 0
        foreach {o h} $pairs {
            set issue [expr {$issues eq {} ? [conf hs issue] : [lindex $issues $i]}]
            if {[lindex $w 0] eq $o && [lindex $w 3] eq $h
                && [string trim [lindex $f 3]] eq $issue} { return 1 }
            incr i
        }
        return 0
    }

    # hsunmet TEXT ROWS -- TEXT (an unmet file) with this report's rows
    # (issue conf hs issue, figure naming one of the pairs of ROWS) replaced
    # by hsmisses ROWS, where the first of them stood (at the end when none
    # did); every other line is kept as it is
    proc hsunmet {text rows} {
        set pairs {}
        set issues {}
        foreach row $rows {
            lappend pairs [dict get $row cell] [dict get $row hscell]
            lappend issues [expr {[dict exists $row issue] ? [dict get $row issue] : [conf hs issue]}]
        }
        set mine [list apply {{pairs issues l} {Ours $l $pairs $issues} ::gcg::char} $pairs $issues]
        return [gcg::unmet_rows $text $mine [hsmisses $rows]]
    }

    # ---- command line ------------------------------------------------------
    proc hsmain {argv} {
        set usage "GCG-HSCMP-001 usage: tclsh characterization/hscompare.tcl -lib OUR.lib -out REPORT.md ?-unmet FILE?"
        set opts [dict create]
        if {[llength $argv] % 2} { return -code error $usage }
        foreach {k v} $argv {
            if {$k ni {-lib -out -unmet} || $v eq "" || [dict exists $opts $k]} {
                return -code error $usage
            }
            dict set opts $k $v
        }
        foreach k {-lib -out} {
            if {![dict exists $opts $k]} { return -code error $usage }
        }
        set lib [dict get $opts -lib]
        set out [dict get $opts -out]
        if {![file isfile $lib]} {
            return -code error "GCG-HSCMP-002 no Liberty file '$lib'"
        }
        set unmet ""
        if {[dict exists $opts -unmet]} {
            set unmet [dict get $opts -unmet]
            if {![file isfile $unmet]} {
                return -code error "GCG-HSCMP-003 no unmet file '$unmet'"
            }
        }
        set rows [concat [hsrows $lib] [hsseqrows $lib]]
        set report [hsreport $rows]
        if {[catch {gcg::writefile $out $report} msg]} {
            return -code error "GCG-HSCMP-012 cannot write '$out': $msg"
        }
        set n [llength [hsmisses $rows]]
        set s "$out: [llength $rows] pairs, $n unmet"
        if {$unmet ne ""} {
            set old [gcg::readfile $unmet]
            set new [hsunmet $old $rows]
            if {$new ne $old && [catch {gcg::writefile $unmet $new} msg]} {
                return -code error "GCG-HSCMP-012 cannot write '$unmet': $msg"
            }
            append s " (rows of the pairs in $unmet [expr {$new eq $old ? "unchanged" : "rewritten"}])"
        }
        return $s
    }
}

if {[info exists argv0] && [file tail $argv0] eq "hscompare.tcl"} {
    if {[catch {gcg::char::hsmain $argv} msg]} {
        puts stderr $msg
        exit [expr {[string match "GCG-HSCMP-001 *" $msg] ? 2 : 1}]
    }
    puts $msg
}
