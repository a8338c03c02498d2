# qafull.tcl -- the QA kit on whole libraries (make qa_full):
#
#   tclsh qa/qafull.tcl OUTDIR THREADS
#
# Runs qa/gcgqa on the kit's sky130_fd_sc_hd (its first 50, 100 and 200
# cells and all of them, for the cost) and on the flow's sky130hs cells,
# each with THREADS OpenROAD threads, and writes into OUTDIR:
#   hd_N.json/.txt, hs_0.json/.txt   the reports (N = 0: every cell)
#   cost.tsv      library, cells, wall seconds, the seconds of each check
#   qa_hd_hs.md   counts per check and per finding code, a sample of the
#                 findings, the cost: the figures of reports/qa_hd_hs.md
# Findings are these libraries' normal result (exit 1); a run that could
# not check (exit 2) stops with its numbered error.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path block cli.tcl]
package require json

namespace eval gcg::qafull {
    variable checks {site tracks abutment tapreach lef}
}

# the arguments of each library: the kit's hd views, the flow's hs platform
proc gcg::qafull::libargs {lib} {
    switch -exact -- $lib {
        hd {
            set k [file join [gcg::kit] libs.ref sky130_fd_sc_hd]
            return [list -tech_lef [file join $k techlef sky130_fd_sc_hd__nom.tlef] \
                -lef [file join $k lef sky130_fd_sc_hd.lef] -gds [file join $k gds sky130_fd_sc_hd.gds] \
                -liberty [file join $k lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
                -platform [file join [gcg::flow] platforms sky130hd] -well_pins port]
        }
        hs {
            return [list -tech_lef [gcg::flowfile hs_tlef] -lef [gcg::flowfile hs_lef] \
                -gds [gcg::flowfile hs_gds] -liberty [gcg::flowfile hs_lib] \
                -platform [file join [gcg::flow] platforms sky130hs] -well_pins port]
        }
    }
    return -code error "GCG-QA-016 qafull: unknown library '$lib'"
}

proc gcg::qafull::run {out threads lib n} {
    set rep [file join $out ${lib}_$n.json]
    set t0 [clock milliseconds]
    set code [catch {
        exec [gcg::path qa gcgqa] {*}[libargs $lib] -first $n -threads $threads -report $rep \
            -work [file join $out run_${lib}_$n] 2>@1
    } msg opts]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS" || [lindex $ec 2] != 1} {
            return -code error "GCG-QA-017 qafull: gcgqa on $lib ($n cells) could not check: $msg"
        }
    }
    return [list [json::json2dict [gcg::readfile $rep]] $wall]
}

proc gcg::qafull::main {out threads} {
    variable checks
    file mkdir $out
    set cost "# library\tcells\twall_s\t[join [lmap c $checks {set c}] _s\t]_s\n"
    set reports [dict create]
    foreach {lib n} {hd 50 hd 100 hd 200 hd 0 hs 0} {
        lassign [run $out $threads $lib $n] r wall
        if {$n == 0} { dict set reports $lib $r }
        append cost "sky130_fd_sc_$lib\t[dict get $r cells]\t[format %.1f $wall]"
        foreach c $checks { append cost "\t[format %.1f [dict get $r checks $c seconds]]" }
        append cost "\n"
    }
    gcg::writefile [file join $out cost.tsv] $cost

    # the figures, in markdown
    set md "# QA kit on sky130_fd_sc_hd and sky130_fd_sc_hs (figures)\n\n"
    append md "Written by qa/qafull.tcl ($threads OpenROAD threads).\n\n"
    append md "| check | hd findings | hs findings |\n| --- | --- | --- |\n"
    foreach c $checks {
        append md "| $c | [dict get $reports hd checks $c findings] | [dict get $reports hs checks $c findings] |\n"
    }
    append md "| cells | [dict get $reports hd cells] | [dict get $reports hs cells] |\n\n"
    foreach lib {hd hs} {
        set r [dict get $reports $lib]
        set bycode [dict create]
        set sample [dict create]
        foreach f [dict get $r findings] {
            set k "[dict get $f check] [dict get $f code]"
            dict incr bycode $k
            if {![dict exists $sample $k] || [llength [dict get $sample $k]] < 2} { dict lappend sample $k $f }
        }
        append md "## sky130_fd_sc_$lib: findings by code\n\n| check | code | findings | cells |\n| --- | --- | --- | --- |\n"
        foreach k [lsort [dict keys $bycode]] {
            set cells [lsort -unique [lmap f [dict get $r findings] {
                if {"[dict get $f check] [dict get $f code]" ne $k} continue
                dict get $f cell
            }]]
            append md "| [lindex $k 0] | [lindex $k 1] | [dict get $bycode $k] | [llength $cells] |\n"
        }
        append md "\n### sample\n\n"
        foreach k [lsort [dict keys $sample]] {
            foreach f [dict get $sample $k] {
                append md "- `[dict get $f code]` [dict get $f cell]: [dict get $f rule]; [dict get $f where];\
                           measured [dict get $f measured], limit [dict get $f limit]\n"
            }
        }
        append md "\n"
    }
    append md "## cost\n\n| library | cells | wall s | [join $checks { s | }] s |\n| --- | --- | --- |[string repeat { --- |} [llength $checks]]\n"
    foreach line [lrange [split [string trim $cost] \n] 1 end] {
        append md "| [join [split $line \t] { | }] |\n"
    }
    gcg::writefile [file join $out qa_hd_hs.md] $md
    return $out
}

gcg::block::cli [info script] {OUTDIR THREADS} 0 gcg::qafull::main
