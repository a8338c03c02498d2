# damage.tcl -- Magic batch script used by the tests: a damaged copy of a
# built cell, to show that a sign-off step turns red on it.
#   env GCG_DAMAGE  spacing  an li1 square 0.10 um beside pin Y (li.3)
#                   contact  the poly contacts under pin A removed (A's
#                            only contact to the gate)
#                   outcut   the output Y cut between the n and p drains
#       GCG_CELL    the cell (its pins A and Y are found in its LEF)
#       GCG_OUT     output folder: <cell>.mag/.gds/.spice/.pex.spice and
#                   tap_inv_tap.gds (the damaged cell between two taps)
source [file join [file dirname [info script]] .. common gcg.tcl]
set ::gcg_layouts_lib 1
source [gcg::path signoff layouts.tcl]

# the rectangles of PIN name in a Magic-written LEF file
proc lef_pin_rects {lef pin} {
    set rects {}
    set in 0
    foreach line [split [gcg::readfile $lef] \n] {
        set w [string trim $line]
        if {$w eq "PIN $pin"} { set in 1; continue }
        if {$in && $w eq "END $pin"} break
        if {$in && [lindex $w 0] eq "RECT"} { lappend rects [lrange $w 1 4] }
    }
    if {$rects eq ""} { return -code error "GCG-DMG-002 no pin $pin in $lef" }
    return $rects
}

# the lower y (um) of the label of PIN in a Magic .mag file (sky130A's
# magscale 1 2: 0.005 um a unit)
proc label_y {mag pin} {
    foreach line [split [gcg::readfile $mag] \n] {
        if {[lindex $line 0] in {flabel rlabel} && [lindex $line end] eq $pin} {
            return [expr {[lindex $line 3] * 0.005}]
        }
    }
    return -code error "GCG-DMG-004 no label $pin in $mag"
}

proc damage_main {} {
    gcg::envs GCG-DMG-001 damage {GCG_DAMAGE GCG_CELL GCG_OUT}
    set kind $::env(GCG_DAMAGE)
    set cell $::env(GCG_CELL)
    set out  [file normalize $::env(GCG_OUT)]
    set lef  [gcg::build lef $cell.lef]
    set arects [lef_pin_rects $lef A]
    set yrects [lef_pin_rects $lef Y]
    addpath [gcg::build mag]
    foreach c [gcg::cells] { gcg::implants::apply $c }
    load $cell -quiet
    select top cell
    switch -exact -- $kind {
        spacing {
            # an li1 square 0.10 um to the right of Y's first rectangle
            set gap 0.10
            set w [gcg::drc li_width]
            lassign [lindex $yrects 0] yx1 yy1 yx2 yy2
            set yc [expr {($yy1 + $yy2) / 2.0}]
            box [expr {$yx2 + $gap}]um [expr {$yc - $w / 2}]um [expr {$yx2 + $gap + $w}]um [expr {$yc + $w / 2}]um
            paint li1
        }
        contact {
            # every poly contact under pin A's li1
            foreach r $arects {
                lassign $r ax1 ay1 ax2 ay2
                box ${ax1}um ${ay1}um ${ax2}um ${ay2}um
                erase polycont
            }
        }
        outcut {
            # Y's li1 cut between the two drains: a band just below Y's
            # label (which sits between the rows), so that the label stays
            # on the p drain's side and the port is kept
            set ly [label_y [gcg::build mag $cell.mag] Y]
            foreach r $yrects {
                lassign $r yx1 yy1 yx2 yy2
                set b1 [expr {max($yy1, $ly - 0.17)}]
                set b2 [expr {min($yy2, $ly - 0.02)}]
                if {$b2 <= $b1} continue
                box ${yx1}um ${b1}um ${yx2}um ${b2}um
                erase li1
            }
        }
        default {
            return -code error "GCG-DMG-003 unknown damage '$kind' (spacing contact outcut)"
        }
    }
    file mkdir $out
    cd $out
    gds write [file join $out $cell.gds]
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice -o [file join $out $cell.spice]
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o [file join $out $cell.pex.spice]
    save [file join $out $cell]
    # the damaged cell between two taps, for the DRC steps
    set L [gcg::rule library name]
    addpath $out
    build_layout tap_inv_tap [list [list [list ${L}__tapvpwrvgnd_1 N] [list $cell N] [list ${L}__tapvpwrvgnd_1 N]]] $out
}

if {[catch damage_main msg]} {
    puts stderr $msg
    exit 1
}
quit -noprompt
