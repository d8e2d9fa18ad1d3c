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
   85 mV (boost bench, all corners, signoff sim runs of that version). The unclamped margin at 2x load is still below the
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
    only the needed nodes saved: 10 ns of the macro in 94 s at tt (plain ngspice on the
    readpath deck, cut to 10 ns, in a scratch folder).
11. **The ss corners stalled in the low phase.** At ss_hot the replica's word line took 2.4 ns
    after CLK fell to drop below 0.3 V (M7's gate rose slowly, so M7 passed the restored X back
    to RWL against the 4 um pull-down, and E re-armed Y's fall and M5 only once RWL was low), so
    PCHLB, and with it the input latches, never reopened before the next CLK rise: every read
    returned the previous cycle's word (readpath, ss_hot and ss_cold). Fix: E re-arms at RS fall
    (an RS-gated foot under the HV detector and an NMOS follower from RSBN), the pull-down MN is
    8 um, RSB's rise waits for a delayed copy of RS (below), the ready sensor's first stage is
    three times wider, and the input latches reopen a delay after CKE falls rather than on
    PCHLB (rf_ctrl). readpath then read 3.16 ns at ss_hot and 3.27 ns at ss_cold (sim of that version; 2.95
    and 3.06 ns in the CI run of commit d6f85be).
12. **M7's gate kick at RS fall set the peak.** Turning M7 off fast with RS (a 2 um pull-up on
    its gate) kicked RWL up through M7's gate-drain capacitance after the boost: the 0.5x peak
    rose 86 mV and the spread reached 138 to 178 mV (boost bench, ss_cold). Fix: RSB falls with
    RS but rises only after RS delayed by two inverters, once MN and Y's fall have taken RWL
    below its peak: spread 41 to 77 mV at all corners (boost bench, CI).
13. **LV nodes of the driver overshot VDD (found by hvcheck).** E (70 mV over VDD, RS's edge
    through a 2 um XE1P), RSD (63 mV through a NOR's middle node, then 80 mV of Miller kick
    through its second inverter) and RSD1 (52 mV) rose above VDD + 50 mV, so hvcheck counted the
    LV devices on them. Fix: XE1P back to 0.5 um with an NMOS follower for speed, a plain
    inverter for RSB's delayed rise, MOS capacitors on RSD and RSD1. hvcheck's driver run now
    takes RS from an sg13g2_buf_4, as the macro does, not from an ideal source.
14. **The bounce bench's aggressor would not scale.** An `m=` multiplier on a subcircuit
    instance stopped ngspice under signoff ("0 formal but 1 actual params"). Fix: binary-weighted
    banks of 1 to 64 inverters, each switched by a parameter that the calibration sets with
    alterparam. Its first runs also timed out (5 ps steps, an operating point each run): uic and
    a 20 ps ceiling brought a sample to about 3 minutes (sim, tt), still over the 45 s of R10.

## Decoder and control (rf_dec4, rf_ctrl)

15. **Net names that clashed by case.** Inner nets a0, en and y0 of rf_dec4 were the same nodes
    as the pins A0, EN and Y0 (SPICE ignores case): each latch's Q was shorted to its D and each
    gate's output to Y. It showed when a `.save` of the inner node failed. Fix: inner names
    differ from the pins in more than case (la0, len, s/g).
16. **CKE to Y too slow through a CKE-gated predecoder.** Four gates from CKE took 0.39 ns
    (8 fF) and 0.45 ns (45 fF) at ss_hot against 0.20 ns (scratch deck). Fix: a static full
    decode, then CKE into a final nand2_1 and an inv_4: 0.20 and 0.26 ns, at about the same
    energy.
17. **LG fell after CKE rose.** LG as buf_8(nor3) was three gates from CLK: 0.22 ns at ss_hot
    against CKE at 0.13 ns, so a change 100 ps after CLK rose would have reached Y. Fix: LG one
    gate from CLK, six nor2_2 in parallel; the latches' hold is then at most 60 ps at ss_hot
    (scratch sweep).
18. **LE buffering ate the replica margin.** nand3_1 then inv_4 took 0.32 ns from DONE at
    ss_hot. Fix: CLK & REx formed early, DONE into a nand2_2: 0.19 ns.

