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
        lappend r [list [llength $bad]  [regexp "\\.include \"[gcg::fetmodels [dict get $k process]]\"\n" $d]  [regexp "\n\\.temp [dict get $k temp]\n" $d]  [regexp "\nVvdd vdd 0 $vdd\n" $d]  [regexp {set num_threads=1} $d]  [expr {[dict get $res m_v_0_y] > 0.9 * $vdd}] [expr {[dict get $res m_v_1_y] < 0.1 * $vdd}]]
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
        set kind [gcg::char::conf cells $cell kind]
        if {$kind eq "seq"} {
            set n [llength [gcg::char::conf extsim seq_bits]]
            foreach c [gcg::rule library corners] {
                if {[dict get [gcg::char::corner $c] process] ni [gcg::char::conf extsim seq_processes]} continue
                if {![regexp "PASS $cell $c: $n CLK rises match" $rpt]} { lappend miss "$cell $c" }
            }
            continue
        }
        if {$kind ne "logic"} continue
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

# ---------------------------------------------------------------------------
# The register dfxtp_1 (issue 7, item 1)
set DFF  ${L}__dfxtp_1
set DPEX [gcg::build spice $DFF.pex.spice]

# a copy of the register's pex netlist with terminal POS (1 drain, 2
# gate, 3 source) of the device lines matching RE renamed from NET to
# NET_cut; returns {file count}
proc dff_cut {name re pos net} {
    global DPEX
    set out {}
    set n 0
    foreach line [split [gcg::readfile $DPEX] \n] {
        if {[regexp $re $line] && [lindex $line $pos] eq $net} {
            set line [join [lreplace $line $pos $pos ${net}_cut] " "]
            incr n
        }
        lappend out $line
    }
    return [list [gcg::writefile [gcg::test::out extsim $name] [join $out \n]] $n]
}

# seq_extsim CELL PEX -- the register against its Verilog model at tt and
# ss: per corner, the mismatches, the D pairs at a CLK rise and the window
# sides the D edges stood just outside of
proc seq_extsim {cell pex} {
    set r {}
    foreach c [gcg::rule library corners] {
        if {[dict get [gcg::char::corner $c] process] ni {tt ss}} continue
        set bad [extsim $cell $pex $c]
        set w [gcg::char::seqwave $cell $c]
        set bits [dict get $w bits]
        set pairs [lsort -unique [lmap a [lrange $bits 0 end-1] b [lrange $bits 1 end] {string cat $a $b}]]
        # each change's distance to its window: the margin, on its side
        set m [gcg::char::conf extsim seq_margin]
        set lim [dict get $w limits]
        set sides {}
        foreach d [dict get $w d] {
            lassign $d at b
            set e [expr {$b ? "rise" : "fall"}]
            set next [expr {ceil($at / [dict get $w per]) * [dict get $w per]}]
            if {abs($next - $at - [dict get $lim setup,$e] - $m) < 1e-9} {
                lappend sides setup,$e
            } elseif {abs($at - ($next - [dict get $w per]) - max(0.0, [dict get $lim hold,$e]) - $m) < 1e-9} {
                lappend sides hold,$e
            }
        }
        lappend r $c [llength $bad] $pairs [lsort $sides]
    }
    return $r
}

test extsim-2.1 {dfxtp_1 matches its Verilog model at tt and ss: every D pair at a CLK rise, each D edge just outside the setup window and just outside the hold window} -body {
    seq_extsim $DFF $DPEX
} -result {tt_025C_1v80 0 {00 01 10 11} {hold,fall hold,rise setup,fall setup,rise} ss_100C_1v60 0 {00 01 10 11} {hold,fall hold,rise setup,fall setup,rise}}

# The secure register sdfxtp_1 (issue 8, item 1)
set SDFF ${L}__sdfxtp_1
set SPEX [gcg::build spice $SDFF.pex.spice]
test extsim-2.6 {sdfxtp_1 matches its Verilog model at tt and ss: every D pair at a CLK rise, each D edge just outside the setup window and just outside the hold window} -body {
    seq_extsim $SDFF $SPEX
} -result {tt_025C_1v80 0 {00 01 10 11} {hold,fall hold,rise setup,fall setup,rise} ss_100C_1v60 0 {00 01 10 11} {hold,fall hold,rise setup,fall setup,rise}}

test extsim-2.7 {sdfxtp_1 with Q cut from its pull-up fails} -body {
    set out {}
    set n 0
    foreach line [split [gcg::readfile $SPEX] \n] {
        # the pull-up's drain or source on Q (Magic writes either first)
        if {[regexp {pfet} $line] && ([lindex $line 1] eq "Q" || [lindex $line 3] eq "Q")} {
            set k [expr {[lindex $line 1] eq "Q" ? 1 : 3}]
            set line [join [lreplace $line $k $k Q_cut] " "]
            incr n
        }
        lappend out $line
    }
    set f [gcg::writefile [gcg::test::out extsim sdff_qcut.pex.spice] [join $out \n]]
    set bad [extsim $SDFF $f $TT]
    list [expr {$n > 0}] [expr {[llength $bad] > 0}]
} -result {1 1}

test extsim-2.2 {dfxtp_1 with Q cut from its pull-up (Q never rises) fails} -body {
    lassign [dff_cut dff_qcut.pex.spice {pfet} 1 Q] f n
    set bad [extsim $DFF $f $TT]
    list [expr {$n > 0}] [expr {[llength $bad] > 0}] [regexp {D 0->1 at a CLK rise -> Q is 0} [join $bad]]
} -result {1 1 1}

test extsim-2.3 {dfxtp_1 with D cut from the gates it drives (the master never sees D) fails} -body {
    lassign [dff_cut dff_dcut.pex.spice {fet_01v8} 2 D] f n
    set bad [extsim $DFF $f $TT]
    list [expr {$n > 0}] [expr {[llength $bad] > 0}]
} -result {1 1}

test extsim-2.5 {a setup-side D change right before a hold-side one (D a narrow pulse at one rise), or sides that do not match the changes, is a numbered error} -body {
    set keep [gcg::char::conf extsim seq_sides]
    set r {}
    foreach sides {{hold hold setup hold} {hold hold setup}} {
        dict set gcg::char::cfg extsim seq_sides $sides
        lappend r [catch {gcg::char::seqwave $DFF $TT} m] [lindex $m 0]
    }
    dict set gcg::char::cfg extsim seq_sides $keep
    set r
} -result {1 GCG-EXT-011 1 GCG-EXT-011}

test extsim-2.4 {a D change inside the setup window: the model makes Q x, so a netlist that captured it still mismatches (the bench keeps outside the windows)} -body {
    set w [gcg::char::seqwave $DFF $TT]
    set lim [dict get $w limits]
    # the first setup-side change moved 2 margins later: inside the window
    set d [dict get $w d]
    set k 0
    foreach x $d {
        lassign $x at b
        set next [expr {ceil($at / [dict get $w per]) * [dict get $w per]}]
        if {$next - $at < 0.5 * [dict get $w per]} { set k [lsearch -exact $d $x]; break }
    }
    lset d $k 0 [expr {[lindex $d $k 0] + 2 * [gcg::char::conf extsim seq_margin]}]
    dict set w d $d
    set dir [gcg::test::out extsim setupwin]
    file mkdir $dir
    set q [gcg::char::seq_verilog $DFF Q $w $dir]
    list [expr {"x" in $q}] [expr {"x" ni [gcg::char::seq_verilog $DFF Q [gcg::char::seqwave $DFF $TT] $dir]}]
} -result {1 1}

cleanupTests
