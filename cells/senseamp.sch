v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sense amplifier with set-reset latch} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MTAIL
W=3.0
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
C {lab_pin.sym} -180 -230 0 1 {name=l_MTAIL_0 lab=TAIL}
C {lab_pin.sym} -220 -200 0 0 {name=l_MTAIL_1 lab=SAE}
C {lab_pin.sym} -180 -170 0 1 {name=l_MTAIL_2 lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l_MTAIL_3 lab=VSS}
T {tail: 3 um gives about 0.5 ns from SAE to DOUT at ss with 150 mV} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MINL
W=3.0
L=0.3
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
C {lab_pin.sym} -180 -30 0 1 {name=l_MINL_0 lab=XL}
C {lab_pin.sym} -220 0 0 0 {name=l_MINL_1 lab=DL}
C {lab_pin.sym} -180 30 0 1 {name=l_MINL_2 lab=TAIL}
C {lab_pin.sym} -180 0 0 1 {name=l_MINL_3 lab=VSS}
T {input pair 3/0.3, 7 mV pair sigma, because 2/0.3 left 14 mV of total offset sigma} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MINR
W=3.0
L=0.3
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
C {lab_pin.sym} 820 -30 0 1 {name=l_MINR_0 lab=XR}
C {lab_pin.sym} 780 0 0 0 {name=l_MINR_1 lab=DLB}
C {lab_pin.sym} 820 30 0 1 {name=l_MINR_2 lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l_MINR_3 lab=VSS}
T {input pair, as MINL} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MXNL
W=2.0
L=0.3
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
C {lab_pin.sym} -180 170 0 1 {name=l_MXNL_0 lab=OL}
C {lab_pin.sym} -220 200 0 0 {name=l_MXNL_1 lab=OR}
C {lab_pin.sym} -180 230 0 1 {name=l_MXNL_2 lab=XL}
C {lab_pin.sym} -180 200 0 1 {name=l_MXNL_3 lab=VSS}
T {latch nfet 2/0.3: the input pair gains little with its gates near VDD, so the latch must match} -140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MXNR
W=2.0
L=0.3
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
C {lab_pin.sym} 820 170 0 1 {name=l_MXNR_0 lab=OR}
C {lab_pin.sym} 780 200 0 0 {name=l_MXNR_1 lab=OL}
C {lab_pin.sym} 820 230 0 1 {name=l_MXNR_2 lab=XR}
C {lab_pin.sym} 820 200 0 1 {name=l_MXNR_3 lab=VSS}
T {latch nfet, as MXNL} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MXPL
W=2.0
L=0.3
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
C {lab_pin.sym} -180 370 0 1 {name=l_MXPL_0 lab=VDD}
C {lab_pin.sym} -220 400 0 0 {name=l_MXPL_1 lab=OR}
C {lab_pin.sym} -180 430 0 1 {name=l_MXPL_2 lab=OL}
C {lab_pin.sym} -180 400 0 1 {name=l_MXPL_3 lab=VDD}
T {latch pfet 2/0.3, the larger mismatch coefficient of the pair} -140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MXPR
W=2.0
L=0.3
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
C {lab_pin.sym} 820 370 0 1 {name=l_MXPR_0 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l_MXPR_1 lab=OL}
C {lab_pin.sym} 820 430 0 1 {name=l_MXPR_2 lab=OR}
C {lab_pin.sym} 820 400 0 1 {name=l_MXPR_3 lab=VDD}
T {latch pfet, as MXPL} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 600 0 0 {name=MRL
W=0.5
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
C {lab_pin.sym} -180 570 0 1 {name=l_MRL_0 lab=VDD}
C {lab_pin.sym} -220 600 0 0 {name=l_MRL_1 lab=SAE}
C {lab_pin.sym} -180 630 0 1 {name=l_MRL_2 lab=OL}
C {lab_pin.sym} -180 600 0 1 {name=l_MRL_3 lab=VDD}
T {reset OL to VDD while SAE is low} -140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MRR
W=0.5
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
C {lab_pin.sym} 820 570 0 1 {name=l_MRR_0 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l_MRR_1 lab=SAE}
C {lab_pin.sym} 820 630 0 1 {name=l_MRR_2 lab=OR}
C {lab_pin.sym} 820 600 0 1 {name=l_MRR_3 lab=VDD}
T {reset OR} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 800 0 0 {name=MRXL
W=0.5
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
C {lab_pin.sym} -180 770 0 1 {name=l_MRXL_0 lab=VDD}
C {lab_pin.sym} -220 800 0 0 {name=l_MRXL_1 lab=SAE}
C {lab_pin.sym} -180 830 0 1 {name=l_MRXL_2 lab=XL}
C {lab_pin.sym} -180 800 0 1 {name=l_MRXL_3 lab=VDD}
T {reset XL, so that no charge of the last decision is left} -140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MRXR
W=0.5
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
C {lab_pin.sym} 820 770 0 1 {name=l_MRXR_0 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l_MRXR_1 lab=SAE}
C {lab_pin.sym} 820 830 0 1 {name=l_MRXR_2 lab=XR}
C {lab_pin.sym} 820 800 0 1 {name=l_MRXR_3 lab=VDD}
T {reset XR} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MBNL1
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
C {lab_pin.sym} 1820 -230 0 1 {name=l_MBNL1_0 lab=OLB}
C {lab_pin.sym} 1780 -200 0 0 {name=l_MBNL1_1 lab=OL}
C {lab_pin.sym} 1820 -170 0 1 {name=l_MBNL1_2 lab=VSS}
C {lab_pin.sym} 1820 -200 0 1 {name=l_MBNL1_3 lab=VSS}
T {OL buffer, small: the latch nodes see the same load whatever DOUT holds} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MBPL1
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
C {lab_pin.sym} 1820 -30 0 1 {name=l_MBPL1_0 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l_MBPL1_1 lab=OL}
C {lab_pin.sym} 1820 30 0 1 {name=l_MBPL1_2 lab=OLB}
C {lab_pin.sym} 1820 0 0 1 {name=l_MBPL1_3 lab=VDD}
T {OL buffer pull-up} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MBNL2
W=0.65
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
C {lab_pin.sym} 1820 170 0 1 {name=l_MBNL2_0 lab=OLD}
C {lab_pin.sym} 1780 200 0 0 {name=l_MBNL2_1 lab=OLB}
C {lab_pin.sym} 1820 230 0 1 {name=l_MBNL2_2 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l_MBNL2_3 lab=VSS}
T {second stage drives the NAND latch} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MBPL2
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
C {lab_pin.sym} 1820 370 0 1 {name=l_MBPL2_0 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l_MBPL2_1 lab=OLB}
C {lab_pin.sym} 1820 430 0 1 {name=l_MBPL2_2 lab=OLD}
C {lab_pin.sym} 1820 400 0 1 {name=l_MBPL2_3 lab=VDD}
T {second stage pull-up} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=MBNR1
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
C {lab_pin.sym} 2820 -230 0 1 {name=l_MBNR1_0 lab=ORB}
C {lab_pin.sym} 2780 -200 0 0 {name=l_MBNR1_1 lab=OR}
C {lab_pin.sym} 2820 -170 0 1 {name=l_MBNR1_2 lab=VSS}
C {lab_pin.sym} 2820 -200 0 1 {name=l_MBNR1_3 lab=VSS}
T {OR buffer, as MBNL1} 2860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MBPR1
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
C {lab_pin.sym} 2820 -30 0 1 {name=l_MBPR1_0 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l_MBPR1_1 lab=OR}
C {lab_pin.sym} 2820 30 0 1 {name=l_MBPR1_2 lab=ORB}
C {lab_pin.sym} 2820 0 0 1 {name=l_MBPR1_3 lab=VDD}
T {OR buffer pull-up} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MBNR2
W=0.65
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
C {lab_pin.sym} 2820 170 0 1 {name=l_MBNR2_0 lab=ORD}
C {lab_pin.sym} 2780 200 0 0 {name=l_MBNR2_1 lab=ORB}
C {lab_pin.sym} 2820 230 0 1 {name=l_MBNR2_2 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l_MBNR2_3 lab=VSS}
T {second stage, as MBNL2} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MBPR2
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
C {lab_pin.sym} 2820 370 0 1 {name=l_MBPR2_0 lab=VDD}
C {lab_pin.sym} 2780 400 0 0 {name=l_MBPR2_1 lab=ORB}
C {lab_pin.sym} 2820 430 0 1 {name=l_MBPR2_2 lab=ORD}
C {lab_pin.sym} 2820 400 0 1 {name=l_MBPR2_3 lab=VDD}
T {second stage pull-up} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=MPLA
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
C {lab_pin.sym} 3820 -230 0 1 {name=l_MPLA_0 lab=VDD}
C {lab_pin.sym} 3780 -200 0 0 {name=l_MPLA_1 lab=OLD}
C {lab_pin.sym} 3820 -170 0 1 {name=l_MPLA_2 lab=QL}
C {lab_pin.sym} 3820 -200 0 1 {name=l_MPLA_3 lab=VDD}
T {set pull-up} 3860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MPLB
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
C {lab_pin.sym} 3820 -30 0 1 {name=l_MPLB_0 lab=VDD}
C {lab_pin.sym} 3780 0 0 0 {name=l_MPLB_1 lab=QR}
C {lab_pin.sym} 3820 30 0 1 {name=l_MPLB_2 lab=QL}
C {lab_pin.sym} 3820 0 0 1 {name=l_MPLB_3 lab=VDD}
T {hold pull-up} 3860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=MNLA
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3820 170 0 1 {name=l_MNLA_0 lab=QL}
C {lab_pin.sym} 3780 200 0 0 {name=l_MNLA_1 lab=QR}
C {lab_pin.sym} 3820 230 0 1 {name=l_MNLA_2 lab=NQL}
C {lab_pin.sym} 3820 200 0 1 {name=l_MNLA_3 lab=VSS}
T {feedback input next to the output, where it switches last} 3860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=MNLB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3820 370 0 1 {name=l_MNLB_0 lab=NQL}
C {lab_pin.sym} 3780 400 0 0 {name=l_MNLB_1 lab=OLD}
C {lab_pin.sym} 3820 430 0 1 {name=l_MNLB_2 lab=VSS}
C {lab_pin.sym} 3820 400 0 1 {name=l_MNLB_3 lab=VSS}
T {set input at the bottom of the stack} 3860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=MPRA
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
C {lab_pin.sym} 4820 -230 0 1 {name=l_MPRA_0 lab=VDD}
C {lab_pin.sym} 4780 -200 0 0 {name=l_MPRA_1 lab=ORD}
C {lab_pin.sym} 4820 -170 0 1 {name=l_MPRA_2 lab=QR}
C {lab_pin.sym} 4820 -200 0 1 {name=l_MPRA_3 lab=VDD}
T {reset pull-up} 4860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MPRB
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
C {lab_pin.sym} 4820 -30 0 1 {name=l_MPRB_0 lab=VDD}
C {lab_pin.sym} 4780 0 0 0 {name=l_MPRB_1 lab=QL}
C {lab_pin.sym} 4820 30 0 1 {name=l_MPRB_2 lab=QR}
C {lab_pin.sym} 4820 0 0 1 {name=l_MPRB_3 lab=VDD}
T {hold pull-up} 4860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MNRA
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 170 0 1 {name=l_MNRA_0 lab=QR}
C {lab_pin.sym} 4780 200 0 0 {name=l_MNRA_1 lab=QL}
C {lab_pin.sym} 4820 230 0 1 {name=l_MNRA_2 lab=NQR}
C {lab_pin.sym} 4820 200 0 1 {name=l_MNRA_3 lab=VSS}
T {feedback input, as MNLA} 4860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 400 0 0 {name=MNRB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 370 0 1 {name=l_MNRB_0 lab=NQR}
C {lab_pin.sym} 4780 400 0 0 {name=l_MNRB_1 lab=ORD}
C {lab_pin.sym} 4820 430 0 1 {name=l_MNRB_2 lab=VSS}
C {lab_pin.sym} 4820 400 0 1 {name=l_MNRB_3 lab=VSS}
T {reset input, as MNLB} 4860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -200 0 0 {name=MDRN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5820 -230 0 1 {name=l_MDRN_0 lab=DOUT}
C {lab_pin.sym} 5780 -200 0 0 {name=l_MDRN_1 lab=QR}
C {lab_pin.sym} 5820 -170 0 1 {name=l_MDRN_2 lab=VSS}
C {lab_pin.sym} 5820 -200 0 1 {name=l_MDRN_3 lab=VSS}
T {output driver: one flip-flop D input and 5 fF} 5860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MDRP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5820 -30 0 1 {name=l_MDRP_0 lab=VDD}
C {lab_pin.sym} 5780 0 0 0 {name=l_MDRP_1 lab=QR}
C {lab_pin.sym} 5820 30 0 1 {name=l_MDRP_2 lab=DOUT}
C {lab_pin.sym} 5820 0 0 1 {name=l_MDRP_3 lab=VDD}
T {output driver pull-up, twice the nfet} 5860 -10 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=DL}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=DLB}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=SAE}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -150 0 0 {name=p5 lab=VSS}
