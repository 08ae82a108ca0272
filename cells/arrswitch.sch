v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Array switch and retention clamp} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -200 0 0 {name=MSW
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} -180 -230 0 1 {name=l_MSW_0 lab=VDDA}
C {lab_pin.sym} -220 -200 0 0 {name=l_MSW_1 lab=RETON}
C {lab_pin.sym} -180 -170 0 1 {name=l_MSW_2 lab=VDDAR}
C {lab_pin.sym} -180 -200 0 1 {name=l_MSW_3 lab=VDDA}
T {hvt, 5 um fingers: about 0.1 kohm on, so the array rail is back from V_RET within a nanosecond; off it leaks under 0.1 nA across the clamp's drop} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MCL
W=1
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
C {lab_pin.sym} 820 -230 0 1 {name=l_MCL_0 lab=VDDA}
C {lab_pin.sym} 780 -200 0 0 {name=l_MCL_1 lab=VDDAR}
C {lab_pin.sym} 820 -170 0 1 {name=l_MCL_2 lab=VDDAR}
C {lab_pin.sym} 820 -200 0 1 {name=l_MCL_3 lab=VDDA}
T {diode against 256 cells: V_RET 0.80 V at fs and 85 C, where the array leaks most, and 1.14 V at 2.7 nA at tt; 0.42/1 fell to 0.48 V at fs and 85 C, 0.42/0.15 held 1.42 V and 3.5 nA at tt} 860 -210 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=VDDAR}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=RETON}
