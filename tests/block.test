# block.test -- the routed blocks: ORFS platform of the library, yosys and
# OpenROAD synthesize, place and route each block of block/spec.tcl
# (block/<block>.v: gcg_logic, and gcg_reg8 once the library has its
# flip-flop), and sign-off of each merged GDS (Magic DRC, the kit's KLayout
# deck, Magic extraction + netgen LVS, tap reach, limits, multi-corner STA,
# the spec read back, RTL equivalence).  The sign-off run is
# `make block_signoff` (build/signoff/<block>/block_*.rpt).  The 1.x tests
# run for every block that is built; the 2.x tests damage gcg_logic.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path block tapreach.tcl]
source [gcg::path block v2spice.tcl]
source [gcg::path block flowcheck.tcl]
source [gcg::path block spec.tcl]

set top     gcg_logic
set so      [gcg::build signoff $top]
set res     [gcg::build block results sky130gcg $top base]
set plat    [gcg::build platform sky130gcg]
set cases   [gcg::path tests cases block]
set lef     [gcg::build lef [gcg::rule library name].lef]

# one make run for the whole file: the flow and every sign-off report
set signoff [gcg::test::make block_signoff]
testConstraint signed [expr {[lindex $signoff 0] == 0}]

# a one-row placement as DEF text, written into build/tests by the tests:
# comps is a list of {name cell x y} in microns, orientation N
proc one_row_def {name width comps} {
    set lines [list "VERSION 5.8 ;" "DESIGN $name ;" "UNITS DISTANCE MICRONS 1000 ;" \
                   "DIEAREA ( 0 0 ) ( [expr {round($width * 1000)}] [expr {round([gcg::rule site height] * 1000)}] ) ;" \
                   "COMPONENTS [llength $comps] ;"]
    foreach c $comps {
        lassign $c n cell x y
        lappend lines "    - $n $cell + PLACED ( [expr {round($x * 1000)}] [expr {round($y * 1000)}] ) N ;"
    }
    lappend lines "END COMPONENTS" "END DESIGN"
    return [gcg::writefile [gcg::test::out block $name.def] "[join $lines \n]\n"]
}
set tapc  sky130_gcg_sc__tapvpwrvgnd_1
set fillc sky130_gcg_sc__fill_1
set invc  sky130_gcg_sc__inv_1
set sw    [gcg::rule site width]
set lefm  [gcg::lef::read $lef]
set tapw  [lindex [dict get $lefm $tapc size] 0]
set invw  [lindex [dict get $lefm $invc size] 0]

proc report_value {file key} {
    foreach line [split [gcg::readfile $file] \n] {
        if {[lindex $line 0] eq $key} { return [lindex $line 1] }
    }
    return -code error "no '$key' line in $file"
}

# the logic instances of a block's final netlist: dict cell -> count
proc final_logic {top} {
    set n [dict create]
    # every cell but the physical ones (a flip-flop may have its own kind)
    dict for {name cell} [gcg::flowcheck::netlist_insts [gcg::build block results sky130gcg $top base 6_final.v] $top] {
        if {[gcg::char::conf cells $cell kind] ni {tap fill}} { dict incr n $cell }
    }
    return $n
}
source [gcg::path characterization config.tcl]
set steps {flow drc_magic drc_klayout lvs tapreach limits sta spec equiv}

test block-1.0 {the blocks built are the spec's blocks whose cells are all in the library; gcg_logic always is} -body {
    set r {}
    foreach b [dict keys [gcg::spec::get blocks]] {
        set missing [lmap c [dict get [gcg::spec::block $b] needs] {expr {$c in [gcg::cells] ? [continue] : $c}}]
        lappend r [expr {($b in [gcg::spec::blocks]) == ($missing eq {})}]
    }
    list [expr {"gcg_logic" in [gcg::spec::blocks]}] [lsort -unique $r] \
        [lsort [lmap d [glob -nocomplain -type d -directory [gcg::build signoff] *] {
            expr {[file exists [file join $d block_flow.rpt]] ? [file tail $d] : [continue]}}]]
} -result [list 1 1 [lsort [gcg::spec::blocks]]]

