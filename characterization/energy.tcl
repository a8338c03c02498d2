# energy.tcl -- the energy bench of the registers (issue 8, items 2 and 3):
# every cell of `conf energy cells` on its extracted netlist with parasitic
# capacitance, on one ngspice deck per corner, driven by one CLK and one D
# (an 8-bit LFSR sequence), each instance on a supply of its own.
#
#   tclsh characterization/energy.tcl -out REPORT ?-data FILE? ?-damage FILE?
#                                     ?-unmet FILE? ?-corners {..}? ?-jobs N?
#       runs the decks (build/run/energy/<corner>/), writes the markdown
#       REPORT (and the measured data, a Tcl dict {corner {"cell load"
#       {cell load e stages}}}, to FILE; the damaged netlists' runs, a
#       dict {cell {kind {corner load stages toggles}}}, to the -damage
#       FILE; the target rows of the unmet FILE redone); exit 1 on an error
#
# Per instance (cell and Q load) and measured cycle k:
#   E_k   = VDD * integral of the supply current over [kT, (k+1)T), J
#   the stored value of each stage (conf energy cells ... stages), read
#   `sample` ns into the cycle
# and from them
#   E_mean, sigma (population standard deviation over the measured
#   cycles), NSD = 100 * sigma / E_mean, the mean of E_k per class of
#   (stored bit before the edge, stored bit after it) 00 01 10 11, and per
#   rising edge the number of stages whose stored value changed.
#
# Procedures (namespace gcg::energy):
#   lfsr N                 the first N bits of the D sequence
#   netlist CELL           the extracted netlist of a cell of the bench
#   loads CORNER           the Q loads run at a corner
#   deck CORNER LOAD       the deck text of one corner and Q load
#   measure DIR CORNER LOAD  {cell {e {..} stages {net {..}}}} of a run
#   run CORNERS JOBS       every deck in a pool of JOBS ngspice runs
#   stats E BITS           {mean sigma nsd class {00 .. 01 .. 10 .. 11 ..}}
#   toggles STAGES         per measured edge, how many stages changed
#   report DATA            the markdown report
# Errors: GCG-ENERGY-0NN.
source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval gcg::energy {

    proc conf {args} { return [gcg::char::conf energy {*}$args] }

    # lfsr N -- the first N output bits of the Fibonacci LFSR of conf
    # energy lfsr: the bit in position 0 is the output, the feedback (XOR
    # of the positions width - tap for each tap) goes into position
    # width - 1
    proc lfsr {n} {
        set l [conf lfsr]
        set w [dict get $l width]
        set s [expr {[dict get $l seed]}]
        if {$s == 0 || $s >= (1 << $w)} {
            return -code error "GCG-ENERGY-010 LFSR seed [dict get $l seed] is not a nonzero $w-bit value"
        }
        set out {}
        for {set i 0} {$i < $n} {incr i} {
            lappend out [expr {$s & 1}]
            set fb 0
            foreach t [dict get $l taps] { set fb [expr {$fb ^ (($s >> ($w - $t)) & 1)}] }
            set s [expr {($s >> 1) | ($fb << ($w - 1))}]
        }
        return $out
    }

    # netlist CELL -- the extracted netlist (with parasitics) of a bench cell
    proc netlist {cell} {
        if {![dict exists [conf cells] $cell]} {
            return -code error "GCG-ENERGY-011 $cell is not a cell of the energy bench (conf energy cells)"
        }
        switch -- [dict get [conf cells] $cell source] {
            ours { set f [gcg::build spice $cell.pex.spice] }
            hs   { set f [gcg::build energy hs $cell.pex.spice] }
            default {
                return -code error "GCG-ENERGY-012 $cell: source must be ours or hs"
            }
        }
        if {![file readable $f]} {
            return -code error "GCG-ENERGY-013 no extracted netlist $f of $cell (make views, or make energy for the hs cells)"
        }
        return $f
    }

    # Instances LOAD ?CELLS? -- {name cell load} of every cell of the bench
    # (or of CELLS)
    proc Instances {load {cells {}}} {
        set out {}
        set i 0
        foreach cell [expr {$cells eq {} ? [dict keys [conf cells]] : $cells}] {
            lappend out [list i$i $cell $load]
            incr i
        }
        return $out
    }

    # loads CORNER -- the Q loads run at a corner: the target load at
    # every corner, the others of conf energy loads at the first corner
    proc loads {corner} {
        set l [conf loads]
        if {$corner eq [lindex [gcg::rule library corners] 0]} { return $l }
        return [lrange $l 0 0]
    }

    # cells LOAD -- the cells of the bench run at a Q load: every cell at
    # the target load, the cells with targets (conf energy targets: the
    # secure register, whose NSD the report gives at each load) at the
    # others
    proc cells {load} {
        if {$load == [lindex [conf loads] 0]} { return [dict keys [conf cells]] }
        return [lmap c [dict keys [conf cells]] {expr {[dict exists [conf targets] $c] ? $c : [continue]}}]
    }

    # Wave T0 LEVELS -- PWL text of a signal holding LEVELS (volts) one per
    # cycle, changing AT ns into each cycle with ramp FULL ns
    proc Wave {levels at full} {
        set per [conf period]
        set pwl "0 [lindex $levels 0]"
        set prev [lindex $levels 0]
        set k 0
        foreach v $levels {
            if {$k > 0 && $v != $prev} {
                set t [expr {$k * $per + $at}]
                append pwl " [gcg::char::ns $t] $prev [gcg::char::ns [expr {$t + $full}]] $v"
            }
            set prev $v
            incr k
        }
        return $pwl
    }

    # deck CORNER LOAD ?NETLISTS? ?CYCLES? -- the ngspice deck of one corner
    # and Q load: every cell of the bench, or the cells of NETLISTS (cell ->
    # netlist file: a damaged copy) over CYCLES cycles (warm-up included)
    proc deck {corner load {netlists {}} {n {}}} {
        set c [gcg::char::corner $corner]
        set vdd [dict get $c vdd]
        set per [conf period]
        if {$n eq {}} { set n [expr {[conf warmup] + [conf cycles]}] }
        set files [dict create]
        foreach cell [dict keys [conf cells]] {
            if {$netlists eq {} || [dict exists $netlists $cell]} {
                dict set files $cell [expr {[dict exists $netlists $cell] ? [dict get $netlists $cell] : [netlist $cell]}]
            }
        }
        # 20-80 % slew -> the full ramp
        set full [expr {[conf slew] / 0.6}]
        set d "* energy bench, $corner\n"
        append d ".include \"[gcg::fetmodels [dict get $c process]]\"\n"
        append d ".temp [dict get $c temp]\n"
        dict for {cell f} $files {
            append d ".include \"$f\"\n"
        }
        # CLK: low at 0, rises clk_rise ns into each cycle, falls half a
        # period later
        set clk "0 0"
        for {set k 0} {$k < $n} {incr k} {
            set tr [expr {$k * $per + [conf clk_rise]}]
            set tf [expr {$tr + $per / 2.0}]
            append clk " [gcg::char::ns $tr] 0 [gcg::char::ns [expr {$tr + $full}]] $vdd"
            append clk " [gcg::char::ns $tf] $vdd [gcg::char::ns [expr {$tf + $full}]] 0"
        }
        append d "Vclk clk 0 PWL($clk)\n"
        set bits [lfsr $n]
        append d "Vd d 0 PWL([Wave [lmap b $bits {expr {$b ? $vdd : 0}}] [conf d_change] $full])\n"
        set meas ""
        foreach inst [Instances $load [dict keys $files]] {
            lassign $inst name cell load
            set ports [dict get [gcg::char::subckt [dict get $files $cell] $cell] ports]
            set line "X$name"
            foreach p $ports {
                switch -- $p {
                    VPWR - VPB { append line " p_$name" }
                    VGND - VNB { append line " 0" }
                    CLK        { append line " clk" }
                    D          { append line " d" }
                    Q          { append line " q_$name" }
                    default {
                        return -code error "GCG-ENERGY-014 $cell: port $p is not one the bench drives (CLK D Q and the supplies)"
                    }
                }
            }
            append d "Vdd_$name p_$name 0 $vdd\n$line $cell\n"
            append d "Cq_$name q_$name 0 [gcg::char::pf $load]\n"
            for {set k 0} {$k < $n} {incr k} {
                set t0 [expr {$k * $per}]
                append meas "meas tran m_e_${name}_$k integ i(Vdd_$name) from=[gcg::char::ns $t0] to=[gcg::char::ns [expr {$t0 + $per}]]\n"
                foreach s [dict get [conf cells] $cell stages] {
                    set node [expr {$s eq "Q" ? "q_$name" : "x$name.[string tolower $s]"}]
                    append meas "meas tran m_s_${name}_${s}_$k find v($node) at=[gcg::char::ns [expr {$t0 + [conf sample]}]]\n"
                }
            }
        }
        append d ".control\nset num_threads=1\nset numdgt=10\n"
        append d "tran [gcg::char::ns 0.001] [gcg::char::ns [expr {$n * $per}]] 0 [gcg::char::ns [conf tmax]]\n"
        append d "$meas.endc\n.end\n"
        return $d
    }

    # measure DIR CORNER LOAD ?CELLS? ?CYCLES? -- per instance {e {E_k J ..}
    # stages {NET {0/1 ..}}} over every simulated cycle (of the deck of
    # CELLS over CYCLES cycles)
    proc measure {dir corner load {cells {}} {n {}}} {
        set vdd [dict get [gcg::char::corner $corner] vdd]
        set res [gcg::char::results $dir]
        if {$n eq {}} { set n [expr {[conf warmup] + [conf cycles]}] }
        set out [dict create]
        foreach inst [Instances $load $cells] {
            lassign $inst name cell load
            set e {}
            set st [dict create]
            for {set k 0} {$k < $n} {incr k} {
                # the source's current is negative while it delivers
                lappend e [expr {-$vdd * [gcg::char::figure $res m_e_${name}_$k $dir]}]
                foreach s [dict get [conf cells] $cell stages] {
                    set v [gcg::char::figure $res m_s_${name}_${s}_$k $dir]
                    if {$v > 0.8 * $vdd} {
                        dict lappend st $s 1
                    } elseif {$v < 0.2 * $vdd} {
                        dict lappend st $s 0
                    } else {
                        return -code error "GCG-ENERGY-020 $dir: stage $s of $cell ($name) at [format %.3f $v] V in cycle $k, not a logic level"
                    }
                }
            }
            dict set out $cell [dict create cell $cell load $load e $e stages $st]
        }
        return $out
    }

    # stats E BITS -- over the measured cycles (after the warm-up): E_mean,
    # sigma, NSD and the class means; BITS are the D bits of every cycle
    proc stats {e bits} {
        set w [conf warmup]
        set m [lrange $e $w end]
        set n [llength $m]
        if {$n < 2} {
            return -code error "GCG-ENERGY-021 $n measured cycles: no statistics"
        }
        set mean [expr {[tcl::mathop::+ {*}$m] / double($n)}]
        set ss 0.0
        foreach x $m { set ss [expr {$ss + ($x - $mean) ** 2}] }
        set sigma [expr {sqrt($ss / $n)}]
        set cls [dict create 00 {} 01 {} 10 {} 11 {}]
        for {set k $w} {$k < [llength $e]} {incr k} {
            dict lappend cls "[lindex $bits [expr {$k - 1}]][lindex $bits $k]" [lindex $e $k]
        }
        set means [dict create]
        dict for {c xs} $cls {
            dict set means $c [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / double([llength $xs]) : ""}]
        }
        return [dict create mean $mean sigma $sigma nsd [expr {100.0 * $sigma / $mean}] class $means]
    }

    # toggles STAGES -- per measured edge, the number of stages whose stored
    # value differs from the cycle before
    proc toggles {stages} {
        set w [conf warmup]
        set nets [dict keys $stages]
        set n [llength [dict get $stages [lindex $nets 0]]]
        set out {}
        for {set k $w} {$k < $n} {incr k} {
            set c 0
            foreach s $nets {
                set v [dict get $stages $s]
                if {[lindex $v $k] != [lindex $v [expr {$k - 1}]]} { incr c }
            }
            lappend out $c
        }
        return $out
    }

    # run CORNERS JOBS -- the decks of every corner run in a pool; returns
    # {corner {instance data}}
    proc run {corners jobs} {
        set dirs {}
        set hs {}
        foreach corner $corners { gcg::char::corner $corner }
        dict for {cell v} [conf cells] {
            if {[dict get $v source] eq "hs"} { lappend hs $cell }
        }
        if {$hs ne {}} { Hsextract $hs }
        set runs {}
        foreach corner $corners {
            foreach load [loads $corner] {
                set dir [gcg::build run energy $corner [format %.1ffF [expr {$load * 1000}]]]
                file delete -force $dir
                file mkdir $dir
                set netlists [dict create]
                foreach c [cells $load] { dict set netlists $c [netlist $c] }
                gcg::writefile [file join $dir deck.sp] [deck $corner $load $netlists]
                lappend dirs $dir
                lappend runs [list $corner $load $dir]
            }
        }
        # the damaged netlists of the toggle check, at the first corner and load
        set corner [lindex $corners 0]
        set load [lindex [loads $corner] 0]
        set n [conf damage_cycles]
        set broken {}
        dict for {cell kinds} [conf damage] {
            dict for {kind how} $kinds {
                set dir [gcg::build run energy damage $cell.$kind]
                file delete -force $dir
                file mkdir $dir
                set f [file join $dir $cell.pex.spice]
                damage [netlist $cell] $cell $how $f
                gcg::writefile [file join $dir deck.sp] [deck $corner $load [dict create $cell $f] $n]
                lappend dirs $dir
                lappend broken [list $cell $kind $dir]
            }
        }
        gcg::char::runjobs $dirs $jobs
        set out [dict create]
        foreach r $runs {
            lassign $r corner load dir
            dict for {cell v} [measure $dir $corner $load [cells $load]] {
                dict set out $corner "$cell [format %.1f [expr {$load * 1000}]]" $v
            }
        }
        set dmg [dict create]
        foreach b $broken {
            lassign $b cell kind dir
            set v [dict get [measure $dir $corner $load [list $cell] $n] $cell]
            dict set dmg $cell $kind [dict create corner $corner load $load stages [dict get $v stages] \
                toggles [toggles [dict get $v stages]]]
        }
        return [list $out $dmg]
    }

    # damage NETLIST CELL MOVES FILE -- a copy of the netlist in which every
    # transistor of subcircuit CELL whose gate is on net NET has it on net
    # TO instead, for each NET TO of MOVES (the detector's outputs stuck);
    # returns how many gates moved
    proc damage {netlist cell moves file} {
        set out {}
        set in 0
        set moved [dict map {net to} $moves {expr 0}]
        foreach l [split [gcg::readfile $netlist] \n] {
            set w [string tolower [lindex $l 0]]
            if {$w eq ".subckt"} { set in [string equal -nocase [lindex $l 1] $cell] }
            if {$w eq ".ends"} { set in 0 }
            if {$in && [string index $w 0] eq "x" && [llength $l] > 5
                && [regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $l 5]]} {
                dict for {net to} $moves {
                    if {[string equal -nocase [lindex $l 2] $net]} {
                        set l [lreplace $l 2 2 $to]
                        dict incr moved $net
                        break
                    }
                }
            }
            lappend out $l
        }
        dict for {net n} $moved {
            if {$n == 0} {
                return -code error "GCG-ENERGY-015 $netlist: no transistor of $cell has its gate on net $net"
            }
        }
        gcg::writefile $file [join $out \n]
        return [tcl::mathop::+ {*}[dict values $moved]]
    }

    # Hsextract CELLS -- Magic extracts the hs cells from the flow's GDS
    proc Hsextract {cells} {
        set dir [gcg::build run energy hsextract]
        file mkdir $dir
        set old [pwd]
        cd $dir
        set code [catch {exec env GCG_CELLS=$cells GCG_OUT=[gcg::build energy hs] \
            magic -dnull -noconsole -rcfile [gcg::kitfile magicrc] \
            [gcg::path characterization hsextract.tcl] > hsextract.log 2>@1} msg]
        cd $old
        if {$code} {
            return -code error "GCG-ENERGY-003 Magic's extraction of $cells failed: $msg (see $dir/hsextract.log)"
        }
    }

    proc Fj {j} { return [format %.2f [expr {$j * 1e15}]] }

    # Stat DATA CORNER CELL LOAD -- stats of one run of the bench
    proc Stat {data corner cell load} {
        set k "$cell [format %.1f [expr {$load * 1000}]]"
        if {![dict exists $data $corner $k]} {
            return -code error "GCG-ENERGY-022 no run of $k at $corner"
        }
        set bits [lfsr [expr {[conf warmup] + [conf cycles]}]]
        return [stats [dict get $data $corner $k e] $bits]
    }

    # figures DATA -- the targets of conf energy targets, measured: a list
    # of {figure target measured issue met} (figure and target as the rows
    # of tests/unmet.txt write them)
    proc figures {data} {
        set out {}
        set corners [dict keys $data]
        set load [lindex [conf loads] 0]
        set lf [format %.1f [expr {$load * 1000}]]
        dict for {cell t} [conf targets] {
            set issue [dict get $t issue]
            dict for {corner max} [dict get $t nsd] {
                if {$corner ni $corners} continue
                set nsd [dict get [Stat $data $corner $cell $load] nsd]
                lappend out [list "$cell NSD at $corner ($lf fF on Q, reports/energy.md)" "<= $max %" \
                    [format "%.2f %%" $nsd] $issue [expr {$nsd <= $max}]]
            }
            set corner [lindex $corners 0]
            set ref [dict get $t ref]
            set e [dict get [Stat $data $corner $cell $load] mean]
            set r [dict get [Stat $data $corner $ref $load] mean]
            set max [dict get $t emean_max]
            set x [expr {$e / $r}]
            lappend out [list "$cell E_mean vs $ref ($corner, $lf fF on Q)" "<= ${max}x $ref" \
                [format "%.2fx (%s fJ vs %s fJ)" $x [Fj $e] [Fj $r]] $issue [expr {$x <= $max}]]
        }
        return $out
    }

    # energyunmet TEXT FIGURES -- TEXT (an unmet file) with the rows of the
    # target cells' NSD and E_mean (of their issue) replaced by the misses
    # among FIGURES, where the first of them stood (at the end when none
    # did); every other line is kept
    proc energyunmet {text figs} {
        set rows {}
        foreach f $figs {
            lassign $f fig target measured issue met
            if {!$met} { lappend rows [join [list $fig $target $measured $issue] \t] }
        }
        return [gcg::unmet_rows $text [namespace which Target] $rows]
    }

    # Target LINE -- 1 when LINE is a row of a target cell's NSD or E_mean
    # (of its issue) in an unmet file
    proc Target {line} {
        set f [split $line \t]
        if {[string match "#*" $line] || [llength $f] != 4} { return 0 }
        dict for {cell t} [conf targets] {
            foreach what {NSD E_mean} {
                if {[string match "$cell $what *" [lindex $f 0]]
                    && [string trim [lindex $f 3]] eq [dict get $t issue]} { return 1 }
            }
        }
        return 0
    }

    # report DATA ?DAMAGE? -- the markdown report of a run (and of the
    # toggle check's damaged netlists)
    proc report {data {dmg {}}} {
        set bits [lfsr [expr {[conf warmup] + [conf cycles]}]]
        set t "# Energy per clock cycle of the registers\n\n"
        append t "Generated by `make energy` (characterization/energy.tcl); do not edit.\n"
        append t "Each cell on its extracted netlist with parasitic capacitance, on a\n"
        append t "supply of its own (VPWR and VPB); CLK period [conf period] ns, rising\n"
        append t "[conf clk_rise] ns into each cycle; D from the 8-bit Fibonacci LFSR\n"
        append t "(taps [dict get [conf lfsr] taps], seed [dict get [conf lfsr] seed], LSB first), changing\n"
        append t "[conf d_change] ns into the cycle; CLK and D ramps of [conf slew] ns (20-80 %);\n"
        append t "[conf warmup] warm-up cycles, then [conf cycles] measured; largest step [expr {[conf tmax] * 1000}] ps.\n"
        append t "E_k = VDD x the integral of the cell's supply current over cycle k;\n"
        append t "NSD = 100 sigma / E_mean (sigma over the measured cycles); the class\n"
        append t "means are over the cycles whose (stored bit before, after) the edge is\n"
        append t "00, 01, 10, 11; toggles: the stages whose stored value changed, per\n"
        append t "rising edge (min and max over the measured edges).\n"
        dict for {corner insts} $data {
            append t "\n## $corner\n\n"
            append t "| cell | Q load fF | E_mean fJ | sigma fJ | NSD % | 00 | 01 | 10 | 11 | toggles |\n"
            append t "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |\n"
            dict for {name v} $insts {
                set s [stats [dict get $v e] $bits]
                set tg [toggles [dict get $v stages]]
                set cls {}
                foreach c {00 01 10 11} {
                    set x [dict get $s class $c]
                    if {$x eq ""} { lappend cls - } else { lappend cls [Fj $x] }
                }
                append t "| [dict get $v cell] | [format %.1f [expr {[dict get $v load] * 1000}]] |"
                append t " [Fj [dict get $s mean]] | [Fj [dict get $s sigma]] | [format %.2f [dict get $s nsd]] |"
                append t " [join $cls { | }] | [tcl::mathfunc::min {*}$tg]-[tcl::mathfunc::max {*}$tg] |\n"
            }
        }
        if {[dict size [conf targets]] > 0} {
            append t "\n## Targets\n\n"
            append t "| figure | target | measured | met |\n| --- | --- | --- | --- |\n"
            foreach f [figures $data] {
                lassign $f fig target measured issue met
                append t "| $fig | $target | $measured | [expr {$met ? "yes" : "no (tests/unmet.txt)"}] |\n"
            }
        }
        if {[dict size $dmg] > 0} {
            append t "\n## Toggle check on damaged netlists\n\n"
            append t "The cell's extracted netlist with every gate on a net moved to\n"
            append t "another (conf energy damage), [conf damage_cycles] cycles at the first corner and load:\n"
            append t "the one-toggle-per-edge count must break.\n\n"
            append t "| cell | damage | gates moved | toggles per edge |\n| --- | --- | --- | --- |\n"
            dict for {cell kinds} $dmg {
                dict for {kind v} $kinds {
                    set how [dict get [conf damage] $cell $kind]
                    set tg [dict get $v toggles]
                    append t "| $cell | $kind | [join [lmap {a b} $how {string cat $a " -> " $b}] {, }] |"
                    append t " [tcl::mathfunc::min {*}$tg]-[tcl::mathfunc::max {*}$tg] |\n"
                }
            }
        }
        return $t
    }
}

