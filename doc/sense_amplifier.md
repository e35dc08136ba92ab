# Sense amplifier

## Circuit

Each column has one `sa`, and the replica column has one `sarep`. Both are StrongARM latch
comparators with an NMOS input pair, because both inputs sit near VDD: INP is the read bitline and
INN is the shared reference VREF. The StrongARM drives two equal inverters, which set or reset a NOR
SR latch, and a two-stage buffer drives Q. Q is 1 when INP is below INN.

| port | dir | meaning |
|---|---|---|
| INP | in | read bitline (RBL) |
| INN | in | shared reference VREF |
| SAE | in | 0: reset, Q held. 1: evaluate |
| Q | out | 1 when INP < INN at SAE, held until the next SAE |
| VDD, VSS | supply | 1.62-1.98 V |

While SAE is low, OP, ON, DP and DN are reset to VDD, the tail is off and the SR latch holds Q. When
SAE rises, the current-limited tail pulls the common source down, the pair discharges DP and DN at
rates set by INP and INN, and the cross-coupled latch regenerates once DP and DN have fallen by a
threshold. The inverters between OP, ON and the SR latch have a low threshold, so they switch only on
a clear decision, and they give the StrongARM the same load whatever Q holds.

When the pair's channel forms at SAE, it draws its gate charge from the RBL and from VREF. The kick
is common-mode only while both lose it at the same rate. The RBL floats during the decision; so does
VREF once the slow string holds it (its hold switch opens with SAE), while in calibration the fast
string restores VREF within the decision. In the macro each RBL carries about 46 fF and VREF about
51 fF a column, so both inputs take about the same kick. The column SA has no kick compensation: two
nfets, XK1 and XK2, once had their sources and drains on SAED, a locally buffered SAE, and gave their
channel charge back to the inputs as SAED rises. Switched every read, they and the buffer drew about
0.09 pJ a decision, 1.5 pJ of the macro's 10.4 pJ read at tt (Design failures met, "Read energy:
10.42 pJ at tt with the write drivers' earlier latch"). XK1 and XK2 stay, with their channels tied to
VSS, as loads of 0.65 um2 of inverted gate on each input: the replicas in repcol and ctrl are centred
on the column's RBL and VREF loads with them. `sarep` keeps its compensation.

## Devices

| device | sa W/L (um) | reason |
|---|---|---|
| XM1, XM2 | 5/0.5 | input pair, 2.5 um2 a device: half of sigma(Vos) |
| XM3, XM4 | 2.5/0.35 | latch nfets, 0.875 um2: their offset is referred in with a gain of 0.46 |
| XM5, XM6 | 0.6/0.15 | latch pfets: act after the decision, 0.01 of their offset is referred in |
| XM0 | 0.84/0.5 | current-limited tail: slow common-source fall, long integration; drawn as two fingers beside the pair |
| XK1, XK2 | 1.3/0.5 | input loads, channels tied to VSS: the column's RBL and VREF loads on which the replicas are centred |
| XS1-XS4 | 0.42/0.15 | reset pfets of OP, ON, DP, DN |
| XI1, XI2 | 0.42/0.2 p, 0.84/0.15 n | low-threshold inverters between OP, ON and the latch |
| XL1-XL4 | 0.84/0.2 p, 0.42/0.15 n | NOR SR latch, pfets at L = 0.2 for standby leakage |
| XB1, XB2 | x1, x2 | Q buffer into about 20 fF |

