// Offset-trim search

module trim_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       pgood,
    input  logic       cmp,
    output logic       ready,
    output logic       trim_mode,
    output logic       eq,
    output logic [4:0] trim
);

  localparam logic [4:0] ZERO_CODE = 5'b10000;
  localparam logic [3:0] WAIT_CYCLES = 4'd2;

  // Every flop clears to zero. The code is kept as a two's complement
  // correction and the outputs are inverted where needed, so the reset state
  // also holds in the two-state cosim before the first clock edge.
  logic       run;
  logic [1:0] release_sync;
  logic       rst_n;
  logic [3:0] cycle;
  logic       equalize_off;
  logic       done;
  logic [4:0] correction;
  logic [2:0] trial_bit;
  logic [4:0] decided;

  // synchronise reset release
  assign run = en & pgood;

  always_ff @(posedge clk or negedge run) begin
    if (!run) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_n = release_sync[1];

  // decode the bit under trial
  assign trial_bit = 3'd4 - 3'((cycle - WAIT_CYCLES) >> 1);

  always_comb begin
    decided = trim;
    decided[trial_bit] = cmp;
    if (trial_bit != 3'd0) decided[trial_bit-3'd1] = 1'b1;
  end

  // step the search, two cycles a bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle        <= 4'd0;
      equalize_off <= 1'b0;
      done         <= 1'b0;
      correction   <= 5'b00000;
    end else if (!done) begin
      cycle <= cycle + 4'd1;
      if (cycle >= WAIT_CYCLES && !cycle[0]) begin
        equalize_off <= 1'b1;
      end else if (cycle > WAIT_CYCLES && cycle[0]) begin
        correction <= decided ^ ZERO_CODE;
        if (trial_bit == 3'd0) done <= 1'b1;
        else equalize_off <= 1'b0;
      end
    end
  end

  // drive outputs
  assign trim      = correction ^ ZERO_CODE;
  assign eq        = ~equalize_off;
  assign ready     = done;
  assign trim_mode = ~done;

endmodule
