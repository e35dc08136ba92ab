sram256 model bench, column run: the extracted read column's bitline at SAE, sense and Q buffer
* circuit
.include @HEADER@
.include @NETLIST@
@PARAMS@

* Q load: as the macro bench's
.subckt qload IN VDD VSS
XN IN_B IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; next stage: a flip-flop D input
XP IN_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next stage pfet
Cw IN VSS 10f ; 10 fF: wire from the macro's pin to the next stage
Cn IN_B VSS 2f ; the next stage's own load
.ends qload

XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rd14 rd15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rdb14 rdb15
+ 0 0 pchb sae vref q vdd 0 rcol
XQL q vdd 0 qload
.ic v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0 v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd}
.ic v(xcol.xsa_qi)=0 v(xcol.xsa_qb)={vdd} v(q)=0

* drivers: the row, precharge and sense enable edges of the periphery run, times from CLK rise
* (5 ns and 15 ns), ramps of the measured 10-90 % slew; VREF at the midpoint of the replica levels
Vdd vdd 0 {vdd}
Vref vref 0 {vref_level}
.param ramp_rd={slew_rd / 0.8}
.param ramp_sae={slew_sae / 0.8}
Vpchb pchb 0 pwl(0 0 {5n + pchb_off - 50p} 0 {5n + pchb_off + 50p} {vdd}
+ {5n + pchb_on - 50p} {vdd} {5n + pchb_on + 50p} 0
+ {15n + pchb_off - 50p} 0 {15n + pchb_off + 50p} {vdd} {15n + pchb_on - 50p} {vdd} {15n + pchb_on + 50p} 0)
Vrd15 rd15 0 pwl(0 0 {5n + rd_on - ramp_rd / 2} 0 {5n + rd_on + ramp_rd / 2} {vdd}
+ {5n + rd_off - ramp_rd / 2} {vdd} {5n + rd_off + ramp_rd / 2} 0)
Vrdb15 rdb15 0 pwl(0 {vdd} {5n + rdb_on - ramp_rd / 2} {vdd} {5n + rdb_on + ramp_rd / 2} 0
+ {5n + rdb_off - ramp_rd / 2} 0 {5n + rdb_off + ramp_rd / 2} {vdd})
Vrd14 rd14 0 pwl(0 0 {15n + rd_on - ramp_rd / 2} 0 {15n + rd_on + ramp_rd / 2} {vdd}
+ {15n + rd_off - ramp_rd / 2} {vdd} {15n + rd_off + ramp_rd / 2} 0)
Vrdb14 rdb14 0 pwl(0 {vdd} {15n + rdb_on - ramp_rd / 2} {vdd} {15n + rdb_on + ramp_rd / 2} 0
+ {15n + rdb_off - ramp_rd / 2} 0 {15n + rdb_off + ramp_rd / 2} {vdd})
Vsae sae 0 pwl(0 0 {5n + sae_on - ramp_sae / 2} 0 {5n + sae_on + ramp_sae / 2} {vdd}
+ {5n + sae_off - ramp_sae / 2} {vdd} {5n + sae_off + ramp_sae / 2} 0
+ {15n + sae_on - ramp_sae / 2} 0 {15n + sae_on + ramp_sae / 2} {vdd}
+ {15n + sae_off - ramp_sae / 2} {vdd} {15n + sae_off + ramp_sae / 2} 0)

* stimulus: row 15 holds 1 and is read at 5 ns, row 14 holds 0 and is read at 15 ns
.tran 5p 20n 0 20p

* measurement: the RBL at SAE's 50 %, SAE to the SR latch output QI, QI to Q, at 50 % of VDD
.save v(vdd) v(sae) v(xcol.rbl) v(xcol.xsa_qi) v(q)
.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran v_rbl1 find v(xcol.rbl) when v(sae)=half rise=1
meas tran v_rbl0 find v(xcol.rbl) when v(sae)=half rise=2
meas tran t_sae1 when v(sae)=half rise=1
meas tran t_sae0 when v(sae)=half rise=2
meas tran t_qi1 when v(xcol.xsa_qi)=half rise=1
meas tran t_qi0 when v(xcol.xsa_qi)=half fall=1
meas tran t_q1 when v(q)=half rise=1
meas tran t_q0 when v(q)=half fall=1
meas tran vdd_level find v(vdd) at=1n
let dv_col1_v = vdd_level - v_rbl1
let dv_col0_v = vdd_level - v_rbl0
let t_sense_1_ns = (t_qi1 - t_sae1) * 1e9
let t_sense_0_ns = (t_qi0 - t_sae0) * 1e9
let t_qbuf_1_ns = (t_q1 - t_qi1) * 1e9
let t_qbuf_0_ns = (t_q0 - t_qi0) * 1e9
echo "dv_col1_v = $&dv_col1_v"
echo "dv_col0_v = $&dv_col0_v"
echo "t_sense_1_ns = $&t_sense_1_ns"
echo "t_sense_0_ns = $&t_sense_0_ns"
echo "t_qbuf_1_ns = $&t_qbuf_1_ns"
echo "t_qbuf_0_ns = $&t_qbuf_0_ns"
quit
.endc
.end
