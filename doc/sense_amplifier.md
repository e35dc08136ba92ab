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
is common-mode only while both lose it at the same rate, and VREF recovers through the ladder during
the decision while the RBL floats. Two compensation nfets, XK1 and XK2, have their gates on the inputs
and their sources and drains on SAED, a locally buffered SAE. They are inverted during reset and give
their channel charge back to the inputs as SAED rises, which cancels most of the pair's net kick in
the decision window.

## Devices

| device | sa W/L (um) | reason |
|---|---|---|
| XM1, XM2 | 6/0.5 | input pair, 3 um2 a device: 2.8 mV of sigma(Vos) |
| XM3, XM4 | 3/0.25 | latch nfets, 0.75 um2: their offset is referred in with a gain of 0.39 |
| XM5, XM6 | 1/0.15 | latch pfets: act after the decision, 0.006 of their offset is referred in |
| XM0 | 1/0.4 | current-limited tail: slow common-source fall, long integration |
| XK1, XK2 | 1.2/0.5 | kick compensation, sized to null the systematic offset of the saoff bench at tt while XE2's pfet was 4/0.15; about 6 mV remains with 4/0.25 |
| XE1 | 0.84/0.15 p, 1/0.15 n | local SAE buffer, first stage: one small gate on the SAE wire |
| XE2 | 4/0.25 p, 0.84/0.15 n | second stage: SAED follows SAE; the pfet at L = 0.25 because it is off across the full supply in standby |
| XS1-XS4 | 0.42/0.15 | reset pfets of OP, ON, DP, DN |
| XI1, XI2 | 0.42/0.2 p, 0.84/0.15 n | low-threshold inverters between OP, ON and the latch |
| XL1-XL4 | 0.84/0.2 p, 0.42/0.15 n | NOR SR latch, pfets at L = 0.2 for standby leakage |
| XB1, XB2 | x1, x3 | Q buffer into about 20 fF |

`sarep` doubles the enable buffer, the compensation and the StrongARM core, so that it has twice the
gate charge on an RBL of twice the capacitance and the same speed. The SR latch and buffer are those
of `sa`. Its INP-side compensation XK1 is 3.9/0.5 against 2.4/0.5 for XK2. In a calibration read
the 16 column SAs fire with their RBLs at VDD and kick VREF by an amount that depends on the code,
and repcol gives the replica RBL three kick replicas (column SAs with the replica RBL on INN) so that
it takes the same kick. XK1 sets the rest: at 3.9/0.5 the replica trip lies 0.17 LSB below the
static level at code 3 and 0.20 LSB above it at code 12 at tt (reptrip at tt, schematic).

## Offset

The `saoff` bench fires the 16 column SAs together against the ladder's VREF at trim code 4, each
RBL floating on 22 fF behind 100 kohm, and bisects each SA's trip point to 0.08 mV. The rows below
come from the sa_offset row of the CI run of commit 7f4b198 (`signoff run`, schematic), 8 mismatch
samples of 16 SAs at each corner. The mean is that of the 128 SAs; sigma is the root mean square of
the eight samples' sigmas.

| corner | worst (mV) | mean (mV) | sigma (mV) |
|---|---|---|---|
| tt | 15.74 | 6.33 | 4.73 |
| ss | 20.27 | 10.49 | 4.66 |
| ff | 12.30 | 2.40 | 5.04 |
| sf | 18.32 | 7.63 | 5.19 |
| fs | 17.54 | 8.79 | 4.33 |

At the four crossings (`signoff sim` on signoff/sweeps/crossings.toml, 8 samples each) the worst is
17.23 mV at ss_cold_high. The mean of 2 to 10 mV is the compensation's residue since XE2's pfet went
to L = 0.25: with 4/0.15 the same bench gave a worst of 10.43 mV and a mean of 1.06 mV at tt.

The limit is 40 mV worst at every corner, and the design target is sigma(Vos) <= 6 mV.

### Split of sigma(Vos) between pair and latch

The kit's mismatch is a threshold shift of each device, 3.36 mV um / sqrt(WL) for the nfet (times a
geometry factor near 1.1 to 1.4) and 5.86 mV um / sqrt(WL) for the pfet. A plain ngspice deck at
tt without mismatch holds one SA between two 22 fF inputs, places a 10 mV source in series with the
gate of one device at a time, and bisects the trip point to 0.04 mV. The shift of the trip point
gives that device's gain to the input, and its share is gain x sigma(Vt) x sqrt(2) for the pair of
twins.

| devices | gain | sigma(Vt) a device (mV) | share of sigma(Vos) (mV) |
|---|---|---|---|
| input pair XM1, XM2 | 0.89 | 2.22 | 2.80 |
| latch nfets XM3, XM4 | 0.39 | 5.43 | 2.99 |
| compensation XK1, XK2 | 0.11 | 6.19 | 0.94 |
| latch pfets XM5, XM6 | 0.006 | 15.1 | 0.13 |
| tail, resets, inverters, SR latch | 0.00 | | 0.00 |
| total (root sum of squares) | | | 4.20 |

The deck ran with XE2's pfet at 4/0.15, and its total lies close to the 4.73 mV of the tt row
above. The pair and the latch nfets take about equal shares. For `sarep`, whose devices in these
places have twice the area, the same gains give about 2.9 mV.

## Delay

SAE at 50 % to Q at 50 % into 20 fF, with the inputs 50 mV apart, from the same single-SA deck
without mismatch, with XE2's pfet at 4/0.15: 874 ps at tt and 1224 ps at ss. A read with the full
sense window (about 0.075 VDD on either side of VREF) resolves faster. In the drawn column the
sense amplifier's own wiring makes it slower: SAE to Q 1.43 ns at tt and 2.25 ns at ss (colbench,
extracted column).

## Kickback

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
