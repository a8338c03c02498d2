# rc.tcl -- the layer and via RC of each RC corner of the block spec
# (block/spec.tcl `rc`), read at run time from the flow's and the kit's
# files (nothing of them is copied into the repository).  Every number
# carries its source: file and line.
#
#   gcg::rc::corner RC      RC is min, nom or max; a dict
#       layers  {LAYER {r R c C src_r TEXT src_c TEXT} ...}   kohm/um, pF/um
#       vias    {VIA {r R src_r TEXT} ...}                     kohm
#       wire    {signal LAYER clock LAYER src TEXT}
#   gcg::rc::setrc RC ?CORNER?   set_layer_rc / set_wire_rc lines (with
#                                -corner CORNER when given), each with its
#                                source as a comment
#
#   nom      the nominal file's figures as they are
#   min/max  nominal x kit(corner) / kit(nom): resistance from the tech
#            LEFs (RESISTANCE RPERSQ of a layer, RESISTANCE of a cut),
#            capacitance from the OpenRCX rules ("Metal <n> OVER 0", last
#            row, coupling + fringe)
#
# Errors: GCG-BLK-120 unknown RC corner, GCG-BLK-121 a layer or via
# missing from a source, GCG-BLK-122 a source that does not read as
# expected, GCG-BLK-123 a bad spec path.
source [file join [file dirname [file normalize [info script]]] spec.tcl]

namespace eval gcg::rc {
    # the routing layers (rule file tracks, bottom up: li1 is Metal 1 of
    # the OpenRCX rules) and the vias between them
    variable vias {mcon via via2 via3 via4}
    variable cache [dict create]
}

proc gcg::rc::layers {} {
    return [dict keys [gcg::rule tracks]]
}

# src KEY ?KIT-CORNER? -- the path of one RC source of the spec
proc gcg::rc::src {key {kc nom}} {
    lassign [gcg::spec::get rc $key] root rel
    switch -exact -- $root {
        FLOW_HOME { set base [gcg::flow] }
        PDK_ROOT  { set base [::file dirname [gcg::kit]] }
        default {
            return -code error "GCG-BLK-123 rc: spec rc $key: root '$root' is not FLOW_HOME or PDK_ROOT"
        }
    }
    set p [::file join $base [format $rel $kc]]
    if {![::file readable $p]} {
        return -code error "GCG-BLK-122 rc: cannot read the $key source '$p'"
    }
    return $p
}

# cite PATH LINE -- a source as it is printed: the path from its root
# variable, and the line
proc gcg::rc::cite {path line} {
    foreach {var base} [list FLOW_HOME [gcg::flow] PDK_ROOT [::file dirname [gcg::kit]]] {
        set base [::file normalize $base]
        if {[string first $base/ [::file normalize $path]] == 0} {
            return "\$$var[string range [::file normalize $path] [string length $base] end]:$line"
        }
    }
    return "$path:$line"
}

proc gcg::rc::lines {path} {
    return [split [gcg::readfile $path] \n]
}

# nominal -- the set_layer_rc lines of the nominal file: dict
#   layers {L {r R c C line N}} vias {V {r R line N}} file PATH
proc gcg::rc::nominal {} {
    variable vias
    set path [src nominal]
    set out [dict create file $path layers {} vias {}]
    set n 0
    foreach line [lines $path] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] ne "set_layer_rc"} continue
        set opts [dict create]
        foreach {k v} [lrange $w 1 end] { dict set opts $k $v }
        if {[dict exists $opts -layer]} {
            foreach k {-resistance -capacitance} {
                if {![dict exists $opts $k] || ![string is double -strict [dict get $opts $k]]} {
                    return -code error "GCG-BLK-122 rc: [cite $path $n]: no number after $k"
                }
            }
            dict set out layers [dict get $opts -layer] \
                [dict create r [dict get $opts -resistance] c [dict get $opts -capacitance] line $n]
        } elseif {[dict exists $opts -via]} {
            if {![dict exists $opts -resistance] || ![string is double -strict [dict get $opts -resistance]]} {
                return -code error "GCG-BLK-122 rc: [cite $path $n]: no number after -resistance"
            }
            dict set out vias [dict get $opts -via] [dict create r [dict get $opts -resistance] line $n]
        }
    }
    foreach l [layers] {
        if {![dict exists $out layers $l]} {
            return -code error "GCG-BLK-121 rc: no set_layer_rc of layer $l in '$path'"
        }
    }
    foreach v $vias {
        if {![dict exists $out vias $v]} {
            return -code error "GCG-BLK-121 rc: no set_layer_rc of via $v in '$path'"
        }
    }
    return $out
}

