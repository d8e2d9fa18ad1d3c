* rf_rdout: AROW global bit-line precharge and keeper, and the output latch (Q = GBL while LE
* is high, held while LE is low).
* GBL, the sense node NG and the latch's LE and LEB swing in every 0-read: each device on them
* is as small as its edge allows (AROW design review table, Charge budget of a read cycle).
* In the energy bench at tt (a scratch copy with a supply a block) the 32 GBLs draw 0.25 pJ a
* read cycle, the NGs 0.13 and the latches' LEB 0.06 (the first cut's sizes: 0.32, 0.19, 0.10).
.subckt rf_rdout PCHGB LE GBL Q VDD VSS
* GBL precharge: 0.30 um, GBL is short (2 fF wire plus about 4 fF of devices) and has the
* rest of the low phase after PCHGB falls; 32 of these sit on PCHGB
XMPC GBL PCHGB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
* GBL sense inverter, also the keeper's gate drive: its trip is the latch's, skewed high (P
* twice N) so a falling GBL is seen early; 0.40/0.20 um, half the first cut's, as its load
* (the keeper's gate, the transmission gate's drains) halved with it
XMIP NG GBL VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XMIN NG GBL VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08u pd=1.08u
* GBL keeper: 0.15/1.0 um, a few uA against the 1.0 um pull-down's hundreds.  At L = 0.5 um
* (0.7 fF of gate on NG against 1.4) it fought the pull-down harder: the model's NAND stage
* took 0.343 ns at ss_hot against 0.333 (row model_nand_stage, at most 0.35: signoff sim
* signoff/arow.toml model --corner ss_hot -j 1) for 0.02 pJ less a read cycle
XMK GBL NG VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
* LEB = not LE, for the transmission gate and the feedback: minimum, it drives 0.55 um of gate
XMLP LEB LE VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28u pd=1.28u
XMLN LEB LE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=0.98u pd=0.98u
* transmission gate NG -> S, open while LE is high: 0.40 um, as it loads LE, LEB and NG
XMTN NG LE  S VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
XMTP NG LEB S VDD sg13_lv_pmos w=0.40u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48u pd=1.48u
* output inverter S -> Q: 8 fF of wire, a 5 fF load and the feedback gate; with the sense
* inverter and transmission gate above, LE to Q 0.36 ns at ss_hot, over the 0.30 ns budgeted
* (readpath t_le_q_ns, signoff sim signoff/arow.toml readpath --corner ss_hot -j 1; 0.28 with
* the first cut's 0.6 um gate and LE inverter); read access 2.98 ns there
XMOP Q S VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88u pd=3.88u
XMON Q S VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u
* clocked feedback inverter Q -> S, on while LE is low; minimum, so the transmission gate
* overrides it as LE rises
XMFP1 FP Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
XMFP2 S  LE  FP  VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=3.0e-14 ad=5.1e-14 ps=0.70u pd=0.98u
XMFN2 S  LEB FN  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=3.0e-14 ad=5.1e-14 ps=0.70u pd=0.98u
XMFN1 FN Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=3.0e-14 ps=0.98u pd=0.70u
.ends rf_rdout
