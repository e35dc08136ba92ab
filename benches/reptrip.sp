sram256 replica-path trip bench: clocked trip of the replica SA against a static replica RBL level
* circuit
.include $ROOT/circuits/repcol.spice
.include $ROOT/circuits/ctrl.spice

.subckt bdrv IN OUT VDD VSS
XN1 M IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bench driver stage 1, minimum
XP1 M IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for equal edges
XN2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2, about a buf_2 output
XP2 OUT M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 ; 2x for equal edges
.ends bdrv

* a column as the cal read sees it: RBL precharged and left at VDD, its sa firing on SAE
.subckt colsense PCHB SAE VREF VDD VSS
XPC RBL PCHB VDD precharge
XSA RBL VREF SAE Q VDD VSS sa
Crbl RBL VSS 20f ; 16 cells' read-port junctions and the RBL wire (~22 fF with the precharge)
Cq Q VSS 12f ; Q pin wire and the next stage
.ends colsense

XCTRL clk vdd 0 vdd 0 clki enl pchb wpulse rpulse sae sae_rep vdd 0 ctrl
XREF trim3 trim2 trim1 trim0 enl 0 clki sae vref vdd 0 refladder
XREP 0 0 vdd vdd vdd sae_rep vref sa_rep rbl vdd 0 repcol
XLEV rbl pchb vx precharge
XC0 pchb sae vref vdd 0 colsense
XC1 pchb sae vref vdd 0 colsense
XC2 pchb sae vref vdd 0 colsense
XC3 pchb sae vref vdd 0 colsense
XC4 pchb sae vref vdd 0 colsense
XC5 pchb sae vref vdd 0 colsense
XC6 pchb sae vref vdd 0 colsense
XC7 pchb sae vref vdd 0 colsense
XC8 pchb sae vref vdd 0 colsense
XC9 pchb sae vref vdd 0 colsense
XC10 pchb sae vref vdd 0 colsense
XC11 pchb sae vref vdd 0 colsense
XC12 pchb sae vref vdd 0 colsense
XC13 pchb sae vref vdd 0 colsense
XC14 pchb sae vref vdd 0 colsense
XC15 pchb sae vref vdd 0 colsense

* drivers and loads
Vdd vdd 0 {vdd}
Vclk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
XDCLK s_clk clk vdd 0 bdrv
XB3 s_t3 trim3 vdd 0 dbuf
XB2 s_t2 trim2 vdd 0 dbuf
XB1 s_t1 trim1 vdd 0 dbuf
XB0 s_t0 trim0 vdd 0 dbuf
Crp rpulse 0 45f ; the row decoder's RPULSE load: 18 row NAND3 inputs and the wire
Cwp wpulse 0 45f ; the row decoder's WPULSE load
Cck clki 0 60f ; 16 wdrv and the row decoder's latches on CLKI
Cen enl 0 30f ; 16 wdrv on ENL
Csae sae 0 103.4f ; SAE's wire in 16 extracted columns (6.46 fF each), as in the macro: SAE_REP carries its match
Cw_vref vref 0 71.5f ; VREF's wire in 16 extracted columns: 4.47 fF each to the rails and the column's nets
Cc_vref vref sae 5.95f ; and 0.372 fF each to SAE, which lifts VREF as SAE rises, as in the macro

* stimulus: code 3 for cycles 0-36, code 12 for cycles 37-73, moved on a CLK fall as cal does; in
* each block two cycles at 0.5 LSB above the tap, then the level falls 0.1 LSB a cycle to 1.1 LSB
* below it and rises again, so a trip that hangs on the last decision shows. The sweep is centred
* 0.3 LSB under the tap: at the sense the replica RBL sits about 0.3 LSB higher against VREF than it
* is set against the tap (ss, code 3), and with the column SA without compensation the trip at ss,
* code 3 lay at the sweep's lowest level of +-0.8 LSB about the tap
.param lsb={0.0135*vdd}
.param tapa={vdd*(1-(15.5-3)*0.0135)}
.param tapb={vdd*(1-(15.5-12)*0.0135)}
Vt3 s_t3 0 pwl(0 0 369.95n 0 370.05n {vdd})
Vt2 s_t2 0 pwl(0 0 369.95n 0 370.05n {vdd})
Vt1 s_t1 0 pwl(0 {vdd} 369.95n {vdd} 370.05n 0)
Vt0 s_t0 0 pwl(0 {vdd} 369.95n {vdd} 370.05n 0)
.func stair(k) {k < 17 ? 0.5 - 0.1*k : -1.1 + 0.1*(k - 17)}
Bx vx 0 v = time < 370n ? tapa + lsb*stair(max(0, floor((time - 10n)/10n) - 1)) : tapb + lsb*stair(max(0, floor((time - 370n)/10n) - 1))
* KLU and bypass, as the macro bench: a third less time (the CI's tail; Design failures met, "CI: the
* post-stop CI of commit 96df21f ran past its time limit"), which moved this
* row's figure on the earlier SA at tt by 0.06 LSB (replica trip) and 0.03 LSB (handover)
.option klu bypass=1
.tran 10p 736n 0 50p

* measurement: benches/reptrip.py on the waveforms in reptrip.dat
.save v(vdd) v(clk) v(sae_rep) v(sa_rep) v(rbl) v(vref) v(trim3) v(trim2) v(trim1) v(trim0)
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata reptrip.dat v(vdd) v(clk) v(sae_rep) v(sa_rep) v(rbl) v(vref) v(trim3) v(trim2) v(trim1) v(trim0)
quit
.endc
.end
