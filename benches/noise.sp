sram256 noise bench: sense amplifier, VREF and RBL noise at the start of a decision, estimates from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so each figure is an
* estimate from .noise at a fixed operating point that stands for one instant of the clocked circuit.
* Band: the macro bench's shortest SAE-to-Q decision is 0.89 ns, at ff; the integrating part of it is
* taken as 0.5 ns, a noise bandwidth 1/(2T) of 1 GHz. The lower end, 10 Hz, takes in the pair's flicker
* noise down to a tenth of a second.

* sense amplifier at the start of its decision: SAE high, inputs at the middle of a 0.15 VDD window,
* DP and DN 0.25 V below VDD (pair in saturation, latch nfets below threshold), OP and ON still at VDD.
* The inductors hold the internal nodes at that bias in DC and are open over the band.
.subckt sadecide INP INN VDP VOP Q VDD VSS
XS INP INN VDD Q VDD VSS sa
LDP xs.dp VDP 1e9
LDN xs.dn VDP 1e9
LOP xs.op VOP 1e9
LON xs.on VOP 1e9
.ends sadecide

* bias
Vdd vdd 0 {vdd}
Vin vin 0 {vdd - 0.075*vdd}
Vdp vdp 0 {vdd - 0.25}
Btemp tk 0 v=temper+273.15

* circuit 1: the column sa alone, ideal inputs; the ac input is on INP (RBL)
Vinp inp vin dc 0 ac 1
XSA inp vin vdp vdd q_sa vdd 0 sadecide

* circuit 2: VREF, the ladder at code 8 with the 16 column sa in their decision and sarep in reset
Vt3 s_t3 0 {vdd}
Vt2 s_t2 0 0
Vt1 s_t1 0 0
Vt0 s_t0 0 0
XB3 s_t3 trim3 vdd 0 dbuf
XB2 s_t2 trim2 vdd 0 dbuf
XB1 s_t1 trim1 vdd 0 dbuf
XB0 s_t0 trim0 vdd 0 dbuf
XREF trim3 trim2 trim1 trim0 vdd vdd 0 0 vref vdd 0 refladder
* the select flip-flop as a read finds it: Q = 1 held by the master with CLKI low, so the slow string
* holds VREF; SAE is tied low so that the hold switch is on and the string's noise reaches VREF
.nodeset v(xref.mm)={vdd} v(xref.sm)=0
XL0 vin vref vdp vdd q0 vdd 0 sadecide
XL1 vin vref vdp vdd q1 vdd 0 sadecide
XL2 vin vref vdp vdd q2 vdd 0 sadecide
XL3 vin vref vdp vdd q3 vdd 0 sadecide
XL4 vin vref vdp vdd q4 vdd 0 sadecide
XL5 vin vref vdp vdd q5 vdd 0 sadecide
XL6 vin vref vdp vdd q6 vdd 0 sadecide
XL7 vin vref vdp vdd q7 vdd 0 sadecide
XL8 vin vref vdp vdd q8 vdd 0 sadecide
XL9 vin vref vdp vdd q9 vdd 0 sadecide
XL10 vin vref vdp vdd q10 vdd 0 sadecide
XL11 vin vref vdp vdd q11 vdd 0 sadecide
XL12 vin vref vdp vdd q12 vdd 0 sadecide
XL13 vin vref vdp vdd q13 vdd 0 sadecide
XL14 vin vref vdp vdd q14 vdd 0 sadecide
XL15 vin vref vdp vdd q15 vdd 0 sadecide
XLR vdd vref 0 q_rep vdd 0 sarep
Ivref 0 vref dc 0 ac 1

* circuit 3: one read column (extracted) precharged, no row read, its sa in reset: the RBL's sampled noise
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 vin q_col vdd 0 rcol
Irbl 0 xcol.rbl dc 0 ac 1

* measurement
* sa_in_uv: sa noise at DP - DN divided by the gain from INP at each frequency, integrated over the band
* vref_ktc_uv: kT/C on the VREF node's capacitance, taken from its admittance at 1 GHz
* vref_band_uv: VREF noise from .noise (ladder resistors, mux, loads) over the band
* rbl_uv: the RBL's noise over all frequencies, which the precharge's turn-off samples
* slow_sel_pct: SLOW at the operating point (100: the slow string holds VREF)
* margin_4sigma_mv: 4 x the rms sum of sa_in, the larger VREF figure and rbl, against the 9 mV that the
* 1-side budget leaves at dV = 0.15 VDD and 1.62 V
.control
op
let slow_pct = v(xref.slow) / v(vdd) * 100
ac lin 1 1e9 1e9
noise v(xsa.xs.dp, xsa.xs.dn) vinp dec 20 10 1e9
noise v(vref) ivref dec 20 10 1e9
noise v(xcol.rbl) irbl dec 20 10 1e11
* results by plot: op1, ac1, then a spectrum and an integral for each noise analysis
let tk = op1.tk
let slow_sel_pct = op1.slow_pct
let cvref = imag(1/ac1.vref) / (2*pi*1e9)
let sa_in = noise2.inoise_total
let vref_band = noise4.onoise_total
let rbl = noise6.onoise_total
let vref_ktc = sqrt(1.380649e-23 * tk / cvref)
let vref = vref_ktc
if vref_band > vref_ktc
  let vref = vref_band
end
let sa_in_uv = sa_in * 1e6
let vref_ktc_uv = vref_ktc * 1e6
let vref_band_uv = vref_band * 1e6
let vref_uv = vref * 1e6
let rbl_uv = rbl * 1e6
let cvref_ff = cvref * 1e15
let margin_4sigma_mv = 4 * sqrt(sa_in^2 + vref^2 + rbl^2) * 1e3
echo "slow_sel_pct = $&slow_sel_pct"
echo "cvref_ff = $&cvref_ff"
echo "sa_in_uv = $&sa_in_uv"
echo "vref_ktc_uv = $&vref_ktc_uv"
echo "vref_band_uv = $&vref_band_uv"
echo "vref_uv = $&vref_uv"
echo "rbl_uv = $&rbl_uv"
echo "margin_4sigma_mv = $&margin_4sigma_mv"
quit
.endc
.end
