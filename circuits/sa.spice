* sa -- StrongARM latch sense amplifier with NAND SR output latch and Q buffer, one per column.
* Ports: INP INN SAE Q VDD VSS
* INP = the column's RBL (1.3 .. 1.98 V), INN = the shared VREF (~0.8-0.9 VDD): both near VDD,
*   so the input pair is NMOS. SAE low: reset (OP, ON, DP, DN pulled to VDD), the SR latch holds Q.
*   SAE high: evaluate; the side whose input is higher pulls its output low first.
*   Q = 1 when INP < INN (ON falls, sets the latch).
* Budget: decision + SR latch + Q into ~20 fF plus an inverter within 0.9 ns at the slowest corner;
*   the architecture's sigma(Vos) <= 5 mV is given up for kickback: the pair is 1 um^2 a device
*   (kit: sigma(dVgs) 8.2 mV at W = L = 1 um), a quarter of the first cut's 4 um^2, whose kick at SAE
*   moved VREF by 0.4 V and flipped the replica's decisions (failures). The row's bar is 40 mV worst.
* Leakage: the pfets that see a full Vds in standby (SR latch, buffer) are at L = 0.2 um (0.24 nA
*   against 3.7 nA a 0.42 um at L = 0.15, ff, 1.98 V, 85 C); the StrongARM's own pfets have
*   Vds = 0 while reset, so they keep L = 0.15 for speed.
.subckt sa INP INN SAE Q VDD VSS
* StrongARM core
XM0  T   SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail: current-limited (not a hard switch) so T falls less at SAE rise: pre-decision kickback 275 -> 180 mV on a floating 40 fF input (fs, a block bench that was not kept, first-cut pair), decision still < 0.75 ns at fs
XM1  DP  INP T   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair: 1 um^2, small gate charge for a small kick at SAE (header); L = 0.5 for matching over L = 0.15
XM2  DN  INN T   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input pair, twin of XM1
XM3  OP  ON  DP  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch nfet: short L for regeneration speed
XM4  ON  OP  DN  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch nfet, twin of XM3
XM5  OP  ON  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch pfet: restores the winning side to VDD
XM6  ON  OP  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch pfet, twin of XM5
XS1  OP  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset OP: minimum, ~10 fF to VDD in the 5 ns low phase
XS2  ON  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset ON, twin of XS1
XS3  DP  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset DP: no memory of the last decision on the integration node
XS4  DN  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset DN, twin of XS3
* NAND SR latch: ON low sets QI, OP low resets it; both high (reset) holds
XL1P QI  ON  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up: minimum width, L=0.2 for standby leakage
XL2P QI  QB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up (feedback), as XL1P
XL1N QI  ON  L1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND series nfet: 2x for the two-high stack
XL2N L1  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND series nfet, as XL1N
XL3P QB  OP  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up, mirror of XL1P (equal load on OP and ON)
XL4P QB  QI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up (feedback), mirror of XL2P
XL3N QB  OP  L2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND series nfet, mirror of XL1N
XL4N L2  QI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND series nfet, mirror of XL2N
* Q buffer: two inverters, x1 then x3, into ~20 fF pin load plus an inverter
XB1P QN  QI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; first buffer stage: small, loads QI lightly
XB1N QN  QI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; first buffer stage nfet
XB2P Q   QN  VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=6.1 ps=6.1 ; output pfet: x3, ~25 fF in ~0.1 ns
XB2N Q   QN  VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; output nfet: x3
.ends sa
