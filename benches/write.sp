AROW write bench: one bit cell written through its column's write driver
* The cell under test (Xc) starts at 0, is written 1 in the first cycle and 0 in the second.
* WWL comes from an sg13g2_inv_4, the decoder's output stage, fed by a 100 ps edge, and
* carries its row: 26 fF of wire and the other 15 cells' pass gates.  WBL/WBLB come from
* rf_wrdrv (latch open while LG is high) and carry 13 fF of wire each and the other 15
* cells' pass drains.  Read word lines low, LBLs at VDD.
* t_flip_ns: WWL at 50 % to the cell's Q crossing 50 %, the slower of the two writes
* (architecture, Budgets: within 1.0 ns at sf_hot, every mismatch sample).

Vdd vdd 0 {vdd}
Vz zero 0 0
* data: 1 for the first write, 0 for the second, set while LG is high
Vd d 0 pwl(0 {vdd} 7.0n {vdd} 7.1n 0)
* LG: latch open in the low phase, closed 0.1 ns before WWL rises, reopened after WWL fell
Vlg lg 0 pwl(0 {vdd} 1.9n {vdd} 2.0n 0 6.5n 0 6.6n {vdd} 8.4n {vdd} 8.5n 0)
* WWL: decoder output stage from an ideal 100 ps edge (its input is active low)
Vwin wwlb 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0 6.1n 0 6.2n {vdd} 8.6n {vdd} 8.7n 0 12.6n 0 12.7n {vdd})
Xwd wwl wwlb vdd zero sg13g2_inv_4
Xw d lg wbl wblb vdd zero rf_wrdrv

* the cell under test and its column (other cells hold the opposite value, WWL low)
Xc wwl wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk1 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk2 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk3 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk4 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk5 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk6 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk7 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk8 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk9 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk10 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk11 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk12 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk13 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk14 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
Xk15 zero wbl wblb zero zero vdd vdd vdd zero rf_bitcell
* the rest of the row: 15 cells on WWL, written with the column's data pattern of
* their own (static bit-lines, half one way, half the other)
Xr1 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
Xr2 wwl zero vdd zero zero vdd vdd vdd zero rf_bitcell
Xr3 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
Xr4 wwl zero vdd zero zero vdd vdd vdd zero rf_bitcell
Xr5 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
Xr6 wwl zero vdd zero zero vdd vdd vdd zero rf_bitcell
Xr7 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
Xr8 wwl zero vdd zero zero vdd vdd vdd zero rf_bitcell
Xr9 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
Xr10 wwl zero vdd zero zero vdd vdd vdd zero rf_bitcell
Xr11 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
Xr12 wwl zero vdd zero zero vdd vdd vdd zero rf_bitcell
Xr13 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
Xr14 wwl zero vdd zero zero vdd vdd vdd zero rf_bitcell
Xr15 wwl vdd zero zero zero vdd vdd vdd zero rf_bitcell
* wire loads
Xcw wwl zero cparasitic c=26f
Xcb wbl zero cparasitic c=13f
Xcbb wblb zero cparasitic c=13f

* every cell starts from a defined state (a failed operating point would leave them
* metastable); the cell under test holds 0, the column's other cells 1
.ic v(xc.q)=0 v(xc.qb)={vdd}
.ic v(xk1.q)={vdd} v(xk1.qb)=0 v(xk2.q)={vdd} v(xk2.qb)=0 v(xk3.q)={vdd} v(xk3.qb)=0
.ic v(xk4.q)={vdd} v(xk4.qb)=0 v(xk5.q)={vdd} v(xk5.qb)=0 v(xk6.q)={vdd} v(xk6.qb)=0
.ic v(xk7.q)={vdd} v(xk7.qb)=0 v(xk8.q)={vdd} v(xk8.qb)=0 v(xk9.q)={vdd} v(xk9.qb)=0
.ic v(xk10.q)={vdd} v(xk10.qb)=0 v(xk11.q)={vdd} v(xk11.qb)=0 v(xk12.q)={vdd} v(xk12.qb)=0
.ic v(xk13.q)={vdd} v(xk13.qb)=0 v(xk14.q)={vdd} v(xk14.qb)=0 v(xk15.q)={vdd} v(xk15.qb)=0
.ic v(xr1.q)=0 v(xr1.qb)={vdd} v(xr2.q)={vdd} v(xr2.qb)=0 v(xr3.q)=0 v(xr3.qb)={vdd}
.ic v(xr4.q)={vdd} v(xr4.qb)=0 v(xr5.q)=0 v(xr5.qb)={vdd} v(xr6.q)={vdd} v(xr6.qb)=0
.ic v(xr7.q)=0 v(xr7.qb)={vdd} v(xr8.q)={vdd} v(xr8.qb)=0 v(xr9.q)=0 v(xr9.qb)={vdd}
.ic v(xr10.q)={vdd} v(xr10.qb)=0 v(xr11.q)=0 v(xr11.qb)={vdd} v(xr12.q)={vdd} v(xr12.qb)=0
.ic v(xr13.q)=0 v(xr13.qb)={vdd} v(xr14.q)={vdd} v(xr14.qb)=0 v(xr15.q)=0 v(xr15.qb)={vdd}

.save v(vdd) v(wwl) v(wbl) v(wblb) v(xc.q) v(xc.qb)
.tran 10p 13.5n uic
.control
run
let vh = v(vdd)[0]/2
meas tran tw1 when v(wwl)=$&vh rise=1
meas tran tq1 when v(xc.q)=$&vh rise=1
meas tran tw2 when v(wwl)=$&vh rise=2
meas tran tq2 when v(xc.q)=$&vh fall=1
* the cell must hold each written value after WWL falls
meas tran q_end1 find v(xc.q) at=8.0n
meas tran q_end2 find v(xc.q) at=13.4n
let t_w1_ns = (tq1 - tw1)*1e9
let t_w0_ns = (tq2 - tw2)*1e9
let t_flip_ns = t_w1_ns
if t_w0_ns > t_flip_ns
  let t_flip_ns = t_w0_ns
end
let held_errors = 0
if q_end1 < 0.9*v(vdd)[0]
  let held_errors = held_errors + 1
end
if q_end2 > 0.1*v(vdd)[0]
  let held_errors = held_errors + 1
end
print t_w1_ns t_w0_ns t_flip_ns held_errors
.endc
.end
