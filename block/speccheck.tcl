# speccheck.tcl -- what the flow and the sign-off used, read back from what
# they wrote, against the block spec (block/spec.tcl).
#
#   tclsh block/speccheck.tcl TOP SDC PLATFORM LOGDIR STA REPORT
#     TOP       the block
#     SDC       the constraints the flow wrote back (6_final.sdc)
#     PLATFORM  the platform folder the flow ran with (setRC.tcl, config.mk)
#     LOGDIR    the flow's log folder (logs/sky130gcg/<block>/base)
#     STA       the multi-corner STA report (block/sta.tcl)
#     REPORT    the report to write
#
# Read back and compared:
#   SDC       one clock of the spec's period (on the block's clock port,
#             or virtual), its setup and hold uncertainty, the input delay
#             of every input of the RTL but the clock and the output delay
#             of every output, exactly the spec's two derates (early,
#             late) and no other, the three design rule limits
#   platform  setRC.tcl: every layer and via RC and the wire layers equal
#             the RC corner of the spec's flow corner; config.mk reads the
#             flow corner's Liberty file; the flow's logs read that
#             Liberty file and source that setRC.tcl (and no other)
#   STA       every corner of the spec and no other, each with its Liberty
#             file and the RC of its RC corner as OpenROAD held it (a
#             corner timed with another corner's RC names that corner)
# Numbers are equal within the digits they were written with (SDC: 4
# decimals; STA layer RC: 1e-6 relative, the float OpenROAD stores; STA via
# RC: 3 significant digits).  "result pass" when nothing differs.
# Errors: GCG-BLK-160 the RTL of TOP declares no port, GCG-BLK-161 a file
# that does not read as expected.
source [file join [file dirname [file normalize [info script]]] rc.tcl]
source [gcg::path block cli.tcl]

namespace eval gcg::speccheck {
    variable faults {}
    variable lines {}
}

# same A B REL ABS -- two numbers equal within REL (relative) or ABS
proc gcg::speccheck::same {a b {rel 1e-6} {abs 0.0}} {
    if {![string is double -strict $a] || ![string is double -strict $b]} { return 0 }
    set d [expr {abs($a - $b)}]
    return [expr {$d <= $abs || $d <= $rel * max(abs($a), abs($b))}]
}

# show V -- a value as the report prints it: list items joined by ", ",
# no braces (every report line stays a Tcl list for signoff/verdict.tcl)
proc gcg::speccheck::show {v} {
    if {![string is list $v]} { set v [list $v] }
    set out {}
    foreach e $v {
        if {[string is list $e]} { lappend out [join $e " "] } else { lappend out $e }
    }
    return [string map {"\{" "" "\}" ""} [join $out ", "]]
}

# item WHAT USED SPEC OK -- one compared value, a fault when not OK
proc gcg::speccheck::item {what used spec ok} {
    variable faults
    variable lines
    set u [show $used]; set s [show $spec]
    lappend lines "$what: used <$u> spec <$s> [expr {$ok ? {ok} : {differs}}]"
    if {!$ok} { lappend faults "$what: used <$u> spec <$s>" }
}

proc gcg::speccheck::fault {text} {
    variable faults
    lappend faults $text
}

# ports RTL -- dict input|output -> port bits of the RTL (non-ANSI
# declarations, vectors as name[i])
proc gcg::speccheck::ports {rtl} {
    set text [gcg::readfile $rtl]
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {//[^\n]*} $text "" text
    set out [dict create input {} output {}]
    foreach {- dir range msb lsb names} [regexp -all -inline \
            {\m(input|output)\s+(?:wire\s+|reg\s+)?(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]*);} $text] {
        foreach n [regexp -all -inline {[A-Za-z_]\w*} $names] {
            if {$range eq ""} {
                dict lappend out $dir $n
            } else {
                for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} {
                    dict lappend out $dir "$n\[$i\]"
                }
            }
        }
    }
    if {[dict get $out input] eq {} || [dict get $out output] eq {}} {
        return -code error "GCG-BLK-160 speccheck: no input or no output declared in '$rtl'"
    }
    return $out
}

