# gcgqa.tcl -- the QA kit run inside OpenROAD: every check of a standard-
# cell library, one report.  Started by qa/gcgqa (which declares and checks
# the arguments); see there for the command line.
#
#   gcg::gcgqa::main ARGS     ARGS the dict of gcg::qaargs::parse
#       -> exit code 0 (checked, no finding), 1 (findings), 2 (could not
#          check: a numbered error in WORK/error.txt and on stderr, no report)
#   gcg::gcgqa::run ARGS      -> the result dict (raises the numbered errors)
#
# Readers: the technology and cell LEF are read by OpenROAD's odb
# (qa/odblef.tcl), the Liberty file by OpenSTA (read_liberty).  The GDS is
# read by the kit's own stream reader (qa/strm.tcl, qa/gds.tcl): odb holds
# GDS objects but its Tcl interface has no GDS reader.
#
# The checks (each finding a dict check code cell rule where measured limit):
#   site       (a) width and height on the site grid          qa/grid.tcl
#   tracks     (b) a signal pin access point on a track crossing, and
#                  OpenROAD's pin_access on a placed database  qa/grid.tcl,
#                                                              qa/pinaccess.tcl
#   abutment   (c) nwell and implants across abutting cells and rows
#                                                              qa/abut.tcl
#   tapreach   (d) the farthest diffusion from a tap of its well
#                                                              qa/reach.tcl
#   lef        (e) the LEF against the layout (qa/lefcheck.tcl, its
#                  gcg::qa::check_macros on the macros odb read)
#
# Errors (GCG-QA-0NN; the command line ones are in qa/qaargs.tcl):
#   GCG-QA-003 a LEF odb cannot read, or without a MACRO
#   GCG-QA-004 a GDS file the stream reader cannot read (its message kept)
#   GCG-QA-005 the site is not in the technology LEF
#   GCG-QA-006 a cell of the LEF (or of -cells) has no cell in the GDS
#   GCG-QA-007 the tap cell is not in the LEF
#   GCG-QA-009 the Liberty file cannot be read by OpenSTA
#   GCG-QA-010 the report cannot be written
#   GCG-QA-011 a cell of -cells is not in the LEF
#   GCG-QA-013 a routing layer of the tracks is not in the technology LEF
#   GCG-QA-029 anything else (the check failed inside: its message kept)
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path qa qaargs.tcl]
source [gcg::path qa lefcheck.tcl]
source [gcg::path qa odblef.tcl]
source [gcg::path qa grid.tcl]
source [gcg::path qa pinaccess.tcl]
source [gcg::path qa abut.tcl]
source [gcg::path qa reach.tcl]
source [gcg::path qa qareport.tcl]

namespace eval gcg::gcgqa {
    variable checks {site tracks abutment tapreach lef}
}

# signal pins: LEF USE other than POWER/GROUND; where the Liberty file has
# the cell, only the pins it gives a signal direction (not its pg_pins)
proc gcg::gcgqa::signals {macros libpins} {
    set out [dict create]
    dict for {c m} $macros {
        set pins {}
        dict for {pin p} [dict get $m pins] {
            if {[dict get $p use] in {POWER GROUND}} continue
            if {[dict exists $libpins $c] && $pin ni [dict get $libpins $c]} continue
            lappend pins $pin
        }
        if {[llength $pins]} { dict set out $c $pins }
    }
    return $out
}