## Redesigned word-line driver (rf_wldrv, second design)

Figures from the boost bench (`signoff sim signoff/arow.toml boost --corner C` or a scratch
copy of it) unless named otherwise.

19. **The first design's boost came after the bit-line had swung.** Injection started only once
    an HV detector on RWL fired and Y was then paced over 0.4 to 0.6 ns: RWL reached VDD + 0.9 dV
    0.14 to 0.31 ns after the 0-read's LBL crossed the NAND trip (readpath against boost, every
    corner). An HV detector with a lower threshold was tried and still fired late (lead -0.12 to
    -0.15 ns at ff_hot). Fix: the injection starts from an LV delay of RS (two inverters), with
    M5 feeding RWL from VDD until then; lead +0.03 to +0.24 ns at every corner and load.
20. **M5 stayed on during the injection.** A 1 um gate-drive PMOS could not lift M5's gate to X
    before Y rose, so the boost leaked back to VDD (tt: 2x boost 0.37 V, 0.6 pJ). Fix: 4 um, and
    Y starts one gate after E.
21. **Clamp loop slower than Y.** With a 2 um pull-up Y finished rising before P fell (spread
    185 mV at tt). Fix: Y paced at 1.5 um, a threshold-tracking reference, a weak drain on D
    (MDK, gated by P) so that slow edges do not trip it early.
22. **Sensing X made the 2x trip early.** M7's drop between X and RWL left the 2x boost 0.13 V
    below the 0.5x at tt. Fix: the clamp device MC senses RWL.
23. **Clamp reference biased only during the read.** GC settled slowly and moved with RWL's
    edges; gating its bias by RS cost about 0.35 pJ a boost. Fix: a static weak bias and a
    0.1 pF MOS capacitor on GC.
24. **The static reference drew 9 uA in every driver.** A 0.3/4 um sink under a 0.3/0.13 um
    diode drew 6.5 to 10 uA a driver (boost bench i_idle_ua, tt: 9.1 uA), 2 pJ a cycle over the
    macro's 33 drivers (energy bench, tt: word-line drivers 2.82 pJ). Fix, partial: a 0.15/8 um
    sink under a 0.15/0.65 um diode, 1.6 to 2.3 uA; still 0.6 pJ a cycle (open, in the pending
    list; a reference shared by all drivers is the fix in view).
25. **Slow restore.** M5's gate was pulled low through 1 um (1.5 ns at ss_hot) and M5 fed a word
    line still joined to X through M7 (RWL stalled at 0.6 to 0.7 V); X ended 67 to 80 mV short
    at ss_hot. Fix: a 6 um pull-down gated by RSB, M5 24 um, the NOR's PMOS 4 and 3 um.
26. **RSB as a plain inverter of RS.** M7's gate kick at RS fall set the peak (spread 145 to 157
    mV at the ss corners). Fix: M7's gate stays a NOR of RS and RSD.
27. **LV nodes overshot VDD (hvcheck: 17 LV devices in the driver, 561 in the macro).** RSM
    1.39 V, EB 1.30, GY 1.30, P 1.26, RSB 1.27, RSD1 1.26 V at tt. Fix: NOR and NAND stacks
    reordered, MOS capacitors on RSD1, RSD, RSM, GY and P, a 0.5 um EB-gated pull-up on GY and a
    3 um EB pull-up.
28. **CB 10 x 10 um** left an unclamped margin of -0.01 to 0.09 V at ss_hot. Fix: 12 x 12 um.

## Word-line driver rebuilt to its load (rf_wldrv, third design; rf_wlref)

Runs are `signoff sim signoff/arow.toml boost --corner C` and hvcheck at tt, or scratch copies
of the boost bench, named as such.

60. **CB as an HV NMOS in inversion lost its channel as Y rose.** Gate on X, source and drain
    on Y, body on VSS: as Y rises to VDD the channel sits VDD above the body, its threshold
    rises by the body effect, and the channel is gone after a fraction of Y's swing. A 96 um2
    NMOS gave an unclamped 2x boost of 0.03 V at ss_cold and a 0.5x one of 0.30 V, against
    0.74 V for the 144 um2 accumulation PMOS, and cost more energy (its gate-to-body charge
    loads X) (scratch copies of the boost bench). Fix: an HV PMOS in inversion, gate on Y,
    source, drain and well on X: the body moves with the channel, and the well is X's own
    (M7, M5), so Y has no well to charge.
