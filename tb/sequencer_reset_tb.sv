// Reset test of the frame sequencer: no output may be unknown once rst_n has been asserted.
`timescale 1ns / 1ps
module sequencer_reset_tb;

  localparam int PERIOD = 50;
  localparam int FRAME_LENGTH = 174;
  localparam int PRIME_LENGTH = 80;
  localparam int REPORT_LIMIT = 20;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;   // power-up
  logic       en = 1'bx;
`include "sequencer_dut.svh"

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // UNKNOWN OUTPUTS
  int checks = 0;
  int unknown_outputs = 0;

  task automatic check(string where);
    logic [9:0] actual = {sync, read, pre, sample, clamp, gateb, rstb};
    checks++;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if ($isunknown(actual[bit_index])) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("UNKNOWN at %t (%s): output bit %0d of {sync, read[4:1], pre, sample, clamp, gateb, rstb} is %b",
                   $realtime, where, bit_index, actual[bit_index]);
      end
  endtask

  bit watching = 1'b0;
  always @(negedge clk) if (watching) check("mid-cycle");

  // STIMULUS
  // rst_n is asserted with the clock stopped and en unknown, so only the asynchronous reset can
  // set the outputs. en stays unknown for the first cycles of the clock, because the
  // synchroniser is held in reset.
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #10 rst_n = 1'b0;
    #5 check("reset asserted, clock stopped");
    watching = 1'b1;
    #5 clock_on = 1'b1;
    repeat (5) @(posedge clk);
    #7 en = 1'b1;
    repeat (3) @(posedge clk);
    #13 rst_n = 1'b1;
    repeat (PRIME_LENGTH + 2 * FRAME_LENGTH + 40) @(posedge clk);

    // mid-frame reset and the frames after it
    #21 rst_n = 1'b0;
    #5 check("reset asserted mid-frame");
    repeat (4) @(posedge clk);
    #17 rst_n = 1'b1;
    repeat (PRIME_LENGTH + 2 * FRAME_LENGTH) @(posedge clk);

    // en low, then high again
    #9 en = 1'b0;
    repeat (20) @(posedge clk);
    #31 en = 1'b1;
    repeat (PRIME_LENGTH + FRAME_LENGTH) @(posedge clk);

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
