# negotiate.tcl -- the generator's second router: negotiated congestion
# (PathFinder, McMurchie and Ebeling, FPGA 1995) on the grid of route.tcl.
#
#   gcg::route::negotiate SPEC  -> the same dict as gcg::route::run
#
# route.tcl wires one net after another and tries other net orders when a
# net finds no room; a cell as dense as a flip-flop (four split poly
# columns, twelve nets on a few li1 tracks) has no such order.  Here every
# net is routed in every round, and may take room another net holds at a
# price: each grid step, via, poly contact place and pin access point is a
# resource; two resources conflict when their shapes of two nets would
# break the layer's spacing (the same Euclidean test as route.tcl's fits,
# computed once).  A resource costs its base cost (the wiring table of
# rules/sky130_gcg.tcl), plus its history (raised in every round it was
# in conflict), times one plus the present factor per conflicting use by
# another net; the present factor grows each round.  A round without a
# conflict is drawn with route.tcl's own shapes, notch bridges and access
# points, and every shape is checked once more against every other: what
# fails there raises the history of the net's resources and the rounds go
# on.  Shapes of fixed geometry (contacts, rails, gate poly, diffusion) of
# another net are never entered.
#
# The numbers (rounds, factors) are in the wiring table of the rule file.
# Errors: GCG-GEN-082 no conflict-free, drawable routing within the rounds.

namespace eval gcg::route::nc {
    variable res   ;# array: resource id -> list of {layer x1 y1 x2 y2}
    variable conf  ;# array: resource id -> conflicting resource ids
    variable block ;# array: resource id -> nets of fixed shapes it breaks
    variable hist  ;# array: resource id -> history cost
    variable base  ;# array: resource id -> base cost
    variable tot   ;# array: resource id -> uses of conflicting resources
    variable pn    ;# array: "id,net" -> of those, by the net
    variable adj   ;# array: node -> list of {node resource}
    variable cands ;# array: "net,t" -> list of {node resource cand}
}

# layers whose shapes of two nets keep a spacing, and that spacing
proc gcg::route::nc::interacts {la lb} {
    set pair [lsort [list $la $lb]]
    switch -exact -- [join $pair ,] {
        li1,li1   { return [gcg::drc li_space] }
        met1,met1 - met1,resv - resv,resv { return [gcg::drc m1_space] }
        poly,poly { return [gcg::drc poly_space] }
    }
    return ""
}

proc gcg::route::nc::clash {ra rb} {
    foreach a $ra {
        foreach b $rb {
            set sp [interacts [lindex $a 0] [lindex $b 0]]
            if {$sp eq ""} continue
            if {[gcg::route::gap [lrange $a 1 4] [lrange $b 1 4]] < $sp - 1e-6} { return 1 }
        }
    }
    return 0
}

# bins of 0.5 um a rectangle (grown by the largest spacing) touches
proc gcg::route::nc::bins {rects} {
    set g 0.5
    set m 0.25
    set out {}
    foreach r $rects {
        lassign $r - x1 y1 x2 y2
        for {set bx [expr {int(floor(($x1 - $m) / $g))}]} {$bx <= int(floor(($x2 + $m) / $g))} {incr bx} {
            for {set by [expr {int(floor(($y1 - $m) / $g))}]} {$by <= int(floor(($y2 + $m) / $g))} {incr by} {
                lappend out "$bx,$by"
            }
        }
    }
    return [lsort -unique $out]
}

# ---- the resources and the graph -------------------------------------------------
# Step ID LAYER RECT COST A B -- a grid step between nodes A and B: its
# shape, its base cost, and the way both ways
proc gcg::route::nc::Step {id layer rect cost a b} {
    variable res; variable base; variable adj
    set res($id) [list [list $layer {*}$rect]]
    set base($id) $cost
    lappend adj($a) [list $b $id]
    lappend adj($b) [list $a $id]
}

