* rf_rdout: AROW global bit-line precharge and keeper, and the output latch (Q = GBL while LE
* is high, held while LE is low).
.subckt rf_rdout PCHGB LE GBL Q VDD VSS
* GBL precharge: 0.50 um, GBL is short (2 fF wire plus about 4 fF of devices)
XMPC GBL PCHGB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u
* GBL sense inverter, also the keeper's gate drive: its trip is the latch's, skewed high (P
* twice N) so a falling GBL is seen early
XMIP NG GBL VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u
XMIN NG GBL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
* GBL keeper: 0.15/1.0 um, a few uA against the 1.0 um pull-down's hundreds
XMK GBL NG VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
* LEB = not LE, for the transmission gate and the feedback
XMLP LEB LE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMLN LEB LE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
* transmission gate NG -> S, open while LE is high
XMTN NG LE  S VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
XMTP NG LEB S VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u
* output inverter S -> Q: 8 fF of wire, a 5 fF load and the feedback gate; with the sense
* inverter and transmission gate above, GBL to Q (50 %) 0.26 ns and LE to Q 0.21 ns at ss_hot
* (budget 0.30 ns)
XMOP Q S VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88u pd=3.88u
XMON Q S VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
* clocked feedback inverter Q -> S, on while LE is low; minimum, so the transmission gate
* overrides it as LE rises
XMFP1 FP Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
XMFP2 S  LE  FP  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=3.0e-14 ad=5.1e-14 ps=0.70u pd=0.98u
XMFN2 S  LEB FN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=3.0e-14 ad=5.1e-14 ps=0.70u pd=0.98u
XMFN1 FN Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
.ends rf_rdout
