* wdrv: write driver, one per column
* The pfets off in standby use L = 0.18: 0.63 nA off-current against 3.7 nA at L = 0.15 (0.42 um, ff, 1.98 V, 85 C).
.subckt wdrv D CLKI WEN WBL WBLB VDD VSS
* local inverted clock
XMckn CKB CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CLKB for the latch switches: minimum
XMckp CKB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up of the same gate: minimum, a light load on CLKI; CKB drives two gates
* data latch, transparent while CLKI low, closed at CLK rise: the pin drives M through the input switch and
* MB follows; a clocked inverter from MB holds M while CLKI high and is off while the latch is open, so of
* this block's own nodes only MB follows the pin edges
XMtin D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input switch, on while CLKI low: minimum
XMtip D CLKI M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet half of the input switch
XMi1n MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch forward inverter: minimum
XMi1p MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up of the same gate: minimum, MB drives two gates
XMfn1 FN MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clocked feedback inverter, data nfet: minimum
XMfn2 M CLKI FN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; its clock nfet, at M: on while CLKI high
XMfp1 FP MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; its data pfet: minimum
XMfp2 M CKB FP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; its clock pfet, at M
* WBL = M & WEN: NAND2 then the driver
* WEN (rowdec: WE and READY latched, gated by CLKI) is high only while CLK is high in a write cycle; WBL and
* WBLB are then driven full swing and WR alone times the write. In reads, idle cycles, standby and before
* the trim both stay low, so D moving swings no WBL.
XMa0n WN M SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND2 data nfet: minimum, a light load on M; M is static while WEN is high
XMa1n SA WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 series nfet 2
XMa0p WN M VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND2 pull-up 1: minimum, as XMa0n
XMa1p WN WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 pull-up 2
XMdan WBL WN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBL driver nfet: holds WBL near 0 against the cell's pull-up through the access nfet
XMdap WBL WN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBL driver pfet: ~12 fF (16 access-nfet junctions, cw_wbl 8 fF in rcol) to VDD in ~0.1 ns
* WBLB = MB & WEN
XMb0n WBN MB SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND2 data nfet: minimum, MB follows the pin while CLK is low
XMb1n SB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 series nfet 2
XMb0p WBN MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND2 pull-up 1: minimum, as XMb0n
XMb1p WBN WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 pull-up 2
XMdbn WBLB WBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBLB driver nfet, as WBL's
XMdbp WBLB WBN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBLB driver pfet, as WBL's
.ends wdrv
