v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wordline driver, NAND3 and inverter} -300 -420 0 0 0.4 0.4 {}
T {WLEN arrives last, so it drives the NAND3 device next to the output} -300 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPNWLEN
W=0.7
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
C {lab_pin.sym} 20 -230 0 1 {name=l_MPNWLEN_0 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l_MPNWLEN_1 lab=WLEN}
C {lab_pin.sym} 20 -170 0 1 {name=l_MPNWLEN_2 lab=WLB}
C {lab_pin.sym} 20 -200 0 1 {name=l_MPNWLEN_3 lab=VDD}
T {NAND3 pull-up, one on is enough} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPNPB
W=0.7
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
C {lab_pin.sym} 520 -230 0 1 {name=l_MPNPB_0 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l_MPNPB_1 lab=PB}
C {lab_pin.sym} 520 -170 0 1 {name=l_MPNPB_2 lab=WLB}
C {lab_pin.sym} 520 -200 0 1 {name=l_MPNPB_3 lab=VDD}
T {NAND3 pull-up, one on is enough} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPNPA
W=0.7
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
C {lab_pin.sym} 1020 -230 0 1 {name=l_MPNPA_0 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l_MPNPA_1 lab=PA}
C {lab_pin.sym} 1020 -170 0 1 {name=l_MPNPA_2 lab=WLB}
C {lab_pin.sym} 1020 -200 0 1 {name=l_MPNPA_3 lab=VDD}
T {NAND3 pull-up, one on is enough} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNNWLEN
W=1.26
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
C {lab_pin.sym} 20 70 0 1 {name=l_MNNWLEN_0 lab=WLB}
C {lab_pin.sym} -20 100 0 0 {name=l_MNNWLEN_1 lab=WLEN}
C {lab_pin.sym} 20 130 0 1 {name=l_MNNWLEN_2 lab=N1}
C {lab_pin.sym} 20 100 0 1 {name=l_MNNWLEN_3 lab=VSS}
T {NAND3 stack, 3x for three in series} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNNPB
W=1.26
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
C {lab_pin.sym} 20 270 0 1 {name=l_MNNPB_0 lab=N1}
C {lab_pin.sym} -20 300 0 0 {name=l_MNNPB_1 lab=PB}
C {lab_pin.sym} 20 330 0 1 {name=l_MNNPB_2 lab=N2}
C {lab_pin.sym} 20 300 0 1 {name=l_MNNPB_3 lab=VSS}
T {NAND3 stack} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNNPA
W=1.26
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
C {lab_pin.sym} 20 470 0 1 {name=l_MNNPA_0 lab=N2}
C {lab_pin.sym} -20 500 0 0 {name=l_MNNPA_1 lab=PA}
C {lab_pin.sym} 20 530 0 1 {name=l_MNNPA_2 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l_MNNPA_3 lab=VSS}
T {NAND3 stack} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPWL
W=3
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
C {lab_pin.sym} 1620 -230 0 1 {name=l_MPWL_0 lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l_MPWL_1 lab=WLB}
C {lab_pin.sym} 1620 -170 0 1 {name=l_MPWL_2 lab=WL}
C {lab_pin.sym} 1620 -200 0 1 {name=l_MPWL_3 lab=VDD}
T {wordline pull-up for 32 pass gates and wire, about 45 fF} 1660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MNWL
W=1.26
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
C {lab_pin.sym} 1620 70 0 1 {name=l_MNWL_0 lab=WL}
C {lab_pin.sym} 1580 100 0 0 {name=l_MNWL_1 lab=WLB}
C {lab_pin.sym} 1620 130 0 1 {name=l_MNWL_2 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l_MNWL_3 lab=VSS}
T {wordline pull-down, closes the row fast} 1660 90 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=PA}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=PB}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=WLEN}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=WL}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -150 0 0 {name=p5 lab=VSS}
