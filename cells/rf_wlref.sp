* rf_wlref: clamp reference of one read port's word-line drivers (rf_wldrv's GC).
* GC = VDD - |Vgs| of a diode-connected sg13_lv PMOS at a small current: the clamp device MC
* (sg13_hv PMOS, source on RWL) trips at RWL = GC + |Vt,HV PMOS|, a fixed step above VDD that
* tracks the two thresholds over corners (design review table, V5).
* It draws current only while its port reads: enabled by CKE and the port's latched enable
* ENL; in between, header and sink are off and GC holds on XCG (no static current, W8).
* "sim": signoff sim signoff/arow.toml boost --corner C (one reference a driver there).
.subckt rf_wlref CKE ENL GC VDD VSS
* --- enable: ENB = NAND(CKE, ENL), low while the port reads; EN = not ENB.  Minimum size:
* they settle while the decoders work, long before the injection
XEP1 ENB CKE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEP2 ENB ENL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN1 ENB CKE EN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEN2 EN1 ENL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP EN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIN EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* --- header XH (on while enabled), diode XGD, switch XGS (on while enabled) and the sink XGB
* (gate on VDD).  XGD 0.3/0.65 um over XGB 0.15/8 um: GC 0.15 V (ss_cold) to 0.6 V (ff_hot),
* a clamp level of 0.39 to 0.46 V over VDD at 1x load (sim, dv_v); the sink's long channel
* keeps the current at 1 to 2 uA.  The sink's 1.2 um2 gate sits on VDD, so EN switches only
* XGS's small gate: the reference costs about 0.02 pJ a read cycle (sim, e_ref_pj)
XH S ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGD GC GC S VDD sg13_lv_pmos w=0.3u l=0.65u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGS GC EN GM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB GM VDD VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- XCG: GC's hold capacitor, an LV PMOS to VDD (inverted at every corner, since GC sits at
* least |Vt| below VDD), about 0.6 pF: the charge that the firing driver's MC couples in as
* RWL rises moves GC by about 20 mV, and leakage moves it less between reads.  GC does not
* swing from read to read, so XCG costs no energy a read
XCG VDD GC VDD VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
.ends rf_wlref
