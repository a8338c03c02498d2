# generator.test -- the rule file and the cell generator's contract.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

proc gen_case {name} {
    lassign [gcg::test::magic [gcg::path tests cases gen run.tcl] \
        [dict create GCG_CASE [gcg::path tests cases gen $name.tcl] GCG_BUILD [gcg::test::out gen]] \
        [gcg::test::out run gen_$name]] code out
    if {![regexp -line {^GCG-RESULT (.*)$} $out -> r]} { return "no result: $out" }
    return $r
}

test gen-1.1 {rule file: a row is nine met1 pitches, a site one li1 pitch} -body {
    list [expr {abs([gcg::rule site height] - 9 * [gcg::track met1 pitch]) < 1e-9}] \
         [expr {[gcg::rule site width] == [gcg::track li1 pitch]}]
} -result {1 1}

test gen-1.2 {rule file: implant bands implant_space apart around the nwell edge, on Magic's lambda grid; side keep-out half of difftap.3} -body {
    set sn [gcg::rule template implant_split_n]
    set sp [gcg::rule template implant_split_p]
    set g [gcg::rule template hint_grid]
    list [expr {abs($sp - $sn - [gcg::drc implant_space]) < 1e-9}] \
         [expr {$sn < [gcg::rule template nwell_y] && $sp > [gcg::rule template nwell_y]}] \
         [expr {abs($sn / $g - round($sn / $g)) < 1e-6 && abs($sp / $g - round($sp / $g)) < 1e-6}] \
         [expr {abs([gcg::rule template diff_keepout] - [gcg::drc diff_space] / 2.0) < 1e-9}]
} -result {1 1 1 1}

test gen-1.3 {rule file: an unknown key is a numbered error} -body {
    catch {gcg::rule template nosuchkey} msg
    set msg
} -match glob -result {GCG-RULE-001 *}

test gen-1.4 {rule file: an unknown kit rule is a numbered error} -body {
    catch {gcg::drc nosuchrule} msg
    set msg
} -match glob -result {GCG-RULE-001 *}

test gen-1.5 {rule file: tap distance keeps every diffusion within LU.2/LU.3 reach} -body {
    expr {[gcg::rule tap distance] < [gcg::drc latchup_reach]}
} -result 1

test gen-2.1 {generator: an unknown transistor type is refused} -body {
    gen_case bad_type
} -match glob -result {GCG-GEN-020 *}

test gen-2.2 {generator: an unknown parameter is refused} -body {
    gen_case bad_param
} -match glob -result {GCG-GEN-004 *width*}

test gen-2.3 {generator: a diffusion inside the implant keep-out is refused} -body {
    gen_case keepout
} -match glob -result {GCG-GEN-025 *}

test gen-2.4 {generator: a pin with no on-track access point is refused} -body {
    gen_case pin_off_track
} -match glob -result {GCG-GEN-051 *}

test gen-2.5 {generator: drawing before a cell is open is refused} -body {
    gen_case no_cell
} -match glob -result {GCG-GEN-001 *}

# ---- cells from devices and nets (generator/cell.tcl) -------------------
test gen-3.1 {cell: an inverter from devices and nets is three sites with its ports} -body {
    gen_case cell_ok
} -result {ok 3 {VGND VPWR VNB VPB A Y}}

test gen-3.2 {cell: a chain that is not d0 g1 d1 ... is refused} -body {
    gen_case cell_bad_chain
} -match glob -result {GCG-GEN-070 *chain*}

test gen-3.3 {cell: a gate on a rail is refused} -body {
    gen_case cell_rail_gate
} -match glob -result {GCG-GEN-073 *}

test gen-3.4 {cell: a VPWR contact on the nfet row is refused} -body {
    gen_case cell_wrong_rail
} -match glob -result {GCG-GEN-072 *}

test gen-3.5 {cell: a pin on no device is refused} -body {
    gen_case cell_pin_nowhere
} -match glob -result {GCG-GEN-070 *pin Z*}

