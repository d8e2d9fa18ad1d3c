* rf_lblpre: AROW local bit-line precharge and keeper, one 8-cell segment.
* Every gate on LBL is minimum size or thick-oxide: at ff_hot an LV NMOS gate that is on
* tunnels about 60 pA per 0.3 um into its channel, and larger LV gates on LBL (an earlier LV
* 0.15/2.0 um keeper drew 47 pA) outweighed the eight sg13_hv read-selects' leakage (8 x 29 pA).
.subckt rf_lblpre PCHLB LBL VDD VSS
* precharge 0.50 um: LBL (about 12 fF with wire) to 95 % in 0.31 ns at ss_cold, inside the
* 2.5 ns low phase; small, as PCHLB drives 64 of them
XMPC LBL PCHLB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
* keeper inverter, minimum (12 pA gate leakage at ff_hot); releases the keeper at about
* 0.55 VDD, near the NAND trip, so the read is not fought below it
XMIP KB LBL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
XMIN KB LBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
* keeper: sg13_hv PMOS 0.30/0.80 um (no gate tunnelling), about 1.8 uA at sf_hot, 6 % of one
* boosted read stack (29.6 uA at VDD + 0.6 V; budget 10 %); 1.1 uA at ss_cold, about 4000
* times the hot leakage of eight unselected cells
XMK LBL KB VDD VDD sg13_hv_pmos w=0.30u l=0.80u ng=1 as=1.2e-13 ad=1.2e-13 ps=1.4u pd=1.4u
.ends rf_lblpre
