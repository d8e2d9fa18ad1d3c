AROW rail-bounce bench
* No false read under rail bounce (review R7; second review, case 4).
* One column of the macro (column 15, with rf_core) with its control, port A's decoder and
* word-line drivers and the read replica, on rails VDDN/VSSN that it shares with an aggressor
* of sg13g2 inverters.  The rails reach the ideal supply through 0.5 nH each.
* The aggressor's size (its number of cells) is calibrated in the run, in one pass: a short
* aggressor-only transient with the column idle (CLK held low) in which 48, 80 and 112 cells
* switch at 2.5, 5.75 and 9.0 ns (the rails ring down to a few per cent of a bounce in 2 ns, so
* each is measured alone), each with the banks in the static states that the read cycles give
* that size (an idle bank's outputs are all high and its 60 fF loads decouple the rails, a
* switching bank's half of them: the bounce depends on it), then the size at which the weaker
* rail's bounce reaches 160 mV on the power law through the two nearest sizes (the bounce grows
* faster than the size),
* set by alter, so the bounce is the same disturbance at every corner; the deck
* learns its corner only through {vdd} and the models.  In the read cycles the column's own
* switching and the ringing of the events before add to it.
* The aggressor switches six times in every read cycle, at CLK rise + 0.45, 1.05, 1.65, 2.25,
* 2.85 and 3.45 ns: after the precharge release, during the word line's rise, through the
* evaluation and while LE is high; half its cells rise while half fall, so both rails bounce at
* each event, and successive events reverse the direction.
* Data (.ic): word 0 holds 1 in this column, words 1-7 hold 0 (an all-ones word whose other
* cells store zeros), word 8 holds 1 and words 9-15 hold 0, so each read of word 0 or 8 has a
* wholly zero, unselected other segment on the same merge.  QA starts high (.ic on its latch).
* Cycles: read word 0 and word 8 (the ones: QA must stay high throughout both cycles), then
* word 1 (a zero: QA must fall) and word 1 again, back to back (QA must stay low).
* benches/post_bounce.py counts false zeros and lost zeros, measures the bounce at the
* column's own rail pins on the aggressor's events, the replica's margin (DONE after the
* column's GBL in the two zero reads) and the merge NAND's margin in the one reads: the
* lowest LBL above the local VSS minus the NAND trip, which two rf_merge copies on the ideal
* supply give in the same run, each with one input ramped slowly from VDD to 0.
.include $ROOT/macro/rf_col.sp
.include $ROOT/macro/rf_replica.sp
.param lrail=0.5n

* ---- supply: ideal source, package and grid inductance, the shared rails
Vdd VDDI 0 {vdd}
Lvdd VDDI VDDN {lrail}
Rvdd VDDI VDDN 20
Lvss VSSN 0 {lrail}
Rvss VSSN 0 20

