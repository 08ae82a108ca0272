slice read and write, row 15 of column 3

.include netlist/array.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdda}

* phase sources
* The bench idles with PREB high until 0.5 ns, as in economy mode, and then
* runs four fast-mode accesses at 4, 9, 14 and 19 ns: read, write, read and
* read again. PREB rises 0.1 ns before WLEN and falls 0.3 ns after WLEN falls.
vpre prein 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0
+ 4n 0 4.1n {vdd} 6.2n {vdd} 6.3n 0
+ 9n 0 9.1n {vdd} 11.2n {vdd} 11.3n 0
+ 14n 0 14.1n {vdd} 16.2n {vdd} 16.3n 0
+ 19n 0 19.1n {vdd} 21.2n {vdd} 21.3n 0)
vwlen wlenin 0 pwl(0 0 4.1n 0 4.2n {vdd} 5.9n {vdd} 6n 0
+ 9.1n 0 9.2n {vdd} 10.9n {vdd} 11n 0
+ 14.1n 0 14.2n {vdd} 15.9n {vdd} 16n 0
+ 19.1n 0 19.2n {vdd} 20.9n {vdd} 21n 0)
vread readin 0 pwl(0 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 13n 0 13.1n {vdd})
vwrite writein 0 pwl(0 0 8n 0 8.1n {vdd} 13n {vdd} 13.1n 0)
vda dain 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 13n 0 13.1n {vdd})
vdb dbin 0 pwl(0 0 8n 0 8.1n {vdd} 13n {vdd} 13.1n 0)

* missing slices
* Two more slices load each control with their gates at about 1 fF/um and
* their drawn wire from the slice's extraction: PREB 30 um and 12.5 fF, row 15
* 3.4 um and 7.9 fF, SEL3 and SELB3 2 um and 8.2 or 7.0 fF, WDEN 8 um and
* 5.3 fF, SAE 5 um and 8.0 fF a slice. PREB, WDEN and SAE also carry the
* bank's wire to the array's edge (6, 1.5 and 1.5 fF).

* precharge enable
xbpre0 prein 0 0 vdd vdd pre1 sky130_fd_sc_hd__buf_2
xbpre1 pre1 0 0 vdd vdd preb sky130_fd_sc_hd__buf_8
cpreb preb 0 91f

* wordline enable and read and write levels
xbwlen0 wlenin 0 0 vdd vdd wlen1 sky130_fd_sc_hd__buf_2
xbwlen1 wlen1 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_6
cwlen wlen 0 30f
xbread readin 0 0 vdd vdd read sky130_fd_sc_hd__buf_1
xbwrite writein 0 0 vdd vdd write sky130_fd_sc_hd__buf_1

* sense tap, sense enable and wordline end
* Standard cells stand in for the delay chain, so that the phases scale with
* the corner. At ss, SAE follows WLEN by 0.65 ns and the wordline falls 0.3 ns
* after SAE.
xtap wlen 0 0 vdd vdd tap sky130_fd_sc_hd__clkdlybuf4s25_1
xsaeg tap wlen read 0 0 vdd vdd sae1 sky130_fd_sc_hd__and3_1
xsaeb sae1 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae sae 0 28f
xend0 tap 0 0 vdd vdd end1 sky130_fd_sc_hd__buf_1
xend1 end1 0 0 vdd vdd end2 sky130_fd_sc_hd__buf_1
xend2 end2 0 0 vdd vdd end3 sky130_fd_sc_hd__buf_1
xend3 end3 0 0 vdd vdd end4 sky130_fd_sc_hd__buf_1
xend4 end4 0 0 vdd vdd end5 sky130_fd_sc_hd__buf_1
xend5 end5 0 0 vdd vdd endb sky130_fd_sc_hd__inv_1

* row 15 driver
xwlg wlen endb vdd 0 0 vdd vdd wlb sky130_fd_sc_hd__nand3_1
xwld wlb 0 0 vdd vdd wl15 sky130_fd_sc_hd__inv_2
cwl wl15 0 23f

