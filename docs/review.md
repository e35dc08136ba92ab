# Review table of sram256

One row a finding of the design review of the architecture (R1-R15) and of the second review of
the plan (cases 1-4). Each names the test or run that shows its fix and what that run gave, or says
"open" and what it waits for. Runs are on the schematic. "macro at tt" means `signoff sim
signoff/sram256.toml macro --corner tt` (tt, 1.8 V, 27 C) on the design of the commit that
carries this table; CI's `signoff run` repeats it at every corner.

| finding | fix in the design | test or run | result |
|---|---|---|---|
| R1 write overwritten at the falling edge | input latches transparent while CLK is low (rowdec, wdrv, ctrl's EN latch); WR and RD are self-timed pulses that end before CLK falls | macro bench: every input moves exactly at the setup (0.7 ns) and hold (0.3 ns) edges (scripts/macro_stim.py); 32 pattern writes and reads | R1_RESULT |
| R2 replica read timed unlike the array | replica rows driven by copies of the rowdec RD row (same NAND3, drivers, wires); SAE_REP through the same gate and driver as SAE into a matched load | macro bench prints dv_rep_mv, dv_far_mv, dv_gap_pct (limit of the review: 10 %) | R2_RESULT |
| R3 SAR code changes after the read that uses it began | cal samples SA_REP and moves TRIM on CLK fall; ladder mux pfets 6 um | macro bench prints vref_settle_lsb (VREF at each SAR sense against its value just before the next CLK fall, in LSB; review: 0.25) | R3_RESULT |
| R4 Q cleared on writes and idle cycles | SAE reaches the column SAs only with RDEN = RE and not WE and READY, or in cal reads | macro bench: a cycle with WE = RE = 1 and Q not zero, then an idle cycle; errors counts any Q bit that moves outside a read | R4_RESULT |
| R5 polarity through the digital-to-analog crossing | each cal output enters through dbuf (two inverters); RTL polarity kept | macro bench function rows; tests/cal_tb.sv checks TRIM's direction against known replica levels | R5_RESULT |
| R6 SAR settling at the fast-transistor, high-res/cap crossing | ladder tau 0.85 ns at tt, 1.15 ns at ss (block run) | open: the crossing run waits for the read-path bench (signoff/pending: readpath_bench) | open |
| R7 mismatch never exercised on the read path | - | open: the read-path bench with fixed-seed mismatch at ss and fs (signoff/pending: readpath_bench) | open |
| R8 standby and wake | cal takes EN; READY low while EN is low and 2 cycles after; the ladder's switch is an NMOS footer (VREF parks at VDD) | macro bench: standby for 2 cycles, wake for 3, then a read of a word written as EN fell; tests/cal_tb.sv: EN low mid-SAR, standby and wake cases | R8_RESULT; reset in standby waits for the mode-change issue |
| R9 (= R1) hold window | as R1 | as R1 | as R1 |
| R10 (= R4) Q overwritten unseen by the model | as R4 | the model is not built yet (signoff/pending: model) | open |
| R11 CI time | KLU, bypass, a 100 ps time-step cap, only the measured nodes saved; signoff run with 5 cores so that 5 macro points (~3.6 GB each) fit in memory | one macro run at tt timed on one thread | R11_RESULT |
| R12 reference error budget | replica SA 2x the column SA (8 um^2 a device before the last change, see failures); top tap at VDD - LSB/2 | ref_error row at every corner | R12_RESULT |
| R13 (= R3) VREF settling against ladder current, MIM and energy | falling-edge update; ladder ~200 uA at 1.8 V; C_VREF ~350 fF | read_energy row; vref_settle_lsb as R3 | R13_RESULT |
| R14 standby leakage per cell | every PMOS of the cell at L = 0.25 um; WBLs low in standby; RBLs stay precharged | leak bench at ff, 1.98 V, 85 C: array_ua, cell_na, macro_ua | R14_RESULT |
| R15 sense margin with cell read-current mismatch | sense window by the timing replica; LSB 0.0135 VDD; column SA sigma target 5 mV | saoff row (offset of 16 real SAs, 8 mismatch samples a corner); the margin print waits for the read-path bench | R15_RESULT |
| Second review 1: EN falling just after a write's clock edge | EN taken through a latch transparent while CLK is low (ENL in ctrl), used by the ladder, precharge and pulses; the write drivers take WEN (WE and READY latched) | macro bench case en_w: a write with EN falling 0.3 ns after its rising edge, 2 standby cycles, 3 wake cycles, then a read of that word | C1_RESULT |
| Second review 2: trim never rechecked after supply or temperature move | - | open: signoff/pending trim_drift (no per-die drift limit yet; runs that trim at one extreme and read at the other) | open |
| Second review 3: EN falling during calibration | EN low before the trim is loaded clears the SAR; cal restarts once EN has been high 2 cycles (rtl/sram256_cal.sv) | tests/cal_tb.sv case "restart after EN low" (`make test`) | fixed: passes (failures = 0); the cal bench row itself waits for the model (signoff/pending: calbench) |
| Second review 4: SAE overwrites Q when WE and RE are both high | RDEN = RE and not WE and READY gates RD and the column SAE (rowdec, ctrl) | macro bench case we_re: WE = RE = 1 writing 0x1234 to row 3 with Q = 0xFFFF-pattern not zero, an idle cycle, then a read of row 3 | C4_RESULT |
