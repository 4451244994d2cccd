// Bench that ends without a figure

module logic_silent;
  initial $finish;
endmodule
