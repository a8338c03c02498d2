# gen.tcl -- the sky130_gcg_sc cell generator, run inside Magic 8.3.
#
# A cell source (cells/<name>.tcl) is a short script of calls to
#     gcg::gen::begin NAME {sites N class CLASS}
#     gcg::gen::place PRIMITIVE {param value ...}
#     gcg::gen::finish
# Each primitive follows Magic's device-generator contract: a dict of
# parameters merged over PRIMITIVE_defaults, checked by PRIMITIVE_check
# (which raises a numbered error), drawn by PRIMITIVE_draw (which returns
# a dict describing what it drew, for the next call to wire to).
#
# Transistors come only from magic::gencell sky130::sky130_fd_pr__nfet_01v8
# and sky130::sky130_fd_pr__pfet_01v8, in their standard-cell flavour
# (gate_type scnfet/scpfet, which extracts as the same kit device and makes
# Magic write areaid.standardc over the cell boundary).
# Every template number comes from rules/sky130_gcg.tcl.

source [file join [file dirname [info script]] .. common gcg.tcl]
source [file join [file dirname [info script]] implants.tcl]

namespace eval gcg::gen {
    variable cell {}          ;# dict: name width height sites class
    variable probes {}        ;# cache of measured device geometries
}

# ---------------------------------------------------------------------------
# Geometry helpers (microns)
# ---------------------------------------------------------------------------
proc gcg::gen::snap {v} {
    set g [gcg::drc grid]
    return [format %.3f [expr {round($v / $g) * $g}]]
}

proc gcg::gen::setbox {x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

# paint layer x1 y1 x2 y2 -- one rectangle of one Magic layer
proc gcg::gen::paint_rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        return -code error "GCG-GEN-010 empty $layer rectangle ($x1 $y1 $x2 $y2)"
    }
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# internal-unit box list -> micron list
proc gcg::gen::to_um {vals} {
    # microns per internal unit; Magic refines its grid when a generator
    # needs it, so this is read each time
    set unit [cif scale out]
    set out {}
    foreach v $vals { lappend out [snap [expr {$v * $unit}]] }
    return $out
}

# bbox of the paint of one layer inside a micron rectangle, or {} if none
proc gcg::gen::layer_bbox {layer x1 y1 x2 y2} {
    select clear
    setbox $x1 $y1 $x2 $y2
    select area $layer
    set b [select bbox]
    select clear
    if {$b eq "" || [lindex $b 2] <= [lindex $b 0]} { return {} }
    return [to_um $b]
}

proc gcg::gen::cur {key} {
    variable cell
    if {![dict exists $cell $key]} {
        return -code error "GCG-GEN-001 no cell is open (call gcg::gen::begin first)"
    }
    return [dict get $cell $key]
}

# x of the centre of li1 track i (0 is the first track of the cell)
proc gcg::gen::track_x {i} {
    return [snap [expr {[gcg::track li1 offset] + $i * [gcg::track li1 pitch]}]]
}
# y of the centre of met1 track j
proc gcg::gen::track_y {j} {
    return [snap [expr {[gcg::track met1 offset] + $j * [gcg::track met1 pitch]}]]
}

# ---------------------------------------------------------------------------
# Primitive dispatcher
# ---------------------------------------------------------------------------
proc gcg::gen::place {prim params} {
    cur name    ;# a cell must be open
    if {[info commands ::gcg::gen::${prim}_draw] eq ""} {
        return -code error "GCG-GEN-002 unknown primitive '$prim'"
    }
    if {[llength $params] % 2 != 0} {
        return -code error "GCG-GEN-003 $prim: parameters must be key value pairs"
    }
    set defaults [${prim}_defaults]
    foreach k [dict keys $params] {
        if {![dict exists $defaults $k]} {
            return -code error "GCG-GEN-004 $prim: unknown parameter '$k' (known: [dict keys $defaults])"
        }
    }
    set p [dict merge $defaults $params]
    ${prim}_check $p
    return [${prim}_draw $p]
}

