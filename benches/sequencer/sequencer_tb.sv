`timescale 1ns / 1ps

module sequencer_tb;

  logic fire = 1'b0, done = 1'b0, zero = 1'b0, en = 1'b1, rst_n;

  initial rst_n = 1'b0;
  logic mn_on, mp_on, start, zcd_en, zcd_arm, damp;
  logic model_mn_on, model_mp_on, model_start, model_zcd_en, model_zcd_arm, model_damp;

  int failures = 0;
  int packets = 0;
  int holdoffs = 0;
  int seed = 20261221;

  // analog stand-in
  bit analog_on = 1'b1;
  int ramp_ns = 600;
  int drain_ns = 170;

  sequencer dut (.*);

  sequencer_model model (
      .fire(fire), .done(done), .zero(zero), .en(en), .rst_n(rst_n),
      .mn_on(model_mn_on), .mp_on(model_mp_on), .start(model_start),
      .zcd_en(model_zcd_en), .zcd_arm(model_zcd_arm), .damp(model_damp)
  );

  always @(posedge mn_on) packets++;
  always @(posedge start) if (!mn_on) holdoffs++;

  // against the reference model
  task automatic compare(string where);
    if ({mn_on, mp_on, start, zcd_en, zcd_arm, damp} !==
        {model_mn_on, model_mp_on, model_start, model_zcd_en, model_zcd_arm, model_damp}) begin
      failures++;
      $display("FAIL %0t %s: dut %b%b%b%b%b%b model %b%b%b%b%b%b", $time, where,
               mn_on, mp_on, start, zcd_en, zcd_arm, damp, model_mn_on, model_mp_on,
               model_start, model_zcd_en, model_zcd_arm, model_damp);
    end
  endtask

  always @(fire or done or zero or en or rst_n) #0.01 compare("after input");

  // protocol rules that hold whatever the model says
  always @(mn_on or mp_on or damp or done)
    #0.01 begin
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

  // one-shot and detector stand-ins
  always @(posedge start) begin : ramp
    #(ramp_ns);
    if (start && analog_on) done = 1'b1;
  end

  always @(negedge start) #(5 + $urandom(seed) % 20) done = 1'b0;

  always @(posedge zcd_arm) begin : detector
    #(drain_ns);
    if (zcd_arm && analog_on) zero = 1'b1;
  end

  always @(negedge zcd_arm) #(2 + $urandom(seed) % 8) zero = 1'b0;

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
    wait (!mn_on && !mp_on && !start);
    #100;
  endtask

  localparam logic [5:0] IDLE = 6'b000001;
  localparam logic [5:0] ENERGIZE = 6'b101100;
  localparam logic [5:0] DRAIN = 6'b010110;
  localparam logic [5:0] HOLDOFF = 6'b001001;

  int packets_before;

  initial begin
    #50 rst_n = 1'b1;
    #50;

    // one event, one packet
    packets_before = packets;
    fire = 1'b1;
    #300 fire = 1'b0;
    settle();
    expect_count("one packet per event", packets - packets_before, 1);

    // fire held high across the end of a packet
    packets_before = packets;
    fire = 1'b1;
    wait (zcd_arm);
    wait (!zcd_arm);
    expect_state("holdoff after a packet with fire high", HOLDOFF);
    wait (done);
    wait (mn_on);
    #100 fire = 1'b0;
    settle();
    expect_count("packets with fire held high", packets - packets_before, 2);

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
    #2000;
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
          done = start;
        end
        3: begin
          zero = 1'b1;
          #(1 + $urandom(seed) % 30);
          zero = zcd_arm;
        end
        default: fire = ~fire;
      endcase
      #(1 + $urandom(seed) % 1200);
    end

    fire = 1'b0;
    #5000;
    if (packets < 500) begin
      failures++;
      $display("FAIL too few packets in the random run: %0d", packets);
    end
    $display("packets = %0d", packets);
    $display("holdoffs = %0d", holdoffs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