proc gcg::route::nc::build {rspec} {
    variable res; variable conf; variable block; variable hist; variable base
    variable tot; variable pn; variable adj; variable cands
    foreach v {res conf block hist base tot pn adj cands} { array unset $v }
    set w [gcg::rule wiring]
    set nx [llength [dict get $rspec xs]]
    set rows [dict get $rspec rows]
    set mrows [dict get $w met1_rows]
    set c [expr {[gcg::drc mcon_size] / 2.0}]
    # grid steps, vias and nodes
    for {set i 0} {$i < $nx} {incr i} {
        foreach j $rows {
            set res(n,$i,$j) [list [list li1 {*}[gcg::route::sq $i $j]]]
            set base(n,$i,$j) 0
            lappend adj($i,$j,l)
            set i2 [expr {$i + 1}]
            if {$i2 < $nx} {
                Step lh,$i,$j li1 [gcg::route::bbox [gcg::route::sq $i $j] [gcg::route::sq $i2 $j]] \
                    [dict get $w cost_li1_h] $i,$j,l $i2,$j,l
            }
            set j2 [expr {$j + 1}]
            if {$j2 in $rows} {
                Step lv,$i,$j li1 [gcg::route::bbox [gcg::route::sq $i $j] [gcg::route::sq $i $j2]] \
                    [dict get $w cost_li1_v] $i,$j,l $i,$j2,l
            }
            if {$j ni $mrows} continue
            lassign [gcg::route::xy $i $j] x y
            set id v,$i,$j
            set res($id) [list [list li1 {*}[gcg::route::sq $i $j]] [list met1 {*}[gcg::route::pad $i $j]] \
                              [list mcon [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]]
            set base($id) [dict get $w cost_mcon]
            lappend adj($i,$j,l) [list $i,$j,m $id]
            lappend adj($i,$j,m) [list $i,$j,l $id]
            if {$i2 < $nx} {
                Step mh,$i,$j met1 [gcg::route::bbox [gcg::route::pad $i $j] [gcg::route::pad $i2 $j]] \
                    [dict get $w cost_met1_h] $i,$j,m $i2,$j,m
            }
            if {$j2 in $mrows} {
                Step mv,$i,$j met1 [gcg::route::bbox [gcg::route::pad $i $j] [gcg::route::pad $i $j2]] \
                    [dict get $w cost_met1_v] $i,$j,m $i,$j2,m
            }
        }
    }
    # the terminals' places: a gate's poly contacts (checked against the
    # fixed shapes as route.tcl does) and a pin's access points
    set gcg::route::shapes [dict get $rspec fixed]
    set pins [dict get $rspec pins]
    dict for {net terms} [dict get $rspec nets] {
        set t 0
        foreach term $terms {
            if {[lindex $term 0] eq "gate"} {
                set k 0
                foreach cand [lindex $term 1] {
                    lassign $cand i j poly
                    if {[gcg::route::cand_fits $net $cand] && [gcg::route::fits li1 [gcg::route::sq $i $j] $net]} {
                        set id g,$net,$t,$k
                        set res($id) [list {*}[lmap r [dict get $poly poly] {list poly {*}$r}] \
                                          [list li1 {*}[dict get $poly li1]]]
                        set base($id) 0
                        set block($id) {}
                        lappend cands($net,$t) [list $i,$j,l $id $cand]
                    }
                    incr k
                }
            }
            incr t
        }
        if {$net in $pins} {
            for {set i 0} {$i < $nx} {incr i} {
                foreach j $rows {
                    if {![gcg::route::access_ok $net $i $j] || ![gcg::route::fits li1 [gcg::route::sq $i $j] $net]} continue
                    lassign [gcg::route::xy $i $j] x y
                    set e [expr {$c + [gcg::drc m1_mcon_enc1]}]
                    set id a,$net,$i,$j
                    set res($id) [list [list resv [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]]]
                    set base($id) 0
                    set block($id) {}
                    lappend cands($net,access) [list $i,$j,l $id {}]
                }
            }
        }
    }
    # the nets of fixed shapes each grid resource would break
    set fbin [dict create]
    foreach s [dict get $rspec fixed] {
        foreach b [bins [list $s]] { dict lappend fbin $b $s }
    }
    foreach id [array names res] {
        if {[info exists block($id)]} continue
        set nets {}
        set near {}
        foreach b [bins $res($id)] {
            if {[dict exists $fbin $b]} { lappend near {*}[dict get $fbin $b] }
        }
        foreach s [lsort -unique $near] {
            if {[lindex $s 5] in $nets} continue
            if {[clash $res($id) [list [lrange $s 0 4]]]} { lappend nets [lindex $s 5] }
        }
        set block($id) $nets
    }
    # conflicting pairs, through the bins
    set rbin [dict create]
    foreach id [array names res] {
        set conf($id) [list $id]
        set hist($id) 0.0
        set tot($id) 0
        foreach b [bins $res($id)] { dict lappend rbin $b $id }
    }
    set seen [dict create]
    dict for {b ids} $rbin {
        set n [llength $ids]
        for {set a 0} {$a < $n} {incr a} {
            set ia [lindex $ids $a]
            for {set k [expr {$a + 1}]} {$k < $n} {incr k} {
                set ib [lindex $ids $k]
                if {[dict exists $seen $ia|$ib]} continue
                dict set seen $ia|$ib 1
                dict set seen $ib|$ia 1
                if {[clash $res($ia) $res($ib)]} {
                    lappend conf($ia) $ib
                    lappend conf($ib) $ia
                }
            }
        }
    }
}

# a resource is open to NET: no fixed shape of another net breaks it
proc gcg::route::nc::open {id net} {
    variable block
    foreach n $block($id) {
        if {$n ne $net} { return 0 }
    }
    return 1
}

# cost ID NET PRES -- the price of a resource to NET; PRES "hard" (the
# repair step) makes a resource another net uses unusable (1e300)
proc gcg::route::nc::cost {id net pres} {
    variable hist; variable base; variable tot; variable pn
    set other $tot($id)
    if {[info exists pn($id,$net)]} { set other [expr {$other - $pn($id,$net)}] }
    if {$pres eq "hard"} {
        return [expr {$other > 0 ? 1e300 : $base($id) + $hist($id)}]
    }
    return [expr {($base($id) + $hist($id) + 1.0) * (1.0 + $pres * $other) - 1.0}]
}

# perms LIST -- every order of a short list (at most four), else its
# rotations
proc gcg::route::nc::perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    if {[llength $l] > 4} {
        return [lmap k [lsearch -all $l *] {concat [lrange $l $k end] [lrange $l 0 [expr {$k - 1}]]}]
    }
    set out {}
    foreach x $l {
        foreach p [perms [lsearch -all -inline -not -exact $l $x]] { lappend out [list $x {*}$p] }
    }
    return $out
}

