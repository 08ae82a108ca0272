v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2:4 predecoder, static NAND2 and inverter} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA0B
W=1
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
C {lab_pin.sym} 20 -230 0 1 {name=l_MPA0B_0 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l_MPA0B_1 lab=A0}
C {lab_pin.sym} 20 -170 0 1 {name=l_MPA0B_2 lab=A0B}
C {lab_pin.sym} 20 -200 0 1 {name=l_MPA0B_3 lab=VDD}
T {input inverter, drives two NAND2 inputs} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNA0B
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l_MNA0B_0 lab=A0B}
C {lab_pin.sym} -20 100 0 0 {name=l_MNA0B_1 lab=A0}
C {lab_pin.sym} 20 130 0 1 {name=l_MNA0B_2 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l_MNA0B_3 lab=VSS}
T {input inverter, half the pull-up} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MPA1B
W=1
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
C {lab_pin.sym} 520 -230 0 1 {name=l_MPA1B_0 lab=VDD}
C {lab_pin.sym} 480 -200 0 0 {name=l_MPA1B_1 lab=A1}
C {lab_pin.sym} 520 -170 0 1 {name=l_MPA1B_2 lab=A1B}
C {lab_pin.sym} 520 -200 0 1 {name=l_MPA1B_3 lab=VDD}
T {input inverter, drives two NAND2 inputs} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNA1B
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l_MNA1B_0 lab=A1B}
C {lab_pin.sym} 480 100 0 0 {name=l_MNA1B_1 lab=A1}
C {lab_pin.sym} 520 130 0 1 {name=l_MNA1B_2 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l_MNA1B_3 lab=VSS}
T {input inverter, half the pull-up} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPN0A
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l_MPN0A_0 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l_MPN0A_1 lab=A1B}
C {lab_pin.sym} 1020 -170 0 1 {name=l_MPN0A_2 lab=NY0}
C {lab_pin.sym} 1020 -200 0 1 {name=l_MPN0A_3 lab=VDD}
T {NAND2 pull-up, one on is enough} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPN0B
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -230 0 1 {name=l_MPN0B_0 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l_MPN0B_1 lab=A0B}
C {lab_pin.sym} 1520 -170 0 1 {name=l_MPN0B_2 lab=NY0}
C {lab_pin.sym} 1520 -200 0 1 {name=l_MPN0B_3 lab=VDD}
T {NAND2 pull-up} 1560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNN0A
W=1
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
C {lab_pin.sym} 1020 70 0 1 {name=l_MNN0A_0 lab=NY0}
C {lab_pin.sym} 980 100 0 0 {name=l_MNN0A_1 lab=A1B}
C {lab_pin.sym} 1020 130 0 1 {name=l_MNN0A_2 lab=S0}
C {lab_pin.sym} 1020 100 0 1 {name=l_MNN0A_3 lab=VSS}
T {NAND2 stack, 2x for the series pair} 1060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MNN0B
W=1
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
C {lab_pin.sym} 1020 270 0 1 {name=l_MNN0B_0 lab=S0}
C {lab_pin.sym} 980 300 0 0 {name=l_MNN0B_1 lab=A0B}
C {lab_pin.sym} 1020 330 0 1 {name=l_MNN0B_2 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l_MNN0B_3 lab=VSS}
T {NAND2 stack} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MPY0
W=1.8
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
C {lab_pin.sym} 2020 -230 0 1 {name=l_MPY0_0 lab=VDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l_MPY0_1 lab=NY0}
C {lab_pin.sym} 2020 -170 0 1 {name=l_MPY0_2 lab=Y0}
C {lab_pin.sym} 2020 -200 0 1 {name=l_MPY0_3 lab=VDD}
T {output pull-up for 4 NAND3 inputs and wire, about 20 fF} 2060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNY0
W=0.9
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
C {lab_pin.sym} 2020 70 0 1 {name=l_MNY0_0 lab=Y0}
C {lab_pin.sym} 1980 100 0 0 {name=l_MNY0_1 lab=NY0}
C {lab_pin.sym} 2020 130 0 1 {name=l_MNY0_2 lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l_MNY0_3 lab=VSS}
T {output pull-down, half the pull-up} 2060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MPN1A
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -230 0 1 {name=l_MPN1A_0 lab=VDD}
C {lab_pin.sym} 2580 -200 0 0 {name=l_MPN1A_1 lab=A1B}
C {lab_pin.sym} 2620 -170 0 1 {name=l_MPN1A_2 lab=NY1}
C {lab_pin.sym} 2620 -200 0 1 {name=l_MPN1A_3 lab=VDD}
T {NAND2 pull-up, one on is enough} 2660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=MPN1B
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 -230 0 1 {name=l_MPN1B_0 lab=VDD}
C {lab_pin.sym} 3080 -200 0 0 {name=l_MPN1B_1 lab=A0}
C {lab_pin.sym} 3120 -170 0 1 {name=l_MPN1B_2 lab=NY1}
C {lab_pin.sym} 3120 -200 0 1 {name=l_MPN1B_3 lab=VDD}
T {NAND2 pull-up} 3160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MNN1A
W=1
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
C {lab_pin.sym} 2620 70 0 1 {name=l_MNN1A_0 lab=NY1}
C {lab_pin.sym} 2580 100 0 0 {name=l_MNN1A_1 lab=A1B}
C {lab_pin.sym} 2620 130 0 1 {name=l_MNN1A_2 lab=S1}
C {lab_pin.sym} 2620 100 0 1 {name=l_MNN1A_3 lab=VSS}
T {NAND2 stack, 2x for the series pair} 2660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MNN1B
W=1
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
C {lab_pin.sym} 2620 270 0 1 {name=l_MNN1B_0 lab=S1}
C {lab_pin.sym} 2580 300 0 0 {name=l_MNN1B_1 lab=A0}
C {lab_pin.sym} 2620 330 0 1 {name=l_MNN1B_2 lab=VSS}
C {lab_pin.sym} 2620 300 0 1 {name=l_MNN1B_3 lab=VSS}
T {NAND2 stack} 2660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MPY1
W=1.8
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
C {lab_pin.sym} 3620 -230 0 1 {name=l_MPY1_0 lab=VDD}
C {lab_pin.sym} 3580 -200 0 0 {name=l_MPY1_1 lab=NY1}
C {lab_pin.sym} 3620 -170 0 1 {name=l_MPY1_2 lab=Y1}
C {lab_pin.sym} 3620 -200 0 1 {name=l_MPY1_3 lab=VDD}
T {output pull-up for 4 NAND3 inputs and wire, about 20 fF} 3660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MNY1
W=0.9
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
C {lab_pin.sym} 3620 70 0 1 {name=l_MNY1_0 lab=Y1}
C {lab_pin.sym} 3580 100 0 0 {name=l_MNY1_1 lab=NY1}
C {lab_pin.sym} 3620 130 0 1 {name=l_MNY1_2 lab=VSS}
C {lab_pin.sym} 3620 100 0 1 {name=l_MNY1_3 lab=VSS}
T {output pull-down, half the pull-up} 3660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MPN2A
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4220 -230 0 1 {name=l_MPN2A_0 lab=VDD}
C {lab_pin.sym} 4180 -200 0 0 {name=l_MPN2A_1 lab=A0B}
C {lab_pin.sym} 4220 -170 0 1 {name=l_MPN2A_2 lab=NY2}
C {lab_pin.sym} 4220 -200 0 1 {name=l_MPN2A_3 lab=VDD}
T {NAND2 pull-up, one on is enough} 4260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -200 0 0 {name=MPN2B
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4720 -230 0 1 {name=l_MPN2B_0 lab=VDD}
C {lab_pin.sym} 4680 -200 0 0 {name=l_MPN2B_1 lab=A1}
C {lab_pin.sym} 4720 -170 0 1 {name=l_MPN2B_2 lab=NY2}
C {lab_pin.sym} 4720 -200 0 1 {name=l_MPN2B_3 lab=VDD}
T {NAND2 pull-up} 4760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=MNN2A
W=1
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
C {lab_pin.sym} 4220 70 0 1 {name=l_MNN2A_0 lab=NY2}
C {lab_pin.sym} 4180 100 0 0 {name=l_MNN2A_1 lab=A0B}
C {lab_pin.sym} 4220 130 0 1 {name=l_MNN2A_2 lab=S2}
C {lab_pin.sym} 4220 100 0 1 {name=l_MNN2A_3 lab=VSS}
T {NAND2 stack, 2x for the series pair} 4260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MNN2B
W=1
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
C {lab_pin.sym} 4220 270 0 1 {name=l_MNN2B_0 lab=S2}
C {lab_pin.sym} 4180 300 0 0 {name=l_MNN2B_1 lab=A1}
C {lab_pin.sym} 4220 330 0 1 {name=l_MNN2B_2 lab=VSS}
C {lab_pin.sym} 4220 300 0 1 {name=l_MNN2B_3 lab=VSS}
T {NAND2 stack} 4260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -200 0 0 {name=MPY2
W=1.8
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
C {lab_pin.sym} 5220 -230 0 1 {name=l_MPY2_0 lab=VDD}
C {lab_pin.sym} 5180 -200 0 0 {name=l_MPY2_1 lab=NY2}
C {lab_pin.sym} 5220 -170 0 1 {name=l_MPY2_2 lab=Y2}
C {lab_pin.sym} 5220 -200 0 1 {name=l_MPY2_3 lab=VDD}
T {output pull-up for 4 NAND3 inputs and wire, about 20 fF} 5260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 100 0 0 {name=MNY2
W=0.9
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
C {lab_pin.sym} 5220 70 0 1 {name=l_MNY2_0 lab=Y2}
C {lab_pin.sym} 5180 100 0 0 {name=l_MNY2_1 lab=NY2}
C {lab_pin.sym} 5220 130 0 1 {name=l_MNY2_2 lab=VSS}
C {lab_pin.sym} 5220 100 0 1 {name=l_MNY2_3 lab=VSS}
T {output pull-down, half the pull-up} 5260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -200 0 0 {name=MPN3A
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5820 -230 0 1 {name=l_MPN3A_0 lab=VDD}
C {lab_pin.sym} 5780 -200 0 0 {name=l_MPN3A_1 lab=A1}
C {lab_pin.sym} 5820 -170 0 1 {name=l_MPN3A_2 lab=NY3}
C {lab_pin.sym} 5820 -200 0 1 {name=l_MPN3A_3 lab=VDD}
T {NAND2 pull-up, one on is enough} 5860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -200 0 0 {name=MPN3B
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6320 -230 0 1 {name=l_MPN3B_0 lab=VDD}
C {lab_pin.sym} 6280 -200 0 0 {name=l_MPN3B_1 lab=A0}
C {lab_pin.sym} 6320 -170 0 1 {name=l_MPN3B_2 lab=NY3}
C {lab_pin.sym} 6320 -200 0 1 {name=l_MPN3B_3 lab=VDD}
T {NAND2 pull-up} 6360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 100 0 0 {name=MNN3A
W=1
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
C {lab_pin.sym} 5820 70 0 1 {name=l_MNN3A_0 lab=NY3}
C {lab_pin.sym} 5780 100 0 0 {name=l_MNN3A_1 lab=A1}
C {lab_pin.sym} 5820 130 0 1 {name=l_MNN3A_2 lab=S3}
C {lab_pin.sym} 5820 100 0 1 {name=l_MNN3A_3 lab=VSS}
T {NAND2 stack, 2x for the series pair} 5860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5800 300 0 0 {name=MNN3B
W=1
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
C {lab_pin.sym} 5820 270 0 1 {name=l_MNN3B_0 lab=S3}
C {lab_pin.sym} 5780 300 0 0 {name=l_MNN3B_1 lab=A0}
C {lab_pin.sym} 5820 330 0 1 {name=l_MNN3B_2 lab=VSS}
C {lab_pin.sym} 5820 300 0 1 {name=l_MNN3B_3 lab=VSS}
T {NAND2 stack} 5860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6800 -200 0 0 {name=MPY3
W=1.8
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
C {lab_pin.sym} 6820 -230 0 1 {name=l_MPY3_0 lab=VDD}
C {lab_pin.sym} 6780 -200 0 0 {name=l_MPY3_1 lab=NY3}
C {lab_pin.sym} 6820 -170 0 1 {name=l_MPY3_2 lab=Y3}
C {lab_pin.sym} 6820 -200 0 1 {name=l_MPY3_3 lab=VDD}
T {output pull-up for 4 NAND3 inputs and wire, about 20 fF} 6860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6800 100 0 0 {name=MNY3
W=0.9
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
C {lab_pin.sym} 6820 70 0 1 {name=l_MNY3_0 lab=Y3}
C {lab_pin.sym} 6780 100 0 0 {name=l_MNY3_1 lab=NY3}
C {lab_pin.sym} 6820 130 0 1 {name=l_MNY3_2 lab=VSS}
C {lab_pin.sym} 6820 100 0 1 {name=l_MNY3_3 lab=VSS}
T {output pull-down, half the pull-up} 6860 90 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 0 {name=p0 lab=A0}
C {iopin.sym} -500 -270 0 0 {name=p1 lab=A1}
C {iopin.sym} -500 -240 0 0 {name=p2 lab=Y0}
C {iopin.sym} -500 -210 0 0 {name=p3 lab=Y1}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=Y2}
C {iopin.sym} -500 -150 0 0 {name=p5 lab=Y3}
C {iopin.sym} -500 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -90 0 0 {name=p7 lab=VSS}
