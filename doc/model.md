# Real-number model

## Design

`rtl/sram256_model.sv` is a real-number SystemVerilog model of sram256 for chip simulations. It holds
the 16 x 16 array as stored words, decides each read the way the column sense amplifiers do, from
the read-bitline level at SAE against VREF, and contains the product's own calibration logic,
`rtl/sram256_cal.sv`, which finds its trim codes from the model's replica levels. Every figure of
the model comes from a parameter file written by block runs at one corner (the model bench, below);
none is typed into the model. Icarus Verilog (`iverilog -g2012`) compiles it.

| port | dir | meaning |
|---|---|---|
| VDD | in, real | supply in volts |
| CLK | in | one access per rising edge |
| EN | in | 1: active. 0: standby, no access, READY low, VREF parked at VDD |
| RSTN | in | to the calibration logic: its release with EN high starts calibration |
| A[3:0], WE, RE | in | row, write, read; taken at CLK rise. WE with RE: the write wins and Q holds |
| D[15:0] | in | write data, taken at CLK rise |
| Q[15:0] | out | read data, held until the next read |
| READY | out | the calibration logic's READY |

## Parameter file

The plusarg `+params=PATH` names the file. Each line holds one key and one value separated by
blanks, in the unit that the key's name ends with; `#` starts a comment, and blank lines are
skipped. A missing file, a missing, unknown or repeated key, or a line that is not one key and one
number stops the simulation with `$fatal`.

| key | unit | meaning |
|---|---|---|
| vdd_v | V | supply of the block runs that wrote the file |
| lsb_v | V | ladder step |
| vref_top_drop_v | V | VDD - VREF at code 15 |
| tau_vref_ns | ns | time constant of VREF through the mux after a code step |
| dv_r1_v | V | drop of the R1 replica RBL below VDD at SAE_REP |
| dv_r0_v | V | drop of the R0 replica RBL below VDD at SAE_REP |
| sarep_offset_v | V | replica SA offset; positive means that it reads the RBL higher than it is |
| dv_col1_v | V | drop of the far column's RBL below VDD at SAE, cell holding 1 |
| dv_col0_v | V | drop of the far column's RBL below VDD at SAE, cell holding 0 |
| sa_offset_v | V | column SA offset, same sign as sarep_offset_v |
| t_clk_in_ns | ns | CLK pin to CLKI, the clock buffer |
| t_rd_far_ns | ns | CLKI to RD at the far cell, through the read pulse, the decoder and the row wire |
| t_develop_ns | ns | RD at the far cell to SAE at the column SAs, the timing replica |
| t_sense_1_ns | ns | SAE to the SA's SR latch output, read of 1 |
| t_sense_0_ns | ns | SAE to the SA's SR latch output, read of 0 |
| t_qbuf_1_ns | ns | SR latch output to Q into the macro's Q load, Q rising |
| t_qbuf_0_ns | ns | SR latch output to Q into the macro's Q load, Q falling |
| leak_cell_na | nA | one cell in standby, mean of its two states |
| leak_column_na | nA | a column's precharge and sense amplifier in standby |
| leak_periphery_standby_ua | uA | decoder, control, write drivers, ladder, replica column and cal buffers, EN low |
| leak_periphery_active_ua | uA | the same with EN high and CLK stopped low, the ladder's current included |

Times are taken at 50 % of VDD. Voltages hold at vdd_v, and the model scales the levels
(lsb_v, vref_top_drop_v, dv_r1_v, dv_r0_v, dv_col1_v, dv_col0_v) by VDD / vdd_v, as the ladder and
the timing replica do.

## Equations

Ladder tap k, with s = VDD / vdd_v:

    VREF(k) = VDD - s * (vref_top_drop_v + (15 - k) * lsb_v)

VREF moves to VREF(TRIM) when TRIM or the latched EN moves, and to VDD in standby, with the time
constant tau_vref_ns from the level that it had.

Read of a cell holding b at the far column, and the sense amplifier's decision at SAE:

    V_RBL = VDD - s * (b ? dv_col1_v : dv_col0_v)
    Q     = (V_RBL + sa_offset_v < VREF(t_SAE))

Read access, CLK rise to Q at 50 %:

    t_SAE    = t_clk_in_ns + t_rd_far_ns + t_develop_ns
    t_access = t_SAE + (Q ? t_sense_1_ns + t_qbuf_1_ns : t_sense_0_ns + t_qbuf_0_ns)

A calibration read fires the replica row that cal selects, R1 or R0, along the same path, and the
replica SA gives

    SA_REP = (VDD - s * dv_rX_v + sarep_offset_v < VREF(t_SAE))

at t_SAE + t_sense, held until the next calibration read. The reference error of the trim is

    ref_error = |VREF(TRIM) - (V_R1 + V_R0) / 2|

with V_R1 and V_R0 the replica levels of the last trials, taken when READY rises.

Supply current, standby and active:

    I_standby = 256 * leak_cell_na + 16 * leak_column_na + leak_periphery_standby_ua
    I_active  = 256 * leak_cell_na + 16 * leak_column_na + leak_periphery_active_ua

These hold with CLK held low; the model carries no switching current.

## Behaviour

| case | model |
|---|---|
| power-up | every stored bit, Q and SA_REP unknown until written or read; no reset defines Q |
| calibration read | the 16 column SAs fire too, with every RBL at VDD: Q goes to 0, as in the macro runs |
| WE and RE in one cycle | the write is done, Q holds |
| WE or RE while READY is low | ignored |
| EN low at CLK rise (latched while CLK is low) | no access; READY low; VREF parks at VDD |
| RSTN low | the calibration logic restarts; the array keeps its contents |
| CLK falls before SAE | the read's Q bits become unknown |
| read of an unwritten word | Q unknown |

