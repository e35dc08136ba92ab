sram256 model bench, transistor run: read access of the far column with every load of the read path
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

* Q load: as the macro bench's
.subckt qload IN VDD VSS
XN IN_B IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; next stage: a flip-flop D input
XP IN_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next stage pfet
Cw IN VSS 10f ; 10 fF: wire from the macro's pin to the next stage
Cn IN_B VSS 2f ; the next stage's own load
.ends qload

* one of the other 15 columns as the read path sees it: the cells of the two rows read, precharge,
* sense amplifier and the extracted column's wires; the other 14 cells' read ports on its RBL are
* left out, since they load only that column's own bitline
.subckt loadcolumn WR14 RD14 RDB14 WR15 RD15 RDB15 WBL WBLB PCHB SAE VREF Q VDD VSS
XC14 WBL WBLB RBL WR14 RD14 RDB14 VDD VSS bitcell9t
XC15 WBL WBLB RBL WR15 RD15 RDB15 VDD VSS bitcell9t
XPC RBL PCHB VDD precharge
XSA RBL VREF SAE Q VDD VSS sa
XW RD15 RDB15 RD14 RDB14 SAE VREF PCHB RBL Q WBL WBLB VDD VSS columnwire
.ends loadcolumn

* the macro's read path: clock, decoder, ladder, replica column, write drivers, cal buffers
XCTRL clk en rden rdcal wen clki enl pchb wpulse rpulse sae sae_rep vdd 0 ctrl
XROW a3 a2 a1 a0 we re clki ready rdr1 rdr0 wpulse rpulse
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7 rdb8 rdb9 rdb10 rdb11 rdb12 rdb13 rdb14 rdb15
+ rr1 rr0 rrb1 rrb0 rden rdcal wen vdd 0 rowdec
XREF trim3 trim2 trim1 trim0 enl ready clki sae vref vdd 0 refladder
XREP rr1 rr0 rrb1 rrb0 pchb sae_rep vref sa_rep rbl_rep vdd 0 repcol
* the sense amplifiers' SR latches set, so that none starts metastable
.ic v(xrep.xsa.qi)=0 v(xrep.xsa.qb)={vdd} v(xrep.xkr0.qi)=0 v(xrep.xkr0.qb)={vdd}
.ic v(xrep.xkr1.qi)=0 v(xrep.xkr1.qb)={vdd} v(xrep.xkr2.qi)=0 v(xrep.xkr2.qb)={vdd}
.ic v(xctrl.xrsa.qi)=0 v(xctrl.xrsa.qb)={vdd}
XWD0 d clki wen wbl0 wblb0 vdd 0 wdrv
XWD1 d clki wen wbl1 wblb1 vdd 0 wdrv
XWD2 d clki wen wbl2 wblb2 vdd 0 wdrv
XWD3 d clki wen wbl3 wblb3 vdd 0 wdrv
XWD4 d clki wen wbl4 wblb4 vdd 0 wdrv
XWD5 d clki wen wbl5 wblb5 vdd 0 wdrv
XWD6 d clki wen wbl6 wblb6 vdd 0 wdrv
XWD7 d clki wen wbl7 wblb7 vdd 0 wdrv
XWD8 d clki wen wbl8 wblb8 vdd 0 wdrv
XWD9 d clki wen wbl9 wblb9 vdd 0 wdrv
XWD10 d clki wen wbl10 wblb10 vdd 0 wdrv
XWD11 d clki wen wbl11 wblb11 vdd 0 wdrv
XWD12 d clki wen wbl12 wblb12 vdd 0 wdrv
XWD13 d clki wen wbl13 wblb13 vdd 0 wdrv
XWD14 d clki wen wbl14 wblb14 vdd 0 wdrv
XWD15 d clki wen wbl15 wblb15 vdd 0 wdrv