proc gcg::gen::require {prim p keys} {
    foreach k $keys {
        if {[dict get $p $k] eq ""} {
            return -code error "GCG-GEN-005 $prim: parameter '$k' is required"
        }
    }
}

proc gcg::gen::require_number {prim p keys} {
    foreach k $keys {
        set v [dict get $p $k]
        if {![string is double -strict $v]} {
            return -code error "GCG-GEN-006 $prim: parameter '$k' must be a number, got '$v'"
        }
    }
}

# ---------------------------------------------------------------------------
# Cell frame: boundary, properties, rails, wells, supply labels
# ---------------------------------------------------------------------------
proc gcg::gen::begin {name params} {
    variable cell
    # body_ports 1: the wells are ports VPB/VNB (tied by taps in a row);
    #            0: the cell ties them itself (a tap), so they are not ports
    set defaults {sites 1 class CORE body_ports 1}
    foreach k [dict keys $params] {
        if {![dict exists $defaults $k]} {
            return -code error "GCG-GEN-004 begin: unknown parameter '$k'"
        }
    }
    set p [dict merge $defaults $params]
    set sites [dict get $p sites]
    if {![string is integer -strict $sites] || $sites < 1} {
        return -code error "GCG-GEN-007 begin: sites must be a positive integer, got '$sites'"
    }
    if {[dict get $p class] ni {CORE {CORE WELLTAP} {CORE SPACER}}} {
        return -code error "GCG-GEN-008 begin: class must be CORE, CORE WELLTAP or CORE SPACER"
    }
    set w [snap [expr {$sites * [gcg::rule site width]}]]
    set h [snap [gcg::rule site height]]
    set cell [dict create name $name width $w height $h sites $sites \
                  class [dict get $p class] body_ports [dict get $p body_ports]]

    load $name -quiet
    select top cell
    setbox -1000 -1000 1000 1000
    erase *
    # the template
    draw_frame
    return $cell
}

proc gcg::gen::draw_frame {} {
    set name [cur name]
    set w [cur width]
    set h [cur height]
    set rail_w  [gcg::rule template rail_width]
    set li_w    [gcg::rule template rail_li_width]
    set mc      [gcg::drc mcon_size]
    set nw_y    [gcg::rule template nwell_y]

    # wells: pwell band below nwell_y, nwell band above, full width
    paint_rect pwell 0 0 $w $nw_y
    paint_rect nwell 0 $nw_y $w $h

    # rails: li1 under met1, one mcon per site at the site centre
    foreach {y net} [list 0 VGND $h VPWR] {
        paint_rect li1 0 [expr {$y - $li_w / 2.0}] $w [expr {$y + $li_w / 2.0}]
        paint_rect metal1 0 [expr {$y - $rail_w / 2.0}] $w [expr {$y + $rail_w / 2.0}]
        for {set s 0} {$s < [cur sites]} {incr s} {
            set xc [track_x $s]
            paint_rect mcon [expr {$xc - $mc / 2.0}] [expr {$y - $mc / 2.0}] \
                [expr {$xc + $mc / 2.0}] [expr {$y + $mc / 2.0}]
        }
    }
    # supply ports: rails on met1, bodies on the wells
    label_port VGND metal1 0 [expr {-$rail_w / 2.0}] $w [expr {$rail_w / 2.0}] ground
    label_port VPWR metal1 0 [expr {$h - $rail_w / 2.0}] $w [expr {$h + $rail_w / 2.0}] power
    if {[cur body_ports]} {
        label_port VNB  pwell  0 0 $w $nw_y ground
        label_port VPB  nwell  0 $nw_y $w $h power
    }

    # LEF properties; the boundary (FIXED_BBOX) is set by finish
    property LEFclass [cur class]
    property LEFsite [gcg::rule site name]
    property LEFsymmetry "X Y"
}

