* homram bank
.include netlist/array.spice

.subckt bank RA0 RA1 RA2 RA3 CA0 CA1 D0 D1 D2 D3 WRITE IDLEPRE ACLK RST RETCL
+ DOUT0 DOUT1 DOUT2 DOUT3 VDDP VDDA VDDAR RETON VSS

* predecoders: row low (ADDR[3:2]), row high (ADDR[5:4]), column (ADDR[1:0])
xprelo RA0 RA1 PL0 PL1 PL2 PL3 VDDP VSS predecoder
xprehi RA2 RA3 PH0 PH1 PH2 PH3 VDDP VSS predecoder
xprecol CA0 CA1 CY0 CY1 CY2 CY3 VDDP VSS predecoder

* predecoded line wire, 16 rows of NAND3 inputs
cpl0 PL0 VSS 12f
cpl1 PL1 VSS 12f
cpl2 PL2 VSS 12f
cpl3 PL3 VSS 12f
cph0 PH0 VSS 12f
cph1 PH1 VSS 12f
cph2 PH2 VSS 12f
cph3 PH3 VSS 12f

* delay chain
xchain ACLK WRITE IDLEPRE RST PREB WLEN COLEN WDEN SAE VDDP VSS delay_chain

* WLEN buffer: 16 NAND3 inputs and about 30 fF of wire up the row drivers
xwlenbuf WLEN VSS VSS VDDP VDDP WLENB sky130_fd_sc_hd__buf_6
cwlen WLENB VSS 30f

* wordline drivers, row r = PL[r mod 4] and PH[r div 4]
xwl0 PL0 PH0 WLENB WL0 VDDP VSS wldriver
xwl1 PL1 PH0 WLENB WL1 VDDP VSS wldriver
xwl2 PL2 PH0 WLENB WL2 VDDP VSS wldriver
xwl3 PL3 PH0 WLENB WL3 VDDP VSS wldriver
xwl4 PL0 PH1 WLENB WL4 VDDP VSS wldriver
xwl5 PL1 PH1 WLENB WL5 VDDP VSS wldriver
xwl6 PL2 PH1 WLENB WL6 VDDP VSS wldriver
xwl7 PL3 PH1 WLENB WL7 VDDP VSS wldriver
xwl8 PL0 PH2 WLENB WL8 VDDP VSS wldriver
xwl9 PL1 PH2 WLENB WL9 VDDP VSS wldriver
xwl10 PL2 PH2 WLENB WL10 VDDP VSS wldriver
xwl11 PL3 PH2 WLENB WL11 VDDP VSS wldriver
xwl12 PL0 PH3 WLENB WL12 VDDP VSS wldriver
xwl13 PL1 PH3 WLENB WL13 VDDP VSS wldriver
xwl14 PL2 PH3 WLENB WL14 VDDP VSS wldriver
xwl15 PL3 PH3 WLENB WL15 VDDP VSS wldriver

* retention clamps
* Each wordline is held low while VDDP is off or ramping, from a gate on VDD.
xclwl0 WL0 RETCL VSS rclamp
xclwl1 WL1 RETCL VSS rclamp
xclwl2 WL2 RETCL VSS rclamp
xclwl3 WL3 RETCL VSS rclamp
xclwl4 WL4 RETCL VSS rclamp
xclwl5 WL5 RETCL VSS rclamp
xclwl6 WL6 RETCL VSS rclamp
xclwl7 WL7 RETCL VSS rclamp
xclwl8 WL8 RETCL VSS rclamp
xclwl9 WL9 RETCL VSS rclamp
xclwl10 WL10 RETCL VSS rclamp
xclwl11 WL11 RETCL VSS rclamp
xclwl12 WL12 RETCL VSS rclamp
xclwl13 WL13 RETCL VSS rclamp
xclwl14 WL14 RETCL VSS rclamp
xclwl15 WL15 RETCL VSS rclamp

* column select: a wordline driver copy gated by COLEN, SELB by an inverter
xsel0 CY0 VDDP COLEN SEL0 VDDP VSS wldriver
xsel1 CY1 VDDP COLEN SEL1 VDDP VSS wldriver
xsel2 CY2 VDDP COLEN SEL2 VDDP VSS wldriver
xsel3 CY3 VDDP COLEN SEL3 VDDP VSS wldriver
xselb0 SEL0 VSS VSS VDDP VDDP SELB0 sky130_fd_sc_hd__inv_4
xselb1 SEL1 VSS VSS VDDP VDDP SELB1 sky130_fd_sc_hd__inv_4
xselb2 SEL2 VSS VSS VDDP VDDP SELB2 sky130_fd_sc_hd__inv_4
xselb3 SEL3 VSS VSS VDDP VDDP SELB3 sky130_fd_sc_hd__inv_4

* select clamps
* SEL only: a clamped SELB would turn every mux pfet on and fight its
* inverter once VDDP is back.
xclsel0 SEL0 RETCL VSS rclamp
xclsel1 SEL1 RETCL VSS rclamp
xclsel2 SEL2 RETCL VSS rclamp
xclsel3 SEL3 RETCL VSS rclamp

* control wire from the periphery to the array's left edge
* The delay chain is taken to sit below the select drivers, which abut the
* array as the row drivers do, so SEL and SELB get no wire. PREB climbs past
* the rows to the array's top, about 40 um of met2 at 0.15 fF/um, and WDEN and
* SAE enter beside the chain, about 10 um.
cpreb PREB VSS 6f
cwden WDEN VSS 1.5f
csae SAE VSS 1.5f

* the drawn array with its switch
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PREB
+ SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 WDEN SAE D0 D1 D2 D3
+ DOUT0 DOUT1 DOUT2 DOUT3 VDDP VDDA VDDAR RETON VSS array

.ends bank
