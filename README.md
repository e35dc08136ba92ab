# sram256

sram256 is a 256-bit (16 words x 16 bits) SRAM hard macro on SKY130 for the sample buffer of a
wearable ECG patch, in place of 256 flip-flops. Its cell is a read-decoupled 9T cell: a small 6T
latch written through both write bitlines, read single-ended through an NMOS on the stored node in
series with a transmission gate, so the latch never sees the read bitline and its read margin equals
its hold margin. One StrongARM a column compares its read bitline with one shared reference, VREF, a
tap of a 4-bit res_high_po ladder decoupled by a MIM capacitor, which the macro trims itself at
power-up by a successive approximation on two replica cells tied to 1 and to 0. Supply 1.62-1.98 V,
0-85 C. Everything analog is hand-written transistor-level SPICE on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1; the calibration logic is synthesisable SystemVerilog. The read column
(16 cells, precharge and sense amplifier) is drawn (layout/rcol.py) and every bench that
instantiates it simulates its extracted netlist.

## Block diagram

```
 CLK EN          A[3:0] WE RE                    D[15:0]
  |   |               |                             |
+-v---v-------+   +---v-------------+         +-----v---------+
| ctrl        |-->| rowdec          |         | wdrv x16      |
| CLKI, ENL,  |   | input latches,  |         | latch D, WBL/ |
| PCHB, pulses|   | 4:16, WR/RD/RDB,|         | WBLB, both low|
| timing repl.|   | RDEN, RDCAL,    |         | unless WEN    |
| -> SAE      |   | replica rows    |         +-----+---------+
+-+-----+-----+   +--+---+---+---+--+               |
  |PCHB |SAE         |WR |RD |RDB|RR1/RR0           |
  |     |         +--v---v---v---|------------------v------------+
  |     |         | 16 x rcol (drawn) = 16 x bitcell9t +          |--> Q[15:0]
  |     |         |   precharge + sa                              |
  |     |         +--------------|------------------^------------+
  |     |SAE_REP  +--------------v-------+          | VREF
  |     +-------->| repcol: 4 R1 + 2 R0  |    +-----+-----------------+
  +-------------->| stacks, 3 kick       |    | refladder: res_high_po|
                  | replicas, sarep      |    | ladder, NMOS footer,  |
                  +--+-------------------+    | 16:1 TG mux, MIM      |
              SA_REP |  ^ RDR1/RDR0 select    +-----^-----------------+
 RSTN ---------+  +--v--+------------------+        |
               +->| cal (SystemVerilog):   |--------+ TRIM[3:0]
                  | SAR 4 + 4, midpoint    |--> READY (through dbuf)
                  +------------------------+
```

## Results

The CI run: `.ci/run` on a clean clone of commit aa540f9 with an empty HOME (`make test`, then
`signoff run` on signoff/sram256.toml and signoff/rcol.toml side by side). The later commits change
documents, and run the replica-path and handover benches with KLU and bypass, which cuts their time
by a third (their rows are open; at fs the handover figure moved from 0.93 to 0.89 LSB, `signoff sim`
handover on the committed design). Every block is simulated from its schematic except the read column, which is drawn
and extracted (C only) in every bench that instantiates it: the macro, leak, model and column benches
read the extracted column ("extracted" below). Model figures come from the real-number model on the
model bench's block runs at the corner. Worst over the row's corners and samples.

