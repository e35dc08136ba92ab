# Design failures met, and their fixes

One entry a failure: symptom, cause, fix, and the run that showed the fix. Runs are `signoff sim`
runs on the schematic unless an entry says otherwise; their folders are under build/signoff/.

## Write margin: a DC wordline sweep gave false flips
- Symptom: the first wm bench (a DC sweep of WR over two cells with independent mismatch) gave the
  same V_flip (1.034 V) for both cells in every sample, with 52 "dynamic gmin stepping" restarts in
  the log.
- Cause: under signoff's start-up settings the DC sweep lost convergence when one cell flipped; the
  gmin-stepping restart dropped the other cell into an arbitrary state, so its first crossing was
  false.
- Fix: benches/wm.sp ramps WR in a slow transient (0 to VDD in 400 ns, state set by .ic). Run
  `signoff sim` wm at tt, 1.98 V, 30 samples: distinct values per cell, no gmin restarts, worst
  699.7 mV; at fs 527.4 mV.

## Sense offset: +39 mV systematic, the same sign in every SA
- Symptom: the first saoff runs at tt gave every one of the 16 SAs the same offset sign, about
  +39 mV, on top of a few mV of random spread.
- Cause: the kickback of 16 StrongARMs firing together lands on VREF and on each RBL in the ratio of
  their capacitances; VREF had 30 fF against 40.6 fF on each RBL input, so VREF moved further than
  the RBL and the comparison shifted.
- Fix: C(VREF) sized to 16 x C(RBL) of a column without its SA (about 350 fF: a 298 fF MIM, the TG
  junctions and cw_vref), so the kick is common-mode. The systematic part fell to a few mV; the
  worst offset at tt is now 25-31 mV over 40 samples (saoff at tt, schematic, block run).

## Sense amplifier: kickback and decision speed traded through the tail
- Symptom: with a minimum-length, wide tail the StrongARM's internal nodes fell fast enough to kick
  its RBL input by tens of mV before the decision, and the offset depended on the pattern.
- Cause: a hard-switched tail pulls the common source down in a few ps; the pair's gate-drain
  overlap couples that step onto the high-impedance RBL.
- Fix: a current-limited tail (w = 1, l = 0.3 in sa; w = 2, l = 0.3 in sarep), which slows the
  pre-decision step; SA delay stays 589 ps at tt, 774 ps at fs (block run at tt and fs).

## Reference ladder: settling 2.0 ns at ss
- Symptom: τ(VREF) at the worst code was 2.0 ns at ss, over the 1.9 ns budget of the design review.
- Cause: the 16:1 transmission-gate mux used 2 µm pfets, whose on-resistance near VDD (where every
  tap sits) dominated the tap's Thevenin resistance.
- Fix: the mux pfets widened to 6 µm; τ = 0.85 ns at tt, 1.15 ns at ss (block run, schematic).

## ngspice traps met in the benches
- Symptom: a bench printed nonsense or stopped: a `let` with `>` wrote a file; a `.meas` on
  {vdd/2} inside .control was not evaluated; SR latches in the SA came up metastable.
- Cause: in ngspice's control language `>` is output redirection; braces are evaluated only in the
  netlist; a failed operating point silently becomes a transient one.
- Fix: `gt` instead of `>`, levels passed as netlist parameters, latches set with .ic.
- Symptom (noise bench): `let` vectors computed after several analyses in one `.control` block
  came out empty. Cause: each `ac` or `noise` command opens a new plot, and the earlier vectors
  stay in theirs. Fix: plot-qualified names (`op1.tk`, `ac1.vref`, `noise2.inoise_total`).

## Replica sense amplifier read R0 as 1
- Symptom: in the first calibration runs the replica SA read the R0 row (cell tied to 0, RBL at
  VDD) as 1, so c0 pinned at 0.
- Cause: kickback: the lone replica RBL carried one SA's kick alone while VREF is shared by 17
  SAs, and in cal reads only the replica SA fired, so the kick was not common-mode.
- Fix: the replica column doubled (two R1 and two R0 read stacks, 28 cell loads, two precharges,
  16 fF of wire, sarep as a 2x sa), and the column SAs also fire in cal reads (SAE gated by
  RDEN | RDCAL in ctrl), so VREF sees the same kick in cal as in an array read.

## Read bitline discharged to the rail before SAE; the trim meaningless (ref_error, attempt 1)
- Symptom: the first whole-macro run at tt (`signoff sim` macro, schematic) read every pattern
  bit right (errors = 0) but printed ref_error_mv = 502, dv_far_mv = 1714 and dv_rep_mv = 1572:
  each RBL reading 1 fell from 1.8 V to 0.17 V in 0.3 ns, before SAE, and the replica R1 level at
  SAE_REP was 0.23 V, so the SAR found c1 = 0 and loaded a code far from any midpoint. The
  16 SAs firing on rail-low RBLs kicked VREF down by 420 mV, and it had not settled by the next
  read (vref_settle_lsb = 5.5). Read energy was 12.6 pJ.
- Cause: the cell's read stack (read nfet 0.84/0.15 and the TG) sank about 260 uA, not the 60 uA
  of its comment, so the RBL fell ~5 V/ns; the SAE chain after the timing replica trips (detector,
  gate, driver into the 16 SA tails) takes ~0.3 ns, worth 1.6 V at that slew.
- Fix: the read nfet of the cell and of every replica stack at w = 0.42, l = 2 (~27 uA, ~0.6 V/ns
  on ~45 fF), and 6 replica stacks in the timing replica, so the column falls about
  0.72 V / 6 + 0.6 V/ns x 0.3 ns = 0.3 V (0.17 VDD) by SAE. The write drivers now drive the WBLs
  only in write cycles (WEN from rowdec), so D moving in a read swings no WBL. The next macro run
  at tt (`signoff sim`) gave dv_far 489 mV, ref_error 75 mV, errors = 0, and read energy unmoved at
  12.69 pJ: the WBL swing was not the energy's cause, and the window was still too wide (next entry).

## Kickback: VREF kicked 0.4 V at SAE, the replica SA misread R0 (ref_error, attempt 2)
- Symptom: with the slower read port, the macro at tt (`signoff sim`, schematic) still had
  ref_error_mv = 75, vref_settle_lsb = 6 and dv_gap_pct = 22. The cal waveforms showed the
  replica SA reading R0 as 1 with its RBL 137 mV above VREF (so c0 came out 7, not 15), VREF kicked
  from 1.52 V to 1.09 V when the 16 column SAs fired in a read, and SAE_REP rising 130 ps before SAE.
- Cause: the StrongARM input pair (8/0.5, 4 um^2 a device, chosen for sigma(Vos)) holds ~35 fF of
  gate charge, more than the RBL it reads (22 fF); when the tail pulls its common source down, the
  gate charge kicks both inputs, and the winning side more: the replica's own RBL fell 0.5 V within
  300 ps of SAE_REP. SAE_REP's driver was small and lightly loaded, so the replica SA fired before
  the column SAs had kicked VREF.
- Fix (attempt 2): a 1 um^2 pair (2/0.5) in sa and 2 um^2 in sarep; SAE_REP through a copy of the
  SAE gate and driver into a matched load; 10 replica stacks and a read nfet at L = 4 for a window
  nearer 0.17 VDD. Four variants were run side by side at tt (plain ngspice on copies of the macro
  deck, 100 ps step cap): pair 1 um^2 gave ref_error 41.6 mV, vref_settle 0.49 LSB, e_read 11.1 pJ;
  2 um^2 gave 73.4 mV; 4 um^2 gave 134.8 mV (all with errors = 0). The price is offset: saoff at
  tt with the 1 um^2 pair gave 40.04 mV worst over 8 samples (limit 40), mean 7-15 mV, sigma 9-16 mV
  within a sample. The trade-off of this topology (gate charge against matching) is not closed here:
  next is an input stage that isolates the pair's gate charge from the bitline at SAE.
- Then SAE_REP matched to SAE (same gate and driver, load matched): three more variants at tt gave
  ref_error 11.5 mV and dv_gap 1.3 % (1 um^2 pair), 1.4 mV with the SAE gate and driver upsized
  (SAE earlier), 0.9 mV with 14 replica stacks; vref_settle 0.58 LSB in all three, e_read
  11.1-11.2 pJ, errors = 0. The design takes both the upsized SAE chain and the 14 stacks. Still
  open: the window is ~0.21 VDD (dv_far 365-395 mV), so the R1 level sits at the ladder's bottom
  tap, c1 is 0 or 1, and TRIM = (15 + c1 + 1) >> 1 = 8 lands near the midpoint only because the window is
  about 2 x 7.5 LSB; a window of 0.17 VDD (slower read port or earlier SAE) is the next step.

## Macro measurement: the last cycle had no closing edge
- Symptom: the first whole-macro run ended with "88 CLK rises, need 89" from benches/macro_post.py,
  and every macro row was unmeasured.
- Cause: the run stopped exactly at the ideal source's last rising edge; the bench's transistor
  driver delays CLK, so that edge never crossed VDD/2 inside the run.
- Fix: the schedule stops 0.5 ns after the last rising edge (scripts/macro_stim.py); every later
  run measured all 89 edges.

## Standby leakage read from a transient
- Symptom: the leak bench in the landing's CI run gave array_ua = 0.987 (limit 1) at ff, 1.98 V,
  85 C; the column holding 0s drew 61.7 nA against 3.6 nA for the column holding 1s.
- Cause: the bench averaged 40-50 ns after the write. When Q fell, the channel charge of the
  L = 4 um read nfet kicked the read stack's middle node to about -0.19 V, and the transmission
  gate's nfet (gate at 0 V) then passed tens of nA from the precharged RBL until the node
  recovered, which takes microseconds.
- Fix: the bench runs 20 us and averages two late windows, 16-18 us and 18-20 us; the row
  leak_settled fails when they differ by more than 5 %. `signoff sim` of the leak bench at ff on
  the schematic: column of 0s 2.69 nA, column of 1s 3.57 nA, array 0.057 uA, macro standby
  0.408 uA, windows 0.56 % apart.

## Column layout: dummy poly drawn over the input pair's diffusion
- Symptom: the first `signoff run signoff/rcol.toml --only drc,lvs` of the drawn column gave
  poly.2, licon.5 and poly.7 errors beside the sense amplifier's input pair, and LVS found 109
  nfets in the layout against 107 in the schematic.
- Cause: layout/rcol.py placed the dummy gates 0.355 um outside the strip's end, but a dummy is
  0.5 um long, so each overlapped the end diffusion and formed a transistor.
- Fix: each dummy lies 0.14 um beyond the diffusion, at the pitch of the real gates. The next run
  passed drc (KLayout and Magic) and lvs (168 devices, 56 ports).

## Column layout: long met2 lanes coupled the reference to the write bitline
- Symptom: the first extraction of the drawn column (`signoff extract signoff/rcol.toml rcol`)
  gave 3.41 fF from VREF to WBL, 3.45 fF from SAE to WBLB, 3.44 fF from PCHB to Q, 2.19 fF from
  PCHB to RBL and 3.66 fF from VREF to DP. A write swings every WBL of the macro, and 16 columns
  at 3.4 fF each move the shared VREF.
- Cause: every lane of the periphery ran the whole height of the sense amplifier and precharge,
  and WBL and WBLB ran through it to the bottom edge, with VREF and SAE in the lanes beside them.
- Fix: WBL and WBLB end at the array (their ports are at its top edge, where the write drivers
  sit), each periphery lane spans only its own vias, and VREF lies between the VSS and VDD lanes.
  The next extraction gave VREF 2.24 fF in all, none of it to a write bitline, and PCHB to RBL
  0.44 fF.

## Column bench read a 0 as a 1 at fs
- Symptom: the first `signoff sim signoff/rcol.toml colbench --corner fs` on the extracted
  column read both 0s as 1s (errors = 2), with RBL 79 mV above VREF at SAE. The other four
  corners read all four bits right.
- Cause: the bench held VREF through 1.5 kohm to a stiff source with 40 fF, a time constant of
  60 ps. At SAE the input pair's gate charge pulled the floating RBL down by about 95 mV, while
  VREF recovered within the evaluation and fell only 24 mV, so RBL ended below VREF. In the macro
  all 16 sense amplifiers kick the one VREF node together, so the kick is common-mode.