Each device is charged from VDD in every decision, so each is the smallest that its share of the
offset budget or of the decision time allows. The channel charge of the input pair
is drawn again from VDD when T is reset, which makes the pair the largest single cost. In a single-SA
deck at tt (schematic, with the earlier layout's wiring halved on each internal net) 0.5 um2 more
a pair device costs about 12 fC a decision, and 0.2 um2 more a latch nfet about 3 fC.

`sarep` doubles the enable buffer's second stage, the compensation and the StrongARM core of the
earlier column SA (with a local SAE buffer and kick compensation), so that it has twice the gate
charge on an RBL of twice the capacitance and the same speed. The first buffer stage, the SR latch
and the Q buffer are as in `sa`. Its INP-side compensation XK1 is 4.2/0.5
against 2.6/0.5 for XK2, the ratio of the earlier design. In a calibration read the 16 column SAs
fire with their RBLs at VDD and kick VREF by an amount that depends on the code, and repcol gives the
replica RBL three kick replicas (column SAs with the replica RBL on INN) so that it takes the same
kick. XK1 sets the rest: the replica trip lies 0.022 LSB from the static level at code 3 and 0.075
LSB at code 12 at tt (reptrip at tt, schematic, `signoff sim` reptrip); the other corners have not
been run with these sizes.

## Offset

The `saoff` bench fires the 16 column SAs together against the ladder's VREF at trim code 4, each
RBL floating on 22 fF behind 100 kohm, and bisects each SA's trip point to 0.08 mV. VREF floats on
its MIM during SAE behind the fast string's hold switch, as in every array read. The rows below come
from the CI run of aa540f9 (8 mismatch samples of 16 SAs at each corner, schematic). The mean is the
range of the samples' means; sigma is the root mean square of the eight samples' sigmas.

| corner | worst (mV) | mean (mV) | sigma (mV) |
|---|---|---|---|
| tt | 42.3 | 29.7 to 32.5 | 3.98 |
| ss | 34.2 | 20.9 to 23.9 | 3.88 |
| ff | 51.4 | 38.9 to 41.5 | 4.13 |
| fs | 42.9 | 29.5 to 32.9 | 3.89 |
| sf | 25.9 | 12.7 to 15.8 | 3.99 |

The limit is 40 mV worst at every corner, and the design target is sigma(Vos) <= 6 mV. Sigma meets
its target at every corner; the worst misses the limit at ff, fs and tt because of the mean, an offset
common to the 16 SAs of a sample, which grows with the corner's speed. The SA with kick compensation
gave 40.0 to 50.9 mV worst on the same bench (CI run of 826c796). The split below was measured on an
earlier sizing.

### Split of sigma(Vos)

The kit's mismatch term scales with 1/sqrt(mult), and mult changes nothing else in this kit's
model. Two further saoff runs at tt (8 samples, scratch copies of sa) set mult = 1e6 on every
device but the input pair, and then on every device but the latch nfets, so that each run keeps
the mismatch of those two devices alone.

| mismatch kept in | sigma(Vos) at tt (mV) |
|---|---|
| input pair XM1, XM2 | 3.03 |
| latch nfets XM3, XM4 | 2.74 |
| every device (the row above) | 6.22 |
| the rest, by difference of squares | 4.69 |

The pair and the latch nfets take about equal shares. The rest is larger than either: a single-SA
deck at tt with INN on 352 fF (as VREF) and INP on 22 fF (as an RBL), with a 10 mV source in series
with one gate at a time, refers the tail XM0 with a gain of 0.13, the buffer's XE2P with 0.13 and
XE1N with 0.05, where the same deck with both inputs on 22 fF refers them with none. Their threshold
shifts move the time at which the kick and its compensation land, and the RBL, which floats, and
VREF, which the ladder holds, answer that unequally. The latch pfets, resets, inverters and SR latch
refer in with gains under 0.01.

## Delay

SAE at 50 % to Q at 50 %, the larger of a read of 0 and a read of 1 in the column bench on the
extracted column (colbench's sense_ns): 2.215 ns at ss, against 2.252 ns with the earlier design
(`signoff sim signoff/rcol.toml colbench --corner ss`, each on its own extracted column), and
1.386 ns at tt, 0.995 ns at ff, 1.800 ns at fs and 1.859 ns at sf (`signoff run
signoff/rcol.toml` on this design, no mismatch). With mismatch at ss the 8 samples lie between
2.154 and 2.286 ns.

## Charge a decision

A scratch copy of colbench's deck on the extracted column at tt gives the sense amplifier's devices
their own supply and integrates its current over each 10 ns read cycle. The charge includes the
SAE buffer, the SR latch and the Q buffer with the Q pin's 20 fF.

| read | earlier design (fC) | this design (fC) |
|---|---|---|
| 0, Q holds | 198.9 | 142.6 |
| 0, Q falls | 229.6 | 168.0 |
| 1, Q rises | 253.6 | 194.1 |

The 51 fC between a held and a rising Q is mostly the Q pin's load. With every Q toggling, the mean
of the two Q edges is 181 fC, 5.2 pJ a read for 16 columns at 1.8 V, against 241.6 fC and 7.0 pJ
with the earlier design.

The table is that of the SA with the enable buffer and kick compensation. A truncated macro run at tt
(the macro deck to 405.5 ns, nine pattern reads, each block and each column's SA devices on their own
0 V source; not kept) put that SA at 0.34 to 0.36 pJ a read cycle (about 194 fC), and the same run with
the buffer and the compensation's switching removed at 0.26 pJ (about 144 fC); SAE, which ctrl drives,
lost 0.08 pJ with the buffer's gates.

## Layout

The sense amplifier and precharge take 14.3 um of the column's height below the array (30.4 um in
the first layout, 16.3 um with the enable buffer), in six rows: the reset and latch pfets with the
precharge, the output inverter, NOR latch and Q buffer pfets and then nfets, the latch nfets, and the
two rows of the input pair as cross-coupled quads with a dummy gate at one end and a tail finger at
the other, each with one finger of XK1 and of XK2 beside it. The met1 tracks of a row run over its
devices where the contacts allow, signal wires are at minimum width with pads only at contacts and
vias, and the tail lies in the pair's rows, so that T stays within them. The drawn column is 8.025 x
63.49 um (509.51 um2; `signoff run signoff/rcol.toml`). The wiring capacitance of the sense
amplifier's nets (each net's sum of extracted capacitances in the column's extraction, C only):

| net | first layout (fF) | with the enable buffer (fF) | this layout (fF) |
|---|---|---|---|
| DP | 8.74 | 4.04 | 4.04 |
| DN | 8.89 | 4.27 | 4.22 |
| OP | 9.71 | 5.82 | 5.76 |
| ON | 9.00 | 5.99 | 5.86 |
| T | 6.53 | 4.08 | 3.89 |
| SAED | 7.19 | 3.96 | - |
| SAEB | 5.58 | 2.75 | - |
| SS, RR, QI, QB, QN | 18.78 | 14.28 | 14.02 |
| RBL | 22.79 | 19.86 | 19.31 |
| VREF | 8.22 | 5.34 | 4.84 |
| SAE | 10.38 | 8.07 | 6.46 |

The five core nets DP, DN, OP, ON and T carry 23.8 fF, against 42.9 fF in the first layout; SAED, the
sixth, is gone with the buffer.

## Kickback

The figures of this section were measured on the earlier sizing (6/0.5 pair, XE2's pfet at 4/0.15)
and have not been repeated on this design.

A plain ngspice deck at tt without mismatch, with XE2's pfet at 4/0.15 and sarep's XK1 at 4/0.5,
fires 16 `sa` and one `sarep` together: each column RBL
is 22 fF behind 100 kohm, the replica RBL 44 fF behind 50 kohm, VREF is the ladder at trim code 4,
and the replica's SAE comes from a copy of the SAE driver loaded by 56 fF in place of 16 tails.

| case | RBL (mV) | VREF (mV) | RBL - VREF (mV) |
|---|---|---|---|
| all inputs at VREF, SAE + 300 ps | -110.3 | -121.1 | 10.8 |
| read, RBL 0.075 VDD below VREF, SAE + 300 ps | -76.5 | -125.0 | 48.5 |
| read, RBL 0.075 VDD above VREF, SAE + 300 ps | -156.9 | -125.0 | -31.9 |
| all inputs at VREF, SAE + 1.5 ns | -297.9 | -213.3 | -84.6 |

The replica RBL moved -147.4 mV at SAE + 300 ps in the first case. In the read cases the kick
narrows the 135 mV between RBL and VREF by 48.5 mV on the 1 side and by 31.9 mV on the 0 side at
SAE + 300 ps. After the decision VREF recovers through the ladder, while the RBLs stay kicked until
the next precharge.
