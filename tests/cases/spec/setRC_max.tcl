# tests/cases/spec: a platform setRC.tcl with the max RC (the spec's flow corner tt takes nom)
# li1 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:3 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:80 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:80
# li1 C $FLOW_HOME/platforms/sky130hd/setRC.tcl:3 x $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre:88 / $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre:88
set_layer_rc -layer li1 -resistance 0.09530625 -capacitance 0.0001616876942
# met1 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:4 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:129 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:129
# met1 C $FLOW_HOME/platforms/sky130hd/setRC.tcl:4 x $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre:331 / $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre:331
set_layer_rc -layer met1 -resistance 0.001035764 -capacitance 0.0001808210841
# met2 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:5 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:164 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:164
# met2 C $FLOW_HOME/platforms/sky130hd/setRC.tcl:5 x $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre:641 / $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre:641
set_layer_rc -layer met2 -resistance 0.001035764 -capacitance 0.0001414775643
# met3 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:6 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:206 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:206
# met3 C $FLOW_HOME/platforms/sky130hd/setRC.tcl:6 x $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre:970 / $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre:970
set_layer_rc -layer met3 -resistance 0.000186706383 -capacitance 0.000224097566
# met4 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:7 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:248 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:248
# met4 C $FLOW_HOME/platforms/sky130hd/setRC.tcl:7 x $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre:1286 / $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre:1286
set_layer_rc -layer met4 -resistance 0.000186706383 -capacitance 0.0001572033077
# met5 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:8 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:290 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:290
# met5 C $FLOW_HOME/platforms/sky130hd/setRC.tcl:8 x $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre:1557 / $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre:1557
set_layer_rc -layer met5 -resistance 2.237185965e-05 -capacitance 0.0001698275251
# mcon R $FLOW_HOME/platforms/sky130hd/setRC.tcl:11 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:93 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:93
set_layer_rc -via mcon -resistance 0.02287423204
# via R $FLOW_HOME/platforms/sky130hd/setRC.tcl:12 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:138 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:138
set_layer_rc -via via -resistance 0.015
# via2 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:13 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:183 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:183
set_layer_rc -via via2 -resistance 0.007903310264
# via3 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:14 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:224 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:224
set_layer_rc -via via3 -resistance 0.000883601173
# via4 R $FLOW_HOME/platforms/sky130hd/setRC.tcl:15 x $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef:267 / $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef:267
set_layer_rc -via via4 -resistance 1.359947368e-05
# wire layers $PDK_ROOT/sky130A/libs.tech/openlane/config.tcl:145 $PDK_ROOT/sky130A/libs.tech/openlane/config.tcl:146
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met5
