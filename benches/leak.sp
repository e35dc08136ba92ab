sram256 standby leakage: the array and the whole macro
* Standby state of the architecture (Ports, EN): EN low, CLK stopped low, WBL and WBLB low, every RBL
* precharged (PCHB low), RD low and RDB high, WR low, SAE low, VREF parked at VDD.
* array_ua: 16 x the worse of two read columns (16 cells, precharge, SA), one holding all 1s and one
*   all 0s (written through WR at the start); cell_na, the array figure over 256 (SAs included, so
*   an upper bound on a cell's share).
* macro_ua: the whole macro with EN low, periphery included; the cal side (RTL, not simulated here)
*   holds READY, RDR low and TRIM at 0 through bench levels. Its cells hold their power-up states.
* The current is the average over 40-50 ns of a transient, never an operating point (tools notes).
* Control levels here are static bench sources: only their level, not their edges, matters here.
.include $ROOT/circuits/rcol.spice
.include $ROOT/circuits/repcol.spice
.include $ROOT/circuits/ctrl.spice
.include $ROOT/circuits/sram256.spice

* One read column (16 cells, precharge, SA) holding all 1s, and one holding all 0s, each on its own
* supply. At a corner without mismatch the 16 columns of the array are identical, so the array is 16
* times the worse column (SAs included). A column's own 16 WR/RD/RDB lines are tied: the cells are
* written together in the first 3 ns, then the column is held in standby.
Vdd1 vdd1 0 {vdd}
Vwr wr 0 pwl(0 0 0.5n {vdd} 3n {vdd} 3.2n 0)
Vwbl1 wbl1 0 pwl(0 {vdd} 3.5n {vdd} 3.7n 0)
Vwblb1 wblb1 0 0
Vwbl0 wbl0 0 0
Vwblb0 wblb0 0 pwl(0 {vdd} 3.5n {vdd} 3.7n 0)
Vlow low 0 0
Vhigh high 0 {vdd}
X1 wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ wbl1 wblb1 low low high q1 vdd1 0 rcol
Vdd0 vdd0 0 {vdd}
X0 wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ wbl0 wblb0 low low high q0 vdd0 0 rcol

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
let a1 = abs(i1)*16e6
let a0 = abs(i0)*16e6
let array_ua = a1
if a0 gt a1
  let array_ua = a0
end
let cell_na = array_ua*1e3/256
let macro_ua = abs(im)*1e6
print array_ua cell_na macro_ua a1 a0
quit
.endc
.end
