homram delay chain timing: read and write in both idle states, short ACLK, reset

* supplies: the chain alone on vdd
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* ACLK high for half the 20 ns cycle, except a 1 ns pulse at 82 ns
vsaclk saclk 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 42n 0 42.1n {vdd} 52n {vdd} 52.1n 0 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0 82n 0 82.1n {vdd} 83n {vdd} 83.1n 0 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0 122n 0 122.1n {vdd} 132n {vdd} 132.1n 0)
* WRITE and IDLEPRE change just after the edge, as from registers loaded by it
vswrite swrite 0 pwl(0 0 22.3n 0 22.4n {vdd} 42.3n {vdd} 42.4n 0 62.3n 0 62.4n {vdd} 82.3n {vdd} 82.4n 0 102.3n 0 102.4n {vdd} 122.3n {vdd} 122.4n 0)
vsidle sidle 0 pwl(0 {vdd} 42.3n {vdd} 42.4n 0 82.3n 0 82.4n {vdd})
* RST in the middle of the write at 102 ns: a bench flop clocked by WLEN sets it with the row open
vsrstwin srstwin 0 pwl(0 0 101n 0 101.1n {vdd} 110n {vdd} 110.1n 0)

xbaclk saclk 0 0 vbench vbench aclk sky130_fd_sc_hd__buf_1
xbwrite swrite 0 0 vbench vbench write sky130_fd_sc_hd__buf_1
xbidle sidle 0 0 vbench vbench idlepre sky130_fd_sc_hd__buf_1
xbrstwin srstwin 0 0 vbench vbench rstwin sky130_fd_sc_hd__buf_1
xfrst wlen rstwin rstwin 0 0 vbench vbench rst sky130_fd_sc_hd__dfrtp_1

xdc aclk write idlepre rst preb wlen colen wden sae vdd 0 delay_chain

* loads: precharge gates, the bank's WLEN buffer, select, write and sense drivers
cpreb preb 0 150f
xbwlen wlen 0 0 vbench vbench wlenb sky130_fd_sc_hd__buf_6
cwlenb wlenb 0 80f
ccolen colen 0 15f
cwden wden 0 40f
csae sae 0 50f

.save v(vdd) i(vdd) v(aclk) v(rst) v(preb) v(wlen) v(colen) v(wden) v(sae) v(xdc.tc)

* Every figure here is an edge time, a pulse count or an energy over a
* 20 ns access, and the edges lie all along the run, so the step ceiling is
* 20 ps throughout. Against a 5 ps ceiling it moves every edge time by less
* than 1 % at tt and ss, and the levels held in reset by a fraction of a mV.
.tran 5p 142n 0 20p

.control
run
let vh = v(vdd)[0]/2
let power = -i(vdd)*v(vdd)
* the chain's own energy: the total less one charge of each switched load (PREB and COLEN, then SAE or WDEN)

* read fast at 2 ns
meas tran t_dec_read_fast trig v(aclk) val=$&vh rise=1 targ v(preb) val=$&vh rise=1 td=2n
meas tran t_pre_read_fast when v(preb)=$&vh rise=1 td=2n
meas tran t_wlen_read_fast when v(wlen)=$&vh rise=1 td=2n
meas tran t_wlen_off_read_fast when v(wlen)=$&vh fall=1 td=2n
meas tran t_colen_read_fast when v(colen)=$&vh rise=1 td=2n
meas tran t_colen_off_read_fast when v(colen)=$&vh fall=1 td=2n
meas tran t_rest_read_fast when v(xdc.tc)=$&vh fall=1 td=2n
meas tran q_read_fast integ power from=1.5n to=21.5n
meas tran t_sae_read_fast when v(sae)=$&vh rise=1 td=2n
meas tran t_sae_off_read_fast when v(sae)=$&vh fall=1 td=2n
let t_aclk_read_fast = t_pre_read_fast - t_dec_read_fast
let t_dec_ns_read_fast = t_dec_read_fast*1e9
let guard_ns_read_fast = (t_wlen_read_fast - t_pre_read_fast)*1e9
let colen_skew_ns_read_fast = (t_colen_read_fast - t_wlen_read_fast)*1e9
let t_sense_ns_read_fast = (t_sae_read_fast - t_wlen_read_fast)*1e9
let wlen_off_after_sae_ns_read_fast = (t_wlen_off_read_fast - t_sae_read_fast)*1e9
let colen_off_after_wlen_ns_read_fast = (t_colen_off_read_fast - t_wlen_off_read_fast)*1e9
let end_ns_read_fast = (t_colen_off_read_fast - t_aclk_read_fast)*1e9
let end_last_ns_read_fast = (t_sae_off_read_fast - t_aclk_read_fast)*1e9
let rest_ns_read_fast = (t_rest_read_fast - t_aclk_read_fast)*1e9
let energy_pj_read_fast = q_read_fast*1e12
let energy_chain_pj_read_fast = (q_read_fast - 215f*v(vdd)[0]^2)*1e12

