// March C- self-test engine of the AROW register file, on the macro's own CLK.
// Data backgrounds: the all-0 and all-1 words only.
// The macro's inputs change at CLK fall, half a period from the rises that latch them. A read
// latched at one rise is compared at the next, while QA/QB still hold its word: valid at most
// 4.0 ns (t_access) after the rise that latched it, held until the next read's access, at
// least 1.0 ns after the next rise.
`timescale 1ns / 1ps

module arow_bist #(
    parameter logic [3:0] LAST = 4'd15   // last word tested (a shorter March for co-simulation)
) (
    input  logic        CLK,
    input  logic        rst_n,      // asynchronous assert; release it synchronously to CLK
    input  logic        start,      // starts a test from idle or after the last one ended
    output logic [3:0]  WA,
    output logic [15:0] WD,
    output logic        WE,
    output logic [3:0]  RAA,
    output logic        REA,
    output logic [3:0]  RAB,
    output logic        REB,
    input  logic [15:0] QA,
    input  logic [15:0] QB,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [1:0]  fail_port,  // bit 0 port A, bit 1 port B
    output logic [2:0]  fail_elem
);

  localparam logic [2:0] LAST_ELEM = 3'd5;

  // operation under way: element, address, and the write half of a read-write element
  logic       run;
  logic [2:0] elem;
  logic [3:0] addr;
  logic       wph;
  // the read in flight (c_*): the operation of the last cycle, driven at its CLK fall and
  // latched by the macro at this cycle's opening rise, with the engine's copy taken at that
  // same rise; compared at the next rise, the last that its word is sure to be on QA/QB
  logic       c_rd;
  logic       c_exp;
  logic [3:0] c_addr;
  logic [2:0] c_elem;

  // M3 to M5 sweep down
  function automatic logic is_down(input logic [2:0] e);
    is_down = (e >= 3'd3);
  endfunction

  // element properties
  logic has_rd, has_wr, down, rd_val, wr_val;
  always_comb begin
    has_rd = (elem != 3'd0);
    has_wr = (elem != LAST_ELEM);
    down   = is_down(elem);
    rd_val = (elem == 3'd2) || (elem == 3'd4);
    wr_val = (elem == 3'd1) || (elem == 3'd3);
  end

  logic op_rd, op_wr, last_op, last_addr;
  always_comb begin
    op_rd     = run && has_rd && !wph;
    op_wr     = run && has_wr && (wph || !has_rd);
    last_addr = down ? (addr == 4'd0) : (addr == LAST);
    last_op   = (elem == LAST_ELEM) && last_addr;
  end

  // comparison of the read in flight, taken at the next rise: 2.5 ns after its latest access
  logic mis_a, mis_b;
  always_comb begin
    mis_a = c_rd && (QA != {16{c_exp}});
    mis_b = c_rd && (QB != {16{c_exp}});
  end

  // sequencer and result
  always_ff @(posedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      run       <= 1'b0;
      elem      <= 3'd0;
      addr      <= 4'd0;
      wph       <= 1'b0;
      c_rd      <= 1'b0;
      c_exp     <= 1'b0;
      c_addr    <= 4'd0;
      c_elem    <= 3'd0;
      busy      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 4'd0;
      fail_port <= 2'd0;
      fail_elem <= 3'd0;
    end else if (start && !busy) begin
      run       <= 1'b1;
      elem      <= 3'd0;
      addr      <= 4'd0;
      wph       <= 1'b0;
      c_rd      <= 1'b0;
      busy      <= 1'b1;
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 4'd0;
      fail_port <= 2'd0;
      fail_elem <= 3'd0;
    end else if (busy) begin
      // the read that the macro latches at this rise
      c_rd   <= op_rd;
      c_exp  <= rd_val;
      c_addr <= addr;
      c_elem <= elem;
      if (mis_a || mis_b) begin
        // first mismatch: stop issuing, report
        run       <= 1'b0;
        c_rd      <= 1'b0;
        busy      <= 1'b0;
        done      <= 1'b1;
        fail      <= 1'b1;
        fail_addr <= c_addr;
        fail_port <= {mis_b, mis_a};
        fail_elem <= c_elem;
      end else if (run) begin
        // next operation
        if (has_rd && has_wr && !wph) begin
          wph <= 1'b1;
        end else begin
          wph <= 1'b0;
          if (last_op) begin
            run <= 1'b0;
          end else if (last_addr) begin
            elem <= elem + 3'd1;
            addr <= is_down(elem + 3'd1) ? LAST : 4'd0;
          end else begin
            addr <= down ? addr - 4'd1 : addr + 4'd1;
          end
        end
      end else begin
        // the last read compared at this rise (or none in flight)
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

  // the macro's inputs, registered at CLK fall
  always_ff @(negedge CLK or negedge rst_n) begin
    if (!rst_n) begin
      WA  <= 4'd0;
      WD  <= 16'd0;
      WE  <= 1'b0;
      RAA <= 4'd0;
      REA <= 1'b0;
      RAB <= 4'd0;
      REB <= 1'b0;
    end else begin
      WA  <= addr;
      WD  <= {16{wr_val}};
      WE  <= op_wr;
      RAA <= addr;
      REA <= op_rd;
      RAB <= addr;
      REB <= op_rd;
    end
  end

endmodule
