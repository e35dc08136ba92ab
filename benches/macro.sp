sram256 macro bench: power-up, self-trim, checkerboard and inverse on every row at 100 MHz
* stimulus: ideal levels from scripts/macro_stim.py (make gen); data move exactly at the setup and hold edges
*   RSTN released at 22 ns with EN high; cal trims VREF (4 + 4 SAR reads of the replica rows)
*   from cycle 14: the checkerboard written to rows 0..15 and read, then its inverse
*   row 5 written to all 1s and read, then to all 0s and read in the next cycle (reads after a flip)
*   a cycle with WE = RE = 1 and an idle cycle (Q must hold), then a read of that write
*   a write with EN falling 0.3 ns after its rising edge, standby, wake and a read of that word
.include $ROOT/benches/macro_stim.inc
* circuit: every analog block at transistor level, the 9T array typed out by scripts/gen_array.py
.include $ROOT/circuits/repcol.spice
.include $ROOT/circuits/ctrl.spice
.include $ROOT/circuits/sram256.spice

* input driver: two inverters, the second about a sky130 buf_2, on the bench's own supply
.subckt bdrv IN OUT VDD VSS
XN1 M IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bench driver stage 1, minimum
XP1 M IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x for equal edges
XN2 OUT M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stage 2, about a buf_2 output
XP2 OUT M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 ; 2x for equal edges
.ends bdrv

