# abut.tcl -- QA kit check (c): well and implant continuity on abutment,
# on the GDS geometry of the cells.
#
#   gcg::abut::check GDS CELLS BOUNDS ROWH ?LAYERS?
#       GDS     a GDS cell dict (gcg::qa::read_gds)
#       CELLS   the cells to place (standard cells of the rows)
#       BOUNDS  cell -> {x1 y1 x2 y2} boundary in the GDS (gcg::qa::boundary)
#       ROWH    the row height (a cell as high as two rows has VGND at its
#               top edge too)
#       LAYERS  layer -> dict width space wrule srule (default: layers)
#       -> dict findings {dict ...} pairs N classes {...}
#   gcg::abut::layers -> nwell, nsdm, psdm with the kit's limits from the
#       rule file: nwell.1 width / nwell.2a space and notch, nsd.1/psd.1
#       width, nsd.2/psd.2 space
#
# What is placed.  Two cells side by side in a row (their common edge, the
# "line"), each unflipped (N) or flipped (FN); and two rows sharing a rail:
# a cell of row 0 (N) under a cell of the flipped row above (FS) sharing
# VPWR, and over a cell of the flipped row below sharing VGND (a cell two
# rows high has VGND at its top edge too: its top strip goes with the
# VGND strips).  Side by side, two cells of different heights are compared
# up to the lower one's top edge (above it lies another row's cell).  A rule
# that measures at most L only sees geometry within L of the line, so each
# side of a cell is reduced to its profile, layer by layer: its shapes of
# the layer within 2 L of that edge, L the layer's largest limit (a
# neighbour's shapes may reach past its edge; the cell's whole width when
# it is narrower: beyond it lie other cells, and a run that reaches there
# is not measured).  Cells with
# equal profiles behave alike, so the covering set is:
#   side by side  every right profile (of N, or a left one mirrored: FN)
#                 against every left profile: the same result as every
#                 cell beside every other, flipped and unflipped
#   rows          a rail profile is uniform when, across the cell's width,
#                 every slab along the rail is wholly drawn or empty (bands).
#                 Uniform profiles: every band set against every band set.
#                 A cell whose profile is not uniform: against itself
#                 flipped over it (aligned), against every band set, and
#                 against every other non-uniform profile aligned at their
#                 left edges and at their right edges (a stated sample, not
#                 every offset).
#
# Measures (in the frame of a pair: u across the line, the line at u = 0;
# v along it), on the merged shapes of both cells:
#   width  a run of drawn layer across the line (touching it) narrower
#          than the width limit, both ends closed (not at the window edge)
#   space  a run of empty space between drawn shapes, along u or along v,
#          narrower than the space limit, that no single cell bounds on
#          both sides (a gap or notch the abutment makes)
#   corner two shapes of different cells apart in u and in v with nothing
#          between them, closer than the space limit (Euclidean)
# The width and space of a cell on its own are the kit DRC's business
# (signoff), not this check's.
#
# Findings:
#   GCG-QA-121 width    GCG-QA-122 space (run)    GCG-QA-123 space (corner)
namespace eval gcg::abut {
    variable eps 0.0005
}

proc gcg::abut::layers {} {
    return [dict create \
        nwell [dict create width [gcg::drc nwell_width] space [gcg::drc nwell_space] wrule nwell.1 srule nwell.2a] \
        nsdm  [dict create width [gcg::drc implant_width] space [gcg::drc implant_space] wrule nsd.1 srule nsd.2] \
        psdm  [dict create width [gcg::drc implant_width] space [gcg::drc implant_space] wrule psd.1 srule psd.2]]
}

# ---------------------------------------------------------------------------
# Runs.  A rectangle of a pair is {owner a1 b1 a2 b2}: a the direction of
# the runs, b the direction of the slabs.
# ---------------------------------------------------------------------------

