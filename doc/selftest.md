# March C- self-test engine

`rtl/arow_bist.sv` tests AROW through its own pins: it drives the write port and both read
ports, compares QA and QB on every read, and reports the first mismatch. It runs on the
macro's CLK at the macro's minimum period (high 4.0 ns, low 2.5 ns).

## Ports

| port | dir | meaning |
|---|---|---|
| CLK | in | the macro's CLK |
| rst_n | in | reset, low active: asserted asynchronously, to be released synchronously to CLK; every output is defined once it is low |
| start | in | sampled at CLK rise while the engine is not busy: starts a test (held high, the test repeats) |
| WA[3:0], WD[15:0], WE | out | to the macro's write port |
| RAA[3:0], REA, RAB[3:0], REB | out | to the macro's read ports; both read the same word in a read cycle |
| QA[15:0], QB[15:0] | in | from the macro's read ports |
| busy | out | a test is running |
| done | out | the last test ended (pass or first fail); cleared by the next start |
| fail | out | the last test found a mismatch |
| fail_addr[3:0] | out | the word of the first mismatching read |
| fail_port[1:0] | out | the ports that mismatched in that read: bit 0 port A, bit 1 port B |
| fail_elem[2:0] | out | the March element of that read (0 to 5, as below) |

Parameter LAST (default 15): the last word tested; the co-simulation uses 3.

## Timing against the macro

The sequencer advances at CLK rise. The macro's inputs are registered at CLK fall, so they
change in the low phase, 2.5 ns before the rise that latches them, and are held for the whole
high phase (the macro's pins need a short hold after the rise). A read latched at rise k gives
QA/QB within the 4.0 ns access (t_access), and the macro holds them until the next read of that
port changes them, no sooner than t_access after the next rise (1.26 ns at ff_hot, the fastest
corner in the AROW datasheet). The engine keeps one stage for the read in flight (c_rd, c_exp,
c_addr, c_elem), loaded at rise k from the operation that it drove at the fall before, and
compares QA/QB with it at rise k+1: 2.5 ns after the latest access and before the earliest
change, in the last element M5 (a read on every cycle) as in the others. One operation a
cycle, so no cycle reads and writes the same word; the cycles without a read leave the ports
disabled, and the bench's model holds their Q as the specification says.

An earlier engine kept two such stages and compared a read at rise k+2, where QA/QB hold it
only when the cycle after it is a write; in M5 each compare saw the next read's word, M5's first
read (word 15) was never compared, and a fault found in M5 was reported at the word before it
in the sweep (Design failures, item 58).

## March elements

Data backgrounds: the all-0 and the all-1 word only.

| element | order | operations | read expects | writes |
|---|---|---|---|---|
| M0 | up (0 to 15) | w0 | | 0x0000 |
| M1 | up | r0, w1 | 0x0000 | 0xFFFF |
| M2 | up | r1, w0 | 0xFFFF | 0x0000 |
| M3 | down (15 to 0) | r0, w1 | 0x0000 | 0xFFFF |
| M4 | down | r1, w0 | 0xFFFF | 0x0000 |
| M5 | down | r0 | 0x0000 | |

160 operations (80 writes, 80 reads on each port); a whole test takes 161 cycles from start to
done, 1.05 us at 6.5 ns: done rises at the rise that compares the last read.

## Bench

`rtl/tb/arow_bist_tb.sv` runs the engine around `rtl/tb/arow_model.sv`, a behavioural model of
the macro: inputs latched at CLK rise, Q unknown from 1.0 ns after the rise until the 4.0 ns
access, a disabled port holding its word. The model counts protocol errors (an input unknown or
changing within 0.5 ns of a rise, a read and a write of one word in one cycle, a read of a word
never written) and tags each port's Q with the address of the read that it answers (no tag while
Q is unknown). At each rise where the engine compares a read, the bench counts a compare of an
unknown Q and a compare whose Q answers another read than the engine's (a late or early
compare), and it counts the compares. Each case plants one fault in the model; a case is a miss
if the report (done, fail, address, ports, element) differs from the one expected, if a
protocol error, an unknown or a misplaced compare occurred, if a read went uncompared (all
reads compared, but for the one that the macro latches at the rise of a failing compare, after
which the engine stops), or, without a fault, if the operations are not 80 writes and 80 reads
a port.

