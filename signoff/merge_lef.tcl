# merge_lef.tcl -- tclsh signoff/merge_lef.tcl OUT CELL.lef ...
# One library LEF from Magic's per-cell LEF files: one header, the MACRO
# blocks in the order given, END LIBRARY.
source [file join [file dirname [info script]] .. common gcg.tcl]

proc merge_lef {out files} {
    set header "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
    set body ""
    foreach f $files {
        set text [gcg::readfile $f]
        set i [string first "\nMACRO " $text]
        set j [string last "\nEND LIBRARY" $text]
        if {$i < 0 || $j < $i} {
            return -code error "GCG-LEF-001 $f: no MACRO ... END LIBRARY in it"
        }
        append body [string range $text $i+1 $j]
    }
    gcg::writefile $out "${header}${body}END LIBRARY\n"
}

if {[info exists argv0] && [file tail $argv0] eq "merge_lef.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh merge_lef.tcl OUT CELL.lef ..."
        exit 2
    }
    if {[catch {merge_lef [lindex $argv 0] [lrange $argv 1 end]} msg]} {
        puts stderr $msg
        exit 1
    }
}
