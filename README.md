# gencellguard — sky130_gcg_sc

A SKY130 standard-cell library generated in Magic from Tcl, and the Tcl
checks that sign it off. The cells: `inv_1`, `buf_2`, `nand2_1`, `nor2_1`,
`xor2_1`, `xnor2_1`, `conb_1` (tie high and low), `dfxtp_1` (positive-edge
D flip-flop), `sdfxtp_1` (the secure flip-flop: two master-slave stages and
a detector-generator, exactly one stage toggles on every clock edge),
`tapvpwrvgnd_1` and
`fill_1/2/4/8` (all `sky130_gcg_sc__...`), each taken through every
sign-off step and used in routed OpenROAD blocks (`gcg_logic`, `gcg_reg8`
of dfxtp_1 and `gcg_sreg8` of sdfxtp_1; synthesized by yosys and
timed against one block spec, `block/spec.tcl`). Each step fails the build when it finds a problem.

## On a fresh machine

You need `PDK_ROOT` (holding `sky130A`) and `FLOW_HOME`
(OpenROAD-flow-scripts' `flow` folder) set, and magic, netgen, ngspice,
klayout, openroad, sta, yosys, iverilog and tclsh on the PATH.

    make          # build the library from source and sign it off
    make test     # run every test (tests/all.tcl); last line "N passed, N failed"

If `PDK_ROOT` is unset or holds no `sky130A`, every command stops with a
`GCG-KIT-001 nokit` message. CI runs `.ci/run`, which calls `make test`,
prints each sign-off step's result and `tests/unmet.txt`, and ends with the
passed/failed line.

## Layout of the repository

| folder | what |
| --- | --- |
| `rules/sky130_gcg.tcl` | the one rule file: site, tracks, rails, wells, implant keep-out, tap distance, kit rules with their numbers, kit GDS layers |
| `common/gcg.tcl` | paths, the kit and flow lookup (`nokit`), file helpers |
| `generator/gen.tcl` | the cell generator (Magic): primitives `mos` (the kit's `sky130_fd_pr__nfet_01v8`/`pfet_01v8` gencells), `polycon`, `wire`, `pin`, `tap`, each with `_defaults`, `_check`, `_draw` |
| `generator/cell.tcl` | `gcg::gen::cell NAME SPEC`: a cell from its devices and nets; places the strips on gate columns, draws the poly, calls the router; a cell of `parts` (sdfxtp_1) wires each part alone, the nets between parts crossing each cut on a row of their own |
| `generator/route.tcl` | the in-cell router (plain Tcl): li1 first, met1 only where li1 cannot reach |
| `generator/negotiate.tcl` | the negotiating router for cells too dense for one net after another (`route negotiate`, the flip-flop): negotiated congestion, every net rerouted each round until no two nets' shapes break a spacing |
| `cells/` | one short Tcl source per cell, and its hand-written CDL |
| `characterization/` | ngspice benches, Liberty and Verilog writers, Liberty check, extracted simulation, STA, the comparison with sky130_fd_sc_hs, and the registers' energy bench (`make energy`: per-cycle energy, NSD and stage toggles on an LFSR sequence) |
| `signoff/` | Magic views, layouts for abutment, Magic DRC, netgen LVS, verdicts; `signoff/klayout/` the kit's KLayout deck and the XOR against kit cells |
| `qa/` | the QA kit: the command `qa/gcgqa` for any library (site grid, pins on tracks and OpenROAD pin access, abutment, tap reach, LEF against layout), GDS and LEF readers |
| `block/` | the block spec (`spec.tcl`), the ORFS platform written at run time, the routed blocks (`<block>.v`, `<block>.config.mk`) and their sign-off |
| `views/` | committed small views: LEF, Liberty, Verilog |
| `tests/` | tcltest files, `cases/` (inputs we write), `fixtures/` (taken from elsewhere), `golden/`, `unmet.txt` |

## Views and reports

- `views/lib/sky130_gcg_sc__<corner>.lib`, one Liberty file per corner of
  the rule file (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95), from our own
  ngspice runs on the extracted netlists (`make lib`, one deck per arc
  holding every slew and load). Per arc: cell_rise/fall and
  rise/fall_transition (7x7), rise_power/fall_power (internal energy, pJ:
  the energy drawn from VPWR and VPB over the event minus half of
  C_load·VDD² on each edge, as the kit's Liberty writes it); XOR/XNOR
  arcs once per side-input state with `when`/`sdf_cond`. Input pins carry
  rise, fall and mean capacitance; leakage is given per input state and
  power pin (`when`, `related_pg_pin`); max_transition and max_capacitance
  are the characterized range.
  A register (`dfxtp_1`, `sdfxtp_1`, `characterization/seq.tcl`, numbers in
  `seq` of config.tcl): `ff (IQ,IQ_N)`, CLK a clock pin; the
  `rising_edge` CLK->Q tables (4x5, CLK transition x Q load) and their
  internal energy from one deck per corner; `setup_rising`/`hold_rising`
  rise/fall_constraint (3x3, D x CLK transition, their own template) and
  min_pulse_width_high/low of CLK by a parallel bisection (every search
  of a corner one trial a round, the trials in decks of 20) on a stated
  criterion: a 10 % clock-to-Q push-out or a missed value, to 5 ps, and
  for the secure register also its DFF2 stage (`ff holds {s2}`) changing
  on the edge, so that its setup and hold keep one toggle per edge; CLK
  internal energy when Q stays (`when` D&Q, !D&!Q), D's with CLK low and
  high; leakage per (CLK, D, Q) state from a settled long transient.
  About 3 CPU-minutes a corner for dfxtp_1, 12 for sdfxtp_1.
- `views/verilog/sky130_gcg_sc.v`, the models with a specify block from
  the tt Liberty file (state-dependent paths for the `when` arcs; the
  register's edge-sensitive CLK->Q path and `$setuphold`, with the same
  windows checked in the model under `__ICARUS__`, whose simulator does
  not evaluate timing checks).
- `views/lef/sky130_gcg_sc.lef`, the cell LEF.
- `reports/qa_hd_hs.md`, the QA kit (`make qa_full`) on the whole of
  sky130_fd_sc_hd and the sky130hs cells: counts per check, what the
  findings mean (the library or the check), the cost.
- `reports/hs_compare.md`, each cell beside the sky130_fd_sc_hs cell of
  the same function (area, delay, transition, internal energy, input
  capacitance, leakage at tt); a missed target is a row of
  `tests/unmet.txt`.
- `reports/energy.md`, the registers' energy per clock cycle on one bench
  (`make energy`, `characterization/energy.tcl`): sdfxtp_1, dfxtp_1 and
  sky130_fd_sc_hs__dfxtp_1 (extracted by Magic from the flow's hs GDS) on
  their extracted netlists in one ngspice session a corner and load, each
  on a supply of its own, CLK 10 ns, D from
  the 8-bit LFSR (x^8+x^6+x^5+x^4+1, seed 0xB5), 128 measured cycles:
  E_mean, sigma, NSD, the class means (previous, new stored bit) and the
  stage toggles per edge (sdfxtp_1's stages read on its labelled slave
  nodes s1 and s2), at three corners with 8.4 fF on Q, and the secure
  register also at 2 and 20 fF at tt; the targets of config.tcl `energy targets` (NSD, E_mean against the
  hs register) with their misses rewritten in `tests/unmet.txt`; and the
  toggle check on two damaged netlists of sdfxtp_1 (DFF2's input tied to
  q2: it never fires; tied to sb2: it fires every cycle). A plain
  register toggles with the data (tests energy-2.3/2.4); sdfxtp_1 toggles
  exactly one stage on every edge (energy-2.7), and both damaged netlists
  break that count (energy-2.8).

`make` rebuilds all of them under `build/` and the tests compare each with
the committed copy; after a change that moves a figure, `make accept`
copies the rebuilt views, the report and the unmet rows into the tree, to
be reviewed and committed.

Build outputs go under `build/`, laid out like the kit's `libs.ref`
(`gds`, `mag`, `lef`, `lib`, `spice`, `cdl`, `verilog`); reports under
`build/signoff/`.

## The QA kit

`qa/gcgqa` checks any standard-cell library (ours, the kit's
sky130_fd_sc_hd, the flow's sky130hs cells):

    qa/gcgqa -tech_lef F -lef F -gds {F ...} -liberty F \
             (-platform DIR | -site S -tracks F -tap_cell C -tap_distance UM) \
             -report F.json ?-cells {C ...}? ?-first N? ?-well_pins area|port? ?-threads N?

The arguments are declared and checked in tclsh (`qa/qaargs.tcl`, tcllib
cmdline); the checks run in OpenROAD (`qa/gcgqa.tcl`), which reads the LEF
with odb and the Liberty file with OpenSTA; the GDS goes through the kit's
own stream reader (odb's Tcl interface has no GDS reader). A platform
folder of OpenROAD-flow-scripts gives the site (`PLACE_SITE`), the tap cell
(`TAP_CELL_NAME`), the tracks (`make_tracks.tcl`) and the tap distance
(`tapcell.tcl`). The report is JSON (every finding: id, check, code, cell,
rule, where, measured, limit) with a summary beside it (`.txt`, ending in
`result pass|fail`). Exit 0 pass, 1 findings, 2 could not check: a
numbered `GCG-QA-0NN` error and no report (bad arguments, a missing file,
a LEF or GDS it cannot read, an unknown site, a cell of the LEF not in the
GDS, ...).

| check | findings | what |
| --- | --- | --- |
| (a) site | GCG-QA-101/102 | width a whole number of sites, height of rows |
| (b) tracks | GCG-QA-111/113, 112/114 | each signal pin holds a layer-width square on a track crossing of its layer, in every placement and orientation (`qa/grid.tcl`); OpenROAD's `pin_access` on a placed database of every cell in every orientation finds an access point for each pin (`qa/pinaccess.tcl`) |
| (c) abutment | GCG-QA-121/122/123 | nwell (nwell.1, nwell.2a) and nsdm/psdm (nsd/psd .1, .2) width, gap, notch and corner across abutting cells, unflipped and flipped, and across two rows sharing a rail, on the GDS; cells reduced to edge profiles (the covering set is stated in `qa/abut.tcl`) |
| (d) tapreach | GCG-QA-131/132/133 | with taps placed as OpenROAD's tapcell does at the tap distance, the farthest diffusion of each cell from a tap of its well against LU.2/LU.3 (`latchup_reach`, 15 µm) |
| (e) lef | GCG-LEF-1NN | `qa/lefcheck.tcl`'s check on the macros odb read (`-well_pins port` for a library whose VPB/VNB are port shapes only) |

`make qa` runs it on our library (`build/lef`, `build/gds`, the committed
tt Liberty, the platform files written by `qa/qaplatform.tcl`) and fails
the build on a finding (`build/signoff/qa.txt`; part of `make all`).
`make qa_full` runs it on the whole of sky130_fd_sc_hd and sky130hs and
times hd on 50, 100, 200 and all cells (`qa/qafull.tcl`);
`reports/qa_hd_hs.md` gives the counts, what the findings mean and the
cost. `tests/qa.test` plants one fault per check (`tests/cases/qa/`),
each with its case just inside, and compares 20 hd cells with
`tests/golden/qa/hd_sample.tsv`.

## Gates

Every sign-off step is a gate: its report ends in `result pass|fail`
(or `total 0`) and `signoff/verdict.tcl` fails the build on a miss; a
recipe that fails leaves no report behind (`.DELETE_ON_ERROR`). Each gate
has tests just inside and just past its limit on each side.

| gate | limit | where the limit comes from | inside (passes) | past (fails) |
| --- | --- | --- | --- | --- |
| Magic DRC, drc(full) | 0 faults | the kit's Magic tech file | drclimit-1.1 li1 bars at li.3 (0.17 µm); signoff-1.2 every cell between taps and in the abutment array | drclimit-1.1 bars 0.165 µm apart; signoff-1.5 li.3 damage |
| KLayout deck (feol beol offgrid floating_met) | 0 faults | the kit's sky130A_mr.drc | drclimit-1.2 bars at 0.17 µm; klayout-1.1 | drclimit-1.2 bars at 0.165 µm (one li.3); klayout-2.x damages |
| LVS (netgen, W/L) | unique match, no property error | the kit's netgen setup | signoff-2.1; block-1.6 | signoff-2.2/2.3 (contact removed, output cut), signoff-2.4 (W 0.65→0.42); block-2.5 |
| LEF against layout | pins on drawn, labelled metal within half a database unit; SIZE = boundary; VPB/VNB = wells; every li1/met1 shape in a pin or OBS | the GDS database unit; the template | lefcheck-1.1, lefcheck-6.2 (pin moved 0.9 × tolerance) | lefcheck-6.3 (1.1 × tolerance), 2.x (OBS removed), 3.x (SIZE), 4.x (wells); make-1.2 (a LEF it cannot read stops make) |
| Liberty regeneration | 1 % or the floor of the kind: 0.5 ps, 0.01 fF, 0.05 fJ, 0.1 pW | characterization/config.tcl | char-1.10 (0.99 %, up and down, 22 entry types: the register's constraints and their index, pulse widths, CLK energy too), char-1.11 (0.98 × floor) | char-1.10 (1.01 %), char-1.11 (1.02 × floor) |
| Verilog regeneration | equal line for line | — | char-4.1 | char-4.2 |
| OpenSTA reads every corner | no warning | — | sta-1.1a | sta-1.1b (undefined template) |
| STA against the tables | 0.5 ps per stage delay, slew and arrival | config.tcl tolerance time | sta-1.1c (0.49 ps, early and late) | sta-1.1c (0.51 ps) |
| Extracted simulation | 1 at ≥ 0.8 VDD, 0 at ≤ 0.2 VDD, x between | config.tcl extsim | extsim-1.3 (0.81 and 0.19 VDD); extsim-1.9; extsim-2.1 (the register at tt and ss, D just outside each Liberty window) | extsim-1.3 (0.79 and 0.21 VDD read x); extsim-1.4/1.5/1.6/1.10 cut outputs; extsim-2.2/2.3 (register's Q or D cut) |
| Re-simulation | see `signoff/resim.tcl` (per entry type; registers: clock-to-Q 5 % or 2 ps, D 15 % or 15 ps outside each setup/hold window holds, inside fails; the secure register at both levels of DFF2's stage, which must not move) | stated there | resim tests, resim-2.13, resim-2.19 | resim tests (damaged Liberty copies), resim-2.14 to 2.17 (register), resim-2.20 (secure register's setup x0.75: DFF2 moves) |
| Verilog specify, simulated | one time unit (1 ps) | the models' timescale | specify-2.1a (the simulated times just inside, late and early); specify-4.2 (a D change 1 ps outside each window not flagged) | specify-2.1a (just past), 2.1 (halved), 2.2 (rise/fall swapped), 4.4 (register); specify-4.2 (1 ps inside: Q x) |
| XOR against the kit | diff/tap and poly both under 5 % = a copy | rules/sky130_gcg.tcl `xor` | xor-2.4 (poly at 1.1 × the fraction is clear) | xor-2.4 (0.9 ×), xor-2.1/2.2 (extra met1 square, front-end copy) |
| Tap reach | < 15 µm (LU.2/LU.3) | rules/sky130_gcg.tcl `latchup_reach` | block-2.1a (14.9 µm) | block-2.1a (15.1 µm), block-2.1, block-2.2 |
| QA kit (make qa) | 0 findings | the five checks of qa/gcgqa; nwell.1/2a, nsd/psd.1/2, LU.2/3 from the rule file | qa-1.1; qa-2.1 (on the grid), 2.2 (notch 1.275 µm), 2.3/2.4 (the library), 2.5 (14.9 µm), 2.6 (pin on a track); qa-5.x (0.845 µm wide, 1.275 µm gap, 1.273 µm corner) | qa-2.1 (width 0.005 off the grid), 2.2 (notch 1.265 µm), 2.3 (pin square over no li1, pin 0.005 off its li1), 2.4 (OBS removed), 2.5 (15.1 µm), 2.6 (pin between tracks), 2.7 (off-grid pin stops pin access); qa-5.x (0.835, 1.265, 1.259 µm); qa-3.x bad input |
| Block limits | no max_transition / max_capacitance violation | the Liberty files and the spec's limits | block-2.1b (0.99 × each) | block-2.1b (1.01 × each) |
| Block timing (block/sta.tcl) | setup and hold slack ≥ 0 and no max transition, capacitance or fanout violation at every corner, each with its Liberty file and RC | block/spec.tcl | spec-3.1/3.2 (0.01 ns of slack), spec-3.4 (the spec's limits) | spec-3.1/3.2 (−0.01 ns), spec-3.3 (no timed path), spec-3.4 (fanout 1, 1 ps, 1 fF) |
| What the flow used = the spec (block/speccheck.tcl) | equal within the written digits | block/spec.tcl | spec-2.1 | spec-2.2 (period), 2.3 (derate dropped), 2.4 (ss with min RC), 2.5 (platform with max RC) |
| Spec limits within the Liberty (block/sdc.tcl) | ≤ every corner's smallest max_transition / max_capacitance | the Liberty files | spec-1.3 (equal) | spec-1.3 (1.01 ×) |
| Routed netlist = RTL | proved (SAT and equiv_status; a register by temporal induction) | — | equiv-1.1, 1.2, 4.1 | equiv-2.x (inputs swapped, wrong gate, wrong tie), 4.2/4.3 (feedback moved, gate bypassed) |
| Flow result | every netlist instance placed, the logic cells the spec asks of the block used, every net routed, every placed cell in the GDS | block/spec.tcl `uses` | block-1.3 | block-2.4 |
| Energy bench (make energy) | a plain register's stage changes exactly when D did, on every edge of every run; sdfxtp_1: exactly one stage toggles on every edge of every run; an independent bench agrees per cycle within 2 % or 0.5 fJ (dfxtp_1 and sdfxtp_1) | the LFSR sequence; tests/energy.test | energy-2.3, energy-2.7, energy-2.5; energy-2.6 (1.9 %, 0.49 fJ) | energy-2.4 (a stage stuck after 40 cycles), energy-2.8 (DFF2 never fires, DFF2 fires every cycle: simulated damaged netlists); energy-2.6 (2.1 %, 0.51 fJ) |
| Energy targets (issue 8) | NSD ≤ 1 % at tt, ≤ 2 % at ss and ff; E_mean ≤ 2.5 × the hs register's | config.tcl `energy targets` | energy-1.8 (0.99 × each) | energy-1.8 (1.01 × each); misses are rows of tests/unmet.txt |
| Against sky130_fd_sc_hs | area ≤ 1.0 ×, delay ≤ 1.2 × | config.tcl `hs` | hscmp tests (1.19 ×, exactly 1.2 ×) | hscmp tests (1.21 ×); misses are rows of tests/unmet.txt |

## Blocks and the block spec

`block/spec.tcl` holds every constraint of the routed blocks once:

| item | value | written to / read by |
| --- | --- | --- |
| clock period | 10 ns (a clock on the block's clock port, else a virtual clock) | SDC |
| clock uncertainty | setup 0.2 ns, hold 0.1 ns | SDC |
| input / output delay | 2.0 / 2.0 ns (every input but the clock, every output) | SDC |
| timing derate | early 0.95, late 1.05 | SDC |
| limits | max transition 0.5 ns, max capacitance 0.05 pF (both at most the smallest Liberty limit of any pin at any corner: the register's 0.6 ns CLK range, 0.1 pF; checked), max fanout 8 | SDC |
| corners | tt_025C_1v80 with the nom RC (the flow's corner), ss_100C_1v60 with max RC, ff_n40C_1v95 with min RC; each with build/lib/sky130_gcg_sc__<corner>.lib | STA, setRC.tcl |
| RC | see below | setRC.tcl, STA |

The RC figures are read at run time by `block/rc.tcl` (nothing is copied;
every number carries its file and line, printed in the platform's
`setRC.tcl`):

- nom: the layer and via RC of `$FLOW_HOME/platforms/sky130hd/setRC.tcl`
  (lines 3–8 layers, 11–15 vias), as they are;
- min and max: nom × the kit's corner figure / its nom figure: resistance
  from the hd tech LEFs
  `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{min,nom,max}.tlef`
  (RESISTANCE RPERSQ of li1..met5, RESISTANCE of mcon..via4),
  capacitance from the OpenRCX rules
  `$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre`
  (table "Metal n OVER 0", last row: the wire over the substrate without a
  neighbour; the tech LEFs give one capacitance for all corners);
- the wire layers of set_wire_rc (signal met2, clock met5) from
  `$PDK_ROOT/sky130A/libs.tech/openlane/config.tcl` (lines 145–146).

`make block_signoff` builds and signs off every block of the spec whose
cells are all in the library (`tclsh block/spec.tcl blocks`): `gcg_logic`
(combinational, every logic cell), `gcg_reg8` (eight
`sky130_gcg_sc__dfxtp_1` with `q <= d ^ (q & en)`, its clock tree built
of buf_2 by CTS) and `gcg_sreg8` (the same register of eight
`sky130_gcg_sc__sdfxtp_1`: its config keeps yosys' dfflibmap off dfxtp_1,
as gcg_reg8's keeps it off sdfxtp_1).  For each block
`block/sdc.tcl` writes `build/block/sdc/<block>.sdc` from the spec, ORFS
runs with it, and `build/signoff/<block>/` gets `block_flow`,
`block_drc_magic`, `block_drc_klayout`, `block_lvs`, `block_tapreach`,
`block_limits`, `block_sta` (setup and hold worst slack per corner),
`block_spec` (the flow's 6_final.sdc, the platform's setRC.tcl and
config.mk, the flow's logs and the STA's corners read back and compared
with the spec) and `block_equiv` reports.

## Template

The site `gcg_site` is 0.48 × 3.33 µm (one li1 pitch by nine met1 pitches).
VGND runs along y = 0 and VPWR along the top edge, as a 0.48 µm met1 rail
over an li1 rail. The nwell band covers the upper half and the full width of
the cell. Every cell with a device draws its implants as bands across its
whole width (Magic mask hints, `generator/implants.tcl`): nsdm below
y = 1.47 and psdm above y = 1.85 in a logic cell, the other way round in the
tap (with the rail's implant in a strip at each rail, as the kit's taps
have). Neighbours' bands merge or keep nsd.2/psd.2, so a diffusion only
keeps half of difftap.3 (0.135 µm) from the side edges of its cell. Gates
sit on columns 0.44 µm apart, the pitch at which two of the kit's
`nfet_01v8`/`pfet_01v8` share one source/drain contact. Signal pins are li1
shapes, each holding an mcon-sized access point on an li1 track and a met1
track.

## Writing a new cell

A cell source states its devices and nets; the generator computes every
coordinate. For example `cells/sky130_gcg_sc__nand2_1.tcl`:

    gcg::gen::cell sky130_gcg_sc__nand2_1 {
        pins {A input B input Y output}
        n {{w 0.65 chain {VGND A n1 B Y}}}
        p {{w 1.00 chain {Y A VPWR B Y}}}
    }

- `n` and `p` list the diffusion strips of the nfet row (p-well, next to
  VGND) and the pfet row (nwell, next to VPWR). A strip is transistors of
  one width in series: `chain` names the net of each source/drain and each
  gate from left to right (`d0 g1 d1 g2 d2 ...`), and neighbours share their
  source/drain contact. Parallel devices are a chain that comes back to the
  same net (`{Y A VPWR B Y}`); a two-finger device is `{VGND A Y A VGND}`.
- Gate k of a strip sits on column `col + k` (columns are li1 tracks, the
  kit's `nfet_01v8`/`pfet_01v8` gencells are placed there). Without `col` a
  strip starts two columns after the end of the previous strip of its row
  (a diffusion break). An nfet and a pfet on one column with one gate net
  share a poly column; with two different nets (a transmission gate, a
  clocked inverter, the tie cell `conb_1`) the poly is split and each half
  gets its own poly contact. Two neighbouring columns of one gate net (a
  multi-finger device) are joined by a poly strap.
- VGND contacts of the n row and VPWR contacts of the p row go straight to
  their rail. Every other net, and every pin's access point (an li1 node on
  an li1 track and a met1 track), is wired by `generator/route.tcl` on a
  grid: li1 first, met1 only when no net order routes on li1 alone (the
  rule is in the `wiring` table of `rules/sky130_gcg.tcl`).
- A cell as dense as a flip-flop (four split poly columns, a dozen nets)
  has no net order that routes: `route negotiate` hands it to
  `generator/negotiate.tcl`, which routes every net in every round and
  lets nets take each other's room at a price that grows each round
  (PathFinder); its poly contacts may also sit a little above or below a
  row (`pad_dy`), and its pins stay on li1 so that a block router reaches
  them under free met1. `probes {NET ..}` puts a plain label on internal
  nets that a bench reads (a stage's stored value).
- A cell too large for one router run (sdfxtp_1: two flip-flops and a
  detector) is a cell of `parts {NAME {n .. p .. ?route ..? ?gap N?} ..}`:
  each part's strips start three columns after the previous part (`gap`:
  the columns from one strip to the next inside the part, 2 by default),
  each part is wired alone on its stretch of the grid with its own router,
  and a net that crosses from one part to the next crosses on the column
  between them, on a row of its own (`cut_rows` of the wiring table,
  drawn first as an li1 bar); a pin gets its access point in the last
  part that holds it.
- The width in sites follows from the strips (`sites` asks for more).
- Write the hand-written CDL beside it (`cells/<name>.cdl`), the cell's
  function in `characterization/config.tcl`, and `make` signs it off.

Physical cells (tap, fill) use the primitives of `generator/gen.tcl`
directly (`gcg::gen::begin`, `place tap`, `finish`).
