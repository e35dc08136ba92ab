* ctrl: clock buffer, enable latch, precharge, write and read pulses, timing replica and sense enables
.subckt ctrl CLK EN RDEN RDCAL WEN CLKI ENL PCHB WPULSE RPULSE SAE SAE_REP VDD VSS
* clock buffer: CLKI, same polarity, clocks the input latches of rowdec and wdrv
XMc1n CLK_N CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pre-driver: 1/4 of the CLKI driver
XMc1p CLK_N CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-up of the same gate
XMc2n CLKI CLK_N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; CLKI driver: ~120 fF (16 wdrv + rowdec latches + wire) in ~0.1 ns
XMc2p CLKI CLK_N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pull-up of the same gate
Cw_clki CLKI VSS 20f ; CLKI wire: along 16 wdrv (16 x 3 um) and rowdec (~50 um), ~100 um of met at 0.2 fF/um
XMckn CKB CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CLKB for the ENL latch switches: minimum
XMckp CKB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
* enable latch, transparent while CLK low
XMLENtin EN CKB LEN_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input switch of latch LEN: on while CLKI low; minimum
XMLENtip EN CLKI LEN_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet half of the same switch
XMLENi1n EN_LB LEN_m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch forward inverter: minimum
XMLENi1p EN_LB LEN_m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMLENi2n EN_L EN_LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; latch feedback inverter, also the true output: minimum
XMLENi2p EN_L EN_LB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMLENtfn EN_L CLKI LEN_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback switch: on while CLKI high, closes the loop
XMLENtfp EN_L CKB LEN_m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pfet half of the same switch
XMe1n ENL_N EN_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; ENL pre-driver
XMe1p ENL_N EN_L VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pull-up of the same gate
XMe2n ENL ENL_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ENL driver: 16 wdrv gates x 2 + ladder footer + wire (~70 fF)
XMe2p ENL ENL_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pull-up of the same gate
Cw_enl ENL VSS 20f ; ENL wire: along 16 wdrv and to the ladder, ~100 um of met at 0.2 fF/um
* precharge: PCHB = CLKI & ENL, active low: on while CLK low and always in standby
XMgpn0 PCHB_N CLKI gp_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; PCHB NAND2
XMgpn1 gp_s0 ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series nfet 2 of 2
XMgpp0 PCHB_N CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 1
XMgpp1 PCHB_N ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 2
XMipn PCHB PCHB_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; PCHB driver: 18 precharge pfet gates (0.84/0.15) + wire (~45 fF)
XMipp PCHB PCHB_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pull-up of the same gate
Cw_pchb PCHB VSS 10f ; PCHB wire: across 16 columns at 3 um pitch = 48 um of met at 0.2 fF/um
* write pulse: WPULSE = WEN & ENL & not(WEN delayed ~1.7 ns at tt), a self-timed pulse after CLK rise in
* write cycles only (WEN from rowdec: WE and READY latched, gated by CLKI); reads and idle cycles leave the
* chain still. The delay is a chain of 5 long-L inverters, odd: inverted
XMwd0n wd0 WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: L = 1 um sets ~0.35 ns a stage; tracks process
XMwd0p wd0 WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMwd1n wd1 wd0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: L = 1 um sets ~0.35 ns a stage; tracks process
XMwd1p wd1 wd0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMwd2n wd2 wd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: L = 1 um sets ~0.35 ns a stage; tracks process
XMwd2p wd2 wd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMwd3n wd3 wd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: L = 1 um sets ~0.35 ns a stage; tracks process
XMwd3p wd3 wd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMwd4n WDLY_N wd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: L = 1 um sets ~0.35 ns a stage; tracks process
XMwd4p WDLY_N wd3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMgwn0 WP_N WEN gw_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; WPULSE NAND3
XMgwn1 gw_s0 ENL gw_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series nfet 2 of 3
XMgwn2 gw_s1 WDLY_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series nfet 3 of 3
XMgwp0 WP_N WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 1
XMgwp1 WP_N ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 2
XMgwp2 WP_N WDLY_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 3
XMiwn WPULSE WP_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; WPULSE driver: 16 row NAND3 inputs + 50 um wire (~50 fF)
XMiwp WPULSE WP_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pull-up of the same gate
* read pulse: RPULSE = CLKI & ENL & not(SAE_RAW delayed ~0.6 ns at tt), so the read row is cut one SA
* decision after SAE; the delay is 3 long-L inverters, odd: inverted
XMsd0n sd0 SAE_RAW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: ~0.2 ns, one SA decision over three
XMsd0p sd0 SAE_RAW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMsd1n sd1 sd0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: ~0.2 ns, one SA decision over three
XMsd1p sd1 sd0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMsd2n SDLY_N sd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; delay stage: ~0.2 ns, one SA decision over three
XMsd2p SDLY_N sd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMgrn0 RP_N CLKI gr_s0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; RPULSE NAND3
XMgrn1 gr_s0 ENL gr_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series nfet 2 of 3
XMgrn2 gr_s1 SDLY_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series nfet 3 of 3
XMgrp0 RP_N CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 1
XMgrp1 RP_N ENL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 2
XMgrp2 RP_N SDLY_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 3
XMirn RPULSE RP_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; RPULSE driver: 18 row NAND3 inputs + replica row + 50 um wire (~55 fF)
XMirp RPULSE RP_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pull-up of the same gate
* timing replica: dummy row, a copy of a rowdec RD row (NAND3, drivers, wires, 16 TG gate loads) fired by
* RPULSE; SAE rises when a column RBL has fallen 0.11-0.15 VDD at every corner
* The dummy row ends once SAE_RAW rises, so the replica RBL stops near 0.3 V (tt) instead of
* falling to the rail for the rest of RPULSE; the detector's input is then well past its trip.
XMsrn SAE_RAW_N SAE_RAW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; SAE_RAW_N for the dummy row: minimum, a light load on SAE_RAW
XMsrp SAE_RAW_N SAE_RAW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMrepgn0 rep_n RPULSE repg_s0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; row NAND3, twice a rowdec row's: the dummy row leads the array rows by ~30 ps, part of the window
XMrepgn1 repg_s0 VDD repg_s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series nfet 2 of 3
XMrepgn2 repg_s1 SAE_RAW_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series nfet 3 of 3: SAE_RAW_N, high until the trip, so the row rises as before
XMrepgp0 rep_n RPULSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 1
XMrepgp1 rep_n VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 2
XMrepgp2 rep_n SAE_RAW_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pull-up 3: ends the dummy row at SAE_RAW
XMrepdn RDREP rep_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; RD driver, twice a rowdec row's: leads the array RD
XMrepdp RDREP rep_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; pull-up of the same gate
XMrepbn rep_x rep_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; RDB pre-inverter, twice a rowdec row's
XMrepbp rep_x rep_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pull-up of the same gate
XMrepen RDBREP rep_x VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; RDB driver, twice a rowdec row's
XMrepep RDBREP rep_x VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pull-up of the same gate
Cw_reprd RDREP VSS 24.8f ; RD wire as an array row's: 16 x 1.55 fF to ground from the extracted column
Cc_reprd RDREP RDBREP 15f ; RD to RDB coupling: 16 x 0.94 fF from the extracted column
Cw_reprdb RDBREP VSS 18.2f ; RDB wire: 16 x 1.14 fF from the extracted column
XMdn0 VSS RDREP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; RD line load: the TG nfet gate of one more cell of the row
XMdp0 VDD RDBREP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; RDB line load: the TG pfet gate of one more cell of the row
XMdn1 VSS RDREP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; RD line load: the TG nfet gate of one more cell of the row
XMdp1 VDD RDBREP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; RDB line load: the TG pfet gate of one more cell of the row
* 14 replica read stacks (bitcell9t read port, stored 1 = read nfet gate at VDD) on about 2.8 columns' C
*   (XCREP): the replica RBL falls about 5x as fast as a column RBL reading 1, in current and in the charge
*   its stacks' middle nodes share at RD rise; with the detector and SAE chain the window is 0.11-0.15 VDD
XMrr0 X0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn0 RBLREP RDREP X0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp0 RBLREP RDBREP X0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr1 X1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn1 RBLREP RDREP X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp1 RBLREP RDBREP X1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr2 X2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn2 RBLREP RDREP X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp2 RBLREP RDBREP X2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr3 X3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn3 RBLREP RDREP X3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp3 RBLREP RDBREP X3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr4 X4 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn4 RBLREP RDREP X4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp4 RBLREP RDBREP X4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr5 X5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn5 RBLREP RDREP X5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp5 RBLREP RDBREP X5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr6 X6 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet
XMrn6 RBLREP RDREP X6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet
XMrp6 RBLREP RDBREP X6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet
XMrr7 X7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet
XMrn7 RBLREP RDREP X7 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet
XMrp7 RBLREP RDBREP X7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet
XMrr8 X8 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet
XMrn8 RBLREP RDREP X8 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet
XMrp8 RBLREP RDBREP X8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet
XMrr9 X9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet
XMrn9 RBLREP RDREP X9 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet
XMrp9 RBLREP RDBREP X9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet
XMrr10 X10 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn10 RBLREP RDREP X10 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp10 RBLREP RDBREP X10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr11 X11 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn11 RBLREP RDREP X11 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp11 RBLREP RDBREP X11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr12 X12 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn12 RBLREP RDREP X12 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp12 RBLREP RDBREP X12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
XMrr13 X13 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica read nfet: as bitcell9t XMR, gate tied high
XMrn13 RBLREP RDREP X13 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; replica TG nfet: as bitcell9t XTN
XMrp13 RBLREP RDBREP X13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica TG pfet: as bitcell9t XTP
* replica RBL load: the rest of a column (two cells' read ports with RD off, precharge, a column SA input, wire)
XRC0N RBLREP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; RBL load: TG nfet of a column cell with RD off
XRC0P RBLREP VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; RBL load: TG pfet of the same cell
XRC1N RBLREP VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; RBL load: TG nfet of a second cell
XRC1P RBLREP VDD VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; RBL load: TG pfet of the second cell
XRPC RBLREP PCHB VDD precharge ; the column's precharge
XRPC2 RBLREP PCHB VDD precharge ; second and third precharge: the RBL carries about 3.2 columns' C
XRPC3 RBLREP PCHB VDD precharge
XRSA RBLREP VDD VSS RSA_Q VDD VSS sa ; RBL load: a column SA input, held in reset as a column SA is until SAE
Cw_rblrep RBLREP VSS 8f ; replica RBL wire: 16 cells x 2.6 um pitch = 42 um met1 at ~0.2 fF/um
XCREP RBLREP VSS sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 ; 38 fF: sets the window at 0.11-0.15 VDD on the 5/0.5 column, so the R1 level lies 4 codes up the ladder at ss and sf
* detector: a ratioed inverter sized to trip near VDD/2, then two inverters that square its edge; the
*   skewed one it replaces tripped at VDD - |Vtp|, a fraction of VDD that moved with the corner
*   (Design failures met, "Sense window: the detector's trip followed the pfet threshold")
XMdtn det1 RBLREP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; detector nfet: minimum, a light load on the replica RBL
XMdtp det1 RBLREP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x the nfet for its weaker mobility: trip near VDD/2
XMd2n det2 det1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; squaring stage
XMd2p det2 det1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the same gate
XMd3n SAE_RAW det2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SAE_RAW driver: two NAND3 inputs and the RPULSE delay chain (~20 fF)
XMd3p SAE_RAW det2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pull-up of the same gate, 3x for the pfet
* sense enables: SAE = SAE_RAW & CLKI & (RDEN | RDCAL), SAE_REP = SAE_RAW & CLKI & RDCAL, through the same
* gate and driver into matched loads, so both rise together
* Most of the sense window is the SAE chain's delay times the cell's slew, so the chain is sized for speed
* at sf (slow pfet, fast cell).
XMgsn0 SAE_N SAE_RAW gs_s0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; SAE gate, not(SAE_RAW & CLKI & (RDEN | RDCAL)): series nfet 1, 3 um to cut the SAE chain's delay (window)
XMgsn1 gs_s0 CLKI gs_s1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series nfet 2
XMgsn2 gs_s1 RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; RDEN and RDCAL in parallel at the foot: column SAs fire in array reads and in cal reads
XMgsn3 gs_s1 RDCAL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; so VREF takes the same kick in cal as in a read (repcol header); Q is not used before READY
XMgsp0 SAE_N SAE_RAW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parallel pull-up 1
XMgsp1 SAE_N CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parallel pull-up 2
XMgsp2 SAE_N RDEN gs_p VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pull-up pair for the OR: 2x for the stack
XMgsp3 gs_p RDCAL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pull-up 2 of the pair
XMisn SAE SAE_N VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; SAE driver: 16 SA tails and reset pfets + wire (~100 fF); 7/20 um so SAE rises in ~0.1 ns even at sf
XMisp SAE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; pull-up of the same gate
Cw_sae SAE VSS 10f ; SAE wire: across 16 columns at 3 um pitch = 48 um of met at 0.2 fF/um
XMgcn0 SAEREP_N SAE_RAW gc_s0 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; SAE_REP gate, not(SAE_RAW & CLKI & RDCAL): sized as the SAE gate so both edges match (review R2)
XMgcn1 gc_s0 CLKI gc_s1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series nfet 2, as XMgsn1
XMgcn2 gc_s1 RDCAL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; foot, as XMgsn3
XMgcp0 SAEREP_N SAE_RAW VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parallel pull-up 1, as XMgsp0
XMgcp1 SAEREP_N CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; parallel pull-up 2, as XMgsp1
XMgcp2 SAEREP_N RDCAL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pull-up 3, the width of the SAE gate's series pair
XMicn SAE_REP SAEREP_N VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; SAE_REP driver: as the SAE driver, into a load matched to SAE's
XMicp SAE_REP SAEREP_N VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; pull-up of the same gate
XMsln VSS SAE_REP VSS VSS sky130_fd_pr__nfet_01v8 w=15.1 l=0.3 ad=4.379 as=4.379 pd=30.78 ps=30.78 ; load match: SAE's nfet gates (16 x 0.42 um2 of tail) less sarep's and the kick replicas', as gate area
XMslp VDD SAE_REP VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; load match: SAE's pfet gates (16 x 0.252 um2 of reset) less sarep's and the kick replicas'
Cw_saerep SAE_REP VSS 10f ; as cw_sae: the same run of wire, so the edge matches SAE's
XCSR SAE_REP VSS sky130_fd_pr__cap_mim_m3_1 w=7.19 l=7.19 ; 103 fF: SAE's wire in 16 extracted columns (6.46 fF each), so SAE_REP rises with SAE
.ends ctrl
