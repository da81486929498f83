// The sequencer under test, as RTL or as the Yosys netlist whose ports are one bit each.
  logic       rstb, gateb, clamp, sample, pre, sync;
  logic [4:1] read;

`ifdef NETLIST
  sequencer dut (.clk, .rst_n, .en, .rstb, .gateb, .clamp, .sample, .pre, .sync,
                 .\read[1] (read[1]), .\read[2] (read[2]), .\read[3] (read[3]), .\read[4] (read[4]));
`else
  sequencer dut (.*);
`endif
