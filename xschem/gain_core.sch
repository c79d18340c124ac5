v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {torus-vga gain core: binary input groups, group Q, correction quad, output sets} -640 -1560 0 0 0.5 0.5 {}
T {branch 1 (G1 = in_p, H1 = h_p, P1 = p_p)} 0 -1460 0 0 0.4 0.4 {}
T {branch 2 (G2 = in_n, H2 = h_n, P2 = p_n), the mirror image of branch 1} 0 100 0 0 0.4 0.4 {}
T {loop devices other than the quad large devices have the unit W/L 17.69/2.83 (6.25), the code-63 loop at four times the area} -640 -1500 0 0 0.25 0.25 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=in_p}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=in_n}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=i_p}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=i_n}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=sa}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=sb}
C {iopin.sym} -600 -480 0 0 {name=p9 lab=en0}
C {iopin.sym} -600 -440 0 0 {name=p10 lab=en1}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=en2}
C {iopin.sym} -600 -360 0 0 {name=p12 lab=en3}
C {iopin.sym} -600 -320 0 0 {name=p13 lab=en4}
C {iopin.sym} -600 -280 0 0 {name=p14 lab=en5}
C {iopin.sym} -600 -240 0 0 {name=p15 lab=qen}
C {iopin.sym} -600 -200 0 0 {name=p16 lab=qen_b}

