sram256 ladder bench: settling of VREF on the fast string after the largest code step (15 to 0), and the ladder's energy a read on the slow string
* circuit
* the sense inputs on VREF: 16 column sa and the replica sa, held in reset
.subckt senseloads VREF VDD VSS
XS0 VDD VREF VSS Q0 VDD VSS sa
XS1 VDD VREF VSS Q1 VDD VSS sa
XS2 VDD VREF VSS Q2 VDD VSS sa
XS3 VDD VREF VSS Q3 VDD VSS sa
XS4 VDD VREF VSS Q4 VDD VSS sa
XS5 VDD VREF VSS Q5 VDD VSS sa
XS6 VDD VREF VSS Q6 VDD VSS sa
XS7 VDD VREF VSS Q7 VDD VSS sa
XS8 VDD VREF VSS Q8 VDD VSS sa
XS9 VDD VREF VSS Q9 VDD VSS sa
XS10 VDD VREF VSS Q10 VDD VSS sa
XS11 VDD VREF VSS Q11 VDD VSS sa
XS12 VDD VREF VSS Q12 VDD VSS sa
XS13 VDD VREF VSS Q13 VDD VSS sa
XS14 VDD VREF VSS Q14 VDD VSS sa
XS15 VDD VREF VSS Q15 VDD VSS sa
XSR VDD VREF VSS QR VDD VSS sarep
Cw_vref VREF VSS 77.5f ; VREF's wire in 16 extracted columns: 4.84 fF each (0.37 of it to SAE, taken here to ground)
.ends senseloads

* drivers and loads
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vt3 s_t3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vt2 s_t2 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vt1 s_t1 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vt0 s_t0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vrdy s_rdy 0 pwl(0 0 40n 0 40.1n {vdd})
Vclk clki 0 pulse({vdd} 0 0 0.1n 0.1n 5n 10n)
Vsae sae 0 pulse(0 {vdd} 57.5n 0.1n 0.1n 2.5n 10n)
XB3 s_t3 trim3 vdd 0 dbuf
XB2 s_t2 trim2 vdd 0 dbuf
XB1 s_t1 trim1 vdd 0 dbuf
XB0 s_t0 trim0 vdd 0 dbuf
XBR s_rdy ready vdd 0 dbuf
XREF trim3 trim2 trim1 trim0 vdd ready clki sae vref vddr 0 refladder
XLOAD vref vdd 0 senseloads

* stimulus: fast string (READY low) at code 15 until 20 ns, then code 0; READY at 40 ns, so the slow
* string holds VREF from the CLKI fall at 50 ns; from 57.5 ns SAE pulses as in read cycles
.tran 5p 100n 0 40p

* measurement: tau from the tail (50 % to 10 % of the step), settle_ns from the TRIM edge to 0.25 LSB;
* the fast string's LSB and deepest tap, and the currents of both strings with both footers on (38 ns);
* ladder_pj: the ladder's supply energy a read cycle on the slow string (two cycles, 75 to 95 ns)
.control
run
meas tran v15 find v(vref) at=19n
meas tran v0 find v(vref) at=38n
meas tran idd find i(vddr) at=38n
meas tran qread integ i(vddr) from=75n to=95n
meas tran tstep when v(trim0)={vdd/2} fall=1
let vlsb = 0.0135 * v(vdd)[0]
let vhalf = v0 + (v15 - v0) * 0.5
let vtenth = v0 + (v15 - v0) * 0.1
let vquarter = v0 + 0.25 * vlsb
meas tran thalf when v(vref)=vhalf fall=1
meas tran ttenth when v(vref)=vtenth fall=1
meas tran tquarter when v(vref)=vquarter fall=1
meas tran t0 find v(xref.t0) at=38n
meas tran t15 find v(xref.t15) at=38n
let tau_ns = (ttenth - thalf) / ln(5) * 1e9
let settle_ns = (tquarter - tstep) * 1e9
let lsb_pct = (t15 - t0) / 15 / v(vdd)[0] * 100
let ladder_ua = abs(idd) * 1e6
let tap0_lsb = (v(vdd)[0] - t0) / vlsb
let ladder_pj = abs(qread) * v(vdd)[0] / 2 * 1e12
echo "tau_ns = $&tau_ns"
echo "settle_ns = $&settle_ns"
echo "lsb_pct = $&lsb_pct"
echo "tap0_lsb = $&tap0_lsb"
echo "ladder_ua = $&ladder_ua"
echo "ladder_pj = $&ladder_pj"
quit
.endc
.end
