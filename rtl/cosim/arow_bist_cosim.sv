// The March C- engine as ngspice's d_cosim sees it (Icarus): scalar ports, inputs then
// outputs, in the order of the instance in the co-simulation deck. The engine tests words 0
// to 3. Reset is asserted at 0.1 ns and held for the first two CLK rises; start is raised for
// one cycle after it.
`timescale 1ns / 1ps

module arow_bist_cosim (
    input  logic CLK,
    input  logic QA0, QA1, QA2, QA3, QA4, QA5, QA6, QA7,
    input  logic QA8, QA9, QA10, QA11, QA12, QA13, QA14, QA15,
    input  logic QB0, QB1, QB2, QB3, QB4, QB5, QB6, QB7,
    input  logic QB8, QB9, QB10, QB11, QB12, QB13, QB14, QB15,
    output logic WA0, WA1, WA2, WA3,
    output logic WD0, WD1, WD2, WD3, WD4, WD5, WD6, WD7,
    output logic WD8, WD9, WD10, WD11, WD12, WD13, WD14, WD15,
    output logic WE,
    output logic RAA0, RAA1, RAA2, RAA3,
    output logic REA,
    output logic RAB0, RAB1, RAB2, RAB3,
    output logic REB,
    output logic busy, done, fail,
    output logic fail_addr0, fail_addr1, fail_addr2, fail_addr3,
    output logic fail_port0, fail_port1,
    output logic fail_elem0, fail_elem1, fail_elem2
);

  logic [3:0]  wa, raa, rab, f_addr;
  logic [15:0] wd;
  logic [1:0]  f_port;
  logic [2:0]  f_elem;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  int          rises = 0;

  // d_cosim replays a CLK edge when ngspice rejects the time step that held it (Icarus cannot
  // go back): the engine takes a rise only 3 ns after the last one it took, a fall 1 ns after
  logic    clk = 1'b0;
  realtime t_last = -100.0;
  always @(CLK) begin
    if (CLK === 1'b1 && !clk && $realtime - t_last > 3.0) begin
      clk = 1'b1;
      t_last = $realtime;
    end else if (CLK === 1'b0 && clk && $realtime - t_last > 1.0) begin
      clk = 1'b0;
    end
  end

  arow_bist #(.LAST(4'd3)) engine (
      .CLK(clk), .rst_n, .start, .WA(wa), .WD(wd), .WE, .RAA(raa), .REA, .RAB(rab), .REB,
      .QA({QA15, QA14, QA13, QA12, QA11, QA10, QA9, QA8, QA7, QA6, QA5, QA4, QA3, QA2, QA1, QA0}),
      .QB({QB15, QB14, QB13, QB12, QB11, QB10, QB9, QB8, QB7, QB6, QB5, QB4, QB3, QB2, QB1, QB0}),
      .busy, .done, .fail, .fail_addr(f_addr), .fail_port(f_port), .fail_elem(f_elem));

  assign {WA3, WA2, WA1, WA0} = wa;
  assign {WD15, WD14, WD13, WD12, WD11, WD10, WD9, WD8, WD7, WD6, WD5, WD4, WD3, WD2, WD1, WD0} = wd;
  assign {RAA3, RAA2, RAA1, RAA0} = raa;
  assign {RAB3, RAB2, RAB1, RAB0} = rab;
  assign {fail_addr3, fail_addr2, fail_addr1, fail_addr0} = f_addr;
  assign {fail_port1, fail_port0} = f_port;
  assign {fail_elem2, fail_elem1, fail_elem0} = f_elem;

  initial #0.1 rst_n = 1'b0;

  // reset released after the second rise, start high for the third
  always @(posedge clk) begin
    rises <= rises + 1;
    if (rises == 1) rst_n <= 1'b1;
    start <= (rises == 2);
  end

  // the engine's report, in the simulator's log
  always @(posedge done)
    $display("cosim: done at %0t ps, fail=%b fail_addr=%0d fail_port=%b fail_elem=%0d",
             $time, fail, f_addr, f_port, f_elem);
endmodule
