* homram column
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL SELB DL DLB VDD VDDA VSS

* cells
xr0 BL BLB WL0 VDDA VSS bitcell
xr1 BL BLB WL1 VDDA VSS bitcell
xr2 BL BLB WL2 VDDA VSS bitcell
xr3 BL BLB WL3 VDDA VSS bitcell
xr4 BL BLB WL4 VDDA VSS bitcell
xr5 BL BLB WL5 VDDA VSS bitcell
xr6 BL BLB WL6 VDDA VSS bitcell
xr7 BL BLB WL7 VDDA VSS bitcell
xr8 BL BLB WL8 VDDA VSS bitcell
xr9 BL BLB WL9 VDDA VSS bitcell
xr10 BL BLB WL10 VDDA VSS bitcell
xr11 BL BLB WL11 VDDA VSS bitcell
xr12 BL BLB WL12 VDDA VSS bitcell
xr13 BL BLB WL13 VDDA VSS bitcell
xr14 BL BLB WL14 VDDA VSS bitcell
xr15 BL BLB WL15 VDDA VSS bitcell

* precharge and mux leg
xpre BL BLB PREB VDD precharge
xmux BL BLB DL DLB SEL SELB VDD VSS colmux

* bitline wire
* Estimate 16 rows at 2.6 um plus 10 um through the precharge and mux, about
* 52 um of met2 at 0.15 fF/um with the neighbour lines, so 8 fF a line. With
* the cells, precharge and mux a bitline carries 16.3 fF.
cbl BL VSS 8f
cblb BLB VSS 8f

.ends column
