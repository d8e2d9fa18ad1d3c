* rf_bitcell: AROW 10T register-file bit cell, one write port, two read ports.
* Each read port is an LV data NMOS (gate QB) under an sg13_hv read-select on the boosted RWLx;
* the read never touches Q/QB, so the pull-downs are sized for hold and the pass pair for write.
.subckt rf_bitcell WWL WBL WBLB RWLA RWLB LBLA LBLB VDD VSS
* junctions: contacted LV diffusion 0.34 um, contacted HV 0.40 um, shared LV 0.20 um; SA/SB
* join in metal, as ThickGateOx keeps the HV select 0.27 um off the data NMOS's active
* pull-ups 0.15/0.20 um: pass/pull-up saturation current ratio 4.8 at sf_hot (2.5 at
* L = 0.13 um), >= 2.5 required
XMPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
XMPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
* pull-downs 0.30 um: hold only; keep QB firm under the two data gates
XMPD1 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
XMPD2 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
* write pass pair 0.40 um; small drains, as 16 sit on each write bit-line
XMPG1 WBL  WWL Q  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=8.0e-14 ad=1.36e-13 ps=1.2u pd=1.48u
XMPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=8.0e-14 ad=1.36e-13 ps=1.2u pd=1.48u
* --- read port A
* data NMOS 0.60 um, twice the select, so the boosted HV select sets the stack current;
* select 0.30/0.45 um, the load the word-line driver is sized for
XMDA SA QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMRA LBLA RWLA SA VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=1.2e-13 ad=1.2e-13 ps=1.4u pd=1.4u
* --- read port B, as port A
XMDB SB QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMRB LBLB RWLB SB VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=1.2e-13 ad=1.2e-13 ps=1.4u pd=1.4u
.ends rf_bitcell
