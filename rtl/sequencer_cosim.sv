// One input vector and one output vector around the sequencer, for ngspice's d_cosim.
`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic [2:0] controls,  // {en, rst_n, clk}
    output logic [9:0] phases     // {sync, read[4:1], pre, sample, clamp, gateb, rstb}
);
  sequencer core (
      .clk   (controls[0]),
      .rst_n (controls[1]),
      .en    (controls[2]),
      .rstb  (phases[0]),
      .gateb (phases[1]),
      .clamp (phases[2]),
      .sample(phases[3]),
      .pre   (phases[4]),
      .read  (phases[8:5]),
      .sync  (phases[9])
  );
endmodule
