# qaplatform.tcl -- the platform files the QA kit (qa/gcgqa -platform)
# reads for our library, written into a build folder:
#
#   tclsh qa/qaplatform.tcl OUTDIR
#
#   OUTDIR/lef/sky130gcg.tlef   the flow's sky130hs tech LEF with our site
#                               and the well layers (block/platform.tcl's
#                               tech_lef; a run-time copy, never committed)
#   OUTDIR/make_tracks.tcl      the tracks of the rule file
#   OUTDIR/tapcell.tcl          the tap distance of the rule file
#   OUTDIR/config.mk            PLACE_SITE and TAP_CELL_NAME
# The same files block/platform.tcl writes for the flow, without the
# Liberty file and the cell views the flow needs besides.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path block platform.tcl]
source [gcg::path block cli.tcl]

proc gcg::platform::qa {outdir} {
    variable name
    variable lib
    set tap [lsearch -inline [gcg::cells] *__tapvpwrvgnd_1]
    if {$tap eq ""} {
        return -code error "GCG-QA-014 qaplatform: the library has no tapvpwrvgnd_1 cell"
    }
    file mkdir [file join $outdir lef]
    gcg::writefile [file join $outdir lef $name.tlef] [tech_lef [gcg::flowfile hs_tlef]]
    gcg::writefile [file join $outdir make_tracks.tcl] [make_tracks]
    gcg::writefile [file join $outdir tapcell.tcl] [tapcell]
    gcg::writefile [file join $outdir config.mk] \
        "# written by qa/qaplatform.tcl from rules/sky130_gcg.tcl\nexport PLACE_SITE = [gcg::rule site name]\nexport TAP_CELL_NAME = $tap\n"
    return $outdir
}

gcg::block::cli [info script] {OUTDIR} 0 gcg::platform::qa
