// Select logic reset test
`timescale 1ns / 1ps

module bg_select_reset_tb;

  localparam real PERIOD = 250.0;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic [1:0] ch;
  logic [3:0] sel;

  bg_select dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .ch   (ch),
      .sel  (sel)
  );

  int unknowns = 0;
  int samples = 0;

  // Count the output bits that are x or z
  task automatic sample(string phase);
    samples++;
    for (int k = 0; k < 4; k++) begin
      if (sel[k] !== 1'b0 && sel[k] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20) $display("unknown at %0t (%s): sel[%0d] = %b", $time, phase, k, sel[k]);
      end
    end
  endtask

  // Run the clock for some cycles, sampling twice a cycle
  task automatic run_cycles(int count, string phase);
    repeat (count) begin
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4) sample(phase);
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) sample(phase);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Start with every input and register unknown
    clk = 1'bx;
    rst_n = 1'bx;
    en = 1'bx;
    ch = 2'bxx;
    #(PERIOD);
    $display("before reset: sel = %b", sel);

    // Assert reset with the clock and the request still unknown
    $display("reset asserted, clock and request unknown");
    rst_n = 1'b0;
    #(PERIOD / 4);
    sample("reset, clock unknown");

    // Run the clock through reset with the request unknown
    $display("reset asserted, clock running, request unknown");
    clk = 1'b0;
    run_cycles(4, "reset, request unknown");

    // Release reset with enable low and the channel unknown
    $display("reset released, enable low, channel unknown");
    en = 1'b0;
    #(PERIOD / 8) rst_n = 1'b1;
    run_cycles(6, "enable low, channel unknown");

    // Select a channel, then drop enable with the channel unknown again
    $display("channel 2 selected, then enable low with the channel unknown");
    en = 1'b1;
    ch = 2'd2;
    run_cycles(4, "channel 2");
    en = 1'b0;
    ch = 2'bxx;
    run_cycles(4, "enable low again");

    $display("sampled %0d times, %0d output bits each", samples, 4);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
