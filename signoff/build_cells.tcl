# build_cells.tcl -- Magic batch script: generate every cell (or the cells
# in $GCG_CELLS) from cells/<name>.tcl into build/mag.
source [file join [file dirname [info script]] .. generator gen.tcl]
set cells [expr {[info exists ::env(GCG_CELLS)] && $::env(GCG_CELLS) ne "" ? $::env(GCG_CELLS) : [gcg::cells]}]
foreach c $cells {
    set src [gcg::path cells $c.tcl]
    if {![file exists $src]} { error "GCG-GEN-090 no cell source $src" }
    source $src
}
quit -noprompt
