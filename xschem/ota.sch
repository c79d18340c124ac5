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
C {iopin.sym} -400 -440 0 0 {name=p5 lab=out_p}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=out_n}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=cm_p}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=cm_n}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vocm}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=ota_ibp}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ota_ibn}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPB0
W=32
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
C {lab_pin.sym} -20 -500 0 0 {name=l1 lab=ota_ibp}
C {lab_pin.sym} 20 -500 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -530 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=l4 lab=ota_ibp}
T {1 uA reference diode} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPB1
W=32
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
C {lab_pin.sym} 280 -500 0 0 {name=l5 lab=ota_ibp}
C {lab_pin.sym} 320 -500 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -530 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -470 0 0 {name=l8 lab=vbn2}
T {1 uA to CMFB tail bias} 360 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MPB2
W=32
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
C {lab_pin.sym} 580 -500 0 0 {name=l9 lab=ota_ibp}
C {lab_pin.sym} 620 -500 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 620 -530 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -470 0 0 {name=l12 lab=vcn}
T {1 uA to cascode bias} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MPB4
W=32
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
C {lab_pin.sym} 880 -500 0 0 {name=l13 lab=ota_ibp}
C {lab_pin.sym} 920 -500 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 920 -530 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 -470 0 0 {name=l16 lab=vbt}
T {1 uA to tail bias} 960 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MPB3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 -500 0 0 {name=l17 lab=ota_ibp}
C {lab_pin.sym} 1220 -500 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 -530 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 -470 0 0 {name=l20 lab=kick}
T {weak start-up pull-up} 1260 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MNB2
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
C {lab_pin.sym} 280 -300 0 0 {name=l21 lab=vbn2}
C {lab_pin.sym} 320 -300 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 -330 0 0 {name=l23 lab=vbn2}
C {lab_pin.sym} 320 -270 0 0 {name=l24 lab=vss}
T {1 uA unit for the CMFB tail} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNCB
W=1
L=20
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
C {lab_pin.sym} 580 -300 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 620 -300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 620 -330 0 0 {name=l27 lab=vcn}
C {lab_pin.sym} 620 -270 0 0 {name=l28 lab=vss}
T {long and narrow, puts the sink drains near 0.35 V} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MNBT
W=20
L=10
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
C {lab_pin.sym} 880 -300 0 0 {name=l29 lab=vbt}
C {lab_pin.sym} 920 -300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 920 -330 0 0 {name=l31 lab=vbt}
C {lab_pin.sym} 920 -270 0 0 {name=l32 lab=vss}
T {tail unit, L 10 for low gds} 960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCR[1:0]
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
C {lab_pin.sym} -20 0 0 0 {name=l33 lab=vcn}
C {lab_pin.sym} 20 0 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l35 lab=ota_ibn}
C {lab_pin.sym} 20 30 0 0 {name=l36 lab=nref}
T {cascodes, same units as the sinks} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNRA_1
W=6
L=20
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
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=ota_ibn}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l43 lab=nref}
C {lab_pin.sym} 20 230 0 0 {name=l44 lab=mnra_1}
T {reference, two sink stacks} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MNRA_2
W=6
L=20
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
C {lab_pin.sym} -20 350 0 0 {name=l45 lab=ota_ibn}
C {lab_pin.sym} 20 350 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l47 lab=mnra_1}
C {lab_pin.sym} 20 380 0 0 {name=l48 lab=mnra_2}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNRA_3
W=6
L=20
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
C {lab_pin.sym} -20 500 0 0 {name=l49 lab=ota_ibn}
C {lab_pin.sym} 20 500 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=mnra_2}
C {lab_pin.sym} 20 530 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNRB_1
W=6
L=20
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
C {lab_pin.sym} 280 200 0 0 {name=l53 lab=ota_ibn}
C {lab_pin.sym} 320 200 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l55 lab=nref}
C {lab_pin.sym} 320 230 0 0 {name=l56 lab=mnrb_1}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=MNRB_2
W=6
L=20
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
C {lab_pin.sym} 280 350 0 0 {name=l57 lab=ota_ibn}
C {lab_pin.sym} 320 350 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l59 lab=mnrb_1}
C {lab_pin.sym} 320 380 0 0 {name=l60 lab=mnrb_2}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNRB_3
W=6
L=20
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
C {lab_pin.sym} 280 500 0 0 {name=l61 lab=ota_ibn}
C {lab_pin.sym} 320 500 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 320 470 0 0 {name=l63 lab=mnrb_2}
C {lab_pin.sym} 320 530 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCS1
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
C {lab_pin.sym} 580 0 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 620 0 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l67 lab=in_p}
C {lab_pin.sym} 620 30 0 0 {name=l68 lab=nsp}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNS1_1
W=6
L=20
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
C {lab_pin.sym} 580 200 0 0 {name=l69 lab=ota_ibn}
C {lab_pin.sym} 620 200 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l71 lab=nsp}
C {lab_pin.sym} 620 230 0 0 {name=l72 lab=mns1_1}
T {sink 0.5 uA, 3 x L 20 in series for 0.2 % matching} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MNS1_2
W=6
L=20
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
C {lab_pin.sym} 580 350 0 0 {name=l73 lab=ota_ibn}
C {lab_pin.sym} 620 350 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l75 lab=mns1_1}
C {lab_pin.sym} 620 380 0 0 {name=l76 lab=mns1_2}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MNS1_3
W=6
L=20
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
C {lab_pin.sym} 580 500 0 0 {name=l77 lab=ota_ibn}
C {lab_pin.sym} 620 500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 620 470 0 0 {name=l79 lab=mns1_2}
C {lab_pin.sym} 620 530 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MCS2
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
C {lab_pin.sym} 880 0 0 0 {name=l81 lab=vcn}
C {lab_pin.sym} 920 0 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l83 lab=in_n}
C {lab_pin.sym} 920 30 0 0 {name=l84 lab=nsn}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNS2_1
W=6
L=20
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
C {lab_pin.sym} 880 200 0 0 {name=l85 lab=ota_ibn}
C {lab_pin.sym} 920 200 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 920 170 0 0 {name=l87 lab=nsn}
C {lab_pin.sym} 920 230 0 0 {name=l88 lab=mns2_1}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MNS2_2
W=6
L=20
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
C {lab_pin.sym} 880 350 0 0 {name=l89 lab=ota_ibn}
C {lab_pin.sym} 920 350 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 920 320 0 0 {name=l91 lab=mns2_1}
C {lab_pin.sym} 920 380 0 0 {name=l92 lab=mns2_2}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNS2_3
W=6
L=20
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
C {lab_pin.sym} 880 500 0 0 {name=l93 lab=ota_ibn}
C {lab_pin.sym} 920 500 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 920 470 0 0 {name=l95 lab=mns2_2}
C {lab_pin.sym} 920 530 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M3
W=16
L=4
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
C {lab_pin.sym} -20 750 0 0 {name=l97 lab=vg1}
C {lab_pin.sym} 20 750 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 720 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l100 lab=x1p}
T {load 1 uA, 64 um2 for offset} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M4
W=16
L=4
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
C {lab_pin.sym} 280 750 0 0 {name=l101 lab=vg1}
C {lab_pin.sym} 320 750 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 320 720 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 320 780 0 0 {name=l104 lab=x1n}
C {sky130_fd_pr/res_xhigh_po.sym} 450 600 0 0 {name=RLP
W=0.35
L=270
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 450 570 0 0 {name=l105 lab=x1p}
C {lab_pin.sym} 450 630 0 0 {name=l106 lab=vg1}
C {lab_pin.sym} 430 600 0 0 {name=l107 lab=vss}
T {2 MOhm, x1 CM sets the load gates} 490 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 600 600 0 0 {name=RLN
W=0.35
L=270
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l108 lab=x1n}
C {lab_pin.sym} 600 630 0 0 {name=l109 lab=vg1}
C {lab_pin.sym} 580 600 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M1
W=40
L=2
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
C {lab_pin.sym} -20 950 0 0 {name=l111 lab=in_p}
C {lab_pin.sym} 20 950 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 20 920 0 0 {name=l113 lab=x1p}
C {lab_pin.sym} 20 980 0 0 {name=l114 lab=tail}
T {input pair, weak inversion, 80 um2 for offset} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=M2
W=40
L=2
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
C {lab_pin.sym} 280 950 0 0 {name=l115 lab=in_n}
C {lab_pin.sym} 320 950 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 320 920 0 0 {name=l117 lab=x1n}
C {lab_pin.sym} 320 980 0 0 {name=l118 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 150 1150 0 0 {name=M5[1:0]
W=20
L=10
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
C {lab_pin.sym} 130 1150 0 0 {name=l119 lab=vbt}
C {lab_pin.sym} 170 1150 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 170 1120 0 0 {name=l121 lab=tail}
C {lab_pin.sym} 170 1180 0 0 {name=l122 lab=vss}
T {tail 2 uA, two units} 210 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=M6P
W=64
L=4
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
C {lab_pin.sym} 680 750 0 0 {name=l127 lab=x1p}
C {lab_pin.sym} 720 750 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 720 720 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 720 780 0 0 {name=l130 lab=out_p}
T {4 x load width, 4 uA} 760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=M6N
W=64
L=4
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
C {lab_pin.sym} 980 750 0 0 {name=l131 lab=x1n}
C {lab_pin.sym} 1020 750 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 1020 720 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1020 780 0 0 {name=l134 lab=out_n}
C {sky130_fd_pr/nfet_01v8.sym} 700 1050 0 0 {name=M7P[3:0]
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
C {lab_pin.sym} 680 1050 0 0 {name=l135 lab=vbc}
C {lab_pin.sym} 720 1050 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 720 1020 0 0 {name=l137 lab=out_p}
C {lab_pin.sym} 720 1080 0 0 {name=l138 lab=vss}
T {4 uA sink, driven by the CMFB} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=M7N[3:0]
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
C {lab_pin.sym} 680 1250 0 0 {name=l151 lab=vbc}
C {lab_pin.sym} 720 1250 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 720 1220 0 0 {name=l153 lab=out_n}
C {lab_pin.sym} 720 1280 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 750 0 0 {name=RZP
W=0.35
L=73
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 720 0 0 {name=l167 lab=x1p}
C {lab_pin.sym} 1900 780 0 0 {name=l168 lab=zp}
C {lab_pin.sym} 1880 750 0 0 {name=l169 lab=vss}
T {zero nulling, about 75 kOhm, res_high_po: its linear model cannot overflow while the solver steps} 1940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 950 0 0 {name=CCP model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 920 0 0 {name=l170 lab=zp}
C {lab_pin.sym} 1900 980 0 0 {name=l171 lab=out_p}
T {Miller 2.6 pF, crossover near 1 MHz} 1940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 750 0 0 {name=RZN
W=0.35
L=73
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 720 0 0 {name=l172 lab=x1n}
C {lab_pin.sym} 2100 780 0 0 {name=l173 lab=zn}
C {lab_pin.sym} 2080 750 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 950 0 0 {name=CCN model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 920 0 0 {name=l175 lab=zn}
C {lab_pin.sym} 2100 980 0 0 {name=l176 lab=out_n}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 0 0 0 {name=RCP
W=0.35
L=270
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l177 lab=cm_p}
C {lab_pin.sym} 2400 30 0 0 {name=l178 lab=cmsense}
C {lab_pin.sym} 2380 0 0 0 {name=l179 lab=vss}
T {CM sense, 2 MOhm, light load next to 800 kOhm} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2600 0 0 0 {name=RCN
W=0.35
L=270
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l180 lab=cm_n}
C {lab_pin.sym} 2600 30 0 0 {name=l181 lab=cmsense}
C {lab_pin.sym} 2580 0 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CCMP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l183 lab=cm_p}
C {lab_pin.sym} 2400 230 0 0 {name=l184 lab=cmsense}
T {0.3 pF, keeps the sense wide-band} 2440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 200 0 0 {name=CCMN model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 170 0 0 {name=l185 lab=cm_n}
C {lab_pin.sym} 2600 230 0 0 {name=l186 lab=cmsense}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=M11
W=4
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
C {lab_pin.sym} 2380 450 0 0 {name=l187 lab=vcmfb}
C {lab_pin.sym} 2420 450 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 2420 420 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2420 480 0 0 {name=l190 lab=vcmfb}
T {0.5 uA, short for a fast mirror} 2460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 450 0 0 {name=M13[1:0]
W=4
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
C {lab_pin.sym} 2580 450 0 0 {name=l191 lab=vcmfb}
C {lab_pin.sym} 2620 450 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 2620 420 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 2620 480 0 0 {name=l194 lab=vbc}
T {two units, 1 uA} 2660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 650 0 0 {name=MN7D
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
C {lab_pin.sym} 2580 650 0 0 {name=l199 lab=vbc}
C {lab_pin.sym} 2620 650 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 2620 620 0 0 {name=l201 lab=vbc}
C {lab_pin.sym} 2620 680 0 0 {name=l202 lab=vss}
T {sink unit, 1 uA} 2660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 450 0 0 {name=M12
W=4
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
C {lab_pin.sym} 2880 450 0 0 {name=l203 lab=cmref}
C {lab_pin.sym} 2920 450 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 2920 420 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2920 480 0 0 {name=l206 lab=cmref}
T {matches M11} 2960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 650 0 0 {name=M8
W=16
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
C {lab_pin.sym} 2380 650 0 0 {name=l207 lab=cmsense}
C {lab_pin.sym} 2420 650 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 2420 620 0 0 {name=l209 lab=vcmfb}
C {lab_pin.sym} 2420 680 0 0 {name=l210 lab=cmtail}
T {CMFB pair, 64 um2 for CM offset} 2460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 650 0 0 {name=M9
W=16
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
C {lab_pin.sym} 2880 650 0 0 {name=l211 lab=vocm}
C {lab_pin.sym} 2920 650 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 2920 620 0 0 {name=l213 lab=cmref}
C {lab_pin.sym} 2920 680 0 0 {name=l214 lab=cmtail}
C {sky130_fd_pr/nfet_01v8.sym} 2650 850 0 0 {name=M10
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
C {lab_pin.sym} 2630 850 0 0 {name=l215 lab=vbn2}
C {lab_pin.sym} 2670 850 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 2670 820 0 0 {name=l217 lab=cmtail}
C {lab_pin.sym} 2670 880 0 0 {name=l218 lab=vss}
T {CMFB tail 1 uA} 2710 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MSD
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
C {lab_pin.sym} 3180 0 0 0 {name=l219 lab=cmsense}
C {lab_pin.sym} 3220 0 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 3220 -30 0 0 {name=l221 lab=kick}
C {lab_pin.sym} 3220 30 0 0 {name=l222 lab=vss}
T {releases once the output CM passes about 0.4 V} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MSP
W=1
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
C {lab_pin.sym} 3180 300 0 0 {name=l223 lab=kick}
C {lab_pin.sym} 3220 300 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 3220 270 0 0 {name=l225 lab=x1p}
C {lab_pin.sym} 3220 330 0 0 {name=l226 lab=vss}
T {pulls the second-stage gates low at power-up} 3260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MSN
W=1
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
C {lab_pin.sym} 3480 300 0 0 {name=l227 lab=kick}
C {lab_pin.sym} 3520 300 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 3520 270 0 0 {name=l229 lab=x1n}
C {lab_pin.sym} 3520 330 0 0 {name=l230 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -500 0 0 {name=MOFFP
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
C {lab_pin.sym} 3880 -500 0 0 {name=l300 lab=pd}
C {lab_pin.sym} 3920 -530 0 0 {name=l301 lab=out_p}
C {lab_pin.sym} 3920 -500 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 3920 -470 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -340 0 0 {name=MOFFN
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
C {lab_pin.sym} 3880 -340 0 0 {name=l304 lab=pd}
C {lab_pin.sym} 3920 -370 0 0 {name=l305 lab=out_n}
C {lab_pin.sym} 3920 -340 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 3920 -310 0 0 {name=l307 lab=vss}
T {outputs to vss in power-down} 3960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -500 0 0 {name=MTAILOFF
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
C {lab_pin.sym} 4280 -500 0 0 {name=l308 lab=pd}
C {lab_pin.sym} 4320 -530 0 0 {name=l309 lab=vbt}
C {lab_pin.sym} 4320 -500 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 4320 -470 0 0 {name=l311 lab=vss}
T {tail off} 4360 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -340 0 0 {name=MKICKOFF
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
C {lab_pin.sym} 4280 -340 0 0 {name=l312 lab=pd}
C {lab_pin.sym} 4320 -370 0 0 {name=l313 lab=kick}
C {lab_pin.sym} 4320 -340 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 4320 -310 0 0 {name=l315 lab=vss}
T {Holds kick low. With the outputs at vss the start-up detector would let kick rise and turn M6P and M6N fully on.} 4360 -350 0 0 0.2 0.2 {}
