v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=dac_bias}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=sa_ref}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vocm}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=cell_ibp}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=cell_ibn}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=ota_ibp}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=ota_ibn}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=start}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=pd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=sleep}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -500 0 0 {name=R1
W=0.35
L=18
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=ng}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
T {cascode level, I R about 0.1 V} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=M1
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
C {lab_pin.sym} -20 -340 0 0 {name=l4 lab=iref}
C {lab_pin.sym} 20 -340 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 -370 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 20 -310 0 0 {name=l7 lab=nx0}
T {reference cascode} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M2
W=4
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
C {lab_pin.sym} -20 -180 0 0 {name=l8 lab=ng}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 -210 0 0 {name=l10 lab=nx0}
C {lab_pin.sym} 20 -150 0 0 {name=l11 lab=nstack0}
T {reference, upper half of a 4/40 stack} 60 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=M3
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
C {lab_pin.sym} -20 -20 0 0 {name=l12 lab=cascode_gate}
C {lab_pin.sym} 20 -20 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=l14 lab=cell_ibp}
C {lab_pin.sym} 20 10 0 0 {name=l15 lab=nx1}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M4
W=4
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
C {lab_pin.sym} -20 140 0 0 {name=l16 lab=ng}
C {lab_pin.sym} 20 140 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 110 0 0 {name=l18 lab=nx1}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=nstack1}
T {cell_ibp sink, 1:1} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5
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
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=cascode_gate}
C {lab_pin.sym} 20 300 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l22 lab=ota_ibp}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=nx2}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M6
W=4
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
C {lab_pin.sym} -20 460 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 20 460 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=nx2}
C {lab_pin.sym} 20 490 0 0 {name=l27 lab=nstack2}
T {ota_ibp sink, 1:1} 60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=M7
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
C {lab_pin.sym} -20 620 0 0 {name=l28 lab=cascode_gate}
C {lab_pin.sym} 20 620 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 590 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 20 650 0 0 {name=l31 lab=nx3}
C {sky130_fd_pr/nfet_01v8.sym} 420 -500 0 0 {name=M8
W=4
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
C {lab_pin.sym} 400 -500 0 0 {name=l32 lab=ng}
C {lab_pin.sym} 440 -500 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 440 -530 0 0 {name=l34 lab=nx3}
C {lab_pin.sym} 440 -470 0 0 {name=l35 lab=nstack3}
T {PMOS reference sink, 1:1} 480 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -340 0 0 {name=M10
W=2.0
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
C {lab_pin.sym} 400 -340 0 0 {name=l36 lab=sink_gate}
C {lab_pin.sym} 440 -340 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 440 -370 0 0 {name=l38 lab=ga}
C {lab_pin.sym} 440 -310 0 0 {name=l39 lab=vss}
T {sa_ref branch, 0.25 uA, no cascode: ga is 0.34 V at ss_cold} 480 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 840 -500 0 0 {name=R2
W=0.35
L=8
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -530 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 840 -470 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 820 -500 0 0 {name=l42 lab=vdd}
T {cascode level, I R about 0.1 V} 880 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -340 0 0 {name=M11
W=40
L=0.5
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
C {lab_pin.sym} 820 -340 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 860 -340 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 860 -370 0 0 {name=l45 lab=px0}
C {lab_pin.sym} 860 -310 0 0 {name=l46 lab=pg}
T {reference cascode} 900 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -180 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -180 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 860 -180 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 860 -210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 860 -150 0 0 {name=l50 lab=px0}
T {reference, upper half of a 4/40 stack} 900 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -20 0 0 {name=M13
W=40
L=0.5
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
C {lab_pin.sym} 820 -20 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 860 -20 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 860 -50 0 0 {name=l53 lab=px1}
C {lab_pin.sym} 860 10 0 0 {name=l54 lab=cell_ibn}
C {sky130_fd_pr/pfet_01v8.sym} 840 140 0 0 {name=M14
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 140 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 860 140 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 860 110 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 860 170 0 0 {name=l58 lab=px1}
T {cell_ibn source, 1:1} 900 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M15
W=40
L=0.5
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
C {lab_pin.sym} 820 300 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 860 300 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 860 270 0 0 {name=l61 lab=px2}
C {lab_pin.sym} 860 330 0 0 {name=l62 lab=ota_ibn}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 460 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 860 460 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 860 430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 860 490 0 0 {name=l66 lab=px2}
T {ota_ibn source, 1:1} 900 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 620 0 0 {name=M17
W=38.4
L=0.5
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
C {lab_pin.sym} 820 620 0 0 {name=l67 lab=dac_cascode}
C {lab_pin.sym} 860 620 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 860 590 0 0 {name=l69 lab=px3}
C {lab_pin.sym} 860 650 0 0 {name=l70 lab=dac_bias}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -500 0 0 {name=M18
W=153.6
L=8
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
C {lab_pin.sym} 1240 -500 0 0 {name=l71 lab=dac_gate}
C {lab_pin.sym} 1280 -500 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1280 -530 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1280 -470 0 0 {name=l74 lab=px3}
T {dac_bias source, 0.96 uA for 12 DAC units, on the DAC reference} 1320 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -340 0 0 {name=M19
W=16.0
L=0.5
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
C {lab_pin.sym} 1240 -340 0 0 {name=l75 lab=pb}
C {lab_pin.sym} 1280 -340 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1280 -370 0 0 {name=l77 lab=px4}
C {lab_pin.sym} 1280 -310 0 0 {name=l78 lab=vocm}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -180 0 0 {name=M20
W=16.0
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
C {lab_pin.sym} 1240 -180 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 1280 -180 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1280 -210 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1280 -150 0 0 {name=l82 lab=px4}
T {vocm injection, 0.4 uA} 1320 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -20 0 0 {name=M21
W=10.0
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
C {lab_pin.sym} 1240 -20 0 0 {name=l83 lab=pg}
C {lab_pin.sym} 1280 -20 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1280 -50 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1280 10 0 0 {name=l86 lab=sa_ref}
T {follower load, 0.25 uA, no room for a cascode} 1320 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -500 0 0 {name=M24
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1660 -500 0 0 {name=l87 lab=pg}
C {lab_pin.sym} 1700 -500 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1700 -530 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1700 -470 0 0 {name=l90 lab=dac_start}
T {detector load, about 30 nA (W=2 gave 0.1 uA)} 1740 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -340 0 0 {name=M25
W=4.8
L=15
nf=2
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
C {lab_pin.sym} 1660 -340 0 0 {name=l91 lab=dac_bias}
C {lab_pin.sym} 1700 -340 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1700 -370 0 0 {name=l93 lab=dac_start}
C {lab_pin.sym} 1700 -310 0 0 {name=l94 lab=vss}
T {detector, one DAC sink unit: trips at 30 nA, 40 mV below final} 1740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -180 0 0 {name=M26
W=2
L=0.5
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
C {lab_pin.sym} 1660 -180 0 0 {name=l95 lab=dac_start}
C {lab_pin.sym} 1700 -180 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1700 -210 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1700 -150 0 0 {name=l98 lab=dac_bias}
T {charger, off once dac_bias is up} 1740 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 -500 0 0 {name=R3
W=0.35
L=126
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -530 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2100 -470 0 0 {name=l100 lab=sa}
C {lab_pin.sym} 2080 -500 0 0 {name=l101 lab=vss}
T {I R part of the 0.28 V drop} 2140 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -340 0 0 {name=M22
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2080 -340 0 0 {name=l102 lab=ga}
C {lab_pin.sym} 2120 -340 0 0 {name=l103 lab=sa}
C {lab_pin.sym} 2120 -370 0 0 {name=l104 lab=sa}
C {lab_pin.sym} 2120 -310 0 0 {name=l105 lab=ga}
T {dense diode, own well} 2160 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -180 0 0 {name=M23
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2080 -180 0 0 {name=l106 lab=ga}
C {lab_pin.sym} 2120 -180 0 0 {name=l107 lab=sa_ref}
C {lab_pin.sym} 2120 -210 0 0 {name=l108 lab=sa_ref}
C {lab_pin.sym} 2120 -150 0 0 {name=l109 lab=vss}
T {sparse follower, own well} 2160 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 -20 0 0 {name=R4
W=0.35
L=400
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -50 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 2100 10 0 0 {name=l111 lab=vocm}
C {lab_pin.sym} 2080 -20 0 0 {name=l112 lab=vss}
T {divider top} 2140 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2100 140 0 0 {name=R5
W=0.35
L=158
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 110 0 0 {name=l113 lab=vocm}
C {lab_pin.sym} 2100 170 0 0 {name=l114 lab=vocm_foot}
C {lab_pin.sym} 2080 140 0 0 {name=l115 lab=vss}
T {divider bottom} 2140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -500 0 0 {name=M27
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2500 -500 0 0 {name=l116 lab=pg}
C {lab_pin.sym} 2540 -500 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2540 -530 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2540 -470 0 0 {name=l119 lab=start_ramp}
T {timer charge, about 30 nA like M24} 2580 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -340 0 0 {name=M28
W=0.42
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
C {lab_pin.sym} 2500 -340 0 0 {name=l120 lab=dac_start}
C {lab_pin.sym} 2540 -340 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2540 -370 0 0 {name=l122 lab=start_ramp}
C {lab_pin.sym} 2540 -310 0 0 {name=l123 lab=vss}
T {timer reset while dac_start is high, L=1 against glitches} 2580 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 -180 0 0 {name=C1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} 2520 -210 0 0 {name=l124 lab=start_ramp}
C {lab_pin.sym} 2520 -150 0 0 {name=l125 lab=vss}
T {0.2 pF, about 6 us at 30 nA} 2560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -20 0 0 {name=M29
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
C {lab_pin.sym} 2500 -20 0 0 {name=l126 lab=start_ramp}
C {lab_pin.sym} 2540 -20 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2540 -50 0 0 {name=l128 lab=start_top}
C {lab_pin.sym} 2540 10 0 0 {name=l129 lab=start}
T {start follows vdd from the ramp on, and stays low in power-down} 2580 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 140 0 0 {name=M30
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
C {lab_pin.sym} 2500 140 0 0 {name=l130 lab=start_ramp}
C {lab_pin.sym} 2540 140 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2540 110 0 0 {name=l132 lab=start}
C {lab_pin.sym} 2540 170 0 0 {name=l133 lab=vss}
T {start at vss once the timer has run} 2580 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -500 0 0 {name=M31
W=4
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
C {lab_pin.sym} 2580 -500 0 0 {name=l200 lab=ng}
C {lab_pin.sym} 2620 -500 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 2620 -530 0 0 {name=l202 lab=nstack0}
C {lab_pin.sym} 2620 -470 0 0 {name=l203 lab=vss}
T {lower halves of the 4/40 mirror stacks} 2660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -340 0 0 {name=M32
W=4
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
C {lab_pin.sym} 2580 -340 0 0 {name=l204 lab=ng}
C {lab_pin.sym} 2620 -340 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 2620 -370 0 0 {name=l206 lab=nstack1}
C {lab_pin.sym} 2620 -310 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -180 0 0 {name=M33
W=4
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
C {lab_pin.sym} 2580 -180 0 0 {name=l208 lab=ng}
C {lab_pin.sym} 2620 -180 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 2620 -210 0 0 {name=l210 lab=nstack2}
C {lab_pin.sym} 2620 -150 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -20 0 0 {name=M34
W=4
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
C {lab_pin.sym} 2580 -20 0 0 {name=l212 lab=ng}
C {lab_pin.sym} 2620 -20 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 2620 -50 0 0 {name=l214 lab=nstack3}
C {lab_pin.sym} 2620 10 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -500 0 0 {name=M38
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
C {lab_pin.sym} 3380 -500 0 0 {name=l228 lab=cascode_gate}
C {lab_pin.sym} 3420 -500 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 3420 -530 0 0 {name=l230 lab=dac_cascode}
C {lab_pin.sym} 3420 -470 0 0 {name=l231 lab=dac_sink}
T {DAC PMOS reference sink, 1:1} 3460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -340 0 0 {name=M39
W=4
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
C {lab_pin.sym} 3380 -340 0 0 {name=l232 lab=ng}
C {lab_pin.sym} 3420 -340 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 3420 -370 0 0 {name=l234 lab=dac_sink}
C {lab_pin.sym} 3420 -310 0 0 {name=l235 lab=dac_stack}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -180 0 0 {name=M40
W=4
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
C {lab_pin.sym} 3380 -180 0 0 {name=l236 lab=ng}
C {lab_pin.sym} 3420 -180 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 3420 -210 0 0 {name=l238 lab=dac_stack}
C {lab_pin.sym} 3420 -150 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -340 0 0 {name=M41
W=40
L=0.5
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
C {lab_pin.sym} 3780 -340 0 0 {name=l240 lab=dac_cascode}
C {lab_pin.sym} 3820 -340 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 3820 -370 0 0 {name=l242 lab=dac_source}
C {lab_pin.sym} 3820 -310 0 0 {name=l243 lab=dac_gate}
T {DAC reference cascode} 3860 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -180 0 0 {name=M42
W=160
L=8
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
C {lab_pin.sym} 3780 -180 0 0 {name=l244 lab=dac_gate}
C {lab_pin.sym} 3820 -180 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 3820 -210 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 3820 -150 0 0 {name=l247 lab=dac_source}
T {DAC reference, 160/8 for matching} 3860 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3800 -500 0 0 {name=R6
W=0.35
L=8
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -530 0 0 {name=l190 lab=dac_gate}
C {lab_pin.sym} 3800 -470 0 0 {name=l191 lab=dac_cascode}
C {lab_pin.sym} 3780 -500 0 0 {name=l192 lab=vdd}
T {cascode level, I R about 0.1 V} 3840 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -500 0 0 {name=M43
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 -500 0 0 {name=l197 lab=pg}
C {lab_pin.sym} 3020 -500 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 3020 -530 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 3020 -470 0 0 {name=l189 lab=sink_gate}
T {1 uA into the sa_ref sink diode} 3060 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -340 0 0 {name=M44
W=8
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
C {lab_pin.sym} 2980 -340 0 0 {name=l193 lab=sink_gate}
C {lab_pin.sym} 3020 -340 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 3020 -370 0 0 {name=l195 lab=sink_gate}
C {lab_pin.sym} 3020 -310 0 0 {name=l196 lab=vss}
T {sa_ref sink diode, 8/4 like the old mirror, so M10 copies 1/4 of it} 3060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -500 0 0 {name=M45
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
C {lab_pin.sym} 4180 -500 0 0 {name=l300 lab=pd}
C {lab_pin.sym} 4220 -530 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 4220 -500 0 0 {name=l302 lab=vdd}
C {lab_pin.sym} 4220 -470 0 0 {name=l303 lab=pd_b}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -340 0 0 {name=M46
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
C {lab_pin.sym} 4180 -340 0 0 {name=l304 lab=pd}
C {lab_pin.sym} 4220 -370 0 0 {name=l305 lab=pd_b}
C {lab_pin.sym} 4220 -340 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 4220 -310 0 0 {name=l307 lab=vss}
T {power-down input buffer: pd_b, then sleep for the other blocks, so that every switch of the channel follows one threshold} 4260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -500 0 0 {name=M47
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
C {lab_pin.sym} 4580 -500 0 0 {name=l308 lab=pd_b}
C {lab_pin.sym} 4620 -530 0 0 {name=l309 lab=iref}
C {lab_pin.sym} 4620 -500 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 4620 -470 0 0 {name=l311 lab=cascode_gate}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -340 0 0 {name=M48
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
C {lab_pin.sym} 4580 -340 0 0 {name=l312 lab=sleep}
C {lab_pin.sym} 4620 -370 0 0 {name=l313 lab=iref}
C {lab_pin.sym} 4620 -340 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 4620 -310 0 0 {name=l315 lab=cascode_gate}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -180 0 0 {name=M49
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
C {lab_pin.sym} 4580 -180 0 0 {name=l316 lab=sleep}
C {lab_pin.sym} 4620 -210 0 0 {name=l317 lab=cascode_gate}
C {lab_pin.sym} 4620 -180 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 4620 -150 0 0 {name=l319 lab=vss}
T {Power-down cuts every NMOS branch at its cascode gate. ng and iref stay live, so the reference keeps its current, and the gate line carries no DC current through the switch.} 4660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -500 0 0 {name=M50
W=2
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
C {lab_pin.sym} 4980 -500 0 0 {name=l320 lab=pd_b}
C {lab_pin.sym} 5020 -530 0 0 {name=l321 lab=vocm_foot}
C {lab_pin.sym} 5020 -500 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 5020 -470 0 0 {name=l323 lab=vss}
T {vocm divider foot, 2 kOhm against 0.9 MOhm} 5060 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -500 0 0 {name=M51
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
C {lab_pin.sym} 5380 -500 0 0 {name=l324 lab=sleep}
C {lab_pin.sym} 5420 -530 0 0 {name=l325 lab=start_ramp}
C {lab_pin.sym} 5420 -500 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 5420 -470 0 0 {name=l327 lab=vss}
T {timer reset, so it counts from the pd edge} 5460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -340 0 0 {name=M52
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
C {lab_pin.sym} 5380 -340 0 0 {name=l328 lab=sleep}
C {lab_pin.sym} 5420 -370 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 5420 -340 0 0 {name=l330 lab=vdd}
C {lab_pin.sym} 5420 -310 0 0 {name=l331 lab=start_top}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -180 0 0 {name=M53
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
C {lab_pin.sym} 5380 -180 0 0 {name=l332 lab=sleep}
C {lab_pin.sym} 5420 -210 0 0 {name=l333 lab=start}
C {lab_pin.sym} 5420 -180 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 5420 -150 0 0 {name=l335 lab=vss}
T {start is NOR of start_ramp and pd} 5460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -500 0 0 {name=M54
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
C {lab_pin.sym} 5780 -500 0 0 {name=l336 lab=sleep}
C {lab_pin.sym} 5820 -530 0 0 {name=l337 lab=dac_start}
C {lab_pin.sym} 5820 -500 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 5820 -470 0 0 {name=l339 lab=vss}
T {detector held low, so M26 stays off} 5860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -180 0 0 {name=M55
W=2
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
C {lab_pin.sym} 4180 -180 0 0 {name=l350 lab=pd_b}
C {lab_pin.sym} 4220 -210 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 4220 -180 0 0 {name=l352 lab=vdd}
C {lab_pin.sym} 4220 -150 0 0 {name=l353 lab=sleep}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -20 0 0 {name=M56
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
C {lab_pin.sym} 4180 -20 0 0 {name=l354 lab=pd_b}
C {lab_pin.sym} 4220 -50 0 0 {name=l355 lab=sleep}
C {lab_pin.sym} 4220 -20 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 4220 10 0 0 {name=l357 lab=vss}
