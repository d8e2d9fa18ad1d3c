# AROW

AROW is a register-file macro for the integer datapath of an in-order processor core on IHP
SG13G2: 16 words of 16 bits, two read ports (A, B) and one write port, 1.08 to 1.32 V, -20 to
110 C, nothing trimmed. Its read ports are domino bit-lines: a self-limiting bootstrapped read
word line drives an sg13_hv read-select above an sg13_lv data transistor in each 10T cell, so an
unselected cell leaks little and a bouncing rail cannot turn it on, while the boosted gate wins
back the speed that a thick-oxide select costs. Two 8-cell local bit-lines per column and port
meet in a static NAND on a short global bit-line; a latch opened by a replica of the read path
holds each port's word. A March C- self-test engine in SystemVerilog tests it through its pins.

The whole circuit is at transistor level on the kit's models; the segment rf_core (eight cells,
one port's precharge and merge, one word-line driver) is drawn in KLayout from the kit's PCells,
DRC clean, LVS matched and simulated through its extraction. The [AROW
datasheet](doc/datasheet.md) gives the pins and their timing, every row at each corner with its
source, energy, area, and the kit's own 2-port SRAM for comparison. What is not met is
listed in signoff/pending, which CI prints.

## Block diagram

```
 inputs --[input latches, open while LG high; the write address and data while LGW high]--+
 CLK --[rf_ctrl]-- CKE, LG, PCHLB, PCHGB, LEA, LEB <--- one replica (DONE, RDY: RWL low)
                   CKEW, LGW (write port: only before and in a write)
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
| rf_wldrv | cells/rf_wldrv.sp | bootstrapped read word-line driver: HV pass M7, HV PMOS CB (10 x 10 um, in inversion on X's well), restore M5 feeding RWL until the injection starts, an LV delay of RS, self-limiting clamp (MC senses RWL against the port's reference GC, go flag P); inverter-only logic, no static current |
| rf_wlref | cells/rf_wlref.sp | a port's clamp reference GC, one LV PMOS threshold below VDD, on only while the port reads (CKE and its latched enable), held on its capacitor between reads |
| rf_rdysense | cells/rf_rdysense.sp | RWL-low sensor of the replica (sg13_hv first stage) |
| rf_lblpre | cells/rf_lblpre.sp | LBL precharge and a thick-oxide keeper |
| rf_merge | cells/rf_merge.sp | static NAND2 of the two LBLs and the GBL pull-down |
| rf_rdout | cells/rf_rdout.sp | GBL precharge, keeper and the output latch |
| rf_wrdrv | cells/rf_wrdrv.sp | write-data latch and bit-line drivers |
| rf_dec4 | cells/rf_dec4.sp | sg13g2_stdcell 4-to-16 decoder with input latches |
| rf_ctrl | cells/rf_ctrl.sp | sg13g2_stdcell clock and timing control |
| rf_core | cells/rf_core.sp, layout/rf_core.py | the drawn unit: 8 cells, port A's precharge and merge, the row-0 driver |
| rf_*_lv | cells/rf_bitcell_lv.sp, rf_wldrv_lv.sp, rf_core_lv.sp | the all-sg13_lv, unboosted twin |
| levels above | macro/gen_macro.py writes macro/rf_col.sp, macro/arow.sp, macro/arow_eq.sp and macro/rf_wldrv_rep.sp; macro/rf_replica.sp | one column, the macro (column 15's top segment is rf_core), the macro with equivalent columns for the readpath and checker benches, the read replica for both ports with its half-scale driver |
| arow_bist | rtl/arow_bist.sv, flow/ | the March C- self-test engine (SystemVerilog) and its OpenROAD flow |
| model | model/ | the Python read-path model (numpy, scipy) |


## Results

Figures of the run of .ci/run on a clean clone of commit 2ddcae0 with an empty HOME (the commits
after it change documents, the pending list and the layout plot only; SIGNOFF OPEN for both configurations: every failing item is on
the pending list), against the specification's limits (signoff/arow.limits.toml). "Extracted"
marks a bench that simulates rf_core through its extraction inside the schematic levels above
it; "schematic" the hand-written netlists alone; "model" the Python read-path model.

| row | limit | result (CI) | source | status |
|---|---|---|---|---|
| read_access | <= 4.0 ns | 1.45 (ff_hot), 1.99 (tt), 2.62 (sf_hot), 3.13 (ss_cold), 3.31 (ss_hot) | extracted | met |
| boost_peak | 0.25 to 1.0 V | 0.40 (ss_hot) to 0.46 (ff_hot), a port that read within the last 1 us; after an idle the first boosts are higher, 0.51 to 0.79 after 1 ms and more after a longer idle (datasheet, Stability) | schematic | met |
| clamp_limited | <= 100 mV | 60 (ss_cold) to 71 (sf_hot); 78 in a mismatch sample at ss_cold; one bit-line of the row discharging, the others held at VDD (a row reading all zeros spreads more), a port that read within the last 1 us (datasheet, Stability) | schematic | met as benched; **not met** after a long idle at tt, ss_hot, ss_cold and sf_hot (pending) |
| leakage_ratio | >= 20 | 39.6 (ff_hot) | extracted | met |
| droop | <= 100 mV | 0.019 (ff_hot) | extracted | met |
| no_false_read | <= 0 | 0 in 50 samples (10 a corner) | extracted | met |
| bounce_peak | >= 150 mV | 199 to 215 | extracted | met |
| bounce_edge | <= 100 ps | 30 to 53 | extracted | met |
| read_energy | <= 4.0 pJ | 3.69 at tt (control 0.86, decoders 0.24, word-line drivers 0.53, replica 0.39, columns 1.68 with rf_core's driver), the same two all-zero words every cycle, no input change; more when the read addresses change: 4.09 with every address bit changing (datasheet, Energy) | extracted | met as benched; **not met** with every address bit changing (pending) |
| model_delay | <= 15 % | 0.40 (ff_hot) to 1.91 (sf_hot) | model against extracted | met |
| checkerboard | <= 0 | 0 errors of 1072 port-bit reads at every corner | extracted | met |
| hv_on_boost | <= 0 | 0 (the schematic netlists, the replica's driver included) | schematic | met |
| selftest_bench, selftest_reset | <= 0 | 0 of 23 cases missed, 0 output bits unknown | logic (Icarus) | met |
| selftest_routed | <= 0 | 0 violations (routing, antennas, KLayout DRC with density fill) | routed engine | met |
| selftest_slack_slow, selftest_slack_fast | >= 0 ns | 0.309, 0.140 (setup and hold, 5 % derate) | routed engine | met |
| twin_delay_ratio (stretch) | <= 1.15 | 2.35 (ss_cold) to 2.54 (ff_hot) | extracted | not met, gates nothing |
| false_read_rate (stretch) | <= 1e-6 | below 3.0e-8 at 95 % confidence: no false read in 10^8 model samples a corner (make model-mc on commit 09400de); the NAND trip 25.7 (sf_hot) to 38.9 (ff_hot) sigma from the bounced bit-line (model bench in this run), Gaussian mismatch assumed | model | met |

Rows of the project (signoff/arow.toml), from the architecture's budgets:

| row | limit | result (CI) | status |
|---|---|---|---|
| boost_lead | >= 0 ns | 0.034 (tt) to 0.119 (sf_hot) on the extracted segment | met |
| pchlb_lead | >= 0.31 ns, ss corners | 0.50 (ss_hot), 0.57 (ss_cold) | met |
| nand_margin | >= 200 mV | 412 to 585 in 50 samples | met |
| replica_margin | >= 0.1 ns | 0.126 (ss_cold) to 0.61 in 50 samples | met |
| replica_margin_max | <= 0.3 ns | up to 0.62: 22 of 50 samples over (every one at sf_hot and ff_hot, 2 of 10 at ss_hot) | **not met** (pending, three attempts) |
| write_flip_mc, write_holds_mc | <= 1.0 ns, 0 errors | 0.109 to 0.116 ns, 0 (sf_hot, 10 samples) | met |
| boost_peak_mc, clamp_limited_mc | as the specification's | 0.40 to 0.48 V, 38 to 78 mV (ss_cold, ff_hot, 5 samples each) | met |
| model_nand_stage | <= 0.35 ns | 0.11 (ff_hot) to 0.31 (ss_hot) | met |
| idle_current | <= 2 uA, tt | 0.23 uA (leakage; 9.87 at ff_hot, idle_current_ff_hot, printed only) | met |

The word-line driver (cells/rf_wldrv.sp) is rebuilt from a charge budget (AROW design review
table, the word-line driver at its load): one boost costs 0.46 pJ at tt against 0.78 before
(boost bench e_1x_pj, with its reference's share), the clamp reference draws current only while
its port reads, and GC holds within 3.5 mV at ss_cold through 1 us of idle (boost bench
gc_idle_mv; 11.8 mV at ff_hot). Read energy (the same two words every cycle) went from 6.08 to
3.69 pJ: the driver (boost, no static reference), the write port's latches clocked only for a
write, lighter control, output latch and GBL sense (AROW design review table, Charge budget of a
read cycle).

The drawn segment (signoff/rf_core.toml; `signoff run signoff/rf_core.toml` on commit 2ddcae0):
every leaf and rf_core DRC clean in KLayout and LVS matched in netgen; the droop on its
extraction 0.019 mV at ff_hot; the planted layout fault (the merge's LBL0 gate contact left out)
fails LVS. The word-line driver is a tile 49.04 x 8.00 um (392.3 um2 against 300: pending,
budget_driver_tile) that stacks beside two rows; rf_core places it beside rows 0 and 1, so
rf_core.area_um2 is 2283.8 (58.0 x 39.4 um) against 600 in the plan (pending). Extracted wiring:
RWLA0 9.9 fF within the segment, X 26 fF and Y 27 fF (19 fF of it between them).

The planted faults, each a patch that the sign-off applies to a copy: no_clamp (fails
clamp_limited), lv_on_boost (hv_on_boost), long_read_select (a weakened read-select in the
schematic and the drawing: the model's model_nand_stage), march_m3_up (a March element sweeping
the wrong way: selftest_bench), and in signoff/rf_core.toml merge_gate_contact_missing (LVS).

![one read at tt](doc/plots/read.png)

*One read of word 0 on port A at tt, rf_core extracted (readpath bench, make plots on commit
2a4cc9b, the first word-line driver; drawn by doc/plot_read.py): the boosted word line reaches its clamp level as the
local bit-line falls through the NAND's trip.*

![rf_core as drawn](doc/plots/rf_core_layout.png)

*rf_core as drawn by layout/rf_core.py: the column and the driver tile beside rows 0 and 1 (plot by
layout/plot_layout.py on commit 2ddcae0).*

## Use

    make demo      # sets up (a Python venv for the plots), simulates the macro at the typical corner
                   # writing and reading words, and draws one read: build/demo/read.png
    make test      # the unit tests, the layout (build/layout/rf_core.gds), then the sign-off:
                   # signoff run on signoff/arow.toml and signoff/rf_core.toml

`make sim BENCH=boost CORNER=ss_cold` runs one bench at one corner while designing. Outside CI:
`make crossings` (the crossings of the specification's ranges), `make model-mc` (the model's
long Monte Carlo), `make timing` (setup and hold at the pins), `make datasheet-plots` (the
datasheet's curves), `make bounce-twin` (AROW's column and its all-sg13_lv twin under the same
bounce), `make cosim` (the self-test engine against the transistor macro), `make
flow` and `make selftest` (the engine's flow and bench alone).

Tools the project needs: **signoff** (the project's sign-off; its last line is the verdict, and
only `SIGNOFF PASS` is signed off), ngspice, KLayout, Magic and netgen, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT` (the
folder holding ihp-sg13g2), python3 with numpy and scipy, and make. `.ci/run` installs what it
uses, checks that the generated netlists and decks equal their generators' output, runs `make
test`, prints `signoff/pending` and its own wall time.

## Departures from the architecture

- rf_dec4's third control pin is LG (its enable latch transparent while LG is high) in place of
  PCHLB, a fourth, LGA, opens its address latches (LG for a read decoder, LGW for the write
  decoder), and it has one more output, ENL (its latched enable), which rf_ctrl takes as REA/REB
  and WEL (second review, case 1).
- rf_wrdrv has a pin LG: it latches WD with the write address, on the macro's LGW (second
  review, case 1).
- rf_ctrl has an output LG. It falls one gate after CLK rises, ahead of CKE (second review, case
  3), and rises once CKE is low, and in a write cycle once CKEW and a copy of it delayed by about
  0.3 ns are low, not once PCHLB is low: at the ss corners PCHLB falls only about 0.5 ns before
  the next CLK rise, which left the latches no time (Design failures, item 11). CKE holds every
  decoder output low while the latches are open, and the delay covers the fall of every write
  word line.
- rf_ctrl takes the WE pin and the write decoder's latched enable WEL, and gives the write port
  clocks of its own: CKEW = CKE and WEL for the write decoder, and LGW, LG gated by the WE pin,
  for the write address and data latches, so a cycle that does not write clocks none of them
  (Design failures, items 67 and 68).
- rf_rdysense is a leaf of its own (the replica's RWL-low sensor with an sg13_hv first stage),
  listed with the other leaves.
- rf_wldrv has a fifth pin, GC: its clamp senses RWL, not X, against GC, which one block a
  port, rf_wlref (a leaf of its own), holds one LV PMOS threshold below VDD, so the clamp's
  level tracks the HV PMOS threshold over corners. rf_wlref draws current only while its port
  reads (enabled by CKE and the port's latched enable) and holds GC on a 0.6 pF capacitor in
  between; the replica has its own, enabled by CKE and REN. rf_core has the pin GC after RS0.
  CB is an HV PMOS in inversion (gate on Y, source, drain and well on X). M5's gate is EB,
  which rises as Y starts to rise (Design failures, items 60 to 66).
- The replica's driver is rf_wldrv_rep, written by macro/gen_macro.py from rf_wldrv with every
  device at half width, into half a row's load (Design failures, item 29).
- macro/arow.sp is arow_g with its five supply groups tied together; the energy bench keeps them
  apart.
- The readpath and checker benches simulate arow_eq, the macro with equivalent columns: column 0
  stands for the even columns 0 to 14 and column 1 for the odd ones, each carrying its class's
  current on every shared net (current-controlled sources), column 15 holds rf_core, and the
  outputs of columns 2 to 14 copy their class's. Exact for benches without mismatch whose data
  are the same within each class (the generator refuses any other schedule); every word is
  written and read on both ports, and the figures moved by less than 1 ps against the whole
  macro (Design failures, items 51 to 53). The energy bench keeps the whole macro.

## Benches

| bench | deck | circuit | figures |
|---|---|---|---|
| readpath | benches/readpath.sp (generated) | the macro with equivalent columns; word 0 on port A through rf_core; 0 after 1, back-to-back, 1 after 0 | t_access_ns, stage times, boost_lead_ns |
| checker | benches/checker.sp (generated) | the macro with equivalent columns; checkerboard and inverse on both ports, disabled-port cycles, inputs disturbed at the hold and changed 100 ps after CLK falls | errors |
| energy | benches/energy.sp (generated) | the whole macro, five supply groups: four read cycles of word 0 on A and word 1 on B (all zeros, no input change), the third measured, then an idle cycle with CLK high for 20 ns; tt, and ff_hot for the idle current | energy_pj and shares, idle_ua and shares |
| boost | benches/boost.sp | three rf_wldrv at 0.5x, 1x, 2x load (read stacks on bit-lines held at VDD, one real segment row: one bit-line of the row discharging), each with its clamp reference; the first read after 1 us of idle, then one back to back | dv_v, spread_mv, unclamped margin, lead, e_1x_pj, gc_idle_mv, gc_b2b_mv, idle currents |
| leak | benches/leak.sp | rf_core and rf_core_lv, LBL held at VDD | ratio |
| droop | benches/droop.sp | rf_core, 20 ns evaluate window | droop_mv |
| bounce | benches/bounce.sp | one column with control, decoder, drivers and the replica, an sg13g2 aggressor calibrated in the run on shared rails (one inv_8 a bank with the bank's rail currents), 10 mismatch samples | false_reads, bounce_mv, edge_ps, nand and replica margins |
| twin | benches/twin.sp | rf_core against rf_core_lv, same wire loads | ratio (stretch) |
| write | benches/write.sp | one bit cell and its write driver, mismatch | t_flip_ns, held_errors |
| hvcheck | benches/hvcheck.py | rf_wldrv simulated, then the flattened macro traced | lv_devices |
| model | model/bench.py | characterises the extracted rf_core, then the model against its simulated read | delay_error_pct, stage times, false_read_sigma and its samples' count bound (false_read_rate: the Gaussian tail, for the stretch row only) |
| selftest | rtl/tb/run_selftest.sh | the engine in Icarus around a behavioural model of the macro, 19 memory faults, reset | failures, unknown_outputs |
| flow | flow/run_flow.sh | the kit's stock OpenROAD flow on the engine, density fill, KLayout DRC, OpenSTA at slow and fast | violations, slack_slow_ns, slack_fast_ns |

The generated decks come from `benches/gen_benches.py` and the schedules in
`benches/arowbench.py`, with the bench fixture benches/wlref_init.sp (the clamp references start
settled); the post scripts `benches/post_*.py` judge their waveforms.

Minutes of simulation in the CI run of commit 2ddcae0, from its run folders, in wall time on a
machine that also ran the crossings (load 12 to 16 on 8 cores): bounce 83 for 50 samples, checker
65 for five corners, readpath 12, boost 11 (15 runs), energy 6 (two corners), twin 4, flow 2.5,
write 2, the rest under 1; 1852 s of wall time for the whole of CI. On an unloaded machine the
single runs (a bounce sample 1.15 minutes, a checker corner about 10.5) put the whole at about
150 core-minutes, review R10's budget, with no margin. Measured on a clean clone of commit
8c7cdf0 on an unloaded machine: 1636 s of wall time and about 170 minutes of CPU time, over
the budget; a second run, on commit 0d54515, 1480 s and about 156 (signoff/pending,
budget_ci_minutes).

## Files

- `cells/` leaf blocks, one subcircuit a file; `macro/` the levels above; `benches/` the decks
  and scripts; `signoff/arow.toml` the sign-off configuration, `signoff/arow.limits.toml` the
  equal copy of the locked limits, `signoff/pending` the open items; `tests/faults/` the planted
  faults (patches); `tests/unit/` the unit tests of the benches' scripts and the model (`make
  unit`); `layout/` the drawing of rf_core (its driver tile routed by layout/route.py) and its
  plot; `signoff/rf_core.toml` the drawn
  segment's sign-off; `model/` the read-path model; `rtl/` the self-test engine, its bench and
  co-simulation; `flow/` its OpenROAD flow; `crossings/` the crossings of the specification's
  ranges; `bounce_twin/` the twin's bounce deck generator and configuration (make bounce-twin).
- Documents in doc/: the [AROW datasheet](doc/datasheet.md), [Design failures](doc/failures.md),
  the [AROW design review table](doc/design_review.rst), [Crossings of the specification's
  ranges](doc/crossings.md), the [AROW read-path model](doc/model.md), the [March C- self-test
  engine](doc/selftest.md), [AROW and its twin under the same bounce](doc/bounce_twin.md); the
  plots in doc/plots/.
