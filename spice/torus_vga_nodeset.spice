* torus-vga starting voltages, in the top level's own node names

* Start the solver near the working point, so that Newton converges without source
* stepping, which can drive res_xhigh_po into overflow. The levels that follow the
* corner are set as lines in vdd through the three corners' working points. The top
* level includes this file inside its subcircuit, so every instance gets it, and the
* stability bench includes it at the top of its flat wiring of the same leaves.
.nodeset v(i_p)=0.85 v(i_n)=0.85 v(xota.cmsense)=0.85 v(vocm)=0.853
+ v(xota.x1p)={0.709+1.42*(vdd-1.8)} v(xota.x1n)={0.709+1.42*(vdd-1.8)}
+ v(xota.zp)={0.709+1.42*(vdd-1.8)} v(xota.zn)={0.709+1.42*(vdd-1.8)}
+ v(xota.vg1)={0.709+1.42*(vdd-1.8)} v(xota.vcmfb)={0.735+1.42*(vdd-1.8)}
+ v(xota.cmref)={0.735+1.42*(vdd-1.8)}
.nodeset v(sa)={vdd-0.288} v(sa_ref)={vdd-0.288} v(sb)={vdd-0.302}
+ v(in_p)={0.48+1.42*(vdd-1.8)} v(in_n)={0.48+1.42*(vdd-1.8)} v(iref)={0.836-0.44*(vdd-1.8)}
+ v(cell_ibn)={0.55-0.255*(vdd-1.8)} v(cell_ibp)={0.856+1.514*(vdd-1.8)}
+ v(dac_bias)={0.579-0.283*(vdd-1.8)} v(ota_ibn)={0.738-0.14*(vdd-1.8)}
+ v(ota_ibp)={0.859+1.53*(vdd-1.8)}
.nodeset v(xreg.x)={0.828+1.48*(vdd-1.8)} v(xreg.ys)={0.828+1.48*(vdd-1.8)}
+ v(xreg.cg)={0.51+1.4*(vdd-1.8)}
.nodeset v(xdac.nd)={0.544-0.256*(vdd-1.8)} v(xdac.yr)={0.142+0.069*(vdd-1.8)}
