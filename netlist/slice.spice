* homram bit slice
.include netlist/column.spice
.include netlist/core.spice

* four columns on one data-line pair
.subckt slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D DOUT VDDP VDDAR VSS

xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SELB0 DL DLB VDDP VDDAR VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL1 SELB1 DL DLB VDDP VDDAR VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL2 SELB2 DL DLB VDDP VDDAR VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL3 SELB3 DL DLB VDDP VDDAR VSS column

* data-line precharge, write driver and sense amplifier
xdpre DL DLB PREB VDDP precharge
xwd DL DLB D WDEN VDDP VSS wdriver
xsa DL DLB SAE DOUT VDDP VSS senseamp

* data-line wire
* Estimate four column pitches of 4.6 um and 25 um down through the write
* driver and sense amplifier, about 43 um of met1 and met2 at 0.15 fF/um, so
* 6.5 fF a line. With the mux legs, precharge, write driver and sense
* amplifier a data line carries 19.2 fF.
cdl DL VSS 6.5f
cdlb DLB VSS 6.5f

.ends slice

* bit 3, whose column 3 is the critical column
.subckt slice_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D DOUT VDDP VDDAR VSS

xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL0 SELB0 DL DLB VDDP VDDAR VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL1 SELB1 DL DLB VDDP VDDAR VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL2 SELB2 DL DLB VDDP VDDAR VSS column
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL3 SELB3 BL BLB DL DLB D WDEN SAE DOUT VDDP VDDAR VSS core

* data-line precharge
xdpre DL DLB PREB VDDP precharge

* data-line wire across the columns
* The core's own bitlines and data lines come from its extraction. Only the
* four column pitches of 4.6 um are estimated here, about 18 um of met1 at
* 0.15 fF/um, so 2.8 fF a line.
cdl DL VSS 2.8f
cdlb DLB VSS 2.8f

.ends slice_core
