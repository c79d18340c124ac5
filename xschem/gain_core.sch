v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {torus-vga gain core: input segments, correction quad, output pair} -640 -980 0 0 0.5 0.5 {}
T {branch 1 (G1 = in_p, H1 = h_p, P1 = p_p)} 0 -900 0 0 0.4 0.4 {}
T {branch 2 (G2 = in_n, H2 = h_n, P2 = p_n), the mirror image of branch 1} 0 100 0 0 0.4 0.4 {}
T {every loop unit is W/L 17.69/2.83, the same device everywhere} -640 -940 0 0 0.25 0.25 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=in_p}
C {iopin.sym} -600 -680 0 0 {name=p4 lab=in_n}
C {iopin.sym} -600 -640 0 0 {name=p5 lab=i_p}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=i_n}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=sa}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=sb}
C {iopin.sym} -600 -480 0 0 {name=p9 lab=rng}
C {iopin.sym} -600 -440 0 0 {name=p10 lab=qen}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=qen_b}

T {input segments} 0 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=Mdiode_p W=17.69 L=2.83 nf=1}
C {lab_pin.sym} -20 -700 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 20 -730 0 1 {name=l2 lab=sa}
C {lab_pin.sym} 20 -700 0 1 {name=l3 lab=sa}
C {lab_pin.sym} 20 -670 0 1 {name=l4 lab=in_p}
T {1/8 segment, always on:
80 nA at code 1 is 12.8 nA
per square, in the flat slope band} -40 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -700 0 0 {name=Msegment_p[6:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 220 -700 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 260 -730 0 1 {name=l6 lab=sa}
C {lab_pin.sym} 260 -700 0 1 {name=l7 lab=sa}
C {lab_pin.sym} 260 -670 0 1 {name=l8 lab=in_p}
T {7/8 segment: its gate joins G
from code 8, so the input
density stays 12.8 to 100 nA
per square at every code} 200 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -760 0 0 {name=Mgate_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 -760 0 0 {name=l9 lab=rng}
C {lab_pin.sym} 500 -790 0 1 {name=l10 lab=gate_p}
C {lab_pin.sym} 500 -760 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 -730 0 1 {name=l12 lab=in_p}
C {sky130_fd_pr/pfet_01v8.sym} 480 -640 0 0 {name=Mpark_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 -640 0 0 {name=l13 lab=rng}
C {lab_pin.sym} 500 -670 0 1 {name=l14 lab=sa}
C {lab_pin.sym} 500 -640 0 1 {name=l15 lab=sa}
C {lab_pin.sym} 500 -610 0 1 {name=l16 lab=gate_p}
T {The segment is switched at its
gate, which carries no current,
so G keeps the segment's gate
capacitance out below code 8.
Off, the gate is parked at S_A.} 440 -580 0 0 0.2 0.2 {}

T {quad tail replica} 760 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -700 0 0 {name=Mreplica_p W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 740 -700 0 0 {name=l17 lab=rgate_p}
C {lab_pin.sym} 780 -730 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 780 -700 0 1 {name=l19 lab=sa}
C {lab_pin.sym} 780 -670 0 1 {name=l20 lab=replica_p}
T {one input unit: I1/8
at codes 32 to 63} 720 -640 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 -640 0 0 {name=Msmall_p[7:0] W=18.62 L=2.83 nf=1}
C {lab_pin.sym} 1880 -640 0 0 {name=l49 lab=in_p}
C {lab_pin.sym} 1920 -670 0 1 {name=l50 lab=p_p}
C {lab_pin.sym} 1920 -640 0 1 {name=l51 lab=p_p}
C {lab_pin.sym} 1920 -610 0 1 {name=l52 lab=small_p}
T {small device: 8 units 5 % wider than
the input unit, k = 0.95, set by the
peak error at code 63 at all corners} 1860 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -640 0 0 {name=Mlarge_p[7:0] W=35.5 L=1.42 nf=1}
C {lab_pin.sym} 2120 -640 0 0 {name=l53 lab=h_p}
C {lab_pin.sym} 2160 -670 0 1 {name=l54 lab=p_p}
C {lab_pin.sym} 2160 -640 0 1 {name=l55 lab=p_p}
C {lab_pin.sym} 2160 -610 0 1 {name=l56 lab=h_p}
T {large device: W/L 200, a quarter
of the input density (c k = 1/4)} 2100 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -460 0 0 {name=Mqmirror_p W=24 L=8 nf=1}
C {lab_pin.sym} 1880 -460 0 0 {name=l57 lab=small_p}
C {lab_pin.sym} 1920 -490 0 1 {name=l58 lab=small_p}
C {lab_pin.sym} 1920 -460 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1920 -430 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -460 0 0 {name=Mqcopy_p W=24 L=8 nf=1}
C {lab_pin.sym} 2120 -460 0 0 {name=l61 lab=small_p}
C {lab_pin.sym} 2160 -490 0 1 {name=l62 lab=h_p}
C {lab_pin.sym} 2160 -460 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2160 -430 0 1 {name=l64 lab=vss}
T {1:1 mirror, 192 um2 for offset, overdrive
0.15 V at 9 uA leaves room at H = 0.28 V} 1860 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -760 0 0 {name=Mbypass_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 -760 0 0 {name=l65 lab=qen_b}
C {lab_pin.sym} 2420 -790 0 1 {name=l66 lab=h_p}
C {lab_pin.sym} 2420 -760 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2420 -730 0 1 {name=l68 lab=in_p}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -640 0 0 {name=Mwell_p W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 -640 0 0 {name=l69 lab=qen_b}
C {lab_pin.sym} 2420 -670 0 1 {name=l70 lab=p_p}
C {lab_pin.sym} 2420 -640 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2420 -610 0 1 {name=l72 lab=in_p}
T {Below code 32 H and the quad's
well both follow G, so the quad's
gates add nothing to G.} 2360 -580 0 0 0.2 0.2 {}

T {output pair} 2660 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 0 {name=Moutput_p[4:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 2680 -700 0 0 {name=l73 lab=h_p}
C {lab_pin.sym} 2720 -730 0 1 {name=l74 lab=sb}
C {lab_pin.sym} 2720 -700 0 1 {name=l75 lab=sb}
C {lab_pin.sym} 2720 -670 0 1 {name=l76 lab=i_p}
T {5 units: 16 nA per square
at codes 32 to 63} 2660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -700 0 0 {name=Moutseg_p[2:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 2920 -700 0 0 {name=l77 lab=h_p}
C {lab_pin.sym} 2960 -730 0 1 {name=l78 lab=sb}
C {lab_pin.sym} 2960 -700 0 1 {name=l79 lab=sb}
C {lab_pin.sym} 2960 -670 0 1 {name=l80 lab=segment_p}
T {3 more units while qen = 0:
10 nA per square below code 32} 2900 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -760 0 0 {name=Moutswitch_p W=8 L=0.15 nf=1}
C {lab_pin.sym} 3160 -760 0 0 {name=l81 lab=qen_b}
C {lab_pin.sym} 3200 -790 0 1 {name=l82 lab=segment_p}
C {lab_pin.sym} 3200 -760 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3200 -730 0 1 {name=l84 lab=i_p}
T {wide, so the segment's V_SD
stays with the pair's at ss_cold} 3140 -700 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mdiode_n W=17.69 L=2.83 nf=1}
C {lab_pin.sym} -20 300 0 0 {name=l101 lab=in_n}
C {lab_pin.sym} 20 270 0 1 {name=l102 lab=sa}
C {lab_pin.sym} 20 300 0 1 {name=l103 lab=sa}
C {lab_pin.sym} 20 330 0 1 {name=l104 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 240 300 0 0 {name=Msegment_n[6:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 220 300 0 0 {name=l105 lab=gate_n}
C {lab_pin.sym} 260 270 0 1 {name=l106 lab=sa}
C {lab_pin.sym} 260 300 0 1 {name=l107 lab=sa}
C {lab_pin.sym} 260 330 0 1 {name=l108 lab=in_n}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=Mgate_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 240 0 0 {name=l109 lab=rng}
C {lab_pin.sym} 500 210 0 1 {name=l110 lab=gate_n}
C {lab_pin.sym} 500 240 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 500 270 0 1 {name=l112 lab=in_n}
C {sky130_fd_pr/pfet_01v8.sym} 480 360 0 0 {name=Mpark_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 460 360 0 0 {name=l113 lab=rng}
C {lab_pin.sym} 500 330 0 1 {name=l114 lab=sa}
C {lab_pin.sym} 500 360 0 1 {name=l115 lab=sa}
C {lab_pin.sym} 500 390 0 1 {name=l116 lab=gate_n}

C {sky130_fd_pr/pfet_01v8.sym} 760 300 0 0 {name=Mreplica_n W=17.69 L=2.83 nf=1}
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 360 0 0 {name=Msmall_n[7:0] W=18.62 L=2.83 nf=1}
C {lab_pin.sym} 1880 360 0 0 {name=l149 lab=in_n}
C {lab_pin.sym} 1920 330 0 1 {name=l150 lab=p_n}
C {lab_pin.sym} 1920 360 0 1 {name=l151 lab=p_n}
C {lab_pin.sym} 1920 390 0 1 {name=l152 lab=small_n}
C {sky130_fd_pr/pfet_01v8.sym} 2140 360 0 0 {name=Mlarge_n[7:0] W=35.5 L=1.42 nf=1}
C {lab_pin.sym} 2120 360 0 0 {name=l153 lab=h_n}
C {lab_pin.sym} 2160 330 0 1 {name=l154 lab=p_n}
C {lab_pin.sym} 2160 360 0 1 {name=l155 lab=p_n}
C {lab_pin.sym} 2160 390 0 1 {name=l156 lab=h_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 540 0 0 {name=Mqmirror_n W=24 L=8 nf=1}
C {lab_pin.sym} 1880 540 0 0 {name=l157 lab=small_n}
C {lab_pin.sym} 1920 510 0 1 {name=l158 lab=small_n}
C {lab_pin.sym} 1920 540 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1920 570 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 540 0 0 {name=Mqcopy_n W=24 L=8 nf=1}
C {lab_pin.sym} 2120 540 0 0 {name=l161 lab=small_n}
C {lab_pin.sym} 2160 510 0 1 {name=l162 lab=h_n}
C {lab_pin.sym} 2160 540 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2160 570 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 240 0 0 {name=Mbypass_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 240 0 0 {name=l165 lab=qen_b}
C {lab_pin.sym} 2420 210 0 1 {name=l166 lab=h_n}
C {lab_pin.sym} 2420 240 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2420 270 0 1 {name=l168 lab=in_n}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=Mwell_n W=1 L=0.15 nf=1}
C {lab_pin.sym} 2380 360 0 0 {name=l169 lab=qen_b}
C {lab_pin.sym} 2420 330 0 1 {name=l170 lab=p_n}
C {lab_pin.sym} 2420 360 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2420 390 0 1 {name=l172 lab=in_n}

C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=Moutput_n[4:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 2680 300 0 0 {name=l173 lab=h_n}
C {lab_pin.sym} 2720 270 0 1 {name=l174 lab=sb}
C {lab_pin.sym} 2720 300 0 1 {name=l175 lab=sb}
C {lab_pin.sym} 2720 330 0 1 {name=l176 lab=i_n}
C {sky130_fd_pr/pfet_01v8.sym} 2940 300 0 0 {name=Moutseg_n[2:0] W=17.69 L=2.83 nf=1}
C {lab_pin.sym} 2920 300 0 0 {name=l177 lab=h_n}
C {lab_pin.sym} 2960 270 0 1 {name=l178 lab=sb}
C {lab_pin.sym} 2960 300 0 1 {name=l179 lab=sb}
C {lab_pin.sym} 2960 330 0 1 {name=l180 lab=segment_n}
C {sky130_fd_pr/nfet_01v8.sym} 3180 240 0 0 {name=Moutswitch_n W=8 L=0.15 nf=1}
C {lab_pin.sym} 3160 240 0 0 {name=l181 lab=qen_b}
C {lab_pin.sym} 3200 210 0 1 {name=l182 lab=segment_n}
C {lab_pin.sym} 3200 240 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3200 270 0 1 {name=l184 lab=i_n}