The model exposes its figures as variables for benches: `t_access_1_ns`, `t_access_0_ns`,
`ref_error_v`, `leak_standby_ua`, `leak_active_ua` and `supply_ua` (the current of the present
state).

## Model bench

The command bench `model` (`benches/model.py`, signoff/sram256.toml) runs at each corner. Its block
runs simulate the schematics of the leaf blocks and the drawn column's extracted netlist that signoff
gives ($SIGNOFF_NETLIST), with the corner's models ($SIGNOFF_HEADER), one ngspice on one thread at
a time, in the run's folder. Each writes its figures into `model.params` there.

| run | deck | circuit | figures |
|---|---|---|---|
| leakage | benches/model_leak.sp | one cell holding 1 and one holding 0; a precharge and sense amplifier; ctrl, rowdec, refladder, repcol, 16 wdrv and 7 dbuf with EN low, then EN high and CLK low | leak_cell_na, leak_column_na, leak_periphery_standby_ua, leak_periphery_active_ua |
| periphery | benches/model_periphery.sp | CLK through the macro bench's driver into ctrl, rowdec, refladder, repcol and 16 wdrv; row 15 with its 16 cells, 16 precharges and 16 sense amplifiers on SAE and VREF, each column with the extracted column's wire capacitance | t_clk_in_ns, t_rd_far_ns, t_develop_ns, dv_r1_v, dv_r0_v, lsb_v, vref_top_drop_v, tau_vref_ns, and the edges of PCHB, RD, RDB and SAE for the column run |
| offset | benches/model_offset.sp | sa and sarep alone, static inputs, bisection of the trip level | sa_offset_v, sarep_offset_v |
| column | benches/model_column.sp | the extracted column, rows 15 (holding 1) and 14 (holding 0) read with the periphery run's edges, VREF at the midpoint of the replica levels, Q into the macro bench's Q load | dv_col1_v, dv_col0_v, t_sense_1_ns, t_sense_0_ns, t_qbuf_1_ns, t_qbuf_0_ns |

The wire capacitance of one column is read from the extracted column: a capacitor between two of
the column's ports is kept, one from a port to an inner net goes to VSS. Standby currents are taken
in two windows, 16-18 us and 18-20 us, because a read stack's middle node settles in microseconds.

The model then runs in Icarus on `model.params` with `benches/model_tb.sv`: power-up, calibration,
writes and reads of 1s and 0s on row 15 and row 0, a write with a read, an access before READY and a
standby cycle. It prints the model's figures: `t_access_ns` (worst CLK rise to a Q bit's change in a
read), `ref_error_mv`, `leak_ua` (standby) and `active_ua`.

The transistor run (`benches/model_read.sp`) reads the far column at the same corner with every load
of the read path: the extracted column as column 15, and for columns 0 to 14 the cells of the two
rows read, precharge, sense amplifier and the extracted column's wire capacitance, on RD, RDB, SAE,
VREF and PCHB; ctrl, rowdec, refladder, repcol, 16 wdrv and the cal buffers; CLK and the inputs
through the macro bench's drivers; each Q into the macro bench's load. TRIM holds the code that the
model's calibration found. Rows 15 and 14 hold a checkerboard and its inverse, and four reads make Q15
rise, fall, rise and fall. Its worst CLK-rise-to-Q15 time is `transistor_t_access_ns`, and

    access_error_pct = 100 * |t_access_ns - transistor_t_access_ns| / transistor_t_access_ns

Note that the other 14 cells' read ports on columns 0 to 14 are left out, since they load only those
columns' own bitlines. A run that fails, a figure that is missing or not a number, a read that the
model or the transistors get wrong, or an offset outside the bisection's +-30 mV ends the bench with a
non-zero exit.

## Results

Runs: the model bench in the CI run of commit ae6381c at tt, ss and sf; at ff and fs that run's bench
stopped on its own check of ngspice's output (Design failures met, "Model bench: a valid operating
point read as a failed run"), and the figures there are `signoff sim signoff/sram256.toml model
--corner X` on commit 986e399, which mends the check. The model's figures come from the model on its
block runs; the transistor figure from the transistor run, whose blocks are schematics with the drawn
column extracted (C only). The macro's figure is the read_access of the whole macro in the same CI
run (extracted column, worst of 32 reads).

| corner | model t_access_ns | transistor_t_access_ns | access_error_pct | macro t_access_ns | ref_error_mv (model) | leak_ua (model) | c1, TRIM (model) | c1, TRIM (macro) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.755 | 2.784 | 1.06 | 2.751 | 8.0 | 0.0073 | 4, 10 | 4, 10 |
| ss | 4.353 | 4.382 | 0.65 | 4.370 | 7.5 | 0.0042 | 3, 9 | 2, 9 |
| ff | 2.028 | 2.045 | 0.85 | 2.017 | 0.6 | 0.52 | 4, 10 | 5, 10 |
| fs | 3.423 | 3.465 | 1.22 | 3.434 | 15.3 | 0.26 | 5, 10 | 4, 10 |
| sf | 3.705 | 3.732 | 0.73 | 3.708 | 4.4 | 0.0043 | 3, 9 | 2, 9 |

The transistor run's access time lies within 1.4 % of the macro's at every corner. The model's
ref_error is static: kickback and settling are not in it, so it is not held to the macro's. The whole
bench took about 2.5 min a corner on one thread, its largest run about 2 GB (the runs of the branch
that built it, before this design).
