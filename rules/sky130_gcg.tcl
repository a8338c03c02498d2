# sky130_gcg.tcl -- the one rule file of the sky130_gcg_sc template.
#
# Every number of the cell template lives here, once.  Every other file
# (generator, cells, sign-off, characterization, block platform, tests)
# reads it through [gcg::rule key ?key ...?].  Units are microns unless a
# key says otherwise.  Where a number comes from a SKY130 design rule, the
# comment names the rule (periphery rules of the SkyWater PDK manual; the
# same names appear in the kit's Magic tech file and KLayout deck).
#
# Derived numbers are computed from their sources below, never retyped.

namespace eval gcg {
    variable rules [dict create]
}

# ---------------------------------------------------------------------------
# Kit design rules the template is built against.
# ---------------------------------------------------------------------------
#  key                value   kit rule
dict set gcg::rules drc {
    grid              0.005   x.1a,  manufacturing grid
    poly_width        0.150   poly.1a
    poly_space        0.210   poly.2
    poly_diff_space   0.075   poly.4,  poly to unrelated diffusion
    poly_endcap       0.130   poly.8,  poly extension beyond diffusion
    licon_size        0.170   licon.1
    licon_poly_enc    0.050   licon.8, poly enclosure of poly contact
    licon_poly_enc1   0.080   licon.8a, same, on one pair of opposite sides
    licon_diff_enc    0.040   licon.5a, diffusion enclosure of contact
    licon_diff_inset  0.060   the kit's nfet/pfet generator: contact inset into the diffusion
    licon_gate_space  0.060   the kit's nfet/pfet generator: contact to gate
    mos_well_surround 0.310   the kit's pfet generator: its nwell past the diffusion
    licon_tap_enc1    0.120   licon.7, tap enclosure of contact, one direction
    licon_poly_diff   0.190   licon.14, poly contact to diffusion
    li_width          0.170   li.1
    li_space          0.170   li.3
    li_licon_enc1     0.080   li.5, li1 enclosure of licon on one side pair
    li_min_area       0.0561  li.6, li1 minimum area (um2)
    mcon_size         0.170   ct.1
    mcon_space        0.190   ct.2
    m1_width          0.140   m1.1
    m1_space          0.140   m1.2
    m1_mcon_enc       0.030   m1.4
    m1_mcon_enc1      0.060   m1.5, on one pair of opposite sides
    m1_min_area       0.083   m1.6, met1 minimum area (um2)
    diff_width        0.150   difftap.1
    diff_space        0.270   difftap.3
    nwell_width       0.840   nwell.1
    nwell_space       1.270   nwell.2a, nwell spacing and notch
    nwell_pdiff_enc   0.180   difftap.8, nwell enclosure of p+ diffusion
    nwell_ndiff_space 0.340   difftap.9, n+ diffusion to nwell
    nwell_ntap_enc    0.180   difftap.10, nwell enclosure of n+ tap
    nwell_ptap_space  0.130   difftap.11, p+ tap to nwell
    implant_width     0.380   nsd.1/psd.1, nsdm and psdm width
    implant_space     0.380   nsd.2/psd.2, nsdm and psdm spacing
    implant_diff_enc  0.125   nsd.5a/psd.5a, implant enclosure of diffusion
    latchup_reach     15.0    LU.2/LU.3, max diffusion to tap distance
}

# ---------------------------------------------------------------------------
# Routing grid (LEF TRACKS and pitches), in the style of the sky130hs
# platform: li1 and met2/met4 vertical, met1/met3/met5 horizontal.
# ---------------------------------------------------------------------------
#  layer  direction  pitch  offset  width (tech LEF WIDTH of the layer)
dict set gcg::rules tracks {
    li1   {V  0.48  0.24   0.17}
    met1  {H  0.37  0.185  0.14}
    met2  {V  0.48  0.24   0.14}
    met3  {H  0.74  0.37   0.30}
    met4  {V  0.96  0.48   0.30}
    met5  {H  3.33  1.85   1.60}
}

# ---------------------------------------------------------------------------
# Site.  A row is nine met1 pitches high; a site is one li1 pitch wide.
# ---------------------------------------------------------------------------
dict set gcg::rules site name        gcg_site
dict set gcg::rules site met1_pitches 9
dict set gcg::rules site symmetry    Y

