# views.tcl -- Magic batch script: from build/mag write, for every cell,
#   build/gds/<cell>.gds          GDS of the cell
#   build/lef/<cell>.lef          Magic's LEF (pins, obstructions, SITE)
#   build/spice/<cell>.spice      extracted netlist for LVS (no parasitics)
#   build/spice/<cell>.pex.spice  extracted netlist with every coupling and
#                                 ground capacitance (ext2spice cthresh 0)
source [file join [file dirname [info script]] .. common gcg.tcl]
source [gcg::path generator implants.tcl]

set lib   [gcg::rule library name]
set cells [gcg::cells]
addpath [gcg::build mag]
foreach d {gds lef spice} { file mkdir [gcg::build $d] }

foreach c $cells {
    gcg::implants::apply $c
    select top cell
    gds write [gcg::build gds $c.gds]
    lef write [gcg::build lef $c.lef]

    # .ext files land in the current folder (the caller's run folder)
    extract style ngspice()
    extract all
    ext2spice format ngspice
    ext2spice lvs
    ext2spice -o [gcg::build spice $c.spice]
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [gcg::build spice $c.pex.spice]
}

quit -noprompt
