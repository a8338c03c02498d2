# tapreach.tcl -- latch-up tap reach of a placed block.
#
#   tclsh block/tapreach.tcl DEF LEF REPORT
#
# From the DEF placement and the cell LEF: every well half of every placed
# cell (the LEF's VNB/pwell and VPB/nwell shapes; taps' wells from their
# VGND/VPWR well shapes) is merged with the well halves it touches into
# wells.  Each tap contributes its contacts: the li1 shapes of its VGND
# (p-tap, in a p-well) and VPWR (n-tap, in an n-well) that lie inside the
# cell.  For points on a grid over each well half that can hold diffusion
# (every non-tap cell), the distance to the nearest tap contact *in the same
# well* is measured; the report gives the largest, for the logic cells and
# for all cells (fill included: the worst any placement could see), against
# the kit's latch-up reach (gcg::drc latchup_reach, LU.2/LU.3) and the
# rule file's tap distance.  "result pass" when both are below the reach by
# more than the sampling error and every well has a tap.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path qa lef.tcl]
source [gcg::path qa def.tcl]
source [gcg::path block cli.tcl]

namespace eval gcg::tapreach {
    # sampling step (microns) of the points in a well half
    variable step 0.05
}

# def FILE -> dict units, comps {name {cell x y orient}} (microns) of the
# placed components, from the DEF reader
proc gcg::tapreach::def {file} {
    set d [gcg::def::read $file]
    set units [dict get $d units]
    if {$units eq ""} {
        return -code error "GCG-BLK-040 tapreach: no UNITS DISTANCE MICRONS in '$file'"
    }
    if {"COMPONENTS" ni [dict get $d sections]} {
        return -code error "GCG-BLK-041 tapreach: no COMPONENTS section in '$file'"
    }
    set comps [dict create]
    dict for {name c} [dict get $d components] {
        lassign $c cell x y orient status
        if {$status ni {PLACED FIXED COVER}} {
            return -code error "GCG-BLK-042 tapreach: component $name ($cell) is not placed"
        }
        dict set comps $name [list $cell [expr {double($x) / $units}] [expr {double($y) / $units}] $orient]
    }
    return [dict create units $units comps $comps]
}

# xform rect placed at x y orient in a cell of size w h
proc gcg::tapreach::xform {r x y orient w h} {
    lassign $r x1 y1 x2 y2
    switch -exact -- $orient {
        N  { set t [list $x1 $y1 $x2 $y2] }
        FS { set t [list $x1 [expr {$h - $y2}] $x2 [expr {$h - $y1}]] }
        FN { set t [list [expr {$w - $x2}] $y1 [expr {$w - $x1}] $y2] }
        S  { set t [list [expr {$w - $x2}] [expr {$h - $y2}] [expr {$w - $x1}] [expr {$h - $y1}]] }
        default {
            return -code error "GCG-BLK-044 tapreach: orientation $orient is not a row orientation"
        }
    }
    lassign $t a b c d
    return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
}

# cell's shapes on LAYER for the pins whose USE is in uses
proc gcg::tapreach::shapes {macro layer uses} {
    set out {}
    dict for {pin p} [dict get $macro pins] {
        if {[dict get $p use] ni $uses} continue
        foreach port [dict get $p ports] {
            lassign $port l r
            if {$l eq $layer} { lappend out $r }
        }
    }
    return $out
}

proc gcg::tapreach::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set e 1e-6
    return [expr {$ax1 <= $bx2 + $e && $bx1 <= $ax2 + $e && $ay1 <= $by2 + $e && $by1 <= $ay2 + $e
                  && !(($ax1 >= $bx2 - $e || $bx1 >= $ax2 - $e) && ($ay1 >= $by2 - $e || $by1 >= $ay2 - $e))}]
}

