* rf_merge: AROW static NAND2 of a column's two local bit-lines, and the GBL pull-down.
.subckt rf_merge LBL0 LBL1 GBL VDD VSS
* NAND2: PMOS 0.30 um over a 0.15 um series pair: single-input trip 0.48..0.53 VDD over the
* five corners (>= 0.45 VDD), about 0.5 VDD (0.52 V at 1.08 V) left for droop and the 200 mV
* bounce.  NMOS minimum width: an LV gate that is on tunnels into its channel (12 pA at
* 0.15 um, 120 pA at 0.6 um, ff_hot), drawn from the precharged LBL (row leakage_ratio)
XMP0 N LBL0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
XMP1 N LBL1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=6.0e-14 ps=1.28u pd=1.0u
XMN0 N LBL0 NX VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=3.0e-14 ad=3.0e-14 ps=0.70u pd=0.70u
XMN1 NX LBL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
* GBL pull-down: 1.0 um discharges the short GBL (about 6 fF) past the latch trip in < 0.1 ns
XMPD GBL N VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
.ends rf_merge