* column 3 select and its complement
xselg wlen vdd vdd 0 0 vdd vdd selg sky130_fd_sc_hd__nand3_1
xseld selg 0 0 vdd vdd sel3 sky130_fd_sc_hd__inv_4
xselb sel3 0 0 vdd vdd selb3 sky130_fd_sc_hd__inv_4
csel sel3 0 20f
cselb selb3 0 18f

* write enable
xwdeng wlen write 0 0 vdd vdd wden1 sky130_fd_sc_hd__and2_1
xwdenb wden1 0 0 vdd vdd wden sky130_fd_sc_hd__buf_4
cwden wden 0 28f

* data inputs
xbda dain 0 0 vdd vdd da sky130_fd_sc_hd__buf_2
xbdb dbin 0 0 vdd vdd db sky130_fd_sc_hd__buf_2

* two copies of the drawn slice
* Copy xa holds 1 in every cell of column 3 and writes a 0 into row 15. Copy xb
* holds 0 and writes a 1. The other columns hold a checkerboard.
xa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ preb 0 0 0 sel3 vdd vdd vdd selb3 wden sae da douta vdd vdda 0 array_slice
xb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ preb 0 0 0 sel3 vdd vdd vdd selb3 wden sae db doutb vdd vdda 0 array_slice

* output pin loads
xffa 0 douta 0 0 vdd vdd qa sky130_fd_sc_hd__dfxtp_1
xffb 0 doutb 0 0 vdd vdd qb sky130_fd_sc_hd__dfxtp_1
cdouta douta 0 5f
cdoutb doutb 0 5f

