// Reset test stand-in with two unknowns on RTL and five on gates
module bg_select_reset_tb;
  initial begin
`ifdef FUNCTIONAL
    $display("reset_unknowns = 5");
`else
    $display("reset_unknowns = 2");
`endif
    $finish;
  end
endmodule