# tlef KC -- the resistance figures of the tech LEF of kit corner KC: dict
#   L|V {value X line N}  (a routing layer's RPERSQ, a cut layer's RESISTANCE)
proc gcg::rc::tlef {kc} {
    variable vias
    set path [src r $kc]
    set out [dict create]
    set layer ""
    set n 0
    foreach line [lines $path] {
        incr n
        set w [regexp -all -inline {[^\s;]+} $line]
        if {[lindex $w 0] eq "LAYER" && [llength $w] == 2} {
            set layer [lindex $w 1]
        } elseif {[lindex $w 0] eq "END" && [lindex $w 1] eq $layer} {
            set layer ""
        } elseif {$layer ne "" && [lindex $w 0] eq "RESISTANCE"} {
            set v [lindex $w end]
            if {![string is double -strict $v]} {
                return -code error "GCG-BLK-122 rc: [cite $path $n]: RESISTANCE without a number"
            }
            if {([lindex $w 1] eq "RPERSQ") == ($layer in [layers])} {
                dict set out $layer [dict create value $v line $n]
            }
        }
    }
    foreach l [concat [layers] $vias] {
        if {![dict exists $out $l]} {
            return -code error "GCG-BLK-121 rc: no RESISTANCE of $l in '$path'"
        }
    }
    return [dict create file $path figures $out]
}

# rcx KC -- the capacitance figures of the OpenRCX rules of kit corner KC:
# dict L {value C line N}, the last row of "Metal <n> OVER 0"
proc gcg::rc::rcx {kc} {
    set path [src c $kc]
    set text [lines $path]
    set out [dict create]
    set i 0
    foreach l [layers] {
        incr i
        set head [lsearch -exact $text "Metal $i OVER 0"]
        if {$head < 0} {
            return -code error "GCG-BLK-121 rc: no 'Metal $i OVER 0' ($l) in '$path'"
        }
        if {![regexp {^DIST count (\d+) width \S+$} [lindex $text $head+1] -> count]} {
            return -code error "GCG-BLK-122 rc: [cite $path [expr {$head + 2}]]: no 'DIST count N width W'"
        }
        set last [expr {$head + 1 + $count}]
        if {[lindex $text $last+1] ne "END DIST"} {
            return -code error "GCG-BLK-122 rc: [cite $path [expr {$head + 1}]]: the table does not hold $count rows"
        }
        set row [regexp -all -inline {\S+} [lindex $text $last]]
        lassign $row dist cc cf
        if {[llength $row] != 4 || ![string is double -strict $cc] || ![string is double -strict $cf]} {
            return -code error "GCG-BLK-122 rc: [cite $path [expr {$last + 1}]]: not a row 'dist coupling fringe resistance'"
        }
        if {$cc != 0} {
            return -code error "GCG-BLK-122 rc: [cite $path [expr {$last + 1}]]: the widest spacing still couples ($cc)"
        }
        dict set out $l [dict create value [expr {$cc + $cf}] line [expr {$last + 1}]]
    }
    return [dict create file $path figures $out]
}

