# extract.tcl -- Magic batch script: LVS netlist of a GDS layout (the routed
# block's merged GDS), hierarchical, no parasitics.
#   env GCG_LAYOUT   the .gds file
#       GCG_TOP      its top cell
#       GCG_NETLIST  the SPICE netlist to write
# .ext files land in the current folder (the caller's run folder).  Errors
# (GCG-BLK-050/053, GCG-MAG-nnn) make Magic exit non-zero.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path signoff magic_layout.tcl]

proc extract_main {} {
    set e [gcg::envs GCG-BLK-050 extract {GCG_LAYOUT GCG_TOP GCG_NETLIST}]
    gcg::magic::open_layout [dict get $e GCG_LAYOUT] [dict get $e GCG_TOP]
    extract style ngspice()
    extract all
    ext2spice format ngspice
    ext2spice lvs
    file mkdir [file dirname $::env(GCG_NETLIST)]
    ext2spice -o $::env(GCG_NETLIST)
    if {![file exists $::env(GCG_NETLIST)]} {
        return -code error "GCG-BLK-053 extract: ext2spice wrote no $::env(GCG_NETLIST)"
    }
}

if {[catch extract_main msg]} {
    puts stderr $msg
    exit 1
}
quit -noprompt
