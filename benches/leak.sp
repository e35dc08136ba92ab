sram256 standby leakage: the array and the whole macro
* Standby state of the architecture (Ports, EN): EN low, CLK stopped low, WBL and WBLB low, every RBL
* precharged (PCHB low), RD low and RDB high, WR low, SAE low, VREF parked at VDD.
* array_ua: 16 read columns (256 cells, 16 precharge pfets, 16 SAs) on their own supply; two copies,
*   one holding all 1s and one all 0s (written through WR at the start), the worse is printed, and the
*   per-cell share (cell_na, the array figure over 256, SAs included, so an upper bound).
* macro_ua: the whole macro with EN low, periphery included; the cal side (RTL, not simulated here)
*   holds READY, RDR low and TRIM at 0 through bench levels. Its cells hold their power-up states.
* The current is the average over 40-50 ns of a transient, never an operating point (tools notes).
* Control levels here are static bench sources: only their level, not their edges, matters here.
.include $ROOT/circuits/rcol.spice
.include $ROOT/circuits/repcol.spice
.include $ROOT/circuits/ctrl.spice
.include $ROOT/circuits/sram256.spice

.subckt arr16 WR RD RDB WBL WBLB PCHB SAE VREF VDD VSS
XCOL0 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q0 VDD VSS rcol
XCOL1 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q1 VDD VSS rcol
XCOL2 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q2 VDD VSS rcol
XCOL3 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q3 VDD VSS rcol
XCOL4 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q4 VDD VSS rcol
XCOL5 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q5 VDD VSS rcol
XCOL6 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q6 VDD VSS rcol
XCOL7 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q7 VDD VSS rcol
XCOL8 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q8 VDD VSS rcol
XCOL9 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q9 VDD VSS rcol
XCOL10 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q10 VDD VSS rcol
XCOL11 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q11 VDD VSS rcol
XCOL12 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q12 VDD VSS rcol
XCOL13 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q13 VDD VSS rcol
XCOL14 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q14 VDD VSS rcol
XCOL15 WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR WR RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RD RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB RDB  WBL WBLB PCHB SAE VREF Q15 VDD VSS rcol
.ends arr16

* array holding 1s (write 1 while WR is high for the first 3 ns, then standby)
Vdd1 vdd1 0 {vdd}
Vwr wr 0 pwl(0 0 0.5n {vdd} 3n {vdd} 3.2n 0)
Vwbl1 wbl1 0 pwl(0 {vdd} 3.5n {vdd} 3.7n 0)
Vwblb1 wblb1 0 0
Vwbl0 wbl0 0 0
Vwblb0 wblb0 0 pwl(0 {vdd} 3.5n {vdd} 3.7n 0)
Vlow low 0 0
Vhigh high 0 {vdd}
X1 wr low high wbl1 wblb1 low low high vdd1 0 arr16
* array holding 0s
Vdd0 vdd0 0 {vdd}
X0 wr low high wbl0 wblb0 low low high vdd0 0 arr16

* the whole macro in standby
Vddm vddm 0 {vdd}
XM vddm 0 low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ qm0 qm1 qm2 qm3 qm4 qm5 qm6 qm7 qm8 qm9 qm10 qm11 qm12 qm13 qm14 qm15
+ readym sarepm low low low low low low low sram256

.tran 0.1n 50n
.control
run
meas tran i1 avg i(vdd1) from=40n to=50n
meas tran i0 avg i(vdd0) from=40n to=50n
meas tran im avg i(vddm) from=40n to=50n
let a1 = abs(i1)*1e6
let a0 = abs(i0)*1e6
let array_ua = a1
if a0 > a1
  let array_ua = a0
end
let cell_na = array_ua*1e3/256
let macro_ua = abs(im)*1e6
print array_ua cell_na macro_ua a1 a0
quit
.endc
.end