| row | limit | worst | at | source | run | state |
|---|---|---|---|---|---|---|
| function_tt: bit errors at typical | 0 | 0 | tt | extracted column | CI | met |
| pattern_errors: checkerboard and inverse, every corner | 0 | 0 | all five | extracted column | CI | met |
| pattern_errors_1v62 | 0 | 0 | tt, ff at 1.62 V | extracted column | CI | met |
| read_access | 5 ns | 3.95 ns | ss | extracted column | CI | met (3.34 sf, 3.16 fs, 2.53 tt, 1.83 ff) |
| ref_error | 30 mV | 50.3 mV | tt | extracted column | CI | open (29.4 fs, 29.2 sf, 26.6 ff, 26.2 ss; signoff/pending) |
| read_energy | 10 pJ | 8.78 pJ | tt | extracted column | CI | met (11.00 at ff; 10.42 at tt with the column SA's enable buffer and kick compensation) |
| hold_snm, read_snm | 250 mV | 485.0 mV | sf, 1.62 V, 30 samples | schematic | CI | met |
| write_margin | 250 mV | 521.4 mV | fs, 1.98 V, 30 samples | schematic | CI | met |
| sa_offset | 40 mV | 51.4 mV | ff, 8 samples | schematic | CI | open (42.9 fs, 42.3 tt, 34.2 ss, 25.9 sf): a mean of 13 to 42 mV common to a sample's 16 SAs, and a sigma of 3.9 to 4.1 mV (root mean square over the samples) (signoff/pending) |
| leakage (array, standby) | 1 uA | 0.059 uA | ff, 1.98 V, 85 C | extracted column | CI | met (0.062 uA with the compensated SA, CI run of 826c796) |
| model_agreement: model against transistors on read access | 15 % | 1.00 % | fs | model; transistor run with the extracted column | CI; `signoff sim` model at ff (build/s_model_ff) | met (0.78 % ff, 0.60 % ss, 0.22 % tt; sf not yet read at this writing) |
| cal_bench_failures, cal_reset_unknowns | 0 | 0 | - | model with the cal logic, Icarus | CI | met |
| cal_cycles | 10 | 9.95 | - | model with the cal logic, Icarus | CI | met |
| flow_violations | 0 | 0 | slow and fast Liberty | OpenROAD flow | CI | met |
| flow_setup_slack, flow_hold_slack | 0 ns | 0.147 and 0.209 ns | slow and fast Liberty, 5 % derate | OpenROAD flow | CI | met |
| pattern_1v4 (stretch) | 0 | 0 | tt, 1.4 V | extracted column | CI | met |
| read_snm_320 (stretch) | 320 mV | 485.0 mV | sf, 1.62 V, 30 samples | schematic | CI | met |
| column_area (stretch) | - | 509.51 um^2 | - | drawn | CI | printed (rcol, 8.025 x 63.49 um) |
| column_errors, column_errors_mismatch (signoff/rcol.toml) | 0 | 0 | all five; ss and fs with 8 samples | extracted column | CI | met (SIGNOFF PASS) |

Rows of the project's own:

| row | limit | worst | at | source | run | state |
|---|---|---|---|---|---|---|
| trim_code_c1, _1v62, _1v4: c1 in 2..13 | 2..13 | 2 | sf | extracted column | CI | met (3 at tt, ss and at tt at 1.62 and 1.4 V; 4 ff and ff at 1.62 V; 5 fs) |
| dv_gap: replica against far column at SAE | 4 % | 4.66 % | tt | extracted column | CI | open (3.89 sf, 3.44 ss, 2.34 ff, 1.32 fs) |
| dv_gap_1v62, dv_gap_1v4 | 4 % | 1.71 % | ff at 1.62 V | extracted column | CI | met (0.72 tt at 1.62 V; 0.00 tt at 1.4 V) |
| zero_gap, _1v62, _1v4: R0 against the array's lowest 0-RBL | 10 mV | 8.7 mV | sf | extracted column | CI | met (2.3 to 6.4 at the other corners, 8.0 tt and 3.5 ff at 1.62 V, 4.2 tt at 1.4 V) |
| vref_spread, _1v62, _1v4: VREF at SAE over the pattern reads | 0.5 LSB | 0.43 LSB | ff at 1.62 V | extracted column | CI | met (0.27 to 0.41 at the five corners, 0.32 tt at 1.62 V, 0.39 tt at 1.4 V) |
| replica_trip | 0.25 LSB | 0.44 LSB | ss | schematic | `signoff sim` reptrip at ss and ff (build/s2_rt_ss, build/s2_rt_ff) | open (0.34 ff; 0.40 at ss with KLU, as the committed bench runs; tt, fs and sf from the CI run) |
| vref_tau: the fast string | 1.5 ns | 1.34 ns | ss | schematic, with the redrawn column's VREF wire | `signoff sim` ladder at ss (build/s_la_ss) | met at ss; the other corners, faster, from the CI run |
| ref_tap_match: slow against fast taps | 0.1 LSB | 0.077 LSB | fs, 8 samples | schematic | CI run of 826c796 (compensated SA) | met there; this design's from the CI run of aa540f9, not ended at this writing |
| vref_handover: VREF at the reads after READY | 0.25 LSB | 0.93 LSB | fs | schematic | `signoff sim` handover at fs (build/s_ho_fs) | open (0.89 with KLU, as the committed bench runs; the other corners from the CI run) |
| leak_settled | 5 % | 0.44 % | ff | extracted column | CI | met |
| model_access | 5 ns | 3.90 ns | ss | model | CI | met (3.12 fs, 2.47 tt, 1.82 ff; sf not yet read at this writing) |
| model_standby | 1 uA | 0.51 uA | ff | model | `signoff sim` model at ff | met |
| sense_noise: 4 sigma of the sense noise | 9 mV | 2.37 mV | fs | estimate from .noise | CI | met (1.85 to 2.14 at the other corners) |

The macro bench also prints, for the design review (extracted column; margins in mV, the 0-RBL gap
in mV, the VREF spread in LSB). The five corners are the CI run's, equal to the `signoff sim` runs of
the same decks (build/m_tt and so on); the three points at 1.62 and 1.4 V are those `signoff sim`
runs (build/m_tt162, build/m_ff162, build/m_tt14), whose CI runs had not ended at this writing. The
rows above that name these points take their figures from the same runs:

| point | dv_far_mv (VDD) | margin_1 | margin_0 | c1, c0, TRIM | vref_settle_lsb | zero_gap | vref_spread | dv_gap_pct | e_read_pj |
|---|---|---|---|---|---|---|---|---|---|
| tt | 230.8 (0.128) | 80.2 | 160.8 | 3, 15, 9 | 0.62 | 4.4 | 0.34 | 4.66 | 8.78 |
| ss | 235.1 (0.145) | 97.6 | 149.1 | 3, 15, 9 | 0.63 | 6.4 | 0.31 | 3.44 | 6.99 |
| ff | 228.2 (0.115) | 88.0 | 146.3 | 4, 15, 10 | 0.56 | 2.8 | 0.33 | 2.34 | 11.00 |
| fs | 177.0 (0.109) | 63.6 | 120.0 | 5, 15, 10 | 0.57 | 2.3 | 0.41 | 1.32 | 7.23 |
| sf | 229.1 (0.141) | 91.6 | 150.0 | 2, 15, 9 | 0.67 | 8.7 | 0.27 | 3.89 | 6.89 |
| tt, 1.62 V | 208.0 (0.128) | 73.9 | 147.5 | 3, 15, 9 | 0.58 | 8.0 | 0.32 | 0.72 | 7.02 |
| ff, 1.62 V | 183.1 (0.113) | 70.7 | 122.3 | 4, 15, 10 | 0.59 | 3.5 | 0.43 | 1.71 | 7.14 |
| tt, 1.4 V | 181.2 (0.129) | 64.1 | 129.6 | 3, 15, 9 | 0.93 | 4.2 | 0.39 | 0.00 | 5.15 |

The margins on the reads right after a flip equal or exceed these at every point. At tt, 1.4 V (a
stretch point, outside the supply range) read access is 4.72 ns.

A 1 lies below VREF and a 0 above it at SAE at every point. The window spreads from 0.109 VDD at fs
to 0.145 VDD at ss (dV of the far column at SAE). R0 carries four columns' read ports, precharges
and PCHB and SAE coupling, so V0 follows the array's 0 level, 14 to 22 mV above VDD; that lies above
the ladder's top tap, so c0 = 15 is a saturated code, and VREF at the first read lies 23 to 50 mV under
the replicas' midpoint at every point (ref_error; Design failures met, "Trim: ref_error 50.3 mV at tt
with the column SA without compensation").

read_energy is the supply energy of the macro averaged over the 32 pattern read cycles of the macro
bench (CLK rise to the next CLK rise). In those cycles every input pin moves at the setup and hold
edges; the row decoder's latches follow A, WE and RE while CLK is low, but the write drivers hold
their WBLs low (WEN is gated by CLKI) and the write pulse does not fire, so the energy is the clock and
control, the decoder, one RD row, the 16 RBLs and their precharge, the 16 column StrongARMs, the slow
string's 12.5 uA for the cycle, the reference's hold logic, and Q. A truncated macro run at tt (nine
pattern reads, each block on its own 0 V source; not kept) put the read of the design with the column
SA's enable buffer and kick compensation at 10.46 pJ: the 16 columns 5.85 (0.34 to 0.36 a sense
amplifier with its Q buffer), ctrl 2.88, the row decoder 0.89, the write drivers 0.44, the reference
0.39; without the buffer and the compensation's switching, 8.90 pJ (the columns 4.38, ctrl 2.80).

