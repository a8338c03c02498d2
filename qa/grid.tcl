# grid.tcl -- QA kit checks (a) the site grid and (b, first half) pins on
# track crossings, on the macros (the form of gcg::lef::read) in integer
# database units (DBU per micron), so that "on the grid" is exact.
#
#   gcg::grid::site MACROS SITE DBU
#       SITE dict name w h (microns) -> findings
#       GCG-QA-101 the width is not a whole number of sites
#       GCG-QA-102 the height is not a whole number of rows (the site height)
#   gcg::grid::tracks MACROS TRACKS WIDTHS SITE DBU SIGNAL
#       TRACKS  layer -> dict xoff xpitch yoff ypitch (make_tracks, microns)
#       WIDTHS  layer -> the layer's minimum width (tech LEF WIDTH)
#       SIGNAL  cell -> the pins to check (signal pins)
#       -> findings
#       GCG-QA-111 a signal pin holds no access point on a track crossing of
#                  its layer in some placement: no square of the layer's
#                  width centred on a crossing (an x track and a y track of
#                  the layer) lies inside the pin's shapes of that layer
#       GCG-QA-113 a signal pin with no shape on a layer that has tracks
#
# Placements.  A cell is placed on a site of a row: its left edge at a
# multiple of the site width, its row at a multiple of the site height, N
# or FS in alternate rows, unflipped or flipped (FN, S) where its SYMMETRY
# allows it.  The crossings a pin sees depend on where the cell sits only
# through the residues of its origin modulo the track pitches: every
# residue reached by a multiple of the site is tried (one for a site as
# wide as the pitch).
namespace eval gcg::grid {}

proc gcg::grid::dbu {v dbu} {
    return [expr {wide(round($v * $dbu))}]
}

