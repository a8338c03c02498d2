# spec.tcl -- the block spec: every constraint the routed blocks are built
# and signed off against, once.  The SDC (block/sdc.tcl), the platform's
# setRC.tcl (block/platform.tcl), the multi-corner STA (block/sta.tcl) and
# the check of what the flow used (block/speccheck.tcl) all read it through
# [gcg::spec::get key ?key ...?].  Units: ns, pF, and the layer RC in the
# units of OpenROAD's set_layer_rc (kohm/um, pF/um, kohm per via).
#
# The RC figures are not typed here: block/rc.tcl reads them from the kit
# and the flow at run time, from the files named in `rc` below, and cites
# the file and line of every number it uses.
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]

namespace eval gcg::spec {
    variable spec [dict create]
}

# ---------------------------------------------------------------------------
# Timing constraints of every block (written into its SDC).
#   clock     period; uncertainty for setup and for hold.  A block with a
#             clock port gets a clock on it, a block without one a virtual
#             clock of the same period (its input-to-output paths)
#   io        input delay of every input but the clock, output delay of
#             every output, both against that clock
#   derate    timing derate (set_timing_derate -early / -late): early paths
#             are made faster and late paths slower by these factors
#   limits    design rules (set_max_transition, set_max_capacitance,
#             set_max_fanout on the design); the transition and
#             capacitance limits may not exceed the Liberty's own
#             max_transition / max_capacitance of any pin at any corner
#             (GCG-BLK-141, block/sdc.tcl): 0.5 ns, inside the 0.6 ns
#             CLK transition range the register is characterized over
# ---------------------------------------------------------------------------
dict set gcg::spec::spec clock {
    period             10.0
    uncertainty_setup   0.2
    uncertainty_hold    0.1
}
dict set gcg::spec::spec io {
    input_delay   2.0
    output_delay  2.0
}
dict set gcg::spec::spec derate {
    early  0.95
    late   1.05
}
dict set gcg::spec::spec limits {
    max_transition   0.5
    max_capacitance  0.05
    max_fanout       8
}

# ---------------------------------------------------------------------------
# Corners: each library corner of the rule file (rules/sky130_gcg.tcl
# library corners; the Liberty file build/lib/<lib>__<corner>.lib) with
# the RC corner of the kit it is timed with: slow silicon with the most
# resistive, most capacitive wires, fast silicon with the least.
#   flow   the corner the flow (ORFS) places, repairs and routes at: its
#          Liberty is the platform's LIB_FILES and its RC the platform's
#          setRC.tcl
# ---------------------------------------------------------------------------
dict set gcg::spec::spec corners {
    tt_025C_1v80  nom
    ss_100C_1v60  max
    ff_n40C_1v95  min
}
dict set gcg::spec::spec flow tt_025C_1v80

# ---------------------------------------------------------------------------
# Where the RC of each RC corner comes from (block/rc.tcl reads them; paths
# are {ROOT relative-path}, ROOT an environment variable; %s is the kit's
# corner name min, nom or max).
#   nominal  the layer and via RC of the sky130hd platform of
#            OpenROAD-flow-scripts (set_layer_rc lines; its correlation to
#            routed designs), taken as they are for nom
#   r        min and max: the nominal resistance scaled by the kit's
#            corner figure over its nom figure: a layer's RESISTANCE
#            RPERSQ and a via's RESISTANCE in the kit's hd tech LEF of that
#            corner (the tech LEFs OpenLane reads as TECH_LEF_MIN/MAX)
#   c        min and max: the nominal capacitance scaled the same way by
#            the kit's OpenRCX rules of that corner (the files OpenLane
#            reads as RCX_RULES_MIN/MAX): per layer, the table
#            "Metal <n> OVER 0" (the wire over the substrate, n counted
#            from li1 = 1), its last row (the widest spacing, no
#            coupling), coupling + fringe.  The tech LEFs give one
#            capacitance for all three corners.
#   wire     the layers of set_wire_rc (the wires estimated before
#            routing), from the kit's OpenLane configuration
#            (DATA_WIRE_RC_LAYER, CLOCK_WIRE_RC_LAYER)
# ---------------------------------------------------------------------------
dict set gcg::spec::spec rc {
    nominal {FLOW_HOME platforms/sky130hd/setRC.tcl}
    r       {PDK_ROOT sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__%s.tlef}
    c       {PDK_ROOT sky130A/libs.tech/openlane/rules.openrcx.sky130A.%s.calibre}
    wire    {PDK_ROOT sky130A/libs.tech/openlane/config.tcl}
}

