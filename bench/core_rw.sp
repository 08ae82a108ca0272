homram core write and read, rows 0 and 15

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vbench vbench 0 {vdd}

* phase timing
* These are the shortest phases of the delay chain over the five corners, all
* at ff, from signoff sim signoff/homram.toml chain_timing --corner
* tt,ss,ff,sf,fs (fast-mode read and write). They are used unchanged at every
* corner: SAE rises tsense after the wordline, and a write opens the wordline
* for wlwrite. Every control reaches the core through the same two buffer
* stages, and wl_sae_ns and wl_write_ns print what arrives at its pins.
.param tdec=0.669n guard=0.097n tsense=0.379n saewl=0.162n saewidth=0.471n
.param wlwrite=0.544n wdenrise=0.172n wdenwidth=0.647n colenskew=0.113n colenoff=0.204n
.param edge=0.05n

* cycle starts and the wordline rise in each
.param t0=2n t1=12n t2=22n t3=32n t4=42n t5=52n t6=62n
.param w0={t0+tdec+guard} w1={t1+tdec+guard} w2={t2+tdec+guard}
.param w3={t3+tdec+guard} w4={t4+tdec+guard} w5={t5+tdec+guard}
.param w6={t6+tdec+guard}

* Cycles 0 to 2 run in fast mode: write row 0, read it, write it back. Cycles
* 3 to 5 run in economy mode: write row 15, read it, read row 0. Copy xa holds 1
* in every cell and writes 0, copy xb holds 0 and writes 1. Cycle 6 is an
* economy read with no row open, so that the data lines see the SAE edge alone.

* precharge: low between fast accesses, a pulse of tdec in economy mode
vpre prein 0 pwl(0 0 {t0+tdec} 0 {t0+tdec+edge} {vdd}
+ {w0+wlwrite+colenoff} {vdd} {w0+wlwrite+colenoff+edge} 0
+ {t1+tdec} 0 {t1+tdec+edge} {vdd}
+ {w1+tsense+saewl+colenoff} {vdd} {w1+tsense+saewl+colenoff+edge} 0
+ {t2+tdec} 0 {t2+tdec+edge} {vdd}
+ {t3} {vdd} {t3+edge} 0 {t3+tdec} 0 {t3+tdec+edge} {vdd}
+ {t4} {vdd} {t4+edge} 0 {t4+tdec} 0 {t4+tdec+edge} {vdd}
+ {t5} {vdd} {t5+edge} 0 {t5+tdec} 0 {t5+tdec+edge} {vdd}
+ {t6} {vdd} {t6+edge} 0 {t6+tdec} 0 {t6+tdec+edge} {vdd})

* wordlines: row 0 in cycles 0, 1, 2 and 5, row 15 in cycles 3 and 4
vwl0 wl0in 0 pwl(0 0 {w0} 0 {w0+edge} {vdd} {w0+wlwrite} {vdd} {w0+wlwrite+edge} 0
+ {w1} 0 {w1+edge} {vdd} {w1+tsense+saewl} {vdd} {w1+tsense+saewl+edge} 0
+ {w2} 0 {w2+edge} {vdd} {w2+wlwrite} {vdd} {w2+wlwrite+edge} 0
+ {w5} 0 {w5+edge} {vdd} {w5+tsense+saewl} {vdd} {w5+tsense+saewl+edge} 0)
vwl15 wl15in 0 pwl(0 0 {w3} 0 {w3+edge} {vdd} {w3+wlwrite} {vdd} {w3+wlwrite+edge} 0
+ {w4} 0 {w4+edge} {vdd} {w4+tsense+saewl} {vdd} {w4+tsense+saewl+edge} 0)

