sram256 model bench, leakage run: a cell, a column's precharge and sense amplifier, and the periphery
* circuit
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/repcol.spice
.include @ROOT@/circuits/ctrl.spice

.subckt bdrv IN OUT VDD VSS
XN1 M IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bench driver stage 1, minimum
XP1 M IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for equal edges
XN2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2, about a buf_2 output
XP2 OUT M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 ; 2x for equal edges
.ends bdrv

Vdd vdd 0 {vdd}

* cells in standby, holding 1 and 0: WR and RD low, WBLs low, RBL held at VDD by the precharge
Vc1 vc1 0 {vdd}
Vr1 rbl1 0 {vdd}
XC1 0 0 rbl1 0 0 vdd vc1 0 bitcell9t
Vc0 vc0 0 {vdd}
Vr0 rbl0 0 {vdd}
XC0 0 0 rbl0 0 0 vdd vc0 0 bitcell9t
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc0.q)=0 v(xc0.qb)={vdd}

* a column's precharge and sense amplifier in standby: PCHB and SAE low, VREF parked at VDD
Vp vp 0 {vdd}
XPC rblp 0 vp precharge
XSA rblp vp 0 qp vp 0 sa
.ic v(xsa.qi)=0 v(xsa.qb)={vdd}

* the periphery: clock, decoder, ladder, replica column, write drivers and cal buffers; CLK low,
* EN low until 20 us, then high
Vm vm 0 {vdd}
Vs_en s_en 0 pwl(0 0 20u 0 20.0001u {vdd})
XDEN s_en en vdd 0 bdrv
XCTRL 0 en rden rdcal wen clki enl pchb wpulse rpulse sae sae_rep vm 0 ctrl
XROW 0 0 0 0 0 0 clki ready rdr1 rdr0 wpulse rpulse
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rdb0 rdb1 rdb2 rdb3 rdb4 rdb5 rdb6 rdb7 rdb8 rdb9 rdb10 rdb11 rdb12 rdb13 rdb14 rdb15
+ rr1 rr0 rrb1 rrb0 rden rdcal wen vm 0 rowdec
XREF trim3 trim2 trim1 trim0 enl ready clki sae vref vm 0 refladder
XREP rr1 rr0 rrb1 rrb0 pchb sae_rep vref sa_rep rbl_rep vm 0 repcol
XB_RDR1 0 rdr1 vm 0 dbuf
XB_RDR0 0 rdr0 vm 0 dbuf
XB_READY 0 ready vm 0 dbuf
XB_TRIM3 0 trim3 vm 0 dbuf
XB_TRIM2 0 trim2 vm 0 dbuf
XB_TRIM1 0 trim1 vm 0 dbuf
XB_TRIM0 0 trim0 vm 0 dbuf
* the sense amplifiers' SR latches set, so that none starts metastable
.ic v(xrep.xsa.qi)=0 v(xrep.xsa.qb)={vdd} v(xrep.xkr0.qi)=0 v(xrep.xkr0.qb)={vdd}
.ic v(xrep.xkr1.qi)=0 v(xrep.xkr1.qb)={vdd} v(xrep.xkr2.qi)=0 v(xrep.xkr2.qb)={vdd}
.ic v(xctrl.xrsa.qi)=0 v(xctrl.xrsa.qb)={vdd}
XWD0 0 clki wen wbl0 wblb0 vm 0 wdrv
XWD1 0 clki wen wbl1 wblb1 vm 0 wdrv
XWD2 0 clki wen wbl2 wblb2 vm 0 wdrv
XWD3 0 clki wen wbl3 wblb3 vm 0 wdrv
XWD4 0 clki wen wbl4 wblb4 vm 0 wdrv
XWD5 0 clki wen wbl5 wblb5 vm 0 wdrv
XWD6 0 clki wen wbl6 wblb6 vm 0 wdrv
XWD7 0 clki wen wbl7 wblb7 vm 0 wdrv
XWD8 0 clki wen wbl8 wblb8 vm 0 wdrv
XWD9 0 clki wen wbl9 wblb9 vm 0 wdrv
XWD10 0 clki wen wbl10 wblb10 vm 0 wdrv
XWD11 0 clki wen wbl11 wblb11 vm 0 wdrv
XWD12 0 clki wen wbl12 wblb12 vm 0 wdrv
XWD13 0 clki wen wbl13 wblb13 vm 0 wdrv
XWD14 0 clki wen wbl14 wblb14 vm 0 wdrv
XWD15 0 clki wen wbl15 wblb15 vm 0 wdrv

* stimulus: 20 us of standby, then 2 us active with CLK stopped low
.tran 100n 22u

* measurement: standby in the windows 16-18 us and 18-20 us, as the leak bench, since a read stack's
* middle node settles in microseconds; active in 21-22 us; window_change_pct compares the two windows
.control
set num_threads=1
run
meas tran c1a avg i(vc1) from=16u to=18u
meas tran c1b avg i(vc1) from=18u to=20u
meas tran r1a avg i(vr1) from=16u to=18u
meas tran r1b avg i(vr1) from=18u to=20u
meas tran c0a avg i(vc0) from=16u to=18u
meas tran c0b avg i(vc0) from=18u to=20u
meas tran r0a avg i(vr0) from=16u to=18u
meas tran r0b avg i(vr0) from=18u to=20u
meas tran pa avg i(vp) from=16u to=18u
meas tran pb avg i(vp) from=18u to=20u
meas tran ma avg i(vm) from=16u to=18u
meas tran mb avg i(vm) from=18u to=20u
meas tran mact avg i(vm) from=21u to=22u
let cell1a = abs(c1a + r1a)
let cell1b = abs(c1b + r1b)
let cell0a = abs(c0a + r0a)
let cell0b = abs(c0b + r0b)
let leak_cell_na = (cell1b + cell0b) / 2 * 1e9
let leak_column_na = abs(pb) * 1e9
let leak_periphery_standby_ua = abs(mb) * 1e6
let leak_periphery_active_ua = abs(mact) * 1e6
let change_cell = 100 * abs(cell1b + cell0b - cell1a - cell0a) / (cell1b + cell0b)
let change_column = 100 * abs(pb - pa) / abs(pb)
let change_periphery = 100 * abs(mb - ma) / abs(mb)
echo "leak_cell_na = $&leak_cell_na"
echo "leak_column_na = $&leak_column_na"
echo "leak_periphery_standby_ua = $&leak_periphery_standby_ua"
echo "leak_periphery_active_ua = $&leak_periphery_active_ua"
echo "leak_change_cell_pct = $&change_cell"
echo "leak_change_column_pct = $&change_column"
echo "leak_change_periphery_pct = $&change_periphery"
quit
.endc
.end
