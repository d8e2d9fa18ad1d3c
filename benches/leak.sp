* AROW leak bench: bit-line leakage of rf_core against its all-sg13_lv unboosted twin
* Both segments: LBLA held at VDD by a source, all 8 cells storing 0 (so every data NMOS is
* on and each read-select sees the full LBL voltage), every read word line low (RS0 low into
* the row-0 driver, RWLA1..7 and RWLB0..7 held at 0), WWL low.  The current each LBLA source
* delivers after settling, from a transient (an op that failed would silently become one),
* is the leakage into a precharged LBL.  Row leakage_ratio: ratio = i_twin / i_core.
* Wire loads as the column has them: LBL 6.4 fF, RWL 26 fF.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vz zero 0 0
Vone one 0 {vdd}

* design segment (sg13_hv read-selects, boosted driver idle)
Vla lbla_c 0 {vdd}
* rf_core's row-0 driver idle (RS low), its clamp reference enabled as in a read cycle
Xref one one gc_c vdd vss rf_wlref
Xcore zero gc_c rwla0_c
+ zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero one one lbla_c lblb_c one gbl_c vdd vss rf_core
Vlbc lblb_c 0 {vdd}
Vgbc gbl_c 0 {vdd}
* rf_core's LBLA and one cell width of RWLA0 are drawn (its extraction is simulated)
Xcr_c rwla0_c vss cparasitic c=24f

* twin segment (all sg13_lv, unboosted driver idle)
Vlt lbla_t 0 {vdd}
Xtwin zero rwla0_t
+ zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero
+ zero one one lbla_t lblb_t one gbl_t vdd vss rf_core_lv
Vlbt lblb_t 0 {vdd}
Vgbt gbl_t 0 {vdd}
Xcl_t lbla_t vss cparasitic c=6.4f
Xcr_t rwla0_t vss cparasitic c=26f

* WBL = 0 and WBLB = 1 (the write driver holding a 0) keep the pass pair quiet
.ic v(xcore.xc0.q)=0 v(xcore.xc0.qb)={vdd} v(xcore.xc1.q)=0 v(xcore.xc1.qb)={vdd}
+ v(xcore.xc2.q)=0 v(xcore.xc2.qb)={vdd} v(xcore.xc3.q)=0 v(xcore.xc3.qb)={vdd}
+ v(xcore.xc4.q)=0 v(xcore.xc4.qb)={vdd} v(xcore.xc5.q)=0 v(xcore.xc5.qb)={vdd}
+ v(xcore.xc6.q)=0 v(xcore.xc6.qb)={vdd} v(xcore.xc7.q)=0 v(xcore.xc7.qb)={vdd}
+ v(xtwin.xc0.q)=0 v(xtwin.xc0.qb)={vdd} v(xtwin.xc1.q)=0 v(xtwin.xc1.qb)={vdd}
+ v(xtwin.xc2.q)=0 v(xtwin.xc2.qb)={vdd} v(xtwin.xc3.q)=0 v(xtwin.xc3.qb)={vdd}
+ v(xtwin.xc4.q)=0 v(xtwin.xc4.qb)={vdd} v(xtwin.xc5.q)=0 v(xtwin.xc5.qb)={vdd}
+ v(xtwin.xc6.q)=0 v(xtwin.xc6.qb)={vdd} v(xtwin.xc7.q)=0 v(xtwin.xc7.qb)={vdd}

.save i(vla) i(vlt) v(xcore.xc0.q) v(xtwin.xc0.q) v(rwla0_c) v(rwla0_t)
.tran 20p 20n

.control
run
* settled by 15 ns (nodes start from .ic; the drivers' inner nodes settle in a few ns)
meas tran ic_avg avg i(vla) from=15n to=20n
meas tran it_avg avg i(vlt) from=15n to=20n
* every cell must still hold its 0, and both word lines must be low
meas tran q_c find v(xcore.xc0.q) at=20n
meas tran q_t find v(xtwin.xc0.q) at=20n
meas tran rwl_c max v(rwla0_c) from=15n to=20n
meas tran rwl_t max v(rwla0_t) from=15n to=20n
let i_core_pa = -ic_avg*1e12
let i_twin_pa = -it_avg*1e12
let ratio = i_twin_pa / i_core_pa
print i_core_pa i_twin_pa ratio
print q_c q_t rwl_c rwl_t
.endc
.end
