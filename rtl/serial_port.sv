`timescale 1ns / 1ps

module serial_port (
    input  logic        sclk,
    input  logic        sdi,
    input  logic        cs_n,
    input  logic        rst_n,
    input  logic [15:0] count_gray,
    output logic        sdo,
    output logic [3:0]  ton_trim,
    output logic [3:0]  zcd_trim,
    output logic        en
);

  localparam int FRAME_BITS = 24;
  localparam int COMMAND_BITS = 8;

  // register map
  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] PACKETS = 7'h01;
  localparam logic [6:0] PACKETS_CLEAR = 7'h02;

  localparam logic [8:0] CONTROL_RESET = {1'b0, 4'd8, 4'd6};

  logic frame_start, frame_seen, frame_skip, frame_pending;
  logic [4:0] bit_count;
  logic [7:0] command;
  logic [8:0] data;
  logic [15:0] shift_out;
  logic [15:0] count_sync, base, read_word;
  logic [8:0] control;
  logic write;
  logic [6:0] address;

  // framing
  // A frame is pending from the fall of cs_n until its first sclk edge, or until cs_n rises
  // with no edge at all. Each event has its own flip-flop and the pending state is their
  // exclusive OR, so no flip-flop needs cs_n both as clock and as reset.
  assign frame_pending = frame_start ^ frame_seen ^ frame_skip;

  always_ff @(negedge cs_n or negedge rst_n)
    if (!rst_n) frame_start <= 1'b0;
    else frame_start <= ~frame_start;

  // receive
  // Only the command byte and the nine data bits that CONTROL holds are kept.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      frame_seen <= 1'b0;
      bit_count  <= 5'd0;
      command    <= 8'd0;
      data       <= 9'd0;
    end else if (!cs_n) begin
      data <= {data[7:0], sdi};
      if (frame_pending || bit_count < 5'(COMMAND_BITS)) command <= {command[6:0], sdi};
      if (frame_pending) begin
        frame_seen <= frame_start ^ frame_skip;
        bit_count  <= 5'd1;
      end else if (bit_count != 5'd31) begin
        bit_count <= bit_count + 5'd1;
      end
    end

  // count into the sclk domain
  // The Gray count is sampled into the output register on the falling edge before the reply
  // and converted on the next one, so a metastable bit has a whole sclk period to settle.
  // The count moves one bit per packet and packets are far longer than an sclk period, so
  // the sample is a count that existed.
  function automatic logic [15:0] gray_to_binary(logic [15:0] gray);
    for (int i = 14; i >= 0; i--) gray[i] = gray[i] ^ gray[i+1];
    return gray;
  endfunction

  assign count_sync = gray_to_binary(shift_out);

  // transmit
  assign address = command[6:0];

  always_comb
    case (address)
      CONTROL: read_word = {7'd0, control};
      PACKETS, PACKETS_CLEAR: read_word = count_sync - base;
      default: read_word = 16'd0;
    endcase

  // The reply rotates rather than shifts, so after the sixteen data bits it is back in place
  // for the clear.
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) shift_out <= 16'd0;
    else if (!cs_n) begin
      if (bit_count == 5'(COMMAND_BITS - 1)) shift_out <= count_gray;
      else if (bit_count == 5'(COMMAND_BITS)) shift_out <= read_word;
      else shift_out <= {shift_out[14:0], shift_out[15]};
    end

  assign sdo = shift_out[15];

  // commit
  // A frame (write bit, 7-bit address, 16 data bits) takes effect when cs_n rises after
  // exactly 24 bits, so a frame cut short or run long changes nothing. Clearing adds the
  // count that the frame reported to the base, so a packet that ended during the read is
  // reported by the next one.
  assign write = command[7];

  always_ff @(posedge cs_n or negedge rst_n)
    if (!rst_n) begin
      frame_skip <= 1'b0;
      control    <= CONTROL_RESET;
      base       <= 16'd0;
    end else if (frame_pending) begin
      frame_skip <= frame_start ^ frame_seen;
    end else if (bit_count == 5'(FRAME_BITS)) begin
      if (write && address == CONTROL) control <= data;
      if (!write && address == PACKETS_CLEAR) base <= base + shift_out;
    end

  assign ton_trim = control[3:0];
  assign zcd_trim = control[7:4];
  assign en       = control[8];

endmodule
