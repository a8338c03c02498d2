# qaargs.tcl -- the declared arguments of the QA kit command qa/gcgqa, and
# their checks (plain Tcl with tcllib's cmdline: runs in tclsh and in
# openroad).
#
#   gcg::qaargs::parse ARGV
#       -> dict of the checked arguments (every key of the table below, the
#          site, tracks, tap cell and distance resolved from -platform where
#          not given, tracks parsed into layer -> dict xoff xpitch yoff ypitch)
#   gcg::qaargs::usage -> the usage text
#   gcg::qaargs::tracks FILE -> layer -> {xoff xpitch yoff ypitch} of the
#          make_tracks lines of an OpenROAD tracks file
#   gcg::qaargs::platform DIR -> dict site tracks tap_cell tap_distance
#          from an OpenROAD-flow-scripts platform folder (config.mk
#          PLACE_SITE and TAP_CELL_NAME, make_tracks.tcl, tapcell.tcl's
#          -distance)
#
# Errors (no report is written):
#   GCG-QA-001 usage: unknown option, missing value, a required argument
#              missing, a number that is not one
#   GCG-QA-002 an input file or folder missing or unreadable
#   GCG-QA-008 a tracks file without a make_tracks line, or a malformed one
#   GCG-QA-012 a platform file without the entry asked for
package require cmdline

namespace eval gcg::qaargs {
    # name.arg default help; required ones are checked in parse
    variable options {
        {tech_lef.arg     ""  "technology LEF (layers, vias, sites)"}
        {lef.arg          ""  "cell LEF"}
        {gds.arg          ""  "GDS file(s) of the cells, a Tcl list"}
        {liberty.arg      ""  "Liberty file of the cells (read by OpenSTA)"}
        {platform.arg     ""  "OpenROAD-flow-scripts platform folder: site, tracks, tap cell and distance where not given"}
        {site.arg         ""  "placement site of the rows"}
        {tracks.arg       ""  "OpenROAD make_tracks file"}
        {tap_cell.arg     ""  "tap cell"}
        {tap_distance.arg ""  "tapcell -distance, microns"}
        {cells.arg        ""  "check only these cells (a Tcl list); default every MACRO of the LEF"}
        {first.arg        0   "check only the first N cells of the LEF in name order (0: all; the tap cell is read regardless)"}
        {report.arg       ""  "report file (JSON); the summary is written beside it (.txt)"}
        {well_pins.arg    area "what LEF well pins (VPB/VNB) hold: area (the whole wells) or port (a port shape only)"}
        {threads.arg      1   "OpenROAD threads"}
        {work.arg         ""  "run folder (default REPORT.run)"}
    }
    variable required {tech_lef lef gds liberty report}
}

proc gcg::qaargs::usage {} {
    variable options
    return [cmdline::usage $options "qa/gcgqa -tech_lef F -lef F -gds {F ...} -liberty F\
        (-platform DIR | -site S -tracks F -tap_cell C -tap_distance UM) -report F ?options?"]
}

proc gcg::qaargs::readable {what f} {
    if {$f eq "" || ![file isfile $f] || ![file readable $f]} {
        return -code error "GCG-QA-002 cannot read the $what '$f'"
    }
    return [file normalize $f]
}

proc gcg::qaargs::tracks {file} {
    set f [readable "tracks file" $file]
    set out [dict create]
    set ln 0
    foreach line [split [gcg::readfile $f] \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} n] || [lindex $line 0] ne "make_tracks"} continue
        set layer [lindex $line 1]
        set opts [lrange $line 2 end]
        if {$layer eq "" || [llength $opts] % 2} {
            return -code error "GCG-QA-008 $file line $ln: make_tracks LAYER -x_offset O -x_pitch P -y_offset O -y_pitch P"
        }
        set t [dict create]
        foreach {k v} $opts {
            if {$k ni {-x_offset -x_pitch -y_offset -y_pitch}} {
                return -code error "GCG-QA-008 $file line $ln: unknown make_tracks option '$k'"
            }
            if {![string is double -strict $v] || $v < 0} {
                return -code error "GCG-QA-008 $file line $ln: $k '$v' is not a number"
            }
            dict set t [string range $k 1 end] $v
        }
        foreach k {x_offset x_pitch y_offset y_pitch} {
            if {![dict exists $t $k]} {
                return -code error "GCG-QA-008 $file line $ln: make_tracks $layer has no -$k"
            }
        }
        if {[dict get $t x_pitch] <= 0 || [dict get $t y_pitch] <= 0} {
            return -code error "GCG-QA-008 $file line $ln: make_tracks $layer has a pitch of zero"
        }
        dict set out $layer [dict create xoff [dict get $t x_offset] xpitch [dict get $t x_pitch] \
                                 yoff [dict get $t y_offset] ypitch [dict get $t y_pitch]]
    }
    if {[dict size $out] == 0} {
        return -code error "GCG-QA-008 $file holds no make_tracks line"
    }
    return $out
}

