# seq.tcl -- characterization of the registers (kind seq in config.tcl;
# issue 7): a positive-edge D flip-flop from our own ngspice runs.
#
#   gcg::char::seqpins SPEC              {clock CLK data D out Q state IQ}
#   gcg::char::wave V0 VDD FULL EVENTS   PWL of a node with ramps at 50 % times
#   gcg::char::clkq_deck ...             clock-to-Q tables, internal energy
#   gcg::char::seqstatic_deck ...        leakage per (CLK, D, Q) state, pin caps
#   gcg::char::searches SPEC             the constraint and pulse-width searches
#   gcg::char::trial_deck ...            one round of trials of some searches
#   gcg::char::seqsearch CELLS CORNERS NPROC   every search to its resolution
#   gcg::char::seqcollect ...            the figures of the clkq/static runs
#   gcg::char::liberty_seq CELL SPEC DATA     the cell group
# Every number comes from `seq` of characterization/config.tcl.
source [file join [file dirname [file normalize [info script]]] sim.tcl]

namespace eval gcg::char {

    # seqpins SPEC -- {clock C data D out Q state IQ}: the clock pin, the
    # data pin, the output showing the true state and that state variable
    proc seqpins {spec} {
        set ff [dict get $spec ff]
        set st [lindex [dict get $ff state] 0]
        set out ""
        dict for {o f} [dict get $spec outputs] {
            if {[fvars [fparse $f]] eq $st} { set out $o }
        }
        if {$out eq ""} {
            return -code error "GCG-CHAR-047 no output shows the state $st of the ff"
        }
        return [dict create clock [dict get $ff clocked_on] data [dict get $ff next_state] \
                    out $out state $st]
    }

    # full SLEW -- the 0-100 % ramp of a 20-80 % transition
    proc full {slew} {
        return [expr {$slew * 100.0 / ([conf threshold slew_upper] - [conf threshold slew_lower])}]
    }

    # wave V0 VDD FULL EVENTS -- PWL text of a node starting at level V0
    # (0/1) and moving at each {T LEVEL} of EVENTS (T the 50 % time, ns,
    # ascending, levels alternating) with ramps of FULL ns; two edges closer
    # than FULL meet at the crossing of their ramps (a pulse narrower than
    # the ramp keeps its 50 % times)
    proc wave {v0 vdd full events} {
        set pts [list [list 0.0 [expr {$v0 * $vdd}]]]
        set lvl $v0
        set prev ""
        foreach e $events {
            lassign $e t l
            if {$l == $lvl} {
                return -code error "GCG-CHAR-090 wave: the event at $t ns does not change the level ($l)"
            }
            if {$t - $full / 2.0 <= 0} {
                return -code error "GCG-CHAR-090 wave: the ramp of the event at $t ns starts before 0"
            }
            set a [expr {$t - $full / 2.0}]
            set b [expr {$t + $full / 2.0}]
            if {$prev ne "" && $t - $prev < $full} {
                if {$t <= $prev} {
                    return -code error "GCG-CHAR-090 wave: events not in time order ($prev, $t ns)"
                }
                # the two ramps cross halfway; the level there
                set mid [expr {($prev + $t) / 2.0}]
                set frac [expr {0.5 - ($t - $prev) / (2.0 * $full)}]
                set v [expr {$vdd * ($l ? $frac : 1.0 - $frac)}]
                set pts [lreplace $pts end end [list $mid $v]]
            } else {
                lappend pts [list $a [expr {$lvl * $vdd}]]
            }
            lappend pts [list $b [expr {$l * $vdd}]]
            set lvl $l
            set prev $t
        }
        return "PWL([join [lmap p $pts {string cat [ns [lindex $p 0]] " " [format %.6g [lindex $p 1]]}] { }])"
    }

    # ---- clock-to-Q and internal energy -----------------------------------
    # ClkqTimes -- the 50 % times (ns) of the clock-to-Q deck: CLK rises at
    # r0..r4 and falls at f0..f3 (phase ns apart); D (0 at first) rises at
    # d1 (CLK low), falls and rises at d2 d3 (CLK high), falls at d4 (CLK
    # low); Q: 0 from r0, rises at r1, falls at r3
    proc ClkqTimes {} {
        set p [conf seq phase]
        set t [dict create]
        for {set k 0} {$k <= 4} {incr k} {
            dict set t r$k [expr {$p / 2.0 + 2 * $k * $p}]
            if {$k < 4} { dict set t f$k [expr {$p / 2.0 + (2 * $k + 1) * $p}] }
        }
        dict set t d1 [expr {[dict get $t f0] + $p / 2.0}]
        dict set t d2 [expr {[dict get $t r2] + $p / 4.0}]
        dict set t d3 [expr {[dict get $t r2] + 3.0 * $p / 4.0}]
        dict set t d4 [expr {[dict get $t f2] + $p / 2.0}]
        dict set t stop [expr {[dict get $t r4] + $p}]
        return $t
    }

