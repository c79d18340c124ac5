v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=d0}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=d1}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=d2}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=d3}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=d4}
C {iopin.sym} -600 -620 0 0 {name=p8 lab=d5}
C {iopin.sym} -600 -580 0 0 {name=p9 lab=dac_bias}
C {iopin.sym} -600 -540 0 0 {name=p10 lab=start}
C {iopin.sym} -600 -500 0 0 {name=p11 lab=in_p}
C {iopin.sym} -600 -460 0 0 {name=p12 lab=in_n}
C {iopin.sym} -600 -420 0 0 {name=p13 lab=en0}
C {iopin.sym} -600 -380 0 0 {name=p14 lab=en1}
C {iopin.sym} -600 -340 0 0 {name=p15 lab=en2}
C {iopin.sym} -600 -300 0 0 {name=p16 lab=en3}
C {iopin.sym} -600 -260 0 0 {name=p17 lab=en4}
C {iopin.sym} -600 -220 0 0 {name=p18 lab=en5}
C {iopin.sym} -600 -180 0 0 {name=p19 lab=qen}
C {iopin.sym} -600 -140 0 0 {name=p20 lab=qen_b}
C {iopin.sym} -600 -100 0 0 {name=p21 lab=pd}
T {bit inverters, one unit per bit} 0 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -960 0 0 {name=MBITP[5:0]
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
C {lab_pin.sym} -20 -960 0 0 {name=l1 lab=d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 20 -960 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -990 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -930 0 0 {name=l4 lab=db5,db4,db3,db2,db1,db0}
T {vdd inverter} 60 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MBITN[5:0]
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
C {lab_pin.sym} -20 -800 0 0 {name=l5 lab=d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 20 -800 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -830 0 0 {name=l7 lab=db5,db4,db3,db2,db1,db0}
C {lab_pin.sym} 20 -770 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -960 0 0 {name=MONP[5:0]
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 300 -960 0 0 {name=l9 lab=db5,db4,db3,db2,db1,db0}
C {lab_pin.sym} 340 -960 0 0 {name=l10 lab=dac_bias}
C {lab_pin.sym} 340 -990 0 0 {name=l11 lab=dac_bias}
C {lab_pin.sym} 340 -930 0 0 {name=l12 lab=on5,on4,on3,on2,on1,on0}
T {lvt: dac_bias gives a pfet_01v8 only 10 nA at ss_cold} 380 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -800 0 0 {name=MONN[5:0]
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
C {lab_pin.sym} 300 -800 0 0 {name=l13 lab=db5,db4,db3,db2,db1,db0}
C {lab_pin.sym} 340 -800 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 340 -830 0 0 {name=l15 lab=on5,on4,on3,on2,on1,on0}
C {lab_pin.sym} 340 -770 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -960 0 0 {name=MOFFP[5:0]
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -960 0 0 {name=l17 lab=d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 660 -960 0 0 {name=l18 lab=dac_bias}
C {lab_pin.sym} 660 -990 0 0 {name=l19 lab=dac_bias}
C {lab_pin.sym} 660 -930 0 0 {name=l20 lab=off5,off4,off3,off2,off1,off0}
C {sky130_fd_pr/nfet_01v8.sym} 640 -800 0 0 {name=MOFFN[5:0]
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
C {lab_pin.sym} 620 -800 0 0 {name=l21 lab=d5,d4,d3,d2,d1,d0}
C {lab_pin.sym} 660 -800 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 660 -830 0 0 {name=l23 lab=off5,off4,off3,off2,off1,off0}
C {lab_pin.sym} 660 -770 0 0 {name=l24 lab=vss}
T {gain core enables, 60 fF loads} 960 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -960 0 0 {name=MQENBP[2:0]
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
C {lab_pin.sym} 940 -960 0 0 {name=l180 lab=d5,d4,awake}
C {lab_pin.sym} 980 -960 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 980 -990 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 980 -930 0 0 {name=l183 lab=qen_b}
T {qen_b = not (d5 and d4 and awake), minimum NAND. Power-down holds the quad off, because its tails from vdd would copy the current that the receiver drives through the input devices} 1020 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -800 0 0 {name=MQENBN[2:0]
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
C {lab_pin.sym} 940 -800 0 0 {name=l184 lab=d5,d4,awake}
C {lab_pin.sym} 980 -800 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 980 -830 0 0 {name=l186 lab=qen_b,qen_stack,qen_stack2}
C {lab_pin.sym} 980 -770 0 0 {name=l187 lab=qen_stack,qen_stack2,vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -960 0 0 {name=MQENP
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
C {lab_pin.sym} 1260 -960 0 0 {name=l188 lab=qen_b}
C {lab_pin.sym} 1300 -960 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1300 -990 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1300 -930 0 0 {name=l191 lab=qen}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -800 0 0 {name=MQENN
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
C {lab_pin.sym} 1260 -800 0 0 {name=l192 lab=qen_b}
C {lab_pin.sym} 1300 -800 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1300 -830 0 0 {name=l194 lab=qen}
C {lab_pin.sym} 1300 -770 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -960 0 0 {name=MENBP[11:0]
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
C {lab_pin.sym} 1580 -960 0 0 {name=l196 lab=d5,d4,d3,d2,d1,d0,qen_b,qen_b,qen_b,qen_b,qen_b,qen_b}
C {lab_pin.sym} 1620 -960 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 1620 -990 0 0 {name=l198 lab=vdd}
C {lab_pin.sym} 1620 -930 0 0 {name=l199 lab=enb5,enb4,enb3,enb2,enb1,enb0,enb5,enb4,enb3,enb2,enb1,enb0}
T {enk = dk and qen_b for every bit, a NAND and an inverter.
For bits 4 and 5 this is d4 and not d5, and d5 and not d4.} 1660 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -800 0 0 {name=MENBN[11:0]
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
C {lab_pin.sym} 1580 -800 0 0 {name=l200 lab=d5,d4,d3,d2,d1,d0,qen_b,qen_b,qen_b,qen_b,qen_b,qen_b}
C {lab_pin.sym} 1620 -800 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1620 -830 0 0 {name=l202 lab=enb5,enb4,enb3,enb2,enb1,enb0,en_stack5,en_stack4,en_stack3,en_stack2,en_stack1,en_stack0}
C {lab_pin.sym} 1620 -770 0 0 {name=l203 lab=en_stack5,en_stack4,en_stack3,en_stack2,en_stack1,en_stack0,vss,vss,vss,vss,vss,vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -960 0 0 {name=MENP[5:0]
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
C {lab_pin.sym} 1900 -960 0 0 {name=l204 lab=enb5,enb4,enb3,enb2,enb1,enb0}
C {lab_pin.sym} 1940 -960 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1940 -990 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1940 -930 0 0 {name=l207 lab=en5,en4,en3,en2,en1,en0}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -800 0 0 {name=MENN[5:0]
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
C {lab_pin.sym} 1900 -800 0 0 {name=l208 lab=enb5,enb4,enb3,enb2,enb1,enb0}
C {lab_pin.sym} 1940 -800 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1940 -830 0 0 {name=l210 lab=en5,en4,en3,en2,en1,en0}
C {lab_pin.sym} 1940 -770 0 0 {name=l211 lab=vss}
T {reference} 0 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MCAS[11:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l25 lab=dac_bias}
C {lab_pin.sym} 20 -400 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 -430 0 0 {name=l27 lab=nd}
C {lab_pin.sym} 20 -370 0 0 {name=l28 lab=yr}
T {12 switch units, so yr matches every xp} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -240 0 0 {name=R1
W=0.35
L=5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -270 0 0 {name=l29 lab=dac_bias}
C {lab_pin.sym} 0 -210 0 0 {name=l30 lab=nd}
C {lab_pin.sym} -20 -240 0 0 {name=l31 lab=vss}
T {short: the V_GS step from sink to lvt switch sets most of yr} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MREF[11:0]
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
C {lab_pin.sym} -20 -80 0 0 {name=l32 lab=nd}
C {lab_pin.sym} 20 -80 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 -110 0 0 {name=l34 lab=yr}
C {lab_pin.sym} 20 -50 0 0 {name=l35 lab=vss}
T {12 units for 0.96 uA} 60 -90 0 0 0.2 0.2 {}
T {bit 0} 320 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -400 0 0 {name=MSWP0
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 300 -400 0 0 {name=l36 lab=on0}
C {lab_pin.sym} 340 -400 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 340 -430 0 0 {name=l38 lab=in_p}
C {lab_pin.sym} 340 -370 0 0 {name=l39 lab=xp0}
T {unit switch, lvt 2/0.5, one per sink} 380 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -240 0 0 {name=MDUMPP0
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 300 -240 0 0 {name=l40 lab=off0}
C {lab_pin.sym} 340 -240 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 340 -270 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 340 -210 0 0 {name=l43 lab=xp0}
T {dump, same unit, holds xp at yr} 380 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -80 0 0 {name=MSINKP0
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
C {lab_pin.sym} 300 -80 0 0 {name=l44 lab=nd}
C {lab_pin.sym} 340 -80 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 340 -110 0 0 {name=l46 lab=xp0}
C {lab_pin.sym} 340 -50 0 0 {name=l47 lab=vss}
T {unit sink 4.8/15, 80 nA: area for matching, W inside one bin} 380 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -400 0 0 {name=MSWN0
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -400 0 0 {name=l48 lab=on0}
C {lab_pin.sym} 660 -400 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 660 -430 0 0 {name=l50 lab=in_n}
C {lab_pin.sym} 660 -370 0 0 {name=l51 lab=xn0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -240 0 0 {name=MDUMPN0
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -240 0 0 {name=l52 lab=off0}
C {lab_pin.sym} 660 -240 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 660 -270 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 660 -210 0 0 {name=l55 lab=xn0}
C {sky130_fd_pr/nfet_01v8.sym} 640 -80 0 0 {name=MSINKN0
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
C {lab_pin.sym} 620 -80 0 0 {name=l56 lab=nd}
C {lab_pin.sym} 660 -80 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 660 -110 0 0 {name=l58 lab=xn0}
C {lab_pin.sym} 660 -50 0 0 {name=l59 lab=vss}
T {bit 1} 960 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -400 0 0 {name=MSWP1[1:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 -400 0 0 {name=l60 lab=on1}
C {lab_pin.sym} 980 -400 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 980 -430 0 0 {name=l62 lab=in_p}
C {lab_pin.sym} 980 -370 0 0 {name=l63 lab=xp1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -240 0 0 {name=MDUMPP1[1:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 940 -240 0 0 {name=l64 lab=off1}
C {lab_pin.sym} 980 -240 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 980 -270 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 980 -210 0 0 {name=l67 lab=xp1}
C {sky130_fd_pr/nfet_01v8.sym} 960 -80 0 0 {name=MSINKP1[1:0]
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
C {lab_pin.sym} 940 -80 0 0 {name=l68 lab=nd}
C {lab_pin.sym} 980 -80 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 980 -110 0 0 {name=l70 lab=xp1}
C {lab_pin.sym} 980 -50 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -400 0 0 {name=MSWN1[1:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 -400 0 0 {name=l72 lab=on1}
C {lab_pin.sym} 1300 -400 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1300 -430 0 0 {name=l74 lab=in_n}
C {lab_pin.sym} 1300 -370 0 0 {name=l75 lab=xn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -240 0 0 {name=MDUMPN1[1:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1260 -240 0 0 {name=l76 lab=off1}
C {lab_pin.sym} 1300 -240 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1300 -270 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1300 -210 0 0 {name=l79 lab=xn1}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -80 0 0 {name=MSINKN1[1:0]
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
C {lab_pin.sym} 1260 -80 0 0 {name=l80 lab=nd}
C {lab_pin.sym} 1300 -80 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1300 -110 0 0 {name=l82 lab=xn1}
C {lab_pin.sym} 1300 -50 0 0 {name=l83 lab=vss}
T {bit 2} 1600 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=MSWP2[3:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 -400 0 0 {name=l84 lab=on2}
C {lab_pin.sym} 1620 -400 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 -430 0 0 {name=l86 lab=in_p}
C {lab_pin.sym} 1620 -370 0 0 {name=l87 lab=xp2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -240 0 0 {name=MDUMPP2[3:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 -240 0 0 {name=l88 lab=off2}
C {lab_pin.sym} 1620 -240 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1620 -270 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1620 -210 0 0 {name=l91 lab=xp2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=MSINKP2[3:0]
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
C {lab_pin.sym} 1580 -80 0 0 {name=l92 lab=nd}
C {lab_pin.sym} 1620 -80 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1620 -110 0 0 {name=l94 lab=xp2}
C {lab_pin.sym} 1620 -50 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -400 0 0 {name=MSWN2[3:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1900 -400 0 0 {name=l96 lab=on2}
C {lab_pin.sym} 1940 -400 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1940 -430 0 0 {name=l98 lab=in_n}
C {lab_pin.sym} 1940 -370 0 0 {name=l99 lab=xn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -240 0 0 {name=MDUMPN2[3:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1900 -240 0 0 {name=l100 lab=off2}
C {lab_pin.sym} 1940 -240 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1940 -270 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1940 -210 0 0 {name=l103 lab=xn2}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -80 0 0 {name=MSINKN2[3:0]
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
C {lab_pin.sym} 1900 -80 0 0 {name=l104 lab=nd}
C {lab_pin.sym} 1940 -80 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1940 -110 0 0 {name=l106 lab=xn2}
C {lab_pin.sym} 1940 -50 0 0 {name=l107 lab=vss}
T {bit 3} 2240 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -400 0 0 {name=MSWP3[7:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -400 0 0 {name=l108 lab=on3}
C {lab_pin.sym} 2260 -400 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2260 -430 0 0 {name=l110 lab=in_p}
C {lab_pin.sym} 2260 -370 0 0 {name=l111 lab=xp3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -240 0 0 {name=MDUMPP3[7:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2220 -240 0 0 {name=l112 lab=off3}
C {lab_pin.sym} 2260 -240 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2260 -270 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 2260 -210 0 0 {name=l115 lab=xp3}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -80 0 0 {name=MSINKP3[7:0]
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
C {lab_pin.sym} 2220 -80 0 0 {name=l116 lab=nd}
C {lab_pin.sym} 2260 -80 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2260 -110 0 0 {name=l118 lab=xp3}
C {lab_pin.sym} 2260 -50 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 -400 0 0 {name=MSWN3[7:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2540 -400 0 0 {name=l120 lab=on3}
C {lab_pin.sym} 2580 -400 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2580 -430 0 0 {name=l122 lab=in_n}
C {lab_pin.sym} 2580 -370 0 0 {name=l123 lab=xn3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 -240 0 0 {name=MDUMPN3[7:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2540 -240 0 0 {name=l124 lab=off3}
C {lab_pin.sym} 2580 -240 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2580 -270 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2580 -210 0 0 {name=l127 lab=xn3}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -80 0 0 {name=MSINKN3[7:0]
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
C {lab_pin.sym} 2540 -80 0 0 {name=l128 lab=nd}
C {lab_pin.sym} 2580 -80 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2580 -110 0 0 {name=l130 lab=xn3}
C {lab_pin.sym} 2580 -50 0 0 {name=l131 lab=vss}
T {bit 4} 2880 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -400 0 0 {name=MSWP4[15:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2860 -400 0 0 {name=l132 lab=on4}
C {lab_pin.sym} 2900 -400 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2900 -430 0 0 {name=l134 lab=in_p}
C {lab_pin.sym} 2900 -370 0 0 {name=l135 lab=xp4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 -240 0 0 {name=MDUMPP4[15:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2860 -240 0 0 {name=l136 lab=off4}
C {lab_pin.sym} 2900 -240 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2900 -270 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2900 -210 0 0 {name=l139 lab=xp4}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -80 0 0 {name=MSINKP4[15:0]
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
C {lab_pin.sym} 2860 -80 0 0 {name=l140 lab=nd}
C {lab_pin.sym} 2900 -80 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2900 -110 0 0 {name=l142 lab=xp4}
C {lab_pin.sym} 2900 -50 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -400 0 0 {name=MSWN4[15:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3180 -400 0 0 {name=l144 lab=on4}
C {lab_pin.sym} 3220 -400 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 3220 -430 0 0 {name=l146 lab=in_n}
C {lab_pin.sym} 3220 -370 0 0 {name=l147 lab=xn4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 -240 0 0 {name=MDUMPN4[15:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3180 -240 0 0 {name=l148 lab=off4}
C {lab_pin.sym} 3220 -240 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 3220 -270 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 3220 -210 0 0 {name=l151 lab=xn4}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -80 0 0 {name=MSINKN4[15:0]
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
C {lab_pin.sym} 3180 -80 0 0 {name=l152 lab=nd}
C {lab_pin.sym} 3220 -80 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 3220 -110 0 0 {name=l154 lab=xn4}
C {lab_pin.sym} 3220 -50 0 0 {name=l155 lab=vss}
T {bit 5} 3520 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 -400 0 0 {name=MSWP5[31:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3500 -400 0 0 {name=l156 lab=on5}
C {lab_pin.sym} 3540 -400 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 3540 -430 0 0 {name=l158 lab=in_p}
C {lab_pin.sym} 3540 -370 0 0 {name=l159 lab=xp5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 -240 0 0 {name=MDUMPP5[31:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3500 -240 0 0 {name=l160 lab=off5}
C {lab_pin.sym} 3540 -240 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 3540 -270 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 3540 -210 0 0 {name=l163 lab=xp5}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -80 0 0 {name=MSINKP5[31:0]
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
C {lab_pin.sym} 3500 -80 0 0 {name=l164 lab=nd}
C {lab_pin.sym} 3540 -80 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 3540 -110 0 0 {name=l166 lab=xp5}
C {lab_pin.sym} 3540 -50 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 -400 0 0 {name=MSWN5[31:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3820 -400 0 0 {name=l168 lab=on5}
C {lab_pin.sym} 3860 -400 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 3860 -430 0 0 {name=l170 lab=in_n}
C {lab_pin.sym} 3860 -370 0 0 {name=l171 lab=xn5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 -240 0 0 {name=MDUMPN5[31:0]
W=2
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3820 -240 0 0 {name=l172 lab=off5}
C {lab_pin.sym} 3860 -240 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3860 -270 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 3860 -210 0 0 {name=l175 lab=xn5}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -80 0 0 {name=MSINKN5[31:0]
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
C {lab_pin.sym} 3820 -80 0 0 {name=l176 lab=nd}
C {lab_pin.sym} 3860 -80 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3860 -110 0 0 {name=l178 lab=xn5}
C {lab_pin.sym} 3860 -50 0 0 {name=l179 lab=vss}
T {start-up} 4160 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -400 0 0 {name=MPULLP[3:0]
W=0.6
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
C {lab_pin.sym} 4140 -400 0 0 {name=l212 lab=start}
C {lab_pin.sym} 4180 -400 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 4180 -430 0 0 {name=l214 lab=in_p,pull_p[2:0]}
C {lab_pin.sym} 4180 -370 0 0 {name=l215 lab=pull_p[2:0],vss}
T {timed pull-down: four 0.6/20 in series, about 1 uA while start is high} 4220 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -240 0 0 {name=MPULLN[3:0]
W=0.6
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
C {lab_pin.sym} 4140 -240 0 0 {name=l216 lab=start}
C {lab_pin.sym} 4180 -240 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 4180 -270 0 0 {name=l218 lab=in_n,pull_n[2:0]}
C {lab_pin.sym} 4180 -210 0 0 {name=l219 lab=pull_n[2:0],vss}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -80 0 0 {name=MBYPASS
W=8
L=0.5
nf=8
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
C {lab_pin.sym} 4140 -80 0 0 {name=l220 lab=start}
C {lab_pin.sym} 4180 -80 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 4180 -110 0 0 {name=l222 lab=dac_bias}
C {lab_pin.sym} 4180 -50 0 0 {name=l223 lab=nd}
T {shorts R1 while starting, so the detector on dac_bias sees nd} 4220 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -400 0 0 {name=MSLEEP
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
C {lab_pin.sym} 4580 -400 0 0 {name=l300 lab=pd}
C {lab_pin.sym} 4620 -430 0 0 {name=l301 lab=dac_bias}
C {lab_pin.sym} 4620 -400 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 4620 -370 0 0 {name=l303 lab=vss}
T {power-down: dac_bias to vss, nd follows through R1} 4660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -900 0 0 {name=MAWAKEP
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
C {lab_pin.sym} 4580 -900 0 0 {name=l310 lab=pd}
C {lab_pin.sym} 4620 -930 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 4620 -900 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 4620 -870 0 0 {name=l313 lab=awake}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -740 0 0 {name=MAWAKEN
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
C {lab_pin.sym} 4580 -740 0 0 {name=l314 lab=pd}
C {lab_pin.sym} 4620 -770 0 0 {name=l315 lab=awake}
C {lab_pin.sym} 4620 -740 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 4620 -710 0 0 {name=l317 lab=vss}
T {power-down inverter} 4660 -820 0 0 0.2 0.2 {}
