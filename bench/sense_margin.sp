* homram sense margin

.include netlist/homram.spice
.include bench/common/harness.sp
.include build/stim/sense_margin.inc

* Offset instances. 32 sense amplifiers share one differential input and
* decide at every SAE pulse, 5 ns apart. Pulses alternate between a preset
* at -80 mV, which leaves every instance holding 0, and a measurement on a
* slow ramp from -80 mV to +80 mV in 2.5 mV steps. The output latch's state
* can shift a threshold by about a step, so each measurement starts from the
* same state and finds the threshold for a 1 read after a 0 read. The
* common mode is 45 mV below vdd. Each instance has its own SAE buffer and
* the macro's DOUT load, and all run from their own supply.
vsense vsense 0 {vdd}
vs_sae s_sae 0 pulse(0 {vdd} 20n 0.1n 0.1n 2.4n 5n)
vs_measure measure 0 pulse(0 1 22.5n 0.1n 0.1n 4.9n 10n)
vs_ramp ramp 0 pwl(0 -0.08 25n -0.08 665n 0.08)
bs_diff diff 0 v=v(measure) * v(ramp) - (1 - v(measure)) * 0.08
bs_dl s_dl 0 v={vdd} - 0.045 + v(diff) / 2
bs_dlb s_dlb 0 v={vdd} - 0.045 - v(diff) / 2

