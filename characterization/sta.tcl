# sta.tcl -- OpenSTA reads the library's Liberty file and times a
# structural netlist (a chain of cells); every stage delay and the arrival
# at the output must equal what the Liberty tables give (bilinear
# interpolation at the stage's input transition and load, computed here in
# Tcl), within the time tolerance of config.tcl.
#
#   stacheck LIB NETLIST TOP       -> {paths {..} lines {..}}
#   stareads LIB                   OpenSTA reads LIB without a warning
#   tclsh characterization/sta.tcl -lib FILE.lib -netlist FILE.v -top NAME -out REPORT ?-read {LIB ..}?
#
# The input port gets the middle transition of the tables, the output port
# the middle load; both edges of the input are timed (-rise_from,
# -fall_from).  Run folder: build/run/sta/.
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval gcg::char {

    # netlist FILE TOP -- {inputs {..} outputs {..} insts {{name cell {pin net ..}} ..}}
    # of a flat structural Verilog module with named port connections
    proc netlist {file top} {
        set text [gcg::readfile $file]
        regsub -all {//[^\n]*} $text "" text
        if {![regexp "module\\s+$top\\s*\\(\[^)\]*\\)\\s*;(.*?)endmodule" $text -> body]} {
            return -code error "GCG-STA-003 $file has no module $top"
        }
        set ins {}; set outs {}; set insts {}
        foreach stmt [split $body ";"] {
            set stmt [string trim $stmt]
            if {[regexp {^input\s+(.*)$} $stmt -> l]} {
                lappend ins {*}[split [string map {, " "} $l]]
            } elseif {[regexp {^output\s+(.*)$} $stmt -> l]} {
                lappend outs {*}[split [string map {, " "} $l]]
            } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell name conns]} {
                if {$cell eq "wire"} continue
                set c [dict create]
                foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $conns] {
                    dict set c $p $n
                }
                lappend insts [list $name $cell $c]
            }
        }
        return [dict create inputs [lsearch -all -inline -not -exact $ins ""] \
                    outputs [lsearch -all -inline -not -exact $outs ""] insts $insts]
    }

    # expected LIBTREE NET EDGE SLEW LOAD -- the path from the (single)
    # input port through the chain: list of {inst cell edge delay slew load input-slew},
    # EDGE r or f at the input, SLEW its transition, LOAD on the output port
    proc expected {tree net edge slew load} {
        set in [lindex [dict get $net inputs] 0]
        set outs [dict get $net outputs]
        set node $in
        set path {}
        set seen {}
        while {$node ni $outs} {
            set hit {}
            foreach inst [dict get $net insts] {
                lassign $inst name cell conns
                set c [gcg::lib::cell $tree $cell]
                dict for {p n} $conns {
                    if {$n eq $node && [gcg::lib::attr [gcg::lib::pin $c $p] direction] eq "input"} {
                        set hit [list $name $cell $conns $p]
                    }
                }
            }
            if {$hit eq {}} {
                return -code error "GCG-STA-004 net $node drives no cell and is not an output"
            }
            lassign $hit name cell conns inpin
            if {$name in $seen} {
                return -code error "GCG-STA-005 the netlist has a loop through $name"
            }
            lappend seen $name
            set c [gcg::lib::cell $tree $cell]
            # the output pin whose timing arc starts at inpin
            set outpin {}
            dict for {p n} $conns {
                set pn [gcg::lib::pin $c $p]
                if {[gcg::lib::attr $pn direction] ne "output"} continue
                foreach t [gcg::lib::kids $pn timing] {
                    if {[gcg::lib::attr $t related_pin] eq $inpin} {
                        set outpin $p
                        set sense [gcg::lib::attr $t timing_sense]
                    }
                }
            }
            if {$outpin eq {}} {
                return -code error "GCG-STA-006 $cell has no timing arc from $inpin"
            }
            set onet [dict get $conns $outpin]
            # load: every input pin on the net, plus the port load
            set cap 0.0
            foreach other [dict get $net insts] {
                lassign $other oname ocell oconns
                set oc [gcg::lib::cell $tree $ocell]
                dict for {p n} $oconns {
                    if {$n eq $onet && [gcg::lib::attr [gcg::lib::pin $oc $p] direction] eq "input"} {
                        set cap [expr {$cap + [gcg::lib::attr [gcg::lib::pin $oc $p] capacitance]}]
                    }
                }
            }
            if {$onet in $outs} { set cap [expr {$cap + $load}] }
            set oedge [expr {$sense eq "negative_unate" ? ($edge eq "r" ? "f" : "r") : $edge}]
            set dk [expr {$oedge eq "r" ? "cell_rise" : "cell_fall"}]
            set tk [expr {$oedge eq "r" ? "rise_transition" : "fall_transition"}]
            set d [gcg::lib::interp [gcg::lib::table $c $outpin $inpin $dk] $slew $cap]
            set s [gcg::lib::interp [gcg::lib::table $c $outpin $inpin $tk] $slew $cap]
            lappend path [list $name $cell $oedge $d $s $cap $slew]
            set edge $oedge
            set slew $s
            set node $onet
        }
        return $path
    }

    # reported TEXT -- per stage of an OpenSTA report_checks -fields {slew
    # cap} output: list of {inst cell edge delay slew cap}, and the arrival
    proc reported {text} {
        set stages {}
        set arrival {}
        foreach line [split $text \n] {
            if {[regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([\^v])\s+(\S+)/(\S+)\s+\((\S+)\)\s*$} $line -> cap slew delay time e inst pin cell]} {
                lappend stages [list $inst $cell [expr {$e eq "^" ? "r" : "f"}] $delay $slew $cap]
            }
            if {$arrival eq ""} { regexp {^\s*([-0-9.]+)\s+data arrival time} $line -> arrival }
        }
        return [list $stages $arrival]
    }
}

