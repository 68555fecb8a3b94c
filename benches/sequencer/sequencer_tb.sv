`timescale 1ns / 1ps

module sequencer_tb;

  logic fire = 1'b0, done = 1'b0, zero = 1'b0, en = 1'b1, rst_n;

  initial rst_n = 1'b0;
  logic mn_on, mp_on, start, zcd_en, zcd_arm, damp;
  logic model_mn_on, model_mp_on, model_start, model_zcd_en, model_zcd_arm, model_damp;

  int failures = 0;
  int unknown_outputs = 0;
  int packets = 0;
  int holdoff_on_times = 0;
  int output_events = 0;
  bit completed = 1'b0;
  int seed = 20261221;

  // watchdog limits
  // Both are counts, so a hung or oscillating mutant ends the run with its counts printed.
  localparam realtime SIMULATED_LIMIT = 50ms;
  localparam int OUTPUT_EVENT_LIMIT = 2_000_000;

  // analog stand-in
  bit analog_on = 1'b1;
  int ramp_ns = 600;
  int drain_ns = 170;
  int reset_timer_ns = 10;

  sequencer dut (.*);

  sequencer_model model (
      .fire(fire), .done(done), .zero(zero), .en(en), .rst_n(rst_n),
      .mn_on(model_mn_on), .mp_on(model_mp_on), .start(model_start),
      .zcd_en(model_zcd_en), .zcd_arm(model_zcd_arm), .damp(model_damp)
  );

  always @(posedge mn_on) packets++;
  always @(posedge start) #0.01 if (!mn_on) holdoff_on_times++;

  // against the reference model
  task automatic compare(string where);
    if ({mn_on, mp_on, start, zcd_en, zcd_arm, damp} !==
        {model_mn_on, model_mp_on, model_start, model_zcd_en, model_zcd_arm, model_damp}) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %0t %s: dut %b%b%b%b%b%b model %b%b%b%b%b%b", $time, where,
                 mn_on, mp_on, start, zcd_en, zcd_arm, damp, model_mn_on, model_mp_on,
                 model_start, model_zcd_en, model_zcd_arm, model_damp);
    end
  endtask

  always @(fire or done or zero or en or rst_n) #0.01 compare("after input");

  // protocol rules that hold whatever the model says
  always @(mn_on or mp_on or start or zcd_en or zcd_arm or damp or done)
    #0.01 begin
      if (rst_n === 1'b1 && (^{mn_on, mp_on, start, zcd_en, zcd_arm, damp}) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("unknown output at %0t: %b", $time, {mn_on, mp_on, start, zcd_en, zcd_arm, damp});
      end
      if (mn_on && mp_on) begin
        failures++;
        $display("FAIL %0t: both switches on", $time);
      end
      if (damp && (mn_on || mp_on)) begin
        failures++;
        $display("FAIL %0t: damping switch closed with a power switch", $time);
      end
    end

  always @(posedge mn_on)
    if (done) begin
      failures++;
      $display("FAIL %0t: packet started with done high", $time);
    end

  always @(posedge start)
    if (done) begin
      failures++;
      $display("FAIL %0t: start raised with done high", $time);
    end

  // one-shot stand-in
  // As in the circuit, DONE rises a ramp time after START rises, and rises at once if START
  // falls first, then falls a reset time after START falls.
  always @(posedge start) begin : ramp
    #(ramp_ns);
    if (analog_on) done = 1'b1;
  end

  always @(negedge start) begin
    disable ramp;
    if (analog_on) done = 1'b1;
    #(reset_timer_ns + $urandom(seed) % 15) done = 1'b0;
  end

  // detector stand-in
  always @(posedge zcd_arm) begin : detector
    #(drain_ns);
    if (zcd_arm && analog_on) zero = 1'b1;
  end

  always @(negedge zcd_arm) #(2 + $urandom(seed) % 8) zero = 1'b0;

  // watchdog
  always @(mn_on or mp_on or start or zcd_en or zcd_arm or damp) begin
    output_events++;
    if (output_events > OUTPUT_EVENT_LIMIT) begin
      failures++;
      $display("FAIL %0t: watchdog, more than %0d output events", $time, OUTPUT_EVENT_LIMIT);
      $finish;
    end
  end

  initial begin
    #(SIMULATED_LIMIT);
    failures++;
    $display("FAIL %0t: watchdog, simulated time limit reached", $time);
    $finish;
  end

  final begin
    if (!completed) begin
      failures++;
      $display("FAIL %0t: bench did not complete", $time);
    end
    $display("packets = %0d", packets);
    $display("holdoffs = %0d", model.holdoff_entries);
    $display("holdoff_on_times = %0d", holdoff_on_times);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
  end

  task automatic expect_count(string name, int got, int want);
    if (got != want) begin
      failures++;
      $display("FAIL %0t %s: %0d, expected %0d", $time, name, got, want);
    end
  endtask

  task automatic expect_state(string name, logic [5:0] want);
    #0.01;
    if ({mn_on, mp_on, start, zcd_en, zcd_arm, damp} !== want) begin
      failures++;
      $display("FAIL %0t %s: outputs %b, expected %b", $time, name,
               {mn_on, mp_on, start, zcd_en, zcd_arm, damp}, want);
    end
  endtask

  task automatic settle;
    wait (!mn_on && !mp_on && !start && !done);
    #100;
  endtask

  task automatic enter_holdoff;
    fire = 1'b1;
    wait (zcd_arm);
    wait (!zcd_arm);
  endtask

  localparam logic [5:0] IDLE = 6'b000001;
  localparam logic [5:0] ENERGIZE = 6'b101100;
  localparam logic [5:0] DRAIN = 6'b010110;
  localparam logic [5:0] HOLDOFF = 6'b001001;
  localparam logic [5:0] HOLDOFF_RESET = 6'b000001;

  int packets_before;
  int on_times_before;

  initial begin
    #50 rst_n = 1'b1;
    #50;

    // one event, one packet
    packets_before = packets;
    fire = 1'b1;
    #300 fire = 1'b0;
    settle();
    expect_count("one packet per event", packets - packets_before, 1);

    // fire held high across three on-times
    packets_before = packets;
    enter_holdoff();
    on_times_before = holdoff_on_times;
    expect_state("holdoff after a packet with fire high", HOLDOFF);
    repeat (2) begin
      wait (done);
      expect_state("start dropped while done is high in the holdoff", HOLDOFF_RESET);
      wait (!done);
      expect_state("start raised after done falls in the holdoff", HOLDOFF);
    end
    wait (done);
    expect_state("holdoff ended by the third on-time", IDLE);
    wait (mn_on);
    #1;
    expect_count("on-times in a holdoff with fire high", holdoff_on_times - on_times_before, 3);
    expect_count("packet after a holdoff with fire high", packets - packets_before, 2);
    on_times_before = holdoff_on_times;
    wait (!mn_on);
    wait (mn_on);
    #1;
    expect_count("on-times in a second holdoff with fire high", holdoff_on_times - on_times_before, 3);
    #100 fire = 1'b0;
    settle();
    expect_count("packets with fire held high", packets - packets_before, 3);

    // fire falling in each on-time of the holdoff
    for (int on_time = 1; on_time <= 3; on_time++) begin
      packets_before = packets;
      enter_holdoff();
      repeat (on_time - 1) begin
        wait (done);
        wait (!done);
      end
      #(ramp_ns / 2) fire = 1'b0;
      expect_state($sformatf("holdoff ended by fire in on-time %0d", on_time), IDLE);
      settle();
      expect_count($sformatf("packets with fire falling in on-time %0d", on_time),
                   packets - packets_before, 1);
      fire = 1'b1;
      expect_state($sformatf("armed by the fall of fire in on-time %0d", on_time), ENERGIZE);
      #100 fire = 1'b0;
      settle();
      expect_count($sformatf("packets after fire fell in on-time %0d", on_time),
                   packets - packets_before, 2);
    end

    // fire falling while done is high in the holdoff
    packets_before = packets;
    enter_holdoff();
    wait (done);
    #2 fire = 1'b0;
    expect_state("holdoff ended by fire with done high", IDLE);
    settle();
    expect_count("packets with fire falling while done is high", packets - packets_before, 1);

    // count cleared on entry to the next holdoff
    packets_before = packets;
    enter_holdoff();
    wait (done);
    wait (!done);
    #(ramp_ns / 2) fire = 1'b0;
    settle();
    packets_before = packets;
    enter_holdoff();
    on_times_before = holdoff_on_times;
    wait (mn_on);
    #1;
    expect_count("on-times in a holdoff after one cut short", holdoff_on_times - on_times_before, 3);
    #100 fire = 1'b0;
    settle();

    // count cleared by rst_n
    enter_holdoff();
    wait (done);
    wait (!done);
    #(ramp_ns / 2) rst_n = 1'b0;
    expect_state("reset in the holdoff", IDLE);
    fire = 1'b0;
    #100 rst_n = 1'b1;
    settle();
    enter_holdoff();
    on_times_before = holdoff_on_times;
    wait (mn_on);
    #1;
    expect_count("on-times in a holdoff after reset", holdoff_on_times - on_times_before, 3);
    #100 fire = 1'b0;
    settle();

    // fire glitching during a packet
    packets_before = packets;
    fire = 1'b1;
    wait (mn_on);
    #100 fire = 1'b0;
    #5 fire = 1'b1;
    #5 fire = 1'b0;
    #5 fire = 1'b1;
    #5 fire = 1'b0;
    settle();
    expect_count("packets with fire glitching", packets - packets_before, 1);

    // rst_n in energize, then released with fire still high
    packets_before = packets;
    fire = 1'b1;
    wait (mn_on);
    #50 rst_n = 1'b0;
    expect_state("reset in energize", IDLE);
    #200 rst_n = 1'b1;
    #1;
    expect_count("packet after reset released with fire high", packets - packets_before, 2);
    fire = 1'b0;
    settle();

    // rst_n in drain
    fire = 1'b1;
    wait (zcd_arm);
    #20 rst_n = 1'b0;
    expect_state("reset in drain", IDLE);
    fire = 1'b0;
    #200 rst_n = 1'b1;
    settle();

    // en dropped mid-packet
    packets_before = packets;
    fire = 1'b1;
    wait (mn_on);
    #100 en = 1'b0;
    expect_state("energize continues with en low", ENERGIZE);
    fire = 1'b0;
    #100 fire = 1'b1;
    settle();
    #4000;
    expect_count("packets with en dropped", packets - packets_before, 1);
    fire = 1'b0;
    en = 1'b1;
    #100;

    // done and zero in the wrong state
    zero = 1'b1;
    #10 zero = 1'b0;
    expect_state("zero while idle", IDLE);
    done = 1'b1;
    #10 done = 1'b0;
    expect_state("done while idle", IDLE);
    analog_on = 1'b0;
    fire = 1'b1;
    wait (mn_on);
    #100 zero = 1'b1;
    expect_state("zero in energize", ENERGIZE);
    #10 zero = 1'b0;
    done = 1'b1;
    expect_state("done ends energize", DRAIN);
    #10 done = 1'b0;
    #20 done = 1'b1;
    expect_state("done in drain", DRAIN);
    #10 done = 1'b0;
    fire = 1'b0;
    #50 zero = 1'b1;
    expect_state("zero ends drain", IDLE);
    #10 zero = 1'b0;
    analog_on = 1'b1;
    #100;

    // random event timing
    repeat (3000) begin
      ramp_ns  = 200 + $urandom(seed) % 700;
      drain_ns = 20 + $urandom(seed) % 300;
      case ($urandom(seed) % 16)
        0: begin
          en = 1'b0;
          #($urandom(seed) % 1500);
          en = 1'b1;
        end
        1: begin
          rst_n = 1'b0;
          #(1 + $urandom(seed) % 100);
          rst_n = 1'b1;
        end
        2: begin
          done = 1'b1;
          #(1 + $urandom(seed) % 30);
          done = 1'b0;
        end
        3: begin
          zero = 1'b1;
          #(1 + $urandom(seed) % 30);
          zero = zcd_arm;
        end
        default: fire = ~fire;
      endcase
      #(1 + $urandom(seed) % 3000);
    end

    fire = 1'b0;
    #5000;
    if (packets < 500) begin
      failures++;
      $display("FAIL too few packets in the random run: %0d", packets);
    end
    if (model.holdoff_entries < 100) begin
      failures++;
      $display("FAIL too few holdoffs in the random run: %0d", model.holdoff_entries);
    end
    completed = 1'b1;
    $finish;
  end

endmodule
