Design review of sram256
========================

One row a finding: the failing case, its severity, the fix or the reason for none, and the test or
run that covers it, with what that run gave. R1 to R15 are the findings of the review of the
architecture, "case 1" to "case 4" those of the second review of the plan, R16 to R22 those of the
review of the first landing, R23 to R27 those of the review of the revised plan, and R28 to R41 those of the review of the third landing and of its revised plan (R29 to R31 and R35, findings on the records, have no row yet). Runs are named
in the table of runs at the end. Severity: high (wrong data or a missed row), medium (a margin, a
figure or a budget wrong without wrong data).

.. list-table::
   :header-rows: 1
   :widths: 18 6 30 22 24

   * - Finding and failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result
   * - R1 Write overwritten at the falling edge: inputs move at CLK fall while WR is still high
     - high
     - Input latches transparent while CLK is low (rowdec, wdrv, ctrl's EN latch); WR and RD are self-timed pulses that end before CLK falls
     - macro bench: every input moves exactly at the setup (0.7 ns) and hold (0.3 ns) edges; 32 pattern writes and reads
     - fixed: errors = 0 at all eight macro points (macro runs, extracted column)
   * - R2 Replica read timed unlike the array
     - high
     - Replica rows driven by copies of the rowdec RD row with a row's 16 TG gates; SAE_REP through the same gate and driver as SAE
     - macro bench prints dv_rep_mv, dv_far_mv, dv_gap_pct
     - met against the 10 % of R2, open against the 4 % of R26: dv_gap_pct 0.29 to 4.53 % over the eight macro points (macro runs, CI; see R26)
   * - R3 SAR code changes after the read that uses it began
     - high
     - cal samples SA_REP and moves TRIM on CLK fall; tau(VREF) at most 1.75 ns
     - macro bench prints vref_settle_lsb (as corrected under R18)
     - open: vref_settle_lsb 0.47 (fs) to 0.56 (sf) at the eight macro points (macro runs, CI), against 0.25; 0.29 to 0.45 before the replicas' loads. The routed cal logic moves TRIM 1.62 ns after CLK fall at the slow Liberty corner (flow run) where the macro bench's d_cosim takes 0.1 ns, so these figures are optimistic
   * - R4 Q cleared on writes and idle cycles
     - high
     - SAE reaches the column SAs only with RDEN = RE and not WE and READY, or in cal reads
     - macro bench: a cycle with WE = RE = 1 and Q not zero, then an idle cycle; errors counts any Q bit that moves outside a read
     - fixed: errors = 0 at all eight macro points (macro runs, extracted column)
   * - R5 An inverter at the digital-to-analog crossing flips every cal output
     - high
     - Each cal output enters through dbuf (two inverters); the RTL's polarity is kept
     - macro bench function rows; tests/cal_tb.sv checks TRIM's direction against known replica levels
     - fixed: function_tt met (CI); the cal logic's own test passes (failures = 0, make test in CI)
   * - R6 SAR settling at the fast-transistor, high-res and high-cap crossing
     - medium
     - Ladder at 161 uA, mux pfets 12 um, 258 fF MIM: tau(VREF) at most 1.75 ns
     - vref_tau row at every corner (CI); ladder bench at the crossing ff_rc_high (crossings)
     - met at the crossing: tau(VREF) 1.68 ns at ss_cold_high and at ff_rc_high (ladder at the crossings); the vref_tau row fails at ss, 2.18 ns against 1.75 (CI), with the extracted columns' VREF wire in the ladder bench (1.82 ns without it): the redesigned sense amplifier's input pairs and their wire add to C_VREF (signoff/pending: vref_tau)
   * - R7 Mismatch never exercised on the read path
     - high
     - Column SA sigma(Vos) about 4.7 mV at tt; kick replicas on the replica RBL (R24), whose trip still misses at four corners
     - column_errors_mismatch (signoff/rcol.toml: the extracted column, 8 samples at ss and fs, CI); the macro at ss and fs with 3 fixed-seed samples each (macro mismatch)
     - column_errors_mismatch: 0 errors in 16 samples at ss and fs on the extracted column (CI); the macro with mismatch is built (make macro-mismatch) but was not run on this design (signoff/pending: macro_mismatch)
   * - R8 Standby and wake: a read right after EN rises sees a drained VREF
     - high
     - cal takes EN; READY low while EN is low and 2 cycles after; the ladder's switch is an NMOS footer, so VREF parks at VDD
     - macro bench: standby for 2 cycles, wake for 3, then a read of a word written as EN fell; tests/cal_tb.sv standby and wake cases
     - fixed: errors = 0 at all eight macro points (macro runs, CI); reset in standby is a case of the cal bench, met (cal_bench_failures 0, CI)
   * - R9 Hold window (as R1)
     - high
     - as R1
     - as R1
     - as R1
   * - R10 Q overwritten unseen by the model
     - medium
     - The model holds Q outside reads; WE with RE writes and Q holds
     - the cal bench's cases around the model (Q held through a write, an idle cycle and WE with RE)
     - met: cal_bench_failures 0 (CI)
   * - R11 CI time
     - medium
     - KLU, bypass, a 100 ps step cap, only the measured nodes saved; solver tolerances tried and not kept (Design failures met, "Macro run time")
     - the macro at tt timed on one thread; CI's wall time
     - over: the macro points took 40 to 48 min each in CI and held up to 4.3 GB; CI took 105.6 min (see R19)
   * - R12 Reference error budget
     - high
     - sarep is sa with its core doubled; top tap at VDD - LSB/2; kick replicas on the replica RBL
     - ref_error row at every corner (CI)
     - met: ref_error 15.3 mV at fs, 13.4 at ss, 12.0 at sf, 9.9 at ff, 2.1 at tt (macro runs, CI), limit 30; 21.3 at tt, 1.62 V and 14.9 at tt, 1.4 V
   * - R13 VREF settling against ladder current, MIM and energy
     - medium
     - As R6, with the ladder at 161 uA (2.9 pJ a cycle at 1.8 V)
     - read_energy row; vref_settle_lsb as R3
     - open: read_energy 15.80 pJ at tt (macro runs, CI), limit 10 (see R22)
   * - R14 Standby leakage per cell
     - medium
     - Every PMOS of the cell at L = 0.25 um; WBLs low in standby; RBLs stay precharged
     - leak bench at ff, 1.98 V, 85 C: array_ua, cell_na, macro_ua, after the settling of R17
     - met: array 0.061 uA, 0.24 nA a cell with its column's sense amplifier, macro 0.53 uA in standby (leak at ff, this design); the leakage row is met in CI with 0.061 uA. The leak bench at the fast crossings found 3.40 uA before the SAE buffer's pull-up went to L = 0.25 (Design failures met, "Standby leakage: the sense amplifier's enable buffer")
   * - R15 Sense margin with cell read-current mismatch
     - high
     - Sense window 0.12-0.17 VDD by the timing replica; column SA sigma(Vos) about 4.5 mV
     - macro bench prints margin_1_mv and margin_0_mv; macro mismatch runs; column_errors_mismatch
     - margins positive at every macro point without mismatch: margin_1_mv 84.7 (fs) to 133.5, margin_0_mv 64.8 (fs) to 102.1 (macro runs, CI); column_errors_mismatch met (0 errors in CI); the macro with mismatch not run (see R7)
   * - Second review, case 1: EN falls just after a write's clock edge
     - high
     - EN taken through a latch transparent while CLK is low (ENL); the write drivers take WEN
     - macro bench case en_w: a write with EN falling 0.3 ns after its rising edge, 2 standby cycles, 3 wake cycles, then a read of that word
     - fixed: errors = 0 at all eight macro points (macro runs, extracted column)
   * - Second review, case 2: the trim is never rechecked after a supply or temperature move
     - medium
     - The ladder is ratiometric, so a trim holds as long as dV_sense/VDD holds
     - make trim-drift: one die trimmed cold at 1.62 V and read hot at 1.98 V, and back (trim drift)
     - run on the design before the SAE buffer's L = 0.25: errors 0 at both points; the trim of one extreme read at the other leaves margin_1_mv -84.7 and -49.0 at SAE, with dV_far/VDD moving 0.0028 between them; no per-die limit is set (signoff/pending: trim_drift)
   * - Second review, case 3: EN falls during calibration
     - high
     - EN low before the trim is loaded clears the SAR; cal restarts once EN has been high 2 cycles
     - tests/cal_tb.sv case "restart after EN low" (make test); the cal bench's EN-low-mid-SAR scenario in each of its nine cases (CI)
     - fixed: the cal logic's own test (failures = 0) and the cal bench around the model (cal_bench_failures 0, CI)
   * - Second review, case 4: SAE overwrites Q when WE and RE are both high
     - high
     - RDEN = RE and not WE and READY gates RD and the column SAE
     - macro bench case we_re: WE = RE = 1 with Q = 0xAAAA, an idle cycle, then a read of that row
     - fixed: errors = 0 at all eight macro points (macro runs, extracted column)
   * - R16 The trim does not measure the die: c1 = 0 at tt, ss and ff
     - high
     - Sense window cut (faster SAE detector and drivers, replica rows loaded as an array row), then a detector sized to trip near VDD/2 and a 70 fF timing-replica MIM; replica comparison made unbiased (R24)
     - macro bench prints c1, c0, trim; rows trim_code_c1, trim_code_c1_1v62, trim_code_c1_1v4 hold c1 in 2..13 at every macro point (CI)
     - met: c1 = 2 at ss, sf and tt, 1.4 V; 3 at tt, 1.62 V; 4 at tt, fs and ff, 1.62 V; 5 at ff (macro runs, CI). The window at SAE spreads from 0.120 VDD (fs) to 0.165 VDD (ss, sf) (Design failures met, "Sense window: the detector's trip followed the pfet threshold")
   * - R17 The leakage figure is a transient of a node kicked below ground
     - medium
     - The leak bench measures after every floating node has settled, in two late windows
     - leak_settled row (window change at most 5 %, CI); leakage row
     - met: window change 0.43 % at ff (leak at ff); 0.43 % in CI
   * - R18 vref_settle_lsb measured the sense's own kick
     - medium
     - The print takes VREF at each SAR sense against the settled level of that code (its ladder tap)
     - macro bench's vref_settle_lsb at every macro point; a known-answer case in tests/test_macro_post.py
     - fixed as a measurement (the post script's known-answer cases settle_residue_not_kick, settle_residue_below and settle_kick_only pass in make test); the figure itself is open (see R3)
   * - R19 CI time
     - high
     - As R11; no row dropped
     - the macro's minutes and memory at tt; CI's wall time
     - over: the macro points took 38 to 54 min each in CI, 5 at once, holding up to 4.3 GB each, so 5 fit in the 23 GB of the development machine and 7 would not fit in 24 GB; CI took 111 min on 8 cores against 30; no row dropped (signoff/pending: ci_time)
   * - R20 Read right after a flip
     - medium
     - Counted in the 0-side margin and shown
     - macro bench case flip: a row written to all 1s, then all 0s, and read in the next cycle (cycles 78-80), at every macro point
     - counted: the flip case (a row written to all 1s, then all 0s and read in the next cycle) is part of errors, which is 0 at all eight macro points (macro runs). Its effect on the 0-side margin is inside margin_0_mv, 64.7 mV worst at fs
   * - R21 Sense-amplifier offset 58.3 mV
     - high
     - Pair 6/0.5 (3 um2), latch nfets 3/0.25, NOR SR latch behind equal inverters, kick compensation (Sense amplifier, Devices)
     - sa_offset row, 8 samples at each corner (CI); saoff at the four crossings (crossings)
     - met: sa_offset 20.27 mV worst, at ss (CI, 8 samples a corner); saoff at tt (8 samples, schematic) 15.74 mV worst, sigma 2.7 to 6.2 mV a sample
   * - R22 Read energy 11.21 pJ
     - high
     - WEN gated by CLKI, so the write drivers hold while CLK is low; ladder from 206 to 161 uA
     - read_energy row at tt (CI)
     - open: 15.80 pJ at tt (macro runs, CI, extracted column), against 8.18 pJ on the schematic column with the earlier sense amplifier (Design failures met, "Read energy"); of a read cycle, 6.0 pJ falls in the 2 ns after CLK falls (precharge of the RBLs, the timing replica's RBL and the sense amplifiers' nodes) and 6.3 pJ from 1 to 3 ns after CLK rises
   * - R23 The sense window closes if the column SA may have sigma 10 mV
     - high
     - Column SA sigma(Vos) about 4.5 mV; dV at SAE_REP inside 0.15-0.18 VDD
     - sa_offset row; trim_code_c1 rows; margin print of the macro
     - sigma(Vos) about 4.4 mV at tt (saoff); dV at SAE 0.120 to 0.165 VDD over the macro points, c1 in 2..13 at every point (see R16)
   * - R24 The replica comparison is biased by its own kick
     - high
     - Three kick replicas on the replica RBL (column SAs with the replica RBL in VREF's place, fired with sarep), in place of the 44 fF MIM; sarep's INP-side compensation at 1.25 times the VREF side
     - replica_trip row: benches/reptrip.sp sweeps a static replica RBL level at codes 3 and 12, both directions, every corner (CI)
     - open after three attempts: 0.31 LSB at tt; 0.23 at ff, 0.18 at fs, 0.16 at ss, 0.04 at sf (reptrip runs, with the bench's SAE carrying the extracted column's wire) (signoff/pending: replica_trip)
   * - R25 Cutting ladder current breaks settling or kick balance
     - high
     - Energy taken first from the front end (R22); ladder 161 uA with 12 um mux pfets and a 258 fF MIM, C_VREF about 16 C_RBL
     - vref_tau row at every corner; ladder bench at ff_rc_high (crossings); read_energy
     - open: tau(VREF) 2.18 ns at ss (CI) once the ladder bench carries the 131 fF of VREF wire of 16 extracted columns (1.82 ns at ss without it); read_energy open (see R22)
   * - R26 The drawn column moves the array's dV but not the replicas'
     - medium
     - repcol's RBL takes an 85 fF MIM (four extracted columns' C); repcol's replica rows and ctrl's dummy row take an array row's wiring from the extracted column, and rowdec no longer adds its own estimate to the rows; SAE_REP takes SAE's extracted wire (155 fF MIM)
     - rows dv_gap, dv_gap_1v62 and dv_gap_1v4: dv_gap_pct at every macro point
     - open: dv_gap_pct 4.53 % at ff, 1.62 V and 4.10 at ss; 0.29 to 3.63 at the other six points (macro runs, CI; rows dv_gap, dv_gap_1v62, dv_gap_1v4); 6.57 at ff before the new detector and 61.0 to 65.4 % before the replicas' loads (Design failures met, "Sense window: the replicas do not carry the extracted column's load", "Sense window: the detector's trip followed the pfet threshold")
   * - R27 The CI budget counted tt only and left out the model bench
     - medium
     - As R19; the model bench's transistor run is one far column (extracted) with every load of the read path, a few cycles
     - CI's wall time; the macro's memory
     - over (see R19); the model bench took about 2.5 min a corner in CI, its transistor run about 2 GB
   * - R28 Read energy misses, and most of it is the column SAs
     - high
     - A two-speed reference (the fast string only while READY is low and one CLK fall after it, then a slow string of the same devices at 32 times the resistance); the column SA sized to its offset limit and redrawn with 44 % less wiring on its core nets, then without its enable buffer and kick compensation (the compensation devices kept as input loads with their channels on VSS); the write pulse timed from WEN (write cycles only); the timing replica's dummy row cut at SAE_RAW
     - read_energy row (macro, CI); block runs at tt for the ladder, ctrl and the SAs
     - met: read_energy 8.78 pJ at tt (11.00 at ff; CI run of aa540f9, extracted column), from 10.42 with the SA's enable buffer and compensation, 10.22 in the CI run of 826c796 and 15.80 before; a truncated macro run at tt put the buffer and the compensation's switching at 1.56 pJ a read (Design failures met, "Read energy: 10.42 pJ at tt with the write drivers' earlier latch"); the cost is ref_error, 50.3 mV at tt (signoff/pending: ref_error)
   * - R32 TRIM moves 1.5 ns earlier in the macro than the routed logic allows
     - medium
     - The macro bench's d_cosim model of the cal logic moves its outputs 1.62 ns after CLK fall, the routed logic's slow clock-to-TRIM (flow run)
     - vref_settle_lsb at every macro point; the handover bench with TRIM and READY at 1.62 ns
     - done; vref_settle_lsb 0.56 (ff) to 0.67 (sf) at the five corners and 0.93 at tt, 1.4 V (CI run of aa540f9), against the review's 0.25 (signoff/pending: vref_settle)
   * - R33 CI is near its ceiling, and its floor is memory
     - medium
     - No new macro point in CI; the column's configuration runs beside the macro's on the three cores the macro points leave free; the macro bench restores the truncation tolerance that the bridges lower (xtrtol = 7); the handover bench runs 8 reads. The memory per transistor instance is the kit's: its transistor is a subcircuit carrying 48 binned .model cards, which ngspice keeps for every instance; signoff's header includes the kit's own model files as they are
     - CI's wall time; the macro's memory
     - open: a macro point takes about 40 min (4.1 GB); the offset bench's step is capped at 20 ps (a third of its time, brackets within 0.16 mV); solver settings that sped the macro moved its figures and were not kept; the CI run of aa540f9 had not ended when this was written (the first macro wave ended about 43 min in, the second was due about 85 min in; about two hours by its queue); the post-stop CI of 96df21f timed out (signoff/pending: ci_time; Design failures met, "CI: the post-stop CI of commit 96df21f ran past its time limit")
   * - R34 The records disagree
     - medium
     - The datasheet's Summary, Results and Known limits take the README's figures and runs; its per-corner results tables are withdrawn
     - none: documents alone
     - partly: the datasheet's other sections still describe commit ae6381c, and the review table's older figures are unchanged
   * - R36 The macro is larger than the flip-flops it replaces
     - high
     - The SA and precharge redrawn at 14.3 um of height (30.4 in the first layout, 16.3 with the enable buffer): the column is 8.025 x 63.49 um = 509.51 um^2 (525.84 with the enable buffer, 638.99 before); the cell and the periphery are later work
     - column_area (signoff/rcol.toml, CI)
     - met for the SA (14.3 um against 18); open for the macro (signoff/pending: area)
   * - R37 The R0 replica does not see the array's 0 level
     - high
     - rowdec raises the written row's RD inside its write (WEND), after the flip, so each new 0's read-stack node charges from the floating RBL, and precharge restores the RBL while CLK is low
     - zero_gap rows (the array's 0-RBL at SAE against V0, at every macro point); both margins on the reads right after a flip
     - met: zero_gap 2.3 to 8.7 mV at the eight macro points of the CI run of aa540f9, with repcol on four columns' read ports, precharges and PCHB and SAE coupling; c0 = 15 is a saturated code, since the array's 0 level sits 14 to 22 mV above VDD, above the ladder's top tap, which costs ref_error (signoff/pending: ref_error)
   * - R38 Copying the 0-side droop into R0 costs the other side
     - medium
     - Not copied: the droop is removed in the array (R37)
     - margin_1_flip_mv and margin_0_flip_mv at every macro point
     - margins on the reads right after a flip (1 side, 0 side): 83.5 and 163.6 mV at tt, 103.5 and 149.3 ss, 95.4 and 150.3 ff, 73.3 and 123.3 fs, 97.5 and 150.0 sf (CI run of aa540f9, extracted column)
   * - R39 The settling target forgets the TRIM delay
     - medium
     - The fast string at 4.5 kohm with 20/0.25 mux pfets; the vref_tau row's limit set to 1.5 ns, (t_SAE - t_TRIM) / ln 32 with TRIM 1.62 ns after CLK fall
     - vref_tau at every corner (ladder bench); vref_settle_lsb at every macro point
     - met on the fast string, 3.6 kohm: vref_tau 1.34 ns at ss (`signoff sim` ladder, the redrawn column's VREF wire); vref_settle_lsb 0.56 to 0.67 at the five corners (CI run of aa540f9; see R32)
   * - R40 The first read after READY meets the largest step on the slow string
     - high
     - The fast string stays selected one CLK fall after READY (a negative-edge flip-flop on READY in refladder); the fast footer is held on while the fast TG turns off slowly; the slow path reaches VREF through a hold switch opened by SAE
     - vref_handover row: the handover bench at every corner
     - open: the first reads on the slow string sit 0.93 LSB above the tap at fs (`signoff sim` handover, with the redrawn column's VREF and SAE wires), 0.43 to 0.51 LSB with the compensated SA; VREF at SAE over the pattern reads spreads 0.27 to 0.43 LSB (vref_spread met) (signoff/pending: vref_handover)
   * - R41 The energy cuts reach about 9.2-9.7 pJ, not 8.5
     - medium
     - Aim at 9.0 pJ; the SA's sigma(Vos) set from its offset row and the margins the macro shows
     - read_energy, sa_offset and both margins at every point
     - read_energy 8.78 pJ at tt, under 9.0 (see R28); both margins at least 63.6 mV (1 side, fs) and 120.0 mV (0 side, fs) at the five corners; sa_offset 51.4 mV at ff on the bench with VREF floating (CI run of aa540f9)

Runs
----

All runs are on the schematic of every block but the read column, which is drawn and extracted
(C only) wherever a bench instantiates it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - What was run
   * - CI run of 826c796
     - `.ci/run` on a clean clone of commit 826c796 with an empty HOME: `make test`, then `signoff run` on signoff/sram256.toml and signoff/rcol.toml side by side (109.2 min); the committed design differs in the write driver's latch (README, Results)
   * - CI run of 10c13c8
     - `.ci/run` on a clean clone of commit 10c13c8 with an empty HOME: `make test`, then `signoff run` on signoff/sram256.toml and signoff/rcol.toml side by side; the design of R28 to R41 (the later commits change documents and the open-items list only)
   * - block runs at tt
     - scratch decks on the same design: the ladder, ctrl, rowdec and wdrv each on its own supply with proxy columns (schematic), and one column sense amplifier on its own supply in the extracted column, three read cycles with every pin moving at the setup and hold edges
   * - handover runs
     - `signoff sim signoff/sram256.toml handover --corner X` at the five corners on the same design
   * - CI
     - `.ci/run` on a clean clone of commit ae6381c (this design) with an empty HOME: `make test`, then `signoff run` on
       signoff/sram256.toml and signoff/rcol.toml, every row at its corners (105.6 min wall time); SIGNOFF FAIL for sram256 only on the model rows at ff and fs and the model fault, through the model bench's own output check, mended in commit 986e399 (model runs)
   * - model runs
     - `signoff sim signoff/sram256.toml model` at ff and fs on commit 986e399, and at ff on a copy of it with the planted rowdec fault applied
   * - macro runs
     - `signoff sim signoff/sram256.toml macro` at each of the eight macro points, on this design
   * - reptrip runs
     - `signoff sim signoff/sram256.toml reptrip` at the five corners, on this design
   * - macro at tt
     - `signoff sim signoff/sram256.toml macro --corner tt`, 1.8 V, 27 C, on the design of the merge
       of the kick replicas (commit 3f7278f), before the SAE buffer's pull-up went to L = 0.25
   * - trim drift
     - `make trim-drift` on the same design as "macro at tt": the macro at tt, 1.62 V, 0 C and at
       tt, 1.98 V, 85 C, fed to scripts/trim_drift.py
   * - reptrip at tt and ss
     - `signoff sim signoff/sram256.toml reptrip --corner tt` and `--corner ss` on the design before the replicas' loads
   * - saoff at tt
     - `signoff sim signoff/sram256.toml saoff --corner tt`, 8 samples, on this design
   * - leak at ff
     - `signoff sim signoff/sram256.toml leak --corner ff` on the design before the replicas' loads (the array is unchanged)
   * - ladder at the crossings
     - `signoff sim signoff/sweeps/crossings.toml ladder` at the four crossings, on the design
       before the SAE buffer's pull-up went to L = 0.25 (the ladder bench holds its sense
       amplifiers in reset)