    # clkq_deck CELL SPEC CORNER -- one instance per CLK transition S (with
    # D of the same transition) and Q load J, each on its own supply
    # Vp<S>_<J>; measures (suffix _S_J)
    #   m_dr m_df m_tr m_tf   clock-to-Q rise/fall and Q rise/fall transition
    #   m_s0..m_s3            Q levels before r1, before f1, before f3, at the end
    #   m_qr m_qf             supply charge of the CLK rise moving Q up / down
    # and, on the first load of each transition only (the events leave Q
    # as it is: the load does not matter),
    #   m_ckr1 m_ckf1 m_ckr0 m_ckf0   CLK rise/fall with D = Q = 1 / 0
    #   m_dlr m_dlf m_dhr m_dhf       D rise/fall with CLK low / high
    proc clkq_deck {cell spec corner} {
        set vdd [dict get [corner $corner] vdd]
        set pins [seqpins $spec]
        set vm [expr {$vdd * [conf threshold delay] / 100.0}]
        set vl [expr {$vdd * [conf threshold slew_lower] / 100.0}]
        set vu [expr {$vdd * [conf threshold slew_upper] / 100.0}]
        set t [ClkqTimes]
        set d [header $corner [gcg::build spice $cell.pex.spice] "$cell clock-to-Q and internal energy, $corner"]
        set meas ""
        set si 0
        foreach slew [conf seq slews] {
            set f [full $slew]
            set h [expr {$f / 2.0}]
            set ck {}
            for {set k 0} {$k <= 4} {incr k} {
                lappend ck [list [dict get $t r$k] 1]
                if {$k < 4} { lappend ck [list [dict get $t f$k] 0] }
            }
            append d "Vck$si ck$si 0 [wave 0 $vdd $f $ck]\n"
            set dv [list [list [dict get $t d1] 1] [list [dict get $t d2] 0] [list [dict get $t d3] 1] [list [dict get $t d4] 0]]
            append d "Vd$si d$si 0 [wave 0 $vdd $f $dv]\n"
            # ramp starts: the events' windows run from one to the next
            set s [dict create]
            dict for {k v} $t { dict set s $k [expr {$v - $h}] }
            set j 0
            foreach load [conf seq loads] {
                set k ${si}_$j
                lassign [supplies $spec p$k $vdd] nodes src
                append d $src
                dict set nodes [dict get $pins clock] ck$si
                dict set nodes [dict get $pins data] d$si
                set q "q$k"
                dict set nodes [dict get $pins out] $q
                append d [instance $k $cell $spec $nodes]
                append d "C$k $q 0 [pf $load]\n"
                set td1 [ns [dict get $s r1]]
                set td3 [ns [dict get $s r3]]
                append meas "meas tran m_dr_$k trig v(ck$si) val=$vm td=$td1 rise=1 targ v($q) val=$vm td=$td1 rise=1\n"
                append meas "meas tran m_tr_$k trig v($q) val=$vl td=$td1 rise=1 targ v($q) val=$vu td=$td1 rise=1\n"
                append meas "meas tran m_df_$k trig v(ck$si) val=$vm td=$td3 rise=1 targ v($q) val=$vm td=$td3 fall=1\n"
                append meas "meas tran m_tf_$k trig v($q) val=$vu td=$td3 fall=1 targ v($q) val=$vl td=$td3 fall=1\n"
                foreach n {0 1 2 3} at [list [dict get $s r1] [dict get $s f1] [dict get $s f3] [dict get $t stop]] {
                    append meas "meas tran m_s${n}_$k find v($q) at=[ns $at]\n"
                }
                append meas "meas tran m_qr_$k integ i(Vp$k) from=[ns [dict get $s r1]] to=[ns [dict get $s f1]]\n"
                append meas "meas tran m_qf_$k integ i(Vp$k) from=[ns [dict get $s r3]] to=[ns [dict get $s f3]]\n"
                if {$j == 0} {
                    foreach {m a b} [list ckf1 f1 r2  ckr1 r2 d2  dhf d2 d3  dhr d3 f2 \
                                         dlr d1 r1  dlf d4 r3  ckf0 f3 r4] {
                        append meas "meas tran m_${m}_$k integ i(Vp$k) from=[ns [dict get $s $a]] to=[ns [dict get $s $b]]\n"
                    }
                    append meas "meas tran m_ckr0_$k integ i(Vp$k) from=[ns [dict get $s r4]] to=[ns [dict get $t stop]]\n"
                }
                incr j
            }
            incr si
        }
        append d [control "[tran [dict get $t stop]]$meas"]
        return $d
    }

    # ---- leakage and input capacitance -----------------------------------
    # seqstates -- the leakage states: dicts CLK D Q (pin names of the cell
    # with the output for the stored state), binary counting order
    proc seqstates {pins} {
        return [vectors [list [dict get $pins clock] [dict get $pins data] [dict get $pins out]]]
    }

