AROW design review table
========================

Faults found in the plan by the design review (R1 to R10) and its second pass (S1 to S4), and
in the first cut (V1 to V7).

===========  ==============================================================================
term         meaning
===========  ==============================================================================
*high*       breaks a row of the specification or the function
*medium*     eats a budget that a row rests on
*low*        weakens a test or a figure
*met*        the named test ran and passed at the corners named
*open*       tested, not yet met; listed in ``signoff/pending`` under the key named
CI           sign-off run of ``.ci/run`` on a clean clone of the commit named in AROW, Results
sim          ``signoff sim signoff/arow.toml BENCH --corner C`` on the design as committed
===========  ==============================================================================

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 18

   * - #
     - failing case
     - severity
     - fix
     - tested by
     - status
   * - R1
     - the boost capacitor cannot reach the clamp: the peak follows the load
     - high
     - accumulation-mode sg13_hv CB sized in charge for 2x load at ss_cold
     - rows boost_peak, clamp_limited; boost bench unclamped_margin_v
     - met: the unclamped margin at 2x is 0.114 V at ss_cold and 0.18 to 0.27 V at the other corners (boost bench, CI on commit 2ddcae0; CB 120 um2)
   * - R2
     - the restore device returns the injected charge; no active clamp
     - high
     - restore gated from an early tap, off before Y moves; self-limiting clamp
     - fault no_clamp fails clamp_limited
     - met: fault no_clamp fails clamp_limited (CI); the restore is off before Y moves
   * - R3
     - the low phase cannot re-arm driver and precharge at ss_cold
     - high
     - PCHLB released by the replica word line below 0.3 V (rf_rdysense); driver re-arms at RS fall
     - readpath and checker back-to-back reads at 4.0 ns high, 2.5 ns low; boost x_deficit_mv
     - open: X ends the low phase 26 to 28 mV short at ss_hot and ss_cold (boost bench, CI on commit 2ddcae0; budget_x_restore); the precharge starts in time (row pchlb_lead)
   * - R4
     - a disabled read port's latch is overwritten
     - high
     - per-port LEA, LEB from the latched enables
     - checker disabled-port cycles
     - met: checker errors 0 (CI)
   * - R5
     - the write word line outlives the pin hold
     - high
     - input latches transparent only while LG is high
     - checker: inputs changed 100 ps after CLK falls
     - met: checker errors 0 (CI)
   * - R6
     - readpath lighter and fresher than the macro
     - medium
     - readpath simulates the whole macro with back-to-back reads
     - readpath
     - met: readpath reads back to back on the macro with equivalent columns, which carry the whole macro's loads on every shared net (CI)
   * - R7
     - the bounce is not the same disturbance at every corner
     - medium
     - aggressor calibrated inside the run at each corner
     - rows bounce_peak, bounce_edge; bounce_max_mv
     - open: the larger rail bounces 221 to 242 mV (bounce bench, sim; budget_bounce_window); the rows are met (CI)
   * - R8
     - the energy budget does not add up
     - high
     - replica-timed latches, short GBL, small C0 and CB, supply groups measured apart
     - row read_energy and its shares; the charge budget below
     - open: 5.22 pJ at tt (energy bench, sim), 2.44 of it outside the word-line drivers (arow:spec:read_energy)
   * - R9
     - the word-line stage and the segment are under-budgeted
     - medium
     - RS to RWL budget 0.8 ns; wells counted in C0 and C_X; segment budget 600 um2
     - readpath stage times; boost t_rs_rwl_ns; rf_core.area_um2
     - open: RS to RWL 0.93 ns at ss_cold on the extracted segment (readpath, sim; budget_rs_to_rwl); segment 1716 um2 against 600 (``signoff run signoff/rf_core.toml``; rf_core:goals:rf_core.area_um2)
   * - R10
     - the benches do not fit CI on a 2-core machine
     - high
     - a budget of 150 core-minutes; shorter macro decks; faster bounce samples
     - ``.ci/run`` prints its wall time; bench minutes in AROW, Benches
     - open: see budget_ci_minutes and AROW, Benches
   * - S1
     - write data and the read enables had no input latch
     - high
     - rf_wrdrv latches WD; rf_dec4 exports its latched enable ENL to rf_ctrl
     - checker: inputs disturbed at the stated hold
     - met: checker errors 0 (CI)
   * - S2
     - hvcheck never examined the replica's boosted word line
     - medium
     - sg13_hv first stage in rf_rdysense; hvcheck traces the flattened macro
     - row hv_on_boost; fault lv_on_boost
     - met: hv_on_boost 0, the replica's scaled driver traced too; fault lv_on_boost caught (CI)
   * - S3
     - the input latches closed on the late precharge signal
     - high
     - LG one gate from CLK, reopened a delay after CKE falls
     - checker: inputs disturbed 0.10 ns after CLK rises
     - met: checker errors 0 (CI)
   * - S4
     - the bounce bench did not say when the bounce strikes
     - medium
     - aggressor events through the whole read cycle, both directions
     - bounce bench
     - met: six aggressor events a read cycle, both directions (bounce bench)
   * - V1
     - the boost arrives after the bit-line has swung
     - high
     - injection overlaps the RWL rise
     - project row boost_lead (readpath); boost lead05_ns, lead_ns, lead2_ns; twin ratio
     - met: boost lead +0.09 to +0.27 ns at the five corners on the extracted segment (readpath, sim)
   * - V2
     - read energy 6.77 pJ against 4.0
     - high
     - one replica for both ports; smaller boost; lighter control
     - row read_energy and its shares
     - open: arow:spec:read_energy
   * - V3
     - the replica waits too long at the slow corners
     - medium
     - DONE follows the slowest column's GBL by 0.1 to 0.3 ns, set with mismatch
     - project row replica_margin (bounce, mismatch samples)
     - open: arow:spec:replica_margin, arow:spec:replica_margin_max
   * - V4
     - restore off at RS makes CB carry the word line's whole charge
     - medium
     - restore feeds RWL from VDD until the injection starts
     - boost unclamped_margin_v and spread at every corner
     - met: see R1
   * - V5
     - a 0.3 pJ boost is impossible at the first cut's clamp level
     - high
     - clamp near VDD + 0.45 to 0.6 V, CB about once the load, small C_X
     - boost e_1x_pj and unclamped_margin_v
     - open: one boost 0.46 pJ at tt against 0.45 (boost bench, CI on commit 2ddcae0; budget_boost_energy), dV 0.40 to 0.46 V (budget_clamp_level); no static reference
   * - V6
     - the replica always reads back-to-back, its X not restored
     - medium
     - X restored within 20 mV in the 2.5 ns low phase
     - boost x_deficit_mv, dv2_v; readpath fresh and back-to-back reads
     - open at the ss corners: see R3; the back-to-back read's GBL is at most 21 ps after the fresh one (readpath on the extracted segment, ss_cold, sim)
   * - V7
     - the ready sensor doubles a scaled replica's row load
     - medium
     - the sensor counted in the replica's row load; PCHLB at least 0.31 ns before the next CLK rise
     - project row pchlb_lead (readpath, ss_hot and ss_cold)
     - met: the ready sensor counted in the replica's half-scale row load; row pchlb_lead (CI)
   * - W1
     - the word-line driver is sized against its own parasitics: one boost 0.78 pJ, a static
       clamp reference in every driver, a driver strip two thirds of the macro
     - high
     - charge budget before sizing (below); CB an sg13_hv PMOS in inversion on X's well; one
       reference a port (rf_wlref), off between reads; inverter-only logic, no MOS hold
       capacitors; the driver drawn as a tile beside its rows
     - read_energy and its shares; boost e_1x_pj; project row idle_current; rf_core.area_um2
     - read_energy 3.69 pJ at tt (the same two words every cycle), met; one boost 0.46 pJ (budget 0.45, its logic 0.18 against 0.1: budget_boost_energy); idle_current 0.23 uA, met; the tile 8.00 um tall, 392.3 um2 against 300 (budget_driver_tile); CI on commit 2ddcae0
   * - W2
     - the self-test engine compares a read one period late
     - high
     - one stage for the read in flight, compared while its own word is on Q
     - selftest bench: four coupling cases that only the last element detects, with the word named
     - met: 0 of 23 cases missed (CI on commit 2ddcae0)
   * - W3
     - the model's false-read rate quoted as 4e-146
     - low
     - the documents quote the trip's margin in sigma and the count bound of the long Monte Carlo
     - model bench false_read_sigma; make model-mc
     - met: 25.7 to 38.9 sigma; below 3.0e-8 at 95 % from 10^8 samples a corner (AROW read-path model)
   * - W4
     - the bounce bench does not show what the sg13_hv select buys over the all-sg13_lv twin
     - low
     - the twin under the same bounce, its NAND margin beside AROW's
     - make bounce-twin (outside CI)
     - see AROW and its twin under the same bounce
   * - W5
     - the kit's varactor model stops every hot transient
     - medium
     - CB is an sg13_hv PMOS; the varactor is not used
     - boost and readpath at ss_hot, sf_hot, ff_hot
     - met: no varactor in the design
   * - W6
     - the CB rule left out the charge RWL still lacks when the injection starts
     - medium
     - CB sized with delta, the charge RWL lacks at 2x load, ss_cold, when M5 lets go
     - boost unclamped_margin_v at 2x, every corner
     - met: unclamped margin 0.114 V at 2x load, ss_cold (boost bench, CI on commit 2ddcae0)
   * - W7
     - the boost energy estimate left out the word line's own charge
     - medium
     - E = VDD [(C0 + C_Y) VDD + (2 C0 + C_X) dV + C0 delta VDD] + E_logic (below)
     - boost e_1x_pj beside the charge budget
     - see the charge budget below
   * - W8
     - a clamp reference switched on at each read cannot settle
     - high
     - one reference a port, enabled by CKE and the port's latched enable, GC held on a 0.6 pF
       capacitor between reads
     - boost bench: first read after 1 us of idle (gc_idle_mv) and back to back (gc_b2b_mv);
       project row idle_current
     - met: GC within 2.9 to 3.5 mV of its settled level at the injection at ss_cold after 1 us
       of idle, 0.5 mV back to back; idle_current 0.23 uA at tt (CI on commit 2ddcae0)
   * - W9
     - the tools reject a new CB device
     - low
     - CB stays a kit MOS (sg13_hv_pmos): hvcheck counts it as sg13_hv; gen_macro halves its width
       for the replica (5 x 10 um, above the least width)
     - hv_on_boost; replica margin rows
     - met: hv_on_boost 0 (CI on commit 2ddcae0); replica margin rows: see V3
   * - W10
     - the documents claimed more than the benches measure: GC at power-up, clamp_limited's
       load and reach after an idle, read_energy's address pattern
     - high
     - each figure narrowed to its bench's conditions
     - the datasheet against the decks
     - open: clamp_after_idle, energy_address_change