61. **GC's hold capacitor was depleted.** An LV NMOS capacitor on GC sits at 0.2 to 0.4 V at
    ss_cold, under its threshold, so it held almost nothing: the three drivers' MC coupled
    GC up by 0.15 to 0.2 V during a read, and the clamp tripped late (boost bench, ss_cold,
    scratch). Fix: an LV PMOS to VDD (inverted at every corner, since GC is at least one
    threshold below VDD), 8 x 8 um, about 0.6 pF; the boost bench gives each driver its own
    reference, as in the macro, where one driver of a port's 16 fires at a time.
62. **M5 off at RSD left X to sag before Y rose.** With M5's gate on RSD it turned off as RSD
    passed VDD - |Vt,HV|, about 0.3 ns before GY fell; RWL drew on X alone, which fell 0.2 V
    at ss_cold, and the 2x boost fell short (boost bench, ss_cold, scratch). Fix: M5's gate on
    EB, the signal that also starts Y's rise.
63. **Without the MOS hold capacitors, RS's edge kicked inner nodes above VDD + 50 mV.** The
    first rebuild dropped the old driver's five MOS capacitors (they swung every read): RSD1
    reached 1.29 V, RSD 1.41 V, RSM (the NOR's inner node) 1.27 to 1.40 V and RSB 1.29 V at tt,
    so hvcheck counted 9 LV devices a driver. Fix: MN's gate on RSD1 (its load damps RS's
    Miller kick), RSB and EF from inverters instead of a NOR and a NAND (no floating stack
    node), XD1P 0.8 um and XD2N 0.2 um so that RSD1's rise kicks RSD less; hvcheck 0.
64. **RSB from RS in one stage made the macro's boost later.** Taking M7's gate from one slow-
    rising inverter of RS put RS's fast edge on RSB (1.31 V, hvcheck) and did not move the
    boost ahead of the bit-line (readpath on the schematic macro, ss_hot: -0.049 ns). Kept: two
    inverters from RSD1.
65. **A faster Y broke the clamp's spread.** MPY 1.8 um with a faster loop (MS 4 um) brought the
    macro's boost 0.01 ns ahead of the bit-line at ss_hot, but the 0.5x boost overshot the
    clamp: spread 103 to 132 mV (boost bench, tt, ss_cold, ff_hot, scratch). Kept: MPY 1.2 um.
66. **The 1 us idle at a 50 ps step ceiling took 2.7 minutes a run.** Fix: a 1 ns ceiling; the
    time-step control still refines every edge (every figure within 1 mV and 1 ps of the 50 ps
    run, ss_cold), 34 s a run.

## Replica

29. **Two full-size replicas cost 1.93 pJ a cycle** (energy bench, CI run of commit d6f85be).
    Fix: one replica for both ports, its word line a half-scale row: rf_wldrv_rep, generated
    from rf_wldrv with every device at half width, into half a row of gates with the ready
    sensor's counted (0.47 pJ with the second driver, energy bench at tt). An `m=0.5` on the
    driver's instance would have been simpler, but ngspice stops on it ("0 formal but 1 actual
    params") when the netlist defines a subcircuit twice, as the sign-off's netlist of rf_core
    and its leaves does.

## Drawn segment (layout/rf_core.py)

30. **First bit cell DRC.** 0.3 um taps broke the Activ minimum area, lone Via1 pads the Metal1
    minimum area, and there were poly and Metal1 notches. Fix: 0.36 um taps, 0.21 x 0.45 um via
    pads, poly joiners as wide as the wider gate, Metal1 bars the full pad height.
31. **rf_lblpre DRC.** The well tap sat inside the HV keeper's ThickGateOx, which needs 0.62 um
    of well enclosure; the ThickGateOx was 0.17 um from the precharge PMOS; a 0.12 um gap
    between two p+ implants. Fix: tap moved out, keeper moved 0.1 um, the gap bridged.