namespace eval gcg::char {
    # stacompare EDGE OUT GOT ARRIVAL WANT TOL -- {lines bad}: OpenSTA's
    # stages GOT ({inst cell edge delay slew} ...) and ARRIVAL at OUT
    # against the stages the Liberty tables give, WANT ({inst cell edge
    # delay slew load input-slew} ...); a delay or slew more than TOL (ns)
    # off, or an arrival more than TOL off the sum of the delays, is bad
    proc stacompare {edge out got arrival want tol} {
        set lines {}
        set bad {}
        if {[llength $got] != [llength $want]} {
            return [list {} [list "$edge: OpenSTA path has [llength $got] stages, the netlist [llength $want]"]]
        }
        set sum 0.0
        foreach g $got w $want {
            lassign $g gi gc ge gd gs
            lassign $w wi wc we wd ws wcap wslew
            set sum [expr {$sum + $wd}]
            if {$gi ne $wi || $gc ne $wc || $ge ne $we} {
                lappend bad "$edge: stage $gi ($gc, $ge) where the netlist gives $wi ($wc, $we)"
                continue
            }
            if {abs($gd - $wd) > $tol || abs($gs - $ws) > $tol} {
                lappend bad "$edge: $gi delay $gd slew $gs, Liberty gives delay [format %.6f $wd] slew [format %.6f $ws]"
            }
            lappend lines "$edge $gi ($gc) $ge: delay $gd ns (Liberty [format %.6f $wd] at input slew [format %.6f $wslew] ns, load [format %.6f $wcap] pF)"
        }
        if {abs($arrival - $sum) > $tol} {
            lappend bad "$edge: arrival $arrival ns, sum of the Liberty delays [format %.6f $sum] ns"
        }
        lappend lines "$edge arrival at $out: $arrival ns, sum of Liberty delays [format %.6f $sum] ns"
        return [list $lines $bad]
    }
}