test gen-3.6 {cell: an unknown router is refused} -body {
    gen_case cell_bad_route
} -match glob -result {GCG-GEN-070 *route must be orders or negotiate*}

test gen-3.7 {cell: the negotiating router wires an inverter (its pins on tracks, on li1)} -body {
    gen_case cell_negotiate
} -result {ok 3 {VGND VPWR VNB VPB A Y}}

test gen-3.8 {cell: a probe on a pin is refused (a probe labels an internal net)} -body {
    gen_case cell_bad_probe
} -match glob -result {GCG-GEN-070 *probe Y*}

# ---- cells of parts (generator/cell.tcl, parts) ------------------------
test gen-3.9 {cell of parts: a buffer of two inverter parts, the net between them across the cut, each part with its own router} -body {
    gen_case cell_parts
} -result {ok 5 {VGND VPWR VNB VPB A Y}}

test gen-3.10 {cell of parts: more nets across a cut than cut rows is refused} -body {
    gen_case cell_parts_rows
} -match glob -result {GCG-GEN-083 *2 nets cross from first to second*}

test gen-3.11 {cell of parts: devices outside the parts, a single part, strips closer than two columns are refused} -body {
    list [gen_case cell_parts_bad] [gen_case cell_parts_one] [gen_case cell_parts_gap]
} -match glob -result {{GCG-GEN-070 *'n' goes in each part*} {GCG-GEN-070 *two parts at least} {GCG-GEN-070 *gap must be*}}

# ---- the router alone (generator/route.tcl, plain Tcl) ------------------
source [gcg::path generator route.tcl]
# two contacts of net a on a 7-column grid, li1 only, nothing in the way
proc route_spec {fixed nets {pins {}}} {
    return [dict create xs {0.24 0.48 0.72 0.96 1.2 1.44 1.68} rows {1 2 3 4 5 6 7} \
        fixed $fixed nets $nets pins $pins]
}
test gen-4.1 {router: two contacts joined on li1, without met1} -body {
    set r [gcg::route::run [route_spec {} {a {{contact {{2 1}}} {contact {{6 5}}}}}]]
    list [dict get $r met1] [expr {[llength [lsearch -all -index 0 [dict get $r shapes] li1]] > 0}]
} -result {0 1}

test gen-4.2 {router: a wall of another net on li1 sends the net to met1} -body {
    # net b's li1 wall across the whole grid between the two contacts
    set wall [list [list li1 0.0 1.13 2.0 1.46 b]]
    set r [gcg::route::run [route_spec $wall {a {{contact {{2 1}}} {contact {{6 5}}}}}]]
    list [dict get $r met1] [expr {[llength [lsearch -all -index 0 [dict get $r shapes] mcon]] >= 2}]
} -result {1 1}

test gen-4.3 {router: no way around li1 and met1 walls is a numbered error} -body {
    set wall [list [list li1 0.0 1.13 2.0 1.46 b] [list met1 0.0 0.0 2.0 3.33 b]]
    catch {gcg::route::run [route_spec $wall {a {{contact {{2 1}}} {contact {{6 5}}}}}]} msg
    set msg
} -match glob -result {GCG-GEN-080 *}

test gen-4.4 {router: every added shape keeps li.3 from the other net} -body {
    set wall [list [list li1 0.0 1.13 1.2 1.46 b]]
    set r [gcg::route::run [route_spec $wall {a {{contact {{2 1}}} {contact {{2 5}}}}}]]
    set bad 0
    foreach s [dict get $r shapes] {
        if {[lindex $s 0] eq "li1" && [gcg::route::gap [lrange $s 1 4] {0.0 1.13 1.2 1.46}] < [gcg::drc li_space] - 1e-6} { incr bad }
    }
    set bad
} -result 0

