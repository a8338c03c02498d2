# platform.tcl -- writes the OpenROAD-flow-scripts platform "sky130gcg" for
# the sky130_gcg_sc library into a build folder (PLATFORM_DIR lies outside
# $FLOW_HOME).  Nothing of $FLOW_HOME is copied into the repository: the
# tech LEF, setRC.tcl, .lyt and .lyp are copied from the flow at run time and
# changed here; every other file is written from the rule file.
#
#   tclsh block/platform.tcl OUTDIR LIBERTY
#     OUTDIR   the platform folder to write (e.g. build/platform/sky130gcg)
#     LIBERTY  the library's tt Liberty file
#
# The cell LEF, GDS and CDL are taken from the build folder (make views).
source [file join [file dirname [file normalize [info script]]] .. common gcg.tcl]
source [gcg::path block cli.tcl]
source [gcg::path block rc.tcl]

namespace eval gcg::platform {
    variable name sky130gcg
    variable lib  [gcg::rule library name]

    # block numbers of the power grid (not template numbers): met4/met5
    # stripes over the core, given in tracks of their own layer so they stay
    # on the routing grid.
    variable pdn {
        met4 {width_tracks 2 pitch_tracks 14}
        met5 {width_tracks 0 pitch_tracks 4}
    }
}

# tech_lef SRC -- the hs tech LEF with our SITE and the well layers that our
# cell LEF's VPB/VNB pins sit on (TYPE MASTERSLICE, as the kit's hd tech LEF
# declares them).
proc gcg::platform::tech_lef {src} {
    set text [gcg::readfile $src]
    set site [gcg::rule site name]
    set w [format %.3f [gcg::rule site width]]
    set h [format %.3f [gcg::rule site height]]
    set sym [gcg::rule site symmetry]
    set sitetext "# sky130_gcg_sc site (rules/sky130_gcg.tcl)\nSITE $site\n  SYMMETRY $sym ;\n  CLASS CORE ;\n  SIZE $w BY $h ;\nEND $site\n\n"
    set wells ""
    foreach well {nwell pwell} {
        append wells "LAYER $well\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE \"TYPE [string toupper $well] ;\" ;\nEND $well\n\n"
    }
    set anchor "END PROPERTYDEFINITIONS"
    set i [string first $anchor $text]
    if {$i < 0} {
        return -code error "GCG-BLK-010 platform: no '$anchor' in the tech LEF $src"
    }
    set i [expr {$i + [string length $anchor]}]
    set text "[string range $text 0 [expr {$i - 1}]]\n\n$sitetext[string range $text $i end]"
    if {![regexp -indices -lineanchor {^LAYER li1\s*$} $text range]} {
        return -code error "GCG-BLK-011 platform: no 'LAYER li1' in the tech LEF $src"
    }
    set j [lindex $range 0]
    set text "[string range $text 0 [expr {$j - 1}]]$wells[string range $text $j end]"
    return $text
}

# make_tracks -- one make_tracks line per routing layer, from the rule file.
# The pin layer (li1) crosses its vertical tracks with the met1 tracks, as
# the sky130hs platform's make_tracks does and as the template puts every
# pin's access point (an li1 track x, a met1 track y: rules/sky130_gcg.tcl
# pin_layer); the QA kit checks pins against these crossings.
proc gcg::platform::make_tracks {} {
    set out "# written by block/platform.tcl from rules/sky130_gcg.tcl\n"
    set pinl [gcg::rule template pin_layer]
    foreach layer [dict keys [gcg::rule tracks]] {
        set p [gcg::track $layer pitch]
        set o [gcg::track $layer offset]
        set yp $p
        set yo $o
        if {$layer eq $pinl} {
            set yp [gcg::track met1 pitch]
            set yo [gcg::track met1 offset]
        }
        append out "make_tracks $layer -x_offset $o -x_pitch $p -y_offset $yo -y_pitch $yp\n"
    }
    return $out
}

proc gcg::platform::tapcell {} {
    return "# written by block/platform.tcl: tap distance from rules/sky130_gcg.tcl\ntapcell \\\n  -distance [gcg::rule tap distance] \\\n  -tapcell_master \"\$::env(TAP_CELL_NAME)\"\n"
}

