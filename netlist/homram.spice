* homram macro
.include build/rtl/sequencer.spice
.include netlist/bank.spice

.subckt homram CLK CE WE MODE PD RSTB RET ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 VDD VDDA VSS

xseq CLK CE WE MODE PD RSTB RET ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3
+ RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3 WRITE IDLEPRE ACLK RST RETON RETCL VDD VSS sequencer

* periphery switch
xpsw VDD VDDP RETON VSS pswitch

xbank RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3 WRITE IDLEPRE ACLK RST RETCL
+ DOUT0 DOUT1 DOUT2 DOUT3 VDDP VDDA VDDAR RETON VSS bank

* DOUT clamps
* They follow RETON, not RETCL, so that they release as VDDP returns and
* never fight the 2 um output pfet of a sense amplifier.
xcldout0 DOUT0 RETON VSS rclamp
xcldout1 DOUT1 RETON VSS rclamp
xcldout2 DOUT2 RETON VSS rclamp
xcldout3 DOUT3 RETON VSS rclamp

.ends homram