test block-1.2 {the platform is ours: site, tracks, tap distance, rail width from the rule file} -constraints signed -body {
    set tlef [gcg::readfile [file join $plat lef sky130gcg.tlef]]
    set site [gcg::rule site name]
    set ok {}
    lappend ok [regexp [format {SITE %s\s+SYMMETRY Y ;\s+CLASS CORE ;\s+SIZE %.3f BY %.3f ;} \
                            $site [gcg::rule site width] [gcg::rule site height]] $tlef]
    lappend ok [regexp {LAYER nwell\s+TYPE MASTERSLICE} $tlef] [regexp {LAYER pwell\s+TYPE MASTERSLICE} $tlef]
    set cfg [gcg::readfile [file join $plat config.mk]]
    lappend ok [regexp "PLACE_SITE = $site\n" $cfg]
    set tap [gcg::readfile [file join $plat tapcell.tcl]]
    lappend ok [regexp -- "-distance [gcg::rule tap distance] " $tap]
    set pdn [gcg::readfile [file join $plat pdn.tcl]]
    lappend ok [regexp [format {-layer \{met1\} -width \{%.3f\} .*-followpins} [gcg::rule template rail_width]] $pdn]
    set tracks [gcg::readfile [file join $plat make_tracks.tcl]]
    lappend ok [regexp [format {make_tracks met1 -x_offset %s -x_pitch %s} [gcg::track met1 offset] [gcg::track met1 pitch]] $tracks]
    set lyt [gcg::readfile [file join $plat sky130gcg.lyt]]
    lappend ok [regexp {<name>sky130gcg</name>} $lyt] [regexp {'\+met2\.pin : 69/20'} $lyt]
    lappend ok [regexp "\nexport CTS_BUF_LIST = [gcg::rule library name]__buf_2\n" $cfg]
    set ok
} -result {1 1 1 1 1 1 1 1 1 1}

test block-1.3b {every logic cell of the library is used by a block (the spec's uses)} -constraints signed -body {
    set used {}
    foreach b [gcg::spec::blocks] { lappend used {*}[dict keys [final_logic $b]] }
    set logic [lmap c [gcg::cells] {expr {[gcg::char::conf cells $c kind] ni {tap fill} ? $c : [continue]}}]
    lmap c $logic {expr {$c in $used ? [continue] : $c}}
} -result {}

# clock_tree NETLIST -- the clock tree the flow built: dict
#   buffers (the cells of the clkbuf_* instances CTS inserts), nbuf,
#   flops (instances with a CLK pin), leaf (of those, the ones whose CLK
#   net a clkbuf_* instance drives)
proc clock_tree {netlist} {
    set text [gcg::readfile $netlist]
    set drv [dict create]; set bufs {}; set clkn {}
    foreach {- cell name conns} [regexp -all -inline {\n\s*(\w+)\s+(\\\S+|\w+)\s*\(([^;]*)\)\s*;} $text] {
        set c [dict create]
        foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([^)\s]*)\s*\)} $conns] { dict set c $p $n }
        if {[string match clkbuf_* $name]} {
            lappend bufs $cell
            if {[dict exists $c X]} { dict set drv [dict get $c X] $name }
        }
        if {[dict exists $c CLK]} { lappend clkn [dict get $c CLK] }
    }
    set leaf 0
    foreach n $clkn { if {[dict exists $drv $n]} { incr leaf } }
    return [dict create buffers [lsort -unique $bufs] nbuf [llength $bufs] flops [llength $clkn] leaf $leaf]
}

