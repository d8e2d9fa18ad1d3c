* rf_ctrl: AROW clock and timing control, sg13g2_stdcell netlist.
* Every "after" is taken from the output nets themselves (CKE, PCHLB, LEA, LEB), so the order
* holds at the pins whatever the loads.
* Sized from the charge budget of its nets (AROW design review table, Charge budget of a read
* cycle): a net that swings in every read cycle carries only the gates that need it then, and
* the write port's clocks, CKEW and LGW, swing only in cycles that write.  0.85 pJ a read cycle
* at tt, 1.25 before (signoff sim signoff/arow.toml energy --corner tt -j 1).
* Energy figures below: the energy bench at tt, in a scratch copy with a supply a block.
* Timing figures: the readpath bench (signoff sim signoff/arow.toml readpath --corner C -j 1).
.subckt rf_ctrl CLK DONE RDY REA REB WE WEL CKE CKEW LG LGW PCHLB PCHGB LEA LEB REN VDD VSS
* CLK pin load: 46 fF (the kit's Liberty: buf_8, five nor2_2, nor2_1, two and2_1), 5 ps behind
* the 100 ohm source

* --- CKE = CLK, buffered: the two read decoders' 32 nand2_1 inputs, the replica's RS gate,
* the lgx_n and CKEW gates and about 100 um of wire, 131 fF with its drains.  buf_8, two
* stages (5.6 um in, 15 um inside): CLK pin to CKE 0.16 ns at ss_hot (budget 0.40 ns); buf_4
* took 0.02 pJ less a cycle but 0.25 ns, and read access at ss_hot from 2.98 to 3.10 ns.  Two
* stages, not four: LG must fall first, and CLK to Y is on the read path.
XCKE CKE CLK VDD VSS sg13g2_buf_8

* --- CKEW = CKE & WEL: the write decoder's clock, only in cycles that write (WEL, its latched
* enable, settles while CKE is low, so CKEW does not glitch).  16 nand2_1 inputs, the CKED
* delay and about 50 um of wire, about 58 fF: kept off CKE, they no longer swing in a read
* cycle (CKE 0.27 pJ a cycle with them, 0.22 without).  and2_2 (1.5/2.2 um output): the write
* word line is not on the read path; it rises and falls one gate after CKE, and the latches
* reopen only after CKED, a delayed copy of CKEW itself, so it is still down first (review R5).
XCKW CKEW CKE WEL VDD VSS sg13g2_and2_2

