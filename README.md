# sram256

sram256 is a 256-bit (16 words x 16 bits) SRAM hard macro on SKY130 for the sample buffer of a
wearable ECG patch, in place of 256 flip-flops. Its cell is a read-decoupled 9T cell: a small 6T
latch written through both write bitlines, read single-ended through an NMOS on the stored node in
series with a transmission gate, so the latch never sees the read bitline and its read margin equals
its hold margin. One StrongARM a column compares its read bitline with one shared reference, VREF, a
tap of a 4-bit res_high_po ladder decoupled by a MIM capacitor, which the macro trims itself at
power-up by a successive approximation on two replica cells tied to 1 and to 0. Supply 1.62-1.98 V,
0-85 C. Everything analog is hand-written transistor-level SPICE on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1; the calibration logic is synthesisable SystemVerilog.

## Block diagram

```
 CLK EN          A[3:0] WE RE                    D[15:0]
  |   |               |                             |
+-v---v-------+   +---v-------------+         +-----v---------+
| ctrl        |-->| rowdec          |         | wdrv x16      |
| CLKI, ENL,  |   | input latches,  |         | latch D, WBL/ |
| PCHB, pulses|   | 4:16, WR/RD/RDB,|         | WBLB, both low|
| timing repl.|   | RDEN, RDCAL,    |         | with ENL low  |
| -> SAE      |   | replica rows    |         +-----+---------+
+-+-----+-----+   +--+---+---+---+--+               |
  |PCHB |SAE         |WR |RD |RDB|RR1/RR0           |
  |     |         +--v---v---v---|------------------v------------+
  |     |         | 16 x rcol = 16 x bitcell9t + precharge + sa  |--> Q[15:0]
  |     |         +--------------|------------------^------------+
  |     |SAE_REP  +--------------v-------+          | VREF
  |     +-------->| repcol: 2 R1 + 2 R0  |    +-----+-----------------+
  +-------------->| stacks, sarep (2x sa)|    | refladder: res_high_po|
                  +--+-------------------+    | ladder, NMOS footer,  |
              SA_REP |  ^ RDR1/RDR0 select    | 16:1 TG mux, MIM      |
 RSTN ---------+  +--v--+------------------+  +-----^-----------------+
               +->| cal (SystemVerilog):   |--------+ TRIM[3:0]
                  | SAR 4 + 4, midpoint    |--> READY (through dbuf)
                  +------------------------+
```

## Results

All figures are from the schematic (no block is drawn yet), from one CI run of `.ci/run` on a clean
clone of commit "Open-items list: cite the failures notes by title" (`signoff run`, 2868 s of
wall time on 5 cores), except where a row says otherwise. Worst over the row's corners and samples.

| row | limit | worst | at | source | state |
|---|---|---|---|---|---|
| function_tt: bit errors at typical | 0 | 0 | tt | schematic, CI run | met |
| pattern_errors: checkerboard and inverse, every corner | 0 | 0 | all 5 | schematic, CI run | met |
| pattern_errors_1v62 | 0 | 0 | tt, ff at 1.62 V | schematic, CI run | met |
| read_access | 5 ns | 2.14 ns | ss | schematic, CI run | met (schematic; the row asks for the extracted column) |
| ref_error | 30 mV | 23.8 mV | sf | schematic, CI run | met |
| read_energy | 10 pJ | 11.21 pJ | tt | schematic, CI run | open (signoff/pending) |
| hold_snm | 250 mV | 485 mV | sf, 1.62 V, 30 samples | schematic, CI run | met |
| read_snm | 250 mV | 485 mV | sf, 1.62 V, 30 samples | schematic, CI run | met |
| write_margin | 250 mV | 521 mV | fs, 1.98 V, 30 samples | schematic, CI run | met |
| sa_offset | 40 mV | 58.3 mV | ff, 8 samples | schematic, CI run | open (signoff/pending) |
| leakage (array, standby) | 1 uA | 0.987 uA | ff, 1.98 V, 85 C | schematic, CI run | met, with 1.3 % to spare |
| model_agreement, cal_*, flow_* | - | not built | - | - | open (signoff/pending) |
| pattern_1v4 (stretch) | 0 | 0 | tt, 1.4 V | schematic, CI run | met |
| read_snm_320 (stretch) | 320 mV | 485 mV | sf, 1.62 V | schematic, CI run | met |
| column_area (stretch) | - | no layout yet | - | - | not measured |

