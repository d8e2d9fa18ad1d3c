# AROW

AROW is a register-file macro for the integer datapath of an in-order processor core on IHP
SG13G2: 16 words of 16 bits, two read ports (A, B) and one write port, 1.08 to 1.32 V, -20 to
110 C, nothing trimmed. Its read ports are domino bit-lines: a self-limiting bootstrapped read
word line drives an sg13_hv read-select above an sg13_lv data transistor in each 10T cell, so an
unselected cell leaks little and a bouncing rail cannot turn it on, while the boosted gate wins
back the speed that a thick-oxide select costs. Two 8-cell local bit-lines per column and port
meet in a static NAND on a short global bit-line; a latch opened by a replica of the read path
holds each port's word.

The whole circuit is at transistor level on the kit's models, with the segment rf_core drawn
in KLayout from the kit's PCells, DRC clean, LVS matched and simulated through its extraction.
What is not met yet is listed in `signoff/pending`, which CI prints.

## Use

    make demo      # sets up (a Python venv for the plots), simulates the macro at the typical corner
                   # writing and reading words, and draws one read: doc/plots/read.png
    make test      # the unit tests, the layout (build/layout/rf_core.gds), then the sign-off:
                   # `signoff run` on signoff/arow.toml and signoff/rf_core.toml

`make sim BENCH=boost CORNER=ss_cold` runs one bench at one corner while designing.

Tools the project needs: **signoff** (the project's sign-off; its last line is the verdict, and
only `SIGNOFF PASS` is signed off), ngspice, KLayout, Magic and netgen, the IHP SG13G2 kit under
`$PDK_ROOT` (the folder holding ihp-sg13g2), python3 and make. `.ci/run` installs what it uses, checks that the generated netlists and decks equal their
generators' output, runs `make test`, prints `signoff/pending` and its own wall time.

## Block diagram

```
 inputs --[input latches, open while LG high]--+
 CLK --[rf_ctrl]-- CKE, LG, PCHLB, PCHGB, LEA, LEB <--- one replica (DONE, RDY: RWL low)
 RAA,REA --[rf_dec4 A]-- RSA[15:0] --[rf_wldrv x16]-- RWLA[15:0] (boosted)
 RAB,REB --[rf_dec4 B]-- RSB[15:0] --[rf_wldrv x16]-- RWLB[15:0] (boosted)
 WA,WE   --[rf_dec4 W]-- WWL[15:0]             WD --[rf_wrdrv x16: latch, drivers]-- WBL/WBLB
 each of 16 columns, each read port:
   cells 0-7  -> LBL0 [rf_lblpre] \
                                   [rf_merge] -> short GBL [rf_rdout] -> static Q to the edge
   cells 8-15 -> LBL1 [rf_lblpre] /
```

