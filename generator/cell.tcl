# cell.tcl -- a cell from its devices and nets (run inside Magic 8.3).
#
#   gcg::gen::cell NAME SPEC
#
# SPEC (a dict) states what the cell is, never where things go:
#   pins   {PIN input|output ...}         the signal pins, in order
#   n      {STRIP ...}                    the nfet strips (p-well row)
#   p      {STRIP ...}                    the pfet strips (nwell row)
#   class  CORE (default)
#   sites  the least width in sites (default: as narrow as the strips fit)
#   probes internal nets that get a plain label (not a port) on their first
#          contact, so that the extracted netlist names them (a bench
#          reads a stage's stored value there)
#   route  orders (default): route.tcl, one net after another in the net
#          orders it tries; negotiate: generator/negotiate.tcl, negotiated
#          congestion, for a cell too dense for any order (a flip-flop)
#   parts  instead of n, p and route: {NAME {n .. p .. ?route ..?} ...},
#          a cell of several circuits side by side (a register of two
#          master-slave stages and the logic between them).  Each part's
#          strips start two columns after the previous part ends; each
#          part is wired alone on its own stretch of the grid (its own
#          router), a net that leaves the part or is a pin getting an
#          access point there; then the nets between parts join those
#          access points over the whole cell (route.tcl, li1 or met1).
#          Nets of one name are one net, whatever part they are in.
# A STRIP is a dict {w W chain CHAIN ?col C?}: a diffusion strip of
# transistors of width W in series, CHAIN = {d0 g1 d1 g2 d2 ...} the net
# of each source/drain and each gate from left to right.  Neighbours share
# their source/drain (one contact).  Parallel devices are written as a
# chain that returns to the same net (nand2 pfets: {Y A VPWR B Y}); a
# multi-finger device likewise ({VGND A Y A VGND}).  Gate k of a strip sits
# on column col + k; without col a strip starts two columns after the
# previous strip of its row ends (a diffusion break).  An nfet and a pfet on
# one column with one gate net share a poly column; with two nets (a
# transmission gate, a clocked inverter) the column's poly is split and
# each half gets its own poly contact.  VGND contacts of the n row and VPWR
# contacts of the p row are tied to their rail; every other net is wired by
# the router (generator/route.tcl) on li1, and on met1 only where li1
# cannot reach (rules/sky130_gcg.tcl, wiring).
#
# Errors: GCG-GEN-070 bad SPEC, GCG-GEN-071 the kit's device does not fit
# the column pitch, GCG-GEN-072 a rail net on the wrong row, GCG-GEN-073 a
# rail net on a gate.

namespace eval gcg::gen {}
source [file join [file dirname [file normalize [info script]]] route.tcl]
source [file join [file dirname [file normalize [info script]]] negotiate.tcl]

proc gcg::gen::cell_check {name spec} {
    foreach k [dict keys $spec] {
        if {$k ni {pins n p class sites route probes parts}} {
            return -code error "GCG-GEN-070 cell $name: unknown key '$k' (pins n p class sites route probes parts)"
        }
    }
    if {![dict exists $spec pins]} {
        return -code error "GCG-GEN-070 cell $name: 'pins' is required"
    }
    if {[llength [dict get $spec pins]] % 2 != 0} {
        return -code error "GCG-GEN-070 cell $name: pins is a list of PIN DIRECTION pairs"
    }
    dict for {pin dir} [dict get $spec pins] {
        if {$dir ni {input output}} {
            return -code error "GCG-GEN-070 cell $name: pin $pin must be input or output, got '$dir'"
        }
    }
    if {[dict exists $spec parts]} {
        foreach k {n p route} {
            if {[dict exists $spec $k]} {
                return -code error "GCG-GEN-070 cell $name: '$k' goes in each part of a cell of parts"
            }
        }
        set parts [dict get $spec parts]
        if {[llength $parts] % 2 != 0 || [dict size $parts] < 2} {
            return -code error "GCG-GEN-070 cell $name: parts is a list of NAME PART pairs, two parts at least"
        }
        dict for {pname part} $parts {
            if {[llength $part] % 2 != 0} {
                return -code error "GCG-GEN-070 cell $name: part $pname is not a dict"
            }
            foreach k [dict keys $part] {
                if {$k ni {n p route gap}} {
                    return -code error "GCG-GEN-070 cell $name: part $pname: unknown key '$k' (n p route gap)"
                }
            }
            if {[dict exists $part gap] && (![string is integer -strict [dict get $part gap]] || [dict get $part gap] < 2)} {
                return -code error "GCG-GEN-070 cell $name: part $pname: gap must be a column count of 2 or more"
            }
            cell_check_body "$name part $pname" $part
        }
    } else {
        cell_check_body $name $spec
    }
}