The word-line driver at its load: charge budget
-----------------------------------------------

Written before the sizes of rf_wldrv were set and checked against the runs named. C0 is the
word line at 1x load, C_X the node X besides CB, C_Y the node Y besides CB, all at tt. Device
figures are the kit's models for the drawn sizes (gate, overlap, junction); the wire is the
plan's 0.2 fF/um.

======================  ==========================================================  ========
node                    what loads it                                               fF
======================  ==========================================================  ========
RWL (C0)                row wire 128 um                                             26
                        16 sg13_hv read-select gates 0.30 x 0.45 um                 13
                        M7's drain (14 um, 6 fingers) and overlap                   8
                        MN's drain (5 um)                                           2
                        MC's source and its N-well on RWL (12 um)                   8
                        total                                                       about 57
X (C_X)                 the N-well of M7, M5 and CB (about 16 x 7 um)               25
                        M7's source, M5's drain (14 um each)                        12
                        total besides CB                                            about 37
Y (C_Y)                 CB's gate edges over field, MPY and MNY drains, wire        about 8
CB                      sg13_hv PMOS 12 x 10 um in inversion, gate on Y             550 (inverted)
logic                   RSB (M7's gate, 30), EB (M5's gate, 25), RSD1 (MN's gate    about 95 switched
                        and the delay, 15), RSD, EF, P, GY, RSO, D (25)
