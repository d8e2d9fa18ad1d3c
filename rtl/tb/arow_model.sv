// Behavioural model of the AROW macro for the self-test bench, with one plantable fault.
`timescale 1ns / 1ps

module arow_model #(
    parameter real T_ACC   = 4.0,   // read access, the specification's limit
    parameter real T_QMIN  = 1.0,   // Q holds at least this long after a rise (1.28 ns at ff_hot)
    parameter real T_SETUP = 0.5,
    parameter real T_HOLD  = 0.5
) (
    input  logic        CLK,
    input  logic [3:0]  WA,
    input  logic [15:0] WD,
    input  logic        WE,
    input  logic [3:0]  RAA,
    input  logic        REA,
    input  logic [3:0]  RAB,
    input  logic        REB,
    output logic [15:0] QA,
    output logic [15:0] QB
);

  // fault kinds
  localparam int F_NONE = 0, F_SA0 = 1, F_SA1 = 2, F_TF_UP = 3, F_TF_DOWN = 4,
                 F_CF_ID = 5, F_CF_IN = 6, F_Q_STUCK = 7, F_Q_HOLD = 8, F_RA_STUCK = 9,
                 F_WA_STUCK = 10;

  logic [15:0] mem [0:15];
  // protocol errors: setup, hold, unknown enables, a read and a write of one word, a read of
  // a word never written
  int          violations;
  int          n_wr, n_rda, n_rdb;
  // the address of the read that QA/QB answer (-1 from T_QMIN after a read's rise until its
  // access, and before the first read), kept with a planted fault too: the bench checks that
  // the engine compares each read while Q answers it
  int          qa_tag, qb_tag;

  // the planted fault
  int  f_kind;
  int  f_addr, f_bit;        // cell faults: the cell; coupling: the victim
  int  f_agg;                // coupling: the aggressor word (same bit as the victim)
  bit  f_up;                 // coupling: triggered by the aggressor's rising (1) or falling edge
  bit  f_val;                // stuck and idempotent coupling: the forced value
  bit  f_port;               // port faults: 0 port A, 1 port B (and for F_RA_STUCK)

  task automatic set_fault(input int kind, input int addr, input int bitn, input int agg,
                           input bit up, input bit val, input bit port);
    f_kind = kind; f_addr = addr; f_bit = bitn; f_agg = agg; f_up = up; f_val = val;
    f_port = port;
  endtask

  // power-up: 0 unknown, 1 all ones, 2 all zeros; Q latches start at zero
  task automatic power_up(input int state);
    for (int i = 0; i < 16; i++)
      mem[i] = (state == 1) ? 16'hffff : (state == 2) ? 16'h0000 : 16'hxxxx;
    QA = 16'h0000;
    QB = 16'h0000;
    qa_tag = -1;
    qb_tag = -1;
    violations = 0;
    n_wr = 0; n_rda = 0; n_rdb = 0;
  endtask

  initial begin
    set_fault(F_NONE, 0, 0, 0, 0, 0, 0);
    power_up(0);
  end

  // setup and hold window
  realtime t_change = -100.0, t_rise = -100.0;
  always @(WA or WD or WE or RAA or REA or RAB or REB) begin
    t_change = $realtime;
    if ($realtime - t_rise < T_HOLD && $realtime > 0) violations++;
  end

  // a cell's stored bit after a write, with the cell faults
  function automatic logic cell_next(input int a, input int b, input logic old, input logic d);
    logic n;
    n = d;
    if (a == f_addr && b == f_bit) begin
      case (f_kind)
        F_SA0:     n = 1'b0;
        F_SA1:     n = 1'b1;
        F_TF_UP:   if (old === 1'b0 && d === 1'b1) n = old;
        F_TF_DOWN: if (old === 1'b1 && d === 1'b0) n = old;
        default:   ;
      endcase
    end
    return n;
  endfunction

  // a read through the faults of cells and ports
  function automatic logic [15:0] read_word(input logic [3:0] ra, input bit port);
    logic [3:0] a;
    logic [15:0] w;
    a = ra;
    if (f_kind == F_RA_STUCK && f_port == port) a[f_bit] = f_val;
    w = mem[a];
    if (f_kind == F_SA0 && a == f_addr) w[f_bit] = 1'b0;
    if (f_kind == F_SA1 && a == f_addr) w[f_bit] = 1'b1;
    if (f_kind == F_Q_STUCK && f_port == port) w[f_bit] = f_val;
    return w;
  endfunction

  logic [3:0]  l_wa, l_raa, l_rab;
  logic [15:0] l_wd, ra_word, rb_word;
  logic        l_we, l_rea, l_reb;

  always @(posedge CLK) begin
    t_rise = $realtime;
    if ($realtime - t_change < T_SETUP) violations++;
    l_wa = WA; l_wd = WD; l_we = WE; l_raa = RAA; l_rea = REA; l_rab = RAB; l_reb = REB;
    if ((^{l_we, l_rea, l_reb}) === 1'bx) violations++;
    if ((l_we && l_rea && l_wa == l_raa) || (l_we && l_reb && l_wa == l_rab)) violations++;
    // reads see the word before this cycle's write
    if (l_rea === 1'b1) begin
      ra_word = read_word(l_raa, 0);
      if ((^mem[l_raa]) === 1'bx) violations++;
      n_rda++;
      qa_tag <= #(T_QMIN) -1;
      qa_tag <= #(T_ACC) int'(l_raa);
      if (!(f_kind == F_Q_HOLD && f_port == 0)) begin
        QA <= #(T_QMIN) 16'hxxxx;
        QA <= #(T_ACC) ra_word;
      end
    end
    if (l_reb === 1'b1) begin
      rb_word = read_word(l_rab, 1);
      if ((^mem[l_rab]) === 1'bx) violations++;
      n_rdb++;
      qb_tag <= #(T_QMIN) -1;
      qb_tag <= #(T_ACC) int'(l_rab);
      if (!(f_kind == F_Q_HOLD && f_port == 1)) begin
        QB <= #(T_QMIN) 16'hxxxx;
        QB <= #(T_ACC) rb_word;
      end
    end
    if (l_we === 1'b1) begin
      logic [3:0] a;
      logic [15:0] old;
      a = l_wa;
      if (f_kind == F_WA_STUCK) a[f_bit] = f_val;
      old = mem[a];
      for (int b = 0; b < 16; b++) mem[a][b] = cell_next(a, b, old[b], l_wd[b]);
      n_wr++;
      // coupling: the aggressor's bit edge acts on the victim
      if ((f_kind == F_CF_ID || f_kind == F_CF_IN) && a == f_agg) begin
        if ((f_up && old[f_bit] === 1'b0 && mem[a][f_bit] === 1'b1) ||
            (!f_up && old[f_bit] === 1'b1 && mem[a][f_bit] === 1'b0))
          mem[f_addr][f_bit] = (f_kind == F_CF_ID) ? f_val : ~mem[f_addr][f_bit];
      end
    end
  end

endmodule
