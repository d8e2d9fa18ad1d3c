* AROW droop bench: local bit-line droop over a 20 ns evaluate window on rf_core
* All 8 cells store 0 (every data NMOS on, so each read-select leaks at the full LBL
* voltage), every read word line is low (RS0 low into the row-0 driver, RWLA1..7 and RWLB0..7
* at 0), WWL low.  LBLA is precharged, then PCHLB rises at 2 ns and the keeper alone holds
* LBLA for 20 ns.  LBL1 of the merge is held high (the other segment precharged).
* droop_mv: the largest fall of LBLA below its level at the release, over the window.
* nand_trip_v: the NAND's switching point (input = output, one input switching, the other
* high), from a second rf_merge whose LBL0 input follows its own output N (unity negative
* feedback settles at the switching point; within 2 mV of the DC input at N = VDD/2).
* Wire loads as the column has them: LBL 6.4 fF, RWL 26 fF, GBL 2 fF.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vz zero 0 0
Vone one 0 {vdd}

* precharge on until 2 ns, released with a 100 ps edge, off to the end of the window
Vpch pchlb 0 pwl(0 0 2n 0 2.1n {vdd})
Vl1 lbl1 0 {vdd}
* the write driver holds WBL = 0, WBLB = 1
* rf_core's row-0 driver idle (RS low), its clamp reference enabled as in the evaluate window
Xref one one gc vdd vss rf_wlref
Xcore zero gc rwla0
+ zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero one pchlb lbla lblb lbl1 gbl vdd vss rf_core
* port B's LBL precharged and kept as in the column
XpB pchlb lblb vdd vss rf_lblpre
* GBL with its precharge held on (PCHGB low); its keeper and latch do not load LBLA
Xo zero one gbl q vdd vss rf_rdout
* LBLA, LBLB and one cell width of RWLA0 are drawn in rf_core (its extraction is simulated):
* here only the row's other 15 cells of wire (120 um)
Xcr rwla0 vss cparasitic c=24f
Xcg gbl vss cparasitic c=2f
Xcq q vss cparasitic c=13f

* NAND trip: a copy of the merge with LBL0 driven from its own output N
Bfb rin 0 V=v(xmt.n)
Xmt rin one gbt vdd vss rf_merge
Vgbt gbt 0 {vdd}

.ic v(xcore.xc0.q)=0 v(xcore.xc0.qb)={vdd} v(xcore.xc1.q)=0 v(xcore.xc1.qb)={vdd}
+ v(xcore.xc2.q)=0 v(xcore.xc2.qb)={vdd} v(xcore.xc3.q)=0 v(xcore.xc3.qb)={vdd}
+ v(xcore.xc4.q)=0 v(xcore.xc4.qb)={vdd} v(xcore.xc5.q)=0 v(xcore.xc5.qb)={vdd}
+ v(xcore.xc6.q)=0 v(xcore.xc6.qb)={vdd} v(xcore.xc7.q)=0 v(xcore.xc7.qb)={vdd}
+ v(lbla)={vdd} v(lblb)={vdd} v(q)={vdd}

.save v(lbla) v(pchlb) v(rin) v(xmt.n) v(xcore.xc0.q) v(xcore.xc7.q) v(rwla0) v(vdd)
.tran 10p 22.1n

.control
run
let vh = v(vdd)[0]/2
* LBLA at the release (PCHLB starts to rise at 2 ns) and its lowest level in the window
meas tran v_start find v(lbla) at=2n
meas tran v_min min v(lbla) from=2n to=22.1n
let droop_mv = (v_start - v_min)*1000
* the cells must still hold 0 and the word line stay low
meas tran q0 find v(xcore.xc0.q) at=22n
meas tran q7 find v(xcore.xc7.q) at=22n
meas tran rwl_max max v(rwla0) from=2n to=22.1n
meas tran nand_trip_v avg v(rin) from=21n to=22n
let nand_trip_rel = nand_trip_v / (2*vh)
let nand_margin_v = 2*vh - nand_trip_v - droop_mv/1000
print droop_mv nand_trip_v
print nand_trip_rel nand_margin_v v_start v_min q0 q7 rwl_max
.endc
.end
