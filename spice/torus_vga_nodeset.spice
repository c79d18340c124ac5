* torus-vga starting voltages, in the top level's own node names

* Newton has to start near the working point at every process, supply and temperature,
* because gmin and source stepping can drive res_xhigh_po into overflow. Each level is
* written from the rail it follows: a node under a PMOS diode or above a PMOS source
* sits at vdd less its V_SG, a node above an NMOS diode at its V_GS over vss, and the
* virtual grounds follow vocm, which is 0.283 vdd plus a fixed drop. The constants were
* read off the gain bench's operating points at codes 1 and 63 over the kit's processes,
* -10 to 70 C and 1.62 to 1.98 V. Most are the middle of their spread. The V_SG of the
* PMOS diodes spreads by about 0.23 V, and their levels sit 0.05 V toward the slow,
* cold end, where Newton is the more sensitive. The top level includes this file
* inside its subcircuit, so every instance gets it, and the stability bench includes
* it at the top of its flat wiring of the same leaves.

* virtual grounds and output common mode
.nodeset v(vocm)={0.283*vdd+0.344} v(i_p)={0.283*vdd+0.340} v(i_n)={0.283*vdd+0.340}
+ v(xota.cmsense)={0.283*vdd+0.340}

* bias
.nodeset v(iref)=0.959 v(xbias.ng)=0.828 v(xbias.nx0)=0.361 v(xbias.nx1)=0.36
+ v(xbias.nx2)=0.361 v(xbias.nx3)=0.36 v(xbias.nstack0)=0.077 v(xbias.nstack1)=0.077
+ v(xbias.nstack2)=0.077 v(xbias.nstack3)=0.077
+ v(xbias.pg)={vdd-1.045} v(xbias.pb)={vdd-1.104} v(xbias.px0)={vdd-0.157}
+ v(xbias.px1)={vdd-0.159} v(xbias.px2)={vdd-0.158} v(xbias.px4)={vdd-0.157}
+ v(xbias.dac_gate)={vdd-1.059} v(xbias.dac_cascode)={vdd-1.117}
+ v(xbias.dac_source)={vdd-0.168} v(xbias.px3)={vdd-0.169} v(xbias.dac_sink)=0.36
+ v(xbias.sa)={vdd-0.191} v(xbias.ga)={vdd-1.297} v(xbias.sink_gate)=0.58
+ v(cell_ibp)={vdd-1.129} v(ota_ibp)={vdd-0.986} v(cell_ibn)=0.548 v(ota_ibn)=0.737
+ v(dac_bias)=0.578 v(sa_ref)={vdd-0.287}

* start-up detector and timer, settled
.nodeset v(start)=0 v(xbias.dac_start)=0.008 v(xbias.start_ramp)={vdd}

* awake: power-down logic and the switches it drives
.nodeset v(sleep)=0 v(xbias.pd_b)={vdd} v(xbias.cascode_gate)=0.959 v(xbias.vocm_foot)=0
+ v(xbias.start_top)={vdd} v(xdac.awake)={vdd} v(xdac.qen_stack2)=0 v(xreg.pd_b)={vdd}
+ v(xreg.boost)=0 v(xreg.ibboost)=0

* DAC reference
.nodeset v(xdac.nd)=0.543 v(xdac.yr)=0.143

* input nodes and S_A, S_B
.nodeset v(in_p)={vdd-1.26} v(in_n)={vdd-1.26} v(sa)={vdd-0.286} v(sb)={vdd-0.31}

* S_A regulator
.nodeset v(xreg.x)={vdd-0.95} v(xreg.ys)={vdd-1.016} v(xreg.cg)={vdd-1.336}
+ v(xreg.bd)={vdd-0.285} v(xreg.fr)={vdd-0.925} v(xreg.fs)={vdd-0.924} v(xreg.et)={vdd-1.398}

* output amplifier
.nodeset v(xota.x1p)={vdd-1.135} v(xota.x1n)={vdd-1.135} v(xota.vg1)={vdd-1.135}
+ v(xota.zp)={vdd-1.135} v(xota.zn)={vdd-1.135}
+ v(xota.vcmfb)={vdd-1.106} v(xota.cmref)={vdd-1.112}
+ v(xota.tail)={0.283*vdd-0.214} v(xota.cmtail)={0.283*vdd-0.235}
+ v(xota.vbt)=0.566 v(xota.vbc)=0.616 v(xota.vbn2)=0.620 v(xota.vcn)=0.982
+ v(xota.nref)=0.354 v(xota.nsp)=0.355 v(xota.nsn)=0.355 v(xota.kick)=0
