sram256 standby leakage: the array and the whole macro
* circuit
.include $ROOT/circuits/repcol.spice
.include $ROOT/circuits/ctrl.spice
.include $ROOT/circuits/sram256.spice

* two read columns, all 1s and all 0s, written together in the first 4 ns, then standby
Vwr wr 0 pwl(0 0 0.5n {vdd} 3n {vdd} 3.2n 0)
Vwbl1 wbl1 0 pwl(0 {vdd} 3.5n {vdd} 3.7n 0)
Vwblb1 wblb1 0 0
Vwbl0 wbl0 0 0
Vwblb0 wblb0 0 pwl(0 {vdd} 3.5n {vdd} 3.7n 0)
Vlow low 0 0
Vhigh high 0 {vdd}
Vdd1 vdd1 0 {vdd}
X1 wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ wbl1 wblb1 low low high q1 vdd1 0 rcol
Vdd0 vdd0 0 {vdd}
X0 wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ wbl0 wblb0 low low high q0 vdd0 0 rcol

* the whole macro with EN low; the cal side holds READY, RDR and TRIM low
Vddm vddm 0 {vdd}
XM vddm 0 low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ qm0 qm1 qm2 qm3 qm4 qm5 qm6 qm7 qm8 qm9 qm10 qm11 qm12 qm13 qm14 qm15
+ readym sarepm low low low low low low low sram256

* measurement: windows 16-18 us and 18-20 us of a 20 us transient; window_change_pct is the largest
* change between them
* The current is read late because after a write of 0 the read nfet's channel charge leaves the read
* stack's middle node below ground for microseconds.
.tran 10n 20u
.control
run
meas tran i1a avg i(vdd1) from=16u to=18u
meas tran i1b avg i(vdd1) from=18u to=20u
meas tran i0a avg i(vdd0) from=16u to=18u
meas tran i0b avg i(vdd0) from=18u to=20u
meas tran ima avg i(vddm) from=16u to=18u
meas tran imb avg i(vddm) from=18u to=20u
let column1_na = abs(i1b)*1e9
let column0_na = abs(i0b)*1e9
let array_ua = 16e-3*column1_na
if column0_na gt column1_na
  let array_ua = 16e-3*column0_na
end
let cell_na = array_ua*1e3/256
let macro_ua = abs(imb)*1e6
let change1 = 100*abs(i1b - i1a)/abs(i1b)
let change0 = 100*abs(i0b - i0a)/abs(i0b)
let changem = 100*abs(imb - ima)/abs(imb)
let window_change_pct = change1
if change0 gt window_change_pct
  let window_change_pct = change0
end
if changem gt window_change_pct
  let window_change_pct = changem
end
print array_ua cell_na macro_ua column1_na column0_na window_change_pct
quit
.endc
.end
