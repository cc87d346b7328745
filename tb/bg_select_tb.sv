// Select logic testbench
`timescale 1ns / 1ps

module bg_select_tb;

  localparam real PERIOD = 250.0;
  localparam int RANDOM_CYCLES = 20000;
  localparam int NONE = -1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [1:0] ch = 2'd0;
  logic [3:0] sel;

  bg_select dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .ch   (ch),
      .sel  (sel)
  );

  always #(PERIOD / 2) clk = ~clk;

  int seed = 20251223;
  int failures = 0;
  int cycles = 0;

  // Reference model of the select
  // The model holds the channel that is on as a number, or NONE. A request
  // for another channel while one is on turns it off first, and a channel
  // is made on the edge after the one that found every channel off. A
  // register state with several bits set (only before the first reset) is
  // shown as off and falls to off on the next edge.
  int  model_channel = NONE;
  bit  model_masked = 1'b0;

  function automatic int requested_channel(logic enable, logic [1:0] channel);
    return enable ? int'(channel) : NONE;
  endfunction

  function automatic logic [3:0] model_select();
    if (model_masked || model_channel == NONE) return 4'b0000;
    return 4'b0001 << model_channel;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_channel <= NONE;
      model_masked  <= 1'b0;
    end else if (model_masked) begin
      model_channel <= NONE;
      model_masked  <= 1'b0;
    end else if (model_channel == NONE) begin
      model_channel <= requested_channel(en, ch);
    end else if (requested_channel(en, ch) != model_channel) begin
      model_channel <= NONE;
    end
  end

  // Count failed checks, printing the first few
  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0t: %s", $time, message);
  endtask

  // Track the request and the select across cycles
  // The gap check watches for a change of channel that was requested while
  // a channel was on and held until the new channel was made. Such a change
  // must show exactly one all-off cycle, whatever the model says.
  logic [3:0] previous_sel = 4'b0000;
  int         last_on_channel = NONE;
  int         off_cycles = 0;
  int         pending_channel = NONE;
  bit         request_held = 1'b0;
  bit         reset_seen = 1'b0;
  bit         disturbed_since_check = 1'b0;

  // Coverage of the sequences, each of which must be met at least once
  int direct_changes = 0;
  int repeated_requests = 0;
  int resets_in_sequence = 0;
  int enable_low_cycles = 0;
  int masked_states = 0;

  // Check the outputs once per cycle, away from the clock edge
  always @(negedge clk) begin
    int on_count;
    int on_channel;
    cycles++;

    if (reset_seen) begin
      if ($isunknown(sel)) fail($sformatf("select %b has unknown bits", sel));

      on_count = $countones(sel);
      if (on_count > 1) fail($sformatf("select %b has more than one channel on", sel));

      if (sel !== model_select())
        fail($sformatf("select %b, model expects %b (en %b, ch %0d)", sel, model_select(), en, ch));

      if (previous_sel != 4'b0000 && sel != 4'b0000 && sel != previous_sel)
        fail($sformatf("select went from %b to %b with no all-off cycle", previous_sel, sel));

      on_channel = NONE;
      for (int k = 0; k < 4; k++) if (sel[k]) on_channel = k;

      if (on_count == 1) begin
        if (request_held && on_channel == pending_channel) begin
          direct_changes++;
          if (off_cycles != 1)
            fail($sformatf("change from channel %0d to %0d took %0d all-off cycles",
                           last_on_channel, on_channel, off_cycles));
        end
        last_on_channel = on_channel;
        off_cycles = 0;
        request_held = 1'b0;
        pending_channel = NONE;
      end else if (on_count == 0) begin
        if (previous_sel != 4'b0000) begin
          pending_channel = requested_channel(en, ch);
          request_held = !disturbed_since_check && pending_channel != NONE
                         && pending_channel != last_on_channel;
          off_cycles = 0;
        end
        off_cycles++;
      end
      previous_sel = sel;
    end
    disturbed_since_check = 1'b0;
  end

  // Forget a change whose request moved or that a reset cut short
  // A forced register state is treated in the same way as a reset.
  always @(en or ch) begin
    if (request_held && requested_channel(en, ch) != pending_channel) request_held = 1'b0;
  end

  always @(negedge rst_n) begin
    request_held = 1'b0;
    disturbed_since_check = 1'b1;
  end

  // Drive one request, changing the inputs away from the clock edge
  task automatic request(logic enable, logic [1:0] channel, int hold_cycles);
    for (int k = 0; k < hold_cycles; k++) begin
      @(negedge clk);
      #(PERIOD / 8);
      if (enable && en && channel == ch) repeated_requests++;
      if (!enable) enable_low_cycles++;
      en = enable;
      ch = channel;
    end
  endtask

  // Assert and release the reset away from the clock edge
  task automatic pulse_reset(int low_cycles);
    @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #1;
    if (sel !== 4'b0000) fail($sformatf("select %b while reset is asserted", sel));
    repeat (low_cycles) @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b1;
  endtask

  // Load a register state with several channels on
  // The register is forced between edges and released before the next one,
  // which leaves the state in place as a power-up state would.
  logic [3:0] forced_state;

  task automatic load_masked(logic [3:0] state);
    @(posedge clk);
    #(PERIOD / 8);
    forced_state = state;
    force dut.selected = forced_state;
    #1;
    release dut.selected;
    model_masked = 1'b1;
    request_held = 1'b0;
    disturbed_since_check = 1'b1;
    masked_states++;
    #1;
    if (sel !== 4'b0000) fail($sformatf("register %b gave select %b, not all off", state, sel));
  endtask

  // Report one uncovered sequence as a failure
  task automatic require(string name, int count);
    if (count == 0) fail($sformatf("sequence never met: %s", name));
    $display("covered %s: %0d", name, count);
  endtask

  int hold;
  int roll;
  logic [1:0] next_channel;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("bg_select_tb: seed %0d", seed);

    // Reset from power-up
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b1;
    reset_seen = 1'b1;

    // Select each channel, repeat it, then change channel directly
    $display("directed: every channel and every change");
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        request(1'b1, from[1:0], 3);
        request(1'b1, to[1:0], 4);
      end
    end

    // Turn off with enable low, with the channel moving underneath
    $display("directed: enable low");
    request(1'b1, 2'd1, 3);
    request(1'b0, 2'd1, 2);
    request(1'b0, 2'd3, 3);
    request(1'b1, 2'd3, 3);

    // Change the request during the all-off cycle
    $display("directed: request moved during the all-off cycle");
    request(1'b1, 2'd0, 3);
    request(1'b1, 2'd2, 1);
    request(1'b1, 2'd0, 3);
    request(1'b1, 2'd3, 1);
    request(1'b1, 2'd1, 3);
    request(1'b1, 2'd2, 1);
    request(1'b0, 2'd2, 3);

    // Reset with a channel on and with a change under way
    $display("directed: reset in mid-sequence");
    request(1'b1, 2'd2, 3);
    pulse_reset(2);
    resets_in_sequence++;
    request(1'b1, 2'd2, 3);
    request(1'b1, 2'd0, 1);
    pulse_reset(1);
    resets_in_sequence++;
    request(1'b1, 2'd0, 4);

    // Mask every register state with two or more bits set
    $display("directed: register states with several channels on");
    for (int state = 0; state < 16; state++) begin
      if ($countones(state[3:0]) > 1) begin
        request(1'b1, 2'd1, 2);
        load_masked(state[3:0]);
        request(1'b1, 2'd1, 3);
      end
    end

    // Random requests of random length, with the occasional reset
    $display("random: %0d cycles from seed %0d", RANDOM_CYCLES, seed);
    while (cycles < RANDOM_CYCLES) begin
      roll = $urandom(seed) % 100;
      seed = seed + 1;
      next_channel = $urandom(seed) % 4;
      seed = seed + 1;
      hold = 1 + $urandom(seed) % 6;
      seed = seed + 1;
      if (roll < 2) begin
        pulse_reset(1 + hold % 3);
        resets_in_sequence++;
      end else if (roll < 15) begin
        request(1'b0, next_channel, hold);
      end else begin
        request(1'b1, next_channel, hold);
      end
    end

    request(1'b0, 2'd0, 3);

    // Report coverage and the count
    require("direct change of channel", direct_changes);
    require("repeated request", repeated_requests);
    require("reset in mid-sequence", resets_in_sequence);
    require("enable low", enable_low_cycles);
    require("masked register state", masked_states);
    $display("checked %0d cycles", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
