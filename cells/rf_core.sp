* rf_core: AROW drawn unit, one 8-cell column segment of both read ports.
* No wire loads inside: the levels above and the benches carry them.
.subckt rf_core RS0 GC RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WBL WBLB PCHLB LBLA LBLB LBL1 GBL VDD VSS
* cells, rows 0..7, on LBLA (port A) and LBLB (port B)
Xc0 WWL0 WBL WBLB RWLA0 RWLB0 LBLA LBLB VDD VSS rf_bitcell
Xc1 WWL1 WBL WBLB RWLA1 RWLB1 LBLA LBLB VDD VSS rf_bitcell
Xc2 WWL2 WBL WBLB RWLA2 RWLB2 LBLA LBLB VDD VSS rf_bitcell
Xc3 WWL3 WBL WBLB RWLA3 RWLB3 LBLA LBLB VDD VSS rf_bitcell
Xc4 WWL4 WBL WBLB RWLA4 RWLB4 LBLA LBLB VDD VSS rf_bitcell
Xc5 WWL5 WBL WBLB RWLA5 RWLB5 LBLA LBLB VDD VSS rf_bitcell
Xc6 WWL6 WBL WBLB RWLA6 RWLB6 LBLA LBLB VDD VSS rf_bitcell
Xc7 WWL7 WBL WBLB RWLA7 RWLB7 LBLA LBLB VDD VSS rf_bitcell
* port A: precharge and keeper; merge NAND with the other segment's LBL1 onto GBL
Xpre PCHLB LBLA VDD VSS rf_lblpre
Xmrg LBLA LBL1 GBL VDD VSS rf_merge
* word-line driver of row 0, port A (a tile beside rows 0 and 1); RWLA0 is a pin as the row
* runs on across 15 columns; GC is port A's clamp reference (rf_wlref, not drawn)
Xdrv RS0 RWLA0 GC VDD VSS rf_wldrv
.ends rf_core
