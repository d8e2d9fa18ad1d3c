# AROW datasheet

AROW is a 16-word x 16-bit register-file macro for IHP SG13G2: one write port, two read ports
(A, B), one clock, one supply. Reads are domino local bit-lines on 10T cells whose sg13_hv
read-select is driven by a self-limiting bootstrapped word line; a static NAND merges the two
8-cell local bit-lines of a column onto a short global bit-line, and a latch opened by a
replica of the read path holds each port's word. Every figure here is from a transistor-level
simulation in ngspice on the kit's models; none is measured silicon.

| item | value |
|---|---|
| organisation | 16 words x 16 bits, 1 write port, 2 read ports, 10T cell |
| supply, temperature | 1.08 to 1.32 V, -20 to 110 C, one supply, nothing trimmed |
| clock | CLK high evaluates (read, write), low precharges; inputs latched at CLK rise |
| read access, worst corner | 2.92 ns (ss_hot), limit 4.0 ns |
| read energy, both ports, tt | TBD_E pJ a cycle, limit 4.0 pJ: **not met** |
| drawn segment (8 cells, one port's precharge and merge, one driver) | 1716.1 um2 |
| macro, estimated from the drawn segment | about 56,000 um2 |

## Sources of the figures

All simulations are of the design at commit a2106ea (the commits after it add this datasheet,
its plots and their scripts, and change no circuit). "sim" is
`signoff sim signoff/arow.toml BENCH --corner C -j 1 --out build/signoff/ds_BENCH_C` on that
design (bounce with `--samples 3`, boost with `--samples 0`), and each figure is read from that
run's `spec/values.csv` or its log. "CI" is the sign-off run of `.ci/run` on a clean clone of
commit 53f9fca, as recorded in the README; figures of the whole-macro checker come only from
there (15 minutes a corner), so they predate the word-line driver's re-sizing (commit f85747e).
Netlist: **extracted** is rf_core's extraction inside the schematic levels above it;
**schematic** is the hand-written netlists alone; **model** is the Python read-path model
(model/), which characterises rf_core's extraction.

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

Input path: the pin, the input latches (kit D latches, transparent while LG is high) in the
three decoders and the sixteen write-data latches; LG falls one gate after CLK rises. Setup and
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
| setup to CLK rise | WA, WD, WE | 0.285 | 0.496 | TBD | ns, min |
| setup to CLK rise | RAA, REA | 0.285 | 0.496 | TBD | ns, min |
| setup to CLK rise | RAB, REB | 0.285 | 0.496 | TBD | ns, min |
| hold after CLK rise | WA, WD, WE | 0.035 | 0.043 | TBD | ns, min |
| hold after CLK rise | RAA, REA | 0.035 | 0.043 | TBD | ns, min |
| hold after CLK rise | RAB, REB | 0.035 | 0.043 | TBD | ns, min |

Run: `make timing` on commit TBD_C (build/timing/timing.md). The macro benches change their
inputs at CLK rise + 0.10 ns and 0.1 ns after CLK falls (readpath, checker), inside these
windows.

| parameter | value | where it comes from |
|---|---|---|
| CLK high, min | 4.0 ns | the architecture's budget (macro ports); readpath and checker run every cycle at 4.0 ns high (readpath: sim at five corners; checker: CI) |
| CLK low, min | 2.5 ns | the architecture's budget, set at ss_cold (review R3); readpath and checker run at 2.5 ns low, with back-to-back reads of one word (row pchlb_lead: precharge starts 0.73 ns (ss_hot) before the next rise, at least 0.31 asked) |
| CLK high, max | 20 ns | the droop bench holds a precharged local bit-line for 20 ns at ff_hot: 0.019 mV of droop |
| CLK to Q, t_access | see below | readpath, extracted |

| corner | tt | ss_hot | ss_cold | sf_hot | ff_hot |
|---|---|---|---|---|---|
| t_access (ns), limit 4.0 | 1.728 | 2.922 | 2.788 | 2.295 | 1.255 |

t_access is the CLK pin (50 %) to the last 50 % crossing of the latched outputs, worst bit, a 0
after a 1 and a 1 after a 0, word 0 of port A through rf_core, 5 fF on every Q (readpath, sim).

## Rows of the specification

| row | limit | tt | ss_hot | ss_cold | sf_hot | ff_hot | netlist | run | status |
|---|---|---|---|---|---|---|---|---|---|
| read_access (ns) | <= 4.0 | 1.728 | 2.922 | 2.788 | 2.295 | 1.255 | extracted | sim readpath | met |
| boost_peak (V over VDD) | 0.25 to 1.0 | 0.441 | 0.411 | 0.441 | 0.421 | 0.447 | schematic | sim boost | met |
| clamp_limited (mV) | <= 100 | 60.6 | 70.5 | 83.1 | 70.7 | 38.0 | schematic | sim boost | met |
| leakage_ratio | >= 20 | | | | | 39.6 | extracted (the twin: schematic) | sim leak | met |
| droop (mV) | <= 100 | | | | | 0.019 | extracted | sim droop | met |
| no_false_read | <= 0 | TBD | | | | | extracted | sim bounce, 3 samples a corner | TBD |
| bounce_peak (mV) | >= 150 | TBD | | | | | extracted | sim bounce | TBD |
| bounce_edge (ps) | <= 100 | TBD | | | | | extracted | sim bounce | TBD |
| read_energy (pJ) | <= 4.0 | TBD_E | | | | | extracted | sim energy | **not met** |
| model_delay (%) | <= 15 | TBD | | | | | model | sim model | TBD |
| checkerboard (errors) | <= 0 | 0 | 0 | 0 | 0 | 0 | extracted | CI, commit 53f9fca | met |
| hv_on_boost (devices) | <= 0 | TBD | | | | | schematic | sim hvcheck | TBD |
| twin_delay_ratio (stretch) | <= 1.15 | TBD | | | | | extracted (the twin: schematic) | sim twin | not met, gates nothing |
| false_read_rate (stretch) | <= 1e-6 | TBD | | | | | model | sim model | TBD |
| selftest_bench, _reset, _routed, _slack_slow, _slack_fast | | | | | | | | | not built (signoff/pending) |

## Rows of the project (signoff/arow.toml) and of the drawn segment (signoff/rf_core.toml)

| row | limit | tt | ss_hot | ss_cold | sf_hot | ff_hot | netlist | run | status |
|---|---|---|---|---|---|---|---|---|---|
| boost_lead (ns) | >= 0 | 0.102 | 0.269 | 0.147 | 0.213 | 0.086 | extracted | sim readpath | met |
| pchlb_lead (ns) | >= 0.31 | | 0.727 | 0.784 | | | extracted | sim readpath | met |
| nand_margin (mV) | >= 200 | TBD | | | | | extracted | sim bounce | TBD |
| replica_margin (ns) | >= 0.1 | TBD | | | | | extracted | sim bounce | TBD |
| replica_margin_max (ns) | <= 0.3 | TBD | | | | | extracted | sim bounce | TBD |
| write_flip_mc (ns) | <= 1.0 | | | | TBD | | schematic | sim write, 10 samples | TBD |
| write_holds_mc (errors) | <= 0 | | | | TBD | | schematic | sim write, 10 samples | TBD |
| boost_peak_mc (V) | 0.25 to 1.0 | | | 0.41 to 0.46 | | 0.41 to 0.46 | schematic | CI, commit 53f9fca, 5 samples | met |
| clamp_limited_mc (mV) | <= 100 | | | 5 to 93 | | 5 to 93 | schematic | CI, commit 53f9fca, 5 samples | met |
| model_nand_stage (ns) | <= 0.35 | TBD | | | | | model | sim model | TBD |
| rf_core DRC, LVS | clean, matched | every leaf and rf_core | | | | | layout | `signoff run signoff/rf_core.toml --only drc,lvs,goals` | met |
| rf_core droop (mV) | <= 100 | | | | | 0.019 | extracted | sim droop (the same bench) | met |
| rf_core.area_um2 (goal) | <= 600 | 1716.1 | | | | | layout | as DRC, LVS | **not met** |

## Energy and static current

TBD

## Bounce immunity

TBD

## Area

TBD

## Stability

AROW holds no feedback amplifier and no self-biased block: its loops are the bit cell's and the
latches' positive-feedback storage and the word-line driver's clamp, which acts once a cycle
and is judged by the boost rows. No stability or start-up figure applies.

## Unmet

| item | figure | pending key |
|---|---|---|
| read energy | TBD_E pJ at tt against 4.0 | arow:spec:read_energy |
| replica margin | TBD | arow:spec:replica_margin, replica_margin_max |
| drawn segment area | 1716.1 um2 against the 600 planned | rf_core:goals:rf_core.area_um2 |
| twin delay ratio (stretch) | TBD against 1.15 | stretch_twin_delay_ratio |
| self-test engine | not built | march_cminus_engine, arow:spec:selftest_* |
| budgets | static reference current, boost energy, clamp level, unclamped margin, X restore, stage times, CI minutes | budget_* |

## Curves

TBD
