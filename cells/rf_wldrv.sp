* rf_wldrv -- bootstrapped, self-limiting read word-line driver of AROW (IHP SG13G2)
*
* Ports: RS   row select from the decoder's last sg13g2 gate (0..VDD, high = read this row)
*        RWL  boosted read word line (gates of 16 sg13_hv read-selects plus 26 fF of wire at 1x)
*        VDD, VSS
* Inner nodes: RSD (RS delayed), X (boost node, source and well of M7), Y (bottom plate of CB), E (early tap of
* the delay buffer Bx: low once RWL has risen), EB = not E, G5 (gate of the restore M5),
* P (go flag of the boost, cleared by the clamp), GY (gate of Y's pull-up), D (clamp sense).
*
* Read edge: RS rises; RSB falls, M7 passes X (held at VDD by M5 and by CB, which is a
* reservoir while Y is low) to RWL.  Once RWL passes the threshold of the HV NMOS ME1, E falls:
* G5 follows X (M5 off with Vgs = 0, so no charge flows back to VDD) and, one NAND later, GY falls
* and MPY lifts Y, which lifts X and RWL through CB (accumulation: gate X is above well Y).
* Clamp: MC (gate VDD, source X) conducts once X passes VDD + |Vt,HV PMOS| and charges D; MS
* then clears P, GY rises and Y stops rising (a latch: XPK, gated by GY, lets P go), so the peak
* is set by the clamp device, not by the load.
* Fall edge: RS falls; MN (own fast inverter) pulls RWL down, M7 turns off once RSD follows; at once E rises
* (XE1S cuts ME1's foot, XE1P pulls up), MNY pulls Y low and MGN turns M5 on to restore X.
*
* Boosted nodes (can rise above VDD): X, RWL, G5 (follows X), D (clamp path).  Every device with
* a terminal (d, g, s or b) on one of them is sg13_hv.  Y, E, EB, P, GY, RSB, RSBN stay in 0..VDD.
* Junction areas are given on every device (kit geometry, z1 = 0.34 um, z2 = 0.38 um).
* Not in the MOS models: the N-well to substrate capacitance of the X well (M7, M5, MC, MGP share
* it, about 10 to 15 fF on X when drawn) and of CB's well on Y; see the report on margins.
.subckt rf_wldrv RS RWL VDD VSS
* --- RS inverters (LV; their outputs swing 0..VDD)
* RSB drives M7's 8 um2 HV gate (about 40 fF).  Its fall (M7 on, R9 budget) is RS's, through a
* 3 um NMOS; its rise waits for RSD, RS delayed by two small inverters, through a 1 um PMOS: by
* then MN and Y's fall have taken RWL well below its peak, so the kick of M7's gate charge into
* RWL makes no new peak (rising with RS, it lifted the 0.5x peak by 86 mV at ss_cold), and M7
* is off before it can pass the restored X back to RWL against MN (a slow 0.5 um rise held the
* replica RWL above 0.3 V for 2.4 ns at ss_hot).  At RS rise the PMOS is still on for the
* delay: the 3 um NMOS holds RSB near 0.2 V meanwhile.  (A NOR with series PMOS let the edges
* couple through its middle node into RSD, 63 mV above VDD: found by hvcheck.)
XD1P RSD1 RS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD1N RSD1 RS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* XCD1: MOS capacitor on RSD1 (about 3 fF while high) against RS's Miller kick through XD1
* (52 mV over VDD without it: found by hvcheck)
XCD1 VSS RSD1 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD2P RSD RSD1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD2N RSD RSD1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* XCD: MOS capacitor on RSD (about 9 fF while RSD is high): sets the delay and keeps the Miller
* kick of RSD1's edge through XD2 below 50 mV over VDD (80 mV without it: found by hvcheck)
XCD VSS RSD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P RSB RSD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N RSB RS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XI1M RSB RSD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* RSBN drives only MN's gate (about 9 fF): fast rise so the pull-down starts at once at RS fall
XI2P RSBN RS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N RSBN RS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- word-line pass and pull-down
* M7: HV PMOS at |Vgs| = VDD gives only about 7 uA/um at ss; 20 um takes RWL to 0.9 VDD in
* about 0.5 ns at ss_hot (R9: 0.8 ns); 10 fingers so its well and diffusions stay a few fF on X
XM7 RWL RSB X X sg13_hv_pmos w=20u l=0.4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
* MN: HV NMOS, about 28 uA/um at ss_cold; 8 um brings the boosted RWL (with M7's drain) below
* 0.3 V about 0.6 ns after RS falls at ss_hot, leaving the 2.5 ns low phase room for the
* ready sensor, the precharge and the input latches (R3); 4 um took 1.2 ns
XMN RWL RSBN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.5u
* --- Bx stage 1, HV (gate on RWL): E falls once RWL passes the HV NMOS threshold
* ME1 2 um: discharges E (about 8 fF) in about 0.2 ns at RWL = 0.9 VDD, ss_cold
XE1N E RWL EM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XE1S: ME1's foot, gated by RS: E re-arms the moment RS falls, not once RWL is low, so Y falls
* and M5 restores X at once and RWL discharges through MN and, while X is below it, through M7
* (review R3: the low phase must re-arm the driver at ss_cold).  4 um, so the stack barely slows
* E's fall at the rising edge, which ME1 sets
XE1S EM RS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=1.52p ps=12.04u pd=8.76u
* XE1P: pulls E to VDD while RS is low (with XE1S off, nothing opposes it).  0.5 um: RS's
* rising edge couples through its gate-drain capacitance into E (about 15 fF: MNY, MGN, MDR and
* the EB inverter), and a 2 um XE1P lifted E 70 mV above VDD (found by hvcheck)
XE1P E RS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XE1U: NMOS follower from VDD, gate RSBN: lifts E to about VDD - Vtn within about 0.1 ns of RS
* falling, enough to start Y's fall and M5's restore; XE1P completes the swing.  At RS rise its
* gate falls, which couples E down, never up
XE1U VDD RSBN E VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XEK: weak keeper of E high while RS is high and RWL has not yet risen (1 um long, a few uA)
XEK E EB VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* XEBP 3 um: holds EB at VDD against the kick of GY's fast rise through XGN1 (1 um let EB
* overshoot VDD by 90 mV at tt, which would make EB a boosted node)
XEBP EB E VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XEBN EB E VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- restore M5 (VDD -> X), gated by the early tap through an inverter powered from X:
* E low -> G5 = X, M5 off with Vgs = 0 before Y moves (R2); E high -> G5 = 0, M5 restores X
* MGP small: it only follows X with M5's gate; MGN 2 um: turns M5 on within about 0.3 ns at re-arm
XMGP G5 E X X sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN G5 E VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* M5 16 um: refills X (and CB as a reservoir) while RWL rises, and restores X in the low phase;
* wider only adds drain and well to C_X and lowers the boost (tried 24 um: less boost, no gain)
XM5 X G5 VDD X sg13_hv_pmos w=16u l=0.4u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
* --- go flag P: set while E is high (low phase), held by XPK while GY is low, cleared by MS
XPP P EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XPK 0.15/1 um: a few uA, so MS (clamp) wins within tens of ps once D passes its threshold
XPK P GY VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- GY = NAND(EB, P): Y rises when RWL is up and the clamp has not fired
* XGP2 2 um: turns the 4 um MPY off fast once P falls (sets the clamp's overshoot)
XGP1 GY EB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGP2 GY P VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGN1 GY EB GN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGN2 GN P VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- Y driver
* MPY 4 um LV: paces Y's edge to about 0.4 to 0.6 ns into CB (about 1 pF), slow enough that the
* clamp loop can stop it near the clamp level, fast enough for the 0.4 ns peak budget (R9)
XMPY Y GY VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* MNY 3 um: pulls Y (about 1 pF) low within about 0.3 ns at re-arm (R3)
XMNY Y E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* --- CB: accumulation-mode HV PMOS, gate on X, well and diffusions on Y (R1).  256 um2, about
* 0.8 to 0.9 pF over the boost (Vgb from VDD down to dV); sized so that the 2x load still reaches
* the clamp at ff_hot and nearly so at ss_cold (boost bench, unclamped margin)
XCB Y X Y Y sg13_hv_pmos w=16u l=16u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u
* --- clamp: MC senses X against VDD; once X passes VDD + |Vt,HV PMOS| it charges D
* MC 12 um: enough current just past its threshold to lift D (about 6 fF) in about 0.2 ns
XMC D VDD X X sg13_hv_pmos w=12u l=0.4u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
* MS: clears P once D passes the HV NMOS threshold; 1 um keeps D's load small
XMS P D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MDR: resets D while E is high (low phase); 0.3 um, small load on D
XMDR D E VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rf_wldrv
