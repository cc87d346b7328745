// Testbench stand-in with three failures
module bg_select_tb;
  initial begin
    $display("failures = 3");
    $finish;
  end
endmodule