* write fast at 22 ns
meas tran t_dec_write_fast trig v(aclk) val=$&vh rise=2 targ v(preb) val=$&vh rise=1 td=22n
meas tran t_pre_write_fast when v(preb)=$&vh rise=1 td=22n
meas tran t_wlen_write_fast when v(wlen)=$&vh rise=1 td=22n
meas tran t_wlen_off_write_fast when v(wlen)=$&vh fall=1 td=22n
meas tran t_colen_write_fast when v(colen)=$&vh rise=1 td=22n
meas tran t_colen_off_write_fast when v(colen)=$&vh fall=1 td=22n
meas tran t_rest_write_fast when v(xdc.tc)=$&vh fall=1 td=22n
meas tran q_write_fast integ power from=21.5n to=41.5n
meas tran t_wden_write_fast when v(wden)=$&vh rise=1 td=22n
meas tran t_wden_off_write_fast when v(wden)=$&vh fall=1 td=22n
let t_aclk_write_fast = t_pre_write_fast - t_dec_write_fast
let t_dec_ns_write_fast = t_dec_write_fast*1e9
let guard_ns_write_fast = (t_wlen_write_fast - t_pre_write_fast)*1e9
let colen_skew_ns_write_fast = (t_colen_write_fast - t_wlen_write_fast)*1e9
let wden_rise_after_wlen_ns_write_fast = (t_wden_write_fast - t_wlen_write_fast)*1e9
let wden_width_ns_write_fast = (t_wden_off_write_fast - t_wden_write_fast)*1e9
let wlen_width_ns_write_fast = (t_wlen_off_write_fast - t_wlen_write_fast)*1e9
let colen_off_after_wlen_ns_write_fast = (t_colen_off_write_fast - t_wlen_off_write_fast)*1e9
let end_ns_write_fast = (t_colen_off_write_fast - t_aclk_write_fast)*1e9
let end_last_ns_write_fast = (t_wden_off_write_fast - t_aclk_write_fast)*1e9
let rest_ns_write_fast = (t_rest_write_fast - t_aclk_write_fast)*1e9
let energy_pj_write_fast = q_write_fast*1e12
let energy_chain_pj_write_fast = (q_write_fast - 205f*v(vdd)[0]^2)*1e12

