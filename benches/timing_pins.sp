AROW pin timing bench: setup and hold of the input classes against CLK
* The input path of the macro arow from its pins: rf_ctrl (CLK through 100 ohm to LG and CKE),
* the three rf_dec4 with their input latches and the sixteen rf_wrdrv, with the macro's wire
* loads on CKE and LG and the replica's CKE gate.  doc/timing.py runs it: it puts the
* corner's models, vdd and the data-edge offsets ahead of this deck and judges timing.dat.
* Each class (W: WA, WD, WE; A: RAA, REA; B: RAB, REB) is driven by one source, all its
* pins switching together between all-0 and all-1 (word 0 with its enable off and data 0,
* word 15 enabled with data 1), with 100 ps edges placed at CLK's 50 % point minus the
* class's setup offset s_x (cycles 1 and 3, rising then falling) or plus its hold
* offset h_x (cycles 2 and 4, falling then rising).  CLK: 4.0 ns high, 2.5 ns low, the
* architecture's minimum times.  The write address and data latches open only before a write
* (LGW, rf_ctrl), so class W's address and data are judged in the cycles whose WE is 1 (its
* setup with WE arriving with them, and its hold), and its enable latch in all four.

Vdd vdd 0 {vdd}
Vss vss 0 0
.param e=62.5p
.param t1=2.5625n t2={t1+6.5n} t3={t2+6.5n} t4={t3+6.5n}
Vclk clks 0 pwl(0 0 {t1-e} 0 {t1+e} {vdd} {t1+4n-e} {vdd} {t1+4n+e} 0 {t2-e} 0 {t2+e} {vdd} {t2+4n-e} {vdd} {t2+4n+e} 0 {t3-e} 0 {t3+e} {vdd} {t3+4n-e} {vdd} {t3+4n+e} 0 {t4-e} 0 {t4+e} {vdd} {t4+4n-e} {vdd} {t4+4n+e} 0)
* the bench clock's source impedance
Rclk clks CLK 100
* one source a class: setup edge in cycle 1 (rising) and 3 (falling), hold edge in cycle 2
* (falling) and 4 (rising); back to 1 at 100 ps after CLK falls in cycle 2
Vw inw 0 pwl(0 0 {t1-s_w-e} 0 {t1-s_w+e} {vdd} {t2+h_w-e} {vdd} {t2+h_w+e} 0 {t2+4.1n-e} 0 {t2+4.1n+e} {vdd} {t3-s_w-e} {vdd} {t3-s_w+e} 0 {t4+h_w-e} 0 {t4+h_w+e} {vdd})
Va ina 0 pwl(0 0 {t1-s_a-e} 0 {t1-s_a+e} {vdd} {t2+h_a-e} {vdd} {t2+h_a+e} 0 {t2+4.1n-e} 0 {t2+4.1n+e} {vdd} {t3-s_a-e} {vdd} {t3-s_a+e} 0 {t4+h_a-e} 0 {t4+h_a+e} {vdd})
Vb inb 0 pwl(0 0 {t1-s_b-e} 0 {t1-s_b+e} {vdd} {t2+h_b-e} {vdd} {t2+h_b+e} 0 {t2+4.1n-e} 0 {t2+4.1n+e} {vdd} {t3-s_b-e} {vdd} {t3-s_b+e} 0 {t4+h_b-e} 0 {t4+h_b+e} {vdd})

* control; no read completes here (DONE low) and the replica word line stays low (RDY high)
Xctrl CLK vss vdd REAL REBL inw WEL CKE CKEW LG LGW PCHLB PCHGB LEA LEB REN vdd vss rf_ctrl
* the replica's CKE gate
XgP rsp CKE REN vdd vss sg13g2_nand2_1
Xc_CKE CKE vss cparasitic c=20f
Xc_CKEW CKEW vss cparasitic c=10f
Xc_LG LG vss cparasitic c=12f
Xc_LGW LGW vss cparasitic c=20f
Xc_PCHLB PCHLB vss cparasitic c=51f
Xc_PCHGB PCHGB vss cparasitic c=26f

