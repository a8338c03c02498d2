# make.test -- the Makefile's own gates (issue 6, item 0): a recipe that
# fails leaves no report that a later make would take as up to date, and a
# LEF check that cannot run stops the build instead of passing it.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set OUT [gcg::test::out make]
file delete -force $OUT
file mkdir $OUT
set FRAG [gcg::path tests cases make fail_report.mk]

test make-1.1 {a failed recipe leaves no report behind (.DELETE_ON_ERROR), where make alone would keep it} -body {
    set with [file join $OUT with.rpt]
    set without [file join $OUT without.rpt]
    set a [gcg::test::run make -C $gcg::top --no-print-directory -f Makefile -f $FRAG GCG_FAIL_REPORT=$with fail_report]
    set b [gcg::test::run make -C $gcg::top --no-print-directory -f $FRAG GCG_FAIL_REPORT=$without fail_report]
    list [expr {[lindex $a 0] != 0}] [file exists $with] [expr {[lindex $b 0] != 0}] [file exists $without]
} -result {1 0 1 1}

# the LEF check's make rule in a build folder of its own: the built GDS, and
# a LEF that is a copy or a truncated copy of the built one
proc lefcheck_make {name lefbody} {
    global OUT
    set b [file join $OUT $name]
    file delete -force $b
    file mkdir [file join $b lef] [file join $b signoff]
    file link -symbolic [file join $b gds] [gcg::build gds]
    gcg::writefile [file join $b lef [gcg::rule library name].lef] $lefbody
    gcg::writefile [file join $b views.stamp] ""
    set r [gcg::test::run make -C $gcg::top --no-print-directory BUILD=$b -o $b/views.stamp $b/signoff/lefcheck.rpt]
    return [list [lindex $r 0] [file exists [file join $b signoff lefcheck.rpt]]]
}

test make-1.2 {the LEF check's rule: a good LEF passes; a LEF it cannot read stops make with no report} -body {
    set lef [gcg::readfile [gcg::build lef [gcg::rule library name].lef]]
    list [lefcheck_make good $lef] [lefcheck_make truncated [string range $lef 0 [expr {[string length $lef] / 3}]]]
} -result {{0 1} {2 0}}

cleanupTests