# label_port net layer x1 y1 x2 y2 use ?direction? -- a port label
proc gcg::gen::label_port {net layer x1 y1 x2 y2 use {dir inout}} {
    variable cell
    setbox $x1 $y1 $x2 $y2
    label $net FreeSans 20 0 0 0 c $layer
    # Magic numbers ports in the order they are made
    set idx [expr {[dict exists $cell ports] ? [llength [dict get $cell ports]] + 1 : 1}]
    dict lappend cell ports $net
    setbox $x1 $y1 $x2 $y2
    port make $idx
    port $net use $use
    port $net class $dir
    if {$use ne "signal"} { port $net shape abutment }
}

# ---------------------------------------------------------------------------
# mos: one transistor from the kit's generator, placed by its gate
# ---------------------------------------------------------------------------
proc gcg::gen::mos_defaults {} {
    return {name "" type n w "" l 0.15 x "" edge bottom y ""}
}
# type  n or p (sky130_fd_pr__nfet_01v8 / pfet_01v8)
# x     gate centre
# edge  bottom: diffusion bottom at y; top: diffusion top at y
# y     that edge; default the template keep-out from the cell edge
proc gcg::gen::mos_check {p} {
    require mos $p {name w x}
    require_number mos $p {w l x}
    if {[dict get $p type] ni {n p}} {
        return -code error "GCG-GEN-020 mos: type must be n or p, got '[dict get $p type]'"
    }
    if {[dict get $p edge] ni {bottom top}} {
        return -code error "GCG-GEN-021 mos: edge must be bottom or top"
    }
    if {[dict get $p y] ne ""} { require_number mos $p {y} }
    if {[dict get $p l] < [gcg::drc poly_width]} {
        return -code error "GCG-GEN-022 mos: l below poly.1a"
    }
}

# generate a device in a scratch cell, return its gate and contacts
# relative to the lower-left of the generated instance
proc gcg::gen::mos_probe {gen gparams gate} {
    variable probes
    set key [list $gen $gparams]
    if {[dict exists $probes $key]} { return [dict get $probes $key] }
    set here [cur name]
    load gcg_probe -quiet
    setbox 0 0 0 0
    magic::gencell $gen gcg_probe_dev {*}$gparams
    select cell gcg_probe_dev
    set ib [to_um [box values]]
    flatten -doinplace gcg_probe_dev
    lassign $ib x1 y1 x2 y2
    set g [layer_bbox $gate $x1 $y1 $x2 $y2]
    lassign $g gx1 gy1 gx2 gy2
    set dc [dict get {scnfet ndiffc scpfet pdiffc} $gate]
    set cl [layer_bbox $dc $x1 $y1 $gx1 $y2]
    set cr [layer_bbox $dc $gx2 $y1 $x2 $y2]
    set d [layer_bbox [dict get {scnfet ndiff,ndiffc,scnfet scpfet pdiff,pdiffc,scpfet} $gate] $x1 $y1 $x2 $y2]
    load $here
    cellname delete gcg_probe
    foreach r {g cl cr d} {
        if {[set $r] eq ""} {
            return -code error "GCG-GEN-023 mos: generator $gen drew no [dict get {g gate cl {left contact} cr {right contact} d diffusion} $r]"
        }
    }
    set rel {}
    foreach {k r} [list gate $g left $cl right $cr diff $d] {
        lassign $r a b c e
        dict set rel $k [list [expr {$a - $x1}] [expr {$b - $y1}] [expr {$c - $x1}] [expr {$e - $y1}]]
    }
    dict set probes $key $rel
    return $rel
}

