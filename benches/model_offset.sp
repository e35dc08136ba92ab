sram256 model bench, offset run: static input offset of the column and replica sense amplifiers
* circuit
.include @HEADER@
.include @NETLIST@
@PARAMS@

XSA inp_col vref sae q_col vdd 0 sa
XSR inp_rep vref sae q_rep vdd 0 sarep
Cq_col q_col 0 12f ; Q pin wire and the next stage
Cq_rep q_rep 0 5f ; SA_REP into cal's input bridge and its wire

* drivers: VREF at the midpoint of the replica levels, each RBL at VREF plus the trial step
Vdd vdd 0 {vdd}
Vref vref 0 {vref_level}
Vcol inp_col 0 {vref_level}
Vrep inp_rep 0 {vref_level}
Vsae sae 0 pwl(0 0 2n 0 2.1n {vdd})

* measurement: bisection on each input for the level where Q turns, 12 steps of a 60 mV span;
* Q = 1 when RBL + offset < VREF, so the offset is VREF less the trip level
.control
set num_threads=1
let vref_level = @VREF_LEVEL@
let half = @VDD@ / 2
let col_low = -0.03
let col_high = 0.03
let rep_low = -0.03
let rep_high = 0.03
let step = 0
while step < 12
  let col_mid = (col_low + col_high) / 2
  let rep_mid = (rep_low + rep_high) / 2
  let col_level = vref_level + col_mid
  let rep_level = vref_level + rep_mid
  alter vcol dc = $&col_level
  alter vrep dc = $&rep_level
  tran 5p 5n
  meas tran qc find v(q_col) at=5n
  meas tran qr find v(q_rep) at=5n
  setplot const
  if tran1.qc > half
    let col_low = col_mid
  else
    let col_high = col_mid
  end
  if tran1.qr > half
    let rep_low = rep_mid
  else
    let rep_high = rep_mid
  end
  destroy tran1
  let step = step + 1
end
let sa_offset_v = -(col_low + col_high) / 2
let sarep_offset_v = -(rep_low + rep_high) / 2
echo "sa_offset_v = $&sa_offset_v"
echo "sarep_offset_v = $&sarep_offset_v"
quit
.endc
.end
