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

## Replica sense amplifier read R0 as 1
- Symptom: in the first calibration runs the replica SA read the R0 row (cell tied to 0, RBL at
  VDD) as 1, so c0 pinned at 0.
- Cause: kickback: the lone replica RBL carried one SA's kick alone while VREF is shared by 17
  SAs, and in cal reads only the replica SA fired, so the kick was not common-mode.
- Fix: the replica column doubled (two R1 and two R0 read stacks, 28 cell loads, two precharges,
  16 fF of wire, sarep as a 2x sa), and the column SAs also fire in cal reads (SAE gated by
  RDEN | RDCAL in ctrl), so VREF sees the same kick in cal as in an array read.