# pdn -- met1 rails on the cell rails (followpins), met4/met5 stripes
proc gcg::platform::pdn {} {
    variable pdn
    set rail [gcg::rule template rail_layer]
    set rw [gcg::rule template rail_width]
    set rowpitch [expr {2 * [gcg::rule site height]}]
    set lines {}
    lappend lines "# written by block/platform.tcl from rules/sky130_gcg.tcl"
    foreach {net pins kind} {VDD {VPWR VPB} -power VSS {VGND VNB} -ground} {
        lappend lines "add_global_connection -net {$net} -inst_pattern {.*} -pin_pattern {^$net\$} $kind"
        foreach p $pins {
            lappend lines "add_global_connection -net {$net} -inst_pattern {.*} -pin_pattern {^$p\$}"
        }
    }
    lappend lines "global_connect"
    lappend lines "set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}"
    lappend lines "define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}"
    lappend lines [format "add_pdn_stripe -grid {grid} -layer {%s} -width {%.3f} -pitch {%.3f} -offset {0} -followpins" \
                       $rail $rw $rowpitch]
    foreach layer {met4 met5} {
        set tp [gcg::track $layer pitch]
        set wt [dict get $pdn $layer width_tracks]
        set pt [dict get $pdn $layer pitch_tracks]
        # a stripe of wt tracks, or the layer's minimum width when wt is 0
        if {$wt == 0} {
            set w [gcg::track $layer width]
        } else {
            set w [expr {$wt * $tp}]
        }
        set pitch [expr {$pt * $tp}]
        lappend lines [format "add_pdn_stripe -grid {grid} -layer {%s} -width {%.3f} -pitch {%.3f} -offset {%.3f}" \
                           $layer $w $pitch [expr {$pitch / 2.0}]]
    }
    lappend lines "add_pdn_connect -grid {grid} -layers {$rail met4}"
    lappend lines "add_pdn_connect -grid {grid} -layers {met4 met5}"
    return "[join $lines \n]\n"
}

proc gcg::platform::fastroute {} {
    return "set_global_routing_layer_adjustment \$::env(MIN_ROUTING_LAYER)-\$::env(MAX_ROUTING_LAYER) 0.2\nset_routing_layers -clock \$::env(MIN_CLK_ROUTING_LAYER)-\$::env(MAX_ROUTING_LAYER)\nset_routing_layers -signal \$::env(MIN_ROUTING_LAYER)-\$::env(MAX_ROUTING_LAYER)\n"
}

