snm -- hold and read static noise margin of bitcell9t (butterfly, largest inscribed square)
* bias: hold (standby) levels, DC as no current flows into the gates; WBL = WBLB = 0 as wdrv holds them
* with EN low, RBL held at vdd by the real precharge cell (PCHB = 0)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwr wr 0 0
Vrd rd 0 0
Vrdb rdb 0 {vdd}
Vwbl wbl 0 0
Vwblb wblb 0 0
Vpchb pchb 0 0
* circuit: one cell, one mismatch sample a run
xcell wbl wblb rbl wr rd rdb vdd vss bitcell9t
xpch rbl pchb vdd precharge
* probes on the cell's inner nodes (flattened names xcell.q / xcell.qb), which open the loop: 1 ohm forces
* a node, 1e12 ohm leaves it open
Vfq fq 0 0
Vfqb fqb 0 0
Rfq fq xcell.q 1
Rfqb fqb xcell.qb 1e12
* stimulus: a DC sweep of the forced node 0..vdd records the other, one half of the butterfly; the
* resistors are swapped with alter, so both halves belong to the same mismatch draw
* read: port on (RD = vdd, RDB = 0), WR = 0, WBL = WBLB = vdd, the case in which the off access devices
* leak into the 0 node. The latch never sees RBL, so read SNM should equal hold SNM.
* measurement: benches/butterfly.py finds the largest square in each lobe of hold_fq.dat, hold_fqb.dat,
* read_fq.dat and read_fqb.dat (columns sweep, v(q), v(qb)) and prints hold_mv and read_mv at the run's
* {vdd} and corner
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