foreach top [gcg::spec::blocks] {
    set so  [gcg::build signoff $top]
    set res [gcg::build block results sky130gcg $top base]

    test block-1.1-$top "make block_signoff runs the flow of $top and passes every sign-off step" -body {
        set reports [lmap s $steps {file join $so block_$s.rpt}]
        set v [gcg::test::run tclsh [gcg::path signoff verdict.tcl] {*}$reports]
        list [lindex $signoff 0] [lindex $v 0] [regexp -all {(?n)^pass +block_} [lindex $v 1]]
    } -result [list 0 0 [llength $steps]]

    test block-1.3-$top "routed GDS of $top with the logic cells the spec asks (synthesized from RTL), taps and fill (counted in the DEF)" -constraints signed -body {
        set d [gcg::tapreach::def [file join $res 6_final.def]]
        set n [dict create]
        dict for {name c} [dict get $d comps] { dict incr n [lindex $c 0] }
        set want [final_logic $top]
        set same 1
        dict for {cell k} $want { if {[dict get $n $cell] != $k} { set same 0 } }
        list $same [lmap c [gcg::spec::uses $top] {expr {[dict exists $want $c] ? [continue] : $c}}] \
            [expr {[dict get $n sky130_gcg_sc__tapvpwrvgnd_1] >= 2}] \
            [expr {[dict get $n sky130_gcg_sc__fill_1] > 0}] \
            [expr {[file size [file join $res 6_final.gds]] > 0}] \
            [report_value [file join $so block_flow.rpt] unrouted] [report_value [file join $so block_flow.rpt] faults]
    } -result {1 {} 1 1 1 0 0}

    test block-1.3a-$top "$top is synthesized by yosys from the RTL (no netlist bypass) with the spec's SDC, with repair_design on" -constraints signed -body {
        set cfg [gcg::readfile [gcg::path block $top.config.mk]]
        set log [glob -nocomplain [gcg::build block logs sky130gcg $top base 1_*yosys*.log]]
        set rsz [gcg::readfile [gcg::build block logs sky130gcg $top base 3_4_place_resized.log]]
        list [regexp "VERILOG_FILES\\s*=\\s*\\S*$top\\.v\\s" $cfg] [regexp {SYNTH_NETLIST_FILES} $cfg] \
            [regexp {\nexport SDC_FILE\s*=\s*\$\(GCG_SDC\)\n} $cfg] \
            [expr {[llength $log] > 0}] [regexp {(?n)^repair_design } $rsz] [regexp {Iteration \|\s+Area} $rsz]
    } -result {1 0 1 1 1 1}

    test block-1.4-$top "Magic full DRC of the merged GDS of $top: zero errors" -constraints signed -body {
        set r [file join $so block_drc_magic.rpt]
        list [report_value $r style] [report_value $r top] [report_value $r total]
    } -result [list drc(full) $top 0]

    test block-1.5-$top "the kit's KLayout deck (feol beol offgrid floating_met) on the merged GDS of $top: zero errors" -constraints signed -body {
        set r [file join $so block_drc_klayout.rpt]
        set t [gcg::readfile $r]
        list [regexp {switches feol=1 beol=1 offgrid=1 floating_met=1} $t] \
            [expr {[regexp {rules checked (\d+)} $t -> n] && $n > 100}] [report_value $r total]
    } -result {1 1 0}

    test block-1.6-$top "Magic extraction + netgen LVS of $top against the flow's netlist with power pins: unique match" -constraints signed -body {
        set t [gcg::readfile [file join $so block_lvs.rpt]]
        set n [tcl::mathop::+ {*}[dict values [final_logic $top]]]
        list [regexp {Final result: Circuits match uniquely\.} $t] [report_value [file join $so block_lvs.rpt] result] \
            [regexp "Number of devices: $n +\\|Number of devices: $n" $t]
    } -result {1 match 1}

    test block-1.7-$top "latch-up: every well point of the placed $top is within reach of a tap in its own well" -constraints signed -body {
        set r [file join $so block_tapreach.rpt]
        set reach [gcg::drc latchup_reach]
        set all [report_value $r max_all]
        list [expr {$all > 0 && $all < $reach}] [expr {[report_value $r max_logic] < $reach}] \
            [report_value $r tap_distance] [report_value $r untapped_wells] [report_value $r result]
    } -result [list 1 1 [gcg::rule tap distance] 0 pass]

    test block-1.8-$top "$top meets setup and hold at every corner of the spec, each timed with its own Liberty file" -constraints signed -body {
        set r [file join $so block_sta.rpt]
        set out {}
        foreach c [gcg::spec::corners] {
            foreach k {setup hold} {
                set line [lsearch -inline -regexp [split [gcg::readfile $r] \n] "^$k $c "]
                lappend out [expr {[llength $line] == 3 && [string is double -strict [lindex $line 2]] && [lindex $line 2] >= 0}]
            }
            set cl [lsearch -inline -regexp [split [gcg::readfile $r] \n] "^corner $c "]
            lappend out [expr {[lindex $cl 3] eq [gcg::spec::liberty $c]}]
        }
        list [lsort -unique $out] [report_value $r result]
    } -result {1 pass}
    if {[dict get [gcg::spec::block $top] clock_port] ne ""} {
        test block-1.9-$top "the clock tree of $top: built by CTS from buf_2 only, driving the clock pin of every flip-flop; STA propagates it" -constraints signed -body {
            set t [clock_tree [file join $res 6_final.v]]
            list [dict get $t buffers] [expr {[dict get $t nbuf] > 0}] [expr {[dict get $t flops] > 0}] \
                [expr {[dict get $t leaf] == [dict get $t flops]}] \
                [regexp -line {^clocks 1 propagated 1$} [gcg::readfile [file join $so block_sta.rpt]]]
        } -result [list [list [gcg::rule library name]__buf_2] 1 1 1 1]
    }
}
# the damage cases below take gcg_logic (it holds every combinational
# cell); the loop above left top at the last block
set top gcg_logic
set so  [gcg::build signoff $top]
set res [gcg::build block results sky130gcg $top base]

