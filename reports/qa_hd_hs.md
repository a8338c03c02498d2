# The QA kit on sky130_fd_sc_hd and the sky130hs cells (issue 9)

`make qa_full` (`qa/qafull.tcl`) runs `qa/gcgqa` on two whole libraries
that are not ours, with 2 OpenROAD threads on 2 cores:

- **sky130_fd_sc_hd** from the kit: `techlef/sky130_fd_sc_hd__nom.tlef`,
  `lef/sky130_fd_sc_hd.lef`, `gds/sky130_fd_sc_hd.gds`, the tt Liberty
  file; site `unithd`, tracks, tap cell `sky130_fd_sc_hd__tapvpwrvgnd_1` and
  tap distance 14 µm from the flow's `platforms/sky130hd`.
- **sky130_fd_sc_hs** from the flow's `platforms/sky130hs`: its tech LEF,
  `sky130_fd_sc_hs_merged.lef`, its GDS and tt Liberty file, site `unit`,
  its tracks, `sky130_fd_sc_hs__tapvpwrvgnd_1`, 14 µm.

Both with `-well_pins port`: their VPB/VNB are port shapes, not the whole
wells (our library's rule, `-well_pins area`, is kept for `make qa`).
These findings are reported, not required to be zero. Our own library
(`make qa`, in CI) has none.

## Counts per check

| check | sky130_fd_sc_hd (437 cells) | sky130_fd_sc_hs (390 cells) |
| --- | --- | --- |
| (a) site grid | 0 | 0 |
| (b) pins on tracks, OpenROAD pin access | 163 (162 GCG-QA-111 on 97 cells, 1 GCG-QA-114) | 0 |
| (c) nwell and implants on abutment | 0 (13 235 profile pairs) | 0 (222 297 profile pairs) |
| (d) tap reach (LU.2/LU.3, 15 µm) | 0 (farthest 8.530 µm, lpflow_lsbuf_lh_isowell_4; 7.002 µm for the ordinary cells) | 0 (farthest 7.069 µm, mux2_4) |
| (e) LEF against layout | 7 (4 GCG-LEF-120, 3 GCG-LEF-105, on the two probe cells) | 3288 (790 104, 768 105, 770 106, 390 112, 199 120, 371 121) |

The 20-cell hd sample CI runs (`tests/qa.test` qa-4.1) gives 5 of these
(GCG-QA-111 on dfxtp_1, inv_1 twice, mux2_1, o21ai_1), compared with
`tests/golden/qa/hd_sample.tsv`.

## What the findings mean

**hd, GCG-QA-111, 162 pins of 97 cells: the library, by design.** Example:
`sky130_fd_sc_hd__inv_1` pin A, li1 0.32..0.65 in x: an mcon-sized square
(0.17 µm) on an li1 track would need a track at 0.405..0.565; hd's li1
tracks are at 0.23 + k·0.46. No square fits on a crossing in any
orientation. hd's pins are drawn for the router's off-track access: the
same pins all pass OpenROAD's `pin_access` (no GCG-QA-112), which finds
half-track and shape-centre access points. The check is right to the
letter of "an access point on a track crossing"; for hd it flags cells
that rely on off-track access. (hs: no such pin.)

**hd, GCG-QA-114, probec_p_8: the library (a probe cell).** OpenROAD finds
no valid access pattern for its met2..met5 pin X (DRT-0087), which stops
the whole `pin_access` run (DRT-0085); the kit runs that cell's batch again
without it and reports it. Its pin X, and probe_p_8's, also hold no
crossing on their met2..met5 shapes (the two GCG-QA-111 not on li1).

**hd, GCG-LEF-105/120, probe_p_8 and probec_p_8: the library.** Their met5
drawn in no pin and no OBS (120: e.g. 0.16 µm² at 1.060 0.560 1.160 2.160),
and probec's pins labelled elsewhere (X on met3 outside the cell, VGND/VPWR
labelled on li1/met1 under met5 pins: 105). Probe cells are test
structures; their LEF does not describe their upper metal.

