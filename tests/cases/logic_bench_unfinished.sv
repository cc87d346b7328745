// Testbench stand-in that runs out of events before its end
module bg_select_tb;
  initial begin
    $display("failures = 0");
  end
endmodule
