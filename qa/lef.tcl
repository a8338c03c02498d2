# lef.tcl -- a LEF reader in plain Tcl, for the QA kit (the macro part of
# LEF 5.x: what a standard-cell library LEF holds).
#
# Why a hand reader: its callers run in plain tclsh (the LEF check of
# make signoff, block/tapreach.tcl, block/v2spice.tcl, the
# characterization), where OpenROAD's odb is not there.  The QA kit
# command (qa/gcgqa) runs in OpenROAD and reads LEF with odb
# (qa/odblef.tcl) instead.
#
#   gcg::lef::read FILE
#       -> dict of macro name -> dict with
#            class size {w h} origin {x y} site symmetry foreign
#            pins  dict name -> {direction use shape ports}
#                  ports: list of {layer {x1 y1 x2 y2}}
#            obs   list of {layer {x1 y1 x2 y2}}
#   gcg::lef::sites FILE -> dict of SITE name -> {class size symmetry}
#
# Errors: GCG-LEF-010 unreadable file, GCG-LEF-011 malformed statement (with
# the line), GCG-LEF-012 unterminated block, GCG-LEF-013 no MACRO.

source [file join [file dirname [file normalize [info script]]] lefdef.tcl]
namespace eval gcg::lef {}

# statements: {line words} where words is a statement ended by ';' (without
# it), a block opener ("MACRO name", "PIN name", "PORT", "OBS", "SITE name",
# ...) or a block closer ("END name", or "END" for PORT and OBS)
proc gcg::lef::statements {file} {
    if {![file readable $file]} {
        return -code error "GCG-LEF-010 cannot read LEF file '$file'"
    }
    set fh [open $file r]
    set text [::read $fh]
    close $fh
    set toks [gcg::lefdef::tokens $text]
    set n [llength $toks]
    set stmts {}
    set stack {}
    set i 0
    while {$i < $n} {
        set t  [lindex $toks $i]
        set ln [lindex $toks [expr {$i + 1}]]
        set top [lindex $stack end]
        set nxt  [lindex $toks [expr {$i + 2}]]
        set nxt2 [lindex $toks [expr {$i + 4}]]
        if {$t eq "END"} {
            if {$top in {PORT OBS}} {
                lappend stmts [list $ln END]
                set stack [lrange $stack 0 end-1]
                incr i 2
            } else {
                if {$nxt eq "" || $nxt eq ";"} {
                    return -code error "GCG-LEF-011 $file line $ln: END without a name"
                }
                lappend stmts [list $ln [list END $nxt]]
                if {$nxt ne "LIBRARY"} {
                    if {$stack eq ""} {
                        return -code error "GCG-LEF-011 $file line $ln: END $nxt without a block"
                    }
                    set stack [lrange $stack 0 end-1]
                }
                incr i 4
            }
            continue
        }
        if {$t in {PORT OBS} && $top ni {PORT OBS}} {
            lappend stmts [list $ln $t]
            lappend stack $t
            incr i 2
            continue
        }
        if {$t in {UNITS PROPERTYDEFINITIONS SPACING} && $stack eq ""} {
            lappend stmts [list $ln $t]
            lappend stack $t
            incr i 2
            continue
        }
        if {$t in {MACRO PIN SITE LAYER VIA VIARULE NONDEFAULTRULE}
            && $top ni {PORT OBS UNITS PROPERTYDEFINITIONS SPACING}
            && $nxt ne "" && $nxt ne ";" && $nxt2 ne ";"} {
            lappend stmts [list $ln [list $t $nxt]]
            lappend stack $t
            incr i 4
            continue
        }
        # a plain statement up to ';'
        set words [gcg::lefdef::statement $toks i]
        if {$i >= $n && [lindex $toks end-1] ne ";"} {
            return -code error "GCG-LEF-011 $file: statement '[join $words]' not ended by ';' (line $ln)"
        }
        lappend stmts [list $ln $words]
    }
    if {$stack ne ""} {
        return -code error "GCG-LEF-012 $file: [lindex $stack end] block not closed by END"
    }
    return $stmts
}

proc gcg::lef::num {file ln v} {
    if {![string is double -strict $v]} {
        return -code error "GCG-LEF-011 $file line $ln: '$v' is not a number"
    }
    return $v
}