# check_sdc TOP SDC -- the flow's written SDC against the spec
proc gcg::speccheck::check_sdc {top sdc} {
    set port [dict get [gcg::spec::block $top] clock_port]
    set clk [expr {$port eq "" ? "vclk" : $port}]
    set lines [split [gcg::readfile $sdc] \n]
    # clock
    set clocks {}
    foreach l $lines {
        if {[regexp {^create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)\s*(.*)$} $l -> n p src]} {
            lappend clocks [list $n $p [string trim $src]]
        }
    }
    item "sdc clocks" [llength $clocks] 1 [expr {[llength $clocks] == 1}]
    set want_src [expr {$port eq "" ? "" : "\[get_ports {$port}\]"}]
    foreach c $clocks {
        lassign $c n p src
        item "sdc clock name" $n $clk [expr {$n eq $clk}]
        item "sdc clock $n period" $p [gcg::spec::get clock period] [same $p [gcg::spec::get clock period] 0 5e-5]
        item "sdc clock $n source" [list $src] [list $want_src] [expr {$src eq $want_src}]
    }
    # uncertainty
    foreach kind {setup hold} {
        set vals {}
        foreach l $lines {
            if {[regexp "^set_clock_uncertainty\\s+-$kind\\s+(\\S+)\\s+(\\S+)\\s*\$" $l -> v n]} { lappend vals [list $n $v] }
        }
        set spec [gcg::spec::get clock uncertainty_$kind]
        item "sdc uncertainty $kind" $vals [list [list $clk $spec]] \
            [expr {[llength $vals] == 1 && [lindex $vals 0 0] eq $clk && [same [lindex $vals 0 1] $spec 0 5e-5]}]
    }
    # input and output delays: every port of the RTL (the clock excepted)
    set p [ports [gcg::path block $top.v]]
    foreach {cmd dir key} {set_input_delay input input_delay set_output_delay output output_delay} {
        set got [dict create]
        foreach l $lines {
            if {[regexp "^$cmd\\s+(\\S+)\\s+-clock\\s+\\\[get_clocks \\{(\\S+)\\}\\\]\\s+(?:-add_delay\\s+)?\\\[get_ports \\{(\\S+)\\}\\\]\\s*\$" $l -> v c n]} {
                dict set got $n [list $v $c]
            }
        }
        set want [lsort [lsearch -all -inline -not -exact [dict get $p $dir] $port]]
        item "sdc $cmd ports" [lsort [dict keys $got]] $want [expr {[lsort [dict keys $got]] eq $want}]
        set spec [gcg::spec::get io $key]
        set bad {}
        dict for {n vc} $got {
            lassign $vc v c
            if {$c ne $clk || ![same $v $spec 0 5e-5]} { lappend bad "$n $v $c" }
        }
        item "sdc $cmd values" [expr {$bad eq {} ? [list "all $spec -clock $clk"] : $bad}] [list "all $spec -clock $clk"] [expr {$bad eq {}}]
    }
    # derates: exactly the spec's two
    set der {}
    foreach l $lines {
        if {[regexp {^set_timing_derate\s+(.*)$} $l -> rest]} { lappend der [string trim $rest] }
    }
    set want {}
    foreach k {early late} { lappend want [list -$k [gcg::spec::get derate $k]] }
    set ok [expr {[llength $der] == 2}]
    foreach w $want {
        set hit 0
        foreach d $der {
            if {[llength $d] == 2 && [lindex $d 0] eq [lindex $w 0] && [same [lindex $d 1] [lindex $w 1] 0 5e-5]} { set hit 1 }
        }
        if {!$hit} { set ok 0 }
    }
    item "sdc set_timing_derate" $der $want $ok
    # design rule limits
    foreach {cmd key} {set_max_transition max_transition set_max_capacitance max_capacitance set_max_fanout max_fanout} {
        set vals {}
        foreach l $lines {
            if {[regexp "^$cmd\\s+(\\S+)\\s+\\\[current_design\\\]\\s*\$" $l -> v]} { lappend vals $v }
        }
        set spec [gcg::spec::get limits $key]
        item "sdc $cmd" $vals $spec [expr {[llength $vals] == 1 && [same [lindex $vals 0] $spec 0 5e-5]}]
    }
}

