wm -- write margin of bitcell9t by wordline sweep
* bias and stimulus: read port off, RBL held at vdd by the precharge cells; WR ramps from 0 to vdd in
* 400 ns, about 5 mV/ns, quasi-static
* A transient and not a DC sweep: under ngbehavior=hsa the DC sweep lost convergence when one cell
* flipped, restarted by gmin stepping and dropped the other cell into an arbitrary state.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwr wr 0 pwl(0 0 1n 0 401n {vdd})
Vrd rd 0 0
Vrdb rdb 0 {vdd}
Vpchb pchb 0 0
* data inputs of the bitline drivers: D = 1 means the driver output is 0
Vd1 dlo 0 {vdd}
Vd0 dhi 0 0
* write bitline drivers: inverters standing in for wdrv's output stage, nfet 0.84/0.15 weaker than wdrv's
* 1/0.15, pfet 1/0.18 as wdrv's, so the write current drops a real voltage; wdrv's output devices must
* stay at least as strong
XN1 wbl1 dlo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulls WBL of xw1 low: 2x the access width, a little under wdrv's 1/0.15
XP1 wbl1 dlo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off here (its twin drives the high side)
XN2 wblb1 dhi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; off here
XP2 wblb1 dhi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds WBLB of xw1 high, as wdrv's pfet
XN3 wbl0 dhi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; off here
XP3 wbl0 dhi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds WBL of xw0 high, as wdrv's pfet
XN4 wblb0 dlo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pulls WBLB of xw0 low
XP4 wblb0 dlo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off here
* circuit: xw1 holds Q = 1 and is written to 0 (WBL = 0, WBLB = vdd), xw0 holds Q = 0 and is written
* to 1 (WBL = vdd, WBLB = 0); independent mismatch samples, state set by .ic
xw1 wbl1 wblb1 rbl1 wr rd rdb vdd vss bitcell9t
xw0 wbl0 wblb0 rbl0 wr rd rdb vdd vss bitcell9t
xpc1 rbl1 pchb vdd precharge
xpc0 rbl0 pchb vdd precharge
.ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xw0.q)=0 v(xw0.qb)={vdd}
* measurement: write_mv = (vdd - V_flip) * 1000, the worse of the two cells; V_flip is the WR level at
* which the held high node falls below the other one
.control
let vv = @vdd[dc]
tran 0.1n 402n
meas tran vflip1 find v(wr) when v(xw1.q)=v(xw1.qb)
meas tran vflip0 find v(wr) when v(xw0.qb)=v(xw0.q)
let wm1 = (vv - vflip1)*1000
let wm0 = (vv - vflip0)*1000
let write_mv = wm1
if wm0 < wm1
  let write_mv = wm0
end
echo "* Q=1->0 margin $&wm1 mV, Q=0->1 margin $&wm0 mV"
print write_mv
.endc
.end
