// Frame sequencer of the warpquad readout: reset, clamp, sample and read phases from a 20 MHz clock.
`timescale 1ns / 1ps
module sequencer #(
    parameter int FRAME_CYCLES = 174,
    parameter int PRIME_CYCLES = 80
) (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous assert, released through the synchroniser
    input  logic       en,       // asynchronous, synchronised here
    output logic       rstb,     // pixel reset, active low
    output logic       gateb,    // pixel column gate, active low
    output logic       clamp,
    output logic       sample,
    output logic       pre,
    output logic [4:1] read,
    output logic       sync      // first read slot of a valid frame
);

  // FRAME PHASES
  localparam logic [7:0] SLOT_CYCLES   = 8'd6;
  localparam logic [2:0] PRE_CYCLES    = 3'd2;    // precharge at the start of a slot
  localparam logic [7:0] READ_START    = 8'd6;    // after the reference slot
  localparam logic [7:0] READ_END      = 8'd30;   // four read slots
  localparam logic [7:0] CLAMP_ON      = 8'd6;
  localparam logic [7:0] SAMPLE_ON     = 8'd30;
  localparam logic [7:0] RELEASE       = 8'd70;
  localparam logic [7:0] CLAMP_OFF     = 8'd72;   // t_R
  localparam logic [7:0] SAMPLE_OFF    = 8'd172;  // t_S
  localparam logic [7:0] LAST_CYCLE    = 8'(FRAME_CYCLES - 1);
  localparam logic [7:0] PRIME_LAST    = 8'(PRIME_CYCLES - 1);

  typedef enum logic [1:0] {IDLE, PRIME, RUN} state_t;

  logic [7:0] count, count_next;
  state_t     state, state_next;
  logic       valid, valid_next;   // the frame now read out holds integrated data

  // EN SYNCHRONISER
  logic en_meta, en_safe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_safe <= 1'b0;
    end else begin
      en_meta <= en;
      en_safe <= en_meta;
    end

  // FRAME COUNTER
  // After reset or a rising en, a primed interval of 80 cycles holds the pixels in reset with the
  // columns on and clamp and sample closed, so the clamp network settles to the column's reset
  // level before the first reference is taken. The frame after it reads out only that primed
  // interval, so sync stays low.
  always_comb begin
    state_next = state;
    count_next = count;
    valid_next = valid;
    if (!en_safe) begin
      state_next = IDLE;
      count_next = '0;
      valid_next = 1'b0;
    end else if (state == IDLE) begin
      state_next = PRIME;
      count_next = '0;
    end else if (count == (state == PRIME ? PRIME_LAST : LAST_CYCLE)) begin
      count_next = '0;
      valid_next = (state == RUN);
      state_next = RUN;
    end else begin
      count_next = count + 8'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      valid <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      valid <= valid_next;
    end

  // PHASE DECODE
  // Outputs are decoded from the next count and registered, so every control leaves a flip-flop.
  // pre holds the bus at vclamp whenever no read gate is on, idle and primed included, so the
  // pin never floats. The reference slot comes first and the clamps close right after it: the
  // charge that an X node hands back to vclamp then never reaches the reference the pin shows, and
  // it has 64 cycles to settle before t_R. Sample closes only after the last read slot, and the
  // 40 cycles from there to release let vclamp recover from the hold capacitors' charge. Each
  // read slot starts with two cycles of precharge, so the buffer is back at vclamp even after a
  // quadrant that drove the pin to its floor.
  logic       rstb_d, gateb_d, clamp_d, sample_d, pre_d, sync_d;
  logic [4:1] read_d;
  logic [4:0] slot;   // 29 six-cycle slots in a frame
  logic [2:0] phase;

  always_comb begin
    slot  = 5'(count_next / SLOT_CYCLES);
    phase = 3'(count_next % SLOT_CYCLES);
    rstb_d   = 1'b0;
    gateb_d  = 1'b1;
    clamp_d  = 1'b0;
    sample_d = 1'b0;
    pre_d    = 1'b1;
    read_d   = '0;
    sync_d   = 1'b0;
    case (state_next)
      PRIME: begin
        gateb_d  = 1'b0;
        clamp_d  = 1'b1;
        sample_d = 1'b1;
      end
      RUN: begin
        gateb_d  = 1'b0;
        rstb_d   = count_next >= RELEASE;
        clamp_d  = count_next >= CLAMP_ON && count_next < CLAMP_OFF;
        sample_d = count_next >= SAMPLE_ON && count_next < SAMPLE_OFF;
        if (count_next >= READ_START && count_next < READ_END && phase >= PRE_CYCLES) begin
          pre_d = 1'b0;
          read_d[3'(slot)] = 1'b1;
        end
        sync_d = valid_next && slot == 5'd1;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rstb   <= 1'b0;
      gateb  <= 1'b1;
      clamp  <= 1'b0;
      sample <= 1'b0;
      pre    <= 1'b1;
      read   <= '0;
      sync   <= 1'b0;
    end else begin
      rstb   <= rstb_d;
      gateb  <= gateb_d;
      clamp  <= clamp_d;
      sample <= sample_d;
      pre    <= pre_d;
      read   <= read_d;
      sync   <= sync_d;
    end

endmodule
