# lvs.tcl -- netgen batch script: LVS of one extracted netlist against the
# hand-written CDL, with the kit's netgen setup.
#   env GCG_LAYOUT_NETLIST  extracted SPICE (Magic ext2spice lvs)
#       GCG_REF_NETLIST     reference netlist (CDL, or a SPICE/Verilog
#                           netlist of a block that includes the CDL)
#       GCG_TOP             the circuit to compare (same name both sides)
#       GCG_REPORT          the report to write
# The report ends with "result match" (circuits match uniquely), or
# "result mismatch".  Errors (GCG-LVS-nnn) make netgen exit non-zero.
source [file join [file dirname [info script]] .. common gcg.tcl]

# number of device (M or X) lines in subcircuit top of a SPICE netlist
proc device_count {file top} {
    set n 0
    set in 0
    foreach l [split [gcg::readfile $file] \n] {
        set w [string tolower [lindex [string trim $l] 0]]
        if {$w eq ".subckt"} { set in [expr {[lindex $l 1] eq $top}]; continue }
        if {$w eq ".ends"} { set in 0; continue }
        if {$in && [string index $w 0] in {m x}} { incr n }
    }
    return $n
}

proc lvs_main {} {
    gcg::envs GCG-LVS-001 lvs {GCG_LAYOUT_NETLIST GCG_REF_NETLIST GCG_TOP GCG_REPORT}
    foreach v {GCG_LAYOUT_NETLIST GCG_REF_NETLIST} {
        if {![file readable $::env($v)]} {
            return -code error "GCG-LVS-002 lvs: cannot read $v '$::env($v)'"
        }
    }
    set top $::env(GCG_TOP)
    set out $::env(GCG_REPORT)
    file mkdir [file dirname $out]
    set raw $out.netgen
    lvs [list $::env(GCG_LAYOUT_NETLIST) $top] [list $::env(GCG_REF_NETLIST) $top] \
        [gcg::kitfile netgen] $raw
    set text [gcg::readfile $raw]
    if {[string first "Final result:" $text] < 0} {
        return -code error "GCG-LVS-003 lvs: netgen wrote no final result to $raw"
    }
    # a match: netgen's final verdict, and no property (W/L) error; a cell
    # without devices (tap, fill): equivalent pin lists and device classes,
    # and no device in the extracted netlist
    set match [expr {[regexp {Final result:\s+Circuits match uniquely\.} $text]
                     && ![regexp {Property errors were found} $text]}]
    if {!$match && [regexp {has no elements and/or nodes} $text]
        && [regexp "Device classes $top and $top are equivalent" $text]
        && [regexp {Cell pin lists are equivalent} $text]
        && [device_count $::env(GCG_LAYOUT_NETLIST) $top] == 0} {
        set match 1
    }
    set lines {}
    foreach l [split $text \n] {
        if {[regexp {^(Final result|Netlists do not match|Property errors|Cell pin lists|Circuit 1 contains|Circuit 2 contains|Number of devices|Number of nets)} $l]} {
            lappend lines $l
        }
    }
    gcg::writefile $out "layout $::env(GCG_LAYOUT_NETLIST)\nreference $::env(GCG_REF_NETLIST)\ntop $top\n[join $lines \n]\nresult [expr {$match ? {match} : {mismatch}}]\n"
}

if {[catch lvs_main msg]} {
    puts stderr $msg
    exit 1
}
exit 0
