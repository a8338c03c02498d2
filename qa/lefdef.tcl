# lefdef.tcl -- the token syntax LEF and DEF share, for qa/lef.tcl and
# qa/def.tcl.
#   gcg::lefdef::tokens TEXT          flat list {token line ...}
#   gcg::lefdef::statement TOKS IVAR  the words from index IVAR up to the
#                                     next ';' (IVAR moves past it), or
#                                     {} with IVAR at the end when no ';'
#                                     closes them (the caller raises its error)
namespace eval gcg::lefdef {}

# tokens of TEXT as a flat list {token line ...}; comments (#...) dropped, a
# quoted string is one token, a ';' glued to a word is its own token
proc gcg::lefdef::tokens {text} {
    set out {}
    set ln 0
    foreach line [split $text \n] {
        incr ln
        if {[string first "\"" $line] < 0} {
            set i [string first "#" $line]
            if {$i >= 0} { set line [string range $line 0 [expr {$i - 1}]] }
            set words [regexp -all -inline {\S+} $line]
        } else {
            set words [regexp -all -inline {"[^"]*"|[^\s"#]+|#.*} $line]
            set cut [lsearch -glob $words #*]
            if {$cut >= 0} { set words [lrange $words 0 [expr {$cut - 1}]] }
        }
        foreach t $words {
            if {[string length $t] > 1 && [string index $t end] eq ";"} {
                lappend out [string range $t 0 end-1] $ln ";" $ln
            } else {
                lappend out $t $ln
            }
        }
    }
    return $out
}

proc gcg::lefdef::statement {toks ivar} {
    upvar 1 $ivar i
    set n [llength $toks]
    set words {}
    while {$i < $n && [lindex $toks $i] ne ";"} {
        lappend words [lindex $toks $i]
        incr i 2
    }
    if {$i < $n} { incr i 2 }
    return $words
}