Also printed by the macro bench in that run (design review): dv_gap_pct (replica against far
cell at SAE) 0.8-3.4 %; dv_far 271-391 mV (0.19-0.22 VDD); vref_settle_lsb 0.24-1.90 LSB (the
review asks 0.25: open); macro standby current (periphery included) 0.47 uA at ff. One macro run
took 16.5-23.2 minutes on one thread in that run (tt 22.7), 24.6 minutes at tt in a `signoff sim`
run of the cut before (design review R11 budgets 20: over).

## signoff

The project needs `signoff`, its sign-off tool (installed on the development machines; `signoff
help`). It is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, which CI prints.

## Two commands on a fresh machine

    make sim BENCH=macro CORNER=tt     # the main job: the whole macro at typical (signoff sim)
    make test                          # the tests of the measurement code and the cal logic

`.ci/run` installs what is missing (apt), builds from source (`make build`), runs `make test`,
prints the open-items list (signoff/pending), and then `signoff run` on each configuration in
signoff/ (`make signoff`, on 5 cores: each macro point holds about 3.6 GB in ngspice, so 8 at once
would not fit in the 23 GB of the development machine). One bench at one corner:
`make sim BENCH=snm CORNER=fs`. `make gen` retypes the generated netlists and the macro stimulus.

## Ports

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V |
| CLK | in | one access per rising edge, 100 MHz, 50% duty |
| EN | in | 1: active. 0: standby: no access, READY low, RBLs precharged, WBLs low, ladder off (VREF at VDD). Taken through a latch transparent while CLK is low (ENL), so EN falling after a rising edge lets that cycle's write complete |
| RSTN | in | to the cal logic: 0 while the supply ramps; its release with EN high starts calibration |
| A[3:0], WE, RE | in | row, write, read; captured at CLK rise. WE with RE: the write wins and Q holds |
| D[15:0] | in | write data, captured at CLK rise |
| Q[15:0] | out | read data, held until the next read (writes and idle cycles leave it) |
| READY | out | 1 once the trim is loaded and EN has been high 2 cycles; WE and RE are ignored while 0 |

