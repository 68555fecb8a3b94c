`timescale 1ns / 1ps

module packet_counter (
    input  logic        zero,
    input  logic        drain,
    input  logic        rst_n,
    output logic [15:0] count,
    output logic [15:0] count_gray
);

  logic [15:0] next_count;

  assign next_count = count + 16'd1;

  // a packet ends when zero rises in the drain
  // The Gray copy has its own flip-flops, so the serial port's synchronizer sees one bit
  // move per packet and never a decoding glitch.
  always_ff @(posedge zero or negedge rst_n)
    if (!rst_n) begin
      count      <= 16'd0;
      count_gray <= 16'd0;
    end else if (drain) begin
      count      <= next_count;
      count_gray <= next_count ^ (next_count >> 1);
    end

endmodule