- Fix: VREF is one column's share of the ladder tap and its decoupling, 43 kohm and 40 fF
  (tau about 1.75 ns, as the ladder's). The next runs of colbench on the extracted column read all
  four bits right at every corner (errors = 0), with a 0-side margin of 74 mV at fs and ss.

## Column bench with mismatch read a 0 as a 1: the reference sat above the midpoint
- Symptom: the first run of the row column_errors_mismatch (`signoff run signoff/rcol.toml`,
  extracted column, 8 samples at ss and at fs) gave errors = 1 in sample 5 at both corners. The
  read of 0 in row 0 set Q to 1 with RBL 68 mV above VREF at SAE.
- Cause: the bench held VREF at 0.92 VDD. At ss the column's 1 level at SAE was 1.368 V and its
  0 level 1.577 V, so VREF sat 18 mV above their midpoint and left the 0 side 68 mV against
  130 mV on the 1 side. Sample 5's sense amplifier needs more than 68 mV on that side: the same
  sample read all four bits right with VREF at 0.91 VDD.
- Fix: the bench trims VREF as cal trims the macro's. A first run finds RBL at SAE in the four
  reads, and VREF is set to their midpoint. Sample 5 at ss then read all four bits right
  (plain ngspice on signoff's deck for that sample), with 112 mV on the 1 side and 100 mV on
  the 0 side.

## Column layout: abutted columns broke the implant spacing
- Symptom: two drawn columns placed side by side at the 7.9 um pitch (a two-instance GDS run
  through the KLayout deck and Magic, the way `signoff run --only drc` runs a cell) gave 17
  nsdm.1 and 18 psdm.1 errors at the shared edge.
- Cause: the cell's n-row NSDM and its tap implants stopped 0.1 to 0.15 um short of the next
  column's, under the 0.38 um spacing that the rules ask between separate implant shapes.
- Fix: every implant that spans the column runs from -0.125 um to 0.125 um short of the pitch, so
  neighbours' implants meet and merge. The same two-column run then passed drc, and rcol alone
  still passed drc and lvs.

## Macro run time: solver settings tried, none kept (CI time, attempts 1 to 3)
- Symptom: one macro point took 22.7 min at tt in the landing's CI run (5 points at once) and
  36.5 min in a `signoff sim` run at tt beside seven other ngspice runs, against 10 min a point.
- Cause: about 4,200 kit transistors, each evaluated at every Newton iteration; a 250 ns stretch
  of the run (power-up and calibration) took 7,861 time points and 30,264 iterations, with 71 % of
  the time in device evaluation. The step is set by truncation-error control at the edges that
  every cycle has (CLK, inputs at the setup and hold edges, pulses), not by the 100 ps cap.
- Tried, on that 250 ns stretch at tt (schematic) and, for the last two, the whole run:
  1. a 1 ns cap on the step: 6 % faster, no other change;
  2. abstol 1e-10 with vntol 1e-4: 7 % fewer iterations; rshunt 1e12: none; Gear integration:
     slower; a tighter chgtol (1e-15): twice the time points;
  3. looser truncation control: chgtol 1e-13 cut the iterations 43 % (whole run 16 min beside
     other runs), and reltol 2e-3 with chgtol 3e-14 cut them 32 %, but against the default
     settings the whole run moved dv_far by up to 12 mV, VREF by up to 7 mV and ref_error from
     0.5 to 3.4 mV, the size of the trim's own quarter-LSB bound.
- Fix: none kept. The default tolerances stay, because the bench must resolve a few mV on RBL
  and VREF; the macro's time is recorded in README as measured, and the row stays open.

## Sense offset: the SR latch remembered the last decision
- Symptom: with mismatch off, one sa between two equal 22 fF inputs (a plain ngspice deck at tt,
  bisection to 0.04 mV, schematic) tripped at INP - INN = -20.5 mV when its latch held Q = 0 and at
  +20.9 mV when it held Q = 1. The saoff bench starts every latch at Q = 0, so its mean offset of
  -9.7 mV at tt (8 samples) was mostly this.
- Cause: the NAND SR latch was driven straight from OP and ON. Only the NAND whose output is free to
  move couples its Miller charge back onto its input, so the StrongARM saw a state-dependent load
  and favoured its previous decision.
- Fix: two equal low-threshold inverters between OP, ON and a NOR SR latch, so the StrongARM always
  sees the same load. The same deck gives 0.02 mV in either state.

## Sense offset: the latch's share was larger than the pair's (sa_offset, attempt 1)
- Symptom: saoff at tt (8 samples, schematic): worst 40.04 mV, sigma 12.1 mV over the 128 draws.
  The same run with the latch's mismatch removed (scratch copy, mult = 1e6 on every device but the
  pair, which in this kit scales only the mismatch term) gave sigma 6.5 mV; with the pair's
  removed, 10.4 mV.
- Cause: the kit's mismatch is a threshold shift of 3.36 mV um / sqrt(WL) (nfet, times a small
  geometry factor). The latch nfets at w = 1, l = 0.15 draw 20 mV each, and a 10 mV shift in one of
  them moved the input offset by 3.8 mV. The 1 um2 pair alone gives 6.1 mV.
- Fix: pair 6/0.5 (3 um2) and latch nfets 3/0.25 (0.75 um2). Its own deck gives a latch gain of
  0.30, and saoff at tt gave sigma 4.4 mV, but the mean moved to +23.6 mV (next entry).

## Sense offset: the larger pair's kick became a systematic offset (sa_offset, attempt 2)
- Symptom: saoff at tt (8 samples, schematic) with the 3 um2 pair and the buffered latch: sigma
  4.4 mV but mean +23.6 mV, worst 40.04 mV. A 2 um2 pair gave mean +17.9 mV, sigma 5.2 mV, worst
  37.2 mV. With mismatch off the mean is the same in every SA, so it is systematic.
- Cause: at SAE the pair's channel forms and draws its gate charge from RBL and VREF. VREF gives it
  up at the same rate as an RBL (C_VREF is 16 C_RBL) but recovers through the ladder during the
  decision, while the RBL floats. Part of a common-mode kick of about 250 mV thus becomes a
  differential offset that grows with the pair's area. A weaker tail (0.42/1) left 21.8 mV and a
  tail cut at the decision 23.9 mV (no-mismatch runs of the saoff deck at tt).
- Fix: kick compensation. An nfet on each input (XK1, XK2, 1.2/0.5) with its source and drain on a
  locally buffered SAE is inverted in reset and gives its channel charge back to the input as the
  pair's channel forms. No-mismatch runs of the saoff deck: 1.3 mV at tt, 5.8 mV at ss. saoff at tt
  (8 samples, schematic, `signoff sim`): worst 10.43 mV, mean 1.06 mV, sigma 4.35 mV.

## Sense amplifier: input switches left the pair's gates floating
- Symptom: a variant with pfet switches between the inputs and the pair, opened by SAE with the
  core fired on a delayed SAE, never decided within 2.5 ns (single-SA deck at tt, schematic).
- Cause: with the gates floating, each gate followed the common source down through its
  gate-source capacitance (1.47 V to 0.87 V as T fell to 0.14 V), so the pair never reached an
  overdrive. A hold capacitor several times the pair's gate capacitance would fix that, but it loads
  each RBL and VREF by as much.
- Fix: none kept. The kick compensation of the previous entry was used instead.

## Trim: the larger pair biased the replica comparison (ref_error; replica_trip, attempt 1)
- Symptom: the whole macro at tt, 1.8 V with the 3 um2 pair and kick compensation in both sa and
  sarep (`signoff sim` macro, schematic, 30 min) read every bit right (errors = 0) but gave
  ref_error_mv = 68.8 (limit 30), vref_settle_lsb = 3.2 and e_read_pj = 14.18. Its post script
  stopped on six repeated time stamps in macro.dat, so these figures come from the same post script
  run on a copy with those six rows dropped.
- Cause: in a calibration read the 16 column SAs fire with their RBLs at VDD, so their VREF-side
  devices carry almost no current and VREF is kicked far less than the replica RBL under the
  balanced sarep. A plain ngspice deck at tt (16 sa with RBLs at VDD, sarep bisected on a static
  replica RBL level) put the replica's trip 86 mV above VREF, against 24 mV with the previous sa and
  sarep.
- Fix: sarep's INP-side compensation XK1 at 4/0.5, 1.7 times XK2. The same deck gives 0.6 mV at tt,
  4.8 mV at ss and -8.4 mV at ff. The macro has not been rerun with it.

## Column layout: the redrawn sense amplifier failed DRC at three places
- Symptom: the first `signoff run signoff/rcol.toml --only drc,lvs` after the sense amplifier
  was redrawn for the new sa (pair and kick-compensation devices, enable buffer, NOR latch)
  passed lvs but gave difftap.3 and npc.2 in the latch row, an li.1 notch at the right end of the
  Q buffer's nfets (KLayout and Magic), and 47 diff/tap.10 (Magic) along the bottom ntap.
- Cause: the tail island stood 0.265 um from the latch nfets, under the 0.27 um spacing. The Q
  buffer's last node was VSS at x = 7.565 um, and its li reached the tap's li, which ends at
  7.5 um, by only 0.02 um. The enable buffer's pfet row is the only p row without a partner
  below, so its nwell covered its ntap by 0.035 um against 0.18 um.
- Fix: the tail island moved 0.05 um, the Q buffer's nfets end on QN instead of VSS, and every p
  row's nwell reaches 0.745 um past its rail. The next run passed drc (KLayout and Magic) and lvs,
  and two columns abutted at 7.9 um passed drc.

## Column layout: the sense amplifier's matched nets extracted unequal
- Symptom: the first extraction of the redrawn column (`signoff extract signoff/rcol.toml rcol`)
  gave DP 6.71 fF against DN 6.95 fF, with 1.51 fF from DP to T against 0.63 fF from DN to T,
  and 1.30 fF from SAED to RBL against 0.58 fF from SAED to VREF.
- Cause: the T lane ran beside the DP lane while the VSS lane ran beside DN, and DP's lane was
  2.8 um longer than DN's because the reset row and the lower pair row put DP on the track
  farthest out. The SAED lane ran beside RBL's over the pair and its track in the latch row
  crossed the RBL lane.
- Fix: a VSS shield lane mirrors the VSS lane about the pair's axis, the T lane moved out, DP and
  DN share a track in the reset row and both lanes span alike, and the SAED and SAEB lanes lie
  beside VDD. The next extraction gave DP 7.50 fF against DN 7.61 fF and SAED to RBL 0.86 fF
  against 0.58 fF to VREF, with SAEB, which falls as SAED rises, at 0.50 fF against 0.19 fF.

## Column bench: SAE to Q twice the schematic's in the redrawn column
- Symptom: the first `signoff run signoff/rcol.toml` of the redrawn column passed every row, but
  colbench gave sense_ns = 1.52 ns at tt and 2.41 ns at ss on the extracted column, against
  0.78 ns and 1.22 ns when the same decks ran the schematic column (plain ngspice on signoff's
  run.sp with the schematic cells, tt and ss, no mismatch). The Q sample lies 2.85 ns after SAE.
- Cause: the sense amplifier's own wiring, 4 to 9 fF on each of its 18 nets. The same tt deck
  with the capacitance of the sense amplifier's internal nets removed gave 0.82 ns. Removing it
  from SS, RR, QI, QB and QN alone gave 1.01 ns, and from OP and ON alone 1.40 ns: the output
  inverters' 0.42 um pull-ups charge SS and RR through lanes that ran from the top pfet row to
  the nfet rows.
- Fix: the output inverter, NOR latch and Q buffer pfets moved to the row whose tracks face the
  matching nfet row, so their lanes cross one track bundle, and the reset and latch pfets took the
  top row. SS, RR, QI, QB and QN fell from 4.2 to 5.7 fF to 3.4 to 4.4 fF, and sense_ns to
  1.43 ns at tt and 2.25 ns at ss (same decks, extracted). The remainder is open: it needs
  stronger output inverters in sa or a denser core.

## Sense window: the R1 replica level below the ladder's bottom tap (c1 = 0)
- Symptom: in the landing's CI run c1 was 0 and TRIM 8 at tt, ss and ff, and the R1 level lay
  below the bottom tap at sf. A short deck of the read path (ctrl, rowdec, repcol, refladder, one
  rcol and 15 column sense loads, not kept) gave the replica's dV at SAE_REP on this schematic as
  0.208 VDD at tt, 0.206 at ss, 0.206 at ff, 0.184 at fs and 0.242 at sf, against 0.182 VDD for
  c1 = 2.
- Cause: most of the window is the delay from the timing replica's trip to SAE times the cell's
  slew: the timing replica trips 40-100 ps after RD rises, then the detector and the SAE driver
  took 0.31 ns at tt and 0.45 ns at sf. Both of their rising edges ride on the pfet, so at sf (slow
  pfet, fast cell) the chain is slowest while the cell discharges fastest. The replica rows were
  also lighter than an array row (2 TG gates against 16) and rose first.
