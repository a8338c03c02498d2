# config.tcl -- every setting of the characterization, in one place.
#
# The corners, the supply and the cell template come from the rule file
# (rules/sky130_gcg.tcl); what lives here is what only the characterization
# needs: the NLDM table indices, the measurement thresholds, the simulation
# step, the Liberty check tolerances and the logic function of each cell.

namespace eval gcg::char {
    variable cfg [dict create]

    # NLDM table indices (index_1 and index_2 of every delay/transition
    # table).  Input transition in ns, measured between the slew thresholds
    # below (20-80 %); output load in pF.  Chosen for hs-like sky130 cells:
    # the kit's sky130_fd_sc_hs tables run from 0.01 to 1.5 ns and up to
    # about 0.16 pF for a _1 drive.  The middle entry (index 3 of 0..6) is
    # the "middle slew/load" used by the Verilog specify block and reports.
    dict set cfg slews {0.01 0.03 0.08 0.2 0.45 0.9 1.5}
    dict set cfg loads {0.0005 0.0015 0.004 0.01 0.025 0.05 0.1}

    # Thresholds, % of the supply: delays from 50 % of the input to 50 % of
    # the output; transitions between 20 % and 80 % of the output swing.
    # The same numbers are written into the Liberty header.
    dict set cfg threshold delay      50.0
    dict set cfg threshold slew_lower 20.0
    dict set cfg threshold slew_upper 80.0

    # Liberty units (the tables are written in these).
    dict set cfg units time    1ns
    dict set cfg units cap     1pf
    dict set cfg units leakage 1nW

    # Transient simulation, ns: time step, largest internal step, the time
    # before the first edge and the settling time after each input ramp
    # (long enough for the largest load; the deck checks that the output
    # reached its rail before the next edge).  Loading the kit's models
    # takes ngspice about 5 s, so a deck holds every slew and load of an
    # arc; the largest step, 10 ps, keeps that deck's run near 15 s and
    # moves delays by less than 0.3 ps and transitions by less than 1 %
    # against a 2 ps step (measured on xor2_1 at tt).
    dict set cfg sim tstep  0.001
    dict set cfg sim tmax   0.01
    dict set cfg sim tstart 0.2
    dict set cfg sim settle 8.0
    # a node within this fraction of the supply from a rail is settled
    dict set cfg sim settled 0.02
    # leakage below this (nW, 1 fW) is the solver's noise, written as 0
    dict set cfg sim leak_floor 1e-6

    # Extracted simulation (extsim): each input vector is held this long
    # (ns), the inputs switch with this ramp (ns); a level is 1 at or above
    # vhigh and 0 at or below vlow (fractions of the supply), X between.
    dict set cfg extsim period 5.0
    dict set cfg extsim ramp   0.05
    dict set cfg extsim vhigh  0.8
    dict set cfg extsim vlow   0.2
    # A register: D takes each of seq_bits in turn (every pair 00 01 11 10
    # follows), one bit per CLK rise, CLK rising one period after another
    # and high for half of it; D changes seq_margin ns outside the window
    # of the Liberty setup and hold at the ramp's transition (the larger of
    # the corner's and the tt file's, whose limits the model checks), on
    # the side seq_sides gives for each change in turn: hold (just after
    # the hold window of the last rise) or setup (just before the setup
    # window of the next rise), each D edge on each side once; a setup-side
    # change right before a hold-side one would leave D a pulse narrower
    # than either window assumes (an error).  Q is read half a period after
    # each rise.  Run at the corners of these processes.
    dict set cfg extsim seq_bits {0 0 1 1 0 1 0 0}
    dict set cfg extsim seq_sides {hold hold setup setup}
    dict set cfg extsim seq_margin 0.01
    dict set cfg extsim seq_processes {tt ss}

    # Internal energy (rise_power / fall_power tables, pJ = pF * V^2): the
    # energy drawn from the cell's own supply (VPWR and VPB, one source per
    # instance) over the event, from the start of the input ramp to the
    # start of the next one, minus the output load's share, 1/2 * C_load *
    # VDD^2, on both edges, as the kit's Liberty defines it (its fall_power
    # goes negative at large loads by that half).  Over a rise and a fall
    # the two halves add up to the C_load * VDD^2 the supply gives the load,
    # which OpenSTA counts as switching power; what is left is the cell's
    # own internal and short-circuit energy.  The leakage over the window
    # (about 1 nW * 8 ns = 1e-5 pJ) is left in.
    dict set cfg units energy 1pJ