proc gcg::lef::read {file} {
    set macros [dict create]
    set stack {}
    set m ""
    set pin ""
    set layer ""
    foreach s [statements $file] {
        lassign $s ln words
        set w0 [lindex $words 0]
        set ctx [lindex $stack end]
        switch -exact -- $w0 {
            MACRO {
                set m [lindex $words 1]
                dict set macros $m [dict create class "" size {} origin {0 0} site "" \
                    symmetry "" foreign "" pins [dict create] obs {}]
                lappend stack MACRO
            }
            PIN {
                if {$ctx ne "MACRO"} { return -code error "GCG-LEF-011 $file line $ln: PIN outside a MACRO" }
                set pin [lindex $words 1]
                dict set macros $m pins $pin [dict create direction "" use "" shape "" ports {}]
                lappend stack PIN
            }
            PORT { lappend stack PORT; set layer "" }
            OBS  {
                if {$ctx ne "MACRO"} { return -code error "GCG-LEF-011 $file line $ln: OBS outside a MACRO" }
                lappend stack OBS; set layer ""
            }
            SITE {
                if {$ctx eq "MACRO"} {
                    dict set macros $m site [lindex $words 1]
                } elseif {[llength $words] == 2 && $ctx eq ""} {
                    lappend stack SITE
                }
            }
            END {
                if {$stack eq ""} {
                    if {[lindex $words 1] eq "LIBRARY"} break
                    return -code error "GCG-LEF-011 $file line $ln: END without a block"
                }
                if {$ctx in {MACRO PIN SITE} && [llength $words] != 2} {
                    return -code error "GCG-LEF-011 $file line $ln: END of $ctx needs its name"
                }
                if {$ctx eq "MACRO" && [lindex $words 1] ne $m} {
                    return -code error "GCG-LEF-011 $file line $ln: END [lindex $words 1] closes MACRO $m"
                }
                if {$ctx eq "PIN" && [lindex $words 1] ne $pin} {
                    return -code error "GCG-LEF-011 $file line $ln: END [lindex $words 1] closes PIN $pin"
                }
                set stack [lrange $stack 0 end-1]
            }
            LAYER {
                if {$ctx in {PORT OBS}} { set layer [lindex $words 1] }
            }
            RECT {
                if {$ctx ni {PORT OBS}} continue
                set vals [lrange $words 1 end]
                if {[lindex $vals 0] eq "MASK"} { set vals [lrange $vals 2 end] }
                if {[llength $vals] != 4} {
                    return -code error "GCG-LEF-011 $file line $ln: RECT needs 4 numbers"
                }
                set r {}
                foreach v $vals { lappend r [num $file $ln $v] }
                lassign $r x1 y1 x2 y2
                set r [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                if {$layer eq ""} {
                    return -code error "GCG-LEF-011 $file line $ln: RECT before any LAYER"
                }
                if {$ctx eq "PORT"} {
                    dict with macros $m pins $pin { lappend ports [list $layer $r] }
                } else {
                    dict with macros $m { lappend obs [list $layer $r] }
                }
            }
            default {
                if {$ctx eq "MACRO"} {
                    switch -exact -- $w0 {
                        CLASS    { dict set macros $m class [lrange $words 1 end] }
                        SIZE     {
                            if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                                return -code error "GCG-LEF-011 $file line $ln: SIZE w BY h"
                            }
                            dict set macros $m size [list [num $file $ln [lindex $words 1]] [num $file $ln [lindex $words 3]]]
                        }
                        ORIGIN   { dict set macros $m origin [list [num $file $ln [lindex $words 1]] [num $file $ln [lindex $words 2]]] }
                        SYMMETRY { dict set macros $m symmetry [lrange $words 1 end] }
                        FOREIGN  { dict set macros $m foreign [lindex $words 1] }
                    }
                } elseif {$ctx eq "PIN"} {
                    switch -exact -- $w0 {
                        DIRECTION { dict set macros $m pins $pin direction [lindex $words 1] }
                        USE       { dict set macros $m pins $pin use [lindex $words 1] }
                        SHAPE     { dict set macros $m pins $pin shape [lindex $words 1] }
                    }
                }
            }
        }
    }
    if {[llength $stack] > 0} {
        return -code error "GCG-LEF-012 $file: [lindex $stack end] block not closed by END"
    }
    return $macros
}

# SITE definitions of a (technology) LEF
proc gcg::lef::sites {file} {
    set sites [dict create]
    set cur ""
    foreach s [statements $file] {
        lassign $s ln words
        set w0 [lindex $words 0]
        if {$w0 eq "SITE" && [llength $words] == 2 && $cur eq ""} {
            set cur [lindex $words 1]
            dict set sites $cur [dict create class "" size {} symmetry ""]
        } elseif {$cur ne "" && $w0 eq "END" && [lindex $words 1] eq $cur} {
            set cur ""
        } elseif {$cur ne ""} {
            switch -exact -- $w0 {
                CLASS    { dict set sites $cur class [lindex $words 1] }
                SYMMETRY { dict set sites $cur symmetry [lrange $words 1 end] }
                SIZE     { dict set sites $cur size [list [num $file $ln [lindex $words 1]] [num $file $ln [lindex $words 3]]] }
            }
        }
    }
    return $sites
}