proc gcg::gen::mos_draw {p} {
    set type [dict get $p type]
    set gen  sky130::sky130_fd_pr__${type}fet_01v8
    set gate [dict get {n scnfet p scpfet} $type]
    # no guard ring, no poly contacts (wired by the cell), contacts on li1
    set gparams [list w [dict get $p w] l [dict get $p l] nf 1 m 1 \
        guard 0 topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 \
        gate_type $gate]
    set rel [mos_probe $gen $gparams $gate]

    set keep [gcg::rule template diff_keepout]
    set rkeep [gcg::rule template diff_rail_keepout]
    set y [dict get $p y]
    if {$y eq ""} {
        set y [expr {[dict get $p edge] eq "bottom" ? $rkeep : [cur height] - $rkeep}]
    }
    lassign [dict get $rel gate] gx1 - gx2 -
    lassign [dict get $rel diff] - dy1 - dy2
    set ox [expr {[dict get $p x] - ($gx1 + $gx2) / 2.0}]
    set oy [expr {[dict get $p edge] eq "bottom" ? $y - $dy1 : $y - $dy2}]
    set ox [snap $ox]
    set oy [snap $oy]
    set inst [dict get $p name]
    setbox $ox $oy $ox $oy
    magic::gencell $gen $inst {*}$gparams
    select cell $inst
    set ib [to_um [box values]]
    if {[snap [lindex $ib 0]] != $ox || [snap [lindex $ib 1]] != $oy} {
        return -code error "GCG-GEN-024 mos: $inst placed at $ib, not at $ox $oy"
    }
    flatten -doinplace $inst
    select clear

    set out [dict create name $inst type $type]
    foreach k {gate left right diff} {
        lassign [dict get $rel $k] a b c e
        dict set out $k [list [snap [expr {$a + $ox}]] [snap [expr {$b + $oy}]] \
                              [snap [expr {$c + $ox}]] [snap [expr {$e + $oy}]]]
    }
    # check the keep-out of the template
    lassign [dict get $out diff] x1 y1 x2 y2
    if {$x1 < $keep - 1e-6 || $x2 > [cur width] - $keep + 1e-6 \
        || $y1 < $rkeep - 1e-6 || $y2 > [cur height] - $rkeep + 1e-6} {
        return -code error "GCG-GEN-025 mos: $inst diffusion ($x1 $y1 $x2 $y2) within $keep of a side edge or $rkeep of a rail (keep-out)"
    }
    # inside its implant band
    set nband [gcg::rule template implant_split_n]
    set pband [gcg::rule template implant_split_p]
    set enc [gcg::drc implant_diff_enc]
    if {($type eq "n" && $y2 > $nband - $enc + 1e-6) || ($type eq "p" && $y1 < $pband + $enc - 1e-6)} {
        return -code error "GCG-GEN-026 mos: $inst diffusion ($y1..$y2) not enclosed by $enc in its implant band"
    }
    return $out
}

# ---------------------------------------------------------------------------
# polycon: a poly contact with its poly pad (li1 is drawn by the wiring)
# ---------------------------------------------------------------------------
proc gcg::gen::polycon_defaults {} {
    return {x "" y "" long y}
}
# x y   centre of the contact
# long  x or y: the pair of opposite sides that gets licon.8a enclosure
proc gcg::gen::polycon_check {p} {
    require_number polycon $p {x y}
    if {[dict get $p long] ni {x y}} {
        return -code error "GCG-GEN-030 polycon: long must be x or y"
    }
}
proc gcg::gen::polycon_draw {p} {
    set hc [expr {[gcg::drc licon_size] / 2.0}]
    set e  [gcg::drc licon_poly_enc]
    set e1 [gcg::drc licon_poly_enc1]
    lassign [expr {[dict get $p long] eq "x" ? [list $e1 $e] : [list $e $e1]}] ex ey
    set x [dict get $p x]
    set y [dict get $p y]
    set pad [list [expr {$x - $hc - $ex}] [expr {$y - $hc - $ey}] \
                  [expr {$x + $hc + $ex}] [expr {$y + $hc + $ey}]]
    paint_rect poly {*}$pad
    set cut [list [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]]
    paint_rect polycont {*}$cut
    set snapped {}
    foreach v $pad { lappend snapped [snap $v] }
    return [dict create pad $snapped cut $cut]
}

