* bitcell9t -- read-decoupled 9T SRAM cell (one bit of the 16 x 16 array).
* Ports: WBL WBLB RBL WR RD RDB VDD VSS
* Write: 6T latch (Q, QB) written through WBL/WBLB by the access pair on WR.
* Read: NMOS MR gated by Q, in series with a transmission gate (RD / RDB) to RBL:
*   Q = 1 discharges the precharged RBL, Q = 0 leaves it at VDD. The latch never sees RBL,
*   so the read margin equals the hold margin.
* Every PMOS at L >= 0.25 um: pfet_01v8 off-current at ff, 1.98 V, 85 C is 50 pA at L = 0.25
*   against 3.7 nA at L = 0.15 (architecture, Budgets: leakage).
* Margins in the CI run of this schematic (30 mismatch samples at each of the 5 corners): hold and
*   read SNM >= 485 mV at 1.62 V (sf; benches/snm.sp); write margin >= 521 mV at 1.98 V (fs;
*   benches/wm.sp). Standby leakage: benches/leak.sp (the first cut's read port gave 0.17 nA with
*   Q = 1 and 0.11 nA with Q = 0 a cell at ff, 1.98 V, 85 C in a one-cell run that was not kept).
* Read-port sizes are shared with the replica cells in repcol and ctrl: change them together.
.subckt bitcell9t WBL WBLB RBL WR RD RDB VDD VSS
* latch
XPU1 Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up (L=0.25 for leakage), loses to AX in a write
XPU2 QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, twin of XPU1
XPD1 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; pull-down: holds the 0 node against AX leakage; only hold SNM rests on it
XPD2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; pull-down, twin of XPD1
XAX1 WBL  WR Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; access: 0.42/0.15 drives ~2x the 0.42/0.25 pull-up, so the write wins
XAX2 WBLB WR QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; access, twin of XAX1
* read port (decoupled)
XMR  X   Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; read driver: L = 4 sets ~14 uA at tt, RBL slew ~0.5 V/ns, so the ~0.3 ns SAE chain is worth ~0.15 V of the window (0.84/0.15 sank 260 uA: failures)
XTN  RBL RD  X   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; TG nfet: carries the discharge, sized as XMR
XTP  RBL RDB X   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG pfet: L=0.25 for standby leakage from the held-high RBL; minimum width
.ends bitcell9t