# slabs RECTS LO HI -> {b1 b2 intervals} per slab along b, intervals the
# merged {a1 a2 owners} of the rectangles clipped to a in [LO, HI]
proc gcg::abut::slabs {rects lo hi} {
    variable eps
    set bs {}
    set rs {}
    foreach r $rects {
        lassign $r o a1 b1 a2 b2
        if {$a1 < $lo} { set a1 $lo }
        if {$a2 > $hi} { set a2 $hi }
        if {$a2 - $a1 < $eps || $b2 - $b1 < $eps} continue
        lappend rs [list $a1 $a2 $b1 $b2 $o]
        lappend bs $b1 $b2
    }
    set rs [lsort -real -index 0 $rs]
    set bs [lsort -real -unique $bs]
    set out {}
    for {set i 0} {$i < [llength $bs] - 1} {incr i} {
        set ba [lindex $bs $i]
        set bb [lindex $bs $i+1]
        if {$bb - $ba < $eps} continue
        set bm [expr {($ba + $bb) / 2.0}]
        set merged {}
        foreach r $rs {
            lassign $r a1 a2 b1 b2 o
            if {$b1 > $bm || $b2 < $bm} continue
            if {[llength $merged] && $a1 <= [lindex $merged end 1] + $eps} {
                lassign [lindex $merged end] c1 c2 os
                if {$o ni $os} { lappend os $o }
                lset merged end [list $c1 [expr {max($c2, $a2)}] $os]
            } else {
                lappend merged [list $a1 $a2 [list $o]]
            }
        }
        lappend out [list $ba $bb $merged]
    }
    return $out
}

# scan SLABS LO HI LIM LINE -> violations {kind measured a1 a2 b1 b2}
# kind width: a merged run touching the line (when LINE is a number),
# closed on both sides, narrower than the width limit; kind space: an
# empty run between two runs that share no owner, narrower than the space
# limit.  Equal violations of neighbouring slabs are merged.
proc gcg::abut::scan {slabs lo hi lim line} {
    variable eps
    set wmin [dict get $lim width]
    set smin [dict get $lim space]
    set found [dict create]
    foreach s $slabs {
        lassign $s b1 b2 ivs
        set prev ""
        foreach iv $ivs {
            lassign $iv a1 a2 os
            if {$line ne "" && $a1 <= $line + $eps && $a2 >= $line - $eps
                && $a1 > $lo + $eps && $a2 < $hi - $eps && $a2 - $a1 < $wmin - $eps} {
                dict lappend found [list width $a1 $a2] [list $b1 $b2]
            }
            if {$prev ne ""} {
                lassign $prev p1 p2 pos
                set common 0
                foreach o $os { if {$o in $pos} { set common 1 } }
                if {!$common && $a1 - $p2 < $smin - $eps} {
                    dict lappend found [list space $p2 $a1] [list $b1 $b2]
                }
            }
            set prev $iv
        }
    }
    set out {}
    dict for {k bs} $found {
        lassign $k kind a1 a2
        # neighbouring slabs of one violation: one entry per contiguous span
        set span ""
        foreach b [lsort -real -index 0 $bs] {
            lassign $b b1 b2
            if {$span ne "" && $b1 <= [lindex $span 1] + $eps} {
                lset span 1 $b2
                continue
            }
            if {$span ne ""} { lappend out [list $kind [expr {$a2 - $a1}] $a1 $a2 {*}$span] }
            set span [list $b1 $b2]
        }
        lappend out [list $kind [expr {$a2 - $a1}] $a1 $a2 {*}$span]
    }
    return $out
}

# convex RECTS P SU SV -- is P a corner of the merged rectangles facing
# (SU, SV): the three points just outside it that way are not drawn
proc gcg::abut::convex {rects p su sv} {
    variable eps
    lassign $p x y
    set e [expr {2.0 * $eps}]
    foreach {dx dy} [list $su $sv $su [expr {-$sv}] [expr {-$su}] $sv] {
        set qx [expr {$x + $dx * $e}]
        set qy [expr {$y + $dy * $e}]
        foreach r $rects {
            lassign $r - a1 b1 a2 b2
            if {$qx > $a1 && $qx < $a2 && $qy > $b1 && $qy < $b2} { return 0 }
        }
    }
    return 1
}

