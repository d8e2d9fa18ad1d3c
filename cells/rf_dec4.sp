* rf_dec4: AROW 4-to-16 word-line decoder, sg13g2_stdcell netlist (read ports A, B and write).
* Yi = (latched A == i) & latched EN & CKE.  All but the last two gates are static and settle
* while CKE is low, so CKE to Y is a nand2 and an inverter.
* LG opens the enable latch, LGA the address latches: the same net for a read decoder; for the
* write decoder LGA is LGW, which opens only before a write (rf_ctrl), so the write address
* latches' clock buffers stay still in the cycles that do not write: the three decoders draw
* 0.32 pJ a read cycle at tt, 0.38 with every latch clocked (signoff sim signoff/arow.toml energy
* --corner tt -j 1), 0.15 of it in the eleven latches' own clock buffers.
.subckt rf_dec4 A0 A1 A2 A3 EN CKE LG LGA Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15
+ ENL VDD VSS
* --- address latches, transparent while LGA is high; Q (inv_1 strength) drives 3 gate inputs
XLA0 la0 A0 LGA VDD VSS sg13g2_dlhq_1
XLA1 la1 A1 LGA VDD VSS sg13g2_dlhq_1
XLA2 la2 A2 LGA VDD VSS sg13g2_dlhq_1
XLA3 la3 A3 LGA VDD VSS sg13g2_dlhq_1
* enable latch, transparent while LG is high: drives 4 and3 inputs and the ENL buffer (about
* 10 fF); len low holds every Y low, whatever the address latches hold
XLEN len EN LG VDD VSS sg13g2_dlhq_1
* complements of the latched address: each drives two static predecoder inputs, minimum size
XIA0 la0b la0 VDD VSS sg13g2_inv_1
XIA1 la1b la1 VDD VSS sg13g2_inv_1
XIA2 la2b la2 VDD VSS sg13g2_inv_1
XIA3 la3b la3 VDD VSS sg13g2_inv_1
* ENL out to rf_ctrl (one and2 input and a cross-macro wire): buf_2 keeps the wire off the
* latch node
XBEN ENL len VDD VSS sg13g2_buf_2
* --- low predecoder e_j = (A1A0 == j) & len, the enable folded in: static, minimum size
XE0 e0 la0b la1b len VDD VSS sg13g2_and3_1
XE1 e1 la0 la1b len VDD VSS sg13g2_and3_1
XE2 e2 la0b la1 len VDD VSS sg13g2_and3_1
XE3 e3 la0 la1 len VDD VSS sg13g2_and3_1
* eb_j = not e_j: each drives 4 nor2 inputs, minimum size
XEB0 eb0 e0 VDD VSS sg13g2_inv_1
XEB1 eb1 e1 VDD VSS sg13g2_inv_1
XEB2 eb2 e2 VDD VSS sg13g2_inv_1
XEB3 eb3 e3 VDD VSS sg13g2_inv_1
* --- high predecoder qb_k = not (A3A2 == k): each drives 4 nor2 inputs, minimum size
XQ0 qb0 la2b la3b VDD VSS sg13g2_nand2_1
XQ1 qb1 la2 la3b VDD VSS sg13g2_nand2_1
XQ2 qb2 la2b la3 VDD VSS sg13g2_nand2_1
XQ3 qb3 la2 la3 VDD VSS sg13g2_nand2_1
* --- per output i = 4k + j
* XS: s_i = not (eb_j | qb_k), static, drives one nand2 input: nor2_1
* XG: g_i = not (s_i & CKE), nand2_1, CKE on pin A (NMOS next to the output) as it arrives
*     last; _1 keeps CKE's load at 16 x 1.9 um of gate a decoder; drives the 7.4 um inv_4.
*     CKE reaches 16 gates, not 4 through a CKE-gated predecoder: that form put 4 gates between
*     CKE and Y (nand2, nor2, buf_4) and measured 0.34 ns (8 fF) to 0.39 ns (45 fF) at ss_hot
*     against the 0.20 ns budget; its 15 um of gate on CKE (4 nand2_2) against 30 um here
*     left the energy at tt the same within 0.01 pJ a decoder.
*     Glitch-free: LG and LGA are low whenever CKE is high, so s_i is frozen then; while CKE
*     is low every Y is low whatever the latches pass.
* XY: Yi = not g_i, inv_4 for the write word line (26 fF wire + 32 pass gates, about 45 fF) at
*     fan-out about 4: 0.26 ns from CKE at ss_hot (the write decoder's CKE pin is CKEW, one
*     gate later: rf_ctrl); 0.25 ns into a read driver's RS (readpath t_cke_rs_ns, ss_hot)
XS0 s0 qb0 eb0 VDD VSS sg13g2_nor2_1
XG0 g0 CKE s0 VDD VSS sg13g2_nand2_1
XY0 Y0 g0 VDD VSS sg13g2_inv_4
XS1 s1 qb0 eb1 VDD VSS sg13g2_nor2_1
XG1 g1 CKE s1 VDD VSS sg13g2_nand2_1
XY1 Y1 g1 VDD VSS sg13g2_inv_4
XS2 s2 qb0 eb2 VDD VSS sg13g2_nor2_1
XG2 g2 CKE s2 VDD VSS sg13g2_nand2_1
XY2 Y2 g2 VDD VSS sg13g2_inv_4
XS3 s3 qb0 eb3 VDD VSS sg13g2_nor2_1
XG3 g3 CKE s3 VDD VSS sg13g2_nand2_1
XY3 Y3 g3 VDD VSS sg13g2_inv_4
XS4 s4 qb1 eb0 VDD VSS sg13g2_nor2_1
XG4 g4 CKE s4 VDD VSS sg13g2_nand2_1
XY4 Y4 g4 VDD VSS sg13g2_inv_4
XS5 s5 qb1 eb1 VDD VSS sg13g2_nor2_1
XG5 g5 CKE s5 VDD VSS sg13g2_nand2_1
XY5 Y5 g5 VDD VSS sg13g2_inv_4
XS6 s6 qb1 eb2 VDD VSS sg13g2_nor2_1
XG6 g6 CKE s6 VDD VSS sg13g2_nand2_1
XY6 Y6 g6 VDD VSS sg13g2_inv_4
XS7 s7 qb1 eb3 VDD VSS sg13g2_nor2_1
XG7 g7 CKE s7 VDD VSS sg13g2_nand2_1
XY7 Y7 g7 VDD VSS sg13g2_inv_4
XS8 s8 qb2 eb0 VDD VSS sg13g2_nor2_1
XG8 g8 CKE s8 VDD VSS sg13g2_nand2_1
XY8 Y8 g8 VDD VSS sg13g2_inv_4
XS9 s9 qb2 eb1 VDD VSS sg13g2_nor2_1
XG9 g9 CKE s9 VDD VSS sg13g2_nand2_1
XY9 Y9 g9 VDD VSS sg13g2_inv_4
XS10 s10 qb2 eb2 VDD VSS sg13g2_nor2_1
XG10 g10 CKE s10 VDD VSS sg13g2_nand2_1
XY10 Y10 g10 VDD VSS sg13g2_inv_4
XS11 s11 qb2 eb3 VDD VSS sg13g2_nor2_1
XG11 g11 CKE s11 VDD VSS sg13g2_nand2_1
XY11 Y11 g11 VDD VSS sg13g2_inv_4
XS12 s12 qb3 eb0 VDD VSS sg13g2_nor2_1
XG12 g12 CKE s12 VDD VSS sg13g2_nand2_1
XY12 Y12 g12 VDD VSS sg13g2_inv_4
XS13 s13 qb3 eb1 VDD VSS sg13g2_nor2_1
XG13 g13 CKE s13 VDD VSS sg13g2_nand2_1
XY13 Y13 g13 VDD VSS sg13g2_inv_4
XS14 s14 qb3 eb2 VDD VSS sg13g2_nor2_1
XG14 g14 CKE s14 VDD VSS sg13g2_nand2_1
XY14 Y14 g14 VDD VSS sg13g2_inv_4
XS15 s15 qb3 eb3 VDD VSS sg13g2_nor2_1
XG15 g15 CKE s15 VDD VSS sg13g2_nand2_1
XY15 Y15 g15 VDD VSS sg13g2_inv_4
.ends rf_dec4