32. **LBLA coupled to LBLB.** On neighbouring Metal2 tracks 5.1 fF of LBLA's 11.1 fF was to
    LBLB, so a port B read could pull a precharged port A line. Fix: LBLB on Metal4: 1.0 of 7.9 fF.
33. **RWL coupled to driver nets.** Neighbouring Metal4 risers put 6.1 fF (E) and 7.0 fF (G5) of
    RWLA0's 20.7 fF on inner driver nets. Fix: RWL on a Metal4 column of its own with an empty one
    beside it: 13.3 fF in all.
34. **Magic's extraction hung** (over 6 minutes, twice) on a driver row that held only a well
    tap. Not analysed; it has not recurred since taps always share a row.
35. **Shorts between riser columns** placed by hand where net spans overlapped; a net going both
    up and down in one channel shorted FM to VSS. Fix: columns assigned first-fit by channel
    range; such a net takes two tracks joined by a riser.
36. **The drawing differed between runs** (set ordering). Fix: sorted with a net-name tie-break;
    two builds compare equal.

## Benches

37. **Bounce calibration events 0.5 ns apart** chose 54 to 57 cells, and the read-cycle bounce
    fell to 139 to 146 mV, under the 150 mV row: the rails ring (decay about 0.6 ns) into the next
    event, and switching every bank's N half left less decoupling than the read cycles have.
    Fix: events about 2 ns or more apart, each with the banks in the states the read cycles give.
38. **`{1-cal}` in a B-source** was evaluated wrongly by ngspice and held the bench clock near
    1 V. Fix: `(1 - {cal})`.
39. **The checker stopped at ff_hot on the extracted segment.** At reltol 2e-3 (chosen to cut
    its time) ngspice gave up 1 ns after a CLK fall ("timestep too small", node CLK) in the CI
    run of the drawn design; the other four corners passed. Fix: the checker runs at the
    reltol 1e-3 of the other macro benches.
40. **The drawn word line came late.** With rf_core extracted, RWLA0 carries 13.3 fF of its own
    (the riser from the driver beside the column, 2.8 fF of it to the clamp reference GC) on top
    of the row's 24 fF: RS to RWL at ss_cold grew from 0.81 to 1.00 ns, the clamp sits higher
    (RWL 1.82 V at tt) and the boost lead fell from +0.09..+0.30 to -0.12..-0.18 ns (readpath,
    sim). Cause and fix: item 41.
41. **The driver's logic was sized without its wiring.** A scratch run of the extracted
    segment alone showed the cause of item 40: the injection chain (RSD1, RSD, EF, EB, GY, each
    with 10 to 20 fF of drawn wiring on 0.4 to 1 um devices) started Y 0.3 ns later than on the
    schematic, and the clamp loop (D 10.4 fF, P 17.6 fF, cleared by a 1 um MS) stopped Y 0.3 ns
    late, so the boost peaked 0.68 V over VDD at tt, after the bit-line. Fix: the chain's
    devices doubled, MS 6 um, GY's pull-up 3 um, MPY 2 um, and MC in a row of its own beside the
    HV NMOS (D 6.4 fF): the lead on the extracted segment is +0.09 to +0.27 ns at the five
    corners (readpath, sim). Costs: one boost 0.78 pJ at tt (was 0.66), the unclamped margin
    at 2x load 0.062 V at ss_cold (was 0.0996; the injection now starts earlier, so CB owes
    more of the charge), X's deficit after the low phase 38 to 39 mV at ss (was 27 to 28),
    and the drawn segment 1716 um2 (was 1339).

## Read-path model

42. **The characterisation took 5 minutes a corner.** All nine probe copies of rf_core sat in
    one deck, so every point of each DC sweep solved all of them: 308 s at tt for the DC and AC
    characterisation. Fix: one deck per fixture, each with only the copy it sweeps, and 33 x 33
    grids: 20 s.
43. **The model read in half the simulated time** (0.60 ns against 1.11 ns at tt): the NAND's
    and GBL's current tables were transposed when they were read (ngspice's second DC source is
    the outer loop), so N rose before LBL fell. Fix: the tables kept as swept, [outer, inner];
    1.1 % at tt after it.