* ---- the aggressor: sg13g2 inverters with their wire loads, two halves in opposition.
* Its size is agg = b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 + 32 b5 + 64 b6 copies of an inv_8 with 60 fF of
* wire and fan-out in each half; bit g switches a bank of 2^g copies (a bank whose bit is 0
* sits still), so the calibration can set any size from 1 to 127 with alter.
* CAL = 1 V in the calibration transient: the banks follow CP4..CN6 and the clock is held low;
* CAL = 0 in the read cycles: the banks whose select SB0..SB6 is 1 V follow AGGU.  They are
* sources, not parameters, so alter sets them without a reset, which would read and expand
* the whole deck a second time.
VCAL CAL 0 1
VSB0 SB0 0 0
VSB1 SB1 0 0
VSB2 SB2 0 0
VSB3 SB3 0 0
VSB4 SB4 0 0
VSB5 SB5 0 0
VSB6 SB6 0 0
* A bank's copies share their input and output, so one inv_8 with its 60 fF stands for them:
* two current-controlled sources draw k = 2^g - 1 times its rail currents (device, load and
* gate currents) from the rails as well.  At tt without mismatch the calibration's bounces
* equal those of 2^g simulated copies to 0.02 mV; the copies' own mismatch, which the
* calibration absorbs, is one draw a bank (plain ngspice on copies of this deck).
.subckt aggb A Y VDD VSS k=0
X1 Y A VDDC VSSC sg13g2_inv_8
Xc Y VSSC cparasitic c=60f
Vd VDD VDDC 0
Vs VSSC VSS 0
Fd VDD 0 Vd {k}
Fs 0 VSS Vs {k}
.ends aggb
* banks: P halves follow AGGU (the unit timing waveform), N halves its complement; in the
* calibration, the P and N halves of banks 4, 5 and 6 follow CP4..CP6 and CN4..CN6
BP0 AP0 0 V = {vdd} * v(SB0) * v(AGGU)
BN0 AN0 0 V = {vdd} * v(SB0) * (1 - v(AGGU))
BP1 AP1 0 V = {vdd} * v(SB1) * v(AGGU)
BN1 AN1 0 V = {vdd} * v(SB1) * (1 - v(AGGU))
BP2 AP2 0 V = {vdd} * v(SB2) * v(AGGU)
BN2 AN2 0 V = {vdd} * v(SB2) * (1 - v(AGGU))
BP3 AP3 0 V = {vdd} * v(SB3) * v(AGGU)
BN3 AN3 0 V = {vdd} * v(SB3) * (1 - v(AGGU))
BP4 AP4 0 V = {vdd} * v(SB4) * v(AGGU) + {vdd} * v(CAL) * v(CP4)
BN4 AN4 0 V = {vdd} * v(SB4) * (1 - v(AGGU)) + {vdd} * v(CAL) * v(CN4)
BP5 AP5 0 V = {vdd} * v(SB5) * v(AGGU) + {vdd} * v(CAL) * v(CP5)
BN5 AN5 0 V = {vdd} * v(SB5) * (1 - v(AGGU)) + {vdd} * v(CAL) * v(CN5)
BP6 AP6 0 V = {vdd} * v(SB6) * v(AGGU) + {vdd} * v(CAL) * v(CP6)
BN6 AN6 0 V = {vdd} * v(SB6) * (1 - v(AGGU)) + {vdd} * v(CAL) * v(CN6)
* ---- the column and its periphery on the shared rails
* the write port is idle: its latched enable WEL sits on the local ground, as the write
* decoder holds it in the macro, and the WE pin is low
Xctrl CLK DONE RDY REAL REBL WE VSSN CKE CKEW LG LGW PCHLB PCHGB LEA LEB REN VDDN VSSN rf_ctrl
Xrep CKE REN PCHLB PCHGB DONE RDY VDDN VSSN rf_replica
XdecA RAA0 RAA1 RAA2 RAA3 REA CKE LG LG RSA0 RSA1 RSA2 RSA3 RSA4 RSA5 RSA6 RSA7 RSA8 RSA9 RSA10
+ RSA11 RSA12 RSA13 RSA14 RSA15 REAL VDDN VSSN rf_dec4
* port A's clamp reference, enabled by CKE and REAL as in the macro
XrefA CKE REAL GCA VDDN VSSN rf_wlref
Xc_GCA GCA VSSN cparasitic c=13f
* bench fixture (benches/wlref_init.sp, not part of the macro): the clamp references start
* settled; the switches let go at 1 ns, in the first low phase
.include $ROOT/benches/wlref_init.sp
Vgci VDDGCI 0 {vdd}
Xgci GCI VDDGCI 0 wlref_init
Vgcs GCS 0 pwl(0 {vdd} 1n {vdd} 1.01n 0)
Sgci0 GCA GCI GCS 0 sw_init
Sgci1 xrep.gcr GCI GCS 0 sw_init
XwA1 RSA1 RWLA1 GCA VDDN VSSN rf_wldrv
XwA2 RSA2 RWLA2 GCA VDDN VSSN rf_wldrv
XwA3 RSA3 RWLA3 GCA VDDN VSSN rf_wldrv
XwA4 RSA4 RWLA4 GCA VDDN VSSN rf_wldrv
XwA5 RSA5 RWLA5 GCA VDDN VSSN rf_wldrv
XwA6 RSA6 RWLA6 GCA VDDN VSSN rf_wldrv
XwA7 RSA7 RWLA7 GCA VDDN VSSN rf_wldrv
XwA8 RSA8 RWLA8 GCA VDDN VSSN rf_wldrv
XwA9 RSA9 RWLA9 GCA VDDN VSSN rf_wldrv
XwA10 RSA10 RWLA10 GCA VDDN VSSN rf_wldrv
XwA11 RSA11 RWLA11 GCA VDDN VSSN rf_wldrv
XwA12 RSA12 RWLA12 GCA VDDN VSSN rf_wldrv
XwA13 RSA13 RWLA13 GCA VDDN VSSN rf_wldrv
XwA14 RSA14 RWLA14 GCA VDDN VSSN rf_wldrv
XwA15 RSA15 RWLA15 GCA VDDN VSSN rf_wldrv
* port B and the write port are idle: their word lines sit on the local ground (held by
* their drivers and decoders in the macro); REB low keeps LEB low
Xcol WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL WWL
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13
+ RWLA14 RWLA15 RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB RWLB
+ WD LGW PCHLB PCHGB LEA LEB QA QB VDDN VSSN RSA0 GCA rf_col15
Rwwl WWL VSSN 1
Rrwlb RWLB VSSN 1
* wire loads: each RWL 26 fF of wire plus the other 15 columns' read-select gates
* (15 x sg13_hv_nmos 0.30 x 0.45 um, about 0.6 fF each: 9 fF)
Xc_RWLA0 RWLA0 VSSN cparasitic c=35f
Xc_RWLA1 RWLA1 VSSN cparasitic c=35f
Xc_RWLA2 RWLA2 VSSN cparasitic c=35f
Xc_RWLA3 RWLA3 VSSN cparasitic c=35f
Xc_RWLA4 RWLA4 VSSN cparasitic c=35f
Xc_RWLA5 RWLA5 VSSN cparasitic c=35f
Xc_RWLA6 RWLA6 VSSN cparasitic c=35f
Xc_RWLA7 RWLA7 VSSN cparasitic c=35f
Xc_RWLA8 RWLA8 VSSN cparasitic c=35f
Xc_RWLA9 RWLA9 VSSN cparasitic c=35f
Xc_RWLA10 RWLA10 VSSN cparasitic c=35f
Xc_RWLA11 RWLA11 VSSN cparasitic c=35f
Xc_RWLA12 RWLA12 VSSN cparasitic c=35f
Xc_RWLA13 RWLA13 VSSN cparasitic c=35f
Xc_RWLA14 RWLA14 VSSN cparasitic c=35f
Xc_RWLA15 RWLA15 VSSN cparasitic c=35f
Xc_CKE CKE VSSN cparasitic c=20f
Xc_CKEW CKEW VSSN cparasitic c=10f
Xc_LG LG VSSN cparasitic c=12f
Xc_LGW LGW VSSN cparasitic c=20f
Xc_PCHLB PCHLB VSSN cparasitic c=51f
Xc_PCHGB PCHGB VSSN cparasitic c=26f
Xc_LEA LEA VSSN cparasitic c=26f
Xc_LEB LEB VSSN cparasitic c=26f
Xl_QA QA 0 cparasitic c=5f