* read economy at 42 ns
meas tran t_dec_read_economy trig v(aclk) val=$&vh rise=3 targ v(preb) val=$&vh rise=1 td=42n
meas tran t_pre_read_economy when v(preb)=$&vh rise=1 td=42n
meas tran t_wlen_read_economy when v(wlen)=$&vh rise=1 td=42n
meas tran t_wlen_off_read_economy when v(wlen)=$&vh fall=1 td=42n
meas tran t_colen_read_economy when v(colen)=$&vh rise=1 td=42n
meas tran t_colen_off_read_economy when v(colen)=$&vh fall=1 td=42n
meas tran t_rest_read_economy when v(xdc.tc)=$&vh fall=1 td=42n
meas tran q_read_economy integ power from=41.5n to=61.5n
meas tran t_sae_read_economy when v(sae)=$&vh rise=1 td=42n
meas tran t_sae_off_read_economy when v(sae)=$&vh fall=1 td=42n
let t_aclk_read_economy = t_pre_read_economy - t_dec_read_economy
let t_dec_ns_read_economy = t_dec_read_economy*1e9
let guard_ns_read_economy = (t_wlen_read_economy - t_pre_read_economy)*1e9
let colen_skew_ns_read_economy = (t_colen_read_economy - t_wlen_read_economy)*1e9
let t_sense_ns_read_economy = (t_sae_read_economy - t_wlen_read_economy)*1e9
let wlen_off_after_sae_ns_read_economy = (t_wlen_off_read_economy - t_sae_read_economy)*1e9
let colen_off_after_wlen_ns_read_economy = (t_colen_off_read_economy - t_wlen_off_read_economy)*1e9
let end_ns_read_economy = (t_colen_off_read_economy - t_aclk_read_economy)*1e9
let end_last_ns_read_economy = (t_sae_off_read_economy - t_aclk_read_economy)*1e9
let rest_ns_read_economy = (t_rest_read_economy - t_aclk_read_economy)*1e9
let energy_pj_read_economy = q_read_economy*1e12
let energy_chain_pj_read_economy = (q_read_economy - 215f*v(vdd)[0]^2)*1e12

* write economy at 62 ns
meas tran t_dec_write_economy trig v(aclk) val=$&vh rise=4 targ v(preb) val=$&vh rise=1 td=62n
meas tran t_pre_write_economy when v(preb)=$&vh rise=1 td=62n
meas tran t_wlen_write_economy when v(wlen)=$&vh rise=1 td=62n
meas tran t_wlen_off_write_economy when v(wlen)=$&vh fall=1 td=62n
meas tran t_colen_write_economy when v(colen)=$&vh rise=1 td=62n
meas tran t_colen_off_write_economy when v(colen)=$&vh fall=1 td=62n
meas tran t_rest_write_economy when v(xdc.tc)=$&vh fall=1 td=62n
meas tran q_write_economy integ power from=61.5n to=81.5n
meas tran t_wden_write_economy when v(wden)=$&vh rise=1 td=62n
meas tran t_wden_off_write_economy when v(wden)=$&vh fall=1 td=62n
let t_aclk_write_economy = t_pre_write_economy - t_dec_write_economy
meas tran t_pre_on_write_economy when v(preb)=$&vh fall=1 td=62n
let preb_fall_ns_write_economy = (t_pre_on_write_economy - t_aclk_write_economy)*1e9
let precharge_window_ns_write_economy = (t_pre_write_economy - t_pre_on_write_economy)*1e9
let t_dec_ns_write_economy = t_dec_write_economy*1e9
let guard_ns_write_economy = (t_wlen_write_economy - t_pre_write_economy)*1e9
let colen_skew_ns_write_economy = (t_colen_write_economy - t_wlen_write_economy)*1e9
let wden_rise_after_wlen_ns_write_economy = (t_wden_write_economy - t_wlen_write_economy)*1e9
let wden_width_ns_write_economy = (t_wden_off_write_economy - t_wden_write_economy)*1e9
let wlen_width_ns_write_economy = (t_wlen_off_write_economy - t_wlen_write_economy)*1e9
let colen_off_after_wlen_ns_write_economy = (t_colen_off_write_economy - t_wlen_off_write_economy)*1e9
let end_ns_write_economy = (t_colen_off_write_economy - t_aclk_write_economy)*1e9
let end_last_ns_write_economy = (t_wden_off_write_economy - t_aclk_write_economy)*1e9
let rest_ns_write_economy = (t_rest_write_economy - t_aclk_write_economy)*1e9
let energy_pj_write_economy = q_write_economy*1e12
let energy_chain_pj_write_economy = (q_write_economy - 205f*v(vdd)[0]^2)*1e12

