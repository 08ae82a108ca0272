* homram critical column with bitline wire
.subckt core_wires WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL SELB DL DLB D WDEN SAE DOUT VDD VDDA VSS

xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB SEL SELB BL BLB DL DLB D WDEN SAE DOUT VDD VDDA VSS core

* bitline wire, as in a column
* Estimate 16 rows at 2.6 um plus 10 um through the precharge and mux, about
* 52 um of met2 at 0.15 fF/um with the neighbour lines, so 8 fF a line. This
* level is dropped when the extracted core replaces core.
cbl BL VSS 8f
cblb BLB VSS 8f

.ends core_wires