44. **A row on the whole read's delay could not catch a weakened read-select.** Port A's
    read-select at L = 0.90 um moved RS to GBL at ss_hot from 1.92 to 2.36 ns (the model and
    the simulated read within 0.2 %), still inside the 2.65 ns that the 4.0 ns access limit
    leaves after the other stages' budgets; at 0.15/0.90 um it reached 2.59 ns. The slow LBL
    edge stretches the static NAND's stage instead, from 0.33 to 0.40 ns against its 0.35 ns
    budget, so the project's row is on that stage (model_nand_stage) and the planted fault
    long_read_select fails it at ss_hot and ss_cold.
59. **The documents quoted the Gaussian tail as the false-read rate.** The model's conditional
    estimate at sf_hot is the tail of a Gaussian trip 25.7 sigma out, where no model of
    mismatch holds, and AROW (Results), the AROW datasheet and the model's own table gave it as
    the rate. Fix: the bench prints the trip's margin in sigma (false_read_sigma) and its
    samples' count bound (mc_count_bound_95); `make model-mc` reports the false reads counted
    in 10^8 samples a corner and their one-sided Clopper-Pearson bound at 95 % (below 3.0e-8
    with none counted); the AROW read-path model quotes those two with the Gaussian assumption
    named, and the tail stays only as the stretch row's figure.


## Self-test engine

45. **Every bench case missed on a protocol error that was not there.** Icarus 13's
    `$isunknown` on a concatenation returned 1 for known bits, so the macro model counted an
    unknown enable at every CLK rise (26 a case). Fix: unknown bits found by XOR reduction,
    `(^v) === 1'bx`, and bit by bit in the reset count.
46. **Synthesis stopped on a function.** The flow's Yosys front end rejected `return` in the
    engine's `is_down` ("syntax error, unexpected TOK_ID") that Icarus had taken. Fix: the
    result assigned to the function's name.
47. **Detailed routing took two thirds of the flow.** At 40 % core utilisation and a placement
    density of 0.6, one routing violation took 19 iterations of the detailed router (2.1 of
    3.1 minutes). Fix: 30 % and 0.5; the flow took 1.5 minutes.
48. **The routed engine fails the density rules of the platform's DRC deck.** All 15 KLayout
    violations are global density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and 2),
    each flagged once over the whole layout; routing DRC and antennas are clean. The stock flow
    places no Activ or GatPoly fill, and its metal fill (USE_FILL) placed no Metal1 fill and
    left 13 violations in a trial run, at twice the flow's time. Fix: item 54.
49. **The co-simulated engine took some CLK rises twice.** In the first run of `make cosim` the
    engine skipped M1's first write and reported a false fail (M2, word 0, both ports); a trace
    of its registers showed two rises at one time stamp (at 35, 48 and 55 ns in two short runs):
    when ngspice rejects a time step that held a CLK edge, d_cosim passes the edge again to
    Icarus, which cannot go back. Fix: the co-simulation wrapper takes a rise only 3 ns after
    the last one it took, and a fall 1 ns after; the engine itself is unchanged.
50. **d_cosim could not find the compiled engine** in a run folder named with capitals:
    ngspice lowers the case of the model line, sim_args included. Fix: the compiled engine
    named by its lower-case file name, relative to the run folder.

51. **The equivalent columns stopped at the first step with KLU.** With rf_colk's
    current-controlled sources on the read word lines, ngspice with KLU gave "timestep too
    small" at 2 fs (node CKE's buffer in rf_ctrl) on the readpath deck at tt; the same deck ran
    with the default solver, and with KLU when only the supply and the write word lines, or
    only the control nets, were multiplied (plain ngspice on copies of the deck, 20 ps runs).
    Fix: the decks of arow_eq use the default solver.
52. **Preset words in place of the readpath's write cycles moved its figures.** Words 0 and 1
    preset by .ic, the two write cycles left out, moved boost_lead by +27 ps, pchlb_lead by
    +9 ps and t_gbl by +10 ps at tt (readpath, sim), while the equivalent columns alone moved
    no figure by more than 0.1 ps: the measured reads came 13 ns sooner after the start, and
    the cause was not isolated. Fix: the write cycles stay.
