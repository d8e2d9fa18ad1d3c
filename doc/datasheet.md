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
| read access, worst corner | 3.31 ns (ss_hot), limit 4.0 ns |
| read energy, tt, both ports reading the same two all-zero words every cycle, no input change | 3.69 pJ a cycle, limit 4.0 pJ; more when the read addresses change: 4.09, over the limit, with every address bit changing (Energy) |
| idle current, tt | 0.23 uA (leakage; no block draws static current), limit 2 uA (a project row) |
| drawn segment (8 cells, one port's precharge and merge, one driver tile) | 2283.8 um2 (the driver tile 49.04 x 8.00 um) |
| macro, estimated from the drawn tiles | about 32,600 um2 |

## Sources of the figures

"CI" is the sign-off run of `.ci/run` on a clean clone of commit 2ddcae0 (AROW, Results): every
row of the specification and of the project below is its figure, read from that run's logs
(build/signoff/arow/spec/BENCH/CORNER). The commits after it change documents, the pending list
and the layout plot only. "sim" is `signoff sim signoff/arow.toml BENCH --corner C -j 1` on the
design named. "A copy of the BENCH bench" is `signoff sim` on an uncommitted copy of that
bench on the commit named, changed only as its sentence says (the 1 ms copy of the boost bench
also writes its measure windows as numbers, since ngspice rounds a substituted time to six
digits; its lead and stage times were void and are not quoted). Figures marked with commit a2106ea or b96ed7f are of the design before the
word-line driver was rebuilt (its first driver: a static clamp reference in every driver and a
12 x 12 um accumulation-mode CB) and are named so where they stand: the pin timing (make
timing, after the control's rework) and the co-simulation.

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
| CLK low, min | 2.5 ns | the architecture's budget, set at ss_cold (review R3); readpath and checker run at 2.5 ns low, with back-to-back reads of one word (row pchlb_lead: precharge starts 0.50 ns (ss_hot) before the next rise, at least 0.31 asked; CI) |
| CLK high, max | 20 ns | the droop bench holds a precharged local bit-line for 20 ns at ff_hot: 0.019 mV of droop; the energy bench's idle cycle holds CLK high for 20 ns |
| CLK to Q, t_access | see below | readpath, extracted |

| corner | tt | ss_hot | ss_cold | sf_hot | ff_hot |
|---|---|---|---|---|---|
| t_access (ns), limit 4.0 | 1.993 | 3.310 | 3.130 | 2.619 | 1.445 |

t_access is the CLK pin (50 %) to the last 50 % crossing of the latched outputs, worst bit, a 0
after a 1 and a 1 after a 0, word 0 of port A through rf_core, 5 fF on every Q (readpath, CI). The replica's 18 fF of margin
(macro/rf_replica.sp), which keeps DONE at least 0.1 ns after the slowest column's GBL with the
rebuilt driver, adds about 0.3 ns against the 8 fF before.

## Rows of the specification

| row | limit | tt | ss_hot | ss_cold | sf_hot | ff_hot | netlist | run | status |
|---|---|---|---|---|---|---|---|---|---|
| read_access (ns) | <= 4.0 | 1.993 | 3.310 | 3.130 | 2.619 | 1.445 | extracted | CI | met |
| boost_peak (V over VDD), a port that read within the last 1 us; after a long idle the first boosts are higher (Stability) | 0.25 to 1.0 | 0.428 | 0.396 | 0.410 | 0.420 | 0.463 | schematic | CI | met |
| clamp_limited (mV), one bit-line of the row discharging, the others held at VDD, a port that read within the last 1 us; a row reading all zeros spreads more | <= 100 | 65.1 | 66.1 | 60.4 | 71.0 | 69.3 | schematic | CI | met as benched; **not met** after a long idle at tt, ss_hot, ss_cold and sf_hot (Stability) |
| leakage_ratio | >= 20 |  |  |  |  | 39.6 | extracted (the twin: schematic) | CI | met |
| droop (mV) | <= 100 |  |  |  |  | 0.019 | extracted | CI | met |
| no_false_read | <= 0 | 0 | 0 | 0 | 0 | 0 | extracted | CI, 10 samples a corner | met |
| bounce_peak (mV) | >= 150 | 200 to 207 | 210 to 214 | 212 to 215 | 200 to 206 | 198 to 202 | extracted | CI, 10 samples a corner | met |
| bounce_edge (ps) | <= 100 | 38 to 41 | 41 to 43 | 43 to 53 | 34 to 49 | 30 to 36 | extracted | CI, 10 samples a corner | met |
| read_energy (pJ), the same two all-zero words every cycle, no input change | <= 4.0 | 3.69 |  |  |  |  | extracted | CI | met as benched; **not met** with every address bit changing: 4.09 (Energy) |
| idle_current (uA, a project row) | <= 2, tt | 0.23 |  |  |  |  | extracted | CI | met (ff_hot printed only) |
| model_delay (%) | <= 15 | 0.80 | 0.56 | 1.03 | 1.91 | 0.40 | model | CI | met |
| checkerboard (errors) | <= 0 | 0 | 0 | 0 | 0 | 0 | extracted | CI | met |
| hv_on_boost (devices) | <= 0 | 0 |  |  |  |  | schematic | CI | met |
| twin_delay_ratio (stretch) | <= 1.15 | 2.46 | 2.46 | 2.35 | 2.40 | 2.53 | extracted (the twin: schematic) | CI | not met, gates nothing |
| false_read_rate (stretch): trip's margin in sigma, Gaussian mismatch assumed; count bound at 95 % | <= 1e-6 | 32.3; < 3.0e-8 | 27.5; < 3.0e-8 | 27.4; < 3.0e-8 | 25.7; < 3.0e-8 | 38.9; < 3.0e-8 | model | make model-mc on commit 09400de (10^8 samples a corner, none false) | met |
| selftest_bench (mismatches) | <= 0 | 0 of 23 cases | | | | | logic (Icarus) | CI | met |
| selftest_reset (unknown output bits) | <= 0 | 0 | | | | | logic (Icarus) | CI | met |
| selftest_routed (violations) | <= 0 | 0 | | | | | routed engine (OpenROAD, KLayout) | CI | met |
| selftest_slack_slow (ns) | >= 0 | 0.309 (slow Liberty, 1.08 V, 125 C) | | | | | routed engine | CI | met |
| selftest_slack_fast (ns) | >= 0 | 0.140 (fast Liberty, 1.32 V, -40 C) | | | | | routed engine | CI | met |

## Rows of the project (signoff/arow.toml) and of the drawn segment (signoff/rf_core.toml)

| row | limit | tt | ss_hot | ss_cold | sf_hot | ff_hot | netlist | run | status |
|---|---|---|---|---|---|---|---|---|---|
| boost_lead (ns) | >= 0 | 0.034 | 0.115 | 0.037 | 0.119 | 0.053 | extracted | CI | met |
| pchlb_lead (ns) | >= 0.31 |  | 0.503 | 0.571 |  |  | extracted | CI | met |
| nand_margin (mV) | >= 200 | 521 to 570 | 462 to 506 | 519 to 566 | 412 to 451 | 544 to 585 | extracted | CI, 10 samples a corner | met |
| replica_margin (ns) | >= 0.1 | 0.172 to 0.227 | 0.171 to 0.373 | 0.126 to 0.170 | 0.564 to 0.611 | 0.343 to 0.376 | extracted | CI, 10 samples a corner | met |
| replica_margin_max (ns) | <= 0.3 | 0.173 to 0.227 | 0.175 to 0.373 | 0.129 to 0.172 | 0.566 to 0.619 | 0.346 to 0.379 | extracted | CI, 10 samples a corner | **not met** |
| write_flip_mc (ns) | <= 1.0 |  |  |  | 0.109 to 0.116 |  | schematic | CI, 10 samples | met |
| write_holds_mc (errors) | <= 0 |  |  |  | 0 |  | schematic | CI, 10 samples | met |
| boost_peak_mc (V), conditions as boost_peak's | 0.25 to 1.0 |  |  | 0.405 to 0.417 |  | 0.452 to 0.482 | schematic | CI, 5 samples | met |
| clamp_limited_mc (mV), load as clamp_limited's | <= 100 |  |  | 38.2 to 78.3 |  | 46.9 to 79.1 | schematic | CI, 5 samples | met |
| model_nand_stage (ns) | <= 0.35 | 0.170 | 0.314 | 0.305 | 0.239 | 0.114 | model | CI | met |
| rf_core DRC, LVS | clean, matched | every leaf and rf_core | | | | | layout | `signoff run signoff/rf_core.toml` on commit 2ddcae0, and CI | met |
| rf_core droop (mV) | <= 100 | | | | | 0.019 | extracted | sim droop (the same bench) | met |
| rf_core.area_um2 (goal) | <= 600 | 2283.8 | | | | | layout | as DRC, LVS | **not met** |
| rf_wldrv tile (architecture) | <= 8.0 um tall, <= 300 um2 | 8.00 um, 392.3 um2 | | | | | layout | as DRC, LVS (rf_wldrv.area_um2) | height met, area **not met** |

## Energy and static current

| figure | value | netlist | run |
|---|---|---|---|
| read energy, one cycle, tt, write idle: word 0 on A and word 1 on B, both all zeros, read in every cycle, no input change | 3.69 pJ (limit 4.0) | extracted | CI |
| its shares: control, decoders, word-line drivers, replica, columns | 0.86, 0.24, 0.53, 0.39, 1.68 pJ (the columns' share holds rf_core's RWLA0 driver, one boost) | extracted | CI |
| idle current, whole macro, REA = REB = WE = 0, CLK high 20 ns after four read cycles, averaged over its last 10 ns | 0.23 uA at tt (limit 2 uA); 9.87 uA at ff_hot | extracted | CI |
| its shares at tt: control, decoders, word-line drivers, replica, columns | 0.005, 0.114, 0.057, 0.007, 0.046 uA: leakage alone | extracted | CI |
| one boost (1x load, one cycle, with its clamp reference's share) | 0.36 (ss_cold, ss_hot) to 0.58 (ff_hot) pJ; 0.46 at tt | schematic | CI (boost e_1x_pj) |
| the clamp reference's share of it | 0.011 (ss_hot) to 0.026 (ff_hot) pJ; 0.020 at tt | schematic | CI (boost e_ref_pj) |
| idle current of one word-line driver and of its reference (RS low, the port not reading) | under 0.08 and 0.02 uA at every corner | schematic | CI (boost i_idle_ua, i_ref_idle_ua) |
| bit-line leakage of one 8-cell segment, 8 cells storing 0, RWL low, ff_hot | 255 pA (the all-sg13_lv twin: 10.1 nA) | extracted | CI (leak) |

A cycle in which the read addresses change costs more, the decoders' share most; with every
address bit changing on both ports it exceeds the 4.0 pJ limit: 4.09 pJ at tt, decoders 0.63
(a copy of the energy deck reading words 0, 15, 0, 15 on A and 15, 0, 15, 0 on B, `signoff sim
signoff/arow.toml energy --corner tt` on commit 4b3eeab; signoff/pending,
energy_address_change). The committed energy bench does not measure it.

No block draws static current: the clamp references (rf_wlref) conduct only while their port
reads (CKE and the port's latched enable), and hold GC on their capacitor in between.

## Bounce immunity

The bounce bench holds one column (rf_core extracted, its precharge, merge, output latch,
control, decoder, drivers and replica) on rails shared with an sg13g2_stdcell aggressor whose
size the run calibrates so that the weaker rail bounces 150 to 200 mV; it reads an all-ones word
whose other cells store zeros and a wholly unselected segment, with and without bounce, with
mismatch in every device (fixed seeds). CI: 10 samples a corner (50 in all).

| figure | value | limit |
|---|---|---|
| false reads | 0 in 50 samples | 0 |
| rail bounce, weaker rail | 198 to 215 mV | >= 150 |
| rail bounce, stronger rail | 215 to 255 mV | (budget 150 to 200: budget_bounce_window) |
| slower 10-90 % edge | 30 to 53 ps | <= 100 |
| NAND noise margin (lowest one-read LBL above the local VSS, less the NAND trip) | 412 (sf_hot) to 585 (ff_hot) mV | >= 200 |
| model: the NAND trip's margin under that bounce, in sigma of the trip (Gaussian mismatch assumed) | 25.7 (sf_hot) to 38.9 (ff_hot) (model bench, CI) | |
| model: long Monte Carlo, 10^8 samples a corner | no false read: below 3.0e-8 at 95 % confidence (one-sided) | <= 1e-6 (AROW read-path model, Long Monte Carlo: make model-mc on commit 09400de) |

AROW against its all-sg13_lv, unboosted twin under the same bounce (`make bounce-twin` on commit
6f3afe7, whose circuits are those of commit 2ddcae0; the nominal run and 2 mismatch samples a
corner; the twin's column, drivers and replica all sg13_lv, its rows with the twin's select
gates; the method in the document AROW and its twin under the same bounce):

| column | corner | runs | false reads | lost zeros | aggressor cells | bounce, weaker / stronger rail (mV) | NAND margin, nominal (mV) | NAND margin, lowest (mV) | replica margin (ns) |
|---|---|---|---|---|---|---|---|---|---|
| AROW (rf_core extracted) | sf_hot | 3 | 0 | 0 | 76 to 77 | 201 to 203 / 217 to 219 | 440 | 425 | 0.564 to 0.600 |
| AROW (rf_core extracted) | ff_hot | 3 | 0 | 0 | 63 to 64 | 198 to 200 / 251 to 255 | 571 | 555 | 0.343 to 0.372 |
| twin (all sg13_lv, unboosted) | sf_hot | 3 | 0 | 0 | 73 | 214 / 230 to 232 | 473 | 465 | 0.168 to 0.181 |
| twin (all sg13_lv, unboosted) | ff_hot | 3 | 0 | 0 | 63 | 240 to 241 / 286 to 288 | 581 | 573 | 0.221 to 0.225 |

The twin passes the same bounce as well: no false read, and its NAND margin is 30 mV above
AROW's at sf_hot and 10 mV above at ff_hot in this run, under a weaker-rail bounce 10 to 40 mV
larger. What the sg13_hv select buys here is the bit-line leakage (39.6 times less than the
twin's at ff_hot, row leakage_ratio) and with it the droop over a long evaluate window, not the
NAND margin under this bounce; the twin reads 2.35 to 2.54 times faster (twin_delay_ratio).

The histogram of the NAND margin under Curves is of 3 runs a corner (make datasheet-plots).

## Area

The drawn segment rf_core (layout/rf_core.py; DRC clean in KLayout, LVS matched in netgen:
`signoff run signoff/rf_core.toml` on commit 2ddcae0, and CI) is 58.0 x 39.4 um = 2283.8 um2:
the column (8 cells, rf_lblpre, rf_merge) 8.0 um wide and 39.4 um tall, and row 0's word-line
driver tile, 49.04 x 8.00 um (392.3 um2), beside rows 0 and 1; the box's space above the tile is
where the macro stacks the other rows' tiles. The tile abuts itself by translation (rails, the
VDD well and the VDD, VSS and GC straps run its full height). Drawn leaves: rf_bitcell 8.0 x
4.0 um (32.0 um2), rf_lblpre 28.8 um2, rf_merge 30.4 um2.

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

Against it AROW reads in 3.31 ns at ss_hot (1.08 V, 110 C) and 1.99 ns at tt, both ports
together for 3.69 pJ at tt (the same two words every cycle) against two reads' 29.0 pJ, in
about 32,600 um2 against 78,768; its idle current (0.23 uA at tt, 9.9 at ff_hot) is 0.28 uW
at tt, about ten times one SRAM instance's 27 nW there, and about what the architecture states
for a flip-flop register file of the kit's cells (0.28 uW at typical). The corners are not the
same (the kit's libraries are at 125 C and -55 C).

## Self-test

The March C- engine rtl/arow_bist.sv (AROW self-test engine: ports, March elements, bench,
flow) drives the write port and both read ports at the macro's minimum period and reports
done, fail, the failing address and port. The self-test rows above stand at one corner: the
bench is logic simulation, and the flow times the slow and fast Liberty in one run (`signoff
sim signoff/arow.toml selftest` and `... flow`; the routed engine is 340 cells with density
fill). The engine compares each read while its own word is on Q; 23 bench cases, four of them
coupling faults that only the last March element detects, with the failing word named. `make
cosim` ran the engine of the two-stage compare (before that fix) against the transistor macro
of the first word-line driver at tt over words 0 to 3: done, no fail (AROW self-test engine,
Co-simulation); it was not run again.

## Stability

AROW holds no feedback amplifier, so no stability figure applies. Its only loops are the
positive-feedback storage of the bit cells and latches and the word-line driver's clamp, a
one-shot that stops the injection through a latch once a cycle (judged by boost_peak and
clamp_limited). The clamp references (rf_wlref) are a diode on a sink with one operating point,
on only while their port reads; they hold GC on about 1 pF between reads. That capacitor is a
PMOS to VDD, so GC (the replica's as well) starts near VDD at power-up and drifts toward VDD
while its port does not read. The clamp trips at GC plus a threshold: the first boosts after
power-up or a long idle are higher, the reads faster and the read energy higher than the
settled figures above, until the port's reads have brought GC back to its level. The project's
benches start GC settled and read after 1 us of idle at most. After 1 ms of idle (a copy of the
boost bench with T0 = 1 ms and a 100 ns step ceiling through the idle, `signoff sim
signoff/arow.toml boost --corner tt,ss_hot,ss_cold,sf_hot,ff_hot --samples 0` on commit
4b3eeab; a 10 ns ceiling gave the same figures at sf_hot):

| figure, first read after 1 ms of idle | tt | ss_hot | ss_cold | sf_hot | ff_hot | settled (CI) |
|---|---|---|---|---|---|---|
| GC above its settled level at the injection (mV) | 249 | 152 | 129 | 529 | 489 | at most 11.8 after 1 us (ff_hot) |
| boost, 1x load (V over VDD), limit 0.25 to 1.0 | 0.616 | 0.510 | 0.515 | 0.710 | 0.795 | 0.396 to 0.463 |
| spread over 0.5x to 2x load (mV), limit 100 | 69.7 | 73.5 | 77.1 | **108.1** | 86.8 | 60.4 to 71.0 |
| one 1x boost with its reference (pJ) | 0.50 | 0.38 | 0.38 | 0.43 | 0.64 | 0.46 at tt |
| back-to-back second boost, 1x (V over VDD) | 0.602 | 0.498 | 0.504 | 0.690 | 0.760 | |

The 2x load no longer reaches the raised clamp level at sf_hot and ff_hot (the unclamped 2x
boost 0.124 and 0.079 V below the 0.5x boost), so its spread follows the load. These 1 ms
figures are not the worst: GC keeps drifting for seconds at the cold corners, until it reaches
its idle level near VDD. After such a long idle clamp_limited fails at tt, ss_hot, ss_cold and
sf_hot, and at ss_cold the clamp no longer fires at the design load, so the boost there is set
by the word line's load (signoff/pending, clamp_after_idle).

## Unmet

| item | figure | pending key |
|---|---|---|
| replica margin, late limit | DONE follows GBL by up to 0.62 ns: 22 of 50 samples over 0.3 (every one at sf_hot and ff_hot, 2 of 10 at ss_hot; CI) | arow:spec:replica_margin_max |
| drawn segment area | 2283.8 um2 against the 600 planned | rf_core:goals:rf_core.area_um2 |
| word-line driver tile | 392.3 um2 against 300 (8.00 um tall, met) | budget_driver_tile |
| macro area, estimated | about 32,600 um2 against 30,000 | budget_macro_area |
| clamp_limited after a long idle | fails at tt, ss_hot, ss_cold and sf_hot; at ss_cold the clamp does not fire at the design load (Stability) | clamp_after_idle |
| read energy, changing addresses | 4.09 pJ at tt with every address bit changing on both ports, against 4.0 (a copy of the energy deck; Energy) | energy_address_change |
| twin delay ratio (stretch) | 2.35 to 2.54 against 1.15 (CI) | stretch_twin_delay_ratio |
| budgets | boost energy (0.46 pJ against 0.45, its logic 0.18 against 0.1), control energy, clamp level, X restore, stage times, CI minutes | budget_* |

## Curves

Made by `make -j 8 datasheet-plots DS_BOUNCE_SAMPLES=2` on commit add7103, whose circuits are those
of commit 2ddcae0 (doc/plot_datasheet.py, doc/plot_read.py, doc/plot_wave.py,
layout/plot_layout.py) from the runs named above; the boost and droop waveforms come from a
second run of the deck that `signoff sim` ran, with a wrdata line added (doc/plot_wave.py).

![boosted word line at three loads](plots/boost.png)

*The boosted word line at 0.5x, 1x and 2x the design load, tt, in the first read after 1 us of
idle (boost bench, schematic): the clamp sets the peak, 0.39 to 0.46 V over VDD at the three
loads.*

![one read at ss_cold](plots/read_ss_cold.png)

*One read of word 0 on port A at ss_cold, rf_core extracted (readpath bench): the word line
passes VDD + 0.9 dV 0.04 ns before the local bit-line reaches the NAND trip.*

![read access over the corners](plots/read_access.png)

*Read access at the five corners, rf_core extracted (readpath bench), against the 4.0 ns
limit.*

![LBL droop](plots/droop.png)

*Local bit-line over the 20 ns evaluate window at ff_hot, eight unselected cells storing 0,
rf_core extracted (droop bench): the precharge's release kicks it 36 mV above VDD; the keeper
brings it back and holds it 0.019 mV below VDD.*

![NAND margin histogram](plots/nand_margin.png)

*NAND noise margin under rail bounce over the bounce bench's runs (the nominal one and 2
mismatch samples a corner), rf_core extracted, against the 200 mV of the project's row
nand_margin.*

![rf_core as drawn](plots/rf_core_layout.png)

*rf_core as drawn by layout/rf_core.py, 58.0 x 39.4 um: the eight-cell column along the left
edge, row 0's word-line driver tile (49.04 x 8.00 um) beside rows 0 and 1, CB's ten fingers at
its right end (layout/plot_layout.py on commit 2ddcae0).*