* array state
.ic v(xa.xc0_xr0_q)=0 v(xa.xc0_xr1_qb)=0 v(xa.xc0_xr2_q)=0 v(xa.xc0_xr3_qb)=0
.ic v(xa.xc0_xr4_q)=0 v(xa.xc0_xr5_qb)=0 v(xa.xc0_xr6_q)=0 v(xa.xc0_xr7_qb)=0
.ic v(xa.xc0_xr8_q)=0 v(xa.xc0_xr9_qb)=0 v(xa.xc0_xr10_q)=0 v(xa.xc0_xr11_qb)=0
.ic v(xa.xc0_xr12_q)=0 v(xa.xc0_xr13_qb)=0 v(xa.xc0_xr14_q)=0 v(xa.xc0_xr15_qb)=0
.ic v(xa.xc1_xr0_qb)=0 v(xa.xc1_xr1_q)=0 v(xa.xc1_xr2_qb)=0 v(xa.xc1_xr3_q)=0
.ic v(xa.xc1_xr4_qb)=0 v(xa.xc1_xr5_q)=0 v(xa.xc1_xr6_qb)=0 v(xa.xc1_xr7_q)=0
.ic v(xa.xc1_xr8_qb)=0 v(xa.xc1_xr9_q)=0 v(xa.xc1_xr10_qb)=0 v(xa.xc1_xr11_q)=0
.ic v(xa.xc1_xr12_qb)=0 v(xa.xc1_xr13_q)=0 v(xa.xc1_xr14_qb)=0 v(xa.xc1_xr15_q)=0
.ic v(xa.xc2_xr0_q)=0 v(xa.xc2_xr1_qb)=0 v(xa.xc2_xr2_q)=0 v(xa.xc2_xr3_qb)=0
.ic v(xa.xc2_xr4_q)=0 v(xa.xc2_xr5_qb)=0 v(xa.xc2_xr6_q)=0 v(xa.xc2_xr7_qb)=0
.ic v(xa.xc2_xr8_q)=0 v(xa.xc2_xr9_qb)=0 v(xa.xc2_xr10_q)=0 v(xa.xc2_xr11_qb)=0
.ic v(xa.xc2_xr12_q)=0 v(xa.xc2_xr13_qb)=0 v(xa.xc2_xr14_q)=0 v(xa.xc2_xr15_qb)=0
.ic v(xa.xc3_xr0_qb)=0 v(xa.xc3_xr1_qb)=0 v(xa.xc3_xr2_qb)=0 v(xa.xc3_xr3_qb)=0
.ic v(xa.xc3_xr4_qb)=0 v(xa.xc3_xr5_qb)=0 v(xa.xc3_xr6_qb)=0 v(xa.xc3_xr7_qb)=0
.ic v(xa.xc3_xr8_qb)=0 v(xa.xc3_xr9_qb)=0 v(xa.xc3_xr10_qb)=0 v(xa.xc3_xr11_qb)=0
.ic v(xa.xc3_xr12_qb)=0 v(xa.xc3_xr13_qb)=0 v(xa.xc3_xr14_qb)=0 v(xa.xc3_xr15_qb)=0
.ic v(xb.xc0_xr0_q)=0 v(xb.xc0_xr1_qb)=0 v(xb.xc0_xr2_q)=0 v(xb.xc0_xr3_qb)=0
.ic v(xb.xc0_xr4_q)=0 v(xb.xc0_xr5_qb)=0 v(xb.xc0_xr6_q)=0 v(xb.xc0_xr7_qb)=0
.ic v(xb.xc0_xr8_q)=0 v(xb.xc0_xr9_qb)=0 v(xb.xc0_xr10_q)=0 v(xb.xc0_xr11_qb)=0
.ic v(xb.xc0_xr12_q)=0 v(xb.xc0_xr13_qb)=0 v(xb.xc0_xr14_q)=0 v(xb.xc0_xr15_qb)=0
.ic v(xb.xc1_xr0_qb)=0 v(xb.xc1_xr1_q)=0 v(xb.xc1_xr2_qb)=0 v(xb.xc1_xr3_q)=0
.ic v(xb.xc1_xr4_qb)=0 v(xb.xc1_xr5_q)=0 v(xb.xc1_xr6_qb)=0 v(xb.xc1_xr7_q)=0
.ic v(xb.xc1_xr8_qb)=0 v(xb.xc1_xr9_q)=0 v(xb.xc1_xr10_qb)=0 v(xb.xc1_xr11_q)=0
.ic v(xb.xc1_xr12_qb)=0 v(xb.xc1_xr13_q)=0 v(xb.xc1_xr14_qb)=0 v(xb.xc1_xr15_q)=0
.ic v(xb.xc2_xr0_q)=0 v(xb.xc2_xr1_qb)=0 v(xb.xc2_xr2_q)=0 v(xb.xc2_xr3_qb)=0
.ic v(xb.xc2_xr4_q)=0 v(xb.xc2_xr5_qb)=0 v(xb.xc2_xr6_q)=0 v(xb.xc2_xr7_qb)=0
.ic v(xb.xc2_xr8_q)=0 v(xb.xc2_xr9_qb)=0 v(xb.xc2_xr10_q)=0 v(xb.xc2_xr11_qb)=0
.ic v(xb.xc2_xr12_q)=0 v(xb.xc2_xr13_qb)=0 v(xb.xc2_xr14_q)=0 v(xb.xc2_xr15_qb)=0
.ic v(xb.xc3_xr0_q)=0 v(xb.xc3_xr1_q)=0 v(xb.xc3_xr2_q)=0 v(xb.xc3_xr3_q)=0
.ic v(xb.xc3_xr4_q)=0 v(xb.xc3_xr5_q)=0 v(xb.xc3_xr6_q)=0 v(xb.xc3_xr7_q)=0
.ic v(xb.xc3_xr8_q)=0 v(xb.xc3_xr9_q)=0 v(xb.xc3_xr10_q)=0 v(xb.xc3_xr11_q)=0
.ic v(xb.xc3_xr12_q)=0 v(xb.xc3_xr13_q)=0 v(xb.xc3_xr14_q)=0 v(xb.xc3_xr15_q)=0