    # seqstatic_deck CELL SPEC CORNER -- per state K: the stored value loaded
    # by a clock edge, then CLK and D set; m_leak_K_PIN (W) the power drawn
    # from each power pin, averaged over the last leak_window ns; m_lq_K the
    # Q level at the end.  Input capacitance: the charge into CLK on a rise
    # and a fall at the middle CLK transition with D = Q = 0 (m_qr_CLK,
    # m_qf_CLK, after a first edge that loads the 0), and into D with CLK
    # low (m_qr_D, m_qf_D)
    proc seqstatic_deck {cell spec corner} {
        set vdd [dict get [corner $corner] vdd]
        set pins [seqpins $spec]
        set clk [dict get $pins clock]
        set dat [dict get $pins data]
        set out [dict get $pins out]
        set b [conf seq bench]
        set d [header $corner [gcg::build spice $cell.pex.spice] "$cell leakage and input capacitance, $corner"]
        set tl [conf seq leak_time]
        set f [full [middle [conf seq slews]]]
        set meas ""
        set lmeas ""
        set k 0
        foreach v [seqstates $pins] {
            set c [dict get $v $clk]
            set x [dict get $v $dat]
            set q [dict get $v $out]
            # D = q until after the first edge, then x; CLK falls again for c = 0
            set ck [list [list [dict get $b r1] 1]]
            if {!$c} { lappend ck [list [dict get $b f1] 0] }
            append d "Vlck$k lck$k 0 [wave 0 $vdd $f $ck]\n"
            set dv {}
            if {$x != $q} { lappend dv [list [dict get $b r2] $x] }
            append d "Vld$k ld$k 0 [wave $q $vdd $f $dv]\n"
            set nodes [dict create $clk lck$k $dat ld$k $out lq$k]
            foreach p [dict get $spec pg] {
                if {[conf pg $p rail] eq "vdd"} {
                    dict set nodes $p "l${k}_$p"
                    append d "Vl${k}_$p l${k}_$p 0 $vdd\n"
                    foreach w {a b} end [list [expr {$tl / 2.0}] $tl] {
                        append lmeas "meas tran m_leak${w}_${k}_$p avg i(Vl${k}_$p) from=[sec [expr {$end - [conf seq leak_window]}]] to=[sec $end]\n"
                    }
                }
            }
            append d [instance L$k $cell $spec $nodes]
            append lmeas "meas tran m_lq_$k find v(lq$k) at=[sec $tl]\n"
            incr k
        }
        # input capacitance, middle CLK transition
        set r1 [dict get $b r1]
        set f1 [dict get $b f1]
        set r2 [dict get $b r2]
        set f2 [expr {$r2 + ($f1 - $r1)}]
        append d "Vc_$clk c_$clk 0 [wave 0 $vdd $f [list [list $r1 1] [list $f1 0] [list $r2 1] [list $f2 0]]]\n"
        append d [instance C_$clk $cell $spec [dict create $clk c_$clk $dat lo $out cq_$clk]]
        # the capacitance transient ends settle ns after the last ramp
        set tc [expr {$f2 + $f + [conf sim settle]}]
        append meas "meas tran m_qr_$clk integ i(Vc_$clk) from=[ns [expr {$r2 - $f}]] to=[ns [expr {$f2 - $f}]]\n"
        append meas "meas tran m_qf_$clk integ i(Vc_$clk) from=[ns [expr {$f2 - $f}]] to=[ns $tc]\n"
        append d "Vc_$dat c_$dat 0 [wave 0 $vdd $f [list [list $r2 1] [list $f2 0]]]\n"
        append d [instance C_$dat $cell $spec [dict create $clk lo $dat c_$dat $out cq_$dat]]
        # with CLK low no edge loads a state: a register with named stages
        # (ff stage and holds: the secure register) starts them low, or D's
        # capacitance would follow the state the operating point lands in
        # (the detector's gates on Q and q2 see D)
        set ff [dict get $spec ff]
        if {[dict exists $ff stage]} {
            foreach n [concat [list [dict get $ff stage]] [Holds $spec]] {
                append d ".ic v(xc_$dat.[string tolower $n])=0\n"
            }
        }
        append meas "meas tran m_qr_$dat integ i(Vc_$dat) from=[ns [expr {$r2 - $f}]] to=[ns [expr {$f2 - $f}]]\n"
        append meas "meas tran m_qf_$dat integ i(Vc_$dat) from=[ns [expr {$f2 - $f}]] to=[ns $tc]\n"
        # two transients: the capacitances at the usual step, then the
        # long one of the leakage
        set long "tran [ns [conf sim tstep]] [sec $tl] 0 [sec [conf seq leak_tmax]]\n"
        append d [control "[tran $tc]$meas$long$lmeas"]
        return $d
    }

    # sec NS -- a time in ns as a spice number in seconds (no suffix: a
    # large value in %g form would carry an exponent before the suffix)
    proc sec {v} { return [format %.6e [expr {$v * 1e-9}]] }

    # ---- constraint and pulse-width searches -------------------------------
    # searches SPEC -- the searches of one cell and corner: a dict id ->
    # {type setup|hold|width dedge rise|fall (D's edge; for width the Q
    # edge) ci CLK transition index di D transition index (width: "")
    # pulse high|low (width only) range {lo hi}}
    proc searches {spec} {
        set out [dict create]
        set cs [conf seq cslews]
        set range [conf seq range]
        foreach type {setup hold} {
            for {set di 0} {$di < [llength $cs]} {incr di} {
                for {set ci 0} {$ci < [llength $cs]} {incr ci} {
                    foreach e {rise fall} {
                        dict set out "$type,$e,$di,$ci" [dict create type $type dedge $e ci $ci di $di \
                            pulse "" range [dict get $range $type]]
                    }
                }
            }
        }
        set mi [expr {([llength $cs] - 1) / 2}]
        foreach pulse {high low} {
            foreach e {rise fall} {
                dict set out "width,$pulse,$e" [dict create type width dedge $e ci $mi di "" \
                    pulse $pulse range [dict get $range width]]
            }
        }
        return $out
    }