* Q load: an inverter (a flip-flop's D input) and 10 fF of wire
.subckt qload IN VDD VSS
XN IN_B IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; next stage: a flip-flop D input
XP IN_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next stage pfet
Cw IN VSS 10f ; 10 fF: wire from the macro's pin to the next stage
Cn IN_B VSS 2f ; the next stage's own load
.ends qload

* supplies: the macro (measured) and the bench's drivers and loads (not counted)
Vddm vdd 0 pwl(0 0 1n {vdd})
Vddb vddb 0 pwl(0 0 1n {vdd})

* input drivers, CLK through the same driver as the data
XDCLK s_CLK clk vddb 0 bdrv
XDEN s_EN en vddb 0 bdrv
XDWE s_WE we vddb 0 bdrv
XDRE s_RE re vddb 0 bdrv
XDA3 s_A3 a3 vddb 0 bdrv
XDA2 s_A2 a2 vddb 0 bdrv
XDA1 s_A1 a1 vddb 0 bdrv
XDA0 s_A0 a0 vddb 0 bdrv
XDD0 s_D0 d0 vddb 0 bdrv
XDD1 s_D1 d1 vddb 0 bdrv
XDD2 s_D2 d2 vddb 0 bdrv
XDD3 s_D3 d3 vddb 0 bdrv
XDD4 s_D4 d4 vddb 0 bdrv
XDD5 s_D5 d5 vddb 0 bdrv
XDD6 s_D6 d6 vddb 0 bdrv
XDD7 s_D7 d7 vddb 0 bdrv
XDD8 s_D8 d8 vddb 0 bdrv
XDD9 s_D9 d9 vddb 0 bdrv
XDD10 s_D10 d10 vddb 0 bdrv
XDD11 s_D11 d11 vddb 0 bdrv
XDD12 s_D12 d12 vddb 0 bdrv
XDD13 s_D13 d13 vddb 0 bdrv
XDD14 s_D14 d14 vddb 0 bdrv
XDD15 s_D15 d15 vddb 0 bdrv
XQL0 q0 vddb 0 qload
XQL1 q1 vddb 0 qload
XQL2 q2 vddb 0 qload
XQL3 q3 vddb 0 qload
XQL4 q4 vddb 0 qload
XQL5 q5 vddb 0 qload
XQL6 q6 vddb 0 qload
XQL7 q7 vddb 0 qload
XQL8 q8 vddb 0 qload
XQL9 q9 vddb 0 qload
XQL10 q10 vddb 0 qload
XQL11 q11 vddb 0 qload
XQL12 q12 vddb 0 qload
XQL13 q13 vddb 0 qload
XQL14 q14 vddb 0 qload
XQL15 q15 vddb 0 qload

* the macro
XM vdd 0 clk en a3 a2 a1 a0 we re d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15  ready
+ sa_rep cal_rdr1 cal_rdr0 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_ready sram256

* calibration logic (rtl/sram256_cal.sv, compiled by make build) in Icarus through d_cosim; adc_bridge
* at VDD/2, dac_bridge with 100 ps edges into the macro's dbuf inverters. Its outputs move 1.62 ns after
* CLK fall, the routed logic's clock to TRIM at the slow Liberty corner (sram256 datasheet, "Model,
* calibration bench and flow")
aadc [clk s_RSTN en sa_rep] [dclk drstn den dsarep] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal [dclk drstn den dsarep] [drdr1 drdr0 dtrim3 dtrim2 dtrim1 dtrim0 dready] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/sram256_cal.vvp"] delay=1.62n
adac [drdr1 drdr0 dtrim3 dtrim2 dtrim1 dtrim0 dready] [cal_rdr1 cal_rdr0 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_ready] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* measurement: benches/macro_post.py on the waveforms written to macro.dat (only these are saved)
* The time step is at most 100 ps, the edges resolved by ngspice's truncation-error control: against a
* 20 ps cap, a tt run of an earlier read port gave the same errors, t_access within 0.1 % and VREF
* within 4 mV, in 0.6 of the time.
.option klu bypass=1
* The XSPICE bridges of the cal logic lower trtol from 7 to 1 for the whole circuit, about a fifth of
* the run; xtrtol restores ngspice's default, which every other bench of the macro's blocks runs at.
.save v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.save v(xm.sae) v(xm.sae_rep) v(xm.vref) v(xm.rbl_rep) v(xm.xcol15.rbl) i(vddm)
.save v(xm.xcol0.rbl) v(xm.xcol1.rbl) v(xm.xcol2.rbl) v(xm.xcol3.rbl) v(xm.xcol4.rbl) v(xm.xcol5.rbl) v(xm.xcol6.rbl) v(xm.xcol7.rbl) v(xm.xcol8.rbl) v(xm.xcol9.rbl) v(xm.xcol10.rbl) v(xm.xcol11.rbl) v(xm.xcol12.rbl) v(xm.xcol13.rbl) v(xm.xcol14.rbl)
.save v(sa_rep) v(cal_trim3) v(cal_trim2) v(cal_trim1) v(cal_trim0)
* RD of rows 1 and 2, read in cycles 31 and 32 (doc/plots.py), and of row 5, written and read after a flip
.save v(xm.rd1) v(xm.rd2) v(xm.rd5)
.save v(xm.xref.t0) v(xm.xref.t1) v(xm.xref.t2) v(xm.xref.t3) v(xm.xref.t4) v(xm.xref.t5) v(xm.xref.t6) v(xm.xref.t7) v(xm.xref.t8) v(xm.xref.t9) v(xm.xref.t10) v(xm.xref.t11) v(xm.xref.t12) v(xm.xref.t13) v(xm.xref.t14) v(xm.xref.t15)
.tran 20p {tstop} 0 100p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set xtrtol=7
run
wrdata macro.dat v(vdd) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xm.sae) v(xm.sae_rep) v(xm.vref) v(xm.rbl_rep) v(xm.xcol15.rbl) i(vddm) v(xm.xcol0.rbl) v(xm.xcol1.rbl) v(xm.xcol2.rbl) v(xm.xcol3.rbl) v(xm.xcol4.rbl) v(xm.xcol5.rbl) v(xm.xcol6.rbl) v(xm.xcol7.rbl) v(xm.xcol8.rbl) v(xm.xcol9.rbl) v(xm.xcol10.rbl) v(xm.xcol11.rbl) v(xm.xcol12.rbl) v(xm.xcol13.rbl) v(xm.xcol14.rbl) v(sa_rep) v(cal_trim3) v(cal_trim2) v(cal_trim1) v(cal_trim0) v(xm.xref.t0) v(xm.xref.t1) v(xm.xref.t2) v(xm.xref.t3) v(xm.xref.t4) v(xm.xref.t5) v(xm.xref.t6) v(xm.xref.t7) v(xm.xref.t8) v(xm.xref.t9) v(xm.xref.t10) v(xm.xref.t11) v(xm.xref.t12) v(xm.xref.t13) v(xm.xref.t14) v(xm.xref.t15) v(xm.rd1) v(xm.rd2) v(xm.rd5)
quit
.endc
.end