======================  ==========================================================  ========

With dV = 0.42 V and delta = 0.2 (RWL at 0.8 VDD when M5 lets go, tt), the charge balance
gives E = VDD [(C0 + C_Y) VDD + (2 C0 + C_X) dV + C0 delta VDD] = 1.2 [78 + 63 + 16] fJ =
0.19 pJ for the word line's own charge, and about 0.14 pJ for the logic's 95 fF switched once
up and down: 0.33 pJ against the budget of 0.45 pJ. The boost bench measures 0.48 pJ at tt
(e_1x_pj, with its reference's 0.02 pJ; signoff sim signoff/arow.toml boost --corner tt);
a scratch copy of the bench with a supply for each device gives restore through M5 0.15,
Y's driver 0.13, logic 0.18 pJ (M7's gate 0.05, M5's gate 0.04, the go flag 0.02). The logic is twice its budget of 0.1 pJ: M7's and M5's gates
alone take about 0.08 pJ, and the stages that keep the inner nodes under VDD + 50 mV
(hvcheck) without MOS hold capacitors are wider than a bare chain.

CB from the rule of review W6: r = (Vc + 0.1) / VDD = (0.42 + 0.1) / 1.08 = 0.48 at ss_cold,
delta = 0.35 at 2x load there (RWL at 0.65 VDD when M5 lets go), so CB >= [0.48 (114 + 37) +
2 x 57 x 0.35] / 0.52 = 216 fF of charge-delivering capacitance. The HV PMOS in inversion
delivers about 2 fC per um2 over its swing (1.08 V down to 0.45 V between gate and channel),
about 2.3 fF/um2 effective: 100 um2 gives about 230 fF, just the rule's figure. On it the
unclamped 2x boost cleared the clamp level by only 0.02 to 0.04 V at ss_cold, where the 2x word
line's slower rise leaves more charge to CB than delta = 0.35 assumed, and the spread reached
108 mV in a mismatch sample there. CB is 120 um2: the unclamped margin is 0.11 V at ss_cold and
0.16 to 0.25 V at the other corners, the spread 64 to 78 mV (boost bench, sim), at no cost in
energy (0.48 pJ at tt: CB enters the energy only through C_Y and delta).


Charge budget of a read cycle
-----------------------------

Every net outside the word-line drivers that swings in the energy bench's cycle (tt, both ports
reading all-zero words, the same two in every cycle, write port idle), with its loads: the kit's
Liberty input pins (typical, 1.20 V) for the sg13g2 gates; for the hand-written devices, the
charge of a full 1.2 V swing from single-device runs of the kit's models at tt (gate of an
inverter input: LV NMOS 2.25 fF/um, LV PMOS 1.85; drain: LV NMOS 0.59 fF/um of width and 0.83
fF/um2 of junction, LV PMOS 0.45 and 0.72, HV NMOS 0.38 and 0.74); the wires of
macro/gen_macro.py; LBLA of the extracted rf_core (7.9 fF of wire). E is C VDD\ :sup:`2` times
the nets that swing. *Measured* is the energy drawn by the net's driving block in a scratch copy
of the energy deck with a supply a block (tt); the shares of the five groups are those of
``signoff sim signoff/arow.toml energy --corner tt -j 1``.