    # Liberty check: a figure may differ by rel (fraction) of the committed
    # value or by the absolute floor of its kind, whichever is larger.
    #   time     0.0005 ns  = 0.5 ps
    #   cap      0.00001 pF = 0.01 fF (2 % of the smallest load index)
    #   leakage  0.0001 nW  = 0.1 pW
    #   energy   0.00005 pJ = 0.05 fJ (internal energy crosses zero)
    #   other    no floor (area, voltages, ...: 1 % only)
    dict set cfg tolerance rel     0.01
    dict set cfg tolerance time    0.0005
    dict set cfg tolerance cap     0.00001
    dict set cfg tolerance leakage 0.0001
    dict set cfg tolerance energy  0.00005
    dict set cfg tolerance other   0.0

    # Power and ground pins: Liberty pg_type and the rail they sit on.
    dict set cfg pg VPWR {type primary_power  rail vdd}
    dict set cfg pg VPB  {type primary_power  rail vdd}
    dict set cfg pg VGND {type primary_ground rail gnd}
    dict set cfg pg VNB  {type primary_ground rail gnd}

    # The cells.  kind: logic (characterized), seq (a register,
    # characterized), tap or fill (physical only;
    # must agree with the LEF CLASS).  outputs: output pin -> Liberty
    # function; the inputs are the pins the functions name.  This is the
    # specification the extracted netlist is checked against (extsim), so
    # it is written here by hand and never derived from the layout.
    # A logic cell whose outputs are all constant (the tie cell conb_1) has
    # no timing arc: only its leakage is characterized.
    dict set cfg cells sky130_gcg_sc__inv_1   {kind logic footprint inv   outputs {Y "!A"}}
    dict set cfg cells sky130_gcg_sc__buf_2   {kind logic footprint buf   outputs {X "A"}}
    dict set cfg cells sky130_gcg_sc__nand2_1 {kind logic footprint nand2 outputs {Y "!(A&B)"}}
    dict set cfg cells sky130_gcg_sc__nor2_1  {kind logic footprint nor2  outputs {Y "!(A|B)"}}
    dict set cfg cells sky130_gcg_sc__xor2_1  {kind logic footprint xor2  outputs {X "A^B"}}
    dict set cfg cells sky130_gcg_sc__xnor2_1 {kind logic footprint xnor2 outputs {Y "!(A^B)"}}
    dict set cfg cells sky130_gcg_sc__conb_1  {kind logic footprint conb  outputs {HI "1" LO "0"}}
    # A register (kind seq): ff is the Liberty ff group, its state
    # variables (IQ, IQ_N), the clock pin (clocked_on, rising edge) and the
    # next state (a pin: a D flip-flop); outputs name the state they show.
    dict set cfg cells sky130_gcg_sc__dfxtp_1 {kind seq footprint dfxtp outputs {Q "IQ"}
        ff {state {IQ IQ_N} clocked_on CLK next_state D}}
    # The secure register (issue 8): the same function, two master-slave
    # stages inside (cells/sky130_gcg_sc__sdfxtp_1.tcl).  ff holds: nets
    # that must keep their value on the edge of every constraint and
    # pulse-width trial (each trial's edge moves Q, so DFF1 toggles and
    # DFF2's stage s2 must not): its setup and hold then cover the
    # detector and DFF2 too, so that one stage toggles per edge.  A trial
    # starts s2 at the levels of ff levels for its kind of search, DFF1's
    # stage (ff stage) opposite to D (seq.tcl Copies): DFF2's timing
    # depends on its level, and each constraint is searched at its worse
    # one: setup with s2 high (x2 must rise back through the xnor's two
    # series pfets: tt, D rising, 0.41 ns against 0.34 ns with s2 low),
    # hold with s2 low (x2 falls, the faster way), the pulse widths at
    # both; resim (signoff/resim.tcl) checks setup and hold at both levels
    dict set cfg cells sky130_gcg_sc__sdfxtp_1 {kind seq footprint sdfxtp outputs {Q "IQ"}
        ff {state {IQ IQ_N} clocked_on CLK next_state D holds {s2} stage s1
            levels {setup {{1}} hold {{0}} width {{0} {1}}}}}
    dict set cfg cells sky130_gcg_sc__tapvpwrvgnd_1 {kind tap footprint tapvpwrvgnd}
    dict set cfg cells sky130_gcg_sc__fill_1  {kind fill footprint fill}
    dict set cfg cells sky130_gcg_sc__fill_2  {kind fill footprint fill}
    dict set cfg cells sky130_gcg_sc__fill_4  {kind fill footprint fill}
    dict set cfg cells sky130_gcg_sc__fill_8  {kind fill footprint fill}

