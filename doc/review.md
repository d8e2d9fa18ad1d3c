# Review table

The faults found in the plan by the design review (R1 to R10) and by the second review of the
plan (S1 to S4), each with the bench, row, fault or run that tests it and its status now.
Status words: *met* (the test ran and passed, at the corners named), *open* (tested, not yet
met; it stands in signoff/pending), *fixed* (the fault's cause is removed and the named test
passes). Figures name the run that made them: "sim" is `signoff sim signoff/arow.toml BENCH
--corner C` on the design as committed; "CI" is this session's sign-off run of `.ci/run` on a
clean clone.

## First review (the design review of the plan)

| # | fault | tested by | status |
|---|---|---|---|
| R1 | the boost capacitor cannot reach the clamp | rows boost_peak and clamp_limited (boost bench, 0.5x/1x/2x load, all corners); the bench also prints unclamped_margin_v | boost_peak and clamp_limited met at all five corners (CI: dv 0.70 to 0.85 V, spread 41 to 77 mV). Open: the unclamped margin at 2x is -0.07 V at ss_cold (R1 asks +0.1 V), so at four corners part of the peak is still set by the load; see signoff/pending |
| R2 | the restore device returns the injected charge; an active clamp is needed | rf_wldrv: M5 gated from the early tap E through G5 (off with Vgs = 0 before Y moves), a self-limiting clamp (MC senses X, MS clears the go flag, Y stops); fault no_clamp (clamp sense removed) must fail clamp_limited | met: the fault no_clamp is caught in CI (clamp_limited fails: spread 101 to 105 mV at tt, ss_hot and ss_cold) |
| R3 | the low phase cannot re-arm driver and precharge at ss_cold | rf_rdysense (sg13_hv input) gives RDY once the replica RWL is low; PCHLB falls only then (rf_ctrl); E re-arms at RS fall so Y falls and M5 restores X at once; readpath and checker run back-to-back reads at 4.0 ns high / 2.5 ns low | reads work at every corner (readpath and checker, CI); open: X ends the low phase 38 to 96 mV below VDD (boost bench x_deficit_mv; R3 asks 20 mV) and PCHLB falls only about 0.5 ns before the next CLK rise at the ss corners (signoff/pending) |
| R4 | a disabled read port's latch is overwritten | per-port LEA/LEB from the latched enables (rf_dec4's ENL into rf_ctrl); checker has port-disabled cycles (0, 1, 33, 34) whose outputs must hold | met: 0 errors of 1072 port-bit reads at every corner (checker, CI) |
| R5 | the write word line outlives the pin hold | input latches (rf_dec4, and rf_wrdrv for WD) transparent only while LG is high; checker changes inputs 100 ps after CLK falls | met, as R4 (CI) |
| R6 | readpath lighter and fresher than the macro | readpath simulates the whole macro (macro/arow.sp, rf_core in column 15 serving RWLA0), back-to-back reads of word 0 | read_access met at all five corners (CI: 1.11 to 3.06 ns, worst ss_cold) |
| R7 | the bounce is not the same disturbance at every corner | bounce bench calibrates the aggressor's size in the run (four aggressor-only transients, alterparam, reset) at 160 mV on the weaker rail; rows bounce_peak and bounce_edge; bounce_max_mv printed | rows met in all 50 samples (CI: 198 to 214 mV, 26 to 56 ps, no false read); open: the larger rail reaches 214 to 259 mV, above the 150 to 200 mV window |
| R8 | the energy budget does not add up | energy bench (3 cycles, tt) with five supply groups (control, decoders, word lines, replicas, array) printed apart | open: 6.77 pJ (CI) against 4.0; see signoff/pending |
| R9 | the word-line stage and the segment are under-budgeted | readpath prints the stage times; boost prints t_rs_rwl_ns; rf_core.area_um2 once drawn | stage times printed; the drawn segment is not built yet (pending) |
| R10 | the benches do not fit CI on a 2-core machine | `.ci/run` prints its wall time; each bench's minutes are in the README | open: CI took 56 minutes and 340 core-minutes on 8 cores (README, bench minutes), against 150 core-minutes |

## Second review of the plan (issue "Cases from a second review of the plan")

| # | case | tested by | status |
|---|---|---|---|
| S1 | write data and the read enables used by rf_ctrl had no latch | rf_wrdrv latches WD (sg13g2_dlhq_1, gate LG); rf_dec4 exports its latched enable ENL, which rf_ctrl takes as REA/REB; the checker drives every input to its complement at the stated hold (0.10 ns) after CLK rises, as well as changing it 100 ps after CLK falls | fixed; checkerboard met at every corner (CI) |
| S2 | hvcheck never examined the replica's boosted word line | rf_rdysense has an sg13_hv first stage; hvcheck simulates rf_wldrv (RS from an sg13g2_buf_4, as in the macro), then flattens the whole macro (replicas, rf_core, columns) and counts every non-sg13_hv device with a terminal on a boosted net | fixed; hv_on_boost met (CI: 0 LV devices on 136 boosted nets in 34 drivers); the fault lv_on_boost is caught (34) |
| S3 | the input latches closed on the late precharge signal | LG = NOR(CLK, CKE | CKED) in rf_ctrl (six nor2_2 in parallel): the latches close one gate after CLK rises, ahead of CKE; they reopen once CKE and a copy of it delayed by about 0.3 ns are low, after every decoder output and write word line has fallen (not on PCHLB, which at the ss corners left the latches no time: doc/failures.md, item 11). The macro states a hold of 0.10 ns; a scratch sweep of the latches measured at most 60 ps at ss_hot and 40 ps at tt and ff_hot (a flip-flop's clock-to-output is longer); the checker disturbs every input 0.10 ns after CLK rises at every corner | fixed; checkerboard met at every corner (CI) |
| S4 | the bounce bench did not say when the bounce strikes | six aggressor events per read cycle at CLK rise + 0.45 to 3.45 ns (after the precharge release, during the RWL rise, while LE is high), alternating direction, with both data cases (ones read after ones, a zero after ones) | fixed; no false read in 50 samples (CI) |
