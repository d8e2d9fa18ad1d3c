# AROW read-path model

The model (`model/`, Python with numpy and scipy) predicts the read delay of the drawn segment
rf_core, its local bit-line's leakage droop and its margin against a false read under rail
bounce: the NAND trip's distance in sigma and the bound that a count of samples gives. Its
parameters come from block simulations of rf_core's extraction that the bench `model` makes
at the corner it runs; nothing is carried from one run to another.

| file | what it is |
|---|---|
| model/equations.py | the equations: the node chain of the read, the droop, the noise margin's Monte Carlo |
| model/characterise.py | the decks: DC, AC and transient characterisation of the extracted rf_core, and the simulated read it is judged against |
| model/netlist.py | rf_core's netlist as the sign-off gives it: its devices by role, its wiring capacitors, a probe copy with inner nets as ports |
| model/bench.py | the command bench `model` of signoff/arow.toml |
| model/mc.py | the long Monte Carlo (`make model-mc`): false reads counted, their count bound, the margin in sigma |
| tests/unit/test_model.py | unit tests (`make unit`) |

`make model` runs the bench at tt (`signoff sim signoff/arow.toml model --corner tt -j 1`);
`make model-mc` runs it at the five corners and then the long Monte Carlo.

## Equations

Read delay: a chain of node equations, t = 0 at RS = VDD/2.

| stage | equation | ends at |
|---|---|---|
| word line | V_RWL(t): rf_core's driver into the row's load, simulated | RWL at VDD/2 |
| LBL | C_L(V_L) dV_L/dt = -I_L(V_RWL(t), V_L) | V_L at the NAND trip |
| N | C_N(V_N) dV_N/dt = I_N(V_L, V_N) | V_N at VDD/2 |
| GBL | C_G(V_G) dV_G/dt = I_G(V_N, V_G) | V_G at the latch trip |

I_L is the current that LBL loses: the selected stack less the keeper, with the leakage of the
other seven cells and the gates on LBL; I_N the merge NAND's current into N; I_G the
pull-down's current out of GBL less rf_rdout's keeper. The chain is integrated with LSODA
(scipy), 5 ps at most a step; the boost acts through V_RWL(t), whose whole time course enters
I_L. The read's delay is RS at VDD/2 to GBL at the latch trip; the row model_nand_stage takes
the NAND and pull-down stage, LBL at the NAND trip to GBL at the latch trip.