# repair NETS ROUTES SPEC MET1 -- the nets left in conflict, ripped up and
# wired again one after another, each kept off what the others hold, in
# every order of them; the routes when one order wires them all, else {}
proc gcg::route::nc::repair {bad routes rspec met1} {
    set nets [dict get $rspec nets]
    set pins [dict get $rspec pins]
    foreach order [perms $bad] {
        foreach n $bad { use $n [lindex [dict get $routes $n] 0] -1 }
        set new $routes
        set done {}
        foreach n $order {
            if {[catch {net $n [dict get $nets $n] [expr {$n in $pins}] [expr {$met1 && $n ni $pins}] hard} r opt]} {
                if {[dict get $opt -errorcode] ne {GCG NOROUTE}} { return -options $opt $r }
                break
            }
            dict set new $n $r
            use $n [lindex $r 0] 1
            lappend done $n
        }
        if {[llength $done] == [llength $bad]} { return $new }
        # this order failed: the old wires back
        foreach n $done { use $n [lindex [dict get $new $n] 0] -1 }
        foreach n $bad { use $n [lindex [dict get $routes $n] 0] 1 }
    }
    return {}
}

# use NET IDS DIR -- add (DIR 1) or remove (-1) the net's use of resources
proc gcg::route::nc::use {net ids dir} {
    variable conf; variable tot; variable pn
    foreach id $ids {
        foreach o $conf($id) {
            incr tot($o) $dir
            if {![info exists pn($o,$net)]} { set pn($o,$net) 0 }
            incr pn($o,$net) $dir
        }
    }
}

# ---- one connection: Dijkstra on a binary heap ----------------------------------
proc gcg::route::nc::push {hv item} {
    upvar 1 $hv h
    lappend h $item
    set i [expr {[llength $h] - 1}]
    while {$i > 0} {
        set p [expr {($i - 1) / 2}]
        if {[lindex $h $p 0] <= [lindex $h $i 0]} break
        set t [lindex $h $p]
        lset h $p [lindex $h $i]
        lset h $i $t
        set i $p
    }
}
proc gcg::route::nc::pop {hv} {
    upvar 1 $hv h
    set top [lindex $h 0]
    set last [lindex $h end]
    set h [lreplace $h end end]
    set n [llength $h]
    if {$n == 0} { return $top }
    lset h 0 $last
    set i 0
    while {1} {
        set l [expr {2 * $i + 1}]
        set r [expr {$l + 1}]
        set m $i
        if {$l < $n && [lindex $h $l 0] < [lindex $h $m 0]} { set m $l }
        if {$r < $n && [lindex $h $r 0] < [lindex $h $m 0]} { set m $r }
        if {$m == $i} break
        set t [lindex $h $m]
        lset h $m [lindex $h $i]
        lset h $i $t
        set i $m
    }
    return $top
}

