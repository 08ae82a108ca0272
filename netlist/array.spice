* homram array

* one column: sixteen cells, precharge and mux leg
.subckt array_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL SELB DL DLB VDDP VDDAR VSS

xr0 BL BLB WL0 VDDAR VSS bitcell
xr1 BL BLB WL1 VDDAR VSS bitcell
xr2 BL BLB WL2 VDDAR VSS bitcell
xr3 BL BLB WL3 VDDAR VSS bitcell
xr4 BL BLB WL4 VDDAR VSS bitcell
xr5 BL BLB WL5 VDDAR VSS bitcell
xr6 BL BLB WL6 VDDAR VSS bitcell
xr7 BL BLB WL7 VDDAR VSS bitcell
xr8 BL BLB WL8 VDDAR VSS bitcell
xr9 BL BLB WL9 VDDAR VSS bitcell
xr10 BL BLB WL10 VDDAR VSS bitcell
xr11 BL BLB WL11 VDDAR VSS bitcell
xr12 BL BLB WL12 VDDAR VSS bitcell
xr13 BL BLB WL13 VDDAR VSS bitcell
xr14 BL BLB WL14 VDDAR VSS bitcell
xr15 BL BLB WL15 VDDAR VSS bitcell
xpre BL BLB PREB VDDP precharge
xmux BL BLB DL DLB SEL SELB VDDP VSS colmux
.ends array_column

* one bit: four columns on one data-line pair
.subckt array_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D DOUT VDDP VDDAR VSS

xc0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SELB0 DL DLB VDDP VDDAR VSS array_column
xc1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL1 SELB1 DL DLB VDDP VDDAR VSS array_column
xc2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL2 SELB2 DL DLB VDDP VDDAR VSS array_column
xc3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL3 SELB3 DL DLB VDDP VDDAR VSS array_column

* data-line precharge, write driver and sense amplifier
xdpre DL DLB PREB VDDP precharge
xwd DL DLB D WDEN VDDP VSS wdriver
xsa DL DLB SAE DOUT VDDP VSS senseamp
.ends array_slice

* four bits and the array switch
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D0 D1 D2 D3
+ DOUT0 DOUT1 DOUT2 DOUT3 VDDP VDDA VDDAR RETON VSS

xs0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D0 DOUT0 VDDP VDDAR VSS array_slice
xs1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D1 DOUT1 VDDP VDDAR VSS array_slice
xs2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D2 DOUT2 VDDP VDDAR VSS array_slice
xs3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D3 DOUT3 VDDP VDDAR VSS array_slice

xasw VDDA VDDAR RETON arrswitch
.ends array