* output latches start opposite to the first read
.ic v(xa.xsa_ql)=0 v(xb.xsa_qr)=0

* column 3 of xa and its data lines start at 0 V, as after an economy write
.ic v(xa.xc3_bl)=0 v(xa.xc3_blb)=0 v(xa.dl)=0 v(xa.dlb)=0

.save v(vdd) v(vdda) v(preb) v(wl15) v(sae) v(douta) v(doutb)
.save v(wlen) v(tap) v(endb) v(sel3) v(selb3) v(wden)
.save v(xa.dl) v(xa.dlb) v(xb.dl) v(xb.dlb) v(xa.xc3_bl) v(xa.xc3_blb)
.save v(xa.xc3_xr15_q) v(xa.xc3_xr15_qb)
.save v(xb.xc3_xr15_q) v(xb.xc3_xr15_qb)
.save v(xa.xc0_bl) v(xa.xc0_blb) v(xa.xc1_bl) v(xa.xc1_blb)
.save v(xa.xc2_bl) v(xa.xc2_blb) v(xb.xc0_bl) v(xb.xc0_blb)
.save v(xb.xc1_bl) v(xb.xc1_blb) v(xb.xc2_bl) v(xb.xc2_blb)
.save v(xb.xc3_bl) v(xb.xc3_blb)

.tran 5p 23.5n

.control
run
let half = v(vdd)[0]/2
let halfa = v(vdda)[0]/2
let top = v(vdd)[0] - 0.01

* restore from 0 V after PREB falls
meas tran tbl trig v(preb) val=$&half fall=1 targ v(xa.xc3_bl) val=$&top rise=1
meas tran tblb trig v(preb) val=$&half fall=1 targ v(xa.xc3_blb) val=$&top rise=1
meas tran tdl trig v(preb) val=$&half fall=1 targ v(xa.dl) val=$&top rise=1
meas tran tdlb trig v(preb) val=$&half fall=1 targ v(xa.dlb) val=$&top rise=1
let restore_bl_ns = 1e9 * ((tbl gt tblb) * tbl + (tbl le tblb) * tblb)
let restore_dl_ns = 1e9 * ((tdl gt tdlb) * tdl + (tdl le tdlb) * tdlb)
echo "restore_bl_ns = $&restore_bl_ns"
echo "restore_dl_ns = $&restore_dl_ns"

* split at sense enable of the third access, against 15 cells of opposite data
meas tran tsae1 when v(sae)=$&half rise=1
meas tran tsae3 when v(sae)=$&half rise=2
meas tran dla find v(xa.dl) at=$&tsae3
meas tran dlba find v(xa.dlb) at=$&tsae3
meas tran dlb find v(xb.dl) at=$&tsae3
meas tran dlbb find v(xb.dlb) at=$&tsae3
let split0_mv = 1e3 * (dlba - dla)
let split1_mv = 1e3 * (dlb - dlbb)
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"

* bitline split and its growth at the same SAE, and the mux's share of it
meas tran twl3 when v(wl15)=$&half rise=3
meas tran bla find v(xa.xc3_bl) at=$&tsae3
meas tran blba find v(xa.xc3_blb) at=$&tsae3
let bl_split0_mv = 1e3 * (blba - bla)
let bl_slew0_mv_ns = bl_split0_mv / (1e9 * (tsae3 - twl3))
let mux_transfer0 = split0_mv / bl_split0_mv
echo "bl_split0_mv = $&bl_split0_mv"
echo "bl_slew0_mv_ns = $&bl_slew0_mv_ns"
echo "mux_transfer0 = $&mux_transfer0"

* split at the first read, against 15 cells of equal data
meas tran dla1 find v(xa.dl) at=$&tsae1
meas tran dlba1 find v(xa.dlb) at=$&tsae1
meas tran dlb1 find v(xb.dl) at=$&tsae1
meas tran dlbb1 find v(xb.dlb) at=$&tsae1
let split1_first_mv = 1e3 * (dla1 - dlba1)
let split0_first_mv = 1e3 * (dlbb1 - dlb1)
echo "split1_first_mv = $&split1_first_mv"
echo "split0_first_mv = $&split0_first_mv"