* short pulse at 82 ns
meas tran t_dec_short_pulse trig v(aclk) val=$&vh rise=5 targ v(preb) val=$&vh rise=1 td=82n
meas tran t_pre_short_pulse when v(preb)=$&vh rise=1 td=82n
meas tran t_wlen_short_pulse when v(wlen)=$&vh rise=1 td=82n
meas tran t_wlen_off_short_pulse when v(wlen)=$&vh fall=1 td=82n
meas tran t_colen_short_pulse when v(colen)=$&vh rise=1 td=82n
meas tran t_colen_off_short_pulse when v(colen)=$&vh fall=1 td=82n
meas tran t_rest_short_pulse when v(xdc.tc)=$&vh fall=1 td=82n
meas tran q_short_pulse integ power from=81.5n to=101.5n
meas tran t_sae_short_pulse when v(sae)=$&vh rise=1 td=82n
meas tran t_sae_off_short_pulse when v(sae)=$&vh fall=1 td=82n
let t_aclk_short_pulse = t_pre_short_pulse - t_dec_short_pulse
let t_dec_ns_short_pulse = t_dec_short_pulse*1e9
let guard_ns_short_pulse = (t_wlen_short_pulse - t_pre_short_pulse)*1e9
let colen_skew_ns_short_pulse = (t_colen_short_pulse - t_wlen_short_pulse)*1e9
let t_sense_ns_short_pulse = (t_sae_short_pulse - t_wlen_short_pulse)*1e9
let wlen_off_after_sae_ns_short_pulse = (t_wlen_off_short_pulse - t_sae_short_pulse)*1e9
let colen_off_after_wlen_ns_short_pulse = (t_colen_off_short_pulse - t_wlen_off_short_pulse)*1e9
let end_ns_short_pulse = (t_colen_off_short_pulse - t_aclk_short_pulse)*1e9
let end_last_ns_short_pulse = (t_sae_off_short_pulse - t_aclk_short_pulse)*1e9
let rest_ns_short_pulse = (t_rest_short_pulse - t_aclk_short_pulse)*1e9
let energy_pj_short_pulse = q_short_pulse*1e12

* after reset at 122 ns
meas tran t_dec_after_reset trig v(aclk) val=$&vh rise=7 targ v(preb) val=$&vh rise=1 td=122n
meas tran t_pre_after_reset when v(preb)=$&vh rise=1 td=122n
meas tran t_wlen_after_reset when v(wlen)=$&vh rise=1 td=122n
meas tran t_wlen_off_after_reset when v(wlen)=$&vh fall=1 td=122n
meas tran t_colen_after_reset when v(colen)=$&vh rise=1 td=122n
meas tran t_colen_off_after_reset when v(colen)=$&vh fall=1 td=122n
meas tran t_rest_after_reset when v(xdc.tc)=$&vh fall=1 td=122n
meas tran q_after_reset integ power from=121.5n to=141.5n
meas tran t_sae_after_reset when v(sae)=$&vh rise=1 td=122n
meas tran t_sae_off_after_reset when v(sae)=$&vh fall=1 td=122n
let t_aclk_after_reset = t_pre_after_reset - t_dec_after_reset
let t_dec_ns_after_reset = t_dec_after_reset*1e9
let guard_ns_after_reset = (t_wlen_after_reset - t_pre_after_reset)*1e9
let colen_skew_ns_after_reset = (t_colen_after_reset - t_wlen_after_reset)*1e9
let t_sense_ns_after_reset = (t_sae_after_reset - t_wlen_after_reset)*1e9
let wlen_off_after_sae_ns_after_reset = (t_wlen_off_after_reset - t_sae_after_reset)*1e9
let colen_off_after_wlen_ns_after_reset = (t_colen_off_after_reset - t_wlen_off_after_reset)*1e9
let end_ns_after_reset = (t_colen_off_after_reset - t_aclk_after_reset)*1e9
let end_last_ns_after_reset = (t_sae_off_after_reset - t_aclk_after_reset)*1e9
let rest_ns_after_reset = (t_rest_after_reset - t_aclk_after_reset)*1e9
let energy_pj_after_reset = q_after_reset*1e12