# ---- each check can fail ------------------------------------------------

test block-2.1 {tap reach: an inverter 80 fill sites from the only tap fails} -body {
    # the tap, 80 fill sites, the inverter
    set comps [list [list TAP_0 $tapc 0 0]]
    for {set i 0} {$i < 80} {incr i} { lappend comps [list FILL_$i $fillc [expr {$tapw + $i * $sw}] 0] }
    set x [expr {$tapw + 80 * $sw}]
    lappend comps [list u1 $invc $x 0]
    set def [one_row_def far_tap [expr {$x + $invw}] $comps]
    set out [gcg::test::out block far_tap.rpt]
    set r [gcg::tapreach::report $def $lef $out]
    list [expr {[dict get $r max_logic] > [gcg::drc latchup_reach]}] [report_value $out result]
} -result {1 fail}

# a row: the tap at 0, fill_1 cells from the tap to X (the last one may
# overlap the inverter: the geometry is what the check reads), the
# inverter at X; returns the tap reach report
proc reach_case {name x} {
    global tapc fillc invc tapw sw invw lef
    set comps [list [list TAP_0 $tapc 0 0]]
    set n [expr {int(ceil(($x - $tapw) / $sw))}]
    for {set i 0} {$i < $n} {incr i} { lappend comps [list FILL_$i $fillc [expr {$tapw + $i * $sw}] 0] }
    lappend comps [list u1 $invc $x 0]
    set def [one_row_def $name [expr {$x + $invw}] $comps]
    set out [gcg::test::out block $name.rpt]
    gcg::tapreach::report $def $lef $out
    return $out
}

test block-2.1a {tap reach on both sides of the limit: the farthest well point 14.9 um from the tap passes, 15.1 um fails} -body {
    set reach [gcg::drc latchup_reach]
    # the farthest point moves with the inverter: measure once, then place
    # it so that the farthest point lies 0.1 um inside and outside
    set x0 [expr {$tapw + 20 * $sw}]
    set d0 [report_value [reach_case reach0 $x0] max_logic]
    set r {}
    foreach {name d} [list reach_in [expr {$reach - 0.1}] reach_out [expr {$reach + 0.1}]] {
        set x [expr {round(($x0 + $d - $d0) * 1000) / 1000.0}]
        set rpt [reach_case $name $x]
        lappend r [format %.2f [report_value $rpt max_logic]] [report_value $rpt result]
    }
    set r
} -result [list [format %.2f [expr {[gcg::drc latchup_reach] - 0.1}]] pass [format %.2f [expr {[gcg::drc latchup_reach] + 0.1}]] fail]

