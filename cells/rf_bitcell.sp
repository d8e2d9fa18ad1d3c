* rf_bitcell: AROW 10T register-file bit cell (one write port, two read ports).
* Storage Q/QB is an LV cross-coupled pair; WWL opens an LV pass pair to WBL/WBLB for a
* differential write.  Each read port is an LV data NMOS (gate QB, source VSS) under an
* sg13_hv read-select (gate RWLx on the boosted word line, drain LBLx).  A stored 0 (Q low,
* QB high) turns the data NMOS on and discharges the precharged LBL when RWLx is high.
* Read ports never touch Q/QB (decoupled read), so the pull-down is sized for hold only and
* the pass/pull-up ratio for write alone.
* Junctions: contacted LV diffusion 0.34 um long, contacted HV diffusion 0.40 um long,
* uncontacted shared LV diffusion 0.20 um; the HV read-select cannot share active with the
* LV data NMOS (ThickGateOx clears LV active by 0.27 um), so SA/SB join them in metal.
.subckt rf_bitcell WWL WBL WBLB RWLA RWLB LBLA LBLB VDD VSS
* pull-ups: minimum width, L = 0.20 um; pass 0.40/0.13 um against pull-up 0.15/0.20 um gives a
* pass/pull-up saturation current ratio of 4.8 at sf_hot (slow n, fast p; 2.5 at L = 0.13 um),
* >= 2.5 required
XMPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
XMPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
* pull-downs: hold only (decoupled read), 0.30 um keeps QB firm under the two data gates
XMPD1 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
XMPD2 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
* write pass pair: 0.40 um, drains on WBL/WBLB (16 per bit-line) kept small
XMPG1 WBL  WWL Q  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=8.0e-14 ad=1.36e-13 ps=1.2u pd=1.48u
XMPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=8.0e-14 ad=1.36e-13 ps=1.2u pd=1.48u
* read port A: data NMOS 0.60 um (twice the select) so the stack current is set by the
* boosted HV select; read-select fixed at sg13_hv 0.30/0.45 (word-line driver sized for it)
XMDA SA QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMRA LBLA RWLA SA VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=1.2e-13 ad=1.2e-13 ps=1.4u pd=1.4u
* read port B: same
XMDB SB QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMRB LBLB RWLB SB VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=1.2e-13 ad=1.2e-13 ps=1.4u pd=1.4u
.ends rf_bitcell
