* torus-vga top level

.subckt torus_vga vdd vss iref pd in_p in_n d0 d1 d2 d3 d4 d5 out_p out_n

* leaves
xbias vdd vss iref dac_bias sa_ref vocm cell_ibp cell_ibn ota_ibp ota_ibn start pd sleep bias
xdac vdd vss d0 d1 d2 d3 d4 d5 dac_bias start in_p in_n en0 en1 en2 en3 en4 en5 qen qen_b sleep dac
xcore vdd vss in_p in_n i_p i_n sa sb en0 en1 en2 en3 en4 en5 qen qen_b gain_core
xreg vdd vss sa sa sa_ref sb cell_ibp cell_ibn sleep start sa_regulator
xota vdd vss i_p i_n out_p out_n out_p out_n vocm ota_ibp ota_ibn sleep ota
xrfbp i_p out_n vss rfb
xrfbn i_n out_p vss rfb

* estimated wire loads of the routes between the leaves
* Metal 1 and 2 at about 0.1 fF/um over a 300 um by 200 um floorplan. The gain
* core's own wiring comes from its extracted layout.
cw_i_p i_p vss 20f
cw_i_n i_n vss 20f
cw_out_p out_p vss 40f
cw_out_n out_n vss 40f
cw_sb sb vss 10f
cw_dac_bias dac_bias vss 30f
cw_sa_ref sa_ref vss 20f
cw_vocm vocm vss 20f
cw_cell_ibp cell_ibp vss 20f
cw_cell_ibn cell_ibn vss 20f
cw_ota_ibp ota_ibp vss 20f
cw_ota_ibn ota_ibn vss 20f
cw_en0 en0 vss 20f
cw_en1 en1 vss 20f
cw_en2 en2 vss 20f
cw_en3 en3 vss 20f
cw_en4 en4 vss 20f
cw_en5 en5 vss 20f
cw_qen qen vss 20f
cw_qen_b qen_b vss 20f
cw_sleep sleep vss 60f

* starting voltages
.include spice/torus_vga_nodeset.spice

.ends torus_vga
