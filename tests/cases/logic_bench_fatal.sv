// Testbench stand-in that stops with a fatal error
module bg_select_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stand-in error");
  end
endmodule
