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
                   # writing and reading words, and draws one read: build/demo/read.png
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

Figures of the CI run of `.ci/run` on a clean clone of commit 53f9fca (SIGNOFF OPEN for both
configurations, 34 minutes of wall time on 8 cores), with rf_core simulated through its
extraction, judged against the specification's limits (signoff/arow.limits.toml), unless a cell
names `signoff sim`. "Extracted" marks a figure of a bench that holds rf_core.

| row | limit | result (CI) | source | status |
|---|---|---|---|---|
| read_access | <= 4.0 ns | 1.28 (ff_hot), 1.77 (tt), 2.30 (sf_hot), 2.88 (ss_cold), 2.97 (ss_hot) | extracted | met |
| boost_peak | 0.25 to 1.0 V | 0.42 (ss_hot) to 0.45 (ss_cold) | schematic | met |
| clamp_limited | <= 100 mV | 8 (ff_hot) to 71 (ss_cold); 93 in a mismatch sample at ss_cold | schematic | met |
| leakage_ratio | >= 20 | 39.6 (ff_hot) | extracted | met |
| droop | <= 100 mV | 0.019 (ff_hot) | extracted | met |
| no_false_read | <= 0 | 0 in 50 samples (10 a corner) | extracted | met |
| bounce_peak | >= 150 mV | 189 to 209 | extracted | met |
| bounce_edge | <= 100 ps | 23 to 53 | extracted | met |
| read_energy | <= 4.0 pJ | 5.79 at tt (5.49 on the schematic) | extracted | **not met** (pending, three attempts) |
| model_delay | <= 15 % | the model is not built | | pending |
| checkerboard | <= 0 | 0 errors of 1072 port-bit reads at every corner | extracted | met |
| hv_on_boost | <= 0 | 0 (on the schematic netlists, with the replica's driver) | schematic | met |
| twin_delay_ratio (stretch) | <= 1.15 | 2.65 to 2.74 | extracted | not met, gates nothing |
| false_read_rate (stretch) | <= 1e-6 | the model is not built | | not measured |
| self-test rows (5) | | the engine is not built | | pending |

Rows of the project (signoff/arow.toml), from the architecture's budgets:

| row | limit | result (CI) | status |
|---|---|---|---|
| boost_lead | >= 0 ns | -0.18 (tt) to -0.12 (sf_hot) on the extracted segment; +0.09 to +0.30 on the schematic | **not met** (pending) |
| pchlb_lead | >= 0.31 ns, ss corners | 0.78 (ss_hot), 0.83 (ss_cold) | met |
| nand_margin | >= 200 mV | 441 to 610 in 50 samples | met |
| replica_margin, replica_margin_max | 0.1 to 0.3 ns | 0.098 to 0.43 in 50 samples (8 outside) | **not met** (pending) |
| write_flip_mc, write_holds_mc | <= 1.0 ns, 0 errors | 0.109 to 0.116 ns, 0 (sf_hot, 10 samples) | met |
| boost_peak_mc, clamp_limited_mc | as the specification's | 0.41 to 0.46 V, 5 to 93 mV (ss_cold, ff_hot, 5 samples each) | met |

The drawn segment (signoff/rf_core.toml, `signoff run`): every leaf and rf_core DRC clean in
KLayout and LVS matched in netgen; the droop on its extraction 0.019 mV at ff_hot; the planted
layout fault (the merge's LBL0 gate contact left out) fails LVS. rf_core.area_um2 is 1339.3
(22.96 x 58.33 um) against 600 in the plan (pending): the bit cell is 8 x 4 um, and the driver
beside the column is as tall as it and 15 um wide, for CB and four N-wells. Extracted wiring:
LBLA 7.9 fF, RWLA0 13.3 fF within the segment, GBL 0.5 fF, the driver's X 28.7 fF.

![one read at tt](doc/plots/read.png)

*One read of word 0 on port A at tt, rf_core extracted (readpath bench, `make plots`; drawn by
doc/plot_read.py): the boosted word line peaks at 1.82 V only after the local bit-line has
fallen, the drawn segment's late boost listed under arow:spec:boost_lead.*

![rf_core as drawn](doc/plots/rf_core_layout.png)

*rf_core as drawn by layout/rf_core.py (plot by layout/plot_layout.py).*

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

Minutes a run, on one core (signoff sim runs of this design): readpath 3.1 to 3.3 (48.5 ns of
the whole macro), checker 13 to 15 (230.5 ns of the whole macro), energy 1.7, boost 0.6 to 0.8,
bounce 1.6 to 1.8 a sample (50 samples in CI), twin 1, leak and droop 0.1, hvcheck 0.1. The
macro decks use KLU, a 200 ps step ceiling and looser tolerances for rail-held nodes (the
checker reltol 2e-3), which moved t_access by 0.1 % at tt and ss_cold against the first cut's
settings. The CI run of commit 53f9fca took 34 minutes of wall time on 8 cores and about 216
core-minutes of simulation (bounce 96, checker 85, readpath 17, boost 12), over review R10's 150
(signoff/pending, budget_ci_minutes).

## Files

- `cells/` leaf blocks, one subcircuit a file; `macro/` the levels above; `benches/` the decks
  and scripts; `signoff/arow.toml` the sign-off configuration, `signoff/arow.limits.toml` the
  equal copy of the locked limits, `signoff/pending` the open items; `tests/faults/` the planted
  faults (patches); `tests/unit/` the unit tests of the benches' scripts (`make unit`);
  `layout/` the drawing of rf_core and its plot; `signoff/rf_core.toml` the drawn segment's
  sign-off; `crossings/` the crossings of the specification's ranges (`make crossings`, outside
  CI; doc/crossings.md); `doc/failures.md` the design failures met, `doc/design_review.rst` the
  review table, `doc/plots/` the plots.
