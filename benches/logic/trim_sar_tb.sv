// Trim search testbench

`timescale 1ns / 1ps

module trim_sar_tb;

  localparam int HALF_PERIOD = 5000;  // ns, 100 kHz clock
  localparam int QUARTER = HALF_PERIOD / 2;
  localparam int LATCH_DELAY = 20;  // ns from the falling edge to the latch decision
  localparam int READY_EDGE = 14;  // 2 release, 2 wait and 10 trial edges
  localparam int SEARCH_EDGES = READY_EDGE + 2;
  localparam int HOLD_CYCLES = 3;
  localparam int STOP_CYCLES = 20;
  localparam int CYCLE_LIMIT = 20000;
  localparam int REPORT_LIMIT = 20;
  localparam logic [4:0] ZERO_CODE = 5'd16;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       en = 1'b0;
  logic       pgood = 1'b0;
  logic       cmp = 1'b0;
  logic       ready;
  logic       trim_mode;
  logic       eq;
  logic [4:0] trim;
  wire        run = en & pgood;

  trim_sar dut (
      .clk      (clk),
      .en       (en),
      .pgood    (pgood),
      .cmp      (cmp),
      .ready    (ready),
      .trim_mode(trim_mode),
      .eq       (eq),
      .trim     (trim)
  );

  int         failures = 0;
  int         cycles = 0;
  int         searches = 0;
  logic       checking = 1'b0;
  int         vos = 0;  // amplifier offset at code 16, hundredths of an LSB

  // report a failed check
  task automatic fail(input string text);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %0t: %s", $time, text);
    if (failures == REPORT_LIMIT) $display("further failures are counted, not printed");
  endtask

  // model the amplifier and DAC, in hundredths of an LSB
  function automatic int offset_at(input int code);
    return vos - (code - 16) * 100;
  endfunction

  function automatic int magnitude(input int value);
    return value < 0 ? -value : value;
  endfunction

  // latch offset by code, in hundredths of an LSB
  // Every entry stays below half an LSB, within which a binary search ends within one code of
  // the best, and none is a multiple of ten, so no tenth-step offset leaves the latch undecided.
  function automatic int latch_offset(input logic [4:0] code);
    case (code[2:0])
      3'd0: return 33;
      3'd1: return -27;
      3'd2: return 12;
      3'd3: return -41;
      3'd4: return 45;
      3'd5: return -8;
      3'd6: return 21;
      default: return -36;
    endcase
  endfunction

  function automatic logic keeps_bit(input logic [4:0] code);
    return offset_at(code) + latch_offset(code) > 0;
  endfunction

  function automatic int best_code();
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(offset_at(code)) < magnitude(offset_at(best))) best = code;
    return best;
  endfunction

  // run the clock, held at its level while stopped
  always begin
    #HALF_PERIOD;
    if (clock_running) clk = ~clk;
  end

  // bound the run by its count of cycles
  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) $fatal(1, "cycle limit of %0d reached", CYCLE_LIMIT);
  end

  // fire the latch on each falling edge in trim mode
  // While EQ is high the amplifier is shorted and the decision means nothing, so a fixed LFSR
  // gives it, and a search that reads it goes wrong.
  logic [15:0] noise = 16'hace1;

  always @(negedge clk) begin
    logic decision;
    if (trim_mode === 1'b1) begin
      noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
      decision = eq === 1'b0 ? keeps_bit(trim) : noise[0];
      #LATCH_DELAY cmp = decision;
    end
  end

  // follow the expected search, edge by edge
  int         edges = 0;
  int         ready_edge = -1;
  logic [4:0] model_code = ZERO_CODE;

  always @(posedge clk or negedge run) begin
    int bit_index;
    if (!run) begin
      edges = 0;
      model_code = ZERO_CODE;
      ready_edge = -1;
    end else begin
      edges++;
      if (edges >= 6 && edges <= READY_EDGE && edges % 2 == 0) begin
        bit_index = (READY_EDGE - edges) / 2;
        model_code[bit_index] = keeps_bit(model_code);
        if (bit_index > 0) model_code[bit_index-1] = 1'b1;
      end
    end
  end

  always @(posedge ready) ready_edge = edges;

  // compare every output with the expected sequence
  task automatic check_outputs(input string where);
    logic       want_ready;
    logic       want_mode;
    logic       want_eq;
    logic [4:0] want_trim;
    want_ready = edges >= READY_EDGE;
    want_mode  = !want_ready;
    want_eq    = edges < 4 || (!want_ready && edges % 2 == 0);
    want_trim  = model_code;
    if ({ready, trim_mode, eq, trim} !== {want_ready, want_mode, want_eq, want_trim})
      fail($sformatf("%s, edge %0d: ready %b trim_mode %b eq %b trim %0d, expected %b %b %b %0d",
                     where, edges, ready, trim_mode, eq, trim, want_ready, want_mode, want_eq,
                     want_trim));
  endtask

  always @(posedge clk) if (checking) #1 check_outputs("after a rising edge");
  always @(negedge clk) if (checking) #1 check_outputs("after a falling edge");

  // catch any output change away from a rising edge or a reset
  time last_event = 0;

  always @(posedge clk) last_event = $time;
  always @(negedge run) last_event = $time;

  always @(ready, trim_mode, eq, trim)
    if (checking && $time != last_event)
      fail($sformatf("outputs changed away from a rising edge or a reset, edge %0d", edges));

  // judge the code that a search ends on
  task automatic judge(input string name);
    int best = best_code();
    searches++;
    if (ready_edge != READY_EDGE)
      fail($sformatf("%s: ready rose at edge %0d, expected %0d", name, ready_edge, READY_EDGE));
    if (trim === 5'bxxxxx || magnitude(int'(trim) - best) > 1)
      fail($sformatf("%s: offset %0d/100 LSB ended on code %0d, best code %0d", name, vos, trim,
                     best));
  endtask

  // name the cases
  // A conditional between string literals pads the shorter one, so these use if.
  function automatic string half_name(input bit low_half);
    if (low_half) return "low";
    return "high";
  endfunction

  function automatic string signal_name(input bit drop_pgood);
    if (drop_pgood) return "PGOOD";
    return "EN";
  endfunction

  // hold run low, then raise it in the high half of the clock
  task automatic restart(input int offset);
    en = 1'b0;
    #1 check_outputs("EN held low");
    repeat (HOLD_CYCLES) @(posedge clk);
    vos = offset;
    #QUARTER en = 1'b1;
    pgood = 1'b1;
  endtask

  // drop EN or PGOOD at a point of a search, then search again
  task automatic drop_case(input bit drop_pgood, input int at_edge, input bit low_half);
    int first = at_edge % 2 ? 730 : -960;
    int second = 410 - first;
    string name = $sformatf("%s low after edge %0d in the %s half", signal_name(drop_pgood),
                            at_edge, half_name(low_half));
    restart(first);
    if (at_edge > 0) begin
      repeat (at_edge) @(posedge clk);
      #QUARTER;
    end else #1;
    #(low_half ? 2 * QUARTER : 0);
    if (drop_pgood) pgood = 1'b0;
    else en = 1'b0;
    #1 check_outputs(name);
    if (ready !== 1'b0 || trim_mode !== 1'b1 || eq !== 1'b1 || trim !== ZERO_CODE)
      fail($sformatf("%s: outputs not reset at once", name));
    repeat (HOLD_CYCLES) @(posedge clk);
    vos = second;
    #QUARTER en = 1'b1;
    pgood = 1'b1;
    repeat (SEARCH_EDGES) @(posedge clk);
    #QUARTER judge(name);
  endtask

  // stop the clock at a point of a search, then let it run on
  task automatic stop_case(input int at_edge, input bit low_half);
    logic [7:0] held;
    logic       latched;
    string name = $sformatf("clock stopped after edge %0d in the %s half", at_edge,
                            half_name(low_half));
    restart(at_edge % 2 ? -1230 : 1170);
    if (at_edge > 0) begin
      repeat (at_edge) @(posedge clk);
      #QUARTER;
    end else #1;
    #(low_half ? 2 * QUARTER : 0);
    clock_running = 1'b0;
    held = {ready, trim_mode, eq, trim};
    latched = cmp;

    // toggle the comparator while the clock is stopped
    repeat (2 * STOP_CYCLES) begin
      #(QUARTER / 5) cmp = ~cmp;
      #(2 * QUARTER - QUARTER / 5);
      if ({ready, trim_mode, eq, trim} !== held)
        fail($sformatf("%s: outputs moved from %b to %b while the clock was stopped", name, held,
                       {ready, trim_mode, eq, trim}));
    end
    cmp = latched;
    clock_running = 1'b1;
    repeat (SEARCH_EDGES - at_edge) @(posedge clk);
    #QUARTER judge(name);
  endtask

  int tenths;
  int earlier_failures;

  initial begin
    $timeformat(-6, 2, " us", 0);
    pgood = 1'b1;
    repeat (2) @(posedge clk);
    #QUARTER checking = 1'b1;

    // sweep the offset over the range and beyond, in tenths of a code
    $display("sweep: offsets from -17.0 to +16.0 LSB in steps of 0.1 LSB");
    for (tenths = -170; tenths <= 160; tenths++) begin
      restart(tenths * 10);
      repeat (SEARCH_EDGES) @(posedge clk);
      #QUARTER judge($sformatf("sweep at %0d/10 LSB", tenths));
      if (tenths % 50 == 0) $display("sweep: %0d/10 LSB reached, %0d failures", tenths, failures);
    end

    // cut a search short with EN and with PGOOD
    earlier_failures = failures;
    for (int drop_pgood = 0; drop_pgood < 2; drop_pgood++)
      for (int at_edge = 0; at_edge <= SEARCH_EDGES; at_edge++)
        for (int low_half = 0; low_half < 2; low_half++) drop_case(drop_pgood, at_edge, low_half);
    $display("drops: EN and PGOOD low after edges 0 to %0d, %0d failures", SEARCH_EDGES,
             failures - earlier_failures);

    // stop the clock in either level
    earlier_failures = failures;
    for (int at_edge = 0; at_edge <= SEARCH_EDGES; at_edge++)
      for (int low_half = 0; low_half < 2; low_half++) stop_case(at_edge, low_half);
    $display("stops: clock held after edges 0 to %0d, %0d failures", SEARCH_EDGES,
             failures - earlier_failures);

    $display("%0d searches judged in %0d clock cycles", searches, cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
