# reach.tcl -- QA kit check (d): tap reach of every cell (latch-up, LU.2
# n+ diffusion to a p-tap, LU.3 p+ diffusion to an n-tap), on the GDS.
#
#   gcg::reach::check GDS CELLS BOUNDS TAP DIST REACH
#       -> dict findings {dict ...} cells {cell -> dict dist rule orient at}
#          err (the sampling bound, microns) worst {cell dist}
#
# The rows as OpenROAD's tapcell places them (an inner row): the tap cell
# every 2 x DIST in a row, the neighbouring rows (flipped) offset by DIST,
# so along one well a tap comes every DIST, alternately in the two rows that
# share it.  Which neighbour shares which well follows from the tap cell:
# its nwell reaching its top edge shares the nwell with the row above, its
# area outside the nwell reaching the bottom edge shares the p-well with
# the row below (and the other way round).  The taps sit at exact
# multiples of DIST (tapcell moves each down to a site: at most one site
# closer).  The contacts: the tap cell's tap diffusion inside its nwell
# (n-tap) and outside it (p-tap); a cell's own taps count for it too.
#
# A cell goes anywhere between two taps of its row, unflipped (N) or
# flipped (FN): its left edge from the right edge of one tap to 2 x DIST
# less its width (every position, not only sites: the worst it can meet).
# Its diffusions: diff inside its nwell (p+) and outside (n+).  For each
# diffusion the farthest point from the nearest tap of its well over all
# those positions: along a row the nearest-tap distance is the lower
# envelope of the distances to each contact; its maxima (where two contacts
# are equally near) are found on a 0.1 um scan refined to 0.1 nm, at
# heights every `step` across the diffusion (and its edges).  The distance
# is 1-Lipschitz in height, so the true worst is within err = step/2 above
# the measured; a cell passes when measured + err < REACH.
#
# Findings:
#   GCG-QA-131 a diffusion farther than REACH from a tap of its well
#   GCG-QA-132 the cell is wider than the room between two taps of a row
#   GCG-QA-133 the tap cell has no tap for a kind of diffusion the cells have
namespace eval gcg::reach {
    variable step 0.02
    variable scan 0.1
    variable peaks
}

# intersect A B -- the parts of the union of A inside the union of B
proc gcg::reach::intersect {a b} {
    return [gcg::qa::diff $a [gcg::qa::diff $a $b]]
}

