* rf_rdysense: AROW RWL-low sensor of the replica, RDY high while RWL is below about 0.3 V.
* First stage sg13_hv (gates on the boosted RWL), NMOS-dominated, so N1 rises only once the HV
* NMOS has all but turned off; two LV inverters buffer it (design review table, R3).
.subckt rf_rdysense RWL RDY VDD VSS
* HV NMOS 1.5 um, HV PMOS 3 um: the ratio of an earlier 0.5/1 um pair (trip at RWL = 0.15 V
* at ss_cold, 0.29 ss_hot, 0.40 tt and sf_hot, 0.57 V ff_hot, RWL ramped down at 0.1 V/ns),
* three times wider so N1 rises within about 0.15 ns once RWL is down at ss_hot (0.5 ns at
* 1 um); a 2 um NMOS with a 0.3/2 um PMOS tripped only at RWL = 0
XS1N N1 RWL VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* HV PMOS pull-up, on once RWL < VDD - |Vt,HV PMOS|: sets the trip at ss_cold, where the HV
* NMOS is off below about 0.8 V
XS1P N1 RWL VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* LV inverter, input N1 (a few fF): minimum sizes
XS2P N2 N1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2N N2 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* output inverter: 2/1 um drives the rf_ctrl input gate and its wire (about 10 fF) in < 50 ps
XS3P RDY N2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3N RDY N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends rf_rdysense
