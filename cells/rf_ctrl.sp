* rf_ctrl: clock and timing control of AROW, sg13g2_stdcell netlist.
*
* Pins: CLK clock from the macro pin; DONE high once the replica's GBL has fallen; RDY high
*       while the replica's RWL is below 0.3 V; REA/REB latched read enables (ENL of the read
*       decoders).
* Outputs:
*   CKE   = CLK, buffered; gates the three decoders (16 nand2_1 inputs each) and the
*           replica's RS input
*   LG    = not (CLK | CKE | CKED)        input latches: closed one gate after CLK rises, before
*           CKE rises; reopened once CLK and CKE are low and CKED, CKE delayed by about
*           0.3 ns at ss_hot, is low too: by then every decoder output and write word line is
*           down (review R5), and CKE holds every decoder output low whatever the latches pass.
*           Not PCHLB: at the ss corners PCHLB falls only about 0.5 ns before the next CLK
*           rise (it waits for the replica word line), which left the latches no time to pass
*           the next address (readpath at ss_hot and ss_cold read the previous cycle's word)
*   REN   = REA | REB                     fires the one replica when either port reads (V2, V3)
*   PCHLB = CLK | not RDY                 local precharge off at CLK rise; back on after CLK
*           fell and the replica word line is below 0.3 V (review R3)
*   LEA   = CLK & REA & DONE              output latches of port A; a disabled port stays low (R4)
*   LEB   = CLK & REB & DONE
*   PCHGB = PCHLB | LEA | LEB             global precharge back on only after both LE are low
*           and PCHLB is low; it rises 4 gates after CLK, long before any GBL can fall
* Every "after" is made from the output nets themselves (CKE, PCHLB, LEA, LEB), so the order
* holds at this block's pins whatever the loads.
* CLK pin load: about 41 um of gate (55 fF), 6 ps behind the 100 ohm source.
.subckt rf_ctrl CLK DONE RDY REA REB CKE LG PCHLB PCHGB LEA LEB REN VDD VSS

* CKE: 48 nand2_1 inputs (3 decoders), the replica RS input and about 200 um of wire:
* about 180 fF. buf_8: two stages (5.6 um in, 15 um inside, 180 fF out, fan-out about 3 and
* 8); buf_16 was 0.15 ns from the CLK pin at ss_hot against a 0.40 ns budget and drew 0.33 pJ
* a cycle at tt, of which about 0.07 pJ in its own stages (a scratch copy of the energy bench with each gate on its own supply).
* Two stages, not four: LG, one stage, must fall first, and CLK to Y is on the read path.
XCKE CKE CLK VDD VSS sg13g2_buf_8

* LG: 37 latch GATE pins (3 decoders x 5 and 16 write-data latches, about 2.3 fF each) plus
* wire, about 110 fF. Its falling edge closes every input latch and so sets the pins' hold
* time: it is one gate from the CLK pin. The library's strongest nor2 is nor2_2, so four
* nor2_2 in parallel (same inputs, same output) act as one nor2_8: 5.9 um of NMOS pull the
* 110 fF down at fan-out about 3. Six drew 0.26 pJ a cycle at tt (energy bench, per-gate
* supplies) for a hold 20 ps shorter at ss_hot than four (about 80 ps, under the 0.10 ns
* stated). The series PMOS raise LG in the low phase, which is not timing-critical. CLK on
* pin A (PMOS at VDD), lgx on pin B (next to the output: it falls last).
XLG1 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG2 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG3 LG CLK lgx VDD VSS sg13g2_nor2_2
XLG4 LG CLK lgx VDD VSS sg13g2_nor2_2
* lgx = CKE | CKED, from the output net CKE: LG cannot reopen while the decoders' clock enable
* is up, nor until the decoders' outputs (CKE to Y: nand2_1, inv_4, 0.16 to 0.21 ns falling
* at ss_hot) and the write word lines have fallen after it.  dlygate4sd1_1: about 0.3 ns at the
* slow corner.  or2_2: its 1.5/2.2 um output stage drives the four nor2_2 B inputs (15 um,
* about 20 fF)
XCKD cked CKE VDD VSS sg13g2_dlygate4sd1_1
XLGX lgx CKE cked VDD VSS sg13g2_or2_2

* PCHLB: 64 LBL precharge PMOS gates, the replica and wire, about 100 fF.
* nrdy = not RDY: high while the replica word line is up; minimum size, its edges are not
* timing-critical (RDY falls long after CLK rose and rises long after it fell)
XRDY nrdy RDY VDD VSS sg13g2_inv_1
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
XLA1 lea_n DONE ga VDD VSS sg13g2_nand2_2
XLB1 leb_n DONE gb VDD VSS sg13g2_nand2_2
* inv_4 drives 40 fF at fan-out about 4
XLA2 LEA lea_n VDD VSS sg13g2_inv_4
XLB2 LEB leb_n VDD VSS sg13g2_inv_4

* REN: the replica's enable, one nand2_1 input; settles while CLK is low, with the latched
* enables
XREN REN REA REB VDD VSS sg13g2_or2_1

* PCHGB: 32 GBL precharge gates and the replica, about 50 fF.
* pgb_n = not (LEA | LEB | PCHLB), from the buffered output nets; PCHLB on pin C (PMOS next
* to the output) as in a read cycle it falls last; minimum size, it drives one inv_4
XPG1 pgb_n LEA LEB PCHLB VDD VSS sg13g2_nor3_1
* inv_4 drives 50 fF at fan-out about 5
XPG2 PCHGB pgb_n VDD VSS sg13g2_inv_4
.ends rf_ctrl
