v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Periphery switch} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MNA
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
C {lab_pin.sym} -180 -230 0 1 {name=l_MNA_0 lab=RETONB}
C {lab_pin.sym} -220 -200 0 0 {name=l_MNA_1 lab=RETON}
C {lab_pin.sym} -180 -170 0 1 {name=l_MNA_2 lab=VSS}
C {lab_pin.sym} -180 -200 0 1 {name=l_MNA_3 lab=VSS}
T {input inverter, small: a standard-cell output drives it} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 0 0 0 {name=MPA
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} -180 -30 0 1 {name=l_MPA_0 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l_MPA_1 lab=RETON}
C {lab_pin.sym} -180 30 0 1 {name=l_MPA_2 lab=RETONB}
C {lab_pin.sym} -180 0 0 1 {name=l_MPA_3 lab=VDD}
T {hvt, because the driver stays on VDD in retention} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MNB
W=6
L=0.15
nf=2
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
C {lab_pin.sym} 820 -230 0 1 {name=l_MNB_0 lab=GATE}
C {lab_pin.sym} 780 -200 0 0 {name=l_MNB_1 lab=RETONB}
C {lab_pin.sym} 820 -170 0 1 {name=l_MNB_2 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l_MNB_3 lab=VSS}
T {pulls the switch gate (about 4 pF) down within a few ns at exit, so VDDP is back well inside 20 ns} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MPB
W=2
L=0.15
nf=1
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
C {lab_pin.sym} 820 -30 0 1 {name=l_MPB_0 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l_MPB_1 lab=RETONB}
C {lab_pin.sym} 820 30 0 1 {name=l_MPB_2 lab=GATE}
C {lab_pin.sym} 820 0 0 1 {name=l_MPB_3 lab=VDD}
T {turns the switch off at entry over some 10 ns, which nothing waits for} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -200 0 0 {name=MSW
W=2000
L=0.15
nf=400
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
C {lab_pin.sym} 1820 -230 0 1 {name=l_MSW_0 lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l_MSW_1 lab=GATE}
C {lab_pin.sym} 1820 -170 0 1 {name=l_MSW_2 lab=VDDP}
C {lab_pin.sym} 1820 -200 0 1 {name=l_MSW_3 lab=VDD}
T {hvt in 5 um fingers leaks 0.25 pA/um at tt and 27 C, so 0.5 nA off; 2.6 ohm on at ss and sf (5.2 kohm um), which sets the droop during an access} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MDIS
W=0.42
L=1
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
C {lab_pin.sym} 1820 -30 0 1 {name=l_MDIS_0 lab=VDDP}
C {lab_pin.sym} 1780 0 0 0 {name=l_MDIS_1 lab=GATE}
C {lab_pin.sym} 1820 30 0 1 {name=l_MDIS_2 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l_MDIS_3 lab=VSS}
T {drains VDDP in retention so that no periphery node floats; long, so the current it fights the switch with as both turn is tens of uA} 1860 -10 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=VDD}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=VDDP}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=RETON}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=VSS}
