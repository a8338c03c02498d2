# route.tcl -- the in-cell router of the generator (plain Tcl, no Magic).
#
# The cell (generator/cell.tcl) hands over what is already drawn and what
# must be connected; the router wires it on a grid and returns rectangles.
#
#   gcg::route::run SPEC  -> dict {shapes {{layer x1 y1 x2 y2 net} ...}
#                                  polycons {{net col row} ...}
#                                  access {net {x y} ...} met1 0|1}
# SPEC keys:
#   xs        the grid's x positions (sorted); a node's column i is an
#             index into it
#   rows      the grid rows j (y = track_y j, the met1 tracks)
#   fixed     the drawn shapes {layer x1 y1 x2 y2 net}; layer li1, met1,
#             poly or diff (net "" for diffusion)
#   nets      dict net -> list of terminals; a terminal is
#               {contact NODES}  li1 already drawn over these nodes {i j}
#               {gate CANDS}     a gate column that needs a poly contact,
#                                at one of CANDS {i j POLY} (POLY: the poly
#                                to add with it, column piece and pad)
#   pins      the nets that need an access point (an li1 node on an odd
#             column: an li1 track crossing a met1 track)
#   met1_pins (optional, the negotiating router) the pins that may run on
#             met1 too (a cell of parts: a pin that also runs to another
#             part); the others stay on li1
#
# Spacing is checked on rectangles (Euclidean, as Magic's drc euclidean):
# shapes of two nets keep the layer's spacing; a narrower gap between two
# shapes of one net is a notch, which the router bridges after it has
# wired the net (and checks the bridge against the other nets).
# Errors: GCG-GEN-080 no route for a net in any order tried.

source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]

namespace eval gcg::route {
    variable eps 1e-6
    variable shapes {}      ;# {layer x1 y1 x2 y2 net}
    variable spec {}
    variable crowd {}       ;# gate net -> the li1 nodes near its contact places
    variable failed_at {}   ;# the last bridge that could not be drawn {layer rect}
}

# ---- geometry ---------------------------------------------------------------
proc gcg::route::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

# two rectangles of one net are joined: they overlap or share an edge
proc gcg::route::joined {a b} {
    variable eps
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox > -$eps && $oy > -$eps && ($ox > $eps || $oy > $eps)}]
}

proc gcg::route::space {layer} {
    switch -exact -- $layer {
        li1  { return [gcg::drc li_space] }
        met1 { return [gcg::drc m1_space] }
        poly { return [gcg::drc poly_space] }
        mcon { return [gcg::drc mcon_space] }
    }
    return -code error "GCG-GEN-081 router: no spacing rule for layer '$layer'"
}

# fits LAYER RECT NET -- the rectangle keeps its spacing to every shape
proc gcg::route::fits {layer rect net} {
    variable shapes
    variable eps
    set sp [space $layer]
    # a pin's access point reserves the router's mcon pad there (layer
    # resv, never drawn): the cell's met1 keeps m1.2 from it
    set also [expr {$layer eq "met1" ? "resv" : ""}]
    foreach s $shapes {
        if {[lindex $s 0] ne $layer && [lindex $s 0] ne $also} continue
        set r [lrange $s 1 4]
        set d [gap $rect $r]
        if {$d >= $sp - $eps} continue
        # one net: joined, or a notch the bridge step fills
        if {[lindex $s 5] eq $net} continue
        return 0
    }
    return 1
}

# cut_ok RECT -- an mcon at RECT keeps ct.2 from every other mcon, of
# whatever net (two cuts of one net may only coincide)
proc gcg::route::cut_ok {rect} {
    variable shapes
    variable eps
    set sp [space mcon]
    foreach s $shapes {
        if {[lindex $s 0] ne "mcon"} continue
        set r [lrange $s 1 4]
        if {[gap $rect $r] >= $sp - $eps} continue
        set same 1
        foreach a $rect b $r { if {abs($a - $b) > $eps} { set same 0 } }
        if {!$same} { return 0 }
    }
    return 1
}

