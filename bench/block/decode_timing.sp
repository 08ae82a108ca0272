homram decode timing: predecoders and wordline drivers on a full row

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
vbench vbench 0 {vdd}

* address and enables, through hd buffers as the sequencer registers would drive them
* The row address returns to row 15 at 10 ns while WLEN is held high, so the
* wordline NAND3 outputs show when the decode has settled.
vsa0 sa0 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
vsa1 sa1 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
vsa2 sa2 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
vsa3 sa3 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
vsc0 sc0 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vsc1 sc1 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vswlen swlen 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 8n 0 8.1n {vdd})
vscolen scolen 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0)
xba0 sa0 0 0 vbench vbench ra0 sky130_fd_sc_hd__buf_1
xba1 sa1 0 0 vbench vbench ra1 sky130_fd_sc_hd__buf_1
xba2 sa2 0 0 vbench vbench ra2 sky130_fd_sc_hd__buf_1
xba3 sa3 0 0 vbench vbench ra3 sky130_fd_sc_hd__buf_1
xbc0 sc0 0 0 vbench vbench ca0 sky130_fd_sc_hd__buf_1
xbc1 sc1 0 0 vbench vbench ca1 sky130_fd_sc_hd__buf_1
xbwlen swlen 0 0 vbench vbench wlen sky130_fd_sc_hd__buf_2
xbcolen scolen 0 0 vbench vbench colen sky130_fd_sc_hd__buf_2

* register output wire
cra0 ra0 0 5f
cra1 ra1 0 5f
cra2 ra2 0 5f
cra3 ra3 0 5f
cca0 ca0 0 5f
cca1 ca1 0 5f

* predecoders: low and high row halves, column
xpdl ra0 ra1 pa0 pa1 pa2 pa3 vdd 0 predecoder
xpdh ra2 ra3 pb0 pb1 pb2 pb3 vdd 0 predecoder
xpdc ca0 ca1 cy0 cy1 cy2 cy3 vdd 0 predecoder
cpa0 pa0 0 10f
cpa1 pa1 0 10f
cpa2 pa2 0 10f
cpa3 pa3 0 10f
cpb0 pb0 0 10f
cpb1 pb1 0 10f
cpb2 pb2 0 10f
cpb3 pb3 0 10f
ccy0 cy0 0 10f
ccy1 cy1 0 10f
ccy2 cy2 0 10f
ccy3 cy3 0 10f

* wordline enable buffer as placed in the bank
xbwl wlen 0 0 vdd vdd wlenb sky130_fd_sc_hd__buf_6
cwlenb wlenb 0 40f

* row 0 with 16 real cells, the other rows with their lumped wordline load
xwl0 pa0 pb0 wlenb wl0 vdd 0 wldriver
cwl0 wl0 0 20f
xc0 vdda vdda wl0 vdda 0 bitcell
xc1 vdda vdda wl0 vdda 0 bitcell
xc2 vdda vdda wl0 vdda 0 bitcell
xc3 vdda vdda wl0 vdda 0 bitcell
xc4 vdda vdda wl0 vdda 0 bitcell
xc5 vdda vdda wl0 vdda 0 bitcell
xc6 vdda vdda wl0 vdda 0 bitcell
xc7 vdda vdda wl0 vdda 0 bitcell
xc8 vdda vdda wl0 vdda 0 bitcell
xc9 vdda vdda wl0 vdda 0 bitcell
xc10 vdda vdda wl0 vdda 0 bitcell
xc11 vdda vdda wl0 vdda 0 bitcell
xc12 vdda vdda wl0 vdda 0 bitcell
xc13 vdda vdda wl0 vdda 0 bitcell
xc14 vdda vdda wl0 vdda 0 bitcell
xc15 vdda vdda wl0 vdda 0 bitcell
xwl1 pa1 pb0 wlenb wl1 vdd 0 wldriver
xwl2 pa2 pb0 wlenb wl2 vdd 0 wldriver
xwl3 pa3 pb0 wlenb wl3 vdd 0 wldriver
xwl4 pa0 pb1 wlenb wl4 vdd 0 wldriver
xwl5 pa1 pb1 wlenb wl5 vdd 0 wldriver
xwl6 pa2 pb1 wlenb wl6 vdd 0 wldriver
xwl7 pa3 pb1 wlenb wl7 vdd 0 wldriver
xwl8 pa0 pb2 wlenb wl8 vdd 0 wldriver
xwl9 pa1 pb2 wlenb wl9 vdd 0 wldriver
xwl10 pa2 pb2 wlenb wl10 vdd 0 wldriver
xwl11 pa3 pb2 wlenb wl11 vdd 0 wldriver
xwl12 pa0 pb3 wlenb wl12 vdd 0 wldriver
xwl13 pa1 pb3 wlenb wl13 vdd 0 wldriver
xwl14 pa2 pb3 wlenb wl14 vdd 0 wldriver
xwl15 pa3 pb3 wlenb wl15 vdd 0 wldriver
cwl1 wl1 0 45f
cwl2 wl2 0 45f
cwl3 wl3 0 45f
cwl4 wl4 0 45f
cwl5 wl5 0 45f
cwl6 wl6 0 45f
cwl7 wl7 0 45f
cwl8 wl8 0 45f
cwl9 wl9 0 45f
cwl10 wl10 0 45f
cwl11 wl11 0 45f
cwl12 wl12 0 45f
cwl13 wl13 0 45f
cwl14 wl14 0 45f
cwl15 wl15 0 45f