proc gcg::reach::dist {px py r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {$px < $x1 ? $x1 - $px : ($px > $x2 ? $px - $x2 : 0.0)}]
    set dy [expr {$py < $y1 ? $y1 - $py : ($py > $y2 ? $py - $y2 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

proc gcg::reach::nearest {px py contacts} {
    set best Inf
    foreach r $contacts {
        set d [dist $px $py $r]
        if {$d < $best} { set best $d }
    }
    return $best
}

# peaks KIND Y CONTACTS LO HI -> {x value} of the local maxima of the
# nearest-contact distance along the row at height Y (memoized)
proc gcg::reach::peaks {kind y contacts lo hi} {
    variable peaks
    variable scan
    set k "$kind [format %.5f $y]"
    if {[info exists peaks($k)]} { return $peaks($k) }
    set n [expr {int(ceil(($hi - $lo) / $scan))}]
    set vals {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend vals [nearest [expr {$lo + $i * $scan}] $y $contacts]
    }
    set out {}
    for {set i 1} {$i < $n} {incr i} {
        set v [lindex $vals $i]
        if {$v < [lindex $vals $i-1] || $v < [lindex $vals $i+1]} continue
        # golden-section refinement on the bracket around the sample
        set a [expr {$lo + ($i - 1) * $scan}]
        set b [expr {$lo + ($i + 1) * $scan}]
        set g 0.6180339887498949
        while {$b - $a > 1e-4} {
            set c [expr {$b - $g * ($b - $a)}]
            set d [expr {$a + $g * ($b - $a)}]
            if {[nearest $c $y $contacts] >= [nearest $d $y $contacts]} { set b $d } else { set a $c }
        }
        set x [expr {($a + $b) / 2.0}]
        lappend out [list $x [nearest $x $y $contacts]]
    }
    set peaks($k) $out
    return $out
}

# rowmax -> {value x} the largest nearest-contact distance for X in [X1, X2]
proc gcg::reach::rowmax {kind y contacts lo hi x1 x2} {
    set best [list [nearest $x1 $y $contacts] $x1]
    set v [nearest $x2 $y $contacts]
    if {$v > [lindex $best 0]} { set best [list $v $x2] }
    foreach p [peaks $kind $y $contacts $lo $hi] {
        lassign $p x v
        if {$x >= $x1 && $x <= $x2 && $v > [lindex $best 0]} { set best [list $v $x] }
    }
    return $best
}

# heights at which a diffusion [c, d] is measured
proc gcg::reach::heights {c d} {
    variable step
    set n [expr {max(1, int(ceil(($d - $c) / $step - 1e-9)))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} { lappend out [expr {$c + ($d - $c) * $i / double($n)}] }
    return $out
}

proc gcg::reach::shapes {gds cell bound layer} {
    lassign $bound bx1 by1
    return [lmap r [gcg::gds::shapes $gds $cell {*}[gcg::gdslayer $layer] 1] {
        lassign $r x1 y1 x2 y2
        list [expr {$x1 - $bx1}] [expr {$y1 - $by1}] [expr {$x2 - $bx1}] [expr {$y2 - $by1}]
    }]
}

proc gcg::reach::check {gds cells bounds tap dist reach} {
    variable step
    variable peaks
    array unset peaks
    set eps $gcg::qa::eps
    set err [expr {$step / 2.0}]
    lassign [dict get $bounds $tap] tx1 ty1 tx2 ty2
    set wt [expr {$tx2 - $tx1}]
    set h [expr {$ty2 - $ty1}]
    set tb [list 0.0 0.0 $wt $h]
    set tnw [shapes $gds $tap [dict get $bounds $tap] nwell]
    set ttap [shapes $gds $tap [dict get $bounds $tap] tap]
    set own [dict create n [intersect $ttap $tnw] p [gcg::qa::diff $ttap $tnw]]
    set pw [gcg::qa::diff [list $tb] $tnw]
    # the neighbour row sharing each kind of well: its mirror line
    set share [dict create n {} p {}]
    foreach {kind area} [list n $tnw p $pw] {
        foreach r $area {
            lassign $r x1 y1 x2 y2
            if {$y2 >= $h - $eps} { dict lappend share $kind $h }
            if {$y1 <= $eps} { dict lappend share $kind 0.0 }
        }
        dict set share $kind [lsort -real -unique [dict get $share $kind]]
    }
    # the contacts of each kind in the row frame (row 0 from y = 0 to h)
    set contacts [dict create n {} p {}]
    foreach kind {n p} {
        foreach r [dict get $own $kind] {
            lassign $r x1 y1 x2 y2
            foreach off [list 0.0 [expr {2.0 * $dist}]] {
                dict lappend contacts $kind [list [expr {$x1 + $off}] $y1 [expr {$x2 + $off}] $y2]
            }
            foreach m [dict get $share $kind] {
                foreach off [list [expr {-$dist}] $dist [expr {3.0 * $dist}]] {
                    dict lappend contacts $kind [list [expr {$x1 + $off}] [expr {2 * $m - $y2}] \
                                                      [expr {$x2 + $off}] [expr {2 * $m - $y1}]]
                }
            }
        }
    }
    set rules {n {LU.2 n+ diffusion to a p-tap} p {LU.3 p+ diffusion to an n-tap}}
    # diffusion of kind p (in nwell) is reached by n-taps, kind n by p-taps
    set tapkind {p n n p}
    set findings {}
    set percell [dict create]
    set missing [dict create]
    set lo [expr {-$dist}]
    set hi [expr {3.0 * $dist}]
    foreach c $cells {
        if {$c eq $tap} continue
        set b [dict get $bounds $c]
        lassign $b bx1 by1 bx2 by2
        set w [expr {$bx2 - $bx1}]
        set diff [shapes $gds $c $b diff]
        if {[llength $diff] == 0} continue
        set nw [shapes $gds $c $b nwell]
        set ctap [shapes $gds $c $b tap]
        set pieces [dict create p [intersect $diff $nw] n [gcg::qa::diff $diff $nw]]
        set owntaps [dict create n [intersect $ctap $nw] p [gcg::qa::diff $ctap $nw]]
        set x0min $wt
        set x0max [expr {2.0 * $dist - $w}]
        if {$x0max < $x0min - $eps} {
            lappend findings [dict create check tapreach code GCG-QA-132 cell $c rule "tapcell -distance" \
                where "row between two taps [format %.3f [expr {2.0 * $dist}]] um apart" \
                measured [format %.3f [expr {$w + $wt}]] limit [format %.3f [expr {2.0 * $dist}]]]
            continue
        }
        set worst [dict create dist -1.0]
        foreach kind {p n} {
            set tk [dict get $tapkind $kind]
            set cont [dict get $contacts $tk]
            if {[llength [dict get $pieces $kind]] == 0} continue
            if {[llength $cont] == 0 && [llength [dict get $owntaps $tk]] == 0} {
                dict set missing $kind 1
                continue
            }
            foreach orient {N FN} {
                set ps [dict get $pieces $kind]
                set ot [dict get $owntaps $tk]
                if {$orient eq "FN"} {
                    set ps [lmap r $ps { lassign $r x1 y1 x2 y2; list [expr {$w - $x2}] $y1 [expr {$w - $x1}] $y2 }]
                    set ot [lmap r $ot { lassign $r x1 y1 x2 y2; list [expr {$w - $x2}] $y1 [expr {$w - $x1}] $y2 }]
                }
                foreach r $ps {
                    lassign $r a c1 bb d1
                    foreach y [heights $c1 $d1] {
                        if {[llength $ot] == 0} {
                            lassign [rowmax $tk $y $cont $lo $hi [expr {$x0min + $a}] [expr {$x0max + $bb}]] v x
                            set at [list $x $y]
                        } else {
                            # own taps move with the cell: per point, the
                            # nearer of its own taps and the worst position
                            set v -1.0
                            set n [expr {max(1, int(ceil(($bb - $a) / $step)))}]
                            for {set i 0} {$i <= $n} {incr i} {
                                set px [expr {$a + ($bb - $a) * $i / double($n)}]
                                set e [lindex [rowmax $tk $y $cont $lo $hi [expr {$x0min + $px}] [expr {$x0max + $px}]] 0]
                                set e [expr {min($e, [nearest $px $y $ot])}]
                                if {$e > $v} { set v $e; set at [list "cell x [format %.3f $px]" $y] }
                            }
                        }
                        if {$v > [dict get $worst dist]} {
                            set worst [dict create dist $v rule [lindex [dict get $rules $kind] 0] \
                                what [lrange [dict get $rules $kind] 1 end] orient $orient at $at]
                        }
                    }
                }
            }
        }
        if {[dict get $worst dist] < 0} continue
        dict set percell $c $worst
        if {[dict get $worst dist] + $err >= $reach} {
            lassign [dict get $worst at] ax ay
            lappend findings [dict create check tapreach code GCG-QA-131 cell $c \
                rule "[dict get $worst rule] ([dict get $worst what])" \
                where [format "farthest diffusion point (cell %s, in its worst place between two taps of a row at x 0 and %.3f): x %s y %.3f" \
                           [dict get $worst orient] [expr {2.0 * $dist}] \
                           [expr {[string is double -strict $ax] ? [format %.3f $ax] : $ax}] $ay] \
                measured [format %.3f [dict get $worst dist]] limit [format %.3f $reach]]
        }
    }
    foreach kind [dict keys $missing] {
        lappend findings [dict create check tapreach code GCG-QA-133 cell $tap \
            rule [lindex [dict get $rules $kind] 0] \
            where "the tap cell has no [expr {$kind eq {p} ? {n-tap (tap inside nwell)} : {p-tap (tap outside nwell)}}]" \
            measured 0 limit 1]
    }
    set wc ""
    set wd -1.0
    dict for {c r} $percell {
        if {[dict get $r dist] > $wd} { set wd [dict get $r dist]; set wc $c }
    }
    return [dict create findings $findings cells $percell err $err worst [list $wc $wd]]
}