# Liberty cells -> their signal pins, read by OpenSTA
proc gcg::gcgqa::liberty {file} {
    if {[catch {read_liberty $file} msg]} {
        return -code error "GCG-QA-009 the Liberty file '$file' cannot be read: $msg"
    }
    set out [dict create]
    foreach c [get_lib_cells -quiet */*] {
        set pins {}
        foreach p [get_lib_pins -quiet -of_objects $c] {
            if {[get_property $p direction] in {input output inout tristate bidirect}} {
                lappend pins [get_name $p]
            }
        }
        dict set out [get_name $c] $pins
    }
    if {[dict size $out] == 0} {
        return -code error "GCG-QA-009 the Liberty file '$file' holds no cell"
    }
    return $out
}

proc gcg::gcgqa::run {a} {
    variable checks
    set t0 [clock milliseconds]
    set times [dict create]
    # --- inputs
    set o [gcg::odblef::read [dict get $a tech_lef] [dict get $a lef]]
    set tech [dict get $o tech]
    set lib [dict get $o lib]
    set dbu [dict get $o dbu]
    set site [gcg::odblef::site [dict get $a site]]
    if {$site eq ""} {
        return -code error "GCG-QA-005 no site '[dict get $a site]' in the technology LEF '[dict get $a tech_lef]'"
    }
    set sitedim [dict create name [dict get $a site] \
        w [expr {[$site getWidth] / double($dbu)}] h [expr {[$site getHeight] / double($dbu)}]]
    set all [gcg::odblef::macros $lib $dbu]
    set cells [dict get $a cells]
    if {[llength $cells] == 0} {
        set cells [lsort [dict keys $all]]
        if {[dict get $a first] > 0} { set cells [lrange $cells 0 [dict get $a first]-1] }
    }
    foreach c $cells {
        if {![dict exists $all $c]} {
            return -code error "GCG-QA-011 the cell '$c' of -cells is not in the LEF '[dict get $a lef]'"
        }
    }
    set tap [dict get $a tap_cell]
    if {![dict exists $all $tap]} {
        return -code error "GCG-QA-007 the tap cell '$tap' is not in the LEF '[dict get $a lef]'"
    }
    set macros [dict filter $all script {c m} { expr {$c in $cells} }]
    set widths [dict create]
    dict for {layer t} [dict get $a tracks] {
        set l [$tech findLayer $layer]
        if {$l eq "NULL" || $l eq ""} {
            return -code error "GCG-QA-013 the tracks file names '$layer', not a layer of '[dict get $a tech_lef]'"
        }
        dict set widths $layer [expr {[$l getWidth] / double($dbu)}]
    }
    set libpins [liberty [dict get $a liberty]]
    if {[catch {gcg::qa::read_gds [dict get $a gds]} gds]} {
        return -code error "GCG-QA-004 the GDS cannot be read: $gds"
    }
    set gcg::qa::eps [gcg::qa::tolerance [dict get $gds dbu]]
    foreach c [concat $cells [list $tap]] {
        if {![dict exists $gds cells $c]} {
            return -code error "GCG-QA-006 the cell '$c' of the LEF is not in the GDS ([join [dict get $a gds] {, }])"
        }
    }
    # boundaries (the LEF check's: prBoundary, the stdcell marker, the rails)
    set bounds [dict create]
    foreach c [concat $cells [list $tap]] {
        set b [dict get [gcg::qa::boundary $gds $c] rect]
        if {$b eq ""} {
            # no boundary drawn: the LEF SIZE at the origin (check e says so)
            lassign [dict get $all $c size] w h
            set b [list 0.0 0.0 $w $h]
        }
        dict set bounds $c $b
    }
    set signal [signals $macros $libpins]
    dict set times read [expr {([clock milliseconds] - $t0) / 1000.0}]

    # --- the checks
    set found [dict create]
    set info [dict create]
    set t [clock milliseconds]
    dict set found site [gcg::grid::site $macros $sitedim $dbu]
    dict set times site [expr {([clock milliseconds] - $t) / 1000.0}]

    set t [clock milliseconds]
    set f [gcg::grid::tracks $macros [dict get $a tracks] $widths $sitedim $dbu $signal]
    set pa [gcg::pinaccess::check $tech $lib $site $cells [dict get $a tracks] $signal]
    dict set found tracks [concat $f [dict get $pa findings]]
    dict set info tracks [dict create signal_pins [llength [concat {*}[dict values $signal]]] \
        pin_access_instances [dict get $pa instances] pin_access_pins [dict get $pa pins] \
        pin_access_runs [dict get $pa runs] pin_access_seconds [dict get $pa seconds]]
    dict set times tracks [expr {([clock milliseconds] - $t) / 1000.0}]

    # the rows: cells of CLASS CORE (taps, fill and logic)
    set rowcells [lmap c $cells { if {[lindex [dict get $all $c class] 0] ne "CORE"} continue; set c }]
    set t [clock milliseconds]
    set ab [gcg::abut::check $gds $rowcells $bounds [dict get $sitedim h]]
    dict set found abutment [dict get $ab findings]
    dict set info abutment [dict create profile_pairs [dict get $ab pairs] cells [llength $rowcells]]
    dict set times abutment [expr {([clock milliseconds] - $t) / 1000.0}]

    set t [clock milliseconds]
    set rr [gcg::reach::check $gds $rowcells $bounds $tap [dict get $a tap_distance] [gcg::drc latchup_reach]]
    dict set found tapreach [dict get $rr findings]
    dict set info tapreach [dict create tap_cell $tap tap_distance [dict get $a tap_distance] \
        reach [gcg::drc latchup_reach] err [dict get $rr err] worst [dict get $rr worst] \
        cells [dict map {c r} [dict get $rr cells] { format %.3f [dict get $r dist] }]]
    dict set times tapreach [expr {([clock milliseconds] - $t) / 1000.0}]

    set t [clock milliseconds]
    set lc [gcg::qa::check_macros $macros $gds [dict get $a well_pins]]
    # the LEF check's detail is its place; measured: the area left out (an
    # um2 figure of the detail) or what is missing
    dict set found lef [lmap f [dict get $lc findings] {
        lassign $f code cell kind detail
        if {![regexp {([0-9.]+ um2)} $detail -> measured]} {
            set measured [dict get {missing "no cell" size "SIZE differs" pin "off drawn metal"
                label "no label" net "on another net" well "well differs" cover "uncovered"
                obs "off drawn metal"} $kind]
        }
        dict create check lef code $code cell $cell rule "LEF against layout: $kind" \
            where $detail measured $measured limit [format "%g um" [dict get $lc tolerance]]
    }]
    dict set info lef [dict create notes [llength [dict get $lc notes]] unchecked [dict get $lc unchecked]]
    dict set times lef [expr {([clock milliseconds] - $t) / 1000.0}]
    dict set times total [expr {([clock milliseconds] - $t0) / 1000.0}]

    return [dict create args $a site $sitedim cells [llength $cells] found $found info $info \
                times $times liberty_cells [llength [dict keys $libpins]]]
}

proc gcg::gcgqa::main {a} {
    set err [file join [dict get $a work] error.txt]
    file delete -force $err
    if {[catch {
        set r [run $a]
        gcg::qareport::write $r [dict get $a report] [dict get $a summary]
    } msg]} {
        if {![regexp {^GCG-[A-Z]+-[0-9]+ } $msg]} {
            set msg "GCG-QA-029 the QA kit could not check: $msg\n$::errorInfo"
        }
        catch {file delete -force [dict get $a report] [dict get $a summary]}
        catch {gcg::writefile $err "$msg\n"}
        puts stderr $msg
        return 2
    }
    return [expr {[gcg::qareport::count $r] ? 1 : 0}]
}
