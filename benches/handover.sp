sram256 handover bench: the last SAR trial, the midpoint load with READY, and reads at once; VREF against its tap at each read's SAE
* circuit
.include $ROOT/circuits/repcol.spice
.include $ROOT/circuits/ctrl.spice

.subckt bdrv IN OUT VDD VSS
XN1 M IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bench driver stage 1, minimum
XP1 M IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for equal edges
XN2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2, about a buf_2 output
XP2 OUT M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 ; 2x for equal edges
.ends bdrv

* a column on the read row: one cell of the row, the RBL precharged, its sa firing on SAE
.subckt colread RD RDB PCHB SAE VREF VDD VSS
XCELL VSS VSS RBL VSS RD RDB VDD VSS bitcell9t
XPC RBL PCHB VDD precharge
XSA RBL VREF SAE Q VDD VSS sa
Crbl RBL VSS 20f ; the other 15 cells' read-port junctions and the RBL wire (~22 fF with the precharge)
Cq Q VSS 12f ; Q pin wire and the next stage
.ends colread

* the read row: RD = RPULSE & RDEN through a rowdec row's gate and drivers, with its wires
XRGN0 rdn rpulse rg_s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; row gate as rowdec's, RPULSE and RDEN
XRGN1 rg_s rden 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series nfet 2
XRGP0 rdn rpulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up 1
XRGP1 rdn rden vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up 2
XRDN rd rdn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; RD driver as rowdec's
XRDP rd rdn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pull-up of the same gate
XRBN rbx rdn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; RDB pre-inverter as rowdec's
XRBP rbx rdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XREN rdb rbx 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; RDB driver as rowdec's
XREP rdb rbx vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; pull-up of the same gate
Cw_rd rd 0 24.8f ; RD wire: 16 x 1.55 fF from the extracted column
Cc_rd rd rdb 15f ; RD to RDB coupling: 16 x 0.94 fF
Cw_rdb rdb 0 18.2f ; RDB wire: 16 x 1.14 fF

* the 16 columns, checkerboard on the row: even columns hold 1 (their RBL falls), odd hold 0
XC0 rd rdb pchb sae vref vdd 0 colread
XC1 rd rdb pchb sae vref vdd 0 colread
XC2 rd rdb pchb sae vref vdd 0 colread
XC3 rd rdb pchb sae vref vdd 0 colread
XC4 rd rdb pchb sae vref vdd 0 colread
XC5 rd rdb pchb sae vref vdd 0 colread
XC6 rd rdb pchb sae vref vdd 0 colread
XC7 rd rdb pchb sae vref vdd 0 colread
XC8 rd rdb pchb sae vref vdd 0 colread
XC9 rd rdb pchb sae vref vdd 0 colread
XC10 rd rdb pchb sae vref vdd 0 colread
XC11 rd rdb pchb sae vref vdd 0 colread
XC12 rd rdb pchb sae vref vdd 0 colread
XC13 rd rdb pchb sae vref vdd 0 colread
XC14 rd rdb pchb sae vref vdd 0 colread
XC15 rd rdb pchb sae vref vdd 0 colread
.ic v(xc0.xcell.q)={vdd} v(xc0.xcell.qb)=0 v(xc1.xcell.q)=0 v(xc1.xcell.qb)={vdd}
.ic v(xc2.xcell.q)={vdd} v(xc2.xcell.qb)=0 v(xc3.xcell.q)=0 v(xc3.xcell.qb)={vdd}
.ic v(xc4.xcell.q)={vdd} v(xc4.xcell.qb)=0 v(xc5.xcell.q)=0 v(xc5.xcell.qb)={vdd}
.ic v(xc6.xcell.q)={vdd} v(xc6.xcell.qb)=0 v(xc7.xcell.q)=0 v(xc7.xcell.qb)={vdd}
.ic v(xc8.xcell.q)={vdd} v(xc8.xcell.qb)=0 v(xc9.xcell.q)=0 v(xc9.xcell.qb)={vdd}
.ic v(xc10.xcell.q)={vdd} v(xc10.xcell.qb)=0 v(xc11.xcell.q)=0 v(xc11.xcell.qb)={vdd}
.ic v(xc12.xcell.q)={vdd} v(xc12.xcell.qb)=0 v(xc13.xcell.q)=0 v(xc13.xcell.qb)={vdd}
.ic v(xc14.xcell.q)={vdd} v(xc14.xcell.qb)=0 v(xc15.xcell.q)=0 v(xc15.xcell.qb)={vdd}