53. **A coarser step in the bounce bench misread the rail edge.** A 40 ps step ceiling took
    edge_ps from 44 to 28 ps and the calibration's 48-cell bounce by 1.4 mV at tt for 7 % less
    time (plain ngspice on a copy of the deck, sample 1). Fix: the ceiling stays at 20 ps.
54. **The kit's filler script wrote no fill on the routed engine.** Its macros fill only inside
    the seal ring (the holes of EdgeSeal), and a block has none (the script also builds the
    macros' paths from $PDK, which must name ihp-sg13g2). Run with a scratch seal ring around the
    layout, they filled, but their chip-level patterns left Activ at 28 %, Metal1 to Metal3 at 18
    to 22 % and Metal4 and 5 at 28 and 29 %, under the 35 % minimum; the core has no room for
    Activ or GatPoly fill at all, as the standard cells' fillers carry dummy Activ and GatPoly.
    Fix: flow/fill.py on the final GDS, before the DRC: Activ squares crossed by GatPoly bars
    between the core and the layout's edge, metal squares on the sparsest grid that brings each
    level to 40 %, TopMetal squares, all on datatype 22 at the kit's filler spaces; the 15
    density violations went to 0, the fill taking about 5 s. The first flow run with it still
    counted 15: ORFS's drc target streams the GDS again from the DEF (its merge step depends on a
    phony target), so the flow now calls it with `-o 6_final.gds` and checks the file's sum.
58. **The engine compared a read one period late.** It kept two stages for a read in flight
    and compared the second, two rises after the macro latched the read. Where a write follows
    the read, the port is idle and Q still held the word; in M5, a read on every cycle, each
    compare saw the next read's word: M5's first read (word 15) was never compared and a fault
    found in M5 was reported at the word before it in the sweep. The bench's model answered
    correctly, but no case needed M5 alone. Fix: one stage, compared at the next rise, while
    the macro's Q still holds that read (t_access at most 4.0 ns, the next change no sooner
    than the fastest t_access after the next rise); the model tags Q with the read it answers
    and the bench counts every compare that sees another read's word, and four coupling cases
    that only M5 detects name the victim (`signoff sim signoff/arow.toml selftest`: 0 of 23
    missed; the two-stage engine on the same bench missed 6: the two clean cases, with 15
    misplaced compares each, and the four M5 cases).

## Datasheet

55. **`make timing` could pass with its bisection failed.** Its first recipe piped the script
    through `tee`, so the recipe's status was tee's: an ngspice failure or an end point that
    did not pass would have left a stale table and a passing make. Fix: no pipe; the script
    writes build/timing/timing.md itself and exits non-zero on any failure.

## Sign-off

56. **The planted faults stopped applying.** The CI run of commit 84b2737 ended SIGNOFF FAIL on
    its faults check alone: the patches of no_clamp, lv_on_boost and long_read_select carried
    context lines that the driver's re-size (MS 1 to 6 um) and the comment pass had changed, so
    patch refused them. Fix: each patch written again against the current lines, applied to a
    copy and run by hand (boost: clamp_limited 187 mV at tt; hvcheck: 32 devices; model:
    model_nand_stage 0.46 ns at ss_hot); the CI run of commit b96ed7f caught all four.
57. **The replica's DONE stalls under the bounce at ss_cold.** With 8 fF of margin on the
    replica's LBL, DONE followed the column's GBL by 0.31 to 0.47 ns at ss_cold (all ten
    samples, CI run of commit b96ed7f). Scratch copies of the bounce deck (tt and ss_cold,
    sample 1) showed why: the aggressor's event about 1.65 ns after CLK takes the rails to
    0.7 V apart, and a replica GBL that falls after about 1.6 ns, or a DONE inverter still
    rising then, is held until 1.8 to 1.9 ns. Moving the margin from the LBL to the GBL (2 to
    6 fF and 3 to 18 fF) or a stronger DONE inverter gave either under 0.05 ns or 0.22 to 0.30
    ns at ss_cold, and then 0.06 to 0.10 ns at tt. Not fixed: the design keeps 8 fF on the
    LBL (the late side costs access time only); row replica_margin_max is open.

