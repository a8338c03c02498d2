# sky130_gcg_sc__tapvpwrvgnd_1 -- well tap: a p+ tap ties the p-well (VNB)
# to VGND, an n+ tap ties the nwell (VPB) to VPWR.  Two sites, so that its
# diffusion keeps the template's implant keep-out like every other cell.
gcg::gen::begin sky130_gcg_sc__tapvpwrvgnd_1 {sites 2 class {CORE WELLTAP} body_ports 0}
gcg::gen::place tap {type p}
gcg::gen::place tap {type n}
gcg::gen::finish
