* torus-vga bench starting levels of the gain core at the fixture's code

* Start the gain core's gate and quad nodes at the code's own levels. A unit group that
* is off is parked at S_A, and the quad and O1 sit at vss below code 48.
.param quad={code > 47 ? 1 : 0}
.param level_g={quad ? vdd-1.325 : vdd-1.2}
.param level_sa={vdd-0.286}
.nodeset v(in_p)={level_g} v(in_n)={level_g}
+ v(xdut.xcore.gate0_p)={b0*(1-quad) ? level_g : level_sa} v(xdut.xcore.gate0_n)={b0*(1-quad) ? level_g : level_sa}
+ v(xdut.xcore.gate1_p)={b1*(1-quad) ? level_g : level_sa} v(xdut.xcore.gate1_n)={b1*(1-quad) ? level_g : level_sa}
+ v(xdut.xcore.gate2_p)={b2*(1-quad) ? level_g : level_sa} v(xdut.xcore.gate2_n)={b2*(1-quad) ? level_g : level_sa}
+ v(xdut.xcore.gate3_p)={b3*(1-quad) ? level_g : level_sa} v(xdut.xcore.gate3_n)={b3*(1-quad) ? level_g : level_sa}
+ v(xdut.xcore.gate4_p)={b4*(1-b5) ? level_g : level_sa} v(xdut.xcore.gate4_n)={b4*(1-b5) ? level_g : level_sa}
+ v(xdut.xcore.gate5_p)={b5*(1-b4) ? level_g : level_sa} v(xdut.xcore.gate5_n)={b5*(1-b4) ? level_g : level_sa}
+ v(xdut.xcore.qgate_p)={quad ? level_g : level_sa} v(xdut.xcore.qgate_n)={quad ? level_g : level_sa}
+ v(xdut.xcore.rgate_p)={quad ? level_g : level_sa} v(xdut.xcore.rgate_n)={quad ? level_g : level_sa}
+ v(xdut.xcore.sgate_p)={quad ? level_g : 0} v(xdut.xcore.sgate_n)={quad ? level_g : 0}
+ v(xdut.xcore.h_p)={quad ? vdd-1.25 : 0} v(xdut.xcore.h_n)={quad ? vdd-1.25 : 0}
+ v(xdut.xcore.ogate_p)={quad ? vdd-1.25 : vdd-0.31} v(xdut.xcore.ogate_n)={quad ? vdd-1.25 : vdd-0.31}
+ v(xdut.xcore.zgate_p)={quad ? vdd-0.33 : level_g} v(xdut.xcore.zgate_n)={quad ? vdd-0.33 : level_g}
+ v(xdut.xcore.p_p)={quad ? vdd-0.30 : 0} v(xdut.xcore.p_n)={quad ? vdd-0.30 : 0}
+ v(xdut.xcore.small_p)={quad ? 0.634 : 0} v(xdut.xcore.small_n)={quad ? 0.634 : 0}
+ v(xdut.xcore.replica_p)={quad ? 0.595 : 0.107} v(xdut.xcore.replica_n)={quad ? 0.595 : 0.107}
+ v(xdut.xcore.tail_gate_p)={quad ? vdd-0.929 : vdd} v(xdut.xcore.tail_gate_n)={quad ? vdd-0.929 : vdd}