* output after each access
meas tran va1 find v(douta) at=8.8n
meas tran vb1 find v(doutb) at=8.8n
meas tran va2 find v(douta) at=14n
meas tran vb2 find v(doutb) at=14n
meas tran va3 find v(douta) at=18.8n
meas tran vb3 find v(doutb) at=18.8n
meas tran va4 find v(douta) at=23.5n
meas tran vb4 find v(doutb) at=23.5n
let dout_first_a = va1 gt half
let dout_first_b = vb1 gt half
let dout_hold_a = va2 gt half
let dout_hold_b = vb2 gt half
let dout_read0 = va3 gt half
let dout_read1 = vb3 gt half
let dout_again0 = va4 gt half
let dout_again1 = vb4 gt half
echo "dout_first_a = $&dout_first_a"
echo "dout_first_b = $&dout_first_b"
echo "dout_hold_a = $&dout_hold_a"
echo "dout_hold_b = $&dout_hold_b"
echo "dout_read0 = $&dout_read0"
echo "dout_read1 = $&dout_read1"
echo "dout_again0 = $&dout_again0"
echo "dout_again1 = $&dout_again1"
let errors = (dout_first_a ne 1) + (dout_first_b ne 0) + (dout_hold_a ne 1) + (dout_hold_b ne 0)
let errors = errors + (dout_read0 ne 0) + (dout_read1 ne 1) + (dout_again0 ne 0) + (dout_again1 ne 1)

* glitch on a held output
* The windows run from the first read to the start of the third access, and
* over the fourth read, which returns the same data as the third.
meas tran ha1 min v(douta) from=5.8n to=14.3n
meas tran hb1 max v(doutb) from=5.8n to=14.3n
meas tran ha2 max v(douta) from=15.8n to=23.5n
meas tran hb2 min v(doutb) from=15.8n to=23.5n
let glitch1 = v(vdd)[0] - ha1
let glitch2 = v(vdd)[0] - hb2
let glitch = glitch1
let glitch = (glitch gt glitch2) * glitch + (glitch le glitch2) * glitch2
let glitch = (glitch gt hb1) * glitch + (glitch le hb1) * hb1
let glitch = (glitch gt ha2) * glitch + (glitch le ha2) * ha2
let dout_glitch_mv = 1e3 * glitch
echo "dout_glitch_mv = $&dout_glitch_mv"

* bitlines at the access after the write
let deficit = 0
foreach line xa.xc0_bl xa.xc0_blb xa.xc1_bl xa.xc1_blb xa.xc2_bl xa.xc2_blb xa.xc3_bl xa.xc3_blb xb.xc0_bl xb.xc0_blb xb.xc1_bl xb.xc1_blb xb.xc2_bl xb.xc2_blb xb.xc3_bl xb.xc3_blb
  meas tran vline find v($line) at=14n
  let short = v(vdd)[0] - vline
  let deficit = (deficit gt short) * deficit + (deficit le short) * short
end
let bl_deficit_mv = 1e3 * deficit
echo "bl_deficit_mv = $&bl_deficit_mv"

* cell state after the write
meas tran qa find v(xa.xc3_xr15_q) at=13n
meas tran qb find v(xb.xc3_xr15_q) at=13n
let wrote0 = qa lt halfa
let wrote1 = qb gt halfa
echo "wrote0 = $&wrote0"
echo "wrote1 = $&wrote1"
let errors = errors + (wrote0 ne 1) + (wrote1 ne 1)
echo "errors = $&errors"