- Fix: detector 8/0.15 pfet against a 0.84/1 nfet (trip near 0.75 VDD, ~60 ps), SAE and SAE_REP
  gates at 3 um, drivers 7/20 um, the timing replica's dummy row at twice a row's drive, and the
  replica rows of repcol loaded with a row's 16 TG gates. The same deck then gave 0.162 VDD at tt,
  0.150 at ss, 0.177 at ff, 0.157 at fs and 0.170 at sf (schematic).

## Replica comparison biased and sticky (c1 = 0 with the R1 level at code 3; replica_trip, attempt 2)
- Symptom: the macro at tt (`signoff sim` macro, tt, 1.8 V, schematic, with the window fix and the
  old two-column repcol) printed dv_rep_mv = 291.7 (0.162 VDD, between taps 3 and 4), yet c1 = 0,
  c0 = 15, TRIM = 8 and ref_error_mv = 43.1. The first run of benches/reptrip.sp at tt found no
  flip of the replica decision over the whole sweep of +-1.2 LSB ("0 flips in a sweep").
- Cause: two. The replica SA repeats its last decision unless the level moves about 1.4 LSB the
  other way: the NAND SR latch loads OP and ON with gate capacitances that depend on the state it
  holds, so the StrongARM favours its last result, and in cal the replica sits near balance (a
  deck with the RBL stepped +2, -2, +1, -1, +0.5 ... LSB, not kept). With two inverters between
  OP, ON and the latch (a scratch copy of sarep) the decisions follow the level. Second, the
  kick: the column SAs resolve at once with VREF as their losing side, while the near-balanced
  replica keeps pulling its RBL down, so with two columns' C the replica RBL took about 1.5 times
  VREF's kick in the first 100 ps and the trip lay 1.25 LSB above the static level (same deck,
  isolated latch).
- Fix: repcol at four columns' C (two more R1 stacks and a 44 fF MIM), so the replica RBL's kick
  per fF is VREF's. With the isolated latch, benches/reptrip.sp (`signoff sim`, schematic, sarep
  replaced by the scratch copy) gave trip errors of 0.076 LSB at tt, 0.241 at fs and 0.244 at ss.
  With 0.1 LSB steps the same configuration gave 0.127 LSB at tt, 0.191 at fs and 0.194 at ss,
  and the macro at tt (`signoff sim` macro, tt, 1.8 V, schematic, same sarep copy) gave c1 = 2,
  c0 = 15, TRIM = 9 and ref_error_mv = 17.5. The latch isolation itself belongs to sarep (and
  sa), which this branch does not change: with the committed sarep the replica decision does not
  flip inside the sweep at tt.

## Read energy: the ladder, and WBLs driven while CLK is low
- Symptom: 11.21 pJ at tt in the landing; 10.67 pJ in the macro at tt above (ladder already at
  161 uA).
- Cause: besides the ladder's 206 uA (3.6 pJ a cycle), WE sits at its complement while CLK is low
  in the bench's setup-and-hold cycles: the rowdec latches are open, so WEN rose and the 16 write
  drivers drove their WBLs from the rippling D for about 4 ns of every read cycle.
- Fix: the ladder's unit at l = 1.5 um and its rest at 18.25 um (161 uA at tt, LSB 1.3525 % of
  VDD, benches/ladder.sp at tt) with the mux pfets at 12 um and the MIM at 258 fF, so tau(VREF)
  (from the tail of the 15-to-0 step) is 1.08 ns at tt, 1.39 ns at ss and 1.28 ns at ff with high
  res and cap (scratch configuration, that crossing alone), within 1.75 ns; and WEN
  gated by CLKI in rowdec, so nothing moves on the WBLs while CLK is low. The macro at tt
  (`signoff sim` macro, tt, 1.8 V, schematic, with the isolated sarep copy, which fires only in
  cal) then printed e_read_pj = 8.18 with errors = 0.

## Replica trip not monotonic at sf
- Symptom: benches/reptrip.sp at sf (`signoff sim`, schematic, before the merge of the new sa,
  with the isolated sarep copy) read the replica as 1 from 0.3 to -0.1 LSB, as 0 again from -0.2
  to -0.5 LSB and as 1 below that at code 3, and the same band at code 12, in both sweep
  directions ("3 flips in a sweep"). The other four corners gave one flip each.
- Cause: not found. The band repeats in both directions, so it is not memory.
- Fix: none aimed at it. With the kick replicas of the next entry, benches/reptrip.sp at sf gives
  one flip in each sweep at both codes.

## Replica trip biased with the corner (replica_trip, attempt 3)
- Symptom: benches/reptrip.sp on the design of the merge of the new sa (`signoff sim`, schematic,
  sarep's XK1 at 4/0.5, repcol on four columns' C with a 44 fF MIM) read the replica as 1 until the
  RBL lay about 0.45 LSB above the tap at code 3, and as 0 over the whole sweep of +-0.8 LSB at
  code 12 at tt: a bias that grew with the code, over 1.2 LSB.
- Cause: in a calibration read the 16 column SAs fire with their RBLs at VDD, and each kicks VREF
  by an amount that depends on VDD - VREF, so on the code. The MIM gave the replica RBL a column's
  C but none of the column SAs' code-dependent kick.
- Fix: three kick replicas in repcol in place of the MIM: column sa instances with INP at VDD and
  the replica RBL on INN, fired by SAE_REP with sarep, so the replica RBL takes VREF's kick at every
  code; sarep's XK1 back to 3/0.5 (1.25 times XK2). reptrip (`signoff sim`, schematic, both sweep
  directions, worst of codes 3 and 12) then gave 0.066 LSB at tt, 0.60 at ss, 0.32 at ff, 0.27 at
  fs and 0.57 at sf, against 0.25. The sign follows the corner: positive (trip above VREF) cold
  and at 1.62 V, negative at ff. VREF recovers through the ladder during the decision while the
  replica RBL floats, and the decision takes longest at ss and sf, so the column SAs' kick on VREF
  has partly recovered there when the replica decides. Not fixed: the row stays on the open-items
  list with 0.60 LSB at ss after three attempts.

## Standby leakage: the sense amplifier's enable buffer
- Symptom: the leak bench at the fast crossings (`signoff sim` on the crossings configuration,
  extracted column, with the sense amplifier of the redesign) gave array_ua = 3.40 at ff
  transistors, 1.98 V, 85 C with high res and cap, and 1.72 at 1.62 V, against 1 uA: each column
  drew 107 to 213 nA, against 2.7 to 3.6 nA before the redesign.
- Cause: the pull-up of the local SAE buffer, XE2P at 4/0.15, is off with the full supply across it
  in standby. A plain ngspice deck at ff, 1.98 V, 85 C (one sa, SAE low, latch set by .ic) gave
  147 nA into its supply, 146.5 nA of it through XE2P.
- Fix: XE2P at L = 0.25 in sa (4/0.25) and sarep (8/0.25); layout/rcol.py draws it at that length
  and the column still passes DRC and LVS at the same area. The leak bench at ff (`signoff sim`,
  extracted column) then gave array_ua = 0.0606, macro_ua = 0.691 and window_change_pct = 0.43.
  The slower SAED moved the sense amplifier's systematic offset: saoff at tt (8 samples) worst
  15.74 mV, mean 5.1 to 7.2 mV a sample, against 10.43 mV and 1.06 mV. It also moved the replica
  trip at tt from 0.07 to 0.71 LSB; sarep's XK1 went from 3/0.5 to 3.9/0.5 (reptrip at tt with
  4/0.5: -0.27 LSB at code 3, +0.10 at code 12).

## Sense window: the replicas do not carry the extracted column's load (design review R26)
- Symptom: the first macro run with the drawn column and the redesigned sense amplifier
  (`signoff sim` macro, tt, 1.8 V, extracted column, kick replicas in repcol) read every bit right
  (errors = 0, c1 = 2, ref_error_mv = 17.9) but printed dv_rep_mv = 270.8 against dv_far_mv = 90.8
  (dv_gap_pct = 66.5), margin_1_mv = -55.6 and e_read_pj = 15.26. At SAE a column reading 1 sat
  at 1.709 V against VREF at 1.654 V; the reads resolved only because the sense amplifier took
  about 1.4 ns, during which the RBL went on falling. The same design trimmed and read at tt,
  1.62 V, 0 C (`make trim-drift`) gave c1 = 1 and ref_error_mv = 41.3.
- Cause: a plain ngspice deck at tt (the extracted column, repcol and a copy of ctrl's timing
  replica RBL, each with its RD stepped at 1 ns) put the column's RBL 100 mV down 94 ps after RD
  and 200 mV down 344 ps after it (about 0.4 V/ns). The replica RBL of repcol took 24 and 58 ps
  (about 2.9 V/ns, seven times the column's rate per stack) and the timing replica's 7 and 10 ps.
  The column is heavier than the replicas were sized for: its extracted RBL wiring (22.8 fF) and
  the redesigned sense amplifier's 6/0.5 input pair and compensation device, against the 8 fF and
  16 fF wire estimates of the replicas; and repcol lost its 44 fF MIM to the kick replicas, whose
  inputs sit near threshold in reset and add little capacitance. The trim therefore measures a
  replica that falls faster than any column, and SAE comes when a column has fallen about
  0.05 VDD instead of 0.15-0.18 VDD.
- Fix: repcol's RBL takes an 85 fF MIM (6.5 x 6.5 um), and its replica rows RR1, RRB1, RR0 and RRB0
  take an array row's wiring from the extracted column (24.8 fF to ground on RR, 18.2 fF on RRB,
  15 fF between them), so RR rises with RD. In ctrl the timing replica's dummy row takes the same
  wiring, its RBL an 85 fF MIM and two more precharges, and SAE_REP a 155 fF MIM for SAE's wire in
  16 extracted columns (10.4 fF each), without which SAE_REP led SAE by 80 ps. The timing replica
  was sized on a short deck of the whole macro (the CI run's cell netlists, one cal read of R1 at
  TRIM 8 and one array read, 21 ns, about 12 min a run; not kept): at tt, 8 stacks with 0, 40,
  150 and 300 fF put the far column at 0.096, 0.149, 0.277 and 0.410 VDD at SAE, and 14 stacks
  with 120 and 200 fF at 0.167 and 0.222 VDD; 14 stacks with 110 fF gave 0.182 at ss, 0.190 at
  sf, 0.125 at ff and 0.136 at fs, so the MIM went to 85 fF to bring sf under the 0.182 VDD of
  c1 = 2. The macro (`signoff sim` macro, extracted column, this design) then gave:

  | point | dv_far_mv (VDD) | dv_gap_pct | c1 | ref_error_mv | margin_1_mv | margin_0_mv | errors |
  |---|---|---|---|---|---|---|---|
  | tt | 259.4 (0.144) | 0.84 | 4 | 1.7 | 133.0 | 83.2 | 0 |
  | ss | 284.2 (0.175) | 4.42 | 1 | 27.0 | 129.0 | 113.9 | 0 |
  | sf | 275.3 (0.170) | 2.98 | 2 | 6.5 | 141.4 | 102.4 | 0 |
  | fs | 198.5 (0.123) | 2.47 | 4 | 13.2 | 88.2 | 64.7 | 0 |

  A 1 now lies below VREF at SAE and a 0 above it at every point measured. Left open: c1 = 1 at
  ss and dv_gap_pct 4.42 at ss (next entry), and read_energy (15.97 pJ at tt).

## Sense window: the SAE chain, not the timing replica, sets the window (trim_code_c1 at ss)
- Symptom: with the replicas loaded from the extracted column (entry above), the window at SAE
  spreads from 0.123 VDD at fs to 0.175 VDD at ss, and c1 = 1 at ss. At ss the R1 level at SAE_REP
  lay 0.4 LSB above VREF at code 2 and 1.5 LSB above it at code 1, and the replica read code 2 as
  below: a trip about 1 LSB below the level at SAE_REP.
- Cause: on the short deck above (14 stacks, 110 fF), the timing replica's RBL crosses 0.75 VDD
  within 70 ps of RD at every corner: the charge that its 14 stacks' middle nodes take at RD rise
  does most of that swing. The rest is the detector and the SAE gate and driver: 0.43 ns from that
  crossing to SAE at ff, 0.79 at tt, 0.88 at fs, 1.06 at sf and 1.29 at ss. The detector
  (8/0.15 pfet against a 0.84/1 nfet) switches fully only near 0.6 VDD on this slower input, so
  the window is the chain's delay times the cell's slew and is widest where the chain is slowest.
  The trip below the level at SAE_REP is the R1 RBL falling on during the slow decision at ss (RR1
  stays on one SA decision after SAE), 0.7 LSB in the first 0.3 ns against VREF.
