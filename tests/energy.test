# energy.test -- the energy bench of the registers (characterization/
# energy.tcl, issue 8 items 2 and 3): its D sequence, its statistics, its
# toggle count and its deck, on synthetic data (the ngspice run itself is
# make energy).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [gcg::path characterization energy.tcl]

test energy-1.1 {the LFSR: the seed's bits LSB first, then b(n+8) = b(n) ^ b(n+2) ^ b(n+3) ^ b(n+4) (x^8+x^6+x^5+x^4+1), period 255} -body {
    set b [gcg::energy::lfsr 600]
    set seed [expr {[dict get [gcg::energy::conf lfsr] seed]}]
    set first [lmap i {0 1 2 3 4 5 6 7} {expr {($seed >> $i) & 1}}]
    set bad 0
    for {set n 0} {$n + 8 < 600} {incr n} {
        if {[lindex $b $n+8] != ([lindex $b $n] ^ [lindex $b $n+2] ^ [lindex $b $n+3] ^ [lindex $b $n+4])} { incr bad }
    }
    # the smallest period of the state (8 consecutive bits)
    set period 0
    for {set p 1} {$p <= 255} {incr p} {
        if {[lrange $b $p [expr {$p + 7}]] eq [lrange $b 0 7]} { set period $p; break }
    }
    list [expr {[lrange $b 0 7] eq $first}] $bad $period
} -result {1 0 255}

test energy-1.2 {statistics: mean, population sigma, NSD and the class means over the measured cycles only} -body {
    set w [gcg::energy::conf warmup]
    # warm-up cycles carry a huge energy that must not count
    set e [concat [lrepeat $w 1e-9] {1.0 3.0 1.0 3.0}]
    set bits [concat [lrepeat $w 0] {1 1 0 0}]
    set s [gcg::energy::stats $e $bits]
    list [dict get $s mean] [dict get $s sigma] [dict get $s nsd] [dict get $s class]
} -result {2.0 1.0 50.0 {00 3.0 01 1.0 10 1.0 11 3.0}}

test energy-1.3 {toggles: per measured edge, the number of stages whose stored value changed} -body {
    set w [gcg::energy::conf warmup]
    set pad [lrepeat $w 0]
    gcg::energy::toggles [dict create Q1S [concat $pad {1 1 0 0}] Q2S [concat $pad {0 1 1 0}]]
} -result {1 1 1 1}

test energy-1.4 {toggles of a plain register follow the data: 0 or 1 per edge} -body {
    set w [gcg::energy::conf warmup]
    lsort -unique [gcg::energy::toggles [dict create Q [concat [lrepeat $w 0] {0 1 1 0 1}]]]
} -result {0 1}

