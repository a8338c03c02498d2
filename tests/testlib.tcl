# testlib.tcl -- sourced by every tests/*.test file.
#   gcg::test::make TARGET ?VAR=VALUE ...?   run one make target; returns
#                                            {exit-code output}
#   gcg::test::magic SCRIPT ?ENV-DICT?       run a Magic batch script in a
#                                            run folder of the test build
#   gcg::test::out ?part ...?                a path under build/tests
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]

namespace eval gcg::test {
    # run a command, return {code output}; never raises
    proc run {args} {
        set code [catch {exec {*}$args 2>@1} out opts]
        if {$code} {
            set ec [lindex [dict get $opts -errorcode] end]
            if {![string is integer -strict $ec]} { set ec 1 }
            return [list $ec $out]
        }
        return [list 0 $out]
    }
    # make TARGET ... -- with as many jobs as the machine has cores
    proc make {target args} {
        set j [lindex [run nproc] 1]
        if {![string is integer -strict $j]} { set j 1 }
        return [run make -C $gcg::top --no-print-directory -j$j $target {*}$args]
    }
    # report FILE -- dict of the key/value lines of a sign-off report
    proc report {file} {
        set d [dict create]
        foreach line [split [gcg::readfile $file] \n] {
            if {[llength $line] >= 2} { dict set d [lindex $line 0] [lrange $line 1 end] }
        }
        return $d
    }
    # damage KIND ?CELL? -- a damaged copy of a built cell (tests/damage.tcl),
    # returns its folder
    proc damage {kind {cell sky130_gcg_sc__inv_1}} {
        set out [out damage $kind]
        lassign [magic [gcg::path tests damage.tcl] \
            [dict create GCG_DAMAGE $kind GCG_CELL $cell GCG_OUT $out] \
            [out run damage_$kind]] code msg
        if {$code} { return -code error "damage $kind failed: $msg" }
        return $out
    }
    proc out {args} {
        return [gcg::build tests {*}$args]
    }
    # magic script ?env? -- run a Magic batch script in its own run folder
    proc magic {script {envs {}} {rundir ""}} {
        if {$rundir eq ""} { set rundir [out run [file rootname [file tail $script]]-[pid]] }
        file mkdir $rundir
        set envcmd [list env]
        dict for {k v} $envs { lappend envcmd "$k=$v" }
        set old [pwd]
        cd $rundir
        set r [run {*}$envcmd magic -dnull -noconsole -rcfile [gcg::kitfile magicrc] $script]
        cd $old
        return $r
    }
}
