v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=in_p}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=i_p}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=i_n}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=sa}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=sa_sense}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=sa_ref}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=cell_ibp}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=cell_ibn}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpass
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=sa}
T {pass: wide for 0.28 V drop at 15 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mbn
W=2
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
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=cell_ibn}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=cell_ibn}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=vss}
T {bias diode: 1 uA, L=4} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mks
W=1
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
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=cell_ibn}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=fs}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=vss}
T {follower sink: 0.5 uA} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mkr
W=1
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
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=cell_ibn}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=fr}
C {lab_pin.sym} 920 30 0 0 {name=l16 lab=vss}
T {follower sink: 0.5 uA} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mfs
W=4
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
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=sa_sense}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l20 lab=fs}
T {level shift: gate sits near vdd} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mfr
W=4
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
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=sa_ref}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l24 lab=fr}
T {level shift: matches Mfs} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mtail
W=0.5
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
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=cell_ibn}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=et}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=vss}
T {amp tail: 0.25 uA sets crossover} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mes
W=20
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
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=fs}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=ys}
C {lab_pin.sym} 2120 30 0 0 {name=l32 lab=et}
T {error pair: wide for tail headroom at ss} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mer
W=20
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
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=fr}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l35 lab=x}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=et}
T {error pair: wide for tail headroom at ss} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=Mls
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
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=ys}
C {lab_pin.sym} 320 250 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 320 220 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 280 0 0 {name=l40 lab=ys}
T {mirror load: L=2} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=Mlr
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
C {lab_pin.sym} 580 250 0 0 {name=l41 lab=ys}
C {lab_pin.sym} 620 250 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 280 0 0 {name=l44 lab=x}
T {mirror load: L=2} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=Mbleed
W=2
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
C {lab_pin.sym} 880 250 0 0 {name=l45 lab=cell_ibn}
C {lab_pin.sym} 920 250 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l47 lab=sa}
C {lab_pin.sym} 920 280 0 0 {name=l48 lab=vss}
T {bleed: 1 uA keeps pass gm at code 1} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M1
W=141.5
L=2.83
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
C {lab_pin.sym} 1180 250 0 0 {name=l49 lab=in_p}
C {lab_pin.sym} 1220 250 0 0 {name=l50 lab=sa}
C {lab_pin.sym} 1220 220 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 1220 280 0 0 {name=l52 lab=in_p}
T {input pair: W/L 50 for log conformance, area for offset} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M2
W=141.5
L=2.83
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
C {lab_pin.sym} 1480 250 0 0 {name=l53 lab=in_n}
C {lab_pin.sym} 1520 250 0 0 {name=l54 lab=sa}
C {lab_pin.sym} 1520 220 0 0 {name=l55 lab=sa}
C {lab_pin.sym} 1520 280 0 0 {name=l56 lab=in_n}
T {input pair: W/L 50 for log conformance, area for offset} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=M3
W=141.5
L=2.83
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
C {lab_pin.sym} 1780 250 0 0 {name=l57 lab=h1}
C {lab_pin.sym} 1820 250 0 0 {name=l58 lab=sb}
C {lab_pin.sym} 1820 220 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 1820 280 0 0 {name=l60 lab=i_p}
T {output pair: same W and L as M1} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=M4
W=141.5
L=2.83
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
C {lab_pin.sym} 2080 250 0 0 {name=l61 lab=h2}
C {lab_pin.sym} 2120 250 0 0 {name=l62 lab=sb}
C {lab_pin.sym} 2120 220 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 2120 280 0 0 {name=l64 lab=i_n}
T {output pair: same W and L as M2} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mbp
W=200
L=2
nf=8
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
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=cell_ibp}
C {lab_pin.sym} 20 500 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=l68 lab=cell_ibp}
T {I_B diode: W/L 100} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mib
W=200
L=2
nf=8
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
C {lab_pin.sym} 280 500 0 0 {name=l69 lab=cell_ibp}
C {lab_pin.sym} 320 500 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 320 470 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 320 530 0 0 {name=l72 lab=sb}
T {I_B tail: W/L 100 for 0.11 V drop at code 1} 360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=Qr1
W=17.7
L=2.83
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
C {lab_pin.sym} 580 500 0 0 {name=l73 lab=in_p}
C {lab_pin.sym} 620 500 0 0 {name=l74 lab=sa}
C {lab_pin.sym} 620 470 0 0 {name=l75 lab=sa}
C {lab_pin.sym} 620 530 0 0 {name=l76 lab=r1}
T {split of input device: W/8, same L} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Qra1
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
C {lab_pin.sym} 880 500 0 0 {name=l77 lab=r1}
C {lab_pin.sym} 920 500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 920 470 0 0 {name=l79 lab=r1}
C {lab_pin.sym} 920 530 0 0 {name=l80 lab=vss}
T {replica mirror: 1:1, L=4} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Qrb1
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
C {lab_pin.sym} 1180 500 0 0 {name=l81 lab=r1}
C {lab_pin.sym} 1220 500 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1220 470 0 0 {name=l83 lab=t1}
C {lab_pin.sym} 1220 530 0 0 {name=l84 lab=vss}
T {replica mirror: 1:1, L=4} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=Qtd1
W=25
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
C {lab_pin.sym} 1480 500 0 0 {name=l85 lab=t1}
C {lab_pin.sym} 1520 500 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1520 470 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 530 0 0 {name=l88 lab=t1}
T {tail diode} 1560 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=Qt1
W=400
L=1
nf=16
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
C {lab_pin.sym} 1780 500 0 0 {name=l89 lab=t1}
C {lab_pin.sym} 1820 500 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1820 470 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 530 0 0 {name=l92 lab=p1}
T {quad tail: 16 fingers of the diode give 2 I1} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=Qs1
W=148.9
L=2.68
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
C {lab_pin.sym} 2080 500 0 0 {name=l93 lab=in_p}
C {lab_pin.sym} 2120 500 0 0 {name=l94 lab=p1}
C {lab_pin.sym} 2120 470 0 0 {name=l95 lab=p1}
C {lab_pin.sym} 2120 530 0 0 {name=l96 lab=q1}
T {quad small: density k=0.9 of M1} 2160 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=Ql1
W=297.8
L=1.34
nf=12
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
C {lab_pin.sym} -20 750 0 0 {name=l97 lab=h1}
C {lab_pin.sym} 20 750 0 0 {name=l98 lab=p1}
C {lab_pin.sym} 20 720 0 0 {name=l99 lab=p1}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=h1}
T {quad large: density c k, c=1/4} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=Qma1
W=12
L=12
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
C {lab_pin.sym} 280 750 0 0 {name=l101 lab=q1}
C {lab_pin.sym} 320 750 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 320 720 0 0 {name=l103 lab=q1}
C {lab_pin.sym} 320 780 0 0 {name=l104 lab=vss}
T {quad mirror: 144 um2, offset} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=Qmb1
W=12
L=12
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
C {lab_pin.sym} 580 750 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 620 750 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l107 lab=h1}
C {lab_pin.sym} 620 780 0 0 {name=l108 lab=vss}
T {quad mirror: 144 um2, offset} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=Qr2
W=17.7
L=2.83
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
C {lab_pin.sym} 880 750 0 0 {name=l109 lab=in_n}
C {lab_pin.sym} 920 750 0 0 {name=l110 lab=sa}
C {lab_pin.sym} 920 720 0 0 {name=l111 lab=sa}
C {lab_pin.sym} 920 780 0 0 {name=l112 lab=r2}
T {split of input device: W/8, same L} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=Qra2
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
C {lab_pin.sym} 1180 750 0 0 {name=l113 lab=r2}
C {lab_pin.sym} 1220 750 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l115 lab=r2}
C {lab_pin.sym} 1220 780 0 0 {name=l116 lab=vss}
T {replica mirror: 1:1, L=4} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=Qrb2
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
C {lab_pin.sym} 1480 750 0 0 {name=l117 lab=r2}
C {lab_pin.sym} 1520 750 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1520 720 0 0 {name=l119 lab=t2}
C {lab_pin.sym} 1520 780 0 0 {name=l120 lab=vss}
T {replica mirror: 1:1, L=4} 1560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=Qtd2
W=25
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
C {lab_pin.sym} 1780 750 0 0 {name=l121 lab=t2}
C {lab_pin.sym} 1820 750 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1820 720 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 780 0 0 {name=l124 lab=t2}
T {tail diode} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 750 0 0 {name=Qt2
W=400
L=1
nf=16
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
C {lab_pin.sym} 2080 750 0 0 {name=l125 lab=t2}
C {lab_pin.sym} 2120 750 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2120 720 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2120 780 0 0 {name=l128 lab=p2}
T {quad tail: 16 fingers of the diode give 2 I1} 2160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Qs2
W=148.9
L=2.68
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
C {lab_pin.sym} -20 1000 0 0 {name=l129 lab=in_n}
C {lab_pin.sym} 20 1000 0 0 {name=l130 lab=p2}
C {lab_pin.sym} 20 970 0 0 {name=l131 lab=p2}
C {lab_pin.sym} 20 1030 0 0 {name=l132 lab=q2}
T {quad small: density k=0.9 of M1} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=Ql2
W=297.8
L=1.34
nf=12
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
C {lab_pin.sym} 280 1000 0 0 {name=l133 lab=h2}
C {lab_pin.sym} 320 1000 0 0 {name=l134 lab=p2}
C {lab_pin.sym} 320 970 0 0 {name=l135 lab=p2}
C {lab_pin.sym} 320 1030 0 0 {name=l136 lab=h2}
T {quad large: density c k, c=1/4} 360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=Qma2
W=12
L=12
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
C {lab_pin.sym} 580 1000 0 0 {name=l137 lab=q2}
C {lab_pin.sym} 620 1000 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 620 970 0 0 {name=l139 lab=q2}
C {lab_pin.sym} 620 1030 0 0 {name=l140 lab=vss}
T {quad mirror: 144 um2, offset} 660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=Qmb2
W=12
L=12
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
C {lab_pin.sym} 880 1000 0 0 {name=l141 lab=q2}
C {lab_pin.sym} 920 1000 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 920 970 0 0 {name=l143 lab=h2}
C {lab_pin.sym} 920 1030 0 0 {name=l144 lab=vss}
T {quad mirror: 144 um2, offset} 960 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=Cc model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l145 lab=x}
C {lab_pin.sym} 0 2030 0 0 {name=l146 lab=sa}
T {Miller compensation: 0.8 pF} 40 1990 0 0 0.2 0.2 {}
