* column sense amplifier: strongarm, buffered sr latch
* No kick compensation and no local enable buffer: switched, they drew 0.09 pJ a decision at tt, 1.5 pJ
* of the macro's read (Design failures met, "Read energy: 10.42 pJ at tt with the write drivers' earlier
* latch"). In the macro the RBL and VREF's share (about 51 fF a column) take about the same kick.
.subckt sa INP INN SAE Q VDD VSS
* input loads: the former compensation devices with their channels tied to VSS, so each input keeps the
* load on which the replicas (repcol, ctrl) are centred
XK1  VSS  INP  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; 0.65 um2 of inverted gate on the RBL, as the replicas assume
XK2  VSS  INN  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twin of XK1 on VREF
* strongarm core
XM0  T    SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; current-limited tail: slow common-source fall, long integration
XM1  DP   INP  T    VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; input pair: 2.5 um2 a device, half of sigma(vos)
XM2  DN   INN  T    VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; twin of XM1
XM3  OP   ON   DP   VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; latch nfet: 0.875 um2, the other half of sigma(vos) at a gain of 0.46
XM4  ON   OP   DN   VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; twin of XM3
XM5  OP   ON   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; latch pfet: acts after the decision, little offset
XM6  ON   OP   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; twin of XM5
XS1  OP   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset of op within the low phase
XS2  ON   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; twin of XS1
XS3  DP   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset of dp: no memory of the last decision
XS4  DN   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; twin of XS3
* output inverters: equal loads on op and on whatever q holds
XI1P SS   ON   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up: trips only on a clear decision
XI1N SS   ON   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; low threshold, as XI1P
XI2P RR   OP   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; twin of XI1P
XI2N RR   OP   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twin of XI1N
* nor sr latch: ss sets qi, rr resets it, both low holds
XL1P QI   RR   L1   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-up: 2x for the stack, l = 0.2 for leakage
XL2P L1   QB   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pull-up, as XL1P
XL1N QI   RR   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pull-down
XL2N QI   QB   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum pull-down
XL3P QB   SS   L2   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XL1P
XL4P L2   QI   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XL2P
XL3N QB   SS   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XL1N
XL4N QB   QI   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XL2N
* q buffer into about 20 fF
XB1P QN   QI   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; first stage: loads qi lightly
XB1N QN   QI   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; first stage
XB2P Q    QN   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; output stage: x2 into the q pin
XB2N Q    QN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output stage: x2
.ends sa
