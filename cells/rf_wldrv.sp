* rf_wldrv: AROW bootstrapped, self-limiting read word-line driver.
* M5 feeds X, and M7 passes it to RWL, from VDD until RSD (RS delayed) lifts Y and so X and RWL
* through CB; MC trips once RWL passes GC + |Vt,HV PMOS| and clears the go flag P, which stops Y.
* Boosted nodes (above VDD + 50 mV): X, RWL, G5, D; every device with a terminal on one is
* sg13_hv (hvcheck).  Junctions: z1 = 0.34 um, z2 = 0.38 um.
* "sim": signoff sim signoff/arow.toml boost --corner C; "scratch": a plain ngspice run of that
* bench on the variant named.
.subckt rf_wldrv RS RWL VDD VSS
* --- RS delay: RSD = RS delayed by two LV stages; its rise starts the injection while RWL is
* still rising (design review table, V1); its fall turns M7 off and M5 on.  XD1N and XD2P set
* the rising delay, XD1P and XD2N the falling one (the re-arm).  RSD1, RSD, EF, EB and GY carry
* 10 to 20 fF of drawn wiring each: XD1N, XD2P, XFN1, XFN2, XEBP, XGN1 and XGN2 are twice
* their schematic-only sizes, so the injection starts with RWL near 0.8 VDD on the extraction
* (0.3 ns later at tt with the smaller sizes; scratch run of the extracted segment)
XD1P RSD1 RS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD1N RSD1 RS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* XCD1, XCD: MOS capacitors, hold RSD1 and RSD below VDD + 50 mV against the kick of RS's edge
* and of RSM's rise through XI1P (hvcheck); XCD also sets the injection delay
XCD1 VSS RSD1 VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XD2P RSD RSD1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XD2N RSD RSD1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCD VSS RSD VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* --- RSB = NOR(RS, RSD), M7's gate: falls with RS; rises once RSD has fallen, with RWL
* already below its peak, so M7's gate kick makes no new peak.  RS on the top PMOS, so its
* rise couples into RSM (held by XCM), not RSB.  4 and 3 um: 2 and 2 um left M7 on, and M5's
* restore waiting, about 0.4 ns after RSD fell at ss_hot (scratch)
XI1Q RSM RS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.44u pd=4.68u
XCM VSS RSM VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P RSB RSD RSM VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.66p ad=0.51p ps=5.44u pd=3.68u
XI1N RSB RS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1M RSB RSD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* RSBN = not RS, MN's gate alone: fast rise, so the pull-down starts at once at RS fall
XI2P RSBN RS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI2N RSBN RS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- E = not RSD: low while the boost runs; drives MGP and MDR
XEP E RSD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEN E RSD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- word-line pass and pull-down
* M7: HV PMOS, well on X (shared with M5, MGP), about 7 uA/um at ss; 20 um brings RWL to
* 0.9 VDD 0.72 ns after RS at ss_cold (sim; budget 0.8; 0.93 ns on the extracted segment,
* readpath, sim); 10 fingers keep X's diffusion small
XM7 RWL RSB X X sg13_hv_pmos w=20u l=0.4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
* MN: 8 um brings the boosted RWL below 0.3 V 0.59 ns (ss_cold) and 0.72 ns (ss_hot) after
* RS falls (sim)
XMN RWL RSBN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.5u
* --- M5 restore, gate G5 from an inverter powered from X: M5 feeds RWL from VDD until the
* injection starts, so CB does not carry the whole charge (design review table, V4).
* MGP 4 um lifts M5's 24 um gate before Y has lifted X much (at 1 um M5 stayed on and returned
* the boost to VDD).  MGN pulls G5 low only once M7 is off, so M5 never feeds a falling RWL
XMGP G5 E X X sg13_hv_pmos w=4u l=0.4u ng=2 as=1.06p ad=0.76p ps=7.06u pd=4.76u
XMGN G5 RSB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=1.58p ad=1.14p ps=9.58u pd=6.38u
* M5 24 um: X within 11 mV of VDD after the 2.5 ns low phase at tt, 38 to 39 mV at the ss
* corners (sim; design review table, V6); with the earlier injection chain 24 um gave 27 to
* 28 mV there (sim) and 16 um 39 to 41 mV (scratch)
XM5 X G5 VDD X sg13_hv_pmos w=24u l=0.4u ng=6 as=6.08p ad=4.56p ps=36.5u pd=26.3u
* --- EF = NAND(RS, RSD): falls with RSD (boost), rises as soon as RS falls (Y falls at once)
XFP1 EF RS VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFP2 EF RSD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XFN1 EF RSD FM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFN2 FM RS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- EB = not EF.  XEBP 6 um: EB's drawn wiring, and holds EB at VDD against GY's rising kick
XEBP EB EF VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XEBN EB EF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- go flag P: set while EB is low (low phase), held by XPK while GY is low, cleared by MS;
* Y then stays put while X and RWL share their charge.  XPK 0.15/1 um: a few uA, so MS wins
* within tens of ps
XPP P EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPK P GY VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- GY = NAND(EB, P).  P gates the NMOS next to GY and EB the one at VSS, so EB's rising
* edge couples into GN rather than GY; XGP1 0.5 um for the same reason (hvcheck)
XGP1 GY EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XGP2 3 um lifts GY's drawn wiring (10 fF) as soon as P falls: the clamp loop's last step
XGP2 GY P VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XGN1 GN EB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGN2 GY P GN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XCGY, XCP: MOS capacitors that hold GY and P below VDD + 50 mV when EB rises (hvcheck)
XCGY VSS GY VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCP VSS P VSS VSS sg13_lv_nmos w=0.6u l=0.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* --- Y driver.  MPY 2 um paces Y's rise: the drawn RWL reaches VDD + 0.9 dV 0.09 ns or more
* before the LBL trips (readpath on the extraction), and the clamp's loop still stops Y near
* its level (spread at most 97 mV in the boost bench's mismatch samples at ss_cold, sim)
XMPY Y GY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNY 2 um pulls Y low early in the low phase
XMNY Y EF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- CB: accumulation-mode HV PMOS, gate on X, well and diffusions on Y, 144 um2: unclamped
* boost at 2x load 0.062 V (ss_cold) to 0.29 V (ff_hot) above the clamp level (sim); 10 x 10 um
* left less than 0.1 V at ss_hot (scratch)
XCB Y X Y Y sg13_hv_pmos w=12u l=12u ng=1 as=4.08p ad=4.08p ps=24.7u pd=24.7u
* --- clamp reference GC = VDD - |Vt,LV PMOS| - a small overdrive (design review table, V5):
* the HV and LV PMOS thresholds differ by 0.19 to 0.24 V over the five corners (constant-current
* thresholds, scratch DC run), so the trip sits a fixed step above VDD plus MC's overdrive.
* XGB1 0.15/8 um: 1.6 to 2.3 uA over tt, ss_cold and ff_hot (scratch DC run); 0.3/4 um drew
* 6.5 to 10 uA and, with a 0.3/0.13 um diode, put the clamp 0.1 V higher at ff_hot, the boost
* after the LBL there (scratch).  XCG, about 0.1 pF, holds GC against RWL's edges through MC
XGD GC GC VDD VDD sg13_lv_pmos w=0.15u l=0.65u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XGB1 GC VDD VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCG VSS GC VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- clamp: MC, source and own well on RWL, charges D past the trip; sensing RWL, not X,
* keeps M7's drop at 2x load out of the trip.  12 um: the loop's delay, not the trip, sets
* most of the spread over load
XMC D GC RWL RWL sg13_hv_pmos w=12u l=0.4u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u
* MS clears P once D passes its threshold; 6 um against P's 18 fF of drawn wiring (at 1 um the
* drawn loop stopped Y 0.3 ns late and the boost peaked 0.68 V over VDD at tt)
XMS P D VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* MDR resets D in the low phase; MDK 0.3/2 um, weak, drains MC's subthreshold current before
* the trip, so a slow 2x edge does not integrate it into an early trip; off once P has fallen
XMDR D E VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDK D P VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rf_wldrv
