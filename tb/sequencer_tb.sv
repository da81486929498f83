// Self-checking testbench of the frame sequencer, with en and rst_n moved at seeded random phases.
`timescale 1ns / 1ps
module sequencer_tb;

  // FRAME AS THE BENCH READS IT
  localparam int PERIOD        = 50;
  localparam int PRIME_LENGTH  = 80;
  localparam int FRAME_LENGTH  = 174;
  localparam int SLOT_LENGTH   = 6;
  localparam int PRECHARGE     = 2;
  localparam int CLAMP_CLOSE   = 6;
  localparam int HOLD_CLOSE    = 30;
  localparam int RELEASE       = 70;
  localparam int REFERENCE     = 72;   // clamp opens, t_R
  localparam int SIGNAL        = 172;  // sample opens, t_S
  localparam int INTEGRATION   = SIGNAL - REFERENCE;
  localparam int ENABLE_LATENCY = 2;   // two-flip-flop synchroniser ahead of the registered decode
  localparam int REPORT_LIMIT  = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
`include "sequencer_dut.svh"

  always #(PERIOD / 2) clk = ~clk;

  // OUTPUT VECTOR
  // {sync, read[4:1], pre, sample, clamp, gateb, rstb}, as the d_cosim wrapper packs it
  localparam logic [9:0] IDLE_OUTPUTS  = 10'b0_0000_1_0_0_1_0;
  localparam logic [9:0] PRIME_OUTPUTS = 10'b0_0000_1_1_1_0_0;

  function automatic logic [9:0] run_outputs(int cycle, bit data_valid);
    logic [4:1] gates = '0;
    for (int quadrant = 1; quadrant <= 4; quadrant++)
      gates[quadrant] = cycle >= SLOT_LENGTH * quadrant + PRECHARGE && cycle < SLOT_LENGTH * (quadrant + 1);
    return {data_valid && cycle >= SLOT_LENGTH && cycle < 2 * SLOT_LENGTH,
            gates,
            gates == '0,
            cycle >= HOLD_CLOSE && cycle < SIGNAL,
            cycle >= CLAMP_CLOSE && cycle < REFERENCE,
            1'b0,
            cycle >= RELEASE};
  endfunction

  function automatic string describe(logic [9:0] value);
    return $sformatf("sync %b read %b pre %b sample %b clamp %b gateb %b rstb %b",
                     value[9], value[8:5], value[4], value[3], value[2], value[1], value[0]);
  endfunction

  // REFERENCE
  // The bench counts rising edges since the synchronised enable took effect: the first 80 are the
  // primed interval and every 174 after them are one run frame. Only run frames after the first
  // one read integrated data.
  int   edges_enabled = -1;          // -1 while idle
  logic enable_seen [ENABLE_LATENCY];
  logic [9:0] expected = IDLE_OUTPUTS;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      foreach (enable_seen[stage]) enable_seen[stage] = 1'b0;
      edges_enabled = -1;
    end else begin
      if (enable_seen[ENABLE_LATENCY - 1]) edges_enabled++;
      else edges_enabled = -1;
      for (int stage = ENABLE_LATENCY - 1; stage > 0; stage--) enable_seen[stage] = enable_seen[stage - 1];
      enable_seen[0] = en;
    end
    if (edges_enabled < 0) expected = IDLE_OUTPUTS;
    else if (edges_enabled < PRIME_LENGTH) expected = PRIME_OUTPUTS;
    else expected = run_outputs((edges_enabled - PRIME_LENGTH) % FRAME_LENGTH,
                                edges_enabled - PRIME_LENGTH >= FRAME_LENGTH);
  end

  // SCOREBOARD
  // Outputs are compared in the middle of every clock cycle and right after rst_n is asserted.
  int checks = 0;
  int failures = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %t: %s", $realtime, message);
  endfunction

  function automatic void compare(string where);
    logic [9:0] actual = {sync, read, pre, sample, clamp, gateb, rstb};
    checks++;
    if (actual !== expected)
      fail($sformatf("%s: got %s, expected %s", where, describe(actual), describe(expected)));
  endfunction

  always @(negedge clk) compare("mid-cycle");

  always @(negedge rst_n) begin
    #5 compare("reset asserted");
  end

  // CUT INTEGRATION
  // Independent of the reference: sync may only mark the read-out of a frame whose pixels were
  // released and whose hold switch opened exactly 100 cycles after the clamp, with rstb high
  // all the way.
  int   integrated_cycles = 0;
  bit   held_frame_whole = 1'b0;
  logic previous_sample = 1'b0;

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrated_cycles = 0;
      held_frame_whole = 1'b0;
      previous_sample = 1'b0;
    end else begin
      if (previous_sample === 1'b1 && sample === 1'b0)
        held_frame_whole = rstb === 1'b1 && integrated_cycles == INTEGRATION;
      if (rstb !== 1'b1) integrated_cycles = 0;
      else if (clamp === 1'b0 && sample === 1'b1) integrated_cycles++;
      if (rstb === 1'b0 && sample === 1'b1) held_frame_whole = 1'b0;
      previous_sample = sample;
      checks++;
      if (sync === 1'b1 && !held_frame_whole) fail("sync is high over a frame whose integration was cut");
    end
  end

  // STIMULUS
  // Every change of en or rst_n lands between 1 ns and 49 ns after a rising edge.
  int unsigned seed = 32'd20261224;

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic at_random_phase();
    @(posedge clk);
    #(1 + $urandom_range(PERIOD - 2));
  endtask

  // Waits until the reference is at the given cycle of a run frame.
  // The bench looks 1 ns after the edge, once the reference has counted it.
  task automatic wait_frame_cycle(int cycle);
    do begin
      @(posedge clk);
      #1;
    end while (edges_enabled < PRIME_LENGTH || (edges_enabled - PRIME_LENGTH) % FRAME_LENGTH != cycle);
  endtask

  // Pulls en (or rst_n) low at a random phase of the given frame cycle, for the given cycles.
  task automatic pulse_low(bit reset, int cycle, int length);
    wait_frame_cycle(cycle);
    #(1 + $urandom_range(PERIOD - 3));
    if (reset) rst_n = 1'b0;
    else en = 1'b0;
    wait_cycles(length);
    at_random_phase();
    if (reset) rst_n = 1'b1;
    else en = 1'b1;
  endtask

  task automatic enable_gap(int cycle, int gap);
    pulse_low(1'b0, cycle, gap);
  endtask

  task automatic reset_pulse(int cycle, int length);
    pulse_low(1'b1, cycle, length);
  endtask

  // The datasheet draws its timing diagram from this dump.
  string dump_file;
  initial if ($value$plusargs("vcd=%s", dump_file)) begin
    $dumpfile(dump_file);
    $dumpvars(1, dut);
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    void'($urandom(seed));

    // power-up and the first frames
    en = 1'b1;
    wait_cycles(3);
    at_random_phase();
    rst_n = 1'b1;
    wait_cycles(PRIME_LENGTH + 3 * FRAME_LENGTH);

    // en low in the middle of integration, then in each read slot
    enable_gap(RELEASE + 1 + $urandom_range(INTEGRATION - 2), 1 + $urandom_range(20));
    wait_cycles(PRIME_LENGTH + 2 * FRAME_LENGTH + $urandom_range(FRAME_LENGTH));
    for (int slot = 0; slot < 5; slot++) begin
      enable_gap(slot * SLOT_LENGTH + $urandom_range(SLOT_LENGTH - 1), 1 + $urandom_range(200));
      wait_cycles(PRIME_LENGTH + FRAME_LENGTH + $urandom_range(FRAME_LENGTH));
    end

    // en low for less than two cycles, and during the primed interval
    enable_gap($urandom_range(FRAME_LENGTH - 1), 0);
    wait_cycles($urandom_range(PRIME_LENGTH - 1));
    at_random_phase();
    en = 1'b0;
    wait_cycles(3);
    at_random_phase();
    en = 1'b1;
    wait_cycles(PRIME_LENGTH + 2 * FRAME_LENGTH);

    // rst_n asserted mid-frame, in integration and in a read slot
    reset_pulse(RELEASE + 1 + $urandom_range(INTEGRATION - 2), 1 + $urandom_range(10));
    wait_cycles(PRIME_LENGTH + 2 * FRAME_LENGTH);
    reset_pulse(SLOT_LENGTH + $urandom_range(4 * SLOT_LENGTH - 1), 1 + $urandom_range(10));
    wait_cycles(PRIME_LENGTH + 2 * FRAME_LENGTH);

    // seeded mixture
    for (int trial = 0; trial < 12; trial++) begin
      if ($urandom_range(1)) enable_gap($urandom_range(FRAME_LENGTH - 1), $urandom_range(300));
      else reset_pulse($urandom_range(FRAME_LENGTH - 1), 1 + $urandom_range(30));
      wait_cycles($urandom_range(PRIME_LENGTH + 2 * FRAME_LENGTH));
    end
    wait_cycles(PRIME_LENGTH + 2 * FRAME_LENGTH);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
