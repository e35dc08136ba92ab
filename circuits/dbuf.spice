* dbuf: buffer of each calibration logic output into the analog, two inverters, same polarity
.subckt dbuf IN OUT VDD VSS
XM1n MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; first inverter: minimum, one gate on the d_cosim bridge in simulation
XM1p MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate; L = 0.18 for standby leakage
XM2n OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second inverter: minimum, a CMOS edge into a few gates (ladder decode, row latch)
XM2p OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
.ends dbuf