    # Trial S X -- the waves of one trial of search S at X ns: {ck {v0
    # events slew} d {v0 events slew} qedge rise|fall}; a ref trial (S of
    # type ref, dedge the Q edge) has D settled long before
    proc Trial {s x} {
        set b [conf seq bench]
        set cs [conf seq cslews]
        set r1 [dict get $b r1]; set f1 [dict get $b f1]; set r2 [dict get $b r2]
        set dpre [dict get $b dpre]
        set cslew [lindex $cs [dict get $s ci]]
        set e [dict get $s dedge]
        set up [expr {$e eq "rise"}]
        set ck [list 0 [list [list $r1 1] [list $f1 0] [list $r2 1]] $cslew]
        switch -- [dict get $s type] {
            ref {
                # Q moves at r2 to the D set at dpre
                set d [list [expr {1 - $up}] [list [list $dpre $up]] [lindex $cs 0]]
                set qedge $e
            }
            setup {
                # D moves to the new value X ns before r2
                set d [list [expr {1 - $up}] [list [list [expr {$r2 - $x}] $up]] [lindex $cs [dict get $s di]]]
                set qedge $e
            }
            hold {
                # D at the other value long before r2, back to its first
                # value X ns after r2: Q must take the other value
                set d [list $up [list [list $dpre [expr {1 - $up}]] [list [expr {$r2 + $x}] $up]] \
                           [lindex $cs [dict get $s di]]]
                set qedge [expr {$up ? "fall" : "rise"}]
            }
            width {
                set qedge $e
                if {[dict get $s pulse] eq "high"} {
                    set ck [list 0 [list [list $r1 1] [list $f1 0] [list $r2 1] [list [expr {$r2 + $x}] 0]] $cslew]
                    set d [list [expr {1 - $up}] [list [list $dpre $up]] [lindex $cs 0]]
                } else {
                    # D moves while CLK is high; CLK low for X ns before r2
                    set ck [list 0 [list [list $r1 1] [list [expr {$r2 - $x}] 0] [list $r2 1]] $cslew]
                    set d [list [expr {1 - $up}] [list [list [dict get $b dhigh] $up]] [lindex $cs 0]]
                }
            }
        }
        return [dict create ck $ck d $d qedge $qedge]
    }

    # trial_deck CELL SPEC CORNER TRIALS -- one instance per trial
    # {name N search S x X}: its own CLK and D sources, Q loaded by cload;
    # measures m_c_N (clock-to-Q of the edge at r2) and m_f_N (Q at stop)
    proc trial_deck {cell spec corner trials title} {
        set vdd [dict get [corner $corner] vdd]
        set pins [seqpins $spec]
        set vm [expr {$vdd * [conf threshold delay] / 100.0}]
        set b [conf seq bench]
        # after r1's edge and before r2's: the first CLK rise and Q edge
        # counted from here are those of r2
        set td [ns [expr {([dict get $b r1] + [dict get $b r2]) / 2.0 + 0.5}]]
        set d [header $corner [gcg::build spice $cell.pex.spice] "$cell $title, $corner"]
        set meas ""
        foreach tr $trials {
            set n [dict get $tr name]
            set w [Trial [dict get $tr search] [dict get $tr x]]
            foreach src {ck d} {
                lassign [dict get $w $src] v0 ev slew
                append d "V${src}_$n ${src}_$n 0 [wave $v0 $vdd [full $slew] $ev]\n"
            }
            foreach copy [Copies $spec $n [lindex [dict get $w d] 0] [dict get $tr search type]] {
                lassign $copy c ics
                set nodes [dict create [dict get $pins clock] ck_$n [dict get $pins data] d_$n [dict get $pins out] q_$c]
                append d [instance T$c $cell $spec $nodes]
                append d "CT$c q_$c 0 [pf [conf seq cload]]\n"
                foreach {net lvl} $ics {
                    append d ".ic v(xt$c.[string tolower $net])=[expr {$lvl * $vdd}]\n"
                }
                append meas "meas tran m_c_$c trig v(ck_$n) val=$vm td=$td rise=1 targ v(q_$c) val=$vm td=$td [dict get $w qedge]=1\n"
                append meas "meas tran m_f_$c find v(q_$c) at=[ns [dict get $b stop]]\n"
                # the stages that must keep their value on the edge (ff
                # holds): before it (once the first edge's slave has
                # closed) and at stop
                set k 0
                foreach h [Holds $spec] {
                    append meas "meas tran m_ha_${c}_$k find v(xt$c.[string tolower $h]) at=$td\n"
                    append meas "meas tran m_hb_${c}_$k find v(xt$c.[string tolower $h]) at=[ns [dict get $b stop]]\n"
                    incr k
                }
            }
        }
        append d [control "[tran [dict get $b stop]]$meas"]
        return $d
    }

    # Holds SPEC -- the internal nets of a register that must keep their
    # value on a trial's edge (ff holds; none for a plain register)
    proc Holds {spec} {
        set ff [dict get $spec ff]
        return [expr {[dict exists $ff holds] ? [dict get $ff holds] : {}}]
    }

    # Copies SPEC N D0 TYPE -- the instances of trial N of a search of
    # TYPE (setup, hold, width; ref), each {name ics}: a plain register
    # one, N, as the circuit starts; a register with ff holds one for each
    # set of levels of the held stages that ff levels gives for TYPE (the
    # first named N; a ref trial the first set only), forced at the start
    # (ics: net level ..), with its own stage (ff stage) forced opposite
    # to D's first level D0, so that the first edge moves it and leaves
    # the held stages as forced (the secure register: DFF1 toggles, DFF2
    # holds)
    proc Copies {spec n d0 type} {
        set holds [Holds $spec]
        if {$holds eq {}} { return [list [list $n {}]] }
        set ff [dict get $spec ff]
        set sets [dict get $ff levels [expr {$type eq "ref" ? "setup" : $type}]]
        if {$type eq "ref"} { set sets [lrange $sets 0 0] }
        set out {}
        set k 0
        foreach lv $sets {
            set ics [list [dict get $ff stage] [expr {1 - $d0}]]
            foreach h $holds l $lv { lappend ics $h $l }
            lappend out [list [expr {$k == 0 ? $n : "${n}_$k"}] $ics]
            incr k
        }
        return $out
    }