# value of "export NAME = value" (or NAME = / ?=) in a platform config.mk
proc gcg::qaargs::mkvar {file name} {
    foreach line [split [gcg::readfile $file] \n] {
        if {[regexp "^\\s*(?:export\\s+)?$name\\s*\[?:\]?=\\s*(\\S+)" $line -> v]} { return $v }
    }
    return -code error "GCG-QA-012 $file sets no $name"
}

proc gcg::qaargs::platform {dir} {
    if {![file isdirectory $dir]} {
        return -code error "GCG-QA-002 no platform folder '$dir'"
    }
    set cfg [readable "platform config" [file join $dir config.mk]]
    set tap [readable "platform tapcell script" [file join $dir tapcell.tcl]]
    if {![regexp {\-distance\s+([0-9.eE+-]+)} [gcg::readfile $tap] -> dist]} {
        return -code error "GCG-QA-012 $tap has no tapcell -distance"
    }
    return [dict create site [mkvar $cfg PLACE_SITE] tap_cell [mkvar $cfg TAP_CELL_NAME] \
                tracks [readable "platform tracks file" [file join $dir make_tracks.tcl]] \
                tap_distance $dist]
}

# reports ARGV -> the report and summary files argv names (to delete a
# stale report even when the arguments are refused)
proc gcg::qaargs::reports {argv} {
    set i [lsearch -exact $argv -report]
    if {$i < 0 || $i + 1 >= [llength $argv]} { return {} }
    set r [file normalize [lindex $argv $i+1]]
    return [list $r [expr {[file extension $r] eq ".json" ? "[file rootname $r].txt" : "$r.txt"}]]
}

proc gcg::qaargs::parse {argv} {
    variable options
    variable required
    set known [lmap o $options { regsub {\.arg$} [lindex $o 0] "" }]
    for {set i 0} {$i < [llength $argv]} {incr i 2} {
        set k [lindex $argv $i]
        if {![string match -* $k] || [string range $k 1 end] ni $known} {
            return -code error "GCG-QA-001 usage: unknown option '$k'\n[usage]"
        }
        if {$i + 1 >= [llength $argv]} {
            return -code error "GCG-QA-001 usage: $k needs a value\n[usage]"
        }
    }
    if {[catch {cmdline::getoptions argv $options ""} a]} {
        return -code error "GCG-QA-001 usage: [string trim [lindex [split $a \n] 0]]\n[usage]"
    }
    if {[llength $argv]} {
        return -code error "GCG-QA-001 usage: unexpected argument '[lindex $argv 0]'\n[usage]"
    }
    foreach k $required {
        if {[dict get $a $k] eq ""} {
            return -code error "GCG-QA-001 usage: -$k is required\n[usage]"
        }
    }
    dict set a tech_lef [readable "technology LEF" [dict get $a tech_lef]]
    dict set a lef [readable "cell LEF" [dict get $a lef]]
    dict set a liberty [readable "Liberty file" [dict get $a liberty]]
    if {[catch {llength [dict get $a gds]}] || [llength [dict get $a gds]] == 0} {
        return -code error "GCG-QA-001 usage: -gds needs a list of GDS files"
    }
    dict set a gds [lmap f [dict get $a gds] {readable "GDS file" $f}]
    if {[catch {llength [dict get $a cells]}]} {
        return -code error "GCG-QA-001 usage: -cells needs a list of cell names"
    }
    # site, tracks, tap from the platform where not given
    if {[dict get $a platform] ne ""} {
        set p [platform [dict get $a platform]]
        foreach k {site tracks tap_cell tap_distance} {
            if {[dict get $a $k] eq ""} { dict set a $k [dict get $p $k] }
        }
    }
    foreach k {site tracks tap_cell tap_distance} {
        if {[dict get $a $k] eq ""} {
            return -code error "GCG-QA-001 usage: -$k is required without a -platform that gives it\n[usage]"
        }
    }
    set d [dict get $a tap_distance]
    if {![string is double -strict $d] || $d <= 0} {
        return -code error "GCG-QA-001 usage: -tap_distance '$d' is not a positive number of microns"
    }
    if {[dict get $a well_pins] ni {area port}} {
        return -code error "GCG-QA-001 usage: -well_pins is area or port, not '[dict get $a well_pins]'"
    }
    set n [dict get $a first]
    if {![string is integer -strict $n] || $n < 0} {
        return -code error "GCG-QA-001 usage: -first '$n' is not a whole number"
    }
    set t [dict get $a threads]
    if {![string is integer -strict $t] || $t < 1} {
        return -code error "GCG-QA-001 usage: -threads '$t' is not a positive integer"
    }
    dict set a tracks_file [readable "tracks file" [dict get $a tracks]]
    dict set a tracks [tracks [dict get $a tracks_file]]
    set r [file normalize [dict get $a report]]
    if {[file isdirectory $r]} {
        return -code error "GCG-QA-001 usage: -report '$r' is a folder"
    }
    dict set a report $r
    dict set a summary [lindex [reports [list -report $r]] 1]
    if {[dict get $a work] eq ""} { dict set a work "$r.run" }
    dict set a work [file normalize [dict get $a work]]
    return $a
}
