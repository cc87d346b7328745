// Testbench stand-in that prints no count
module bg_select_tb;
  initial begin
    $display("checked 0 cycles");
    $finish;
  end
endmodule