# the limits check on the one-inverter netlist tests/cases/char/inv_chain.v
# with an input transition and an output load; returns {slew cap result}
proc limits_case {name slew load} {
    set lib [gcg::build lib [gcg::char::libname].lib]
    set dir [gcg::test::out block limits_$name]
    file mkdir $dir
    set sdc [gcg::writefile [file join $dir case.sdc] \
        "create_clock -name vclk -period 10\nset_input_transition $slew \[get_ports in\]\nset_load $load \[get_ports out\]\n"]
    set rpt [file join $dir limits.rpt]
    set old [pwd]
    cd $dir
    set r [gcg::test::run env GCG_LIB=$lib GCG_SDC=$sdc GCG_VERILOG=[gcg::path tests cases char inv_chain.v] \
               GCG_TOP=inv_chain GCG_REPORT=$rpt sta -no_init -no_splash -exit [gcg::path block limits.tcl]]
    cd $old
    if {[lindex $r 0]} { return -code error [lindex $r 1] }
    return [list [report_value $rpt max_slew_violations] [report_value $rpt max_capacitance_violations] \
                [report_value $rpt result]]
}
source [gcg::path characterization liberty.tcl]

test block-2.1b {the Liberty limits in OpenSTA: 1 % inside max_transition and max_capacitance passes, 1 % past fails} -body {
    set cell [gcg::lib::cell [gcg::lib::readlib [gcg::build lib [gcg::char::libname].lib]] $invc]
    set smax [gcg::lib::attr [gcg::lib::pin $cell A] max_transition]
    set cmax [gcg::lib::attr [gcg::lib::pin $cell Y] max_capacitance]
    list [limits_case inside [expr {0.99 * $smax}] [expr {0.99 * $cmax}]] \
         [limits_case slew_past [expr {1.01 * $smax}] [expr {0.99 * $cmax}]] \
         [limits_case cap_past [expr {0.99 * $smax}] [expr {1.01 * $cmax}]]
} -result {{0 0 pass} {1 0 fail} {0 1 fail}}

test block-2.2 {tap reach: wells that touch no tap are faults} -body {
    set out [gcg::test::out block split_well.rpt]
    # a tap, a gap of four empty sites, the inverter
    set x [expr {$tapw + 4 * $sw}]
    set def [one_row_def split_well [expr {$x + $invw}] [list [list TAP_0 $tapc 0 0] [list u1 $invc $x 0]]]
    gcg::tapreach::report $def $lef $out
    list [report_value $out untapped_wells] [report_value $out result]
} -result {2 fail}

test block-2.3 {tap reach: a DEF without any tap cell is a numbered error} -body {
    set def [one_row_def no_tap $invw [list [list u1 $invc 0 0]]]
    catch {gcg::tapreach::check $def $lef} msg
    set msg
} -match glob -result {GCG-BLK-046 *}

test block-2.4 {flow check: a DEF that lost the inverter is caught} -constraints signed -body {
    set def [gcg::readfile [file join $res 6_final.def]]
    regexp {\nCOMPONENTS (\d+) ;} $def -> n
    if {![regexp {\n\s*- (\S+) sky130_gcg_sc__inv_1 [^\n]*} $def line inst]} { error "no inv_1 in the DEF" }
    set def [string map [list $line ""] $def]
    regsub {\nCOMPONENTS \d+ ;} $def "\nCOMPONENTS [expr {$n - 1}] ;" def
    set bad [gcg::writefile [gcg::test::out block lost_inv.def] $def]
    set r [gcg::flowcheck::check $bad [file join $res 6_final.v] [file join $res 6_final.gds] $top]
    list [expr {[string first "netlist instance $inst is not placed" [dict get $r faults]] >= 0}] \
        [expr {[string first "library cell sky130_gcg_sc__inv_1 is not used" [dict get $r faults]] >= 0}]
} -result {1 1}

