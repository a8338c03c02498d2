# xor.tcl -- is any of our cells a copy of a kit cell?
#
# Every cell of sky130_fd_sc_hd (the kit's GDS) and sky130_fd_sc_hs (the
# flow's GDS) is laid over each of our cells, boundary on boundary, in the
# four orientations R0, MX, MY and R180, and the two are XORed per layer
# group:
#     diff/tap  diff 65/20 + tap 65/44     li1   67/20
#     poly      66/20                      mcon  67/44
#     licon     licon1 66/44               met1  68/20
# (layer numbers from the rule file).  The fraction of a group is
#     area(ours XOR kit) / area(ours OR kit)
# summed over the group's layers (0 when both cells have nothing on it,
# 1 when only one of them has).  The threshold is the rule file's
# [gcg::rule xor equal_fraction].  A pair is EQUAL when diff/tap and poly
# are both below it: a front-end copy (the devices kept, li1/mcon/met1
# redrawn), or a full copy when every group is below it.  One extra met1
# square, or any rewiring, leaves the front end as it was, so it is found.
#
# Boundary.  A cell's boundary is its prBoundary 235/4 when it has one
# (ours, from Magic), else its areaid.standardc 81/4 (the kit's cells
# carry that marker and no prBoundary), else the bounding box of its
# shapes on the compared layers; the report names which.  An orientation
# mirrors the cell about the centre of its boundary (the boundary maps
# onto itself), and the two boundaries are then aligned lower-left on
# lower-left: placed in a row, that is where a copy would sit.
#
# Nearest kit cell.  For each of our cells, the kit cell and orientation
# with the smallest front-end fraction (the larger of diff/tap and poly);
# ties go to the smaller fraction over all six groups.
#
# Rails only.  A cell of ours with no shape on diff/tap or poly (the fill
# cells) holds only the rails of the site and their contacts, which every
# library on the same site and rail width draws alike; it has no front end
# to copy.  Its nearest kit cell is found on all six groups and reported
# with its fractions, with the verdict "rails-only" (neither equal nor
# clear, not counted in total).
#
# Bound (exact, conservative).  Region areas do not change under R0, MX,
# MY, R180 or a translation, and for one layer |A XOR B| >= |a - b|,
# where a and b are the two areas.  With d = sum |a - b| and
# s = sum (a + b) over a group's layers, the fraction X / ((X + s) / 2) is
# increasing in X, so it is at least 2d / (d + s).  Kit cells are taken in
# increasing order of the largest such bound over the deciding groups, and
# the search stops at the first whose bound is both above the nearest
# fraction found so far and at or above the threshold: no later kit cell
# can be nearer or equal.  The widths and heights of the boundaries are
# not used to skip a pair (a copy drawn into a wider boundary keeps its
# regions), only to report them.
#
# Geometry.  Every shape is cut into rectangles and each layer is kept as
# its union, a list of horizontal bands {y1 y2 {x1 x2 x1 x2 ...}}
# (disjoint sorted intervals, neighbouring bands with the same intervals
# merged); the intersection area of two such regions is a merge over
# bands and intervals, in integer nm^2.  The kit's geometry is read once
# per process.  KLayout then XORs each of our cells against its nearest
# kit cell again (a DRC-language script written here at run time, on the
# original shapes as placed), and every layer's XOR and OR area must
# equal ours.
#
#   klayout_xor CELLS REPORT ?-work DIR?
#       CELLS: {name gdsfile ...} (our cells; top cell = name)
#       returns a dict
#         threshold  the equality fraction
#         kitcells   number of kit cells compared against
#         pairs      kit cells x orientations x our cells
#         exact      pairs whose XOR was computed (the rest are bounded)
#         cells      dict ours -> dict {file boundary w h nearest lib
#                    orient kitboundary kitw kith fractions {group f ...}
#                    frontend all verdict copy}; verdict EQUAL, clear or
#                    rails-only; copy full or front-end when EQUAL, else ""
#         matches    {{ours kit orient frontend} ...} every pair below the
#                    threshold
#         equal      our cells whose nearest kit cell is EQUAL
#         checked    pairs KLayout recomputed
#       and writes the text report REPORT.
#   Errors: GCG-XOR-001 wrong arguments, GCG-XOR-002 missing GDS, cell or
#           shapes, GCG-XOR-003 klayout failed, GCG-XOR-004 database unit
#           not a multiple of 1 nm, GCG-XOR-005 KLayout's areas differ from
#           ours, GCG-XOR-006 no valid threshold in the rule file,
#           GCG-KIT-00n nokit / noflow, GCG-STRM-00n unreadable GDS,
#           GCG-GDS-012 a slanted edge.
#
# As a program:
#   tclsh xor.tcl REPORT            our cells (gcg::cells, build/gds/<c>.gds)
#   tclsh xor.tcl REPORT NAME=GDS ...
# exits 1 when any of our cells equals a kit cell, 2 on an error.

