sram256 model bench, periphery run: clock path, row decoder, timing replica, replica levels and ladder
* circuit
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/repcol.spice
.include @ROOT@/circuits/ctrl.spice
.include @WIRES@

.subckt bdrv IN OUT VDD VSS
XN1 M IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bench driver stage 1, minimum
XP1 M IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for equal edges
XN2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2, about a buf_2 output
XP2 OUT M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 ; 2x for equal edges
.ends bdrv

* one column as the read row and SAE see it: the row's cell, precharge, sense amplifier, wires
.subckt rowcolumn WR RD RDB RD14 RDB14 PCHB SAE VREF VDD VSS
XC WBL WBLB RBL WR RD RDB VDD VSS bitcell9t
XPC RBL PCHB VDD precharge
XSA RBL VREF SAE Q VDD VSS sa
XW RD RDB RD14 RDB14 SAE VREF PCHB RBL Q WBL WBLB VDD VSS columnwire
Vwbl WBL VSS 0
Vwblb WBLB VSS 0
.ends rowcolumn

XCTRL clk en rden rdcal wen clki enl pchb wpulse rpulse sae sae_rep vdd 0 ctrl
XROW a3 a2 a1 a0 we re clki ready rdr1 rdr0 wpulse rpulse
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7 rdb8 rdb9 rdb10 rdb11 rdb12 rdb13 rdb14 rdb15
+ rr1 rr0 rrb1 rrb0 rden rdcal wen vdd 0 rowdec
XREF trim3 trim2 trim1 trim0 enl 0 clki sae vref vdd 0 refladder
XREP rr1 rr0 rrb1 rrb0 pchb sae_rep vref sa_rep rbl_rep vdd 0 repcol
* the sense amplifiers' SR latches set, so that none starts metastable
.ic v(xrep.xsa.qi)=0 v(xrep.xsa.qb)={vdd} v(xrep.xkr0.qi)=0 v(xrep.xkr0.qb)={vdd}
.ic v(xrep.xkr1.qi)=0 v(xrep.xkr1.qb)={vdd} v(xrep.xkr2.qi)=0 v(xrep.xkr2.qb)={vdd}
.ic v(xctrl.xrsa.qi)=0 v(xctrl.xrsa.qb)={vdd}
.ic v(xk0.xsa.qi)=0 v(xk0.xsa.qb)={vdd}
.ic v(xk1.xsa.qi)=0 v(xk1.xsa.qb)={vdd}
.ic v(xk2.xsa.qi)=0 v(xk2.xsa.qb)={vdd}
.ic v(xk3.xsa.qi)=0 v(xk3.xsa.qb)={vdd}
.ic v(xk4.xsa.qi)=0 v(xk4.xsa.qb)={vdd}
.ic v(xk5.xsa.qi)=0 v(xk5.xsa.qb)={vdd}
.ic v(xk6.xsa.qi)=0 v(xk6.xsa.qb)={vdd}
.ic v(xk7.xsa.qi)=0 v(xk7.xsa.qb)={vdd}
.ic v(xk8.xsa.qi)=0 v(xk8.xsa.qb)={vdd}
.ic v(xk9.xsa.qi)=0 v(xk9.xsa.qb)={vdd}
.ic v(xk10.xsa.qi)=0 v(xk10.xsa.qb)={vdd}
.ic v(xk11.xsa.qi)=0 v(xk11.xsa.qb)={vdd}
.ic v(xk12.xsa.qi)=0 v(xk12.xsa.qb)={vdd}
.ic v(xk13.xsa.qi)=0 v(xk13.xsa.qb)={vdd}
.ic v(xk14.xsa.qi)=0 v(xk14.xsa.qb)={vdd}
.ic v(xk15.xsa.qi)=0 v(xk15.xsa.qb)={vdd}
XWD0 0 clki wen wbl0 wblb0 vdd 0 wdrv
XWD1 0 clki wen wbl1 wblb1 vdd 0 wdrv
XWD2 0 clki wen wbl2 wblb2 vdd 0 wdrv
XWD3 0 clki wen wbl3 wblb3 vdd 0 wdrv
XWD4 0 clki wen wbl4 wblb4 vdd 0 wdrv
XWD5 0 clki wen wbl5 wblb5 vdd 0 wdrv
XWD6 0 clki wen wbl6 wblb6 vdd 0 wdrv
XWD7 0 clki wen wbl7 wblb7 vdd 0 wdrv
XWD8 0 clki wen wbl8 wblb8 vdd 0 wdrv
XWD9 0 clki wen wbl9 wblb9 vdd 0 wdrv
XWD10 0 clki wen wbl10 wblb10 vdd 0 wdrv
XWD11 0 clki wen wbl11 wblb11 vdd 0 wdrv
XWD12 0 clki wen wbl12 wblb12 vdd 0 wdrv
XWD13 0 clki wen wbl13 wblb13 vdd 0 wdrv
XWD14 0 clki wen wbl14 wblb14 vdd 0 wdrv
XWD15 0 clki wen wbl15 wblb15 vdd 0 wdrv