# stacheck LIB NETLIST TOP -- user command: OpenSTA times NETLIST (module
# TOP) with LIB; returns the report lines; GCG-STA-0NN when OpenSTA fails,
# reports no path through a cell of the library, or a delay differs from
# the Liberty tables
proc stacheck {args} {
    if {[llength $args] != 3} {
        return -code error "GCG-STA-001 usage: stacheck LIB NETLIST TOP"
    }
    lassign $args lib nl top
    foreach f [list $lib $nl] {
        if {![file isfile $f]} {
            return -code error "GCG-STA-002 no file '$f'"
        }
    }
    set lib [file normalize $lib]
    set nl [file normalize $nl]
    set tree [gcg::lib::readlib $lib]
    set net [gcg::char::netlist $nl $top]
    if {[llength [dict get $net inputs]] != 1 || [llength [dict get $net outputs]] != 1} {
        return -code error "GCG-STA-007 $top must have one input and one output port"
    }
    set in [lindex [dict get $net inputs] 0]
    set out [lindex [dict get $net outputs] 0]
    set known [gcg::lib::cells $tree]
    foreach inst [dict get $net insts] {
        if {[lindex $inst 1] ni $known} {
            return -code error "GCG-STA-008 $nl: instance [lindex $inst 0] is a [lindex $inst 1], which $lib does not hold"
        }
    }
    set slew [gcg::char::middle [gcg::char::conf slews]]
    set load [gcg::char::middle [gcg::char::conf loads]]
    set dir [gcg::build run sta]
    file mkdir $dir
    set s "read_liberty {$lib}\nread_verilog {$nl}\nlink_design $top\n"
    append s "create_clock -name vclk -period 100\n"
    append s "set_input_delay 0 -clock vclk \[get_ports $in\]\n"
    append s "set_output_delay 0 -clock vclk \[get_ports $out\]\n"
    append s "set_input_transition $slew \[get_ports $in\]\n"
    append s "set_load $load \[get_ports $out\]\n"
    append s "puts \"== rise\"\nreport_checks -rise_from \[get_ports $in\] -fields {slew cap} -digits 6\n"
    append s "puts \"== fall\"\nreport_checks -fall_from \[get_ports $in\] -fields {slew cap} -digits 6\n"
    append s "exit\n"
    gcg::writefile [file join $dir run.tcl] $s
    if {[catch {exec sta -no_init -no_splash -exit [file join $dir run.tcl] 2>@1} text]} {
        return -code error "GCG-STA-010 OpenSTA failed: $text"
    }
    gcg::writefile [file join $dir sta.out] $text
    set tol [gcg::char::conf tolerance time]
    set lines {}
    set bad {}
    foreach {edge part} [list r [lindex [split [string map [list "== fall" \x01] $text] \x01] 0] \
                              f [lindex [split [string map [list "== fall" \x01] $text] \x01] 1]] {
        lassign [gcg::char::reported $part] got arrival
        if {[llength $got] == 0 || $arrival eq ""} {
            return -code error "GCG-STA-011 OpenSTA reported no timed path from $in ($edge)"
        }
        set want [gcg::char::expected $tree $net $edge $slew $load]
        lassign [gcg::char::stacompare $edge $out $got $arrival $want $tol] l b
        lappend lines {*}$l
        lappend bad {*}$b
    }
    if {[llength $bad] > 0} {
        return -code error "GCG-STA-012 OpenSTA and the Liberty tables disagree:\n  [join $bad "\n  "]"
    }
    return $lines
}

# stareads LIB -- user command: OpenSTA reads one Liberty file; returns
# "read FILE: no warning"; GCG-STA-020 with every warning or error line
# OpenSTA printed
proc stareads {args} {
    if {[llength $args] != 1} {
        return -code error "GCG-STA-001 usage: stareads LIB"
    }
    set lib [lindex $args 0]
    if {![file isfile $lib]} {
        return -code error "GCG-STA-002 no file '$lib'"
    }
    set dir [gcg::build run sta]
    file mkdir $dir
    set script [file join $dir read_[file rootname [file tail $lib]].tcl]
    gcg::writefile $script "read_liberty {[file normalize $lib]}\nputs \"== read\"\nexit\n"
    set code [catch {exec sta -no_init -no_splash -exit $script 2>@1} text]
    set bad [lsearch -all -inline -regexp [split $text \n] {(?i)warning|error}]
    if {$code || $bad ne {} || ![regexp {== read} $text]} {
        return -code error "GCG-STA-020 OpenSTA reading [file tail $lib]:\n  [join [expr {$bad eq {} ? [list $text] : $bad}] "\n  "]"
    }
    return "read [file tail $lib]: no warning"
}

if {[info exists argv0] && [file tail $argv0] eq "sta.tcl"} {
    set usage "usage: tclsh sta.tcl -lib FILE.lib -netlist FILE.v -top NAME -out REPORT ?-read {LIB ..}?"
    set opts [dict create -lib "" -netlist "" -top "" -out "" -read ""]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {
            puts stderr "GCG-STA-001 $usage"
            exit 2
        }
        dict set opts $k $v
    }
    if {[llength $argv] % 2 != 0 || "" in [dict values [dict remove $opts -read]]} {
        puts stderr "GCG-STA-001 $usage"
        exit 2
    }
    # every Liberty file of -read, then the chain through the -lib file
    set reads {}
    if {[catch {
        foreach f [dict get $opts -read] { lappend reads [stareads $f] }
        set r [stacheck [dict get $opts -lib] [dict get $opts -netlist] [dict get $opts -top]]
    } r]} {
        gcg::writefile [dict get $opts -out] "sta: [string map {\" '} $r]\nresult fail\n"
        puts stderr $r
        exit 1
    }
    set r [concat $reads $r]
    set rpt "sta: OpenSTA on [file tail [dict get $opts -netlist]] with [file tail [dict get $opts -lib]]\n[join $r \n]\nresult pass\n"
    gcg::writefile [dict get $opts -out] $rpt
    puts -nonewline $rpt
}