| case | fault planted | expected report |
|---|---|---|
| clean, clean_powerup_ones | none (power-up unknown / all ones) | pass |
| sa0_w5_b3, sa0_w0_b0 | cell stuck at 0 | fail in M2 at that word, both ports |
| sa1_w10_b15, sa1_w15_b7 | cell stuck at 1 | fail in M1 at that word, both ports |
| tf_up_w7_b0 | rising transition fails | M2, word 7, both ports |
| tf_down_w12_b8 | falling transition fails | M3, word 12, both ports |
| tf_down_w12_b8_ones | as above, power-up all ones | M1, word 12, both ports |
| cfid_up1_a3_v9 | word 3 rising sets word 9 | M1, word 9 |
| cfid_up1_a9_v3 | word 9 rising sets word 3 | M3, word 3 (only a down element reaches it) |
| cfid_down0_a2_v6 | word 2 falling clears word 6 | M2, word 6 |
| cfid_down0_a14_v8 | word 14 falling clears word 8 | M4, word 8 |
| cfin_down_a13_v1 | word 13 falling inverts word 1 | M3, word 1 |
| cfid_down1_a3_v15 | word 3 falling sets word 15 | M5, word 15 (M5's first read; only M5 finds it) |
| cfid_down1_a2_v8 | word 2 falling sets word 8 | M5, word 8 (only M5) |
| cfid_down1_a0_v1 | word 0 falling sets word 1 | M5, word 1 (M5's last read but one; only M5) |
| cfid_down1_a7_v12_ones | word 7 falling sets word 12, power-up all ones | M5, word 12 (only M5) |
| qa_b6_stuck1 | port A's Q bit 6 stuck at 1 | M1, word 0, port A alone |
| qb_b11_stuck0 | port B's Q bit 11 stuck at 0 | M2, word 0, port B alone |
| qb_latch_stuck | port B's output latch never opens | M2, word 0, port B alone |
| raa_b2_stuck0 | port A's address bit 2 stuck at 0 | M1, word 4, port A alone |
| wa_b1_stuck1_ones | write address bit 1 stuck at 1, power-up all ones | M1, word 0, both ports |

In the four M5 cases the aggressor, below the victim, falls in M2 while the victim still holds
1 and again in M4 after the victim's own w0, so M5 is the first element to read the victim
after a disturbance it can see. On this bench the earlier engine (two stages) missed 6 cases:
it let cfid_down1_a3_v15 pass, reported the other three M5 cases one word up (9, 2 and 13), and
counted 15 misplaced compares in each clean case, one for each of M5's reads but the last.

The reset test starts from power-up (every register unknown), asserts rst_n, and counts the
engine's 55 output bits that are unknown right after it, after two rises under reset and after
two rises past its release.

The planted fault `march_m3_up` (tests/faults/march_m3_up.patch) makes M3 sweep up; the
bench's case cfid_up1_a9_v3 then goes unreported, and the row selftest_bench fails.

## Flow

`flow/run_flow.sh` runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2,
`flow/config.mk`) in `build/flow` (under signoff, in its run folder): repair at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, hold margin 0.1 ns, clock-tree leaves of 8,
tracks on the cells' grid, NUM_CORES 2. `flow/fill.py` then fills the final GDS, and the
platform's KLayout DRC reads the filled one. The script prints the routing DRC count, the nets
that the antenna check finds, the KLayout DRC count and their sum as `violations`, then the
worst setup and hold slack of the routed design at each corner (`flow/sta.tcl`: one Liberty
loaded, clocks propagated, the flow's extracted parasitics, 5 % derate early and late).
`flow/arow_bist.sdc` gives the reasons for its port delays.

### Density fill

The platform's deck bounds each layer's density over the whole layout: Activ 35 to 55 %, GatPoly
at least 15 %, Metal1 to Metal5 35 to 60 %, TopMetal1 and 2 25 to 70 %; its 800 um window rules
(Activ 25 to 65 %, Metal1 to Metal5 25 to 75 %) clip the window to the layout, so on this block
they judge the same figure. `flow/fill.py` (KLayout, in batch) draws the fill on the kit's
filler datatype 22, kept from the drawn shapes and from the layout's edge by the spaces of the
SG13G2 layout rules (Activ:filler 5.6, GatPoly:filler 5.9, Metal(n):filler 5.18,
TopMetal1:filler 5.23, TopMetal2:filler 5.26):

- Activ and GatPoly: the standard cells' fillers carry dummy Activ and GatPoly, so this fill
  lies between the core and the layout's edge: 4.2 um Activ squares, each crossed by a 5.0 x
  1.4 um GatPoly bar, then Activ squares alone where GatPoly may not go.
- Metal1 to Metal5: 2.4 um squares, then 1.2 um ones between the wires, on the sparsest grid
  (pitch 3.4 to 2.9 um) that brings the layer to 40 %: 3.4 um on Metal1, 4 and 5, 3.2 um on
  Metal2 and 3.
- TopMetal1 and 2: 10 um squares 3 um apart, then 5 um ones.

Each pattern is aligned to each piece of the room it may fill; a shape that comes closer than
its space to one of another piece is dropped (four in the run below: three on Metal2, one on
Metal3). The script then checks that every filler lies in its room and keeps its space, and
that the layout beside the filler is unchanged
(KLayout's layout compare against the unfilled GDS, kept as 6_final_unfilled.gds); the filler is
a cell of its own, on datatype 22 only, touching no drawn shape, contact or via of its level,
so it is connected to nothing. Any failure stops the flow. The cells, nets and parasitics are
those of the unfilled design: the slacks below are from OpenROAD's extraction, which does not
see the filler (metal filler at least 0.42 um from every wire).

| layer | drawn | filler | density | deck's window |
|---|---|---|---|---|
| Activ | 16.2 % | 24.2 % | 40.3 % | 35 to 55 % |
| GatPoly | 11.2 % | 7.8 % | 19.1 % | at least 15 % |
| Metal1 | 14.3 % | 32.3 % | 46.6 % | 35 to 60 % |
| Metal2 | 4.5 % | 36.3 % | 40.7 % | 35 to 60 % |
| Metal3 | 4.0 % | 38.2 % | 42.2 % | 35 to 60 % |
| Metal4 | 0.5 % | 47.0 % | 47.5 % | 35 to 60 % |
| Metal5 | 1.0 % | 47.0 % | 48.0 % | 35 to 60 % |
| TopMetal1 | 16.4 % | 31.6 % | 47.9 % | 25 to 70 % |
| TopMetal2 | 16.8 % | 29.5 % | 46.4 % | 25 to 70 % |

*Densities over the 156 x 156 um layout, printed by flow/fill.py in
`signoff sim signoff/arow.toml flow`.*

Beyond the flow's deck, the filled GDS of the two-stage engine's run passed the platform's full
deck (sg13g2_maximal, with the filler rules: 0 violations) and the kit's DRC on its five filler
tables (0 violations); neither was run again on the one-stage engine.

## Figures

| figure | result | limit | run |
|---|---|---|---|
| bench mismatches (failures) | 0 of 23 cases | 0 | `signoff sim signoff/arow.toml selftest` on commit 8223e68 (also `make selftest`) |
| outputs unknown after reset | 0 of 55 bits, at each of three points | 0 | same run |
| routing DRC | 0 | | `signoff sim signoff/arow.toml flow` on the engine of commit 8223e68 (also `make flow`) |
| antenna nets | 0 | | same run |
| KLayout DRC (the platform's deck, on the filled GDS) | 0 | | same run |
| violations (their sum) | 0 | 0 | same run: met |
| worst slack, slow (setup, hold) | 0.309 ns (0.610, 0.309) | >= 0 | same run |
| worst slack, fast (setup, hold) | 0.140 ns (1.446, 0.140) | >= 0 | same run |
| cells, area | 340 cells (37 registers, 102 buffers from timing repair), 4589 um2 in a 156 x 156 um layout | | same run (ORFS final report) |
| flow wall time | 1.3 min on 2 cores (ORFS 1.2 min; 2.1 min in the run of the two-stage engine), the fill about 5 s of it | | same run |

At the slow corner the worst setup path runs from QA (4.0 ns after the rise) through the
compare into the sequencer's address register, and the worst hold path from start to done; at
the fast corner the worst hold path is between two of the engine's own registers (fail_port
onto itself). The compare moved from the second stage to the first without changing that
path's logic: QA/QB, the 16-bit compare, then the sequencer. Before the
fill the KLayout DRC flagged the 15 global density rules (Design failures, items 48 and 54).

![the routed engine](plots/arow_bist_layout.png)

*The routed engine, 156 x 156 um with its power rings, the filler not drawn (`make flow`, then
drawn by flow/plot_layout.py).*

CI minutes added: the flow about 2 minutes of wall time on 2 cores, the bench and its planted
fault a few seconds each.

## Co-simulation

`make cosim` (rtl/cosim/run_cosim.py) runs the engine in Icarus inside ngspice (d_cosim, through
rtl/cosim/arow_bist_cosim.sv, with LAST = 3) against the transistor macro macro/arow.sp at tt
(1.2 V, 27 C), rf_core as its schematic, every cell started from the checker bench's state: the
bench clock of the macro benches (100 ps edges through 100 ohm, high 4.0 ns, low 2.5 ns), Q
loaded with 5 fF, CLK and Q read at half the supply, the engine's outputs driven with 100 ps
edges 100 ps after its clock edge. The wrapper releases reset after two rises and raises start
for one cycle; the whole March C- over words 0 to 3 (40 operations) then runs.

Result of `make cosim` (35.9 minutes on one core) with the two-stage engine (Design failures,
item 58): the engine ends at 302 ns with done = 1 and fail = 0; both ports read the 1-words of
M2 and M4 and the 0-words of M1, M3 and M5 (QA0 rises 1.7 ns after the CLK rise of M2's first
read). The co-simulation has not been run with the one-stage engine. Nothing in the wrapper or
the deck depends on the stages: the engine now compares each read at the rise after the one
that latched it, where the transistor macro's Q still holds it (the next read moves Q 1.7 ns
after that rise at tt), and ends two periods sooner, at about 289 ns, within the run's 48
cycles. The wrapper takes each CLK edge once: d_cosim passes an edge again when ngspice rejects
the time step that held it (Design failures, item 49).
