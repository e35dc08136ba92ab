colbench -- one read column writes and reads a 1 and a 0 in its far and near rows
* reference level: a first guess, trimmed by the first run below
.param vref_level = {0.9 * vdd}

* column
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh high 0 {vdd}
XCOL wr0 low low low low low low low low low low low low low low wr15
+ rd0 low low low low low low low low low low low low low low rd15
+ rdb0 high high high high high high high high high high high high high high rdb15
+ wbl wblb pchb sae vref q vdd vss rcol
Vlow low 0 0

* row drivers as rowdec's, each line loaded with the other 15 columns
XWR0P wr0 wr0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; rowdec's row driver
XWR0N wr0 wr0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rowdec's row driver
XWR15P wr15 wr15_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; rowdec's row driver
XWR15N wr15 wr15_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rowdec's row driver
XRD0P rd0 rd0_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; rowdec's RD driver
XRD0N rd0 rd0_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rowdec's RD driver
XRD15P rd15 rd15_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; rowdec's RD driver
XRD15N rd15 rd15_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rowdec's RD driver
XRDB0P rdb0 rd0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; RDB follows RD through one inverter
XRDB0N rdb0 rd0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; RDB follows RD through one inverter
XRDB15P rdb15 rd15 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; RDB follows RD through one inverter
XRDB15N rdb15 rd15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; RDB follows RD through one inverter
XCWR0 wr0 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 15 columns at ~4 fF each
XCWR15 wr15 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 15 columns at ~4 fF each
XCRD0 rd0 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 15 columns at ~4 fF each
XCRD15 rd15 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 15 columns at ~4 fF each
XCRDB0 rdb0 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 15 columns at ~4 fF each
XCRDB15 rdb15 vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 ; 15 columns at ~4 fF each

* write drivers as wdrv's output stage
XWBLP wbl wbl_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wdrv's WBL pfet
XWBLN wbl wbl_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wdrv's WBL nfet
XWBLBP wblb wblb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wdrv's WBLB pfet
XWBLBN wblb wblb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wdrv's WBLB nfet

* precharge and sense enable: one column's share of ctrl's drivers
XPCP pchb pchb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XPCN pchb pchb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XSEP sae sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; into the 1 um tail gate
XSEN sae sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter

* reference: one column's share of the ladder tap and its decoupling, tau ~1.75 ns as the ladder's;
* its level is trimmed to the midpoint of the column's own 1 and 0 levels at SAE, as cal does
Vref vref_tap 0 {vref_level}
XRREF vref_tap vref vss sky130_fd_pr__res_high_po_0p35 l=40 ; ~43 kohm, 16 x the tap's ~2.7 kohm
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 ; ~40 fF, C(VREF) / 16

* Q load: pin and one inverter
XCQ q vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 ; ~20 fF pin load
XQP qo q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next stage
XQN qo q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; next stage

* stimulus: row 15 <- 1, row 0 <- 0, read both, then row 15 <- 0 and row 0 <- 1, each read in
* the next cycle, when the read stack's middle node still holds the charge of the flip
* driver inputs, active low, cycles of 10 ns from 10 ns, 100 ps edges
Vpc pchb_n 0 pulse({vdd} 0 10.2n 0.1n 0.1n 4.7n 10n)
Vse sae_n 0 pwl(0 {vdd} 31.6n {vdd} 31.7n 0 35n 0 35.1n {vdd} 41.6n {vdd} 41.7n 0 45n 0 45.1n {vdd}
+ 61.6n {vdd} 61.7n 0 65n 0 65.1n {vdd} 81.6n {vdd} 81.7n 0 85n 0 85.1n {vdd})
Vwr15 wr15_n 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 13n 0 13.1n {vdd} 50.5n {vdd} 50.6n 0 53n 0 53.1n {vdd})
Vwr0 wr0_n 0 pwl(0 {vdd} 20.5n {vdd} 20.6n 0 23n 0 23.1n {vdd} 70.5n {vdd} 70.6n 0 73n 0 73.1n {vdd})
Vrd15 rd15_n 0 pwl(0 {vdd} 30.6n {vdd} 30.7n 0 33n 0 33.1n {vdd} 60.6n {vdd} 60.7n 0 63n 0 63.1n {vdd})
Vrd0 rd0_n 0 pwl(0 {vdd} 40.6n {vdd} 40.7n 0 43n 0 43.1n {vdd} 80.6n {vdd} 80.7n 0 83n 0 83.1n {vdd})
Vwbl wbl_n 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0 13.3n 0 13.4n {vdd} 70.2n {vdd} 70.3n 0 73.3n 0 73.4n {vdd})
Vwblb wblb_n 0 pwl(0 {vdd} 20.2n {vdd} 20.3n 0 23.3n 0 23.4n {vdd} 50.2n {vdd} 50.3n 0 53.3n 0 53.4n {vdd})

* trim: a first run finds RBL at SAE in the two reads of each bit
.control
let vh = @vdd[dc] / 2
tran 10p 90n
meas tran one_far find v(xcol.rbl) when v(sae)=vh rise=1
meas tran zero_near find v(xcol.rbl) when v(sae)=vh rise=2
meas tran zero_far find v(xcol.rbl) when v(sae)=vh rise=3
meas tran one_near find v(xcol.rbl) when v(sae)=vh rise=4
let trimmed = (one_far + one_near + zero_near + zero_far) / 4
alterparam vref_level = $&trimmed
reset

* measurement: Q 0.5 ns before CLK falls against the bit written, RBL and VREF at SAE
tran 10p 90n
meas tran settled find v(vref) at=30n
meas tran q1 find v(q) at=34.5n
meas tran q2 find v(q) at=44.5n
meas tran q3 find v(q) at=64.5n
meas tran q4 find v(q) at=84.5n
let errors = (q1 lt vh) + (q2 gt vh) + (q3 gt vh) + (q4 lt vh)
meas tran r1 find v(xcol.rbl) when v(sae)=vh rise=1
meas tran r2 find v(xcol.rbl) when v(sae)=vh rise=2
meas tran r3 find v(xcol.rbl) when v(sae)=vh rise=3
meas tran r4 find v(xcol.rbl) when v(sae)=vh rise=4
meas tran f1 find v(vref) when v(sae)=vh rise=1
meas tran f2 find v(vref) when v(sae)=vh rise=2
meas tran f3 find v(vref) when v(sae)=vh rise=3
meas tran f4 find v(vref) when v(sae)=vh rise=4
meas tran d2 trig v(sae) val=vh rise=2 targ v(q) val=vh fall=1 td=40n
meas tran d4 trig v(sae) val=vh rise=4 targ v(q) val=vh rise=1 td=80n
let margin_one_mv = 1000 * (f1 - r1)
if f4 - r4 lt f1 - r1
  let margin_one_mv = 1000 * (f4 - r4)
end
let margin_zero_mv = 1000 * (r2 - f2)
if r3 - f3 lt r2 - f2
  let margin_zero_mv = 1000 * (r3 - f3)
end
let sense_ns = 1e9 * d2
if d4 gt d2
  let sense_ns = 1e9 * d4
end
let vref_fraction = settled / @vdd[dc]
print errors
print vref_fraction
print margin_one_mv
print margin_zero_mv
print sense_ns
quit
.endc
.end