# setrc_values FILE -- layers {L {r R c C}} vias {V R} wire {signal L clock L}
# of a setRC.tcl
proc gcg::speccheck::setrc_values {file} {
    set out [dict create layers {} vias {} wire {}]
    foreach l [split [gcg::readfile $file] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] eq "set_layer_rc"} {
            set o [dict create]
            foreach {k v} [lrange $w 1 end] { dict set o $k $v }
            if {[dict exists $o -corner]} {
                return -code error "GCG-BLK-161 speccheck: $file sets a corner's RC ('$l')"
            }
            if {[dict exists $o -layer]} {
                dict set out layers [dict get $o -layer] [list [dict get $o -resistance] [dict get $o -capacitance]]
            } elseif {[dict exists $o -via]} {
                dict set out vias [dict get $o -via] [dict get $o -resistance]
            }
        } elseif {[lindex $w 0] eq "set_wire_rc"} {
            foreach kind {signal clock} {
                if {"-$kind" in $w} { dict set out wire $kind [lindex $w [lsearch -exact $w -layer]+1] }
            }
        }
    }
    return $out
}

# which_rc LAYERS -- the RC corners whose layer figures LAYERS ({L {r c}})
# matches
proc gcg::speccheck::which_rc {layers} {
    set out {}
    foreach rc {min nom max} {
        set d [gcg::rc::corner $rc]
        set ok 1
        dict for {l rcv} $layers {
            if {![dict exists $d layers $l]} { set ok 0; break }
            lassign $rcv r c
            if {![same $r [dict get $d layers $l r]] || ![same $c [dict get $d layers $l c]]} { set ok 0 }
        }
        if {$ok} { lappend out $rc }
    }
    return $out
}

# check_platform PLATFORM LOGDIR -- setRC.tcl, config.mk and the flow logs
proc gcg::speccheck::check_platform {plat logdir} {
    set flow [gcg::spec::get flow]
    set rc [gcg::spec::rc_corner $flow]
    set spec [gcg::rc::corner $rc]
    set setrc [file join $plat setRC.tcl]
    set v [setrc_values $setrc]
    foreach l [gcg::rc::layers] {
        set want [list [dict get $spec layers $l r] [dict get $spec layers $l c]]
        set got [expr {[dict exists $v layers $l] ? [dict get $v layers $l] : {}}]
        item "setRC.tcl layer $l" $got $want \
            [expr {[llength $got] == 2 && [same [lindex $got 0] [lindex $want 0] 1e-9] && [same [lindex $got 1] [lindex $want 1] 1e-9]}]
    }
    foreach via $gcg::rc::vias {
        set want [dict get $spec vias $via r]
        set got [expr {[dict exists $v vias $via] ? [dict get $v vias $via] : {}}]
        item "setRC.tcl via $via" $got $want [same $got $want 1e-9]
    }
    foreach kind {signal clock} {
        set want [dict get $spec wire $kind]
        set got [expr {[dict exists $v wire $kind] ? [dict get $v wire $kind] : {}}]
        item "setRC.tcl wire $kind" $got $want [expr {$got eq $want}]
    }
    set m [which_rc [dict get $v layers]]
    item "setRC.tcl RC corner" $m $rc [expr {$m eq [list $rc]}]
    set lib [file normalize [gcg::spec::liberty $flow]]
    set cfg [gcg::readfile [file join $plat config.mk]]
    set libs {}
    if {[regexp -line {^export LIB_FILES = (.*)$} $cfg -> l]} {
        set libs [lsearch -all -inline -not -exact [regexp -all -inline {\S+} $l] {$(ADDITIONAL_LIBS)}]
    }
    item "config.mk LIB_FILES" $libs [list $lib] [expr {$libs eq [list $lib]}]
    # what the flow's steps read, as their logs show it
    set read {}; set sourced {}
    foreach f [lsort [glob -nocomplain -directory $logdir *.log]] {
        foreach l [split [gcg::readfile $f] \n] {
            if {[regexp {^read_liberty\s+(\S+)\s*$} $l -> x]} { lappend read [file normalize $x] }
            if {[regexp {^source\s+(\S*setRC\.tcl)\s*$} $l -> x]} { lappend sourced [file normalize $x] }
        }
    }
    set read [lsort -unique $read]; set sourced [lsort -unique $sourced]
    item "flow logs read_liberty" $read [list $lib] [expr {$read eq [list $lib]}]
    item "flow logs source setRC" $sourced [list [file normalize $setrc]] [expr {$sourced eq [list [file normalize $setrc]]}]
}

