// Trim search reset test

`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam int HALF_PERIOD = 5000;  // ns, 100 kHz clock
  localparam int HOLD_CYCLES = 4;
  localparam int RUN_CYCLES = 20;  // the search and a few cycles of ready

  // Every flop starts unknown. The declarations below make no event at time 0, so the
  // first clear comes with the first rising clock edge, and checks start there.
  logic       clk = 1'b0;
  logic       cmp = 1'b0;
  logic       en = 1'b0;
  logic       pgood = 1'b0;
  logic       ready_en, trim_mode_en, eq_en;
  logic [4:0] trim_en;
  logic       ready_pgood, trim_mode_pgood, eq_pgood;
  logic [4:0] trim_pgood;

  // hold one search by EN and the other by PGOOD
  trim_sar held_by_en (
      .clk      (clk),
      .en       (en),
      .pgood    (1'b1),
      .cmp      (cmp),
      .ready    (ready_en),
      .trim_mode(trim_mode_en),
      .eq       (eq_en),
      .trim     (trim_en)
  );

  trim_sar held_by_pgood (
      .clk      (clk),
      .en       (1'b1),
      .pgood    (pgood),
      .cmp      (cmp),
      .ready    (ready_pgood),
      .trim_mode(trim_mode_pgood),
      .eq       (eq_pgood),
      .trim     (trim_pgood)
  );

  int unknown_en = 0;
  int unknown_pgood = 0;
  int checks = 0;

  function automatic int unknown_bits(input logic [7:0] value);
    int count = 0;
    for (int index = 0; index < 8; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  // count unknown output bits of both searches
  task automatic check(input string name);
    int en_bits = unknown_bits({ready_en, trim_mode_en, eq_en, trim_en});
    int pgood_bits = unknown_bits({ready_pgood, trim_mode_pgood, eq_pgood, trim_pgood});
    checks++;
    unknown_en += en_bits;
    unknown_pgood += pgood_bits;
    if (en_bits + pgood_bits > 0)
      $display("%s, check %0d: %0d unknown bits held by EN, %0d held by PGOOD", name, checks,
               en_bits, pgood_bits);
  endtask

  // toggle the comparator on the falling edges with a fixed pattern
  logic [7:0] pattern = 8'b1011_0010;

  always @(negedge clk) begin
    pattern = {pattern[6:0], pattern[7]};
    cmp = pattern[0];
  end

  // run the clock and check after every edge
  string stage = "held";

  always #HALF_PERIOD clk = ~clk;
  always @(clk) #1 check(stage);

  initial begin
    // show the unknown start
    #1 $display("before the first clock edge: %0d of 16 output bits unknown",
                unknown_bits({ready_en, trim_mode_en, eq_en, trim_en}) +
                unknown_bits({ready_pgood, trim_mode_pgood, eq_pgood, trim_pgood}));

    // hold the searches in reset
    $display("holding EN low on one search and PGOOD low on the other from time 0");
    repeat (HOLD_CYCLES) @(posedge clk);

    // release both in the high half and run on
    #(HALF_PERIOD / 2);
    stage = "released";
    en = 1'b1;
    pgood = 1'b1;
    $display("released after %0d cycles", HOLD_CYCLES);
    repeat (RUN_CYCLES) @(posedge clk);
    #(HALF_PERIOD / 2);

    $display("%0d checks: %0d unknown bits held by EN, %0d held by PGOOD", checks, unknown_en,
             unknown_pgood);
    $display("unknown_after_reset = %0d", unknown_en + unknown_pgood);
    $finish;
  end

endmodule
