slice write through the delay chain, row 15 of column 3

.include netlist/array.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}
vbench vbench 0 {vdd}

* chain inputs
* RST clears the chain until 0.5 ns. ACLK rises at 2 ns (write 0) and 10 ns
* (write 1). WRITE and D change just after each edge, as from registers.
vsrst srst 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vsaclk saclk 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0)
vswrite swrite 0 pwl(0 0 2.3n 0 2.4n {vdd})
vsd sd 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0 10.3n 0 10.4n {vdd})
xbrst srst 0 0 vbench vbench rst sky130_fd_sc_hd__buf_1
xbaclk saclk 0 0 vbench vbench aclk sky130_fd_sc_hd__buf_1
xbwrite swrite 0 0 vbench vbench write sky130_fd_sc_hd__buf_1
xbd sd 0 0 vbench vbench d sky130_fd_sc_hd__buf_2

* the access chain of the bank, fast mode
xdc aclk write vdd rst preb wlen colen wden sae vdd 0 delay_chain

* WLEN buffer with 16 row drivers and 30 fF of wire
xwlenbuf wlen 0 0 vdd vdd wlenb sky130_fd_sc_hd__buf_6
cwlenb wlenb 0 30f
xwl15 vdd vdd wlenb wl15 vdd 0 wldriver
xwl0 0 vdd wlenb wl0 vdd 0 wldriver
xwl1 0 vdd wlenb wl1 vdd 0 wldriver
xwl2 0 vdd wlenb wl2 vdd 0 wldriver
xwl3 0 vdd wlenb wl3 vdd 0 wldriver
xwl4 0 vdd wlenb wl4 vdd 0 wldriver
xwl5 0 vdd wlenb wl5 vdd 0 wldriver
xwl6 0 vdd wlenb wl6 vdd 0 wldriver
xwl7 0 vdd wlenb wl7 vdd 0 wldriver
xwl8 0 vdd wlenb wl8 vdd 0 wldriver
xwl9 0 vdd wlenb wl9 vdd 0 wldriver
xwl10 0 vdd wlenb wl10 vdd 0 wldriver
xwl11 0 vdd wlenb wl11 vdd 0 wldriver
xwl12 0 vdd wlenb wl12 vdd 0 wldriver
xwl13 0 vdd wlenb wl13 vdd 0 wldriver
xwl14 0 vdd wlenb wl14 vdd 0 wldriver

* row 15 with three more slices
cwl wl15 0 34f

* column select 3 and three unselected drivers on COLEN
xsel3 vdd vdd colen sel3 vdd 0 wldriver
xselb3 sel3 0 0 vdd vdd selb3 sky130_fd_sc_hd__inv_4
xsel0 0 vdd colen sel0 vdd 0 wldriver
xsel1 0 vdd colen sel1 vdd 0 wldriver
xsel2 0 vdd colen sel2 vdd 0 wldriver

* loads of the three other slices
* Each loads a control with its gates at about 1 fF/um and its drawn wire
* from the slice's extraction: PREB 30 um and 12.5 fF, row 15 3.4 um and
* 7.9 fF, SEL3 and SELB3 2 um and 8.2 or 7.0 fF, WDEN 8 um and 5.3 fF, SAE
* 5 um and 8.0 fF. PREB, WDEN and SAE also carry the bank's wire to the
* array's edge (6, 1.5 and 1.5 fF).
cpreb preb 0 134f
csel sel3 0 31f
cselb selb3 0 27f
cwden wden 0 41f
csae sae 0 40.5f

* the drawn slice: column 3 holds 1 in every row, the other columns a checkerboard
xs 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ preb 0 0 0 sel3 vdd vdd vdd selb3 wden sae d dout vdd vdda 0 array_slice
xff 0 dout 0 0 vbench vbench q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 5f

* array state
.ic v(xs.xc0_xr0_q)=0 v(xs.xc0_xr1_qb)=0 v(xs.xc0_xr2_q)=0 v(xs.xc0_xr3_qb)=0
.ic v(xs.xc0_xr4_q)=0 v(xs.xc0_xr5_qb)=0 v(xs.xc0_xr6_q)=0 v(xs.xc0_xr7_qb)=0
.ic v(xs.xc0_xr8_q)=0 v(xs.xc0_xr9_qb)=0 v(xs.xc0_xr10_q)=0 v(xs.xc0_xr11_qb)=0
.ic v(xs.xc0_xr12_q)=0 v(xs.xc0_xr13_qb)=0 v(xs.xc0_xr14_q)=0 v(xs.xc0_xr15_qb)=0
.ic v(xs.xc1_xr0_qb)=0 v(xs.xc1_xr1_q)=0 v(xs.xc1_xr2_qb)=0 v(xs.xc1_xr3_q)=0
.ic v(xs.xc1_xr4_qb)=0 v(xs.xc1_xr5_q)=0 v(xs.xc1_xr6_qb)=0 v(xs.xc1_xr7_q)=0
.ic v(xs.xc1_xr8_qb)=0 v(xs.xc1_xr9_q)=0 v(xs.xc1_xr10_qb)=0 v(xs.xc1_xr11_q)=0
.ic v(xs.xc1_xr12_qb)=0 v(xs.xc1_xr13_q)=0 v(xs.xc1_xr14_qb)=0 v(xs.xc1_xr15_q)=0
.ic v(xs.xc2_xr0_q)=0 v(xs.xc2_xr1_qb)=0 v(xs.xc2_xr2_q)=0 v(xs.xc2_xr3_qb)=0
.ic v(xs.xc2_xr4_q)=0 v(xs.xc2_xr5_qb)=0 v(xs.xc2_xr6_q)=0 v(xs.xc2_xr7_qb)=0
.ic v(xs.xc2_xr8_q)=0 v(xs.xc2_xr9_qb)=0 v(xs.xc2_xr10_q)=0 v(xs.xc2_xr11_qb)=0
.ic v(xs.xc2_xr12_q)=0 v(xs.xc2_xr13_qb)=0 v(xs.xc2_xr14_q)=0 v(xs.xc2_xr15_qb)=0
.ic v(xs.xc3_xr0_qb)=0 v(xs.xc3_xr1_qb)=0 v(xs.xc3_xr2_qb)=0 v(xs.xc3_xr3_qb)=0
.ic v(xs.xc3_xr4_qb)=0 v(xs.xc3_xr5_qb)=0 v(xs.xc3_xr6_qb)=0 v(xs.xc3_xr7_qb)=0
.ic v(xs.xc3_xr8_qb)=0 v(xs.xc3_xr9_qb)=0 v(xs.xc3_xr10_qb)=0 v(xs.xc3_xr11_qb)=0
.ic v(xs.xc3_xr12_qb)=0 v(xs.xc3_xr13_qb)=0 v(xs.xc3_xr14_qb)=0 v(xs.xc3_xr15_qb)=0