* ---- stimulus (ideal sources referred to the outside ground)
* bench clock: 100 ps edges through 100 ohm; first rise at 2.5 ns, period 6.5 ns (4.0 high)
Vclk CLKP 0 pwl(0 0 2.5n 0 2.625n {vdd} 6.5n {vdd} 6.625n 0 9n 0 9.125n {vdd} 13n {vdd}
+ 13.125n 0 15.5n 0 15.625n {vdd} 19.5n {vdd} 19.625n 0 22n 0 22.125n {vdd} 26n {vdd} 26.125n 0)
BCLK CLKS 0 V = (1 - v(CAL)) * v(CLKP)
Rclk CLKS CLK 100
* read addresses: word 0, 8, 1, 1 (changed 100 ps after CLK falls); REA high, REB low
Vra0 RAA0 0 pwl(0 0 13.1n 0 13.225n {vdd})
Vra1 RAA1 0 0
Vra2 RAA2 0 0
Vra3 RAA3 0 pwl(0 0 6.6n 0 6.725n {vdd} 13.1n {vdd} 13.225n 0)
Vrea REA 0 {vdd}
Vreb REB 0 0
Vwe WE 0 0
Vwd WD 0 0
* the aggressor's unit timing waveform (0..1 V): high from the start, so that the banks settle
* with the rest of the circuit in the first 2.5 ns, then six events in each read cycle.  Edges
* of 30 ps.
Vagg AGGU 0 pwl(0 1 2.95n 1 2.98n 0 3.55n 0 3.58n 1 4.15n 1 4.18n 0 4.75n 0 4.78n 1 5.35n 1 5.38n 0 5.95n 0 5.98n 1
+ 9.45n 1 9.48n 0 10.05n 0 10.08n 1 10.65n 1 10.68n 0 11.25n 0 11.28n 1 11.85n 1 11.88n 0 12.45n 0 12.48n 1
+ 15.95n 1 15.98n 0 16.55n 0 16.58n 1 17.15n 1 17.18n 0 17.75n 0 17.78n 1 18.35n 1 18.38n 0 18.95n 0 18.98n 1
+ 22.45n 1 22.48n 0 23.05n 0 23.08n 1 23.65n 1 23.68n 0 24.25n 0 24.28n 1 24.85n 1 24.88n 0 25.45n 0 25.48n 1)
* calibration waveforms (0..1 V, edges of 30 ps) of the P and N halves of banks 4 (16 cells),
* 5 (32) and 6 (64); banks 0 to 3 stay idle.  48 cells (banks 4 and 5) switch at 2.5 ns; at
* 3.75 ns bank 5 goes idle and bank 6 is set to switch; 80 cells (banks 4 and 6) switch at
* 5.75 ns; at 7.0 ns bank 5 is set to switch; 112 cells (banks 4, 5, 6) switch at 9.0 ns
VCP4 CP4 0 pwl(0 0 2.50n 0 2.53n 1 5.75n 1 5.78n 0 9.00n 0 9.03n 1)
VCN4 CN4 0 pwl(0 1 2.50n 1 2.53n 0 5.75n 0 5.78n 1 9.00n 1 9.03n 0)
VCP5 CP5 0 pwl(0 0 2.50n 0 2.53n 1 3.75n 1 3.78n 0 9.00n 0 9.03n 1)
VCN5 CN5 0 pwl(0 1 2.50n 1 2.53n 0 7.00n 0 7.03n 1 9.00n 1 9.03n 0)
VCP6 CP6 0 pwl(0 0 5.75n 0 5.78n 1 9.00n 1 9.03n 0)
VCN6 CN6 0 pwl(0 0 3.75n 0 3.78n 1 5.75n 1 5.78n 0 9.00n 0 9.03n 1)

