# spec.test -- the block spec (block/spec.tcl, issue 7 item 4): the SDC
# and the platform's setRC.tcl are written from it, the multi-corner STA
# (block/sta.tcl) times every corner with its Liberty file and RC, and
# block/speccheck.tcl reads back what the flow used (its 6_final.sdc, the
# platform's setRC.tcl and config.mk, its logs, the STA report) and
# compares it with the spec.  The real run passes; a changed period, a
# dropped derate, a swapped RC pair each fail (tests/cases/spec/).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path block sdc.tcl]
source [gcg::path block speccheck.tcl]

set top    gcg_logic
set res    [gcg::build block results sky130gcg $top base]
set plat   [gcg::build platform sky130gcg]
set logs   [gcg::build block logs sky130gcg $top base]
set starpt [gcg::build signoff $top block_sta.rpt]
set cases  [gcg::path tests cases spec]
file mkdir [gcg::test::out spec]

lassign [gcg::test::make block_signoff_$top] code out
testConstraint signed [expr {$code == 0}]
if {$code} { puts stderr "make block_signoff_$top failed: $out" }

# check NAME ?SDC? ?PLATFORM? ?STA? -- block/speccheck.tcl (tclsh, as make
# runs it); returns {exit-code faults-count {fault lines}}
proc check {name {sdc ""} {platform ""} {sta ""}} {
    global res plat logs starpt top
    if {$sdc eq ""} { set sdc [file join $res 6_final.sdc] }
    if {$platform eq ""} { set platform $plat }
    if {$sta eq ""} { set sta $starpt }
    set rpt [gcg::test::out spec $name.rpt]
    file delete -force $rpt
    lassign [gcg::test::run tclsh [gcg::path block speccheck.tcl] $top $sdc $platform $logs $sta $rpt] code msg
    if {![file exists $rpt]} { return [list $code - $msg] }
    set f {}
    foreach l [split [gcg::readfile $rpt] \n] {
        if {[lindex $l 0] eq "fault"} { lappend f [string range $l 6 end] }
    }
    return [list $code [lindex [lsearch -inline -regexp [split [gcg::readfile $rpt] \n] {^faults }] 1] $f]
}

# case FILE -- a case of tests/cases/spec with @BUILD@ replaced by the
# build folder, written under build/tests/spec
proc case {file} {
    global cases
    set t [string map [list @BUILD@ [gcg::build]] [gcg::readfile [file join $cases $file]]]
    return [gcg::writefile [gcg::test::out spec $file] $t]
}

# ---- the spec and what is written from it -------------------------------

test spec-1.1 {the SDC written from the spec, for each block, equals its golden file} -body {
    lmap b [dict keys [gcg::spec::get blocks]] {
        expr {[gcg::sdc::text $b] eq [gcg::readfile [gcg::path tests golden spec $b.sdc]]}
    }
} -result [lrepeat [dict size [gcg::spec::get blocks]] 1]

test spec-1.2 {the spec's limits: max_transition and max_capacitance within every corner's Liberty, fanout a whole number} -body {
    set r {}
    dict for {c ll} [gcg::sdc::check_limits] {
        lappend r [expr {[gcg::spec::get limits max_transition] <= [dict get $ll max_transition]
                         && [gcg::spec::get limits max_capacitance] <= [dict get $ll max_capacitance]}]
    }
    list [lsort -unique $r] [llength $r] [string is integer -strict [gcg::spec::get limits max_fanout]]
} -result [list 1 [llength [gcg::rule library corners]] 1]

test spec-1.3 {a limit at the Liberty's own value passes, 1 % past it is GCG-BLK-141, for transition and capacitance} -body {
    set keep $gcg::spec::spec
    set ll [dict get [gcg::sdc::check_limits] [lindex [gcg::spec::corners] 0]]
    set r {}
    foreach k {max_transition max_capacitance} {
        # the smallest over the corners
        set lim [dict get $ll $k]
        dict for {c l} [gcg::sdc::check_limits] { set lim [expr {min($lim, [dict get $l $k])}] }
        dict set gcg::spec::spec limits $k $lim
        lappend r [catch {gcg::sdc::check_limits}]
        dict set gcg::spec::spec limits $k [expr {$lim * 1.01}]
        lappend r [expr {[catch {gcg::sdc::check_limits} msg] ? [lindex $msg 0] : "no error"}]
        set gcg::spec::spec $keep
    }
    set r
} -result {0 GCG-BLK-141 0 GCG-BLK-141}

