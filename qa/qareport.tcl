# qareport.tcl -- the QA kit's report: JSON (tcllib json::write) and a
# short summary text.
#
#   gcg::qareport::write RESULT JSONFILE SUMMARYFILE
#       both files written whole (through a temporary file) or not at all
#       (GCG-QA-010)
#   gcg::qareport::count RESULT -> the number of findings
#   gcg::qareport::findings RESULT -> the findings in check order, each a
#       dict id check code cell rule where measured limit
#   gcg::qareport::summary RESULT -> the summary text
#
# JSON: {tool, inputs{...}, site{name width height}, cells, liberty_cells,
# checks{NAME{findings, seconds, ...what the check counted}}, findings[{id
# check code cell rule where measured limit}], seconds, result pass|fail}
package require json::write

namespace eval gcg::qareport {
    variable titles {
        site     "(a) width and height on the site grid"
        tracks   "(b) signal pins on track crossings, OpenROAD pin access"
        abutment "(c) nwell and implants on abutment (cells side by side, rows sharing a rail)"
        tapreach "(d) farthest diffusion from a tap of its well (LU.2/LU.3)"
        lef      "(e) LEF against layout"
    }
}

proc gcg::qareport::findings {r} {
    set out {}
    set i 0
    foreach c [dict keys $gcg::qareport::titles] {
        foreach f [dict get $r found $c] {
            dict set f id [format F%04d [incr i]]
            lappend out $f
        }
    }
    return $out
}

proc gcg::qareport::count {r} {
    set n 0
    dict for {c fs} [dict get $r found] { incr n [llength $fs] }
    return $n
}

proc gcg::qareport::str {v} { return [json::write string $v] }

# a Tcl value as JSON: a number stays one, anything else is a string
proc gcg::qareport::val {v} {
    if {[string is double -strict $v]} { return $v }
    return [str $v]
}

proc gcg::qareport::json {r} {
    variable titles
    set a [dict get $r args]
    set inputs [json::write object \
        tech_lef [str [dict get $a tech_lef]] lef [str [dict get $a lef]] \
        gds [json::write array {*}[lmap g [dict get $a gds] {str $g}]] \
        liberty [str [dict get $a liberty]] site [str [dict get $a site]] \
        tracks [str [dict get $a tracks_file]] tap_cell [str [dict get $a tap_cell]] \
        tap_distance [val [dict get $a tap_distance]] well_pins [str [dict get $a well_pins]] \
        cells [json::write array {*}[lmap c [dict get $a cells] {str $c}]]]
    set s [dict get $r site]
    set checks {}
    dict for {c title} $titles {
        set kv [list title [str $title] findings [llength [dict get $r found $c]] \
                    seconds [dict get $r times $c]]
        if {[dict exists $r info $c]} {
            dict for {k v} [dict get $r info $c] {
                if {$k eq "cells" && $c eq "tapreach"} {
                    set obj {}
                    dict for {cell d} $v { lappend obj $cell [val $d] }
                    lappend kv farthest_diffusion [json::write object {*}$obj]
                } elseif {$k in {worst unchecked}} {
                    lappend kv $k [json::write array {*}[lmap x $v {str $x}]]
                } else {
                    lappend kv $k [val $v]
                }
            }
        }
        lappend checks $c [json::write object {*}$kv]
    }
    set fs [lmap f [findings $r] {
        json::write object id [str [dict get $f id]] check [str [dict get $f check]] \
            code [str [dict get $f code]] cell [str [dict get $f cell]] rule [str [dict get $f rule]] \
            where [str [dict get $f where]] measured [str [dict get $f measured]] limit [str [dict get $f limit]]
    }]
    set n [count $r]
    return "[json::write object tool [str gcgqa] inputs $inputs \
        site [json::write object name [str [dict get $s name]] width [dict get $s w] height [dict get $s h]] \
        cells [dict get $r cells] liberty_cells [dict get $r liberty_cells] \
        checks [json::write object {*}$checks] findings [json::write array {*}$fs] \
        seconds [dict get $r times total] result [str [expr {$n ? {fail} : {pass}}]]]\n"
}

proc gcg::qareport::summary {r} {
    variable titles
    set a [dict get $r args]
    set text "gcgqa [dict get $a lef]\n"
    append text "cells [dict get $r cells] (Liberty cells [dict get $r liberty_cells])\n"
    append text [format "site %s %.3f x %.3f, tap %s every %s um\n" [dict get $r site name] \
        [dict get $r site w] [dict get $r site h] [dict get $a tap_cell] [dict get $a tap_distance]]
    dict for {c title} $titles {
        append text [format "check %-9s findings %5d  %6.1f s  %s\n" $c [llength [dict get $r found $c]] \
            [dict get $r times $c] $title]
    }
    if {[dict exists $r info tapreach worst]} {
        lassign [dict get $r info tapreach worst] wc wd
        if {$wc ne ""} {
            append text [format "farthest diffusion %.3f um (%s), reach %s um\n" $wd $wc [dict get $r info tapreach reach]]
        }
    }
    set n [count $r]
    append text [format "seconds %.1f\n" [dict get $r times total]]
    append text "findings $n\n"
    append text "result [expr {$n ? {fail} : {pass}}]\n"
    return $text
}

proc gcg::qareport::write {r jsonfile sumfile} {
    set files [list $jsonfile [json $r] $sumfile [summary $r]]
    foreach {f text} $files {
        set tmp $f.tmp[pid]
        if {[catch {
            gcg::writefile $tmp $text
            file rename -force $tmp $f
        } msg]} {
            catch {file delete -force $tmp $jsonfile $sumfile}
            return -code error "GCG-QA-010 cannot write the report '$f': $msg"
        }
    }
    return $jsonfile
}
