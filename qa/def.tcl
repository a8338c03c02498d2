# def.tcl -- a DEF reader in plain Tcl (the parts of DEF 5.x a placed and
# routed block needs checked).
#
# Why a hand reader: its callers (block/tapreach.tcl, block/flowcheck.tcl)
# run in plain tclsh after the flow, where OpenROAD's odb is not there.
#
#   gcg::def::read FILE
#       -> dict with
#            design      the DESIGN name
#            units       DBU per micron (UNITS DISTANCE MICRONS), "" if absent
#            diearea     list of {x y} points of DIEAREA (DBU)
#            rows        dict name -> {site x y orient nx ny stepx stepy}
#            components  dict name -> {cell x y orient status}
#                        status PLACED|FIXED|COVER (x y in DBU) or UNPLACED
#                        (x y orient "")
#            nets        dict name -> {pins {{inst pin} ...} routed 0|1}
#                        inst is PIN for a block pin; routed when the net
#                        has + ROUTED wiring
#            sections    names of the sections read (COMPONENTS, NETS, ...)
#   Coordinates are the file's integers (DBU); divide by units for microns.
#
# Errors: GCG-DEF-001 unreadable file, GCG-DEF-002 malformed statement (with
# the line), GCG-DEF-003 a section's count differs from its items,
# GCG-DEF-004 a section or the design not closed by END.

source [file join [file dirname [file normalize [info script]]] lefdef.tcl]
namespace eval gcg::def {
    # sections "NAME [count] ; items END NAME"; items start with '-'
    variable sections {VIAS NONDEFAULTRULES STYLES REGIONS
        COMPONENTS PINS PINPROPERTIES BLOCKAGES SLOTS FILLS SPECIALNETS NETS
        SCANCHAINS GROUPS PROPERTYDEFINITIONS}
}

proc gcg::def::int {file ln v} {
    if {![string is entier -strict $v]} {
        return -code error "GCG-DEF-002 $file line $ln: '$v' is not an integer"
    }
    return $v
}

# a point "( x y )" at words(i): -> {x y}; i is moved past it
proc gcg::def::point {file ln words iv} {
    upvar 1 $iv i
    if {[lindex $words $i] ne "(" || [lindex $words [expr {$i + 3}]] ne ")"} {
        return -code error "GCG-DEF-002 $file line $ln: expected ( x y ) in '[join $words]'"
    }
    set p [list [int $file $ln [lindex $words [expr {$i + 1}]]] [int $file $ln [lindex $words [expr {$i + 2}]]]]
    incr i 4
    return $p
}