The real-number model (rtl/sram256_model.sv, doc/model.md) against its transistor run (the far
column, extracted, with every load of the read path) and the macro (the CI run of aa540f9 at tt and
ss and fs; `signoff sim` model at ff on the committed design, build/s_model_ff; sf had not been read
from the CI run at this writing):

| corner | model t_access_ns | transistor run | access_error_pct | macro read_access | model ref_error_mv | model leak_ua |
|---|---|---|---|---|---|---|
| tt | 2.472 | 2.477 | 0.22 | 2.525 | 1.0 | 0.0076 |
| ss | 3.900 | 3.924 | 0.60 | 3.948 | 8.7 | 0.0045 |
| ff | 1.815 | 1.829 | 0.78 | 1.825 | 10.8 | 0.51 |
| fs | 3.115 | 3.146 | 1.00 | 3.161 | 16.6 | 0.26 |

The model's ref_error is static (no kickback or settling) and is not held to the macro's.

## signoff

The project needs `signoff`, its sign-off tool (installed on the development machines; `signoff
help`). It is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, which CI prints.

## Two commands on a fresh machine

    make sim BENCH=macro CORNER=tt     # the main job: the whole macro at typical (signoff sim)
    make test                          # the tests of the measurement code and the cal logic

`.ci/run` installs what is missing (apt packages, and KLayout's Python module where the Python
that draws the layout lacks it), builds the cal logic and the column's GDS (`make build layout`),
runs `make test`, prints the open-items list (signoff/pending), and then `signoff run` on each
configuration in signoff/ (`make signoff`). One bench at one corner: `make sim BENCH=snm
CORNER=fs`. `make gen` retypes the generated netlists and the macro stimulus. `make flow` takes the
cal logic through the OpenROAD flow ($FLOW_HOME). `make plots RUN=<run folder>` draws the datasheet's
PNGs from a run folder (by default build/signoff/sram256, what `make signoff` leaves), with
matplotlib from PyPI in build/plotenv.