.save v(vdd) v(vdda) v(aclk) v(preb) v(wlen) v(wl15) v(wden) v(sel3)
.save v(xs.dl) v(xs.dlb) v(xs.xc3_bl) v(xs.xc3_blb)
.save v(xs.xc3_xr15_q) v(xs.xc3_xr15_qb)
.save v(xs.xc0_xr15_q) v(xs.xc1_xr15_q) v(xs.xc2_xr15_q)

.tran 5p 18n

.control
run
let half = v(vdd)[0]/2
let halfa = v(vdda)[0]/2

* cell state after each write, and the half-selected cells of row 15
meas tran q_after0 find v(xs.xc3_xr15_q) at=9.5n
meas tran q_after1 find v(xs.xc3_xr15_q) at=18n
meas tran q_col0 find v(xs.xc0_xr15_q) at=18n
meas tran q_col1 find v(xs.xc1_xr15_q) at=18n
meas tran q_col2 find v(xs.xc2_xr15_q) at=18n
let wrote0 = q_after0 lt halfa
let wrote1 = q_after1 gt halfa
let kept = (q_col0 gt halfa) + (q_col1 lt halfa) + (q_col2 gt halfa)
echo "wrote0 = $&wrote0"
echo "wrote1 = $&wrote1"
echo "half_selected_kept = $&kept"
let errors = (wrote0 ne 1) + (wrote1 ne 1) + (kept ne 3)
echo "errors = $&errors"

* wordline pulse and write enable of each write
meas tran twl_on0 when v(wl15)=$&half rise=1
meas tran twl_off0 when v(wl15)=$&half fall=1
meas tran twl_on1 when v(wl15)=$&half rise=2
meas tran twl_off1 when v(wl15)=$&half fall=2
meas tran twden0 when v(wden)=$&half rise=1
meas tran twden1 when v(wden)=$&half rise=2
let wl_pulse0_ns = 1e9 * (twl_off0 - twl_on0)
let wl_pulse1_ns = 1e9 * (twl_off1 - twl_on1)
let wden_wl_fall0_ns = 1e9 * (twl_off0 - twden0)
let wden_wl_fall1_ns = 1e9 * (twl_off1 - twden1)
echo "wl_pulse0_ns = $&wl_pulse0_ns"
echo "wl_pulse1_ns = $&wl_pulse1_ns"
echo "wden_wl_fall0_ns = $&wden_wl_fall0_ns"
echo "wden_wl_fall1_ns = $&wden_wl_fall1_ns"

* slack from the cell's flip to the wordline's fall, only for a write that took
* The flip is the later of the two storage nodes crossing VDDA/2, so the cell
* has passed its own trip point before the wordline lets go.
if errors eq 0
  meas tran tq0 when v(xs.xc3_xr15_q)=$&halfa fall=1
  meas tran tqb0 when v(xs.xc3_xr15_qb)=$&halfa rise=1
  meas tran tq1 when v(xs.xc3_xr15_q)=$&halfa rise=1
  meas tran tqb1 when v(xs.xc3_xr15_qb)=$&halfa fall=1
  let tflip0 = (tq0 gt tqb0) * tq0 + (tq0 le tqb0) * tqb0
  let tflip1 = (tq1 gt tqb1) * tq1 + (tq1 le tqb1) * tqb1
  let write0_ns = 1e9 * (tflip0 - twl_on0)
  let write1_ns = 1e9 * (tflip1 - twl_on1)
  let slack0_ns = 1e9 * (twl_off0 - tflip0)
  let slack1_ns = 1e9 * (twl_off1 - tflip1)
  let slack_ns = (slack0_ns lt slack1_ns) * slack0_ns + (slack0_ns ge slack1_ns) * slack1_ns
  echo "write0_ns = $&write0_ns"
  echo "write1_ns = $&write1_ns"
  echo "slack0_ns = $&slack0_ns"
  echo "slack1_ns = $&slack1_ns"
  echo "write_slack_ns = $&slack_ns"
end
.endc

.end
