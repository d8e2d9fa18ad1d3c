// Self-checking bench of the March C- engine around the macro's behavioural model, at the
// macro's minimum period (CLK high 4.0 ns, low 2.5 ns).
`timescale 1ns / 1ps

module arow_bist_tb;

  localparam int F_NONE = 0, F_SA0 = 1, F_SA1 = 2, F_TF_UP = 3, F_TF_DOWN = 4,
                 F_CF_ID = 5, F_CF_IN = 6, F_Q_STUCK = 7, F_Q_HOLD = 8, F_RA_STUCK = 9,
                 F_WA_STUCK = 10;
  localparam int MAX_CYCLES = 400;

  logic        CLK = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [3:0]  WA, RAA, RAB;
  logic [15:0] WD, QA, QB;
  logic        WE, REA, REB;
  logic        busy, done, fail;
  logic [3:0]  fail_addr;
  logic [1:0]  fail_port;
  logic [2:0]  fail_elem;

  arow_bist dut (.*);
  arow_model macro (.CLK, .WA, .WD, .WE, .RAA, .REA, .RAB, .REB, .QA, .QB);

  // the macro's minimum period; the first rise at 10 ns
  initial begin
    #7.5;
    forever begin
      CLK = 1'b1; #4.0;
      CLK = 1'b0; #2.5;
    end
  end

  int failures = 0;
  int unknown_outputs = 0;
  int x_compares = 0;
  int n_compares = 0;
  int late_compares = 0;

  // at each rise where the engine compares a read (its stage c_rd): a compare of an unknown Q
  // would pass silently, and Q must answer that read (the model's tag of the read on QA/QB)
  // and not the one before or after it
  always @(posedge CLK)
    if (dut.c_rd === 1'b1) begin
      n_compares++;
      if ((^{QA, QB}) === 1'bx) x_compares++;
      if (macro.qa_tag != int'(dut.c_addr) || macro.qb_tag != int'(dut.c_addr)) late_compares++;
    end

  function automatic int count_unknown();
    logic [54:0] o;
    int n = 0;
    o = {WA, WD, WE, RAA, REA, RAB, REB, busy, done, fail, fail_addr, fail_port, fail_elem};
    for (int i = 0; i < $bits(o); i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) n++;
    return n;
  endfunction

  // reset test: from power-up (every register unknown) the asynchronous reset alone, then two
  // rises under reset, then two rises after release with start low
  task automatic reset_test();
    int n0, n1, n2;
    #1.0 rst_n = 1'b0;
    #0.5 n0 = count_unknown();
    repeat (2) @(posedge CLK);
    #1.0 n1 = count_unknown();
    rst_n = 1'b1;
    repeat (2) @(posedge CLK);
    #1.0 n2 = count_unknown();
    unknown_outputs = n0 + n1 + n2;
    $display("reset test: unknown output bits %0d at reset, %0d after two rises, %0d after release",
             n0, n1, n2);
  endtask

  // one case: fault, power-up state, expected report
  task automatic run_case(input string name, input int kind, input int addr, input int bitn,
                          input int agg, input bit up, input bit val, input bit port,
                          input int pwr, input bit e_fail, input int e_addr, input int e_port,
                          input int e_elem);
    int cycles = 0, miss = 0, xc0, nc0, lc0;
    @(posedge CLK) #1.0 rst_n = 1'b0;
    macro.set_fault(kind, addr, bitn, agg, up, val, port);
    macro.power_up(pwr);
    xc0 = x_compares;
    nc0 = n_compares;
    lc0 = late_compares;
    @(posedge CLK) #1.0 rst_n = 1'b1;
    @(posedge CLK) #1.0 start = 1'b1;
    @(posedge CLK) #1.0 start = 1'b0;
    while (done !== 1'b1 && cycles < MAX_CYCLES) begin
      @(posedge CLK) #1.0;
      cycles++;
    end
    if (done !== 1'b1) miss++;
    if (fail !== e_fail) miss++;
    if (e_fail && (fail_addr !== e_addr[3:0] || fail_port !== e_port[1:0] ||
                   fail_elem !== e_elem[2:0])) miss++;
    if (macro.violations != 0) miss++;
    if (x_compares != xc0) miss++;
    if (late_compares != lc0) miss++;
    // every read compared (both ports read together): as many compares as reads on port A,
    // but for the read that the macro latches at the rise of a failing compare, after which
    // the engine stops (M5 reads on every cycle)
    if (n_compares - nc0 > macro.n_rda ||
        n_compares - nc0 < macro.n_rda - ((fail === 1'b1) ? 1 : 0)) miss++;
    // the whole March on a clean model: 80 writes, 80 reads on each port
    if (kind == F_NONE && (macro.n_wr != 80 || macro.n_rda != 80 || macro.n_rdb != 80)) miss++;
    $display("case %-22s done=%b fail=%b addr=%0d port=%b elem=%0d cycles=%0d ops w/a/b=%0d/%0d/%0d compares=%0d late=%0d violations=%0d  expected fail=%b addr=%0d port=%b elem=%0d  %s",
             name, done, fail, fail_addr, fail_port, fail_elem, cycles, macro.n_wr,
             macro.n_rda, macro.n_rdb, n_compares - nc0, late_compares - lc0, macro.violations,
             e_fail, e_addr, e_port[1:0], e_elem, miss ? "MISS" : "ok");
    if (miss) failures++;
  endtask

  initial begin
    reset_test();
    // name, kind, addr, bit, aggressor, up, value, port, power-up, expected fail, addr, ports, element
    run_case("clean",                F_NONE,     0,  0,  0, 0, 0, 0, 0, 0,  0, 0, 0);
    run_case("clean_powerup_ones",   F_NONE,     0,  0,  0, 0, 0, 0, 1, 0,  0, 0, 0);
    // stuck-at 0: M2 (up r1) reads it
    run_case("sa0_w5_b3",            F_SA0,      5,  3,  0, 0, 0, 0, 0, 1,  5, 3, 2);
    // stuck-at 1: M1 (up r0) reads it
    run_case("sa1_w10_b15",          F_SA1,     10, 15,  0, 0, 0, 0, 0, 1, 10, 3, 1);
    run_case("sa0_w0_b0",            F_SA0,      0,  0,  0, 0, 0, 0, 0, 1,  0, 3, 2);
    run_case("sa1_w15_b7",           F_SA1,     15,  7,  0, 0, 0, 0, 0, 1, 15, 3, 1);
    // transition up fails in M1's w1: M2 reads 0
    run_case("tf_up_w7_b0",          F_TF_UP,    7,  0,  0, 0, 0, 0, 0, 1,  7, 3, 2);
    // transition down fails in M2's w0: M3 (down r0) reads 1
    run_case("tf_down_w12_b8",       F_TF_DOWN, 12,  8,  0, 0, 0, 0, 0, 1, 12, 3, 3);
    // from a power-up 1, M0's w0 already fails: M1 reads 1
    run_case("tf_down_w12_b8_ones",  F_TF_DOWN, 12,  8,  0, 0, 0, 0, 1, 1, 12, 3, 1);
    // idempotent coupling, aggressor 3 rising sets victim 9: M1 reads the victim after it
    run_case("cfid_up1_a3_v9",       F_CF_ID,    9,  4,  3, 1, 1, 0, 0, 1,  9, 3, 1);
    // aggressor 9 rising sets victim 3: only the down sweep M3 reaches the victim after it
    run_case("cfid_up1_a9_v3",       F_CF_ID,    3,  4,  9, 1, 1, 0, 0, 1,  3, 3, 3);
    // aggressor 2 falling clears victim 6: M2 reads the victim after it
    run_case("cfid_down0_a2_v6",     F_CF_ID,    6, 11,  2, 0, 0, 0, 0, 1,  6, 3, 2);
    // aggressor 14 falling clears victim 8: the down sweep M4 reads the victim after it
    run_case("cfid_down0_a14_v8",    F_CF_ID,    8, 11, 14, 0, 0, 0, 0, 1,  8, 3, 4);
    // inversion, aggressor 13 falling (M2) inverts victim 1 from 0 to 1: M3 reads it
    run_case("cfin_down_a13_v1",     F_CF_IN,    1,  9, 13, 0, 0, 0, 0, 1,  1, 3, 3);
    // aggressor falling sets the victim above it: in M2 the victim still holds 1, and only in
    // M4 does the aggressor fall after the victim's w0, so the last element M5 (r0 on every
    // cycle, down) alone reads it. Victim 15 is M5's first read, victim 1 its last but one.
    run_case("cfid_down1_a3_v15",    F_CF_ID,   15,  2,  3, 0, 1, 0, 0, 1, 15, 3, 5);
    run_case("cfid_down1_a2_v8",     F_CF_ID,    8, 13,  2, 0, 1, 0, 0, 1,  8, 3, 5);
    run_case("cfid_down1_a0_v1",     F_CF_ID,    1,  5,  0, 0, 1, 0, 0, 1,  1, 3, 5);
    // as above from a power-up all ones: M0's w0 of the aggressor sets the victim before its own
    // w0, which clears it; M5 alone reads it again
    run_case("cfid_down1_a7_v12_ones", F_CF_ID, 12, 0,  7, 0, 1, 0, 1, 1, 12, 3, 5);
    // port A's Q bit 6 stuck at 1: M1's first read, port A alone
    run_case("qa_b6_stuck1",         F_Q_STUCK,  0,  6,  0, 0, 1, 0, 0, 1,  0, 1, 1);
    // port B's Q bit 11 stuck at 0: M2's first read, port B alone
    run_case("qb_b11_stuck0",        F_Q_STUCK,  0, 11,  0, 0, 0, 1, 0, 1,  0, 2, 2);
    // port B's latch never opens (Q holds its power-up zero): M2's first read, port B alone
    run_case("qb_latch_stuck",       F_Q_HOLD,   0,  0,  0, 0, 0, 1, 0, 1,  0, 2, 2);
    // port A's address bit 2 stuck at 0: in M1, word 4 reads word 0, already written 1
    run_case("raa_b2_stuck0",        F_RA_STUCK, 0,  2,  0, 0, 0, 0, 0, 1,  4, 1, 1);
    // write address bit 1 stuck at 1 from a power-up 1: word 0 is never written, M1 reads 1
    run_case("wa_b1_stuck1_ones",    F_WA_STUCK, 0,  1,  0, 0, 1, 0, 1, 1,  0, 3, 1);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // a bench that hangs is a failure too
  initial begin
    #200000;
    $display("bench: time-out");
    $fatal(1);
  end

endmodule