# ---------------------------------------------------------------------------
# Template.  Cell origin at the lower-left corner of the boundary; VGND at
# y = 0, VPWR at y = height.  Rows are flipped (MX) every other row, so the
# rails and the wells are shared by the two rows that abut on them.
# ---------------------------------------------------------------------------
dict set gcg::rules template {
    rail_layer      met1
    rail_width      0.48
    rail_li_width   0.17
    nwell_y         1.665
    stdcell_marker  areaid.standardc
    pin_layer       li1
}
# rail_width      the met1 rail, centred on the cell edge (power grid
#                 -followpins stripe width in the block)
# rail_li_width   li1 rail under it, centred on the edge, one mcon per site
#                 at the site centre
# nwell_y         lower edge of the nwell band; the band reaches the VPWR
#                 edge and spans the whole cell width, so neighbours and the
#                 flipped row above continue it without a gap
# stdcell_marker  areaid.standardc (81/4) is written by Magic over the cell
#                 boundary (FIXED_BBOX) of every cell with a standard-cell
#                 transistor (scnfet/scpfet)
# pin_layer       signal pins are li1 shapes that contain at least one
#                 mcon-sized access square centred on an li1 track x and a
#                 met1 track y

# ---------------------------------------------------------------------------
# Cell wiring (generator/route.tcl, generator/cell.tcl).  A cell source
# names devices and nets; the generator puts every gate on a column and
# wires the nets on a grid:
#   columns   gate k of a row sits at x = gate_x0 + k * column_pitch; the
#             source/drain contacts sit half a pitch to each side, where
#             the kit's nfet/pfet generator puts them (licon_gate_space
#             from the gate), so two neighbours share one contact (checked
#             on the generated device, GCG-GEN-071).  gate_x0 puts the
#             first contact's diffusion at the side keep-out
#   grid x    the gate and contact columns and the li1 tracks
#   grid y    the met1 tracks of the row (rows 1..7; rows 0 and 8 lie
#             under the rails), so an li1 node on an li1 track is a pin
#             access point
#   li1       every net; horizontal and vertical
#   met1      only for a net that li1 cannot reach: segments between grid
#             nodes of rows met1_rows, entered by an mcon, never so close to a pin's
#             access point that the router's mcon there would break m1.2;
#             a cell uses it only when the li1-only routing fails for every
#             net order tried
#   costs     path cost of one grid step on each layer and of an mcon
#             (integers; li1 is cheapest, met1 is a last resort), and the
#             extra cost of a node where a gate not yet wired may need its
#             poly contact
#   tries     how many net orders the router tries before it gives up
#   nc_*      the negotiating router (generator/negotiate.tcl, a cell's
#             `route negotiate`): at most nc_rounds rounds; a conflicting
#             use by another net multiplies a step's cost by one plus the
#             present factor, which starts at nc_present and grows by
#             nc_present_mult a round up to nc_present_max; a step in
#             conflict at the end of a round costs nc_history more from then on;
#             with at most nc_repair resources left in conflict, the nets
#             holding them are wired again one by one, each kept off the
#             others (every order of them)
#   pad_offsets  where a gate's poly contact may sit across its column (the
#             pad, licon.8/8a around the contact, still covers the
#             column's poly): neighbours a column pitch apart need offsets
#             apart to keep poly.2 between their pads
#   cut_rows  a cell of parts (generator/cell.tcl, parts): a net that
#             crosses from one part to the next crosses on the column
#             half way between them (clear of both parts' contacts: the
#             parts are three columns apart), each such net on its own
#             row, given in this order (a net that passes over a whole
#             part takes them from the end: a row next to a rail, above
#             the part's poly contacts)
#   pad_dy    for the negotiating router, a gate's poly contact may also
#             sit this far above or below its row (its li1 pad along the
#             column, li.5, still covers the row's node: at most li.5
#             minus half li.1 away): three pads of neighbouring columns
#             then fit in the channel between the n and p diffusions
# ---------------------------------------------------------------------------
dict set gcg::rules wiring {
    gate_x0          0.50
    rows             {1 2 3 4 5 6 7}
    met1_rows        {1 2 3 4 5 6 7}
    cost_li1_h       2
    cost_li1_v       3
    cost_mcon        6
    cost_met1_h      3
    cost_met1_v      4
    cost_gate_room   30
    tries            24
    nc_rounds        300
    nc_present       0.3
    nc_present_mult  1.1
    nc_present_max   10.0
    nc_history       5.0
    nc_repair        8
    pad_offsets      {0 -0.02 0.02 -0.04 0.04 -0.06 0.06}
    pad_dy           {0 -0.04 0.04 -0.08 0.08}
    cut_rows         {4 3 5 2 6 1 7}
}

