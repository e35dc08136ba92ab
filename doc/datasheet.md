# sram256 datasheet

sram256 is a 256-bit static RAM hard macro, 16 words of 16 bits, on SKY130 at 1.62 to 1.98 V and
0 to 85 C. It holds the sample buffer of a wearable ECG patch, where the buffer was built from 256
flip-flops. Each bit is a read-decoupled 9T cell: a small 6T latch written through two write
bitlines, and a separate single-ended read port (an nfet on the stored node in series with a
transmission gate) that discharges a precharged read bitline (RBL). Because the latch never sees the
RBL, its read margin equals its hold margin. One StrongARM sense amplifier a column compares its RBL
with VREF, a single reference shared by all 16 columns. VREF is a tap of a 4-bit res_high_po ladder
behind a MIM capacitor, and the macro trims it itself after reset by a successive approximation on
two replica cells tied to 1 and to 0, so that it lands midway between the RBL levels of a 1 and a 0
on that die. The analog part is transistor-level SPICE on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1, and the calibration logic is synthesisable SystemVerilog (rtl/sram256_cal.sv).

Summary, Results and Known limits describe the current design, with the figures and runs of the
README's results section. The other sections describe the design of commit ae6381c and have not yet
been brought to the current one. Since ae6381c the sense amplifier was resized and redrawn and then
lost its local enable buffer and kick compensation, the reference became a two-speed ladder with a
hold switch, the row decoder gained a read pulse inside each write, and the control block's write
pulse fires in write cycles only. The read energy, reference errors, sense-amplifier offsets and
margins in those other sections are therefore ae6381c's and not the current design's.

## Summary

| parameter | value | condition | source |
|---|---|---|---|
| organisation | 16 words x 16 bits | | |
| cell | read-decoupled 9T, 24.0 um^2 | drawn | layout/rcol.py |
| supply, temperature | 1.62 to 1.98 V, 0 to 85 C | | |
| clock | 100 MHz, 50 % duty | the only frequency simulated | |
| read access, CLK rise to Q | 3.95 ns worst | ss, 1.62 V, 0 C | macro, extracted column, CI run of aa540f9 |
| read energy | 8.78 pJ a read (limit 10 pJ, met) | tt, 1.8 V, 27 C, 100 MHz | macro, extracted column, CI run of aa540f9 |
| trimmed reference against the replicas' midpoint, row ref_error | 50.3 mV worst (limit 30 mV, unmet) | tt, 1.8 V, 27 C | macro, extracted column, CI run of aa540f9 |
| sense-amplifier offset, worst of 16, row sa_offset | 51.4 mV worst (limit 40 mV, unmet) | ff, 1.98 V, 85 C, 8 mismatch samples | saoff, schematic, CI run of aa540f9 |
| array standby leakage | 0.059 uA | ff, 1.98 V, 85 C, EN low, CLK held low | leak, extracted column, CI run of aa540f9 |
| hold and read SNM | 485.0 mV worst | sf, 1.62 V, 30 mismatch samples | snm, schematic, CI run of aa540f9 |
| calibration | 9.95 clock cycles after RSTN release, worst | | cal bench (model with the cal logic, Icarus), CI run of aa540f9 |
| read column area | 8.025 x 63.49 um = 509.51 um^2 | 16 cells, precharge, sense amplifier | drawn, CI run of aa540f9 |

## Runs

Every figure in this datasheet names one of these runs and says whether it comes from the schematic,
the extracted column or the model.

| run | what was run |
|---|---|
| CI run | the CI run of commit ae6381c: `.ci/run` on a clean clone with an empty HOME, which runs `make test` and `signoff run` on signoff/sram256.toml and signoff/rcol.toml |
| CI run of aa540f9 | the same on commit aa540f9, the current design; the CI run of the README's results |
| `signoff sim` runs of aa540f9 | the README's `signoff sim` runs on the benches of commit aa540f9: reptrip at ss and ff, handover at fs, and the macro at tt and ff at 1.62 V and at tt at 1.4 V |
| noise runs | `signoff sim --out build/sim_noise signoff/sram256.toml noise --corner X` at tt, ss, ff, fs and sf, on the design of commit 620b304 with benches/noise.sp added (the sense amplifier, ladder and column are unchanged since) |
| model runs | `signoff sim signoff/sram256.toml model --corner X` at ff and fs on commit 986e399, whose model bench's output check is mended (the CI run's stopped there) |
| plot runs | the CI run's folders, read by doc/plots.py (`make plots`) |