# the devices of a cell or of one part: n and p strips, the router
proc gcg::gen::cell_check_body {name spec} {
    if {[dict exists $spec route] && [dict get $spec route] ni {orders negotiate}} {
        return -code error "GCG-GEN-070 cell $name: route must be orders or negotiate, got '[dict get $spec route]'"
    }
    foreach k {n p} {
        if {![dict exists $spec $k]} {
            return -code error "GCG-GEN-070 cell $name: '$k' is required"
        }
    }
    foreach row {n p} {
        foreach strip [dict get $spec $row] {
            foreach k [dict keys $strip] {
                if {$k ni {w chain col}} {
                    return -code error "GCG-GEN-070 cell $name: unknown strip key '$k' (w chain col)"
                }
            }
            if {![dict exists $strip w] || ![string is double -strict [dict get $strip w]]} {
                return -code error "GCG-GEN-070 cell $name: a $row strip needs a width w"
            }
            set ch [expr {[dict exists $strip chain] ? [dict get $strip chain] : {}}]
            if {[llength $ch] < 3 || [llength $ch] % 2 != 1} {
                return -code error "GCG-GEN-070 cell $name: chain '$ch' is not d0 g1 d1 ... (odd, at least 3 nets)"
            }
            if {[dict exists $strip col] && (![string is integer -strict [dict get $strip col]] || [dict get $strip col] < 0)} {
                return -code error "GCG-GEN-070 cell $name: col must be a column number"
            }
        }
    }
}

# strips of one row with their columns: list of {w chain col}; the first
# strip without a col starts at column START
proc gcg::gen::cell_place_row {strips {start 0} {gap 2}} {
    set out {}
    set next $start
    foreach s $strips {
        set ngates [expr {([llength [dict get $s chain]] - 1) / 2}]
        set col [expr {[dict exists $s col] ? [dict get $s col] : $next}]
        if {$col < $next} {
            return -code error "GCG-GEN-070 strip at column $col overlaps the strip before it (first free column $next)"
        }
        lappend out [dict create w [dict get $s w] chain [dict get $s chain] col $col]
        set next [expr {$col + $ngates + $gap}]
    }
    return $out
}

