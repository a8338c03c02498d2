# gencellguard — sky130_gcg_sc

A SKY130 standard-cell library generated in Magic from Tcl, and the Tcl
checks that sign it off. The cells: `inv_1`, `buf_2`, `nand2_1`, `nor2_1`,
`xor2_1`, `xnor2_1`, `conb_1` (tie high and low), `tapvpwrvgnd_1` and
`fill_1/2/4/8` (all `sky130_gcg_sc__...`), each taken through every
sign-off step and used in a routed OpenROAD block (`gcg_logic`, synthesized
by yosys). Each step fails the build when it finds a problem.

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
| `generator/cell.tcl` | `gcg::gen::cell NAME SPEC`: a cell from its devices and nets; places the strips on gate columns, draws the poly, calls the router |
| `generator/route.tcl` | the in-cell router (plain Tcl): li1 first, met1 only where li1 cannot reach |
| `cells/` | one short Tcl source per cell, and its hand-written CDL |
| `characterization/` | ngspice benches, Liberty and Verilog writers, Liberty check, extracted simulation, STA |
| `signoff/` | Magic views, layouts for abutment, Magic DRC, netgen LVS, verdicts; `signoff/klayout/` the kit's KLayout deck and the XOR against kit cells |
| `qa/` | the QA kit: GDS and LEF readers, LEF against layout |
| `block/` | the ORFS platform written at run time and the routed block |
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
- `views/verilog/sky130_gcg_sc.v`, the models with a specify block from
  the tt Liberty file (state-dependent paths for the `when` arcs).
- `views/lef/sky130_gcg_sc.lef`, the cell LEF.
- `reports/hs_compare.md`, each cell beside the sky130_fd_sc_hs cell of
  the same function (area, delay, transition, internal energy, input
  capacitance, leakage at tt); a missed target is a row of
  `tests/unmet.txt`.

`make` rebuilds all of them under `build/` and the tests compare each with
the committed copy; after a change that moves a figure, `make accept`
copies the rebuilt views, the report and the unmet rows into the tree, to
be reviewed and committed.

Build outputs go under `build/`, laid out like the kit's `libs.ref`
(`gds`, `mag`, `lef`, `lib`, `spice`, `cdl`, `verilog`); reports under
`build/signoff/`.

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
- The width in sites follows from the strips (`sites` asks for more).
- Write the hand-written CDL beside it (`cells/<name>.cdl`), the cell's
  function in `characterization/config.tcl`, and `make` signs it off.

Physical cells (tap, fill) use the primitives of `generator/gen.tcl`
directly (`gcg::gen::begin`, `place tap`, `finish`).
