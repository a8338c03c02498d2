# kit.test -- without the process kit every command stops with "nokit".
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set nokit [gcg::test::out nokit]
file mkdir $nokit

test kit-1.1 {make with PDK_ROOT pointing to no sky130A stops with nokit} -body {
    lassign [gcg::test::run env PDK_ROOT=$nokit make -C $gcg::top --no-print-directory views] code out
    list [expr {$code != 0}] [regexp {GCG-KIT-001 nokit} $out]
} -result {1 1}

test kit-1.2 {make with PDK_ROOT unset stops with nokit} -body {
    lassign [gcg::test::run env -u PDK_ROOT make -C $gcg::top --no-print-directory signoff] code out
    list [expr {$code != 0}] [regexp {GCG-KIT-001 nokit} $out]
} -result {1 1}

test kit-1.3 {make test with no kit stops with nokit} -body {
    lassign [gcg::test::run env PDK_ROOT=$nokit make -C $gcg::top --no-print-directory test] code out
    list [expr {$code != 0}] [regexp {nokit} $out]
} -result {1 1}

test kit-1.4 {gcg::kit names the folder it looked in} -body {
    set old $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $nokit
    catch {gcg::kitfile magicrc} msg
    set ::env(PDK_ROOT) $old
    set msg
} -match glob -result "GCG-KIT-001 nokit: no sky130A process kit under PDK_ROOT=$nokit"

test kit-1.5 {the Magic sign-off scripts stop with nokit too} -body {
    set old $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $nokit
    lassign [gcg::test::run tclsh [gcg::path common kitcheck.tcl]] code out
    set ::env(PDK_ROOT) $old
    list $code [regexp {nokit} $out]
} -result {1 1}

# the MOSFET models the characterization loads (gcg::fetmodels) against the
# kit's whole model library entry: one nfet and one pfet at each process
proc fet_currents {models} {
    set dir [gcg::test::out kit fet]
    file mkdir $dir
    set d "* fet currents\n$models\nVg g 0 1.2\nVd d 0 1.8\nVb b 0 0\nVs s 0 1.8\n"
    append d "Xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nXp 0 g s s sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
    append d ".control\nset num_threads=1\nop\nprint i(Vd) i(Vs)\n.endc\n.end\n"
    gcg::writefile [file join $dir deck.sp] $d
    # ngspice's op writes its BSIM4 report to the current folder
    set old [pwd]
    cd $dir
    set code [catch {exec ngspice -b deck.sp 2>@1} out]
    cd $old
    if {$code} { return "ngspice failed: $out" }
    if {![regexp -line {i\(vd\) = (\S+)} $out -> a] || ![regexp -line {i\(vs\) = (\S+)} $out -> b]} { return "no currents: $out" }
    return [list $a $b]
}
test kit-2.1 {gcg::fetmodels: the kit's FET models alone give the currents of its whole model library entry, at tt, ss and ff; an unknown entry is a numbered error} -body {
    set r {}
    foreach p {tt ss ff} {
        set full [fet_currents ".lib \"[gcg::kitfile models]\" $p"]
        set fet [fet_currents ".include \"[gcg::fetmodels $p]\""]
        lappend r [expr {$full eq $fet}] [expr {[lindex $full 0] != 0}]
    }
    lappend r [catch {gcg::fetmodels nokit} m] [lindex $m 0]
} -result {1 1 1 1 1 1 1 GCG-KIT-004}

cleanupTests