# corners RECTS LIM -> {corner d u1 u2 v1 v2} of rectangles of two owners
# apart in both directions, nothing between them, closer than the space
# limit (rects {owner u1 v1 u2 v2})
proc gcg::abut::corners {rects lim} {
    variable eps
    set smin [dict get $lim space]
    set out {}
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] oa a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] ob c1 d1 c2 d2
            if {$oa eq $ob} continue
            set du [expr {max($c1 - $a2, $a1 - $c2)}]
            set dv [expr {max($d1 - $b2, $b1 - $d2)}]
            if {$du <= $eps || $dv <= $eps} continue
            set d [expr {hypot($du, $dv)}]
            if {$d >= $smin - $eps} continue
            # the facing corners must be corners of the merged shapes: just
            # outside each, beside and beyond it, nothing drawn (else an
            # edge goes on there and the runs measure it)
            set su [expr {$c1 >= $a2 ? 1 : -1}]
            set sv [expr {$d1 >= $b2 ? 1 : -1}]
            set pa [list [expr {$su > 0 ? $a2 : $a1}] [expr {$sv > 0 ? $b2 : $b1}]]
            set pb [list [expr {$su > 0 ? $c1 : $c2}] [expr {$sv > 0 ? $d1 : $d2}]]
            if {![convex $rects $pa $su $sv] || ![convex $rects $pb [expr {-$su}] [expr {-$sv}]]} continue
            # the gap between the facing corners
            set g1 [expr {$c1 >= $a2 ? $a2 : $c2}]
            set g2 [expr {$c1 >= $a2 ? $c1 : $a1}]
            set h1 [expr {$d1 >= $b2 ? $b2 : $d2}]
            set h2 [expr {$d1 >= $b2 ? $d1 : $b1}]
            set empty 1
            foreach r $rects {
                lassign $r - e1 f1 e2 f2
                if {min($e2, $g2) - max($e1, $g1) > $eps && min($f2, $h2) - max($f1, $h1) > $eps} {
                    set empty 0
                    break
                }
            }
            if {$empty} { lappend out [list corner $d $g1 $g2 $h1 $h2] }
        }
    }
    return $out
}

# pair RECTS ULO UHI VLO VHI LIM -> violations of one layer of a pair in
# its frame (rects {owner u1 v1 u2 v2}, the line at u = 0, the window
# [ULO, UHI] x [VLO, VHI])
proc gcg::abut::pair {rects ulo uhi vlo vhi lim} {
    set clipped {}
    foreach r $rects {
        lassign $r o u1 v1 u2 v2
        set u1 [expr {max($u1, $ulo)}]
        set u2 [expr {min($u2, $uhi)}]
        set v1 [expr {max($v1, $vlo)}]
        set v2 [expr {min($v2, $vhi)}]
        if {$u2 > $u1 && $v2 > $v1} { lappend clipped [list $o $u1 $v1 $u2 $v2] }
    }
    # across the line: runs along u in slabs of v
    set out [scan [slabs $clipped $ulo $uhi] $ulo $uhi $lim 0.0]
    # along the line: runs along v in slabs of u (spaces only)
    set swapped [lmap r $clipped { lassign $r o u1 v1 u2 v2; list $o $v1 $u1 $v2 $u2 }]
    foreach v [scan [slabs $swapped $vlo $vhi] $vlo $vhi $lim ""] {
        lassign $v kind d a1 a2 b1 b2
        # back to {kind d u1 u2 v1 v2}
        lappend out [list $kind $d $b1 $b2 $a1 $a2]
    }
    lappend out {*}[corners $clipped $lim]
    return $out
}