- Fix: none in this issue; the row stays on the open-items list. A window that follows the cell
  needs most of the delay to be the replica's own fall and the detector's trip to hold over the
  corners. One trial on the short deck at ss (detector nfet 0.42/2 in place of 0.84/1, the timing
  replica's MIM at 151 fF) widened the window to 0.239 VDD, SAE 3.06 ns after CLK; not kept.
- Later: the detector was replaced (entry "Sense window: the detector's trip followed the pfet
  threshold"), which put c1 at 2 at ss.

## Sense window: the detector's trip followed the pfet threshold (trim_code_c1, third change)
- Symptom: after the two changes above aimed at c1 (the detector and SAE chain of "the R1 replica
  level below the ladder's bottom tap", and the replica loads of "the replicas do not carry the
  extracted column's load"), c1 was still 1 at ss and at tt, 1.4 V, with the window at SAE
  spreading from 0.108 VDD at ff to 0.175 VDD at ss.
- Cause: on the short deck of the whole macro (the CI run's cell netlists, one cal read and one
  array read, 21 ns; scratch, not kept) SAE came when the timing replica's RBL had fallen about
  0.5 VDD at ff and 0.6-0.7 VDD at ss: the skewed detector (8/0.15 pfet against a 0.84/1 nfet)
  turns over only once its pfet conducts, at VDD - |Vtp|, and |Vtp| is the larger fraction of VDD
  at ss, 1.62 V, 0 C. Its slow output edge then took most of the SAE chain's time.
- Fix: a ratioed inverter (0.42/0.15 nfet, 1/0.15 pfet) sized to trip near VDD/2 (not measured alone),
  squared by two small inverters, and the timing replica's MIM cut from 85 to 70 fF. On the short
  deck, with 85 fF the far column's dV at SAE was 0.141 VDD at ff, 0.155 at tt and 0.177 at ss;
  with 70 fF 0.129 at ff, 0.163 at ss and 0.151 at tt, 1.4 V. The macro (`signoff sim` macro, one
  point a run, extracted column, this design, with rowdec's row wires removed as in the entry "Row
  wires counted twice") then gave:

  | point | dv_far_mv (VDD) | c1, TRIM | ref_error_mv | dv_gap_pct | margin_1_mv | margin_0_mv | errors |
  |---|---|---|---|---|---|---|---|
  | tt | 258.2 (0.143) | 4, 10 | 2.1 | 1.04 | 132.3 | 83.1 | 0 |
  | ss | 266.8 (0.165) | 2, 9 | 13.4 | 4.10 | 133.5 | 91.8 | 0 |
  | ff | 256.7 (0.130) | 5, 10 | 9.9 | 3.27 | 116.0 | 96.5 | 0 |
  | fs | 194.7 (0.120) | 4, 10 | 15.3 | 2.88 | 84.7 | 64.8 | 0 |
  | sf | 267.8 (0.165) | 2, 9 | 12.0 | 3.63 | 132.9 | 102.1 | 0 |
  | tt, 1.62 V | 236.3 (0.146) | 3, 9 | 21.3 | 0.69 | 103.1 | 94.8 | 0 |
  | ff, 1.62 V | 201.5 (0.124) | 4, 10 | 9.5 | 4.53 | 90.5 | 76.2 | 0 |
  | tt, 1.4 V | 210.6 (0.150) | 2, 9 | 14.9 | 0.29 | 96.7 | 78.6 | 0 |

  c1 is inside 2..13 at every point, at its lower end at ss, sf and 1.4 V, and the window spreads
  from 0.120 VDD (fs) to 0.165 VDD (ss, sf) against 0.108 to 0.175 before. dv_gap is 4.10 % at ss
  and 4.53 % at ff, 1.62 V: the R1 replica falls behind the far column at ss and sf and ahead of
  it at ff, so a change of repcol's capacitor that centres the gap also moves c1 at ss and sf
  below 2; not done.

## Replica-path bench: SAE without the extracted column's wire
- Symptom: after SAE_REP took its 155 fF load match, benches/reptrip.sp (`signoff sim`, tt and sf)
  read the replica as 0 over the whole sweep of +-0.8 LSB at both codes ("0 flips in a sweep").
- Cause: the bench's column loads are schematic sense amplifiers without the extracted column's
  SAE wire, so its SAE led SAE_REP by about 80 ps and the 16 column SAs kicked VREF down before the
  replica decided.
- Fix: the bench's SAE carries the same 156 fF (`Csae`). reptrip at tt then gave -0.15 LSB at code
  3 and -0.31 at code 12 (trip_error_lsb 0.31 against 0.25). A trial with five kick replicas in
  repcol in place of three (scratch copy, not kept) gave -0.60 at code 3 and -0.34 at code 12.

## Every 1 read as 0 at sf (pattern_errors)
- Symptom: in the CI run of commit 7f4b198 the macro at sf (1.62 V, 0 C) read every pattern word
  as 0x0000, so its post script found no Q edge and no row of the macro was measured there. At SAE
  a column reading 1 sat at 1.537 V and one reading 0 at 1.62 V, with VREF at 1.43 V.
- Cause: the trim. The R1 replica's RBL stood at 1.35 to 1.37 V at SAE_REP, below the ladder's
  bottom tap, because repcol's RBL falls about seven times a column's rate per stack (entry "Sense
  window: the replicas do not carry the extracted column's load"), so c1 = 0. On R0, with its RBL at
  1.628 V, the replica read 1 at code 12 (VREF 1.547 V), then 0 at codes 10 and 11, so c0 = 11 and
  TRIM = 6: a replica decision biased by about 80 mV and not monotonic, as in the entry "Replica
  trip not monotonic at sf". At the other four corners VREF also lay below a column's 1 level at
  SAE (margin_1_mv -44 to -87 mV, c1 = 0 to 3), and those reads came right only because the RBL
  went on falling during the slow decision.
- Fix: the replicas loaded from the extracted column (entry "Sense window: the replicas do not
  carry the extracted column's load"). The macro at sf (`signoff sim`, extracted column) then read
  every bit right, with c1 = 2, c0 = 15, TRIM = 9, ref_error_mv = 6.5 and t_access_ns = 3.78; the
  replica comparison was not retuned.

## Reference ladder: tau(VREF) 1.82 ns at ss with the redesigned sense amplifier (vref_tau)
- Symptom: the vref_tau row in the CI run of commit 7f4b198 gave 1.82 ns at ss against 1.75 (1.58
  at sf, 1.48 at fs, 1.45 at tt, 1.17 at ff); the same ladder gave 1.39 ns at ss with the earlier
  sense amplifier.
- Cause: VREF carries the INN input of the 16 column sense amplifiers and of sarep, and the
  redesign's 6/0.5 pair and compensation device have about three times the gate area of the
  earlier 2/0.5 pair.
- Tried, with `signoff sim` ladder at ss on scratch copies (not kept): mux pfets at 18 um instead
  of 12 gave 1.91 ns (their junctions add to VREF as much as their width takes from the tap's
  resistance); the MIM at 9.5 x 9.5 um instead of 11.2 x 11.2 gave 1.61 ns, but it takes C_VREF
  below 16 C_RBL, so the kick balance must be measured again with it.
- Fix: none in this issue; the row stays on the open-items list.
- Later, bench: the ladder bench had no VREF wire, while the extracted column puts 8.2 fF of wire on
  VREF in each of the 16 columns; the model bench's periphery run, which carries it, gave 1.82 ns
  at tt. With 131 fF on VREF the ladder bench (`signoff sim` ladder, ss) gives 2.18 ns at ss.

## Row wires counted twice: rowdec's estimates beside the extracted column
- Symptom: every RD, RDB and WR row, and the replica rows, carried 9.6 fF more than drawn; the
  timing replica's dummy row and repcol's replica rows had been sized to match that sum.
- Cause: rowdec (scripts/gen_rowdec.py) kept its wire estimate (48 um of metal at 0.2 fF/um) on
  each row after the read column was drawn, and the extracted column carries the same wires (RD
  1.55 fF to ground and 0.94 fF to RDB a column, and WR's).
- Fix: rowdec's row wire estimates removed; ctrl's dummy row now carries only the extracted
  column's 24.8 fF on RD and 18.2 fF on RDB, as repcol's replica rows already did.

## Cal logic: setup slack on SA_REP through the midpoint adder
- Symptom: the first flow run of rtl/sram256_cal.sv had -1.65 ns of setup slack at the slow
  corner, on SA_REP through the midpoint adder (one full adder took 1.08 ns) to TRIM.
- Cause: SA_REP arrives late in the half cycle (3.36 ns after CLK rise at ss in the macro runs of
  commit 620b304) and is sampled on the fall, yet the RTL put it ahead of the adder.
- Fix: both next states are computed from the registers alone, and SA_REP only works a mux kept
  whole through synthesis (sram256_cal_answer, keep_hierarchy). A plain restructure gave -0.49 ns,
  because synthesis folded the mux back in; the kept mux gave +0.15 ns with SA_REP budgeted at
  3.8 ns. A 200,000-cycle random comparison in Icarus against the old RTL found no difference
  (scratch, not kept); tests/cal_tb.sv is unchanged and passes.

## Cal bench: outputs unknown in reset before the first clock fall
- Symptom: in the first draft of benches/calbench_tb.sv, RDR1, RDR0 and TRIM were unknown 2 ns
  into reset.
- Cause: RSTN set low in its declaration makes no edge, so the `negedge RSTN` reset never fires
  until the first CLK fall.
- Fix: the bench drives RSTN from unknown to 0 at time 0, as tests/cal_tb.sv does; a chip-level
  simulation needs the same.

## Cal bench: 576 unknown outputs after reset, all of them Q (cal_reset_unknowns)
- Symptom: the first cal bench run around the model counted 576 unknown output bits after reset:
  Q[15:0] at four check points in each of nine cases; the cal logic's outputs had none.
- Cause: Q is an SRAM's data output, which no reset defines: in the macro RSTN reaches only the cal
  logic, and Q's SR latches hold their power-up state until the column SAs first fire. The model
  gave Q unknown until an array read, although a calibration read also fires the 16 column SAs
  (with every RBL at VDD, so Q goes to 0, as the macro runs show).
- Fix: the model's calibration reads fire its column SAs too, and the bench fails if Q has an
  unknown bit once calibration is done. Q's unknown bits before the first SA decision are printed
  apart (q_unknowns_unread) and stated in the datasheet; the row counts the logic's outputs,
  READY, and Q from the first decision on.

## Model bench: standby current of a column 21 uA, and 6.9 uA a cell
- Symptom: the model bench's leakage run gave 21.2 uA for one precharge and sense amplifier with
  100 ns steps (38 pA with 10 ns steps), its two windows 215 % apart; and 6.9 uA a cell.
- Cause: the operating point left the SR latches at mid-rail, and long steps kept them there; the
  deck had no supply source on vdd, so RDB and the EN driver sat on an undriven node.
- Fix: `.ic` on every SR latch (column SAs, sarep, the kick replicas, ctrl's replica-load SA) in
  the leakage, periphery and transistor runs, and a Vdd source: 0.042 nA a column and 0.013 nA a
  cell at tt, windows within 0.0001 %.

## Planted model fault: a timing slip moved the model's access the wrong way
- Symptom: ctrl's detector nfet at L = 0.15 in place of 1 gave t_develop 1.224 ns at ss against
  1.275, and model access 4.435 ns against 4.485: earlier, not later.
- Cause: the long nfet's gate capacitance on the replica RBL outweighed its trip point. A timing
  slip that crosses 5 ns at ss also runs the sense decision past CLK fall, so the bench misreads
  and exits non-zero: a crash, not a catch.
- Fix: the planted fault is a rowdec pfet-length slip (L = 0.15 in place of 0.18), which raises the
  model's standby current to 7.29 uA at ff against 0.691 (model_standby, limit 1 uA).

## Model bench: a valid operating point read as a failed run (model_agreement at ff and fs)
- Symptom: in the CI run of commit ae6381c the model bench stopped at ff and fs with "leak: Warning:
  Dynamic gmin stepping failed", so model_agreement had no figure at those corners.
- Cause: the bench's check of ngspice's output voided a run on any line with " failed"; ngspice had
  gone on to true gmin stepping, which completed (leak.log of both runs), so the operating point was
  valid. The designs before the new detector converged without stepping.
- Fix: a failed stepping method voids the run only when no later one completes, and ngspice's
  fall-back to a transient operating point always does; tests in tests/test_model_bench.py. The
  model bench then gave access_error_pct 0.85 % at ff and 1.22 % at fs (`signoff sim` model, this
  design), and the planted rowdec fault still moved model_standby to 7.13 uA at ff.

## Sense offset: the smaller sense amplifier over its sigma target (sa_offset)
- Symptom: saoff at tt (8 samples, schematic) on the sizes cut for read energy: pair 3/0.5 with
  latch nfets 1.5/0.25 gave sigma(Vos) 6.80 mV, pair 4/0.5 with 2/0.25 gave 6.11 to 6.20 mV, and
  pair 4/0.5 with 2/0.5 gave 6.78 mV, against the target of 6. The worst offsets, 16 to 22 mV, stayed
  far inside the 40 mV limit.
- Cause: the latch nfets at L = 0.5 regenerate later and are referred in with a gain of 0.60, where
  0.37 at L = 0.25, which undoes their larger area. Besides the pair and the latch nfets, the tail and
  the enable buffer refer their threshold shifts in through the unequal answer of the floating RBL
  and the held VREF to the kick (gains 0.13 for XM0 and XE2P in a single-SA deck with the saoff
  bench's input impedances, none with equal inputs).
- Fix, partial: pair 5/0.5 and latch nfets 2.5/0.35. saoff at tt gives sigma 6.22 mV, pair alone
  3.03 and latch alone 2.74 (mismatch kept in those devices only, through mult = 1e6 on the rest);
  at the five corners sigma is 4.66 (fs) to 7.84 mV (sf), so the target is not met. The rest of
  4.7 mV at tt is the next place to look: a scratch copy with XE2's pfet at 2.6/0.25 gave 6.51 mV
  at sf against 7.65 mV with the same seeds.

## Sense offset: compensation scaled with the pair left 8 mV at ss
- Symptom: with the pair at 5/0.5 and the compensation at 1.0/0.5, the earlier ratio, saoff
  without mismatch (scratch copies) gave a systematic offset of 4.97 mV at tt and 7.97 mV at ss.
- Cause: the smaller enable buffer (1.3/0.25 pfet in place of 4/0.25) raises SAED later against the
  pair's kick, so the same ratio returns too little of the kick in time.
- Fix: compensation at 1.3/0.5: 1.03 mV at tt, 3.53 at ss, -2.19 at ff, -0.76 at fs and 2.56 at sf
  (same runs); 1.6/0.5 gave -4.79 mV at fs.

## Column layout: a tail finger beside the wider pair node
- Symptom: the first extraction with the tail drawn as fingers at the end of the pair's rows gave
  XM0 as W = 1.34 in the layout against 0.84, and the next gave poly.4 errors (Magic) beside it.
- Cause: a node's diffusion reaches 0.145 um from its centre, and a gate of L = 0.5 starts 0.14 um
  from it, so the 1.25 um T node ran 5 nm under the 0.42 um tail gate. Pulling the node back left
  the tail's poly touching the wider diffusion.
- Fix: a gate narrower than the one before it starts 0.22 um from the node's centre, 0.075 um clear
  of the wider diffusion. The next run passed drc and lvs.

## Column layout: minimum-width wires notched between pads
- Symptom: with met1 tracks and met2 lanes at 0.14 um, `signoff run signoff/rcol.toml --only
  drc,lvs` gave 60 met1.2 and 8 met2.2 errors (Magic) and m2.2 (KLayout), all between pads.
- Cause: the pads at contacts (0.29 um) and vias (0.32 um) stand out of the thin wire, and where two
  lay less than 0.14 um apart the gap between them is a notch under the spacing rule.
- Fix: pads closer than 0.14 um are drawn as one pad along the wire. The next run passed drc and lvs,
  and the six core nets fell from 30.6 to 28.8 fF.

## Column layout: the six core nets not halved
- Symptom: the redrawn sense amplifier (16.3 um high, against 30.4) extracts 28.15 fF on DP, DN, OP,
  ON, T and SAED together (`signoff extract signoff/rcol.toml rcol`), against 50.07 fF before and a
  target of half.
- Cause: the lanes of OP, ON, DP and DN still cross the two rows of the output inverters, NOR latch
  and Q buffer that lie between the core's pfets and nfets, and the cross-coupled pair's tracks run
  side by side in four rows (1.3 fF from OP to ON).
- Tried (extraction only, not kept): the SAE lane off the axis, 27.84 fF (T and SAE took more);
  the SAEB lane away from SAED, 0.3 fF less.
- Fix: none yet. Moving the output inverters into the core rows, and the core nfets next to the core
  pfets, is the next layout step.

## Read after a write: the array's 0-RBL below VDD, R0 at code 15 (design review R37)
- Symptom: in the macro runs the array's 0-RBL at SAE sat 18-30 mV (median over the reads) and
  33-45 mV (worst, the read right after a flip) below VDD at the five corners, while the R0 replica
  read 4-7 mV above VDD and c0 was 15 at every point. A short deck (the extracted column with ctrl,
  rowdec, one wdrv and the other 15 columns as loads; row 5 written 1, then 0, and read in the next
  cycle; scratch, not kept) put that read's RBL 66.5 mV (tt), 69.3 mV (ss) and 68.3 mV (fs) below
  a second read of the same 0.
- Cause: the write of 0 turns the read nfet off while its middle node X sits at 0; the nfet's
  channel charge kicks X to -0.64 V at tt, where the off TG nfet conducts and pulls the floating RBL
  down during the write. At the first read X shares its charge with the RBL. R0's stacks never see
  a write, so their X nodes stay at VDD.
- Fix: rowdec raises the written row's RD inside its write: WEND = WG & WG_D & WG_W, with WG =
  WPULSE & WEN, WG_D it delayed by two L = 0.5 stages and WG_W its inverse three L = 0.75 stages
  later, into a write branch of each RD row gate (AOI, write nfets 0.42 um), so each new 0's X
  charges from the floating RBL and precharge restores the RBL while CLK is low. The replica rows
  carry the same gate with the write branch held off. On the short deck RD5 is above VDD/2 from 1.88
  to 2.43 ns after CLK rise at tt, 2.85 to 3.50 at ss, 2.37 to 3.07 at fs, 2.47 to 3.17 at sf and
  1.44 to 1.93 at ff, after the cell's flip (1.08 ns at tt, 1.65 at ss) and before WR falls, and
  the read after the flip sits within 0.1 (tt), 1.7 (ss), 1.9 (fs), 1.3 (sf) and 1.5 mV (ff) of the
  second read. Read cycles: CLK to RD 3.5 ps (tt) to 5.4 ps (fs) later, from the write nfet's drain
  on the row gate's output, CLK to Q within 1 ps, dV at SAE 1.0-1.6 mV smaller. The macro
  (`signoff sim` macro, extracted column, this design, TRIM at 1.62 ns) then gave:

  | point | margin_0_mv (before) | 0-RBL at SAE, median, worst | V0 | margin_1_mv (before) | dv_gap_pct (before) | c1, c0 | errors |
  |---|---|---|---|---|---|---|---|
  | tt | 147.8 (83.1) | VDD + 26.2, VDD + 23.0 mV | VDD + 4.5 mV | 129.1 (132.3) | 1.03 (1.04) | 4, 15 | 0 |
  | fs | 130.5 (64.8) | VDD + 23.2, VDD + 20.2 mV | VDD + 5.7 mV | 83.5 (84.7) | 2.74 (2.88) | 4, 15 | 0 |

  The read right after the flip holds the worst 0-side margin (147.8 and 130.5 mV) and the word of
  1s the worst 1-side margin. RD5 rises to VDD in the write of 0 (1.85 to 2.41 ns at tt, 2.32 to
  3.03 ns at fs). The gap between V0 and the array's 0 level is the next entry.

## Write-end pulse: past CLK fall at ss, then too short to raise RD
- Symptom: on the short deck of the entry above, a pulse that began at WPULSE's fall (WEND =
  not WG & WG delayed) held RD5 above VDD/2 from 5.22 to 6.57 ns after CLK rise at ss, past CLK
  fall; one that ended at WPULSE's fall (WEND = WG & WG delayed) still let RD5 fall 5.10 ns after
  CLK rise at ss. Timed inside WPULSE with a width set by L = 0.5 stages, RD5 peaked at 0.50 V at
  tt and 0.31 V at ss, so X charged through the TG pfet alone.
- Cause: WPULSE falls 2.7 ns (tt) to 3.8 ns (ss) after CLK rise, and from its fall to RD's took
  0.86 ns at tt through WG, WEND, the row gate's series pull-up and the RD driver. A long-L stage
  whose load is one small gate switches in about 0.1 ns, so a width stage must drive another
  long-L stage.
- Fix: the pulse is timed from WPULSE's rise, its width by three L = 0.75 stages in a chain, and
  the write pull-up pair of the row gate is 1.68 um (entry above).

## Reference ladder: tau(VREF) 2.0 ns at ss on a fast string at 1.5x the current
- Symptom: with the fast string at 7.5 kohm (235 uA at tt) and 12 um mux pfets at L = 0.25, the
  ladder bench gave tau_ns = 2.00 at ss against the bound of 1.5 ns (design review R39).
- Cause: VREF carries about 1.25 pF (the MIM, the columns' wire and 17 sense-amplifier inputs), so the
  deepest tap's Thevenin resistance sets tau almost alone; the mux pfet is a small part of it.
- Fix: the fast string at 4.5 kohm (400 uA at tt, only while READY is low) with 20 um mux pfets:
  tau_ns 1.37 at ss, 1.30 sf, 1.05 fs, 1.02 tt, 0.81 ff (`signoff sim` ladder, schematic).

## Reference ladder: a unit of negative length in the sizing sweep
- Symptom: fast strings of 5 and 5.5 kohm built from 1p41 units gave tau_ns 1.21 to 1.45 at ss, far
  below the trend of the other points.
- Cause: a 1p41 head alone is about 221 ohm, above the 4-unit LSB device those strings need (270 and
  297 ohm), so the generator computed lengths of -0.03 and 0.09 um.
- Fix: the unit is a 2p85 device (head about 115 ohm) at 0.9 um for 243 ohm.

## Reference handover: VREF 5.1 LSB above its tap after the slow string took over
- Symptom: the handover bench at tt read VREF 125 mV above tap 8 at the first SAE on the slow string.
- Cause: at the CLK fall that selects the slow string, the fast footer turned off about 1 ns before
  the fast mux pfet (20 um, driven by a minimum NAND2) had opened, so the fast taps rose to VDD
  through it.
- Fix: the fast footer is held on for four L = 2 um inverter delays after FAST falls, and the fast
  decode NAND2s have L = 1 um pull-ups, so the fast TG turns off slowly into a string that is still on.

## Reference handover: the column SAs' kick walks VREF up on the slow string (vref_handover)
- Symptom: with the handover mended, the read at once after READY sits within 0.21 LSB of its tap
  (0.03 tt, 0.21 ss, 0.09 ff, 0.14 fs, 0.13 sf), but VREF at SAE on the slow string climbs read after
  read: 1.07, 2.09, 2.75, 3.20 and 3.49 LSB above tap 8 at tt over the five reads after the handover;
  the worst is 2.41 LSB at ss, 4.37 ff, 3.14 fs, 2.79 sf (`signoff sim` handover, schematic).
- Cause: the 16 column SAs draw the channel charge of their INN devices from VREF at SAE and return it
  at reset, so VREF sits about 0.35 V low while SAE is high (about a third of the cycle). On the fast
  string that is restored within the cycle; on a string whose tau is about 30 ns the mean of VREF
  equals the tap, so VREF before each SAE settles about that kick times SAE's duty above the tap,
  whatever the string's resistance, once tau is much longer than the cycle.
- Fix: none in this issue. A slow string cannot hold VREF at SAE within 0.25 LSB while that kick
  stands; it needs the kick removed at the sense amplifier's input, or a reference that restores
  VREF within the cycle.

## Reference handover: VREF about 1 LSB above its tap after the slow string takes over, with the hold switch
- Symptom: with the slow mux reaching VREF through a pfet opened by SAE (refladder XTHS, 0.42/0.15),
  the handover bench over 16 slow reads (`signoff sim` handover, schematic) gives 1.14 LSB at tt, 1.13
  ss, 1.04 ff, 0.98 fs, 1.14 sf, against 2.4-4.4 LSB without the switch. The worst is the first slow
  read (35 ns); VREF then decays read after read, 0.29, 0.44, 0.15, 0.36 and 0.44 LSB above the tap at
  the 16th (tt, ss, ff, fs, sf), still moving 0.009-0.018 LSB a read.
- Cause: two parts. First, the read at 25 ns is held by the fast string, which restores VREF while
  SAE is high; the SAs' reverse kick at the CLK fall at 30 ns then lands on VREF as the fast TG turns
  off, and only the slow path is left to remove it. Second, the switch turns on early in SAE's fall,
  before the SAs have reset, while VREF is still about 0.35 V low, so the slow mux's output node
  shares its charge into VREF every read; an estimate of a few fF at 0.35 V each 10 ns through the
  slow path's ~40 kohm gives a few mV, as the decay's extrapolated end, 0.13-0.36 LSB, shows.
- Fix: none yet. The switch must close only after the SAs have reset (its gate on SAE or a delayed
  SAE), and the fast string must stay on through the reverse kick of the last read it holds.

## Reference handover: the fast string held past the handover's CLK fall turns off into the next reads
- Symptom: with the hold switch closed about 0.5 ns (ff) to 0.8 ns (ss) after SAE falls, through a
  series pfet on SAE delayed, and the fast mux held on for two L = 2 um inverters after the handover's
  CLK fall, the handover bench (`signoff sim` handover, schematic, 16 slow reads) gives 0.74 LSB at
  tt, 1.24 ss, 1.53 ff, 1.64 fs, 1.24 sf, against 0.98-1.14 LSB before. The read at once stays within
  0.22 LSB; at the 16th slow read VREF is 0.03-0.20 LSB from its tap and still moving 0.02-0.04 LSB a
  read.
- Cause: the fast TG's turn-off, set by the fast decode's L = 1 um pull-ups on 20 um of pfet gate,
  lasts about 4 ns at ff and 7 ns at ss from FASTM's fall (SELBF at 0.9 VDD 4.1 ns and 7.4 ns after),
  and the two L = 2 um inverters delay 1.7 ns at ff and 3.1 ns at ss, about twice as much at ss while
  the time from CLK fall to the next SAE grows only from 6.07 to 7.38 ns. At ff the footer (two more
  such inverters) turned off 2 ns before the TG had, and at ss the turn-off spanned the next read's
  SAE, so a reset kick again lands on a fast path that is partly off. Settling the reset kick (about
  4.5 tau, 3.6 ns at ff and 6.2 ns at ss) and a slow TG turn-off do not both fit between a CLK fall
  and the next SAE.
- Fix: none yet, and this change was not kept: the design stays at the hold switch of the entry
  above, whose worst (0.98-1.14 LSB) is the smaller. The next attempt puts the fast path behind the
  hold switch too, so that neither string sees the SAs' kick and the reset returns VREF to the level it
  left; its series resistance must then keep tau within 1.5 ns at ss (1.37 ns today), and its channel
  charge, which reverses at its close, lands on VREF at the decision of cal reads and array reads alike.

## R0 replica below the array's 0 level: the precharge's release (zero_gap)
- Symptom: with the write-end pulse, the macro at tt (`signoff sim` macro, tt, 1.8 V, extracted
  column) put the array's 0-RBL at SAE 23.0 to 26.2 mV above VDD over the reads (26.2 median, and
  24.8 in the read right after a flip), and V0 4.5 mV above VDD: zero_gap_mv = 18.5 against 10;
  14.5 at fs (20.2 to 23.2 mV above VDD, V0 5.7).
- Cause: PCHB's rise at CLK rise lifts each floating RBL through its precharge pfet's overlap and
  the extracted PCHB-to-RBL wire (0.19 fF): a column's RBL stands 22.3 mV above VDD 0.6 ns after
  CLK rise at tt (17.7 at fs), the replica RBL, with two precharges and no PCHB wire on four
  columns' C, 8.3 mV (7.2 at fs). The
  same shortfall is in every replica read, R1's included, so dv_gap was sized with it.
- Fix: none in this issue. repcol would take four precharges and four columns' PCHB-to-RBL
  coupling, which moves V1 with V0, together with the re-centring of dv_gap on the new sense
  amplifier and ctrl. Two more R0 stacks (a scratch copy of repcol) moved V0 the other way, 5 mV
  lower at tt on a short deck.

## Read energy: 10.49 pJ at tt after the two-speed reference, the smaller sense amplifier and the gated write pulse (read_energy)
- Symptom: the CI run of commit 10c13c8 (macro, extracted column) gives e_read_pj = 10.49 at tt
  against 10 and a design target of 9.0 (13.12 at ff, 8.22 to 8.60 at ss, sf and fs), from 15.80 at
  tt and 20.0 at ff on the design before.
- Cause: the cuts gave less than the review's plan. Block runs at tt on this design: the ladder
  0.235 pJ (2.78 before), ctrl 3.05 (3.42), rowdec 0.91, wdrv 0.29 (schematic, with proxy columns),
  and the 16 sense amplifiers 5.2 with every Q toggling (7.0 before; the extracted column, 142.6 fC
  a decision with Q held, 194.1 with Q rising). The sense amplifier's charge is set by its six core
  nets' full swing every read, whose extracted wiring fell by 44 %, not half (entry "Column layout:
  the six core nets not halved"), and by a pair held at 5/0.5 by sigma(Vos). The SAE driver, the
  timing replica, CLKI and the input latches, which follow every pin edge while CLK is low, were not
  changed.
- Fix: none yet. Next: the SAE driver and its chain sized to the smaller sense amplifiers' load
  together with the re-centring of the timing replica (entry below), the core nets halved by moving
  the output inverters into the core rows, and the input latches' activity.
- Second attempt: the input latches' loads made smaller (entry "Input latches: edge-triggered
  capture decoded after RPULSE"), the replicas' MIMs re-centred on the new column, and both of the
  reference's strings behind hold switches. The CI run of commit 826c796 (macro, extracted column)
  gives 10.22 pJ at tt and 12.76 at ff. The macro at tt with the latches alone gave 10.12 (run
  folder build/lat/macro_tt) and with the replicas too 10.05 (the stopped CI run of commit 8b415b8);
  the reference's hold logic adds about 0.15 pJ a read (ladder runs, schematic). Still open. Next,
  in the order of their size: the sense amplifier's enable buffer and kick compensation (SAED swings
  about 14 fF a column every read, about 0.7 pJ for 16, whose systematic offset the self-trim shares
  with sarep), the write drivers' latch clock made a write-only clock (up to about 0.3 pJ), capture
  after the setup edge with RPULSE and the dummy row later (about 0.3 pJ, 0.2-0.3 ns of access), and
  the fast hold switch's 24 um gate.

## Self-trim: c1 = 1 at ss and sf with the smaller sense amplifier (trim_code_c1)
- Symptom: the CI run of commit 10c13c8 gives c1 = 1 at ss and sf (limit 2..13), TRIM = 8, where the
  design before gave c1 = 2; c1 = 3 at tt, ff and fs. dv_gap_pct grew to 7.30 % at ss and 8.66 % at
  sf (4.10 and 3.63 before), and ref_error to 22.4 mV at ss, 23.8 at sf and 25.4 at fs (limit 30).
- Cause: the smaller input pair takes about 8 % of a column's RBL capacitance away (45.9 fF against
  50.0 at tt, extracted), so the far column's dV at SAE grew (282.7 mV at ss, against 266.8), while
  repcol's MIM (four columns' C) and the timing replica's MIM in ctrl (about 3.2 columns' C) still
  carry the old column's. The replica comparison is biased too: at ss V1 (1.3565 V) lies between
  taps 3 and 4 (1.3521 and 1.3734 V), yet at the trial of code 2 the replica SA read the replica RBL
  as below VREF with VREF at 1.3416 V at its sense, 15 mV below V1, and the SAR ended at code 1 (the
  same at sf). The replica-path bench, whose VREF wire is still the old column's 131 fF (85 fF on the
  redrawn column), gives 0.23 LSB at ss. VREF at the trial of code 4 sat 17 mV above its tap.
- Fix: none yet: repcol's and ctrl's MIMs re-centred on the new column's C, the replica-path bench
  given the new column's VREF wire, and the replica comparison's bias measured there again.

## VREF climbs over a train of reads on the slow string (vref_spread)
- Symptom: the CI run of commit 10c13c8 gives VREF's spread at SAE over the 32 pattern reads as
  0.62 LSB at sf, 0.58 fs, 0.55 tt, 0.43 ss and 0.42 ff (limit 0.5). In each block of 16 reads VREF
  at SAE starts on its tap and rises read after read (tt: 1.6546 V at the first read, 1.6610 V at
  the highest).
- Cause: as in the handover entries above, each read leaves a small residue of the sense
  amplifiers' kick on VREF, which the slow string, whose time constant is several cycles, removes
  only between read trains; the 16 writes between the two trains bring VREF back to its tap.
- Fix: none yet; the same as for the handover (both strings behind the hold switch, so that the
  reset returns VREF to the level it left).

## Macro run time: over 60 min a point with the new reference and row decoder (CI time)
- Symptom: a macro point of this design at tt (`signoff sim` macro, on a loaded machine, before the
  hold switch) ran past the bench's 60 min limit, where points took 40 to 48 min in CI before; with
  eight points in two waves of five, CI would have passed its 120 min ceiling.
- Cause: about 250 more transistors (the two-speed reference and its select, the row decoder's
  write-end pulse), 230 more resistors, and the trtol of 1 that the cal logic's XSPICE bridges set
  for the whole circuit, where ngspice's default is 7.
- Fix: the macro bench sets xtrtol = 7, the default truncation tolerance at which every other bench
  runs, and the bench's ceiling is 75 min. In the CI run of commit 10c13c8 a point took 33 to 37 min
  and the eight points ended 71 min in. The effect of xtrtol on this design's figures was not
  measured against a run without it; on a column proxy it moved VREF by a few mV ("Tool facts for sram256",
  ngspice), and the figures of this design in README all come from runs with it.

## Model bench: standby current of the periphery 50.2 uA at ff (model_standby)
- Symptom: the CI run of commit 10c13c8 gives the model's standby current as 50.2 uA at ff (limit
  1 uA), where the same leakage deck run by ngspice without signoff's start-up file gives 0.40 uA and
  the leak bench's whole macro 0.54 uA. The planted rowdec fault could then show nothing, and the
  post-stop CI failed on it.
- Cause: the reference's speed-select flip-flop had no reset. In the leakage deck READY is low and
  CLKI low, so the master latch is closed, and the operating point that ngspice found under signoff's
  start-up options was the latch's metastable point: MM, SM and Q at 0.80 V, about 50 uA of crowbar
  current in four minimum inverters (the reference drew 49.7 uA of the periphery's 50.2, with a
  separate supply on each block). The transient holds such a point, since nothing in it is noisy.
- Fix: the master's forward inverter and the slave's feedback inverter are NAND2s with READY, so a
  low READY clears the flip-flop (Q low) at either CLKI level, as the select needs anyway. The same
  deck then draws 2.5 nA in the reference under both sets of options.

## Input latches: edge-triggered capture decoded after RPULSE (read_energy)
- Symptom: with A[3:0] taken through master-slave flip-flops (the master open while CLK is low, the
  slave passing at CLK rise) and RDEN through its own slave, a block deck at tt (rowdec, 16 wdrv and
  ctrl, schematic, the macro bench's pin activity) cut the three blocks' read-cycle energy by 0.41 pJ,
  but CLK-to-RD grew from 0.74 to 0.84-0.96 ns at tt and from 1.11 to 1.28-1.48 ns at ss, and rows not
  addressed rose to 174 mV (tt) and 245 mV (ss). Slaves and predecoders sized up for speed still gave
  1.17-1.44 ns at ss.
- Cause: the decode then starts at CLKI and takes five gates (slave switch, two slave inverters,
  predecode NAND and its driver), about 0.35-0.45 ns at tt, while RPULSE reaches the row gates through
  two gates, 0.25 ns after CLKI at tt and 0.37 at ss. The previous row's predecode lines are still high
  when RPULSE rises. Delaying the rows to the decode would move the array's RD against the timing
  replica's dummy row, which RPULSE fires directly, and shrink the sense window by the delay times the
  RBL's slew (about 0.5 mV/ps at tt). With the bench's activity, every pin holds the complement of its
  next value from the hold edge to the setup edge, so any latch open before the setup edge passes two
  edges a cycle; only capture after the setup edge stops them.
- Fix: the latches stay transparent while CLK is low, so decoding is done before CLK rises and RD is
  timed by RPULSE as before. What the pin edges reach was made smaller: the read and A[1:0]
  predecoders, the RDEN gate and the latch inverters are minimum gates (they settle 0.36 ns before
  CLK rise at ff, 0.19 ns at tt and 0.16 ns after it at ss, against RPULSE at 0.59 ns after it), the
  write predecoders keep their size for the WEN-to-WR path, and the write driver's latch holds M with
  a clocked inverter from MB, off while the latch is open, so only MB follows the D pin (M, which the
  pin drives, feeds the WBL gate). The block deck at tt then gives rowdec 0.947 pJ a read cycle (1.082
  before), the 16 wdrv 0.231 (0.462) and ctrl 2.392 (2.461, CLKI lighter by the smaller wdrv clock
  inverters): 0.434 pJ less, short of the 0.6 planned. CLK-to-RD is 0.726, 1.089 and 0.544 ns at tt, ss
  and ff (0.739, 1.106, 0.551 before), CLK-to-WR 0.981, 1.448 and 0.752 ns (0.986, 1.455, 0.756),
  with no write-data error, WBLs below 1 mV outside writes and rows not addressed below 0.5 mV. The rest
  of the pin activity (the six latches' outputs into their predecoders, the complement PB line, RDEN)
  needs capture after the setup edge together with a later RPULSE and dummy row in ctrl. The macro at tt,
  1.8 V on this design (`signoff sim` macro, extracted column, run folder build/lat/macro_tt) gives
  e_read_pj = 10.12 (10.49 in the CI run of commit 10c13c8), still above the 10 pJ limit, with errors 0
  and t_access 2.725 ns.

## Replicas on the old column's C after the smaller sense amplifier (dv_gap, trim_code_c1, zero_gap)
- Symptom: the CI run of commit 10c13c8 (macro, extracted column) gives dv_gap_pct 8.66 at sf, 7.30
  at ss and 4.36 at tt, c1 = 1 at ss, sf and tt at 1.4 V, and zero_gap_mv 13.7 to 22.8 at every point.
- Cause: four, read on a short deck of the read path (ctrl, rowdec, repcol, the extracted column as the
  far column, 15 column sense amplifiers and 15 columns' row and SAE loads; two cal reads of R1, two
  of R0, then a read of a 1 and of a 0; ideal VREF; `signoff sim` on a scratch configuration, not kept).
  Before the fix it gives dv_gap 7.51 % at ss, 6.18 at sf and -0.72 at ff against the CI run's 7.30,
  8.66 and -1.66, and the far column's dV within 3 % of the CI run's.
  - The 5/0.5 column's RBL carries 45.9 fF (its extracted RBL wire 19.9 fF, 22.8 before), against the
    50.0 fF that repcol's 85 fF MIM and the timing replica's 70 fF MIM were sized to.
  - repcol's RBL carried 34 read ports and 2 precharges, where four columns carry 64 and 4, and the
    rest as a linear MIM. Its dV(t) then ran ahead of the column's in the first 0.2 ns and behind it
    later (at ss 2.7 % ahead at 0.2 ns, 6.7 % behind at 1.0 ns), so the gap moved with SAE's time:
    the replica led at ff, where SAE comes 0.35 ns after RD, and lagged at ss and sf.
  - PCHB's release lifts each column's RBL through its precharge and its 0.128 fF PCHB-to-RBL wire,
    and SAE lifts it through 0.364 fF of SAE wire; R0, with half the precharges per C and neither
    wire, stood 24 to 27 mV below the array's 0 level at SAE on the deck.
  - The new column's extracted SAE wire is 8.07 fF (10.4 before) and its SA's SAE gates are smaller,
    while SAE_REP's load match still carried the old figures.
  The second and later cal reads of R1 give 10 to 12 mV less dV than the first (the CI waveform at
  ss: 271.2 mV at the first R1 sense, 263.4 at the other three), so the deck reads the second.
- Fix: repcol takes 30 more load cells (64 read ports), four precharges, four columns' PCHB-to-RBL
  wire (0.51 fF) and SAE-to-RBL wire (1.46 fF), and a 38 fF MIM in place of 85 fF. ctrl's timing
  replica takes a 38 fF MIM in place of 70 fF, so the window is 0.117 to 0.141 VDD, and SAE_REP's
  load match is sized on the new sense amplifier (nfet 19/0.3, pfet 24.5/0.15, MIM 129 fF). The short
  deck then gives:

  | corner | dv_gap_pct (before) | dV far / VDD (before) | R1 code at SAE_REP | R0 - array 0 level, mV (before) | CLK to SAE, ns (before) | ctrl energy a read, pJ (before) |
  |---|---|---|---|---|---|---|
  | tt | 0.40 | 0.125 | 6.3 | -9.9 | 1.30 | 2.78 |
  | ss | 1.34 (7.51) | 0.141 (0.173) | 5.2 (3.6) | -8.1 (-24.2) | 2.08 (2.36) | 2.22 (2.29) |
  | ff | -2.58 (-0.72) | 0.117 (0.139) | 6.6 (5.2) | -5.9 (-27.2) | 0.96 (1.07) | 3.46 (3.53) |
  | fs | 0.95 | 0.108 | 7.6 | -4.3 | 1.57 | 2.27 |
  | sf | 1.02 (6.18) | 0.139 (0.174) | 5.3 (3.4) | -8.2 (-26.1) | 1.76 (1.96) | 2.20 (2.25) |

  The R1 code is 15.5 - dV/LSB of the replica at SAE_REP, before the decision's own offset (next
  entry). The smaller timing replica saves 0.05 to 0.07 pJ a read in ctrl (its MIM and the SAE driver
  charge the same; SAE only comes earlier), and less on the RBLs. A smaller MIM still (24 fF) put c1
  at 6.3 at ss but the replica 4.4 % ahead at ff, where SAE comes earliest; not kept. In the macro
  (commit 8b415b8, with the input latches' smaller loads and the earlier reference; its CI run was
  stopped after the first five points, extracted column) errors were 0 at tt, ss, ff, fs and sf, with:

  | corner | c1 | c0 | dv_gap_pct | zero_gap_mv | ref_error_mv | vref_spread_lsb | e_read_pj |
  |---|---|---|---|---|---|---|---|
  | tt | 5 | 15 | 1.99 | 1.89 | 19.98 | 0.69 | 10.05 |
  | ss | 3 | 15 | 2.82 | 3.90 | 25.03 | 0.68 | 7.99 |
  | ff | 6 | 15 | 2.54 | 1.12 | 1.86 | 0.48 | 12.63 |
  | fs | 5 | 15 | 0.32 | 0.23 | 28.06 | 0.64 | 8.26 |
  | sf | 3 | 15 | 4.93 | 0.90 | 30.41 | 0.62 | 7.86 |

  R0 now sits 18 to 22 mV above VDD with the array's 0 level, above the ladder's top tap (VDD - 0.5
  LSB), so c0 = 15 is a saturated code and the midpoint falls short of the replicas' by up to about
  one LSB; with c1 two codes under V1's (entry below) and VREF 0.40 LSB above its tap at sf on the
  earlier reference, ref_error reached 30.41 mV at sf (limit 30).

## Replica comparison at ss: the replica RBL falls on during the decision (trim_code_c1)
- Symptom: in the CI run at ss the replica SA read the replica RBL as below VREF at the trial of code 2,
  with the RBL 15 mV above VREF at SAE_REP, and c1 ended at 1.
- Cause: not the replica SA or the kick replicas. On the short deck of the entry above at ss, with
  VREF an ideal source, the replica reads its RBL as below VREF down to VREF = V1 - 35 mV and as above
  it at V1 - 50 mV (V1 its level at SAE_REP); the far column reads a 1 even with VREF 77 mV below its
  RBL at SAE. RR1, like RD, stays on until one SA decision after SAE, so both RBLs go on falling at
  about 0.19 V/ns while the slow sense amplifiers decide: the replica's effective level lies about
  2 LSB below V1 at ss, and c1 as far below the code of V1. The column's lies lower still, so the
  trim errs to the 1 side's favour. The static replica-path bench at ss gives 0.23 LSB.
- Fix: none in repcol or ctrl. Ending the replica rows at SAE_RAW, as ctrl ends its dummy row, would
  make c1 the code of V1 at SAE_REP; the replica rows' drivers are in rowdec.

## Replica trip low at the hot corners with the columns' VREF wire (replica_trip, attempt 4)
- Symptom: benches/reptrip.sp on the design of the entry "Replicas on the old column's C after the
  smaller sense amplifier" (`signoff sim` reptrip at each corner, schematic), with the bench's VREF
  given 16 extracted columns' wire (79.4 fF to the rails, 6.05 fF to SAE), gives trip_error_lsb 0.24
  at ss, 0.24 at sf, 0.28 at tt and 0.66 at ff, and at fs a trip of -0.56 LSB at code 3 and about
  -0.5 at code 12, the second at the sweep's last step (the bench reports no figure). Every trip at
  tt, ff and fs is negative: the replica reads its RBL as above VREF until it lies 0.3 to 0.7 LSB
  below it. The CI design gave 0.28 at ff and 0.16 at tt on the bench without a VREF wire.
- Cause: not settled. With half the SAE-to-RBL wire on the replica and the VREF wire without its
  coupling to SAE, ss gave 0.16 and ff -0.77 LSB: the SAE couplings move the cold corners, not the hot
  ones. The bench's VREF now carries 85 fF more, so the column SAs' net kick per fF of VREF fell by
  about a quarter, while the replica RBL, 8 % lighter, takes its three kick replicas' net kick on
  less C; the kick replicas' count was set on the bench without the wire.
- Fix: none yet. A scratch copy of repcol with two kick replicas in place of three (`signoff sim`
  reptrip, schematic) gave 0.37 LSB at ff and 0.13 at tt, both still negative; it has not been run
  at ss, sf and fs, where the trips sit near +0.24 LSB at code 12 and would move up.

## Reference handover: VREF 0.42-0.50 LSB above its tap after the handover, with both strings behind hold switches (vref_handover)
- Symptom: with each mux reaching VREF through a pfet held open from SAE's rise until about 1.1 ns
  after SAE falls (fast mux 24/0.15, slow mux 0.42/0.15) and the fast string at 3.6 kohm of five
  units a segment, the handover bench (`signoff sim` handover, schematic) gives 0.46 LSB at tt, 0.45
  ss, 0.42 ff, 0.50 fs, 0.42 sf, against 0.87-1.00 before. The read at once stays within 0.20 LSB.
  The worst is the first slow read; VREF then decays toward its tap, about 13 % a read at tt over 16
  slow reads (scratch deck), and no longer climbs or falls read after read.
- Cause: after the handover's CLK fall the fast TG's gate, pulled up through L = 1 um, keeps rising
  after the TG has cut off, and couples about 20 fC into VREF at tt (VREF 1.619 to 1.632 V in 3 ns
  with the fast tap at 1.620 V), which only the slow string can remove. A single hold switch for both
  muxes lost charge every read instead: its far side, on the slow string, took half its channel
  charge at each opening and gave it back at the close from VREF, so VREF settled 0.53 LSB below its
  tap at tt.
- Fix: none yet for the coupling. Tried and not kept: an 11 fF MIM from a node of the footer delay
  that falls once after the handover (too late at 1.62 V, so the first slow read kept the error and
  the second went 0.28 LSB low at sf; 0.21 LSB low at ff), and the fast TG turned off at the SAE of
  the read before the handover with L = 1 or 0.25 um pull-ups (0.50 and 0.55 LSB at ss). The hold
  logic costs about 0.15 pJ a read at tt (ladder bench: 0.38 against 0.23 pJ), most of it the fast
  switch's gate and its driver.
- Over a train of 17 reads on the slow string from a settled tap at code 8 (scratch deck of the
  handover bench, schematic), VREF at SAE now converges on its tap (-0.021 LSB at the 17th read at
  tt, -0.061 at sf, still approaching from below the start-up offset that both designs show),
  where the design before crossed it and climbed (+0.199 LSB at tt, +0.239 at sf, still rising).
  The macro's vref_spread was not measured on this design.
- Taken into the product with its 0.15 pJ a read, after the macro run of commit 8b415b8 (the CI
  run stopped after its first five points, extracted column) gave VREF at SAE 0.40 LSB above its tap
  at sf, on the earlier reference, and ref_error 30.41 mV there (limit 30): a still VREF is worth
  more to the trim than the energy, which misses either way.
- Also tried and not kept: the fast switch held open on the slow string (its gate HOLD or SLOW, a
  NAND2 of HOLDB and FAST with the FAST pull-up at L = 1 um), so that its 24 um gate stays still in
  array reads. The ladder's energy a read fell from 0.38 to 0.30 pJ at tt, but the handover bench
  gave 1.41 LSB at tt, 1.41 ss, 1.30 ff, 1.49 fs and 1.40 sf: the switch's channel charge lands on
  VREF when it opens at the handover.

## Trim: ref_error 31.1 mV at sf with R0 on the array's 0 level (ref_error)
- Symptom: the CI run of commit 826c796 (macro, extracted column) gives ref_error_mv 31.1 at sf
  (limit 30), 26.8 at fs, 25.0 at ff, 24.8 at ss and 19.8 at tt, where the CI run of 10c13c8 gave
  23.8, 25.4, 17.4, 22.4 and 9.1. Errors are 0 at every point.
- Cause: two, both of which pull the trim one code or more under the replicas' midpoint.
  - R0 now follows the array's 0 level, 18 to 22 mV above VDD (v0_mv), which lies about 0.9 codes
    above the ladder's top tap (VDD - 0.5 LSB): V0 sits at code 16.3 to 16.4, c0 ends at 15, and the
    midpoint (c0 + c1 + 1) >> 1 falls short by about half of that. Before, R0 sat at VDD, 20 to 30 mV
    under the array's 0 level, so ref_error was taken against a midpoint lower than the array's.
  - c1 ends 2 to 2.4 codes under V1's code at SAE_REP (V1 at code 4.9 to 6.6, c1 3 to 5): the replica
    RBL goes on falling while the sense amplifier decides (entry "Replica comparison at ss").
  VREF at SAE sits 0.38 to 0.62 LSB above its tap at every corner, which takes back part of it.
- Fix: none yet. Next: the cal logic to read a c0 of 15 whose every trial said "above" as the top of
  the ladder's range and round the midpoint up by it, or the replica rows ended at SAE_RAW as ctrl's
  dummy row is (rowdec), so that c1 is V1's code; the 1-side margin is at least 66.2 mV (fs).

## Write driver's latch: the data after the hold edge written at 1.4 V (pattern_1v4)
- Symptom: the CI run of commit 826c796 (macro, extracted column) reads 51 bit errors at tt, 1.4 V
  and none at the seven other points. Every wrong row holds the value that the D pins take after the
  hold edge of its write (the complement of the next cycle's D): row 15 of both pattern trains (the
  next cycle is a read, D = 0), row 5 written to 0 before the read after a flip, row 3 in the cycle
  with WE = RE = 1 and row 9 before standby. The counts agree bit for bit (8, 8, 16, 11 and 8).
- Cause: the write driver's latch of the input-latch energy change (entry "Input latches:
  edge-triggered capture decoded after RPULSE") holds M with a clocked inverter of two minimum
  devices in series, off while the latch is open, and drives the WBL gate from M. At 1.4 V its input
  switch is still passing when the pins move 0.3 ns after CLK rise, and the clocked inverter does not
  restore M; the earlier latch, whose feedback is a static inverter through a switch, read 0 errors
  at every point in the CI run of 10c13c8. The mechanism was read from the error pattern, not from
  the latch's own waveforms, which the macro bench does not save.
- Fix: the write driver's latch as before. With its clock inverter's pfet at 0.84 as before, the
  macro (`signoff sim` macro at tt, --at vdd=1.4 and 1.8, extracted column) read 0 errors at 1.4 V
  (zero_gap 5.4 mV, vref_spread 0.36 LSB, c1 3) and at 1.8 V, but at 1.8 V gave e_read_pj 10.46 and
  dv_gap 4.86 % against the CI run's 10.22 and 2.65: the heavier CLKI (about 10 fF more on the 16
  clock inverters) moved the far column's dV at SAE by 5.4 mV. The pfet is therefore 0.42 as in the
  CI run, so that CLKI carries the CI run's load; that pfet only raises CKB as the latch opens. The
  macro at tt, 1.4 V and 1.8 V on this last form was started at the end of the session and had not
  ended when this was written.

## Sense offset: VREF floating during SAE in the offset bench (sa_offset)
- Symptom: the CI run of commit 826c796 (saoff, schematic, 8 samples a corner) gives sa_offset 50.9 mV
  at ff (sample 6), 46.2 tt, 43.3 fs, 40.7 sf and 40.0 ss (limit 40), where the same sense amplifier
  gave 34.0 mV worst in the CI run of 10c13c8.
- Cause: the offset bench's reference is refladder at a fixed code with READY low, the fast string.
  With both strings behind hold switches (entry "Reference handover: VREF 0.42-0.50 LSB above its
  tap ..."), the fast path too is cut while SAE is high, so the bench's VREF now floats on its MIM
  while the 16 sense amplifiers kick it, as VREF does in every array read on the slow string. The
  bisection then measures each SA against a VREF moved by all sixteen, and the figure carries the
  difference between an RBL's kick (22 fF behind 100 kohm in the bench) and VREF's share.
- Fix: none yet. Not yet separated: how much of the 50.9 mV is common to the 16 SAs and to sarep,
  which the self-trim takes out, and how much is per column. Next: saoff's printout split into its
  mean and sigma on this reference, the bench's RBL load checked against the extracted column's 45.9
  fF, and the kick compensation re-centred on a floating VREF.

## Read energy: 10.42 pJ at tt with the write drivers' earlier latch (read_energy, third attempt)
- Symptom: `signoff sim` macro at tt, 1.8 V on commit 96df21f (extracted column, run folder
  build/sim_tt) gives e_read_pj = 10.42 against 10 and a design target of 9.0; the CI run of 826c796
  gave 10.22 with the write drivers' clocked-feedback latch.
- Cause: a truncated macro run at tt (the macro deck to 405.5 ns, the first nine pattern reads, each
  block on its own supply through a 0 V source; the 16 columns split into sense amplifier, precharge
  and cells; not kept) puts a read at 10.46 pJ: the 16 columns 5.85 (sense amplifier and Q buffer
  0.34 to 0.36 a column, precharge 0.02, cells 0), ctrl 2.88 (SAE and its 16 loads, CLKI, PCHB,
  RPULSE, the timing replica), the row decoder 0.89, the write drivers 0.44, the reference 0.39. The
  same run with each column SA's enable buffer and kick compensation removed gives 8.90 pJ: the
  columns 4.38 (0.26 a sense amplifier) and ctrl 2.80, one less gate on SAE. SAED swung the
  compensation's inverted channels (0.65 um2 on each input) and the buffer's nodes every read,
  about 50 fC a column.
- Fix: the column SA has neither the buffer nor the compensation. The compensation devices stay as
  loads on RBL and VREF with their channels tied to VSS, so the column's RBL and VREF loads, on which
  repcol's and ctrl's replicas are centred, are as before; the kick replicas in repcol, which are
  column SAs, follow. SAE_REP's load match in ctrl and the benches' SAE and VREF wires take the
  redrawn column's extraction (SAE 6.46 fF a column, 8.07 before; VREF 4.84 fF, 5.34 before). The
  drawn column is 509.51 um^2 (525.84 before), one row of pfets shorter. sarep keeps its
  compensation.
- Result: the macro with the column SA so changed (`signoff sim` macro on the working tree of this
  fix, extracted column, run folders build/m_tt, build/m_ss, build/m_ff, build/m_fs, build/m_sf)
  reads 0 errors at the five corners and gives e_read_pj = 8.78 at tt (11.00 ff, 7.23 fs, 6.99 ss,
  6.89 sf), under the design target of 9.0. The cost is on the replica side, which sarep's
  compensation and the kick replicas had balanced: c1 falls from 4 to 3 at tt and from 3 to 2 at sf,
  and ref_error rises to 50.3 mV at tt (entry "Trim: ref_error 50.3 mV at tt with the column SA
  without compensation").

## CI: the post-stop CI of commit 96df21f ran past its time limit
- Symptom: the CI that ran after the stop on commit 96df21f timed out; the CI run of 826c796 here
  had taken 109.2 min against a ceiling of 120.
- Cause: signoff runs the rows' points in the order of the rows on five workers (memory allows five
  macro points at once), so the eight macro points take two waves of about 38 min, and every other
  point waits for a worker: three workers run them during the second wave and five after it. The
  offset bench alone took about 120 core-minutes (8 samples at 5 corners, each 13 transients of
  2.5 ns whose time step the bare `tran 5p 2.5n` capped at 5 ps), the replica-path bench about 80
  (16 min a corner) and the handover bench about 26.
- Tried and not kept: for the macro bench, reltol = 2e-3 with a 200 ps step cap ran a point 1.5x
  faster, but moved c1 at tt from 4 to 3 and ref_error from 21.1 to 31.5 mV; the 200 ps cap alone
  changed the figures by a few mV and saved no time on a full point (38.5 min against 38.7 on the
  same loaded machine); vntol = 1e-5 with abstol = 1e-10 saved 12 % on a 405 ns run. KLU in the
  replica-path bench moved its trip at tt from 0.29 to 0.35 LSB, and in the handover bench its
  figure from 0.46 to 0.43 LSB and the spread of VREF over the reads from 0.29 to 0.13 LSB (the
  earlier SA). The macro's solver settings are kept, so its figures stay those of the runs named.
- Fix: the offset bench caps each transient's step at 20 ps: on tt sample 3 every bracket stayed
  within 0.16 mV of the 5 ps run's, in a third of the time. The CI run of aa540f9 still took about
  two hours (README), because the rcol configuration ends within minutes and leaves three cores idle
  while the sram256 points queue behind the macro's two waves on five workers. The replica-path and
  handover benches, whose rows are open and whose points form most of the queue after the second
  wave, then run with KLU and bypass (a third less time each); their figures in README are the CI
  run's, before that change. Not yet mended: the queue itself. Memory, not cores, bounds the macro
  points, so the remedy lies in the macro's device count or run time, or in using the idle cores.

## Trim: ref_error 50.3 mV at tt with the column SA without compensation (ref_error)
- Symptom: with the column SA's enable buffer and kick compensation removed (entry "Read energy:
  10.42 pJ at tt with the write drivers' earlier latch"), the macro at tt (`signoff sim` macro,
  extracted column, build/m_tt) gives ref_error_mv 50.3 (limit 30), c1 = 3, c0 = 15, TRIM 9, where
  the same bench on commit 96df21f gave 21.1 with c1 = 4 and TRIM 10. At the other corners it is
  26.2 to 29.4 mV. Errors are 0; the margins at tt are 80.2 mV on the 1 side and 160.8 on the 0 side.
- Cause: the trim is (c1 + c0 + 1) >> 1, so c1 = 3 against 4 at a saturated c0 = 15 moves TRIM a whole
  code (24 mV at 1.8 V). At tt c1 sits at a tie: on commit 96df21f, ngspice with reltol = 2e-3
  alone gave c1 = 3 and ref_error 31.5 mV (entry "CI: the post-stop CI of commit 96df21f ran past its
  time limit"). The midpoint itself moved up 4 mV (V1 1.5795 V, V0 1.8219 V), and VREF lies under it
  at every corner (26 to 50 mV): c0 = 15 stands for a V0 about 1.5 codes above the top tap (entry
  "Trim: ref_error 31.1 mV at sf"), and without the compensation the 16 column SAs kick VREF harder
  during the replica comparison, which sarep's compensation, sized with compensated kick replicas,
  no longer balances (replica_trip).
- Fix: none yet. The read margins hold (at least 63.6 mV on the 1 side, fs). Next: sarep's
  compensation re-sized, or removed as in the column SA, on the replica-path bench; then the 0 side
  at its source (R0 at VDD with c0 = 15 true) or the cal logic reading a saturated c0 as the top of
  the range.

## replica_trip, attempt 5: the trip at ss outside the sweep with the column SA without compensation
- Symptom: the replica-path bench at ss (`signoff sim` reptrip, schematic) ends in "flip at the end
  of the sweep": at code 3 the replica SA flipped at the sweep's lowest level, 0.47 LSB under VREF.
- Cause: the kick replicas in repcol are column SAs; without compensation they kick the replica RBL,
  and the column SAs kick VREF, harder, and the levels at the sense (0.1 ns before SAE_REP) sit
  about 0.3 LSB higher against VREF than the stimulus sets them against the tap.
- Fix: the bench's sweep runs from 0.5 LSB above the tap to 1.1 LSB below it, in the same 0.1 LSB
  steps and cycles, so the trip lies inside it: 0.44 LSB at ss (code 3; code 12 at 0.07) and 0.34 at
  ff (`signoff sim` reptrip, build/s2_rt_ss and build/s2_rt_ff), against 0.54 and 0.29 to 0.50 on
  the compensated SA. The trip itself is not mended (entry above).

## Model bench: the periphery deck's code step lost at ff with the column SA without compensation (model_agreement)
- Symptom: `signoff sim` model at ff on the column SA without kick compensation ended in "measure
  thalf ... out of interval": VREF at 29.9 ns, the deck's level of code 15 before the 15-to-0 code
  step on the 30 ns fall, read 1.499 V, under tap 0 (1.572 V).
- Cause: the array read at 25 ns fires the 16 sense amplifiers, which hold VREF 0.47 V below its tap
  at ff from the decision until SAE falls on the 30 ns edge; the compensation had held most of that
  back. The deck took the step's starting level inside that window.
- Fix: the deck takes VREF's code-15 level at 24.9 ns, before the array read; at ff tau_vref is then
  0.77 ns and the model rows are met at ff and tt (`signoff sim` model, build/s_model_ff and
  build/s_model_tt).
