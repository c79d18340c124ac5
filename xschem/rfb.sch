v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1
W=0.35
L=108.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {800 kOhm at tt} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=a}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=b}
T {C_f 0.4 pF, tau 0.32 us} 240 -10 0 0 0.2 0.2 {}