* ---- the merge NAND's trip: two rf_merge on the ideal supply, one input of each ramped from
* VDD to 0 over the read cycles (about 40 mV/ns, slow against the NAND's own edge), the other
* held at VDD; the ramp's value where a NAND's output rises through VDD/2 is that input's trip
Vtrip TRIPIN 0 pwl(0 {vdd} 2.5n {vdd} 26.5n 0)
Xtrip0 TRIPIN VDDI VDDI VDDI 0 rf_merge
Xtrip1 VDDI TRIPIN VDDI VDDI 0 rf_merge

* the aggressor's banks, after every other device, so that the column's mismatch draws do
* not depend on how the aggressor is built
XP0 AP0 YP0 VDDN VSSN aggb k=0
XN0 AN0 YN0 VDDN VSSN aggb k=0
XP1 AP1 YP1 VDDN VSSN aggb k=1
XN1 AN1 YN1 VDDN VSSN aggb k=1
XP2 AP2 YP2 VDDN VSSN aggb k=3
XN2 AN2 YN2 VDDN VSSN aggb k=3
XP3 AP3 YP3 VDDN VSSN aggb k=7
XN3 AN3 YN3 VDDN VSSN aggb k=7
XP4 AP4 YP4 VDDN VSSN aggb k=15
XN4 AN4 YN4 VDDN VSSN aggb k=15
XP5 AP5 YP5 VDDN VSSN aggb k=31
XN5 AN5 YN5 VDDN VSSN aggb k=31
XP6 AP6 YP6 VDDN VSSN aggb k=63
XN6 AN6 YN6 VDDN VSSN aggb k=63

* ---- data: .ic on the cells of this column (rf_core holds rows 0-7)
.ic v(xcol.xcore.xc0_q)={vdd} v(xcol.xcore.xc0_qb)=0
.ic v(xcol.xcore.xc1_q)=0 v(xcol.xcore.xc1_qb)={vdd}
.ic v(xcol.xcore.xc2_q)=0 v(xcol.xcore.xc2_qb)={vdd}
.ic v(xcol.xcore.xc3_q)=0 v(xcol.xcore.xc3_qb)={vdd}
.ic v(xcol.xcore.xc4_q)=0 v(xcol.xcore.xc4_qb)={vdd}
.ic v(xcol.xcore.xc5_q)=0 v(xcol.xcore.xc5_qb)={vdd}
.ic v(xcol.xcore.xc6_q)=0 v(xcol.xcore.xc6_qb)={vdd}
.ic v(xcol.xcore.xc7_q)=0 v(xcol.xcore.xc7_qb)={vdd}
.ic v(xcol.xs1.xc0.q)={vdd} v(xcol.xs1.xc0.qb)=0
.ic v(xcol.xs1.xc1.q)=0 v(xcol.xs1.xc1.qb)={vdd}
.ic v(xcol.xs1.xc2.q)=0 v(xcol.xs1.xc2.qb)={vdd}
.ic v(xcol.xs1.xc3.q)=0 v(xcol.xs1.xc3.qb)={vdd}
.ic v(xcol.xs1.xc4.q)=0 v(xcol.xs1.xc4.qb)={vdd}
.ic v(xcol.xs1.xc5.q)=0 v(xcol.xs1.xc5.qb)={vdd}
.ic v(xcol.xs1.xc6.q)=0 v(xcol.xs1.xc6.qb)={vdd}
.ic v(xcol.xs1.xc7.q)=0 v(xcol.xs1.xc7.qb)={vdd}
* QA's latch holds a one (its node S low), so a false zero shows in the first read as well
.ic v(xcol.xoa.s)=0 v(QA)={vdd}

* no operating point (uic): the cells start from their .ic states and every other node from
* 0 V; the rails settle through their 25 ps L/R within the first nanosecond.  The default
* relative tolerance (1e-3) serves these edges of a few hundred millivolts.  KLU, a node
* tolerance of 0.1 mV and a current tolerance of 0.1 nA took a sample at tt from 97 to 66 s
* of analysis with every figure the same to 0.2 mV and 0.2 ps (plain ngspice on a copy of
* this deck, sample 1); a 50 ps step ceiling would save 9 s more but moved the replica margin
* by 5 ps, and reltol=2e-3 the rail edge by 11 ps.  The step ceiling stays at 20 ps, so the
* rails' 30 ps edges and their ringing are sampled finely.
.options reltol=1e-3 klu vntol=1e-4 abstol=1e-10
.save v(CLK) v(VDDN) v(VSSN) v(VDDI) v(QA) v(LEA) v(PCHLB) v(RWLA0) v(AGGU) v(DONE)
+ v(xcol.gbla) v(xcol.lbla0) v(xcol.lbla1) v(TRIPIN) v(xtrip0.n) v(xtrip1.n)
.control
set wr_singlescale
set wr_vecnames
* calibration, one pass: the aggressor alone (CLK held low, the column precharged and idle)
* at 48, 80 and 112 cells; the weaker rail's bounce (VDDN's drop or VSSN's rise, whichever is
* smaller) within 0.75 ns of each event; the size for 160 mV on the power law through the two
* nearest sizes (the lower pair below 80 cells, the upper pair above)
tran 20p 9.8n uic
let vnom = v(VDDI)[0]
meas tran vdn1 min v(VDDN) from=2.45n to=3.25n
meas tran vsp1 max v(VSSN) from=2.45n to=3.25n
meas tran vdn2 min v(VDDN) from=5.70n to=6.50n
meas tran vsp2 max v(VSSN) from=5.70n to=6.50n
meas tran vdn3 min v(VDDN) from=8.95n to=9.75n
meas tran vsp3 max v(VSSN) from=8.95n to=9.75n
let b1 = vnom - vdn1
if vsp1 < b1
  let b1 = vsp1
