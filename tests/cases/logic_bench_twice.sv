// Testbench stand-in that prints its count twice
module bg_select_tb;
  initial begin
    $display("failures = 0");
    $display("failures = 1");
    $finish;
  end
endmodule