Run time and memory: one macro point (the whole macro at transistor level, 925.5 ns of it) holds about
4.1 GB in ngspice and takes about 38 to 40 min on one thread with five at a time (a tt point took 38.7
min in `signoff sim` on a loaded machine). Because of the memory, `make signoff` runs 5 jobs at once
(SIGNOFF_JOBS) on the 23 GB of the development machine, and the column's configuration beside it on
the 3 other cores (COLUMN_JOBS); the eight macro points run in two waves, and the other points wait
for a worker. The largest process is a macro point (4.1 GB). The CI run of aa540f9 had not ended when this was written: its
first wave of macro points ended about 43 min in, the second was due about 85 min in, and the queue
of small benches after it takes it to about two hours, while the column's configuration, done in 5
min, leaves three cores idle (aim 30, ceiling 120; the CI run of 826c796 took 109.2, and the post-stop CI of 96df21f timed out).
The memory per transistor is the kit's: its transistor is a subcircuit carrying 48 binned .model
cards, which ngspice keeps for every instance (0.8 MB; the same device with one shared card takes 0.01
MB), and signoff's header includes the kit's model files as they are. The design review's budget of
10 min a point is not met (signoff/pending: ci_time).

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

CLK low: the input latches (A, WE, RE, READY, RDR1, RDR0 in rowdec; D in wdrv; EN in ctrl) follow
the pins and the decoder settles, but WEN, the write drivers' enable, is gated by CLKI, so nothing
moves on the WBLs; PCHB low precharges every RBL; the SAs are in reset; their SR latches hold Q.
CLK rise: the latches close; PCHB goes off. Write: WR[A] rises for a self-timed pulse (WPULSE,
about 1.7 ns, made in write cycles only) and the write drivers drive the latched D; inside that pulse,
after the cell has flipped, RD[A] rises for about 0.6 ns (WEND), so that the read stack's middle node
of each cell now holding 0 charges from the floating RBL, which precharge restores while CLK is low
(a first read after a write then sees the same 0 level as any other). Read (RDEN = RE and not WE and READY):
RD[A] rises and RDB[A] falls; a cell holding 1 discharges its RBL, a 0 leaves it at VDD. The timing
replica in ctrl (a dummy RD row wired as an array row of the drawn column, and 14 read stacks onto a
replica RBL with a 38 fF MIM) falls about 5 times as fast as a column RBL reading 1; a ratioed
inverter sized to trip near VDD/2, squared by two more, raises SAE_raw, and SAE follows when a column
RBL reading 1 has fallen 0.12-0.17 VDD (see Results); SAE reaches the column SAs
in read and cal cycles (RDEN or RDCAL), SAE_REP the replica SA and the kick replicas in cal cycles
only; Q = 1 when RBL < VREF. RD ends one SA decision after SAE, and the dummy row of the timing
replica ends as SAE_RAW rises. CLK fall: the latches reopen, SAE falls, PCHB falls.

