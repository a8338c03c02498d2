# run.tcl -- Magic batch script for generator tests: source the generator,
# then the case file $GCG_CASE; print "GCG-RESULT ok" or "GCG-RESULT <error>".
source [file join [file dirname [info script]] .. .. .. generator gen.tcl]
if {[catch {source $::env(GCG_CASE)} msg]} {
    puts "GCG-RESULT $msg"
} else {
    puts "GCG-RESULT ok $msg"
}
quit -noprompt