# ---------------------------------------------------------------------------
# Accessors.
# ---------------------------------------------------------------------------
namespace eval gcg {
    # rule key ?key ...? -- value of one rule; error GCG-RULE-001 if absent.
    proc rule {args} {
        variable rules
        if {[llength $args] == 0} {
            return -code error "GCG-RULE-002 rule: needs a key path"
        }
        if {![dict exists $rules {*}$args]} {
            return -code error "GCG-RULE-001 no rule '[join $args { }]' in rules/sky130_gcg.tcl"
        }
        return [dict get $rules {*}$args]
    }

    # track layer field -- one field (dir pitch offset width) of a routing layer
    proc track {layer field} {
        set row [rule tracks $layer]
        set i [lsearch -exact {dir pitch offset width} $field]
        if {$i < 0} {
            return -code error "GCG-RULE-003 track field '$field' is not one of dir pitch offset width"
        }
        return [lindex $row $i]
    }

    # drc key -- value of a kit design rule from the table (first column)
    proc drc {key} {
        set table [rule drc]
        # the table is "key value comment..." per line
        foreach line [split $table \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {[lindex $line 0] eq $key} { return [lindex $line 1] }
        }
        return -code error "GCG-RULE-001 no kit rule '$key' in rules/sky130_gcg.tcl"
    }
}

# ---------------------------------------------------------------------------
# Derived geometry.
# ---------------------------------------------------------------------------
# ---------------------------------------------------------------------------
dict set gcg::rules site width  [gcg::track li1 pitch]
dict set gcg::rules site height [expr {[dict get $gcg::rules site met1_pitches] \
                                       * [gcg::track met1 pitch]}]

# Implants.  Every cell with a device draws its implants as two bands
# across its whole width (Magic mask hints MASKHINTS_NSDM/PSDM, added to
# what Magic derives around each diffusion):
#   logic cell  nsdm from the VGND edge up to implant_split_n, psdm from
#               implant_split_p up to the VPWR edge
#   tap cell    the other way round (its p+ tap sits in the p-well, its n+
#               tap in the nwell), with a strip implant_space/2 high of the
#               rail's implant at each rail, as the kit's taps have
# The two splits are implant_space apart around the nwell edge, so a band
# of one kind in a cell and the band of the same kind in its neighbour
# (tap beside logic) are implant_space apart, and bands of two kinds touch
# without overlapping.  Beside each other, two cells' bands merge; across a
# rail, both rows have the same implant at the rail.  A diffusion then only
# keeps difftap.3 (half of it) from the side edges of its cell
# (diff_keepout), and the implant enclosure inside its band.  From the
# rails a diffusion keeps diff_rail_keepout: its contact's li1 (li.5 past
# the contact, which the kit's device insets licon_diff_inset into the
# diffusion) keeps li.3 from the li1 rail, and the nwell the kit's pfet
# generator draws around its diffusion stays inside the cell.
# Magic keeps mask hints on its lambda grid (hint_grid, 0.01 um for the
# sky130A tech's magscale 1 2), so the splits are rounded down to it.
dict set gcg::rules template hint_grid 0.01
dict set gcg::rules template implant_split_n \
    [expr {floor(([dict get $gcg::rules template nwell_y] - [gcg::drc implant_space] / 2.0) \
                 / [dict get $gcg::rules template hint_grid] + 1e-9) * [dict get $gcg::rules template hint_grid]}]
dict set gcg::rules template implant_split_p \
    [expr {[dict get $gcg::rules template implant_split_n] + [gcg::drc implant_space]}]