    # The cell of sky130_fd_sc_hs each of ours is compared with
    # (reports/hs_compare.md), and the targets of that comparison: our area
    # at most area_max times the hs cell's, our delay at most delay_max
    # times (tt, middle slew and load).
    dict set cfg hs cells {
        sky130_gcg_sc__inv_1   sky130_fd_sc_hs__inv_1
        sky130_gcg_sc__buf_2   sky130_fd_sc_hs__buf_2
        sky130_gcg_sc__nand2_1 sky130_fd_sc_hs__nand2_1
        sky130_gcg_sc__nor2_1  sky130_fd_sc_hs__nor2_1
        sky130_gcg_sc__xor2_1  sky130_fd_sc_hs__xor2_1
        sky130_gcg_sc__xnor2_1 sky130_fd_sc_hs__xnor2_1
        sky130_gcg_sc__conb_1  sky130_fd_sc_hs__conb_1
    }
    # Registers beside the hs register (issue 7 item 6, issue 8 item 5),
    # each with its own targets and issue, read at seq_point: CLK and D
    # transition slew ns, Q load pF
    dict set cfg hs seq_point {slew 0.0586 load 0.0084}
    dict set cfg hs seq {
        sky130_gcg_sc__dfxtp_1 {hs sky130_fd_sc_hs__dfxtp_1 clock CLK data D out Q area_max 1.0 clkq_max 1.2 issue 7}
        sky130_gcg_sc__sdfxtp_1 {hs sky130_fd_sc_hs__dfxtp_1 clock CLK data D out Q area_max 2.5 clkq_max 1.8 issue 8}
    }
    dict set cfg hs area_max  1.0
    dict set cfg hs delay_max 1.2
    dict set cfg hs issue     5

    # ---- registers (kind seq; issue 7) ----------------------------------
    # Clock-to-Q (rising_edge arc CLK -> Q): cell_rise/cell_fall and
    # rise/fall_transition over the CLK transitions `slews` (ns, 20-80 %)
    # x the Q loads `loads` (pF), one deck per corner; the same deck gives
    # the internal energy of each event (the Q arc: the CLK rise that moves
    # Q; the CLK pin: the CLK edges that leave Q as it is, under when D&Q and
    # !D&!Q; the D pin: a D edge with CLK low and with CLK high, over the
    # same index as D's transition).  Each clock phase of that deck lasts
    # `phase` ns (the output must settle within it).
    dict set cfg seq slews {0.01 0.0586 0.2 0.6}
    dict set cfg seq loads {0.0005 0.0084 0.025 0.05 0.1}
    dict set cfg seq phase 4.0
    # Setup and hold (setup_rising, hold_rising: rise_constraint for a
    # rising D, fall_constraint for a falling D) over the D transitions x
    # the CLK transitions `cslews` (ns), and min_pulse_width_high/low of
    # CLK at the middle of cslews, with Q loaded by `cload` pF.  Failure
    # criterion: a trial fails when Q does not reach the captured value (by
    # `bench stop`, within `sim settled` of the rail) or its clock-to-Q
    # (CLK 50 % to Q 50 %) exceeds (1 + pushout) x the clock-to-Q with D
    # settled long before (D changing at `bench dpre`, 1.5 ns before the
    # edge).  The setup (hold) time is the smallest D-before-CLK (D-after-
    # CLK) time, 50 % to 50 %, from which every trial passes; the pulse
    # widths likewise, 50 % to 50 % of CLK.  The search: a bisection of
    # each `range` (ns), every search of a corner one trial per round, the
    # round's trials in decks of at most `deck_trials` instances (a deck's
    # cost grows faster than its trial count: every instance's edges set
    # the time step of all), until the bracket is at most `resolution` ns
    # wide (at most `rounds_max` rounds); the figure is the bracket's
    # passing end.  A search that never saw a failing (passing) trial has
    # its limit outside the range: an error.  Each range is a power of two
    # times the resolution: 8 rounds for setup (the secure register's, D
    # through its detector into DFF2, passes 0.44 ns at a 0.6 ns D
    # transition), 7 for hold, 6 for the widths.
    dict set cfg seq cslews {0.01 0.0586 0.6}
    dict set cfg seq cload 0.0084
    dict set cfg seq pushout 0.10
    dict set cfg seq range {setup {-0.2 1.08} hold {-0.3 0.34} width {0.02 0.34}}
    dict set cfg seq resolution 0.005
    dict set cfg seq rounds_max 8
    dict set cfg seq deck_trials 20
    # the constraint and pulse-width bench, ns (50 % points): CLK rises at
    # r1 (loads the first value), falls at f1, rises at r2 (the edge under
    # test); D's long-settled change is at dpre (before r2), for the low
    # pulse at dhigh (while CLK is high after r1); Q is read at stop
    dict set cfg seq bench {r1 1.0 f1 3.0 dhigh 2.0 dpre 3.5 r2 5.0 stop 7.5}
    # Leakage per state (CLK, D, Q): the state is loaded by a clock edge,
    # then a second transient of `leak_time` ns with steps up to
    # `leak_tmax` ns lets every node settle (a node between two off
    # devices takes microseconds); the supply current is averaged over the
    # last `leak_window` ns, and over as long a window ending at half the
    # time: the two may differ by at most `leak_settled` (fraction), or the
    # state has not settled (an error)
    dict set cfg seq leak_time 1e7
    dict set cfg seq leak_tmax 1e5
    dict set cfg seq leak_window 1e6
    dict set cfg seq leak_settled 0.01

