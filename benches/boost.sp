* AROW boost bench: three rf_wldrv at 0.5x, 1x and 2x the design read word-line load, each
* with a real 8-cell local bit-line segment evaluating a 0-read
*
* Load (1x): 26 fF of wire plus 16 read-select gates: 15 read stacks (the bit cell's sg13_hv
* read-select w=0.30u l=0.45u, gate on RWL, drain on a bit-line held at VDD by VLBL, source on a
* conducting sg13_lv data NMOS, as in rf_bitcell) and row 0 of a real segment.  0.5x: 8 gates
* and 13 fF; 2x: 32 gates and 52 fF.  The segment: eight rf_bitcell storing 0 (written by WWL at
* the start), row 0 on the driven word line, rows 1..7 unselected; rf_lblpre; 6.4 fF of LBL
* wire; rf_merge with its other bit-line idle high, 2 fF of GBL.  RS comes from an sg13g2_buf_4
* fed by a 100 ps pulse, as from the decoder's last gate.  After 1 us of idle (T0, below), two
* read cycles: 4.0 ns high, 2.5 ns low, 4.0 ns high (back-to-back, re-arm).  PCHLB releases the
* bit-lines before each RS rise and precharges them again from 0.75 ns after RS falls (T0 + 5.3
* ns) to T0 + 6.9 ns.  Each driver has its own clamp reference (rf_wlref), as a port's firing
* driver has in the macro.
*
* Each driver has its own supply (VD05, VD1, VD2) so that its energy is measured alone.
* Peaks are taken over the whole first cycle (rise, hold and fall), so a kick at RS fall counts.
*
* Lead (review V1): the time the merge output of the segment crosses VDD/2 (its LBL at the NAND
* trip) minus the time RWL reaches VDD + 0.9 dV, dV being that load's own peak boost; positive
* when the boost is up before the bit-line has swung.  lead05_ns, lead_ns, lead2_ns.
*
* Unclamped margin (R1): a second transient (first cycle only) in which the clamp's actuator
* in every driver, XMS (it clears the go flag P once the sense device XMC has fired), is made
* inert from this bench only: alter of that instance's multiplier to 1e-6 in .control; the
* product cell is not edited and has no switch.  Y then rises fully, as with no clamp.  The
* 2x peak of that run minus VDD is the unclamped boost at 2x; the clamp level is the 0.5x
* boost of the normal run (the highest clamped peak, set by the clamp alone).
* unclamped_margin_v = unclamped boost at 2x - clamp level (R1 asks >= +0.1 V).

.subckt rsel8 G LBL VSS
XH1 LBL G S1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL1 S1 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH2 LBL G S2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2 S2 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH3 LBL G S3 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL3 S3 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH4 LBL G S4 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL4 S4 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH5 LBL G S5 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL5 S5 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH6 LBL G S6 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL6 S6 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH7 LBL G S7 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL7 S7 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH8 LBL G S8 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL8 S8 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rsel8

.subckt rsel7 G LBL VSS
XH1 LBL G S1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL1 S1 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH2 LBL G S2 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL2 S2 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH3 LBL G S3 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL3 S3 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH4 LBL G S4 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL4 S4 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH5 LBL G S5 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL5 S5 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH6 LBL G S6 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL6 S6 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH7 LBL G S7 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL7 S7 LBL VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rsel7

.subckt seg8 RWL WWL LBL GBL PCHLB LBLH VDD VSS
* row 0 on the driven word line; rows 1..7 unselected (read word lines at VSS); all store 0
Xc0 WWL VSS VDD RWL VSS LBL LBLH VDD VSS rf_bitcell
Xc1 WWL VSS VDD VSS VSS LBL LBLH VDD VSS rf_bitcell
Xc2 WWL VSS VDD VSS VSS LBL LBLH VDD VSS rf_bitcell
Xc3 WWL VSS VDD VSS VSS LBL LBLH VDD VSS rf_bitcell
Xc4 WWL VSS VDD VSS VSS LBL LBLH VDD VSS rf_bitcell
Xc5 WWL VSS VDD VSS VSS LBL LBLH VDD VSS rf_bitcell
Xc6 WWL VSS VDD VSS VSS LBL LBLH VDD VSS rf_bitcell
Xc7 WWL VSS VDD VSS VSS LBL LBLH VDD VSS rf_bitcell
Xw LBL VSS cparasitic c=6.4f
Xpre PCHLB LBL VDD VSS rf_lblpre
* merge NAND: the other segment's bit-line idle high
Xm LBL VDD GBL VDD VSS rf_merge
Xg GBL VSS cparasitic c=2f
* GBL precharge (bench only)
XPG GBL PCHLB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends seg8

VSS VSS 0 0
VDD VDD 0 {vdd}
VLBL LBL 0 {vdd}
VD05 VD05 0 {vdd}
VD1 VD1 0 {vdd}
VD2 VD2 0 {vdd}

