`timescale 1ns / 1ps

// Every state bit is a pair of flip-flops whose exclusive OR is the bit. Each flip-flop
// has exactly one event as its clock, so no free-running clock is needed and no event
// can be lost to a missing clock edge.
module sequencer (
    input  logic fire,
    input  logic done,
    input  logic zero,
    input  logic en,
    input  logic rst_n,
    output logic mn_on,
    output logic mp_on,
    output logic start,
    output logic zcd_en,
    output logic zcd_arm,
    output logic damp
);

  logic energize_set, energize_clear;
  logic drain_set, drain_clear;
  logic holdoff_set, holdoff_clear;
  logic fire_arm_set, fire_arm_clear;
  logic holdoff_arm_set, holdoff_arm_clear;

  logic energize, drain, holdoff, idle, armed, go;

  assign energize = energize_set ^ energize_clear;
  assign drain    = drain_set ^ drain_clear;
  assign holdoff  = holdoff_set ^ holdoff_clear;
  assign idle     = ~(energize | drain | holdoff);
  assign armed    = (fire_arm_set ^ fire_arm_clear) | (holdoff_arm_set ^ holdoff_arm_clear);
  assign go       = rst_n & idle & armed & fire & en & ~done;

  // packet start, which takes the arming
  always_ff @(posedge go or negedge rst_n)
    if (!rst_n) begin
      energize_set      <= 1'b0;
      fire_arm_clear    <= 1'b0;
      holdoff_arm_clear <= 1'b0;
    end else begin
      energize_set      <= ~energize_clear;
      fire_arm_clear    <= fire_arm_set;
      holdoff_arm_clear <= holdoff_arm_set;
    end

  // end of the on-time
  always_ff @(posedge done or negedge rst_n)
    if (!rst_n) begin
      energize_clear  <= 1'b0;
      drain_set       <= 1'b0;
      holdoff_clear   <= 1'b0;
      holdoff_arm_set <= 1'b0;
    end else begin
      energize_clear <= energize_set;
      if (energize) drain_set <= ~drain_clear;
      if (holdoff) begin
        holdoff_clear   <= holdoff_set;
        holdoff_arm_set <= ~holdoff_arm_clear;
      end
    end

  // inductor current at zero
  always_ff @(posedge zero or negedge rst_n)
    if (!rst_n) begin
      drain_clear <= 1'b0;
      holdoff_set <= 1'b0;
    end else begin
      drain_clear <= drain_set;
      if (drain && fire) holdoff_set <= ~holdoff_clear;
    end

  // armed while fire is low, and after reset
  always_ff @(negedge fire or negedge rst_n)
    if (!rst_n) fire_arm_set <= 1'b1;
    else        fire_arm_set <= ~fire_arm_clear;

  assign mn_on   = energize;
  assign mp_on   = drain;
  assign start   = energize | holdoff;
  assign zcd_en  = energize | drain;
  assign zcd_arm = drain;
  assign damp    = ~(energize | drain);

endmodule
