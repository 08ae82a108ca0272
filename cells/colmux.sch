v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column multiplexer leg} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MNL
W=2.0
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
C {lab_pin.sym} -180 -230 0 1 {name=l_MNL_0 lab=BL}
C {lab_pin.sym} -220 -200 0 0 {name=l_MNL_1 lab=SEL}
C {lab_pin.sym} -180 -170 0 1 {name=l_MNL_2 lab=DL}
C {lab_pin.sym} -180 -200 0 1 {name=l_MNL_3 lab=VSS}
T {passes the write low to BL: 2 um brings BL down within the shortest wordline pulse at fs and ss, where 1 um failed} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPL
W=1.0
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
C {lab_pin.sym} 820 -230 0 1 {name=l_MPL_0 lab=BL}
C {lab_pin.sym} 780 -200 0 0 {name=l_MPL_1 lab=SELB}
C {lab_pin.sym} 820 -170 0 1 {name=l_MPL_2 lab=DL}
C {lab_pin.sym} 820 -200 0 1 {name=l_MPL_3 lab=VDD}
T {passes the read split near VDD, where the nfet is weak} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MNR
W=2.0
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
C {lab_pin.sym} -180 -30 0 1 {name=l_MNR_0 lab=BLB}
C {lab_pin.sym} -220 0 0 0 {name=l_MNR_1 lab=SEL}
C {lab_pin.sym} -180 30 0 1 {name=l_MNR_2 lab=DLB}
C {lab_pin.sym} -180 0 0 1 {name=l_MNR_3 lab=VSS}
T {as MNL} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPR
W=1.0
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
C {lab_pin.sym} 820 -30 0 1 {name=l_MPR_0 lab=BLB}
C {lab_pin.sym} 780 0 0 0 {name=l_MPR_1 lab=SELB}
C {lab_pin.sym} 820 30 0 1 {name=l_MPR_2 lab=DLB}
C {lab_pin.sym} 820 0 0 1 {name=l_MPR_3 lab=VDD}
T {as MPL} 860 -10 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=BL}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=BLB}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=DL}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=DLB}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=SEL}
C {iopin.sym} -500 -150 0 0 {name=p5 lab=SELB}
C {iopin.sym} -500 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -90 0 0 {name=p7 lab=VSS}