* Timing: every source below is offset by T0.  The run that gives the figures has T0 = 1 us: the
* references are enabled (CKE high) at the operating point and through the first 1 ns, then
* the port idles for 1 us with CKE low, GC held on its capacitor, before the first read
* (W8; a longer idle raises GC: AROW datasheet, Stability); the second read follows back-to-back.  The
* unclamped run (below) has T0 = 0, its reference enabled from the start.
.param t0=1u
.csparam t0c={t0}
* RS: 100 ps pulse into an sg13g2_buf_4; high T0+0.5..4.5 ns, low ..7.0 ns, high 7.0..11.0 ns
VIN IN 0 PWL(0 0 {t0+0.5n} 0 {t0+0.6n} {vdd} {t0+4.5n} {vdd} {t0+4.6n} 0 {t0+7.0n} 0
+ {t0+7.1n} {vdd} {t0+11.0n} {vdd} {t0+11.1n} 0)
XB RS IN VDD VSS sg13g2_buf_4
* clamp references, one a driver as in the macro (one port's rf_wlref serves 16 drivers, of
* which one fires); the 1x driver's on its own supply VDR, counted in its energy.  Enabled by
* CKE and the port's latched enable ENL: CKE high from the start to 1 ns (T0 > 0), low through
* the idle, high with each read's high phase (from T0+0.3 ns, before RS rises)
VDR VDR 0 {vdd}
VCKA CKA 0 PWL(0 0 {t0+0.3n} 0 {t0+0.4n} {vdd} {t0+4.55n} {vdd} {t0+4.65n} 0 {t0+6.85n} 0
+ {t0+6.95n} {vdd} {t0+11.05n} {vdd} {t0+11.15n} 0)
VCKB CKB 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
BCKE CKE 0 V = max(v(CKA), v(CKB))
VENL ENL 0 {vdd}
XREF CKE ENL GC VDR VSS rf_wlref
XREF05 CKE ENL GC05 VDD VSS rf_wlref
XREF2 CKE ENL GC2 VDD VSS rf_wlref
* WWL writes 0 into every bit cell during the first 0.3 ns; PCHLB: precharge low, released
* T0+0.45 ns (before RS rises), low again 5.3..6.9 ns (word lines down), released for cycle 2
VWWL WWL 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
VPCH PCHLB 0 PWL(0 0 {t0+0.4n} 0 {t0+0.45n} {vdd} {t0+5.3n} {vdd} {t0+5.35n} 0 {t0+6.85n} 0
+ {t0+6.9n} {vdd})

* 0.5x
XD05 RS RWL05 GC05 VD05 VSS rf_wldrv
Xc05 RWL05 VSS cparasitic c=13f
XL05a RWL05 LBL VSS rsel7
XS05 RWL05 WWL LBL05 GBL05 PCHLB LBL VDD VSS seg8
* 1x (design load)
XD1 RS RWL1 GC VD1 VSS rf_wldrv
Xc1 RWL1 VSS cparasitic c=26f
XL1a RWL1 LBL VSS rsel8
XL1b RWL1 LBL VSS rsel7
XS1 RWL1 WWL LBL1 GBL1 PCHLB LBL VDD VSS seg8
* 2x
XD2 RS RWL2 GC2 VD2 VSS rf_wldrv
Xc2 RWL2 VSS cparasitic c=52f
XL2a RWL2 LBL VSS rsel8
XL2b RWL2 LBL VSS rsel8
XL2c RWL2 LBL VSS rsel8
XL2d RWL2 LBL VSS rsel7
XS2 RWL2 WWL LBL2 GBL2 PCHLB LBL VDD VSS seg8

.save v(GC) i(VDR)
.save v(VDD) v(RS) v(RWL05) v(RWL1) v(RWL2) v(xd1.x) v(xd1.y) i(VD1)
.save v(xs05.xm.n) v(xs1.xm.n) v(xs2.xm.n)
* the step is allowed to grow to 1 ns through the quiet idle; the edges are refined by the
* time-step control
.tran 4p {t0+12n} 0 1n

