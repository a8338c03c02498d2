# hscompare.tcl -- inv_1 at the middle slew/load of our tables beside
# sky130_fd_sc_hs__inv_1 from the flow's hs Liberty file (interpolated
# there at the same point):
#   tclsh characterization/hscompare.tcl ?OUR.lib?
# Prints one line per figure (cell_rise, cell_fall, rise/fall_transition).
source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval gcg::char {
    # hscell NAME -- the tree of one cell of the hs Liberty file (only that
    # cell's text is parsed; the file is large)
    proc hscell {name} {
        set text [gcg::readfile [gcg::flowfile hs_lib]]
        set i [string first "cell (\"$name\")" $text]
        if {$i < 0} {
            return -code error "GCG-CHAR-080 the hs Liberty file has no cell $name"
        }
        set j [string first "\n    cell (" $text $i+1]
        if {$j < 0} { set j [string last "\n\}" $text] }
        set lib [gcg::lib::parse "library (hs) \{\n[string range $text $i $j]\n\}\n"]
        return [gcg::lib::cell $lib $name]
    }

    proc hscompare {ours} {
        set slew [middle [conf slews]]
        set load [middle [conf loads]]
        set our [gcg::lib::cell [gcg::lib::readlib $ours] sky130_gcg_sc__inv_1]
        set hs [hscell sky130_fd_sc_hs__inv_1]
        set out "inv_1 at input transition $slew ns, load $load pF (ns):\n"
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set a [gcg::lib::interp [gcg::lib::table $our Y A $k] $slew $load]
            set b [gcg::lib::interp [gcg::lib::table $hs Y A $k] $slew $load]
            append out [format "  %-16s sky130_gcg_sc %.4f   sky130_fd_sc_hs %.4f\n" $k $a $b]
        }
        set ca [gcg::lib::attr [gcg::lib::pin $our A] capacitance]
        set cb [gcg::lib::attr [gcg::lib::pin $hs A] capacitance]
        append out [format "  %-16s sky130_gcg_sc %.5f  sky130_fd_sc_hs %.5f (pF)\n" "A capacitance" $ca $cb]
        return $out
    }
}

if {[info exists argv0] && [file tail $argv0] eq "hscompare.tcl"} {
    set f [expr {[llength $argv] ? [lindex $argv 0] : [gcg::build lib [gcg::char::libname].lib]}]
    if {[catch {puts -nonewline [gcg::char::hscompare $f]} msg]} {
        puts stderr $msg
        exit 1
    }
}