## Read energy outside the word-line driver

67. **The write port's latches were clocked in every read cycle.** LG opened all 31 input
    latches in every cycle: the 16 write-data latches and the write decoder's four address
    latches switched their clock buffers, and CKE swung the write decoder's 16 clock gates,
    with nothing to write: about 0.4 pJ of the read cycle's 6.08 at tt (energy bench, a
    scratch copy with a supply a block; AROW design review table, Charge budget of a read
    cycle). Fix: LGW, LG gated by the WE pin, opens the write address and data latches only
    before a write, and CKEW, CKE and the latched write enable, clocks the write decoder only
    in one; control and decoders went from 1.63 to 1.17 pJ a read cycle with the lighter
    buffers below (signoff sim signoff/arow.toml energy --corner tt -j 1).
68. **The first gated write-latch clock still swung in every cycle.** LGW first came from three
    nor3_2 on CLK, lgx and not WE: their lgx inputs (17 fF) swung with lgx in every read cycle,
    0.02 pJ (the same scratch copy). Fix: three nor2_2 on CLK and lgxw = CKE | CKED | not WE,
    which stays high through a cycle that does not write.
69. **An idle cycle right after the measured one would move the read energy.** In the energy
    deck, the read cycle whose low phase takes the idle cycle's inputs (REA and REB falling)
    draws 5.33 pJ against the 5.19 of the cycle before it at tt, as the input latches,
    predecoders and enables switch (a scratch copy of the deck). Fix: the idle cycle follows a
    fourth read cycle, and the measured cycle stays the third, its figure unmoved by the added
    cycles (5.189 pJ from the three-cycle deck and from this one on one design, signoff sim
    signoff/arow.toml energy --corner tt -j 1).
70. **The gated write-latch clock lengthened the write pins' setup.** With lgxw from an inv_1
    and an or3_1 on the WE pin, WE to LGW took 0.47 ns at ss_hot (0.29 in the or3's stack of
    three PMOS), and the setup of WA, WD and WE went from 0.50 to 0.69 ns (`make timing`; the
    write address latches open only once WE has arrived). Fix: lgxw a nand2_1 of the WE pin and
    not (CKE | CKED), one gate: 0.58 ns at ss_hot, against 0.535 for the read classes.
71. **A stronger GBL keeper slowed the NAND stage.** The output latch's GBL keeper at 0.15/0.5
    um, for half the gate load on NG, fought the pull-down: the model's NAND stage took 0.343 ns
    at ss_hot against 0.333 (row model_nand_stage, at most 0.35; `signoff sim
    signoff/arow.toml model --corner ss_hot -j 1`) for 0.03 pJ less a read cycle. Fix: back to
    0.15/1.0 um: 0.329 ns with the halved sense inverter.

## Word-line driver tile (layout/rf_core.py, layout/route.py)

72. **The tile misses its area budget: 392.3 um2 (49.04 x 8.00 um) against 300**
    (rf_wldrv.area_um2, `make layout && signoff run signoff/rf_core.toml`); its 8.0 um height is
    met. What stops it is CB in the X well under the wells' rules at the 8.0 um pitch: the X
    wells of two stacked tiles stand 1.8 um apart (NW.b1), so the X well is at most 6.2 um tall
    and its HV P+ at most 4.96 um (NW.c1, 0.62 um each side); CB's 120 um2 then takes 24.2 um of
    gate length, 28.6 um in ten fingers with their diffusions, and the X well with M7 and M5
    (4.98 um), CB and its tap (0.79 um) is 35.8 um long: 287 um2 of the tile, the 1.8 um band
    above it holding only the clamp's HV NMOS and two LV NMOS. The RWL well (MC and its tap,
    4.46 um), the VDD well (the LV PMOS, 5.17 um) and the two 1.8 um gaps between the three
    wells (NW.b1) take the other 106 um2. Within 300 um2 (37.5 um) the X well could hold about
    78 um2 of CB; with CB's 120 um2 in two 12 um fingers the tile would be 368 um2, with
    channels that take about 3 ns to give up their charge (L^2 / (12 mu Vov), 80 cm2/Vs, 0.5 V).
    Not fixed: the budget row is open (signoff/pending).