    # LEF CLASS of each physical-only kind
    dict set cfg lefclass tap  {CORE WELLTAP}
    dict set cfg lefclass fill {CORE SPACER}

    # conf key ?key ...? -- one setting; GCG-CHAR-001 if absent
    proc conf {args} {
        variable cfg
        if {![dict exists $cfg {*}$args]} {
            return -code error "GCG-CHAR-001 no characterization setting '[join $args { }]' in characterization/config.tcl"
        }
        return [dict get $cfg {*}$args]
    }

    # middle LIST -- the middle entry of an index (lower middle if even)
    proc middle {values} {
        return [lindex $values [expr {([llength $values] - 1) / 2}]]
    }
}

# ---------------------------------------------------------------------------
# The energy bench of the registers (characterization/energy.tcl, make
# energy; issue 8, item 2): every cell of `cells` on one ngspice deck per
# corner and Q load, each instance on a supply of its own (VPWR and VPB: the cell's
# energy alone; the ideal CLK and D sources are not counted).
#   period    ns, one clock cycle; CLK rises clk_rise ns into each cycle and
#             falls half a period later; D changes d_change ns into it
#   slew      ns, 20-80 % of the CLK and D ramps
#   loads     pF on Q: the first is the figure of the targets, run at every
#             corner; the others are run at the first corner (tt) and
#             reported beside it
#   lfsr      the D sequence: an 8-bit Fibonacci LFSR, polynomial
#             x^8 + x^6 + x^5 + x^4 + 1 (taps, the exponents), seed, bits
#             taken LSB first (the bit shifted out of bit 0, the feedback
#             into bit 7)
#   warmup    cycles simulated before the measured ones
#   cycles    cycles measured
#   tmax      ns, the largest time step
#   sample    ns into a cycle at which each stage's stored value is read
#             (after the rising edge, before the next change of D)
#   cells     cell -> {source ours|hs stages {NET ..}}: where the extracted
#             netlist comes from (build/spice, or Magic's extraction of the
#             flow's hs GDS into build/energy/hs) and the nets holding the
#             value of each master-slave stage (a port or a labelled net)
#   targets   cell -> {ref CELL nsd {CORNER PERCENT ..} emean_max X issue N}
#             (issue 8 item 5): NSD at most PERCENT at each corner and
#             E_mean at most X times the ref cell's, at the first load (and
#             E_mean at the first corner); a miss is a row of
#             tests/unmet.txt (energy.tcl -unmet)
#   damage    cell -> {NAME {NET TO ..} ..}: the toggle check's damaged
#             netlists (issue 8 item 3): every transistor gate on each net
#             NET (a labelled net of the cell) moved to net TO, run at the
#             first corner and load for `damage_cycles` cycles; each must
#             break the one-toggle-per-edge count.  sdfxtp_1: DFF2's
#             input cut from the detector's output x2 and tied to its own
#             output q2 (DFF2 never fires) or to its inverted slave sb2
#             (DFF2 fires on every edge)
dict set gcg::char::cfg energy {
    period    10.0
    clk_rise  3.0
    d_change  0.2
    slew      0.0586
    loads     {0.0084 0.002 0.020}
    lfsr      {taps {8 6 5 4} seed 0xB5 width 8}
    warmup    2
    cycles    128
    tmax      0.005
    sample    7.0
    targets {
        sky130_gcg_sc__sdfxtp_1 {ref sky130_fd_sc_hs__dfxtp_1
            nsd {tt_025C_1v80 1.0 ss_100C_1v60 2.0 ff_n40C_1v95 2.0} emean_max 2.5 issue 8}
    }
    damage {
        sky130_gcg_sc__sdfxtp_1 {
            never  {x2 q2}
            always {x2 sb2}
        }
    }
    damage_cycles 24
    cells {
        sky130_gcg_sc__sdfxtp_1  {source ours stages {s1 s2}}
        sky130_gcg_sc__dfxtp_1   {source ours stages {Q}}
        sky130_fd_sc_hs__dfxtp_1 {source hs stages {Q}}
    }
}