# wire -- the set_wire_rc layers of the kit's OpenLane configuration
proc gcg::rc::wire {} {
    set path [src wire]
    set out [dict create]
    set n 0
    foreach line [lines $path] {
        incr n
        foreach {var key} {DATA_WIRE_RC_LAYER signal CLOCK_WIRE_RC_LAYER clock} {
            if {[regexp "^\\s*set\\s+::env\\($var\\)\\s+\"?(\\w+)\"?\\s*\$" $line -> l]} {
                dict set out $key $l
                dict set out src_$key [cite $path $n]
            }
        }
    }
    foreach key {signal clock} {
        if {![dict exists $out $key]} {
            return -code error "GCG-BLK-121 rc: no $key wire layer in '$path'"
        }
        if {[dict get $out $key] ni [layers]} {
            return -code error "GCG-BLK-122 rc: the $key wire layer '[dict get $out $key]' is not a routing layer"
        }
    }
    return $out
}

# corner RC -- the figures of RC corner min, nom or max (see the top)
proc gcg::rc::corner {rc} {
    variable cache
    variable vias
    if {$rc ni {min nom max}} {
        return -code error "GCG-BLK-120 rc: '$rc' is not an RC corner (min, nom, max)"
    }
    if {[dict exists $cache $rc]} { return [dict get $cache $rc] }
    set nom [nominal]
    set np [dict get $nom file]
    set out [dict create layers {} vias {} wire [wire]]
    if {$rc ne "nom"} {
        set rk [tlef $rc]; set rn [tlef nom]
        set ck [rcx $rc];  set cn [rcx nom]
    }
    foreach l [layers] {
        set f [dict get $nom layers $l]
        set r [dict get $f r]; set c [dict get $f c]
        set sr [cite $np [dict get $f line]]
        set sc $sr
        if {$rc ne "nom"} {
            foreach {x k n var src} [list r $rk $rn r sr c $ck $cn c sc] {
                set fk [dict get $k figures $l]; set fn [dict get $n figures $l]
                set $var [expr {[set $var] * [dict get $fk value] / [dict get $fn value]}]
                set $src "[set $src] x [cite [dict get $k file] [dict get $fk line]] / [cite [dict get $n file] [dict get $fn line]]"
            }
        }
        dict set out layers $l [dict create r $r c $c src_r $sr src_c $sc]
    }
    foreach v $vias {
        set f [dict get $nom vias $v]
        set r [dict get $f r]
        set sr [cite $np [dict get $f line]]
        if {$rc ne "nom"} {
            set fk [dict get $rk figures $v]; set fn [dict get $rn figures $v]
            set r [expr {$r * [dict get $fk value] / [dict get $fn value]}]
            append sr " x [cite [dict get $rk file] [dict get $fk line]] / [cite [dict get $rn file] [dict get $fn line]]"
        }
        dict set out vias $v [dict create r $r src_r $sr]
    }
    dict set cache $rc $out
    return $out
}

# setrc RC ?CORNER? -- OpenROAD commands that set the figures of RC corner
# RC (for the STA corner CORNER when given), each with its source
proc gcg::rc::setrc {rc {corner ""}} {
    set d [corner $rc]
    set opt [expr {$corner eq "" ? "" : " -corner $corner"}]
    set out {}
    dict for {l f} [dict get $d layers] {
        lappend out "# $l R [dict get $f src_r]" "# $l C [dict get $f src_c]"
        lappend out [format "set_layer_rc%s -layer %s -resistance %.10g -capacitance %.10g" \
                         $opt $l [dict get $f r] [dict get $f c]]
    }
    dict for {v f} [dict get $d vias] {
        lappend out "# $v R [dict get $f src_r]"
        lappend out [format "set_layer_rc%s -via %s -resistance %.10g" $opt $v [dict get $f r]]
    }
    set w [dict get $d wire]
    lappend out "# wire layers [dict get $w src_signal] [dict get $w src_clock]"
    lappend out "set_wire_rc$opt -signal -layer [dict get $w signal]"
    lappend out "set_wire_rc$opt -clock -layer [dict get $w clock]"
    return "[join $out \n]\n"
}
