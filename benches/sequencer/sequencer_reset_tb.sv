`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic fire = 1'bx, done = 1'bx, zero = 1'bx, rst_n;
  logic sclk = 1'bx, sdi = 1'bx, cs_n = 1'bx;

  // power-on reset from an unknown level
  initial rst_n = 1'b0;
  logic mn_on, mp_on, start, zcd_en, zcd_arm, damp, sdo;
  logic [3:0] ton_trim, zcd_trim;
  int unknown_outputs = 0;
  int reset_value_errors = 0;
  int samples = 0;
  int reset_samples = 0;
  bit completed = 1'b0;
  int seed = 7;

  localparam realtime SIMULATED_LIMIT = 1ms;

  // inputs move halfway between 50 ns grid points, and outputs are judged once the inputs
  // have been still for 20 ns, so a netlist with delays sees the same checks
  localparam realtime SLOT = 50ns;
  localparam realtime SETTLE = 20ns;
  localparam realtime HALF_PERIOD = 50ns;

  localparam logic [15:0] CONTROL_RESET = 16'h0086;

  harvester_logic dut (
      .fire    (fire),
      .done    (done),
      .zero    (zero),
      .rst_n   (rst_n),
      .sclk    (sclk),
      .sdi     (sdi),
      .cs_n    (cs_n),
      .mn_on   (mn_on),
      .mp_on   (mp_on),
      .start   (start),
      .zcd_en  (zcd_en),
      .zcd_arm (zcd_arm),
      .damp    (damp),
      .sdo     (sdo),
      .ton_trim(ton_trim),
      .zcd_trim(zcd_trim)
  );

  // gate-level hook: compile with -DGATE_LEVEL and run with +sdf=FILE
`ifdef GATE_LEVEL
  string sdf_file;
  initial if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
`endif

  realtime last_input_edge = 0;
  realtime reset_since = 0;

  always @(fire or done or zero or sclk or sdi or cs_n) last_input_edge = $realtime;

  always @(rst_n) begin
    last_input_edge = $realtime;
    reset_since = $realtime;
  end

  // every output sampled each nanosecond once the inputs have settled
  initial begin
    #0.5;
    forever begin
      if ($realtime - last_input_edge >= SETTLE) begin
        samples++;
        if ((^{mn_on, mp_on, start, zcd_en, zcd_arm, damp, sdo, ton_trim, zcd_trim}) === 1'bx)
        begin
          unknown_outputs++;
          if (unknown_outputs <= 10)
            $display("unknown output at %0t: %b %b %h %h", $time,
                     {mn_on, mp_on, start, zcd_en, zcd_arm, damp}, sdo, ton_trim, zcd_trim);
        end
      end
      if (rst_n === 1'b0 && $realtime - reset_since >= SETTLE) begin
        reset_samples++;
        if ({mn_on, mp_on, start, zcd_en, zcd_arm, damp, sdo, ton_trim, zcd_trim} !==
            {7'b0000010, 4'd6, 4'd8}) begin
          reset_value_errors++;
          if (reset_value_errors <= 10)
            $display("wrong value in reset at %0t: outputs %b sdo %b trims %h %h", $time,
                     {mn_on, mp_on, start, zcd_en, zcd_arm, damp}, sdo, ton_trim, zcd_trim);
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

  task automatic bench_slot;
    #(SLOT * ($floor(($realtime - SLOT / 2) / SLOT) + 1.0) + SLOT / 2 - $realtime);
  endtask

  task automatic expect_value(string name, logic [15:0] got, logic [15:0] want);
    if (got !== want) begin
      reset_value_errors++;
      $display("wrong value after reset: %s %h, expected %h", name, got, want);
    end
  endtask

  task automatic spi_read(logic [7:0] command, output logic [15:0] data);
    logic [23:0] word = {command, 16'd0};
    bench_slot();
    cs_n = 1'b0;
    sdi = word[23];
    for (int bit_index = 1; bit_index <= 24; bit_index++) begin
      #(HALF_PERIOD) sclk = 1'b1;
      data = {data[14:0], sdo};
      #(HALF_PERIOD) sclk = 1'b0;
      sdi = bit_index < 24 ? word[23-bit_index] : 1'b0;
    end
    #(HALF_PERIOD) cs_n = 1'b1;
    #(HALF_PERIOD);
  endtask

  logic [15:0] word_read;

  initial begin
    #20;
    fire = 1'b1;
    done = 1'b0;
    zero = 1'b0;
    sclk = 1'b0;
    sdi  = 1'b0;
    cs_n = 1'b1;
    #20 bench_slot();
    rst_n = 1'b1;

    repeat (400) begin
      bench_slot();
      case ($urandom(seed) % 7)
        0: fire = ~fire;
        1: done = start ? ~done : 1'b0;
        2: zero = zcd_arm ? ~zero : 1'b0;
        3: rst_n = ($urandom(seed) % 8) != 0;
        4: cs_n = ($urandom(seed) % 4) == 0;
        5: sclk = ~sclk;
        default: sdi = ~sdi;
      endcase
      #(SLOT * ($urandom(seed) % 8));
    end

    // register and count as read after a reset, and en low
    bench_slot();
    {fire, done, zero, sclk, sdi, cs_n} = 6'b000001;
    #100 bench_slot();
    rst_n = 1'b0;
    #100 bench_slot();
    rst_n = 1'b1;
    spi_read({1'b0, 7'h00}, word_read);
    expect_value("control", word_read, CONTROL_RESET);
    spi_read({1'b0, 7'h01}, word_read);
    expect_value("packet count", word_read, 16'd0);
    bench_slot();
    fire = 1'b1;
    #2000;
    expect_value("mn_on with fire high", 16'(mn_on), 16'd0);

    completed = 1'b1;
    $finish;
  end

endmodule