* row 15 as the array has it: 16 cells, 16 sense amplifiers on SAE and VREF, the extracted wires
XK0 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK1 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK2 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK3 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK4 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK5 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK6 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK7 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK8 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK9 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK10 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK11 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK12 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK13 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK14 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
XK15 wr15 rd15 rdb15 rd14 rdb14 pchb sae vref vdd 0 rowcolumn
.ic v(xk0.xc.q)={vdd} v(xk0.xc.qb)=0 v(xk1.xc.q)=0 v(xk1.xc.qb)={vdd}
.ic v(xk2.xc.q)={vdd} v(xk2.xc.qb)=0 v(xk3.xc.q)=0 v(xk3.xc.qb)={vdd}
.ic v(xk4.xc.q)={vdd} v(xk4.xc.qb)=0 v(xk5.xc.q)=0 v(xk5.xc.qb)={vdd}
.ic v(xk6.xc.q)={vdd} v(xk6.xc.qb)=0 v(xk7.xc.q)=0 v(xk7.xc.qb)={vdd}
.ic v(xk8.xc.q)={vdd} v(xk8.xc.qb)=0 v(xk9.xc.q)=0 v(xk9.xc.qb)={vdd}
.ic v(xk10.xc.q)={vdd} v(xk10.xc.qb)=0 v(xk11.xc.q)=0 v(xk11.xc.qb)={vdd}
.ic v(xk12.xc.q)={vdd} v(xk12.xc.qb)=0 v(xk13.xc.q)=0 v(xk13.xc.qb)={vdd}
.ic v(xk14.xc.q)={vdd} v(xk14.xc.qb)=0 v(xk15.xc.q)={vdd} v(xk15.xc.qb)=0

* drivers: pins through the macro bench's driver, cal outputs through dbuf with 100 ps edges
Vdd vdd 0 {vdd}
Vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
Vs_en s_en 0 {vdd}
Vs_we s_we 0 0
Vs_re s_re 0 pwl(0 0 24.25n 0 24.35n {vdd} 25.25n {vdd} 25.35n 0)
Vs_a s_a 0 pwl(0 0 24.25n 0 24.35n {vdd} 25.25n {vdd} 25.35n 0)
XDCLK s_clk clk vdd 0 bdrv
XDEN s_en en vdd 0 bdrv
XDWE s_we we vdd 0 bdrv
XDRE s_re re vdd 0 bdrv
XDA3 s_a a3 vdd 0 bdrv
XDA2 s_a a2 vdd 0 bdrv
XDA1 s_a a1 vdd 0 bdrv
XDA0 s_a a0 vdd 0 bdrv
Vc_rdr1 c_rdr1 0 pwl(0 {vdd} 10.05n {vdd} 10.15n 0)
Vc_rdr0 c_rdr0 0 pwl(0 0 10.05n 0 10.15n {vdd} 20.05n {vdd} 20.15n 0)
Vc_ready c_ready 0 pwl(0 0 20.05n 0 20.15n {vdd})
Vc_trim c_trim 0 pwl(0 {vdd} 30.05n {vdd} 30.15n 0)
XB_RDR1 c_rdr1 rdr1 vdd 0 dbuf
XB_RDR0 c_rdr0 rdr0 vdd 0 dbuf
XB_READY c_ready ready vdd 0 dbuf
XB_TRIM3 c_trim trim3 vdd 0 dbuf
XB_TRIM2 c_trim trim2 vdd 0 dbuf
XB_TRIM1 c_trim trim1 vdd 0 dbuf
XB_TRIM0 c_trim trim0 vdd 0 dbuf

* stimulus: R1 replica read at the 5 ns edge, R0 at 15 ns, array read of row 15 at 25 ns, and the
* ladder's largest code step (15 to 0) on the 30 ns fall
.tran 10p 45n 0 50p