In the CI run the read column (rcol: 16 cells, precharge and sense amplifier) is drawn and extracted
with its wiring capacitance, and every bench that instantiates it simulates the extracted netlist:
macro, leak, model and colbench ("extracted column" below). The snm, wm, saoff, ladder, reptrip and
noise benches simulate schematics ("schematic"); the ladder bench carries the extracted columns' VREF
wire as a capacitor. Model figures come from rtl/sram256_model.sv on the model bench's block runs. The other blocks are simulated from their schematics in every
bench.

## Blocks

| block | function |
|---|---|
| bitcell9t | 6T latch written through WBL, WBLB by WR; read port: nfet on Q in series with a TG on RD, RDB, onto RBL |
| precharge | pfet precharge of one RBL, on while CLK is low and in standby |
| sa | StrongARM latch, NOR SR latch and Q buffer; Q = 1 when RBL < VREF |
| rcol | the drawn read column: 16 bitcell9t, precharge, sa |
| wdrv | D input latch and the write drivers of one column; both WBLs low unless a write is enabled |
| rowdec | A, WE, RE input latches, 2:4 predecode, WR, RD and RDB drivers, replica-row drivers |
| ctrl | clock buffer, EN latch, precharge, write pulse, read pulse, timing replica raising SAE |
| repcol | replica RBL with rows R1 (cells tied to 1) and R0 (tied to 0), kick replicas and the replica sense amplifier sarep |
| refladder | res_high_po ladder, NMOS footer, 4:16 decode and 16:1 TG mux, 258 fF MIM on VREF |
| dbuf | two inverters from each calibration output into the analog part |
| sram256_cal | calibration logic (SystemVerilog): SAR over the replica rows, TRIM, READY |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | one access a rising edge |
| EN | in | 1: active. 0: standby, no access, READY low, RBLs precharged, WBLs low, ladder off (VREF at VDD). Taken through a latch that is transparent while CLK is low, so EN falling after a rising edge lets that cycle's write complete |
| RSTN | in | reset of the calibration logic, active low and asynchronous. Held low while the supply ramps; its release with EN high starts calibration |
| A[3:0] | in | word address, captured at CLK rise |
| WE, RE | in | write and read, captured at CLK rise. With both high the write is done and Q holds. Ignored while READY is low |
| D[15:0] | in | write data, captured at CLK rise |
| Q[15:0] | out | read data, held until the next read; writes and idle cycles leave it |
| READY | out | 1 once the trim is loaded and EN has been high for 2 cycles |

Between the analog macro (circuits/sram256.spice) and the calibration logic:

| net | direction at the analog macro | function |
|---|---|---|
| SA_REP | out | decision of the replica sense amplifier, 1 when the replica RBL is below VREF |
| CAL_RDR1, CAL_RDR0 | in | select replica row R1 or R0 for the next calibration read |
| CAL_TRIM[3:0] | in | ladder tap: VREF = VDD - (15.5 - TRIM) x LSB, LSB = 0.0135 VDD |
| CAL_READY | in | READY of the logic; also drives the READY pin through dbuf |

## Operating conditions

