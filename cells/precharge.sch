v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline and data-line precharge} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MPBL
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
C {lab_pin.sym} -180 -230 0 1 {name=l_MPBL_0 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l_MPBL_1 lab=PREB}
C {lab_pin.sym} -180 -170 0 1 {name=l_MPBL_2 lab=BL}
C {lab_pin.sym} -180 -200 0 1 {name=l_MPBL_3 lab=VDD}
T {bitline pull-up: restores 16 fF (19 fF on a data line) from 0 V to VDD-10 mV in 0.4 ns at ss, against 0.9 ns allowed} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPBLB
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
C {lab_pin.sym} 820 -230 0 1 {name=l_MPBLB_0 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l_MPBLB_1 lab=PREB}
C {lab_pin.sym} 820 -170 0 1 {name=l_MPBLB_2 lab=BLB}
C {lab_pin.sym} 820 -200 0 1 {name=l_MPBLB_3 lab=VDD}
T {bitline pull-up, same as MPBL} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MPEQ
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
C {lab_pin.sym} -180 -30 0 1 {name=l_MPEQ_0 lab=BL}
C {lab_pin.sym} -220 0 0 0 {name=l_MPEQ_1 lab=PREB}
C {lab_pin.sym} -180 30 0 1 {name=l_MPEQ_2 lab=BLB}
C {lab_pin.sym} -180 0 0 1 {name=l_MPEQ_3 lab=VDD}
T {equalizer, same width: shares charge when a write leaves one line at 0 V} -140 -10 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=BL}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=BLB}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=PREB}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=VDD}
