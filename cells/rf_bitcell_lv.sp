* rf_bitcell_lv: AROW all-sg13_lv, unboosted twin of rf_bitcell (leakage and delay comparisons).
.subckt rf_bitcell_lv WWL WBL WBLB RWLA RWLB LBLA LBLB VDD VSS
* storage and write pair as in rf_bitcell
XMPU1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
XMPU2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
XMPD1 Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
XMPD2 QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
XMPG1 WBL  WWL Q  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=8.0e-14 ad=1.36e-13 ps=1.2u pd=1.48u
XMPG2 WBLB WWL QB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=8.0e-14 ad=1.36e-13 ps=1.2u pd=1.48u
* read ports: same data NMOS; LV read-select 0.30/0.13, LV junctions (0.34 um contacted)
XMDA SA QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMRA LBLA RWLA SA VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XMDB SB QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMRB LBLB RWLB SB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
.ends rf_bitcell_lv