T {input groups} 0 -1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1300 0 0 {name=Minput0_p W=17.69 L=2.83 nf=1}
C {lab_pin.sym} -20 -1300 0 0 {name=l201 lab=gate0_p}
C {lab_pin.sym} 20 -1330 0 1 {name=l202 lab=sa}
C {lab_pin.sym} 20 -1300 0 1 {name=l203 lab=sa}
C {lab_pin.sym} 20 -1270 0 1 {name=l204 lab=in_p}
T {B0, one unit:
80 nA is 12.8 nA per
square, in the flat
slope band} -40 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -1300 0 0 {name=Minput1_p[1:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 220 -1300 0 0 {name=l205 lab=gate1_p}
C {lab_pin.sym} 260 -1330 0 1 {name=l206 lab=sa}
C {lab_pin.sym} 260 -1300 0 1 {name=l207 lab=sa}
C {lab_pin.sym} 260 -1270 0 1 {name=l208 lab=in_p}
T {B1, 2 units for d1} 200 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -1300 0 0 {name=Minput2_p[3:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 460 -1300 0 0 {name=l209 lab=gate2_p}
C {lab_pin.sym} 500 -1330 0 1 {name=l210 lab=sa}
C {lab_pin.sym} 500 -1300 0 1 {name=l211 lab=sa}
C {lab_pin.sym} 500 -1270 0 1 {name=l212 lab=in_p}
T {B2, 4 units for d2} 440 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -1300 0 0 {name=Minput3_p[7:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 700 -1300 0 0 {name=l213 lab=gate3_p}
C {lab_pin.sym} 740 -1330 0 1 {name=l214 lab=sa}
C {lab_pin.sym} 740 -1300 0 1 {name=l215 lab=sa}
C {lab_pin.sym} 740 -1270 0 1 {name=l216 lab=in_p}
T {B3, 8 units for d3} 680 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -1300 0 0 {name=Minput4_p[15:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 940 -1300 0 0 {name=l217 lab=gate4_p}
C {lab_pin.sym} 980 -1330 0 1 {name=l218 lab=sa}
C {lab_pin.sym} 980 -1300 0 1 {name=l219 lab=sa}
C {lab_pin.sym} 980 -1270 0 1 {name=l220 lab=in_p}
T {B4, 16 units for d4} 920 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1300 0 0 {name=Minput5_p[31:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 1180 -1300 0 0 {name=l221 lab=gate5_p}
C {lab_pin.sym} 1220 -1330 0 1 {name=l222 lab=sa}
C {lab_pin.sym} 1220 -1300 0 1 {name=l223 lab=sa}
C {lab_pin.sym} 1220 -1270 0 1 {name=l224 lab=in_p}
T {B5, 32 units for d5} 1160 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -1300 0 0 {name=Minputq_p[7:0] W=35.38 L=5.66 nf=1}
C {lab_pin.sym} 1420 -1300 0 0 {name=l225 lab=qgate_p}
C {lab_pin.sym} 1460 -1330 0 1 {name=l226 lab=sa}
C {lab_pin.sym} 1460 -1300 0 1 {name=l227 lab=sa}
C {lab_pin.sym} 1460 -1270 0 1 {name=l228 lab=in_p}
T {Q, 8 units at codes 48 to 63:
77 to 100 nA per square, where the
quad takes over. 200 um2 each for offset} 1400 -1240 0 0 0.2 0.2 {}

T {gate switches} 0 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -760 0 0 {name=Mjoin_p[5:0] W=1 L=0.15 nf=1}
C {lab_pin.sym} -20 -760 0 0 {name=l229 lab=en5,en4,en3,en2,en1,en0}
C {lab_pin.sym} 20 -790 0 1 {name=l230 lab=gate5_p,gate4_p,gate3_p,gate2_p,gate1_p,gate0_p}
C {lab_pin.sym} 20 -760 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 20 -730 0 1 {name=l232 lab=in_p}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=Mpark_p[5:0] W=1 L=0.15 nf=1}
C {lab_pin.sym} -20 -640 0 0 {name=l233 lab=en5,en4,en3,en2,en1,en0}
C {lab_pin.sym} 20 -670 0 1 {name=l234 lab=sa}
C {lab_pin.sym} 20 -640 0 1 {name=l235 lab=sa}
C {lab_pin.sym} 20 -610 0 1 {name=l236 lab=gate5_p,gate4_p,gate3_p,gate2_p,gate1_p,gate0_p}
T {Each group is switched at its gate,
which carries no current, so the switch
stays out of the loop and a parked
group adds only its drains to G.
Off, the gate is parked at S_A.
Minimum size even for B5: its
up to 13 pF of gate through a few kOhm
is a pole in the MHz.} -40 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -760 0 0 {name=Mqjoin_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 -760 0 0 {name=l237 lab=qen}
C {lab_pin.sym} 500 -790 0 1 {name=l238 lab=qgate_p}
C {lab_pin.sym} 500 -760 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 500 -730 0 1 {name=l240 lab=in_p}
C {sky130_fd_pr/pfet_01v8.sym} 480 -640 0 0 {name=Mqpark_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 -640 0 0 {name=l241 lab=qen}
C {lab_pin.sym} 500 -670 0 1 {name=l242 lab=sa}
C {lab_pin.sym} 500 -640 0 1 {name=l243 lab=sa}
C {lab_pin.sym} 500 -610 0 1 {name=l244 lab=qgate_p}
T {the same pair for Q} 440 -580 0 0 0.2 0.2 {}

T {quad tail replica} 760 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -700 0 0 {name=Mreplica_p W=35.38 L=5.66 nf=1}
C {lab_pin.sym} 740 -700 0 0 {name=l17 lab=rgate_p}
C {lab_pin.sym} 780 -730 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 780 -700 0 1 {name=l19 lab=sa}
C {lab_pin.sym} 780 -670 0 1 {name=l20 lab=replica_p}
T {one Q unit: I1/8
at codes 48 to 63} 720 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -760 0 0 {name=Mrgate_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 940 -760 0 0 {name=l21 lab=qen}
C {lab_pin.sym} 980 -790 0 1 {name=l22 lab=rgate_p}
C {lab_pin.sym} 980 -760 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 980 -730 0 1 {name=l24 lab=in_p}
C {sky130_fd_pr/pfet_01v8.sym} 960 -640 0 0 {name=Mrpark_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 940 -640 0 0 {name=l25 lab=qen}
C {lab_pin.sym} 980 -670 0 1 {name=l26 lab=sa}
C {lab_pin.sym} 980 -640 0 1 {name=l27 lab=sa}
C {lab_pin.sym} 980 -610 0 1 {name=l28 lab=rgate_p}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -560 0 0 {name=Mrmirror_p W=4 L=4 nf=1}
C {lab_pin.sym} 1140 -560 0 0 {name=l29 lab=replica_p}
C {lab_pin.sym} 1180 -590 0 1 {name=l30 lab=replica_p}
C {lab_pin.sym} 1180 -560 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1180 -530 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -560 0 0 {name=Mrcopy_p W=4 L=4 nf=1}
C {lab_pin.sym} 1340 -560 0 0 {name=l33 lab=replica_p}
C {lab_pin.sym} 1380 -590 0 1 {name=l34 lab=tail_gate_p}
C {lab_pin.sym} 1380 -560 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1380 -530 0 1 {name=l36 lab=vss}
T {1:1 turn-around} 1160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -760 0 0 {name=Mtaildiode_p W=25 L=1 nf=1}
C {lab_pin.sym} 1140 -760 0 0 {name=l37 lab=tail_gate_p}
C {lab_pin.sym} 1180 -790 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1180 -760 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 -730 0 1 {name=l40 lab=tail_gate_p}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -760 0 0 {name=Mtailoff_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 1340 -760 0 0 {name=l41 lab=qen}
C {lab_pin.sym} 1380 -790 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1380 -760 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1380 -730 0 1 {name=l44 lab=tail_gate_p}
T {holds the tail off
while qen = 0} 1400 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -760 0 0 {name=Mtail_p[15:0] W=25 L=1 nf=1}
C {lab_pin.sym} 1580 -760 0 0 {name=l45 lab=tail_gate_p}
C {lab_pin.sym} 1620 -790 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1620 -760 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 -730 0 1 {name=l48 lab=p_p}
T {16 units of the diode: 2 I1
into P1, W/L 400 keeps it in
saturation at 0.28 V of V_SD} 1560 -700 0 0 0.2 0.2 {}

T {correction quad pair QA} 1860 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -640 0 0 {name=Msmall_p[7:0] W=44.22 L=5.66 nf=1}
C {lab_pin.sym} 1880 -640 0 0 {name=l49 lab=sgate_p}
C {lab_pin.sym} 1920 -670 0 1 {name=l50 lab=p_p}
C {lab_pin.sym} 1920 -640 0 1 {name=l51 lab=p_p}
C {lab_pin.sym} 1920 -610 0 1 {name=l52 lab=small_p}
T {small device: 8 devices 25 % wider than
a Q unit, k = 0.8, set with O1 by the quad
improvement at code 63 at all corners} 1860 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -640 0 0 {name=Mlarge_p[7:0] W=71 L=2.84 nf=1}
C {lab_pin.sym} 2120 -640 0 0 {name=l53 lab=h_p}
C {lab_pin.sym} 2160 -670 0 1 {name=l54 lab=p_p}
C {lab_pin.sym} 2160 -640 0 1 {name=l55 lab=p_p}
C {lab_pin.sym} 2160 -610 0 1 {name=l56 lab=h_p}
T {large device: W/L 200, a quarter
of the input density (c k = 1/4)} 2100 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -460 0 0 {name=Mqmirror_p W=48 L=16 nf=1}
C {lab_pin.sym} 1880 -460 0 0 {name=l57 lab=small_p}
C {lab_pin.sym} 1920 -490 0 1 {name=l58 lab=small_p}
C {lab_pin.sym} 1920 -460 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1920 -430 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -460 0 0 {name=Mqcopy_p W=48 L=16 nf=1}
C {lab_pin.sym} 2120 -460 0 0 {name=l61 lab=small_p}
C {lab_pin.sym} 2160 -490 0 1 {name=l62 lab=h_p}
C {lab_pin.sym} 2160 -460 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2160 -430 0 1 {name=l64 lab=vss}
T {1:1 mirror, 768 um2 for offset, overdrive
0.15 V at 9 uA leaves room at H = 0.28 V} 1860 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -760 0 0 {name=Mbypass_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 -760 0 0 {name=l65 lab=qen_b}
C {lab_pin.sym} 2420 -790 0 1 {name=l66 lab=h_p}
C {lab_pin.sym} 2420 -760 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 -730 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -640 0 0 {name=Mwell_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 -640 0 0 {name=l69 lab=qen_b}
C {lab_pin.sym} 2420 -670 0 1 {name=l70 lab=p_p}
C {lab_pin.sym} 2420 -640 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2420 -610 0 1 {name=l72 lab=vss}
T {Below code 48 P, H and the small
devices' gates are held at vss, so the
quad's gates and well add nothing to G.} 2360 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -460 0 0 {name=Msjoin_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 -460 0 0 {name=l480 lab=qen}
C {lab_pin.sym} 2420 -490 0 1 {name=l481 lab=sgate_p}
C {lab_pin.sym} 2420 -460 0 1 {name=l482 lab=vss}
C {lab_pin.sym} 2420 -430 0 1 {name=l483 lab=in_p}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=Mspark_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 -340 0 0 {name=l484 lab=qen_b}
C {lab_pin.sym} 2420 -370 0 1 {name=l485 lab=sgate_p}
C {lab_pin.sym} 2420 -340 0 1 {name=l486 lab=vss}
C {lab_pin.sym} 2420 -310 0 1 {name=l487 lab=vss}

T {output sets} 2660 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=Moutput_p[4:0] W=44.22 L=5.66 nf=1}
C {lab_pin.sym} 2680 -700 0 0 {name=l400 lab=ogate_p}
C {lab_pin.sym} 2720 -730 0 1 {name=l401 lab=sb}
C {lab_pin.sym} 2720 -700 0 1 {name=l402 lab=sb}
C {lab_pin.sym} 2720 -670 0 1 {name=l403 lab=i_p}
T {O1, 5 devices at codes 48 to 63, 250 um2
each for offset, at 12.8 nA per square like
O0. Their width places the code-63 gain} 2660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -760 0 0 {name=Moutjoin_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2920 -760 0 0 {name=l404 lab=qen}
C {lab_pin.sym} 2960 -790 0 1 {name=l405 lab=ogate_p}
C {lab_pin.sym} 2960 -760 0 1 {name=l406 lab=vss}
C {lab_pin.sym} 2960 -730 0 1 {name=l407 lab=h_p}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -640 0 0 {name=Moutpark_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2920 -640 0 0 {name=l408 lab=qen}
C {lab_pin.sym} 2960 -670 0 1 {name=l409 lab=sb}
C {lab_pin.sym} 2960 -640 0 1 {name=l410 lab=sb}
C {lab_pin.sym} 2960 -610 0 1 {name=l411 lab=ogate_p}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -700 0 0 {name=Mzero_p[4:0] W=22.11 L=2.83 nf=1}
C {lab_pin.sym} 3160 -700 0 0 {name=l412 lab=zgate_p}
C {lab_pin.sym} 3200 -730 0 1 {name=l413 lab=sb}
C {lab_pin.sym} 3200 -700 0 1 {name=l414 lab=sb}
C {lab_pin.sym} 3200 -670 0 1 {name=l415 lab=i_p}
T {O0, 5 units of 1.25 unit widths at
the unit L: 6.25 units at 12.8 nA per
square, the density of every input unit} 3140 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -760 0 0 {name=Mzjoin_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 3400 -760 0 0 {name=l416 lab=qen_b}
C {lab_pin.sym} 3440 -790 0 1 {name=l417 lab=zgate_p}
C {lab_pin.sym} 3440 -760 0 1 {name=l418 lab=vss}
C {lab_pin.sym} 3440 -730 0 1 {name=l419 lab=in_p}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -640 0 0 {name=Mzpark_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 3400 -640 0 0 {name=l420 lab=qen_b}
C {lab_pin.sym} 3440 -670 0 1 {name=l421 lab=sb}
C {lab_pin.sym} 3440 -640 0 1 {name=l422 lab=sb}
C {lab_pin.sym} 3440 -610 0 1 {name=l423 lab=zgate_p}
T {Each set is switched at its gate like
the input groups, so the set that is
off adds no gate to H} 3380 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Minput0_n W=17.69 L=2.83 nf=1}
C {lab_pin.sym} -20 900 0 0 {name=l301 lab=gate0_n}
C {lab_pin.sym} 20 870 0 1 {name=l302 lab=sa}
C {lab_pin.sym} 20 900 0 1 {name=l303 lab=sa}
C {lab_pin.sym} 20 930 0 1 {name=l304 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 240 900 0 0 {name=Minput1_n[1:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 220 900 0 0 {name=l305 lab=gate1_n}
C {lab_pin.sym} 260 870 0 1 {name=l306 lab=sa}
C {lab_pin.sym} 260 900 0 1 {name=l307 lab=sa}
C {lab_pin.sym} 260 930 0 1 {name=l308 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 480 900 0 0 {name=Minput2_n[3:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 460 900 0 0 {name=l309 lab=gate2_n}
C {lab_pin.sym} 500 870 0 1 {name=l310 lab=sa}
C {lab_pin.sym} 500 900 0 1 {name=l311 lab=sa}
C {lab_pin.sym} 500 930 0 1 {name=l312 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=Minput3_n[7:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 700 900 0 0 {name=l313 lab=gate3_n}
C {lab_pin.sym} 740 870 0 1 {name=l314 lab=sa}
C {lab_pin.sym} 740 900 0 1 {name=l315 lab=sa}
C {lab_pin.sym} 740 930 0 1 {name=l316 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=Minput4_n[15:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 940 900 0 0 {name=l317 lab=gate4_n}
C {lab_pin.sym} 980 870 0 1 {name=l318 lab=sa}
C {lab_pin.sym} 980 900 0 1 {name=l319 lab=sa}
C {lab_pin.sym} 980 930 0 1 {name=l320 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Minput5_n[31:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 1180 900 0 0 {name=l321 lab=gate5_n}
C {lab_pin.sym} 1220 870 0 1 {name=l322 lab=sa}
C {lab_pin.sym} 1220 900 0 1 {name=l323 lab=sa}
C {lab_pin.sym} 1220 930 0 1 {name=l324 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=Minputq_n[7:0] W=35.38 L=5.66 nf=1}
C {lab_pin.sym} 1420 900 0 0 {name=l325 lab=qgate_n}
C {lab_pin.sym} 1460 870 0 1 {name=l326 lab=sa}
C {lab_pin.sym} 1460 900 0 1 {name=l327 lab=sa}
C {lab_pin.sym} 1460 930 0 1 {name=l328 lab=in_n}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mjoin_n[5:0] W=1 L=0.15 nf=1}
C {lab_pin.sym} -20 240 0 0 {name=l329 lab=en5,en4,en3,en2,en1,en0}
C {lab_pin.sym} 20 210 0 1 {name=l330 lab=gate5_n,gate4_n,gate3_n,gate2_n,gate1_n,gate0_n}
C {lab_pin.sym} 20 240 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l332 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=Mpark_n[5:0] W=1 L=0.15 nf=1}
C {lab_pin.sym} -20 360 0 0 {name=l333 lab=en5,en4,en3,en2,en1,en0}
C {lab_pin.sym} 20 330 0 1 {name=l334 lab=sa}
C {lab_pin.sym} 20 360 0 1 {name=l335 lab=sa}
C {lab_pin.sym} 20 390 0 1 {name=l336 lab=gate5_n,gate4_n,gate3_n,gate2_n,gate1_n,gate0_n}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=Mqjoin_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 240 0 0 {name=l337 lab=qen}
C {lab_pin.sym} 500 210 0 1 {name=l338 lab=qgate_n}
C {lab_pin.sym} 500 240 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 500 270 0 1 {name=l340 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 480 360 0 0 {name=Mqpark_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 360 0 0 {name=l341 lab=qen}
C {lab_pin.sym} 500 330 0 1 {name=l342 lab=sa}
C {lab_pin.sym} 500 360 0 1 {name=l343 lab=sa}
C {lab_pin.sym} 500 390 0 1 {name=l344 lab=qgate_n}

C {sky130_fd_pr/pfet_01v8.sym} 760 300 0 0 {name=Mreplica_n W=35.38 L=5.66 nf=1}
C {lab_pin.sym} 740 300 0 0 {name=l117 lab=rgate_n}
C {lab_pin.sym} 780 270 0 1 {name=l118 lab=sa}
C {lab_pin.sym} 780 300 0 1 {name=l119 lab=sa}
C {lab_pin.sym} 780 330 0 1 {name=l120 lab=replica_n}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=Mrgate_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 940 240 0 0 {name=l121 lab=qen}
C {lab_pin.sym} 980 210 0 1 {name=l122 lab=rgate_n}
C {lab_pin.sym} 980 240 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 980 270 0 1 {name=l124 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 960 360 0 0 {name=Mrpark_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 940 360 0 0 {name=l125 lab=qen}
C {lab_pin.sym} 980 330 0 1 {name=l126 lab=sa}
C {lab_pin.sym} 980 360 0 1 {name=l127 lab=sa}
C {lab_pin.sym} 980 390 0 1 {name=l128 lab=rgate_n}
C {sky130_fd_pr/nfet_01v8.sym} 1160 440 0 0 {name=Mrmirror_n W=4 L=4 nf=1}
C {lab_pin.sym} 1140 440 0 0 {name=l129 lab=replica_n}
C {lab_pin.sym} 1180 410 0 1 {name=l130 lab=replica_n}
C {lab_pin.sym} 1180 440 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1180 470 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 440 0 0 {name=Mrcopy_n W=4 L=4 nf=1}
C {lab_pin.sym} 1340 440 0 0 {name=l133 lab=replica_n}
C {lab_pin.sym} 1380 410 0 1 {name=l134 lab=tail_gate_n}
C {lab_pin.sym} 1380 440 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1380 470 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 240 0 0 {name=Mtaildiode_n W=25 L=1 nf=1}
C {lab_pin.sym} 1140 240 0 0 {name=l137 lab=tail_gate_n}
C {lab_pin.sym} 1180 210 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1180 240 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1180 270 0 1 {name=l140 lab=tail_gate_n}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=Mtailoff_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 1340 240 0 0 {name=l141 lab=qen}
C {lab_pin.sym} 1380 210 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1380 240 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1380 270 0 1 {name=l144 lab=tail_gate_n}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=Mtail_n[15:0] W=25 L=1 nf=1}
C {lab_pin.sym} 1580 240 0 0 {name=l145 lab=tail_gate_n}
C {lab_pin.sym} 1620 210 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1620 240 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 270 0 1 {name=l148 lab=p_n}

T {correction quad pair QB} 1860 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 360 0 0 {name=Msmall_n[7:0] W=44.22 L=5.66 nf=1}
C {lab_pin.sym} 1880 360 0 0 {name=l149 lab=sgate_n}
C {lab_pin.sym} 1920 330 0 1 {name=l150 lab=p_n}
C {lab_pin.sym} 1920 360 0 1 {name=l151 lab=p_n}
C {lab_pin.sym} 1920 390 0 1 {name=l152 lab=small_n}
C {sky130_fd_pr/pfet_01v8.sym} 2140 360 0 0 {name=Mlarge_n[7:0] W=71 L=2.84 nf=1}
C {lab_pin.sym} 2120 360 0 0 {name=l153 lab=h_n}
C {lab_pin.sym} 2160 330 0 1 {name=l154 lab=p_n}
C {lab_pin.sym} 2160 360 0 1 {name=l155 lab=p_n}
C {lab_pin.sym} 2160 390 0 1 {name=l156 lab=h_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 540 0 0 {name=Mqmirror_n W=48 L=16 nf=1}
C {lab_pin.sym} 1880 540 0 0 {name=l157 lab=small_n}
C {lab_pin.sym} 1920 510 0 1 {name=l158 lab=small_n}
C {lab_pin.sym} 1920 540 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1920 570 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 540 0 0 {name=Mqcopy_n W=48 L=16 nf=1}
C {lab_pin.sym} 2120 540 0 0 {name=l161 lab=small_n}
C {lab_pin.sym} 2160 510 0 1 {name=l162 lab=h_n}
C {lab_pin.sym} 2160 540 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2160 570 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=Mbypass_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 240 0 0 {name=l165 lab=qen_b}
C {lab_pin.sym} 2420 210 0 1 {name=l166 lab=h_n}
C {lab_pin.sym} 2420 240 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2420 270 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=Mwell_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 360 0 0 {name=l169 lab=qen_b}
C {lab_pin.sym} 2420 330 0 1 {name=l170 lab=p_n}
C {lab_pin.sym} 2420 360 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2420 390 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 540 0 0 {name=Msjoin_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 540 0 0 {name=l490 lab=qen}
C {lab_pin.sym} 2420 510 0 1 {name=l491 lab=sgate_n}
C {lab_pin.sym} 2420 540 0 1 {name=l492 lab=vss}
C {lab_pin.sym} 2420 570 0 1 {name=l493 lab=in_n}
C {sky130_fd_pr/nfet_01v8.sym} 2400 660 0 0 {name=Mspark_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 660 0 0 {name=l494 lab=qen_b}
C {lab_pin.sym} 2420 630 0 1 {name=l495 lab=sgate_n}
C {lab_pin.sym} 2420 660 0 1 {name=l496 lab=vss}
C {lab_pin.sym} 2420 690 0 1 {name=l497 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=Moutput_n[4:0] W=44.22 L=5.66 nf=1}
C {lab_pin.sym} 2680 300 0 0 {name=l440 lab=ogate_n}
C {lab_pin.sym} 2720 270 0 1 {name=l441 lab=sb}
C {lab_pin.sym} 2720 300 0 1 {name=l442 lab=sb}
C {lab_pin.sym} 2720 330 0 1 {name=l443 lab=i_n}
C {sky130_fd_pr/nfet_01v8.sym} 2940 240 0 0 {name=Moutjoin_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2920 240 0 0 {name=l444 lab=qen}
C {lab_pin.sym} 2960 210 0 1 {name=l445 lab=ogate_n}
C {lab_pin.sym} 2960 240 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 2960 270 0 1 {name=l447 lab=h_n}
C {sky130_fd_pr/pfet_01v8.sym} 2940 360 0 0 {name=Moutpark_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2920 360 0 0 {name=l448 lab=qen}
C {lab_pin.sym} 2960 330 0 1 {name=l449 lab=sb}
C {lab_pin.sym} 2960 360 0 1 {name=l450 lab=sb}
C {lab_pin.sym} 2960 390 0 1 {name=l451 lab=ogate_n}
C {sky130_fd_pr/pfet_01v8.sym} 3180 300 0 0 {name=Mzero_n[4:0] W=22.11 L=2.83 nf=1}
C {lab_pin.sym} 3160 300 0 0 {name=l452 lab=zgate_n}
C {lab_pin.sym} 3200 270 0 1 {name=l453 lab=sb}
C {lab_pin.sym} 3200 300 0 1 {name=l454 lab=sb}
C {lab_pin.sym} 3200 330 0 1 {name=l455 lab=i_n}
C {sky130_fd_pr/nfet_01v8.sym} 3420 240 0 0 {name=Mzjoin_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 3400 240 0 0 {name=l456 lab=qen_b}
C {lab_pin.sym} 3440 210 0 1 {name=l457 lab=zgate_n}
C {lab_pin.sym} 3440 240 0 1 {name=l458 lab=vss}
C {lab_pin.sym} 3440 270 0 1 {name=l459 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 3420 360 0 0 {name=Mzpark_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 3400 360 0 0 {name=l460 lab=qen_b}
C {lab_pin.sym} 3440 330 0 1 {name=l461 lab=sb}
C {lab_pin.sym} 3440 360 0 1 {name=l462 lab=sb}
C {lab_pin.sym} 3440 390 0 1 {name=l463 lab=zgate_n}