# ---------------------------------------------------------------------------
# wire: rectangles of one layer (li1, metal1, poly)
# ---------------------------------------------------------------------------
proc gcg::gen::wire_defaults {} {
    return {layer li1 rects {}}
}
proc gcg::gen::wire_check {p} {
    if {[dict get $p layer] ni {li1 metal1 poly}} {
        return -code error "GCG-GEN-040 wire: layer must be li1, metal1 or poly"
    }
    set min [dict get {li1 li_width metal1 m1_width poly poly_width} [dict get $p layer]]
    foreach r [dict get $p rects] {
        if {[llength $r] != 4} {
            return -code error "GCG-GEN-041 wire: a rectangle is x1 y1 x2 y2, got '$r'"
        }
        lassign $r x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) < [gcg::drc $min] - 1e-6} {
            return -code error "GCG-GEN-042 wire: [dict get $p layer] rectangle '$r' narrower than [gcg::drc $min]"
        }
    }
}
proc gcg::gen::wire_draw {p} {
    foreach r [dict get $p rects] {
        paint_rect [dict get $p layer] {*}$r
    }
    return [dict get $p rects]
}

# ---------------------------------------------------------------------------
# pin: a signal port label on an li1 rectangle already drawn
# ---------------------------------------------------------------------------
proc gcg::gen::pin_defaults {} {
    return {name "" rect {} dir input}
}
proc gcg::gen::pin_check {p} {
    require pin $p {name rect}
    if {[dict get $p dir] ni {input output}} {
        return -code error "GCG-GEN-050 pin: dir must be input or output"
    }
    # the pin must hold one mcon access square on an li1 x track and a
    # met1 y track
    if {[pin_access [dict get $p rect]] eq ""} {
        return -code error "GCG-GEN-051 pin [dict get $p name]: no li1-track/met1-track access point inside [dict get $p rect]"
    }
}
# access points (x y) inside an li1 rectangle
proc gcg::gen::pin_access {rect} {
    lassign $rect x1 y1 x2 y2
    set hc [expr {[gcg::drc mcon_size] / 2.0}]
    set out {}
    for {set i 0} {[track_x $i] - $hc < $x2} {incr i} {
        set x [track_x $i]
        if {$x - $hc < $x1 - 1e-6 || $x + $hc > $x2 + 1e-6} continue
        for {set j 0} {[track_y $j] - $hc < $y2} {incr j} {
            set y [track_y $j]
            if {$y - $hc < $y1 - 1e-6 || $y + $hc > $y2 + 1e-6} continue
            lappend out [list $x $y]
        }
    }
    return $out
}
proc gcg::gen::pin_draw {p} {
    label_port [dict get $p name] li1 {*}[dict get $p rect] signal [dict get $p dir]
    return [pin_access [dict get $p rect]]
}

