homram sequencer cells: reset release, clock gate and register timing

.include build/rtl/sequencer.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus: 50 MHz clock rising at 10 ns + k * 20 ns
vsclk sclk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vsrstb srstb 0 pwl(0 0 25n 0 25.1n {vdd} 155n {vdd} 155.1n 0)
vsce sce 0 pwl(0 {vdd} 95n {vdd} 95.1n 0 115n 0 115.1n {vdd})
vspd spd 0 pwl(0 0 115n 0 115.1n {vdd} 148n {vdd} 148.1n 0)
vsmode smode 0 {vdd}
vsaddr saddr 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd})
vsdin sdin 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd})

* input buffers on the bench supply
xbclk sclk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
xbrstb srstb 0 0 vbench vbench rstb sky130_fd_sc_hd__buf_2
xbce sce 0 0 vbench vbench ce sky130_fd_sc_hd__buf_2
xbpd spd 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbmode smode 0 0 vbench vbench mode sky130_fd_sc_hd__buf_2
xbwe saddr 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xba0 saddr 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xba1 saddr 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xba2 saddr 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xba3 saddr 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xba4 saddr 0 0 vbench vbench a4 sky130_fd_sc_hd__buf_2
xba5 saddr 0 0 vbench vbench a5 sky130_fd_sc_hd__buf_2
xbd0 sdin 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
xbd1 sdin 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xbd2 sdin 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xbd3 sdin 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2

* tie RET low and leave RETON and RETCL unloaded
xseq clk ce we mode pd rstb 0 a0 a1 a2 a3 a4 a5 din0 din1 din2 din3
+ ra0 ra1 ra2 ra3 ca0 ca1 d0 d1 d2 d3 write idlepre aclk rst reton retcl vdd 0 sequencer

* loads: predecoder inputs, write driver data inputs, delay chain inputs
cra0 ra0 0 10f
cra1 ra1 0 10f
cra2 ra2 0 10f
cra3 ra3 0 10f
cca0 ca0 0 10f
cca1 ca1 0 10f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cwrite write 0 5f
cidlepre idlepre 0 5f
crst rst 0 5f
caclk aclk 0 10f

.save v(vdd) v(clk) v(rstb) v(aclk) v(rst) v(ra0) v(ca0) v(d0) v(write) v(idlepre)

* force fine steps at the measured edges and over the max and min windows
* Each source has a corner every 20 ps from 0.2 ns before a measured edge to
* 2 ns after it, or every 50 ps across the max and min windows, on a node of
* its own. A corner is a breakpoint, so the step stays fine there and grows
* to the 1 ns ceiling elsewhere. The corners are ten times closer than in the
* access benches because the clock-to-Q figures are only about 0.2 ns.
* Truncation-error control alone lets the step pass over much of a narrow
* glitch and read its peak low, so the windows keep fine steps of their own.
vfine50 fine50 0 pulse(0 1 49.8n 20p 20p 20p 60p 37)
vfine70 fine70 0 pulse(0 1 69.8n 20p 20p 20p 60p 37)
vfine80 fine80 0 pulse(0 1 79.8n 20p 20p 20p 60p 37)
vfine90 fine90 0 pulse(0 1 89.8n 20p 20p 20p 60p 37)
vfine150 fine150 0 pulse(0 1 149.8n 20p 20p 20p 60p 37)
vfine155 fine155 0 pulse(0 1 154.8n 20p 20p 20p 60p 37)
vfineidle fineidle 0 pulse(0 1 99.8n 50p 50p 50p 150p 323)
vfinereset finereset 0 pulse(0 1 161.8n 50p 50p 50p 150p 122)

.tran 10p 180n 0 1n

.control
run
let vhalf = v(vdd)[0]/2

* reset: asserts at once, releases on the second edge after RSTB rises
meas tran t_rst_assert trig v(rstb) val=$&vhalf fall=1 targ v(rst) val=$&vhalf rise=1
meas tran t_rst_release when v(rst)=$&vhalf fall=1
meas tran t_clk_rst trig v(clk) val=$&vhalf rise=3 targ v(rst) val=$&vhalf fall=1

* first ACLK: the third edge after RSTB rises at 25 ns
meas tran t_aclk_first when v(aclk)=$&vhalf rise=1
meas tran t_clk_aclk trig v(clk) val=$&vhalf rise=4 targ v(aclk) val=$&vhalf rise=1
meas tran t_clk_aclk_fall trig v(clk) val=$&vhalf fall=4 targ v(aclk) val=$&vhalf fall=1

