# gencellguard — sky130_gcg_sc

A SKY130 standard-cell library generated in Magic from Tcl, and the Tcl
checks that sign it off. This first step is a "spine": one inverter
(`sky130_gcg_sc__inv_1`), a tap (`__tapvpwrvgnd_1`) and a filler (`__fill_1`)
taken through every sign-off step and a routed OpenROAD block. Each step
fails the build when it finds a problem.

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
| `cells/` | one short Tcl source per cell, and its hand-written CDL |
| `characterization/` | ngspice benches, Liberty and Verilog writers, Liberty check, extracted simulation, STA |
| `signoff/` | Magic views, layouts for abutment, Magic DRC, netgen LVS, verdicts; `signoff/klayout/` the kit's KLayout deck and the XOR against kit cells |
| `qa/` | the QA kit: GDS and LEF readers, LEF against layout |
| `block/` | the ORFS platform written at run time and the routed block |
| `views/` | committed small views: LEF, Liberty, Verilog |
| `tests/` | tcltest files, `cases/` (inputs we write), `fixtures/` (taken from elsewhere), `golden/`, `unmet.txt` |

Build outputs go under `build/`, laid out like the kit's `libs.ref`
(`gds`, `mag`, `lef`, `lib`, `spice`, `cdl`, `verilog`); reports under
`build/signoff/`.

## Template

The site `gcg_site` is 0.48 × 3.33 µm (one li1 pitch by nine met1 pitches).
VGND runs along y = 0 and VPWR along the top edge, as a 0.48 µm met1 rail
over an li1 rail. The nwell band covers the upper half and the full width of
the cell. Magic draws the implants around each diffusion, so every diffusion
stays `implant_space/2 + implant_enclosure` (0.315 µm) clear of every cell
edge. That way implants of abutting cells are either merged or at least
0.38 µm apart, whether the rows are flipped or not. Taps are two sites wide
for the same reason. Signal pins are li1 shapes, each holding an mcon-sized
access point on an li1 track and a met1 track.
