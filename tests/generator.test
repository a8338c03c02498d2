# generator.test -- the rule file and the cell generator's contract.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

proc gen_case {name} {
    lassign [gcg::test::magic [gcg::path tests cases gen run.tcl] \
        [dict create GCG_CASE [gcg::path tests cases gen $name.tcl] GCG_BUILD [gcg::test::out gen]] \
        [gcg::test::out run gen_$name]] code out
    if {![regexp -line {^GCG-RESULT (.*)$} $out -> r]} { return "no result: $out" }
    return $r
}

test gen-1.1 {rule file: a row is nine met1 pitches, a site one li1 pitch} -body {
    list [expr {abs([gcg::rule site height] - 9 * [gcg::track met1 pitch]) < 1e-9}] \
         [expr {[gcg::rule site width] == [gcg::track li1 pitch]}]
} -result {1 1}

test gen-1.2 {rule file: the implant keep-out is half the implant spacing plus its enclosure} -body {
    expr {abs([gcg::rule template diff_keepout]
              - ([gcg::drc implant_space] / 2.0 + [gcg::drc implant_diff_enc])) < 1e-9}
} -result 1

test gen-1.3 {rule file: an unknown key is a numbered error} -body {
    catch {gcg::rule template nosuchkey} msg
    set msg
} -match glob -result {GCG-RULE-001 *}

test gen-1.4 {rule file: an unknown kit rule is a numbered error} -body {
    catch {gcg::drc nosuchrule} msg
    set msg
} -match glob -result {GCG-RULE-001 *}

test gen-1.5 {rule file: tap distance keeps every diffusion within LU.2/LU.3 reach} -body {
    expr {[gcg::rule tap distance] < [gcg::drc latchup_reach]}
} -result 1

test gen-2.1 {generator: an unknown transistor type is refused} -body {
    gen_case bad_type
} -match glob -result {GCG-GEN-020 *}

test gen-2.2 {generator: an unknown parameter is refused} -body {
    gen_case bad_param
} -match glob -result {GCG-GEN-004 *width*}

test gen-2.3 {generator: a diffusion inside the implant keep-out is refused} -body {
    gen_case keepout
} -match glob -result {GCG-GEN-025 *}

test gen-2.4 {generator: a pin with no on-track access point is refused} -body {
    gen_case pin_off_track
} -match glob -result {GCG-GEN-051 *}

test gen-2.5 {generator: drawing before a cell is open is refused} -body {
    gen_case no_cell
} -match glob -result {GCG-GEN-001 *}

cleanupTests
