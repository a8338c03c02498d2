# magic_layout.tcl -- sourced by the Magic batch scripts that read a layout.
#   gcg::magic::open_layout LAYOUT TOP
#       loads TOP from a .gds file (read-only, as the flow's GDS is) or from a
#       .mag file (with build/mag on the search path)
# Errors: GCG-MAG-001 unreadable layout, GCG-MAG-002 neither .gds nor .mag,
# GCG-MAG-003 no cell TOP in the GDS.
namespace eval gcg::magic {}

proc gcg::magic::open_layout {layout top} {
    if {![file readable $layout]} {
        return -code error "GCG-MAG-001 cannot read layout '$layout'"
    }
    switch -exact -- [file extension $layout] {
        .gds {
            gds flatglob *_CDNS_*
            gds readonly true
            gds read $layout
            if {[lsearch -exact [cellname list allcells] $top] < 0} {
                return -code error "GCG-MAG-003 no cell '$top' in $layout"
            }
        }
        .mag {
            addpath [file dirname $layout]
            addpath [gcg::build mag]
        }
        default {
            return -code error "GCG-MAG-002 layout must be .gds or .mag, got '$layout'"
        }
    }
    load $top -quiet
    select top cell
}
