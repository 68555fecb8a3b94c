`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic fire = 1'bx, done = 1'bx, zero = 1'bx, en = 1'bx, rst_n;

  // power-on reset from an unknown level
  initial rst_n = 1'b0;
  logic mn_on, mp_on, start, zcd_en, zcd_arm, damp;
  int unknown_outputs = 0;
  int reset_value_errors = 0;
  int samples = 0;
  int reset_samples = 0;
  bit completed = 1'b0;
  int seed = 7;

  localparam realtime SIMULATED_LIMIT = 1ms;

  sequencer dut (.*);

  // every output sampled each nanosecond, half a nanosecond after the inputs move
  initial begin
    #0.5;
    forever begin
      samples++;
      if ((^{mn_on, mp_on, start, zcd_en, zcd_arm, damp}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0t: %b", $time, {mn_on, mp_on, start, zcd_en, zcd_arm, damp});
      end
      if (rst_n === 1'b0) begin
        reset_samples++;
        if ({mn_on, mp_on, start, damp} !== 4'b0001) begin
          reset_value_errors++;
          if (reset_value_errors <= 10)
            $display("wrong value in reset at %0t: mn_on %b mp_on %b start %b damp %b",
                     $time, mn_on, mp_on, start, damp);
        end
      end
      #1;
    end
  end

  initial begin
    #(SIMULATED_LIMIT);
    $display("watchdog: simulated time limit reached at %0t", $time);
    $finish;
  end

  final begin
    if (!completed) begin
      unknown_outputs++;
      $display("reset test did not complete");
    end
    if (samples < 1000 || reset_samples < 100) begin
      unknown_outputs++;
      $display("too few samples: %0d, %0d in reset", samples, reset_samples);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_value_errors = %0d", reset_value_errors);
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

    completed = 1'b1;
    $finish;
  end

endmodule
