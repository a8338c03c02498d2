# sim.tcl -- ngspice decks of the characterization and the worker pool
# that runs them.
#
#   gcg::char::header CORNER          models, temperature, supplies
#   gcg::char::instance ...           one cell instance, ports by name
#   gcg::char::timing_deck ...        NLDM deck of one arc: every slew and load
#   gcg::char::static_deck ...        leakage per state + input capacitance
#   gcg::char::runjobs DIRS NPROC     ngspice -b deck.sp in each DIR, at
#                                     most NPROC at a time
#   gcg::char::results DIR            measured figures of a finished run
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval gcg::char {

    # spice number of a value in ns / pF (ngspice suffixes n and p)
    proc ns {v} { return "[format %.6g $v]n" }
    proc pf {v} { return "[format %.6g $v]p" }

    # header CORNER PEX TITLE -- the top of a deck: models of the corner's
    # process, its temperature, the cell netlist and the supply nodes
    # vdd and 0
    proc header {corner pex title} {
        set c [corner $corner]
        set d "* $title\n"
        append d ".include \"[gcg::fetmodels [dict get $c process]]\"\n"
        append d ".temp [dict get $c temp]\n"
        append d ".include \"$pex\"\n"
        append d "Vvdd vdd 0 [dict get $c vdd]\n"
        append d "Vhi hi 0 [dict get $c vdd]\n"
        append d "Vlo lo 0 0\n"
        return $d
    }

    # instance NAME SPEC NODES -- an X line; NODES maps signal ports to
    # nodes, pg pins not in NODES go to their rail (vdd or 0); every port
    # of the subckt line must be covered (ports are connected by name)
    proc instance {name cell spec nodes} {
        set line "X$name"
        foreach p [dict get $spec ports] {
            if {[dict exists $nodes $p]} {
                append line " [dict get $nodes $p]"
            } elseif {[dict exists [conf pg] $p]} {
                append line " [expr {[conf pg $p rail] eq "vdd" ? "vdd" : "0"}]"
            } else {
                return -code error "GCG-CHAR-050 instance $name of $cell: no node for port $p"
            }
        }
        return "$line $cell\n"
    }

    # ramp V0 V1 T1 T2 FULL -- PWL: V0, ramp to V1 at T1, back at T2 (ns)
    proc ramp {v0 v1 t1 t2 full} {
        return "PWL(0 $v0 [ns $t1] $v0 [ns [expr {$t1 + $full}]] $v1 [ns $t2] $v1 [ns [expr {$t2 + $full}]] $v0)"
    }

    # edges SLEW -- {full t1 t2 tstop}: the ramp (0-100 %) of an input of
    # this 20-80 % transition and the times of a rise/fall pair
    proc edges {slew} {
        set frac [expr {([conf threshold slew_upper] - [conf threshold slew_lower]) / 100.0}]
        set full [expr {$slew / $frac}]
        set t1 [conf sim tstart]
        set t2 [expr {$t1 + $full + [conf sim settle]}]
        set tstop [expr {$t2 + $full + [conf sim settle]}]
        return [list $full $t1 $t2 $tstop]
    }

    proc control {body} {
        return ".control\nset num_threads=1\nset numdgt=10\n$body.endc\n.end\n"
    }

    proc tran {tstop} {
        return "tran [ns [conf sim tstep]] [ns $tstop] 0 [ns [conf sim tmax]]\n"
    }

    # supplies SPEC NODE PREFIX -- the power pins of the cell (rail vdd) on
    # their own node NODE fed by one source V<NODE>; returns {nodes deck}
    # with nodes the port -> node map of those pins.  The source's current
    # is the cell's supply current alone.
    proc supplies {spec node vdd} {
        set nodes [dict create]
        foreach p [dict get $spec pg] {
            if {[conf pg $p rail] eq "vdd"} { dict set nodes $p $node }
        }
        return [list $nodes "V$node $node 0 $vdd\n"]
    }

    # timing_deck CELL SPEC ARC CORNER -- one instance per input transition
    # S and load J of the tables, each fed by its own supply Vp<S>_<J> and
    # driven by its own input source Vin<S>, the arc's input rising then
    # falling; measures (suffix _S_J)
    #   m_d1 m_t1  delay and transition of the output edge after the input
    #              rise, m_d2 m_t2 after the fall,
    #   m_s1 m_s2  output level before the next edge / at the end,
    #   m_q1 m_q2  charge through the supply over each event (from the start
    #              of its input ramp to the start of the next)
    # All slews share one deck: loading the kit's models costs more than
    # the simulation of one slew.
    proc timing_deck {cell spec arc corner} {
        set vdd [dict get [corner $corner] vdd]
        set in  [dict get $arc in]
        set out [dict get $arc out]
        set pos [expr {[dict get $arc sense] eq "positive_unate"}]
        set vm [expr {$vdd * [conf threshold delay] / 100.0}]
        set vl [expr {$vdd * [conf threshold slew_lower] / 100.0}]
        set vu [expr {$vdd * [conf threshold slew_upper] / 100.0}]
        set d [header $corner [gcg::build spice $cell.pex.spice] "$cell [dict get $arc id], $corner"]
        # output edge after the input rise (e1) and after its fall (e2)
        set e1 [expr {$pos ? "rise" : "fall"}]
        set e2 [expr {$pos ? "fall" : "rise"}]
        set meas ""
        set end 0.0
        set si 0
        foreach slew [conf slews] {
            lassign [edges $slew] full t1 t2 tstop
            set end [expr {max($end, $tstop)}]
            append d "Vin$si in$si 0 [ramp 0 $vdd $t1 $t2 $full]\n"
            set j 0
            foreach load [conf loads] {
                set k ${si}_$j
                lassign [supplies $spec p$k $vdd] nodes src
                append d $src
                dict set nodes $in in$si
                dict for {p v} [dict get $arc side] { dict set nodes $p [expr {$v ? "hi" : "lo"}] }
                foreach o [dict keys [dict get $spec outputs]] { dict set nodes $o "o${k}_$o" }
                append d [instance $k $cell $spec $nodes]
                set y "v(o${k}_$out)"
                append d "C$k o${k}_$out 0 [pf $load]\n"
                foreach n {1 2} e [list $e1 $e2] ie {rise fall} {
                    append meas "meas tran m_d${n}_$k trig v(in$si) val=$vm $ie=1 targ $y val=$vm $e=1\n"
                    if {$e eq "rise"} {
                        append meas "meas tran m_t${n}_$k trig $y val=$vl rise=1 targ $y val=$vu rise=1\n"
                    } else {
                        append meas "meas tran m_t${n}_$k trig $y val=$vu fall=1 targ $y val=$vl fall=1\n"
                    }
                }
                append meas "meas tran m_s1_$k find $y at=[ns $t2]\n"
                append meas "meas tran m_s2_$k find $y at=[ns $tstop]\n"
                append meas "meas tran m_q1_$k integ i(Vp$k) from=[ns $t1] to=[ns $t2]\n"
                append meas "meas tran m_q2_$k integ i(Vp$k) from=[ns $t2] to=[ns $tstop]\n"
                incr j
            }
            incr si
        }
        append d [control "[tran $end]$meas"]
        return $d
    }

    # static_deck CELL SPEC ARCS CORNER -- leakage of every input state,
    # per power pin (m_leak_K_PIN, W, K the vector number), and the charge
    # into each input on a ramp of the middle transition (m_qr_PIN,
    # m_qf_PIN, C)
    proc static_deck {cell spec arcs corner} {
        set vdd [dict get [corner $corner] vdd]
        set d [header $corner [gcg::build spice $cell.pex.spice] "$cell leakage and input capacitance, $corner"]
        set ins [dict get $spec inputs]
        set ctl "op\n"
        set k 0
        foreach v [vectors $ins] {
            set nodes [dict create]
            dict for {p x} $v { dict set nodes $p [expr {$x ? "hi" : "lo"}] }
            foreach o [dict keys [dict get $spec outputs]] { dict set nodes $o "l${k}_$o" }
            foreach p [dict get $spec pg] {
                if {[conf pg $p rail] eq "vdd"} {
                    dict set nodes $p "l${k}_$p"
                    append d "Vl${k}_$p l${k}_$p 0 $vdd\n"
                    # power drawn from this pin: V * current out of its + node
                    append ctl "let m_leak_${k}_$p = -$vdd * vl${k}_$p#branch\nprint m_leak_${k}_$p\n"
                }
            }
            append d [instance L$k $cell $spec $nodes]
            incr k
        }
        lassign [edges [middle [conf slews]]] full t1 t2 tstop
        set meas ""
        foreach i $ins {
            set side {}
            foreach a $arcs {
                if {[dict get $a in] eq $i} { set side [dict get $a side]; break }
            }
            if {$side eq {}} {
                foreach p $ins { if {$p ne $i} { dict set side $p 0 } }
            }
            set nodes [dict create $i c_$i]
            dict for {p x} $side { dict set nodes $p [expr {$x ? "hi" : "lo"}] }
            foreach o [dict keys [dict get $spec outputs]] { dict set nodes $o "c${i}_$o" }
            append d "Vc_$i c_$i 0 [ramp 0 $vdd $t1 $t2 $full]\n"
            append d [instance C_$i $cell $spec $nodes]
            append meas "meas tran m_qr_$i integ i(Vc_$i) from=0 to=[ns $t2]\n"
            append meas "meas tran m_qf_$i integ i(Vc_$i) from=[ns $t2] to=[ns $tstop]\n"
        }
        if {$ins eq {}} {
            # a tie cell: no input, so no transient
            append d [control $ctl]
        } else {
            append d [control "$ctl[tran $tstop]$meas"]
        }
        return $d
    }

    # ---- worker pool -------------------------------------------------------
    variable pool
    variable buf

    # runjobs DIRS NPROC -- run "ngspice -b deck.sp" in each folder (output
    # in ngspice.out there), at most NPROC at a time; GCG-CHAR-060 lists the
    # runs that failed
    proc runjobs {dirs nproc} {
        variable pool
        if {![string is integer -strict $nproc] || $nproc < 1} {
            return -code error "GCG-CHAR-061 the number of workers must be a positive integer, not '$nproc'"
        }
        set pool [dict create queue $dirs running 0 failed {}]
        Fill $nproc
        while {[dict get $pool running] > 0} {
            vwait gcg::char::pool
        }
        set failed [dict get $pool failed]
        if {[llength $failed] > 0} {
            return -code error "GCG-CHAR-060 ngspice failed in [join $failed {, }]"
        }
    }

    proc Fill {nproc} {
        variable pool
        variable buf
        while {[dict get $pool running] < $nproc && [llength [dict get $pool queue]] > 0} {
            set dir [lindex [dict get $pool queue] 0]
            dict set pool queue [lrange [dict get $pool queue] 1 end]
            set old [pwd]
            cd $dir
            set fh [open [list |ngspice -b deck.sp 2>@1] r]
            cd $old
            fconfigure $fh -blocking 0
            set buf($fh) ""
            fileevent $fh readable [list gcg::char::Done $fh $dir $nproc]
            dict incr pool running
        }
    }

    proc Done {fh dir nproc} {
        variable pool
        variable buf
        append buf($fh) [::read $fh]
        if {![eof $fh]} return
        gcg::writefile [file join $dir ngspice.out] $buf($fh)
        unset buf($fh)
        fconfigure $fh -blocking 1
        if {[catch {close $fh} msg]} {
            dict lappend pool failed "$dir ($msg)"
        }
        dict incr pool running -1
        Fill $nproc
    }

    # results DIR -- dict of the m_* figures printed by a finished run
    proc results {dir} {
        set text [gcg::readfile [file join $dir ngspice.out]]
        set r [dict create]
        foreach line [split $text \n] {
            if {[regexp {^\s*(m_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)} $line -> n v]
                && [string is double -strict $v]} {
                dict set r [string tolower $n] $v
            }
        }
        return $r
    }

    # input_caps RES DIR SPEC VDD -- input -> {rise C fall C}, pF: the
    # charge each input draws on its rise and returns on its fall (the
    # measures m_qr_<pin>, m_qf_<pin> of a static deck); GCG-CHAR-072 for
    # an input that shows none
    proc input_caps {res dir spec vdd} {
        set out [dict create]
        foreach i [dict get $spec inputs] {
            set qr [figure $res m_qr_$i $dir]
            set qf [figure $res m_qf_$i $dir]
            set cr [expr {-$qr / $vdd * 1e12}]
            set cf [expr {$qf / $vdd * 1e12}]
            if {$cr <= 0 || $cf <= 0} {
                return -code error "GCG-CHAR-072 $dir: input $i shows no capacitance ($qr C, $qf C)"
            }
            dict set out $i [dict create rise $cr fall $cf]
        }
        return $out
    }

    # leak_nw W PIN STATE DIR -- a power pin's leakage W (nW) as the
    # Liberty writes it: below leak_floor it is the solver's noise (a pin
    # with no path to ground shows a few 1e-8 nW of either sign) and 0; a
    # more negative figure is GCG-CHAR-074
    proc leak_nw {w p k dir} {
        if {$w < -[conf sim leak_floor]} {
            return -code error "GCG-CHAR-074 $dir: $p delivers power ($w nW) in state $k"
        }
        return [expr {abs($w) < [conf sim leak_floor] ? 0.0 : $w}]
    }

    # figure RESULTS NAME DIR -- one figure; GCG-CHAR-062 if ngspice did not
    # measure it (e.g. the output never crossed a threshold)
    proc figure {res name dir} {
        set name [string tolower $name]
        if {![dict exists $res $name]} {
            return -code error "GCG-CHAR-062 $dir: ngspice measured no $name (see [file join $dir ngspice.out])"
        }
        return [dict get $res $name]
    }
}
