// Reset test stand-in that prints no count
module bg_select_reset_tb;
  initial begin
    $display("sampled 0 times");
    $finish;
  end
endmodule