Calibration: after RSTN release with EN high 2 cycles, cal reads replica row R1 for 4 SAR cycles
(code c1), R0 for 4 (c0), then loads TRIM = (c0 + c1 + 1) >> 1 and raises READY (9 to 10 cycles).
SA_REP is sampled and TRIM moved on CLK fall; the routed cal logic moves TRIM and READY up to 1.62 ns
after it (slow Liberty corner), and the macro bench gives its d_cosim model that delay. EN low before the trim is loaded clears the SAR, which
restarts once EN has been high 2 cycles; after the trim, EN low drops READY, which returns 2 cycles
after EN rises, with TRIM kept.

In a calibration read the 16 column SAs fire on VREF with their RBLs at VDD, and each kicks VREF by
an amount that depends on VDD - VREF, so on the code under trial. The replica RBL carries three kick
replicas, column SAs in the same state with the replica RBL in VREF's place, so that it takes the same
kick at every code.

The reference has two speeds. While READY is low, and for one more CLK fall after READY rises (so that
the handover happens on a static code), VREF is held by a fast string of 3.6 kohm (about 500 uA at
tt) whose time constant at the deepest tap is at most 1.5 ns. After that a slow string of the same
devices, each segment's five parallel units put as eight in series (40 times the resistance, 12.5 uA
at tt), holds it through its own mux. Each mux reaches VREF through a pfet that is open from SAE's
rise until about 1.1 ns after SAE falls, once the sense amplifiers have reset: the 16 SAs pull VREF
down by 0.2 to 0.35 V while SAE is high and return that charge at their reset, onto VREF alone, so
VREF comes back to the level it left whichever string holds it, where a string much slower than the
cycle would otherwise hold VREF's average, not its level before SAE, on the tap. A negative-edge flip-flop on CLKI delays READY by one fall for the select. With EN low both
footers are off and VREF parks at VDD.

## Blocks (circuits/, one subcircuit a file)

| block | ports | notes |
|---|---|---|
| bitcell9t | WBL WBLB RBL WR RD RDB VDD VSS | every PMOS at L = 0.25 um for leakage; access 0.42/0.15 against pull-up 0.42/0.25; read nfet 0.42/4 sets the RBL's slew |
| precharge | RBL PCHB VDD | PMOS precharge, on in standby |
| sa | INP INN SAE Q VDD VSS | StrongARM, NMOS pair 5/0.5 (inputs near VDD), latch nfets 2.5/0.35, current-limited tail 0.84/0.5, 1.3/0.5 loads on each input (no kick compensation, no local SAE buffer), equal inverters into a NOR SR latch, Q buffer (doc/sense_amplifier.md) |
| sarep | INP INN SAE Q VDD VSS | the replica SA: the earlier column SA (local SAE buffer, kick compensation) with its buffer's second stage, compensation and core doubled |
| rcol | WR[15:0] RD[15:0] RDB[15:0] WBL WBLB PCHB SAE VREF Q VDD VSS | 16 cells + precharge + sa: the drawn column (layout/rcol.py, netlist generated) |
| wdrv | D CLKI WEN WBL WBLB VDD VSS | input latch, inverter drivers; both outputs low with WEN low |
| rowdec | A[3:0] WE RE CLKI READY RDR1 RDR0 WPULSE RPULSE WR[15:0] RD[15:0] RDB[15:0] RR1 RR0 RRB1 RRB0 RDEN RDCAL WEN VDD VSS | input latches, 2:4 predecode, drivers; RDEN = RE and not WE and READY; RDCAL = RDR1 or RDR0; WEN = WE and READY, gated by CLKI; replica-row drivers; WEND, a read pulse on the written row inside each write; the row wires are the drawn column's (generated) |
| ctrl | CLK EN RDEN RDCAL WEN CLKI ENL PCHB WPULSE RPULSE SAE SAE_REP VDD VSS | clock buffer, EN latch (ENL), precharge, the write pulse timed from WEN (write cycles only), the read pulse, timing replica (14 stacks, 38 fF MIM, a detector tripping near VDD/2, its dummy row cut at SAE_RAW); SAE gated by RDEN or RDCAL |
| repcol | RR1 RR0 RRB1 RRB0 PCHB SAE_REP VREF SA_REP RBL VDD VSS | replica RBL: 4 R1 and 2 R0 stacks, 58 cell loads (with the stacks, the 64 read ports of four columns), 4 precharges, the PCHB-to-RBL and SAE-to-RBL coupling of four extracted columns, 3 kick replicas (sa), sarep, and a 38 fF MIM, so that it carries four drawn columns' C; replica rows wired as an array row of the drawn column |
| refladder | TRIM[3:0] ENL READY CLKI SAE VREF VDD VSS | two res_high_po strings of the same ratios (LSB 0.0135 VDD, top tap VDD - LSB/2): fast, about 500 uA at tt, while READY is low and one CLK fall after, with a 16:1 TG mux of 20/0.25 pfets; slow, 12.5 uA at tt, with a pfet mux; each mux behind a hold switch open from SAE's rise until the SAs have reset; NMOS footers, 4:16 decode, speed-select flip-flop, 258 fF MIM (generated) |
| dbuf | IN OUT VDD VSS | two inverters from a cal output into the analog |
| sram256 | VDD VSS CLK EN A[3:0] WE RE D[15:0] Q[15:0] READY SA_REP CAL_RDR1 CAL_RDR0 CAL_TRIM[3:0] CAL_READY | top; array typed out by scripts/gen_array.py |

