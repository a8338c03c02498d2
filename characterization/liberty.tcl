# liberty.tcl -- read, query and compare Liberty files.
#
#   gcg::lib::parse TEXT        syntax tree of a Liberty text
#   gcg::lib::readlib FILE       syntax tree of a Liberty file
#   gcg::lib::cells TREE        names of the cells
#   gcg::lib::cell TREE NAME    the cell group
#   gcg::lib::table ...         the index and value lists of a timing table
#   gcg::lib::interp TABLE S C  bilinear interpolation (like OpenSTA)
#   gcg::lib::check REF NEW     compare two Liberty files (structure equal,
#                               numbers within tolerance); see libcheck
#
# A node of the tree is a dict:
#   kind group|simple|complex, name, args (list of strings, quotes
#   removed), value (simple only), children (group only), line
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval gcg::lib {

    # tokens TEXT -- {token line} pairs; comments and line continuations go
    proc tokens {text} {
        regsub -all {\\\r?\n} $text " " text
        set out {}
        set line 1
        set n [string length $text]
        set i 0
        while {$i < $n} {
            set c [string index $text $i]
            if {$c eq "\n"} { incr line; incr i; continue }
            if {[string is space $c]} { incr i; continue }
            if {$c eq "/" && [string index $text $i+1] eq "*"} {
                set j [string first "*/" $text $i+2]
                if {$j < 0} {
                    return -code error "GCG-LIB-002 line $line: comment not closed"
                }
                incr line [regexp -all {\n} [string range $text $i $j]]
                set i [expr {$j + 2}]
                continue
            }
            if {$c eq "\""} {
                set j [string first "\"" $text $i+1]
                if {$j < 0} {
                    return -code error "GCG-LIB-002 line $line: string not closed"
                }
                set s [string range $text $i $j]
                lappend out $s $line
                incr line [regexp -all {\n} $s]
                set i [expr {$j + 1}]
                continue
            }
            if {[string first $c "{}();:,"] >= 0} {
                lappend out $c $line
                incr i
                continue
            }
            regexp -start $i -indices {[^\s{}();:,"]+} $text r
            set j [lindex $r 1]
            lappend out [string range $text $i $j] $line
            set i [expr {$j + 1}]
        }
        return $out
    }

    proc Unquote {t} {
        if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
        return $t
    }

    # parse TEXT -- the top group of a Liberty text; GCG-LIB-002 on a
    # syntax error
    proc parse {text} {
        set toks [tokens $text]
        set pos 0
        set node [Stmt $toks pos]
        if {[dict get $node kind] ne "group"} {
            return -code error "GCG-LIB-002 line [dict get $node line]: the file does not start with a group"
        }
        if {$pos < [llength $toks]} {
            return -code error "GCG-LIB-002 line [lindex $toks $pos+1]: text after the end of the library group"
        }
        return $node
    }

    proc Tok {toks posv} {
        upvar 1 $posv pos
        if {$pos >= [llength $toks]} {
            return -code error "GCG-LIB-002 unexpected end of file"
        }
        set t [lindex $toks $pos]
        incr pos 2
        return $t
    }

    proc Expect {toks posv want} {
        upvar 1 $posv pos
        set line [lindex $toks $pos+1]
        set t [Tok $toks pos]
        if {$t ne $want} {
            return -code error "GCG-LIB-002 line $line: expected '$want', found '$t'"
        }
    }

    proc Stmt {toks posv} {
        upvar 1 $posv pos
        set line [lindex $toks $pos+1]
        set name [Tok $toks pos]
        if {[string first $name "{}();:,"] >= 0} {
            return -code error "GCG-LIB-002 line $line: expected a name, found '$name'"
        }
        set t [Tok $toks pos]
        if {$t eq ":"} {
            set v {}
            while {[lindex $toks $pos] ni {; \} ""}} {
                lappend v [Unquote [Tok $toks pos]]
            }
            if {[lindex $toks $pos] eq ";"} { incr pos 2 }
            return [dict create kind simple name $name args {} value [join $v " "] line $line]
        }
        if {$t ne "("} {
            return -code error "GCG-LIB-002 line $line: expected ':' or '(' after '$name', found '$t'"
        }
        set args {}
        while {[lindex $toks $pos] ne ")"} {
            set a [Tok $toks pos]
            if {$a eq ","} continue
            if {[string first $a "{};:"] >= 0} {
                return -code error "GCG-LIB-002 line $line: unexpected '$a' in the arguments of '$name'"
            }
            lappend args [Unquote $a]
        }
        incr pos 2
        if {[lindex $toks $pos] eq "\{"} {
            incr pos 2
            set kids {}
            while {[lindex $toks $pos] ne "\}"} {
                if {$pos >= [llength $toks]} {
                    return -code error "GCG-LIB-002 group '$name' of line $line is not closed"
                }
                lappend kids [Stmt $toks pos]
            }
            incr pos 2
            return [dict create kind group name $name args $args children $kids line $line]
        }
        if {[lindex $toks $pos] eq ";"} { incr pos 2 }
        return [dict create kind complex name $name args $args line $line]
    }

    # read FILE -- the tree of a Liberty file; GCG-LIB-001 if unreadable
    proc readlib {file} {
        if {![file readable $file]} {
            return -code error "GCG-LIB-001 cannot read Liberty file '$file'"
        }
        set tree [parse [gcg::readfile $file]]
        if {[dict get $tree name] ne "library"} {
            return -code error "GCG-LIB-003 $file: the top group is '[dict get $tree name]', not 'library'"
        }
        return $tree
    }

    # ---- queries -----------------------------------------------------------
    # kids NODE NAME -- the children of a group with this name
    proc kids {node name} {
        set out {}
        foreach k [dict get $node children] {
            if {[dict get $k name] eq $name} { lappend out $k }
        }
        return $out
    }

    # attr NODE NAME -- value of a simple attribute of a group; error if absent
    proc attr {node name} {
        foreach k [dict get $node children] {
            if {[dict get $k kind] eq "simple" && [dict get $k name] eq $name} {
                return [dict get $k value]
            }
        }
        return -code error "GCG-LIB-010 group [dict get $node name]([join [dict get $node args] ,]) has no attribute $name"
    }

    proc cells {tree} {
        set out {}
        foreach c [kids $tree cell] { lappend out [lindex [dict get $c args] 0] }
        return $out
    }

    proc cell {tree name} {
        foreach c [kids $tree cell] {
            if {[lindex [dict get $c args] 0] eq $name} { return $c }
        }
        return -code error "GCG-LIB-011 the Liberty file has no cell $name"
    }

    proc pin {cellnode name} {
        foreach p [kids $cellnode pin] {
            if {[lindex [dict get $p args] 0] eq $name} { return $p }
        }
        return -code error "GCG-LIB-012 cell [lindex [dict get $cellnode args] 0] has no pin $name"
    }

    # numbers S -- the numbers of a "a, b, c" string
    proc numbers {s} {
        set out {}
        foreach x [split $s ,] {
            set x [string trim $x]
            if {$x eq ""} continue
            if {![string is double -strict $x]} {
                return -code error "GCG-LIB-013 '$x' is not a number"
            }
            lappend out $x
        }
        return $out
    }

    # when NODE -- the when condition of a timing or internal_power group,
    # "" when it has none
    proc when {node} {
        if {[catch {attr $node when} w]} { return "" }
        return $w
    }

    # gtable GROUP KIND -- {index_1 {..} index_2 {..} values {{row}..}} of
    # the table KIND (cell_rise, rise_power, ...) of a timing or
    # internal_power group; "" when the group has no such table
    proc gtable {group kind} {
        foreach g [kids $group $kind] {
            set d [dict create]
            foreach c [dict get $g children] {
                set n [dict get $c name]
                if {$n in {index_1 index_2}} {
                    dict set d $n [numbers [lindex [dict get $c args] 0]]
                } elseif {$n eq "values"} {
                    set rows {}
                    foreach r [dict get $c args] { lappend rows [numbers $r] }
                    dict set d values $rows
                }
            }
            # a table of one index (a pin's own power over its transition)
            if {![dict exists $d index_2] && [dict exists $d values] && [llength [dict get $d values]] == 1} {
                dict set d index_2 {}
            }
            foreach k {index_1 index_2 values} {
                if {![dict exists $d $k]} {
                    return -code error "GCG-LIB-014 table $kind of $group has no $k"
                }
            }
            return $d
        }
        return ""
    }

    # interp1 TABLE X -- linear interpolation (extrapolation outside) of a
    # table of one index, as OpenSTA does
    proc interp1 {tab x} {
        set i1 [dict get $tab index_1]
        set v [lindex [dict get $tab values] 0]
        set a [Seg $i1 $x]
        set x0 [lindex $i1 $a]; set x1 [lindex $i1 $a+1]
        set t [expr {($x - $x0) / double($x1 - $x0)}]
        return [expr {(1 - $t) * [lindex $v $a] + $t * [lindex $v $a+1]}]
    }

    # table CELL OUT RELATED KIND ?WHEN? -- the table KIND of the arc
    # RELATED -> OUT: a timing table (cell_rise, cell_fall,
    # rise_transition, fall_transition) or an internal energy table
    # (rise_power, fall_power).  With WHEN, the group of that condition
    # ("" for the group without one); without, the first group of the arc.
    proc table {cellnode out related kind args} {
        if {[llength $args] > 1} {
            return -code error "GCG-LIB-017 usage: table CELL OUT RELATED KIND ?WHEN?"
        }
        set group [expr {$kind in {rise_power fall_power} ? "internal_power" : "timing"}]
        foreach t [kids [pin $cellnode $out] $group] {
            if {[attr $t related_pin] ne $related} continue
            if {[llength $args] == 1 && [when $t] ne [lindex $args 0]} continue
            set d [gtable $t $kind]
            if {$d ne ""} { return $d }
        }
        set w [expr {[llength $args] ? " when '[lindex $args 0]'" : ""}]
        return -code error "GCG-LIB-015 no $kind table for $related -> $out$w"
    }

    # interp TABLE X1 X2 -- bilinear interpolation (extrapolation outside)
    # over index_1 (input transition) and index_2 (load), as OpenSTA does
    proc interp {tab x1 x2} {
        set i1 [dict get $tab index_1]
        set i2 [dict get $tab index_2]
        set v [dict get $tab values]
        set a [Seg $i1 $x1]
        set b [Seg $i2 $x2]
        set xa0 [lindex $i1 $a]; set xa1 [lindex $i1 $a+1]
        set xb0 [lindex $i2 $b]; set xb1 [lindex $i2 $b+1]
        set ta [expr {($x1 - $xa0) / double($xa1 - $xa0)}]
        set tb [expr {($x2 - $xb0) / double($xb1 - $xb0)}]
        set y00 [lindex $v $a $b];   set y01 [lindex $v $a $b+1]
        set y10 [lindex $v $a+1 $b]; set y11 [lindex $v $a+1 $b+1]
        return [expr {(1 - $ta) * (1 - $tb) * $y00 + (1 - $ta) * $tb * $y01
                      + $ta * (1 - $tb) * $y10 + $ta * $tb * $y11}]
    }
    proc Seg {axis x} {
        set n [llength $axis]
        if {$n < 2} {
            return -code error "GCG-LIB-016 an index needs two points to interpolate"
        }
        for {set i 0} {$i < $n - 2} {incr i} {
            if {$x < [lindex $axis $i+1]} { return $i }
        }
        return [expr {$n - 2}]
    }

    # ---- comparison --------------------------------------------------------
    # kind of a figure, for the absolute floor of its tolerance
    proc FigureKind {path name} {
        set tables {(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|lu_table_template|power_lut_template)}
        if {$name eq "values" && [regexp {(rise_power|fall_power)} $path]} {
            return energy
        }
        # a register's setup/hold tables and their template: both indices
        # are transitions, the values times
        if {$name in {index_1 index_2 values} && [regexp {(rise_constraint|fall_constraint|constraint_template)} $path]} {
            return time
        }
        if {$name in {index_1 values} && [regexp $tables $path]} {
            return time
        }
        if {$name in {max_transition default_max_transition min_pulse_width_high min_pulse_width_low}} { return time }
        if {$name eq "index_2" && [regexp $tables $path]} {
            return cap
        }
        if {$name in {capacitance rise_capacitance fall_capacitance max_capacitance}} { return cap }
        if {$name eq "cell_leakage_power" || ($name eq "value" && [string match *leakage_power* $path])} {
            return leakage
        }
        return other
    }

    proc Label {node} {
        set n [dict get $node name]
        set a [dict get $node args]
        if {$n in {timing internal_power} && [dict get $node kind] eq "group"} {
            catch {set a [attr $node related_pin]}
            if {[when $node] ne ""} { lappend a [when $node] }
            if {![catch {attr $node timing_type} tt] && $tt ne "combinational"} { lappend a $tt }
        }
        if {$n eq "leakage_power" && [dict get $node kind] eq "group"} {
            set a [when $node]
            catch {lappend a [attr $node related_pg_pin]}
        }
        if {$a eq {}} { return $n }
        return "${n}([join $a ,])"
    }

    # CmpVals PATH NAME REF NEW -- compare two value strings; appends to
    # the diffs of the caller
    proc CmpVals {path name idx ref new diffsv countv} {
        upvar 1 $diffsv diffs $countv count
        set isnum [expr {[string is double -strict $ref] && [string is double -strict $new]}]
        set rl {}; set nl {}
        if {!$isnum && ![catch {numbers $ref} rl] && ![catch {numbers $new} nl]
            && [llength $rl] > 0} {
            if {[llength $rl] != [llength $nl]} {
                lappend diffs "$path $name$idx: [llength $nl] numbers, committed [llength $rl]"
                return
            }
            for {set i 0} {$i < [llength $rl]} {incr i} {
                CmpVals $path $name "$idx\[$i\]" [lindex $rl $i] [lindex $nl $i] diffs count
            }
            return
        }
        if {!$isnum} {
            if {$ref ne $new} {
                lappend diffs "$path $name$idx: '$new', committed '$ref'"
            }
            return
        }
        incr count
        set kind [FigureKind $path $name]
        set tol [expr {max([gcg::char::conf tolerance rel] * abs($ref),
                           [gcg::char::conf tolerance $kind])}]
        if {abs($new - $ref) > $tol} {
            lappend diffs "$path $name$idx: $new, committed $ref (differs by [format %.3g [expr {$new - $ref}]], tolerance [format %.3g $tol], $kind)"
        }
    }

    proc CmpNode {path ref new diffsv countv} {
        upvar 1 $diffsv diffs $countv count
        foreach k {kind name} {
            if {[dict get $ref $k] ne [dict get $new $k]} {
                lappend diffs "$path: [dict get $new kind] '[dict get $new name]' where the committed file has [dict get $ref kind] '[dict get $ref name]' (structure)"
                return
            }
        }
        set name [dict get $ref name]
        switch -- [dict get $ref kind] {
            simple {
                CmpVals $path $name "" [dict get $ref value] [dict get $new value] diffs count
            }
            complex {
                set ra [dict get $ref args]; set na [dict get $new args]
                if {[llength $ra] != [llength $na]} {
                    lappend diffs "$path $name: [llength $na] arguments, committed [llength $ra] (structure)"
                    return
                }
                set multi [expr {[llength $ra] > 1}]
                for {set i 0} {$i < [llength $ra]} {incr i} {
                    CmpVals $path $name [expr {$multi ? "\[$i\]" : ""}] [lindex $ra $i] [lindex $na $i] diffs count
                }
            }
            group {
                if {[dict get $ref args] ne [dict get $new args]} {
                    lappend diffs "$path: group ${name}([join [dict get $new args] ,]) where the committed file has ${name}([join [dict get $ref args] ,]) (structure)"
                    return
                }
                set p "$path/[Label $ref]"
                set rk [dict get $ref children]
                set nk [dict get $new children]
                if {[llength $rk] != [llength $nk]} {
                    lappend diffs "$p: [llength $nk] statements, committed [llength $rk] (structure)"
                }
                set n [expr {min([llength $rk], [llength $nk])}]
                for {set i 0} {$i < $n} {incr i} {
                    CmpNode $p [lindex $rk $i] [lindex $nk $i] diffs count
                }
            }
        }
    }

    # compare REF NEW -- {numbers N diffs {..}}: every difference between two
    # Liberty files (REF the committed one)
    proc compare {ref new} {
        set rt [readlib $ref]
        set nt [readlib $new]
        set diffs {}
        set count 0
        CmpNode "" $rt $nt diffs count
        return [dict create numbers $count diffs $diffs]
    }
}

# libcheck REF NEW -- user command: NEW (a regenerated Liberty file) must
# have the structure of REF (the committed one) and every number within
# tolerance (characterization/config.tcl).  Returns "N numbers within
# tolerance"; GCG-LIBCHK-0NN errors otherwise, naming every figure.
proc libcheck {args} {
    if {[llength $args] != 2} {
        return -code error "GCG-LIBCHK-001 usage: libcheck COMMITTED.lib REGENERATED.lib"
    }
    lassign $args ref new
    foreach f [list $ref $new] {
        if {![file isfile $f]} {
            return -code error "GCG-LIBCHK-002 no Liberty file '$f'"
        }
    }
    if {[catch {gcg::lib::compare $ref $new} r]} {
        return -code error "GCG-LIBCHK-003 $r"
    }
    set d [dict get $r diffs]
    if {[llength $d] > 0} {
        return -code error "GCG-LIBCHK-010 [llength $d] difference(s) between $new and the committed $ref:\n  [join $d "\n  "]"
    }
    if {[dict get $r numbers] == 0} {
        return -code error "GCG-LIBCHK-011 $ref holds no number to compare"
    }
    return "[dict get $r numbers] numbers within tolerance"
}
