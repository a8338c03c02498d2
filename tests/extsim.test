# extsim.test -- the extracted netlist with parasitics, simulated in
# ngspice at every corner of the rule file, against the Verilog model in
# iverilog (issue 2, item 4d); a netlist whose output is cut must fail.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path characterization extsim.tcl]

set L   [gcg::rule library name]
set INV ${L}__inv_1
set PEX [gcg::build spice $INV.pex.spice]
set TT  [dict get [gcg::char::libcorner] name]
file mkdir [gcg::test::out extsim]

# the Liberty and Verilog views extsim reads
lassign [gcg::test::make verilog] code out
if {$code} { puts stderr "make verilog failed: $out" }

# a copy of the pex netlist with the Y node of the device lines matching
# DEVICES renamed, so Y is cut from them; the .subckt line stays as it is
proc cut_output {name devices} {
    global PEX
    set out {}
    foreach line [split [gcg::readfile $PEX] \n] {
        if {[regexp $devices $line] && [lsearch -exact $line Y] > 0} {
            set w [lreplace $line [lsearch -exact $line Y] [lsearch -exact $line Y] Y_cut]
            set line [join $w " "]
        }
        lappend out $line
    }
    set f [gcg::test::out extsim $name]
    gcg::writefile $f [join $out \n]
    return $f
}

test extsim-1.1 {inv_1 extracted netlist matches the Verilog model at every corner, at the corner's models, temperature and supply, both levels of A read} -body {
    set r {}
    foreach c [gcg::rule library corners] {
        set bad [extsim $INV $PEX $c]
        set dir [gcg::build run extsim ${INV}_$c]
        set d [gcg::readfile [file join $dir deck.sp]]
        set k [gcg::char::corner $c]
        set vdd [dict get $k vdd]
        set res [gcg::char::results $dir]
        lappend r [list [llength $bad]  [regexp "\\.lib \[^\n\]* [dict get $k process]\n" $d]  [regexp "\n\\.temp [dict get $k temp]\n" $d]  [regexp "\nVvdd vdd 0 $vdd\n" $d]  [regexp {set num_threads=1} $d]  [expr {[dict get $res m_v_0_y] > 0.9 * $vdd}] [expr {[dict get $res m_v_1_y] < 0.1 * $vdd}]]
    }
    set r
} -result [lrepeat [llength [gcg::rule library corners]] {0 1 1 1 1 1 1}]

test extsim-1.3 {logic thresholds: just past vhigh and vlow of the supply read 1 and 0, just inside read x, at every corner's supply} -body {
    set r {}
    foreach c [gcg::rule library corners] {
        set vdd [dict get [gcg::char::corner $c] vdd]
        set hi [gcg::char::conf extsim vhigh]
        set lo [gcg::char::conf extsim vlow]
        lappend r [lmap f [list [expr {$hi + 0.01}] [expr {$hi - 0.01}] [expr {$lo + 0.01}] [expr {$lo - 0.01}]] {
            gcg::char::level [expr {$f * $vdd}] $vdd
        }]
    }
    lsort -unique $r
} -result {{1 x x 0}}

test extsim-1.4 {output Y cut from both devices (port list intact) fails} -body {
    set f [cut_output outcut_all.pex.spice {^X}]
    set ports [dict get [gcg::char::subckt $f $INV] ports]
    set bad [extsim $INV $f $TT]
    list [expr {$ports eq [dict get [gcg::char::subckt $PEX $INV] ports]}] \
         [expr {[llength $bad] > 0}] [regexp {A=0 -> Y is 0} [join $bad]]
} -result {1 1 1}

test extsim-1.5 {output Y cut from the pull-up only fails at every corner} -body {
    set f [cut_output outcut_p.pex.spice {^X\S* Y \S+ VPWR }]
    lmap c [gcg::rule library corners] { regexp {A=0 -> Y is [0x]} [join [extsim $INV $f $c]] }
} -result [lrepeat [llength [gcg::rule library corners]] 1]

test extsim-1.6 {the lead's damaged copy (Y cut between the drains in the layout) fails} -body {
    set dir [gcg::test::damage outcut]
    set f [file join $dir $INV.pex.spice]
    set ports [lsort [dict get [gcg::char::subckt $f $INV] ports]]
    list [expr {$ports eq [lsort [dict get [gcg::char::subckt $PEX $INV] ports]]}] \
         [lmap c [gcg::rule library corners] { expr {[llength [extsim $INV $f $c]] > 0} }]
} -result [list 1 [lrepeat [llength [gcg::rule library corners]] 1]]

test extsim-1.7 {a netlist whose subckt lacks the output port is a numbered error} -body {
    set t [gcg::readfile $PEX]
    regsub -line {^(\.subckt \S+.*) Y( .*)?$} $t {\1\2} t
    set f [gcg::test::out extsim noport.pex.spice]
    gcg::writefile $f $t
    catch {extsim $INV $f $TT} msg
    set msg
} -match glob -result {GCG-EXT-009 *}

test extsim-1.8 {extsim checks its arguments} -body {
    set r {}
    catch {extsim $INV $PEX} msg;                       lappend r [lindex $msg 0]
    catch {extsim nosuch_cell $PEX $TT} msg;            lappend r [lindex $msg 0]
    catch {extsim $INV /nonexistent.spice $TT} msg;     lappend r [lindex $msg 0]
    catch {extsim $INV $PEX ff_150C_1v95} msg;          lappend r [lindex $msg 0]
    catch {extsim ${L}__fill_1 $PEX $TT} msg;           lappend r [lindex $msg 0]
    set r
} -result {GCG-EXT-001 GCG-EXT-002 GCG-EXT-003 GCG-CHAR-010 GCG-EXT-010}

test extsim-1.9 {make extsim writes a passing report: every logic cell at every corner, every input vector} -body {
    lassign [gcg::test::make extsim] code out
    set rpt [gcg::readfile [gcg::build signoff extsim.rpt]]
    set miss {}
    foreach cell [gcg::cells] {
        if {[gcg::char::conf cells $cell kind] ne "logic"} continue
        set n [expr {1 << [llength [dict get [gcg::char::spec $cell] inputs]]}]
        foreach c [gcg::rule library corners] {
            if {![regexp "PASS $cell $c: $n vectors match" $rpt]} { lappend miss "$cell $c" }
        }
    }
    list $code [dict get [gcg::test::report [gcg::build signoff extsim.rpt]] result] $miss
} -result {0 pass {}}

test extsim-1.10 {xor2_1 with its output pull-up cut fails on the vectors that need it} -body {
    set x ${L}__xor2_1
    set pex [gcg::build spice $x.pex.spice]
    # the pfet of the AOI's pull-up gated by the internal node n1 = !(A|B):
    # cut X from it, so X is never pulled up
    set out {}
    set done 0
    foreach line [split [gcg::readfile $pex] \n] {
        if {!$done && [regexp {^X\S+ (\S+) (\S+) (\S+) VPB sky130_fd_pr__pfet_01v8} $line -> d g sd]
            && [string match a_* $g] && "X" in [list $d $sd]} {
            set i [lsearch -exact $line X]
            set line [join [lreplace $line $i $i X_cut] " "]
            set done 1
        }
        lappend out $line
    }
    set f [gcg::test::out extsim xor_cut.pex.spice]
    gcg::writefile $f [join $out \n]
    set bad [extsim $x $f $TT]
    list $done [expr {[llength $bad] > 0}] [regexp {A=0 B=1 -> X is [0x]} [join $bad]]
} -result {1 1 1}

cleanupTests