| block | file | what it is |
|---|---|---|
| rf_bitcell | cells/rf_bitcell.sp | 10T cell: LV storage and write pair, per port an LV data NMOS under an sg13_hv read-select 0.30/0.45 um |
| rf_wldrv | cells/rf_wldrv.sp | bootstrapped read word-line driver: HV pass M7, accumulation-mode HV capacitor CB (12 x 12 um), restore M5 feeding RWL until the injection starts from an LV delay of RS, self-limiting clamp (MC senses RWL against a reference one LV PMOS threshold below VDD, go flag P) |
| rf_rdysense | cells/rf_rdysense.sp | RWL-low sensor of the replica (sg13_hv first stage) |
| rf_lblpre | cells/rf_lblpre.sp | LBL precharge and a thick-oxide keeper |
| rf_merge | cells/rf_merge.sp | static NAND2 of the two LBLs and the GBL pull-down |
| rf_rdout | cells/rf_rdout.sp | GBL precharge, keeper and the output latch |
| rf_wrdrv | cells/rf_wrdrv.sp | write-data latch and bit-line drivers |
| rf_dec4 | cells/rf_dec4.sp | sg13g2_stdcell 4-to-16 decoder with input latches |
| rf_ctrl | cells/rf_ctrl.sp | sg13g2_stdcell clock and timing control |
| rf_core | cells/rf_core.sp, layout/rf_core.py | the drawn unit: 8 cells, port A's precharge and merge, the row-0 driver |
| rf_*_lv | cells/rf_bitcell_lv.sp, rf_wldrv_lv.sp, rf_core_lv.sp | the all-sg13_lv, unboosted twin |
| levels above | macro/gen_macro.py writes macro/rf_col.sp, macro/arow.sp and macro/rf_wldrv_rep.sp; macro/rf_replica.sp | one column, the macro (column 15's top segment is rf_core), the read replica for both ports with its half-scale driver |

## Departures from the architecture

- rf_dec4's third control pin is LG (input latches transparent while LG is high) in place of
  PCHLB, and it has one more output, ENL (its latched enable), which rf_ctrl takes as REA/REB
  (second review, case 1).
- rf_wrdrv has a pin LG: it latches WD with the addresses (second review, case 1).
- rf_ctrl has an output LG. It falls one gate after CLK rises, ahead of CKE (second review, case
  3), and rises once CKE and a copy of it delayed by about 0.3 ns are low, not once PCHLB is low:
  at the ss corners PCHLB falls only about 0.5 ns before the next CLK rise, which left the latches
  no time (doc/failures.md, item 11). CKE holds every decoder output low while the latches are
  open, and the delay covers the fall of every decoder output and write word line.
- rf_rdysense is a leaf of its own (the replica's RWL-low sensor with an sg13_hv first stage),
  listed with the other leaves.
- rf_wldrv's clamp senses RWL, not X, against a reference GC one LV PMOS threshold below VDD
  (a diode on a weak static sink, with a MOS capacitor), so its level tracks the HV PMOS
  threshold over corners; the reference draws 1.6 to 2.3 uA in every driver (open, in
  signoff/pending). Y falls as soon as RS falls; M7's gate, a NOR of RS and its delayed copy,
  rises one delay later (doc/failures.md, items 19 to 28).
- The replica's driver is rf_wldrv_rep, written by macro/gen_macro.py from rf_wldrv with every
  device at half width, into half a row's load (doc/failures.md, item 29).
- macro/arow.sp is arow_g with its five supply groups tied together; the energy bench keeps them
  apart.

## Results

Figures of the sign-off run of `.ci/run` on a clean clone of this design (the CI run of commit d6f85be:
SIGNOFF OPEN, 56 minutes of wall time on 8 cores, 340 core-minutes), judged against the
specification's limits (signoff/arow.limits.toml). All on the schematic: the segment is not drawn
yet. Corners: tt, ss_hot, ss_cold, sf_hot, ff_hot.

| row | limit | result (CI) | status |
|---|---|---|---|
| read_access | <= 4.0 ns | 1.11 (ff_hot), 1.61 (tt), 2.21 (sf_hot), 2.95 (ss_hot), 3.06 (ss_cold) | met |
| boost_peak | 0.25 to 1.0 V | 0.70 (sf_hot) to 0.85 (tt) | met |
| clamp_limited | <= 100 mV | 41 (ff_hot) to 77 (ss_cold) | met |
| leakage_ratio | >= 20 | 39.1 (ff_hot) | met |
| droop | <= 100 mV | 0.019 (ff_hot) | met |
| no_false_read | <= 0 | 0 in all 50 samples (10 a corner) | met |
| bounce_peak | >= 150 mV | 198 to 214 over the 50 samples | met |
| bounce_edge | <= 100 ps | 26 to 56 over the 50 samples | met |
| read_energy | <= 4.0 pJ | 6.77 at tt (control 1.36, decoders 0.37, word-line drivers 0.80, replicas 1.93, array 2.31) | **not met** (pending) |
| model_delay | <= 15 % | the model is not built | pending |
| checkerboard | <= 0 | 0 errors of 1072 port-bit reads at every corner | met |
| hv_on_boost | <= 0 | 0 (136 boosted nets in 34 drivers, tt) | met |
| twin_delay_ratio (stretch) | <= 1.15 | 2.22 (tt) to 2.37 (ss_hot) | not met, gates nothing |
| false_read_rate (stretch) | <= 1e-6 | the model is not built | not measured |

Planted faults (tests/faults), both caught in that run: no_clamp (the clamp's sense device
removed) fails clamp_limited (spread 105, 101 and 103 mV at tt, ss_hot and ss_cold, 98 and 99
at sf_hot and ff_hot; a narrow catch, since the clamp does not yet limit at 2x load); lv_on_boost (the clamp actuator made sg13_lv) makes hvcheck count 34
LV devices on boosted nets.

Other figures the benches print (CI): the boost's unclamped margin at 2x load is -0.07 V at
ss_cold (review R1 asks +0.1 V); X ends the 2.5 ns low phase 38 to 96 mV below VDD (R3 asks 20
mV); one boost costs 0.73 pJ at tt; the back-to-back read of one word reaches its GBL 0.27 ns later
than the first read at ss_cold. These budgets are listed in signoff/pending.

![one read at tt](doc/plots/read.png)

*One read of word 0 on port A at tt (0 after 1): the CLK pin, the boosted word line, column
15's local and global bit-lines and QA15 (readpath bench, signoff sim at tt of this design;
drawn by doc/plot_read.py, `make demo`).*

## Benches

| bench | deck | circuit | figures |
|---|---|---|---|
| readpath | benches/readpath.sp (generated) | the whole macro; word 0 on port A through rf_core; 0 after 1, back-to-back, 1 after 0 | t_access_ns and stage times |
| checker | benches/checker.sp (generated) | the whole macro; checkerboard and inverse on both ports, disabled-port cycles, inputs disturbed at the hold and changed 100 ps after CLK falls | errors |
| energy | benches/energy.sp (generated) | the whole macro, 3 cycles, tt, five supply groups | energy_pj and shares |
| boost | benches/boost.sp | three rf_wldrv at 0.5x, 1x, 2x load | dv_v, spread_mv, unclamped margin |
| leak | benches/leak.sp | rf_core and rf_core_lv, LBL held at VDD | ratio |
| droop | benches/droop.sp | rf_core, 20 ns evaluate window | droop_mv |
| bounce | benches/bounce.sp | one column with control, decoder, drivers and replicas, a calibrated sg13g2 aggressor on shared rails, 10 mismatch samples | false_reads, bounce_mv, edge_ps |
| twin | benches/twin.sp | rf_core against rf_core_lv, same wire loads | ratio (stretch) |
| hvcheck | benches/hvcheck.py | rf_wldrv simulated, then the flattened macro traced | lv_devices |

The generated decks come from `benches/gen_benches.py` and the schedules in
`benches/arowbench.py`; the post scripts `benches/post_*.py` judge their waveforms.

Minutes a run, on one core (signoff sim runs of this design; CI ran them 8 at a time): readpath
5 to 7 (48.5 ns of the whole macro), checker 28 to 32 (230.5 ns of the whole macro; about 30 in
CI), energy 3, boost 0.4, twin 0.6, bounce about 3 a sample (50 samples in CI), leak and droop
0.1, hvcheck 0.1, the two faults 1 together. CI took 56 minutes of wall time and 340
core-minutes on 8 cores; review R10's budget (150 core-minutes, 45 s a bounce sample) is not met
(signoff/pending), and a 2-core machine would need about three hours.

## Files

- `cells/` leaf blocks, one subcircuit a file; `macro/` the levels above; `benches/` the decks
  and scripts; `signoff/arow.toml` the sign-off configuration, `signoff/arow.limits.toml` the
  equal copy of the locked limits, `signoff/pending` the open items; `tests/faults/` the planted
  faults (patches); `doc/failures.md` the design failures met, `doc/review.md` the review
  table, `doc/plots/` the plots.