* --- LG = not (CLK | lgx): gate of the enable latches of the three decoders and of the read
* address latches: 11 GATE pins (2.3 fF each) and about 60 um of wire, 44 fF with its drains.
* Its fall closes the latches and sets the pins' hold time, so it is one gate from CLK.  Not
* from PCHLB: at the ss corners PCHLB falls only about 0.5 ns before the next CLK rise, too
* late for the latches to pass the next address (readpath read the previous cycle's word at
* ss_hot and ss_cold).
* Two nor2_2 in parallel act as one nor2_4: 3.0 um of NMOS from CLK at 15 fF a um, against
* 19 fF a um in the first cut's four nor2_2 that drove every input latch (115 fF; 0.30 pJ a
* cycle with lgx, 0.12 now): the read pins' hold is 0.027 ns at ss_hot, 0.043 before (make
* timing).
* CLK on pin A (PMOS at VDD), lgx on pin B (next to the output) as it falls last; the series
* PMOS raise LG in the low phase, which is not timing-critical.
XLG1 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG2 LG CLK lgx VDD VSS sg13g2_nor2_2
* --- LGW = not (CLK | lgxw): gate of the write decoder's address latches and the 16
* write-data latches (20 GATE pins, about 100 um of wire along the columns' foot: about
* 66 fF), open in the low phase only when the WE pin asks for a write in the next cycle.  A
* cycle that does not write keeps the last address and data, which no word line uses (the
* write decoder's enable latch, on LG, holds every write word line low).  Clocked in every
* cycle, the 16 write-data latches' clock buffers alone drew 0.23 pJ a read cycle.  One gate
* from CLK, as LG: three nor2_2 in parallel, 4.4 um of NMOS from CLK at 17 fF a um; the
* write pins' hold is 0.043 ns at ss_hot, as before (make timing).
XLW1 LGW CLK lgxw VDD VSS sg13g2_nor2_2
XLW2 LGW CLK lgxw VDD VSS sg13g2_nor2_2
XLW3 LGW CLK lgxw VDD VSS sg13g2_nor2_2
* lgxw = not (lgx_n & WE) = CKE | CKED | not WE: high all through a cycle that does not
* write, so the three nor2_2 B inputs (17 fF) swing only before a write (on lgx they drew
* 0.02 pJ a read cycle).  nand2_1, WE on pin A (NMOS next to the output) as it arrives last:
* one gate from the WE pin to lgxw, as the WE pin, like the data, need only arrive a setup
* time before CLK rises; through an inv_1 and an or3_1 the pin's setup was 0.69 ns at ss_hot
* against 0.53 for the read classes (make timing)
XLXW lgxw WE lgx_n VDD VSS sg13g2_nand2_1
* lgx = CKE | CKED: the latches reopen only once CKE, and in a write cycle CKEW and a copy of
* it delayed by about 0.3 ns, are low: every write word line has fallen before the write
* latches pass the next address and data (design review table, R5); CKE holds every read
* decoder output low while the latches are open, so a read cycle needs no delay, and the
* delay swings only in write cycles.
* dlygate4sd1_1: about 0.3 ns at the slow corner.  lgx_n = not (CKE | CKED), nor2_1, drives
* the inv_1 and the nand2_1; the inv_1 drives the two LG gates' lgx inputs (11 fF)
XCKD cked CKEW VDD VSS sg13g2_dlygate4sd1_1
XLXN lgx_n CKE cked VDD VSS sg13g2_nor2_1
XLGX lgx lgx_n VDD VSS sg13g2_inv_1

* --- PCHLB = CLK | not RDY: local precharge off at CLK rise, back on once CLK has fallen and
* the replica word line is below 0.3 V (design review table, R3).  65 LBL precharge gates
* (60 fF) and two 128 um lines (51 fF): 116 fF with its drains.
* nrdy = not RDY: high while the replica word line is up; minimum size, its edges are not
* timing-critical (RDY falls long after CLK rose and rises long after it fell)
XRDY nrdy RDY VDD VSS sg13g2_inv_1
* plb_n = not (CLK | nrdy): CLK on pin A (PMOS at VDD), nrdy on pin B (PMOS next to the output)
* as it falls last; nor2_1 drives the 11 fF inv_4 input
XPL1 plb_n CLK nrdy VDD VSS sg13g2_nor2_1
* inv_4 drives the 116 fF at fan-out 10: PCHLB rises two gates after CLK, before any RWL moves,
* and the precharge starts 0.70 ns (ss_hot) and 0.76 ns (ss_cold) before the next rise (row
* pchlb_lead, at least 0.31); inv_8 and its nor2_2 drew 0.03 pJ more a cycle
XPL2 PCHLB plb_n VDD VSS sg13g2_inv_4

* --- LEA = CLK & REA & DONE, LEB likewise: output latches; a disabled port's stays low (design
* review table, R4).  16 latch enables (1.0 um of gate each) and 128 um of wire: 54 fF with
* the drains.  DONE is the critical edge (replica margin and LE buffering share 0.45 ns at
* ss_hot), so it meets a two-input gate; gx = CLK & REx settles first.  and2_1: drives one
* nand2_1 input
XGA ga CLK REA VDD VSS sg13g2_and2_1
XGB gb CLK REB VDD VSS sg13g2_and2_1
* nand2_1, DONE on pin A (NMOS next to the output); drives the 3.7 um inv_2
XLA1 lea_n DONE ga VDD VSS sg13g2_nand2_1
XLB1 leb_n DONE gb VDD VSS sg13g2_nand2_1
* inv_2 drives 54 fF at fan-out about 10: LE to Q 0.36 ns at ss_hot (readpath t_le_q_ns;
* 0.34 with an inv_4, which drew 0.02 pJ more a cycle)
XLA2 LEA lea_n VDD VSS sg13g2_inv_2
XLB2 LEB leb_n VDD VSS sg13g2_inv_2

* --- REN = REA | REB: one replica fires for either port (design review table, V2 and V3);
* one nand2_1 input, settles while CLK is low
XREN REN REA REB VDD VSS sg13g2_or2_1

* --- PCHGB = PCHLB | LEA | LEB: global precharge back on only once both LE and PCHLB are low;
* it rises 4 gates after CLK, long before any GBL can fall.  33 GBL precharge gates (0.3 um)
* and 128 um of wire, 47 fF with its drains.
* pgb_n: PCHLB on pin C (PMOS next to the output) as it falls last; minimum size, drives one inv_2
XPG1 pgb_n LEA LEB PCHLB VDD VSS sg13g2_nor3_1
* inv_2 drives 47 fF at fan-out about 8
XPG2 PCHGB pgb_n VDD VSS sg13g2_inv_2
.ends rf_ctrl