Logic: rtl/sram256_cal.sv (CLK RSTN EN SA_REP -> RDR1 RDR0 TRIM[3:0] READY), simulated in the macro
bench by d_cosim on Icarus; its own Icarus test is tests/cal_tb.sv (`make test`); flow/ takes it
through the stock OpenROAD flow. Model: rtl/sram256_model.sv, the macro as a real-number
SystemVerilog model for chip simulations, with the cal logic inside and every parameter from a file
that the model bench writes at its corner (doc/model.md).

Layout: layout/rcol.py draws the read column under the kit's logic rules: 16 cells, the precharge
and the sense amplifier, whose input pair is two cross-coupled quads with dummies, 8.025 x 65.525 um
(525.84 um^2); the sense amplifier and precharge take 16.3 um of it, with their tracks drawn over the
devices and the tail in the pair's rows. `make layout` builds build/rcol.gds; doc/rcol_layout.png is drawn from it by
doc/rcol_layout.py. The cell is 24.0 um^2; the read nfet's L = 4 um sets its width.

## Benches (benches/)

| bench | prints | rows |
|---|---|---|
| macro | errors, t_access_ns, ref_error_mv, e_read_pj; for the design review dv_rep_mv, dv_far_mv, dv_gap_pct, vref_settle_lsb, c1, c0, trim, margin_1_mv, margin_0_mv, the array's 0-RBL at SAE (rbl0_median_mv, rbl0_worst_mv, against VDD) beside V0 (v0_mv) and their gap zero_gap_mv, both margins on the reads right after a flip, vref_spread_lsb over the 32 pattern reads | function_tt, pattern_errors, pattern_errors_1v62, read_access, ref_error, read_energy, pattern_1v4, trim_code_c1, trim_code_c1_1v62, trim_code_c1_1v4, dv_gap, dv_gap_1v62, dv_gap_1v4, zero_gap, zero_gap_1v62, zero_gap_1v4, vref_spread, vref_spread_1v62, vref_spread_1v4 |
| snm | hold_mv, read_mv (benches/butterfly.py) | hold_snm, read_snm, read_snm_320 |
| wm | write_mv | write_margin |
| saoff | offset_mv, the worst of 16 sa firing together (benches/saoff.py) | sa_offset |
| leak | array_ua, cell_na, macro_ua, window_change_pct, after 16 us of standby | leakage, leak_settled |
| ladder | tau_ns, settle_ns, lsb_pct, ladder_ua on the fast string after the 15-to-0 code step | vref_tau |
| ladder_match | tap_diff_lsb: every slow tap, and VREF held by the slow string at every code, against the fast tap, from operating points | ref_tap_match |
| handover | VREF against its tap at the SAE of the read right after READY (fast string) and of the 8 reads after it (slow string), with ctrl, repcol and 16 column SAs; TRIM and READY 1.62 ns after CLK fall | vref_handover |
| reptrip | trip_error_lsb: the replica SA's clocked trip against a static replica RBL level, codes 3 and 12 (benches/reptrip.py) | replica_trip |
| colbench | errors, margins and sense time of the extracted column with real drivers (signoff/rcol.toml) | column_errors, column_errors_mismatch |
| model (command, benches/model.py) | the model's parameters from block runs at the corner (leakage, periphery, offsets, the extracted column), the model's t_access_ns, leak_ua, ref_error_mv in Icarus, and a short transistor run of the far column with every load of the read path: transistor_t_access_ns, access_error_pct | model_agreement, model_access, model_standby |
| calbench (command, benches/calbench.py, no corners) | failures, cycles, reset_unknowns (the cal logic's outputs, READY, and Q from the first SA decision on), q_unknowns_unread: nine replica-level cases around the model with the cal logic inside | cal_bench_failures, cal_cycles, cal_reset_unknowns |
| flow (command, flow/run.sh, no corners) | violations, setup_slack_ns, hold_slack_ns of rtl/sram256_cal.sv through the stock OpenROAD flow (sky130hd, 100 MHz, slow and fast Liberty, 5 % derate) | flow_violations, flow_setup_slack, flow_hold_slack |
| noise | the sense amplifier's input-referred noise, VREF's and the RBL's, from .noise; margin_4sigma_mv | sense_noise |

Outside CI (make targets, results in the tables below): `make crossings` (the short benches and the
macro at the four crossings), `make macro-mismatch` (the macro at ss and fs, 3 fixed-seed mismatch
samples each), `make trim-drift` (one die trimmed cold at 1.62 V and read hot at 1.98 V, and back).

### Results outside CI

Crossings (`signoff sim` on signoff/sweeps/crossings.toml, one bench at a time; schematic, with the
extracted column where a bench has it):

| bench and row | crossing | worst | limit | design |
|---|---|---|---|---|
| snm: hold_snm, read_snm (1.62 V, 30 samples) | ff_hot_low | 546.1 mV | 250 mV | as built |
| wm: write_margin (1.98 V, 30 samples) | ss_cold_high | 621.3 mV | 250 mV | as built |
| saoff: sa_offset (8 samples) | ss_cold_high | 17.2 mV | 40 mV | an earlier sense amplifier (6/0.5 pair, with kick compensation) |
| ladder: vref_tau | ss_cold_high, ff_rc_high | 1.68 ns | 1.75 ns | before the SAE buffer's L = 0.25 (the bench holds its sense amplifiers in reset) |
| leak: leakage | ff_rc_high | 3.40 uA | 1 uA | before the SAE buffer's L = 0.25: the finding that led to it (Design failures met, "Standby leakage: the sense amplifier's enable buffer"); not rerun |
| reptrip: replica_trip | ss_rc_low | 0.85 LSB (0.32 at ss_cold_high, 0.37 at ff_hot_low, trip outside the +-0.8 LSB sweep at ff_rc_high) | 0.25 LSB | before the replicas' loads from the extracted column |
| macro | - | not run | - | - |

Macro with mismatch (`make macro-mismatch`): built, not run on this design.

Trim drift (`make trim-drift`, on an earlier design: before the SAE buffer's L = 0.25 and the replicas' loads from the extracted column; not rerun): the macro at tt,
1.62 V, 0 C gave c1 = 1, TRIM = 8, ref_error 41.3 mV and errors 0; at tt, 1.98 V, 85 C c1 = 3,
TRIM = 9, ref_error 20.6 mV and errors 0. The code trimmed at one point and used at the other
leaves a 1-side margin at SAE of -84.7 mV (trimmed cold and low, read hot and high) and -49.0 mV
(the other way), with dV_far/VDD moving by 0.0028 between the two points. Both margins are negative
because of the small sense window of R26 (Design review of sram256), not because of the drift, which
is one LSB of code.

## Documents

- doc/design_review.rst: the review table, one row a finding of the design reviews, with its fix,
  the test or run that covers it and that run's result.
- doc/failures.md: "Design failures met, and their fixes", one entry a failure.
- doc/sense_amplifier.md: the sense amplifier, its devices and its offset budget.
- doc/datasheet.md: the macro's datasheet, every row at every corner with its source and run.
- doc/model.md: the real-number model, its parameter file and its bench.