proc gcg::tapreach::find {parentVar i} {
    upvar $parentVar parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# distance from point to rect
proc gcg::tapreach::dist {px py r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {$px < $x1 ? $x1 - $px : ($px > $x2 ? $px - $x2 : 0.0)}]
    set dy [expr {$py < $y1 ? $y1 - $py : ($py > $y2 ? $py - $y2 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# check DEF LEF -> dict with the measures
proc gcg::tapreach::check {deffile leffile} {
    variable step
    set d [def $deffile]
    set macros [gcg::lef::read $leffile]
    # wells: list of {kind rect logic owner}; contacts: list of {kind rect}
    set wells {}
    set contacts {}
    set ntaps 0
    set nlogic 0
    dict for {name c} [dict get $d comps] {
        lassign $c cell x y orient
        if {![dict exists $macros $cell]} {
            return -code error "GCG-BLK-045 tapreach: cell $cell of $name is not in '$leffile'"
        }
        set m [dict get $macros $cell]
        lassign [dict get $m size] w h
        set class [dict get $m class]
        set istap [string match "*WELLTAP*" $class]
        set logic [expr {!$istap && ![string match "*SPACER*" $class]}]
        if {$istap} { incr ntaps }
        if {$logic} { incr nlogic }
        foreach {kind uses} {pwell {GROUND} nwell {POWER}} {
            foreach r [shapes $m $kind $uses] {
                set t [xform $r $x $y $orient $w $h]
                lappend wells [list $kind $t [expr {$istap ? -1 : $logic}] $name]
                if {$istap} {
                    # the tap's contacts: its li1 of the same net inside this well
                    foreach lr [shapes $m li1 $uses] {
                        lassign $lr lx1 ly1 lx2 ly2
                        lassign $r wx1 wy1 wx2 wy2
                        if {$ly1 >= $wy1 && $ly2 <= $wy2 && $ly1 >= 0 && $ly2 <= $h} {
                            lappend contacts [list $kind [xform $lr $x $y $orient $w $h] $name]
                        }
                    }
                }
            }
        }
    }
    if {$ntaps == 0} {
        return -code error "GCG-BLK-046 tapreach: no tap cell (CLASS CORE WELLTAP) in '$deffile'"
    }
    # wells: rectangles of one kind that overlap or share an edge are one
    # well (the rectangles of one instance's well pin, neighbours in a row,
    # the flipped row that shares the well): a sweep along x over the
    # rectangles sorted by their left edge
    set n [llength $wells]
    for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wells $i] kind r
        lappend order [list [lindex $r 0] $i]
    }
    set order [lmap e [lsort -real -index 0 $order] {lindex $e 1}]
    for {set a 0} {$a < $n} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $wells $i] ki ri
        set xr [lindex $ri 2]
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $wells $j] kj rj
            if {[lindex $rj 0] > $xr + 1e-6} break
            if {$ki eq $kj && [touch $ri $rj]} {
                set ra [find parent $i]
                set rb [find parent $j]
                if {$ra != $rb} { set parent($ra) $rb }
            }
        }
    }
    # contacts per well
    set cw [dict create]
    foreach c $contacts {
        lassign $c kind r owner
        set found -1
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $wells $i] k wr - o
            if {$k eq $kind && $o eq $owner && [touch $r $wr]} { set found [find parent $i]; break }
        }
        if {$found < 0} {
            return -code error "GCG-BLK-047 tapreach: tap contact of $owner lies in no $kind"
        }
        dict lappend cw $found $r
    }
    set untapped {}
    set worst [dict create logic 0.0 all 0.0]
    set where [dict create logic {} all {}]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wells $i] kind r logic name
        if {$logic < 0} continue
        set root [find parent $i]
        if {![dict exists $cw $root]} {
            # a well with no tap: a latch-up fault, reported once per well
            if {![info exists seen($root)]} {
                set seen($root) 1
                lappend untapped "$kind under $name"
            }
            continue
        }
        set cand [dict get $cw $root]
        lassign $r x1 y1 x2 y2
        set nx [expr {max(1, int(ceil(($x2 - $x1) / $step)))}]
        set ny [expr {max(1, int(ceil(($y2 - $y1) / $step)))}]
        for {set ix 0} {$ix <= $nx} {incr ix} {
            set px [expr {$x1 + ($x2 - $x1) * $ix / double($nx)}]
            for {set iy 0} {$iy <= $ny} {incr iy} {
                set py [expr {$y1 + ($y2 - $y1) * $iy / double($ny)}]
                set best Inf
                foreach cr $cand {
                    set dd [dist $px $py $cr]
                    if {$dd < $best} { set best $dd }
                }
                foreach key [expr {$logic ? {logic all} : {all}}] {
                    if {$best > [dict get $worst $key]} {
                        dict set worst $key $best
                        dict set where $key [list $name $kind [format %.3f $px] [format %.3f $py]]
                    }
                }
            }
        }
    }
    return [dict create taps $ntaps logic_cells $nlogic \
                max_logic [dict get $worst logic] max_all [dict get $worst all] \
                where_logic [dict get $where logic] where_all [dict get $where all] \
                step $step reach [gcg::drc latchup_reach] tap_distance [gcg::rule tap distance]  untapped $untapped]
}

proc gcg::tapreach::report {deffile leffile out} {
    set r [check $deffile $leffile]
    set reach [dict get $r reach]
    # a sample grid of step s misses the worst point by at most s/sqrt(2)
    set err [expr {[dict get $r step] / sqrt(2.0)}]
    set pass [expr {[dict get $r max_logic] + $err < $reach && [dict get $r max_all] + $err < $reach
                    && [llength [dict get $r untapped]] == 0}]
    set text "def $deffile\nlef $leffile\n"
    append text "taps [dict get $r taps]\nlogic_cells [dict get $r logic_cells]\n"
    append text "tap_distance [dict get $r tap_distance]\nreach $reach\nstep [dict get $r step]\n"
    append text [format "max_logic %.3f at %s\n" [dict get $r max_logic] [dict get $r where_logic]]
    append text [format "max_all %.3f at %s\n" [dict get $r max_all] [dict get $r where_all]]
    foreach u [dict get $r untapped] { append text "untapped $u\n" }
    append text "untapped_wells [llength [dict get $r untapped]]\n"
    append text "result [expr {$pass ? {pass} : {fail}}]\n"
    gcg::writefile $out $text
    return $r
}

gcg::block::cli [info script] {DEF LEF REPORT} 2 gcg::tapreach::report