# check_sta STA -- the corners of the STA report
proc gcg::speccheck::check_sta {sta} {
    set corners [dict create]
    set layers [dict create]; set vias [dict create]; set wires [dict create]
    foreach l [split [gcg::readfile $sta] \n] {
        set w [regexp -all -inline {\S+} $l]
        switch -exact -- [lindex $w 0] {
            corner   { dict set corners [lindex $w 1] [list [lindex $w 3] [lindex $w 5]] }
            layer_rc { dict set layers [lindex $w 1] [lindex $w 2] [list [lindex $w 4] [lindex $w 6]] }
            via_rc   { dict set vias [lindex $w 1] [lindex $w 2] [lindex $w 4] }
            wire_rc  { dict set wires [lindex $w 1] [list [lindex $w 4] [lindex $w 6] [lindex $w 9] [lindex $w 11]] }
        }
    }
    set sc [gcg::spec::corners]
    item "sta corners" [lsort [dict keys $corners]] [lsort $sc] [expr {[lsort [dict keys $corners]] eq [lsort $sc]}]
    foreach c $sc {
        if {![dict exists $corners $c]} continue
        set want [file normalize [gcg::spec::liberty $c]]
        set got [file normalize [lindex [dict get $corners $c] 0]]
        item "sta $c liberty" $got $want [expr {$got eq $want}]
        set rc [gcg::spec::rc_corner $c]
        set spec [gcg::rc::corner $rc]
        set got [expr {[dict exists $layers $c] ? [dict get $layers $c] : {}}]
        set m [which_rc $got]
        item "sta $c layer RC corner" [expr {$m eq {} ? "none of min nom max" : $m}] $rc \
            [expr {$m eq [list $rc] && [dict size $got] == [llength [gcg::rc::layers]]}]
        set bad {}
        foreach via $gcg::rc::vias {
            if {![dict exists $vias $c $via] || ![same [dict get $vias $c $via] [dict get $spec vias $via r] 0.006]} {
                lappend bad $via
            }
        }
        item "sta $c via RC ($rc)" [expr {$bad eq {} ? "all equal" : "differ: $bad"}] "all equal" [expr {$bad eq {}}]
        set wr [expr {[dict exists $wires $c] ? [dict get $wires $c] : {}}]
        set ws [list]
        foreach kind {signal clock} {
            set wl [dict get $spec wire $kind]
            lappend ws [dict get $spec layers $wl r] [dict get $spec layers $wl c]
        }
        set ok [expr {[llength $wr] == 4}]
        foreach a $wr b $ws { if {![same $a $b]} { set ok 0 } }
        item "sta $c wire RC ($rc: [dict get $spec wire signal], [dict get $spec wire clock])" $wr $ws $ok
    }
}

proc gcg::speccheck::report {top sdc plat logdir sta out} {
    variable faults
    variable lines
    set faults {}; set lines {}
    foreach f [list $sdc [file join $plat setRC.tcl] [file join $plat config.mk] $sta] {
        if {![file readable $f]} {
            return -code error "GCG-BLK-002 speccheck: cannot read '$f'"
        }
    }
    if {![file isdirectory $logdir]} {
        return -code error "GCG-BLK-002 speccheck: no log folder '$logdir'"
    }
    check_sdc $top $sdc
    check_platform $plat $logdir
    check_sta $sta
    set t "top $top\nsdc $sdc\nplatform $plat\nlogs $logdir\nsta $sta\n"
    foreach l $lines { append t "check $l\n" }
    foreach f $faults { append t "fault $f\n" }
    append t "faults [llength $faults]\n"
    gcg::writefile $out $t
    return $faults
}

gcg::block::cli [info script] {TOP SDC PLATFORM LOGDIR STA REPORT} 0 gcg::speccheck::report