* measurement: times at 50 % of VDD; the replica levels at SAE_REP's rise; tau from the tail of the
* code step (50 % to 10 %), as the ladder bench
.save v(vdd) v(clk) v(clki) v(pchb) v(rd15) v(rdb15) v(sae) v(sae_rep) v(rbl_rep) v(vref) v(trim0)
.save v(xref.t0) v(xref.t15)
.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_clk when v(clk)=half rise=3
meas tran t_clki when v(clki)=half rise=3
meas tran t_rd when v(rd15)=half rise=1
meas tran t_sae when v(sae)=half rise=3
meas tran t_rep1 when v(sae_rep)=half rise=1
meas tran t_rep0 when v(sae_rep)=half rise=2
meas tran v_rep1 find v(rbl_rep) when v(sae_rep)=half rise=1
meas tran v_rep0 find v(rbl_rep) when v(sae_rep)=half rise=2
meas tran t_pchb_off when v(pchb)=half rise=3
meas tran t_pchb_on when v(pchb)=half fall=3
meas tran t_rd_off when v(rd15)=half fall=1
meas tran t_rdb_on when v(rdb15)=half fall=1
meas tran t_rdb_off when v(rdb15)=half rise=1
meas tran t_sae_off when v(sae)=half fall=3
meas tran tap15 find v(xref.t15) at=24n
meas tran tap0 find v(xref.t0) at=24n
meas tran vdd_level find v(vdd) at=24n
let lo = 0.1 * v(vdd)[0]
let hi = 0.9 * v(vdd)[0]
meas tran t_rd_10 when v(rd15)=lo rise=1
meas tran t_rd_90 when v(rd15)=hi rise=1
meas tran t_sae_10 when v(sae)=lo rise=3
meas tran t_sae_90 when v(sae)=hi rise=3
* v15 is VREF settled on code 15 before the array read: from SAE's rise until its fall on the 30 ns
* edge the 16 sense amplifiers hold VREF below its tap (0.47 V at ff without kick compensation)
meas tran v15 find v(vref) at=24.9n
meas tran v0 find v(vref) at=45n
let vhalf = v0 + (v15 - v0) * 0.5
let vtenth = v0 + (v15 - v0) * 0.1
meas tran thalf when v(vref)=vhalf fall=1 from=30n
meas tran ttenth when v(vref)=vtenth fall=1 from=30n
let t_clk_in_ns = (t_clki - t_clk) * 1e9
let t_rd_far_ns = (t_rd - t_clki) * 1e9
let t_develop_ns = (t_sae - t_rd) * 1e9
let dv_r1_v = vdd_level - v_rep1
let dv_r0_v = vdd_level - v_rep0
let lsb_v = (tap15 - tap0) / 15
let vref_top_drop_v = vdd_level - tap15
let tau_vref_ns = (ttenth - thalf) / ln(5) * 1e9
let edge_pchb_off_ns = (t_pchb_off - t_clk) * 1e9
let edge_pchb_on_ns = (t_pchb_on - t_clk) * 1e9
let edge_rd_on_ns = (t_rd - t_clk) * 1e9
let edge_rd_off_ns = (t_rd_off - t_clk) * 1e9
let edge_rdb_on_ns = (t_rdb_on - t_clk) * 1e9
let edge_rdb_off_ns = (t_rdb_off - t_clk) * 1e9
let edge_sae_on_ns = (t_sae - t_clk) * 1e9
let edge_sae_off_ns = (t_sae_off - t_clk) * 1e9
let slew_rd_ns = (t_rd_90 - t_rd_10) * 1e9
let slew_sae_ns = (t_sae_90 - t_sae_10) * 1e9
echo "t_clk_in_ns = $&t_clk_in_ns"
echo "t_rd_far_ns = $&t_rd_far_ns"
echo "t_develop_ns = $&t_develop_ns"
echo "dv_r1_v = $&dv_r1_v"
echo "dv_r0_v = $&dv_r0_v"
echo "lsb_v = $&lsb_v"
echo "vref_top_drop_v = $&vref_top_drop_v"
echo "tau_vref_ns = $&tau_vref_ns"
echo "edge_pchb_off_ns = $&edge_pchb_off_ns"
echo "edge_pchb_on_ns = $&edge_pchb_on_ns"
echo "edge_rd_on_ns = $&edge_rd_on_ns"
echo "edge_rd_off_ns = $&edge_rd_off_ns"
echo "edge_rdb_on_ns = $&edge_rdb_on_ns"
echo "edge_rdb_off_ns = $&edge_rdb_off_ns"
echo "edge_sae_on_ns = $&edge_sae_on_ns"
echo "edge_sae_off_ns = $&edge_sae_off_ns"
echo "slew_rd_ns = $&slew_rd_ns"
echo "slew_sae_ns = $&slew_sae_ns"
quit
.endc
.end
