* replica column: replica rbl, replica cells, kick replicas and the replica sa
* The replica RBL carries four R1 stacks, so that its dV(t) follows a column's on the C of its own loads,
* the three kick replicas and sarep. In a cal read the column SAs fire on VREF with their RBLs at VDD,
* and each kicks VREF by an amount that depends on VDD - VREF. The kick replicas are column SAs in the
* same state with the replica RBL in VREF's place, so the replica RBL takes VREF's kick at every code.
* SA_REP = 1 when the replica RBL is below VREF at SAE_REP.
.subckt repcol RR1 RR0 RRB1 RRB0 PCHB SAE_REP VREF SA_REP RBL VDD VSS
* replica cell R1 (stores 1): bitcell9t read port, sizes as bitcell9t (change together)
XR1MR X1  VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; read driver, as bitcell9t XMR, gate tied high
XR1TN RBL RR1  X1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; TG nfet, as bitcell9t XTN
XR1TP RBL RRB1 X1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG pfet, as bitcell9t XTP
XR1BMR X1B VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second R1 read driver: twice the cells for twice the RBL
XR1BTN RBL RR1  X1B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; TG nfet of the second R1
XR1BTP RBL RRB1 X1B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG pfet of the second R1
* two more R1 read drivers: four columns' worth of current
XR1CMR X1C VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; third R1 read driver, as bitcell9t XMR
XR1CTN RBL RR1  X1C VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; TG nfet of the third R1
XR1CTP RBL RRB1 X1C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG pfet of the third R1
XR1DMR X1D VDD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fourth R1 read driver
XR1DTN RBL RR1  X1D VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; TG nfet of the fourth R1
XR1DTP RBL RRB1 X1D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG pfet of the fourth R1
* replica cell R0 (stores 0)
XR0MR X0  VSS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; read driver, as bitcell9t XMR, gate tied low
XR0TN RBL RR0  X0  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; TG nfet, as bitcell9t XTN
XR0TP RBL RRB0 X0  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG pfet, as bitcell9t XTP
XR0BMR X0B VSS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second R0 read driver (off): the load of the second column
XR0BTN RBL RR0  X0B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; TG nfet of the second R0
XR0BTP RBL RRB0 X0B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; TG pfet of the second R0
* 58 load cells: the read port of a cell with RD off, the only devices of it that touch RBL (stacks at VSS: a stored 1);
* with the 6 replica cells, the 64 read ports of four columns, whose junctions shape dV(t) as a column's do
XL0N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL0P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL1N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL1P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL2N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL2P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL3N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL3P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL4N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL4P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL5N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL5P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL6N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL6P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL7N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL7P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL8N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL8P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL9N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL9P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL10N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL10P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL11N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL11P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL12N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL12P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL13N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL13P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL14N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL14P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL15N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL15P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL16N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL16P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL17N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL17P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL18N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL18P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL19N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL19P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL20N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL20P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL21N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL21P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL22N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL22P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL23N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL23P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL24N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL24P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL25N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL25P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL26N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL26P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL27N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL27P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL28N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL28P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL29N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL29P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL30N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL30P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL31N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL31P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL32N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL32P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL33N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL33P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL34N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL34P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL35N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL35P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL36N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL36P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL37N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL37P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL38N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL38P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL39N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL39P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL40N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL40P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL41N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL41P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL42N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL42P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL43N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL43P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL44N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL44P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL45N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL45P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL46N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL46P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL47N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL47P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL48N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL48P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL49N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL49P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL50N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL50P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL51N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL51P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL52N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL52P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL53N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL53P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL54N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL54P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL55N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL55P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL56N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL56P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
XL57N RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; load cell TG nfet, as bitcell9t XTN, off
XL57P RBL VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; load cell TG pfet, as bitcell9t XTP, off
* replica row loads: the TG gates of the rest of a 16-cell row (devices as bitcell9t XTN, XTP)
XGRR1_0 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; row load: TG nfet gate of an off cell
XGRR1_1 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_2 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_3 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_4 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_5 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_6 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_7 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_8 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_9 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_10 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR1_11 VSS RR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRRB1_0 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; row load: TG pfet gate of an off cell
XGRRB1_1 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_2 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_3 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_4 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_5 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_6 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_7 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_8 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_9 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_10 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB1_11 VDD RRB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRR0_0 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; row load: TG nfet gate of an off cell
XGRR0_1 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_2 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_3 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_4 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_5 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_6 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_7 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_8 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_9 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_10 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_11 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_12 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRR0_13 VSS RR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGRRB0_0 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; row load: TG pfet gate of an off cell
XGRRB0_1 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_2 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_3 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_4 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_5 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_6 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_7 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_8 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_9 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_10 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_11 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_12 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGRRB0_13 VDD RRB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge: one a column, as rcol's, with its PCHB-to-RBL wire, so the replica RBL rises at PCHB's release as the array's
XPC RBL PCHB VDD precharge ; first column's precharge
XPC2 RBL PCHB VDD precharge ; second column's
XPC3 RBL PCHB VDD precharge ; third column's
XPC4 RBL PCHB VDD precharge ; fourth column's
Cc_pchb RBL PCHB 0.51f ; four columns' extracted PCHB-to-RBL wire, 0.128 fF each
XSA RBL VREF SAE_REP SA_REP VDD VSS sarep ; replica SA: 2x sa on 2x the RBL, so its kick per fF is a column's
cw_rbl RBL VSS 16f ; wire: two columns' RBL, each 16 cells x 2.6 um = 42 um of met1 at ~0.2 fF/um
XCR RBL VSS sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 ; 38 fF: the rest of four extracted columns' C (19.9 fF of wire each, the 5/0.5 pair), so R1's dV at SAE_REP is the far column's at SAE
Cc_sae RBL SAE_REP 1.46f ; four columns' extracted SAE-to-RBL wire, 0.364 fF each: SAE lifts a column's RBL as it rises
* replica row wires as an array row's, from the extracted column (16 x 1.55 fF to ground, 0.94 fF RD to RDB, 1.14 fF RDB to ground), so RR rises with RD
Cw_rr1 RR1 VSS 24.8f ; RR1 wire to ground
Cc_rr1 RR1 RRB1 15f ; RR1 to RRB1 coupling
Cw_rrb1 RRB1 VSS 18.2f ; RRB1 wire to ground
Cw_rr0 RR0 VSS 24.8f ; RR0 wire to ground
Cc_rr0 RR0 RRB0 15f ; RR0 to RRB0 coupling
Cw_rrb0 RRB0 VSS 18.2f ; RRB0 wire to ground
* kick replicas: column sas with the replica rbl on their vref side, fired with the replica sa
XKR0 VDD RBL SAE_REP KQ0 VDD VSS sa ; kicks the rbl as a cal read's column sas kick vref, per fF
XKR1 VDD RBL SAE_REP KQ1 VDD VSS sa ; second kick replica
XKR2 VDD RBL SAE_REP KQ2 VDD VSS sa ; third kick replica
.ends repcol