# ---------------------------------------------------------------------------
# Profiles.
# ---------------------------------------------------------------------------

# key of a rectangle list: rounded and sorted (equal geometry, equal key)
proc gcg::abut::key {rects} {
    return [lsort [lmap r $rects { lmap v $r {format %.4f $v} }]]
}

# the cells' shapes of each layer, relative to the lower-left corner of
# the boundary: cell -> dict w h layer {rects}
proc gcg::abut::geometry {gds cells bounds layers} {
    set out [dict create]
    foreach c $cells {
        lassign [dict get $bounds $c] bx1 by1 bx2 by2
        set g [dict create w [expr {$bx2 - $bx1}] h [expr {$by2 - $by1}]]
        foreach l [dict keys $layers] {
            dict set g $l [lmap r [gcg::gds::shapes $gds $c {*}[gcg::gdslayer $l] 1] {
                lassign $r x1 y1 x2 y2
                list [expr {$x1 - $bx1}] [expr {$y1 - $by1}] [expr {$x2 - $bx1}] [expr {$y2 - $by1}]
            }]
        }
        dict set out $c $g
    }
    return $out
}

# side profile of a cell: its shapes of a layer in the frame u (away from
# the edge into the cell is negative), v; reach = how far the cell goes
# from the edge within the window W
#   side R: u = x - w     side L: u = -x   (L is the left side seen from
#   outside, mirrored; so "L of FN" is the right side of the flipped cell)
proc gcg::abut::side {rects w side W} {
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$side eq "R"} {
            set u1 [expr {$x1 - $w}]
            set u2 [expr {$x2 - $w}]
        } else {
            set u1 [expr {-$x2}]
            set u2 [expr {-$x1}]
        }
        if {$u2 <= -$W || $u1 >= $W} continue
        lappend out [list [expr {max($u1, -$W)}] $y1 [expr {min($u2, $W)}] $y2]
    }
    return $out
}

# rail profile: shapes in the frame u (into the cell negative) and v = x
#   rail T: u = y - h     rail B: u = -y
# (the side profile of the cell turned over its diagonal)
proc gcg::abut::rail {rects h rail W} {
    set turned [lmap r $rects {lassign $r x1 y1 x2 y2; list $y1 $x1 $y2 $x2}]
    return [side $turned $h [expr {$rail eq "T" ? "R" : "L"}] $W]
}

# bands of a rail profile across the cell width [0, w]: {u1 u2} of the
# slabs that are wholly drawn, or "" when some slab is drawn in part
proc gcg::abut::bands {prof w} {
    variable eps
    set clipped [lmap r $prof {
        lassign $r u1 v1 u2 v2
        list x $v1 $u1 $v2 $u2
    }]
    set bands {}
    foreach s [slabs $clipped 0.0 $w] {
        lassign $s b1 b2 ivs
        if {[llength $ivs] == 0} continue
        if {[llength $ivs] == 1 && [lindex $ivs 0 0] <= $eps && [lindex $ivs 0 1] >= $w - $eps} {
            if {[llength $bands] && abs([lindex $bands end 1] - $b1) < $eps} {
                lset bands end 1 $b2
            } else {
                lappend bands [list $b1 $b2]
            }
            continue
        }
        return ""
    }
    if {$bands eq ""} { return {{}} }
    return [list $bands]
}

# ---------------------------------------------------------------------------
# The check.
# ---------------------------------------------------------------------------

proc gcg::abut::finding {code layer lim v names where} {
    lassign $v l kind d u1 u2 v1 v2
    set rule [dict get $lim [expr {$kind eq "width" ? "wrule" : "srule"}]]
    set limit [dict get $lim [expr {$kind eq "width" ? "width" : "space"}]]
    set code [dict get {width GCG-QA-121 space GCG-QA-122 corner GCG-QA-123} $kind]
    lassign $names first n
    return [dict create check abutment code $code cell $first rule "$rule ($layer $kind)" \
        where [format "%s: u %.3f..%.3f v %.3f..%.3f%s" $where $u1 $u2 $v1 $v2 \
                   [expr {$n > 1 ? " ([expr {$n - 1}] more pairs of the same profiles)" : ""}]] \
        measured [format %.3f $d] limit [format %.3f $limit]]
}