test spec-1.4 {every RC corner: each layer's R and C and each via's R ordered min < nom < max} -body {
    set bad {}
    foreach l [gcg::rc::layers] {
        foreach k {r c} {
            lassign [lmap rc {min nom max} {dict get [gcg::rc::corner $rc] layers $l $k}] a b c
            if {!($a < $b && $b < $c)} { lappend bad "$l $k $a $b $c" }
        }
    }
    foreach v $gcg::rc::vias {
        lassign [lmap rc {min nom max} {dict get [gcg::rc::corner $rc] vias $v r}] a b c
        if {!($a < $b && $b < $c)} { lappend bad "$v r $a $b $c" }
    }
    set bad
} -result {}

# the number that a cited line FILE:LINE holds after KEY (a tech LEF
# RESISTANCE, an OpenRCX row's coupling + fringe, a setRC.tcl option)
proc cited {cite key} {
    if {![regexp {^\$(\w+)(/.*):(\d+)$} $cite -> var rel n]} { error "not a citation: $cite" }
    set base [expr {$var eq "FLOW_HOME" ? [gcg::flow] : [file dirname [gcg::kit]]}]
    set line [lindex [split [gcg::readfile $base$rel] \n] [expr {$n - 1}]]
    set w [regexp -all -inline {[^\s;]+} $line]
    switch -exact -- $key {
        rcx { return [expr {[lindex $w 1] + [lindex $w 2]}] }
        lef { return [lindex $w end] }
        default { return [lindex $w [lsearch -exact $w $key]+1] }
    }
}

test spec-1.5 {each RC figure is the product its citations state: nominal line x kit corner line / kit nom line} -body {
    set bad 0; set n 0
    foreach rc {min nom max} {
        set d [gcg::rc::corner $rc]
        foreach {group keys} {layers {r c} vias {r}} {
            dict for {name f} [dict get $d $group] {
                foreach k $keys {
                    set parts [split [dict get $f src_$k] " "]
                    set v [cited [lindex $parts 0] [expr {$k eq "r" ? "-resistance" : "-capacitance"}]]
                    if {$rc ne "nom"} {
                        set how [expr {$k eq "r" ? "lef" : "rcx"}]
                        set v [expr {$v * [cited [lindex $parts 2] $how] / [cited [lindex $parts 4] $how]}]
                    }
                    incr n
                    if {![gcg::speccheck::same $v [dict get $f $k] 1e-12]} { incr bad }
                }
            }
        }
    }
    list $n $bad
} -result [list [expr {3 * (2 * [llength [gcg::rc::layers]] + [llength $gcg::rc::vias])}] 0]

test spec-1.6 {the platform's setRC.tcl is the spec's flow corner RC, the one block/rc.tcl writes} -constraints signed -body {
    set t [gcg::readfile [file join $plat setRC.tcl]]
    list [string match "*[gcg::rc::setrc [gcg::spec::rc_corner [gcg::spec::get flow]]]" $t] \
        [regexp {platforms/sky130hs/setRC.tcl} $t]
} -result {1 0}

# ---- what the flow used -------------------------------------------------

test spec-2.1 {the real run: the flow's SDC, platform, logs and STA equal the spec (every check, no fault)} -constraints signed -body {
    lassign [check real] code n f
    set t [gcg::readfile [gcg::test::out spec real.rpt]]
    list $code $n $f [expr {[regexp -all {(?n)^check .* ok$} $t] >= 40}] [regexp -all {(?n)^check .* differs$} $t]
} -result {0 0 {} 1 0}