test energy-1.5 {the deck: one supply per instance, every cycle measured, CLK rising clk_rise ns into each cycle, the largest step} -setup {
    # a bench netlist of its own: a cell with the ports the bench drives
    set dir [gcg::test::out energy]
    file mkdir [file join $dir hs]
    gcg::writefile [file join $dir hs sky130_fd_sc_hs__dfxtp_1.pex.spice] \
        ".subckt sky130_fd_sc_hs__dfxtp_1 VNB VPB VPWR VGND CLK Q D\n.ends\n"
    set old [expr {[info exists ::env(GCG_BUILD)] ? $::env(GCG_BUILD) : ""}]
    set ::env(GCG_BUILD) [gcg::test::out energy build]
    # and one for each of our cells of the bench
    file mkdir [file join $::env(GCG_BUILD) spice]
    dict for {cell v} [gcg::energy::conf cells] {
        if {[dict get $v source] ne "ours"} continue
        gcg::writefile [file join $::env(GCG_BUILD) spice $cell.pex.spice] \
            ".subckt $cell CLK D VGND VNB VPB VPWR Q\n.ends\n"
    }
    file mkdir [file join $::env(GCG_BUILD) energy]
    file delete -force [file join $::env(GCG_BUILD) energy hs]
    file link -symbolic [file join $::env(GCG_BUILD) energy hs] [file join $dir hs]
} -body {
    set load [lindex [gcg::energy::conf loads] 0]
    set d [gcg::energy::deck tt_025C_1v80 $load]
    set n [expr {[gcg::energy::conf warmup] + [gcg::energy::conf cycles]}]
    set cells [dict size [gcg::energy::conf cells]]
    list [regexp -all -line {^Vdd_i\d+ } $d] [regexp -all -line {^meas tran m_e_} $d] \
        [regexp [format {PWL\(0 0 %s 0 } [gcg::char::ns [gcg::energy::conf clk_rise]]] $d] \
        [regexp [format { 0 %s\n} [gcg::char::ns [gcg::energy::conf tmax]]] $d] \
        [expr {[regexp -all -line {^meas tran m_e_} $d] == $n * $cells}]
} -cleanup {
    set ::env(GCG_BUILD) $old
} -result [list [dict size [gcg::energy::conf cells]] [expr {([gcg::energy::conf warmup] + [gcg::energy::conf cycles]) * [dict size [gcg::energy::conf cells]]}] 1 1 1]

test energy-1.10 {the cells run at each load: every cell at the target load, the secure register (the cell with targets) at the others} -body {
    lmap l [gcg::energy::conf loads] {gcg::energy::cells $l}
} -result [list [dict keys [gcg::energy::conf cells]] sky130_gcg_sc__sdfxtp_1 sky130_gcg_sc__sdfxtp_1]

test energy-1.6 {bad input: a zero seed, an unknown cell, a missing netlist are numbered errors} -body {
    set r {}
    set cfg $gcg::char::cfg
    dict set gcg::char::cfg energy lfsr seed 0
    catch {gcg::energy::lfsr 4} msg; lappend r [lindex $msg 0]
    set gcg::char::cfg $cfg
    catch {gcg::energy::netlist nokit_cell} msg; lappend r [lindex $msg 0]
    set old [expr {[info exists ::env(GCG_BUILD)] ? $::env(GCG_BUILD) : ""}]
    set ::env(GCG_BUILD) [gcg::test::out energy empty]
    catch {gcg::energy::netlist sky130_fd_sc_hs__dfxtp_1} msg; lappend r [lindex $msg 0]
    set ::env(GCG_BUILD) $old
    set r
} -result {GCG-ENERGY-010 GCG-ENERGY-011 GCG-ENERGY-013}

test energy-1.7 {damage: every transistor gate on one net of the cell moves to another; a net no gate is on is a numbered error} -body {
    set dir [gcg::test::out energy damage]
    file mkdir $dir
    set f [file join $dir in.spice]
    gcg::writefile $f [join {
        ".subckt other A Y VPWR VGND"
        "X0 Y x2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        ".ends"
        ".subckt cell CLK D Q VPWR VGND"
        "X0 xb x2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        "X1 xb X2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15"
        "X2 x2 t yp VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
        "C0 x2 VGND 1f"
        ".ends"} \n]
    set n [gcg::energy::damage $f cell {x2 q2 t VPWR} [file join $dir out.spice]]
    set t [gcg::readfile [file join $dir out.spice]]
    set r [list $n [regexp -all -line {^X[01] xb q2 } $t] [regexp -line {^X2 x2 VPWR yp } $t] \
        [regexp -line {^X0 Y x2 VGND} $t] [regexp -line {^C0 x2 VGND} $t]]
    lappend r [catch {gcg::energy::damage $f cell {x2 q2 nokit q2} [file join $dir out2.spice]} msg] [lindex $msg 0]
} -result {3 2 1 1 1 1 GCG-ENERGY-015}

# a fake run of the bench: per corner, every cell at its loads, energies E
# (the secure cell's scaled by its factor) and the secure cell's NSD set
# by a two-level energy
proc fake_data {nsd emean_x} {
    set w [gcg::energy::conf warmup]
    set n [expr {$w + [gcg::energy::conf cycles]}]
    set data [dict create]
    foreach corner [gcg::rule library corners] {
        foreach load [gcg::energy::loads $corner] {
            set lf [format %.1f [expr {$load * 1000}]]
            dict for {cell v} [gcg::energy::conf cells] {
                # alternating mean +- sigma over the measured cycles: NSD exact
                set m [expr {$cell eq "sky130_gcg_sc__sdfxtp_1" ? 80e-15 * $emean_x : 80e-15}]
                set sg [expr {$m * [dict get $nsd $corner] / 100.0}]
                set e [lrepeat $w 1e-9]
                for {set k $w} {$k < $n} {incr k} { lappend e [expr {($k - $w) % 2 ? $m - $sg : $m + $sg}] }
                dict set data $corner "$cell $lf" [dict create cell $cell load $load e $e stages {}]
            }
        }
    }
    return $data
}
test energy-1.8 {targets: NSD and E_mean just inside pass, just past fail (tt 1 %, ss and ff 2 %, E_mean 2.5x the hs register)} -body {
    set t [gcg::energy::conf targets sky130_gcg_sc__sdfxtp_1]
    set r {}
    foreach f {0.99 1.01} {
        set nsd [dict map {c v} [dict get $t nsd] {expr {$v * $f}}]
        set figs [gcg::energy::figures [fake_data $nsd [expr {[dict get $t emean_max] * $f}]]]
        lappend r [lmap x $figs {lindex $x 4}]
    }
    set r
} -result {{1 1 1 1} {0 0 0 0}}

test energy-1.9 {unmet rows: the target rows of the issue replaced by the misses where the first stood, every other line kept, idempotent} -body {
    set t [gcg::energy::conf targets sky130_gcg_sc__sdfxtp_1]
    set nsd [dict map {c v} [dict get $t nsd] {expr {$v * 1.5}}]
    set figs [gcg::energy::figures [fake_data $nsd 1.0]]
    set text "# head\nother row\tx\ty\t5\nsky130_gcg_sc__sdfxtp_1 NSD at tt (old)\t<= 1 %\tnot measured\t8\nsky130_gcg_sc__sdfxtp_1 E_mean vs x\t<= 2.5x\tnot measured\t8\nlast\ta\tb\t9\n"
    set once [gcg::energy::energyunmet $text $figs]
    set twice [gcg::energy::energyunmet $once $figs]
    set lines [split [string trimright $once \n] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end] \
        [llength [lsearch -all $lines "sky130_gcg_sc__sdfxtp_1 NSD at *"]] \
        [llength [lsearch -all $lines "sky130_gcg_sc__sdfxtp_1 E_mean *"]] [expr {$once eq $twice}]
} -result [list 6 {# head} "other row\tx\ty\t5" "last\ta\tb\t9" 3 0 1]

# ---- the bench run (make energy) ------------------------------------------
set EMD   [gcg::build reports energy.md]
set EDATA [gcg::build reports energy.data]
set EDMG  [gcg::build reports energy.damage]
testConstraint energyrun [expr {[file exists $EMD] && [file exists $EDATA] && [file exists $EDMG]}]

test energy-2.1 {the committed reports/energy.md is the report of the run} -constraints energyrun -body {
    expr {[gcg::readfile [gcg::path reports energy.md]] eq [gcg::readfile $EMD]}
} -result 1

test energy-2.2 {every corner, every load of the corner, every cell run at that load (all at the target load, the secure register at the others): 128 measured cycles} -constraints energyrun -body {
    set data [gcg::readfile $EDATA]
    set bad {}
    foreach corner [gcg::rule library corners] {
        foreach load [gcg::energy::loads $corner] {
            foreach cell [gcg::energy::cells $load] {
                set k "$cell [format %.1f [expr {$load * 1000}]]"
                if {![dict exists $data $corner $k]} { lappend bad "$corner $k missing"; continue }
                set n [llength [dict get $data $corner $k e]]
                if {$n != [gcg::energy::conf warmup] + [gcg::energy::conf cycles]} { lappend bad "$corner $k $n cycles" }
            }
        }
    }
    set bad
} -result {}

test energy-2.3 {a plain register toggles with the data: on every measured edge of every run its stage changes exactly when D did (our dfxtp_1 and the hs register)} -constraints energyrun -body {
    set data [gcg::readfile $EDATA]
    set w [gcg::energy::conf warmup]
    set bits [gcg::energy::lfsr [expr {$w + [gcg::energy::conf cycles]}]]
    set want {}
    for {set k $w} {$k < [llength $bits]} {incr k} {
        lappend want [expr {[lindex $bits $k] != [lindex $bits [expr {$k - 1}]]}]
    }
    set bad {}
    dict for {corner runs} $data {
        dict for {k v} $runs {
            if {[dict get $v cell] ni {sky130_gcg_sc__dfxtp_1 sky130_fd_sc_hs__dfxtp_1}} continue
            if {[gcg::energy::toggles [dict get $v stages]] ne $want} { lappend bad "$corner $k" }
        }
    }
    list [llength $bad] [lsort -unique $want]
} -result {0 {0 1}}

test energy-2.4 {a register whose stage stops following D (stuck after 40 cycles) fails the toggle check of energy-2.3} -constraints energyrun -body {
    set data [gcg::readfile $EDATA]
    set v [dict get $data [lindex [gcg::rule library corners] 0] "sky130_gcg_sc__dfxtp_1 8.4"]
    set q [dict get $v stages Q]
    set stuck [concat [lrange $q 0 39] [lrepeat [expr {[llength $q] - 40}] [lindex $q 39]]]
    set w [gcg::energy::conf warmup]
    set bits [gcg::energy::lfsr [expr {$w + [gcg::energy::conf cycles]}]]
    set want {}
    for {set k $w} {$k < [llength $bits]} {incr k} {
        lappend want [expr {[lindex $bits $k] != [lindex $bits [expr {$k - 1}]]}]
    }
    expr {[gcg::energy::toggles [dict create Q $stuck]] eq $want}
} -result 0

test energy-2.7 {the secure register: exactly one stage toggles on every measured edge, at every corner and load} -constraints energyrun -body {
    set data [gcg::readfile $EDATA]
    set bad {}
    set runs 0
    dict for {corner rs} $data {
        dict for {k v} $rs {
            if {[dict get $v cell] ne "sky130_gcg_sc__sdfxtp_1"} continue
            incr runs
            set tg [gcg::energy::toggles [dict get $v stages]]
            if {[lsort -unique $tg] ne {1}} { lappend bad "$corner $k: [lsort -unique $tg]" }
            if {[llength $tg] != [gcg::energy::conf cycles]} { lappend bad "$corner $k: [llength $tg] edges" }
        }
    }
    list $runs $bad
} -result {5 {}}

test energy-2.8 {the toggle check on damaged netlists of the secure register: the detector stuck so that DFF2 never fires fails it (edges with no toggle, DFF2's stage never changes); stuck so that DFF2 fires every cycle fails it (edges with two)} -constraints energyrun -body {
    set dmg [gcg::readfile $EDMG]
    set c sky130_gcg_sc__sdfxtp_1
    set w [gcg::energy::conf warmup]
    set never [dict get $dmg $c never toggles]
    set always [dict get $dmg $c always toggles]
    set s2n [lrange [dict get $dmg $c never stages s2] $w end]
    set s2a [lrange [dict get $dmg $c always stages s2] $w end]
    set flips 0
    for {set k 1} {$k < [llength $s2a]} {incr k} { incr flips [expr {[lindex $s2a $k] != [lindex $s2a $k-1]}] }
    list [lsort -unique $never] [llength [lsort -unique $s2n]] \
         [lsort -unique $always] [expr {$flips == [llength $s2a] - 1}]
} -result {{0 1} 1 {1 2} 1}

test energy-2.9 {the rows of tests/unmet.txt for the energy targets are exactly the misses of the run} -constraints energyrun -body {
    set u [gcg::readfile [gcg::path tests unmet.txt]]
    set figs [gcg::energy::figures [gcg::readfile $EDATA]]
    expr {[gcg::energy::energyunmet $u $figs] eq $u}
} -result 1

# within E REF -- the independent bench's limit: 2 % of REF or 0.5 fJ
proc within {e r} {
    return [expr {abs($e - $r) <= max(0.02 * abs($r), 0.5e-15)}]
}

test energy-2.6 {the independent bench's limit: 1.9 % and 0.49 fJ inside, 2.1 % and 0.51 fJ past, above and below} -body {
    set r 100e-15
    set small 10e-15
    list [within [expr {$r * 1.019}] $r] [within [expr {$r * 0.981}] $r] \
         [within [expr {$r * 1.021}] $r] [within [expr {$r * 0.979}] $r] \
         [within [expr {$small + 0.49e-15}] $small] [within [expr {$small - 0.49e-15}] $small] \
         [within [expr {$small + 0.51e-15}] $small] [within [expr {$small - 0.51e-15}] $small]
} -result {1 1 0 0 1 1 0 0}

# indep CELL -- an independent bench (its own deck, LFSR and waveforms, one
# instance) against the run's energy per cycle of CELL, cycles 2 to 11 at
# tt with 8.4 fF; the cycles outside the limit
proc indep {cell} {
    global EDATA
    set corner [lindex [gcg::rule library corners] 0]
    set net [gcg::build spice $cell.pex.spice]
    # the subckt's ports, from its .subckt line
    regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [gcg::readfile $net] -> ports
    set vdd 1.8
    set per 10.0
    set full [expr {0.0586 / 0.6}]
    # D: the LFSR x^8+x^6+x^5+x^4+1 from 0xB5, the low bit out, the XOR of
    # bits 0, 2, 3 and 4 shifted in at the top
    set st 0xB5
    set bits {}
    for {set k 0} {$k < 12} {incr k} {
        lappend bits [expr {$st & 1}]
        set fb [expr {($st ^ ($st >> 2) ^ ($st >> 3) ^ ($st >> 4)) & 1}]
        set st [expr {($st >> 1) | ($fb << 7)}]
    }
    set clk "0 0"
    set d "0 [expr {[lindex $bits 0] * $vdd}]"
    for {set k 0} {$k < 12} {incr k} {
        set t [expr {$k * $per + 3.0}]
        append clk [format " %.6fn 0 %.6fn %g %.6fn %g %.6fn 0" $t [expr {$t + $full}] $vdd [expr {$t + 5.0}] $vdd [expr {$t + 5.0 + $full}]]
        if {$k > 0 && [lindex $bits $k] != [lindex $bits [expr {$k - 1}]]} {
            set t [expr {$k * $per + 0.2}]
            append d [format " %.6fn %g %.6fn %g" $t [expr {[lindex $bits [expr {$k - 1}]] * $vdd}] [expr {$t + $full}] [expr {[lindex $bits $k] * $vdd}]]
        }
    }
    set x "Xd"
    foreach p $ports { append x " " [dict get {CLK clk D d Q q VPWR p VPB p VGND 0 VNB 0} $p] }
    set deck "* independent energy check\n.lib \"[gcg::kitfile models]\" tt\n.temp 25\n.include \"$net\"\n"
    append deck "Vp p 0 $vdd\nVclk clk 0 PWL($clk)\nVd d 0 PWL($d)\n$x $cell\nCq q 0 8.4f\n"
    append deck ".control\nset num_threads=1\ntran 1p 120n 0 5p\n"
    for {set k 2} {$k < 12} {incr k} {
        append deck "meas tran e$k integ i(Vp) from=[expr {$k * 10}]n to=[expr {($k + 1) * 10}]n\n"
    }
    append deck ".endc\n.end\n"
    set dir [gcg::test::out energy indep $cell]
    file mkdir $dir
    gcg::writefile [file join $dir deck.sp] $deck
    set out [exec ngspice -b [file join $dir deck.sp] 2>@1]
    set ref [dict get [gcg::readfile $EDATA] $corner "$cell 8.4" e]
    set bad {}
    for {set k 2} {$k < 12} {incr k} {
        if {![regexp -line "^e$k\\s*=\\s*(\\S+)" $out -> q]} { lappend bad "e$k not measured"; continue }
        set e [expr {-$vdd * $q}]
        set r [lindex $ref $k]
        if {![within $e $r]} { lappend bad [format "cycle %d: %.2f fJ here, %.2f fJ in the run" $k [expr {$e * 1e15}] [expr {$r * 1e15}]] }
    }
    return $bad
}
test energy-2.5 {an independent bench (its own deck, LFSR and waveforms, one instance) gives dfxtp_1 and sdfxtp_1 the energy per cycle of the run: cycles 2 to 11 at tt with 8.4 fF, within 2 % or 0.5 fJ} -constraints energyrun -body {
    list [indep sky130_gcg_sc__dfxtp_1] [indep sky130_gcg_sc__sdfxtp_1]
} -result {{} {}}

cleanupTests