.. list-table::
   :header-rows: 1
   :widths: 16 6 42 10 9 9 10

   * - net
     - swings
     - loads (fF)
     - C (fF)
     - E (pJ)
     - measured (pJ)
     - first cut (pJ)
   * - CKE, buf_8 inside
     - 1
     - 32 read-decoder nand2_1 inputs 92, replica, lgx, lgxw and CKEW gates 10, wire 20, drains 10; buf_8's inner node 34
     - 133 + 34
     - 0.24
     - 0.22
     - 0.27 (48 NAND inputs)
   * - LG, lgx
     - 1
     - 11 latch GATE pins 25, wire 12, drains 7; lgx and lgx_n 20
     - 44 + 20
     - 0.09
     - 0.12
     - 0.30 (31 latches)
   * - PCHLB, plb_n
     - 1
     - 65 precharge gates 60, wire 51, inv_4 drains 5; plb_n 13
     - 116 + 13
     - 0.19
     - 0.20
     - 0.23
   * - PCHGB, pgb_n
     - 1
     - 33 precharge gates (0.3 um) 18, wire 26, drains 2; pgb_n 9
     - 47 + 9
     - 0.08
     - 0.08
     - 0.12
   * - LEA, LEB, lea_n, ga
     - 2
     - 16 latch enables (1.0 um of gate each) 25, wire 26, drains 2; lea_n 8, ga 4
     - 54 + 12
     - 0.19
     - 0.22
     - 0.33
   * - control
     -
     -
     -
     - 0.79
     - 0.85
     - 1.25
   * - decoders' latch clocks
     - 11
     - each dlhq_1's GATE_B and GATE_BB 10
     - 10
     - 0.15
     - 0.16
     - 0.22 (15 latches)
   * - RS, g of the two read decoders
     - 2
     - the word-line driver's RS input, inv_4 input and drains
     -
     -
     - 0.16
     - 0.16
   * - decoders
     -
     -
     -
     -
     - 0.32
     - 0.38
   * - LBL
     - 32
     - wire 6.4, 8 read-select drains 1.6, precharge and keeper drains 0.5, keeper inverter and NAND gates 1.4
     - 10.0
     - 0.46
     - 0.50
     - 0.49
   * - merge output N
     - 32
     - pull-down gate 2.2, NAND drains 0.5
     - 2.7
     - 0.13
     - 0.14
     - 0.14
   * - GBL
     - 32
     - wire 2, pull-down drain 0.9, precharge and keeper drains 0.3, sense inverter 1.2
     - 4.4
     - 0.20
     - 0.25
     - 0.32 (5.7 fF)
   * - NG, the latch's sense node
     - 32
     - keeper gate (0.15/1.0 um) 1.4, transmission-gate drains 0.6, sense drains 0.5
     - 2.5
     - 0.12
     - 0.13
     - 0.19 (3.2 fF)
   * - LEB inside each latch
     - 32
     - transmission-gate PMOS and feedback gates 0.8, drains 0.3
     - 1.2
     - 0.05
     - 0.06
     - 0.10
   * - KB, the LBL keeper's gate
     - 32
     - keeper gate 0.8, drains 0.2
     - 1.0
     - 0.05
     - 0.05
     - 0.05
   * - write-data latch clocks
     - 0
     - 16 dlhq_1, 10 each (first cut: every cycle)
     - 0
     - 0
     - 0.00
     - 0.23
   * - array without rf_core's driver
     -
     -
     -
     - 1.00
     - 1.15
     - 1.53

