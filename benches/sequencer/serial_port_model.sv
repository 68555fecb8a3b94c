`timescale 1ns / 1ps

// Reference model of the serial port, decoding the pins as a host would. A count read can
// report any value between the count at the fall of cs_n and the count when the reply is
// loaded, so the model checks the reply against that range and then follows the base that
// the reply implies.
module serial_port_model (
    input  logic        sclk,
    input  logic        sdi,
    input  logic        cs_n,
    input  logic        rst_n,
    input  logic        sdo,
    input  logic [15:0] packets,
    output logic [3:0]  ton_trim,
    output logic [3:0]  zcd_trim,
    output logic        en
);

  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] PACKETS = 7'h01;
  localparam logic [6:0] PACKETS_CLEAR = 7'h02;
  localparam logic [8:0] CONTROL_RESET = 9'h086;

  logic [8:0] control = CONTROL_RESET;
  logic [15:0] base = 16'd0;
  int bits = 0;
  logic [23:0] received = 24'd0;
  logic [15:0] reply = 16'd0;
  logic [15:0] expected = 16'd0;
  logic [15:0] lowest = 16'd0;
  logic [15:0] highest = 16'd0;
  logic [15:0] packets_at_start = 16'd0;
  bit count_read = 1'b0;

  int errors = 0;
  int frames = 0;
  int aborted_frames = 0;
  int count_reads = 0;
  int clears = 0;

  assign ton_trim = control[3:0];
  assign zcd_trim = control[7:4];
  assign en       = control[8];

  task automatic fail(string what);
    errors++;
    if (errors <= 20) $display("FAIL %0t port: %s", $time, what);
  endtask

  always @(rst_n)
    if (rst_n !== 1'b1) begin
      control = CONTROL_RESET;
      base = 16'd0;
      bits = 0;
      received = 24'd0;
      packets_at_start = 16'd0;
    end

  always @(negedge cs_n) begin
    bits = 0;
    packets_at_start = packets;
  end

  always @(posedge sclk)
    if (rst_n === 1'b1 && cs_n === 1'b0) begin
      bits++;
      received = {received[22:0], sdi};
      if (bits > 8 && bits <= 24) reply = {reply[14:0], sdo};
      if (bits == 24) begin
        if ((^reply) === 1'bx) fail($sformatf("unknown reply %b", reply));
        else if (count_read) begin
          count_reads++;
          if (16'(reply - lowest) > 16'(highest - lowest))
            fail($sformatf("count read %0d outside %0d to %0d", reply, lowest, highest));
        end else if (reply !== expected)
          fail($sformatf("read of address %0d gave %h, expected %h", received[22:16], reply,
                         expected));
      end
    end

  // reply loaded on the falling edge after the command
  always @(negedge sclk)
    if (rst_n === 1'b1 && cs_n === 1'b0 && bits == 8) begin
      count_read = 1'b0;
      case (received[6:0])
        CONTROL: expected = {7'd0, control};
        PACKETS, PACKETS_CLEAR: begin
          count_read = 1'b1;
          lowest = packets_at_start - base;
          highest = packets - base;
        end
        default: expected = 16'd0;
      endcase
    end

  always @(posedge cs_n)
    if (rst_n === 1'b1) begin
      if (bits == 24) begin
        frames++;
        if (received[23:16] == {1'b1, CONTROL}) control = received[8:0];
        if (received[23:16] == {1'b0, PACKETS_CLEAR}) begin
          base = base + reply;
          clears++;
        end
      end else begin
        aborted_frames++;
      end
    end

endmodule
