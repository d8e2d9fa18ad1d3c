* rf_wldrv -- bootstrapped, self-limiting read word-line driver of AROW (IHP SG13G2)
*
* Ports: RS   row select from the decoder's last sg13g2 gate (0..VDD, high = read this row)
*        RWL  boosted read word line (gates of 16 sg13_hv read-selects plus 26 fF of wire at 1x)
*        VDD, VSS
* Inner nodes: RSD1, RSD (RS delayed by one and two inverters), RSB (gate of M7), RSBN (gate
* of MN), E (not RSD: low while the boost runs), X (boost node), G5 (gate of the restore M5),
* Y (bottom plate of CB), P (go flag, cleared by the clamp), GY (gate of Y's pull-up),
* GC (clamp reference, one LV PMOS threshold below VDD), NB (foot of GC's bias), D (clamp sense).
*
* Read edge: RS rises; RSB falls and M7 passes X to RWL while M5 feeds X from VDD.  RSD rises
* one LV delay later (RWL near 0.6 VDD at ss_hot): E falls, G5 follows X (M5 off with Vgs = 0),
* GY falls and MPY lifts Y, which lifts X and RWL through CB while RWL is still rising.
* Clamp: GC sits one LV PMOS threshold below VDD while RS is high; MC (HV PMOS, gate GC, source
* X) conducts once X passes GC + |Vt,HV PMOS|, about VDD + 0.2 V plus MC's overdrive, since the
* HV and LV PMOS thresholds track within 0.19 to 0.24 V over the five corners.  D rises, MS clears
* P, GY rises and Y stops (P is a latch: XPK holds it only while GY is low).
* Fall edge: RS falls; MN pulls RWL down at once; RSD falls one delay later: M7 turns off, E
* rises, Y falls, G5 falls and M5 restores X; P and D re-arm.
*
* Boosted nodes (can rise above VDD): X, RWL, G5 (follows X), D (clamp path).  Every device with
* a terminal (d, g, s or b) on one of them is sg13_hv.  All other nodes stay within 0..VDD.
* Junction areas are given on every device (kit geometry, z1 = 0.34 um, z2 = 0.38 um).
.subckt rf_wldrv RS RWL VDD VSS
* --- RS delay: RSD1 = not RS, RSD = RS delayed (the boost's start and M7's turn-off)
XD1P RSD1 RS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD1N RSD1 RS VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XCD1 VSS RSD1 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD2P RSD RSD1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XCD VSS RSD VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XD2N RSD RSD1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- M7's gate RSB = NOR(RS, RSD): falls with RS, rises only once RSD has fallen too
XI1Q RSM RS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.44u pd=4.68u
XCM VSS RSM VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P RSB RSD RSM VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.66p ad=0.51p ps=5.44u pd=3.68u
XI1N RSB RS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1M RSB RSD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RSBN drives only MN's gate
XI2P RSBN RS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N RSBN RS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- E = not RSD
XEP E RSD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN E RSD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- word-line pass and pull-down
XM7 RWL RSB X X sg13_hv_pmos w=20u l=0.4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMN RWL RSBN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.5u
* --- restore M5, gated through an inverter powered from X
XMGP G5 E X X sg13_hv_pmos w=4u l=0.4u ng=2 as=1.06p ad=0.76p ps=7.06u pd=4.76u
XMGN G5 RSB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=1.58p ad=1.14p ps=9.58u pd=6.38u
XM5 X G5 VDD X sg13_hv_pmos w=24u l=0.4u ng=6 as=6.08p ad=4.56p ps=36.5u pd=26.3u
* --- EF = NAND(RS, RSD): falls with E, rises as soon as RS falls (Y falls at once)
XFP1 EF RS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFP2 EF RSD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFN1 EF RSD FM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFN2 FM RS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- EB = not EF: starts Y one gate after E has begun turning M5 off
XEBP EB EF VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XEBN EB EF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- go flag P: set while RSD is low, held by XPK while GY is low, cleared by MS
XPP P EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPK P GY VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- GY = NAND(EB, P)
XGP1 GY EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP2 GY P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGN1 GN EB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGN2 GY P GN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- Y driver
XCGY VSS GY VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCP VSS P VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPY Y GY VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNY Y EF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- CB: accumulation-mode HV PMOS, gate on X, well and diffusions on Y
XCB Y X Y Y sg13_hv_pmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u
* --- clamp reference GC: LV PMOS diode from VDD, biased while RS and P are high
XGD GC GC VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB1 GC VDD VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCG VSS GC VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- clamp: MC senses X against GC into D; MS clears P; MDR resets D while E is high
XMC D GC RWL RWL sg13_hv_pmos w=12u l=0.4u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
XMS P D VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDR D E VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDK D P VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rf_wldrv