* columns 0-14: loads; column 15, the far one: the drawn column, extracted
XK0 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl0 wblb0 pchb sae vref q0 vdd 0 loadcolumn
XK1 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl1 wblb1 pchb sae vref q1 vdd 0 loadcolumn
XK2 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl2 wblb2 pchb sae vref q2 vdd 0 loadcolumn
XK3 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl3 wblb3 pchb sae vref q3 vdd 0 loadcolumn
XK4 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl4 wblb4 pchb sae vref q4 vdd 0 loadcolumn
XK5 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl5 wblb5 pchb sae vref q5 vdd 0 loadcolumn
XK6 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl6 wblb6 pchb sae vref q6 vdd 0 loadcolumn
XK7 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl7 wblb7 pchb sae vref q7 vdd 0 loadcolumn
XK8 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl8 wblb8 pchb sae vref q8 vdd 0 loadcolumn
XK9 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl9 wblb9 pchb sae vref q9 vdd 0 loadcolumn
XK10 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl10 wblb10 pchb sae vref q10 vdd 0 loadcolumn
XK11 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl11 wblb11 pchb sae vref q11 vdd 0 loadcolumn
XK12 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl12 wblb12 pchb sae vref q12 vdd 0 loadcolumn
XK13 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl13 wblb13 pchb sae vref q13 vdd 0 loadcolumn
XK14 wr14 rd14 rdb14 wr15 rd15 rdb15 wbl14 wblb14 pchb sae vref q14 vdd 0 loadcolumn
XCOL15 wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7 rdb8 rdb9 rdb10 rdb11 rdb12 rdb13 rdb14 rdb15
+ wbl15 wblb15 pchb sae vref q15 vdd 0 rcol
XQL0 q0 vdd 0 qload
XQL1 q1 vdd 0 qload
XQL2 q2 vdd 0 qload
XQL3 q3 vdd 0 qload
XQL4 q4 vdd 0 qload
XQL5 q5 vdd 0 qload
XQL6 q6 vdd 0 qload
XQL7 q7 vdd 0 qload
XQL8 q8 vdd 0 qload
XQL9 q9 vdd 0 qload
XQL10 q10 vdd 0 qload
XQL11 q11 vdd 0 qload
XQL12 q12 vdd 0 qload
XQL13 q13 vdd 0 qload
XQL14 q14 vdd 0 qload
XQL15 q15 vdd 0 qload

* checkerboard in rows 14 and 15 as the macro bench writes it; each Q starts opposite its first read
.ic v(xk0.xc15.q)=0 v(xk0.xc15.qb)={vdd} v(xk0.xc14.q)={vdd} v(xk0.xc14.qb)=0
.ic v(xk0.xsa.qi)={vdd} v(xk0.xsa.qb)=0
.ic v(xk1.xc15.q)={vdd} v(xk1.xc15.qb)=0 v(xk1.xc14.q)=0 v(xk1.xc14.qb)={vdd}
.ic v(xk1.xsa.qi)=0 v(xk1.xsa.qb)={vdd}
.ic v(xk2.xc15.q)=0 v(xk2.xc15.qb)={vdd} v(xk2.xc14.q)={vdd} v(xk2.xc14.qb)=0
.ic v(xk2.xsa.qi)={vdd} v(xk2.xsa.qb)=0
.ic v(xk3.xc15.q)={vdd} v(xk3.xc15.qb)=0 v(xk3.xc14.q)=0 v(xk3.xc14.qb)={vdd}
.ic v(xk3.xsa.qi)=0 v(xk3.xsa.qb)={vdd}
.ic v(xk4.xc15.q)=0 v(xk4.xc15.qb)={vdd} v(xk4.xc14.q)={vdd} v(xk4.xc14.qb)=0
.ic v(xk4.xsa.qi)={vdd} v(xk4.xsa.qb)=0
.ic v(xk5.xc15.q)={vdd} v(xk5.xc15.qb)=0 v(xk5.xc14.q)=0 v(xk5.xc14.qb)={vdd}
.ic v(xk5.xsa.qi)=0 v(xk5.xsa.qb)={vdd}
.ic v(xk6.xc15.q)=0 v(xk6.xc15.qb)={vdd} v(xk6.xc14.q)={vdd} v(xk6.xc14.qb)=0
.ic v(xk6.xsa.qi)={vdd} v(xk6.xsa.qb)=0
.ic v(xk7.xc15.q)={vdd} v(xk7.xc15.qb)=0 v(xk7.xc14.q)=0 v(xk7.xc14.qb)={vdd}
.ic v(xk7.xsa.qi)=0 v(xk7.xsa.qb)={vdd}
.ic v(xk8.xc15.q)=0 v(xk8.xc15.qb)={vdd} v(xk8.xc14.q)={vdd} v(xk8.xc14.qb)=0
.ic v(xk8.xsa.qi)={vdd} v(xk8.xsa.qb)=0
.ic v(xk9.xc15.q)={vdd} v(xk9.xc15.qb)=0 v(xk9.xc14.q)=0 v(xk9.xc14.qb)={vdd}
.ic v(xk9.xsa.qi)=0 v(xk9.xsa.qb)={vdd}
.ic v(xk10.xc15.q)=0 v(xk10.xc15.qb)={vdd} v(xk10.xc14.q)={vdd} v(xk10.xc14.qb)=0
.ic v(xk10.xsa.qi)={vdd} v(xk10.xsa.qb)=0
.ic v(xk11.xc15.q)={vdd} v(xk11.xc15.qb)=0 v(xk11.xc14.q)=0 v(xk11.xc14.qb)={vdd}
.ic v(xk11.xsa.qi)=0 v(xk11.xsa.qb)={vdd}
.ic v(xk12.xc15.q)=0 v(xk12.xc15.qb)={vdd} v(xk12.xc14.q)={vdd} v(xk12.xc14.qb)=0
.ic v(xk12.xsa.qi)={vdd} v(xk12.xsa.qb)=0
.ic v(xk13.xc15.q)={vdd} v(xk13.xc15.qb)=0 v(xk13.xc14.q)=0 v(xk13.xc14.qb)={vdd}
.ic v(xk13.xsa.qi)=0 v(xk13.xsa.qb)={vdd}
.ic v(xk14.xc15.q)=0 v(xk14.xc15.qb)={vdd} v(xk14.xc14.q)={vdd} v(xk14.xc14.qb)=0
.ic v(xk14.xsa.qi)={vdd} v(xk14.xsa.qb)=0
.ic v(xcol15.xc15_q)={vdd} v(xcol15.xc15_qb)=0 v(xcol15.xc14_q)=0 v(xcol15.xc14_qb)={vdd}
.ic v(xcol15.xsa_qi)=0 v(xcol15.xsa_qb)={vdd}

