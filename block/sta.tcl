# sta.tcl -- OpenROAD script: multi-corner static timing of a routed block
# at every corner of the block spec (block/spec.tcl).
#
#   env GCG_TOP     the block
#       GCG_ODB     the flow's routed database (6_final.odb)
#       GCG_SDC     the flow's final constraints (6_final.sdc: the spec's
#                   clock, delays, uncertainty, derates and limits as the
#                   flow wrote them back)
#       GCG_REPORT  the report to write (build/signoff/<block>/block_sta.rpt)
#       GCG_PATHS   the worst setup and hold path of each corner (text)
#
# Each corner of the spec gets its own Liberty file (build/lib/<lib>__
# <corner>.lib) and the layer and via RC of its RC corner (block/rc.tcl:
# set_layer_rc / set_wire_rc -corner); the parasitics are estimated from
# the placement (estimate_parasitics -placement, as the flow's own final
# report does without extraction rules), with the clock propagated when
# the block has a real clock.  The report holds, per corner, the Liberty
# file, the RC OpenROAD holds after it was set (read back, in kohm/um,
# pF/um and kohm), and the worst setup and hold slack (ns); then the
# max transition, capacitance and fanout violations over every corner
# (the spec's limits from the SDC, and the Liberty's).  "result pass"
# only when every corner has timed paths, no slack is negative and no
# limit is violated.
# Errors: GCG-BLK-150 an unset variable, GCG-BLK-151 a file that cannot
# be read.
source [file join [file dirname [file normalize [info script]]] rc.tcl]

namespace eval gcg::sta {}

proc gcg::sta::main {} {
    foreach v {GCG_TOP GCG_ODB GCG_SDC GCG_REPORT GCG_PATHS} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            return -code error "GCG-BLK-150 sta: $v is not set"
        }
    }
    set corners [gcg::spec::corners]
    set libs [dict create]
    foreach c $corners { dict set libs $c [gcg::spec::liberty $c] }
    foreach f [concat [list $::env(GCG_ODB) $::env(GCG_SDC)] [dict values $libs]] {
        if {![file readable $f]} {
            return -code error "GCG-BLK-151 sta: cannot read '$f'"
        }
    }
    define_corners {*}$corners
    foreach c $corners {
        read_liberty -corner $c [dict get $libs $c]
    }
    read_db $::env(GCG_ODB)
    read_sdc $::env(GCG_SDC)
    foreach c $corners {
        foreach line [split [gcg::rc::setrc [gcg::spec::rc_corner $c] $c] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            puts "sta: $line"
            eval $line
        }
    }
    # a real clock (with a source) is timed through its routed tree
    set real 0
    foreach clk [all_clocks] {
        if {[llength [get_property $clk sources]] > 0} {
            set_propagated_clock $clk
            incr real
        }
    }
    estimate_parasitics -placement

    set tech [ord::get_db_tech]
    set t "top $::env(GCG_TOP)\nodb $::env(GCG_ODB)\nsdc $::env(GCG_SDC)\n"
    append t "parasitics estimate_parasitics -placement\nclocks [llength [all_clocks]] propagated $real\n"
    set faults {}
    file mkdir [file dirname $::env(GCG_PATHS)]
    set pfh [open $::env(GCG_PATHS) w]
    close $pfh
    foreach c $corners {
        set scene [sta::find_scene $c]
        append t "corner $c liberty [dict get $libs $c] rc [gcg::spec::rc_corner $c]\n"
        # the RC as OpenROAD holds it (SI units: ohm/m, F/m)
        foreach l [gcg::rc::layers] {
            set layer [$tech findLayer $l]
            append t [format "layer_rc %s %s r %.10g c %.10g\n" $c $l \
                          [expr {[est::layer_resistance $layer $scene] * 1e-9}] \
                          [expr {[est::layer_capacitance $layer $scene] * 1e6}]]
        }
        append t [format "wire_rc %s signal r %.10g c %.10g clock r %.10g c %.10g\n" $c \
                      [expr {[est::wire_signal_resistance $scene] * 1e-9}] [expr {[est::wire_signal_capacitance $scene] * 1e6}] \
                      [expr {[est::wire_clk_resistance $scene] * 1e-9}] [expr {[est::wire_clk_capacitance $scene] * 1e6}]]
        # the via resistances have no getter: OpenROAD's own table
        sta::redirect_string_begin
        report_layer_rc -corner $c
        set rep [sta::redirect_string_end]
        foreach v $gcg::rc::vias {
            if {[regexp -line "^\\s*$v\\s*\\|\\s*(\\S+)\\s*\$" $rep -> r]} {
                append t "via_rc $c $v r $r\n"
            } else {
                lappend faults "corner $c: report_layer_rc shows no via $v"
            }
        }
        foreach {kind mm} {setup max hold min} {
            set s [sta::worst_slack_scene $scene $mm]
            if {abs($s) > 1e20} {
                append t "$kind $c none\n"
                lappend faults "corner $c: no timed $kind path"
                continue
            }
            set ns [expr {$s * 1e9}]
            append t [format "%s %s %.4f\n" $kind $c $ns]
            if {$ns < 0} { lappend faults [format "corner %s: %s slack %.4f ns" $c $kind $ns] }
            set pfh [open $::env(GCG_PATHS) a]
            puts $pfh "== $kind $c"
            close $pfh
            sta::redirect_file_append_begin $::env(GCG_PATHS)
            report_checks -path_delay $mm -scenes $c -fields {slew capacitance fanout} -digits 4
            sta::redirect_file_end
        }
    }
    # the design rule limits (the spec's, in the SDC, and the Liberty's),
    # checked at every corner; the violators go to the paths file.  (This
    # OpenSTA's max_fanout_violation_count crashes unless the checks were
    # reported first.)
    set pfh [open $::env(GCG_PATHS) a]
    puts $pfh "== limits (violators)"
    close $pfh
    sta::redirect_file_append_begin $::env(GCG_PATHS)
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    sta::redirect_file_end
    set lim [dict create slew [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count] \
                 fanout [sta::max_fanout_violation_count]]
    dict for {k n} $lim {
        append t "max_${k}_violations $n\n"
        if {$n > 0} { lappend faults "$n max $k violation(s)" }
    }
    foreach f $faults { append t "fault $f\n" }
    append t "faults [llength $faults]\n"
    append t "result [expr {[llength $faults] == 0 ? {pass} : {fail}}]\n"
    gcg::writefile $::env(GCG_REPORT) $t
}

if {[catch gcg::sta::main msg]} {
    puts stderr $msg
    exit 1
}
exit 0