* column enable
vcolen colenin 0 pwl(0 0 {w0+colenskew} 0 {w0+colenskew+edge} {vdd}
+ {w0+wlwrite+colenoff} {vdd} {w0+wlwrite+colenoff+edge} 0
+ {w1+colenskew} 0 {w1+colenskew+edge} {vdd}
+ {w1+tsense+saewl+colenoff} {vdd} {w1+tsense+saewl+colenoff+edge} 0
+ {w2+colenskew} 0 {w2+colenskew+edge} {vdd}
+ {w2+wlwrite+colenoff} {vdd} {w2+wlwrite+colenoff+edge} 0
+ {w3+colenskew} 0 {w3+colenskew+edge} {vdd}
+ {w3+wlwrite+colenoff} {vdd} {w3+wlwrite+colenoff+edge} 0
+ {w4+colenskew} 0 {w4+colenskew+edge} {vdd}
+ {w4+tsense+saewl+colenoff} {vdd} {w4+tsense+saewl+colenoff+edge} 0
+ {w5+colenskew} 0 {w5+colenskew+edge} {vdd}
+ {w5+tsense+saewl+colenoff} {vdd} {w5+tsense+saewl+colenoff+edge} 0
+ {w6+colenskew} 0 {w6+colenskew+edge} {vdd}
+ {w6+tsense+saewl+colenoff} {vdd} {w6+tsense+saewl+colenoff+edge} 0)

* write enable in cycles 0, 2 and 3
vwden wdenin 0 pwl(0 0 {w0+wdenrise} 0 {w0+wdenrise+edge} {vdd}
+ {w0+wdenrise+wdenwidth} {vdd} {w0+wdenrise+wdenwidth+edge} 0
+ {w2+wdenrise} 0 {w2+wdenrise+edge} {vdd}
+ {w2+wdenrise+wdenwidth} {vdd} {w2+wdenrise+wdenwidth+edge} 0
+ {w3+wdenrise} 0 {w3+wdenrise+edge} {vdd}
+ {w3+wdenrise+wdenwidth} {vdd} {w3+wdenrise+wdenwidth+edge} 0)

* sense enable in cycles 1, 4, 5 and 6
vsae saein 0 pwl(0 0 {w1+tsense} 0 {w1+tsense+edge} {vdd}
+ {w1+tsense+saewidth} {vdd} {w1+tsense+saewidth+edge} 0
+ {w4+tsense} 0 {w4+tsense+edge} {vdd}
+ {w4+tsense+saewidth} {vdd} {w4+tsense+saewidth+edge} 0
+ {w5+tsense} 0 {w5+tsense+edge} {vdd}
+ {w5+tsense+saewidth} {vdd} {w5+tsense+saewidth+edge} 0
+ {w6+tsense} 0 {w6+tsense+edge} {vdd}
+ {w6+tsense+saewidth} {vdd} {w6+tsense+saewidth+edge} 0)

* write data: xa writes 0, 1, 0 and xb the opposite
vda dain 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t3} {vdd} {t3+edge} 0)
vdb dbin 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t3} 0 {t3+edge} {vdd})

* precharge enable with two more slices (34 fF each) and 15 fF of wire
xbpre0 prein 0 0 vbench vbench pre1 sky130_fd_sc_hd__buf_2
xbpre1 pre1 0 0 vbench vbench preb sky130_fd_sc_hd__buf_8
cpreb preb 0 83f

* rows 0 and 15, each with eight more columns (2.8 fF a slice) and 20 fF of wire
xbwl0a wl0in 0 0 vbench vbench wl0a sky130_fd_sc_hd__buf_2
xbwl0b wl0a 0 0 vbench vbench wl0 sky130_fd_sc_hd__buf_4
cwl0 wl0 0 26f
xbwl15a wl15in 0 0 vbench vbench wl15a sky130_fd_sc_hd__buf_2
xbwl15b wl15a 0 0 vbench vbench wl15 sky130_fd_sc_hd__buf_4
cwl15 wl15 0 26f

* column select and its complement, each with two more slices and 10 fF of wire
xbsel0 colenin 0 0 vbench vbench sel1 sky130_fd_sc_hd__buf_2
xbsel1 sel1 0 0 vbench vbench sel sky130_fd_sc_hd__buf_4
xselb sel 0 0 vbench vbench selb sky130_fd_sc_hd__inv_4
csel sel 0 13f
cselb selb 0 15f

* write enable with two more slices (8.3 fF each) and 10 fF of wire
xbwden0 wdenin 0 0 vbench vbench wden1 sky130_fd_sc_hd__buf_2
xbwden1 wden1 0 0 vbench vbench wden sky130_fd_sc_hd__buf_4
cwden wden 0 27f

