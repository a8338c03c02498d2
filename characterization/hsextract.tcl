# hsextract.tcl -- Magic batch script: the extracted netlist, with every
# coupling and ground capacitance, of cells of the flow's sky130_fd_sc_hs
# GDS (read-only), for the energy bench.  Nothing of $FLOW_HOME is copied:
# the netlists are written into a build folder.
#   env GCG_CELLS  the hs cells
#       GCG_OUT    the folder to write <cell>.pex.spice into
source [file join [file dirname [info script]] .. common gcg.tcl]

proc hsextract_main {} {
    set e [gcg::envs GCG-ENERGY-001 hsextract {GCG_CELLS GCG_OUT}]
    set gds [gcg::flowfile hs_gds]
    gds flatglob *_CDNS_*
    gds readonly true
    gds read $gds
    file mkdir [dict get $e GCG_OUT]
    foreach c [dict get $e GCG_CELLS] {
        if {[lsearch -exact [cellname list allcells] $c] < 0} {
            return -code error "GCG-ENERGY-002 hsextract: no cell $c in $gds"
        }
        load $c -quiet
        select top cell
        extract style ngspice()
        extract all
        ext2spice format ngspice
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o [file join [dict get $e GCG_OUT] $c.pex.spice]
    }
}

if {[catch hsextract_main msg]} {
    puts stderr $msg
    exit 1
}
quit -noprompt
