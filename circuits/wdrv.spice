* wdrv: write driver, one per column
* The pfets off in standby use L = 0.18: 0.63 nA off-current against 3.7 nA at L = 0.15 (0.42 um, ff, 1.98 V, 85 C).
.subckt wdrv D CLKI WEN WBL WBLB VDD VSS
* local inverted clock
XMckn CKB CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CLKB for the latch switches: minimum
XMckp CKB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up of the same gate: minimum, a light load on CLKI; CKB rises as the latch opens, where speed does not matter
* data latch, transparent while CLKI low, closed at CLK rise: D -> input switch -> M -> DLB -> DL -> feedback switch -> M
XMtin D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input switch, on while CLKI low: minimum
XMtip D CLKI M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet half of the input switch
XMi1n DLB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch forward inverter: minimum
XMi1p DLB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMi2n DL DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch feedback inverter, also the true output: minimum
XMi2p DL DLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMtfn DL CLKI M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback switch, on while CLKI high: minimum
XMtfp DL CKB M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet half of the feedback switch
* WBL = DL & WEN: NAND2 then the driver
* WEN (rowdec: WE and READY latched, gated by CLKI) is high only while CLK is high in a write cycle; WBL and
* WBLB are then driven full swing and WR alone times the write. In reads, idle cycles, standby and before
* the trim both stay low, so D moving swings no WBL.
XMa0n WN DL SA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 series nfet: 1.5x minimum for the stack
XMa1n SA WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 series nfet 2
XMa0p WN DL VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 pull-up 1
XMa1p WN WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 pull-up 2
XMdan WBL WN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBL driver nfet: holds WBL near 0 against the cell's pull-up through the access nfet
XMdap WBL WN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBL driver pfet: ~12 fF (16 access-nfet junctions, cw_wbl 8 fF in rcol) to VDD in ~0.1 ns
* WBLB = DLB & WEN
XMb0n WBN DLB SB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 series nfet: 1.5x minimum for the stack
XMb1n SB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 series nfet 2
XMb0p WBN DLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 pull-up 1
XMb1p WBN WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.18 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; NAND2 pull-up 2
XMdbn WBLB WBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBLB driver nfet, as WBL's
XMdbp WBLB WBN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; WBLB driver pfet, as WBL's
.ends wdrv
