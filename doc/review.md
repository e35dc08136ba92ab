# Review table of sram256

One row a finding of the design review of the architecture (R1-R15) and of the second review of
the plan (cases 1-4). Each names the test or run that shows its fix and what that run gave, or says
"open" and what it waits for. Runs are on the schematic. "macro at tt" means `signoff sim
signoff/sram256.toml macro --corner tt` (tt, 1.8 V, 27 C) on the design of the commit that
carries this table; CI's `signoff run` repeats it at every corner.

| finding | fix in the design | test or run | result |
|---|---|---|---|
| R1 write overwritten at the falling edge | input latches transparent while CLK is low (rowdec, wdrv, ctrl's EN latch); WR and RD are self-timed pulses that end before CLK falls | macro bench: every input moves exactly at the setup (0.7 ns) and hold (0.3 ns) edges (scripts/macro_stim.py); 32 pattern writes and reads | fixed: errors = 0 at all 8 macro points of the CI run (5 corners, tt and ff at 1.62 V, tt at 1.4 V) |
| R2 replica read timed unlike the array | replica rows driven by copies of the rowdec RD row (same NAND3, drivers, wires); SAE_REP through the same gate and driver as SAE into a matched load | macro bench prints dv_rep_mv, dv_far_mv, dv_gap_pct (limit of the review: 10 %) | fixed: dv_gap_pct 0.8-3.4 % over the 8 points of the CI run (22 % before SAE_REP was matched to SAE: design failures, entry "Kickback") |
| R3 SAR code changes after the read that uses it began | cal samples SA_REP and moves TRIM on CLK fall; ladder mux pfets 6 um | macro bench prints vref_settle_lsb (VREF at each SAR sense against its value just before the next CLK fall, in LSB; review: 0.25) | open: vref_settle_lsb 0.24 (ff) to 1.90 (tt, 1.4 V) in the CI run, against 0.25; not yet traced: in a read at tt (CI run's waveform) VREF is kicked 0.18 V down at SAE and is back within 2 mV by CLK fall, so the residue lies in the SAR cycles, after a code move, which were not yet looked at; ref_error is met (23.8 mV worst) |
| R4 Q cleared on writes and idle cycles | SAE reaches the column SAs only with RDEN = RE and not WE and READY, or in cal reads | macro bench: a cycle with WE = RE = 1 and Q not zero, then an idle cycle; errors counts any Q bit that moves outside a read | fixed: errors = 0 at every point of the CI run, with the we_re and idle cycles counted |
| R5 polarity through the digital-to-analog crossing | each cal output enters through dbuf (two inverters); RTL polarity kept | macro bench function rows; tests/cal_tb.sv checks TRIM's direction against known replica levels | fixed: function rows met in the CI run; tests/cal_tb.sv passes (failures = 0, `make test`) |
| R6 SAR settling at the fast-transistor, high-res/cap crossing | ladder tau 0.85 ns at tt, 1.15 ns at ss (block run) | open: the crossing run waits for the read-path bench (open-items list: readpath_bench) | open |
| R7 mismatch never exercised on the read path | - | open: the read-path bench with fixed-seed mismatch at ss and fs (open-items list: readpath_bench) | open |
| R8 standby and wake | cal takes EN; READY low while EN is low and 2 cycles after; the ladder's switch is an NMOS footer (VREF parks at VDD) | macro bench: standby for 2 cycles, wake for 3, then a read of a word written as EN fell; tests/cal_tb.sv: EN low mid-SAR, standby and wake cases | fixed for wake: the en_r read after standby and wake is right at every point of the CI run (errors = 0); tests/cal_tb.sv standby and wake cases pass; reset in standby waits for the mode-change issue |
| R9 (= R1) hold window | as R1 | as R1 | as R1 |
| R10 (= R4) Q overwritten unseen by the model | as R4 | the model is not built yet (open-items list: model) | open |
| R11 CI time | KLU, bypass, a 100 ps time-step cap, only the measured nodes saved; signoff run with 5 cores so that 5 macro points (~3.6 GB each) fit in memory | one macro run at tt timed on one thread | over: 24.6 min at tt in a `signoff sim` run of the cut before; 16.5-23.2 min a point in the CI run (tt 22.7), CI 2868 s whole; budget 20 min |
| R12 reference error budget | replica SA 2x the column SA (8 um^2 a device before the last change, see the design failures); top tap at VDD - LSB/2 | ref_error row at every corner | met: 23.8 mV worst (sf) in the CI run; the replica SA is 2 um^2 a device now (sigma about 6 mV against the review's 3 mV, given up for kickback); the trim lands at code 8 with c1 at the bottom of the ladder (0 or 1, from the R1 level and the loaded code), since the window is ~0.21 VDD (design failures, entry "Kickback") |
| R13 (= R3) VREF settling against ladder current, MIM and energy | falling-edge update; ladder ~200 uA at 1.8 V; C_VREF ~350 fF | read_energy row; vref_settle_lsb as R3 | open: read_energy 11.21 pJ at tt in the CI run (limit 10); ladder ~200 uA, C_VREF ~350 fF instead of 0.65 pF |
| R14 standby leakage per cell | every PMOS of the cell at L = 0.25 um; WBLs low in standby; RBLs stay precharged | leak bench at ff, 1.98 V, 85 C: array_ua, cell_na, macro_ua | met, narrowly: array 0.987 uA (limit 1), 3.9 nA a cell with SAs counted, macro 0.47 uA in standby, at ff in the CI run; the column holding 0s leaks 17x the one holding 1s, not yet explained (the design target of 0.1 uA is missed) |
| R15 sense margin with cell read-current mismatch | sense window by the timing replica; LSB 0.0135 VDD; column SA sigma target 5 mV | saoff row (offset of 16 real SAs, 8 mismatch samples a corner); the margin print waits for the read-path bench | open: sa_offset 58.3 mV worst at ff (limit 40) in the CI run; on the open-items list; the margin print waits for the read-path bench |
| Second review 1: EN falling just after a write's clock edge | EN taken through a latch transparent while CLK is low (ENL in ctrl), used by the ladder, precharge and pulses; the write drivers take WEN (WE and READY latched) | macro bench case en_w: a write with EN falling 0.3 ns after its rising edge, 2 standby cycles, 3 wake cycles, then a read of that word | fixed: the en_r read is right at every point of the CI run (errors = 0) |
| Second review 2: trim never rechecked after supply or temperature move | - | open: open-items list, trim_drift (no per-die drift limit yet; runs that trim at one extreme and read at the other) | open |
| Second review 3: EN falling during calibration | EN low before the trim is loaded clears the SAR; cal restarts once EN has been high 2 cycles (rtl/sram256_cal.sv) | tests/cal_tb.sv case "restart after EN low" (`make test`) | fixed: passes (failures = 0); the cal bench row itself waits for the model (open-items list: calbench) |
| Second review 4: SAE overwrites Q when WE and RE are both high | RDEN = RE and not WE and READY gates RD and the column SAE (rowdec, ctrl) | macro bench case we_re: WE = RE = 1 writing 0x1234 to row 3 with Q = 0xAAAA (the last pattern read), an idle cycle, then a read of row 3 | fixed: the we_re_r read and Q through the we_re and idle cycles are right at every point of the CI run (errors = 0) |
