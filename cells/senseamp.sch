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
T {tail: sets the resolve time, wide to keep it near 0.3 ns at ss} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MINL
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
C {lab_pin.sym} -180 -30 0 1 {name=l_MINL_0 lab=XL}
C {lab_pin.sym} -220 0 0 0 {name=l_MINL_1 lab=DL}
C {lab_pin.sym} -180 30 0 1 {name=l_MINL_2 lab=TAIL}
C {lab_pin.sym} -180 0 0 1 {name=l_MINL_3 lab=VSS}
T {input pair 2/0.3: about 9 mV offset sigma} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MINR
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
C {lab_pin.sym} 320 -30 0 1 {name=l_MINR_0 lab=XR}
C {lab_pin.sym} 280 0 0 0 {name=l_MINR_1 lab=DLB}
C {lab_pin.sym} 320 30 0 1 {name=l_MINR_2 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l_MINR_3 lab=VSS}
T {input pair, as MINL} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MXNL
W=1.0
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
T {latch nfet 1/0.3: a minimum pair would add about 78 mV sigma} -140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MXNR
W=1.0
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
C {lab_pin.sym} 320 170 0 1 {name=l_MXNR_0 lab=OR}
C {lab_pin.sym} 280 200 0 0 {name=l_MXNR_1 lab=OL}
C {lab_pin.sym} 320 230 0 1 {name=l_MXNR_2 lab=XR}
C {lab_pin.sym} 320 200 0 1 {name=l_MXNR_3 lab=VSS}
T {latch nfet, as MXNL} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 400 0 0 {name=MXPL
W=1.0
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
T {latch pfet 1/0.3, long for matching} -140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MXPR
W=1.0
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
C {lab_pin.sym} 320 370 0 1 {name=l_MXPR_0 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l_MXPR_1 lab=OL}
C {lab_pin.sym} 320 430 0 1 {name=l_MXPR_2 lab=OR}
C {lab_pin.sym} 320 400 0 1 {name=l_MXPR_3 lab=VDD}
T {latch pfet, as MXPL} 360 390 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MRR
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
C {lab_pin.sym} 320 570 0 1 {name=l_MRR_0 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l_MRR_1 lab=SAE}
C {lab_pin.sym} 320 630 0 1 {name=l_MRR_2 lab=OR}
C {lab_pin.sym} 320 600 0 1 {name=l_MRR_3 lab=VDD}
T {reset OR} 360 590 0 0 0.2 0.2 {}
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
T {reset XL so that no charge of the last decision is left} -140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MRXR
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
C {lab_pin.sym} 320 770 0 1 {name=l_MRXR_0 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l_MRXR_1 lab=SAE}
C {lab_pin.sym} 320 830 0 1 {name=l_MRXR_2 lab=XR}
C {lab_pin.sym} 320 800 0 1 {name=l_MRXR_3 lab=VDD}
T {reset XR} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPLA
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
C {lab_pin.sym} 820 -230 0 1 {name=l_MPLA_0 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l_MPLA_1 lab=OL}
C {lab_pin.sym} 820 -170 0 1 {name=l_MPLA_2 lab=QL}
C {lab_pin.sym} 820 -200 0 1 {name=l_MPLA_3 lab=VDD}
T {NAND latch pull-up} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPLB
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
C {lab_pin.sym} 820 -30 0 1 {name=l_MPLB_0 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l_MPLB_1 lab=QR}
C {lab_pin.sym} 820 30 0 1 {name=l_MPLB_2 lab=QL}
C {lab_pin.sym} 820 0 0 1 {name=l_MPLB_3 lab=VDD}
T {NAND latch pull-up} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNLA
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
C {lab_pin.sym} 820 170 0 1 {name=l_MNLA_0 lab=QL}
C {lab_pin.sym} 780 200 0 0 {name=l_MNLA_1 lab=OL}
C {lab_pin.sym} 820 230 0 1 {name=l_MNLA_2 lab=NQL}
C {lab_pin.sym} 820 200 0 1 {name=l_MNLA_3 lab=VSS}
T {NAND latch stack, twice the pull-up to keep the trip point near VDD/2} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNLB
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
C {lab_pin.sym} 820 370 0 1 {name=l_MNLB_0 lab=NQL}
C {lab_pin.sym} 780 400 0 0 {name=l_MNLB_1 lab=QR}
C {lab_pin.sym} 820 430 0 1 {name=l_MNLB_2 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l_MNLB_3 lab=VSS}
T {NAND latch stack} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPRA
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
C {lab_pin.sym} 1320 -230 0 1 {name=l_MPRA_0 lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l_MPRA_1 lab=OR}
C {lab_pin.sym} 1320 -170 0 1 {name=l_MPRA_2 lab=QR}
C {lab_pin.sym} 1320 -200 0 1 {name=l_MPRA_3 lab=VDD}
T {NAND latch pull-up} 1360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPRB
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
C {lab_pin.sym} 1320 -30 0 1 {name=l_MPRB_0 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l_MPRB_1 lab=QL}
C {lab_pin.sym} 1320 30 0 1 {name=l_MPRB_2 lab=QR}
C {lab_pin.sym} 1320 0 0 1 {name=l_MPRB_3 lab=VDD}
T {NAND latch pull-up} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNRA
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
C {lab_pin.sym} 1320 170 0 1 {name=l_MNRA_0 lab=QR}
C {lab_pin.sym} 1280 200 0 0 {name=l_MNRA_1 lab=OR}
C {lab_pin.sym} 1320 230 0 1 {name=l_MNRA_2 lab=NQR}
C {lab_pin.sym} 1320 200 0 1 {name=l_MNRA_3 lab=VSS}
T {NAND latch stack} 1360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNRB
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
C {lab_pin.sym} 1320 370 0 1 {name=l_MNRB_0 lab=NQR}
C {lab_pin.sym} 1280 400 0 0 {name=l_MNRB_1 lab=QL}
C {lab_pin.sym} 1320 430 0 1 {name=l_MNRB_2 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l_MNRB_3 lab=VSS}
T {NAND latch stack} 1360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MDRN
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
C {lab_pin.sym} 1820 -230 0 1 {name=l_MDRN_0 lab=DOUT}
C {lab_pin.sym} 1780 -200 0 0 {name=l_MDRN_1 lab=QR}
C {lab_pin.sym} 1820 -170 0 1 {name=l_MDRN_2 lab=VSS}
C {lab_pin.sym} 1820 -200 0 1 {name=l_MDRN_3 lab=VSS}
T {output driver: one flip-flop D input and 5 fF} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MDRP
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
C {lab_pin.sym} 1820 -30 0 1 {name=l_MDRP_0 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l_MDRP_1 lab=QR}
C {lab_pin.sym} 1820 30 0 1 {name=l_MDRP_2 lab=DOUT}
C {lab_pin.sym} 1820 0 0 1 {name=l_MDRP_3 lab=VDD}
T {output driver pull-up, twice the nfet} 1860 -10 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=DL}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=DLB}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=SAE}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -150 0 0 {name=p5 lab=VSS}
