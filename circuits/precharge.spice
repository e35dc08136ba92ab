* precharge -- read-bitline precharge, one per column (and one in the replica column).
* Ports: RBL PCHB VDD
* PCHB low (CLK low) pulls RBL to VDD. Budget: restore a 0.35 V swing on ~45 fF in well under
* the 5 ns low phase at ss; the 0.84/0.15 pfet gives ~50 uA there (tau ~ 0.1 ns).
.subckt precharge RBL PCHB VDD
XMP RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3444 as=0.3444 pd=2.5 ps=2.5 ; precharge pfet: short L for speed; also on in standby (ctrl holds PCHB low with EN low), so RBL stays at VDD
.ends precharge
