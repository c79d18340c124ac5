* the channel under test

xdut vdd 0 iref pd in_p in_n d0 d1 d2 d3 d4 d5 out_p out_n torus_vga