source [file join [file dirname [file normalize [info script]]] .. .. common gcg.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. qa strm.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. qa gds.tcl]

namespace eval gcg::xor {
    # group -> its layers "L/D", in report order
    variable groups [dict create \
        diff/tap [list [join [gcg::gdslayer diff] /] [join [gcg::gdslayer tap] /]] \
        poly     [list [join [gcg::gdslayer poly] /]] \
        licon    [list [join [gcg::gdslayer licon1] /]] \
        li1      [list [join [gcg::gdslayer li1] /]] \
        mcon     [list [join [gcg::gdslayer mcon] /]] \
        met1     [list [join [gcg::gdslayer met1] /]]]
    # the groups that decide a front-end copy
    variable frontend {diff/tap poly}
    variable orients {R0 MX MY R180}
    # boundary layers, in order of preference
    variable boundaries [list \
        prBoundary       [join [gcg::gdslayer prBoundary] /] \
        areaid.standardc [join [gcg::gdslayer areaid.standardc] /]]
    variable kitcache {}

    proc layers {} {
        variable groups
        set out {}
        dict for {g ls} $groups { lappend out {*}$ls }
        return $out
    }

    # the equality fraction, from the rule file
    proc threshold {} {
        if {[catch {gcg::rule xor equal_fraction} t]} {
            return -code error "GCG-XOR-006 no xor equal_fraction in rules/sky130_gcg.tcl: $t"
        }
        if {![string is double -strict $t] || $t <= 0 || $t >= 1} {
            return -code error "GCG-XOR-006 xor equal_fraction '$t' is not a number between 0 and 1"
        }
        return $t
    }

    # polygons of a cell on the compared and boundary layers, in nanometres
    proc cellpolys {lib cell} {
        variable boundaries
        set p [gcg::strm::flatten $lib $cell [concat [layers] [dict values $boundaries]]]
        set s [expr {[dict get $lib dbu] / 1e-9}]
        if {abs($s - 1.0) < 1e-6} { return $p }
        if {abs($s - round($s)) > 1e-6 || round($s) < 1} {
            return -code error "GCG-XOR-004 database unit [dict get $lib dbu] is not a multiple of 1 nm"
        }
        set s [expr {int(round($s))}]
        return [gcg::strm::transform_t $p [list $s 0 0 $s 0 0]]
    }

