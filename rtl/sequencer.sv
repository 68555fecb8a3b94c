`timescale 1ns / 1ps

// Every state bit is the exclusive OR of flip-flops that each have exactly one event as
// their clock, so no free-running clock is needed and no event can be lost to a missing
// clock edge.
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

  localparam logic [1:0] LAST_ON_TIME = 2'd2;

  logic energize_set, energize_clear;
  logic drain_set, drain_clear;
  logic holdoff_set, holdoff_end_done, holdoff_end_fire;
  logic fire_arm_set, fire_arm_clear;
  logic holdoff_arm_set, holdoff_arm_clear;
  logic [1:0] done_count, entry_count;

  logic energize, drain, holdoff, idle, armed, go;
  logic [1:0] on_times;

  assign energize = energize_set ^ energize_clear;
  assign drain    = drain_set ^ drain_clear;
  assign holdoff  = holdoff_set ^ holdoff_end_done ^ holdoff_end_fire;
  assign idle     = ~(energize | drain | holdoff);
  assign armed    = (fire_arm_set ^ fire_arm_clear) | (holdoff_arm_set ^ holdoff_arm_clear);
  assign go       = rst_n & idle & armed & fire & en & ~done;

  // on-times timed so far in this holdoff
  // The count is cleared without a second clock on its flip-flops: the zero event takes a
  // copy of the running count at entry, and the difference is the count.
  assign on_times = done_count - entry_count;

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

  // end of an on-time
  always_ff @(posedge done or negedge rst_n)
    if (!rst_n) begin
      energize_clear   <= 1'b0;
      drain_set        <= 1'b0;
      holdoff_end_done <= 1'b0;
      holdoff_arm_set  <= 1'b0;
      done_count       <= 2'd0;
    end else begin
      energize_clear <= energize_set;
      if (energize) drain_set <= ~drain_clear;
      if (holdoff) begin
        done_count <= done_count + 2'd1;
        if (on_times == LAST_ON_TIME) begin
          holdoff_end_done <= holdoff_set ^ holdoff_end_fire;
          holdoff_arm_set  <= ~holdoff_arm_clear;
        end
      end
    end

  // inductor current at zero
  always_ff @(posedge zero or negedge rst_n)
    if (!rst_n) begin
      drain_clear <= 1'b0;
      holdoff_set <= 1'b0;
      entry_count <= 2'd0;
    end else begin
      drain_clear <= drain_set;
      if (drain && fire) begin
        holdoff_set <= ~(holdoff_end_done ^ holdoff_end_fire);
        entry_count <= done_count;
      end
    end

  // fire falling arms the sequencer and ends a holdoff
  always_ff @(negedge fire or negedge rst_n)
    if (!rst_n) begin
      fire_arm_set     <= 1'b1;
      holdoff_end_fire <= 1'b0;
    end else begin
      fire_arm_set <= ~fire_arm_clear;
      if (holdoff) holdoff_end_fire <= holdoff_set ^ holdoff_end_done;
    end

  // START is dropped while DONE is high in the holdoff, which resets the one-shot for its
  // next on-time. DONE rises only once while START stays high.
  assign mn_on   = energize;
  assign mp_on   = drain;
  assign start   = energize | (holdoff & ~done);
  assign zcd_en  = energize | drain;
  assign zcd_arm = drain;
  assign damp    = ~(energize | drain);

endmodule
