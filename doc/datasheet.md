# AROW datasheet

AROW is a 16-word x 16-bit register-file macro for IHP SG13G2: one write port, two read ports
(A, B), one clock, one supply. Reads are domino local bit-lines on 10T cells whose sg13_hv
read-select is driven by a self-limiting bootstrapped word line; a static NAND merges the two
8-cell local bit-lines of a column onto a short global bit-line, and a latch opened by a
replica of the read path holds each port's word. Every figure of AROW here is from a transistor-level
simulation in ngspice on the kit's models or from its drawing; none is measured silicon.

| item | value |
|---|---|
| organisation | 16 words x 16 bits, 1 write port, 2 read ports, 10T cell |
| supply, temperature | 1.08 to 1.32 V, -20 to 110 C, one supply, nothing trimmed |
| clock | CLK high evaluates (read, write), low precharges; inputs latched at CLK rise |
| read access, worst corner | 2.98 ns (ss_hot), limit 4.0 ns |
| read energy, both ports, tt | 5.22 pJ a cycle, limit 4.0 pJ: **not met** |
| idle current, tt | 72 uA (67.5 of it in the word-line drivers' clamp references), limit 2 uA (a project row): **not met** |
| drawn segment (8 cells, one port's precharge and merge, one driver) | 1716.1 um2 |
| macro, estimated from the drawn segment | about 56,300 um2 |

## Sources of the figures

All simulations are of the design at commit a2106ea (the commits after it add this datasheet,
its plots and their scripts, and change no circuit). "sim" is
`signoff sim signoff/arow.toml BENCH --corner C -j 1 --out build/signoff/ds_BENCH_C` on that
design (bounce with `--samples 5`, boost with `--samples 0`), and each figure is read from that
run's `spec/values.csv` or its log. "CI" is the sign-off run of `.ci/run` on a clean clone of
commit b96ed7f (AROW, Results), whose circuits are those of commit a2106ea: the checker and the
mismatch rows of the boost come from it, and the self-test rows (logic and flow, no corner).
Since then rf_ctrl, rf_dec4 and rf_rdout were sized from the charge budget of a read cycle (AROW
design review table, Charge budget of a read cycle; the write port's latches clocked only for a
write): read access, read energy, the idle current and the pin timing below are of that design
(`signoff sim signoff/arow.toml readpath|energy --corner C -j 1`, `make timing`, on the commit
that added this paragraph), the other figures still of commit a2106ea. Of those, the bounce,
model, twin and droop benches hold the changed blocks; their rows were run again at some corners
on the new design and met (droop 0.019 mV at ff_hot; bounce at ff_hot and ss_cold, 2 samples:
no false read, NAND margin 549 to 602 mV, replica margin 0.116 to 0.45 ns; model at ss_hot:
model_delay 0.66 %, model_nand_stage 0.329 ns).
Netlist: **extracted** is rf_core's extraction inside the schematic levels above it;
**schematic** is the hand-written netlists alone; **model** is the Python read-path model
(model/), which characterises rf_core's extraction. `signoff sim` marks every one of these runs
"on the schematic", since the levels above rf_core are schematics; the rf_core in each run's
cells.spice is its extraction (devices and 731 wiring capacitors).

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | high phase evaluates, low phase precharges and re-arms; inputs latched at its rise |
| WA[3:0] | in | write address |
| WD[15:0] | in | write data |
| WE | in | write enable |
| RAA[3:0], REA | in | port A read address and enable |
| RAB[3:0], REB | in | port B read address and enable |
| QA[15:0], QB[15:0] | out | latched read words: change once, t_access after CLK rises; a disabled port holds its word |
| VDD, VSS | supply | 1.08 to 1.32 V |

Reading and writing one word in one cycle is outside the specification. A written word can be
read from the next cycle on.

## Timing

Input path: the pin, the input latches (kit D latches) in the three decoders and the sixteen
write-data latches: the enable and read address latches are transparent while LG is high, the
write address and data latches while LGW is high, which is LG gated by the WE pin (only before a
write); LG and LGW fall one gate after CLK rises. Setup and
hold are the smallest passing offsets of a 100 ps data edge (50 %) before or after the CLK pin
(50 %, 100 ps edge through 100 ohm), found by `make timing`: benches/timing_pins.sp (rf_ctrl,
the three rf_dec4 and sixteen rf_wrdrv, the macro's wire loads on CKE and LG), bisected by
doc/timing.py over -1 to +1 ns in 8 steps (7.8 ps). A step passes when, for rising and falling
data, the latched address, enable and data hold the new (setup) or old (hold) word through
the high phase, the selected decoder output is high by no more than 50 ps later than with the
data 1 ns early, and no other output of that decoder rises above 0.1 VDD. All pins of a class
switch together (word 0, enable off, data 0 against word 15, enable on, data 1). Schematic.

| parameter | class | tt | ss_hot | ff_hot | unit |
|---|---|---|---|---|---|
| setup to CLK rise | WA, WD, WE | 0.348 | 0.582 | 0.255 | ns, min |
| setup to CLK rise | RAA, REA | 0.317 | 0.535 | 0.208 | ns, min |
| setup to CLK rise | RAB, REB | 0.317 | 0.535 | 0.208 | ns, min |
| hold after CLK rise | WA, WD, WE | 0.027 | 0.043 | 0.027 | ns, min |
| hold after CLK rise | RAA, REA | 0.019 | 0.027 | 0.019 | ns, min |
| hold after CLK rise | RAB, REB | 0.019 | 0.027 | 0.019 | ns, min |

Run: `make timing` (build/timing/timing.md). The write class's setup is longer, as its
address latches open only once the WE pin has arrived (WE to LGW, then the latch); with every
latch on LG it was that of the read classes (0.285, 0.496, 0.184 ns, `make timing` on commit
5404166). The setup is set by the push-out
of the decoder output, not by the latch: at tt, data 0.10 ns before CLK is still latched
right with no glitch, but its decoder output rises 0.13 ns later than with data 0.26 ns
before CLK (one run of the same deck), which adds to t_access. The macro benches (readpath,
checker) disturb every input 0.10 ns after CLK rises, beyond these holds, and set the next
cycle's inputs 0.1 ns after CLK falls, 2.4 ns before the next rise.

| parameter | value | where it comes from |
|---|---|---|
| CLK high, min | 4.0 ns | the architecture's budget (macro ports); readpath and checker run every cycle at 4.0 ns high (readpath: sim at five corners; checker: CI) |
| CLK low, min | 2.5 ns | the architecture's budget, set at ss_cold (review R3); readpath and checker run at 2.5 ns low, with back-to-back reads of one word (row pchlb_lead: precharge starts 0.73 ns (ss_hot) before the next rise, at least 0.31 asked) |
| CLK high, max | 20 ns | the droop bench holds a precharged local bit-line for 20 ns at ff_hot: 0.019 mV of droop; the energy bench's idle cycle holds CLK high for 20 ns |
| CLK to Q, t_access | see below | readpath, extracted |

| corner | tt | ss_hot | ss_cold | sf_hot | ff_hot |
|---|---|---|---|---|---|
| t_access (ns), limit 4.0 | 1.746 | 2.983 | 2.859 | 2.335 | 1.269 |

t_access is the CLK pin (50 %) to the last 50 % crossing of the latched outputs, worst bit, a 0
after a 1 and a 1 after a 0, word 0 of port A through rf_core, 5 fF on every Q (readpath, sim).

## Rows of the specification

| row | limit | tt | ss_hot | ss_cold | sf_hot | ff_hot | netlist | run | status |
|---|---|---|---|---|---|---|---|---|---|
| read_access (ns) | <= 4.0 | 1.746 | 2.983 | 2.859 | 2.335 | 1.269 | extracted | sim readpath | met |
| boost_peak (V over VDD) | 0.25 to 1.0 | 0.441 | 0.411 | 0.441 | 0.421 | 0.447 | schematic | sim boost | met |
| clamp_limited (mV) | <= 100 | 60.6 | 70.5 | 83.1 | 70.7 | 38.0 | schematic | sim boost | met |
| leakage_ratio | >= 20 | | | | | 39.6 | extracted (the twin: schematic) | sim leak | met |
| droop (mV) | <= 100 | | | | | 0.019 | extracted | sim droop | met |
| no_false_read | <= 0 | 0 | 0 | 0 | 0 | 0 | extracted | sim bounce, 5 samples a corner | met |
| bounce_peak (mV) | >= 150 | 195 | 202 to 203 | 207 to 208 | 193 to 197 | 188 to 189 | extracted | sim bounce | met |
| bounce_edge (ps) | <= 100 | 41 to 44 | 45 to 47 | 48 to 54 | 38 to 44 | 23 to 29 | extracted | sim bounce | met |
| read_energy (pJ) | <= 4.0 | 5.22 | | | | | extracted | sim energy | **not met** |
| idle_current (uA, a project row) | <= 2, tt | 72.1 | | | | 95.7 (printed only) | extracted | sim energy | **not met** |
| model_delay (%) | <= 15 | 1.21 | 0.61 | 1.74 | 1.91 | 0.43 | model | sim model | met |
| checkerboard (errors) | <= 0 | 0 | 0 | 0 | 0 | 0 | extracted | CI | met |
| hv_on_boost (devices) | <= 0 | 0 | | | | | schematic | sim hvcheck | met |
| twin_delay_ratio (stretch) | <= 1.15 | 2.46 | 2.47 | 2.39 | 2.39 | 2.55 | extracted (the twin: schematic) | sim twin | not met, gates nothing |
| false_read_rate (stretch): trip's margin in sigma, Gaussian mismatch assumed; count bound at 95 % | <= 1e-6 | 32.3; < 3.0e-8 | 27.5; < 3.0e-8 | 27.4; < 3.0e-8 | 25.7; < 3.0e-8 | 38.9; < 3.0e-8 | model | make model-mc on commit 09400de (10^8 samples a corner, none false) | met |
| selftest_bench (mismatches) | <= 0 | 0 of 19 cases | | | | | logic (Icarus) | CI | met |
| selftest_reset (unknown output bits) | <= 0 | 0 of 55 | | | | | logic (Icarus) | CI | met |
| selftest_routed (violations) | <= 0 | 0 | | | | | routed engine (OpenROAD, KLayout) | CI | met |
| selftest_slack_slow (ns) | >= 0 | 0.319 (slow Liberty, 1.08 V, 125 C) | | | | | routed engine | CI | met |
| selftest_slack_fast (ns) | >= 0 | 0.124 (fast Liberty, 1.32 V, -40 C) | | | | | routed engine | CI | met |

## Rows of the project (signoff/arow.toml) and of the drawn segment (signoff/rf_core.toml)

| row | limit | tt | ss_hot | ss_cold | sf_hot | ff_hot | netlist | run | status |
|---|---|---|---|---|---|---|---|---|---|
| boost_lead (ns) | >= 0 | 0.102 | 0.269 | 0.147 | 0.213 | 0.086 | extracted | sim readpath | met |
| pchlb_lead (ns) | >= 0.31 | | 0.727 | 0.784 | | | extracted | sim readpath | met |
| nand_margin (mV) | >= 200 | 544 to 589 | 489 to 533 | 539 to 577 | 438 to 484 | 572 to 614 | extracted | sim bounce | met |
| replica_margin (ns) | >= 0.1 | 0.1045 to 0.138 | 0.176 to 0.236 | 0.215 to 0.450 | 0.153 to 0.344 | 0.114 to 0.183 | extracted | CI, 10 samples a corner | met |
| replica_margin_max (ns) | <= 0.3 | 0.107 to 0.141 | 0.190 to 0.250 | **0.313 to 0.468** | 0.157 to **0.352** | 0.118 to 0.195 | extracted | CI, 10 samples a corner | **not met**: 10 of 10 samples at ss_cold, 2 of 10 at sf_hot |
| write_flip_mc (ns) | <= 1.0 | | | | 0.109 to 0.116 | | schematic | sim write, 10 samples | met |
| write_holds_mc (errors) | <= 0 | | | | 0 | | schematic | sim write, 10 samples | met |
| boost_peak_mc (V) | 0.25 to 1.0 | | | 0.43 to 0.46 | | (with ss_cold) | schematic | CI, 5 samples | met |
| clamp_limited_mc (mV) | <= 100 | | | 37 to 97 | | (with ss_cold) | schematic | CI, 5 samples | met |
| model_nand_stage (ns) | <= 0.35 | 0.183 | 0.333 | 0.330 | 0.250 | 0.122 | model | sim model | met |
| rf_core DRC, LVS | clean, matched | every leaf and rf_core | | | | | layout | `signoff run signoff/rf_core.toml --only drc,lvs,goals` | met |
| rf_core droop (mV) | <= 100 | | | | | 0.019 | extracted | sim droop (the same bench) | met |
| rf_core.area_um2 (goal) | <= 600 | 1716.1 | | | | | layout | as DRC, LVS | **not met** |

## Energy and static current

| figure | value | netlist | run |
|---|---|---|---|
| read energy, one cycle, both ports reading all-zero words, write idle, tt | 5.22 pJ (limit 4.0: **not met**) | extracted | sim energy tt |
| its shares: control, decoders, word-line drivers, replica, columns | 0.85, 0.32, 1.36, 0.52, 2.17 pJ (1.02 of the columns' is rf_core's RWLA0 driver) | extracted | as above |
| idle current, whole macro, REA = REB = WE = 0, CLK high 20 ns after four read cycles, averaged over its last 10 ns | 72.1 uA at tt (limit 2 uA: **not met**), 95.7 at ff_hot | extracted | sim energy tt, ff_hot |
| its shares: control, decoders, word-line drivers, replica, columns | tt: 0.006, 0.12, 67.5, 2.17, 2.32 uA; ff_hot: 0.29, 3.35, 82.9, 2.60, 6.60 uA | extracted | as above |
| one boost (1x load, one cycle) | 0.58 (ss_hot) to 1.01 (ff_hot) pJ; 0.78 at tt | schematic | sim boost |
| bit-line leakage of one 8-cell segment, 8 cells storing 0, RWL low, ff_hot | 255 pA (the all-sg13_lv twin: 10.1 nA) | extracted | sim leak ff_hot |
| the same over the macro's 64 segments, ff_hot | about 16 nA | | from the line above |
| idle current of one word-line driver's clamp reference | 1.04 (ss_hot) to 2.43 (ff_hot) uA; 2.10 at tt | schematic | sim boost (i_idle_ua) |
| the same over the macro's 33 drivers | 34 to 80 uA | | from the line above |

The clamp references set the macro's idle current; a register file should draw only leakage
while idle (signoff/pending, arow:spec:idle_current and budget_static_reference). Without the
drivers the macro draws 0.17 uA at tt and about 7.6 at ff_hot (a scratch copy of the energy deck
with a supply a block), under the 2 uA limit at tt.

## Bounce immunity

The bounce bench holds one column (rf_core extracted, its precharge, merge, output latch,
control, decoder, drivers and replica) on rails shared with an sg13g2_stdcell aggressor whose
size the run calibrates so that the weaker rail bounces 150 to 200 mV; it reads an all-ones word
whose other cells store zeros and a wholly unselected segment, with and without bounce, with
mismatch in every device (fixed seeds). Sim bounce, 5 samples a corner (25 in all).

| figure | value | limit |
|---|---|---|
| false reads | 0 in 25 samples | 0 |
| rail bounce, weaker rail | 188 to 208 mV | >= 150 |
| rail bounce, stronger rail | 211 to 241 mV | (budget 150 to 200: budget_bounce_window) |
| slower 10-90 % edge | 23 to 54 ps | <= 100 |
| NAND noise margin (lowest one-read LBL above the local VSS, less the NAND trip) | 438 (sf_hot) to 614 (ff_hot) mV | >= 200 |
| model: the NAND trip's margin under that bounce, in sigma of the trip (Gaussian mismatch assumed) | 25.7 (sf_hot) to 38.9 (ff_hot) | |
| model: long Monte Carlo, 10^8 samples a corner | no false read: below 3.0e-8 at 95 % confidence (one-sided) | <= 1e-6 (AROW read-path model, Long Monte Carlo: make model-mc on commit 09400de) |
| model: long Monte Carlo, 1e8 samples a corner | no false read; lowest margin 307 mV (sf_hot) | AROW read-path model, Long Monte Carlo (`make model-mc`; not re-run here) |

The histogram of the NAND margin over the 25 samples is under Curves.

## Area

The drawn segment rf_core (layout/rf_core.py; DRC clean in KLayout, LVS matched in netgen:
`signoff run signoff/rf_core.toml --only drc,lvs,goals` on commit a2106ea) is 23.10 x 74.29 um
= 1716.1 um2: the column (8 cells, rf_lblpre, rf_merge) 8.0 um wide and 39.4 um tall, and
row 0's word-line driver beside it, 15.1 um wide over the full height. Drawn leaves: rf_bitcell
8.0 x 4.0 um (32.0 um2), rf_lblpre 28.8 um2, rf_merge 30.4 um2.

The macro's area is estimated as the sum of its blocks' footprints: drawn blocks at their drawn
size (the word-line driver is drawn as a tile, 49.04 x 8.00 um, that stacks beside two rows:
`signoff run signoff/rf_core.toml`, rf_wldrv.area_um2), undrawn custom leaves at the drawn
leaves' area per device, standard cells at their LEF size over a 70 % placement density. Wiring
between blocks is not counted; the macro is not drawn.

| part | count | each (um2) | um2 | basis |
|---|---|---|---|---|
| boosted word-line drivers (32, and the replica's half-scale one counted whole) | 33 | 392.3 | 12,947 | the rf_wldrv tile as drawn |
| bit cells (256, and 15 in the replica) | 271 | 32.0 | 8,672 | rf_bitcell as drawn |
| local precharge and keeper (64, and the replica's) | 65 | 28.8 | 1,872 | rf_lblpre as drawn |
| merge NAND (32, and the replica's) | 33 | 30.4 | 1,003 | rf_merge as drawn |
| rf_rdout (33 x 14 devices), rf_wrdrv's drivers (16 x 6), rf_rdysense (6) | 564 devices | 6.58 | 3,711 | rf_lblpre and rf_merge: 59.2 um2 for 9 devices |
| clamp references rf_wlref (two ports and the replica): 11 devices and a 64 um2 MOS capacitor each | 3 | 136 | 409 | 6.58 um2 a device, the capacitor's gate area |
| sg13g2 cells: three rf_dec4, rf_ctrl, the replica's gates, 16 write-data latches | 248 cells | | 4,015 | 2,810 um2 of the kit's LEF sizes / 0.7 |
| **AROW, estimate** | | | **about 32,600** | (budget 30,000; 56,300 with the first driver's 15.1 x 74.3 um strip) |

A flip-flop register file of the kit's standard cells (256 flip-flops with their write enables
and two 16-to-1 read multiplexers of 16 bits) takes about 24,670 um2 of cells before any wiring
(an estimate from the kit's cell sizes, not a run of this project); AROW's, which counts no wiring either,
is about a third larger, while its read ports are the domino bit-lines that the specification
asks for.

The user's alternative is the kit's own 2-port SRAM. The smallest RM_IHPSG13_2P macro that
holds 16 x 16 is RM_IHPSG13_2P_64x22_c2 (64 words x 22 bits). Its two ports each read or write,
so two read ports and one write port take two instances written together. Figures from its
LEF (SIZE) and from its Liberty libraries `RM_IHPSG13_2P_64x22_c2_slow_1p08V_125C`,
`..._typ_1p20V_25C` and `..._fast_1p32V_m55C` (port A; 0.128 ns clock transition, 5.1 fF load;
read and write energy: A_CLK's internal energy with the port enabled). The kit holds no datasheet of that size; its 64 x 32 sibling's
datasheet (RM_IHPSG13_2P_64x32_c2, 52,621 um2) describes the family.

| figure | slow, 1.08 V, 125 C | typ, 1.20 V, 25 C | fast, 1.32 V, -55 C |
|---|---|---|---|
| area, one instance (LEF: 526.03 x 74.87 um) | 39,384 um2 | | |
| area, two instances for 2 read + 1 write ports | 78,768 um2 | | |
| A_CLK to A_DOUT, rise / fall (ns) | 5.163 / 5.048 | 3.065 / 3.003 | 1.884 / 1.849 |
| energy of one read, one port (pJ) | 12.13 | 14.52 | 17.65 |
| energy of one write, one port (pJ) | 15.51 | 18.95 | 23.77 |
| leakage, one instance (nW) | 163.8 | 27.4 | 77.6 |
| minimum clock pulse width (ns) | 0.40 | 0.21 | 0.12 |

Against it AROW reads in 2.98 ns at ss_hot (1.08 V, 110 C) and 1.75 ns at tt, both ports
together for 5.22 pJ at tt against two reads' 29.0 pJ, in about 56,300 um2 against 78,768;
its idle current (72 uA at tt, 96 at ff_hot) is far above the SRAM's leakage. The corners are not the same
(the kit's libraries are at 125 C and -55 C).

## Self-test

The March C- engine rtl/arow_bist.sv (AROW self-test engine: ports, March elements, bench,
flow) drives the write port and both read ports at the macro's minimum period and reports
done, fail, the failing address and port. The self-test rows above stand at one corner: the
bench is logic simulation, and the flow times the slow and fast Liberty in one run (`signoff
sim signoff/arow.toml selftest` and `... flow`; the routed engine is 351 cells in 156 x 156 um
with density fill). `make cosim` ran the engine against the transistor macro at tt over words
0 to 3: done, no fail (AROW self-test engine, Co-simulation).

## Stability

AROW holds no feedback amplifier and no self-biased block, so no stability or start-up figure
applies. Its only loops are the positive-feedback storage of the bit cells and latches and
the word-line driver's clamp, a one-shot that stops the injection through a latch once a
cycle (judged by boost_peak and clamp_limited); the clamp's reference is a diode on a static
sink, with one operating point.

## Unmet

| item | figure | pending key |
|---|---|---|
| read energy | 5.22 pJ at tt against 4.0 | arow:spec:read_energy |
| idle current | 72 uA at tt against 2 | arow:spec:idle_current |
| replica margin, late limit | DONE follows GBL by up to 0.47 ns: 10 of 10 samples over 0.3 at ss_cold, 2 of 10 at sf_hot (CI) | arow:spec:replica_margin_max |
| drawn segment area | 1716.1 um2 against the 600 planned | rf_core:goals:rf_core.area_um2 |
| twin delay ratio (stretch) | 2.39 to 2.55 against 1.15 | stretch_twin_delay_ratio |
| budgets | static reference current, boost energy, control energy, clamp level, unclamped margin, X restore, stage times, CI minutes | budget_* |

## Curves

Made by `make datasheet-plots` on commit 8fbf865 (doc/plot_datasheet.py, doc/plot_read.py, doc/plot_wave.py,
layout/plot_layout.py) from the runs named above; the boost and droop waveforms come from a
second run of the deck that `signoff sim` ran, with a wrdata line added (doc/plot_wave.py).

![boosted word line at three loads](plots/boost.png)

*The boosted word line at 0.5x, 1x and 2x the design load, tt (boost bench, schematic): the
clamp sets the peak, 0.40 to 0.46 V over VDD, whatever the load.*

![one read at ss_cold](plots/read_ss_cold.png)

*One read of word 0 on port A at ss_cold, rf_core extracted (readpath bench): the word line
passes VDD + 0.9 dV 0.15 ns before the local bit-line reaches the NAND trip.*

![read access over the corners](plots/read_access.png)

*Read access at the five corners, rf_core extracted (readpath bench), against the 4.0 ns
limit.*

![LBL droop](plots/droop.png)

*Local bit-line over the 20 ns evaluate window at ff_hot, eight unselected cells storing 0,
rf_core extracted (droop bench): the precharge's release kicks it 36 mV above VDD; the keeper
brings it back and holds it 0.019 mV below VDD.*

![NAND margin histogram](plots/nand_margin.png)

*NAND noise margin under rail bounce over the bounce bench's mismatch samples (5 a corner),
rf_core extracted, against the 200 mV of the project's row nand_margin.*

![rf_core as drawn](plots/rf_core_layout.png)

*rf_core as drawn by layout/rf_core.py, 23.10 x 74.29 um: the eight-cell column along the
left edge, row 0's word-line driver to its right, CB the large square at the lower right.*