# the mcon of a node
proc gcg::route::cut {i j} {
    lassign [xy $i $j] x y
    set c [expr {[gcg::drc mcon_size] / 2.0}]
    return [list [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]
}

proc gcg::route::add {layer rect net} {
    variable shapes
    lappend shapes [list $layer {*}$rect $net]
}

# ---- grid -------------------------------------------------------------------
proc gcg::route::xy {i j} {
    variable spec
    set y [expr {[gcg::track met1 offset] + $j * [gcg::track met1 pitch]}]
    return [list [lindex [dict get $spec xs] $i] $y]
}

# the li1 square of a node, the met1 pad of an mcon at a node
proc gcg::route::sq {i j} {
    lassign [xy $i $j] x y
    set h [expr {[gcg::drc li_width] / 2.0}]
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}
proc gcg::route::pad {i j} {
    lassign [xy $i $j] x y
    set c [expr {[gcg::drc mcon_size] / 2.0}]
    set ex [expr {$c + [gcg::drc m1_mcon_enc1]}]
    set ey [expr {$c + [gcg::drc m1_mcon_enc]}]
    return [list [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]]
}
proc gcg::route::bbox {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# ---- one connection: Dijkstra from the tree to a terminal ----------------------
# SOURCES dict key -> 1 (key "i j L", L l or m); TARGETS dict key -> cand;
# AVOID dict key -> extra cost (the places other nets' gates may need);
# returns the path as a list of keys, source first, or {} if none
proc gcg::route::search {net sources targets met1 {avoid {}}} {
    variable spec
    set w [gcg::rule wiring]
    set cost [dict create l,h [dict get $w cost_li1_h] l,v [dict get $w cost_li1_v] \
                  via [dict get $w cost_mcon] m,h [dict get $w cost_met1_h] m,v [dict get $w cost_met1_v]]
    set imin 0
    set imax [expr {[llength [dict get $spec xs]] - 1}]
    set rows [dict get $spec rows]
    set mrows [dict get $w met1_rows]
    set dist [dict create]
    set prev [dict create]
    set open {}
    dict for {k -} $sources {
        dict set dist $k 0
        lappend open [list 0 $k]
    }
    while {[llength $open] > 0} {
        set open [lsort -integer -index 0 $open]
        lassign [lindex $open 0] d k
        set open [lrange $open 1 end]
        if {$d > [dict get $dist $k]} continue
        if {[dict exists $targets $k]} {
            set path [list $k]
            while {[dict exists $prev $k]} {
                set k [dict get $prev $k]
                set path [linsert $path 0 $k]
            }
            return $path
        }
        lassign $k i j L
        set next {}
        if {$L eq "l"} {
            foreach di {-1 1} {
                set ni [expr {$i + $di}]
                if {$ni < $imin || $ni > $imax} continue
                lappend next [list "$ni $j l" [dict get $cost l,h] li1 [bbox [sq $i $j] [sq $ni $j]]]
            }
            foreach dj {-1 1} {
                set nj [expr {$j + $dj}]
                if {$nj ni $rows} continue
                lappend next [list "$i $nj l" [dict get $cost l,v] li1 [bbox [sq $i $j] [sq $i $nj]]]
            }
            if {$met1 && $j in $mrows} {
                lappend next [list "$i $j m" [dict get $cost via] met1 [pad $i $j]]
            }
        } else {
            foreach di {-1 1} {
                set ni [expr {$i + $di}]
                if {$ni < $imin || $ni > $imax} continue
                lappend next [list "$ni $j m" [dict get $cost m,h] met1 [bbox [pad $i $j] [pad $ni $j]]]
            }
            foreach dj {-1 1} {
                set nj [expr {$j + $dj}]
                if {$nj ni $mrows} continue
                lappend next [list "$i $nj m" [dict get $cost m,v] met1 [bbox [pad $i $j] [pad $i $nj]]]
            }
            lappend next [list "$i $j l" [dict get $cost via] li1 [sq $i $j]]
        }
        foreach n $next {
            lassign $n nk c layer rect
            set nd [expr {$d + $c}]
            if {[dict exists $avoid $nk]} { incr nd [dict get $avoid $nk] }
            if {[dict exists $dist $nk] && [dict get $dist $nk] <= $nd} continue
            if {![fits $layer $rect $net]} continue
            if {[lindex $nk 2] ne $L && ![cut_ok [cut $i $j]]} continue
            dict set dist $nk $nd
            dict set prev $nk $k
            lappend open [list $nd $nk]
        }
    }
    return {}
}

# commit a path: its wires and mcons become shapes of the net
proc gcg::route::commit {net path} {
    set c [expr {[gcg::drc mcon_size] / 2.0}]
    for {set n 1} {$n < [llength $path]} {incr n} {
        lassign [lindex $path $n-1] i1 j1 L1
        lassign [lindex $path $n] i2 j2 L2
        if {$L1 eq $L2} {
            if {$L1 eq "l"} {
                add li1 [bbox [sq $i1 $j1] [sq $i2 $j2]] $net
            } else {
                add met1 [bbox [pad $i1 $j1] [pad $i2 $j2]] $net
            }
        } else {
            lassign [xy $i1 $j1] x y
            add li1 [sq $i1 $j1] $net
            add met1 [pad $i1 $j1] $net
            add mcon [list [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]] $net
        }
    }
}

# a gate candidate {i j POLY} fits: its poly and its li1 pad keep their
# spacing, and its cut keeps licon.14 from every diffusion
proc gcg::route::cand_fits {net cand} {
    variable shapes
    lassign $cand i j poly
    foreach r [dict get $poly poly] {
        if {![fits poly $r $net]} { return 0 }
    }
    # a pad near poly of its own net: the gap between them must be filled
    # by the net's poly (its own column) or be poly.2 wide
    set sp [space poly]
    foreach r [dict get $poly poly] {
        foreach s $shapes {
            if {[lindex $s 0] ne "poly" || [lindex $s 5] ne $net} continue
            set q [lrange $s 1 4]
            if {[joined $r $q] || [gap $r $q] >= $sp - 1e-6} continue
            if {![covered [gap_region $r $q] $net poly [dict get $poly poly]]} { return 0 }
        }
    }
    if {![fits li1 [dict get $poly li1] $net]} { return 0 }
    foreach s $shapes {
        if {[lindex $s 0] ne "diff"} continue
        set r [lrange $s 1 4]
        if {[gap [dict get $poly cut] $r] < [gcg::drc licon_poly_diff] - 1e-6} { return 0 }
        # the pad (first); a half column's piece runs on its own gate
        if {[gap [lindex [dict get $poly poly] 0] $r] < [gcg::drc poly_diff_space] - 1e-6} { return 0 }
    }
    return 1
}

proc gcg::route::cand_commit {net cand} {
    lassign $cand i j poly
    foreach r [dict get $poly poly] { add poly $r $net }
    add li1 [dict get $poly li1] $net
    add licon [dict get $poly cut] $net
}

# gap_region A B -- the region between two rectangles: across the gap in
# x and y, or over their common span
proc gcg::route::gap_region {ra rb} {
    lassign $ra ax1 ay1 ax2 ay2
    lassign $rb bx1 by1 bx2 by2
    set br {}
    foreach {p1 p2 q1 q2} [list $ax1 $ax2 $bx1 $bx2 $ay1 $ay2 $by1 $by2] {
        if {$p2 < $q1} {
            lappend br $p2 $q1
        } elseif {$q2 < $p1} {
            lappend br $q2 $p1
        } else {
            lappend br [expr {max($p1, $q1)}] [expr {min($p2, $q2)}]
        }
    }
    return [list [lindex $br 0] [lindex $br 2] [lindex $br 1] [lindex $br 3]]
}

# bridge the notches between shapes of one net; 0 if a bridge would break
# the spacing to another net
proc gcg::route::bridge {net} {
    variable shapes
    foreach layer {li1 met1} {
        set sp [space $layer]
        for {set pass 0} {$pass < 200} {incr pass} {
            set mine {}
            foreach s $shapes {
                if {[lindex $s 0] eq $layer && [lindex $s 5] eq $net} { lappend mine [lrange $s 1 4] }
            }
            set found 0
            for {set a 0} {$a < [llength $mine] && !$found} {incr a} {
                for {set b [expr {$a + 1}]} {$b < [llength $mine] && !$found} {incr b} {
                    set ra [lindex $mine $a]
                    set rb [lindex $mine $b]
                    set d [gap $ra $rb]
                    if {$d >= $sp - 1e-6 || [joined $ra $rb]} continue
                    set br [gap_region $ra $rb]
                    # already filled by other shapes of the net: no notch
                    if {[covered $br $net $layer]} continue
                    set br [widen $br $layer]
                    if {![fits $layer $br $net]} {
                        variable failed_at [list $layer $br]
                        return 0
                    }
                    add $layer $br $net
                    set found 1
                }
            }
            if {!$found} break
        }
    }
    return 1
}

proc gcg::route::widen {r layer} {
    set w [expr {$layer eq "li1" ? [gcg::drc li_width] : [gcg::drc m1_width]}]
    lassign $r x1 y1 x2 y2
    if {$x2 - $x1 < $w} {
        set c [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$c - $w / 2.0}]; set x2 [expr {$c + $w / 2.0}]
    }
    if {$y2 - $y1 < $w} {
        set c [expr {($y1 + $y2) / 2.0}]
        set y1 [expr {$c - $w / 2.0}]; set y2 [expr {$c + $w / 2.0}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# an li1 node is an access point: on an li1 track, on a row (met1 track),
# and an mcon's met1 pad there keeps m1.2 from the cell's met1 of other
# nets (rails included)
proc gcg::route::access_ok {net i j} {
    lassign [xy $i $j] x
    set k [expr {($x - [gcg::track li1 offset]) / [gcg::track li1 pitch]}]
    if {abs($k - round($k)) > 1e-6} { return 0 }
    return [fits met1 [pad $i $j] $net]
}

# ---- one net ------------------------------------------------------------------
# returns "" when routed, else the reason
proc gcg::route::net {net terms ispin met1 {avoid {}}} {
    variable spec
    set tree [dict create]     ;# keys "i j l" of the net's nodes
    set todo $terms
    # the first terminal seeds the tree: a contact's nodes, or a gate
    # candidate chosen by the first search
    set pending {}
    foreach t $todo {
        if {[lindex $t 0] eq "contact"} {
            foreach n [lindex $t 1] { dict set tree "[lindex $n 0] [lindex $n 1] l" 1 }
            break
        }
    }
    if {[dict size $tree] > 0} {
        set first [lsearch -exact $todo $t]
        set todo [lreplace $todo $first $first]
    }
    while {[llength $todo] > 0 || [dict size $tree] == 0} {
        if {[dict size $tree] == 0} {
            # gates only: seed with the candidates of the first gate
            set t [lindex $todo 0]
            set todo [lrange $todo 1 end]
            set seeds [dict create]
            foreach c [lindex $t 1] {
                lassign $c i j
                if {![dict exists $seeds "$i $j l"] && [cand_fits $net $c] && [fits li1 [sq $i $j] $net]} {
                    dict set seeds "$i $j l" $c
                }
            }
            if {[dict size $seeds] == 0} { return "no free poly contact for gate $net" }
            if {[llength $todo] == 0} {
                # one gate: the middle free candidate
                set keys [dict keys $seeds]
                set k [lindex $keys [expr {[llength $keys] / 2}]]
                cand_commit $net [dict get $seeds $k]
                dict set tree $k 1
                break
            }
            # join the first gate to the nearest other terminal
            set src $seeds
        } else {
            set src $tree
        }
        # targets: the nodes of every terminal still to join
        set targets [dict create]
        foreach t $todo {
            if {[lindex $t 0] eq "contact"} {
                foreach n [lindex $t 1] { dict set targets "[lindex $n 0] [lindex $n 1] l" [list contact $t] }
            } else {
                foreach c [lindex $t 1] {
                    if {![dict exists $targets "[lindex $c 0] [lindex $c 1] l"] && [cand_fits $net $c]} {
                        dict set targets "[lindex $c 0] [lindex $c 1] l" [list gate $t $c]
                    }
                }
            }
        }
        if {[dict size $targets] == 0} { return "no free poly contact for gate $net" }
        set path [search $net $src $targets $met1 $avoid]
        if {$path eq {}} { return "no path for net $net" }
        # a gate seed used as the source is committed now
        set s0 [lindex $path 0]
        if {[dict size $tree] == 0} {
            cand_commit $net [dict get $src $s0]
        }
        set hit [dict get $targets [lindex $path end]]
        set t [lindex $hit 1]
        if {[lindex $hit 0] eq "gate"} {
            cand_commit $net [lindex $hit 2]
        } else {
            foreach n [lindex $t 1] { dict set tree "[lindex $n 0] [lindex $n 1] l" 1 }
        }
        set ti [lsearch -exact $todo $t]
        set todo [lreplace $todo $ti $ti]
        commit $net $path
        foreach k $path { dict set tree $k 1 }
    }
    if {![bridge $net]} { return "notch of net $net cannot be bridged" }
    if {$ispin} {
        set have 0
        dict for {k -} $tree {
            lassign $k i j L
            if {$L eq "l" && [access_ok $net $i $j]} { set have 1; break }
        }
        if {!$have} {
            set targets [dict create]
            for {set i 0} {$i < [llength [dict get $spec xs]]} {incr i} {
                foreach j [dict get $spec rows] {
                    if {[access_ok $net $i $j] && [fits li1 [sq $i $j] $net]} {
                        dict set targets "$i $j l" 1
                    }
                }
            }
            set path [search $net $tree $targets $met1 $avoid]
            if {$path eq {}} { return "no access point for pin $net" }
            commit $net $path
            foreach k $path { dict set tree $k 1 }
            if {![bridge $net]} { return "notch of net $net cannot be bridged" }
        }
        set a [access $net]
        if {$a eq {}} { return "no access point for pin $net" }
        lassign $a x y
        set c [expr {[gcg::drc mcon_size] / 2.0}]
        set ex [expr {$c + [gcg::drc m1_mcon_enc1]}]
        add resv [list [expr {$x - $ex}] [expr {$y - $ex}] [expr {$x + $ex}] [expr {$y + $ex}]] $net
    }
    return ""
}

# the access point of a pin: its li1 nodes on odd columns, the one nearest
# the middle row first
proc gcg::route::access {net} {
    variable shapes
    variable spec
    set best {}
    set rows [dict get $spec rows]
    set mid [lindex $rows [expr {[llength $rows] / 2}]]
    for {set i 0} {$i < [llength [dict get $spec xs]]} {incr i} {
        foreach j $rows {
            if {![access_ok $net $i $j]} continue
            # inside the net's li1
            set s [sq $i $j]
            set in 0
            foreach sh $shapes {
                if {[lindex $sh 0] ne "li1" || [lindex $sh 5] ne $net} continue
                lassign [lrange $sh 1 4] a b c d
                lassign $s x1 y1 x2 y2
                if {$a <= $x1 + 1e-6 && $b <= $y1 + 1e-6 && $c >= $x2 - 1e-6 && $d >= $y2 - 1e-6} { set in 1; break }
            }
            if {!$in} continue
            set score [expr {abs($j - $mid)}]
            if {$best eq {} || $score < [lindex $best 0]} { set best [list $score [xy $i $j]] }
        }
    }
    return [lindex $best 1]
}

# avoid NETS NET DONE -- extra path cost on the li1 nodes that would crowd
# a poly contact place of a gate of a net not wired yet (a node whose
# square comes within li.3 of the contact's li1 pad), so that a wire
# leaves them room
proc gcg::route::avoid {nets net done} {
    variable crowd
    set pen [gcg::rule wiring cost_gate_room]
    set out [dict create]
    dict for {n terms} $nets {
        if {$n eq $net || $n in $done} continue
        if {![dict exists $crowd $n]} { dict set crowd $n [crowding $terms] }
        foreach k [dict get $crowd $n] { dict set out $k $pen }
    }
    return $out
}

# crowding TERMS -- the li1 nodes within li.3 of a poly contact place of
# the gate terminals among TERMS
proc gcg::route::crowding {terms} {
    variable spec
    set sp [space li1]
    set xs [dict get $spec xs]
    set h [expr {[gcg::drc li_width] / 2.0}]
    set out [dict create]
    foreach t $terms {
        if {[lindex $t 0] ne "gate"} continue
        foreach c [lindex $t 1] {
            lassign $c ci j poly
            lassign [dict get $poly li1] x1 y1 x2 y2
            foreach dj {-1 0 1} {
                set jj [expr {$j + $dj}]
                for {set i 0} {$i < [llength $xs]} {incr i} {
                    set x [lindex $xs $i]
                    if {$x + $h < $x1 - $sp || $x - $h > $x2 + $sp} continue
                    if {[gap [sq $i $jj] [list $x1 $y1 $x2 $y2]] < $sp - 1e-6} { dict set out "$i $jj l" 1 }
                }
            }
        }
    }
    return [dict keys $out]
}

# covered R NET LAYER ?MORE? -- sample points of R all lie in shapes of
# the net (or in the rectangles MORE)
proc gcg::route::covered {r net layer {more {}}} {
    variable shapes
    set all $shapes
    foreach m $more { lappend all [list $layer {*}$m $net] }
    lassign $r x1 y1 x2 y2
    foreach fx {0.01 0.5 0.99} {
        foreach fy {0.01 0.5 0.99} {
            set x [expr {$x1 + $fx * ($x2 - $x1)}]
            set y [expr {$y1 + $fy * ($y2 - $y1)}]
            set in 0
            foreach s $all {
                if {[lindex $s 0] ne $layer || [lindex $s 5] ne $net} continue
                lassign [lrange $s 1 4] a b c d
                if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

# untried ORDER TRIED -- the first rotation of ORDER, or of a swap of two of
# its nets, not tried yet ({} when there is none)
proc gcg::route::untried {order tried} {
    set n [llength $order]
    for {set a 0} {$a < $n} {incr a} {
        for {set b $a} {$b < $n} {incr b} {
            set o $order
            if {$b > $a} {
                set o [lreplace $o $a $a [lindex $order $b]]
                set o [lreplace $o $b $b [lindex $order $a]]
            }
            for {set r 0} {$r < $n} {incr r} {
                set rot [concat [lrange $o $r end] [lrange $o 0 [expr {$r - 1}]]]
                if {![dict exists $tried $rot]} { return $rot }
            }
        }
    }
    return {}
}

# ---- the whole cell -------------------------------------------------------------
proc gcg::route::order {nets} {
    # more terminals first, then the wider span
    set rank {}
    dict for {n terms} $nets {
        lappend rank [list $n [llength $terms]]
    }
    return [lmap r [lsort -integer -decreasing -index 1 $rank] {lindex $r 0}]
}

proc gcg::route::run {routespec} {
    variable shapes
    variable spec
    variable crowd
    set spec $routespec
    set crowd [dict create]
    set nets [dict get $spec nets]
    set pins [dict get $spec pins]
    set tries [gcg::rule wiring tries]
    set why {}
    foreach met1 {0 1} {
        set order [order $nets]
        set tried [dict create]
        for {set t 0} {$t < $tries} {incr t} {
            set shapes [dict get $spec fixed]
            set failed ""
            set done {}
            foreach n $order {
                set r [net $n [dict get $nets $n] [expr {$n in $pins}] $met1 [avoid $nets $n $done]]
                lappend done $n
                if {$r ne ""} { set failed $n; set why $r; break }
            }
            if {$failed eq ""} {
                # a later net's met1 may have covered a pin's access point
                set acc [dict create]
                foreach p $pins {
                    set a [access $p]
                    if {$a eq {}} { set failed $p; set why "pin $p has no access point"; break }
                    dict set acc $p $a
                }
            }
            if {$failed eq ""} {
                set out {}
                foreach s $shapes {
                    if {$s ni [dict get $spec fixed] && [lindex $s 0] ne "resv"} { lappend out $s }
                }
                return [dict create shapes $out access $acc met1 $met1]
            }
            # try again with the net that failed first, or else the next
            # order not tried yet
            dict set tried $order 1
            set k [lsearch -exact $order $failed]
            set order [linsert [lreplace $order $k $k] 0 $failed]
            if {[dict exists $tried $order]} {
                set order [untried $order $tried]
                if {$order eq {}} break
            }
        }
    }
    return -code error "GCG-GEN-080 router: no route in $tries net orders, with or without met1 ($why)"
}
