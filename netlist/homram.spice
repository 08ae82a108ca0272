* homram macro
.include build/rtl/sequencer.spice
.include netlist/bank.spice

.subckt homram CLK CE WE MODE PD RSTB ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VDD VDDA VSS

xseq CLK CE WE MODE PD RSTB ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3
+ RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3 WRITE IDLEPRE ACLK RST VDD VSS sequencer

xbank RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3 WRITE IDLEPRE ACLK RST
+ DOUT0 DOUT1 DOUT2 DOUT3 VDD VDDA VSS bank

.ends homram