| parameter | min | max | note |
|---|---|---|---|
| VDD | 1.62 V | 1.98 V | 1.4 V was run at tt only (stretch row) |
| temperature | 0 C | 85 C | |
| clock frequency | | 100 MHz | 50 % duty; only 100 MHz was simulated |
| input edges | | | the benches drive every input through two inverters (the second about a sky130 buf_2) from 0.1 ns ramps |
| Q load | | | the benches load each Q with an inverter (0.42/0.15 nfet, 0.84/0.15 pfet) and 10 fF of wire |
| process corners | | | tt; ss with high resistors and capacitors at 1.62 V, 0 C; ff with low resistors and capacitors at 1.98 V, 85 C; fs at 1.62 V, 85 C; sf at 1.62 V, 0 C (sf: fast nfet, slow pfet) |

## Timing

| parameter | value | note |
|---|---|---|
| setup of A, WE, RE, D, EN to CLK rise | 0.7 ns | every input moves at this edge in the macro bench; smaller values were not simulated |
| hold of A, WE, RE, D, EN after CLK rise | 0.3 ns | as setup |
| read access, CLK rise (50 %) to Q (50 %) | 2.02 (ff) to 4.37 (ss) ns | row read_access, CI run |
| CLK rise to SAE | 0.99 (ff) to 2.26 (ss) ns | read from the saved waveforms of the CI run's macro points, every SAE of each point (a scratch script, not kept) |
| SAE to Q | 0.88 (ff) to 2.14 (ss) ns | as CLK rise to SAE, to the last Q edge of that cycle |
| write pulse on WR | about 1.7 ns at tt | self-timed from CLK rise; the design value of ctrl, not measured in these runs |

```
                          setup  hold
                          0.7 ns 0.3 ns
                          |<----->|<->|
CLK       ________________________/-------------------\_________________/---
A WE RE D ================X= valid ===X=========================X===========
PCHB      _________________________/-------------------\_________________/--
RD[A]     ___________________________/------------\_________________________
RBL (a 1) ----------------------------\________________/--------------------
SAE       _________________________________/-----------\____________________
Q         == previous word =====================X== read word ==============
WR[A]     ___________________________/-------\______________________________
                                     |<----->| about 1.7 ns at tt
```

RD, RBL, SAE and Q are drawn for a read cycle, WR for a write cycle. PCHB is active low: the RBLs
are precharged while CLK is low.

While CLK is low the input latches of rowdec, wdrv and ctrl follow the pins, the decoder settles,
every RBL is precharged, the sense amplifiers are in reset and their SR latches hold Q. The write
drivers' enable is gated by the internal clock, so the WBLs do not move while CLK is low. At CLK
rise the latches close and the precharge turns off. In a write, WR of the addressed row rises for a
self-timed pulse and the write drivers drive the captured D. In a read (RE high, WE low, READY
high), RD of the addressed row rises and RDB falls. A cell holding 1 discharges its RBL, and a cell
holding 0 leaves it at VDD. A timing replica in ctrl raises SAE when a column RBL reading 1 has
fallen by 0.12 to 0.17 VDD, and each column's sense amplifier sets Q to 1 when its RBL is below
VREF. RD ends one sense-amplifier decision after SAE, and SAE and the precharge return when CLK
falls. From 1.62 to 1.98 V the whole read falls within the high phase of the clock (read access
at most 4.37 ns); at 1.4 V, tt, Q settled 5.25 ns after CLK rise (CI run).

## Standby and wake

EN low drops READY at once, stops accesses, holds both WBLs of every column low, keeps every RBL
precharged and turns the ladder's footer off, so the ladder draws no current and VREF rises to VDD.
The cell contents and TRIM are kept. When EN returns, READY rises on the second CLK fall with EN
high, with TRIM unchanged, while VREF settles back to its tap. The macro bench checks a write whose
EN falls 0.3 ns after its rising edge, two standby cycles, three wake cycles and a read of that
word, with 0 errors at every point of the CI run.

## Calibration

VREF is trimmed once after reset, because the RBL level of a 1 at SAE moves with the corner, the
supply and the die. The sequence, all of it on CLK falls:

