# pwr_verilog.tcl -- OpenROAD script: the routed block's netlist with power
# pins, every instance kept (taps and fill too), the reference of the
# block's LVS.
#   env GCG_ODB      the flow's final database (6_final.odb)
#       GCG_VERILOG  the Verilog file to write
foreach v {GCG_ODB GCG_VERILOG} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts stderr "GCG-BLK-060 pwr_verilog: $v is not set"
        exit 1
    }
}
if {![file readable $::env(GCG_ODB)]} {
    puts stderr "GCG-BLK-061 pwr_verilog: cannot read '$::env(GCG_ODB)'"
    exit 1
}
read_db $::env(GCG_ODB)
file mkdir [file dirname $::env(GCG_VERILOG)]
write_verilog -include_pwr_gnd $::env(GCG_VERILOG)