dict set gcg::rules template tap_rail_implant [expr {[gcg::drc implant_space] / 2.0}]
dict set gcg::rules template diff_keepout [expr {[gcg::drc diff_space] / 2.0}]
dict set gcg::rules template diff_rail_keepout \
    [expr {max([dict get $gcg::rules template rail_li_width] / 2.0 + [gcg::drc li_space] \
               + [gcg::drc li_licon_enc1] - [gcg::drc licon_diff_inset], \
               [gcg::drc mos_well_surround])}]
# A tap's n+ diffusion keeps difftap.10 inside the nwell, which ends at the
# side edge of a tap at the end of a row.
dict set gcg::rules template tap_keepout \
    [expr {max([gcg::drc diff_space] / 2.0, [gcg::drc nwell_ntap_enc])}]

# ---------------------------------------------------------------------------
# Tap spacing.  OpenROAD's tapcell takes this distance and staggers the
# taps of neighbouring rows; a narrow core may get one tap per row.  Rows
# are flipped, so each well is shared by two rows, and a diffusion is in
# reach of a tap of its own well in its row or in the abutting row.  The
# latch-up rules (LU.2 n+ diffusion to p-tap, LU.3 p+ diffusion to n-tap)
# allow latchup_reach; block/tapreach.tcl measures the worst distance on the
# placed block and Magic's full DRC checks LU.2/LU.3 on the routed GDS.
# ---------------------------------------------------------------------------
dict set gcg::rules tap distance 14.0

# The column pitch of the wiring table: a gate and one contact beside it,
# each contact licon_gate_space from its gate (the kit's device generator).
dict set gcg::rules wiring column_pitch \
    [expr {[gcg::drc poly_width] + 2 * [gcg::drc licon_gate_space] + [gcg::drc licon_size]}]

# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------
dict set gcg::rules library {
    name       sky130_gcg_sc
    vdd        1.80
    corners    {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
}


# ---------------------------------------------------------------------------
# Kit GDS layers (layer/datatype of the SkyWater layer map) that the
# sign-off and QA scripts read.  drawing, pin and label purposes.
# ---------------------------------------------------------------------------
#  name      drawing   pin      label
dict set gcg::rules gds_layers {
    nwell            {{64 20}   {64 16}  {64 5}}
    diff             {{65 20}   {65 16}  {65 6}}
    tap              {{65 44}   {}       {}}
    poly             {{66 20}   {66 16}  {66 5}}
    licon1           {{66 44}   {}       {}}
    li1              {{67 20}   {67 16}  {67 5}}
    mcon             {{67 44}   {}       {}}
    met1             {{68 20}   {68 16}  {68 5}}
    via              {{68 44}   {}       {}}
    met2             {{69 20}   {69 16}  {69 5}}
    via2             {{69 44}   {}       {}}
    met3             {{70 20}   {70 16}  {70 5}}
    via3             {{70 44}   {}       {}}
    met4             {{71 20}   {71 16}  {71 5}}
    via4             {{71 44}   {}       {}}
    met5             {{72 20}   {72 16}  {72 5}}
    nsdm             {{93 44}   {}       {}}
    psdm             {{94 20}   {}       {}}
    areaid.standardc {{81 4} {}  {}}
    prBoundary       {{235 4} {}       {}
}
}

namespace eval gcg {
    # gdslayer name ?purpose? -- {layer datatype} of a kit layer; purpose is
    # drawing (default), pin or label
    proc gdslayer {name {purpose drawing}} {
        set row [rule gds_layers $name]
        set i [lsearch -exact {drawing pin label} $purpose]
        if {$i < 0} {
            return -code error "GCG-RULE-004 gds layer purpose '$purpose' is not drawing, pin or label"
        }
        set v [lindex $row $i]
        if {$v eq ""} {
            return -code error "GCG-RULE-005 kit layer $name has no $purpose purpose"
        }
        return $v
    }
}

# ---------------------------------------------------------------------------
# XOR against the kit's cells (signoff/klayout/xor.tcl).  Per layer group,
# area(ours XOR kit) / area(ours OR kit), boundaries aligned lower-left in
# R0/MX/MY/R180; a cell is equal to a kit cell (a copy) when its diff/tap
# and poly fractions are both below equal_fraction.
# ---------------------------------------------------------------------------
dict set gcg::rules xor {
    equal_fraction 0.05
}
