# gcg.tcl -- shared by every gencellguard script (tclsh, Magic, netgen,
# OpenROAD, OpenSTA): repository paths, the rule file, the kit lookup.
#
# Nothing here has a default machine path: the kit is $PDK_ROOT/sky130A and
# the flow is $FLOW_HOME, and a missing one is an error that names it.

namespace eval gcg {
    variable top [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $gcg::top rules sky130_gcg.tcl]

namespace eval gcg {
    # path part ?part ...? -- a path inside the repository
    proc path {args} {
        variable top
        return [file join $top {*}$args]
    }

    # build part ?part ...? -- a path inside the build folder ($GCG_BUILD or
    # build/ at the top of the repository)
    proc build {args} {
        variable top
        if {[info exists ::env(GCG_BUILD)] && $::env(GCG_BUILD) ne ""} {
            set b [file normalize $::env(GCG_BUILD)]
        } else {
            set b [file join $top build]
        }
        return [file join $b {*}$args]
    }

    # kit -- the sky130A folder of the process kit; GCG-KIT-001 (nokit) when
    # PDK_ROOT is unset or holds no sky130A.
    proc kit {} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            return -code error "GCG-KIT-001 nokit: PDK_ROOT is not set; point it at the folder that holds sky130A"
        }
        set k [file join $::env(PDK_ROOT) sky130A]
        if {![file isdirectory [file join $k libs.tech]]} {
            return -code error "GCG-KIT-001 nokit: no sky130A process kit under PDK_ROOT=$::env(PDK_ROOT)"
        }
        return $k
    }

    # kitfile what -- one file of the kit the project uses; checks it exists
    proc kitfile {what} {
        set k [kit]
        switch -exact -- $what {
            magicrc     { set f [file join $k libs.tech magic sky130A.magicrc] }
            netgen      { set f [file join $k libs.tech netgen sky130A_setup.tcl] }
            klayout_drc { set f [file join $k libs.tech klayout drc sky130A_mr.drc] }
            models      { set f [file join $k libs.tech combined sky130.lib.spice] }
            hd_gds      { set f [file join $k libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] }
            default {
                return -code error "GCG-KIT-003 unknown kit file '$what'"
            }
        }
        if {![file exists $f]} {
            return -code error "GCG-KIT-002 nokit: the kit has no $what file ($f)"
        }
        return $f
    }

    # fetmodels PROCESS -- the kit's model library entry PROCESS (tt, ss,
    # ff, ...) for its MOSFETs alone: the entry's parameters and its
    # continuous global and FET model files, read from the kit's
    # combined/sky130.lib.spice at run time and written as includes of the
    # kit's own files to build/models/<process>.spice.  The legacy discrete
    # models, resistors, capacitors, bipolars and diodes that the entry
    # also loads cost ngspice some 3.5 s a run, and no cell of the library
    # has one.  Returns the file; GCG-KIT-004 if the entry is not there.
    proc fetmodels {process} {
        set lib [kitfile models]
        set dir [file dirname $lib]
        set out {}
        set in 0
        set fet 0
        foreach l [split [readfile $lib] \n] {
            set w [string trim $l]
            if {$w eq ".lib $process"} { set in 1; continue }
            if {!$in} continue
            if {$w eq ".endl $process"} { set in 2; break }
            if {[string match ".param *" $w]} { lappend out $w; continue }
            if {[regexp {^\.include\s+(continuous/(parameters_\w+|models_global|models_fet)\.spice)$} $w -> f base]} {
                lappend out ".include \"[file join $dir $f]\""
                if {$base eq "models_fet"} { set fet 1 }
            }
        }
        if {$in != 2 || !$fet} {
            return -code error "GCG-KIT-004 the kit's model library $lib has no entry '$process' with its FET models"
        }
        set f [build models $process.spice]
        set text "* $process MOSFET models of $lib (written by common/gcg.tcl fetmodels)\n[join $out \n]\n"
        if {![file exists $f] || [readfile $f] ne $text} {
            # written whole, then renamed: parallel runs never read half
            set tmp $f.[pid]
            writefile $tmp $text
            file rename -force $tmp $f
        }
        return $f
    }

    # flow -- OpenROAD-flow-scripts' flow folder ($FLOW_HOME)
    proc flow {} {
        if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""
            || ![file isdirectory [file join $::env(FLOW_HOME) platforms]]} {
            return -code error "GCG-KIT-004 noflow: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
        }
        return $::env(FLOW_HOME)
    }

    # flowfile what -- one file of the flow's sky130hs platform
    proc flowfile {what} {
        set p [file join [flow] platforms sky130hs]
        switch -exact -- $what {
            hs_gds  { set f [file join $p gds sky130_fd_sc_hs.gds] }
            hs_lib  { set f [file join $p lib sky130_fd_sc_hs__tt_025C_1v80.lib] }
            hs_tlef { set f [file join $p lef sky130_fd_sc_hs.tlef] }
            hs_lef  { set f [file join $p lef sky130_fd_sc_hs_merged.lef] }
            hd_lyt  { set f [file join [flow] platforms sky130hd sky130hd.lyt] }
            hd_lyp  { set f [file join [flow] platforms sky130hd sky130hd.lyp] }
            default {
                return -code error "GCG-KIT-003 unknown flow file '$what'"
            }
        }
        if {![file exists $f]} {
            return -code error "GCG-KIT-005 noflow: the flow has no $what file ($f)"
        }
        return $f
    }

    # envs code who vars -- dict of the values of required environment
    # variables (the batch scripts' arguments); "code who: VAR is not set"
    proc envs {code who vars} {
        set out [dict create]
        foreach v $vars {
            if {![info exists ::env($v)] || $::env($v) eq ""} {
                return -code error "$code $who: $v is not set"
            }
            dict set out $v $::env($v)
        }
        return $out
    }

    # cells -- the library's cells, from the cell sources in cells/
    proc cells {} {
        set out {}
        foreach f [lsort [glob -nocomplain -directory [path cells] *.tcl]] {
            lappend out [file rootname [file tail $f]]
        }
        return $out
    }

    # readfile path -- whole text of a file; GCG-IO-001 if it cannot be read
    proc readfile {p} {
        if {![file readable $p]} {
            return -code error "GCG-IO-001 cannot read '$p'"
        }
        set fh [open $p r]
        set text [read $fh]
        close $fh
        return $text
    }

    # writefile path text -- write a file, making its folder
    # unmet_rows TEXT MINE ROWS -- TEXT (an unmet file, tests/unmet.txt)
    # with the lines for which the command prefix MINE (called with the
    # line) returns 1 replaced by ROWS, where the first of them stood (at
    # the end when none did); every other line kept as it is
    proc unmet_rows {text mine rows} {
        set nl [expr {[string index $text end] eq "\n"}]
        set lines [split [expr {$nl ? [string range $text 0 end-1] : $text}] \n]
        if {$text eq ""} { set lines {} }
        set out {}
        set at -1
        foreach l $lines {
            if {[{*}$mine $l]} {
                if {$at < 0} { set at [llength $out] }
                continue
            }
            lappend out $l
        }
        if {$at < 0} { set at [llength $out] }
        set out [linsert $out $at {*}$rows]
        return "[join $out \n][expr {$nl || [llength $rows] ? "\n" : ""}]"
    }

    proc writefile {p text} {
        file mkdir [file dirname $p]
        set fh [open $p w]
        puts -nonewline $fh $text
        close $fh
        return $p
    }
}
