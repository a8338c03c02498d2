# cli.tcl -- the command line of the block check scripts.
#
#   gcg::block::cli SCRIPT ARGS NREAD CMD
#
# When SCRIPT is the script tclsh was started with: argv must be the words
# named in ARGS (else GCG-BLK-001 with the usage), its first NREAD words
# readable files (else GCG-BLK-002), then CMD is called with argv; any error
# is printed on stderr and the exit code is 1.
namespace eval gcg::block {}

proc gcg::block::cli {script names nread cmd} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} return
    set tool [file rootname [file tail $script]]
    if {[llength $::argv] != [llength $names]} {
        puts stderr "GCG-BLK-001 usage: tclsh block/[file tail $script] [join $names]"
        exit 1
    }
    foreach f [lrange $::argv 0 [expr {$nread - 1}]] {
        if {![file readable $f]} {
            puts stderr "GCG-BLK-002 $tool: cannot read '$f'"
            exit 1
        }
    }
    if {[catch {{*}$cmd {*}$::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
