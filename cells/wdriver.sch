v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MEB
W=6.0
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
C {lab_pin.sym} -180 -230 0 1 {name=l_MEB_0 lab=DLB}
C {lab_pin.sym} -220 -200 0 0 {name=l_MEB_1 lab=WDEN}
C {lab_pin.sym} -180 -170 0 1 {name=l_MEB_2 lab=NB}
C {lab_pin.sym} -180 -200 0 1 {name=l_MEB_3 lab=VSS}
T {enable on top, so that DLB carries the same load whatever D is} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MDB
W=6.0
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
C {lab_pin.sym} -180 -30 0 1 {name=l_MDB_0 lab=NB}
C {lab_pin.sym} -220 0 0 0 {name=l_MDB_1 lab=D}
C {lab_pin.sym} -180 30 0 1 {name=l_MDB_2 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l_MDB_3 lab=VSS}
T {data leg for a 1: a 6 um stack writes through the 2 um mux at fs within the shortest wordline pulse on the drawn data lines, where 4 um failed} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MEL
W=6.0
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
C {lab_pin.sym} 820 -230 0 1 {name=l_MEL_0 lab=DL}
C {lab_pin.sym} 780 -200 0 0 {name=l_MEL_1 lab=WDEN}
C {lab_pin.sym} 820 -170 0 1 {name=l_MEL_2 lab=NL}
C {lab_pin.sym} 820 -200 0 1 {name=l_MEL_3 lab=VSS}
T {enable, as MEB} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MDL
W=6.0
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
C {lab_pin.sym} 820 -30 0 1 {name=l_MDL_0 lab=NL}
C {lab_pin.sym} 780 0 0 0 {name=l_MDL_1 lab=DN}
C {lab_pin.sym} 820 30 0 1 {name=l_MDL_2 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l_MDL_3 lab=VSS}
T {data leg for a 0, as MDB} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MIN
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
C {lab_pin.sym} 1820 -230 0 1 {name=l_MIN_0 lab=DN}
C {lab_pin.sym} 1780 -200 0 0 {name=l_MIN_1 lab=D}
C {lab_pin.sym} 1820 -170 0 1 {name=l_MIN_2 lab=VSS}
C {lab_pin.sym} 1820 -200 0 1 {name=l_MIN_3 lab=VSS}
T {data inverter, small: D settles before WDEN rises} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MIP
W=0.84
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
C {lab_pin.sym} 1820 -30 0 1 {name=l_MIP_0 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l_MIP_1 lab=D}
C {lab_pin.sym} 1820 30 0 1 {name=l_MIP_2 lab=DN}
C {lab_pin.sym} 1820 0 0 1 {name=l_MIP_3 lab=VDD}
T {data inverter pull-up, twice the nfet} 1860 -10 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=DL}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=DLB}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=D}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=WDEN}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -150 0 0 {name=p5 lab=VSS}