* place the instances with their buffers and loads
xsae0 s_sae 0 0 vbench vbench sae0 sky130_fd_sc_hd__buf_2
xsa0 s_dl s_dlb sae0 sa_out0 vsense 0 senseamp
xsaload0 clk sa_out0 0 0 vbench vbench sa_q0 sky130_fd_sc_hd__dfxtp_1
csaload0 sa_out0 0 5f
xsae1 s_sae 0 0 vbench vbench sae1 sky130_fd_sc_hd__buf_2
xsa1 s_dl s_dlb sae1 sa_out1 vsense 0 senseamp
xsaload1 clk sa_out1 0 0 vbench vbench sa_q1 sky130_fd_sc_hd__dfxtp_1
csaload1 sa_out1 0 5f
xsae2 s_sae 0 0 vbench vbench sae2 sky130_fd_sc_hd__buf_2
xsa2 s_dl s_dlb sae2 sa_out2 vsense 0 senseamp
xsaload2 clk sa_out2 0 0 vbench vbench sa_q2 sky130_fd_sc_hd__dfxtp_1
csaload2 sa_out2 0 5f
xsae3 s_sae 0 0 vbench vbench sae3 sky130_fd_sc_hd__buf_2
xsa3 s_dl s_dlb sae3 sa_out3 vsense 0 senseamp
xsaload3 clk sa_out3 0 0 vbench vbench sa_q3 sky130_fd_sc_hd__dfxtp_1
csaload3 sa_out3 0 5f
xsae4 s_sae 0 0 vbench vbench sae4 sky130_fd_sc_hd__buf_2
xsa4 s_dl s_dlb sae4 sa_out4 vsense 0 senseamp
xsaload4 clk sa_out4 0 0 vbench vbench sa_q4 sky130_fd_sc_hd__dfxtp_1
csaload4 sa_out4 0 5f
xsae5 s_sae 0 0 vbench vbench sae5 sky130_fd_sc_hd__buf_2
xsa5 s_dl s_dlb sae5 sa_out5 vsense 0 senseamp
xsaload5 clk sa_out5 0 0 vbench vbench sa_q5 sky130_fd_sc_hd__dfxtp_1
csaload5 sa_out5 0 5f
xsae6 s_sae 0 0 vbench vbench sae6 sky130_fd_sc_hd__buf_2
xsa6 s_dl s_dlb sae6 sa_out6 vsense 0 senseamp
xsaload6 clk sa_out6 0 0 vbench vbench sa_q6 sky130_fd_sc_hd__dfxtp_1
csaload6 sa_out6 0 5f
xsae7 s_sae 0 0 vbench vbench sae7 sky130_fd_sc_hd__buf_2
xsa7 s_dl s_dlb sae7 sa_out7 vsense 0 senseamp
xsaload7 clk sa_out7 0 0 vbench vbench sa_q7 sky130_fd_sc_hd__dfxtp_1
csaload7 sa_out7 0 5f
xsae8 s_sae 0 0 vbench vbench sae8 sky130_fd_sc_hd__buf_2
xsa8 s_dl s_dlb sae8 sa_out8 vsense 0 senseamp
xsaload8 clk sa_out8 0 0 vbench vbench sa_q8 sky130_fd_sc_hd__dfxtp_1
csaload8 sa_out8 0 5f
xsae9 s_sae 0 0 vbench vbench sae9 sky130_fd_sc_hd__buf_2
xsa9 s_dl s_dlb sae9 sa_out9 vsense 0 senseamp
xsaload9 clk sa_out9 0 0 vbench vbench sa_q9 sky130_fd_sc_hd__dfxtp_1
csaload9 sa_out9 0 5f
xsae10 s_sae 0 0 vbench vbench sae10 sky130_fd_sc_hd__buf_2
xsa10 s_dl s_dlb sae10 sa_out10 vsense 0 senseamp
xsaload10 clk sa_out10 0 0 vbench vbench sa_q10 sky130_fd_sc_hd__dfxtp_1
csaload10 sa_out10 0 5f
xsae11 s_sae 0 0 vbench vbench sae11 sky130_fd_sc_hd__buf_2
xsa11 s_dl s_dlb sae11 sa_out11 vsense 0 senseamp
xsaload11 clk sa_out11 0 0 vbench vbench sa_q11 sky130_fd_sc_hd__dfxtp_1
csaload11 sa_out11 0 5f
xsae12 s_sae 0 0 vbench vbench sae12 sky130_fd_sc_hd__buf_2
xsa12 s_dl s_dlb sae12 sa_out12 vsense 0 senseamp
xsaload12 clk sa_out12 0 0 vbench vbench sa_q12 sky130_fd_sc_hd__dfxtp_1
csaload12 sa_out12 0 5f
xsae13 s_sae 0 0 vbench vbench sae13 sky130_fd_sc_hd__buf_2
xsa13 s_dl s_dlb sae13 sa_out13 vsense 0 senseamp
xsaload13 clk sa_out13 0 0 vbench vbench sa_q13 sky130_fd_sc_hd__dfxtp_1
csaload13 sa_out13 0 5f
xsae14 s_sae 0 0 vbench vbench sae14 sky130_fd_sc_hd__buf_2
xsa14 s_dl s_dlb sae14 sa_out14 vsense 0 senseamp
xsaload14 clk sa_out14 0 0 vbench vbench sa_q14 sky130_fd_sc_hd__dfxtp_1
csaload14 sa_out14 0 5f
xsae15 s_sae 0 0 vbench vbench sae15 sky130_fd_sc_hd__buf_2
xsa15 s_dl s_dlb sae15 sa_out15 vsense 0 senseamp
xsaload15 clk sa_out15 0 0 vbench vbench sa_q15 sky130_fd_sc_hd__dfxtp_1
csaload15 sa_out15 0 5f
xsae16 s_sae 0 0 vbench vbench sae16 sky130_fd_sc_hd__buf_2
xsa16 s_dl s_dlb sae16 sa_out16 vsense 0 senseamp
xsaload16 clk sa_out16 0 0 vbench vbench sa_q16 sky130_fd_sc_hd__dfxtp_1
csaload16 sa_out16 0 5f
xsae17 s_sae 0 0 vbench vbench sae17 sky130_fd_sc_hd__buf_2
xsa17 s_dl s_dlb sae17 sa_out17 vsense 0 senseamp
xsaload17 clk sa_out17 0 0 vbench vbench sa_q17 sky130_fd_sc_hd__dfxtp_1
csaload17 sa_out17 0 5f
xsae18 s_sae 0 0 vbench vbench sae18 sky130_fd_sc_hd__buf_2
xsa18 s_dl s_dlb sae18 sa_out18 vsense 0 senseamp
xsaload18 clk sa_out18 0 0 vbench vbench sa_q18 sky130_fd_sc_hd__dfxtp_1
csaload18 sa_out18 0 5f
xsae19 s_sae 0 0 vbench vbench sae19 sky130_fd_sc_hd__buf_2
xsa19 s_dl s_dlb sae19 sa_out19 vsense 0 senseamp
xsaload19 clk sa_out19 0 0 vbench vbench sa_q19 sky130_fd_sc_hd__dfxtp_1
csaload19 sa_out19 0 5f
xsae20 s_sae 0 0 vbench vbench sae20 sky130_fd_sc_hd__buf_2
xsa20 s_dl s_dlb sae20 sa_out20 vsense 0 senseamp
xsaload20 clk sa_out20 0 0 vbench vbench sa_q20 sky130_fd_sc_hd__dfxtp_1
csaload20 sa_out20 0 5f
xsae21 s_sae 0 0 vbench vbench sae21 sky130_fd_sc_hd__buf_2
xsa21 s_dl s_dlb sae21 sa_out21 vsense 0 senseamp
xsaload21 clk sa_out21 0 0 vbench vbench sa_q21 sky130_fd_sc_hd__dfxtp_1
csaload21 sa_out21 0 5f
xsae22 s_sae 0 0 vbench vbench sae22 sky130_fd_sc_hd__buf_2
xsa22 s_dl s_dlb sae22 sa_out22 vsense 0 senseamp
xsaload22 clk sa_out22 0 0 vbench vbench sa_q22 sky130_fd_sc_hd__dfxtp_1
csaload22 sa_out22 0 5f
xsae23 s_sae 0 0 vbench vbench sae23 sky130_fd_sc_hd__buf_2
xsa23 s_dl s_dlb sae23 sa_out23 vsense 0 senseamp
xsaload23 clk sa_out23 0 0 vbench vbench sa_q23 sky130_fd_sc_hd__dfxtp_1
csaload23 sa_out23 0 5f
xsae24 s_sae 0 0 vbench vbench sae24 sky130_fd_sc_hd__buf_2
xsa24 s_dl s_dlb sae24 sa_out24 vsense 0 senseamp
xsaload24 clk sa_out24 0 0 vbench vbench sa_q24 sky130_fd_sc_hd__dfxtp_1
csaload24 sa_out24 0 5f
xsae25 s_sae 0 0 vbench vbench sae25 sky130_fd_sc_hd__buf_2
xsa25 s_dl s_dlb sae25 sa_out25 vsense 0 senseamp
xsaload25 clk sa_out25 0 0 vbench vbench sa_q25 sky130_fd_sc_hd__dfxtp_1
csaload25 sa_out25 0 5f
xsae26 s_sae 0 0 vbench vbench sae26 sky130_fd_sc_hd__buf_2
xsa26 s_dl s_dlb sae26 sa_out26 vsense 0 senseamp
xsaload26 clk sa_out26 0 0 vbench vbench sa_q26 sky130_fd_sc_hd__dfxtp_1
csaload26 sa_out26 0 5f
xsae27 s_sae 0 0 vbench vbench sae27 sky130_fd_sc_hd__buf_2
xsa27 s_dl s_dlb sae27 sa_out27 vsense 0 senseamp
xsaload27 clk sa_out27 0 0 vbench vbench sa_q27 sky130_fd_sc_hd__dfxtp_1
csaload27 sa_out27 0 5f
xsae28 s_sae 0 0 vbench vbench sae28 sky130_fd_sc_hd__buf_2
xsa28 s_dl s_dlb sae28 sa_out28 vsense 0 senseamp
xsaload28 clk sa_out28 0 0 vbench vbench sa_q28 sky130_fd_sc_hd__dfxtp_1
csaload28 sa_out28 0 5f
xsae29 s_sae 0 0 vbench vbench sae29 sky130_fd_sc_hd__buf_2
xsa29 s_dl s_dlb sae29 sa_out29 vsense 0 senseamp
xsaload29 clk sa_out29 0 0 vbench vbench sa_q29 sky130_fd_sc_hd__dfxtp_1
csaload29 sa_out29 0 5f
xsae30 s_sae 0 0 vbench vbench sae30 sky130_fd_sc_hd__buf_2
xsa30 s_dl s_dlb sae30 sa_out30 vsense 0 senseamp
xsaload30 clk sa_out30 0 0 vbench vbench sa_q30 sky130_fd_sc_hd__dfxtp_1
csaload30 sa_out30 0 5f
xsae31 s_sae 0 0 vbench vbench sae31 sky130_fd_sc_hd__buf_2
xsa31 s_dl s_dlb sae31 sa_out31 vsense 0 senseamp
xsaload31 clk sa_out31 0 0 vbench vbench sa_q31 sky130_fd_sc_hd__dfxtp_1
csaload31 sa_out31 0 5f