proc gcg::gen::cell {name spec} {
    cell_check $name $spec
    set pitch [snap [gcg::rule wiring column_pitch]]
    set half  [expr {$pitch / 2.0}]
    set x0    [gcg::rule wiring gate_x0]
    set keep  [gcg::rule template diff_keepout]
    set h     [gcg::rule site height]
    set lienc [gcg::drc li_licon_enc1]
    # the strips of each row on their columns; a cell of parts: each part
    # from two columns after the previous one ends, and its gate columns
    # {first last}
    set spans {}
    if {[dict exists $spec parts]} {
        set rows [dict create n {} p {}]
        set next 0
        dict for {pname part} [dict get $spec parts] {
            set lo {}
            set hi {}
            foreach row {n p} {
                set gap [expr {[dict exists $part gap] ? [dict get $part gap] : 2}]
                foreach s [cell_place_row [dict get $part $row] $next $gap] {
                    dict lappend rows $row $s
                    set c1 [dict get $s col]
                    set c2 [expr {$c1 + ([llength [dict get $s chain]] - 1) / 2 - 1}]
                    if {$lo eq {} || $c1 < $lo} { set lo $c1 }
                    if {$hi eq {} || $c2 > $hi} { set hi $c2 }
                }
            }
            dict set spans $pname [list $lo $hi]
            set next [expr {$hi + 3}]
        }
    } else {
        set rows [dict create n [cell_place_row [dict get $spec n]] p [cell_place_row [dict get $spec p]]]
    }

    # width: the rightmost diffusion edge plus the keep-out, in sites; the
    # extent of a contact's diffusion past its centre is read off the
    # kit's device below and checked against this estimate
    set ext [expr {[gcg::drc licon_size] / 2.0 + [gcg::drc licon_diff_inset]}]
    set bmax 0
    dict for {row strips} $rows {
        foreach s $strips {
            set b [expr {[dict get $s col] + ([llength [dict get $s chain]] - 1) / 2}]
            if {$b > $bmax} { set bmax $b }
        }
    }
    set right [expr {$x0 - $half + $bmax * $pitch + $ext + $keep}]
    set sites [expr {int(ceil($right / [gcg::rule site width] - 1e-6))}]
    if {[dict exists $spec sites] && [dict get $spec sites] > $sites} { set sites [dict get $spec sites] }
    set class [expr {[dict exists $spec class] ? [dict get $spec class] : "CORE"}]
    begin $name [list sites $sites class $class]
    set w [cur width]
    # the grid's x: every gate and contact column and every li1 track, at
    # least an li1 width from the side edges
    set xs {}
    set lmin [gcg::drc li_width]
    for {set b 0} {$b <= $bmax} {incr b} {
        lappend xs [snap [expr {$x0 - $half + $b * $pitch}]] [snap [expr {$x0 + $b * $pitch}]]
    }
    for {set k 0} {[gcg::track li1 offset] + $k * [gcg::track li1 pitch] <= $w} {incr k} {
        lappend xs [snap [expr {[gcg::track li1 offset] + $k * [gcg::track li1 pitch]}]]
    }
    set xs [lmap x [lsort -real -unique $xs] {
        if {$x < $lmin - 1e-6 || $x > $w - $lmin + 1e-6} continue
        set x
    }]

    set fixed {}
    # rails
    set lw2 [expr {[gcg::drc li_width] / 2.0}]
    set rw2 [expr {[gcg::rule template rail_width] / 2.0}]
    lappend fixed [list li1 0 -$lw2 $w $lw2 VGND] [list li1 0 [expr {$h - $lw2}] $w [expr {$h + $lw2}] VPWR]
    lappend fixed [list met1 0 -$rw2 $w $rw2 VGND] [list met1 0 [expr {$h - $rw2}] $w [expr {$h + $rw2}] VPWR]

    # devices; contacts: boundary b of a row -> {net rect}; gates: column ->
    # {row net rect}
    set contacts [dict create]
    set gates [dict create]
    set nd 0
    dict for {row strips} $rows {
        set rail [dict get {n VGND p VPWR} $row]
        set other [dict get {n VPWR p VGND} $row]
        foreach s $strips {
            set ch [dict get $s chain]
            set col [dict get $s col]
            for {set k 0} {$k < ([llength $ch] - 1) / 2} {incr k} {
                set g [lindex $ch [expr {2 * $k + 1}]]
                if {$g in {VGND VPWR}} {
                    return -code error "GCG-GEN-073 cell $name: gate tied to rail $g (use a tie cell)"
                }
                set c [expr {$col + $k}]
                set x [expr {$x0 + $c * $pitch}]
                incr nd
                set m [place mos [list name M[string toupper $row]$nd type $row w [dict get $s w] x $x \
                           edge [expr {$row eq "n" ? "bottom" : "top"}]]]
                # the kit's contacts must sit half a column from the gate
                foreach side {left right} b [list $c [expr {$c + 1}]] sgn {-1 1} {
                    lassign [dict get $m $side] cx1 cy1 cx2 cy2
                    # neighbours a column pitch apart share this contact:
                    # it must sit half a pitch from the gate
                    set d [expr {abs(($cx1 + $cx2) / 2.0 - $x)}]
                    if {abs($d - $half) > [gcg::drc grid] / 2.0} {
                        return -code error "GCG-GEN-071 cell $name: the kit's $row device puts its $side contact $d from its gate, not half the column pitch ($half): neighbours would not share it"
                    }
                    set net [lindex $ch [expr {2 * $k + ($side eq "left" ? 0 : 2)}]]
                    if {$net eq $other} {
                        return -code error "GCG-GEN-072 cell $name: $other contact on the $row row"
                    }
                    set r [list $cx1 [expr {$cy1 - $lienc}] $cx2 [expr {$cy2 + $lienc}]]
                    if {[dict exists $contacts $row,$b]} {
                        lassign [dict get $contacts $row,$b] - r0
                        set r [gcg::route::bbox $r0 $r]
                    }
                    dict set contacts $row,$b [list $net $r]
                }
                lappend fixed [list diff {*}[dict get $m diff] ""]
                # the device's gate poly with its end caps
                lassign [dict get $m gate] gx1 gy1 gx2 gy2
                set cap [gcg::drc poly_endcap]
                lappend fixed [list poly $gx1 [expr {$gy1 - $cap}] $gx2 [expr {$gy2 + $cap}] $g]
                dict set gates $c $row [list $g [dict get $m gate]]
            }
        }
    }
    # contact li1: over each contact, the rail contacts down/up to the rail
    set nets [dict create]
    dict for {key v} $contacts {
        lassign [split $key ,] row b
        lassign $v net r
        lassign $r x1 y1 x2 y2
        if {$net eq "VGND"} { set y1 0 }
        if {$net eq "VPWR"} { set y2 $h }
        lappend fixed [list li1 $x1 $y1 $x2 $y2 $net]
        if {$net in {VGND VPWR}} continue
        set i [lsearch -exact $xs [snap [expr {($x1 + $x2) / 2.0}]]]
        set nodes {}
        foreach j [gcg::rule wiring rows] {
            set y [track_y $j]
            if {$y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} { lappend nodes [list $i $j] }
        }
        dict lappend nets $net [list contact $nodes]
    }
    # neighbouring columns of one gate net (a multi-finger device) are
    # joined by a poly strap just above the nfets (poly.4 from their
    # diffusion), so they need one poly contact between them
    set strapped {}
    set cols [lsort -integer [dict keys $gates]]
    foreach c $cols {
        set c2 [expr {$c + 1}]
        if {![dict exists $gates $c2]} continue
        set a [dict get $gates $c]
        set b [dict get $gates $c2]
        if {![dict exists $a n] || ![dict exists $a p] || ![dict exists $b n] || ![dict exists $b p]} continue
        set net [lindex [dict get $a n] 0]
        if {[lindex [dict get $a p] 0] ne $net || [lindex [dict get $b n] 0] ne $net || [lindex [dict get $b p] 0] ne $net} continue
        set pw2 [expr {[gcg::drc poly_width] / 2.0}]
        set ntop [expr {max([lindex [dict get $a n] 1 3], [lindex [dict get $b n] 1 3])}]
        set y1 [expr {$ntop + [gcg::drc poly_diff_space]}]
        set y2 [expr {$y1 + [gcg::drc poly_width]}]
        lappend fixed [list poly [expr {$x0 + $c * $pitch - $pw2}] $y1 [expr {$x0 + $c2 * $pitch + $pw2}] $y2 $net]
        lappend strapped $c2
    }
    # gates: a shared poly column, or split halves, each with its poly
    # contact candidates on the rows of the grid (for the negotiating
    # router also a little above and below a row: pad_dy)
    dict for {c g} $gates {
        set dys [expr {[cell_router $spec $spans $c] eq "negotiate" ? [gcg::rule wiring pad_dy] : {0}}]
        set x [expr {$x0 + $c * $pitch}]
        set i [lsearch -exact $xs [snap $x]]
        set gn [expr {[dict exists $g n] ? [lindex [dict get $g n] 0] : ""}]
        set gp [expr {[dict exists $g p] ? [lindex [dict get $g p] 0] : ""}]
        set pw2 [expr {[gcg::drc poly_width] / 2.0}]
        if {$gn ne "" && $gn eq $gp} {
            set ytop [lindex [dict get $g n] 1 3]
            set ybot [lindex [dict get $g p] 1 1]
            lappend fixed [list poly [expr {$x - $pw2}] $ytop [expr {$x + $pw2}] $ybot $gn]
            if {$c in $strapped} {
                # the strap's terminal is the first column's: add these
                # places to it
                set terms [dict get $nets $gn]
                set last [lindex $terms end]
                dict set nets $gn [lreplace $terms end end [list gate [concat [lindex $last 1] [gate_cands $i $x {} $dys]]]]
            } else {
                dict lappend nets $gn [list gate [gate_cands $i $x {} $dys]]
            }
        } else {
            # a split column: the nfet half takes its contact below the
            # middle of the channel, the pfet half above, so the two poly
            # pieces keep poly.2 whatever rows they get
            set ntop [expr {$gn ne "" ? [lindex [dict get $g n] 1 3] : $keep}]
            set pbot [expr {$gp ne "" ? [lindex [dict get $g p] 1 1] : $h - $keep}]
            set mid [expr {($ntop + $pbot) / 2.0}]
            set lim [expr {[gcg::track met1 pitch] / 2.0}]
            if {$gn ne ""} {
                set cands [lmap c [gate_cands $i $x [list n $ntop] $dys] {
                    expr {[track_y [lindex $c 1]] < $mid - $lim ? $c : [continue]}
                }]
                dict lappend nets $gn [list gate $cands]
            }
            if {$gp ne ""} {
                set cands [lmap c [gate_cands $i $x [list p $pbot] $dys] {
                    expr {[track_y [lindex $c 1]] > $mid + $lim ? $c : [continue]}
                }]
                dict lappend nets $gp [list gate $cands]
            }
        }
    }
    # nets with one terminal and no pin need no wire
    set pins [dict keys [dict get $spec pins]]
    foreach p $pins {
        if {![dict exists $nets $p]} {
            return -code error "GCG-GEN-070 cell $name: pin $p is on no device"
        }
    }
    set route [dict create xs $xs rows [gcg::rule wiring rows] fixed $fixed nets {} pins $pins]
    dict for {n terms} $nets {
        if {[llength $terms] > 1 || $n in $pins} { dict set route nets $n $terms }
    }
    if {[dict exists $spec parts]} {
        set r [route_parts $route [dict get $spec parts] $spans]
    } elseif {[dict exists $spec route] && [dict get $spec route] eq "negotiate"} {
        set r [gcg::route::negotiate $route]
    } else {
        set r [gcg::route::run $route]
    }

    # draw what the router added
    foreach s [dict get $r shapes] {
        lassign $s layer x1 y1 x2 y2 net
        set ml [dict get {li1 li1 met1 metal1 mcon mcon poly poly licon polycont} $layer]
        paint_rect $ml $x1 $y1 $x2 $y2
    }
    foreach s $fixed {
        lassign $s layer x1 y1 x2 y2 net
        if {$layer in {li1 poly}} { paint_rect $layer $x1 $y1 $x2 $y2 }
    }
    # probes: a plain label on the first contact of each
    if {[dict exists $spec probes]} {
        foreach net [dict get $spec probes] {
            set at {}
            foreach s $fixed {
                if {[lindex $s 0] eq "li1" && [lindex $s 5] eq $net} { set at [lrange $s 1 4]; break }
            }
            if {$at eq {} || $net in [dict keys [dict get $spec pins]]} {
                return -code error "GCG-GEN-070 cell $name: probe $net is not an internal net with a contact"
            }
            setbox {*}$at
            label $net FreeSans 20 0 0 0 c li1
        }
    }
    # pins: a port label on the access point of each
    set hc [expr {[gcg::drc mcon_size] / 2.0}]
    dict for {p dir} [dict get $spec pins] {
        lassign [dict get $r access $p] x y
        place pin [list name $p dir $dir rect [list [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]]]
    }
    return [finish]
}

