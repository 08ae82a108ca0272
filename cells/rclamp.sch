v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retention clamp on a wordline, select line or DOUT} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MCL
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
C {lab_pin.sym} -180 -230 0 1 {name=l_MCL_0 lab=LINE}
C {lab_pin.sym} -220 -200 0 0 {name=l_MCL_1 lab=EN}
C {lab_pin.sym} -180 -170 0 1 {name=l_MCL_2 lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l_MCL_3 lab=VSS}
T {minimum device: it holds the line against the leakage of a driver without supply, and its gate is on VDD, not VDDP} -140 -210 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=LINE}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=EN}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=VSS}
