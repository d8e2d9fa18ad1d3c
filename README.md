# AROW

AROW is a register-file macro for the integer datapath of an in-order processor core on IHP
SG13G2: 16 words of 16 bits, two read ports (A, B) and one write port, 1.08 to 1.32 V, -20 to
110 C, nothing trimmed. Its read ports are domino bit-lines: a self-limiting bootstrapped read
word line drives an sg13_hv read-select above an sg13_lv data transistor in each 10T cell, so an
unselected cell leaks little and a bouncing rail cannot turn it on, while the boosted gate wins
back the speed that a thick-oxide select costs. Two 8-cell local bit-lines per column and port
meet in a static NAND on a short global bit-line; a latch opened by a replica of the read path
holds each port's word.

This is the first cut (issue "First cut: the whole AROW macro at transistor level"): every block
at transistor level, every bench, judged by the sign-off in CI. What is not met yet is listed in
`signoff/pending`, which CI prints.

## Use

    make demo      # sets up (a Python venv for the plots), simulates the macro at the typical corner
                   # writing and reading words, and draws one read: docs/plots/read.png
    make test      # the sign-off: `signoff run signoff/arow.toml`, every row at every corner

`make sim BENCH=boost CORNER=ss_cold` runs one bench at one corner while designing.

Tools the project needs: **signoff** (the project's sign-off; its last line is the verdict, and
only `SIGNOFF PASS` is signed off), ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, python3 and
make. `.ci/run` installs what it uses, checks that the generated netlists and decks equal their
generators' output, runs `make test`, prints `signoff/pending` and its own wall time.

## Block diagram

```
 inputs --[input latches, open while LG high]--+
 CLK --[rf_ctrl]-- CKE, LG, PCHLB, PCHGB, LEA, LEB <--- replica per port (DONE, RDY: RWL low)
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
| rf_wldrv | cells/rf_wldrv.sp | bootstrapped read word-line driver: HV pass M7, accumulation-mode HV capacitor CB (16 x 16 um), early-tap restore M5, self-limiting clamp (sense MC, go flag P) |
| rf_rdysense | cells/rf_rdysense.sp | RWL-low sensor of the replica (sg13_hv first stage) |
| rf_lblpre | cells/rf_lblpre.sp | LBL precharge and a thick-oxide keeper |
| rf_merge | cells/rf_merge.sp | static NAND2 of the two LBLs and the GBL pull-down |
| rf_rdout | cells/rf_rdout.sp | GBL precharge, keeper and the output latch |
| rf_wrdrv | cells/rf_wrdrv.sp | write-data latch and bit-line drivers |
| rf_dec4 | cells/rf_dec4.sp | sg13g2_stdcell 4-to-16 decoder with input latches |
| rf_ctrl | cells/rf_ctrl.sp | sg13g2_stdcell clock and timing control |
| rf_core | cells/rf_core.sp | the unit to be drawn: 8 cells, port A's precharge and merge, the row-0 driver |
| rf_*_lv | cells/rf_bitcell_lv.sp, rf_wldrv_lv.sp, rf_core_lv.sp | the all-sg13_lv, unboosted twin |
| levels above | macro/gen_macro.py writes macro/rf_col.sp and macro/arow.sp; macro/rf_replica.sp | one column, the macro (column 15's top segment is rf_core), the read replica |

## Results

RESULTS_TABLE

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

BENCH_MINUTES

## Files

- `cells/` leaf blocks, one subcircuit a file; `macro/` the levels above; `benches/` the decks
  and scripts; `signoff/arow.toml` the sign-off configuration, `signoff/arow.limits.toml` the
  equal copy of the locked limits, `signoff/pending` the open items; `tests/faults/` the planted
  faults (patches); `docs/failures.md` the design failures met, `docs/review.md` the review
  table, `docs/plots/` the plots.