**hs, GCG-LEF-104/105/106 on VPB and VNB (386 cells): the library (the
flow's merged LEF).** `sky130_fd_sc_hs_merged.lef` gives VNB and VPB a
0.25 µm met1 square in the cell's lower and upper left corner
(`0.000 0.000 0.250 0.250`, `0.000 3.080 0.250 3.330`) instead of their
wells. The GDS has no such shape: the square sticks 0.005 µm out of the
met1 rail (0.245 µm from the edge; 104), carries no VNB/VPB label (105) and lies on the rail
labelled VGND/VPWR (106, a short in the LEF's terms).

**hs, GCG-LEF-112 (390 cells): the library.** With the well pins moved to
met1 no POWER pin holds nwell although every cell draws nwell; the tap
cell has no VPB/VNB pin at all.

**hs, GCG-LEF-120/121 (and 20 more 104) on 15 cells: the library.** In
decap_4/8 and the reset flip-flops (dfrbp_1/2, dfrtn_1, dfrtp_1/2/4,
dfxbp_2, sdfrbp_1/2, sdfrtn_1, sdfrtp_1/2/4) the LEF and the GDS are
different drawings: decap_4's OBS li1 `0.240 0.085 0.855 0.715` lies
partly off drawn li1 (121) while its drawn li1 `0.170 0.805 0.740 1.585`
is in no OBS (120); in the flip-flops some CLK, SCE, SCD, D pin shapes are
off the drawn metal too (104).

**(a), (c), (d): no finding on either library.** Every width is a whole
number of sites and every height of rows; the wells and implants of
every pair of edge profiles (flipped and unflipped, both rails) merge or
keep nwell.2a/nsd.2/psd.2; with the taps 14 µm apart as tapcell places
them, no diffusion is farther than 8.53 µm from a tap of its well (the
reach, 15 µm, would be met up to a tap distance near 30 µm for hd's
ordinary cells, whose farthest point is 7.002 µm at 14 µm).

## Findings the kit got wrong, and fixed (issue 9)

Each was found on these libraries, traced, and fixed in the check (not
loosened: each fix has a test that still fails on the fault):

| what the kit reported | why it was wrong | fix |
| --- | --- | --- |
| hd: GCG-LEF-113/114 on every cell | hd's VNB is a port square, not the p-well; the "well pins hold the wells" rule is our template's | `-well_pins port` (110/113/114 apply to `area` only; 104, 111, 112 still apply) |
| hd: 54 GCG-LEF-105 (fa_1 A, dfrtp_1 RESET_B, dlclkp CLK, ...) | hd labels met1 pins on the li1 they connect to | a label on the metal below counts when its shapes touch a cut under the pin (`gcg::qa::label_below`) |
| hd: 8565 GCG-QA-122 with the isowell cells | a double-height cell has VGND at its top edge; the kit paired it with VPWR strips | rail strips grouped by the rail they lie on (`qa/abut.tcl`) |
| hs: 1344 GCG-QA-123 with mux2_4 | its nwell dip and a neighbour's nwell joined through mux2_4's band: not a corner of the merged shapes | corners measured only where both are corners of the merged shapes (qa-5.3) |
| hd: OpenROAD stopped (DRT-0085), no result | one cell without a valid access pattern stops `pin_access` | cells in batches; a stopped batch runs again without the named cell, which is a finding |
| ours: GCG-QA-111 on 9 input pins | our platform's li1 y tracks were at the li1 pitch, not on the met1 tracks the template puts pins on (hs's platform has them there) | `block/platform.tcl` make_tracks: the pin layer crosses the met1 tracks |

## Cost (2 OpenROAD threads on 2 cores)

| library | cells | wall s | pins on tracks + pin access s | abutment s | tap reach s | LEF s |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd | 50 | 21.0 | 18.4 | 0.0 | 1.0 | 0.4 |
| sky130_fd_sc_hd | 100 | 61.2 | 56.3 | 0.2 | 2.6 | 0.9 |
| sky130_fd_sc_hd | 200 | 102.1 | 93.7 | 0.4 | 4.7 | 1.8 |
| sky130_fd_sc_hd | 437 (all) | 277.5 | 257.9 | 1.5 | 12.5 | 4.3 |
| sky130_fd_sc_hs | 390 (all) | 291.0 | 223.1 | 41.1 | 18.6 | 5.7 |

The whole of hd took 277.5 s in this run and 324.3 s in a run just after
(613 s of CPU, pin access 300 s of it): the 5-minute target is at the edge
and not met reliably, so it stands as a row of `tests/unmet.txt`. Nearly
all of the time is OpenROAD's `pin_access` (every cell in four
orientations, 1668 instances, 7052 pins); it grows about linearly with
the pins placed, faster than the cell count because the later cells of hd
in name order (flip-flops, muxes) have more pins (50 cells 21 s, 100
61 s, 200 102 s, 437 278 s). The kit's own checks take about 20 s for hd.
The abutment check compares edge profiles layer by layer, so its cost
follows the distinct profiles, not the cells squared: hd's uniform
implant bands give 13 235 pairs (1.5 s), hs's implants drawn around each
diffusion 222 297 (41 s). Earlier runs in this session, before the
abutment check worked layer by layer and on a busier machine, took
372-458 s for hd.

## Limits stated by the checks

- (b) the track check looks for a square of the layer's width on a
  crossing of the layer's x and y tracks (make_tracks), in every site
  position modulo the pitches and every orientation the SYMMETRY allows.
- (c) rows: a rail strip that is not uniform across its cell is checked
  against itself flipped over it, against every uniform band set, and
  against every other such strip aligned left and aligned right, not at
  every offset. Width is measured across the common edge; gaps, notches
  and corners wherever two cells bound them; a cell's own widths and
  spaces are the DRC's.
- (d) an inner row of tapcell's checkerboard (the first and last rows have
  taps twice as dense); a cell anywhere between two taps (not only on
  sites); a double-height cell measured against the taps of its bottom
  row; heights sampled every 0.02 µm (measured + 0.01 µm must stay under
  the reach).