What dominated the first cut outside the drivers was clocking, not the bit-lines: the 20 write
latches (16 data, 4 address) and the write decoder's 16 clock gates swung in every read cycle
with nothing to write, about 0.4 pJ with their share of LG and CKE; the output latch's sense inverter,
keeper and transmission gate, sized for speed, put 0.15 pJ more on GBL, NG and LE. The
write port's latches now open only before a write (LGW, from the WE pin) and its decoder is
clocked by CKEW (CKE and its latched enable); the latch and its LE drivers are halved. Measured
energy stays within 25 % of the charge budget on every net but LG (43 % over: its nor2_2 gates'
inner PMOS node and the latches' GATE pins, whose rise capacitance is 2.6 fF against 2.3 on
average): no keeper fight (the LBL keepers draw 7 fJ in all, the GBL keepers 5 fJ), no crowbar
of note in the slow LBL edge (the merge NANDs 0.14 pJ against 0.13). Timing after the
change (``signoff sim signoff/arow.toml readpath --corner C -j 1``): read access 1.75 (tt), 2.98
(ss_hot), 2.86 (ss_cold), 2.34 (sf_hot) and 1.27 ns (ff_hot), 1.26 to 2.92 before; pchlb_lead
0.70 (ss_hot) and 0.76 ns (ss_cold); checkerboard 0 errors at the five corners (``signoff sim
signoff/arow.toml checker --corner C -j 1``).
