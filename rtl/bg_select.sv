// Electrode channel select
`timescale 1ns / 1ps

module bg_select (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] ch,
    output logic [3:0] sel
);

  logic [3:0] request;
  logic [3:0] selected;
  logic       at_most_one;

  // Decode the requested channel
  always_comb begin
    request = 4'b0000;
    if (en) request[ch] = 1'b1;
  end

  // Register the select, breaking before make
  // A different channel request first clears every select for one cycle,
  // so two pads are never joined through the mux.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) selected <= 4'b0000;
    else if (selected != 4'b0000 && selected != request) selected <= 4'b0000;
    else selected <= request;
  end

  // Mask a register state with two channels on
  // Before the first reset the flip-flops power up at random, and such a
  // state would join two electrodes through the mux. In operation the
  // register moves only between one-hot and all-off, so the mask stays open.
  assign at_most_one = (selected & (selected - 4'd1)) == 4'b0000;
  assign sel = at_most_one ? selected : 4'b0000;

endmodule

// Flat ports for ngspice d_cosim
// The co-simulation maps one input and one output vector by bit position,
// most significant bit first, so the select is wrapped here.
module bg_select_cosim (
    input  logic [4:0] in,
    output logic [3:0] out
);

  bg_select select (
      .clk  (in[4]),
      .rst_n(in[3]),
      .en   (in[2]),
      .ch   (in[1:0]),
      .sel  (out)
  );

endmodule
