* homram column
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL SELB DL DLB VDDP VDDAR VSS

* cells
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

* precharge and mux leg
xpre BL BLB PREB VDDP precharge
xmux BL BLB DL DLB SEL SELB VDDP VSS colmux

* bitline wire
* Estimate 16 rows at 2.6 um plus 10 um through the precharge and mux, about
* 52 um of met2 at 0.15 fF/um with the neighbour lines, so 8 fF a line. With
* the cells, precharge and mux a bitline carries 16.3 fF.
cbl BL VSS 8f
cblb BLB VSS 8f

.ends column