.save v(xdut.xbank.sae) v(xdut.xbank.xslice3.dl) v(xdut.xbank.xslice3.dlb)
.save v(s_sae) v(measure) v(diff) v(sa_out0) v(sa_out1) v(sa_out2) v(sa_out3) v(sa_out4) v(sa_out5) v(sa_out6) v(sa_out7) v(sa_out8) v(sa_out9) v(sa_out10) v(sa_out11) v(sa_out12) v(sa_out13) v(sa_out14) v(sa_out15) v(sa_out16) v(sa_out17) v(sa_out18) v(sa_out19) v(sa_out20) v(sa_out21) v(sa_out22) v(sa_out23) v(sa_out24) v(sa_out25) v(sa_out26) v(sa_out27) v(sa_out28) v(sa_out29) v(sa_out30) v(sa_out31)

* The split and the ramp change slowly at each SAE crossing, so a 0.2 ns
* maximum step loses nothing there. The ramp outlasts the macro's sequence.
.tran 0.02n 675n 0 0.2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata sense_split.txt v(xdut.xbank.sae) v(xdut.xbank.xslice3.dl) v(xdut.xbank.xslice3.dlb)
wrdata sense_offset.txt v(s_sae) v(measure) v(diff) v(sa_out0) v(sa_out1) v(sa_out2) v(sa_out3) v(sa_out4) v(sa_out5) v(sa_out6) v(sa_out7) v(sa_out8) v(sa_out9) v(sa_out10) v(sa_out11) v(sa_out12) v(sa_out13) v(sa_out14) v(sa_out15) v(sa_out16) v(sa_out17) v(sa_out18) v(sa_out19) v(sa_out20) v(sa_out21) v(sa_out22) v(sa_out23) v(sa_out24) v(sa_out25) v(sa_out26) v(sa_out27) v(sa_out28) v(sa_out29) v(sa_out30) v(sa_out31)
.endc

.end
