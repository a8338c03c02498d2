# strm.tcl -- a small GDSII stream reader and writer in plain Tcl.
#
# Why a hand reader: OpenROAD's odb (26Q2) holds GDS objects (dbGDSLib ...)
# but its Tcl interface has no GDS reader, and KLayout is the kit's DRC
# deck and XOR only; so every GDS the QA kit reads, in tclsh or in
# OpenROAD (qa/gcgqa), goes through this reader.
#
#   gcg::strm::read FILE                 whole library -> dict (see below)
#   gcg::strm::cellnames FILE            the structure names of a file (fast)
#   gcg::strm::flatten LIB CELL ?LAYERS? flattened polygons of one cell
#   gcg::strm::bbox POLYS                {x1 y1 x2 y2} of a polygon list
#   gcg::strm::transform POLYS ORIENT    R0 | MX | MY | R180 about the origin
#   gcg::strm::translate POLYS DX DY
#   gcg::strm::write FILE CELLS ?LIBNAME?  CELLS: dict name -> polygon list
#
# A library dict holds
#   dbu    database unit in metres (1e-9 for the kit and for Magic)
#   cells  dict name -> element list; an element is one of
#            {B layer datatype {x y x y ...}}          boundary or box
#            {P layer datatype width pathtype bgnext endext {x y ...}}
#            {S sname reflect mag angle {x y}}         structure reference
#            {A sname reflect mag angle cols rows {x y x y x y}}
#            {T layer texttype {x y} string}                 text (label)
# Nodes are skipped.  flatten ignores texts.
# A polygon (the result of flatten) is {layer datatype {x y x y ...}} in
# integer database units; paths become polygons (Manhattan paths only;
# another path is a numbered error, never a silent approximation).

namespace eval gcg::strm {
    # record types used here
    variable R
    array set R {
        HEADER 0x00 BGNLIB 0x01 LIBNAME 0x02 UNITS 0x03 ENDLIB 0x04
        BGNSTR 0x05 STRNAME 0x06 ENDSTR 0x07 BOUNDARY 0x08 PATH 0x09
        SREF 0x0a AREF 0x0b TEXT 0x0c LAYER 0x0d DATATYPE 0x0e WIDTH 0x0f
        XY 0x10 ENDEL 0x11 SNAME 0x12 COLROW 0x13 NODE 0x15 STRANS 0x1a
        MAG 0x1b ANGLE 0x1c PATHTYPE 0x21 BOX 0x2d BOXTYPE 0x2e
        BGNEXTN 0x30 ENDEXTN 0x31
    }

    # real8 bytes -> double (GDSII excess-64 base-16 format)
    proc real8_decode {bytes} {
        binary scan $bytes cu8 b
        set sign [expr {[lindex $b 0] & 0x80 ? -1.0 : 1.0}]
        set exp [expr {([lindex $b 0] & 0x7f) - 64}]
        set mant 0
        foreach c [lrange $b 1 end] { set mant [expr {$mant * 256 + $c}] }
        return [expr {$sign * $mant * pow(16.0, $exp) / pow(2.0, 56)}]
    }

