# faults.tcl -- the planted faults of the QA kit (tests/qa.test), each with
# the case just inside its limit that must pass.  Each is an edit of our
# built library (build/lef, build/gds), made by the test; the numbers are
# here.  Sourced by tests/qa.test: sets the dict qafaults.
#
#   width   (a) the cell's LEF SIZE off the site grid by one manufacturing
#           grid step (past), and on the grid one site wider (inside; the
#           LEF check then flags SIZE against the boundary, not (a))
#   notch   (c) the cell's nwell cut back from its right edge over the
#           lower `height` of the band, `past`/`inside` deep: beside a
#           neighbour whose nwell reaches `ext` past its edge the notch is
#           depth - ext wide (1.265 and 1.275 against nwell.2a 1.27)
#   pin     (e) an li1 square (the layer width) added to a pin on a track
#           crossing where the cell has no li1 (past), and the same pin's
#           first rectangle widened by one manufacturing grid step (0.005:
#           a finer step is refused by OpenROAD) off its li1 (past) or
#           left as drawn (inside: the library)
#   obs     (e) the cell's OBS block removed (past; inside: the library)
#   tap     (d) the tap distance at which the farthest diffusion of the
#           library is `past` and `inside` (microns; the limit is the rule
#           file's latchup_reach, 15.0)
set qafaults [dict create \
    width [dict create cell inv_1 past 1.445 inside 1.920] \
    notch [dict create cell fill_8 height 0.5 past 1.31 inside 1.32 ext 0.045] \
    pin   [dict create cell inv_1 pin A grow 0.005] \
    obs   [dict create cell nand2_1] \
    tap   [dict create past 15.1 inside 14.9]]
