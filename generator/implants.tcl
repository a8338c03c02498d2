# implants.tcl -- the implant bands of the template (run inside Magic).
#
#   gcg::implants::apply CELL
#
# Every cell with a device draws nsdm and psdm as bands across its whole
# width (rules/sky130_gcg.tcl, template implant_*), as Magic mask hints
# (MASKHINTS_NSDM/PSDM) added to the implants Magic derives around each
# diffusion:
#   CORE          nsdm from tap_rail_implant below the VGND edge to
#                 implant_split_n, psdm from implant_split_p to
#                 tap_rail_implant above the VPWR edge
#   CORE WELLTAP  the other way round, with the rail's implant in a strip
#                 tap_rail_implant to each side of each rail (the strip of
#                 the row across the rail makes it implant_space wide)
#   CORE SPACER   none (no diffusion)
# Magic 8.3 does not keep mask hints in the .mag file it saves, so every
# script that writes GDS from build/mag applies them to each cell it loads
# (generator, views, sign-off layouts).  The cell's class and size come from
# its LEFclass and FIXED_BBOX properties.
# Errors: GCG-IMP-001 a cell without FIXED_BBOX or LEFclass, GCG-IMP-002 a
# band edge off Magic's lambda grid.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]

namespace eval gcg::implants {}

# bands CLASS W H -- dict layer -> list of x1 y1 x2 y2 (microns)
proc gcg::implants::bands {class w h} {
    set sn [gcg::rule template implant_split_n]
    set sp [gcg::rule template implant_split_p]
    set st [gcg::rule template tap_rail_implant]
    switch -exact -- $class {
        CORE {
            return [dict create NSDM [list 0 -$st $w $sn] PSDM [list 0 $sp $w [expr {$h + $st}]]]
        }
        {CORE WELLTAP} {
            return [dict create NSDM [list 0 -$st $w $st 0 $sp $w [expr {$h - $st}]] \
                                PSDM [list 0 $st $w $sn 0 [expr {$h - $st}] $w [expr {$h + $st}]]]
        }
    }
    return {}
}

proc gcg::implants::apply {cell} {
    load $cell -quiet
    set fb [property FIXED_BBOX]
    set class [property LEFclass]
    if {[llength $fb] != 4 || $class eq ""} {
        return -code error "GCG-IMP-001 cell $cell has no FIXED_BBOX or LEFclass property"
    }
    # FIXED_BBOX is in internal units; mask hints are in lambda
    set unit [expr {round([cif scale out] * 1e6) / 1e6}]
    lassign [tech lambda] a b
    set lambda [expr {round($unit * $b / $a * 1e6) / 1e6}]
    lassign $fb x1 y1 x2 y2
    set w [expr {($x2 - $x1) * $unit}]
    set h [expr {($y2 - $y1) * $unit}]
    dict for {layer rects} [bands $class $w $h] {
        set vals {}
        foreach v $rects {
            set n [expr {$v / $lambda}]
            if {abs($n - round($n)) > 1e-6} {
                return -code error "GCG-IMP-002 cell $cell: implant edge $v um is off Magic's lambda grid ($lambda um)"
            }
            lappend vals [expr {round($n)}]
        }
        property MASKHINTS_$layer $vals
    }
    return $cell
}