* reset with the row open
meas tran t_rst_wlen trig v(rst) val=$&vh rise=1 targ v(wlen) val=$&vh fall=1 td=102n
meas tran t_rst_colen trig v(rst) val=$&vh rise=1 targ v(colen) val=$&vh fall=1 td=102n
meas tran t_rst_wden trig v(rst) val=$&vh rise=1 targ v(wden) val=$&vh fall=1 td=102n
meas tran wlen_in_reset max v(wlen) from=105n to=110n
meas tran sae_in_reset max v(sae) from=102n to=110n
let rst_wlen_ns = t_rst_wlen*1e9
let rst_colen_ns = t_rst_colen*1e9
let rst_wden_ns = t_rst_wden*1e9
let wlen_in_reset_mv = wlen_in_reset*1e3
let sae_in_reset_mv = sae_in_reset*1e3

* idle PREB: low in fast mode, high in economy mode
meas tran preb_idle_fast find v(preb) at=21n
meas tran preb_idle_economy find v(preb) at=61n
let preb_idle_fast_mv = preb_idle_fast*1e3
let preb_idle_economy_mv = preb_idle_economy*1e3

* count the pulses: one sequence per edge, none from a long ACLK
let last = length(v(wlen)) - 1
let before = last - 1
let high = v(wlen) gt $&vh
let steps = high[1,$&last] - high[0,$&before]
let wlen_pulses = mean(steps gt 0.5)*length(steps)
let high = v(sae) gt $&vh
let steps = high[1,$&last] - high[0,$&before]
let sae_pulses = mean(steps gt 0.5)*length(steps)
let high = v(wden) gt $&vh
let steps = high[1,$&last] - high[0,$&before]
let wden_pulses = mean(steps gt 0.5)*length(steps)