# "- name cell [+ PLACED|FIXED|COVER ( x y ) orient | + UNPLACED | + ...]"
proc gcg::def::component {file ln words} {
    if {[llength $words] < 3 || [string index [lindex $words 2] 0] in {+ ( ""}} {
        return -code error "GCG-DEF-002 $file line $ln: component needs '- name cell': '[join $words]'"
    }
    lassign $words - name cell
    set c [list $cell "" "" "" UNPLACED]
    set n [llength $words]
    for {set i 3} {$i < $n} {incr i} {
        if {[lindex $words $i] ne "+"} continue
        set kw [lindex $words [expr {$i + 1}]]
        if {$kw in {PLACED FIXED COVER}} {
            set i [expr {$i + 2}]
            lassign [point $file $ln $words i] x y
            set orient [lindex $words $i]
            if {$orient ni {N S E W FN FS FE FW}} {
                return -code error "GCG-DEF-002 $file line $ln: component $name: '$orient' is not an orientation"
            }
            set c [list $cell $x $y $orient $kw]
        } elseif {$kw eq "UNPLACED"} {
            set c [list $cell "" "" "" UNPLACED]
        }
    }
    return [list $name $c]
}

# "- name ( inst pin ) ... [+ ...]": connections up to the first '+'
proc gcg::def::net {file ln words} {
    set name [lindex $words 1]
    if {$name eq "" || $name in {( +}} {
        return -code error "GCG-DEF-002 $file line $ln: net needs '- name': '[join $words]'"
    }
    set i 2
    if {$name eq "MUSTJOIN"} { set i 1; set name "" }
    set pins {}
    set n [llength $words]
    while {$i < $n && [lindex $words $i] ne "+"} {
        if {[lindex $words $i] ne "("} {
            return -code error "GCG-DEF-002 $file line $ln: net $name: expected '( inst pin )' at '[lindex $words $i]'"
        }
        set j [lsearch -exact -start $i $words ")"]
        if {$j < $i + 3} {
            return -code error "GCG-DEF-002 $file line $ln: net $name: unclosed or short connection"
        }
        lappend pins [lrange $words [expr {$i + 1}] [expr {$i + 2}]]
        set i [expr {$j + 1}]
    }
    set routed 0
    for {} {$i < $n} {incr i} {
        if {[lindex $words $i] eq "+" && [lindex $words [expr {$i + 1}]] eq "ROUTED"} { set routed 1 }
    }
    return [list $name [dict create pins $pins routed $routed]]
}

proc gcg::def::read {file} {
    variable sections
    if {![file readable $file] || [file isdirectory $file]} {
        return -code error "GCG-DEF-001 cannot read DEF file '$file'"
    }
    set fh [open $file r]
    set text [::read $fh]
    close $fh
    set toks [gcg::lefdef::tokens $text]
    set n [llength $toks]
    set d [dict create design "" units "" diearea {} rows [dict create] \
               components [dict create] nets [dict create] sections {}]
    set sec ""      ;# the open section
    set count ""    ;# its declared count
    set items 0
    set ended 0
    set i 0
    while {$i < $n} {
        set t  [lindex $toks $i]
        set ln [lindex $toks [expr {$i + 1}]]
        if {$t eq "END"} {
            set what [lindex $toks [expr {$i + 2}]]
            incr i 4
            if {$sec ne "" && $what eq $sec} {
                if {$count ne "" && $items != $count} {
                    return -code error "GCG-DEF-003 $file line $ln: $sec says $count, has $items"
                }
                set sec ""
                continue
            }
            if {$sec eq "" && $what eq "DESIGN"} { set ended 1; break }
            return -code error "GCG-DEF-002 $file line $ln: END $what [expr {$sec eq {} ? {outside a section} : "inside $sec"}]"
        }
        # a statement up to ';'
        set words [gcg::lefdef::statement $toks i]
        if {$i >= $n && [lindex $toks end-1] ne ";"} {
            return -code error "GCG-DEF-002 $file line $ln: statement '[join [lrange $words 0 7]]' not ended by ';'"
        }
        set w0 [lindex $words 0]
        if {$sec ne ""} {
            if {$sec eq "PROPERTYDEFINITIONS"} continue
            if {$w0 ne "-"} {
                return -code error "GCG-DEF-002 $file line $ln: $sec item does not start with '-': '[join [lrange $words 0 7]]'"
            }
            incr items
            switch -exact -- $sec {
                COMPONENTS {
                    lassign [component $file $ln $words] name c
                    if {[dict exists $d components $name]} {
                        return -code error "GCG-DEF-002 $file line $ln: component $name twice"
                    }
                    dict set d components $name $c
                }
                NETS {
                    lassign [net $file $ln $words] name v
                    dict set d nets $name $v
                }
            }
            continue
        }
        if {$w0 in $sections} {
            if {$w0 in [dict get $d sections]} {
                return -code error "GCG-DEF-002 $file line $ln: second $w0 section"
            }
            set sec $w0
            set items 0
            set count ""
            if {$w0 ne "PROPERTYDEFINITIONS"} {
                if {[llength $words] != 2} {
                    return -code error "GCG-DEF-002 $file line $ln: '$w0 count ;' expected"
                }
                set count [int $file $ln [lindex $words 1]]
            }
            dict lappend d sections $w0
            continue
        }
        switch -exact -- $w0 {
            DESIGN { dict set d design [lindex $words 1] }
            UNITS {
                if {[llength $words] != 4 || [lrange $words 1 2] ne {DISTANCE MICRONS}} {
                    return -code error "GCG-DEF-002 $file line $ln: 'UNITS DISTANCE MICRONS n ;' expected"
                }
                set u [int $file $ln [lindex $words 3]]
                if {$u <= 0} {
                    return -code error "GCG-DEF-002 $file line $ln: UNITS $u"
                }
                dict set d units $u
            }
            DIEAREA {
                set j 1
                set pts {}
                while {$j < [llength $words]} { lappend pts [point $file $ln $words j] }
                if {[llength $pts] < 2} {
                    return -code error "GCG-DEF-002 $file line $ln: DIEAREA needs two points or more"
                }
                dict set d diearea $pts
            }
            ROW {
                # ROW name site x y orient [DO nx BY ny [STEP sx sy]] [+ ...]
                lassign $words - name site x y orient
                set nx 1; set ny 1; set sx 0; set sy 0
                if {[lindex $words 6] eq "DO"} {
                    if {[lindex $words 8] ne "BY"} {
                        return -code error "GCG-DEF-002 $file line $ln: ROW $name: DO nx BY ny"
                    }
                    set nx [lindex $words 7]; set ny [lindex $words 9]
                    if {[lindex $words 10] eq "STEP"} { set sx [lindex $words 11]; set sy [lindex $words 12] }
                }
                if {$orient ni {N S E W FN FS FE FW}} {
                    return -code error "GCG-DEF-002 $file line $ln: ROW $name: '$orient' is not an orientation"
                }
                set r [list $site]
                foreach v [list $x $y] { lappend r [int $file $ln $v] }
                lappend r $orient
                foreach v [list $nx $ny $sx $sy] { lappend r [int $file $ln $v] }
                dict set d rows $name $r
            }
        }
    }
    if {$sec ne ""} {
        return -code error "GCG-DEF-004 $file: $sec section not closed by END $sec"
    }
    if {!$ended} {
        return -code error "GCG-DEF-004 $file: no END DESIGN"
    }
    return $d
}