| step | cycles | action |
|---|---|---|
| reset | while RSTN is low | TRIM = 0, READY = 0, RDR1 = RDR0 = 0 |
| enable | 2 CLK falls | the first CLK fall with EN high arms the logic, the second selects R1 (RDR1 = 1) and sets TRIM = 8 |
| R1 search | 4 cycles | replica row R1 (a 1) is read at the trial code; the next CLK fall samples SA_REP, clears the bit under trial if SA_REP is 1 and sets the next bit; the fourth fall gives c1, selects R0 and sets TRIM = 8 |
| R0 search | 4 cycles | the same on replica row R0 (a 0); the fourth fall gives c0 and loads TRIM = (c0 + c1 + 1) >> 1, the tap nearest the midpoint of the two levels, and READY = 1 |

TRIM and READY are loaded on the tenth CLK fall after RSTN release, 9 to 10 cycles after it
depending on the phase of the release: 9.4 cycles in the cal logic's own Icarus test
(tests/cal_tb.sv, `make test` in the CI run). The limit is 10 cycles. SA_REP is sampled and TRIM
moved on each CLK fall, which leaves VREF about 6.5 ns to settle before the next SAE. EN low before
the trim is loaded clears the search, which restarts once EN has been high for 2 cycles. WE and RE
are ignored while READY is low. In the calibration reads the 16 column sense amplifiers also fire,
with their RBLs at VDD, so Q is undefined from power-up until the first calibration read and then
reads 0 on every bit; this was seen at tt, ss and ff in the CI run.

Codes found in the CI run (macro bench, extracted column):

| point | c1 | c0 | TRIM | VREF at the first read | ref_error |
|---|---|---|---|---|---|
| tt | 4 | 15 | 10 | 1.672 V | 1.71 mV |
| ss | 1 | 15 | 8 | 1.461 V | 27.04 mV |
| ff | 7 | 15 | 11 | 1.867 V | 0.31 mV |
| fs | 4 | 15 | 10 | 1.508 V | 13.18 mV |
| sf | 2 | 15 | 9 | 1.483 V | 6.47 mV |
| tt, 1.62 V | 3 | 15 | 9 | 1.484 V | 16.56 mV |
| ff, 1.62 V | 5 | 15 | 10 | 1.508 V | 14.84 mV |
| tt, 1.4 V | 1 | 15 | 8 | 1.265 V | 26.59 mV |

c1 = 1 at ss and at tt, 1.4 V lies outside the range 2 to 13 in which the trim measures the die
(row trim_code_c1, unmet). The pattern still reads with 0 errors there.

![VREF through calibration at tt and ss](vref_calibration.png)

VREF, the replica RBL at each SAE_REP and the TRIM code from power-up to the first access, macro at
tt and ss with the extracted column, CI run (doc/plots.py). The spikes on VREF and the replica RBL
are the kick of the sense amplifiers at SAE and the replica RBL's fall after the decision.

## Results

Every row of the sign-off on the current design, with its worst figure, corner, source and run, is
in the README's results section. Two rows of the specification are unmet there: ref_error, the
distance of the trimmed VREF from the midpoint of the replica levels, is 50.3 mV at tt against a
limit of 30 mV (extracted column), and sa_offset, the worst of 16 column sense amplifiers over
mismatch, is 51.4 mV at ff against 40 mV (schematic), both in the CI run of aa540f9. The other rows
of the specification are met there, read_energy among them at 8.78 pJ at tt against 10 pJ. The rows
of the project's own that are unmet are listed under Known limits.

## Sense margins and noise

### Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
clocked sense path is an estimate from .noise at one operating point (benches/noise.sp):

- Sense amplifier: one sa (schematic) at the start of its decision. SAE is high, both inputs sit at
  VDD - 0.075 VDD (the middle of a 0.15 VDD window), DP and DN are held 0.25 V below VDD through
  1 GH inductors (the input pair in saturation, the latch nfets below threshold) and OP, ON at VDD.
  The output noise at DP - DN is divided by the gain from INP at each frequency and integrated over
  10 Hz to 1 GHz. The band's upper end is 1/(2T) with T = 0.5 ns, the integrating part of the
  shortest SAE-to-Q decision, 0.89 ns at ff (CI run). In ngspice runs of copies of the tt noise
  deck, moving DP and DN from 0.1 to 0.4 V below VDD changed the figure by 0.5 %, and 1 MHz in
  place of 10 Hz as the lower end lowered it from 340 to 326 uV.
