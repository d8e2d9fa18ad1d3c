* rf_wldrv_lv: AROW all-sg13_lv, unboosted twin of rf_wldrv: two LV inverters, RWL = RS.
.subckt rf_wldrv_lv RS RWL VDD VSS
* first inverter: loads RS with about 4 fF, drives the 6 um output stage in about 30 ps
XI1P RSB RS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N RSB RS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output inverter: 4 um LV PMOS (about 120 uA/um at ss) charges the twin's RWL (26 fF of wire and
* 16 LV read-select gates, about 40 fF) to 0.9 VDD in about 0.1 ns; 2 um NMOS for the fall
XO1P RWL RSB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XO1N RWL RSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends rf_wldrv_lv