* sense enable with two more slices and 10 fF of wire
xbsae0 saein 0 0 vbench vbench sae1 sky130_fd_sc_hd__buf_2
xbsae1 sae1 0 0 vbench vbench sae sky130_fd_sc_hd__buf_4
csae sae 0 24f

* data inputs
xbda dain 0 0 vbench vbench da sky130_fd_sc_hd__buf_2
xbdb dbin 0 0 vbench vbench db sky130_fd_sc_hd__buf_2

* two copies of the drawn core
xa wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 preb sel selb bla blba dla dlba da wden sae douta vdd vdda 0 core
xb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 preb sel selb blb blbb dlb dlbb db wden sae doutb vdd vdda 0 core

* data-line loads of each copy: three sibling mux legs with their precharged
* bitlines, the data-line precharge and the wire across the four columns
* The drawn slice runs its data lines 29.8 um across the four legs on met1 and
* drops to each leg and to the data-line precharge on met2. Its extraction puts
* 14.5 fF on DL and 14.2 fF on DLB against 6.4 fF on each in the core's own, so
* 8.1 fF a line is added here.
xsa1 sa1bl sa1blb dla dlba 0 vdd vdd 0 colmux
xsa2 sa2bl sa2blb dla dlba 0 vdd vdd 0 colmux
xsa3 sa3bl sa3blb dla dlba 0 vdd vdd 0 colmux
xpa1 sa1bl sa1blb preb vdd precharge
xpa2 sa2bl sa2blb preb vdd precharge
xpa3 sa3bl sa3blb preb vdd precharge
xdpa dla dlba preb vdd precharge
cdla dla 0 8.1f
cdlba dlba 0 8.1f
xsb1 sb1bl sb1blb dlb dlbb 0 vdd vdd 0 colmux
xsb2 sb2bl sb2blb dlb dlbb 0 vdd vdd 0 colmux
xsb3 sb3bl sb3blb dlb dlbb 0 vdd vdd 0 colmux
xpb1 sb1bl sb1blb preb vdd precharge
xpb2 sb2bl sb2blb preb vdd precharge
xpb3 sb3bl sb3blb preb vdd precharge
xdpb dlb dlbb preb vdd precharge
cdlb dlb 0 8.1f
cdlbb dlbb 0 8.1f

* output pin loads
xffa 0 douta 0 0 vbench vbench qa sky130_fd_sc_hd__dfxtp_1
xffb 0 doutb 0 0 vbench vbench qb sky130_fd_sc_hd__dfxtp_1
cdouta douta 0 5f
cdoutb doutb 0 5f

* array state
.ic v(xa.xr0.qb)=0 v(xa.xr1.qb)=0 v(xa.xr2.qb)=0 v(xa.xr3.qb)=0
.ic v(xa.xr4.qb)=0 v(xa.xr5.qb)=0 v(xa.xr6.qb)=0 v(xa.xr7.qb)=0
.ic v(xa.xr8.qb)=0 v(xa.xr9.qb)=0 v(xa.xr10.qb)=0 v(xa.xr11.qb)=0
.ic v(xa.xr12.qb)=0 v(xa.xr13.qb)=0 v(xa.xr14.qb)=0 v(xa.xr15.qb)=0
.ic v(xb.xr0.q)=0 v(xb.xr1.q)=0 v(xb.xr2.q)=0 v(xb.xr3.q)=0
.ic v(xb.xr4.q)=0 v(xb.xr5.q)=0 v(xb.xr6.q)=0 v(xb.xr7.q)=0
.ic v(xb.xr8.q)=0 v(xb.xr9.q)=0 v(xb.xr10.q)=0 v(xb.xr11.q)=0
.ic v(xb.xr12.q)=0 v(xb.xr13.q)=0 v(xb.xr14.q)=0 v(xb.xr15.q)=0

* output latches start opposite to the first read
.ic v(xa.xsa.qr)=0 v(xb.xsa.ql)=0

.save v(vdd) v(vdda) v(wl0) v(sae) v(douta) v(doutb)
.save v(dla) v(dlba) v(dlb) v(dlbb)
.save v(xa.xr0.q) v(xa.xr15.q) v(xb.xr0.q) v(xb.xr15.q)

.tran 5p 72n

