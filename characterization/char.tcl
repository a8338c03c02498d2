# char.tcl -- shared procedures of the characterization:
#   corners from the rule file, cell views (pex netlist ports, LEF size and
#   class), the logic functions of config.tcl (parse, evaluate, Verilog),
#   and the specification of each cell (kind, inputs, outputs, pg pins).
# Sourced by mklib.tcl, mkverilog.tcl, extsim.tcl, checks and the tests.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [file join [file dirname [file normalize [info script]]] config.tcl]
source [gcg::path qa lef.tcl]

namespace eval gcg::char {

    # ---- corners ----------------------------------------------------------
    # corner NAME -- {name process temp vdd} of a corner of the rule file;
    # the name is PP_TTTC_VvVV (temperature n40C for -40 C).
    proc corner {name} {
        set corners [gcg::rule library corners]
        if {[lsearch -exact $corners $name] < 0} {
            return -code error "GCG-CHAR-010 corner '$name' is not one of the library corners ($corners) in rules/sky130_gcg.tcl"
        }
        if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> p neg t vi vf]} {
            return -code error "GCG-CHAR-011 corner name '$name' is not of the form tt_025C_1v80"
        }
        scan $t %d temp
        if {$neg ne ""} { set temp [expr {-$temp}] }
        set vdd [expr {double("$vi.$vf")}]
        return [dict create name $name process $p temp $temp vdd $vdd]
    }

    # libcorner -- the corner the Liberty file is characterized at: the tt
    # corner of the rule file, whose supply must be the library vdd.
    proc libcorner {} {
        foreach c [gcg::rule library corners] {
            set d [corner $c]
            if {[dict get $d process] eq "tt"} {
                set v [gcg::rule library vdd]
                if {abs([dict get $d vdd] - $v) > 1e-9} {
                    return -code error "GCG-CHAR-012 corner $c is at [dict get $d vdd] V but the library vdd is $v V"
                }
                return $d
            }
        }
        return -code error "GCG-CHAR-013 no tt corner among the library corners in rules/sky130_gcg.tcl"
    }

    # libname ?CORNER? -- the Liberty library name of a corner (default
    # the tt corner), e.g. sky130_gcg_sc__tt_025C_1v80
    proc libname {{corner ""}} {
        if {$corner eq ""} { set corner [dict get [libcorner] name] }
        return "[gcg::rule library name]__[dict get [corner $corner] name]"
    }

    # ---- cell views -------------------------------------------------------
    # subckt FILE CELL -- {ports {...} devices N} of CELL in a SPICE file;
    # the port order is the file's (Magic reorders ports: connect by name)
    proc subckt {file cell} {
        set text [gcg::readfile $file]
        # join continuation lines
        regsub -all {\n\+} $text " " text
        set ports {}
        set found 0
        set devices 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {!$found} {
                if {[string equal -nocase [lindex $line 0] .subckt]
                    && [lindex $line 1] eq $cell} {
                    set found 1
                    foreach p [lrange $line 2 end] {
                        if {[string first = $p] >= 0} break
                        lappend ports $p
                    }
                }
                continue
            }
            if {[string match -nocase .ends* $line]} {
                return [dict create ports $ports devices $devices]
            }
            if {[regexp -nocase {^[xm]} $line]} { incr devices }
        }
        if {!$found} {
            return -code error "GCG-CHAR-020 $file has no .subckt $cell"
        }
        return -code error "GCG-CHAR-021 $file: .subckt $cell has no .ends"
    }

    # lef FILE CELL -- {size {w h} class {...} pins {name {dir .. use ..}}}
    # of CELL, from the LEF reader (qa/lef.tcl); a pin without USE is SIGNAL
    proc lef {file cell} {
        set macros [gcg::lef::read $file]
        if {![dict exists $macros $cell]} {
            return -code error "GCG-CHAR-022 $file has no MACRO $cell"
        }
        set m [dict get $macros $cell]
        if {[llength [dict get $m size]] != 2} {
            return -code error "GCG-CHAR-023 $file: MACRO $cell has no SIZE"
        }
        set pins [dict create]
        dict for {name p} [dict get $m pins] {
            set use [dict get $p use]
            if {$use eq ""} { set use SIGNAL }
            dict set pins $name [dict create dir [dict get $p direction] use $use]
        }
        return [dict create size [dict get $m size] class [dict get $m class] pins $pins]
    }

    # ---- logic functions ---------------------------------------------------
    # fparse TEXT -- syntax tree of a Liberty function: {var A} {const 0}
    # {not T} {and T T} {xor T T} {or T T}; operators ! & * ^ | + and
    # parentheses (precedence ! then & then ^ then |)
    proc fparse {text} {
        set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*^|+()]|\S} $text]
        set pos 0
        set tree [Por $toks pos $text]
        if {$pos != [llength $toks]} {
            return -code error "GCG-CHAR-030 function '$text': unexpected '[lindex $toks $pos]'"
        }
        return $tree
    }
    proc Por {toks posv text} {
        upvar 1 $posv pos
        set l [Pxor $toks pos $text]
        while {[lindex $toks $pos] in {| +}} {
            incr pos
            set l [list or $l [Pxor $toks pos $text]]
        }
        return $l
    }
    proc Pxor {toks posv text} {
        upvar 1 $posv pos
        set l [Pand $toks pos $text]
        while {[lindex $toks $pos] eq "^"} {
            incr pos
            set l [list xor $l [Pand $toks pos $text]]
        }
        return $l
    }
    proc Pand {toks posv text} {
        upvar 1 $posv pos
        set l [Pnot $toks pos $text]
        while {[lindex $toks $pos] in {& *}} {
            incr pos
            set l [list and $l [Pnot $toks pos $text]]
        }
        return $l
    }
    proc Pnot {toks posv text} {
        upvar 1 $posv pos
        set t [lindex $toks $pos]
        if {$t eq "!"} {
            incr pos
            return [list not [Pnot $toks pos $text]]
        }
        if {$t eq "("} {
            incr pos
            set e [Por $toks pos $text]
            if {[lindex $toks $pos] ne ")"} {
                return -code error "GCG-CHAR-031 function '$text': missing ')'"
            }
            incr pos
            return $e
        }
        if {$t in {0 1}} { incr pos; return [list const $t] }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $t]} { incr pos; return [list var $t] }
        return -code error "GCG-CHAR-030 function '$text': unexpected '[expr {$t eq {} ? {end} : $t}]'"
    }

    # fvars TREE -- the pins a function names, sorted
    proc fvars {tree} {
        switch -- [lindex $tree 0] {
            var   { return [list [lindex $tree 1]] }
            const { return {} }
            not   { return [fvars [lindex $tree 1]] }
            default {
                return [lsort -unique [concat [fvars [lindex $tree 1]] [fvars [lindex $tree 2]]]]
            }
        }
    }

    # feval TREE VALUES -- 0 or 1 for a dict pin -> 0/1
    proc feval {tree values} {
        switch -- [lindex $tree 0] {
            var {
                set n [lindex $tree 1]
                if {![dict exists $values $n]} {
                    return -code error "GCG-CHAR-032 no value for pin $n"
                }
                return [dict get $values $n]
            }
            const { return [lindex $tree 1] }
            not   { return [expr {1 - [feval [lindex $tree 1] $values]}] }
            and   { return [expr {[feval [lindex $tree 1] $values] & [feval [lindex $tree 2] $values]}] }
            or    { return [expr {[feval [lindex $tree 1] $values] | [feval [lindex $tree 2] $values]}] }
            xor   { return [expr {[feval [lindex $tree 1] $values] ^ [feval [lindex $tree 2] $values]}] }
        }
        return -code error "GCG-CHAR-033 bad function tree '$tree'"
    }

    # fverilog TREE -- the function as a Verilog expression
    proc fverilog {tree} {
        switch -- [lindex $tree 0] {
            var   { return [lindex $tree 1] }
            const { return "1'b[lindex $tree 1]" }
            not   { return "~[fverilog [lindex $tree 1]]" }
            and   { return "([fverilog [lindex $tree 1]] & [fverilog [lindex $tree 2]])" }
            or    { return "([fverilog [lindex $tree 1]] | [fverilog [lindex $tree 2]])" }
            xor   { return "([fverilog [lindex $tree 1]] ^ [fverilog [lindex $tree 2]])" }
        }
        return -code error "GCG-CHAR-033 bad function tree '$tree'"
    }

    # vectors PINS -- every assignment of 0/1 to the pins, as dicts, in
    # binary counting order (first pin most significant)
    proc vectors {pins} {
        set out {}
        set n [llength $pins]
        for {set v 0} {$v < (1 << $n)} {incr v} {
            set d [dict create]
            for {set i 0} {$i < $n} {incr i} {
                dict set d [lindex $pins $i] [expr {($v >> ($n - 1 - $i)) & 1}]
            }
            lappend out $d
        }
        return $out
    }

    # when VECTOR -- Liberty condition of an input state, e.g. "!A&B"
    proc when {v} {
        set t {}
        dict for {p x} $v { lappend t [expr {$x ? $p : "!$p"}] }
        return [join $t &]
    }

    # arcs SPEC -- timing arcs of a logic cell, a list of dicts
    #   {id in out sense side when}
    # side is the values of the other inputs under which in switches out.
    # A unate arc (one sense under every such side state) is one arc,
    # characterized at the first side state, with when "".  A binate arc
    # (XOR: positive under one side state, negative under another) is one
    # arc per side state, each unate, with when the side state's condition
    # (as the kit's Liberty writes xor2: timing groups with when/sdf_cond).
    # id names the arc: "in,out" or "in,out,when".
    proc arcs {spec} {
        set out {}
        dict for {o f} [dict get $spec outputs] {
            set tree [fparse $f]
            set ins [dict get $spec inputs]
            foreach i $ins {
                set others [lsearch -all -inline -exact -not $ins $i]
                set states {}
                foreach v [vectors $others] {
                    set f0 [feval $tree [dict merge $v [list $i 0]]]
                    set f1 [feval $tree [dict merge $v [list $i 1]]]
                    if {$f0 == $f1} continue
                    lappend states $v [expr {$f1 ? "positive_unate" : "negative_unate"}]
                }
                if {$states eq {}} continue
                set senses [lsort -unique [dict values $states]]
                if {[llength $senses] == 1} {
                    lappend out [dict create id "$i,$o" in $i out $o sense [lindex $senses 0] \
                                     side [lindex $states 0] when ""]
                    continue
                }
                foreach {v sense} $states {
                    set w [when $v]
                    lappend out [dict create id "$i,$o,$w" in $i out $o sense $sense side $v when $w]
                }
            }
        }
        return $out
    }

    # constant SPEC -- 1 if every output of a logic cell is a constant
    # (a tie cell: no timing arc)
    proc constant {spec} {
        dict for {o f} [dict get $spec outputs] {
            if {[fvars [fparse $f]] ne {}} { return 0 }
        }
        return 1
    }

    # spec CELL -- what the cell is, checked against its views:
    #   {kind logic|tap|fill footprint .. inputs {..} outputs {pin function}
    #    pg {..} ports {..} devices N area A}
    # from config.tcl, the pex netlist and the LEF of the build folder
    proc spec {cell} {
        variable cfg
        if {![dict exists $cfg cells $cell]} {
            return -code error "GCG-CHAR-040 cell $cell has no entry in characterization/config.tcl (kind, function)"
        }
        set s [conf cells $cell]
        set kind [dict get $s kind]
        set sub [subckt [gcg::build spice $cell.pex.spice] $cell]
        set lef [lef [gcg::build lef $cell.lef] $cell]
        set ports [dict get $sub ports]
        set pg {}
        set sig {}
        foreach p $ports {
            if {[dict exists $cfg pg $p]} { lappend pg $p } else { lappend sig $p }
        }
        set outputs {}
        set inputs {}
        if {$kind eq "logic"} {
            set outputs [dict get $s outputs]
            foreach {o f} $outputs { lappend inputs {*}[fvars [fparse $f]] }
            set inputs [lsort -unique $inputs]
        } elseif {$kind eq "seq"} {
            # a D flip-flop: the clock and the one data pin are the inputs;
            # every output shows a state variable of the ff group
            set ff [dict get $s ff]
            set state [dict get $ff state]
            set data [fvars [fparse [dict get $ff next_state]]]
            if {[llength $state] != 2 || [llength $data] != 1
                || [dict get $ff next_state] ne [lindex $data 0]} {
                return -code error "GCG-CHAR-045 $cell: the ff of config.tcl must have two state variables and a next_state that is one pin (a D flip-flop), not '$ff'"
            }
            set outputs [dict get $s outputs]
            foreach {o f} $outputs {
                if {[fvars [fparse $f]] ni [list [list [lindex $state 0]] [list [lindex $state 1]]]} {
                    return -code error "GCG-CHAR-046 $cell: output $o shows '$f', which is not a state variable of its ff ($state)"
                }
            }
            set inputs [lsort -unique [list [dict get $ff clocked_on] [lindex $data 0]]]
        } elseif {[conf lefclass $kind] ne [dict get $lef class]} {
            return -code error "GCG-CHAR-041 $cell is a $kind cell but its LEF CLASS is '[dict get $lef class]'"
        }
        set want [lsort [concat $inputs [dict keys $outputs]]]
        if {[lsort $sig] ne $want} {
            return -code error "GCG-CHAR-042 $cell: the netlist's signal ports ([lsort $sig]) are not the pins of its function ($want)"
        }
        foreach p $want {
            if {![dict exists $lef pins $p]} {
                return -code error "GCG-CHAR-043 $cell: pin $p is not in its LEF"
            }
            set d [dict get $lef pins $p dir]
            set w [expr {[dict exists $outputs $p] ? "OUTPUT" : "INPUT"}]
            if {$d ne $w} {
                return -code error "GCG-CHAR-044 $cell: LEF pin $p is $d, the function says $w"
            }
        }
        lassign [dict get $lef size] w h
        dict set s inputs  $inputs
        dict set s outputs $outputs
        dict set s pg      [lsort $pg]
        dict set s ports   $ports
        dict set s devices [dict get $sub devices]
        dict set s area    [expr {$w * $h}]
        return $s
    }
}
