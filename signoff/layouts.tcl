# layouts.tcl -- Magic batch script: the sign-off layouts of the library,
# made of instances of the built cells, written as Magic and GDS files to
# build/signoff/layouts/<name>.{mag,gds}.
#
#   between_taps every cell between two tap cells (a lone cell shows tap
#                faults)
#   abut         three rows sharing rails: row 0 as drawn, row 1 flipped
#                (MX) on row 0's VPWR, row 2 as drawn on row 1's VGND; every
#                cell beside itself, mirrored (MY) and beside every other
#                cell, with taps within the tap distance
source [file join [file dirname [info script]] .. common gcg.tcl]
source [gcg::path generator implants.tcl]

# name -> list of rows; a row is a list of {cell orient}, orient one of
# N (as drawn), FN (mirrored in x, MY); rows alternate N / FS (MX)
set L [gcg::rule library name]
set TAP ${L}__tapvpwrvgnd_1
set others [lsearch -all -inline -not -exact [gcg::cells] $TAP]

# cell width from the rule file and its source would need Magic; read it
# from the built cell below.  A row gets a tap whenever the cells since the
# last one would reach past the tap distance.
proc tapped_row {cells} {
    global TAP
    set row [list [list $TAP N]]
    set run 0.0
    foreach item $cells {
        set w [cell_width [lindex $item 0]]
        if {$run + $w > [gcg::rule tap distance]} {
            lappend row [list $TAP N]
            set run 0.0
        }
        lappend row $item
        set run [expr {$run + $w}]
    }
    lappend row [list $TAP N]
    return $row
}
# cell width from its FIXED_BBOX (microns)
proc cell_width {c} {
    load $c -quiet
    set fb [property FIXED_BBOX]
    set w [expr {([lindex $fb 2] - [lindex $fb 0]) * [cif scale out]}]
    return $w
}

proc build_layout {name rows {d ""}} {
    set h [gcg::rule site height]
    load $name -quiet
    select top cell
    box -1000um -1000um 1000um 1000um
    erase *
    select area
    delete
    set n 0
    foreach row $rows {
        set y0 [expr {$n * $h}]
        set flip [expr {$n % 2}]
        set x 0.0
        foreach item $row {
            lassign $item c orient
            load $c -quiet
            set w [cell_width $c]
            load $name -quiet
            # Magic orientation and where the cell's origin lands
            set mirror_x [expr {$orient eq "FN"}]
            set ox [expr {$mirror_x ? $x + $w : $x}]
            set oy [expr {$flip ? $y0 + $h : $y0}]
            set o [expr {$flip ? ($mirror_x ? "180" : "v") : ($mirror_x ? "h" : "0")}]
            getcell $c $o child 0 0 parent [format %.3fum $ox] [format %.3fum $oy]
            set x [expr {$x + $w}]
        }
        incr n
    }
    select top cell
    if {$d eq ""} { set d [gcg::build signoff layouts] }
    file mkdir $d
    # GDS first: save with a path renames the cell after that path
    gds write [file join $d $name.gds]
    save [file join $d $name]
}

# build_layout NAME ROWS ?DIR? writes DIR/NAME.gds and DIR/NAME.mag
if {[info exists ::gcg_layouts_lib]} return
addpath [gcg::build mag]
# the implant bands of every cell (not kept in the .mag files)
foreach c [gcg::cells] { gcg::implants::apply $c }
# between_taps: every cell alone between two taps, in one row
set row [list [list $TAP N]]
foreach c $others { lappend row [list $c N] [list $TAP N] }
# abut: every cell beside every cell kind, three rows sharing rails (row 1
# flipped on row 0's VPWR, row 2 on row 1's VGND), as drawn and mirrored
set r0 {}; set r1 {}; set r2 {}
foreach c $others { lappend r0 [list $c N] [list $c FN] }
foreach c [lreverse $others] { lappend r1 [list $c N] [list $c N] }
foreach c $others { lappend r2 [list $c FN] }
foreach c $others { lappend r2 [list $c N] }
set layouts [dict create between_taps [list $row] \
    abut [list [tapped_row $r0] [tapped_row $r1] [tapped_row $r2]]]
dict for {name rows} $layouts {
    build_layout $name $rows
}
quit -noprompt
