* rf_ctrl: AROW clock and timing control, sg13g2_stdcell netlist.
* Every "after" is taken from the output nets themselves (CKE, PCHLB, LEA, LEB), so the order
* holds at the pins whatever the loads.
.subckt rf_ctrl CLK DONE RDY REA REB CKE LG PCHLB PCHGB LEA LEB REN VDD VSS
* CLK pin load: about 41 um of gate (55 fF), 6 ps behind the 100 ohm source

* --- CKE = CLK, buffered: 48 nand2_1 inputs (3 decoders), the replica's RS input and about
* 200 um of wire, about 180 fF.  buf_8, two stages (5.6 um in, 15 um inside, fan-out about 3
* and 8); buf_16 was 0.15 ns from the CLK pin at ss_hot (budget 0.40 ns) and drew 0.33 pJ a
* cycle at tt, about 0.07 pJ in its own stages (energy bench, scratch copy with per-gate
* supplies).  Two stages, not four: LG must fall first, and CLK to Y is on the read path.
XCKE CKE CLK VDD VSS sg13g2_buf_8

* --- LG = not (CLK | CKE | CKED): input latches' gate, 37 GATE pins (3 decoders x 5, 16
* write-data latches; about 2.3 fF each) and wire, about 110 fF.  Its fall closes every
* input latch and sets the pins' hold time, so it is one gate from CLK.  Not from PCHLB: at
* the ss corners PCHLB falls only about 0.5 ns before the next CLK rise, too late for the
* latches to pass the next address (readpath read the previous cycle's word at ss_hot and
* ss_cold).
* Four nor2_2 in parallel act as one nor2_8 (the library's largest nor2 is nor2_2): 5.9 um of
* NMOS at fan-out about 3.  Six drew 0.26 pJ a cycle at tt (energy bench, per-gate supplies)
* for a hold 20 ps shorter at ss_hot than four (about 80 ps, under the 0.10 ns stated).
* CLK on pin A (PMOS at VDD), lgx on pin B (next to the output) as it falls last; the series
* PMOS raise LG in the low phase, which is not timing-critical.
XLG1 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG2 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG3 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG4 LG CLK lgx VDD VSS sg13g2_nor2_2
* lgx = CKE | CKED: LG reopens only once every decoder output and write word line has fallen
* after CKE (design review table, R5); CKE to Y falls in 0.16 to 0.21 ns at ss_hot.  CKE holds
* every decoder output low while the latches are open.
* dlygate4sd1_1: about 0.3 ns at the slow corner.  or2_2: its 1.5/2.2 um output stage drives
* the four nor2_2 B inputs (15 um, about 20 fF)
XCKD cked CKE VDD VSS sg13g2_dlygate4sd1_1
XLGX lgx CKE cked VDD VSS sg13g2_or2_2

* --- PCHLB = CLK | not RDY: local precharge off at CLK rise, back on once CLK has fallen and
* the replica word line is below 0.3 V (design review table, R3).  64 LBL precharge gates, the
* replica and wire, about 100 fF.
* nrdy = not RDY: high while the replica word line is up; minimum size, its edges are not
* timing-critical (RDY falls long after CLK rose and rises long after it fell)
XRDY nrdy RDY VDD VSS sg13g2_inv_1
* plb_n = not (CLK | nrdy): CLK on pin A (PMOS at VDD), nrdy on pin B (PMOS next to the output)
* as it falls last; _2 so that the rising CLK pulls the 20 fF inv_8 input down fast
XPL1 plb_n CLK nrdy VDD VSS sg13g2_nor2_2
* inv_8 drives the 100 fF at fan-out 5: PCHLB rises two gates after CLK, before any RWL moves
XPL2 PCHLB plb_n VDD VSS sg13g2_inv_8

* --- LEA = CLK & REA & DONE, LEB likewise: output latches; a disabled port's stays low (design
* review table, R4).  16 enables and wire each, about 40 fF.  DONE is the critical edge
* (replica margin and LE buffering share 0.45 ns at ss_hot), so it meets a two-input gate;
* gx = CLK & REx settles first.  and2_1: drives one nand2_2 input
XGA ga CLK REA VDD VSS sg13g2_and2_1
XGB gb CLK REB VDD VSS sg13g2_and2_1
* nand2_2, DONE on pin A (NMOS next to the output); drives the 7.4 um inv_4 at fan-out about 2
XLA1 lea_n DONE ga VDD VSS sg13g2_nand2_2
XLB1 leb_n DONE gb VDD VSS sg13g2_nand2_2
* inv_4 drives 40 fF at fan-out about 4
XLA2 LEA lea_n VDD VSS sg13g2_inv_4
XLB2 LEB leb_n VDD VSS sg13g2_inv_4

* --- REN = REA | REB: one replica fires for either port (design review table, V2 and V3);
* one nand2_1 input, settles while CLK is low
XREN REN REA REB VDD VSS sg13g2_or2_1

* --- PCHGB = PCHLB | LEA | LEB: global precharge back on only once both LE and PCHLB are low;
* it rises 4 gates after CLK, long before any GBL can fall.  32 GBL precharge gates and the
* replica, about 50 fF.
* pgb_n: PCHLB on pin C (PMOS next to the output) as it falls last; minimum size, drives one inv_4
XPG1 pgb_n LEA LEB PCHLB VDD VSS sg13g2_nor3_1
* inv_4 drives 50 fF at fan-out about 5
XPG2 PCHGB pgb_n VDD VSS sg13g2_inv_4
.ends rf_ctrl
