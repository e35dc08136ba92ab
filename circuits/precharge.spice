* precharge: read-bitline precharge, one per column and one in the replica column
* PCHB is also low in standby (ctrl holds it low with EN low), so RBL stays at VDD.
.subckt precharge RBL PCHB VDD
XMP RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3444 as=0.3444 pd=2.5 ps=2.5 ; on while CLK low; short L: ~50 uA at ss, tau ~0.1 ns on the ~45 fF RBL
.ends precharge
