snm -- hold and read static noise margin of bitcell9t (butterfly, largest inscribed square)
* Measures: hold_mv and read_mv (printed by the post script benches/butterfly.py), at the run's
*   {vdd} (rows hold_snm / read_snm run it at 1.62 V) and corner, one mismatch sample a run.
* Method: one cell instance; the loop is opened by two probe sources, each through a resistor, on Q
*   and on QB. Forcing one node (1 ohm) with the other probe open (1e12 ohm), a DC sweep of the
*   forced node 0..vdd records the other node: two sweeps give the two halves of the butterfly.
*   The resistors are swapped with `alter`, so both halves belong to the same mismatch draw.
*   Curves go to files in the run folder (hold_fq.dat, hold_fqb.dat, read_fq.dat, read_fqb.dat:
*   columns sweep, v(q), v(qb)); the post script finds the largest square in each lobe.
* Hold (standby): WR = RD = 0, RDB = vdd, WBL = WBLB = 0 (wdrv holds both low with EN low),
*   RBL held at vdd by the real precharge cell (PCHB = 0).
* Read: RD = vdd, RDB = 0 (read port on), WR = 0, RBL precharged by the same precharge cell,
*   WBL = WBLB = vdd (chosen: both write bitlines high, the case in which the off access devices
*   leak into the 0 node). The latch never sees RBL, so read SNM should equal hold SNM.
* Levels are DC bias (no current in gates); the probe sources are the measurement itself.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwr wr 0 0
Vrd rd 0 0
Vrdb rdb 0 {vdd}
Vwbl wbl 0 0
Vwblb wblb 0 0
Vpchb pchb 0 0
xcell wbl wblb rbl wr rd rdb vdd vss bitcell9t
xpch rbl pchb vdd precharge
* probes on the cell's inner nodes (flattened names xcell.q / xcell.qb)
Vfq fq 0 0
Vfqb fqb 0 0
Rfq fq xcell.q 1
Rfqb fqb xcell.qb 1e12
.control
let vv = @vdd[dc]
let vstep = vv/1000
set wr_singlescale
set wr_vecnames
* hold, Q forced
dc vfq 0 $&vv $&vstep
wrdata hold_fq.dat v(xcell.q) v(xcell.qb)
* hold, QB forced
alter rfq r = 1e12
alter rfqb r = 1
dc vfqb 0 $&vv $&vstep
wrdata hold_fqb.dat v(xcell.q) v(xcell.qb)
* read: port on, write bitlines high
alter vrd dc = $&vv
alter vrdb dc = 0
alter vwbl dc = $&vv
alter vwblb dc = $&vv
dc vfqb 0 $&vv $&vstep
wrdata read_fqb.dat v(xcell.q) v(xcell.qb)
alter rfqb r = 1e12
alter rfq r = 1
dc vfq 0 $&vv $&vstep
wrdata read_fq.dat v(xcell.q) v(xcell.qb)
.endc
.end
