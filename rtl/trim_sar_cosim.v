// Trim search cosim wrapper

module trim_sar_cosim (
    input  wire [3:0] inputs,
    output wire [7:0] outputs
);

  trim_sar sar (
      .en       (inputs[3]),
      .pgood    (inputs[2]),
      .clk      (inputs[1]),
      .cmp      (inputs[0]),
      .ready    (outputs[7]),
      .trim_mode(outputs[6]),
      .eq       (outputs[5]),
      .trim     (outputs[4:0])
  );

endmodule
