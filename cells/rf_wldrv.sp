* rf_wldrv: AROW bootstrapped, self-limiting read word-line driver (one a row and port).
* RS rises: M7 passes X, held at VDD by M5 and CB, to RWL.  RSD (RS through a slow stage) then
* turns M5 off (EB) and lifts Y through CB, so X and RWL rise above VDD together.  The clamp MC
* senses RWL against GC, the port's reference (rf_wlref, about one LV PMOS threshold below VDD),
* and clears the go flag P, which stops Y's pull-up: the peak is set by the clamp, not the load.
* RS falls: MN pulls RWL down, Y falls, M7 turns off and M5 restores X within the low phase.
* Boosted nodes (above VDD + 50 mV): X, RWL, D; every device with a terminal on one is sg13_hv
* (hvcheck).  CB is an sg13_hv PMOS in inversion, gate on Y, source, drain and well on X, so the
* well that X already has (M7, M5) carries it and Y has no well of its own.
* No static current: every stage is a CMOS gate or a device off at rest; the reference draws
* only while its port reads (rf_wlref).
* Charge budget (doc/design_review.rst, the word-line driver at its load): RWL 1x about 60 fF,
* X about 40 fF besides CB, Y about 10 fF besides CB; one boost 0.48 pJ at tt (boost bench
* e_1x_pj, with the reference's share).
* "sim": signoff sim signoff/arow.toml boost --corner C; "hvcheck": the hvcheck bench at tt.
* Drawn as the tile of layout/rf_core.py (8.0 um tall, beside two rows): the fingers, and the
* junctions as/ad/ps/pd of the devices with more than one, are those drawn; each finger fits
* its slot (X and RWL wells: HV P+ at most 4.96 um; PMOS strips 0.87 to 1.125 um; the band
* above the X well 0.55 um HV, 0.715 um LV; the N columns one finger).
.subckt rf_wldrv RS RWL GC VDD VSS
* --- RSD1 = not RS: MN's gate and the first stage of the delay.  XD1P 0.8 um: RWL below 0.3 V
* 0.38 (ff_hot) to 0.98 ns (ss_hot) after RS falls (sim); wider, its fast rise kicks RSD above
* VDD + 50 mV through XD2 (hvcheck)
XD1P RSD1 RS VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XD1N RSD1 RS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- RSD = RS delayed: XD2P 0.3/0.2 um, slow, starts the injection with RWL near 0.8 VDD at tt
* (V1, V4); XD2N 0.2 um: the narrowest that keeps RSD's Miller kick from RSD1's rise under
* VDD + 50 mV (hvcheck), and still re-arms within 0.1 ns
XD2P RSD RSD1 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2N RSD RSD1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* --- RSO = not RSD1, one stage after RSD1, so that M7 turns off after Y has started to fall;
* RSB = not RSO, M7's gate (about 30 fF with the gate's overlap on X): two inverters, no
* stacked gate whose inner node RS's edge could kick above VDD (hvcheck)
XOP RSO RSD1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON RSO RSD1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XBP RSB RSO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XBN RSB RSO VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* --- word-line pass M7: HV PMOS, well on X.  14 um: RWL at 0.9 VDD 0.56 ns after RS at tt, 0.89
* at ss_cold (sim; budget 0.8); its drain is a fifth of RWL's load
XM7 RWL RSB X X sg13_hv_pmos w=14u l=0.4u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
* MN: 5 um brings the boosted RWL below 0.3 V in time for the replica's precharge release
XMN RWL RSD1 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
* --- M5 restore, gate EB (high from the injection until RS falls): feeds RWL from VDD until
* the injection starts (V4), then off, since its gate at VDD holds it off while X is less than
* one HV threshold above VDD; back on as RS falls.  14 um: X within 9 mV of VDD after the
* 2.5 ns low phase at tt, 23 to 26 mV at ss (sim, x_deficit_mv; budget 20)
XM5 X EB VDD X sg13_hv_pmos w=14u l=0.4u ng=3 as=3.36p ad=3.36p ps=20.11u pd=20.11u
* --- EF = not RSD: Y's pull-down and the clamp's reset in the low phase.  XFP 1.5 um also
* loads RSD against its kicks (hvcheck)
XFP EF RSD VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
XFN EF RSD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- EB = not EF: M5's gate (about 25 fF), the go flag's set and GY
XEBP EB EF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XEBN EB EF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- go flag P: set while EB is low (low phase), held by XPK while GY is low, cleared by MS;
* Y then stays put while X and RWL share their charge.  XPK 0.15/1 um: weak, so MS wins fast
XPP P EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPK P GY VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- GY = NAND(EB, P): EB at the rail so that its edge does not reach GY (hvcheck)
XGP1 GY EB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP2 GY P VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
XGN1 GN EB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=3 as=0.48p ad=0.48p ps=4.107u pd=4.107u
XGN2 GY P GN VSS sg13_lv_nmos w=1u l=0.13u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
* --- Y driver.  MPY 1.2 um paces Y: the clamp's loop (about 0.15 ns at tt) stops Y within
* the spread (64 to 78 mV over 0.5x to 2x load, sim), while the boost leads the 0-read's
* bit-line by 0.07 ns or more (lead2_ns at ff_hot, sim); 1.8 um gave 103 to 132 mV of spread.
* MNY 1.5 um pulls Y low as RS falls
XMPY Y GY VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u
XMNY Y EF VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* --- CB: HV PMOS in inversion, gate on Y, source, drain and well on X: 120 um2 from the charge
* budget (review table, the word-line driver at its load), drawn as 10 fingers of 4.96 x 2.42
* um (the X well's height), so that the channel's charge reaches a diffusion within about
* L^2 / (12 mu Vov) = 0.1 ns (2 ns for one 10 um channel).  The unclamped boost at 2x load
* clears the clamp level by 0.11 V at ss_cold and 0.16 to 0.25 V at the other corners (sim,
* unclamped_margin_v; R1 asks 0.1); 100 um2 left 0.02 V at ss_cold and a spread of 92 to 108
* mV there in mismatch samples
XCB X Y X X sg13_hv_pmos w=49.6u l=2.42u ng=10 as=10.91p ad=10.91p ps=63.92u pd=63.92u
* --- clamp: MC, source and own well on RWL, charges D once RWL passes GC + |Vt,HV PMOS|;
* sensing RWL, not X, keeps M7's drop at 2x load out of the trip.  12 um: D reaches MS's
* threshold fast enough that the 0.5x boost overshoots the trip by about 0.1 V only
XMC D GC RWL RWL sg13_hv_pmos w=12u l=0.4u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
* MS clears P once D passes its threshold
XMS P D VSS VSS sg13_hv_nmos w=3u l=0.45u ng=6 as=0.72p ad=0.57p ps=6.88u pd=5.28u
* MDR resets D as RS falls (1 um: D falls before P is set again, or MS fights XPP); MDK 0.3/0.45 um drains MC's current below the trip, so that a
* slow 2x edge does not integrate it into an early trip (0.3/0.8 um left two of five
* mismatch samples over 100 mV of spread at ss_cold); off once P has fallen
XMDR D EF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
XMDK D P VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rf_wldrv