# cell_router SPEC SPANS COL -- the router that wires gate column COL
proc gcg::gen::cell_router {spec spans col} {
    set part $spec
    dict for {pname span} $spans {
        lassign $span lo hi
        if {$col >= $lo && $col <= $hi} { set part [dict get $spec parts $pname] }
    }
    return [expr {[dict exists $part route] ? [dict get $part route] : "orders"}]
}

# route_parts RSPEC PARTS SPANS -- wire a cell of parts (see the key
# parts above), each part on its stretch of the grid with its own router.
# SPANS: part -> {first last} gate column.  Two neighbouring parts are
# three columns apart: the contact column half way between them, the
# cut, ends the stretch of the one and starts the other's.  A net that
# crosses a cut gets a row of its own there (wiring cut_rows), and the
# node of the cut on that row becomes a terminal of the net in both parts
# (a net passing over a part has two there); so each part wires its own
# stretch alone, and the net is whole once every part is.  A pin gets its
# access point in the last part that holds a terminal of it.  Returns what
# gcg::route::run returns.
proc gcg::gen::route_parts {rspec parts spans} {
    set pitch [snap [gcg::rule wiring column_pitch]]
    set x0 [gcg::rule wiring gate_x0]
    set xs [dict get $rspec xs]
    set pins [dict get $rspec pins]
    set names [dict keys $parts]
    set np [llength $names]
    # the cuts: the contact column between the last gate of a part and the
    # first of the next, and its grid column
    set cut {}
    for {set k 0} {$k < $np - 1} {incr k} {
        set a [lindex [dict get $spans [lindex $names $k]] 1]
        set b [lindex [dict get $spans [lindex $names $k+1]] 0]
        if {$b - $a != 3} {
            return -code error "GCG-GEN-070 parts [lindex $names $k] and [lindex $names $k+1] are not three columns apart"
        }
        set i [lsearch -exact $xs [snap [expr {$x0 + ($a + 1.5) * $pitch}]]]
        lappend cut $i
    }
    # the parts holding terminals of each net: net -> part index -> terms
    set byp [dict create]
    dict for {net terms} [dict get $rspec nets] {
        foreach t $terms {
            set i [lindex $t 1 0 0]
            set k 0
            while {$k < $np - 1 && $i > [lindex $cut $k]} { incr k }
            set have [expr {[dict exists $byp $net $k] ? [dict get $byp $net $k] : {}}]
            dict set byp $net $k [linsert $have end $t]
        }
    }
    # the nets crossing each cut, each on its row
    set rows [gcg::rule wiring cut_rows]
    set at [dict create]
    for {set k 0} {$k < $np - 1} {incr k} {
        set cross {}
        dict for {net bp} $byp {
            set ks [dict keys $bp]
            if {[tcl::mathfunc::min {*}$ks] <= $k && [tcl::mathfunc::max {*}$ks] > $k} { lappend cross $net }
        }
        if {[llength $cross] > [llength $rows]} {
            return -code error "GCG-GEN-083 cell of parts: [llength $cross] nets cross from [lindex $names $k] to [lindex $names $k+1], more than the [llength $rows] cut rows"
        }
        # a net that passes over a part takes the rows from the end of
        # the list (next to a rail: over the part's own wiring), the same
        # at every cut; the others from the front
        set long {}
        set short {}
        foreach net [lsort $cross] {
            set ks [dict keys [dict get $byp $net]]
            if {[tcl::mathfunc::max {*}$ks] - [tcl::mathfunc::min {*}$ks] > 1} { lappend long $net } else { lappend short $net }
        }
        foreach net $long j [lreverse [lrange $rows end-[expr {[llength $long] - 1}] end]] {
            if {$net ne ""} { dict set at $k $net [list [lindex $cut $k] $j] }
        }
        foreach net $short j [lrange $rows 0 end-[llength $long]] {
            if {$net ne ""} { dict set at $k $net [list [lindex $cut $k] $j] }
        }
    }
    set fixed [dict get $rspec fixed]
    # each net's node on a cut is drawn first, so that neither part's
    # other nets come near it: an li1 bar along the row, li.6 large on its
    # own (both parts may reach it by an mcon)
    set shapes {}
    set hw [expr {[gcg::drc li_width] / 2.0}]
    set hl [snap [expr {[gcg::drc li_min_area] / [gcg::drc li_width] / 2.0 + [gcg::drc grid]}]]
    dict for {k nodes} $at {
        dict for {net node} $nodes {
            lassign $node i j
            set x [lindex $xs $i]
            set y [track_y $j]
            lappend shapes [list li1 [expr {$x - $hl}] [expr {$y - $hw}] [expr {$x + $hl}] [expr {$y + $hw}] $net]
        }
    }
    set access [dict create]
    set used 0
    set margin 1.0
    for {set k 0} {$k < $np} {incr k} {
        set pname [lindex $names $k]
        set ilo [expr {$k == 0 ? 0 : [lindex $cut $k-1]}]
        set ihi [expr {$k == $np - 1 ? [llength $xs] - 1 : [lindex $cut $k]}]
        set sub [lrange $xs $ilo $ihi]
        set nets [dict create]
        set ppins {}
        dict for {net bp} $byp {
            # its terminals here, and its nodes on the cuts at each end
            set terms [expr {[dict exists $bp $k] ? [dict get $bp $k] : {}}]
            foreach c [list [expr {$k - 1}] $k] {
                if {[dict exists $at $c $net]} {
                    lappend terms [list contact [list [dict get $at $c $net]]]
                }
            }
            if {$terms eq {}} continue
            dict set nets $net [lmap t $terms {
                lassign $t kind places
                list $kind [lmap c $places { lreplace $c 0 0 [expr {[lindex $c 0] - $ilo}] }]
            }]
            if {$net in $pins && [tcl::mathfunc::max {*}[dict keys $bp]] == $k} { lappend ppins $net }
        }
        set xlo [lindex $sub 0]
        set xhi [lindex $sub end]
        set near [lmap s [concat $fixed $shapes] {
            lassign $s - x1 - x2
            expr {$x2 < $xlo - $margin || $x1 > $xhi + $margin ? [continue] : $s}
        }]
        # a pin that also runs to another part may take met1 to get there
        set mpins [lmap n $ppins { expr {[dict size [dict get $byp $n]] > 1 ? $n : [continue]} }]
        set sspec [dict create xs $sub rows [dict get $rspec rows] fixed $near nets $nets pins $ppins met1_pins $mpins]
        # GCG_PARTS_DUMP (a folder) in the environment: each part's router
        # input is written there, to be routed again in tclsh
        if {[info exists ::env(GCG_PARTS_DUMP)]} {
            gcg::writefile [file join $::env(GCG_PARTS_DUMP) $pname.rspec] $sspec
        }
        set part [dict get $parts $pname]
        if {[dict exists $part route] && [dict get $part route] eq "negotiate"} {
            set r [gcg::route::negotiate $sspec]
        } else {
            set r [gcg::route::run $sspec]
        }
        lappend shapes {*}[dict get $r shapes]
        set used [expr {$used || [dict get $r met1]}]
        set access [dict merge $access [dict get $r access]]
    }
    return [dict create shapes $shapes access $access met1 $used]
}

