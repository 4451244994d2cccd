// Bench that prints two failures

module logic_prints_figure;
  initial begin
    $display("progress line");
    $display("failures = 2");
    $finish;
  end
endmodule