- VREF: the ladder (schematic) at code 8 with the 16 column sense amplifiers in the same decision
  bias and the replica sense amplifier in reset. kT/C is taken on the capacitance of the VREF node,
  from its admittance at 1 GHz, and the ladder's, mux's and loads' noise from .noise over the same
  band. The larger of the two counts.
- RBL: one extracted column, precharged, no row read, its sense amplifier in reset. The RBL's noise
  over all frequencies (10 Hz to 100 GHz) is what the precharge's turn-off samples onto it.

| corner | sense amplifier, input-referred | C_VREF | VREF kT/C | VREF in band | RBL | 4 x rms sum |
|---|---|---|---|---|---|---|
| tt | 340.1 uV | 732.9 fF | 75.2 uV | 64.3 uV | 274.6 uV | 1.77 mV |
| ss | 339.4 uV | 747.3 fF | 71.0 uV | 59.7 uV | 258.9 uV | 1.73 mV |
| ff | 374.6 uV | 712.1 fF | 83.3 uV | 71.3 uV | 302.8 uV | 1.96 mV |
| fs | 438.1 uV | 688.6 fF | 84.7 uV | 69.1 uV | 295.4 uV | 2.14 mV |
| sf | 322.5 uV | 745.1 fF | 71.1 uV | 62.7 uV | 263.6 uV | 1.69 mV |

Noise runs and the CI run (the same figures); all are estimates from .noise and rms. The noise of the read current while a
cell discharges its RBL, and supply noise, are not in these figures.

### Margins

The design budget of the 1 side of a read at a window of dV = 0.15 VDD and 1.62 V is 0.84 dV for the
weakest of 256 cells (204 mV), less dV/2 (122 mV), the trim error (20 mV), 4 sigma of the column and
replica sense amplifiers' offsets (23 mV) and kickback (5 mV): 34 mV against a floor of 25 mV, which
leaves 9 mV. With the sense noise counted at its worst, 2.14 mV at fs, 31.9 mV remain.

The margins measured at SAE in the macro bench are those of one die without mismatch or noise. Less
4 sigma of the sense noise at that corner and less the worst sense-amplifier offset of the
sa_offset row at that corner (both taken wholly against each side), they are:

| corner | margin_1 | margin_0 | 4 sigma noise | worst offset | margin_1 left | margin_0 left |
|---|---|---|---|---|---|---|
| tt | 132.3 mV | 83.1 mV | 1.77 mV | 15.74 mV | 114.8 mV | 65.6 mV |
| ss | 133.5 mV | 91.8 mV | 1.73 mV | 20.27 mV | 111.5 mV | 69.8 mV |
| ff | 116.0 mV | 96.5 mV | 1.96 mV | 12.30 mV | 101.7 mV | 82.2 mV |
| fs | 84.7 mV | 64.8 mV | 2.14 mV | 17.54 mV | 65.0 mV | 45.1 mV |
| sf | 132.9 mV | 102.1 mV | 1.69 mV | 18.32 mV | 112.9 mV | 82.1 mV |

Margins from the CI run (macro, extracted column), noise and offsets from the CI run (noise, saoff,
schematic). The 0 side is the smaller at every corner. After a write of 0, the middle
node of the read stack sits below ground for microseconds and shares charge with the RBL at the next
read of that row; the macro bench's read right after a flip of row 5 is among the reads of margin_0.

## Power and leakage