test spec-2.2 {a changed period (12 ns in the flow's SDC) fails} -constraints signed -body {
    check period [case period_12.sdc]
} -result {0 1 {{sdc clock vclk period: used <12.0000> spec <10.0>}}}

test spec-2.3 {a dropped derate (no late derate in the flow's SDC) fails} -constraints signed -body {
    check no_derate [case no_late_derate.sdc]
} -result {0 1 {{sdc set_timing_derate: used <-early 0.9500> spec <-early 0.95, -late 1.05>}}}

test spec-2.4 {a swapped RC pair in the STA (ss timed with the min RC, ff with the max) fails on both corners} -constraints signed -body {
    lassign [check swapped "" "" [case ss_min_rc.sta.rpt]] code n f
    list $code $n [lsearch -all -inline $f {sta * layer RC corner*}]
} -result {0 6 {{sta ss_100C_1v60 layer RC corner: used <min> spec <max>} {sta ff_n40C_1v95 layer RC corner: used <max> spec <min>}}}

test spec-2.5 {the platform with the max RC in its setRC.tcl (the flow corner takes nom) fails} -constraints signed -body {
    set p [gcg::test::out spec platform_max]
    file mkdir $p
    file copy -force [file join $plat config.mk] [file join $p config.mk]
    file copy -force [case setRC_max.tcl] [file join $p setRC.tcl]
    lassign [check platform_max "" $p] code n f
    # the logs sourced the real platform's setRC.tcl, not this one: a fault too
    list $code [lsearch -all -inline $f {setRC.tcl RC corner*}] [llength [lsearch -all -inline $f {setRC.tcl layer *}]] \
        [llength [lsearch -all -inline $f {flow logs source setRC*}]]
} -result [list 0 {{setRC.tcl RC corner: used <max> spec <nom>}} [llength [gcg::rc::layers]] 1]

# ---- the STA verdict ----------------------------------------------------

# sta NAME SDC -- block/sta.tcl on the routed gcg_logic with SDC; returns
# {exit-code report-path}
proc sta {name sdc} {
    global res top
    set dir [gcg::test::out spec sta_$name]
    file mkdir $dir
    set rpt [file join $dir block_sta.rpt]
    file delete -force $rpt
    set old [pwd]
    cd $dir
    set r [gcg::test::run env GCG_TOP=$top GCG_ODB=[file join $res 6_final.odb] GCG_SDC=$sdc GCG_REPORT=$rpt \
               GCG_PATHS=[file join $dir paths.rpt] openroad -no_init -exit [gcg::path block sta.tcl]]
    cd $old
    return [list [lindex $r 0] $rpt]
}
proc slack {rpt kind corner} {
    return [lindex [lsearch -inline -regexp [split [gcg::readfile $rpt] \n] "^$kind $corner "] 2]
}

proc report_value {rpt key} {
    return [lindex [lsearch -inline -regexp [split [gcg::readfile $rpt] \n] "^$key "] 1]
}
proc report_result {rpt} {
    return [lindex [lsearch -inline -regexp [split [gcg::readfile $rpt] \n] {^result }] 1]
}

test spec-3.1 {setup: the period moved to leave 0.01 ns of worst setup slack passes, 0.01 ns short fails} -constraints signed -body {
    set real [gcg::build signoff $top block_sta.rpt]
    set ws [tcl::mathfunc::min {*}[lmap c [gcg::spec::corners] {slack $real setup $c}]]
    set sdc [gcg::readfile [file join $res 6_final.sdc]]
    set r {}
    foreach {name d} {in 0.01 out -0.01} {
        set p [format %.4f [expr {[gcg::spec::get clock period] - $ws + $d}]]
        set f [gcg::writefile [gcg::test::out spec setup_$name.sdc] [regsub -- {-period \S+} $sdc "-period $p"]]
        lassign [sta setup_$name $f] code rpt
        set min [tcl::mathfunc::min {*}[lmap c [gcg::spec::corners] {slack $rpt setup $c}]]
        lappend r $code [format %.2f $min] [report_result $rpt]
    }
    set r
} -result {0 0.01 pass 0 -0.01 fail}

test spec-3.2 {hold: an output hold requirement raised to leave 0.01 ns of worst hold slack passes, 0.01 ns past fails} -constraints signed -body {
    set real [gcg::build signoff $top block_sta.rpt]
    set wh [tcl::mathfunc::min {*}[lmap c [gcg::spec::corners] {slack $real hold $c}]]
    set sdc [gcg::readfile [file join $res 6_final.sdc]]
    set r {}
    foreach {name d} {in 0.01 out -0.01} {
        # a min output delay of -x asks the data to stay x ns past the edge
        set x [format %.4f [expr {$wh - $d - [gcg::spec::get io output_delay]}]]
        set f [gcg::writefile [gcg::test::out spec hold_$name.sdc] "$sdc\nset_output_delay -min -$x -clock \[get_clocks {vclk}\] \[all_outputs\]\n"]
        lassign [sta hold_$name $f] code rpt
        set min [tcl::mathfunc::min {*}[lmap c [gcg::spec::corners] {slack $rpt hold $c}]]
        lappend r $code [format %.2f $min] [report_result $rpt]
    }
    set r
} -result {0 0.01 pass 0 -0.01 fail}

test spec-3.3 {an SDC without a clock: no timed path at any corner is a fault, not a pass} -constraints signed -body {
    set f [gcg::writefile [gcg::test::out spec no_clock.sdc] "set_max_fanout 8 \[current_design\]\n"]
    lassign [sta no_clock $f] code rpt
    list $code [llength [lsearch -all -regexp [split [gcg::readfile $rpt] \n] {^fault corner \S+: no timed (setup|hold) path$}]] [report_result $rpt]
} -result [list 0 [expr {2 * [llength [gcg::rule library corners]]}] fail]

test spec-3.4 {the limits at every corner: the spec's SDC passes; a max fanout of 1, a max transition of 1 ps, a max capacitance of 1 fF each fail} -constraints signed -body {
    set sdc [gcg::readfile [file join $res 6_final.sdc]]
    set r {}
    lassign [sta limits_real [file join $res 6_final.sdc]] code rpt
    lappend r [report_value $rpt max_fanout_violations] [report_result $rpt]
    foreach {name cmd v key} {fanout set_max_fanout 1 max_fanout_violations
                              slew set_max_transition 0.001 max_slew_violations
                              cap set_max_capacitance 0.001 max_capacitance_violations} {
        set f [gcg::writefile [gcg::test::out spec limit_$name.sdc] [regsub "\n$cmd \\S+ " $sdc "\n$cmd $v "]]
        lassign [sta limit_$name $f] code rpt
        lappend r [expr {[report_value $rpt $key] > 0}] [report_result $rpt]
    }
    set r
} -result {0 pass 1 fail 1 fail 1 fail}

# ---- bad input: numbered errors ----------------------------------------

test spec-4.1 {a block the spec does not name is GCG-BLK-104} -body {
    gcg::test::run tclsh [gcg::path block sdc.tcl] no_such_block [gcg::test::out spec x.sdc]
} -match glob -result {1 {GCG-BLK-104 *no_such_block*}}

test spec-4.2 {a spec without one of the rule file's corners is GCG-BLK-101; an RC corner that is not min, nom or max is GCG-BLK-102} -body {
    set keep $gcg::spec::spec
    dict unset gcg::spec::spec corners ff_n40C_1v95
    catch {gcg::spec::corners} m1
    set gcg::spec::spec $keep
    dict set gcg::spec::spec corners ss_100C_1v60 typ
    catch {gcg::spec::corners} m2
    set gcg::spec::spec $keep
    list [lindex $m1 0] [lindex $m2 0]
} -result {GCG-BLK-101 GCG-BLK-102}

test spec-4.3 {the STA without its database is GCG-BLK-151} -body {
    set dir [gcg::test::out spec sta_noodb]
    file mkdir $dir
    gcg::test::run env GCG_TOP=$top GCG_ODB=[file join $dir no_such.odb] GCG_SDC=[file join $res 6_final.sdc] \
        GCG_REPORT=[file join $dir r.rpt] GCG_PATHS=[file join $dir p.rpt] openroad -no_init -exit [gcg::path block sta.tcl]
} -match glob -result {1 *GCG-BLK-151 sta: cannot read '*no_such.odb'*}

cleanupTests
