# pinaccess.tcl -- QA kit check (b, second half): OpenROAD's pin access
# (the detailed router's pin access analysis, `pin_access`) on a placed
# database holding every cell in every legal orientation.  Only for
# OpenROAD (odb and drt).
#
#   gcg::pinaccess::check TECH LIB SITE MASTERS TRACKS SIGNAL ?BATCH?
#       MASTERS  names of the cells to place (BATCH of them a database)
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
# The cells go in batches (a database each), so that a cell for which
# pin_access finds no valid access pattern (DRT-0087, which stops the run
# with DRT-0085) costs a rerun of its batch only, without it.
#
# Findings:
#   GCG-QA-112 OpenROAD's pin access finds no access point for a signal
#              pin of a cell in an orientation
#   GCG-QA-114 OpenROAD's pin access finds no valid access pattern for a
#              cell (DRT-0087), or stops on the cell (an error naming it,
#              as DRT-0320 for a pin shape off the manufacturing grid)
# Errors: GCG-QA-015 pin_access stopped for another reason
namespace eval gcg::pinaccess {}

# block TECH SITE WIDTH TRACKS -> a new block with two rows WIDTH (dbu)
# long and the tracks (made once: pin access keeps its access points in
# the block's objects, so the block stays and only its instances change)
proc gcg::pinaccess::block {tech site width tracks} {
    set db [ord::get_db]
    set chip [odb::dbChip_create $db $tech]
    set block [odb::dbBlock_create $chip gcgqa_pinaccess]
    $block setDefUnits [$tech getDbUnitsPerMicron]
    set sw [$site getWidth]
    set sh [$site getHeight]
    set nsites [expr {$width / $sw + 2}]
    odb::dbRow_create $block gcgqa_row0 $site 0 0 R0 HORIZONTAL $nsites $sw
    odb::dbRow_create $block gcgqa_row1 $site 0 $sh MX HORIZONTAL $nsites $sw
    $block setDieArea [odb::new_Rect 0 0 [expr {$nsites * $sw}] [expr {2 * $sh}]]
    dict for {layer t} $tracks {
        if {[$tech findLayer $layer] eq "NULL"} continue
        make_tracks $layer -x_offset [dict get $t xoff] -x_pitch [dict get $t xpitch] \
            -y_offset [dict get $t yoff] -y_pitch [dict get $t ypitch]
    }
    return $block
}

# place BLOCK SITE MASTERS SIGNAL -> the instances of MASTERS (dbMaster) in
# both rows, in every orientation (the block's earlier instances and nets
# removed first)
proc gcg::pinaccess::place {block site masters signal {gap 0}} {
    foreach inst [$block getInsts] { odb::dbInst_destroy $inst }
    foreach net [$block getNets] { odb::dbNet_destroy $net }
    set sh [$site getHeight]
    set i 0
    set n 0
    set insts {}
    foreach {y orients} [list 0 {R0 MY} $sh {MX R180}] {
        set x 0
        foreach o $orients {
            foreach m $masters {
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
                incr x [expr {[$m getWidth] + $gap * [$site getWidth]}]
            }
        }
    }
    return $insts
}

proc gcg::pinaccess::check {tech lib site names tracks signal {batch 60} {gap 0}} {
    set t0 [clock milliseconds]
    set masters {}
    foreach name $names {
        set m [$lib findMaster $name]
        if {$m eq "NULL" || ![dict exists $signal $name] || [llength [dict get $signal $name]] == 0} continue
        lappend masters $m
    }
    set orientname {R0 N MY FN MX FS R180 S}
    # rows for the widest batch, each cell twice a row
    set width 0
    for {set b 0} {$b < [llength $masters]} {incr b $batch} {
        set w 0
        foreach m [lrange $masters $b [expr {$b + $batch - 1}]] { incr w [expr {2 * ([$m getWidth] + $gap * [$site getWidth])}] }
        set width [expr {max($width, $w)}]
    }
    if {[llength $masters]} {
        set block [block $tech $site $width $tracks]
    }
    set out {}
    set pins 0
    set ninsts 0
    set runs 0
    # in batches: a cell for which pin_access finds no valid access
    # pattern stops the whole run (DRT-0085); its batch is run again
    # without it (a finding), so the cost of a rerun stays a batch
    for {set b 0} {$b < [llength $masters]} {incr b $batch} {
        set todo [lrange $masters $b [expr {$b + $batch - 1}]]
        while {[llength $todo]} {
            set insts [place $block $site $todo $signal $gap]
            incr runs
            utl::redirectStringBegin
            set failed [catch {pin_access -min_access_points 1} msg]
            set log [utl::redirectStringEnd]
            if {!$failed} break
            # the cells the run names: without a valid access pattern
            # (DRT-0087), or in the error that stopped it (an off-grid pin
            # shape, DRT-0320, ...)
            set errs [lsearch -all -inline -regexp [split $log \n] {\[ERROR }]
            set bad [dict create]
            foreach {- m} [regexp -all -inline {DRT-0087\] No valid pattern for unique instance \S+, master is (\S+)\.} $log] {
                dict set bad $m "no valid access pattern for the cell (DRT-0087; its batch stopped and was run again without it)"
            }
            foreach m $todo {
                set name [$m getName]
                foreach e $errs {
                    if {[string first $name $e] >= 0 && ![dict exists $bad $name]} {
                        dict set bad $name "pin_access stopped on the cell: [string trim $e] (its batch was run again without it)"
                    }
                }
            }
            if {[dict size $bad] == 0} {
                return -code error "GCG-QA-015 OpenROAD's pin_access stopped: $msg [join $errs {; }]"
            }
            dict for {m why} $bad {
                lappend out [dict create check tracks code GCG-QA-114 cell $m \
                    rule "OpenROAD pin access (pin_access)" where $why measured 0 limit 1]
            }
            set bad [dict keys $bad]
            set todo [lmap m $todo { if {[$m getName] in $bad} continue; set m }]
        }
        if {[llength $todo] == 0} continue
        incr ninsts [llength $insts]
        foreach inst $insts {
            set m [$inst getMaster]
            foreach it [$inst getITerms] {
                set pin [[$it getMTerm] getName]
                if {$pin ni [dict get $signal [$m getName]]} continue
                incr pins
                if {[llength [$it getPrefAccessPoints]] == 0} {
                    lappend out [dict create check tracks code GCG-QA-112 cell [$m getName] \
                        rule "OpenROAD pin access (pin_access)" \
                        where "pin $pin, orientation [dict get $orientname [$inst getOrient]]" \
                        measured 0 limit 1]
                }
            }
        }
    }
    return [dict create findings $out instances $ninsts pins $pins runs $runs \
                seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
