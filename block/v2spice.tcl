# v2spice.tcl -- the flow's gate-level Verilog (written with power pins) as
# a SPICE netlist for netgen: one X line per instance, pins in the order of
# the cell's .SUBCKT in the library CDL, which the netlist .include's.
#
#   tclsh block/v2spice.tcl VERILOG CDL LEF TOP OUT
#
# An output pin that the netlist leaves unconnected (the unused output of
# the tie cell conb_1) gets a net of its own, <instance>__<pin>_nc; an
# unconnected input or power pin (the directions come from the LEF) is an
# error (GCG-BLK-034).
#
# Only the structural subset that OpenROAD's write_verilog produces is read:
# input/output/inout/wire declarations and instances with named connections
# (.PIN(net)).  Anything else in the module body is an error (GCG-BLK-03x).
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path block cli.tcl]
source [gcg::path qa lef.tcl]

namespace eval gcg::v2spice {}

# cdl_ports CDL -- dict cell -> ordered port list of every .SUBCKT
proc gcg::v2spice::cdl_ports {cdl} {
    set ports [dict create]
    set text [string map [list "\n+" " "] [gcg::readfile $cdl]]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase .subckt* $line]} {
            set words [regexp -all -inline {\S+} $line]
            set pins {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} break
                lappend pins $w
            }
            dict set ports [lindex $words 1] $pins
        }
    }
    if {[dict size $ports] == 0} {
        return -code error "GCG-BLK-030 v2spice: no .SUBCKT in '$cdl'"
    }
    return $ports
}

# net name as SPICE sees it: escaped identifiers lose the backslash
proc gcg::v2spice::net {n} {
    set n [string trim $n]
    if {[string index $n 0] eq "\\"} { set n [string range $n 1 end] }
    if {$n eq "" || [regexp {\s} $n]} {
        return -code error "GCG-BLK-031 v2spice: bad net '$n'"
    }
    return $n
}

# parse VERILOG TOP -- dict ports {names in header order} insts {{cell name conns}...}
proc gcg::v2spice::parse {verilog top} {
    set text [gcg::readfile $verilog]
    regsub -all {//[^\n]*} $text "" text
    regsub -all {/\*.*?\*/} $text "" text
    set re "module\\s+[string map {\\ \\\\} $top]\\s*\\((.*?)\\)\\s*;(.*?)\\mendmodule"
    if {![regexp $re $text -> header body]} {
        return -code error "GCG-BLK-032 v2spice: no module '$top' in '$verilog'"
    }
    # a vector port (input [7:0] d;) is one SPICE port per bit: d[7] .. d[0]
    set width [dict create]
    foreach {- msb lsb names} [regexp -all -inline {\m(?:input|output|inout)\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*([^;]*);} $body] {
        foreach n [regexp -all -inline {[^\s,]+} $names] { dict set width [net $n] [list $msb $lsb] }
    }
    set ports {}
    foreach p [split $header ,] {
        set p [net $p]
        if {[dict exists $width $p]} {
            lassign [dict get $width $p] msb lsb
            set step [expr {$msb >= $lsb ? -1 : 1}]
            for {set i $msb} {$i != $lsb + $step} {incr i $step} { lappend ports "$p\[$i\]" }
        } else {
            lappend ports $p
        }
    }
    set insts {}
    # statements end at ';' (escaped names never hold one in this flow)
    foreach stmt [split $body \;] {
        set stmt [string trim $stmt]
        if {$stmt eq ""} continue
        set kw [lindex [regexp -inline {^\S+} $stmt] 0]
        if {$kw in {input output inout wire}} continue
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell name conns]} {
            return -code error "GCG-BLK-033 v2spice: cannot read statement '$stmt' in '$verilog'"
        }
        set cd [dict create]
        foreach {- pin n} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $conns] {
            if {$n eq ""} {
                return -code error "GCG-BLK-034 v2spice: pin $pin of $name is not connected"
            }
            dict set cd $pin [net $n]
        }
        lappend insts [list $cell [net $name] $cd]
    }
    return [dict create ports $ports insts $insts]
}

proc gcg::v2spice::convert {verilog cdl lef top out} {
    foreach f [list $verilog $cdl $lef] {
        if {![file readable $f]} {
            return -code error "GCG-BLK-002 v2spice: cannot read '$f'"
        }
    }
    set ports [cdl_ports $cdl]
    set macros [gcg::lef::read $lef]
    set d [parse $verilog $top]
    set lines [list "* $top from [file tail $verilog] (block/v2spice.tcl)" \
                   ".include [file normalize $cdl]" \
                   ".subckt $top [join [dict get $d ports] { }]"]
    foreach i [dict get $d insts] {
        lassign $i cell name conns
        if {![dict exists $ports $cell]} {
            return -code error "GCG-BLK-035 v2spice: cell '$cell' of instance $name is not in '$cdl'"
        }
        set nets {}
        foreach p [dict get $ports $cell] {
            if {[dict exists $conns $p]} {
                lappend nets [dict get $conns $p]
                continue
            }
            if {![dict exists $macros $cell pins $p direction]
                || [dict get $macros $cell pins $p direction] ne "OUTPUT"
                || [dict get $macros $cell pins $p use] in {POWER GROUND}} {
                return -code error "GCG-BLK-034 v2spice: pin $p of $name ($cell) is not connected"
            }
            lappend nets ${name}__${p}_nc
        }
        foreach p [dict keys $conns] {
            if {$p ni [dict get $ports $cell]} {
                return -code error "GCG-BLK-036 v2spice: instance $name has a pin $p that $cell does not have in the CDL"
            }
        }
        lappend lines "X$name [join $nets { }] $cell"
    }
    lappend lines ".ends $top" ".end"
    gcg::writefile $out "[join $lines \n]\n"
    return [llength [dict get $d insts]]
}

gcg::block::cli [info script] {VERILOG CDL LEF TOP OUT} 3 gcg::v2spice::convert