73. **The first routes of the tile.** A router that ripped up every net next to a failed
    terminal looped on pairs (EB and EF, RSD1 and RSO, 200 attempts); paths that turned back on
    themselves to grow a piece to three nodes left 0.2 x 0.5 um of Metal2 and Metal4 (M2.d,
    M4.d); a lone Via1 on a 0.3 um pad broke the Metal1 area (M1.d); the NMOS columns' gate bars
    touched the finger ends below them (Gat.b); VSS crossing the PMOS strips kept 7 to 20 nodes
    in conflict. Fixes: negotiated routing (every net rerouted each pass, shared neighbourhoods
    dearer each pass), no turning back on a layer, 0.32 x 0.29 um of Metal1 under each Via1,
    0.51 um from an active's top to the next gate row, and VDD, VSS and GC wired by hand on
    Metal4 straps, Metal5 links and via stacks; the tile routes in 10 passes, DRC clean alone
    and three high.

## Rebuilt driver in the macro benches

74. **The clamp references started far from their level in the macro decks.** The macro
    benches start with uic from the cells' .ic states; GC took whatever the first step gave
    it (0.72 V at ss_cold against about 0.38 V settled), and a reference that moves its 1 pF by
    1 to 2 uA only while its port reads would take tens of cycles to settle (readpath on a
    scratch copy of the schematic macro, ss_cold). Fix: a bench fixture, benches/wlref_init.sp
    (written by benches/gen_benches.py from rf_wlref's bias path at 50 times its fingers, the
    same GC within 0.1 mV at ss_cold and tt), holds each GC through an ideal switch until 1 ns,
    inside the first low phase; the bounce deck includes it too.
75. **The replica's margin fell under 0.1 ns with the rebuilt driver on the drawn segment.**
    With 8 fF on the replica's LBL, DONE followed the column's GBL by 0.088 ns at ss_cold
    (bounce bench, nominal, sim): the half-scale replica driver now boosts later against its
    row than the drawn rf_core's driver does against its own. 12 and 14 fF gave 0.104 ns in a
    sample at ss_cold; 18 fF gives 0.126 ns there (CI on commit 2ddcae0), and pushes sf_hot and
    ff_hot past the 0.3 ns upper limit, which was open already (pending, replica_margin_max).

## Datasheet conditions

76. **Three figures were stated wider than their benches.** The Stability section took GC to
    start at 0 V at power-up and the boost to be lower until it settled; XCG is a PMOS
    capacitor to VDD, so GC starts near VDD and drifts toward it while its port does not read,
    and the first boosts after power-up or a long idle are higher. clamp_limited was given
    without its load: the boost bench's read stacks sit on bit-lines held at VDD, so one
    bit-line of the row discharges, and a row reading all zeros spreads more. read_energy was
    given without its pattern: the energy bench reads the same two words in every cycle, and a
    cycle whose addresses change costs more. Fix: each figure narrowed to its bench's
    conditions in the datasheet and README. Copies of the two benches then showed two rows
    missed outside those conditions: after 1 ms of idle clamp_limited is 108.1 mV at sf_hot
    (boost bench copy), and with every address bit changing read_energy is 4.09 pJ at tt
    (energy deck copy), both on commit 4b3eeab. Not fixed: pending (clamp_after_idle,
    energy_address_change).

77. **The reach of the idle miss was taken from a 1 ms run.** The documents gave clamp_limited
    after an idle as one corner over its limit, 108.1 mV at sf_hot, from a copy of the boost
    bench that stopped at 1 ms of idle, as if 1 ms were the worst. GC keeps drifting for seconds
    at the cold corners until it reaches its idle level near VDD; after such an idle
    clamp_limited fails at tt, ss_hot, ss_cold and sf_hot, and at ss_cold the clamp no longer
    fires at the design load, so the boost there is set by the word line's load. Cause: the
    idle's length was not taken to the end of GC's drift. Fix: the datasheet, README and pending
    row state the reach after a long idle; the repair (clamp_after_idle) must hold with GC at
    its idle level, the operating point with the reference disabled.
