* ----------------------------------------------------------------------------
* prefilt.spice -- RC prefilter of the bridge outputs
* ----------------------------------------------------------------------------
.subckt prefilt outp outn pp pn vss

* series resistor
* w 3 um: 0.18% sigma mismatch per side, l 42.1 um for 4.70 kohm at tt
xrp    outp  pp    vss   sky130_fd_pr__res_high_po w=3 l=42.1
xrn    outn  pn    vss   sky130_fd_pr__res_high_po w=3 l=42.1

* shunt capacitor
* four 72.3 um squares per side: 42.0 pF at tt, tau 197 ns with 4.70 kohm
xcp1   pp    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3
xcp2   pp    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3
xcp3   pp    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3
xcp4   pp    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3
xcn1   pn    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3
xcn2   pn    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3
xcn3   pn    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3
xcn4   pn    vss   sky130_fd_pr__cap_mim_m3_1 w=72.3 l=72.3

.ends prefilt