    # double -> real8 bytes
    proc real8_encode {v} {
        if {$v == 0} { return [binary format cu8 {0 0 0 0 0 0 0 0}] }
        set sign 0
        if {$v < 0} { set sign 0x80; set v [expr {-$v}] }
        set exp 0
        while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr exp }
        while {$v < 0.0625} { set v [expr {$v * 16.0}]; incr exp -1 }
        set mant [expr {wide(round($v * pow(2.0, 56)))}]
        set out [list [expr {$sign | ($exp + 64)}]]
        set bytes {}
        for {set i 0} {$i < 7} {incr i} {
            set bytes [linsert $bytes 0 [expr {$mant & 0xff}]]
            set mant [expr {$mant >> 8}]
        }
        return [binary format cu8 [concat $out $bytes]]
    }

    proc slurp {file} {
        if {![file isfile $file] || ![file readable $file]} {
            return -code error "GCG-STRM-001 cannot read GDS file '$file'"
        }
        set fh [open $file rb]
        set data [::read $fh]
        close $fh
        return $data
    }

    # cellnames file -- structure names, reading only STRNAME records
    proc cellnames {file} {
        set data [slurp $file]
        set n [string length $data]
        set off 0
        set names {}
        while {$off + 4 <= $n} {
            binary scan $data @${off}Sucu len type
            if {$len < 4} {
                return -code error "GCG-STRM-002 malformed GDS '$file': record length $len at byte $off"
            }
            if {$type == 0x06} {
                lappend names [string trimright [string range $data [expr {$off + 4}] [expr {$off + $len - 1}]] "\0"]
            } elseif {$type == 0x04} {
                return $names
            }
            incr off $len
        }
        return -code error "GCG-STRM-002 malformed GDS '$file': no ENDLIB record"
    }

    # read file -- the whole library (see the header for the layout)
    proc read {file} {
        variable R
        set data [slurp $file]
        set n [string length $data]
        set off 0
        set cells [dict create]
        set dbu ""
        set cur ""
        set el {}
        set elems {}
        set done 0
        while {$off + 4 <= $n} {
            binary scan $data @${off}Sucu len type
            if {$len < 4 || $off + $len > $n} {
                return -code error "GCG-STRM-002 malformed GDS '$file': record length $len at byte $off"
            }
            set body [string range $data [expr {$off + 4}] [expr {$off + $len - 1}]]
            incr off $len
            switch -exact -- [format 0x%02x $type] {
                0x03 {
                    set dbu [real8_decode [string range $body 8 15]]
                }
                0x05 { set elems {} }
                0x06 { set cur [string trimright $body "\0"] }
                0x07 {
                    dict set cells $cur $elems
                    set cur ""
                }
                0x08 - 0x2d { set el [dict create kind B] }
                0x09 { set el [dict create kind P pathtype 0 bgnext 0 endext 0 width 0] }
                0x0a { set el [dict create kind S reflect 0 mag 1.0 angle 0.0] }
                0x0b { set el [dict create kind A reflect 0 mag 1.0 angle 0.0] }
                0x0c { set el [dict create kind T datatype 0] }
                0x15 { set el [dict create kind X] }
                0x16 { binary scan $body S v; dict set el datatype $v }
                0x19 { dict set el string [string trimright $body "\0"] }
                0x0d { binary scan $body S v; dict set el layer $v }
                0x0e - 0x2e { binary scan $body S v; dict set el datatype $v }
                0x0f { binary scan $body I v; dict set el width $v }
                0x21 { binary scan $body S v; dict set el pathtype $v }
                0x30 { binary scan $body I v; dict set el bgnext $v }
                0x31 { binary scan $body I v; dict set el endext $v }
                0x10 { binary scan $body I* v; dict set el xy $v }
                0x12 { dict set el sname [string trimright $body "\0"] }
                0x13 { binary scan $body SS c r; dict set el cols $c; dict set el rows $r }
                0x1a {
                    binary scan $body Su v
                    if {$v & 0x0006} {
                        return -code error "GCG-STRM-003 absolute magnification/angle in '$file' (cell $cur) is not supported"
                    }
                    dict set el reflect [expr {($v & 0x8000) ? 1 : 0}]
                }
                0x1b { dict set el mag [real8_decode $body] }
                0x1c { dict set el angle [real8_decode $body] }
                0x11 {
                    set e [finish_element $el $file $cur]
                    if {$e ne ""} { lappend elems $e }
                    set el {}
                }
                0x04 { set done 1; break }
                default {}
            }
        }
        if {!$done} {
            return -code error "GCG-STRM-002 malformed GDS '$file': no ENDLIB record"
        }
        if {$dbu eq ""} {
            return -code error "GCG-STRM-002 malformed GDS '$file': no UNITS record"
        }
        return [dict create dbu $dbu cells $cells]
    }

    proc finish_element {el file cell} {
        if {![dict exists $el kind]} {
            return -code error "GCG-STRM-002 malformed GDS '$file': ENDEL without element in cell $cell"
        }
        switch -exact -- [dict get $el kind] {
            B {
                return [list B [dict get $el layer] [dict get $el datatype] [dict get $el xy]]
            }
            P {
                return [list P [dict get $el layer] [dict get $el datatype] \
                    [dict get $el width] [dict get $el pathtype] \
                    [dict get $el bgnext] [dict get $el endext] [dict get $el xy]]
            }
            S {
                return [list S [dict get $el sname] [dict get $el reflect] \
                    [dict get $el mag] [dict get $el angle] [dict get $el xy]]
            }
            A {
                return [list A [dict get $el sname] [dict get $el reflect] \
                    [dict get $el mag] [dict get $el angle] \
                    [dict get $el cols] [dict get $el rows] [dict get $el xy]]
            }
            T {
                return [list T [dict get $el layer] [dict get $el datatype] \
                    [lrange [dict get $el xy] 0 1] [dict get $el string]]
            }
            default { return "" }
        }
    }

    # ---- geometry -----------------------------------------------------
    # A transform is {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty
    proc tcompose {outer inner} {
        lassign $outer a b c d e f
        lassign $inner p q r s t u
        return [list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] \
                     [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] \
                     [expr {$a*$t + $b*$u + $e}] [expr {$c*$t + $d*$u + $f}]]
    }

    # the GDS placement transform: reflect about x, magnify, rotate, move
    proc tplace {reflect mag angle x y} {
        set r [expr {$angle * acos(-1) / 180.0}]
        set co [expr {cos($r)}]
        set si [expr {sin($r)}]
        # snap exact quarter turns so that coordinates stay integers
        foreach v {co si} {
            set rv [expr {round([set $v])}]
            if {abs([set $v] - $rv) < 1e-12} { set $v $rv }
        }
        set fy [expr {$reflect ? -1 : 1}]
        return [list [expr {$mag*$co}] [expr {-$mag*$si*$fy}] \
                     [expr {$mag*$si}] [expr {$mag*$co*$fy}] $x $y]
    }

    proc tpoints {t pts} {
        lassign $t a b c d e f
        set out {}
        foreach {x y} $pts {
            lappend out [expr {round($a*$x + $b*$y + $e)}] [expr {round($c*$x + $d*$y + $f)}]
        }
        return $out
    }

    # Manhattan path -> rectangles (one per segment, extended by half the
    # width at inner joints and by the end extension at the ends)
    proc path_polys {layer dt width ptype bgn endx pts file cell} {
        set h [expr {abs($width) / 2}]
        if {abs($width) % 2} {
            return -code error "GCG-STRM-004 path of odd width $width in $file (cell $cell)"
        }
        switch -exact -- $ptype {
            0 { set e0 0; set e1 0 }
            2 { set e0 $h; set e1 $h }
            4 { set e0 $bgn; set e1 $endx }
            default {
                return -code error "GCG-STRM-004 path type $ptype (round) in $file (cell $cell) is not supported"
            }
        }
        set np [expr {[llength $pts] / 2}]
        set out {}
        for {set i 0} {$i < $np - 1} {incr i} {
            lassign [lrange $pts [expr {2*$i}] [expr {2*$i + 3}]] x1 y1 x2 y2
            set a [expr {$i == 0 ? $e0 : $h}]
            set b [expr {$i == $np - 2 ? $e1 : $h}]
            if {$y1 == $y2 && $x1 != $x2} {
                if {$x1 < $x2} { set lo [expr {$x1 - $a}]; set hi [expr {$x2 + $b}] } \
                else           { set lo [expr {$x2 - $b}]; set hi [expr {$x1 + $a}] }
                lappend out [list $layer $dt [list $lo [expr {$y1-$h}] $hi [expr {$y1-$h}] $hi [expr {$y1+$h}] $lo [expr {$y1+$h}]]]
            } elseif {$x1 == $x2 && $y1 != $y2} {
                if {$y1 < $y2} { set lo [expr {$y1 - $a}]; set hi [expr {$y2 + $b}] } \
                else           { set lo [expr {$y2 - $b}]; set hi [expr {$y1 + $a}] }
                lappend out [list $layer $dt [list [expr {$x1-$h}] $lo [expr {$x1+$h}] $lo [expr {$x1+$h}] $hi [expr {$x1-$h}] $hi]]
            } else {
                return -code error "GCG-STRM-004 non-Manhattan or zero-length path segment in $file (cell $cell)"
            }
        }
        return $out
    }

    # flatten lib cell ?layers? -- polygons {layer dt pts} of the cell and
    # everything it references; layers: list of "L/D" to keep (all if empty)
    proc flatten {lib cell {layers {}}} {
        if {![dict exists $lib cells $cell]} {
            return -code error "GCG-STRM-005 no cell '$cell' in the library"
        }
        set keep [dict create]
        foreach l $layers { dict set keep $l 1 }
        set out {}
        flatten_into $lib $cell {1 0 0 1 0 0} $keep out 0
        return $out
    }

    proc flatten_into {lib cell t keep outVar depth} {
        upvar 1 $outVar out
        if {$depth > 64} {
            return -code error "GCG-STRM-006 reference loop or too deep hierarchy at cell '$cell'"
        }
        if {![dict exists $lib cells $cell]} {
            return -code error "GCG-STRM-005 cell '$cell' is referenced but not defined"
        }
        foreach e [dict get $lib cells $cell] {
            switch -exact -- [lindex $e 0] {
                B {
                    lassign $e - l d pts
                    if {[dict size $keep] && ![dict exists $keep $l/$d]} continue
                    # GDS repeats the first point at the end; drop it
                    set pts [lrange $pts 0 end-2]
                    lappend out [list $l $d [tpoints $t $pts]]
                }
                P {
                    lassign $e - l d w pt b x pts
                    if {[dict size $keep] && ![dict exists $keep $l/$d]} continue
                    foreach p [path_polys $l $d $w $pt $b $x $pts "" $cell] {
                        lassign $p l d pp
                        lappend out [list $l $d [tpoints $t $pp]]
                    }
                }
                S {
                    lassign $e - s r m a xy
                    lassign $xy x y
                    flatten_into $lib $s [tcompose $t [tplace $r $m $a $x $y]] $keep out [expr {$depth + 1}]
                }
                A {
                    lassign $e - s r m a cols rows xy
                    lassign $xy x0 y0 xc yc xr yr
                    set dcx [expr {($xc - $x0) / double($cols)}]
                    set dcy [expr {($yc - $y0) / double($cols)}]
                    set drx [expr {($xr - $x0) / double($rows)}]
                    set dry [expr {($yr - $y0) / double($rows)}]
                    for {set i 0} {$i < $cols} {incr i} {
                        for {set j 0} {$j < $rows} {incr j} {
                            set x [expr {$x0 + $i*$dcx + $j*$drx}]
                            set y [expr {$y0 + $i*$dcy + $j*$dry}]
                            flatten_into $lib $s [tcompose $t [tplace $r $m $a $x $y]] $keep out [expr {$depth + 1}]
                        }
                    }
                }
            }
        }
    }

    proc bbox {polys} {
        set x1 ""
        foreach p $polys {
            foreach {x y} [lindex $p 2] {
                if {$x1 eq ""} { set x1 $x; set x2 $x; set y1 $y; set y2 $y; continue }
                if {$x < $x1} { set x1 $x }
                if {$x > $x2} { set x2 $x }
                if {$y < $y1} { set y1 $y }
                if {$y > $y2} { set y2 $y }
            }
        }
        if {$x1 eq ""} { return {} }
        return [list $x1 $y1 $x2 $y2]
    }

    # orientation about the origin: R0, MX (mirror about the x axis, y -> -y),
    # MY (x -> -x), R180
    proc transform {polys orient} {
        switch -exact -- $orient {
            R0   { return $polys }
            MX   { set t {1 0 0 -1 0 0} }
            MY   { set t {-1 0 0 1 0 0} }
            R180 { set t {-1 0 0 -1 0 0} }
            default { return -code error "GCG-STRM-007 unknown orientation '$orient' (R0 MX MY R180)" }
        }
        set out {}
        foreach p $polys {
            lappend out [list [lindex $p 0] [lindex $p 1] [tpoints $t [lindex $p 2]]]
        }
        return $out
    }

    proc translate {polys dx dy} {
        return [transform_t $polys [list 1 0 0 1 $dx $dy]]
    }
    proc transform_t {polys t} {
        set out {}
        foreach p $polys {
            lappend out [list [lindex $p 0] [lindex $p 1] [tpoints $t [lindex $p 2]]]
        }
        return $out
    }

    # ---- writer -------------------------------------------------------
    proc rec {type dtype payload} {
        set len [expr {4 + [string length $payload]}]
        return [binary format Sucucu $len $type $dtype]$payload
    }
    proc str {s} {
        if {[string length $s] % 2} { append s "\0" }
        return $s
    }

    # write file cells ?libname? ?dbu? -- cells: dict name -> element list;
    # an element is a polygon {layer dt pts} or a reference
    # {S sname reflect angle x y} (magnification 1)
    proc write {file cells {libname gcg} {dbu 1e-9}} {
        set now {1970 1 1 0 0 0}
        set d [rec 0x00 0x02 [binary format S 600]]
        append d [rec 0x01 0x02 [binary format S12 [concat $now $now]]]
        append d [rec 0x02 0x06 [str $libname]]
        append d [rec 0x03 0x05 [real8_encode [expr {$dbu / 1e-6}]][real8_encode $dbu]]
        dict for {name elems} $cells {
            append d [rec 0x05 0x02 [binary format S12 [concat $now $now]]]
            append d [rec 0x06 0x06 [str $name]]
            foreach e $elems {
                if {[lindex $e 0] eq "S"} {
                    lassign $e - s r a x y
                    append d [rec 0x0a 0x00 ""]
                    append d [rec 0x12 0x06 [str $s]]
                    if {$r || $a != 0} {
                        append d [rec 0x1a 0x01 [binary format Su [expr {$r ? 0x8000 : 0}]]]
                        if {$a != 0} { append d [rec 0x1c 0x05 [real8_encode $a]] }
                    }
                    append d [rec 0x10 0x03 [binary format I2 [list $x $y]]]
                    append d [rec 0x11 0x00 ""]
                    continue
                }
                lassign $e l dt pts
                if {[llength $pts] < 6 || [llength $pts] % 2} {
                    return -code error "GCG-STRM-008 polygon with [llength $pts] coordinates on $l/$dt"
                }
                if {[llength $pts] > 8190} {
                    return -code error "GCG-STRM-008 polygon with more than 4094 points on $l/$dt"
                }
                append d [rec 0x08 0x00 ""]
                append d [rec 0x0d 0x02 [binary format S $l]]
                append d [rec 0x0e 0x02 [binary format S $dt]]
                append d [rec 0x10 0x03 [binary format I* [concat $pts [lrange $pts 0 1]]]]
                append d [rec 0x11 0x00 ""]
            }
            append d [rec 0x07 0x00 ""]
        }
        append d [rec 0x04 0x00 ""]
        file mkdir [file dirname $file]
        set fh [open $file wb]
        puts -nonewline $fh $d
        close $fh
        return $file
    }
}
