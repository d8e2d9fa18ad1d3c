* rf_lblpre: local bit-line precharge and keeper for one 8-cell segment.
* PCHLB low precharges LBL to VDD.  While LBL is high the inverter holds KB low and the weak
* keeper replaces the leakage of the eight unselected read stacks.
* Every gate on LBL is minimum size or thick-oxide: at ff_hot an LV NMOS gate that is on
* tunnels about 60 pA per 0.3 um into the channel, and the first cut's LV 0.15/2.0 um keeper
* drew 47 pA from LBL, more than the eight sg13_hv read-selects leak (8 x 29 pA).
.subckt rf_lblpre PCHLB LBL VDD VSS
* precharge: 0.50 um restores LBL (about 12 fF with wire) to 95 % in 0.31 ns at ss_cold,
* well inside the 2.5 ns low phase; small to keep the PCHLB load (64 gates) light
XMPC LBL PCHLB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
* keeper sense inverter: minimum devices (12 pA gate leakage at ff_hot); it releases the
* keeper at about 0.55 VDD, near the NAND trip, so the read is not fought below it
XMIP KB LBL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
XMIN KB LBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
* keeper: thick-oxide (no gate tunnelling) sg13_hv PMOS 0.30/0.80 um, about 1.8 uA at sf_hot,
* 6 % of one boosted read stack (29.6 uA at VDD + 0.6 V), <= 10 % budget; 1.1 uA at ss_cold,
* still about 4000 times the hot leakage of eight unselected cells
XMK LBL KB VDD VDD sg13_hv_pmos w=0.30u l=0.80u ng=1 as=1.2e-13 ad=1.2e-13 ps=1.4u pd=1.4u
.ends rf_lblpre