* decoders; read outputs load as an estimate of rf_wldrv's RS input (about 10 um of LV gate)
* and its wire, write outputs as the write word line (26 fF of wire and 32 pass gates)
XdecA ina ina ina ina ina CKE LG LG ya0 ya1 ya2 ya3 ya4 ya5 ya6 ya7 ya8 ya9 ya10 ya11 ya12 ya13 ya14 ya15 REAL vdd vss rf_dec4
Xc_ya0 ya0 vss cparasitic c=15f
Xc_ya1 ya1 vss cparasitic c=15f
Xc_ya2 ya2 vss cparasitic c=15f
Xc_ya3 ya3 vss cparasitic c=15f
Xc_ya4 ya4 vss cparasitic c=15f
Xc_ya5 ya5 vss cparasitic c=15f
Xc_ya6 ya6 vss cparasitic c=15f
Xc_ya7 ya7 vss cparasitic c=15f
Xc_ya8 ya8 vss cparasitic c=15f
Xc_ya9 ya9 vss cparasitic c=15f
Xc_ya10 ya10 vss cparasitic c=15f
Xc_ya11 ya11 vss cparasitic c=15f
Xc_ya12 ya12 vss cparasitic c=15f
Xc_ya13 ya13 vss cparasitic c=15f
Xc_ya14 ya14 vss cparasitic c=15f
Xc_ya15 ya15 vss cparasitic c=15f
XdecB inb inb inb inb inb CKE LG LG yb0 yb1 yb2 yb3 yb4 yb5 yb6 yb7 yb8 yb9 yb10 yb11 yb12 yb13 yb14 yb15 REBL vdd vss rf_dec4
Xc_yb0 yb0 vss cparasitic c=15f
Xc_yb1 yb1 vss cparasitic c=15f
Xc_yb2 yb2 vss cparasitic c=15f
Xc_yb3 yb3 vss cparasitic c=15f
Xc_yb4 yb4 vss cparasitic c=15f
Xc_yb5 yb5 vss cparasitic c=15f
Xc_yb6 yb6 vss cparasitic c=15f
Xc_yb7 yb7 vss cparasitic c=15f
Xc_yb8 yb8 vss cparasitic c=15f
Xc_yb9 yb9 vss cparasitic c=15f
Xc_yb10 yb10 vss cparasitic c=15f
Xc_yb11 yb11 vss cparasitic c=15f
Xc_yb12 yb12 vss cparasitic c=15f
Xc_yb13 yb13 vss cparasitic c=15f
Xc_yb14 yb14 vss cparasitic c=15f
Xc_yb15 yb15 vss cparasitic c=15f
XdecW inw inw inw inw inw CKEW LG LGW yw0 yw1 yw2 yw3 yw4 yw5 yw6 yw7 yw8 yw9 yw10 yw11 yw12 yw13 yw14 yw15 WEL vdd vss rf_dec4
Xc_yw0 yw0 vss cparasitic c=45f
Xc_yw1 yw1 vss cparasitic c=45f
Xc_yw2 yw2 vss cparasitic c=45f
Xc_yw3 yw3 vss cparasitic c=45f
Xc_yw4 yw4 vss cparasitic c=45f
Xc_yw5 yw5 vss cparasitic c=45f
Xc_yw6 yw6 vss cparasitic c=45f
Xc_yw7 yw7 vss cparasitic c=45f
Xc_yw8 yw8 vss cparasitic c=45f
Xc_yw9 yw9 vss cparasitic c=45f
Xc_yw10 yw10 vss cparasitic c=45f
Xc_yw11 yw11 vss cparasitic c=45f
Xc_yw12 yw12 vss cparasitic c=45f
Xc_yw13 yw13 vss cparasitic c=45f
Xc_yw14 yw14 vss cparasitic c=45f
Xc_yw15 yw15 vss cparasitic c=45f

* write-data latches and drivers, each bit-line with 13 fF of wire and 16 pass drains
Xwd0 inw LGW wbl0 wblb0 vdd vss rf_wrdrv
Xc_wbl0 wbl0 vss cparasitic c=17f
Xc_wblb0 wblb0 vss cparasitic c=17f
Xwd1 inw LGW wbl1 wblb1 vdd vss rf_wrdrv
Xc_wbl1 wbl1 vss cparasitic c=17f
Xc_wblb1 wblb1 vss cparasitic c=17f
Xwd2 inw LGW wbl2 wblb2 vdd vss rf_wrdrv
Xc_wbl2 wbl2 vss cparasitic c=17f
Xc_wblb2 wblb2 vss cparasitic c=17f
Xwd3 inw LGW wbl3 wblb3 vdd vss rf_wrdrv
Xc_wbl3 wbl3 vss cparasitic c=17f
Xc_wblb3 wblb3 vss cparasitic c=17f
Xwd4 inw LGW wbl4 wblb4 vdd vss rf_wrdrv
Xc_wbl4 wbl4 vss cparasitic c=17f
Xc_wblb4 wblb4 vss cparasitic c=17f
Xwd5 inw LGW wbl5 wblb5 vdd vss rf_wrdrv
Xc_wbl5 wbl5 vss cparasitic c=17f
Xc_wblb5 wblb5 vss cparasitic c=17f
Xwd6 inw LGW wbl6 wblb6 vdd vss rf_wrdrv
Xc_wbl6 wbl6 vss cparasitic c=17f
Xc_wblb6 wblb6 vss cparasitic c=17f
Xwd7 inw LGW wbl7 wblb7 vdd vss rf_wrdrv
Xc_wbl7 wbl7 vss cparasitic c=17f
Xc_wblb7 wblb7 vss cparasitic c=17f
Xwd8 inw LGW wbl8 wblb8 vdd vss rf_wrdrv
Xc_wbl8 wbl8 vss cparasitic c=17f
Xc_wblb8 wblb8 vss cparasitic c=17f
Xwd9 inw LGW wbl9 wblb9 vdd vss rf_wrdrv
Xc_wbl9 wbl9 vss cparasitic c=17f
Xc_wblb9 wblb9 vss cparasitic c=17f
Xwd10 inw LGW wbl10 wblb10 vdd vss rf_wrdrv
Xc_wbl10 wbl10 vss cparasitic c=17f
Xc_wblb10 wblb10 vss cparasitic c=17f
Xwd11 inw LGW wbl11 wblb11 vdd vss rf_wrdrv
Xc_wbl11 wbl11 vss cparasitic c=17f
Xc_wblb11 wblb11 vss cparasitic c=17f
Xwd12 inw LGW wbl12 wblb12 vdd vss rf_wrdrv
Xc_wbl12 wbl12 vss cparasitic c=17f
Xc_wblb12 wblb12 vss cparasitic c=17f
Xwd13 inw LGW wbl13 wblb13 vdd vss rf_wrdrv
Xc_wbl13 wbl13 vss cparasitic c=17f
Xc_wblb13 wblb13 vss cparasitic c=17f
Xwd14 inw LGW wbl14 wblb14 vdd vss rf_wrdrv
Xc_wbl14 wbl14 vss cparasitic c=17f
Xc_wblb14 wblb14 vss cparasitic c=17f
Xwd15 inw LGW wbl15 wblb15 vdd vss rf_wrdrv
Xc_wbl15 wbl15 vss cparasitic c=17f
Xc_wblb15 wblb15 vss cparasitic c=17f

