* replica sense amplifier: the earlier column sa (local enable buffer, kick compensation) with its input stage doubled,
* for the replica rbl of two columns
.subckt sarep INP INN SAE Q VDD VSS
* local enable buffer
XE1P SAEB SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one small gate on the sae wire
XE1N SAEB SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; fast fall of saeb, so saed rises early
XE2P SAED SAEB VDD  VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.25 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; saed follows sae into 3.4 um2 of compensation gate; l = 0.25 for standby leakage
XE2N SAED SAEB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-down of the buffer, done within reset
* kick compensation: channels that vanish as the pair's form
XK1  SAED INP  SAED VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 1.6x XK2: with repcol's kick replicas, balances the trip bias of a cal read between codes 3 and 12
XK2  SAED INN  SAED VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; compensation on the vref side, as in sa doubled
* strongarm core
XM0  T    SAE  VSS  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; current-limited tail: slow common-source fall, long integration
XM1  DP   INP  T    VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; input pair: 5 um2 a device for sigma(vos)
XM2  DN   INN  T    VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; twin of XM1
XM3  OP   ON   DP   VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; latch nfet: 1.75 um2, its offset divided by the pair's gain
XM4  ON   OP   DN   VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; twin of XM3
XM5  OP   ON   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; latch pfet: acts after the decision, little offset
XM6  ON   OP   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; twin of XM5
XS1  OP   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reset of op within the low phase
XS2  ON   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twin of XS1
XS3  DP   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; reset of dp: no memory of the last decision
XS4  DN   SAE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twin of XS3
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
.ends sarep