Leakage droop over a window T with the word line low and all eight cells storing 0 (the droop
row's case): C_L(V) dV/dt = -I_L(0, V), integrated from VDD. Near VDD the keeper is a
conductance g_k, so with a leakage I_leak

    dV(T) = I_leak / g_k * (1 - exp(-T g_k / C_L))

which the Monte Carlo uses for each sample.

Noise margin of a read of 1 (the selected cell stores 1, the other seven 0) and of a wholly
unselected segment (all eight store 0), under a VSS bounce b:

    M = VDD - dV(T) - b (1 - k_VSS) - V_trip
    V_trip = V_trip0 - s_n dVt_n + s_p dVt_p
    I_leak = I_one exp(-dVt_data,0 / nU_T) + sum_i I_cell exp(-dVt_sel,i / nU_T)

dVt of each device is Gaussian with sigma A_VT / sqrt(W L): A_VT from the kit's ngspice
mismatch parameters (sg13g2_moslv_mismatch.lib and sg13g2_moshv_mismatch.lib: delvto 3.9 mV um
for the LV NMOS, 2.2 for the LV PMOS, 7.0 for the HV NMOS, read at run time), W and L from the
extracted netlist. The larger of the two cases' leakage sets dV. A false read is M < 0.

## Parameters and where they come from

Every deck includes `$SIGNOFF_HEADER` (models, corner, temperature, VDD) and `$SIGNOFF_NETLIST`
(rf_core as extracted, rf_rdout and rf_bitcell from their schematics) and runs in batch on one
thread in the run folder.

| parameter | block simulation (deck in the run folder) |
|---|---|
| I_L(V_RWL, V_L) | model_stack: DC sweep of RWLA0 (0 to VDD + 1 V, 33 points) and LBLA (0 to VDD, 33 points) on rf_core with all cells written to 0 |
| keeper I_k(V_L), g_k | the same sweep, the keeper's current through a 0 V source in its LBLA terminal |
| I_one | model_one: the same sweep with all cells storing 1, at the boost's peak |
| nU_T | model_stack: RWLA0 from 0 to 0.3 V with LBLA at VDD, the slope between 0.2 and 0.3 V |
| I_N(V_L, V_N), I_G(V_N, V_G), latch trip | model_nand: N and GBL forced, rf_rdout on GBL (LE high); the latch trip is GBL where rf_rdout's sense inverter is at VDD/2 |
| V_trip0, s_n, s_p | model_trip: N free, LBLA swept in VDD/240 steps; two copies with 10 mV in series with the gate of the NAND's LBLA-gated NMOS or PMOS |
| C_L(V), C_N(V), C_G(V) | model_cap: AC at 100 MHz over bias (33 points): LBLA with N free, N forced, GBL with rf_rdout and 2 fF of wire |
| V_RWL(t) | model_rwl: transient of rf_core's driver from RS into the row's load, cell 0 storing 0 with LBLA held at VDD |
| k_VSS | the extracted wiring capacitance between LBLA and VSS over C_L at VDD |

The bench reads rf_core as the flat extraction that the sign-off gives it (the layout key of
rf_core in signoff/arow.toml); with `--schematic`, where rf_core is hierarchical, it stops with
an error rather than characterise another circuit. The probe copy of rf_core (`rf_core_probe`, written by model/netlist.py from the extraction)
brings out N, the keeper's LBLA terminal and the NAND's two LBLA gates as ports; the devices
are found by their nets (the keeper: the sg13_hv PMOS gated by the keeper inverter's output
with a terminal on LBLA; the NAND's: the LV devices gated by LBLA with a terminal on its output).

The simulated read that the model is judged against (model_read) is rf_core's extraction with
the loads that the macro's column 15 gives it, the same in model and simulation: RWLA0 carries
the other 15 columns' rf_bitcell (storing 1) and 24 fF of row wire; GBL carries rf_rdout (its
precharge released at 0.2 ns, LE high) and 2 fF; Q 13 fF; LBL1, the other segment, is held at
VDD; port B idle. RS rises at 0.5 ns with a 100 ps edge; cell 0 stores 0, cells 1 to 7 store 1.
delay_error_pct = |model - simulation| / simulation x 100 of RS at VDD/2 to GBL at the latch
trip.

## The bounce and the false-read rate

The bounce is the specification's: 150 mV on both rails with 100 ps edges. The case that
subtracts from the margin is VSS rising under a precharged LBL that the keeper holds from VDD;
its edge is short against the keeper's time constant C_L / g_k (printed as keeper_tau_ns, 0.96
ns at tt), so the model takes the whole step, at the end of the window, less the part k_VSS
that LBL's own capacitance to VSS carries with it. A falling VDD lowers the NAND's trip and is
left out. The window is the droop row's 20 ns, the longest high phase. The keeper's own
mismatch is left out: it moves only the droop, which is microvolts here (the table below); the
LV data device takes the HV select's subthreshold slope.

A false read lies far beyond any count that a run can reach. Two figures stand for it, and
neither is a rate read off a distribution's tail:

- **The trip's margin in sigma** (false_read_sigma): the distance from the NAND's nominal trip
  to the lowest LBL level of the samples (the largest droop, under the bounce), over the
  trip's standard deviation sigma_trip = hypot(s_n sigma_n, s_p sigma_p). The trip is linear
  in the offsets of its two devices, so it is Gaussian as far as their offsets are: the
  figure assumes the kit's Gaussian mismatch (Pelgrom coefficients) for the NAND's two
  devices. The smallest is 25.7 sigma (sf_hot, below).
- **The count bound**: the samples draw the trip and the leakage and count the false reads
  (mc_false_reads); with k counted in n samples, the probability of a false read is below the
  one-sided Clopper-Pearson bound at 95 % confidence, 1 - 0.05^(1/n) for k = 0, about 3 / n.
  The long Monte Carlo's 10^8 samples a corner with none counted bound it below 3.0e-8
  (2.996e-8); the bench's 200,000, below 1.5e-5 (mc_count_bound_95). The bound needs the
  model's distributions only out to the count's reach, about 5.4 sigma for 3e-8, not in their
  far tail.