# lyt SRC -- the hd KLayout technology renamed for our platform.  DEF pin
# shapes get the drawing datatype as well as the pin datatype (the
# "+name : layer/datatype" entries add a second target to the layer map),
# so the kit's DRC deck sees the metal under every pin.
proc gcg::platform::lyt {src outdir} {
    variable name
    set text [gcg::readfile $src]
    foreach {re sub} [list \
        {<name>[^<]*</name>} "<name>$name</name>" \
        {<base-path>[^<]*</base-path>} "<base-path>[file normalize $outdir]</base-path>" \
        {<original-base-path>[^<]*</original-base-path>} "<original-base-path>[file normalize $outdir]</original-base-path>" \
        {<layer-properties_file>[^<]*</layer-properties_file>} "<layer-properties_file>$name.lyp</layer-properties_file>"] {
        if {[regsub $re $text $sub text] != 1} {
            return -code error "GCG-BLK-012 platform: '$re' not found once in $src"
        }
    }
    set extra {}
    foreach {layer num} {li1 67 met1 68 met2 69 met3 70 met4 71 met5 72} {
        set pin "'$layer.pin : $num/16'"
        if {[string first $pin $text] < 0} {
            return -code error "GCG-BLK-013 platform: no $pin in the layer map of $src"
        }
        lappend extra "'+$layer.pin : $num/20'"
    }
    set n [regsub {(layer_map\('areaid\.analog[^)]*)\)} $text "\\1;[join $extra {;}])" text]
    if {$n != 1} {
        return -code error "GCG-BLK-014 platform: no LEF/DEF layer map in $src"
    }
    return $text
}

# flow_tcl -- sourced by the flow before it loads a design (PLATFORM_TCL).
# clock_tree_synthesis stops when the design has no clock net; a block with
# only virtual clocks skips it, a real clock still reaches the flow's
# command.
proc gcg::platform::flow_tcl {} {
    return {# written by block/platform.tcl (sky130gcg PLATFORM_TCL)
# A block whose clocks are all virtual has no clock net: clock tree
# synthesis has nothing to build (and no clock buffer to build it with).
# A real clock still goes to the flow's command, which then stops with its
# own error.
if { [info commands gcg_flow_clock_tree_synthesis] eq "" } {
  rename clock_tree_synthesis gcg_flow_clock_tree_synthesis
}
proc clock_tree_synthesis { args } {
  set sources 0
  foreach clk [all_clocks] {
    incr sources [llength [get_property $clk sources]]
  }
  if { $sources == 0 } {
    puts "sky130gcg: only virtual clocks ([llength [all_clocks]]), no clock tree to build"
    return
  }
  gcg_flow_clock_tree_synthesis {*}$args
}
}
}

proc gcg::platform::config_mk {liberty} {
    variable lib
    set lef [gcg::build lef $lib.lef]
    set gds {}
    foreach c [gcg::cells] { lappend gds [gcg::build gds $c.gds] }
    set tap  [lsearch -inline -all [gcg::cells] *__tap*]
    set fill [lsearch -inline -all [gcg::cells] *__fill_*]
    set phys [concat $tap $fill]
    return [string map [list @LEF@ $lef @LIB@ $liberty @GDS@ [join $gds " "] \
        @SITE@ [gcg::rule site name] @TAP@ [lindex $tap 0] @FILL@ [join $fill " "] \
        @PHYS@ [join $phys " "] @RAIL@ [gcg::rule template rail_layer] \
        @CDL@ [gcg::build cdl $lib.cdl] @VDD@ [gcg::rule library vdd] \
        @TIE@ ${lib}__conb_1 @BUF@ ${lib}__buf_2 @CTSBUF@ ${lib}__buf_2] {# written by block/platform.tcl -- ORFS platform for sky130_gcg_sc
export PROCESS = 130

export TECH_LEF = $(PLATFORM_DIR)/lef/sky130gcg.tlef
export SC_LEF = @LEF@
export LIB_FILES = @LIB@ $(ADDITIONAL_LIBS)
export GDS_FILES = @GDS@ $(ADDITIONAL_GDS)
export CDL_FILE = @CDL@

# physical-only cells are never used by the resizer
export DONT_USE_CELLS += @PHYS@
export FILL_CELLS ?= @FILL@
export TAP_CELL_NAME = @TAP@
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export REMOVE_CELLS_FOR_LEC = @TAP@

# yosys maps onto the library; the flow ties constants with the tie cell,
# buffers ports and repairs slew, capacitance and fanout with the buffer
export TIEHI_CELL_AND_PORT = @TIE@ HI
export TIELO_CELL_AND_PORT = @TIE@ LO
export MIN_BUF_CELL_AND_PORTS = @BUF@ A X
export ABC_DRIVER_CELL = @BUF@
export ABC_LOAD_IN_FF = 5
export MATCH_CELL_FOOTPRINT = 1

# clock tree synthesis builds the tree of a block with a clock from the
# buffer (CTS_BUF_LIST is the variable this flow's cts.tcl reads); yosys
# maps the registers onto the flip-flop of LIB_FILES (dfflibmap)
export CTS_BUF_LIST = @CTSBUF@

export PLATFORM_TCL = $(PLATFORM_DIR)/gcg_platform.tcl

export PLACE_SITE = @SITE@
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export MACRO_PLACE_HALO ?= 40 40
export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER = @RAIL@
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/$(PLATFORM).lyt

export PWR_NETS_VOLTAGES ?= VDD @VDD@
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= @RAIL@
}]
}

# setrc -- the layer RC the flow estimates wires with: the RC corner of
# the spec's flow corner, each figure with its source
proc gcg::platform::setrc {} {
    set corner [gcg::spec::get flow]
    set rc [gcg::spec::rc_corner $corner]
    return "# written by block/platform.tcl from block/spec.tcl: the $rc RC (corner $corner)\n# cap units pF/um, resistance kohm/um (via: kohm)\n[gcg::rc::setrc $rc]"
}

proc gcg::platform::write {outdir liberty} {
    variable name
    variable lib
    set flow [gcg::flow]
    foreach f [list $liberty [gcg::build lef $lib.lef] [gcg::build cdl $lib.cdl]] {
        if {![file readable $f]} {
            return -code error "GCG-BLK-002 platform: cannot read '$f' (make lib / make views first)"
        }
    }
    set want [gcg::spec::liberty [gcg::spec::get flow]]
    if {[file normalize $liberty] ne [file normalize $want]} {
        return -code error "GCG-BLK-015 platform: '$liberty' is not the Liberty file of the spec's flow corner ($want)"
    }
    foreach c [gcg::cells] {
        if {![file readable [gcg::build gds $c.gds]]} {
            return -code error "GCG-BLK-002 platform: cannot read '[gcg::build gds $c.gds]' (make views first)"
        }
    }
    file mkdir $outdir [file join $outdir lef]
    gcg::writefile [file join $outdir lef $name.tlef] [tech_lef [gcg::flowfile hs_tlef]]
    gcg::writefile [file join $outdir make_tracks.tcl] [make_tracks]
    gcg::writefile [file join $outdir tapcell.tcl] [tapcell]
    gcg::writefile [file join $outdir pdn.tcl] [pdn]
    gcg::writefile [file join $outdir fastroute.tcl] [fastroute]
    gcg::writefile [file join $outdir gcg_platform.tcl] [flow_tcl]
    gcg::writefile [file join $outdir setRC.tcl] [setrc]
    gcg::writefile [file join $outdir $name.lyt] [lyt [gcg::flowfile hd_lyt] $outdir]
    file copy -force [gcg::flowfile hd_lyp] [file join $outdir $name.lyp]
    gcg::writefile [file join $outdir config.mk] [config_mk [file normalize $liberty]]
    return $outdir
}

gcg::block::cli [info script] {OUTDIR LIBERTY} 0 gcg::platform::write
