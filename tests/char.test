# char.test -- the Liberty file from our own ngspice runs, the Verilog
# models generated from it, and the checks of both against the committed
# views (issue 2, items 4e and 6: a Liberty delay halved is caught).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path characterization mklib.tcl]
source [gcg::path characterization mkverilog.tcl]

set L     [gcg::rule library name]
set INV   ${L}__inv_1
set TAP   ${L}__tapvpwrvgnd_1
set FILL  ${L}__fill_1
set LIBF  [gcg::char::libname].lib
set BUILT [gcg::build lib $LIBF]
set REF   [gcg::path views lib $LIBF]
set VBUILT [gcg::build verilog $L.v]
set VREF  [gcg::path views verilog $L.v]
file mkdir [gcg::test::out char]

# a copy of the committed Liberty file with entry ROW,COL of the TABLE of
# inv_1 (A -> Y) multiplied by FACTOR; returns {file old new}
proc damaged_lib {name table row col factor} {
    global REF INV
    set text [gcg::readfile $REF]
    set c [string first "cell (\"$INV\")" $text]
    set t [string first "$table (" $text $c]
    set v [string first "values (" $text $t]
    set e [string first ");" $text $v]
    set block [string range $text $v $e]
    set rows [regexp -all -inline {"[^"]*"} $block]
    set r [string trim [lindex $rows $row] \"]
    set nums [lmap x [split $r ,] {string trim $x}]
    set old [lindex $nums $col]
    set new [format %.6f [expr {$old * $factor}]]
    lset nums $col $new
    set rowtext "\"[join $nums {, }]\""
    set i [string first [lindex $rows $row] $block]
    set block [string replace $block $i [expr {$i + [string length [lindex $rows $row]] - 1}] $rowtext]
    set text [string replace $text $v $e $block]
    set f [gcg::test::out char $name]
    gcg::writefile $f $text
    return [list $f $old $new]
}

# ---------------------------------------------------------------------------
test char-1.1 {make lib builds the Liberty file from the extracted netlists} -body {
    lassign [gcg::test::make lib] code out
    list $code [file exists $BUILT] [gcg::lib::attr [gcg::lib::readlib $BUILT] time_unit]
} -result {0 1 1ns}

test char-1.2 {the regenerated Liberty file matches the committed one} -body {
    libcheck $REF $BUILT
} -match regexp -result {^[1-9][0-9]* numbers within tolerance$}

test char-1.3 {a copy with one delay halved fails the Liberty check, naming the figure} -body {
    lassign [damaged_lib halved.lib cell_rise 3 3 0.5] f old new
    set code [catch {libcheck $REF $f} msg]
    list $code [regexp {^GCG-LIBCHK-010 1 difference} $msg] \
        [regexp "cell\\($INV\\)/pin\\(Y\\)/timing\\(A\\)/cell_rise\[^ \]* values\\\[3\\\]\\\[3\\\]: $new, committed $old" $msg]
} -result {1 1 1}

test char-1.4 {a figure 0.5 % off is within the 1 % tolerance} -body {
    lassign [damaged_lib nudged.lib cell_fall 6 6 1.005] f old new
    list [expr {$old != $new}] [regexp {numbers within tolerance} [libcheck $REF $f]]
} -result {1 1}

test char-1.5 {a tiny delay off by more than 0.5 ps fails: the absolute floor is 0.5 ps} -body {
    # the smallest delay, made 0.6 ps larger
    set text [gcg::readfile $REF]
    set tree [gcg::lib::parse $text]
    set tab [gcg::lib::table [gcg::lib::cell $tree $INV] Y A cell_fall]
    set old [format %.6f [lindex [dict get $tab values] 0 0]]
    set new [format %.6f [expr {$old + 0.0006}]]
    set i [string first "cell_fall (" $text [string first "cell (\"$INV\")" $text]]
    set j [string first $old $text $i]
    set f [gcg::test::out char floor.lib]
    gcg::writefile $f [string replace $text $j [expr {$j + [string length $old] - 1}] $new]
    set code [catch {libcheck $REF $f} msg]
    list $code [regexp {cell_fall[^ ]* values\[0\]\[0\]} $msg] [regexp {, time\)} $msg]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# The regeneration gate on both sides of its limit, for every entry type:
# a figure may differ by 1 % (tolerance rel) or by the absolute floor of its
# kind (time 0.5 ps, cap 0.01 fF, energy 0.05 fJ, leakage 0.1 pW),
# whichever is larger.  Each case edits one number of the committed tt
# file: 0.99 % and 1.01 % up and down on a figure where the 1 % governs,
# 0.98 and 1.02 of the floor up and down on a figure where the floor does.
#
# lib_edit TEXT CELL ANCHORS K OP -- TEXT with the K-th number after the
# last of ANCHORS (searched in turn from the cell's group) replaced by
# [OP number]; returns {text old new}
proc lib_edit {text cell anchors k op} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { error "no cell $cell" }
    foreach a $anchors {
        set i [string first $a $text $i]
        if {$i < 0} { error "no '$a' after cell $cell" }
        incr i [string length $a]
    }
    set nums [regexp -all -inline -indices -start $i -- {-?[0-9]+\.[0-9]+(?:e-?[0-9]+)?} $text]
    lassign [lindex $nums $k] a b
    set old [string range $text $a $b]
    set new [format %.10g [{*}$op $old]]
    return [list [string replace $text $a $b $new] $old $new]
}
proc times {f x} { expr {$x * $f} }
proc plus  {d x} { expr {$x + $d} }

# entry type -> {cell anchors K-where-1%-governs K-where-the-floor-governs kind}
set LIMIT_CASES {
    cell_rise        {inv_1 {{pin ("Y")} {cell_rise (} {values (}} 48 0 time}
    cell_fall        {inv_1 {{pin ("Y")} {cell_fall (} {values (}} 48 0 time}
    rise_transition  {inv_1 {{pin ("Y")} {rise_transition (} {values (}} 48 0 time}
    fall_transition  {inv_1 {{pin ("Y")} {fall_transition (} {values (}} 48 0 time}
    rise_power       {inv_1 {{pin ("Y")} {rise_power (} {values (}} 48 {} energy}
    fall_power       {inv_1 {{pin ("Y")} {fall_power (} {values (}} 48 {} energy}
    capacitance      {inv_1 {{pin ("A")} {capacitance :}} 0 {} cap}
    rise_capacitance {inv_1 {{pin ("A")} {rise_capacitance :}} 0 {} cap}
    fall_capacitance {inv_1 {{pin ("A")} {fall_capacitance :}} 0 {} cap}
    leakage_value    {inv_1 {{leakage_power ()} {related_pg_pin : "VPWR"} {value :}} 2 {} leakage}
    leakage_floor    {inv_1 {{leakage_power ()} {value :}} {} 0 leakage}
    cell_leakage     {inv_1 {{cell_leakage_power :}} 0 {} leakage}
    max_transition   {inv_1 {{pin ("A")} {max_transition :}} 0 {} time}
    max_capacitance  {inv_1 {{pin ("Y")} {max_capacitance :}} 0 {} cap}
    load_index       {inv_1 {{pin ("Y")} {cell_rise (} {index_2 (}} 3 0 cap}
    energy_floor     {xor2_1 {{pin ("X")} {when : "B"} {fall_power (} {values (}} {} 0 energy}
    area             {inv_1 {{area :}} 0 {} other}
    clkq_rise        {dfxtp_1 {{pin ("Q")} {cell_rise (} {values (}} 6 {} time}
    setup_constraint {dfxtp_1 {{pin ("D")} {timing_type : setup_rising} {rise_constraint (} {values (}} 6 5 time}
    hold_constraint  {dfxtp_1 {{pin ("D")} {timing_type : hold_rising} {fall_constraint (} {values (}} 6 0 time}
    constraint_index {dfxtp_1 {{pin ("D")} {rise_constraint (} {index_2 (}} 1 0 time}
    min_pulse_high   {dfxtp_1 {{pin ("CLK")} {min_pulse_width_high :}} 0 {} time}
    min_pulse_low    {dfxtp_1 {{pin ("CLK")} {min_pulse_width_low :}} 0 {} time}
    clk_power        {dfxtp_1 {{pin ("CLK")} {internal_power ()} {rise_power (} {values (}} 1 {} energy}
}

test char-1.10 {regeneration gate: 0.99 % passes and 1.01 % fails, up and down, for every entry type (the register's clock-to-Q, constraint tables and their index, min pulse widths and CLK internal energy too)} -body {
    set text [gcg::readfile $REF]
    set bad {}
    set n 0
    dict for {type c} $LIMIT_CASES {
        lassign $c cell anchors krel kabs kind
        if {$krel eq {}} continue
        foreach {f want} {1.0099 0 1.0101 1 0.9901 0 0.9899 1} {
            lassign [lib_edit $text ${L}__$cell $anchors $krel [list times $f]] t old new
            # the case is one where the 1 % governs
            if {0.01 * abs($old) <= [gcg::char::conf tolerance $kind]} { lappend bad "$type: $old is a floor case" ; continue }
            set f2 [gcg::writefile [gcg::test::out char limit.lib] $t]
            set code [catch {libcheck $REF $f2} msg]
            incr n
            if {$code != $want} { lappend bad "$type x$f ($old -> $new): [expr {$code ? {failed} : {passed}}]" }
        }
    }
    list $n $bad
} -result {88 {}}

test char-1.11 {regeneration gate: 0.98 and 1.02 of the absolute floor, up and down, where the floor governs} -body {
    set text [gcg::readfile $REF]
    set bad {}
    set n 0
    set kinds {}
    dict for {type c} $LIMIT_CASES {
        lassign $c cell anchors krel kabs kind
        if {$kabs eq {}} continue
        set floor [gcg::char::conf tolerance $kind]
        foreach {g want} {0.98 0 1.02 1 -0.98 0 -1.02 1} {
            lassign [lib_edit $text ${L}__$cell $anchors $kabs [list plus [expr {$g * $floor}]]] t old new
            if {0.01 * abs($old) >= 0.98 * $floor} { lappend bad "$type: $old is not a floor case"; continue }
            set f2 [gcg::writefile [gcg::test::out char limit.lib] $t]
            set code [catch {libcheck $REF $f2} msg]
            incr n
            if {$code != $want} { lappend bad "$type [expr {$g * $floor}] ($old -> $new): [expr {$code ? {failed} : {passed}}]" }
        }
        lappend kinds $kind
    }
    list $n [lsort -unique $kinds] $bad
} -result {40 {cap energy leakage time} {}}

test char-1.6 {a structural change (one leakage state dropped) fails the check} -body {
    set text [gcg::readfile $REF]
    set i [string first "        leakage_power () \{" $text]
    set j [string first "        \}\n" $text $i]
    set f [gcg::test::out char structure.lib]
    gcg::writefile $f [string replace $text $i [expr {$j + 10}] ""]
    set code [catch {libcheck $REF $f} msg]
    list $code [regexp {GCG-LIBCHK-010} $msg] [regexp {structure} $msg]
} -result {1 1 1}

test char-1.7 {a missing Liberty file is a numbered error} -body {
    catch {libcheck $REF [gcg::test::out char nosuch.lib]} msg
    set msg
} -match glob -result {GCG-LIBCHK-002 *}

test char-1.8 {a malformed (truncated) Liberty file is a numbered error} -body {
    set text [gcg::readfile $REF]
    set f [gcg::test::out char truncated.lib]
    gcg::writefile $f [string range $text 0 [expr {[string length $text] / 2}]]
    catch {libcheck $REF $f} msg
    list [regexp {^GCG-LIBCHK-003 GCG-LIB-002 } $msg]
} -result 1

test char-1.9 {libcheck with wrong arguments is a numbered error} -body {
    catch {libcheck $REF} msg
    set msg
} -match glob -result {GCG-LIBCHK-001 *}

# ---------------------------------------------------------------------------
set tree [gcg::lib::readlib $BUILT]
set inv  [gcg::lib::cell $tree $INV]
set XOR  ${L}__xor2_1

# every logic cell, every corner: the arcs its function has, each with its
# four NLDM tables and its two internal energy tables over the slews x loads
proc arcs_of {tree cell} {
    set out {}
    set cn [gcg::lib::cell $tree $cell]
    foreach p [gcg::lib::kids $cn pin] {
        foreach t [gcg::lib::kids $p timing] {
            lappend out [list [gcg::lib::attr $t related_pin] [lindex [dict get $p args] 0] \
                             [gcg::lib::when $t] [gcg::lib::attr $t timing_sense]]
        }
    }
    return $out
}
set LOGIC {}
foreach c [gcg::cells] {
    if {[gcg::char::conf cells $c kind] eq "logic"} { lappend LOGIC $c }
}
set TREES [dict create]
foreach c [gcg::rule library corners] {
    dict set TREES $c [gcg::lib::readlib [gcg::build lib [gcg::char::libname $c].lib]]
}

test char-2.1 {every arc of every logic cell at every corner has its six tables over the configured slews x loads} -body {
    set bad {}
    set n 0
    set slews [lmap x [gcg::char::conf slews] {format %.6f $x}]
    set loads [lmap x [gcg::char::conf loads] {format %.6f $x}]
    dict for {corner t} $TREES {
        foreach c $LOGIC {
            set cn [gcg::lib::cell $t $c]
            foreach arc [arcs_of $t $c] {
                lassign $arc in out w sense
                foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    set tab [gcg::lib::table $cn $out $in $k $w]
                    incr n
                    if {[dict get $tab index_1] != $slews || [dict get $tab index_2] != $loads
                        || [llength [dict get $tab values]] != [llength $slews]
                        || [lsort -unique [lmap r [dict get $tab values] {llength $r}]] != [llength $loads]} {
                        lappend bad "$corner $c $arc $k"
                    }
                }
            }
        }
    }
    set arcs 0
    foreach c $LOGIC { incr arcs [llength [arcs_of [dict get $TREES tt_025C_1v80] $c]] }
    list [expr {$n == [dict size $TREES] * 6 * $arcs}] $arcs $bad
} -result {1 14 {}}

test char-2.2 {delays, transitions and rise energy grow with the load in every row, at every corner} -body {
    set bad {}
    dict for {corner t} $TREES {
        foreach c $LOGIC {
            set cn [gcg::lib::cell $t $c]
            foreach arc [arcs_of $t $c] {
                lassign $arc in out w sense
                foreach k {cell_rise cell_fall rise_transition fall_transition rise_power} {
                    foreach row [dict get [gcg::lib::table $cn $out $in $k $w] values] {
                        for {set j 1} {$j < [llength $row]} {incr j} {
                            if {[lindex $row $j] <= [lindex $row $j-1]} { lappend bad "$corner $c $arc $k $row" }
                        }
                    }
                }
            }
        }
    }
    set bad
} -result {}

test char-2.2a {the arcs: unate arcs once, XOR/XNOR arcs once per side-input state with when, each of one sense} -body {
    set t [dict get $TREES tt_025C_1v80]
    list [arcs_of $t $INV] [arcs_of $t ${L}__nand2_1] [arcs_of $t ${L}__buf_2] [arcs_of $t $XOR] \
        [arcs_of $t ${L}__xnor2_1] [arcs_of $t ${L}__conb_1]
} -result {{{A Y {} negative_unate}} {{A Y {} negative_unate} {B Y {} negative_unate}} {{A X {} positive_unate}} {{A X !B positive_unate} {A X B negative_unate} {B X !A positive_unate} {B X A negative_unate}} {{A Y !B negative_unate} {A Y B positive_unate} {B Y !A negative_unate} {B Y A positive_unate}} {}}

test char-2.2b {an internal_power group for every timing group (same related pin and when)} -body {
    set bad {}
    dict for {corner t} $TREES {
        foreach c $LOGIC {
            set cn [gcg::lib::cell $t $c]
            foreach p [gcg::lib::kids $cn pin] {
                set tg [lmap g [gcg::lib::kids $p timing] {list [gcg::lib::attr $g related_pin] [gcg::lib::when $g]}]
                set pg [lmap g [gcg::lib::kids $p internal_power] {list [gcg::lib::attr $g related_pin] [gcg::lib::when $g]}]
                if {$tg ne $pg} { lappend bad "$corner $c: $tg / $pg" }
            }
        }
    }
    set bad
} -result {}

test char-2.2c {internal energy: a rise and a fall of the output together cost the cell energy (> 0), and less than the load's C V^2 at the largest load} -body {
    set bad {}
    dict for {corner t} $TREES {
        set vdd [gcg::lib::attr $t nom_voltage]
        set cmax [lindex [gcg::char::conf loads] end]
        foreach c $LOGIC {
            set cn [gcg::lib::cell $t $c]
            foreach arc [arcs_of $t $c] {
                lassign $arc in out w sense
                set r [dict get [gcg::lib::table $cn $out $in rise_power $w] values]
                set f [dict get [gcg::lib::table $cn $out $in fall_power $w] values]
                foreach rr $r fr $f {
                    foreach x $rr y $fr {
                        if {$x + $y <= 0 || $x + $y >= $cmax * $vdd * $vdd} { lappend bad "$corner $c $arc [expr {$x + $y}]" }
                    }
                }
            }
        }
    }
    set bad
} -result {}

test char-2.2d {input pins: rise and fall capacitance, capacitance their mean; max_transition and max_capacitance the characterized range} -body {
    set bad {}
    set smax [format %.6f [lindex [gcg::char::conf slews] end]]
    set lmax [format %.6f [lindex [gcg::char::conf loads] end]]
    dict for {corner t} $TREES {
        foreach c $LOGIC {
            set cn [gcg::lib::cell $t $c]
            foreach p [gcg::lib::kids $cn pin] {
                if {[gcg::lib::attr $p direction] eq "input"} {
                    set cr [gcg::lib::attr $p rise_capacitance]
                    set cf [gcg::lib::attr $p fall_capacitance]
                    set ca [gcg::lib::attr $p capacitance]
                    if {$cr <= 0 || $cf <= 0 || abs($ca - ($cr + $cf) / 2.0) > 1.5e-6} { lappend bad "$corner $c cap" }
                    if {[gcg::lib::attr $p max_transition] ne $smax} { lappend bad "$corner $c max_transition" }
                } elseif {[gcg::lib::kids $p timing] ne {} && [gcg::lib::attr $p max_capacitance] ne $lmax} {
                    lappend bad "$corner $c max_capacitance"
                }
            }
        }
    }
    set bad
} -result {}

test char-2.2e {the tie cell conb_1: HI is 1, LO is 0, no arc, leakage without when} -body {
    set cn [gcg::lib::cell [dict get $TREES tt_025C_1v80] ${L}__conb_1]
    list [gcg::lib::attr [gcg::lib::pin $cn HI] function] [gcg::lib::attr [gcg::lib::pin $cn LO] function] \
        [llength [gcg::lib::kids [gcg::lib::pin $cn HI] timing]] \
        [lsort -unique [lmap g [gcg::lib::kids $cn leakage_power] {gcg::lib::when $g}]] \
        [lsort [lmap g [gcg::lib::kids $cn leakage_power] {gcg::lib::attr $g related_pg_pin}]]
} -result {(1) (0) 0 {{}} {VPB VPWR}}

test char-2.2f {the corners differ as the process says: ss slower than tt slower than ff} -body {
    set r {}
    foreach c $LOGIC {
        if {$c eq "${L}__conb_1"} continue
        set arc [lindex [arcs_of [dict get $TREES tt_025C_1v80] $c] 0]
        lassign $arc in out w
        set v {}
        foreach corner {ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95} {
            set cn [gcg::lib::cell [dict get $TREES $corner] $c]
            lappend v [gcg::lib::interp [gcg::lib::table $cn $out $in cell_rise $w] 0.2 0.01]
        }
        lappend r [expr {[lindex $v 0] > [lindex $v 1] && [lindex $v 1] > [lindex $v 2]}]
    }
    lsort -unique $r
} -result 1

test char-2.3 {the area of every cell is its LEF SIZE} -body {
    set r {}
    foreach c [gcg::cells] {
        lassign [dict get [gcg::char::lef [gcg::build lef $c.lef] $c] size] w h
        set a [gcg::lib::attr [gcg::lib::cell $tree $c] area]
        lappend r [expr {abs($a - $w * $h) < 1e-4}]
    }
    lsort -unique $r
} -result 1

test char-2.4 {pg_pins are the power ports of each extracted netlist; signal pins are those of the function} -body {
    set bad {}
    foreach c [gcg::cells] {
        set cn [gcg::lib::cell $tree $c]
        set pg [lsort [lmap g [gcg::lib::kids $cn pg_pin] {lindex [dict get $g args] 0}]]
        set ports [dict get [gcg::char::subckt [gcg::build spice $c.pex.spice] $c] ports]
        set want [lsort [lmap p $ports {if {[dict exists [gcg::char::conf pg] $p]} {set p} else continue}]]
        set pins [lsort [lmap p [gcg::lib::kids $cn pin] {lindex [dict get $p args] 0}]]
        set spec [gcg::char::spec $c]
        set fpins [lsort [concat [dict get $spec inputs] [dict keys [dict get $spec outputs]]]]
        if {$pg ne $want || $pins ne $fpins || [llength $pg] < 2} { lappend bad "$c: $pg / $want, $pins / $fpins" }
    }
    list [llength [gcg::cells]] $bad
} -result [list [llength [gcg::cells]] {}]

test char-2.5 {tap and fill cells are dont_touch and dont_use, with no leakage} -body {
    lmap c [list $TAP $FILL ${L}__fill_2 ${L}__fill_4 ${L}__fill_8] {
        set cn [gcg::lib::cell $tree $c]
        list [gcg::lib::attr $cn dont_touch] [gcg::lib::attr $cn dont_use] [gcg::lib::attr $cn cell_leakage_power]
    }
} -result {{true true 0} {true true 0} {true true 0} {true true 0} {true true 0}}

test char-2.6 {inv_1: function, sense, leakage per input state and power pin, and its mean} -body {
    set y [gcg::lib::pin $inv Y]
    set t [lindex [gcg::lib::kids $y timing] 0]
    set groups [gcg::lib::kids $inv leakage_power]
    set sum [dict create]
    foreach g $groups {
        set w [gcg::lib::attr $g when]
        set prev [expr {[dict exists $sum $w] ? [dict get $sum $w] : 0.0}]
        dict set sum $w [expr {$prev + [gcg::lib::attr $g value]}]
    }
    set vals [dict values $sum]
    set mean [expr {([lindex $vals 0] + [lindex $vals 1]) / 2.0}]
    list [gcg::lib::attr $y function] [gcg::lib::attr $t timing_sense] \
        [lmap g $groups {list [gcg::lib::attr $g when] [gcg::lib::attr $g related_pg_pin]}] \
        [expr {abs([gcg::lib::attr $inv cell_leakage_power] - $mean) <= 1e-5 * $mean}] \
        [expr {[lindex $vals 1] > [lindex $vals 0] && [lindex $vals 0] > 0}]
} -result {(!A) negative_unate {{!A VPB} {!A VPWR} {A VPB} {A VPWR}} 1 1}

test char-2.7 {header of each corner's file: thresholds of config.tcl, conditions of that corner of the rule file} -body {
    set r {}
    dict for {corner t} $TREES {
        set c [gcg::char::corner $corner]
        lappend r [expr {[gcg::lib::attr $t slew_lower_threshold_pct_rise] == [gcg::char::conf threshold slew_lower]}] \
             [expr {[gcg::lib::attr $t slew_upper_threshold_pct_fall] == [gcg::char::conf threshold slew_upper]}] \
             [expr {[gcg::lib::attr $t input_threshold_pct_rise] == [gcg::char::conf threshold delay]}] \
             [expr {[gcg::lib::attr $t nom_voltage] == [dict get $c vdd]}] \
             [expr {[gcg::lib::attr $t nom_temperature] == [dict get $c temp]}] \
             [expr {[lindex [dict get $t args] 0] eq [gcg::char::libname $corner]}]
    }
    list [dict keys $TREES] [lsort -unique $r]
} -result [list [gcg::rule library corners] 1]

test char-2.8 {inv_1 input capacitance within a factor 2 of sky130_fd_sc_hs__inv_1's} -body {
    set ours [gcg::lib::attr [gcg::lib::pin $inv A] capacitance]
    set hs [gcg::lib::attr [gcg::lib::pin [gcg::char::hscell sky130_fd_sc_hs__inv_1] A] capacitance]
    expr {$ours > $hs / 2.0 && $ours < $hs * 2.0}
} -setup {
    source [gcg::path characterization hscompare.tcl]
} -result 1

test char-2.9 {the ngspice runs: one folder per deck (an arc, or the static deck), one thread each} -body {
    set r {}
    set n {}
    foreach corner [gcg::rule library corners] {
        set dirs [glob -directory [gcg::build run char $corner] -type d ${XOR}_*]
        lappend n [llength $dirs]
        foreach d $dirs {
            lappend r [regexp {set num_threads=1} [gcg::readfile [file join $d deck.sp]]]
        }
    }
    list $n [lsort -unique $r]
} -result {{5 5 5} 1}

# ---------------------------------------------------------------------------
# The register dfxtp_1 (issue 7, item 2)
set DFF ${L}__dfxtp_1
set SEQ [gcg::char::conf seq]
proc f6list {l} { lmap x $l {format %.6f $x} }

# the registers of the library: the plain and the secure one (issue 8)
set REGS [list $DFF ${L}__sdfxtp_1]

test char-5.1 {dfxtp_1 and sdfxtp_1 at every corner: ff group, clock pin, Q function, the rising_edge arc's four tables over CLK transition x Q load} -body {
    set bad {}
    foreach reg $REGS {
    dict for {corner t} $TREES {
        set cn [gcg::lib::cell $t $reg]
        set ff [lindex [gcg::lib::kids $cn ff] 0]
        if {[dict get $ff args] ne {IQ IQ_N} || [gcg::lib::attr $ff clocked_on] ne "CLK"
            || [gcg::lib::attr $ff next_state] ne "D"} { lappend bad "$corner ff" }
        if {[gcg::lib::attr [gcg::lib::pin $cn CLK] clock] ne "true"} { lappend bad "$corner clock" }
        if {[gcg::lib::attr [gcg::lib::pin $cn Q] function] ne "IQ"} { lappend bad "$corner function" }
        set tg [gcg::lib::kids [gcg::lib::pin $cn Q] timing]
        if {[llength $tg] != 1 || [gcg::lib::attr [lindex $tg 0] timing_type] ne "rising_edge"
            || [gcg::lib::attr [lindex $tg 0] related_pin] ne "CLK"} { lappend bad "$corner arc" }
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set tab [gcg::lib::table $cn Q CLK $k]
            if {[dict get $tab index_1] != [f6list [dict get $SEQ slews]] || [dict get $tab index_2] != [f6list [dict get $SEQ loads]]
                || [llength [dict get $tab values]] != [llength [dict get $SEQ slews]]} { lappend bad "$reg $corner $k" }
        }
    }
    }
    set bad
} -result {}

test char-5.2 {dfxtp_1 and sdfxtp_1 setup_rising and hold_rising: rise and fall constraint over D x CLK transition, their own template; min pulse widths} -body {
    set bad {}
    set cs [f6list [dict get $SEQ cslews]]
    foreach reg $REGS {
    dict for {corner t} $TREES {
        set cn [gcg::lib::cell $t $reg]
        set types {}
        foreach g [gcg::lib::kids [gcg::lib::pin $cn D] timing] {
            lappend types [gcg::lib::attr $g timing_type]
            foreach k {rise_constraint fall_constraint} {
                set tab [gcg::lib::gtable $g $k]
                set tmpl [lindex [dict get [lindex [gcg::lib::kids $g $k] 0] args] 0]
                if {$tab eq "" || [dict get $tab index_1] != $cs || [dict get $tab index_2] != $cs
                    || $tmpl ne "constraint_template3x3"} { lappend bad "$corner $k" }
            }
        }
        if {$types ne {setup_rising hold_rising}} { lappend bad "$corner $types" }
        set tp [lindex [lmap g [gcg::lib::kids $t lu_table_template] {
            expr {[lindex [dict get $g args] 0] eq "constraint_template3x3" ? $g : [continue]}}] 0]
        if {[gcg::lib::attr $tp variable_1] ne "constrained_pin_transition"
            || [gcg::lib::attr $tp variable_2] ne "related_pin_transition"} { lappend bad "$corner template" }
        set clk [gcg::lib::pin $cn CLK]
        foreach p {high low} {
            set w [gcg::lib::attr $clk min_pulse_width_$p]
            if {$w <= 0 || $w >= [lindex [dict get $SEQ range width] 1]} { lappend bad "$reg $corner width $p $w" }
        }
    }
    }
    set bad
} -result {}

test char-5.10 {a trial of a register with holds (the secure register's s2) passes only when each held stage keeps its logic level across the edge, besides Q's value and push-out} -body {
    set vdd 1.8
    # Q reached 1.8 V with a clock-to-Q of 0.30 ns against a 0.30 ns reference
    set res [dict create m_f_t1 1.8 m_c_t1 0.30e-9]
    set r {}
    foreach {a b} {0.0 0.01 1.79 1.8 0.0 1.8 1.8 0.2} {
        lappend r [gcg::char::Judge [dict merge $res [dict create m_ha_t1_0 $a m_hb_t1_0 $b]] t1 1 0.30e-9 $vdd 1]
    }
    # no holds: the stage is not looked at; a missing measurement fails
    lappend r [gcg::char::Judge $res t1 1 0.30e-9 $vdd 0] [gcg::char::Judge $res t1 1 0.30e-9 $vdd 1]
} -result {1 1 0 0 1 0}

test char-5.3 {dfxtp_1 power: CLK internal energy when Q stays (when !D&!Q and D&Q), D's with CLK low and high, leakage of every (CLK, D, Q) state per power pin} -body {
    set t [dict get $TREES tt_025C_1v80]
    set cn [gcg::lib::cell $t $DFF]
    set r {}
    foreach p {CLK D} {
        set g [gcg::lib::kids [gcg::lib::pin $cn $p] internal_power]
        lappend r [lmap x $g {gcg::lib::when $x}]
        foreach x $g {
            foreach k {rise_power fall_power} {
                set tab [gcg::lib::gtable $x $k]
                if {[dict get $tab index_1] != [f6list [dict get $SEQ slews]] || [llength [lindex [dict get $tab values] 0]] != [llength [dict get $SEQ slews]]} {
                    lappend r "bad $p $k"
                }
            }
        }
    }
    # a CLK rise and fall that leave Q as it is cost energy (> 0)
    set e {}
    foreach x [gcg::lib::kids [gcg::lib::pin $cn CLK] internal_power] {
        foreach v [lindex [dict get [gcg::lib::gtable $x rise_power] values] 0] w [lindex [dict get [gcg::lib::gtable $x fall_power] values] 0] {
            lappend e [expr {$v + $w > 0}]
        }
    }
    lappend r [lsort -unique $e]
    lappend r [lmap g [gcg::lib::kids $cn leakage_power] {string cat [gcg::lib::when $g] / [gcg::lib::attr $g related_pg_pin]}]
} -result {{!D&!Q D&Q} {!CLK CLK} 1 {!CLK&!D&!Q/VPB !CLK&!D&!Q/VPWR !CLK&!D&Q/VPB !CLK&!D&Q/VPWR !CLK&D&!Q/VPB !CLK&D&!Q/VPWR !CLK&D&Q/VPB !CLK&D&Q/VPWR CLK&!D&!Q/VPB CLK&!D&!Q/VPWR CLK&!D&Q/VPB CLK&!D&Q/VPWR CLK&D&!Q/VPB CLK&D&!Q/VPWR CLK&D&Q/VPB CLK&D&Q/VPWR}}

test char-5.4 {dfxtp_1 clock-to-Q grows with the Q load and from ff to tt to ss; setup grows with D's transition} -body {
    set bad {}
    dict for {corner t} $TREES {
        set cn [gcg::lib::cell $t $DFF]
        foreach k {cell_rise cell_fall} {
            foreach row [dict get [gcg::lib::table $cn Q CLK $k] values] {
                for {set j 1} {$j < [llength $row]} {incr j} {
                    if {[lindex $row $j] <= [lindex $row $j-1]} { lappend bad "$corner $k $row" }
                }
            }
        }
        set g [lindex [gcg::lib::kids [gcg::lib::pin $cn D] timing] 0]
        foreach k {rise_constraint fall_constraint} {
            set v [dict get [gcg::lib::gtable $g $k] values]
            for {set ci 0} {$ci < 3} {incr ci} {
                if {[lindex $v 2 $ci] <= [lindex $v 0 $ci]} { lappend bad "$corner $k column $ci" }
            }
        }
    }
    set d {}
    foreach corner {ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95} {
        lappend d [gcg::lib::interp [gcg::lib::table [gcg::lib::cell [dict get $TREES $corner] $DFF] Q CLK cell_rise] 0.0586 0.0084]
    }
    list $bad [expr {[lindex $d 0] > [lindex $d 1] && [lindex $d 1] > [lindex $d 2]}]
} -result {{} 1}

test char-5.5 {the failure criterion of the searches: a trial passes at a clock-to-Q just inside the push-out, fails just past it, fails when Q misses its value} -body {
    set p [dict get $SEQ pushout]
    set ref 0.2e-9
    set r {}
    foreach f [list [expr {1 + 0.99 * $p}] [expr {1 + 1.01 * $p}]] {
        lappend r [gcg::char::Judge [dict create m_c_t [expr {$f * $ref}] m_f_t 1.8] t 1 $ref 1.8]
    }
    # Q at 0.97 VDD (within sim settled 2 %) passes, at 0.5 VDD or unmeasured fails
    lappend r [gcg::char::Judge [dict create m_c_t $ref m_f_t [expr {0.99 * 1.8}]] t 1 $ref 1.8]
    lappend r [gcg::char::Judge [dict create m_c_t $ref m_f_t 0.9] t 1 $ref 1.8]
    lappend r [gcg::char::Judge [dict create m_f_t 1.8] t 1 $ref 1.8]
    lappend r [gcg::char::Judge [dict create m_c_t $ref m_f_t 0.0] t 0 $ref 1.8]
} -result {1 0 1 0 0 1}

test char-5.6 {the waves of the benches: ramps at their 50 % times; a pulse narrower than the ramp keeps its 50 % times} -body {
    set r {}
    lappend r [gcg::char::wave 0 1.8 0.1 {{1.0 1} {2.0 0}}]
    # a 0.05 ns pulse of 0.1 ns ramps: the ramps meet at 1.025 ns at a quarter of VDD
    lappend r [gcg::char::wave 1 1.8 0.1 {{1.0 0} {1.05 1}}]
    lappend r [catch {gcg::char::wave 0 1.8 0.1 {{1.0 0}}} m] [lindex $m 0]
} -result {{PWL(0n 0 0.95n 0 1.05n 1.8 1.95n 1.8 2.05n 0)} {PWL(0n 1.8 0.95n 1.8 1.025n 0.45 1.1n 1.8)} 1 GCG-CHAR-090}

test char-5.7 {the header states the registers' failure criterion and resolution} -body {
    set text [gcg::readfile $BUILT]
    list [regexp {a trial fails when Q does\s+not reach the captured value or its clock-to-Q exceeds\s+1.1 x the clock-to-Q with D settled 1.5 ns} $text] \
        [regexp {a 10 % push-out} $text] [regexp "resolution\\s+[dict get $SEQ resolution] ns" $text]
} -result {1 1 1}

test char-5.8 {dfxtp_1 search decks: one thread, at most deck_trials trials each, each range bisected to its resolution} -body {
    set r {}
    set n {}
    foreach corner [gcg::rule library corners] {
        set dirs [glob -directory [gcg::build run char $corner] -type d ${DFF}_search_r*]
        lappend n [expr {[llength $dirs] > 0}]
        foreach d $dirs {
            set deck [gcg::readfile [file join $d deck.sp]]
            lappend r [regexp {set num_threads=1} $deck] [expr {[regexp -all -line {^XT} $deck] <= [dict get $SEQ deck_trials]}]
        }
    }
    list [lsort -unique $n] [lsort -unique $r]
} -result {1 1}

# a fake seqstatic run of dfxtp_1 at tt: every state settled at Q's
# value, leakage 1 nW per power pin at the end and F nW at half the time
proc fake_static {name f {qbad -1}} {
    global DFF
    set dir [gcg::test::out char $name]
    file mkdir $dir
    set spec [gcg::char::spec $DFF]
    set pins [gcg::char::seqpins $spec]
    set t ""
    set k 0
    foreach v [gcg::char::seqstates $pins] {
        set q [dict get $v [dict get $pins out]]
        if {$k == $qbad} { set q [expr {1 - $q}] }
        append t "m_lq_$k = [expr {$q * 1.8}]\n"
        foreach p {VPB VPWR} {
            # A at the supply: W = 1.8 V * I
            append t "m_leakb_${k}_$p = [expr {-1.0e-9 / 1.8}]\nm_leaka_${k}_$p = [expr {-$f * 1.0e-9 / 1.8}]\n"
        }
        incr k
    }
    foreach i {CLK D} { append t "m_qr_$i = -3.6e-15\nm_qf_$i = 3.6e-15\n" }
    gcg::writefile [file join $dir ngspice.out] $t
    set data [dict create]
    set code [catch {gcg::char::seqcollect [dict create dir $dir kind seqstatic cell $DFF] 1.8 data} msg]
    return [list $code [lindex $msg 0]]
}

test char-5.9 {register leakage: a state whose supply current still moves (1.02 x at half the time) is an error, 1.005 x is settled; Q off its stored value is an error} -body {
    list [fake_static settled 1.005] [fake_static moving 1.02] [fake_static qoff 1.0 3]
} -result {{0 {}} {1 GCG-CHAR-096} {1 GCG-CHAR-095}}

# ---------------------------------------------------------------------------
test char-3.1 {corners: process, temperature and supply from the name} -body {
    lmap c [gcg::rule library corners] {
        set d [gcg::char::corner $c]
        list [dict get $d process] [dict get $d temp] [dict get $d vdd]
    }
} -result {{tt 25 1.8} {ss 100 1.6} {ff -40 1.95}}

test char-3.2 {a corner that is not in the rule file is a numbered error} -body {
    catch {gcg::char::corner ff_150C_1v95} msg
    set msg
} -match glob -result {GCG-CHAR-010 *}

test char-3.3 {mklib.tcl with a bad option exits with a numbered error} -body {
    gcg::test::run tclsh [gcg::path characterization mklib.tcl] -jobz 2 -out x.lib
} -match glob -result {2 {GCG-CHAR-002 *}}

test char-3.3a {mklib with a corner that is not in the rule file is a numbered error} -body {
    gcg::test::run tclsh [gcg::path characterization mklib.tcl] -jobs 1 -dir [gcg::test::out char nokit] -corners nocorner_025C_1v80
} -match glob -result {1 {GCG-CHAR-010 *}}

test char-3.4 {the worker pool refuses a non-positive worker count} -body {
    catch {gcg::char::runjobs {} 0} msg
    set msg
} -match glob -result {GCG-CHAR-061 *}

test char-3.5 {a cell without a function in config.tcl is a numbered error} -body {
    catch {gcg::char::spec sky130_gcg_sc__nosuch_1} msg
    set msg
} -match glob -result {GCG-CHAR-040 *}

test char-3.6 {a failing measurement (output never crosses) is a numbered error} -body {
    set d [gcg::test::out char nomeas]
    file mkdir $d
    gcg::writefile [file join $d ngspice.out] "m_d1_0 = 1e-11\n"
    catch {gcg::char::figure [gcg::char::results $d] m_t1_0 $d} msg
    set msg
} -match glob -result {GCG-CHAR-062 *}

# ---------------------------------------------------------------------------
test char-4.1 {make verilog; the regenerated Verilog equals the committed one} -body {
    lassign [gcg::test::make verilog] code out
    list $code [vcheck $VREF $VBUILT]
} -match regexp -result {^0 \{[0-9]+ lines equal\}$}

test char-4.2 {a Verilog copy with one changed delay fails the Verilog check} -body {
    set text [gcg::readfile $VREF]
    regexp {\(A => Y\) = \(([0-9.]+),} $text -> rise
    set f [gcg::test::out char damaged.v]
    gcg::writefile $f [string map [list "($rise," "([expr {$rise / 2}],"] $text]
    catch {vcheck $VREF $f} msg
    regexp {^GCG-VCHK-010 .* at line [0-9]+: '.*A => Y} $msg
} -result 1

test char-4.3 {specify delays are the Liberty cell_rise, cell_fall at the middle slew and load} -body {
    set text [gcg::readfile $VBUILT]
    regexp {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\)} $text -> rise fall
    set s [gcg::char::middle [gcg::char::conf slews]]
    set l [gcg::char::middle [gcg::char::conf loads]]
    list [expr {$rise == [gcg::lib::interp [gcg::lib::table $inv Y A cell_rise] $s $l]}] \
         [expr {$fall == [gcg::lib::interp [gcg::lib::table $inv Y A cell_fall] $s $l]}]
} -result {1 1}

test char-4.4 {the Verilog model of inv_1 gives the golden truth table, with and without power pins} -body {
    set golden [string trim [gcg::readfile [gcg::path tests golden char inv_1.truth]]]
    set d [gcg::test::out char iverilog]
    file mkdir $d
    gcg::writefile [file join $d tb.v] [join {
        "module tb; reg A; wire Y;"
        "`ifdef USE_POWER_PINS"
        "  sky130_gcg_sc__inv_1 u (.A(A), .Y(Y), .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));"
        "`else"
        "  sky130_gcg_sc__inv_1 u (.A(A), .Y(Y));"
        "`endif"
        "  initial begin A = 0; #1 $display(\"A=%b Y=%b\", A, Y); A = 1; #1 $display(\"A=%b Y=%b\", A, Y); end"
        "endmodule" } \n]
    set r {}
    foreach def {{} -DUSE_POWER_PINS} {
        exec iverilog {*}$def -o [file join $d tb.vvp] [file join $d tb.v] $VBUILT
        lappend r [expr {[string trim [exec vvp -n [file join $d tb.vvp]]] eq $golden}]
    }
    set r
} -result {1 1}

test char-4.5 {make libcheck writes a passing report} -body {
    lassign [gcg::test::make libcheck] code out
    list $code [dict get [gcg::test::report [gcg::build signoff libcheck.rpt]] result]
} -result {0 pass}

cleanupTests