# search NET SOURCES TARGETS MET1 PRES -- SOURCES dict node -> start cost;
# TARGETS dict node -> {cost item}; returns {path item} (path: list of
# {node resource}, the first resource ""), or {} when nothing is reachable
proc gcg::route::nc::search {net sources targets met1 pres} {
    variable adj
    set dist [dict create]
    set prev [dict create]
    set heap {}
    dict for {k c} $sources {
        dict set dist $k $c
        push heap [list $c $k]
    }
    set best {}
    set bestc Inf
    while {[llength $heap] > 0} {
        lassign [pop heap] d k
        if {$d > [dict get $dist $k] || $d >= $bestc} continue
        if {[dict exists $targets $k]} {
            lassign [dict get $targets $k] tc item
            if {$d + $tc < $bestc} { set bestc [expr {$d + $tc}]; set best [list $k $item] }
        }
        foreach e $adj($k) {
            lassign $e nk id
            if {!$met1 && [string index $nk end] eq "m"} continue
            if {![open $id $net]} continue
            set c [cost $id $net $pres]
            if {$c >= 1e300} continue
            set nd [expr {$d + $c}]
            if {[dict exists $dist $nk] && [dict get $dist $nk] <= $nd} continue
            dict set dist $nk $nd
            dict set prev $nk [list $k $id]
            push heap [list $nd $nk]
        }
    }
    if {$best eq {}} { return {} }
    lassign $best k item
    set path [list [list $k ""]]
    while {[dict exists $prev $k]} {
        lassign [dict get $prev $k] pk id
        lset path 0 1 $id
        set path [linsert $path 0 [list $pk ""]]
        set k $pk
    }
    return [list $path $item]
}

# ---- one net: a tree over its terminals ------------------------------------------
# Places KEY NET PRES -- a terminal's places NET may take, the cheapest
# per grid node: node -> {cost resource cand}
proc gcg::route::nc::Places {key net pres} {
    variable cands
    set out [dict create]
    foreach c $cands($key) {
        lassign $c node id cand
        if {![open n,[string range $node 0 end-2] $net]} continue
        set cc [cost $id $net $pres]
        if {$cc >= 1e300} continue
        if {![dict exists $out $node] || [lindex [dict get $out $node] 0] > $cc} {
            dict set out $node [list $cc $id $cand]
        }
    }
    return $out
}