.save v(CLK) v(ina) v(inb) v(inw) v(CKE) v(LG) v(xdeca.la0) v(xdeca.la1) v(xdeca.la2) v(xdeca.la3) v(xdeca.len) v(ya0) v(ya1) v(ya2) v(ya3) v(ya4) v(ya5) v(ya6) v(ya7) v(ya8) v(ya9) v(ya10) v(ya11) v(ya12) v(ya13) v(ya14) v(ya15) v(xdecb.la0) v(xdecb.la1) v(xdecb.la2) v(xdecb.la3) v(xdecb.len) v(yb0) v(yb1) v(yb2) v(yb3) v(yb4) v(yb5) v(yb6) v(yb7) v(yb8) v(yb9) v(yb10) v(yb11) v(yb12) v(yb13) v(yb14) v(yb15) v(xdecw.la0) v(xdecw.la1) v(xdecw.la2) v(xdecw.la3) v(xdecw.len) v(yw0) v(yw1) v(yw2) v(yw3) v(yw4) v(yw5) v(yw6) v(yw7) v(yw8) v(yw9) v(yw10) v(yw11) v(yw12) v(yw13) v(yw14) v(yw15) v(xwd0.dl) v(xwd1.dl) v(xwd2.dl) v(xwd3.dl) v(xwd4.dl) v(xwd5.dl) v(xwd6.dl) v(xwd7.dl) v(xwd8.dl) v(xwd9.dl) v(xwd10.dl) v(xwd11.dl) v(xwd12.dl) v(xwd13.dl) v(xwd14.dl) v(xwd15.dl) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15)
* the macro benches' solver settings, a 50 ps step ceiling
.options reltol=1e-3 klu vntol=1e-4 abstol=1e-10
.tran 50p 26.5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata timing.dat v(CLK) v(ina) v(inb) v(inw) v(CKE) v(LG) v(xdeca.la0) v(xdeca.la1) v(xdeca.la2) v(xdeca.la3) v(xdeca.len) v(ya0) v(ya1) v(ya2) v(ya3) v(ya4) v(ya5) v(ya6) v(ya7) v(ya8) v(ya9) v(ya10) v(ya11) v(ya12) v(ya13) v(ya14) v(ya15) v(xdecb.la0) v(xdecb.la1) v(xdecb.la2) v(xdecb.la3) v(xdecb.len) v(yb0) v(yb1) v(yb2) v(yb3) v(yb4) v(yb5) v(yb6) v(yb7) v(yb8) v(yb9) v(yb10) v(yb11) v(yb12) v(yb13) v(yb14) v(yb15) v(xdecw.la0) v(xdecw.la1) v(xdecw.la2) v(xdecw.la3) v(xdecw.len) v(yw0) v(yw1) v(yw2) v(yw3) v(yw4) v(yw5) v(yw6) v(yw7) v(yw8) v(yw9) v(yw10) v(yw11) v(yw12) v(yw13) v(yw14) v(yw15) v(xwd0.dl) v(xwd1.dl) v(xwd2.dl) v(xwd3.dl) v(xwd4.dl) v(xwd5.dl) v(xwd6.dl) v(xwd7.dl) v(xwd8.dl) v(xwd9.dl) v(xwd10.dl) v(xwd11.dl) v(xwd12.dl) v(xwd13.dl) v(xwd14.dl) v(xwd15.dl) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15)
.endc
.end