# ---------------------------------------------------------------------------
# tap: a substrate (p) or well (n) tap across the whole cell width, tied to
# its rail with li1
# ---------------------------------------------------------------------------
proc gcg::gen::tap_defaults {} {
    return {type p y1 "" y2 ""}
}
# type  p: p+ tap in the p-well, tied to VGND; n: n+ tap in the nwell, tied
#       to VPWR
# y1 y2 extent of the tap diffusion; by default as tall as the well allows
#       (implant keep-out from the rail, difftap.10/.11 from the nwell edge)
proc gcg::gen::tap_extent {p} {
    set nw [gcg::rule template nwell_y]
    set keep [gcg::rule template diff_rail_keepout]
    # inside the tap cell's implant band by the implant enclosure
    set enc [gcg::drc implant_diff_enc]
    set strip [gcg::rule template tap_rail_implant]
    set h [cur height]
    if {[dict get $p type] eq "p"} {
        set d [list [expr {max($keep, $strip + $enc)}] \
                    [expr {min($nw - [gcg::drc nwell_ptap_space], [gcg::rule template implant_split_n] - $enc)}]]
    } else {
        set d [list [expr {max($nw + [gcg::drc nwell_ntap_enc], [gcg::rule template implant_split_p] + $enc)}] \
                    [expr {min($h - $keep, $h - $strip - $enc)}]]
    }
    foreach k {y1 y2} v $d {
        if {[dict get $p $k] eq ""} { dict set p $k [snap $v] }
    }
    return $p
}
proc gcg::gen::tap_check {p} {
    set p [tap_extent $p]
    require_number tap $p {y1 y2}
    if {[dict get $p type] ni {n p}} {
        return -code error "GCG-GEN-060 tap: type must be n or p"
    }
    set nw [gcg::rule template nwell_y]
    if {[dict get $p type] eq "p" && [dict get $p y2] > $nw - [gcg::drc nwell_ptap_space] + 1e-6} {
        return -code error "GCG-GEN-061 tap: p tap closer than difftap.11 to the nwell"
    }
    if {[dict get $p type] eq "n" && [dict get $p y1] < $nw + [gcg::drc nwell_ntap_enc] - 1e-6} {
        return -code error "GCG-GEN-062 tap: n tap enclosed by less than difftap.10 in the nwell"
    }
}
proc gcg::gen::tap_draw {p} {
    set p [tap_extent $p]
    set w  [cur width]
    set c  [gcg::drc licon_size]
    set e1 [gcg::drc licon_tap_enc1]
    set es [gcg::drc licon_diff_enc]
    set y1 [dict get $p y1]
    set y2 [dict get $p y2]
    # diffusion keeps the tap keep-out from the side edges (difftap.10 in
    # the nwell that ends there at the end of a row)
    set keep [gcg::rule template tap_keepout]
    set dx1 $keep
    set dx2 [expr {$w - $keep}]
    if {$dx2 - $dx1 < $c + 2 * $es - 1e-6} {
        return -code error "GCG-GEN-063 tap: [cur sites] site(s) too narrow for a tap contact"
    }
    set rkeep [gcg::rule template diff_rail_keepout]
    if {$y1 < $rkeep - 1e-6 || $y2 > [cur height] - $rkeep + 1e-6} {
        return -code error "GCG-GEN-065 tap: diffusion within $rkeep of a rail (keep-out)"
    }
    lassign [dict get {p {psubdiff psubdiffcont}  n {nsubdiff nsubdiffcont}} [dict get $p type]] diff cont
    paint_rect $diff $dx1 $y1 $dx2 $y2
    # contacts along y at licon spacing, licon.7 from the diffusion ends
    set xc [expr {$w / 2.0}]
    set pitch [expr {$c + [gcg::drc licon_size]}]
    set n [expr {int(floor(($y2 - $y1 - 2 * $e1 - $c) / $pitch + 1e-6)) + 1}]
    if {$n < 1} {
        return -code error "GCG-GEN-064 tap: diffusion too short for one contact"
    }
    set used [expr {($n - 1) * $pitch + $c}]
    set cy [expr {($y1 + $y2 - $used) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set yy [expr {$cy + $i * $pitch}]
        paint_rect $cont [expr {$xc - $c / 2.0}] $yy [expr {$xc + $c / 2.0}] [expr {$yy + $c}]
    }
    # li1 over the contacts, to the rail
    set lw [expr {max([gcg::drc li_width], $c)}]
    set rail [expr {[dict get $p type] eq "p" ? 0 : [cur height]}]
    set ly1 [expr {min($cy - [gcg::drc li_licon_enc1], $rail)}]
    set ly2 [expr {max($cy + $used + [gcg::drc li_licon_enc1], $rail)}]
    paint_rect li1 [expr {$xc - $lw / 2.0}] $ly1 [expr {$xc + $lw / 2.0}] $ly2
    return [dict create diff [list $dx1 $y1 $dx2 $y2]]
}

# ---------------------------------------------------------------------------
# finish: save the cell in build/mag
# ---------------------------------------------------------------------------
proc gcg::gen::finish {} {
    variable cell
    set name [cur name]
    select top cell
    # given in microns: Magic converts to the grid of the moment
    property FIXED_BBOX "0um 0um [cur width]um [cur height]um"
    gcg::implants::apply $name
    set d [gcg::build mag]
    file mkdir $d
    save [file join $d $name]
    set c $cell
    set cell {}
    return $c
}

# the devices-and-nets layer on top of these primitives
source [file join [file dirname [file normalize [info script]]] cell.tcl]