proc gcg::grid::gcd {a b} {
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

proc gcg::grid::site {macros site dbu} {
    set sw [dbu [dict get $site w] $dbu]
    set sh [dbu [dict get $site h] $dbu]
    set out {}
    dict for {c m} $macros {
        lassign [dict get $m size] w h
        set wi [dbu $w $dbu]
        set hi [dbu $h $dbu]
        if {$wi % $sw} {
            lappend out [dict create check site code GCG-QA-101 cell $c rule "width on the site grid ([dict get $site name])" \
                where "SIZE $w BY $h" measured [format %.3f $w] \
                limit [format "multiple of %.3f (nearest %.3f)" [dict get $site w] [expr {round(double($wi) / $sw) * [dict get $site w]}]]]
        }
        if {$hi % $sh || $hi == 0} {
            lappend out [dict create check site code GCG-QA-102 cell $c rule "height a whole number of rows ([dict get $site name])" \
                where "SIZE $w BY $h" measured [format %.3f $h] \
                limit [format "multiple of %.3f" [dict get $site h]]]
        }
    }
    return $out
}

# orientations a macro may take in rows (N and FS always: rows alternate)
proc gcg::grid::orients {m} {
    set o {N FS}
    if {"Y" in [dict get $m symmetry]} { lappend o FN S }
    return $o
}

# the placements of a cell: {orient dx dy} with dx, dy the residues of the
# cell's origin against the track grid of a layer (pitches px, py)
proc gcg::grid::residues {sw sh px py} {
    set nx [expr {$px / [gcd $sw $px]}]
    set ny [expr {$py / [gcd $sh $py]}]
    set xs {}
    for {set i 0} {$i < $nx} {incr i} { lappend xs [expr {($i * $sw) % $px}] }
    set ys {}
    for {set j 0} {$j < $ny} {incr j} { lappend ys [expr {($j * $sh) % $py}] }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

# rectangle of a pin in the cell's frame after its orientation (w, h dbu)
proc gcg::grid::orient {r o w h} {
    lassign $r x1 y1 x2 y2
    switch -exact -- $o {
        N  { return $r }
        FS { return [list $x1 [expr {$h - $y2}] $x2 [expr {$h - $y1}]] }
        FN { return [list [expr {$w - $x2}] $y1 [expr {$w - $x1}] $y2] }
        S  { return [list [expr {$w - $x2}] [expr {$h - $y2}] [expr {$w - $x1}] [expr {$h - $y1}]] }
    }
}

# first track coordinate >= v of tracks at off + k * pitch (k any integer)
proc gcg::grid::ceiltrack {v off pitch} {
    set k [expr {int(ceil(double($v - $off) / $pitch))}]
    return [expr {$off + $k * $pitch}]
}

# access RECTS A T DX DY -> {x y} of a crossing whose A-square lies in the
# union of RECTS (dbu, cell frame), or "" (T the layer's tracks in dbu, the
# cell origin at DX, DY of the track grid)
proc gcg::grid::access {rects a t dx dy} {
    lassign $t xo xp yo yp
    set half [expr {$a / 2.0}]
    # crossings in the cell frame: x = xo - dx + k xp
    set cxo [expr {$xo - $dx}]
    set cyo [expr {$yo - $dy}]
    # one rectangle holding the square
    set cands {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set x [ceiltrack [expr {$x1 + $half}] $cxo $xp]} {$x + $half <= $x2} {incr x $xp} {
            for {set y [ceiltrack [expr {$y1 + $half}] $cyo $yp]} {$y + $half <= $y2} {incr y $yp} {
                return [list $x $y]
            }
        }
        # crossings that may lie on the union of several rectangles
        for {set x [ceiltrack $x1 $cxo $xp]} {$x <= $x2} {incr x $xp} {
            for {set y [ceiltrack $y1 $cyo $yp]} {$y <= $y2} {incr y $yp} {
                lappend cands [list $x $y]
            }
        }
    }
    foreach p [lsort -unique $cands] {
        lassign $p x y
        set sq [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        if {[llength [gcg::qa::minus $sq $rects]] == 0} { return $p }
    }
    return ""
}

proc gcg::grid::tracks {macros tracks widths site dbu signal} {
    set sw [dbu [dict get $site w] $dbu]
    set sh [dbu [dict get $site h] $dbu]
    set out {}
    # gcg::qa::minus works to eps: in dbu here, half a unit
    set keep $gcg::qa::eps
    set gcg::qa::eps 0.5
    dict for {c m} $macros {
        if {![dict exists $signal $c]} continue
        lassign [dict get $m size] w h
        set wi [dbu $w $dbu]
        set hi [dbu $h $dbu]
        foreach pin [dict get $signal $c] {
            set bylayer [dict create]
            foreach port [dict get $m pins $pin ports] {
                lassign $port layer r
                if {![dict exists $tracks $layer]} continue
                dict lappend bylayer $layer [lmap v $r {dbu $v $dbu}]
            }
            if {[dict size $bylayer] == 0} {
                lappend out [dict create check tracks code GCG-QA-113 cell $c rule "signal pin on a routing layer" \
                    where "pin $pin" measured "no shape on [join [dict keys $tracks] /]" limit "a shape on a layer with tracks"]
                continue
            }
            set misses {}
            foreach o [orients $m] {
                set ok 1
                set missing ""
                # every residue of the placement must see a crossing on some layer
                set res [dict create]
                dict for {layer rects} $bylayer {
                    set t [dict get $tracks $layer]
                    set tt [lmap k {xoff xpitch yoff ypitch} {dbu [dict get $t $k] $dbu}]
                    dict set res $layer [list $tt [residues $sw $sh [lindex $tt 1] [lindex $tt 3]]]
                }
                # the pin is accessible at a placement when one of its
                # layers has a crossing there; placements are taken per
                # layer grid, which for one pin layer (the usual case) is
                # exact
                set found 0
                set fails {}
                dict for {layer rects} $bylayer {
                    lassign [dict get $res $layer] tt rs
                    lassign $rs xs ys
                    set a [dbu [dict get $widths $layer] $dbu]
                    set placed [lmap r $rects {orient $r $o $wi $hi}]
                    set all 1
                    foreach dx $xs {
                        foreach dy $ys {
                            if {[access $placed $a $tt $dx $dy] eq ""} {
                                set all 0
                                lappend fails "$layer offset [format %.3f [expr {double($dx) / $dbu}]] [format %.3f [expr {double($dy) / $dbu}]]"
                            }
                        }
                    }
                    if {$all} { set found 1; break }
                }
                if {!$found} { lappend misses "$o: [lindex $fails 0]" }
            }
            if {[llength $misses]} {
                lappend out [dict create check tracks code GCG-QA-111 cell $c rule "access point on a track crossing" \
                    where "pin $pin ([join [dict keys $bylayer] /]) [join $misses {; }]" \
                    measured 0 limit 1]
            }
        }
    }
    set gcg::qa::eps $keep
    return $out
}