test gen-4.5 {router: a pin gets an access point on an li1 track} -body {
    # the contact's li1 at x 0.72 (a track) over rows 1 and 2
    set r [gcg::route::run [route_spec {{li1 0.635 0.47 0.805 1.01 a}} {a {{contact {{2 1} {2 2}}}}} a]]
    lassign [dict get $r access a] x y
    expr {round(($x - [gcg::track li1 offset]) / [gcg::track li1 pitch] * 1000) % 1000}
} -result 0

# ---- the negotiating router alone (generator/negotiate.tcl) -------------
source [gcg::path generator negotiate.tcl]
# two nets whose straight li1 paths cross: a from row 1 to row 7 on
# column 3, b from column 0 to column 6 on row 4
proc cross_spec {} {
    return [route_spec {} {a {{contact {{3 1}}} {contact {{3 7}}}} b {{contact {{0 4}}} {contact {{6 4}}}}}]
}
proc spaced {shapes} {
    set bad 0
    foreach s $shapes {
        foreach t $shapes {
            if {[lindex $s 5] eq [lindex $t 5] || [lindex $s 0] ne [lindex $t 0] || [lindex $s 0] ni {li1 met1}} continue
            if {[gcg::route::gap [lrange $s 1 4] [lrange $t 1 4]] < [gcg::route::space [lindex $s 0]] - 1e-6} { incr bad }
        }
    }
    return $bad
}

test gen-5.1 {negotiating router: two contacts joined on li1, without met1} -body {
    set r [gcg::route::negotiate [route_spec {} {a {{contact {{2 1}}} {contact {{6 5}}}}}]]
    list [dict get $r met1] [expr {[llength [lsearch -all -index 0 [dict get $r shapes] li1]] > 0}]
} -result {0 1}

test gen-5.2 {negotiating router: two crossing nets, one goes up to met1, no spacing broken} -body {
    set r [gcg::route::negotiate [cross_spec]]
    list [dict get $r met1] [spaced [dict get $r shapes]]
} -result {1 0}

test gen-5.3 {negotiating router: the crossing nets on li1 alone cannot be wired (numbered error)} -body {
    # met1 rows none: both nets must stay on li1
    set saved [gcg::rule wiring met1_rows]
    dict set gcg::rules wiring met1_rows {}
    set code [catch {gcg::route::negotiate [cross_spec]} msg]
    dict set gcg::rules wiring met1_rows $saved
    list $code $msg
} -match glob -result {1 {GCG-GEN-082 *}}

test gen-5.4 {negotiating router: a wall of another net on li1 sends the net to met1} -body {
    set wall [list [list li1 0.0 1.13 2.0 1.46 b]]
    set r [gcg::route::negotiate [route_spec $wall {a {{contact {{2 1}}} {contact {{6 5}}}}}]]
    list [dict get $r met1] [expr {[llength [lsearch -all -index 0 [dict get $r shapes] mcon]] >= 2}] [spaced [concat $wall [dict get $r shapes]]]
} -result {1 1 0}

test gen-5.6 {negotiating router: a drawing failure makes the failing net's resources near it dearer, not those far off} -body {
    set s [route_spec {} {a {{contact {{2 1}}} {contact {{6 5}}}}}]
    set gcg::route::spec $s
    gcg::route::nc::build $s
    lsort [gcg::route::nc::around [gcg::route::sq 2 1] {n,2,1 n,6,5 lh,2,1 lh,5,5}]
} -result {lh,2,1 n,2,1}

test gen-5.5 {negotiating router: a pin gets an access point on an li1 track} -body {
    set r [gcg::route::negotiate [route_spec {{li1 0.635 0.47 0.805 1.01 a}} {a {{contact {{2 1} {2 2}}}}} a]]
    lassign [dict get $r access a] x y
    expr {round(($x - [gcg::track li1 offset]) / [gcg::track li1 pitch] * 1000) % 1000}
} -result 0

cleanupTests
