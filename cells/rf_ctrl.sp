* rf_ctrl: clock and timing control of AROW, sg13g2_stdcell netlist.
*
* Pins: CLK clock from the macro pin; DONEA/DONEB high once port A/B's replica GBL has fallen;
*       RDYA/RDYB high while port A/B's replica RWL is below 0.3 V; REA/REB latched read
*       enables (ENL of the read decoders).
* Outputs:
*   CKE   = CLK, buffered; gates the three decoders (16 nand2_1 inputs each) and the two
*           replica RS inputs
*   LG    = not (CLK | CKE | CKED)        input latches: closed one gate after CLK rises, before
*           CKE rises; reopened once CLK and CKE are low and CKED, CKE delayed by about
*           0.3 ns at ss_hot, is low too: by then every decoder output and write word line is
*           down (review R5), and CKE holds every decoder output low whatever the latches pass.
*           Not PCHLB: at the ss corners PCHLB falls only about 0.5 ns before the next CLK
*           rise (it waits for the replica word line), which left the latches no time to pass
*           the next address (readpath at ss_hot and ss_cold read the previous cycle's word)
*   PCHLB = CLK | not (RDYA & RDYB)       local precharge off at CLK rise; back on after CLK
*           fell and both replica word lines are below 0.3 V (review R3)
*   LEA   = CLK & REA & DONEA             output latches of port A; a disabled port stays low (R4)
*   LEB   = CLK & REB & DONEB
*   PCHGB = PCHLB | LEA | LEB             global precharge back on only after both LE are low
*           and PCHLB is low; it rises 4 gates after CLK, long before any GBL can fall
* Every "after" is made from the output nets themselves (CKE, PCHLB, LEA, LEB), so the order
* holds at this block's pins whatever the loads.
* CLK pin load: about 41 um of gate (55 fF), 6 ps behind the 100 ohm source.
.subckt rf_ctrl CLK DONEA DONEB RDYA RDYB REA REB CKE LG PCHLB PCHGB LEA LEB VDD VSS

* CKE: 48 nand2_1 inputs (3 decoders), 2 replica RS inputs and about 200 um of wire:
* about 180 fF. buf_16: two stages (11 um in, 30 um inside, 180 fF out, fan-out about 4 and
* 4), 0.15 ns from the CLK pin at ss_hot against a 0.40 ns budget. Two stages, not four:
* LG, one stage, must fall first, and CLK to Y is on the read access path.
XCKE CKE CLK VDD VSS sg13g2_buf_16

* LG: 37 latch GATE pins (3 decoders x 5 and 16 write-data latches, about 2.3 fF each) plus
* wire, about 110 fF. Its falling edge closes every input latch and so sets the pins' hold
* time: it is one gate from the CLK pin. The library's strongest nor2 is nor2_2, so six
* nor2_2 in parallel (same inputs, same output) act as one nor2_12: 8.9 um of NMOS pull the
* 110 fF down at fan-out about 2 (with four, the hold at ss_hot was 20 ps longer); the series
* PMOS, 6 x 2.24 um, raise LG in the low phase, which is not timing-critical. CLK on pin A (PMOS at VDD), lgx on pin B (next to the output:
* it falls last).
XLG1 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG2 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG3 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG4 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG5 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG6 LG CLK lgx VDD VSS sg13g2_nor2_2
* lgx = CKE | CKED, from the output net CKE: LG cannot reopen while the decoders' clock enable
* is up, nor until the decoders' outputs (CKE to Y: nand2_1, inv_4, 0.16 to 0.21 ns falling
* at ss_hot) and the write word lines have fallen after it.  dlygate4sd1_1: about 0.3 ns at the
* slow corner.  or2_2: its 1.5/2.2 um output stage drives the six nor2_2 B inputs (22 um,
* about 30 fF)
XCKD cked CKE VDD VSS sg13g2_dlygate4sd1_1
XLGX lgx CKE cked VDD VSS sg13g2_or2_2

* PCHLB: 64 LBL precharge PMOS gates, 2 replicas and wire, about 100 fF.
* nrdy = not (RDYA & RDYB): high while either replica word line is up; minimum size, its
* edges are not timing-critical (RDY falls long after CLK rose and rises long after it fell)
XRDY nrdy RDYA RDYB VDD VSS sg13g2_nand2_1
* plb_n = not (CLK | nrdy): CLK on pin A (PMOS at VDD), nrdy on pin B (PMOS next to the output)
* as it falls last; _2 so that the rising CLK pulls the 20 fF inv_8 input down fast
XPL1 plb_n CLK nrdy VDD VSS sg13g2_nor2_2
* inv_8 drives the 100 fF at fan-out 5: PCHLB rises two gates after CLK, before any RWL moves
XPL2 PCHLB plb_n VDD VSS sg13g2_inv_8

* LEA / LEB: 16 output-latch enables and wire each, about 40 fF. DONE is the timing-critical
* edge (replica margin and LE buffering share 0.45 ns at ss_hot), so it meets a two-input gate:
* gx = CLK & REx is formed first (REx settles while CLK is low; CLK rises long before DONE).
* and2_1: its output drives one nand2_2 input
XGA ga CLK REA VDD VSS sg13g2_and2_1
XGB gb CLK REB VDD VSS sg13g2_and2_1
* nand2_2, DONE on pin A (NMOS next to the output); drives the 7.4 um inv_4 at fan-out about 2
XLA1 lea_n DONEA ga VDD VSS sg13g2_nand2_2
XLB1 leb_n DONEB gb VDD VSS sg13g2_nand2_2
* inv_4 drives 40 fF at fan-out about 4
XLA2 LEA lea_n VDD VSS sg13g2_inv_4
XLB2 LEB leb_n VDD VSS sg13g2_inv_4

* PCHGB: 32 GBL precharge gates and 2 replicas, about 50 fF.
* pgb_n = not (LEA | LEB | PCHLB), from the buffered output nets; PCHLB on pin C (PMOS next
* to the output) as in a read cycle it falls last; minimum size, it drives one inv_4
XPG1 pgb_n LEA LEB PCHLB VDD VSS sg13g2_nor3_1
* inv_4 drives 50 fF at fan-out about 5
XPG2 PCHGB pgb_n VDD VSS sg13g2_inv_4
.ends rf_ctrl