    # Judge RES NAME WANT REF VDD ?HOLDS? -- 1 when the trial passes: Q
    # reached WANT (0/1) by stop, its clock-to-Q is at most (1 + pushout) x
    # REF, and each of the HOLDS nets (a count) is at the logic level at
    # stop it had before the edge
    proc Judge {res n want ref vdd {holds 0}} {
        set f [string tolower m_f_$n]
        set c [string tolower m_c_$n]
        if {![dict exists $res $f]} { return 0 }
        if {abs([dict get $res $f] - $want * $vdd) > [conf sim settled] * $vdd} { return 0 }
        if {![dict exists $res $c]} { return 0 }
        for {set k 0} {$k < $holds} {incr k} {
            set a [string tolower m_ha_${n}_$k]
            set b [string tolower m_hb_${n}_$k]
            if {![dict exists $res $a] || ![dict exists $res $b]} { return 0 }
            if {([dict get $res $a] > $vdd / 2.0) != ([dict get $res $b] > $vdd / 2.0)} { return 0 }
        }
        return [expr {[dict get $res $c] <= (1.0 + [conf seq pushout]) * $ref}]
    }

    # seqsearch CELLS CORNERS NPROC -- every search of every register at
    # every corner, a bisection each (see seq in config.tcl); returns a
    # dict corner -> cell -> {ref {CI,EDGE ns} values {ID ns} rounds N
    # runs N}
    proc seqsearch {cells corners nproc} {
        set regs {}
        foreach cell $cells {
            if {[conf cells $cell kind] eq "seq"} { lappend regs $cell }
        }
        set out [dict create]
        if {$regs eq {}} { return $out }
        set res [conf seq resolution]
        # corner -> cell -> id -> {lo hi failed passed}: the bracket and
        # whether a trial failed / passed in it
        set st [dict create]
        foreach corner $corners {
            foreach cell $regs {
                dict for {id s} [searches [spec $cell]] {
                    lassign [dict get $s range] lo hi
                    dict set st $corner $cell $id [dict create lo $lo hi $hi failed 0 passed 0]
                }
            }
        }
        set round 0
        set nruns 0
        while 1 {
            set runs {}
            foreach corner $corners {
                foreach cell $regs {
                    set spec [spec $cell]
                    set trials {}
                    if {$round == 0} {
                        # the references: every CLK transition, both Q edges
                        for {set ci 0} {$ci < [llength [conf seq cslews]]} {incr ci} {
                            foreach e {rise fall} {
                                lappend trials [dict create name ref_${ci}_$e id "" x 0 \
                                    search [dict create type ref dedge $e ci $ci di "" pulse ""]]
                            }
                        }
                    }
                    set i 0
                    dict for {id s} [searches $spec] {
                        set b [dict get $st $corner $cell $id]
                        if {[dict get $b hi] - [dict get $b lo] > $res + 1e-9} {
                            set x [expr {([dict get $b lo] + [dict get $b hi]) / 2.0}]
                            lappend trials [dict create name s$i id $id search $s x $x]
                        }
                        incr i
                    }
                    set n 0
                    for {set k 0} {$k < [llength $trials]} {incr k [conf seq deck_trials]} {
                        set part [lrange $trials $k [expr {$k + [conf seq deck_trials] - 1}]]
                        set dir [gcg::build run char $corner ${cell}_search_r${round}_$n]
                        file delete -force $dir
                        file mkdir $dir
                        gcg::writefile [file join $dir deck.sp] \
                            [trial_deck $cell $spec $corner $part "setup, hold and pulse-width trials, round $round"]
                        lappend runs [dict create dir $dir corner $corner cell $cell trials $part]
                        incr n
                    }
                }
            }
            if {$runs eq {}} break
            if {$round >= [conf seq rounds_max]} {
                return -code error "GCG-CHAR-091 the setup, hold and pulse-width searches did not reach seq resolution $res ns in seq rounds_max [conf seq rounds_max] rounds"
            }
            runjobs [lmap r $runs {dict get $r dir}] $nproc
            incr nruns [llength $runs]
            # the references first (round 0), then every trial
            foreach pass {ref trial} {
                foreach r $runs {
                    set dir [dict get $r dir]
                    set corner [dict get $r corner]
                    set cell [dict get $r cell]
                    set vdd [dict get [corner $corner] vdd]
                    set rr [results $dir]
                    foreach tr [dict get $r trials] {
                        set s [dict get $tr search]
                        set n [dict get $tr name]
                        if {([dict get $s type] eq "ref") != ($pass eq "ref")} continue
                        set qedge [dict get [Trial $s [dict get $tr x]] qedge]
                        set want [expr {$qedge eq "rise"}]
                        if {$pass eq "ref"} {
                            set f [figure $rr m_f_$n $dir]
                            if {abs($f - $want * $vdd) > [conf sim settled] * $vdd} {
                                return -code error "GCG-CHAR-092 $dir: Q did not settle in the reference trial $n ([format %.3f $f] V)"
                            }
                            dict set out $corner $cell ref "[dict get $s ci],$qedge" [figure $rr m_c_$n $dir]
                            continue
                        }
                        set ref [dict get $out $corner $cell ref "[dict get $s ci],$qedge"]
                        set id [dict get $tr id]
                        set ok 1
                        set sp [spec $cell]
                        foreach copy [Copies $sp $n [lindex [dict get [Trial $s [dict get $tr x]] d] 0] [dict get $s type]] {
                            if {![Judge $rr [lindex $copy 0] $want $ref $vdd [llength [Holds $sp]]]} { set ok 0 }
                        }
                        if {$ok} {
                            dict set st $corner $cell $id hi [dict get $tr x]
                            dict set st $corner $cell $id passed 1
                        } else {
                            dict set st $corner $cell $id lo [dict get $tr x]
                            dict set st $corner $cell $id failed 1
                        }
                    }
                }
            }
            incr round
        }
        dict for {corner cs} $st {
            dict for {cell ids} $cs {
                dict for {id b} $ids {
                    if {![dict get $b failed] || ![dict get $b passed]} {
                        set what [expr {[dict get $b failed] ? "failed" : "passed"}]
                        return -code error "GCG-CHAR-093 $cell $corner $id: every trial $what, so the limit is outside seq range [dict get [searches [spec $cell]] $id range] ns; widen it in characterization/config.tcl"
                    }
                    # the bracket's passing end, rid of the halvings'
                    # rounding (a 0 is not written as -0.000000)
                    dict set out $corner $cell values $id [expr {round([dict get $b hi] * 1e9) / 1e9}]
                }
                dict set out $corner $cell rounds $round
                dict set out $corner $cell runs $nruns
            }
        }
        return $out
    }
}

