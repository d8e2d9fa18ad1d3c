* AROW read replica, one for both read ports (review R3, R8, V2, V3, V7).
* A level above the leaves, .included by macro/arow.sp and never listed in signoff/arow.toml.
* It fires from CKE in every cycle in which either port reads (REN = REA | REB, latched),
* through the same gates as a decoder output, and gives rf_ctrl two timing signals:
*   DONE rises once the replica's GBL has fallen: the latest a real 0 read can settle, since
*        the replica's RWL is a half-scale row (driver and load), its LBL a full segment and its
*        GBL the real load plus a margin capacitor (CMARG);
*   RDY  is high while the replica RWL is below about 0.3 V (rf_rdysense, sg13_hv input):
*        the word-line drivers have re-armed, so the local precharge may start.
* Its one active cell always stores 0: its write pair is held on with WBL low.
.include $ROOT/macro/rf_wldrv_rep.sp
.subckt rf_replica CKE REN PCHLB PCHGB DONE RDY VDD VSS
* The replica's word line is a half-scale row (V7): its driver is rf_wldrv_rep, rf_wldrv with every
* device at half width (macro/gen_macro.py), so the same waveform at half the charge; its load half a row's: 8
* read-select gates, the ready sensor's sg13_hv gates and wire.  RS as a decoder output makes
* it (rf_dec4): the clock-gating nand2_1 with the decode (here the enable REN) high, then the
* output stage at half the decoder's inv_4, for the same RS edge into half the gate load
XgP RSP CKE REN VDD VSS sg13g2_nand2_1
XgB RSR RSP VDD VSS sg13g2_inv_2
* its own clamp reference (rf_wlref), enabled by CKE and REN as a port's is by its enable
Xref CKE REN GCR VDD VSS rf_wlref
Xdrv RSR RWLR GCR VDD VSS rf_wldrv_rep
* the always-0 cell on the replica LBL, row 0
Xa0 VDD VSS VDD RWLR VSS LBLR VDD VDD VSS rf_bitcell
* 7 cells that with Xa0 give RWLR half a row of read-select gates (4.4 fF for eight, switched
* 0 to VDD at tt); they store 1 with their LBL at VDD, so they draw no read current
Xl1 VDD VDD VSS RWLR VSS VDD VDD VDD VSS rf_bitcell
Xl2 VDD VDD VSS RWLR VSS VDD VDD VDD VSS rf_bitcell
Xl3 VDD VDD VSS RWLR VSS VDD VDD VDD VSS rf_bitcell
Xl4 VDD VDD VSS RWLR VSS VDD VDD VDD VSS rf_bitcell
Xl5 VDD VDD VSS RWLR VSS VDD VDD VDD VSS rf_bitcell
Xl6 VDD VDD VSS RWLR VSS VDD VDD VDD VSS rf_bitcell
Xl7 VDD VDD VSS RWLR VSS VDD VDD VDD VSS rf_bitcell
* 7 unselected cells storing 1 on the replica LBL, as a segment's drains and leakage
Xb1 VDD VDD VSS VSS VSS LBLR VDD VDD VSS rf_bitcell
Xb2 VDD VDD VSS VSS VSS LBLR VDD VDD VSS rf_bitcell
Xb3 VDD VDD VSS VSS VSS LBLR VDD VDD VSS rf_bitcell
Xb4 VDD VDD VSS VSS VSS LBLR VDD VDD VSS rf_bitcell
Xb5 VDD VDD VSS VSS VSS LBLR VDD VDD VSS rf_bitcell
Xb6 VDD VDD VSS VSS VSS LBLR VDD VDD VSS rf_bitcell
Xb7 VDD VDD VSS VSS VSS LBLR VDD VDD VSS rf_bitcell
Xp PCHLB LBLR VDD VSS rf_lblpre
* merge with the other segment's LBL idle (high), as in a real column
Xm LBLR VDD GBLR VDD VSS rf_merge
* the GBL's own precharge, keeper and latch input; the latch is never opened
Xo PCHGB VSS GBLR QR VDD VSS rf_rdout
Xd DONE GBLR VDD VSS sg13g2_inv_1
Xs RWLR RDY VDD VSS rf_rdysense
* wire loads: half a row (13 fF of wire and 4.4 fF of gates) less the ready sensor's input
* (7.9 fF at tt, 0 to VDD), a full segment (6.4 fF), the GBL (2 fF) plus the margin
Xc_RWLR RWLR VSS cparasitic c=5.2f
Xc_LBLR LBLR VSS cparasitic c=6.4f
* LMARG: the replica's margin (V3), on its LBL, so that it scales with the read stack's
* current over corners.  With the rebuilt driver on the drawn segment, 8 fF left DONE 0.088 ns
* after the column's GBL at ss_cold (bounce bench, sim, nominal); 18 fF gives 0.126 to 0.15 ns
* there and 0.17 ns at tt, but 0.56 to 0.58 ns at sf_hot, where the aggressor's event holds
* DONE (Design failures, item 57; the upper limit is open, in the pending list)
Xc_LMARG LBLR VSS cparasitic c=18f
Xc_GBLR GBLR VSS cparasitic c=2f
Xc_MARG GBLR VSS cparasitic c=3f
Xc_QR QR VSS cparasitic c=8f
.ends rf_replica
