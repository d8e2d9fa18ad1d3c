AROW twin bench
* Read delay of the design segment over that of its all-sg13_lv, unboosted twin with the
* same wire loads (stretch row twin_delay_ratio).  Each side: the drawn unit (rf_core, or
* rf_core_lv) with its row-0 driver, the other segment's LBL (8 unselected cells storing 1,
* its precharge), the output latch held transparent, and word line 0 loaded by the other 15
* columns' cells (storing 1, LBL at VDD) and 26 fF of wire.  Row 0 stores 0 on both sides.
* Delay: RS0 at 50 % to Q at 50 % (falling), one read after the precharge is released.
Vdd VDD 0 {vdd}
Vpl PCHLB 0 pwl(0 0 1n 0 1.1n {vdd})
Vpg PCHGB 0 pwl(0 0 1n 0 1.1n {vdd})
Vrs RSI 0 pwl(0 0 1.5n 0 1.6n {vdd})
Vle LE 0 {vdd}

* ---- side d: rf_core
Xbd RSD RSI VDD 0 sg13g2_buf_2
* rf_core's clamp reference (rf_wlref), enabled throughout
Xrefd VDD VDD GCD VDD 0 rf_wlref
Xcored RSD GCD RWLD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WBLD WBLBD PCHLB LBLD LBLBD LBL1D GBLD VDD 0 rf_core
Vwbld WBLD 0 {vdd}
Vwblbd WBLBD 0 {vdd}
Xpbd PCHLB LBLBD VDD 0 rf_lblpre
Xp1d PCHLB LBL1D VDD 0 rf_lblpre
Xsd0 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xsd1 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xsd2 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xsd3 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xsd4 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xsd5 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xsd6 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xsd7 0 VDD 0 0 0 LBL1D VDD VDD 0 rf_bitcell
Xrd0 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd1 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd2 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd3 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd4 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd5 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd6 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd7 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd8 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd9 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd10 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd11 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd12 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd13 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xrd14 0 VDD 0 RWLD 0 VDD VDD VDD 0 rf_bitcell
Xod PCHGB LE GBLD QD VDD 0 rf_rdout
* rf_core's LBLA, LBLB and one cell width of its row are drawn (its extraction is simulated);
* the twin keeps the estimates, 6.4 fF a bit-line against 7.9 fF drawn
Xc_RWLD RWLD 0 cparasitic c=24f
Xc_LBL1D LBL1D 0 cparasitic c=6.4f
Xc_GBLD GBLD 0 cparasitic c=2f
Xc_QD QD 0 cparasitic c=13f
.ic v(xcored.xc0.q)={0*vdd} v(xcored.xc0.qb)={1*vdd}
.ic v(xcored.xc1.q)={1*vdd} v(xcored.xc1.qb)={0*vdd}
.ic v(xcored.xc2.q)={1*vdd} v(xcored.xc2.qb)={0*vdd}
.ic v(xcored.xc3.q)={1*vdd} v(xcored.xc3.qb)={0*vdd}
.ic v(xcored.xc4.q)={1*vdd} v(xcored.xc4.qb)={0*vdd}
.ic v(xcored.xc5.q)={1*vdd} v(xcored.xc5.qb)={0*vdd}
.ic v(xcored.xc6.q)={1*vdd} v(xcored.xc6.qb)={0*vdd}
.ic v(xcored.xc7.q)={1*vdd} v(xcored.xc7.qb)={0*vdd}
.ic v(xsd0.q)={vdd} v(xsd0.qb)=0
.ic v(xsd1.q)={vdd} v(xsd1.qb)=0
.ic v(xsd2.q)={vdd} v(xsd2.qb)=0
.ic v(xsd3.q)={vdd} v(xsd3.qb)=0
.ic v(xsd4.q)={vdd} v(xsd4.qb)=0
.ic v(xsd5.q)={vdd} v(xsd5.qb)=0
.ic v(xsd6.q)={vdd} v(xsd6.qb)=0
.ic v(xsd7.q)={vdd} v(xsd7.qb)=0
.ic v(xrd0.q)={vdd} v(xrd0.qb)=0
.ic v(xrd1.q)={vdd} v(xrd1.qb)=0
.ic v(xrd2.q)={vdd} v(xrd2.qb)=0
.ic v(xrd3.q)={vdd} v(xrd3.qb)=0
.ic v(xrd4.q)={vdd} v(xrd4.qb)=0
.ic v(xrd5.q)={vdd} v(xrd5.qb)=0
.ic v(xrd6.q)={vdd} v(xrd6.qb)=0
.ic v(xrd7.q)={vdd} v(xrd7.qb)=0
.ic v(xrd8.q)={vdd} v(xrd8.qb)=0
.ic v(xrd9.q)={vdd} v(xrd9.qb)=0
.ic v(xrd10.q)={vdd} v(xrd10.qb)=0
.ic v(xrd11.q)={vdd} v(xrd11.qb)=0
.ic v(xrd12.q)={vdd} v(xrd12.qb)=0
.ic v(xrd13.q)={vdd} v(xrd13.qb)=0
.ic v(xrd14.q)={vdd} v(xrd14.qb)=0
* ---- side t: rf_core_lv
Xbt RST RSI VDD 0 sg13g2_buf_2
Xcoret RST RWLT 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WBLT WBLBT PCHLB LBLT LBLBT LBL1T GBLT VDD 0 rf_core_lv
Vwblt WBLT 0 {vdd}
Vwblbt WBLBT 0 {vdd}
Xpbt PCHLB LBLBT VDD 0 rf_lblpre
Xp1t PCHLB LBL1T VDD 0 rf_lblpre
Xst0 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xst1 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xst2 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xst3 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xst4 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xst5 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xst6 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xst7 0 VDD 0 0 0 LBL1T VDD VDD 0 rf_bitcell_lv
Xrt0 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt1 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt2 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt3 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt4 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt5 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt6 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt7 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt8 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt9 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt10 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt11 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt12 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt13 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xrt14 0 VDD 0 RWLT 0 VDD VDD VDD 0 rf_bitcell_lv
Xot PCHGB LE GBLT QT VDD 0 rf_rdout
Xc_RWLT RWLT 0 cparasitic c=26f
Xc_LBLT LBLT 0 cparasitic c=6.4f
Xc_LBLBT LBLBT 0 cparasitic c=6.4f
Xc_LBL1T LBL1T 0 cparasitic c=6.4f
Xc_GBLT GBLT 0 cparasitic c=2f
Xc_QT QT 0 cparasitic c=13f
.ic v(xcoret.xc0.q)={0*vdd} v(xcoret.xc0.qb)={1*vdd}
.ic v(xcoret.xc1.q)={1*vdd} v(xcoret.xc1.qb)={0*vdd}
.ic v(xcoret.xc2.q)={1*vdd} v(xcoret.xc2.qb)={0*vdd}
.ic v(xcoret.xc3.q)={1*vdd} v(xcoret.xc3.qb)={0*vdd}
.ic v(xcoret.xc4.q)={1*vdd} v(xcoret.xc4.qb)={0*vdd}
.ic v(xcoret.xc5.q)={1*vdd} v(xcoret.xc5.qb)={0*vdd}
.ic v(xcoret.xc6.q)={1*vdd} v(xcoret.xc6.qb)={0*vdd}
.ic v(xcoret.xc7.q)={1*vdd} v(xcoret.xc7.qb)={0*vdd}
.ic v(xst0.q)={vdd} v(xst0.qb)=0
.ic v(xst1.q)={vdd} v(xst1.qb)=0
.ic v(xst2.q)={vdd} v(xst2.qb)=0
.ic v(xst3.q)={vdd} v(xst3.qb)=0
.ic v(xst4.q)={vdd} v(xst4.qb)=0
.ic v(xst5.q)={vdd} v(xst5.qb)=0
.ic v(xst6.q)={vdd} v(xst6.qb)=0
.ic v(xst7.q)={vdd} v(xst7.qb)=0
.ic v(xrt0.q)={vdd} v(xrt0.qb)=0
.ic v(xrt1.q)={vdd} v(xrt1.qb)=0
.ic v(xrt2.q)={vdd} v(xrt2.qb)=0
.ic v(xrt3.q)={vdd} v(xrt3.qb)=0
.ic v(xrt4.q)={vdd} v(xrt4.qb)=0
.ic v(xrt5.q)={vdd} v(xrt5.qb)=0
.ic v(xrt6.q)={vdd} v(xrt6.qb)=0
.ic v(xrt7.q)={vdd} v(xrt7.qb)=0
.ic v(xrt8.q)={vdd} v(xrt8.qb)=0
.ic v(xrt9.q)={vdd} v(xrt9.qb)=0
.ic v(xrt10.q)={vdd} v(xrt10.qb)=0
.ic v(xrt11.q)={vdd} v(xrt11.qb)=0
.ic v(xrt12.q)={vdd} v(xrt12.qb)=0
.ic v(xrt13.q)={vdd} v(xrt13.qb)=0
.ic v(xrt14.q)={vdd} v(xrt14.qb)=0
.tran 2p 5n
.control
run
let vh = v(VDD)[0]/2
meas tran td_design trig v(RSD) val=$&vh rise=1 targ v(QD) val=$&vh fall=1
meas tran td_twin trig v(RST) val=$&vh rise=1 targ v(QT) val=$&vh fall=1
let t_design_ns = td_design*1e9
let t_twin_ns = td_twin*1e9
let ratio = td_design/td_twin
print t_design_ns t_twin_ns ratio
.endc
.end
