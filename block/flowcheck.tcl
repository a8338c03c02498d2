# flowcheck.tcl -- what the flow made of the block.
#
#   tclsh block/flowcheck.tcl DEF NETLIST GDS TOP REPORT
#
# DEF      the flow's final DEF (6_final.def)
# NETLIST  the block's gate-level Verilog (block/gcg_inv_chain.v)
# GDS      the merged GDS (6_final.gds)
#
# The report counts the placed instances per cell and passes ("result
# pass") when: every logic instance of NETLIST is placed, with the same
# cell; every logic cell of the library is used; there is at least one tap
# and one fill cell and nothing else; every signal net of the DEF is routed;
# the GDS holds the top cell and every library cell.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [file join [file dirname [file normalize [info script]]] tapreach.tcl]
source [gcg::path qa strm.tcl]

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
        if {[regexp {^(\w+)\s+(\w+)\s*\(} $stmt -> cell name] && $cell ni {input output inout wire}} {
            dict set out $name $cell
        }
    }
    return $out
}

# nets of the DEF's NETS section: dict name -> routed (0/1)
proc gcg::flowcheck::def_nets {file} {
    set text [gcg::readfile $file]
    set s [string first "\nNETS " $text]
    set e [string first "\nEND NETS" $text]
    if {$s < 0 || $e < $s} {
        return -code error "GCG-BLK-071 flowcheck: no NETS section in '$file'"
    }
    set body [string range $text $s $e]
    set out [dict create]
    # one statement per net: "- name ( inst pin ) ... + ROUTED ... ;"
    foreach stmt [split [string range $body [string first \; $body]+1 end] \;] {
        set stmt [string trim $stmt]
        if {![regexp {^-\s+(\S+)} $stmt -> name]} continue
        set conns [regexp -all {\(\s*\S+\s+\S+\s*\)} [lindex [split $stmt +] 0]]
        dict set out $name [list [regexp {\+\s+ROUTED} $stmt] $conns]
    }
    return $out
}

proc gcg::flowcheck::check {def netlist gds top} {
    set d [gcg::tapreach::def $def]
    set want [netlist_insts $netlist $top]
    set counts [dict create]
    set faults {}
    set libcells [gcg::cells]
    dict for {name c} [dict get $d comps] {
        set cell [lindex $c 0]
        if {$cell ni $libcells} { lappend faults "instance $name is $cell, not a library cell" }
        dict incr counts $cell
    }
    dict for {name cell} $want {
        if {![dict exists $d comps $name]} {
            lappend faults "netlist instance $name is not placed"
        } elseif {[lindex [dict get $d comps $name] 0] ne $cell} {
            lappend faults "instance $name is [lindex [dict get $d comps $name] 0], netlist says $cell"
        }
    }
    set tap  [lsearch -inline -all $libcells *__tap*]
    set fill [lsearch -inline -all $libcells *__fill_*]
    set logic {}
    foreach c $libcells { if {$c ni $tap && $c ni $fill} { lappend logic $c } }
    set ntap 0; set nfill 0; set nlogic 0
    dict for {cell n} $counts {
        if {$cell in $tap} { incr ntap $n } elseif {$cell in $fill} { incr nfill $n } else { incr nlogic $n }
    }
    foreach c $logic {
        if {![dict exists $counts $c]} { lappend faults "library cell $c is not used" }
    }
    if {$nlogic != [dict size $want]} { lappend faults "$nlogic logic instances placed, netlist has [dict size $want]" }
    if {$ntap == 0} { lappend faults "no tap cell" }
    if {$nfill == 0} { lappend faults "no fill cell" }
    set nets [def_nets $def]
    set unrouted 0
    dict for {n v} $nets {
        lassign $v routed conns
        if {$conns > 0 && !$routed} { lappend faults "net $n is not routed"; incr unrouted }
    }
    if {![file readable $gds]} {
        lappend faults "no GDS $gds"
    } else {
        set names [gcg::strm::cellnames $gds]
        foreach c [concat [list $top] $libcells] {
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

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 5} {
        puts stderr "GCG-BLK-001 usage: tclsh block/flowcheck.tcl DEF NETLIST GDS TOP REPORT"
        exit 1
    }
    foreach f [lrange $::argv 0 1] {
        if {![file readable $f]} {
            puts stderr "GCG-BLK-002 flowcheck: cannot read '$f'"
            exit 1
        }
    }
    if {[catch {gcg::flowcheck::report {*}$::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
