v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=sa}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=sa_sense}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=sa_ref}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=sb}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=cell_ibp}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=cell_ibn}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=pd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=start}
T {S_A regulator} 320 -480 0 0 0.4 0.4 {}
T {I_B source} 1920 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mbn[3:0]
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=cell_ibn}
C {lab_pin.sym} 20 270 0 1 {name=l2 lab=cell_ibn}
C {lab_pin.sym} 20 300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l4 lab=vss}
T {bias diode: four 0.25 uA units, L=4} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mfs
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=sa_sense}
C {lab_pin.sym} 340 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 30 0 1 {name=l8 lab=fs}
T {follower: W=16 keeps its V_GS low, so the tail has headroom at ss_cold} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=Mks
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 300 0 0 {name=l9 lab=cell_ibn}
C {lab_pin.sym} 340 270 0 1 {name=l10 lab=fs}
C {lab_pin.sym} 340 300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 340 330 0 1 {name=l12 lab=vss}
T {follower sink: one unit} 260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mfr
W=16
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 0 0 0 {name=l13 lab=sa_ref}
C {lab_pin.sym} 660 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=l16 lab=fr}
T {follower: matches Mfs} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 300 0 0 {name=Mkr
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 300 0 0 {name=l17 lab=cell_ibn}
C {lab_pin.sym} 660 270 0 1 {name=l18 lab=fr}
C {lab_pin.sym} 660 300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 330 0 1 {name=l20 lab=vss}
T {follower sink: one unit} 580 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -300 0 0 {name=Mls
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 -300 0 0 {name=l21 lab=ys}
C {lab_pin.sym} 980 -330 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 980 -300 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 980 -270 0 1 {name=l24 lab=ys}
T {mirror load, L=2} 900 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mes
W=40
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 0 0 0 {name=l25 lab=fs}
C {lab_pin.sym} 980 -30 0 1 {name=l26 lab=ys}
C {lab_pin.sym} 980 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 30 0 1 {name=l28 lab=et}
T {error pair: weak inversion, low V_GS for the tail} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=Mlr
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 -300 0 0 {name=l29 lab=ys}
C {lab_pin.sym} 1300 -330 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1300 -300 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1300 -270 0 1 {name=l32 lab=x}
T {mirror load, L=2} 1220 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mer
W=40
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 0 0 0 {name=l33 lab=fr}
C {lab_pin.sym} 1300 -30 0 1 {name=l34 lab=x}
C {lab_pin.sym} 1300 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1300 30 0 1 {name=l36 lab=et}
T {error pair: matches Mes} 1220 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 300 0 0 {name=Mtail
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1100 300 0 0 {name=l37 lab=cell_ibn}
C {lab_pin.sym} 1140 270 0 1 {name=l38 lab=et}
C {lab_pin.sym} 1140 300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1140 330 0 1 {name=l40 lab=vss}
T {tail: L=8 for about 0.15 uA, which sets the crossover} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=Mpass
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -300 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1620 -330 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=l44 lab=sa}
T {pass: 0.28 V drop at 12.5 uA} 1540 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l45 lab=x}
C {lab_pin.sym} 1600 30 0 1 {name=l46 lab=sa}
T {Miller 1.8 pF: the input diodes' gate nodes load sa at code 1} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=Mcd
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1900 0 0 0 {name=l47 lab=cg}
C {lab_pin.sym} 1940 -30 0 1 {name=l48 lab=sa}
C {lab_pin.sym} 1940 0 0 1 {name=l49 lab=sa}
C {lab_pin.sym} 1940 30 0 1 {name=l50 lab=cg}
T {one V_SG below sa, at the density of Mcas} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=Mbleed[3:0]
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1900 300 0 0 {name=l51 lab=cell_ibn}
C {lab_pin.sym} 1940 270 0 1 {name=l52 lab=cg}
C {lab_pin.sym} 1940 300 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1940 330 0 1 {name=l54 lab=vss}
T {bleed: four units, 1 uA keeps the pass gm up at code 1} 1860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=Mcas
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 0 0 0 {name=l55 lab=cg}
C {lab_pin.sym} 2260 -30 0 1 {name=l56 lab=bd}
C {lab_pin.sym} 2260 0 0 1 {name=l57 lab=bd}
C {lab_pin.sym} 2260 30 0 1 {name=l58 lab=cell_ibp}
T {series device: holds the drain of Mbp at sa} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -300 0 0 {name=Mbp
W=80
L=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -300 0 0 {name=l59 lab=cell_ibp}
C {lab_pin.sym} 2260 -330 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2260 -300 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2260 -270 0 1 {name=l62 lab=bd}
T {I_B reference: same V_SD as Mib} 2180 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -300 0 0 {name=Mib
W=80
L=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 -300 0 0 {name=l63 lab=cell_ibp}
C {lab_pin.sym} 2580 -330 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2580 -300 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2580 -270 0 1 {name=l66 lab=sb}
T {I_B tail: W/L 5 in moderate inversion, 1280 um2 for matching} 2500 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=Minvp
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 -500 0 0 {name=l300 lab=pd}
C {lab_pin.sym} 3020 -530 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 3020 -500 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 3020 -470 0 0 {name=l303 lab=pd_b}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -340 0 0 {name=Minvn
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 -340 0 0 {name=l304 lab=pd}
C {lab_pin.sym} 3020 -370 0 0 {name=l305 lab=pd_b}
C {lab_pin.sym} 3020 -340 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 3020 -310 0 0 {name=l307 lab=vss}
T {power-down inverter} 3060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -500 0 0 {name=Mpassoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -500 0 0 {name=l308 lab=pd_b}
C {lab_pin.sym} 3420 -530 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 3420 -500 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 3420 -470 0 0 {name=l311 lab=x}
T {pass device off} 3460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -180 0 0 {name=Mibnoff
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -180 0 0 {name=l316 lab=pd}
C {lab_pin.sym} 3420 -210 0 0 {name=l317 lab=cell_ibn}
C {lab_pin.sym} 3420 -180 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 3420 -150 0 0 {name=l319 lab=vss}
T {amplifier, followers and bleed off} 3460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -500 0 0 {name=Mboostswitch
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3780 -500 0 0 {name=l330 lab=start}
C {lab_pin.sym} 3820 -530 0 0 {name=l331 lab=et}
C {lab_pin.sym} 3820 -500 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 3820 -470 0 0 {name=l333 lab=boost}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -340 0 0 {name=Mboost[3:0]
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3780 -340 0 0 {name=l334 lab=cell_ibn}
C {lab_pin.sym} 3820 -370 0 0 {name=l335 lab=boost}
C {lab_pin.sym} 3820 -340 0 0 {name=l336 lab=vss}
C {lab_pin.sym} 3820 -310 0 0 {name=l337 lab=vss}
T {Slew boost: four more tail units while start is high. The tail alone slews S_A through Cc at about 0.08 V/us, and S_A falls by up to 1 V while the channel wakes.} 3860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -500 0 0 {name=Mibboostswitch
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4180 -500 0 0 {name=l360 lab=start}
C {lab_pin.sym} 4220 -530 0 0 {name=l361 lab=cell_ibp}
C {lab_pin.sym} 4220 -500 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 4220 -470 0 0 {name=l363 lab=ibboost}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -340 0 0 {name=Mibboost[3:0]
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4180 -340 0 0 {name=l364 lab=cell_ibn}
C {lab_pin.sym} 4220 -370 0 0 {name=l365 lab=ibboost}
C {lab_pin.sym} 4220 -340 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 4220 -310 0 0 {name=l367 lab=vss}
T {I_B gate boost: 1 uA more on cell_ibp while start is high. After a sleep, or a power-up with pd high, the gate line starts near vdd, and I_B must settle before start releases the input nodes.} 4260 -420 0 0 0.2 0.2 {}