| figure | value | condition | source, run |
|---|---|---|---|
| read energy, row read_energy | 15.80 pJ a read (limit 10 pJ, unmet) | tt, 1.8 V, 27 C, 100 MHz | macro, extracted column, CI run |
| read power at one read a cycle | 1.58 mW | as read energy | 15.80 pJ x 100 MHz |
| ladder current, EN high | 121 (ss) to 180 (ff) uA | | ladder, schematic, CI run |
| ladder current, EN low | 0 | footer off | by design |
| array standby leakage, row leakage | 0.061 uA | ff, 1.98 V, 85 C, EN low, CLK held low, mean from 16 to 18 us | leak, extracted column, CI run |
| a cell with its share of the sense amplifier | 0.24 nA | as array | leak, extracted column, CI run |
| macro standby current | 0.53 uA | ff, 1.98 V, 85 C, EN low, CLK held low, the whole macro | leak, extracted column, CI run |

With CLK running, the clock buffer and the input latches switch every cycle and the macro draws far
more than these figures.

read energy is the supply energy of the macro averaged over the 32 pattern read cycles of the macro
bench, from CLK rise to the next CLK rise. On the design of commit 620b304 (15.97 pJ), 6.0 pJ fell
in the 2 ns after CLK falls (the precharge of the RBLs, of the timing replica's RBL and of the sense
amplifiers' nodes) and 6.3 pJ from 1 to 3 ns after CLK rises (the sense decisions). The ladder's 161 uA for the whole
10 ns cycle at tt are about 2.9 pJ of it.

## Area and layout

The read column is drawn by layout/rcol.py with klayout.db under the kit's logic rules: 16 cells,
the precharge and the sense amplifier, whose input pair is two cross-coupled quads with dummies. It
passes DRC and LVS in the CI run (signoff/rcol.toml) and measures 8.025 x 79.625 um = 638.99 um^2.
The cell is 24.0 um^2; the read nfet's length of 4 um sets its width. The periphery (rowdec, ctrl,
wdrv, refladder, repcol) and the macro are not drawn, so no macro area is given. Sixteen columns
alone take 10,224 um^2, more than the 7,687 um^2 of 256 sky130_fd_sc_hd__edfxtp_1 flip-flops
(11.04 x 2.72 um each) that the macro replaces.

![Read column layout: sense amplifier, precharge and the two nearest cells](rcol_layout.png)

The bottom of the drawn column: sense amplifier, precharge and the two nearest cells
(doc/rcol_layout.py from build/rcol.gds).

## Plots

![Butterfly of bitcell9t at the worst SNM corner](snm_butterfly.png)

Butterfly of the cell at sf, 1.62 V, mismatch sample 18, the least SNM of the 150 runs of the snm
bench (schematic, CI run): hold curves solid, read curves (read port on, write bitlines high)
dashed, with the largest square of each lobe. The read curves lie on the hold curves because the
latch never sees the RBL.

![A read of a 0 and of a 1 at ss](read_ss.png)

Cycles 31 and 32 of the macro bench at ss with the extracted column (CI run): column 15 reads a 0
from row 1, then a 1 from row 2. RD of the row read rises about 1 ns after CLK, SAE about 2.2 ns
after it, and RD falls one sense decision later. After the decision the latch's regeneration
couples into both inputs, and the RBL, which floats, stays down until the precharge at CLK fall
while VREF recovers through the ladder.

The plots are generated by doc/plots.py (`make plots RUN=<run folder>`, which installs matplotlib
from PyPI into build/plotenv); these were drawn from the CI run's folder (commit ae6381c).

## Stability and start-up

The macro contains no feedback amplifier and no self-biased block, so no stability or start-up row
applies. This was checked on every subcircuit in circuits/ by reading each transistor line:

- No device is diode-connected (gate on drain), so there is no current mirror, bias generator or
  reference that could have a zero-current state. The devices with gate on source (in ctrl, repcol
  and rowdec) are held off: load copies of a gate's pull-up or of a cell's read port, and the read
  nfets of the replica cells tied to 0.
- refladder is a resistor string from VDD through an NMOS footer switch, a static decoder and a TG
  mux onto a MIM capacitor. VREF is set by the ratio of the resistors and needs no start-up.