.control
run
let vh = v(VDD)[0]/2
let vsup = v(VDD)[0]
let v90 = 0.9*v(VDD)[0]
* times of the schedule (T0 = t0c): first cycle T0+0.5 .. T0+7.0 ns, second to T0+11.0 ns
let ta = t0c + 0.5e-9
let tb = t0c + 7.0e-9
let tc = t0c + 11.0e-9
let tf = t0c + 4.5e-9
meas tran pk05 max v(RWL05) from=$&ta to=$&tb
meas tran pk1 max v(RWL1) from=$&ta to=$&tb
meas tran pk2 max v(RWL2) from=$&ta to=$&tb
meas tran trs when v(RS)=$&vh rise=1
meas tran t90 when v(RWL1)=$&v90 rise=1
let dv_v = pk1 - vsup
let spread_mv = 1000*(max(max(pk05,pk1),pk2) - min(min(pk05,pk1),pk2))
let t_rs_rwl_ns = (t90 - trs)*1e9
* t_peak_ns: from RWL at 0.9 VDD to RWL at VDD + 0.9 dV (1x), the boost's own stage time (R9)
let v9pk = vsup + 0.9*(pk1 - vsup)
meas tran tpk when v(RWL1)=$&v9pk rise=1
let t_peak_ns = (tpk - t90)*1e9
* lead of the boost over the 0-read (V1): merge output at VDD/2 minus RWL at VDD + 0.9 dV
let v9pk05 = vsup + 0.9*(pk05 - vsup)
let v9pk2 = vsup + 0.9*(pk2 - vsup)
meas tran tpk05 when v(RWL05)=$&v9pk05 rise=1
meas tran tpk2 when v(RWL2)=$&v9pk2 rise=1
meas tran tn05 when v(xs05.xm.n)=$&vh rise=1
meas tran tn1 when v(xs1.xm.n)=$&vh rise=1
meas tran tn2 when v(xs2.xm.n)=$&vh rise=1
let lead05_ns = (tn05 - tpk05)*1e9
let lead_ns = (tn1 - tpk)*1e9
let lead2_ns = (tn2 - tpk2)*1e9
* idle supply current of the 1x driver and of its reference through the idle (RS low, CKE
* low): leakage only, no static current (W8)
let ti0 = 0.1*t0c + 2e-9
let ti1 = t0c
meas tran iidle avg i(VD1) from=$&ti0 to=$&ti1
meas tran irefidle avg i(VDR) from=$&ti0 to=$&ti1
let i_idle_ua = -iidle*1e6
let i_ref_idle_ua = -irefidle*1e6
* energy of the 1x driver and its reference over the first read cycle (T0 .. T0+7.0 ns)
meas tran q1 integ i(VD1) from=$&t0c to=$&tb
meas tran qr integ i(VDR) from=$&t0c to=$&tb
let e_ref_pj = -qr*vsup*1e12
let e_1x_pj = -q1*vsup*1e12 + e_ref_pj
* the reference held through the idle (W8): GC when Y starts to rise (the injection) in the
* first read after the idle and in the back-to-back second read, against GC settled with the
* reference on (at 1 ns, before the idle)
meas tran gcset find v(GC) at=1n
meas tran tinj1 when v(xd1.y)=0.1 rise=1 from=$&ta
meas tran tinj2 when v(xd1.y)=0.1 rise=1 from=$&tb
meas tran gcinj1 find v(GC) at=$&tinj1
meas tran gcinj2 find v(GC) at=$&tinj2
let gc_idle_mv = 1000*(gcinj1 - gcset)
let gc_b2b_mv = 1000*(gcinj2 - gcset)
* fall: RS at VDD/2 to RWL (1x) below 0.3 V
meas tran trsf when v(RS)=$&vh fall=1
meas tran tlo when v(RWL1)=0.3 fall=1 from=$&tf
let t_rwl_low_ns = (tlo - trsf)*1e9
* re-arm at the end of the 2.5 ns low phase
meas tran rwl_lo_v find v(RWL1) at=$&tb
meas tran y_lo_v find v(xd1.y) at=$&tb
meas tran x_lo find v(xd1.x) at=$&tb
let x_deficit_mv = 1000*(vsup - x_lo)
* dv2_v: boost of the back-to-back second cycle (4.0 ns high, 2.5 ns low), shows re-arm
meas tran pk1b max v(RWL1) from=$&tb to=$&tc
let dv2_v = pk1b - vsup
let dv05_v = pk05 - vsup
let dv2x_v = pk2 - vsup
print dv_v spread_mv t_rs_rwl_ns t_peak_ns
print dv05_v dv2x_v e_1x_pj rwl_lo_v y_lo_v x_deficit_mv dv2_v
print lead05_ns lead_ns lead2_ns t_rwl_low_ns i_idle_ua i_ref_idle_ua e_ref_pj
print gc_idle_mv gc_b2b_mv
* second run: clamp actuator inert in all three drivers, first cycle only, no idle (T0 = 0);
* reset rebuilds the circuit with the new T0, so the alters follow it
alterparam t0=0
reset
alter @n.xd05.xms.nsg13_hv_nmos[mult]=1e-6
alter @n.xd1.xms.nsg13_hv_nmos[mult]=1e-6
alter @n.xd2.xms.nsg13_hv_nmos[mult]=1e-6
tran 4p 7.0n
meas tran pku2 max v(RWL2) from=0.5n to=7.0n
meas tran pku05 max v(RWL05) from=0.5n to=7.0n
let unclamped_2x_v = pku2 - v(VDD)[0]
let unclamped_05x_v = pku05 - v(VDD)[0]
let unclamped_margin_v = unclamped_2x_v - tran1.dv05_v
print unclamped_margin_v unclamped_2x_v unclamped_05x_v
.endc
.end