* column select drivers
xsel0 cy0 vdd colen sel0 vdd 0 wldriver
xsel1 cy1 vdd colen sel1 vdd 0 wldriver
xsel2 cy2 vdd colen sel2 vdd 0 wldriver
xsel3 cy3 vdd colen sel3 vdd 0 wldriver
csel0 sel0 0 30f
csel1 sel1 0 30f
csel2 sel2 0 30f
csel3 sel3 0 30f

.save v(vdd) v(ra0) v(ra2) v(ca0) v(pa0) v(pa3) v(pb0) v(pb3) v(cy0) v(cy3) v(wlen) v(colen) v(wl0) v(wl15) v(sel0) v(sel3) v(xc15.q)
.save v(xwl0.wlb) v(xwl15.wlb)

.tran 5p 13n

.control
run
let vhalf = v(vdd)[0]/2
let vhigh = 0.9*v(vdd)[0]

* address to predecoded lines (address falls at 2 ns: line 0 rises, line 3 falls)
meas tran t_addr_row_rise trig v(ra0) val=$&vhalf fall=1 targ v(pa0) val=$&vhalf rise=1
meas tran t_addr_row_fall trig v(ra0) val=$&vhalf fall=1 targ v(pa3) val=$&vhalf fall=1
meas tran t_addr_high_rise trig v(ra2) val=$&vhalf fall=1 targ v(pb0) val=$&vhalf rise=1
meas tran t_addr_col_rise trig v(ca0) val=$&vhalf fall=1 targ v(cy0) val=$&vhalf rise=1

* enable to wordline and column select
meas tran t_wlen_wl trig v(wlen) val=$&vhalf rise=1 targ v(wl0) val=$&vhalf rise=1
meas tran t_wlen_wl90 trig v(wlen) val=$&vhalf rise=1 targ v(wl0) val=$&vhigh rise=1
meas tran t_wlen_wl_fall trig v(wlen) val=$&vhalf fall=1 targ v(wl0) val=$&vhalf fall=1
meas tran t_colen_sel trig v(colen) val=$&vhalf rise=1 targ v(sel0) val=$&vhalf rise=1
meas tran t_colen_sel_fall trig v(colen) val=$&vhalf fall=1 targ v(sel0) val=$&vhalf fall=1

* address to wordline NAND3 output with WLEN high: row 15 selected, row 0 released
meas tran t_addr_nand_select trig v(ra0) val=$&vhalf rise=1 targ v(xwl15.wlb) val=$&vhalf fall=1 td=9n
meas tran t_addr_nand_release trig v(ra0) val=$&vhalf rise=1 targ v(xwl0.wlb) val=$&vhalf rise=1 td=9n

* unselected lines stay low
meas tran wl15_max max v(wl15) from=2n to=8n
meas tran sel3_max max v(sel3) from=2n to=8n

let addr_row_rise_ns = t_addr_row_rise*1e9
let addr_row_fall_ns = t_addr_row_fall*1e9
let addr_high_rise_ns = t_addr_high_rise*1e9
let addr_col_rise_ns = t_addr_col_rise*1e9
let wlen_wl_ns = t_wlen_wl*1e9
let wlen_wl90_ns = t_wlen_wl90*1e9
let wlen_wl_fall_ns = t_wlen_wl_fall*1e9
let colen_sel_ns = t_colen_sel*1e9
let colen_sel_fall_ns = t_colen_sel_fall*1e9
let addr_nand_select_ns = t_addr_nand_select*1e9
let addr_nand_release_ns = t_addr_nand_release*1e9
let wl_unselected_mv = wl15_max*1e3
let sel_unselected_mv = sel3_max*1e3
echo "addr_row_rise_ns = $&addr_row_rise_ns"
echo "addr_row_fall_ns = $&addr_row_fall_ns"
echo "addr_high_rise_ns = $&addr_high_rise_ns"
echo "addr_col_rise_ns = $&addr_col_rise_ns"
echo "wlen_wl_ns = $&wlen_wl_ns"
echo "wlen_wl90_ns = $&wlen_wl90_ns"
echo "wlen_wl_fall_ns = $&wlen_wl_fall_ns"
echo "colen_sel_ns = $&colen_sel_ns"
echo "colen_sel_fall_ns = $&colen_sel_fall_ns"
echo "addr_nand_select_ns = $&addr_nand_select_ns"
echo "addr_nand_release_ns = $&addr_nand_release_ns"
echo "wl_unselected_mv = $&wl_unselected_mv"
echo "sel_unselected_mv = $&sel_unselected_mv"
.endc
.end