test block-2.5 {LVS: the reference with the inverter's input moved to another net does not match} -constraints signed -body {
    set ref [gcg::readfile [gcg::build run $top block_lvs $top.ref.spice]]
    # the inv_1 instance's input A (its first port) moved to the net of the
    # xor2_1 instance's input B (its second port)
    if {![regexp {\nX(\S+) (\S+) [^\n]* sky130_gcg_sc__inv_1\n} $ref -> inst from]
        || ![regexp {\nX\S+ \S+ (\S+) [^\n]* sky130_gcg_sc__xor2_1\n} $ref -> to] || $from eq $to} {
        error "no inv_1 and xor2_1 instances in the reference"
    }
    regsub "\nX$inst $from " $ref "\nX$inst $to " ref
    set dir [gcg::test::out block lvs_bad]
    file mkdir $dir
    set bad [gcg::writefile [file join $dir ref.spice] $ref]
    set rpt [file join $dir lvs.rpt]
    set old [pwd]
    cd $dir
    set r [gcg::test::run env GCG_LAYOUT_NETLIST=[gcg::build run $top block_lvs $top.ext.spice] \
               GCG_REF_NETLIST=$bad GCG_TOP=$top GCG_REPORT=$rpt \
               netgen -batch source [gcg::path signoff lvs.tcl]]
    cd $old
    list [lindex $r 0] [report_value $rpt result]
} -result {0 mismatch}

test block-2.6 {v2spice: a cell the CDL does not define is a numbered error} -body {
    catch {gcg::v2spice::convert [file join $cases bad_cell.v] [gcg::build cdl [gcg::rule library name].cdl] \
               [gcg::build lef [gcg::rule library name].lef] bad_cell [gcg::test::out block bad_cell.spice]} msg
    set msg
} -match glob -result {GCG-BLK-035 *sky130_fd_sc_hd__inv_1*}

test block-2.7 {platform: a missing Liberty file is a numbered error} -body {
    gcg::test::run tclsh [gcg::path block platform.tcl] [gcg::test::out block plat] [gcg::test::out block no_such.lib]
} -match glob -result {1 {GCG-BLK-002 *no_such.lib*}}

test block-2.8 {tap reach: a missing DEF is a numbered error} -body {
    gcg::test::run tclsh [gcg::path block tapreach.tcl] [gcg::test::out block no_such.def] $lef [gcg::test::out block x.rpt]
} -match glob -result {1 {GCG-BLK-002 *no_such.def*}}

test block-2.9 {make block with PDK_ROOT at an empty folder stops with nokit} -body {
    set empty [gcg::test::out block emptykit]
    file mkdir $empty
    set r [gcg::test::run env PDK_ROOT=$empty make -C $gcg::top --no-print-directory block]
    list [expr {[lindex $r 0] != 0}] [string match *nokit* [lindex $r 1]]
} -result {1 1}

test block-2.10 {the platform without FLOW_HOME stops with noflow} -body {
    gcg::test::run env FLOW_HOME= tclsh [gcg::path block platform.tcl] [gcg::test::out block plat] \
        [gcg::build lib [gcg::rule library name]__tt_025C_1v80.lib]
} -match glob -result {1 {GCG-KIT-004 noflow*}}

test block-2.11 {v2spice: vector ports become one SPICE port per bit, escaped instance names lose the backslash} -body {
    set out [gcg::test::out block bus_ports.spice]
    gcg::v2spice::convert [file join $cases bus_ports.v] [gcg::build cdl [gcg::rule library name].cdl] $lef bus_ports $out
    set t [gcg::readfile $out]
    list [regexp -line {^\.subckt bus_ports a\[1\] a\[0\] VSS VDD y\[1\] y\[0\]$} $t] \
        [regexp -line {^Xu1\$x a\[1\] } $t] [regexp -line {^Xu0 a\[0\] } $t]
} -result {1 1 1}

test block-2.12 {platform: a Liberty file that is not the spec's flow corner's is GCG-BLK-015} -body {
    gcg::test::run tclsh [gcg::path block platform.tcl] [gcg::test::out block plat_ss] \
        [gcg::build lib [gcg::rule library name]__ss_100C_1v60.lib]
} -match glob -result {1 {GCG-BLK-015 *ss_100C_1v60.lib*tt_025C_1v80.lib*}}

cleanupTests
