# sdc.tcl -- the SDC of a block, written from the block spec
# (block/spec.tcl): the clock (on the block's clock port, or virtual),
# its setup and hold uncertainty, the input and output delays, the timing
# derates and the design rule limits.
#
#   tclsh block/sdc.tcl TOP OUT
#     TOP  a block of the spec (gcg_logic, gcg_reg8)
#     OUT  the SDC to write (build/block/sdc/<TOP>.sdc)
#
# Before writing, the spec's max_transition and max_capacitance are held
# against every corner's Liberty file (build/lib): neither may exceed the
# smallest max_transition / max_capacitance of a pin of the library
# (nor default_max_transition), else GCG-BLK-141; a Liberty file without
# them is GCG-BLK-142.  Other errors: GCG-BLK-140 a value of the spec that
# is not a positive number.
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [gcg::path block cli.tcl]
source [gcg::path characterization liberty.tcl]

namespace eval gcg::sdc {}

# positive KEY ... -- a value of the spec that must be a positive number
proc gcg::sdc::positive {args} {
    set v [gcg::spec::get {*}$args]
    if {![string is double -strict $v] || $v <= 0} {
        return -code error "GCG-BLK-140 sdc: spec [join $args { }] '$v' is not a positive number"
    }
    return $v
}

# liberty_limits FILE -- dict max_transition, max_capacitance: the smallest
# of the library (every pin's own, and the library default of the transition)
proc gcg::sdc::liberty_limits {file} {
    set tree [gcg::lib::readlib $file]
    set out [dict create]
    foreach c [gcg::lib::kids $tree default_max_transition] {
        dict set out max_transition [dict get $c value]
    }
    foreach cell [gcg::lib::kids $tree cell] {
        foreach pin [gcg::lib::kids $cell pin] {
            foreach k {max_transition max_capacitance} {
                foreach a [gcg::lib::kids $pin $k] {
                    set v [dict get $a value]
                    if {![dict exists $out $k] || $v < [dict get $out $k]} { dict set out $k $v }
                }
            }
        }
    }
    foreach k {max_transition max_capacitance} {
        if {![dict exists $out $k]} {
            return -code error "GCG-BLK-142 sdc: the Liberty file '$file' sets no $k"
        }
    }
    return $out
}

# check_limits -- the spec's limits against every corner's Liberty file;
# returns dict corner -> the Liberty's limits
proc gcg::sdc::check_limits {} {
    set out [dict create]
    foreach corner [gcg::spec::corners] {
        set lib [gcg::spec::liberty $corner]
        set ll [liberty_limits $lib]
        foreach k {max_transition max_capacitance} {
            set s [positive limits $k]
            if {$s > [dict get $ll $k]} {
                return -code error "GCG-BLK-141 sdc: spec $k $s exceeds the Liberty's $k [dict get $ll $k] ($lib)"
            }
        }
        dict set out $corner $ll
    }
    return $out
}

# text TOP -- the SDC of block TOP
proc gcg::sdc::text {top} {
    set b [gcg::spec::block $top]
    set period [positive clock period]
    set port [dict get $b clock_port]
    set t "# $top -- written by block/sdc.tcl from block/spec.tcl; do not edit\n"
    if {$port eq ""} {
        set clk vclk
        append t "# no clock port: a virtual clock times the input -> output paths\n"
        append t "create_clock -name $clk -period $period\n"
        set inputs {[all_inputs]}
    } else {
        set clk $port
        append t "create_clock -name $clk -period $period \[get_ports {$port}\]\n"
        set inputs {[all_inputs -no_clocks]}
    }
    append t "set_clock_uncertainty -setup [positive clock uncertainty_setup] \[get_clocks {$clk}\]\n"
    append t "set_clock_uncertainty -hold [positive clock uncertainty_hold] \[get_clocks {$clk}\]\n"
    append t "set_input_delay [positive io input_delay] -clock \[get_clocks {$clk}\] $inputs\n"
    append t "set_output_delay [positive io output_delay] -clock \[get_clocks {$clk}\] \[all_outputs\]\n"
    append t "set_timing_derate -early [positive derate early]\n"
    append t "set_timing_derate -late [positive derate late]\n"
    append t "set_max_transition [positive limits max_transition] \[current_design\]\n"
    append t "set_max_capacitance [positive limits max_capacitance] \[current_design\]\n"
    append t "set_max_fanout [positive limits max_fanout] \[current_design\]\n"
    return $t
}

proc gcg::sdc::write {top out} {
    check_limits
    return [gcg::writefile $out [text $top]]
}

gcg::block::cli [info script] {TOP OUT} 0 gcg::sdc::write