echo "t_dec_ns_read_fast = $&t_dec_ns_read_fast"
echo "guard_ns_read_fast = $&guard_ns_read_fast"
echo "colen_skew_ns_read_fast = $&colen_skew_ns_read_fast"
echo "t_sense_ns_read_fast = $&t_sense_ns_read_fast"
echo "wlen_off_after_sae_ns_read_fast = $&wlen_off_after_sae_ns_read_fast"
echo "energy_chain_pj_read_fast = $&energy_chain_pj_read_fast"
echo "colen_off_after_wlen_ns_read_fast = $&colen_off_after_wlen_ns_read_fast"
echo "end_ns_read_fast = $&end_ns_read_fast"
echo "end_last_ns_read_fast = $&end_last_ns_read_fast"
echo "rest_ns_read_fast = $&rest_ns_read_fast"
echo "energy_pj_read_fast = $&energy_pj_read_fast"
echo "t_dec_ns_write_fast = $&t_dec_ns_write_fast"
echo "guard_ns_write_fast = $&guard_ns_write_fast"
echo "colen_skew_ns_write_fast = $&colen_skew_ns_write_fast"
echo "wden_rise_after_wlen_ns_write_fast = $&wden_rise_after_wlen_ns_write_fast"
echo "wden_width_ns_write_fast = $&wden_width_ns_write_fast"
echo "wlen_width_ns_write_fast = $&wlen_width_ns_write_fast"
echo "energy_chain_pj_write_fast = $&energy_chain_pj_write_fast"
echo "colen_off_after_wlen_ns_write_fast = $&colen_off_after_wlen_ns_write_fast"
echo "end_ns_write_fast = $&end_ns_write_fast"
echo "end_last_ns_write_fast = $&end_last_ns_write_fast"
echo "rest_ns_write_fast = $&rest_ns_write_fast"
echo "energy_pj_write_fast = $&energy_pj_write_fast"
echo "t_dec_ns_read_economy = $&t_dec_ns_read_economy"
echo "guard_ns_read_economy = $&guard_ns_read_economy"
echo "colen_skew_ns_read_economy = $&colen_skew_ns_read_economy"
echo "t_sense_ns_read_economy = $&t_sense_ns_read_economy"
echo "wlen_off_after_sae_ns_read_economy = $&wlen_off_after_sae_ns_read_economy"
echo "energy_chain_pj_read_economy = $&energy_chain_pj_read_economy"
echo "colen_off_after_wlen_ns_read_economy = $&colen_off_after_wlen_ns_read_economy"
echo "end_ns_read_economy = $&end_ns_read_economy"
echo "end_last_ns_read_economy = $&end_last_ns_read_economy"
echo "rest_ns_read_economy = $&rest_ns_read_economy"
echo "energy_pj_read_economy = $&energy_pj_read_economy"
echo "preb_fall_ns_write_economy = $&preb_fall_ns_write_economy"
echo "precharge_window_ns_write_economy = $&precharge_window_ns_write_economy"
echo "t_dec_ns_write_economy = $&t_dec_ns_write_economy"
echo "guard_ns_write_economy = $&guard_ns_write_economy"
echo "colen_skew_ns_write_economy = $&colen_skew_ns_write_economy"
echo "wden_rise_after_wlen_ns_write_economy = $&wden_rise_after_wlen_ns_write_economy"
echo "wden_width_ns_write_economy = $&wden_width_ns_write_economy"
echo "wlen_width_ns_write_economy = $&wlen_width_ns_write_economy"
echo "energy_chain_pj_write_economy = $&energy_chain_pj_write_economy"
echo "colen_off_after_wlen_ns_write_economy = $&colen_off_after_wlen_ns_write_economy"
echo "end_ns_write_economy = $&end_ns_write_economy"
echo "end_last_ns_write_economy = $&end_last_ns_write_economy"
echo "rest_ns_write_economy = $&rest_ns_write_economy"
echo "energy_pj_write_economy = $&energy_pj_write_economy"
echo "t_dec_ns_short_pulse = $&t_dec_ns_short_pulse"
echo "guard_ns_short_pulse = $&guard_ns_short_pulse"
echo "colen_skew_ns_short_pulse = $&colen_skew_ns_short_pulse"
echo "t_sense_ns_short_pulse = $&t_sense_ns_short_pulse"
echo "wlen_off_after_sae_ns_short_pulse = $&wlen_off_after_sae_ns_short_pulse"
echo "colen_off_after_wlen_ns_short_pulse = $&colen_off_after_wlen_ns_short_pulse"
echo "end_ns_short_pulse = $&end_ns_short_pulse"
echo "end_last_ns_short_pulse = $&end_last_ns_short_pulse"
echo "rest_ns_short_pulse = $&rest_ns_short_pulse"
echo "energy_pj_short_pulse = $&energy_pj_short_pulse"
echo "t_dec_ns_after_reset = $&t_dec_ns_after_reset"
echo "guard_ns_after_reset = $&guard_ns_after_reset"
echo "colen_skew_ns_after_reset = $&colen_skew_ns_after_reset"
echo "t_sense_ns_after_reset = $&t_sense_ns_after_reset"
echo "wlen_off_after_sae_ns_after_reset = $&wlen_off_after_sae_ns_after_reset"
echo "colen_off_after_wlen_ns_after_reset = $&colen_off_after_wlen_ns_after_reset"
echo "end_ns_after_reset = $&end_ns_after_reset"
echo "end_last_ns_after_reset = $&end_last_ns_after_reset"
echo "rest_ns_after_reset = $&rest_ns_after_reset"
echo "energy_pj_after_reset = $&energy_pj_after_reset"
echo "rst_wlen_ns = $&rst_wlen_ns"
echo "rst_colen_ns = $&rst_colen_ns"
echo "rst_wden_ns = $&rst_wden_ns"
echo "wlen_in_reset_mv = $&wlen_in_reset_mv"
echo "sae_in_reset_mv = $&sae_in_reset_mv"
echo "preb_idle_fast_mv = $&preb_idle_fast_mv"
echo "preb_idle_economy_mv = $&preb_idle_economy_mv"
echo "wlen_pulses = $&wlen_pulses"
echo "sae_pulses = $&sae_pulses"
echo "wden_pulses = $&wden_pulses"
.endc
.end