    # union of rectangles {x1 y1 x2 y2} -> bands {y1 y2 {x1 x2 ...}}
    proc bands {rects} {
        if {![llength $rects]} { return {} }
        set ys {}
        foreach r $rects { lappend ys [lindex $r 1] [lindex $r 3] }
        set ys [lsort -integer -unique $ys]
        set rects [lsort -integer -index 1 $rects]
        set n [llength $rects]
        set k 0
        set active {}
        set out {}
        set prev {}
        set prevtop ""
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            while {$k < $n && [lindex $rects $k 1] <= $ya} {
                lappend active [lindex $rects $k]
                incr k
            }
            set keep {}
            foreach r $active { if {[lindex $r 3] > $ya} { lappend keep $r } }
            set active $keep
            set iv {}
            set cx1 ""
            foreach r [lsort -integer -index 0 $active] {
                lassign $r x1 - x2
                if {$cx1 eq ""} { set cx1 $x1; set cx2 $x2; continue }
                if {$x1 <= $cx2} {
                    if {$x2 > $cx2} { set cx2 $x2 }
                } else {
                    lappend iv $cx1 $cx2
                    set cx1 $x1
                    set cx2 $x2
                }
            }
            if {$cx1 ne ""} { lappend iv $cx1 $cx2 }
            if {![llength $iv]} continue
            if {$prevtop eq $ya && $iv eq $prev} {
                lset out end 1 $yb
            } else {
                lappend out [list $ya $yb $iv]
            }
            set prev $iv
            set prevtop $yb
        }
        return $out
    }

    proc area {bands} {
        set a 0
        foreach b $bands {
            lassign $b y1 y2 iv
            set w 0
            foreach {x1 x2} $iv { incr w [expr {$x2 - $x1}] }
            incr a [expr {($y2 - $y1) * $w}]
        }
        return $a
    }

    # area of the intersection of two band lists
    proc isect {a b} {
        set na [llength $a]
        set nb [llength $b]
        set i 0
        set j 0
        set total 0
        while {$i < $na && $j < $nb} {
            lassign [lindex $a $i] ay1 ay2 ia
            lassign [lindex $b $j] by1 by2 ib
            set lo [expr {max($ay1, $by1)}]
            set hi [expr {min($ay2, $by2)}]
            if {$hi > $lo} {
                # length of the intersection of two sorted interval lists
                set len 0
                set p 0
                set q 0
                set np [llength $ia]
                set nq [llength $ib]
                while {$p < $np && $q < $nq} {
                    set u1 [lindex $ia $p]
                    set u2 [lindex $ia [expr {$p + 1}]]
                    set v1 [lindex $ib $q]
                    set v2 [lindex $ib [expr {$q + 1}]]
                    set l [expr {max($u1, $v1)}]
                    set h [expr {min($u2, $v2)}]
                    if {$h > $l} { incr len [expr {$h - $l}] }
                    if {$u2 < $v2} { incr p 2 } else { incr q 2 }
                }
                incr total [expr {($hi - $lo) * $len}]
            }
            if {$ay2 < $by2} { incr i } else { incr j }
        }
        return $total
    }

    # bands of a cell normalized to [0,W]x[0,H], in orientation o (about
    # the boundary centre)
    proc orient {bands o w h} {
        switch -exact -- $o {
            R0   { return $bands }
            MX   { set fx 0; set fy 1 }
            MY   { set fx 1; set fy 0 }
            R180 { set fx 1; set fy 1 }
            default { return -code error "GCG-XOR-001 unknown orientation '$o' (R0 MX MY R180)" }
        }
        set out {}
        foreach b $bands {
            lassign $b y1 y2 iv
            if {$fy} {
                set t [expr {$h - $y2}]
                set y2 [expr {$h - $y1}]
                set y1 $t
            }
            if {$fx} {
                set m {}
                foreach {x1 x2} $iv { set m [linsert $m 0 [expr {$w - $x2}] [expr {$w - $x1}]] }
                set iv $m
            }
            lappend out [list $y1 $y2 $iv]
        }
        if {$fy} { set out [lreverse $out] }
        return $out
    }

    # the polygons of a normalized cell in orientation o, still in [0,W]x[0,H]
    proc orientpolys {polys o w h} {
        switch -exact -- $o {
            R0   { return $polys }
            MX   { set d [list 0 $h] }
            MY   { set d [list $w 0] }
            R180 { set d [list $w $h] }
            default { return -code error "GCG-XOR-001 unknown orientation '$o' (R0 MX MY R180)" }
        }
        return [gcg::strm::translate [gcg::strm::transform $polys $o] {*}$d]
    }

    # geometry of one cell: dict
    #   boundary  which boundary (prBoundary, areaid.standardc, bbox)
    #   w h       its size (nm)
    #   polys     the compared shapes, moved so the boundary starts at 0 0
    #   bands     dict layer -> bands (R0)
    #   areas     dict layer -> area
    proc geometry {lib cell} {
        variable boundaries
        set p [cellpolys $lib $cell]
        set by [dict create]
        foreach q $p { dict lappend by [lindex $q 0]/[lindex $q 1] $q }
        set bsrc bbox
        set box {}
        dict for {name l} $boundaries {
            if {[dict exists $by $l]} {
                set bsrc $name
                set box [gcg::strm::bbox [dict get $by $l]]
                break
            }
        }
        set keep {}
        foreach l [layers] {
            if {[dict exists $by $l]} { lappend keep {*}[dict get $by $l] }
        }
        if {$bsrc eq "bbox"} { set box [gcg::strm::bbox $keep] }
        if {![llength $box]} { set box {0 0 0 0} }
        lassign $box bx1 by1 bx2 by2
        set keep [gcg::strm::translate $keep [expr {-$bx1}] [expr {-$by1}]]
        set rects [dict create]
        foreach q $keep {
            set l [lindex $q 0]/[lindex $q 1]
            foreach r [gcg::gds::polygon_rects [lindex $q 2]] { dict lappend rects $l $r }
        }
        set bands [dict create]
        set areas [dict create]
        foreach l [layers] {
            set b {}
            if {[dict exists $rects $l]} { set b [bands [dict get $rects $l]] }
            dict set bands $l $b
            dict set areas $l [area $b]
        }
        return [dict create boundary $bsrc w [expr {$bx2 - $bx1}] h [expr {$by2 - $by1}] \
            polys $keep bands $bands areas $areas]
    }

    # the kit cells: list of {lib cell geometry}; read once per process
    proc kitcells {} {
        variable kitcache
        if {[llength $kitcache]} { return $kitcache }
        set out {}
        foreach {tag file} [list hd [gcg::kitfile hd_gds] hs [gcg::flowfile hs_gds]] {
            set lib [gcg::strm::read $file]
            foreach c [lsort [dict keys [dict get $lib cells]]] {
                lappend out [list $tag $c [geometry $lib $c]]
            }
        }
        set kitcache $out
        return $out
    }

    # lower bound of a group's fraction from the two cells' areas alone
    proc bound {ga gb g} {
        variable groups
        set d 0
        set s 0
        foreach l [dict get $groups $g] {
            set a [dict get $ga areas $l]
            set b [dict get $gb areas $l]
            incr d [expr {abs($a - $b)}]
            incr s [expr {$a + $b}]
        }
        if {$s == 0} { return 0.0 }
        return [expr {2.0 * $d / ($d + $s)}]
    }

    # per-layer {xor or} areas of ours against kit cell kb in orientation o
    proc layerareas {ga gb o layers} {
        set out [dict create]
        set w [dict get $gb w]
        set h [dict get $gb h]
        foreach l $layers {
            set a [dict get $ga areas $l]
            set b [dict get $gb areas $l]
            set i 0
            if {$a > 0 && $b > 0} {
                set i [isect [dict get $ga bands $l] [orient [dict get $gb bands $l] $o $w $h]]
            }
            dict set out $l [list [expr {$a + $b - 2 * $i}] [expr {$a + $b - $i}]]
        }
        return $out
    }

    # fractions of the given groups: dict group -> fraction
    proc fractions {ga gb o glist} {
        variable groups
        set out [dict create]
        foreach g $glist {
            set x 0
            set u 0
            dict for {l xu} [layerareas $ga $gb $o [dict get $groups $g]] {
                incr x [lindex $xu 0]
                incr u [lindex $xu 1]
            }
            dict set out $g [expr {$u == 0 ? 0.0 : double($x) / $u}]
        }
        return $out
    }

    proc maxof {d} {
        set m 0.0
        dict for {k v} $d { if {$v > $m} { set m $v } }
        return $m
    }

    # nearest kit cell of one of our cells: dict {nearest lib orient
    # fractions frontend all judged matches exact}
    proc nearest {ga kit t} {
        variable groups
        variable frontend
        variable orients
        set all [dict keys $groups]
        set judged 0
        foreach g $frontend {
            foreach l [dict get $groups $g] {
                if {[dict get $ga areas $l] > 0} { set judged 1 }
            }
        }
        set deciding [expr {$judged ? $frontend : $all}]
        # order the kit cells by their bound
        set order {}
        set i 0
        foreach k $kit {
            set lb 0.0
            foreach g $deciding {
                set b [bound $ga [lindex $k 2] $g]
                if {$b > $lb} { set lb $b }
            }
            lappend order [list $lb $i]
            incr i
        }
        set order [lsort -real -index 0 $order]
        set best {}
        set bkey1 Inf
        set bkey2 Inf
        set matches {}
        set exact 0
        foreach e $order {
            lassign $e lb i
            if {$lb > $bkey1 && $lb >= $t} break
            lassign [lindex $kit $i] tag kc gb
            foreach o $orients {
                incr exact
                set f [fractions $ga $gb $o $deciding]
                set key1 [maxof $f]
                if {$judged && $key1 < $t} { lappend matches [list $kc $o $key1] }
                if {$key1 > $bkey1} continue
                set fa [fractions $ga $gb $o $all]
                set key2 [maxof $fa]
                if {$key1 < $bkey1 || $key2 < $bkey2} {
                    set bkey1 $key1
                    set bkey2 $key2
                    set best [dict create nearest $kc lib $tag orient $o fractions $fa \
                        frontend [maxof [dict filter $fa script {g v} {expr {$g in $frontend}}]] \
                        all $key2 index $i]
                }
            }
        }
        dict set best judged $judged
        dict set best matches $matches
        dict set best exact $exact
        return $best
    }

    # KLayout: XOR and OR area of every compared layer of each pair;
    # pairs {{polysA polysB} ...}; returns a list (one per pair) of dicts
    # layer -> {xor or} in nm^2
    proc klayout_areas {pairs work} {
        file mkdir $work
        set gds [file join $work pairs.gds]
        set out [file join $work areas.txt]
        set drc [file join $work areas.drc]
        set log [file join $work klayout.log]
        file delete -force $out
        # one top cell holding every pair, so that the layout has one top
        set cells [dict create]
        set top {}
        set i 0
        foreach pr $pairs {
            lassign $pr pa pb
            dict set cells A$i $pa
            dict set cells B$i $pb
            lappend top [list S A$i 0 0 0 0] [list S B$i 0 0 0 0]
            incr i
        }
        dict set cells XORCHECK $top
        gcg::strm::write $gds $cells
        set s "# written by signoff/klayout/xor.tcl: XOR and OR area per layer of each pair\n"
        append s "src = layout([tclrb $gds])\n"
        append s "File.open([tclrb $out], \"w\") do |f|\n"
        for {set i 0} {$i < [llength $pairs]} {incr i} {
            foreach l [layers] {
                lassign [split $l /] ln dt
                append s "  a = src.cell(\"A$i\").input($ln, $dt)\n"
                append s "  b = src.cell(\"B$i\").input($ln, $dt)\n"
                append s "  f.puts(\"$i $l %.6f %.6f\" % \[(a ^ b).area, (a | b).area\])\n"
            }
        }
        append s "end\n"
        gcg::writefile $drc $s
        set rc [catch {exec klayout -b -r $drc >$log 2>@1} msg]
        if {$rc || ![file exists $out]} {
            set tail ""
            if {[file readable $log]} {
                set tail [join [lrange [split [string trim [gcg::readfile $log]] \n] end-5 end] \n]
            }
            return -code error "GCG-XOR-003 klayout failed on $drc (log $log): $msg\n$tail"
        }
        set res [lrepeat [llength $pairs] {}]
        foreach line [split [string trim [gcg::readfile $out]] \n] {
            lassign $line i l x u
            # um^2 at a database unit of 1 nm -> nm^2
            set d [lindex $res $i]
            dict set d $l [list [expr {wide(round($x * 1e6))}] [expr {wide(round($u * 1e6))}]]
            lset res $i $d
        }
        return $res
    }

    # a Tcl string as a Ruby string literal
    proc tclrb {s} {
        return "\"[string map {\\ \\\\ \" \\\" # \\#} $s]\""
    }

    proc fmt {f} {
        return [format %.4f $f]
    }
}