Between the analog macro (circuits/sram256.spice) and the cal logic (rtl/sram256_cal.sv):
SA_REP (analog out: the replica SA's decision, 1 when the replica RBL is below VREF) and
CAL_RDR1, CAL_RDR0, CAL_TRIM3..0, CAL_READY (analog in: cal's outputs, each entering the analog
through dbuf, two inverters, so the RTL's polarity is kept).

Setup 0.7 ns before CLK rise, hold 0.3 ns after it.

## The cycle

CLK low: input latches (A, WE, RE, READY, RDR1, RDR0 in rowdec; D in wdrv; EN in ctrl) follow the
pins and the decoder settles; PCHB low precharges every RBL; the SAs are in reset; their SR latches
hold Q. CLK rise: the latches close; PCHB goes off. Write: WR[A] rises for a self-timed pulse
(WPULSE, about 1.7 ns) and the write drivers drive the latched D. Read (RDEN = RE and not WE and
READY): RD[A] rises and RDB[A] falls; a cell holding 1 discharges its RBL, a 0 leaves it at VDD. The
timing replica in ctrl (a dummy RD row and 14 read stacks onto a replica RBL loaded like a column) raises SAE_raw so that a
column RBL reading 1 has fallen about 0.2 VDD at SAE; SAE reaches the column SAs in read and cal cycles
(RDEN or RDCAL), SAE_REP the replica SA in cal cycles only; Q = 1 when RBL < VREF. RD ends one SA
decision after SAE. CLK fall: the latches reopen, SAE falls, PCHB falls.

Calibration: after RSTN release with EN high 2 cycles, cal reads replica row R1 for 4 SAR cycles
(code c1), R0 for 4 (c0), then loads TRIM = (c0 + c1 + 1) >> 1 and raises READY (9 to 10 cycles).
SA_REP is sampled and TRIM moved on CLK fall. EN low before the trim is loaded clears the SAR, which
restarts once EN has been high 2 cycles; after the trim, EN low drops READY, which returns 2 cycles
after EN rises, with TRIM kept.

## Blocks (circuits/, one subcircuit a file)

| block | ports | notes |
|---|---|---|
| bitcell9t | WBL WBLB RBL WR RD RDB VDD VSS | every PMOS at L = 0.25 um for leakage; access 0.42/0.15 against pull-up 0.42/0.25 |
| precharge | RBL PCHB VDD | PMOS precharge, on in standby |
| sa | INP INN SAE Q VDD VSS | StrongARM, NMOS pair (inputs near VDD), current-limited tail, SR latch, Q buffer |
| sarep | INP INN SAE Q VDD VSS | the replica SA: sa with its pair and tail doubled |
| rcol | WR[15:0] RD[15:0] RDB[15:0] WBL WBLB PCHB SAE VREF Q VDD VSS | 16 cells + precharge + sa: the column to be drawn (generated) |
| wdrv | D CLKI ENL WBL WBLB VDD VSS | input latch, inverter drivers; both outputs low with ENL low |
| rowdec | A[3:0] WE RE CLKI READY RDR1 RDR0 WPULSE RPULSE WR[15:0] RD[15:0] RDB[15:0] RR1 RR0 RRB1 RRB0 RDEN RDCAL VDD VSS | input latches, 2:4 predecode, drivers; RDEN = RE and not WE and READY; RDCAL = RDR1 or RDR0; replica-row drivers (generated) |
| ctrl | CLK EN RDEN RDCAL CLKI ENL PCHB WPULSE RPULSE SAE SAE_REP VDD VSS | clock buffer, EN latch (ENL), precharge, write and read pulses, timing replica; SAE gated by RDEN or RDCAL |
| repcol | RR1 RR0 RRB1 RRB0 PCHB SAE_REP VREF SA_REP VDD VSS | replica RBL of two columns' worth: 2 R1 and 2 R0 stacks, 28 cell loads, 2 precharges, sarep |
| refladder | TRIM[3:0] ENL VREF VDD VSS | res_high_po ladder (LSB 0.0135 VDD, top tap VDD - LSB/2), NMOS footer, 4:16 decode, 16:1 TG mux, 298 fF MIM (C_VREF about 350 fF = 16 C_RBL) (generated) |
| dbuf | IN OUT VDD VSS | two inverters from a cal output into the analog |
| sram256 | VDD VSS CLK EN A[3:0] WE RE D[15:0] Q[15:0] READY SA_REP CAL_RDR1 CAL_RDR0 CAL_TRIM[3:0] CAL_READY | top; array typed out by scripts/gen_array.py |

Logic: rtl/sram256_cal.sv (CLK RSTN EN SA_REP -> RDR1 RDR0 TRIM[3:0] READY), simulated in the macro
bench by d_cosim on Icarus; its own Icarus test is tests/cal_tb.sv (`make test`).

## Benches (benches/)

| bench | prints | rows |
|---|---|---|
| macro | errors, t_access_ns, ref_error_mv, e_read_pj; for the review dv_rep_mv, dv_far_mv, dv_gap_pct, vref_settle_lsb | function_tt, pattern_errors, pattern_errors_1v62, read_access, ref_error, read_energy, pattern_1v4 |
| snm | hold_mv, read_mv (benches/butterfly.py) | hold_snm, read_snm, read_snm_320 |
| wm | write_mv | write_margin |
| saoff | offset_mv, the worst of 16 sa (benches/saoff.py) | sa_offset |
| leak | array_ua, cell_na, macro_ua | leakage |

Docs: "Design failures met, and their fixes" (doc/, one entry a failure: symptom, cause, fix,
and the run that showed the fix) and "Review table of sram256" (doc/, one row a finding of the
design review and a case of the second review, with the run that shows it).