- sa and sarep are clocked StrongARM latches. Their positive feedback is reset every cycle by SAE
  low, and their tail is a switch driven by SAE, with no bias current.
- repcol and ctrl's timing replica are read stacks, precharge pfets, capacitors, sense amplifiers
  and inverter chains, all open loop.
- The only other loops are cross-coupled pairs that store a bit: the cells, the SR latches of the
  sense amplifiers and the input and EN latches. Their power-up state is undefined. The cells are
  written before use, Q is set by the first calibration read, the input latches follow their pins
  while CLK is low, and the calibration logic is reset by RSTN.

## Model, calibration bench and flow

rtl/sram256_model.sv is a real-number SystemVerilog model of the macro for chip simulations
(doc/model.md): the stored array, reads decided from the RBL level at SAE against VREF, the read
access composed of its five parts, standby and active current, and the product's own calibration
logic inside, which finds its codes from the replica levels. Every parameter comes from a file that
the model bench writes from block runs at the corner. Behaviour a chip simulation sees: Q is unknown
from power-up until the first sense decision (no reset defines it; the first calibration read sets
it to 0), WE with RE writes and Q holds, WE and RE are ignored while READY is low, and EN low is
standby.

| corner | model t_access | transistor run | access_error_pct (row model_agreement, limit 15 %) | macro read_access | model ref_error | model standby current |
|---|---|---|---|---|---|---|
| tt | 2.755 ns | 2.784 ns | 1.06 | 2.751 ns | 8.0 mV | 0.0073 uA |
| ss | 4.353 ns | 4.382 ns | 0.65 | 4.370 ns | 7.5 mV | 0.0042 uA |
| ff | 2.028 ns | 2.045 ns | 0.85 | 2.017 ns | 0.6 mV | 0.52 uA |
| fs | 3.423 ns | 3.465 ns | 1.22 | 3.434 ns | 15.3 mV | 0.26 uA |
| sf | 3.705 ns | 3.732 ns | 0.73 | 3.708 ns | 4.4 mV | 0.0043 uA |

Model bench, CI run at tt, ss and sf; at ff and fs the CI run's model bench stopped on its own output
check (README, Results), and these figures are the model runs on commit 986e399. The transistor run
is the far column, extracted, with every load of the read path; macro read_access is the CI run's.
The model's ref_error is static (no kickback or settling), so it is not held to the macro's.

