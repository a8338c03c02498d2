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

cleanupTests
