# pinaccess.tcl -- QA kit check (b, second half): OpenROAD's pin access
# (the detailed router's pin access analysis, `pin_access`) on a placed
# database holding every cell in every legal orientation.  Only for
# OpenROAD (odb and drt).
#
#   gcg::pinaccess::check TECH LIB SITE MASTERS TRACKS SIGNAL
#       MASTERS  names of the cells to place
#       TRACKS   layer -> dict xoff xpitch yoff ypitch (microns)
#       SIGNAL   cell -> its signal pins
#       -> dict findings {...} instances N pins N seconds S
#
# The database: two rows of the site, the lower N and the upper flipped
# (MX, FS), sharing a rail as the flow's rows do.  Each cell goes into both
# rows, unflipped and, where its SYMMETRY has Y, flipped (MY/FN in the
# lower row, R180/S in the upper): every orientation a row can give it.
# Cells abut in the order given.  Each signal pin is on a net of its own
# (pin access skips pins without a net), the tracks are made from the
# make_tracks file, and pin_access runs with -min_access_points 1 (one
# access point is what the check asks for; more only cost time).
#
# Findings:
#   GCG-QA-112 OpenROAD's pin access finds no access point for a signal
#              pin of a cell in an orientation
namespace eval gcg::pinaccess {}

proc gcg::pinaccess::check {tech lib site masters tracks signal} {
    set db [ord::get_db]
    set t0 [clock milliseconds]
    set dbu [$tech getDbUnitsPerMicron]
    set chip [odb::dbChip_create $db $tech]
    set block [odb::dbBlock_create $chip gcgqa_pinaccess]
    $block setDefUnits $dbu
    set sw [$site getWidth]
    set sh [$site getHeight]
    set placed {}
    set total 0
    foreach name $masters {
        set m [$lib findMaster $name]
        if {$m eq "NULL" || ![dict exists $signal $name] || [llength [dict get $signal $name]] == 0} continue
        lappend placed $m
        incr total [$m getWidth]
    }
    if {[llength $placed] == 0} {
        return [dict create findings {} instances 0 pins 0 seconds 0]
    }
    # two rows long enough for every cell twice
    set nsites [expr {2 * $total / $sw + 2}]
    odb::dbRow_create $block gcgqa_row0 $site 0 0 R0 HORIZONTAL $nsites $sw
    odb::dbRow_create $block gcgqa_row1 $site 0 $sh MX HORIZONTAL $nsites $sw
    $block setDieArea [odb::new_Rect 0 0 [expr {$nsites * $sw}] [expr {2 * $sh}]]
    set i 0
    set n 0
    set insts {}
    foreach {y orients} [list 0 {R0 MY} $sh {MX R180}] {
        set x 0
        foreach o $orients {
            foreach m $placed {
                if {$o in {MY R180} && ![$m getSymmetryY]} continue
                set inst [odb::dbInst_create $block $m "gcgqa_i[incr i]"]
                $inst setOrient $o
                $inst setLocation $x $y
                $inst setPlacementStatus PLACED
                foreach it [$inst getITerms] {
                    if {[[$it getMTerm] getName] ni [dict get $signal [$m getName]]} continue
                    $it connect [odb::dbNet_create $block "gcgqa_n[incr n]"]
                }
                lappend insts $inst
                incr x [$m getWidth]
            }
        }
    }
    dict for {layer t} $tracks {
        if {[$tech findLayer $layer] eq "NULL"} continue
        make_tracks $layer -x_offset [dict get $t xoff] -x_pitch [dict get $t xpitch] \
            -y_offset [dict get $t yoff] -y_pitch [dict get $t ypitch]
    }
    pin_access -min_access_points 1
    set names {R0 N MY FN MX FS R180 S}
    set out {}
    set pins 0
    foreach inst $insts {
        set m [$inst getMaster]
        foreach it [$inst getITerms] {
            set pin [[$it getMTerm] getName]
            if {$pin ni [dict get $signal [$m getName]]} continue
            incr pins
            if {[llength [$it getPrefAccessPoints]] == 0} {
                set o [dict get $names [$inst getOrient]]
                lappend out [dict create check tracks code GCG-QA-112 cell [$m getName] \
                    rule "OpenROAD pin access (pin_access)" where "pin $pin, orientation $o" \
                    measured 0 limit 1]
            }
        }
    }
    return [dict create findings $out instances [llength $insts] pins $pins \
                seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
