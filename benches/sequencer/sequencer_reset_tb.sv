`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic fire = 1'bx, done = 1'bx, zero = 1'bx, en = 1'bx, rst_n;

  // power-on reset from an unknown level
  initial rst_n = 1'b0;
  logic mn_on, mp_on, start, zcd_en, zcd_arm, damp;
  int unknown_outputs = 0;
  int samples = 0;
  int seed = 7;

  sequencer dut (.*);

  // every output sampled each nanosecond from the first
  initial
    forever begin
      #1;
      samples++;
      if ((^{mn_on, mp_on, start, zcd_en, zcd_arm, damp}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0t: %b", $time, {mn_on, mp_on, start, zcd_en, zcd_arm, damp});
      end
    end

  initial begin
    #20;
    fire = 1'b1;
    done = 1'b0;
    zero = 1'b0;
    en   = 1'b1;
    #20 rst_n = 1'b1;

    repeat (400) begin
      case ($urandom(seed) % 5)
        0: fire = ~fire;
        1: done = start ? ~done : 1'b0;
        2: zero = zcd_arm ? ~zero : 1'b0;
        3: rst_n = ($urandom(seed) % 8) != 0;
        default: en = ($urandom(seed) % 4) != 0;
      endcase
      #(1 + $urandom(seed) % 200);
    end

    if (samples < 1000) begin
      unknown_outputs++;
      $display("too few samples: %0d", samples);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
