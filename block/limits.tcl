# limits.tcl -- OpenROAD (with GCG_ODB) or OpenSTA (with GCG_VERILOG)
# script: the design rule limits of the Liberty file (max_transition,
# max_capacitance) checked by OpenSTA on a netlist;
# writes a report with the violation counts and "result pass" only when
# both are zero.  (The Liberty file sets no max_fanout, and this
# OpenSTA's fanout count crashes without one.)
#   env GCG_LIB      the Liberty file
#       GCG_SDC      the constraints (the flow's 6_final.sdc for the block)
#       GCG_REPORT   the report to write
#   and either
#       GCG_ODB      a routed database (the block: parasitics estimated from
#                    its placement with GCG_RC, the platform's setRC.tcl)
#       GCG_RC
#   or
#       GCG_VERILOG  a structural netlist and GCG_TOP its module (no wires)
proc limits_env {names} {
    foreach v $names {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            return -code error "GCG-BLK-090 limits: $v is not set"
        }
    }
}
proc limits_main {} {
    limits_env {GCG_LIB GCG_SDC GCG_REPORT}
    set files [list $::env(GCG_LIB) $::env(GCG_SDC)]
    if {[info exists ::env(GCG_ODB)] && $::env(GCG_ODB) ne ""} {
        limits_env {GCG_RC}
        lappend files $::env(GCG_ODB) $::env(GCG_RC)
        set mode odb
    } else {
        limits_env {GCG_VERILOG GCG_TOP}
        lappend files $::env(GCG_VERILOG)
        set mode verilog
    }
    foreach f $files {
        if {![file readable $f]} {
            return -code error "GCG-BLK-091 limits: cannot read '$f'"
        }
    }
    read_liberty $::env(GCG_LIB)
    if {$mode eq "odb"} {
        read_db $::env(GCG_ODB)
        read_sdc $::env(GCG_SDC)
        source $::env(GCG_RC)
        estimate_parasitics -placement
    } else {
        read_verilog $::env(GCG_VERILOG)
        link_design $::env(GCG_TOP)
        read_sdc $::env(GCG_SDC)
    }
    set slew [sta::max_slew_violation_count]
    set cap [sta::max_capacitance_violation_count]
    set t "lib $::env(GCG_LIB)\nsdc $::env(GCG_SDC)\n"
    append t "max_slew_violations $slew\nmax_capacitance_violations $cap\n"
    append t "result [expr {$slew + $cap == 0 ? {pass} : {fail}}]\n"
    file mkdir [file dirname $::env(GCG_REPORT)]
    set fh [open $::env(GCG_REPORT) w]
    puts -nonewline $fh $t
    close $fh
}
if {[catch limits_main msg]} {
    puts stderr $msg
    exit 1
}
exit 0