# returns {ids paths picks}: the resources used, the paths (node lists) and
# the chosen places {resource cand} of its gates and access point
proc gcg::route::nc::net {net terms ispin met1 pres} {
    variable cands
    # terminal list: {contact NODES} | {place NET,T}
    set todo {}
    set t 0
    foreach term $terms {
        if {[lindex $term 0] eq "contact"} {
            lappend todo [list contact [lmap n [lindex $term 1] {string cat [join $n ,] ,l}]]
        } else {
            if {![info exists cands($net,$t)]} { return -code error -errorcode {GCG NOROUTE} "no free poly contact for gate $net" }
            lappend todo [list place $net,$t]
        }
        incr t
    }
    if {$ispin} {
        if {![info exists cands($net,access)]} { return -code error -errorcode {GCG NOROUTE} "no access point for pin $net" }
        lappend todo [list place $net,access]
    }
    set tree [dict create]
    set ids {}
    set paths {}
    set picks {}
    # seed: the first contact, else every place of the first terminal (a
    # routed net has two terminals at least: cell.tcl drops a lone gate
    # that is no pin, and a pin has its access place besides)
    set k [lsearch -index 0 -exact $todo contact]
    set k [expr {$k < 0 ? 0 : $k}]
    set first [lindex $todo $k]
    set todo [lreplace $todo $k $k]
    if {[lindex $first 0] eq "contact"} {
        foreach n [lindex $first 1] { dict set tree $n 0.0 }
    }
    while {[llength $todo] > 0} {
        set targets [dict create]
        for {set q 0} {$q < [llength $todo]} {incr q} {
            lassign [lindex $todo $q] kind what
            if {$kind eq "contact"} {
                foreach n $what { dict set targets $n [list 0.0 [list $q {} {}]] }
            } else {
                dict for {node p} [Places $what $net $pres] {
                    lassign $p cc id cand
                    if {![dict exists $targets $node] || [lindex [dict get $targets $node] 0] > $cc} {
                        dict set targets $node [list $cc [list $q $id $cand]]
                    }
                }
            }
        }
        if {[dict size $tree] == 0} {
            # the first terminal is a place: start from each of its places
            set src [dict create]
            set pick [dict create]
            dict for {node p} [Places [lindex $first 1] $net $pres] {
                lassign $p cc id cand
                dict set src $node $cc
                dict set pick $node [list $id $cand]
            }
        } else {
            set src $tree
        }
        set r [search $net $src $targets $met1 $pres]
        if {$r eq {}} { return -code error -errorcode {GCG NOROUTE} "no path for net $net" }
        lassign $r path item
        if {[dict size $tree] == 0} {
            set s0 [lindex $path 0 0]
            lappend picks [dict get $pick $s0]
            lappend ids [lindex [dict get $pick $s0] 0]
        }
        lassign $item q id cand
        if {$id ne ""} {
            lappend picks [list $id $cand]
            lappend ids $id
        } else {
            foreach n [lindex $todo $q 1] { dict set tree $n 0.0 }
        }
        set todo [lreplace $todo $q $q]
        set nodes {}
        foreach step $path {
            lassign $step node id
            if {$id ne ""} { lappend ids $id }
            if {[string index $node end] eq "l"} { lappend ids n,[string range $node 0 end-2] }
            dict set tree $node 0.0
            lappend nodes $node
        }
        lappend paths $nodes
    }
    return [list [lsort -unique $ids] $paths $picks]
}

# around RECT IDS -- those of the resources IDS within the largest spacing
# of RECT (all of them when RECT is empty)
proc gcg::route::nc::around {rect ids} {
    variable res
    if {$rect eq {}} { return $ids }
    set out {}
    foreach id $ids {
        foreach r $res($id) {
            if {[gcg::route::gap [lrange $r 1 4] $rect] < 0.25} { lappend out $id; break }
        }
    }
    return $out
}

# ---- drawing a conflict-free round ------------------------------------------------
# draws the nets with route.tcl's shapes; returns {"" access} or {net
# reason rect}: the net, what failed and where
proc gcg::route::nc::draw {rspec routes} {
    set gcg::route::shapes [dict get $rspec fixed]
    set pins [dict get $rspec pins]
    dict for {net r} $routes {
        lassign $r ids paths picks
        foreach p $picks {
            lassign $p id cand
            if {[string match g,* $id]} { gcg::route::cand_commit $net $cand }
        }
        foreach nodes $paths {
            gcg::route::commit $net [lmap n $nodes {split $n ,}]
        }
    }
    dict for {net r} $routes {
        if {![gcg::route::bridge $net]} {
            return [list $net "notch of net $net cannot be bridged" [lindex $gcg::route::failed_at 1]]
        }
    }
    # every drawn shape keeps its spacing to every other net's, and every
    # mcon ct.2 to every other mcon
    set nfixed [llength [dict get $rspec fixed]]
    foreach s [lrange $gcg::route::shapes $nfixed end] {
        lassign $s layer x1 y1 x2 y2 net
        if {$layer eq "mcon" && ![gcg::route::cut_ok [list $x1 $y1 $x2 $y2]]} {
            return [list $net "mcon of net $net too near another mcon" [list $x1 $y1 $x2 $y2]]
        }
        if {$layer ni {li1 met1 poly}} continue
        if {![gcg::route::fits $layer [list $x1 $y1 $x2 $y2] $net]} {
            return [list $net "$layer of net $net too near another net" [list $x1 $y1 $x2 $y2]]
        }
    }
    set acc [dict create]
    foreach p $pins {
        set a [gcg::route::access $p]
        if {$a eq {}} { return [list $p "pin $p has no access point" {}] }
        dict set acc $p $a
        lassign $a x y
        set c [expr {[gcg::drc mcon_size] / 2.0 + [gcg::drc m1_mcon_enc1]}]
        gcg::route::add resv [list [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]] $p
    }
    return [list "" $acc]
}