* control, reference and replica column (no replica row fires: its RBL stays at VDD, as R0's)
XCTRL clk vdd rden rdcal 0 clki enl pchb wpulse rpulse sae sae_rep vdd 0 ctrl
XREF trim3 trim2 trim1 trim0 enl ready clki sae vref vdd 0 refladder
XREPC 0 0 vdd vdd pchb sae_rep vref sa_rep rbl_rep vdd 0 repcol

* drivers and loads
Vdd vdd 0 {vdd}
Vclk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
XDCLK s_clk clk vdd 0 bdrv
Vt3 s_t3 0 {vdd}
Vt2 s_t2 0 pwl(0 {vdd} 21.62n {vdd} 21.72n 0)
Vt1 s_t1 0 pwl(0 {vdd} 21.62n {vdd} 21.72n 0)
Vt0 s_t0 0 pwl(0 0 11.62n 0 11.72n {vdd} 21.62n {vdd} 21.72n 0)
Vrdy s_rdy 0 pwl(0 0 21.62n 0 21.72n {vdd})
XB3 s_t3 trim3 vdd 0 dbuf
XB2 s_t2 trim2 vdd 0 dbuf
XB1 s_t1 trim1 vdd 0 dbuf
XB0 s_t0 trim0 vdd 0 dbuf
XBR s_rdy ready vdd 0 dbuf
Vrden s_rden 0 pwl(0 0 21.8n 0 21.9n {vdd})
Vrdcal s_rdcal 0 pwl(0 {vdd} 21.8n {vdd} 21.9n 0)
XDRDEN s_rden rden vdd 0 bdrv
XDRDCAL s_rdcal rdcal vdd 0 bdrv
Crp rpulse 0 45f ; the row decoder's RPULSE load: 18 row NAND3 inputs and the wire
Cwp wpulse 0 45f ; the row decoder's WPULSE load
Cck clki 0 60f ; 16 wdrv and the row decoder's latches on CLKI
Cen enl 0 30f ; 16 wdrv on ENL
Csae sae 0 93.4f ; SAE's wire in 16 extracted columns (6.46 fF each) less ctrl's cw_sae
Cw_vref vref 0 71.5f ; VREF's wire in 16 extracted columns: 4.47 fF each to the rails and the column's nets
Cc_vref vref sae 5.95f ; and 0.372 fF each to SAE, as in the macro

* stimulus: cal reads at codes 14 and 15 (TRIM moved 1.62 ns after the CLK falls at 0 and 10 ns,
* the routed cal logic's delay); at the fall at 20 ns the midpoint, code 8, and READY arrive together
* 1.62 ns later; reads at once from the rise at 25 ns. The fast string holds VREF for the read at 25 ns,
* the slow one from the fall at 30 ns for the 8 reads at 35 to 105 ns; the worst is the first or the
* second of them (a run of 16 reads gave the same worst at tt).
* KLU and bypass, as the macro bench: a third less time (the CI's tail; Design failures met, "CI: the
* post-stop CI of commit 96df21f ran past its time limit"), which moved this
* row's figure on the earlier SA at tt by 0.06 LSB (replica trip) and 0.03 LSB (handover)
.option klu bypass=1
.tran 5p 110n 0 20p

* measurement: VREF at each read's SAE against the static tap 8 of the string that holds it, in LSB;
* spread_lsb: VREF's spread at SAE over the 8 slow reads; drift_lsb: its mean move a read over the last four
.control
save v(vdd) v(vref) v(sae) v(xref.t8) v(xref.st8) v(xref.slow)
run
let vlsb = 0.0135 * v(vdd)[0]
meas tran ref_fast find v(xref.t8) at=19.5n
meas tran ref_slow find v(xref.st8) at=24.5n
meas tran v3 find v(vref) when v(sae)={vdd/2} rise=3
meas tran t3 when v(sae)={vdd/2} rise=3
let read_lsb = abs(v3 - ref_fast) / vlsb
let later_lsb = 0
let later_min = 1e3
let later_max = -1e3
foreach k 4 5 6 7 8 9 10 11
  meas tran v$k find v(vref) when v(sae)={vdd/2} rise=$k
  let e = (v$k - ref_slow) / vlsb
  if abs(e) > later_lsb
    let later_lsb = abs(e)
  end
  if e > later_max
    let later_max = e
  end
  if e < later_min
    let later_min = e
  end
end
let spread_lsb = later_max - later_min
let last_lsb = abs(v11 - ref_slow) / vlsb
let drift_lsb = abs(v11 - v7) / vlsb / 4
meas tran slow_end find v(xref.slow) at=109n
let handover_lsb = read_lsb
if later_lsb > handover_lsb
  let handover_lsb = later_lsb
end
let sae_ns = (t3 - 25n) * 1e9
echo "sae_ns = $&sae_ns"
echo "read_lsb = $&read_lsb"
echo "later_lsb = $&later_lsb"
echo "spread_lsb = $&spread_lsb"
echo "last_lsb = $&last_lsb"
echo "drift_lsb = $&drift_lsb"
echo "handover_lsb = $&handover_lsb"
quit
.endc
.end
