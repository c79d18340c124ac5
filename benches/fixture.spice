* channel fixture: reference, receiver model, loads, R_f replica
* The deck sets code, a source vsupply from vdd_src and drives xi_ctl.

.param code=63
.param ia={code*160n}
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}

* supply with its package resistance
rsupply vdd_src vdd 1

* 1 uA reference, which follows the supply up at power-on, 100 MOhm and 1 pF source
biref 0 iref i=1u*min(1, max(0, v(vdd_src)/{vdd}))
rref iref 0 100meg
cref iref 0 1p

* receiver model: x_i I_A/2 sunk from in_p and returned at in_n, 1 GOhm and 1 pF a side
brx_p in_p 0 i={ia/2}*v(xi_ctl)
brx_n in_n 0 i={-ia/2}*v(xi_ctl)
rrx_p in_p 0 1g
rrx_n in_n 0 1g
crx_p in_p 0 1p
crx_n in_n 0 1p

* ADC load
cload_p out_p 0 2p
cload_n out_n 0 2p

* R_f replica at the output common mode, 0.4 uA through it
xreplica replica_a replica_b 0 rfb
vreplica replica_b 0 0.85
ireplica 0 replica_a 0.4u

* start the solver near the output common mode, which keeps res_xhigh_po clear of false points
.nodeset v(out_p)=0.85 v(out_n)=0.85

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