.control
run
let half = v(vdd)[0] / 2
let halfa = v(vdda)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* cell state after each write
meas tran qa1 find v(xa.xr0.q) at=12n
meas tran qb1 find v(xb.xr0.q) at=12n
meas tran qa2 find v(xa.xr0.q) at=32n
meas tran qb2 find v(xb.xr0.q) at=32n
meas tran qa3 find v(xa.xr15.q) at=42n
meas tran qb3 find v(xb.xr15.q) at=42n
let cell_errors = (qa1 gt halfa) + (qb1 lt halfa) + (qa2 lt halfa) + (qb2 gt halfa) + (qa3 gt halfa) + (qb3 lt halfa)

* DOUT at the end of each read
meas tran da1 find v(douta) at=21n
meas tran db1 find v(doutb) at=21n
meas tran da4 find v(douta) at=51n
meas tran db4 find v(doutb) at=51n
meas tran da5 find v(douta) at=61n
meas tran db5 find v(doutb) at=61n
let dout_errors = (da1 gt half) + (db1 lt half) + (da4 gt half) + (db4 lt half) + (da5 lt half) + (db5 gt half)
echo "cell_errors = $&cell_errors"
echo "dout_errors = $&dout_errors"
let errors = cell_errors + dout_errors
echo "errors = $&errors"

* data-line split at sense enable
* The split is signed by the data read, so a positive split reads right.
meas tran ts1 when v(sae)=$&half rise=1
meas tran ts4 when v(sae)=$&half rise=2
meas tran ts5 when v(sae)=$&half rise=3
let diffa = v(dla) - v(dlba)
let diffb = v(dlb) - v(dlbb)
foreach read 1 4 5
  meas tran sa$read find diffa at=ts$read
  meas tran sb$read find diffb at=ts$read
end
compose split values ($&sa1) ($&sa4) ($&sa5) ($&sb1) ($&sb4) ($&sb5)
compose data values 0 0 1 1 1 0
let signed = 1e3 * (2 * data - 1) * split
let dl_split_min_mv = vecmin(signed)
let dl_split_max_mv = vecmax(signed)
echo "dl_split_min_mv = $&dl_split_min_mv"
echo "dl_split_max_mv = $&dl_split_max_mv"

* kick of the SAE edge on floating data lines, from 10 % to 90 % of SAE
meas tran tk0 when v(sae)=$&low rise=4
meas tran tk1 when v(sae)=$&high rise=4
meas tran ka0 find diffa at=tk0
meas tran ka1 find diffa at=tk1
meas tran kb0 find diffb at=tk0
meas tran kb1 find diffb at=tk1
meas tran ma0 find v(dla) at=tk0
meas tran ma1 find v(dla) at=tk1
meas tran mb0 find v(dlb) at=tk0
meas tran mb1 find v(dlb) at=tk1
compose kick values ($&ka1 - $&ka0) ($&kb1 - $&kb0)
compose common values ($&ma1 - $&ma0) ($&mb1 - $&mb0)
let dl_kick_mv = 1e3 * vecmax(abs(kick))
let dl_common_kick_mv = 1e3 * vecmax(common)
echo "dl_kick_mv = $&dl_kick_mv"
echo "dl_common_kick_mv = $&dl_common_kick_mv"

* floating data lines after the economy read of row 15
meas tran fa max v(dla) from=44n to=52n
meas tran fab max v(dlba) from=44n to=52n
meas tran fb max v(dlb) from=44n to=52n
meas tran fbb max v(dlbb) from=44n to=52n
compose float values ($&fa) ($&fab) ($&fb) ($&fbb)
let dl_float_over_vdd_mv = 1e3 * (vecmax(float) - v(vdd)[0])
echo "dl_float_over_vdd_mv = $&dl_float_over_vdd_mv"

* sense delay and write pulse as they reach the core
meas tran twl trig v(wl0) val=$&half rise=2 targ v(sae) val=$&half rise=1
meas tran twp trig v(wl0) val=$&half rise=1 targ v(wl0) val=$&half fall=1
let wl_sae_ns = 1e9 * twl
let wl_write_ns = 1e9 * twp
echo "wl_sae_ns = $&wl_sae_ns"
echo "wl_write_ns = $&wl_write_ns"

* record CPU time and peak memory
shell PYTHONPATH=$ROOT python3 -m homram.usage core_rw
.endc

.end
