`timescale 1ns / 1ps

module packet_counter (
    input  logic        drain,
    input  logic        rst_n,
    output logic [15:0] count,
    output logic [15:0] count_gray
);

  logic drain_live;
  logic [15:0] next_count;

  assign next_count = count + 16'd1;

  // a packet ends when the drain does
  // The count is clocked by the fall of the drain, gated by rst_n so that its clock tree
  // has a root of its own. On zero it would load the sequencer's 2 ns paths with a tree,
  // and on the drain net it would share a driver with mp_on and zcd_arm.
  assign drain_live = drain & rst_n;

  // The Gray copy has its own flip-flops, so the serial port's synchronizer sees one bit
  // move per packet and never a decoding glitch.
  always_ff @(negedge drain_live or negedge rst_n)
    if (!rst_n) begin
      count      <= 16'd0;
      count_gray <= 16'd0;
    end else begin
      count      <= next_count;
      count_gray <= next_count ^ (next_count >> 1);
    end

endmodule