# ---------------------------------------------------------------------------
# The blocks (block/<name>.v, ORFS design config block/<name>.config.mk).
#   clock_port  the clock input ({} : none, a virtual clock)
#   needs       library cells the block cannot be built without; a block
#               whose cells are not all in cells/ yet is not built
#               (gcg::spec::blocks lists the ones that are)
#   uses        the logic cells the routed block must hold (flow check):
#               a list, or "rest": every logic cell of the library but the
#               ones another built block needs
# ---------------------------------------------------------------------------
dict set gcg::spec::spec blocks {
    gcg_logic {clock_port {} needs {} uses rest}
    gcg_reg8  {clock_port clk needs {sky130_gcg_sc__dfxtp_1}
               uses {sky130_gcg_sc__dfxtp_1 sky130_gcg_sc__buf_2}}
    gcg_sreg8 {clock_port clk needs {sky130_gcg_sc__sdfxtp_1}
               uses {sky130_gcg_sc__sdfxtp_1 sky130_gcg_sc__buf_2}}
}

# ---------------------------------------------------------------------------
# Accessors.
# ---------------------------------------------------------------------------
namespace eval gcg::spec {
    # get key ?key ...? -- one value of the spec; GCG-BLK-100 if absent
    proc get {args} {
        variable spec
        if {[llength $args] == 0 || ![dict exists $spec {*}$args]} {
            return -code error "GCG-BLK-100 spec: no '[join $args { }]' in block/spec.tcl"
        }
        return [dict get $spec {*}$args]
    }

    # corners -- the library corners of the spec, in the rule file's
    # order; every corner of the rule file must be there, and no other
    # (GCG-BLK-101), each with an RC corner min, nom or max (GCG-BLK-102)
    proc corners {} {
        set sc [get corners]
        set lib [gcg::rule library corners]
        if {[lsort [dict keys $sc]] ne [lsort $lib] || [dict size $sc] != [llength $lib]} {
            return -code error "GCG-BLK-101 spec: the corners '[dict keys $sc]' are not the rule file's '$lib'"
        }
        foreach c $lib {
            if {[dict get $sc $c] ni {min nom max}} {
                return -code error "GCG-BLK-102 spec: corner $c has RC corner '[dict get $sc $c]', not min, nom or max"
            }
        }
        return $lib
    }

    # rc_corner CORNER -- min, nom or max
    proc rc_corner {corner} {
        corners
        return [get corners $corner]
    }

    # liberty CORNER -- the corner's Liberty file in the build folder
    proc liberty {corner} {
        corners
        if {$corner ni [gcg::rule library corners]} {
            return -code error "GCG-BLK-103 spec: '$corner' is not a corner of the rule file"
        }
        return [gcg::build lib [gcg::rule library name]__$corner.lib]
    }

    # block NAME -- the spec of one block; GCG-BLK-104 for a block the spec
    # does not name
    proc block {name} {
        if {![dict exists [get blocks] $name]} {
            return -code error "GCG-BLK-104 spec: no block '$name' in block/spec.tcl"
        }
        return [dict get [get blocks] $name]
    }

    # missing NAME -- the cells the block needs that cells/ does not hold
    proc missing {name} {
        set have [gcg::cells]
        set out {}
        foreach c [dict get [block $name] needs] {
            if {$c ni $have} { lappend out $c }
        }
        return $out
    }

    # blocks -- the blocks that are built: every block of the spec whose
    # cells are all in the library
    proc blocks {} {
        set out {}
        foreach name [dict keys [get blocks]] {
            if {[missing $name] eq {}} { lappend out $name }
        }
        return $out
    }

    # uses NAME -- the logic cells the routed block NAME must hold
    proc uses {name} {
        set u [dict get [block $name] uses]
        if {$u ne "rest"} { return $u }
        set taken {}
        foreach other [blocks] {
            if {$other eq $name} continue
            lappend taken {*}[dict get [block $other] needs]
        }
        set out {}
        foreach c [gcg::cells] {
            if {[string match *__tap* $c] || [string match *__fill_* $c]} continue
            if {$c ni $taken} { lappend out $c }
        }
        return $out
    }
}

# tclsh block/spec.tcl blocks    the blocks that are built (for make)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {$::argv eq "blocks"} {
        if {[catch {puts [gcg::spec::blocks]} msg]} {
            puts stderr $msg
            exit 1
        }
    } else {
        puts stderr "GCG-BLK-001 usage: tclsh block/spec.tcl blocks"
        exit 1
    }
}