proc klayout_xor {args} {
    set usage "klayout_xor CELLS REPORT ?-work DIR?"
    if {[llength $args] != 2 && [llength $args] != 4} {
        return -code error "GCG-XOR-001 wrong arguments: $usage"
    }
    lassign $args cells report
    set work [gcg::build run xor]
    if {[llength $args] == 4} {
        if {[lindex $args 2] ne "-work" || [lindex $args 3] eq ""} {
            return -code error "GCG-XOR-001 wrong arguments: $usage"
        }
        set work [lindex $args 3]
    }
    if {$report eq ""} {
        return -code error "GCG-XOR-001 wrong arguments: empty REPORT; $usage"
    }
    if {![llength $cells] || [llength $cells] % 2} {
        return -code error "GCG-XOR-001 CELLS must be a list {name gdsfile ...}"
    }
    set t [gcg::xor::threshold]
    # read ours first, so that a missing file stops before the kit is read
    set ours [dict create]
    foreach {name file} $cells {
        if {[dict exists $ours $name]} {
            return -code error "GCG-XOR-001 cell '$name' given twice"
        }
        if {![file isfile $file]} {
            return -code error "GCG-XOR-002 no GDS file '$file' for cell $name"
        }
        set lib [gcg::strm::read $file]
        if {![dict exists $lib cells $name]} {
            return -code error "GCG-XOR-002 no cell '$name' in '$file'"
        }
        set g [gcg::xor::geometry $lib $name]
        if {![llength [dict get $g polys]]} {
            return -code error "GCG-XOR-002 cell '$name' in '$file' has no shape on [gcg::xor::layers]"
        }
        dict set ours $name [list $file $g]
    }
    set kit [gcg::xor::kitcells]
    set groups [dict keys $gcg::xor::groups]

    set res [dict create]
    set matches {}
    set equal {}
    set nexact 0
    set checks {}
    dict for {name fg} $ours {
        lassign $fg file g
        set n [gcg::xor::nearest $g $kit $t]
        incr nexact [dict get $n exact]
        foreach m [dict get $n matches] { lappend matches [list $name {*}$m] }
        set copy ""
        if {![dict get $n judged]} {
            set verdict rails-only
        } elseif {[dict get $n frontend] < $t} {
            set verdict EQUAL
            set copy [expr {[dict get $n all] < $t ? "full" : "front-end"}]
            lappend equal $name
        } else {
            set verdict clear
        }
        set kg [lindex $kit [dict get $n index] 2]
        dict set res $name [dict create file $file boundary [dict get $g boundary] \
            w [dict get $g w] h [dict get $g h] \
            nearest [dict get $n nearest] lib [dict get $n lib] orient [dict get $n orient] \
            kitboundary [dict get $kg boundary] kitw [dict get $kg w] kith [dict get $kg h] \
            fractions [dict get $n fractions] frontend [dict get $n frontend] \
            all [dict get $n all] verdict $verdict copy $copy]
        lappend checks [list $name [dict get $g polys] \
            [gcg::xor::orientpolys [dict get $kg polys] [dict get $n orient] [dict get $kg w] [dict get $kg h]] \
            $g $kg [dict get $n orient]]
    }

    # KLayout recomputes each nearest pair from the shapes as placed
    set ka [gcg::xor::klayout_areas [lmap c $checks {lrange $c 1 2}] $work]
    foreach c $checks k $ka {
        lassign $c name - - g kg o
        set mine [gcg::xor::layerareas $g $kg $o [gcg::xor::layers]]
        foreach l [gcg::xor::layers] {
            if {![dict exists $k $l]} {
                return -code error "GCG-XOR-005 KLayout gave no area for $name on $l"
            }
            if {[dict get $k $l] ne [dict get $mine $l]} {
                return -code error "GCG-XOR-005 $name against [dict get $res $name nearest] [dict get $res $name orient] on $l: XOR/OR area [dict get $mine $l] nm^2 here, [dict get $k $l] nm^2 in KLayout"
            }
        }
    }

    # ---- report
    set nk [llength $kit]
    set norient [llength $gcg::xor::orients]
    set npairs [expr {$nk * $norient * [dict size $ours]}]
    set counts [dict create EQUAL 0 clear 0 rails-only 0]
    dict for {name r} $res { dict incr counts [dict get $r verdict] }
    set nhd 0
    foreach k $kit { if {[lindex $k 0] eq "hd"} { incr nhd } }

    set s "klayout_xor: our cells against every cell of sky130_fd_sc_hd and sky130_fd_sc_hs\n"
    append s "groups     [join [lmap {g ls} $gcg::xor::groups {set _ $g=[join $ls +]}] { }]\n"
    append s "fraction   area(ours XOR kit) / area(ours OR kit) per group (0 when both are empty)\n"
    append s "threshold  $t (rules/sky130_gcg.tcl, xor equal_fraction)\n"
    append s "equal      when diff/tap and poly are both below the threshold (front-end copy;\n"
    append s "           a full copy has every group below it); a cell without diff/tap and poly\n"
    append s "           holds only rails and is reported as rails-only, not judged\n"
    append s "alignment  boundary lower-left on lower-left, orientations $gcg::xor::orients about the\n"
    append s "           boundary centre; boundary = prBoundary 235/4, else areaid.standardc 81/4, else bbox\n"
    append s "nearest    smallest front-end fraction (max of diff/tap and poly), then smallest max over all groups\n"
    append s "kit        [gcg::kitfile hd_gds] ($nhd cells)\n"
    append s "           [gcg::flowfile hs_gds] ([expr {$nk - $nhd}] cells)\n"
    append s "kitcells   $nk\n"
    append s "ourcells   [dict size $ours]\n"
    append s "pairs      $npairs (kit cells x orientations x our cells)\n"
    append s "exact      $nexact (XOR computed; the others bounded by their areas)\n"
    append s "klayout    [llength $checks] nearest pairs XORed again by KLayout, every layer's area equal\n"
    append s "equal      [dict get $counts EQUAL]\n"
    append s "clear      [dict get $counts clear]\n"
    append s "rails-only [dict get $counts rails-only]\n"
    append s "matches    [llength $matches]\n"
    append s "total      [llength $equal]\n"
    append s "\n"
    set hdr [format "%-30s %-16s %-30s %-5s" cell boundary "nearest kit cell" orient]
    foreach g $groups { append hdr [format " %8s" $g] }
    append hdr [format " %8s %8s  %s" front all verdict]
    append s "# $hdr\n"
    dict for {name r} $res {
        set line [format "%-30s %-16s %-30s %-5s" $name \
            "[dict get $r boundary]" [dict get $r nearest] [dict get $r orient]]
        foreach g $groups { append line [format " %8s" [gcg::xor::fmt [dict get $r fractions $g]]] }
        set v [dict get $r verdict]
        if {[dict get $r copy] ne ""} { append v " ([dict get $r copy] copy)" }
        append line [format " %8s %8s  %s" [gcg::xor::fmt [dict get $r frontend]] \
            [gcg::xor::fmt [dict get $r all]] $v]
        append s "$line\n"
    }
    append s "\n"
    dict for {name r} $res {
        append s [format "size %-30s %d x %d nm (%s); %s %d x %d nm (%s)\n" $name \
            [dict get $r w] [dict get $r h] [dict get $r boundary] \
            [dict get $r nearest] [dict get $r kitw] [dict get $r kith] [dict get $r kitboundary]]
    }
    foreach m $matches {
        lassign $m o k or f
        append s "MATCH $o $k $or [gcg::xor::fmt $f]\n"
    }
    foreach e $equal {
        append s "EQUAL $e [dict get $res $e nearest] [dict get $res $e orient] [dict get $res $e copy]\n"
    }
    gcg::writefile $report $s
    return [dict create threshold $t kitcells $nk pairs $npairs exact $nexact \
        cells $res matches $matches equal $equal checked [llength $checks]]
}

# ---- program -----------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $::argv] < 1 || [string match *=* [lindex $::argv 0]]} {
            error "GCG-XOR-001 wrong arguments: xor.tcl REPORT ?NAME=GDS ...?"
        }
        set report [lindex $::argv 0]
        set cells {}
        if {[llength $::argv] == 1} {
            foreach c [gcg::cells] { lappend cells $c [gcg::build gds $c.gds] }
        } else {
            foreach a [lrange $::argv 1 end] {
                if {![regexp {^([^=]+)=(.+)$} $a -> n f]} {
                    error "GCG-XOR-001 wrong argument '$a': expected NAME=GDS"
                }
                lappend cells $n $f
            }
        }
        set r [klayout_xor $cells $report]
        puts [gcg::readfile $report]
    } msg]} {
        puts stderr $msg
        exit 2
    }
    if {[llength [dict get $r equal]]} { exit 1 }
}
