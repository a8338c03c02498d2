# sky130_gcg_sc__inv_1 -- inverter, Y = !A.  Three sites.
#
#   MN, MP  one gate on li1 track 1; diffusions at the template keep-out
#           from the VGND and VPWR edges
#   A       li1 bar between the two devices over the poly contact
#   Y       li1 bar joining the right-hand (drain) contacts
gcg::gen::begin sky130_gcg_sc__inv_1 {sites 3}
set x  [gcg::gen::track_x 1]
set mn [gcg::gen::place mos [list name MN type n w 0.65 x $x edge bottom]]
set mp [gcg::gen::place mos [list name MP type p w 1.00 x $x edge top]]
set sp [gcg::drc li_space]
set e1 [gcg::drc li_licon_enc1]
set h  [gcg::rule site height]

lassign [dict get $mn gate]  ngx1 ngy1 ngx2 ngy2
lassign [dict get $mp gate]  pgx1 pgy1 pgx2 pgy2
lassign [dict get $mn left]  nsx1 nsy1 nsx2 nsy2
lassign [dict get $mp left]  psx1 psy1 psx2 psy2
lassign [dict get $mn right] ndx1 ndy1 ndx2 ndy2
lassign [dict get $mp right] pdx1 pdy1 pdx2 pdy2

# gate: one poly column from nfet to pfet, a poly contact to its left
gcg::gen::place wire [list layer poly rects [list [list $ngx1 $ngy2 $ngx2 $pgy1]]]
set yc [expr {([gcg::gen::track_y 3] + [gcg::gen::track_y 4]) / 2.0}]
set pc [gcg::gen::place polycon [list x [expr {[gcg::gen::track_x 0] + 0.02}] y $yc long y]]
lassign [dict get $pc pad] px1 py1 px2 py2
gcg::gen::place wire [list layer poly rects [list [list $px1 $py1 $ngx2 $py2]]]

# sources to the rails, drains joined into Y
set nli_top [expr {$nsy2 + $e1}]
set pli_bot [expr {$psy1 - $e1}]
gcg::gen::place wire [list layer li1 rects [list \
    [list $nsx1 0 $nsx2 $nli_top] \
    [list $psx1 $pli_bot $psx2 $h]]]
set y_rect [list $ndx1 [expr {$ndy1 - $e1}] [expr {[gcg::gen::track_x 2] + [gcg::drc mcon_size] / 2.0}] [expr {$pdy2 + $e1}]]
gcg::gen::place wire [list layer li1 rects [list $y_rect]]
gcg::gen::place pin [list name Y rect $y_rect dir output]

# A: li1 over the poly contact, li.3 clear of the device contacts and Y
set a_rect [list [expr {[gcg::gen::track_x 0] - [gcg::drc mcon_size] / 2.0}] \
                 [expr {$nli_top + $sp}] [expr {$ndx1 - $sp}] [expr {$pli_bot - $sp}]]
gcg::gen::place wire [list layer li1 rects [list $a_rect]]
gcg::gen::place pin [list name A rect $a_rect dir input]
gcg::gen::finish