end
let b2 = vnom - vdn2
if vsp2 < b2
  let b2 = vsp2
end
let b3 = vnom - vdn3
if vsp3 < b3
  let b3 = vsp3
end
echo "calibration: weaker rail $&b1 V at 48 cells, $&b2 V at 80, $&b3 V at 112"
let sa = 48
let sb = 80
let ba = b1
let bb = b2
if b2 < 0.160
  let sa = 80
  let sb = 112
  let ba = b2
  let bb = b3
end
if bb > ba
  let alpha = ln(bb / ba) / ln(sb / sa)
  let n = ceil(sa * exp(ln(0.160 / ba) / alpha))
else
  let n = ceil(sb * 0.160 / bb)
end
if n < 1
  let n = 1
end
if n > 127
  let n = 127
end
set aggs = "$&n"
let r = n
let g0 = r - 2 * floor(r / 2)
let r = floor(r / 2)
let g1 = r - 2 * floor(r / 2)
let r = floor(r / 2)
let g2 = r - 2 * floor(r / 2)
let r = floor(r / 2)
let g3 = r - 2 * floor(r / 2)
let r = floor(r / 2)
let g4 = r - 2 * floor(r / 2)
let r = floor(r / 2)
let g5 = r - 2 * floor(r / 2)
let r = floor(r / 2)
let g6 = r - 2 * floor(r / 2)
alter @VCAL[dc] = 0
alter @VSB0[dc] = $&g0
alter @VSB1[dc] = $&g1
alter @VSB2[dc] = $&g2
alter @VSB3[dc] = $&g3
alter @VSB4[dc] = $&g4
alter @VSB5[dc] = $&g5
alter @VSB6[dc] = $&g6
echo "agg_cells = $aggs"
tran 20p 25.8n uic
wrdata bounce.dat v(CLK) v(VDDN) v(VSSN) v(QA) v(LEA) v(PCHLB) v(RWLA0) v(AGGU) v(DONE) v(xcol.gbla) v(xcol.lbla0) v(xcol.lbla1) v(TRIPIN) v(xtrip0.n) v(xtrip1.n)
.endc
.end