The bench also computes the Gaussian tail itself for the stretch row false_read_rate: for each
sample of the leakage (log-normal through the select and data offsets) the probability that
the trip lies above the LBL, taken exactly (scipy's log_ndtr), averaged over the samples and
raised by two relative standard errors (false_read_rate, with a floor at the smallest number
it prints; the exponent in false_read_log10). At 25 sigma and more no model of mismatch
holds: the kit's coefficients describe the body of the offset distribution, not a tail 25
sigma out, so that number is the model's arithmetic on the Gaussian assumption and not a
figure of the circuit; the documents give the margin in sigma and the count bound instead. In
CI the bench runs 200,000 samples with seed 1.

## Figures

Runs of the design at commit 09400de, rf_core extracted: `signoff sim signoff/arow.toml model
--corner C -j 1` for each corner C (the five runs of `make model-mc`, whose figures it keeps in
build/model-mc/C.figures; 200,000 samples with seed 1 in each). Times are from RS at VDD/2.

| figure | tt | ss_hot | ss_cold | sf_hot | ff_hot |
|---|---|---|---|---|---|
| delay, model (ns): RS to GBL at the latch trip | 1.018 | 1.726 | 1.697 | 1.328 | 0.730 |
| delay, simulated read (ns) | 1.006 | 1.716 | 1.668 | 1.303 | 0.727 |
| delay_error_pct (row model_delay, at most 15) | 1.21 | 0.61 | 1.74 | 1.91 | 0.43 |
| RWL at VDD/2, model / simulated (ns) | 0.357 / 0.357 | 0.574 / 0.574 | 0.677 / 0.677 | 0.424 / 0.424 | 0.246 / 0.246 |
| LBL at the NAND trip, model / simulated (ns) | 0.836 / 0.830 | 1.393 / 1.390 | 1.367 / 1.347 | 1.078 / 1.072 | 0.608 / 0.617 |
| N at VDD/2, model / simulated (ns) | 0.962 / 0.957 | 1.638 / 1.629 | 1.607 / 1.581 | 1.258 / 1.236 | 0.700 / 0.702 |
| NAND and pull-down stage, model / simulated (ns; row model_nand_stage, at most 0.35) | 0.183 / 0.176 | 0.333 / 0.326 | 0.330 / 0.320 | 0.250 / 0.231 | 0.122 / 0.110 |
| boosted word line's peak (V) | 1.632 | 1.491 | 1.512 | 1.511 | 1.764 |
| read stack at the peak, LBL at VDD (uA) | 37.4 | 19.8 | 26.3 | 22.8 | 45.5 |
| keeper, largest (uA) | 2.24 | 1.14 | 1.03 | 1.59 | 3.24 |
| C_L at VDD, C_N at 0, C_G at VDD (fF) | 10.8, 2.58, 5.98 | 10.9, 2.62, 6.17 | 10.9, 2.59, 6.17 | 10.9, 2.60, 6.21 | 10.8, 2.58, 5.81 |
| NAND trip, latch trip (V) | 0.586, 0.622 | 0.539, 0.561 | 0.539, 0.554 | 0.576, 0.602 | 0.651, 0.690 |
| droop over 20 ns, model (mV) | 0.0002 | 0.0011 | 0.00003 | 0.0020 | 0.021 |
| droop without the keeper, I_leak T / C_L (mV) | 0.004 | 0.013 | 0.0004 | 0.031 | 0.47 |
| keeper's time constant C_L / g_k (ns) | 0.96 | 1.67 | 1.39 | 1.31 | 0.87 |
| noise margin at the 150 mV bounce, nominal (mV) | 503 | 430 | 430 | 393 | 558 |
| sigma of the NAND trip (mV) | 15.6 | 15.6 | 15.7 | 15.3 | 14.3 |
| trip's margin in sigma, Gaussian trip (false_read_sigma) | 32.3 | 27.5 | 27.4 | 25.7 | 38.9 |
| false reads counted in the bench's 200,000 samples; count bound at 95 % | 0; 1.5e-5 | 0; 1.5e-5 | 0; 1.5e-5 | 0; 1.5e-5 | 0; 1.5e-5 |
| growth of sigma_trip that would bring the Gaussian tail to 1e-6 | 6.8 | 5.8 | 5.8 | 5.4 | 8.2 |

The droop bench on the same design gives 0.019 mV at ff_hot and a NAND trip of 0.651 V
(`signoff sim signoff/arow.toml droop --corner ff_hot -j 1`), against the model's 0.021 mV
and 0.651 V.

The bench took 36 s of wall time at tt on one core (`signoff sim signoff/arow.toml model
--corner tt -j 1` on commit 8ae8755; 35 to 41 s a corner in earlier runs on a machine shared
with other work); its seven ngspice decks take most of it (10^7 Monte Carlo samples take 5 s,
so the bench's 200,000 about 0.1 s). At the five corners it adds about 3.3 core-minutes to CI,
and as much again for the planted fault.

![model against simulation at tt](plots/model_read.png)

*The read at tt: LBLA, N and GBL of the simulated read of the extracted rf_core (solid) and
of the model's node equations (dashed, ending where GBL reaches the latch trip), with the
simulated word line (`make model-plot`, drawn by model/plot_model.py). The simulated LBL starts
about 37 mV above VDD, lifted by the precharge's release; the model starts at VDD.*

## Long Monte Carlo

`make model-mc` (MC_SAMPLES = 1e8, MC_SEED = 1) on commit 09400de: the bench at the five
corners, then `model/mc.py` on each corner's inputs, drawing the trip and the leakage for every
sample and counting the false reads. 6 min 2 s of wall time in all.

| corner | samples | seed | false reads counted | count bound (95 %, one-sided) | nominal margin (mV) | lowest margin (mV) | sigma of the trip (mV) | trip's margin (sigma), nominal / lowest LBL |
|---|---|---|---|---|---|---|---|---|
| tt | 1e+08 | 1 | 0 | 2.996e-08 | 502.7 | 414.9 | 15.58 | 32.3 / 32.3 |
| ss_hot | 1e+08 | 1 | 0 | 2.996e-08 | 429.8 | 341.6 | 15.64 | 27.5 / 27.5 |
| ss_cold | 1e+08 | 1 | 0 | 2.996e-08 | 430.0 | 341.6 | 15.68 | 27.4 / 27.4 |
| sf_hot | 1e+08 | 1 | 0 | 2.996e-08 | 392.6 | 306.5 | 15.27 | 25.7 / 25.7 |
| ff_hot | 1e+08 | 1 | 0 | 2.996e-08 | 558.0 | 477.0 | 14.32 | 39.0 / 38.9 |

No sample of 5 x 10^8 read falsely: at each corner the false-read probability of the model
is below 3.0e-8 at 95 % confidence (one-sided, none in 10^8), and the NAND's trip lies 25.7
sigma (sf_hot) to 38.9 sigma (ff_hot) from the lowest LBL level under the bounce, sigma being
that of the trip with the kit's Gaussian mismatch on its two devices. The lowest margin of a
drawn sample is 306.5 mV (sf_hot). The leakage moves the LBL by microvolts, so the margin in
sigma barely depends on the samples (nominal and lowest agree within 0.1 sigma). The model
takes the bounce as a step at its largest and the keeper as holding; on its Gaussian
assumption, sigma_trip would have to grow 5.4 times (sf_hot) before even its tail reached
1e-6.

## Row model_nand_stage and the planted fault

Row model_nand_stage (signoff/arow.toml, a row of the project): the model's NAND and
pull-down stage, from the 0-read's LBL at the NAND trip to GBL at the latch trip, at most
0.35 ns, the architecture's budget for that stage (Budgets, read access). The design meets it
at every corner (0.122 to 0.333 ns above). The planted fault long_read_select
(tests/faults/long_read_select.patch) draws port A's read-select at L = 0.90 um in the
schematic and in layout/rf_core.py together, so the extraction carries it; the slower LBL
edge stretches the static NAND's stage. On a copy of the project with the patch applied and
`make layout` run, `signoff sim signoff/arow.toml model --corner C -j 1` gave:

| corner | NAND and pull-down stage, model (ns) | row model_nand_stage | RS to GBL, model / simulated (ns) | delay_error_pct |
|---|---|---|---|---|
| tt | 0.216 | met | 1.425 / 1.421 | 0.27 |
| ss_hot | 0.400 | **missed** | 2.363 / 2.367 | 0.18 |
| ss_cold | 0.398 | **missed** | 2.251 / 2.227 | 1.07 |
| sf_hot | 0.300 | met | | 1.04 |
| ff_hot | 0.145 | met | | 1.03 |

The model follows the weakened stack (its error stays within 1.1 %), and the row fails at
ss_hot and ss_cold through the model's figure.