# ---- the whole cell --------------------------------------------------------------
# met1 is open from the first round to every net but the pins (and the
# pins of rspec met1_pins, if given: in a cell of parts, the pins that
# also run to another part): its steps
# and vias cost more than li1's, so a net takes it only where li1 is
# taken.  A pin stays on li1, as the kit's pins do, so that the block
# router finds it under free met1 (a pin's met1 would wall the cell's
# other pins in).  GCG_NC_TRACE set in
# the environment writes one line a round to stderr.
proc gcg::route::negotiate {rspec} {
    variable spec
    variable shapes
    set spec $rspec
    set shapes [dict get $rspec fixed]
    nc::build $rspec
    set w [gcg::rule wiring]
    set rounds [dict get $w nc_rounds]
    set nets [dict get $rspec nets]
    set pins [dict get $rspec pins]
    set order [order $nets]
    set pres [dict get $w nc_present]
    set routes [dict create]
    set why ""
    for {set round 0} {$round < $rounds} {incr round} {
        # each round starts one net further down the order, so that no
        # net always chooses first
        set k [expr {$round % [llength $order]}]
        foreach n [concat [lrange $order $k end] [lrange $order 0 [expr {$k - 1}]]] {
            if {[dict exists $routes $n]} { nc::use $n [lindex [dict get $routes $n] 0] -1 }
            set met1 [expr {$n ni $pins || ([dict exists $rspec met1_pins] && $n in [dict get $rspec met1_pins])}]
            if {[catch {nc::net $n [dict get $nets $n] [expr {$n in $pins}] $met1 $pres} r opt]} {
                if {[dict get $opt -errorcode] ne {GCG NOROUTE}} { return -options $opt $r }
                # walled in by fixed shapes: no round can change that
                return -code error "GCG-GEN-082 negotiating router: $r"
            }
            dict set routes $n $r
            nc::use $n [lindex $r 0] 1
        }
        # the resources in conflict, and the nets that hold them
        set hot [dict create]
        dict for {n r} $routes {
            foreach id [lindex $r 0] {
                if {$nc::tot($id) - $nc::pn($id,$n) > 0} { dict lappend hot $id $n }
            }
        }
        if {[dict size $hot] > 0 && [dict size $hot] <= [dict get $w nc_repair]} {
            set fixed [nc::repair [lsort -unique [concat {*}[dict values $hot]]] $routes $rspec 1]
            if {$fixed ne {}} {
                set routes $fixed
                set hot [dict create]
            }
        }
        set dear [dict keys $hot]
        if {[dict size $hot] == 0} {
            lassign [nc::draw $rspec $routes] bad acc where
            if {$bad eq ""} {
                set out {}
                set used 0
                foreach s [lrange $shapes [llength [dict get $rspec fixed]] end] {
                    if {[lindex $s 0] eq "resv"} continue
                    if {[lindex $s 0] eq "met1"} { set used 1 }
                    lappend out $s
                }
                return [dict create shapes $out access $acc met1 $used]
            }
            # a notch or spacing only the drawing sees: the net's resources
            # there (all of them when the place is unknown) cost more, and
            # the rounds go on
            set why $acc
            set dear [nc::around $where [lindex [dict get $routes $bad] 0]]
        } else {
            set why "[dict size $hot] resources in conflict"
        }
        if {[info exists ::env(GCG_NC_TRACE)]} {
            puts stderr "negotiate round $round present $pres: $why ([lrange [lsort $dear] 0 9])"
            if {$::env(GCG_NC_TRACE) eq "pairs" && $round == $rounds - 1} {
                # the pairs of nets in conflict, and how often
                set pairs [dict create]
                dict for {id ns} $hot {
                    foreach o $nc::conf($id) {
                        dict for {n r} $routes {
                            if {$n ni $ns && $o in [lindex $r 0]} { dict incr pairs "[lindex $ns 0]/$n $id" }
                        }
                    }
                }
                foreach p [lsort [dict keys $pairs]] { puts stderr "  $p" }
            }
        }
        # the contested places cost more from now on
        foreach id $dear {
            set nc::hist($id) [expr {$nc::hist($id) + [dict get $w nc_history]}]
        }
        set pres [expr {min($pres * [dict get $w nc_present_mult], [dict get $w nc_present_max])}]
    }
    return -code error "GCG-GEN-082 negotiating router: no routing in $rounds rounds ($why)"
}
