* homram testbench harness

* supply the bench and the macro apart
vbench vbench 0 {vdd}
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}

* buffer the inputs
xbuf_clk s_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xbuf_ce s_ce 0 0 vbench vbench ce sky130_fd_sc_hd__buf_2
xbuf_we s_we 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xbuf_mode s_mode 0 0 vbench vbench mode sky130_fd_sc_hd__buf_2
xbuf_pd s_pd 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbuf_rstb s_rstb 0 0 vbench vbench rstb sky130_fd_sc_hd__buf_2
xbuf_ret s_ret 0 0 vbench vbench ret sky130_fd_sc_hd__buf_2
xbuf_addr0 s_addr0 0 0 vbench vbench addr0 sky130_fd_sc_hd__buf_2
xbuf_addr1 s_addr1 0 0 vbench vbench addr1 sky130_fd_sc_hd__buf_2
xbuf_addr2 s_addr2 0 0 vbench vbench addr2 sky130_fd_sc_hd__buf_2
xbuf_addr3 s_addr3 0 0 vbench vbench addr3 sky130_fd_sc_hd__buf_2
xbuf_addr4 s_addr4 0 0 vbench vbench addr4 sky130_fd_sc_hd__buf_2
xbuf_addr5 s_addr5 0 0 vbench vbench addr5 sky130_fd_sc_hd__buf_2
xbuf_din0 s_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xbuf_din1 s_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xbuf_din2 s_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xbuf_din3 s_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* place the macro
xdut clk ce we mode pd rstb ret addr0 addr1 addr2 addr3 addr4 addr5
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd vdda 0 homram

* load each DOUT with a flip-flop and 5 fF
xload0 clk dout0 0 0 vbench vbench load_q0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 0 5f
xload1 clk dout1 0 0 vbench vbench load_q1 sky130_fd_sc_hd__dfxtp_1
cload1 dout1 0 5f
xload2 clk dout2 0 0 vbench vbench load_q2 sky130_fd_sc_hd__dfxtp_1
cload2 dout2 0 5f
xload3 clk dout3 0 0 vbench vbench load_q3 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 0 5f