# a profile dict as a one-layer place: A and B rectangles of one layer
proc gcg::abut::place1 {ra rb lim ulo uhi vlo vhi} {
    set rects {}
    foreach r $ra {
        lassign $r u1 v1 u2 v2
        lappend rects [list A $u1 $v1 $u2 $v2]
    }
    foreach r $rb {
        lassign $r u1 v1 u2 v2
        lappend rects [list B [expr {-$u2}] $v1 [expr {-$u1}] $v2]
    }
    if {[llength $rects] == 0} { return {} }
    return [pair $rects $ulo $uhi $vlo $vhi $lim]
}

# add a member to a class of equal profiles (dict key -> dict ... cells)
proc gcg::abut::member {classesVar k init name} {
    upvar 1 $classesVar classes
    if {![dict exists $classes $k]} { dict set classes $k [dict merge $init [dict create cells {}]] }
    dict set classes $k cells [linsert [dict get $classes $k cells] end $name]
}

proc gcg::abut::check {gds cells bounds rowh {layers ""}} {
    variable eps
    if {$layers eq ""} { set layers [layers] }
    set eps $gcg::qa::eps
    set geo [geometry $gds $cells $bounds $layers]
    set findings {}
    set npairs 0
    # the rail strips, by the rail they lie on: the bottom edge of a cell
    # (placed N) is VGND, its top edge VPWR for an odd number of rows and
    # VGND for an even one (a double-height cell)
    set strips [dict create VPWR {} VGND {}]
    foreach c $cells {
        set g [dict get $geo $c]
        set rows [expr {max(1, round([dict get $g h] / $rowh))}]
        dict lappend strips VGND [list $c B]
        dict lappend strips [expr {$rows % 2 ? "VPWR" : "VGND"}] [list $c T]
    }
    # a band set as rectangles across [lo, hi]
    set bandrects {{bands lo hi} {
        lmap b $bands { lassign $b u1 u2; list $u1 $lo $u2 $hi }
    }}

    # each layer on its own: its window is twice its largest limit, so that
    # a run shorter than a limit is seen whole even where a neighbour's
    # shapes reach past its edge into the cell (the kit's wells do)
    dict for {l lim} $layers {
        set W [expr {2.0 * max([dict get $lim width], [dict get $lim space]) + 2 * $eps}]

        # --- side by side.  Right profiles: R of N, L of FN; left profiles
        # (seen from the line, mirrored into u <= 0): L of N, R of FN.
        set right [dict create]
        set left [dict create]
        foreach c $cells {
            set g [dict get $geo $c]
            set w [dict get $g w]
            set h [dict get $g h]
            set reach [expr {min($W, $w)}]
            foreach {sd orient var} {R N right L FN right L N left R FN left} {
                set p [side [dict get $g $l] $w $sd $reach]
                member $var [list $reach $h [key $p]] [dict create prof $p reach $reach h $h] "$c $orient"
            }
        }
        dict for {ka a} $right {
            dict for {kb b} $left {
                incr npairs
                set ha [dict get $a h]
                set hb [dict get $b h]
                set vhi [expr {abs($ha - $hb) < $eps ? 1e3 : min($ha, $hb)}]
                set vs [place1 [dict get $a prof] [dict get $b prof] $lim \
                            [expr {-[dict get $a reach]}] [dict get $b reach] -1e3 $vhi]
                if {[llength $vs] == 0} continue
                set ca [lindex [dict get $a cells] 0]
                set cb [lindex [dict get $b cells] 0]
                set n [expr {[llength [dict get $a cells]] * [llength [dict get $b cells]]}]
                foreach v $vs {
                    lappend findings [finding "" $l $lim [list $l {*}$v] \
                        [list "[lindex $ca 0] ([lindex $ca 1]) | [lindex $cb 0] ([lindex $cb 1])" $n] \
                        "side by side, u = x from the common edge, v = y"]
                }
            }
        }

        # --- rows sharing a rail
        foreach rname {VPWR VGND} {
            set uni [dict create]
            set nonuni [dict create]
            foreach cs [dict get $strips $rname] {
                lassign $cs c rail
                set g [dict get $geo $c]
                set h [dict get $g h]
                set w [dict get $g w]
                set reach [expr {min($W, $h)}]
                set p [rail [dict get $g $l] $h $rail $reach]
                set b [bands $p $w]
                set name [expr {$rail eq "T" ? $c : "$c (its bottom)"}]
                if {$b ne ""} {
                    member uni [list $reach [lindex $b 0]] [dict create bands [lindex $b 0] reach $reach] $name
                } else {
                    # equal profiles of equal width behave alike: one entry
                    member nonuni [list $w $reach [key $p]] [dict create prof $p reach $reach w $w] $name
                }
            }
            set where "rows sharing $rname, u = distance across the rail, v = x"
            set ukeys [dict keys $uni]
            foreach ka $ukeys {
                set a [dict get $uni $ka]
                foreach kb $ukeys {
                    set b [dict get $uni $kb]
                    incr npairs
                    set vs [place1 [apply $bandrects [dict get $a bands] -1.0 2.0] \
                                   [apply $bandrects [dict get $b bands] -1.0 2.0] $lim \
                                   [expr {-[dict get $a reach]}] [dict get $b reach] 0.0 1.0]
                    set n [expr {[llength [dict get $a cells]] * [llength [dict get $b cells]]}]
                    foreach v $vs {
                        lappend findings [finding "" $l $lim [list $l {*}$v] \
                            [list "[lindex [dict get $a cells] 0] (N) / [lindex [dict get $b cells] 0] (FS)" $n] $where]
                    }
                }
            }
            # a strip that is not uniform: against itself flipped over it
            # (aligned), every band set, and every other such strip aligned
            # left and aligned right
            dict for {ka a} $nonuni {
                set c [lindex [dict get $a cells] 0]
                set w [dict get $a w]
                set others [list [list $c [dict get $a prof] [dict get $a reach] 0.0 $w]]
                foreach kb $ukeys {
                    set b [dict get $uni $kb]
                    lappend others [list [lindex [dict get $b cells] 0] \
                        [apply $bandrects [dict get $b bands] [expr {-$W}] [expr {$w + $W}]] [dict get $b reach] 0.0 $w]
                }
                dict for {kb b} $nonuni {
                    if {$kb eq $ka} continue
                    set wb [dict get $b w]
                    foreach off [lsort -unique -real [list 0.0 [expr {$w - $wb}]]] {
                        set pb [lmap r [dict get $b prof] {
                            lassign $r u1 v1 u2 v2
                            list $u1 [expr {$v1 + $off}] $u2 [expr {$v2 + $off}]
                        }]
                        lappend others [list [lindex [dict get $b cells] 0] $pb [dict get $b reach] \
                            [expr {max(0.0, $off)}] [expr {min($w, $off + $wb)}]]
                    }
                }
                foreach o $others {
                    lassign $o cb pb rb vlo vhi
                    incr npairs
                    foreach v [place1 [dict get $a prof] $pb $lim [expr {-[dict get $a reach]}] $rb $vlo $vhi] {
                        lappend findings [finding "" $l $lim [list $l {*}$v] \
                            [list "$c (N) / $cb (FS)" [llength [dict get $a cells]]] $where]
                    }
                }
            }
        }
    }
    return [dict create findings $findings pairs $npairs]
}
