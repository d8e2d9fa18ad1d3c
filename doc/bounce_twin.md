# AROW and its twin under the same bounce

What the thick-oxide read-select and the boosted word line buy under rail bounce shows only
beside a column without them. `make bounce-twin` runs the bounce bench on AROW's column and on
the all-sg13_lv, unboosted twin column under the same aggressor, and writes both columns' false
reads and merge-NAND margins into one table (build/bounce-twin/table.md). It is outside CI:
neither its configuration nor its decks are in signoff/.

## What runs

| side | deck | column |
|---|---|---|
| AROW | benches/bounce.sp, the CI bench itself | column 15 with rf_core extracted, 15 rf_wldrv, rf_replica |
| twin | build/bounce-twin/bounce_twin.sp, written by bounce_twin/gen_deck.py from benches/bounce.sp | rf_col15_lv: rf_core_lv and rf_bitcell_lv as schematics, 15 rf_wldrv_lv, rf_replica_lv |

The twin's deck is derived, not copied: bounce_twin/gen_deck.py applies a fixed list of
substitutions to AROW's deck and to the levels above the leaves (macro/rf_col.sp,
macro/rf_replica.sp), each of which must match a fixed number of times, so a change to the
bounce deck either carries over or stops the generator; the unit tests (`make unit`,
tests/unit/test_bounce_twin.py) derive the twin's deck on every run of CI and check that only
these lines differ from AROW's. What it exchanges:

- the column: rf_core becomes rf_core_lv (eight rf_bitcell_lv, the row-0 driver
  rf_wldrv_lv), the other segment's cells rf_bitcell_lv; precharge and keeper, merge NAND,
  output latch and write driver are AROW's. rf_core's local bit-lines are wired in its
  extraction (7.9 fF drawn); the twin's carry the 6.4 fF estimate of the segments that are not
  drawn.
- the other 15 port-A word-line drivers: rf_wldrv_lv, two LV inverters, RWL = RS.
- the replica: its cells rf_bitcell_lv and its half-scale driver rf_wldrv_lv at half width
  (macro/gen_macro.py's own scaling rule), so that DONE and RDY follow the twin's read as
  AROW's replica follows AROW's. With AROW's replica, the twin's zero reads, about 2.4 times
  slower (row twin_delay_ratio), would be latched before they settle.
- the row loads: 26 fF of wire as in AROW's deck, and the other 15 columns' read-select gates
  at 0.634 of AROW's 9 fF, 5.7 fF: an sg13_lv select takes 0.258 fF from 0 to VDD at tt against
  0.407 fF for an sg13_hv one, a cell storing 1 with its LBL at VDD (`python3
  bounce_twin/gen_deck.py --gate-charge`).
- the cells' initial states, named as in a schematic (xc0.q) where the extraction names them
  xc0_q.

All else is AROW's deck: control and decoder, the aggressor of sg13g2 inverters and its
calibration in the run (the size at which the weaker rail bounces 160 mV with the column idle),
the four read cycles (two reads of an all-ones word over zeros, two of a zero, back to back),
the merge-NAND trip copies on the ideal supply, and benches/post_bounce.py, which judges both.

The configuration bounce_twin/arow_bounce_twin.toml holds the specification's sf_hot and
ff_hot corners, rf_core through its extraction, the two benches, and the rows no_false_read and
nand_margin on AROW's bench with the same bounds printed on the twin's as stretch rows (the twin
is a comparison, not a product). The target refuses to run with the design uncommitted, makes
the layout and the twin's deck, runs each side at each corner with its nominal run and
BT_SAMPLES mismatch samples (2; signoff's fixed seeds) on BT_JOBS cores (2), and
bounce_twin/report.py reads every run's figures into the table, failing if a run left none.
`make bounce-twin BT_SIDES=bounce_twin` runs the twin alone. Cost: 6 runs a side; a twin run
takes about 33 s, an AROW run about 70 s at sf_hot on one core (10 core-minutes for both
sides in the run below).

## Figures

`make bounce-twin` on commit 6f3afe7 (the rebuilt word-line driver and its drawn tile; circuits
as at commit 2ddcae0), the nominal run and samples 1 and 2 at each corner:

| column | corner | runs | false reads | lost zeros | aggressor cells | bounce, weaker / stronger rail (mV) | NAND margin, nominal (mV) | NAND margin, lowest (mV) | replica margin (ns) |
|---|---|---|---|---|---|---|---|---|---|
| AROW (rf_core extracted) | sf_hot | 3 | 0 | 0 | 76 to 77 | 201 to 203 / 217 to 219 | 440 | 425 | 0.564 to 0.600 |
| AROW (rf_core extracted) | ff_hot | 3 | 0 | 0 | 63 to 64 | 198 to 200 / 251 to 255 | 571 | 555 | 0.343 to 0.372 |
| twin (all sg13_lv, unboosted) | sf_hot | 3 | 0 | 0 | 73 | 214 / 230 to 232 | 473 | 465 | 0.168 to 0.181 |
| twin (all sg13_lv, unboosted) | ff_hot | 3 | 0 | 0 | 63 | 240 to 241 / 286 to 288 | 581 | 573 | 0.221 to 0.225 |

Neither column reads a one falsely or loses a zero under this bounce. With the rebuilt driver
the twin's NAND margin is above AROW's: its lowest 465 mV at sf_hot and 573 mV at ff_hot against
AROW's 425 and 555 mV, under a weaker-rail bounce 10 to 40 mV larger. The thick-oxide select's
gain here is the leakage (row leakage_ratio: the twin's segment leaks 39.6 times as much at
ff_hot), not the NAND margin under this bounce. The twin's replica follows its read by 0.168 ns
at the least.

The run before the rebuild (`make bounce-twin` on commit 3fc542e, the first word-line driver)
gave AROW 456 mV at sf_hot and 588 mV at ff_hot against the twin's 439 and 540 mV (lowest), the twin's
replica then 0.092 ns at the least.
