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
* The source reaches its full current at 90 % of the supply, so that at the operating
* point it sits on its flat part and carries none of the supply's ripple in AC.
biref 0 iref i=1u*min(1, max(0, v(vdd_src)/{0.9*vdd}))
rref iref 0 100meg
cref iref 0 1p

* power-down pin from logic through 1 kOhm, low unless the deck drives pd_ctl
bpd pd_drv 0 v=v(vdd_src)*v(pd_ctl)
rpd_ctl pd_ctl 0 1g
rpd pd_drv pd 1k
cpd pd 0 10f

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
