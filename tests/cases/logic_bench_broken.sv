// Testbench stand-in that does not compile
module bg_select_tb;
  initial begin
    $display("failures = 0")
    $finish;
  end
endmodule
