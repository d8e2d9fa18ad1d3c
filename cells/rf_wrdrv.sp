* rf_wrdrv: AROW write-data latch and bit-line drivers, one column.
.subckt rf_wrdrv D LG WBL WBLB VDD VSS
* latch, transparent while LG is high (the macro's LGW: only before a write, rf_ctrl): WD
* changing while WWL is high cannot overwrite the word; a cycle that does not write leaves the
* latch and its clock buffers still
XLAT DL D LG VDD VSS sg13g2_dlhq_1
* DLB: small inverter feeding the WBL driver
XMIP DLB DL VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMIN DLB DL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
* bit-line drivers, WBL = D: 13 fF of wire and 16 pass drains (about 17 fF) each; 1.0 um NMOS
* holds the 0 side within 60 mV of VSS while the written cell dumps its charge (sf_hot); the
* lines settle in the low phase, long before WWL rises (LG rise to WBL at 50 %: 0.35 ns
* sf_hot, 0.43 ns ss_hot)
XMWP WBL DLB VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u
XMWN WBL DLB VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
XMBP WBLB DL VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u
XMBN WBLB DL VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
.ends rf_wrdrv
