sram256 ladder match bench: each slow-string tap against the fast string's, and VREF held by the slow string through its mux and hold switch at every code, operating points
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
.ends senseloads

* drivers and loads
Vdd vdd 0 {vdd}
Vt3 s_t3 0 0
Vt2 s_t2 0 0
Vt1 s_t1 0 0
Vt0 s_t0 0 0
Vrdy s_rdy 0 0
XB3 s_t3 trim3 vdd 0 dbuf
XB2 s_t2 trim2 vdd 0 dbuf
XB1 s_t1 trim1 vdd 0 dbuf
XB0 s_t0 trim0 vdd 0 dbuf
XBR s_rdy ready vdd 0 dbuf
XREF trim3 trim2 trim1 trim0 vdd ready 0 0 vref vdd 0 refladder
XLOAD vref vdd 0 senseloads

* stimulus: CLKI low, so the select flip-flop's master holds Q = 1 (the state after the CLK fall that
* follows READY); SAE low, so the hold switch is on. With READY low both strings are on and the fast one
* holds VREF; with READY high the slow one holds it and the fast footer is off, its taps at VDD.
.nodeset v(xref.mm)={vdd} v(xref.sm)=0
* the sense amplifiers' SR latches set, so that none sits at mid-rail in the supply current
.nodeset v(xload.xs0.qi)=0 v(xload.xs0.qb)={vdd}
.nodeset v(xload.xs1.qi)=0 v(xload.xs1.qb)={vdd}
.nodeset v(xload.xs2.qi)=0 v(xload.xs2.qb)={vdd}
.nodeset v(xload.xs3.qi)=0 v(xload.xs3.qb)={vdd}
.nodeset v(xload.xs4.qi)=0 v(xload.xs4.qb)={vdd}
.nodeset v(xload.xs5.qi)=0 v(xload.xs5.qb)={vdd}
.nodeset v(xload.xs6.qi)=0 v(xload.xs6.qb)={vdd}
.nodeset v(xload.xs7.qi)=0 v(xload.xs7.qb)={vdd}
.nodeset v(xload.xs8.qi)=0 v(xload.xs8.qb)={vdd}
.nodeset v(xload.xs9.qi)=0 v(xload.xs9.qb)={vdd}
.nodeset v(xload.xs10.qi)=0 v(xload.xs10.qb)={vdd}
.nodeset v(xload.xs11.qi)=0 v(xload.xs11.qb)={vdd}
.nodeset v(xload.xs12.qi)=0 v(xload.xs12.qb)={vdd}
.nodeset v(xload.xs13.qi)=0 v(xload.xs13.qb)={vdd}
.nodeset v(xload.xs14.qi)=0 v(xload.xs14.qb)={vdd}
.nodeset v(xload.xs15.qi)=0 v(xload.xs15.qb)={vdd}
.nodeset v(xload.xsr.qi)=0 v(xload.xsr.qb)={vdd}

* measurement: tap_lsb, the worst slow-string tap against the fast string's (READY low); hold_lsb, the
* worst VREF held by the slow string (READY high) against the fast string's tap at the same code;
* slow_sel_pct, the lowest SLOW over those points (100: the slow string selected at every code);
* slow_ua, the supply current with the slow string alone
.control
op
let vs = v(vdd)
let vlsb = 0.0135 * vs
let tap_lsb = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fast$k = v(xref.t$k)
  let d = abs(v(xref.t$k) - v(xref.st$k)) / vlsb
  if d > tap_lsb
    let tap_lsb = d
  end
end
alter vrdy dc = $&vs
let hold_lsb = 0
let slow_min = vs
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($c / 8) * vs
  let b2 = (floor($c / 4) - 2 * floor($c / 8)) * vs
  let b1 = (floor($c / 2) - 2 * floor($c / 4)) * vs
  let b0 = ($c - 2 * floor($c / 2)) * vs
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  op
  let held = v(vref)
  let select = v(xref.slow)
  set held = "$&held"
  set select = "$&select"
  let supply = abs(i(vdd)) * 1e6
  set supply = "$&supply"
  setplot op1
  let d = abs($held - fast$c) / vlsb
  if d > hold_lsb
    let hold_lsb = d
  end
  if $select < slow_min
    let slow_min = $select
  end
end
let tap_diff_lsb = tap_lsb
if hold_lsb > tap_diff_lsb
  let tap_diff_lsb = hold_lsb
end
let slow_sel_pct = slow_min / vs * 100
let slow_ua = $supply
echo "tap_lsb = $&tap_lsb"
echo "hold_lsb = $&hold_lsb"
echo "slow_sel_pct = $&slow_sel_pct"
echo "slow_ua = $&slow_ua"
echo "tap_diff_lsb = $&tap_diff_lsb"
quit
.endc
.end
