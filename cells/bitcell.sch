v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T bitcell, cell ratio 3} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MPUL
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -230 0 1 {name=l_MPUL_0 lab=VDDA}
C {lab_pin.sym} -220 -200 0 0 {name=l_MPUL_1 lab=QB}
C {lab_pin.sym} -180 -170 0 1 {name=l_MPUL_2 lab=Q}
C {lab_pin.sym} -180 -200 0 1 {name=l_MPUL_3 lab=VDDA}
T {load, minimum: weakest pull-up still holds a 1} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPUR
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l_MPUR_0 lab=VDDA}
C {lab_pin.sym} 180 -200 0 0 {name=l_MPUR_1 lab=Q}
C {lab_pin.sym} 220 -170 0 1 {name=l_MPUR_2 lab=QB}
C {lab_pin.sym} 220 -200 0 1 {name=l_MPUR_3 lab=VDDA}
T {load, minimum} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MPDL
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
C {lab_pin.sym} -180 -30 0 1 {name=l_MPDL_0 lab=Q}
C {lab_pin.sym} -220 0 0 0 {name=l_MPDL_1 lab=QB}
C {lab_pin.sym} -180 30 0 1 {name=l_MPDL_2 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l_MPDL_3 lab=VSS}
T {pull-down 3x pass gate: read cannot flip} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MPDR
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
C {lab_pin.sym} 220 -30 0 1 {name=l_MPDR_0 lab=QB}
C {lab_pin.sym} 180 0 0 0 {name=l_MPDR_1 lab=Q}
C {lab_pin.sym} 220 30 0 1 {name=l_MPDR_2 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l_MPDR_3 lab=VSS}
T {pull-down 3x pass gate} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MPGL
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
C {lab_pin.sym} -180 170 0 1 {name=l_MPGL_0 lab=BL}
C {lab_pin.sym} -220 200 0 0 {name=l_MPGL_1 lab=WL}
C {lab_pin.sym} -180 230 0 1 {name=l_MPGL_2 lab=Q}
C {lab_pin.sym} -180 200 0 1 {name=l_MPGL_3 lab=VSS}
T {pass gate, minimum: sets read current and write margin} -140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MPGR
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
C {lab_pin.sym} 220 170 0 1 {name=l_MPGR_0 lab=BLB}
C {lab_pin.sym} 180 200 0 0 {name=l_MPGR_1 lab=WL}
C {lab_pin.sym} 220 230 0 1 {name=l_MPGR_2 lab=QB}
C {lab_pin.sym} 220 200 0 1 {name=l_MPGR_3 lab=VSS}
T {pass gate, minimum} 260 190 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=BL}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=BLB}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=WL}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=VSS}
