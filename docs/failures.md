# Design failures

Each failure met while designing AROW: what failed, its cause, and the fix. Figures name the
bench and corner that showed them. Newest last.

## Word-line driver (rf_wldrv)

1. **Static HV inverter as the first stage of the delay buffer Bx.** At ss_cold the HV
   devices' Vtn + |Vtp| is above VDD, so the early tap E fell about 1 ns late and re-armed only
   once RWL was below about 0.3 V; the second of two back-to-back boosts was lost (boost bench,
   ss_cold: second boost -0.10 V, Y still at 0.5 V at the next edge). Fix: an HV NMOS detects
   RWL, and an LV PMOS gated by RS re-arms E.
2. **Ratioed go node.** The clamp's 1 um HV NMOS could not overcome a 0.5 um LV pull-up until D
   was above about 1.5 V, so the clamp never acted. Fix: the go flag P is a latch with a weak
   keeper gated by GY, and Y starts through NAND(EB, P).
3. **M7's gate kicked RWL at RS fall while Y floated.** At ff_hot with 0.5x load, RWL reached
   2.33 V after RS fell (above the boost peak) and Y 1.39 V (above VDD). Fix: separate RS
   inverters, M7's gate rising slowly and the pull-down's quickly.
4. **EB overshoot found by hvcheck.** GY's fast rise coupled through the NAND's NMOS and lifted
   EB to 1.29 V at tt, a boosted net on LV devices. Fix: the EB inverter's PMOS widened from 1
   to 3 um.
5. **Boost capacitor and clamp sense too small.** With CB 12 x 12 um and a 1 um clamp sense
   device, the clamp level sat above the unclamped boost, so the load set the peak (spread 120
   to 160 mV). Fix: CB 16 x 16 um, sense device 12 um, Y paced by a 4 um pull-up; spread 41 to
   85 mV (boost bench, all corners). The unclamped margin at 2x load is still below the
   +0.1 V of review R1 at tt and the ss corners: open, see signoff/pending.

## Bit cell and read path

6. **Write ratio too thin.** With 0.15/0.13 um pull-ups the pass-to-pull-up current ratio at
   sf_hot was 2.50, at the limit: narrow PMOS carry more current per um. Fix: pull-up L 0.20 um,
   ratio 4.8 (scratch deck, sf_hot).
7. **Leakage ratio eaten by gate tunnelling on the LBL.** The first cut's leak ratio at ff_hot
   was 20.0 (core 518 pA, twin 10.4 nA): about 290 pA tunnelled into LV gates on the LBL (the
   NAND's 0.6 um input NMOS, the keeper inverter's NMOS, the drain side of an LV 0.15/2.0
   keeper), more than the eight HV cells leak. Fix: minimum-width NMOS gates on the LBL and a
   thick-oxide sg13_hv keeper 0.30/0.80 um; overhead 27 pA, ratio 39 (leak bench, ff_hot).
8. **NAND trip read low from a ramp.** Taking the trip as the input voltage where N crosses
   VDD/2 on a 20 ns ramp gave 0.43 VDD at ss_cold against 0.50 VDD from a DC sweep (devices near
   threshold lag the ramp). Fix: the trip is taken from a self-biased copy of the merge.
9. **Output latch too slow.** With a 0.3/0.3 um sense inverter, a 0.3 um transmission gate and a
   1.2/0.6 um output stage, GBL to Q took 0.38 ns at ss_hot (budget 0.30). Fix: 0.8/0.4,
   0.6/0.6 and 1.6/1.0 um; 0.26 ns.

## Macro benches

10. **Whole-macro runs far too slow.** The first readpath run at tt did not finish 48 ns in
    25 minutes: the operating point of the 5,000-device macro took minutes of gmin stepping,
    and a 5 ps print step capped every time step at 5 ps, at a relative tolerance of 1e-4. Fix:
    no operating point (`uic` from the cells' `.ic` states, one low phase to settle), a 50 ps
    ceiling with the time-step control refining every edge, reltol 1e-3 in the macro decks, and
    only the needed nodes saved: 10 ns of the macro in 94 s at tt.