namespace eval gcg::char {

    # seqplan CELL SPEC CORNER -- the clock-to-Q and the static run of a
    # register: {dir kind clkq|seqstatic cell}
    proc seqplan {cell spec corner} {
        set runs {}
        foreach kind {clkq seqstatic} {
            set dir [gcg::build run char $corner ${cell}_$kind]
            file mkdir $dir
            gcg::writefile [file join $dir deck.sp] [${kind}_deck $cell $spec $corner]
            lappend runs [dict create dir $dir kind $kind cell $cell]
        }
        return $runs
    }

    # Energy Q VDD -- pJ drawn from the supply: Q the source's charge (C,
    # negative while it delivers)
    proc Energy {q vdd} {
        return [expr {-$vdd * $q * 1e12}]
    }

    # seqcollect RUN VDD DATA -- DATA (dict var name) with the figures of a
    # clkq or seqstatic run of a register:
    #   clkq  {cell_rise {SLEW {row}} ..} tables over seq slews x loads
    #   ckpower {ckr1 {..} ckf1 {..} ckr0 {..} ckf0 {..}} over seq slews
    #   dpower  {dlr {..} dlf {..} dhr {..} dhf {..}} over seq slews
    #   leak {K {PIN W}}   cap {PIN {rise pF fall pF}}
    proc seqcollect {r vdd datav} {
        upvar 1 $datav data
        set dir [dict get $r dir]
        set cell [dict get $r cell]
        set spec [spec $cell]
        set res [results $dir]
        set settled [expr {[conf sim settled] * $vdd}]
        if {[dict get $r kind] eq "clkq"} {
            set loads [conf seq loads]
            set si 0
            foreach slew [conf seq slews] {
                set row [dict create cell_rise {} cell_fall {} rise_transition {} fall_transition {} \
                             rise_power {} fall_power {}]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set k ${si}_$j
                    foreach m {dr df tr tf s0 s1 s2 s3 qr qf} {
                        set $m [figure $res m_${m}_$k $dir]
                    }
                    foreach s [list $s0 $s1 $s2 $s3] want {0 1 0 0} {
                        if {abs($s - $want * $vdd) > $settled} {
                            return -code error "GCG-CHAR-094 $dir: Q did not settle (slew $slew, load $j: [format %.3f $s0] [format %.3f $s1] [format %.3f $s2] [format %.3f $s3] V); raise seq phase in characterization/config.tcl"
                        }
                    }
                    set half [expr {0.5 * [lindex $loads $j] * $vdd * $vdd}]
                    dict lappend row cell_rise [expr {$dr * 1e9}]
                    dict lappend row cell_fall [expr {$df * 1e9}]
                    dict lappend row rise_transition [expr {$tr * 1e9}]
                    dict lappend row fall_transition [expr {$tf * 1e9}]
                    dict lappend row rise_power [expr {[Energy $qr $vdd] - $half}]
                    dict lappend row fall_power [expr {[Energy $qf $vdd] - $half}]
                    if {$j == 0} {
                        foreach {g ms} {ckpower {ckr1 ckf1 ckr0 ckf0} dpower {dlr dlf dhr dhf}} {
                            foreach m $ms {
                                set l {}
                                if {[dict exists $data $cell $g $m]} { set l [dict get $data $cell $g $m] }
                                lappend l [Energy [figure $res m_${m}_$k $dir] $vdd]
                                dict set data $cell $g $m $l
                            }
                        }
                    }
                }
                dict for {t v} $row { dict set data $cell clkq $t $slew $v }
                incr si
            }
            return
        }
        set pins [seqpins $spec]
        set k 0
        foreach v [seqstates $pins] {
            set q [dict get $v [dict get $pins out]]
            set lq [figure $res m_lq_$k $dir]
            if {abs($lq - $q * $vdd) > $settled} {
                return -code error "GCG-CHAR-095 $dir: Q is [format %.3f $lq] V in leakage state $k ([when $v]), not $q"
            }
            foreach p [dict get $spec pg] {
                if {[conf pg $p rail] ne "vdd"} continue
                set w [expr {-[figure $res m_leakb_${k}_$p $dir] * $vdd * 1e9}]
                set wa [expr {-[figure $res m_leaka_${k}_$p $dir] * $vdd * 1e9}]
                if {abs($w - $wa) > [conf seq leak_settled] * abs($w) && abs($w - $wa) > [conf tolerance leakage]} {
                    return -code error "GCG-CHAR-096 $dir: the leakage of state $k ($p) has not settled: [format %.6g $wa] nW at half the time, [format %.6g $w] nW at the end; raise seq leak_time in characterization/config.tcl"
                }
                dict set data $cell leak $k $p [leak_nw $w $p $k $dir]
            }
            incr k
        }
        dict set data $cell cap [input_caps $res $dir $spec $vdd]
        return
    }

    # ---- Liberty -----------------------------------------------------------
    proc Idx {name values} {
        return "                    $name (\"[join [lmap x $values {f6 $x}] {, }]\");\n"
    }
    proc Vals1 {kind template idx values} {
        set s "                $kind (\"$template\") {\n$idx"
        append s "                    values (\"[join [lmap x $values {f6 $x}] {, }]\");\n"
        append s "                }\n"
        return $s
    }
    proc Vals2 {kind template idx rows} {
        set s "                $kind (\"$template\") {\n$idx"
        set vals [lmap r $rows {string cat "\"" [join [lmap x $r {f6 $x}] {, }] "\""}]
        append s "                    values ([join $vals ", \\\n                            "]);\n"
        append s "                }\n"
        return $s
    }

    # seq_templates -- the templates of the register tables (library header)
    proc seq_templates {} {
        set s [conf seq slews]
        set l [conf seq loads]
        set c [conf seq cslews]
        set t "    lu_table_template (\"clkq_template[llength $s]x[llength $l]\") {\n"
        append t "        variable_1 : input_net_transition;\n"
        append t "        variable_2 : total_output_net_capacitance;\n"
        append t "        index_1 (\"[join [lmap x $s {f6 $x}] {, }]\");\n"
        append t "        index_2 (\"[join [lmap x $l {f6 $x}] {, }]\");\n"
        append t "    }\n"
        append t "    power_lut_template (\"clkq_power_template[llength $s]x[llength $l]\") {\n"
        append t "        variable_1 : input_transition_time;\n"
        append t "        variable_2 : total_output_net_capacitance;\n"
        append t "        index_1 (\"[join [lmap x $s {f6 $x}] {, }]\");\n"
        append t "        index_2 (\"[join [lmap x $l {f6 $x}] {, }]\");\n"
        append t "    }\n"
        append t "    power_lut_template (\"pin_power_template[llength $s]\") {\n"
        append t "        variable_1 : input_transition_time;\n"
        append t "        index_1 (\"[join [lmap x $s {f6 $x}] {, }]\");\n"
        append t "    }\n"
        append t "    lu_table_template (\"constraint_template[llength $c]x[llength $c]\") {\n"
        append t "        variable_1 : constrained_pin_transition;\n"
        append t "        variable_2 : related_pin_transition;\n"
        append t "        index_1 (\"[join [lmap x $c {f6 $x}] {, }]\");\n"
        append t "        index_2 (\"[join [lmap x $c {f6 $x}] {, }]\");\n"
        append t "    }\n"
        return $t
    }

    # seq_header_note -- the header comment's lines on the registers
    proc seq_header_note {} {
        set b [conf seq bench]
        set s "   Registers: clock-to-Q from CLK 50 % to Q 50 %.  setup_rising and\n"
        append s "   hold_rising (rise_constraint: D rising, fall_constraint: D falling;\n"
        append s "   index_1 D transition, index_2 CLK transition) and min_pulse_width of\n"
        append s "   CLK by bisection on this failure criterion: a trial fails when Q does\n"
        append s "   not reach the captured value or its clock-to-Q exceeds\n"
        append s "   [format %g [expr {1.0 + [conf seq pushout]}]] x the clock-to-Q with D settled [format %g [expr {[dict get $b r2] - [dict get $b dpre]}]] ns before the\n"
        append s "   edge (a [format %g [expr {100.0 * [conf seq pushout]}]] % push-out), or (a register with internal\n"
        append s "   stages that must hold on that edge: the secure register's DFF2, s2)\n"
        append s "   such a stage changes; Q loaded by [format %g [conf seq cload]] pF; resolution\n"
        append s "   [format %g [conf seq resolution]] ns.  Internal energy of a register: the CLK rise that moves\n"
        append s "   Q is in Q's rise_power/fall_power (related_pin CLK); the CLK edges\n"
        append s "   that leave Q as it is are CLK's own (when D&Q, !D&!Q); D's edges with\n"
        append s "   CLK low and high are D's (when !CLK, CLK).\n"
        return $s
    }

    # leakage_groups LEAK STATES -- the Liberty text of a cell's leakage:
    # cell_leakage_power (the mean over the states of the sum over the
    # power pins), then a leakage_power group per state and power pin;
    # LEAK: state index -> {pin nW}; STATES: the states as dicts pin -> 0/1
    # (an empty dict, a cell without inputs: no when)
    proc leakage_groups {leak states} {
        set total 0.0
        set k 0
        set lp ""
        foreach v $states {
            dict for {p w} [dict get $leak $k] {
                set total [expr {$total + $w}]
                append lp "        leakage_power () {\n"
                append lp "            related_pg_pin : \"$p\";\n"
                append lp "            value : [format %.6g $w];\n"
                if {[dict size $v] > 0} { append lp "            when : \"[when $v]\";\n" }
                append lp "        }\n"
            }
            incr k
        }
        return "        cell_leakage_power : [format %.6g [expr {$total / $k}]];\n$lp"
    }

    # liberty_seq CELL SPEC DATA CORNER SEARCH -- the cell group of a
    # register; SEARCH the seqsearch result of this corner and cell
    proc liberty_seq {cell spec data search} {
        set pins [seqpins $spec]
        set clk [dict get $pins clock]
        set dat [dict get $pins data]
        set out [dict get $pins out]
        set ff [dict get $spec ff]
        set ns [llength [conf seq slews]]
        set nl [llength [conf seq loads]]
        set nc [llength [conf seq cslews]]
        set s "\n    cell (\"$cell\") {\n"
        append s "        area : [format %.4f [dict get $spec area]];\n"
        append s "        cell_footprint : \"[dict get $spec footprint]\";\n"
        append s [leakage_groups [dict get $data $cell leak] [seqstates $pins]]
        append s "        ff (\"[lindex [dict get $ff state] 0]\",\"[lindex [dict get $ff state] 1]\") {\n"
        append s "            clocked_on : \"[dict get $ff clocked_on]\";\n"
        append s "            next_state : \"[dict get $ff next_state]\";\n"
        append s "        }\n"
        append s [pg_pins $spec]
        set idx1 [Idx index_1 [conf seq slews]]
        set vals [dict get $search values]
        foreach i [list $clk $dat] {
            set cr [dict get $data $cell cap $i rise]
            set cf [dict get $data $cell cap $i fall]
            append s "        pin (\"$i\") {\n"
            append s "            direction : input;\n"
            if {$i eq $clk} { append s "            clock : true;\n" }
            append s "            capacitance : [f6 [expr {($cr + $cf) / 2.0}]];\n"
            append s "            rise_capacitance : [f6 $cr];\n"
            append s "            fall_capacitance : [f6 $cf];\n"
            append s "            max_transition : [f6 [lindex [conf seq slews] end]];\n"
            if {$i eq $clk} {
                foreach p {high low} {
                    set w [expr {max([dict get $vals "width,$p,rise"], [dict get $vals "width,$p,fall"])}]
                    append s "            min_pulse_width_$p : [f6 $w];\n"
                }
            }
            append s [related $spec]
            if {$i eq $clk} {
                foreach w [list "!$dat&!$out" "$dat&$out"] m {0 1} {
                    append s "            internal_power () {\n"
                    append s "                when : \"$w\";\n"
                    append s [Vals1 rise_power pin_power_template$ns $idx1 [dict get $data $cell ckpower ckr$m]]
                    append s [Vals1 fall_power pin_power_template$ns $idx1 [dict get $data $cell ckpower ckf$m]]
                    append s "            }\n"
                }
            } else {
                foreach w [list "!$clk" $clk] m {l h} {
                    append s "            internal_power () {\n"
                    append s "                when : \"$w\";\n"
                    append s [Vals1 rise_power pin_power_template$ns $idx1 [dict get $data $cell dpower d${m}r]]
                    append s [Vals1 fall_power pin_power_template$ns $idx1 [dict get $data $cell dpower d${m}f]]
                    append s "            }\n"
                }
                set cidx "[Idx index_1 [conf seq cslews]][Idx index_2 [conf seq cslews]]"
                foreach type {setup hold} {
                    append s "            timing () {\n"
                    append s "                related_pin : \"$clk\";\n"
                    append s "                timing_type : ${type}_rising;\n"
                    foreach e {rise fall} {
                        set rows {}
                        for {set di 0} {$di < $nc} {incr di} {
                            set r {}
                            for {set ci 0} {$ci < $nc} {incr ci} { lappend r [dict get $vals "$type,$e,$di,$ci"] }
                            lappend rows $r
                        }
                        append s [Vals2 ${e}_constraint constraint_template${nc}x$nc $cidx $rows]
                    }
                    append s "            }\n"
                }
            }
            append s "        }\n"
        }
        set idx2 "$idx1[Idx index_2 [conf seq loads]]"
        set t [dict get $data $cell clkq]
        set rows {}
        append s "        pin (\"$out\") {\n"
        append s "            direction : output;\n"
        append s "            function : \"[dict get $spec outputs $out]\";\n"
        append s "            max_capacitance : [f6 [lindex [conf seq loads] end]];\n"
        append s [related $spec]
        append s "            internal_power () {\n"
        append s "                related_pin : \"$clk\";\n"
        foreach k {rise_power fall_power} {
            append s [Vals2 $k clkq_power_template${ns}x$nl $idx2 [lmap sl [conf seq slews] {dict get $t $k $sl}]]
        }
        append s "            }\n"
        append s "            timing () {\n"
        append s "                related_pin : \"$clk\";\n"
        append s "                timing_sense : non_unate;\n"
        append s "                timing_type : rising_edge;\n"
        foreach k {cell_rise rise_transition cell_fall fall_transition} {
            append s [Vals2 $k clkq_template${ns}x$nl $idx2 [lmap sl [conf seq slews] {dict get $t $k $sl}]]
        }
        append s "            }\n"
        append s "        }\n"
        append s "    }\n"
        return $s
    }
}
