# damage.tcl -- Magic batch script used by the tests: a damaged copy of a
# built cell, to show that a sign-off step turns red on it.
#   env GCG_DAMAGE  spacing  li1 of pin A widened to 0.10 um from Y (li.3)
#                   contact  the poly contact of A removed (A's only
#                            contact to the gate)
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

proc damage_main {} {
    gcg::envs GCG-DMG-001 damage {GCG_DAMAGE GCG_CELL GCG_OUT}
    set kind $::env(GCG_DAMAGE)
    set cell $::env(GCG_CELL)
    set out  [file normalize $::env(GCG_OUT)]
    set lef  [gcg::build lef $cell.lef]
    lassign [lindex [lef_pin_rects $lef A] 0] ax1 ay1 ax2 ay2
    lassign [lindex [lef_pin_rects $lef Y] 0] yx1 yy1 yx2 yy2
    addpath [gcg::build mag]
    load $cell -quiet
    select top cell
    switch -exact -- $kind {
        spacing {
            set gap 0.10
            box ${ax2}um ${ay1}um [expr {$yx1 - $gap}]um ${ay2}um
            paint li1
        }
        contact {
            box ${ax1}um ${ay1}um ${ax2}um ${ay2}um
            erase polycont
        }
        outcut {
            set nw [gcg::rule template nwell_y]
            box ${yx1}um [expr {$nw - 0.1}]um ${yx2}um [expr {$nw + 0.1}]um
            erase li1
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