* drivers: pins through the macro bench's driver, cal outputs through dbuf with 100 ps edges; TRIM
* holds the code that the model's calibration found at this corner, READY is high from the start
Vdd vdd 0 {vdd}
Vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
Vs_en s_en 0 {vdd}
Vs_we s_we 0 0
Vs_re s_re 0 pwl(0 0 14.25n 0 14.35n {vdd})
Vs_a0 s_a0 0 pwl(0 {vdd} 24.25n {vdd} 24.35n 0 34.25n 0 34.35n {vdd} 44.25n {vdd} 44.35n 0)
Vs_d s_d 0 0
XDCLK s_clk clk vdd 0 bdrv
XDEN s_en en vdd 0 bdrv
XDWE s_we we vdd 0 bdrv
XDRE s_re re vdd 0 bdrv
XDA3 s_en a3 vdd 0 bdrv
XDA2 s_en a2 vdd 0 bdrv
XDA1 s_en a1 vdd 0 bdrv
XDA0 s_a0 a0 vdd 0 bdrv
XDD s_d d vdd 0 bdrv
Vc_low c_low 0 0
Vc_ready c_ready 0 {vdd}
Vc_trim3 c_trim3 0 {trim3 * vdd}
Vc_trim2 c_trim2 0 {trim2 * vdd}
Vc_trim1 c_trim1 0 {trim1 * vdd}
Vc_trim0 c_trim0 0 {trim0 * vdd}
XB_RDR1 c_low rdr1 vdd 0 dbuf
XB_RDR0 c_low rdr0 vdd 0 dbuf
XB_READY c_ready ready vdd 0 dbuf
XB_TRIM3 c_trim3 trim3 vdd 0 dbuf
XB_TRIM2 c_trim2 trim2 vdd 0 dbuf
XB_TRIM1 c_trim1 trim1 vdd 0 dbuf
XB_TRIM0 c_trim0 trim0 vdd 0 dbuf
@PARAMS@

* stimulus: an idle cycle at 5 ns, then reads of row 15, 14, 15, 14 at 15, 25, 35 and 45 ns
.option klu bypass=1
.tran 20p 52n 0 50p

* measurement: CLK rise at the pin to Q15 at 50 %, each read; VREF at each SAE
.save v(vdd) v(clk) v(q15) v(sae) v(vref) v(xcol15.rbl)
.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_clk1 when v(clk)=half rise=2
meas tran t_clk2 when v(clk)=half rise=3
meas tran t_clk3 when v(clk)=half rise=4
meas tran t_clk4 when v(clk)=half rise=5
meas tran t_q1 when v(q15)=half rise=1
meas tran t_q2 when v(q15)=half fall=1
meas tran t_q3 when v(q15)=half rise=2
meas tran t_q4 when v(q15)=half fall=2
meas tran q_after1 find v(q15) at=24n
meas tran q_after2 find v(q15) at=34n
meas tran q_after3 find v(q15) at=44n
meas tran q_after4 find v(q15) at=52n
meas tran vref_sae find v(vref) when v(sae)=half rise=1
meas tran rbl_sae1 find v(xcol15.rbl) when v(sae)=half rise=1
meas tran rbl_sae2 find v(xcol15.rbl) when v(sae)=half rise=2
let access_1_ns = (t_q1 - t_clk1) * 1e9
let access_2_ns = (t_q2 - t_clk2) * 1e9
let access_3_ns = (t_q3 - t_clk3) * 1e9
let access_4_ns = (t_q4 - t_clk4) * 1e9
let q_read_1 = q_after1 / v(vdd)[0]
let q_read_2 = q_after2 / v(vdd)[0]
let q_read_3 = q_after3 / v(vdd)[0]
let q_read_4 = q_after4 / v(vdd)[0]
echo "access_1_ns = $&access_1_ns"
echo "access_2_ns = $&access_2_ns"
echo "access_3_ns = $&access_3_ns"
echo "access_4_ns = $&access_4_ns"
echo "q_read_1 = $&q_read_1"
echo "q_read_2 = $&q_read_2"
echo "q_read_3 = $&q_read_3"
echo "q_read_4 = $&q_read_4"
echo "vref_sae_v = $&vref_sae"
echo "rbl_sae_1_v = $&rbl_sae1"
echo "rbl_sae_0_v = $&rbl_sae2"
quit
.endc
.end