* register clock-to-Q: rising data at the 70 ns edge, falling at 90 ns
meas tran t_ra0_rise trig v(clk) val=$&vhalf rise=4 targ v(ra0) val=$&vhalf rise=1
meas tran t_ra0_fall trig v(clk) val=$&vhalf rise=5 targ v(ra0) val=$&vhalf fall=1
meas tran t_ca0_rise trig v(clk) val=$&vhalf rise=4 targ v(ca0) val=$&vhalf rise=1
meas tran t_ca0_fall trig v(clk) val=$&vhalf rise=5 targ v(ca0) val=$&vhalf fall=1
meas tran t_d0_rise trig v(clk) val=$&vhalf rise=4 targ v(d0) val=$&vhalf rise=1
meas tran t_d0_fall trig v(clk) val=$&vhalf rise=5 targ v(d0) val=$&vhalf fall=1
meas tran t_write_rise trig v(clk) val=$&vhalf rise=4 targ v(write) val=$&vhalf rise=1
meas tran t_write_fall trig v(clk) val=$&vhalf rise=5 targ v(write) val=$&vhalf fall=1

* CE low at 110 ns holds the registers, PD at 130 ns stops ACLK
meas tran ra0_idle_max max v(ra0) from=100n to=129n
meas tran aclk_ce_max max v(aclk) from=102n to=120n
meas tran aclk_pd_max max v(aclk) from=120n to=140n
meas tran idlepre_pd_min min v(idlepre) from=135n to=148n

* wake: PD released 2 ns before the 150 ns edge
meas tran t_aclk_wake trig v(clk) val=$&vhalf rise=8 targ v(aclk) val=$&vhalf rise=3

* reset during a cycle: RSTB falls at 155 ns, the 170 ns edge clears the registers
meas tran aclk_reset_max max v(aclk) from=162n to=180n
meas tran ra0_reset_end find v(ra0) at=179n

* count the ACLK pulses over the whole run
let high = v(aclk) gt $&vhalf
let points = length(high)
let last = points - 1
let before = last - 1
let steps = high[1,$&last] - high[0,$&before]
let aclk_pulses = mean(steps gt 0.5)*length(steps)

let clk_edges_before_first_aclk = floor((t_aclk_first - 30n)/20n) + 1
let rst_assert_ns = t_rst_assert*1e9
let rst_release_edge = floor((t_rst_release - 30n)/20n) + 1
let clk_rst_ns = t_clk_rst*1e9
let clk_aclk_ns = t_clk_aclk*1e9
let clk_aclk_fall_ns = t_clk_aclk_fall*1e9
let clk_ra_rise_ns = t_ra0_rise*1e9
let clk_ra_fall_ns = t_ra0_fall*1e9
let clk_ca_rise_ns = t_ca0_rise*1e9
let clk_ca_fall_ns = t_ca0_fall*1e9
let clk_d_rise_ns = t_d0_rise*1e9
let clk_d_fall_ns = t_d0_fall*1e9
let clk_write_rise_ns = t_write_rise*1e9
let clk_write_fall_ns = t_write_fall*1e9
compose clk_q_all values $&clk_ra_rise_ns $&clk_ra_fall_ns $&clk_ca_rise_ns $&clk_ca_fall_ns $&clk_d_rise_ns $&clk_d_fall_ns $&clk_write_rise_ns $&clk_write_fall_ns
let clk_q_max_ns = vecmax(clk_q_all)
let ra_idle_max_mv = ra0_idle_max*1e3
let aclk_ce_low_max_mv = aclk_ce_max*1e3
let aclk_pd_max_mv = aclk_pd_max*1e3
let idlepre_pd_min_mv = idlepre_pd_min*1e3
let wake_clk_aclk_ns = t_aclk_wake*1e9
let aclk_reset_max_mv = aclk_reset_max*1e3
let ra_after_reset_mv = ra0_reset_end*1e3

echo "aclk_first_edge_after_release = $&clk_edges_before_first_aclk"
echo "rst_release_edge = $&rst_release_edge"
echo "rst_assert_ns = $&rst_assert_ns"
echo "clk_rst_ns = $&clk_rst_ns"
echo "clk_aclk_ns = $&clk_aclk_ns"
echo "clk_aclk_fall_ns = $&clk_aclk_fall_ns"
echo "clk_ra_rise_ns = $&clk_ra_rise_ns"
echo "clk_ra_fall_ns = $&clk_ra_fall_ns"
echo "clk_ca_rise_ns = $&clk_ca_rise_ns"
echo "clk_ca_fall_ns = $&clk_ca_fall_ns"
echo "clk_d_rise_ns = $&clk_d_rise_ns"
echo "clk_d_fall_ns = $&clk_d_fall_ns"
echo "clk_write_rise_ns = $&clk_write_rise_ns"
echo "clk_write_fall_ns = $&clk_write_fall_ns"
echo "clk_q_max_ns = $&clk_q_max_ns"
echo "ra_idle_max_mv = $&ra_idle_max_mv"
echo "aclk_ce_low_max_mv = $&aclk_ce_low_max_mv"
echo "aclk_pd_max_mv = $&aclk_pd_max_mv"
echo "idlepre_pd_min_mv = $&idlepre_pd_min_mv"
echo "wake_clk_aclk_ns = $&wake_clk_aclk_ns"
echo "aclk_reset_max_mv = $&aclk_reset_max_mv"
echo "ra_after_reset_mv = $&ra_after_reset_mv"
echo "aclk_pulses = $&aclk_pulses"
.endc
.end
