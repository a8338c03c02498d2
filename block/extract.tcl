# extract.tcl -- Magic batch script: LVS netlist of a GDS layout (the routed
# block's merged GDS), hierarchical, no parasitics.
#   env GCG_LAYOUT   the .gds file
#       GCG_TOP      its top cell
#       GCG_NETLIST  the SPICE netlist to write
# .ext files land in the current folder (the caller's run folder).  Errors
# (GCG-BLK-05x) make Magic exit non-zero.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]

proc extract_main {} {
    foreach v {GCG_LAYOUT GCG_TOP GCG_NETLIST} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            return -code error "GCG-BLK-050 extract: $v is not set"
        }
    }
    set gds $::env(GCG_LAYOUT)
    set top $::env(GCG_TOP)
    if {![file readable $gds]} {
        return -code error "GCG-BLK-051 extract: cannot read layout '$gds'"
    }
    gds flatglob *_CDNS_*
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        return -code error "GCG-BLK-052 extract: no cell '$top' in $gds"
    }
    load $top -quiet
    select top cell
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