# gate_cands I X HALF ?DYS? -- poly contact candidates on column I (x X)
# for every grid row: {i j {poly RECTS li1 RECT cut RECT}}, for each pad
# offset of the wiring table and both li1 pads (along or across the
# column).  HALF {} for a shared column (the pad only), {n YTOP} for the
# nfet half (poly from the gate top YTOP up to the pad), {p YBOT} for the
# pfet half.  DYS: the contact also this far above or below the row (the
# li1 pad along the column, which still covers the row's node).
proc gcg::gen::gate_cands {i x halfcol {dys {0}}} {
    set hc  [expr {[gcg::drc licon_size] / 2.0}]
    set pex [expr {$hc + [gcg::drc licon_poly_enc]}]
    set pey [expr {$hc + [gcg::drc licon_poly_enc1]}]
    set lex [expr {$hc + [gcg::drc li_licon_enc1]}]
    set pw2 [expr {[gcg::drc poly_width] / 2.0}]
    set out {}
    foreach j [gcg::rule wiring rows] {
        foreach dy $dys {
            set y [expr {[track_y $j] + $dy}]
            # the contact on the column, or beside it by a pad offset (the
            # pad still covers the column's poly)
            foreach dx [gcg::rule wiring pad_offsets] {
                set xc [expr {$x + $dx}]
                set pad [list [expr {$xc - $pex}] [expr {$y - $pey}] [expr {$xc + $pex}] [expr {$y + $pey}]]
                set poly [list $pad]
                if {$halfcol ne {}} {
                    lassign $halfcol row yg
                    if {$row eq "n"} {
                        if {$y - $pey < $yg} continue
                        lappend poly [list [expr {$x - $pw2}] $yg [expr {$x + $pw2}] [expr {$y - $pey}]]
                    } else {
                        if {$y + $pey > $yg} continue
                        lappend poly [list [expr {$x - $pw2}] [expr {$y + $pey}] [expr {$x + $pw2}] $yg]
                    }
                }
                # li1 over the contact (li.5 on one pair of sides): along
                # the column, or across it
                set cut [list [expr {$xc - $hc}] [expr {$y - $hc}] [expr {$xc + $hc}] [expr {$y + $hc}]]
                set lis [list [list [expr {$xc - $hc}] [expr {$y - $lex}] [expr {$xc + $hc}] [expr {$y + $lex}]]]
                if {$dy == 0} {
                    lappend lis [list [expr {$xc - $lex}] [expr {$y - $hc}] [expr {$xc + $lex}] [expr {$y + $hc}]]
                }
                foreach li $lis {
                    lappend out [list $i $j [dict create poly $poly li1 $li cut $cut]]
                }
            }
        }
    }
    return $out
}
