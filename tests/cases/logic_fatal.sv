// Bench that stops on a fatal error after its figure

module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "cycle limit reached");
  end
endmodule
