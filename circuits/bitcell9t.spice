* bitcell9t: read-decoupled 9T cell; junction areas as drawn in layout/rcol.py
.subckt bitcell9t WBL WBLB RBL WR RD RDB VDD VSS
* latch
XPU1 Q  QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0798 pd=1.42 ps=0.8 ; weak pull-up, loses to AX in a write; L=0.25 for leakage
XPU2 QB Q  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.0798 pd=1.42 ps=0.8 ; twin of XPU1
XPD1 Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0968 as=0.1216 pd=0.97 ps=1.02 ; holds the 0 node against AX leakage
XPD2 QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0968 as=0.1216 pd=0.97 ps=1.02 ; twin of XPD1
XAX1 WBL  WR Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0968 pd=1.42 ps=0.97 ; access: ~2x the pull-up, so the write wins
XAX2 WBLB WR QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0968 pd=1.42 ps=0.97 ; twin of XAX1
* read port, shared with the replica cells of repcol and ctrl
XMR  X   Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.17 ps=1.42 ; long: ~14 uA at tt, RBL ~0.5 V/ns for the sense window
XTN  RBL RD  X   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.17 ; carries the discharge
XTP  RBL RDB X   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; completes the gate; L=0.25 for leakage from the held-high RBL
.ends bitcell9t
