* gain core as its input segments: diodes from sa with the DAC sinks, the receiver and the gate node load

XDP1 in_p in_p sa sa sky130_fd_pr__pfet_01v8 L=2.83 W=17.69 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XDP7 seg_p in_p sa sa sky130_fd_pr__pfet_01v8 L=2.83 W=123.8 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XDN1 in_n in_n sa sa sky130_fd_pr__pfet_01v8 L=2.83 W=17.69 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XDN7 seg_n in_n sa sa sky130_fd_pr__pfet_01v8 L=2.83 W=123.8 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* segment switches: closed from code 8
Rswp seg_p in_p {rsw}
Rswn seg_n in_n {rsw}

Idacp in_p 0 {ia/2}
Idacn in_n 0 {ia/2}
Rrxp in_p 0 1G
Rrxn in_n 0 1G
Cgp in_p 0 4p
Cgn in_n 0 4p

Irep sa 0 {rep*ia/8}