The cal bench (benches/calbench_tb.sv, Icarus) runs the model with the cal logic inside over nine
replica-level cases (R1 below the bottom tap, above the top tap, on a tap and between taps; R0 at VDD
and inside the range; the replica amplifier's offset at +-30 mV). Each case checks every SAR trial
code, the midpoint code with READY, the cycles from RSTN release, EN low mid-SAR (the SAR clears and
restarts), EN low after the trim (READY drops, TRIM kept, READY back 2 cycles after EN), RSTN in
standby, WE with RE, an access before READY, and reads and writes after READY, and counts every
unknown output after reset: the cal logic's outputs and READY throughout, Q from the first sense
decision on. In the CI run: failures 0, cycles 9.95 (release 0.5 ns after a CLK fall; 9.40 for a release 1 ns after a rise), reset_unknowns 0, and 432 unknown Q bits before the first decision (three check points in each of the nine cases).

The cal logic through the stock OpenROAD flow (flow/run.sh; sky130hd, 100 MHz, routed, timed at the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate): 0 violations (routing, antenna, electrical and DRC), setup slack 0.147 ns at the slow corner, hold slack 0.209 ns at the fast one (CI run);
17 registers, 1488 um^2 of cells on a 60 x 60 um die. The flow's constraints assume EN and RSTN
settle within 2 ns after CLK rise (the logic samples them on the fall) and SA_REP within 3.8 ns after
CLK rise (3.36 ns at ss in the macro runs of commit 620b304; at tt, 1.4 V it came at 4.07 ns, a
supply the flow does not time). TRIM reaches the logic's pins 1.62 ns after CLK fall at the slow
corner and 0.56 ns at the fast one, where the macro bench's d_cosim takes 0.1 ns.

## Known limits

Every open item of signoff/pending on the current design, with its figure, and two limits of use:

- ref_error: 50.3 mV at tt against 30 mV (CI run of aa540f9, extracted column), and 26.2 to 29.4 mV
  at the other corners. c0 = 15 is a saturated code at every point, so TRIM = (c1 + c0 + 1) >> 1
  falls a whole code when c1 falls from 4 to 3, as at tt. VREF lies 23 to 50 mV under the replicas'
  midpoint at every macro point. The pattern still reads with 0 errors, with a 1-side margin at SAE
  of at least 63.6 mV.
- sa_offset: 51.4 mV at ff against 40 mV (CI run of aa540f9, schematic, 8 samples), 42.9 mV at fs,
  42.3 at tt, 34.2 at ss and 25.9 at sf. A mean of 13 to 42 mV is common to the 16 sense amplifiers
  of a sample, and sigma(Vos) is 3.9 to 4.1 mV (root mean square over the samples).
- Replica trip: 0.44 LSB at ss and 0.34 LSB at ff against 0.25 LSB (`signoff sim` runs of aa540f9,
  schematic; 0.40 LSB at ss with KLU, as the bench now runs). The compensation of sarep no longer
  balances the kick of the column sense amplifiers, which have none. Five attempts are recorded.
- Sense window gap: the R1 replica's dV at SAE_REP differs from the far column's by 4.66 % at tt
  against 4 %, and by 1.32 to 3.89 % at the other corners (CI run of aa540f9, extracted column). The
  far column's dV at SAE runs ahead of the replica's.
- VREF handover: VREF lies 0.93 LSB from its tap at the reads after READY at fs against 0.25 LSB
  (`signoff sim` runs of aa540f9, schematic; 0.89 LSB with KLU, as the bench now runs). The column
  sense amplifiers without compensation kick VREF harder while the slow string holds it.
- VREF settling at a calibration sense: 0.56 (ff) to 0.93 (tt, 1.4 V) LSB at the eight macro points
  against a design target of 0.25 LSB (CI run of aa540f9 and `signoff sim` runs of aa540f9, extracted
  column), with the cal logic's outputs moving 1.62 ns after CLK fall, as the routed logic does at the
  slow Liberty corner.
- CI time: a macro point takes about 38 to 40 min on one thread and holds about 4.1 GB in ngspice,
  and the eight macro points run in two waves. The CI run of commit 826c796 took 109.2 min on 8 cores,
  against an aim of 30 min and a budget of 10 min a macro point.
- Macro with mismatch: `make macro-mismatch` (the macro at ss and fs, 3 fixed-seed samples each) is
  built but was not run on this design. The extracted column alone reads with 0 errors in 8 mismatch
  samples at ss and at fs (column_errors_mismatch, CI run of aa540f9).
- Crossings: the snm and wm benches ran at the four crossings on this design's cell and met their
  rows (hold and read SNM 546.1 mV at ff_hot_low, write margin 621.3 mV at ss_cold_high). The saoff,
  ladder, leak and replica-path benches ran there only on earlier designs, and the handover bench and
  the macro were not run there.
- Trim drift: one die trimmed at tt, 1.62 V, 0 C and read at 1.98 V, 85 C was run only on an
  earlier design, where it left a 1-side margin at SAE of -84.7 mV; it was not rerun on this
  design, and no per-die limit is set.
- Area: the drawn column is 509.51 um^2 (8.025 x 63.49 um) against a budget of 400 and the cell
  24.0 um^2 against 16. Sixteen columns take 8,152 um^2, more than the 7,687 um^2 of the 256
  sky130_fd_sc_hd__edfxtp_1 flip-flops that the macro replaces, and the periphery is not drawn.
- Q is unknown from power-up until the first sense decision (the first calibration read).
- Noise: the sense noise is an estimate from .noise at one operating point. The read current's
  noise during the RBL's discharge and supply noise are not counted.