* timing, measured only when every value is right
if errors eq 0
  meas tran tsa0 trig v(sae) val=$&half rise=2 targ v(douta) val=$&half fall=1
  meas tran tsa1 trig v(sae) val=$&half rise=2 targ v(doutb) val=$&half rise=1
  let sae_dout0_ns = 1e9 * tsa0
  let sae_dout1_ns = 1e9 * tsa1
  echo "sae_dout0_ns = $&sae_dout0_ns"
  echo "sae_dout1_ns = $&sae_dout1_ns"
  meas tran twl0 trig v(wlen) val=$&half rise=1 targ v(wl15) val=$&half rise=1
  meas tran twls trig v(wl15) val=$&half rise=1 targ v(sae) val=$&half rise=1
  meas tran twle trig v(sae) val=$&half rise=1 targ v(wl15) val=$&half fall=1
  let wl_rise_ns = 1e9 * twl0
  let wl_sae_ns = 1e9 * twls
  let sae_wl_fall_ns = 1e9 * twle
  echo "wl_rise_ns = $&wl_rise_ns"
  echo "wl_sae_ns = $&wl_sae_ns"
  echo "sae_wl_fall_ns = $&sae_wl_fall_ns"

  * growth of a 150 mV data-line split after the wordline's rise, third access
  let growth0 = v(xa.dlb) - v(xa.dl)
  let growth1 = v(xb.dl) - v(xb.dlb)
  meas tran tsp0 trig v(wl15) val=$&half rise=3 targ growth0 val=0.15 rise=1 td=14n
  meas tran tsp1 trig v(wl15) val=$&half rise=3 targ growth1 val=0.15 rise=1 td=14n
  let split150_0_ns = 1e9 * tsp0
  let split150_1_ns = 1e9 * tsp1
  let split150_ns = (tsp0 gt tsp1) * split150_0_ns + (tsp0 le tsp1) * split150_1_ns
  echo "split150_0_ns = $&split150_0_ns"
  echo "split150_1_ns = $&split150_1_ns"
  echo "split150_ns = $&split150_ns"
  let cella = v(xa.xc3_xr15_q) - v(xa.xc3_xr15_qb)
  let cellb = v(xb.xc3_xr15_q) - v(xb.xc3_xr15_qb)
  meas tran tw0 trig v(wl15) val=$&half rise=2 targ cella val=0 cross=1
  meas tran tw1 trig v(wl15) val=$&half rise=2 targ cellb val=0 cross=1
  meas tran twp trig v(wl15) val=$&half rise=2 targ v(wl15) val=$&half fall=2
  let write0_ns = 1e9 * tw0
  let write1_ns = 1e9 * tw1
  let wl_pulse_ns = 1e9 * twp
  echo "write0_ns = $&write0_ns"
  echo "write1_ns = $&write1_ns"
  echo "wl_pulse_ns = $&wl_pulse_ns"

  * slack from the cell's flip to the wordline's fall
  * The flip is the later of the two storage nodes crossing VDDA/2, as in
  * slice_write, so the cell has passed its own trip point.
  meas tran twoff when v(wl15)=$&half fall=2
  meas tran tqa when v(xa.xc3_xr15_q)=$&halfa fall=1 td=9n
  meas tran tqba when v(xa.xc3_xr15_qb)=$&halfa rise=1 td=9n
  meas tran tqb when v(xb.xc3_xr15_q)=$&halfa rise=1 td=9n
  meas tran tqbb when v(xb.xc3_xr15_qb)=$&halfa fall=1 td=9n
  let tflip0 = (tqa gt tqba) * tqa + (tqa le tqba) * tqba
  let tflip1 = (tqb gt tqbb) * tqb + (tqb le tqbb) * tqbb
  let slack0_ns = 1e9 * (twoff - tflip0)
  let slack1_ns = 1e9 * (twoff - tflip1)
  let slack_ns = (slack0_ns lt slack1_ns) * slack0_ns + (slack0_ns ge slack1_ns) * slack1_ns
  echo "slack0_ns = $&slack0_ns"
  echo "slack1_ns = $&slack1_ns"
  echo "write_slack_ns = $&slack_ns"
end
.endc

.end