if {[info exists argv0] && [file tail $argv0] eq "energy.tcl"} {
    set usage "GCG-ENERGY-001 usage: tclsh characterization/energy.tcl -out REPORT ?-data FILE? ?-damage FILE? ?-unmet FILE? ?-corners {..}? ?-jobs N?"
    set opts [dict create -out "" -data "" -damage "" -unmet "" -corners [gcg::rule library corners] -jobs 1]
    if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { puts stderr $usage; exit 2 }
        dict set opts $k $v
    }
    if {[dict get $opts -out] eq ""} { puts stderr $usage; exit 2 }
    if {[dict get $opts -unmet] ne "" && ![file isfile [dict get $opts -unmet]]} {
        puts stderr "GCG-ENERGY-002 no unmet file '[dict get $opts -unmet]'"
        exit 2
    }
    if {[catch {
        lassign [gcg::energy::run [dict get $opts -corners] [dict get $opts -jobs]] data dmg
        gcg::writefile [dict get $opts -out] [gcg::energy::report $data $dmg]
        if {[dict get $opts -data] ne ""} { gcg::writefile [dict get $opts -data] $data }
        if {[dict get $opts -damage] ne ""} { gcg::writefile [dict get $opts -damage] $dmg }
        if {[dict get $opts -unmet] ne ""} {
            set u [dict get $opts -unmet]
            gcg::writefile $u [gcg::energy::energyunmet [gcg::readfile $u] [gcg::energy::figures $data]]
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
    puts "[dict get $opts -out]: written"
}
