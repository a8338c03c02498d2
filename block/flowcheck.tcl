# flowcheck.tcl -- what the flow made of the block.
#
#   tclsh block/flowcheck.tcl DEF NETLIST GDS TOP REPORT
#
# DEF      the flow's final DEF (6_final.def)
# NETLIST  the flow's final gate-level Verilog (6_final.v)
# GDS      the merged GDS (6_final.gds)
#
# The report counts the placed instances per cell and passes ("result
# pass") when: every logic instance of NETLIST is placed, with the same
# cell; every logic cell the block spec asks of TOP is used
# (gcg::spec::uses: for gcg_logic every logic cell but the ones another
# block is built for); there is at least one tap
# and one fill cell and nothing else; every signal net of the DEF is routed;
# the GDS holds the top cell and every cell the DEF places.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path qa def.tcl]
source [gcg::path block cli.tcl]
source [gcg::path qa strm.tcl]
source [gcg::path block spec.tcl]

namespace eval gcg::flowcheck {}

# instances of NETLIST: dict name -> cell
proc gcg::flowcheck::netlist_insts {file top} {
    set text [gcg::readfile $file]
    regsub -all {//[^\n]*} $text "" text
    if {![regexp "module\\s+$top\\M(.*?)\\mendmodule" $text -> body]} {
        return -code error "GCG-BLK-070 flowcheck: no module $top in '$file'"
    }
    set out [dict create]
    foreach stmt [split $body \;] {
        set stmt [string trim $stmt]
        # an instance name may be escaped (\q[0]$_DFF_P_)
        if {[regexp {^(\w+)\s+(\\\S+|\w+)\s*\(} $stmt -> cell name] && $cell ni {input output inout wire}} {
            # the name as DEF writes it unescaped: q[0]$_DFF_P_
            dict set out [string range $name [string equal [string index $name 0] "\\"] end] $cell
        }
    }
    return $out
}

proc gcg::flowcheck::check {def netlist gds top} {
    set d [gcg::def::read $def]
    foreach s {COMPONENTS NETS} {
        if {$s ni [dict get $d sections]} {
            return -code error "GCG-BLK-071 flowcheck: no $s section in '$def'"
        }
    }
    # component names unescaped (DEF writes q\[0\]$_DFF_P_)
    set comps [dict create]
    dict for {name c} [dict get $d components] {
        dict set comps [regsub -all {\\(.)} $name {\1}] $c
    }
    set want [netlist_insts $netlist $top]
    set counts [dict create]
    set faults {}
    set libcells [gcg::cells]
    dict for {name c} $comps {
        lassign $c cell - - - status
        if {$cell ni $libcells} { lappend faults "instance $name is $cell, not a library cell" }
        if {$status eq "UNPLACED"} { lappend faults "instance $name is not placed" }
        dict incr counts $cell
    }
    dict for {name cell} $want {
        if {![dict exists $comps $name]} {
            lappend faults "netlist instance $name is not placed"
        } elseif {[lindex [dict get $comps $name] 0] ne $cell} {
            lappend faults "instance $name is [lindex [dict get $comps $name] 0], netlist says $cell"
        }
    }
    set tap  [lsearch -inline -all $libcells *__tap*]
    set fill [lsearch -inline -all $libcells *__fill_*]
    set ntap 0; set nfill 0; set nlogic 0
    dict for {cell n} $counts {
        if {$cell in $tap} { incr ntap $n } elseif {$cell in $fill} { incr nfill $n } else { incr nlogic $n }
    }
    foreach c [gcg::spec::uses $top] {
        if {![dict exists $counts $c]} { lappend faults "library cell $c is not used" }
    }
    if {$nlogic != [dict size $want]} { lappend faults "$nlogic logic instances placed, netlist has [dict size $want]" }
    if {$ntap == 0} { lappend faults "no tap cell" }
    if {$nfill == 0} { lappend faults "no fill cell" }
    set nets [dict get $d nets]
    set unrouted 0
    dict for {n v} $nets {
        if {[llength [dict get $v pins]] > 0 && ![dict get $v routed]} {
            lappend faults "net $n is not routed"; incr unrouted
        }
    }
    if {![file readable $gds]} {
        lappend faults "no GDS $gds"
    } else {
        # the top and every cell the DEF places has its layout in the GDS
        set names [gcg::strm::cellnames $gds]
        foreach c [concat [list $top] [lsort [dict keys $counts]]] {
            if {$c ni $names} { lappend faults "GDS has no cell $c" }
        }
    }
    return [dict create counts $counts logic $nlogic taps $ntap fills $nfill \
                nets [dict size $nets] unrouted $unrouted faults $faults]
}

proc gcg::flowcheck::report {def netlist gds top out} {
    set r [check $def $netlist $gds $top]
    set t "def $def\ngds $gds\ntop $top\n"
    dict for {cell n} [dict get $r counts] { append t "cell $cell $n\n" }
    append t "logic [dict get $r logic]\ntaps [dict get $r taps]\nfills [dict get $r fills]\n"
    append t "nets [dict get $r nets]\nunrouted [dict get $r unrouted]\n"
    foreach f [dict get $r faults] { append t "fault $f\n" }
    append t "faults [llength [dict get $r faults]]\n"
    gcg::writefile $out $t
    return $r
}

gcg::block::cli [info script] {DEF NETLIST GDS TOP REPORT} 2 gcg::flowcheck::report
