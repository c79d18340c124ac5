* the channel under test

xdut vdd 0 iref in_p in_n d0 d1 d2 d3 d4 d5 out_p out_n torus_vga

* Start the solver near the working point, so that Newton converges without source
* stepping, which can drive res_xhigh_po into overflow. The levels that follow the
* corner are set as lines in vdd through the three corners' working points.
.nodeset v(xdut.i_p)=0.85 v(xdut.i_n)=0.85 v(xdut.xota.cmsense)=0.85 v(xdut.vocm)=0.853
+ v(xdut.xota.x1p)={0.709+1.42*(vdd-1.8)} v(xdut.xota.x1n)={0.709+1.42*(vdd-1.8)}
+ v(xdut.xota.zp)={0.709+1.42*(vdd-1.8)} v(xdut.xota.zn)={0.709+1.42*(vdd-1.8)}
+ v(xdut.xota.vg1)={0.709+1.42*(vdd-1.8)} v(xdut.xota.vcmfb)={0.735+1.42*(vdd-1.8)}
+ v(xdut.xota.cmref)={0.735+1.42*(vdd-1.8)}
.nodeset v(xdut.sa)={vdd-0.288} v(xdut.sa_ref)={vdd-0.288} v(xdut.sb)={vdd-0.302}
+ v(in_p)={0.48+1.42*(vdd-1.8)} v(in_n)={0.48+1.42*(vdd-1.8)} v(iref)={0.836-0.44*(vdd-1.8)}
+ v(xdut.cell_ibn)={0.55-0.255*(vdd-1.8)} v(xdut.cell_ibp)={0.856+1.514*(vdd-1.8)}
+ v(xdut.dac_bias)={0.579-0.283*(vdd-1.8)} v(xdut.ota_ibn)={0.738-0.14*(vdd-1.8)}
+ v(xdut.ota_ibp)={0.859+1.53*(vdd-1.8)}
.nodeset v(xdut.xreg.x)={0.828+1.48*(vdd-1.8)} v(xdut.xreg.ys)={0.828+1.48*(vdd-1.8)}
+ v(xdut.xreg.cg)={0.51+1.4*(vdd-1.8)}
.nodeset v(xdut.xdac.nd)={0.544-0.256*(vdd-1.8)} v(xdut.xdac.yr)={0.142+0.069*(vdd-1.8)}
