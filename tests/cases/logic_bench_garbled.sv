// Testbench stand-in with a count that is not a number
module bg_select_tb;
  initial begin
    $display("failures = three");
    $finish;
  end
endmodule
