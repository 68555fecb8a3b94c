`timescale 1ns / 1ps

module sequencer_tb;

  logic fire = 1'b0, done = 1'b0, zero = 1'b0, rst_n;
  logic sclk = 1'b0, sdi = 1'b0, cs_n = 1'b1;

  initial rst_n = 1'b0;
  logic mn_on_pin, mp_on_pin, start_pin, zcd_en_pin, zcd_arm_pin, damp_pin;
  logic mn_on, mp_on, start, zcd_en, zcd_arm, damp, sdo;
  logic [3:0] ton_trim, zcd_trim;
  logic model_mn_on, model_mp_on, model_start, model_zcd_en, model_zcd_arm, model_damp;
  logic [3:0] model_ton_trim, model_zcd_trim;
  logic model_en;

  int failures = 0;
  int unknown_outputs = 0;
  int packets = 0;
  int holdoff_on_times = 0;
  int output_events = 0;
  int checks = 0;
  bit completed = 1'b0;
  int seed = 20261221;
  int analog_seed = 7321;

  // watchdog limits
  // Both are counts, so a hung or oscillating mutant ends the run with its counts printed.
  localparam realtime SIMULATED_LIMIT = 100ms;
  localparam int OUTPUT_EVENT_LIMIT = 4_000_000;

  // event timing
  // The bench drives its inputs halfway between 50 ns grid points, the analog stand-ins
  // answer on grid points, and outputs are checked 20 ns after the last input edge. A
  // netlist whose outputs follow their inputs within 15 ns therefore sees the same events
  // as the RTL.
  // After waiting for an output, the bench goes to the next slot before it times anything.
  localparam realtime SLOT = 50ns;
  localparam realtime SETTLE = 20ns;
  localparam realtime HALF_PERIOD = 50ns;
  localparam realtime FILTER = 1ns;

  // register map
  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] PACKETS = 7'h01;
  localparam logic [6:0] PACKETS_CLEAR = 7'h02;
  localparam logic [15:0] CONTROL_RESET = 16'h0086;
  localparam logic [15:0] EN = 16'h0100;

  // analog stand-in
  bit analog_on = 1'b1;
  int ramp_ns = 600;
  int drain_ns = 150;
  int reset_timer_ns = 10;

  harvester_logic dut (
      .fire    (fire),
      .done    (done),
      .zero    (zero),
      .rst_n   (rst_n),
      .sclk    (sclk),
      .sdi     (sdi),
      .cs_n    (cs_n),
      .mn_on   (mn_on_pin),
      .mp_on   (mp_on_pin),
      .start   (start_pin),
      .zcd_en  (zcd_en_pin),
      .zcd_arm (zcd_arm_pin),
      .damp    (damp_pin),
      .sdo     (sdo),
      .ton_trim(ton_trim),
      .zcd_trim(zcd_trim)
  );

  // switch commands as the analog blocks see them
  // A netlist with zero-delay cell models pulses start for no time when rst_n clears the
  // two flip-flops of a state one after the other, so pulses shorter than FILTER are dropped.
  assign #(FILTER) mn_on = mn_on_pin;
  assign #(FILTER) mp_on = mp_on_pin;
  assign #(FILTER) start = start_pin;
  assign #(FILTER) zcd_en = zcd_en_pin;
  assign #(FILTER) zcd_arm = zcd_arm_pin;
  assign #(FILTER) damp = damp_pin;

  // glitches on the commands
  // The analog blocks could answer a pulse that the filter above hides, so two edges of a
  // command less than FILTER apart, with RST_N high throughout, count as a failure.
  int glitches = 0;
  realtime last_edge[6];
  realtime last_reset = 0;

  always @(rst_n) last_reset = $realtime;

  task automatic edge_seen(int index, string name);
    realtime now = $realtime;
    if (rst_n === 1'b1 && last_edge[index] > last_reset && now - last_edge[index] < FILTER) begin
      glitches++;
      failures++;
      if (glitches <= 10)
        $display("FAIL %0t: %s pulsed for %0.3f ns", $time, name, (now - last_edge[index]) / 1ns);
    end
    last_edge[index] = now;
  endtask

  always @(mn_on_pin) edge_seen(0, "mn_on");
  always @(mp_on_pin) edge_seen(1, "mp_on");
  always @(start_pin) edge_seen(2, "start");
  always @(zcd_en_pin) edge_seen(3, "zcd_en");
  always @(zcd_arm_pin) edge_seen(4, "zcd_arm");
  always @(damp_pin) edge_seen(5, "damp");

  // gate-level hook: compile with -DGATE_LEVEL and run with +sdf=FILE
`ifdef GATE_LEVEL
  string sdf_file;
  initial if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
`endif

  sequencer_model model (
      .fire(fire), .done(done), .zero(zero), .en(model_en), .rst_n(rst_n),
      .mn_on(model_mn_on), .mp_on(model_mp_on), .start(model_start),
      .zcd_en(model_zcd_en), .zcd_arm(model_zcd_arm), .damp(model_damp)
  );

  serial_port_model port_model (
      .sclk(sclk), .sdi(sdi), .cs_n(cs_n), .rst_n(rst_n), .sdo(sdo),
      .packets(model.finished_packets),
      .ton_trim(model_ton_trim), .zcd_trim(model_zcd_trim), .en(model_en)
  );

  always @(posedge mn_on) packets++;
  always @(posedge start) #(SETTLE) if (!mn_on) holdoff_on_times++;

  function automatic realtime next_point(realtime offset);
    return SLOT * ($floor(($realtime - offset) / SLOT) + 1.0) + offset;
  endfunction

  task automatic bench_slot;
    #(next_point(SLOT / 2) - $realtime);
  endtask

  task automatic analog_slot;
    #(next_point(0) - $realtime);
  endtask

  // against the reference model
  task automatic compare(string where);
    checks++;
    if ({mn_on, mp_on, start, zcd_en, zcd_arm, damp, ton_trim, zcd_trim} !==
        {model_mn_on, model_mp_on, model_start, model_zcd_en, model_zcd_arm, model_damp,
         model_ton_trim, model_zcd_trim}) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %0t %s: dut %b%b%b%b%b%b %h %h model %b%b%b%b%b%b %h %h", $time, where,
                 mn_on, mp_on, start, zcd_en, zcd_arm, damp, ton_trim, zcd_trim,
                 model_mn_on, model_mp_on, model_start, model_zcd_en, model_zcd_arm, model_damp,
                 model_ton_trim, model_zcd_trim);
    end

    // protocol rules that hold whatever the model says
    // Icarus gives $isunknown of a concatenation as 1 whatever its bits, so the reduction is used
    if (rst_n === 1'b1 &&
        (^{mn_on, mp_on, start, zcd_en, zcd_arm, damp, sdo, ton_trim, zcd_trim}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output at %0t: %b %b %h %h", $time,
                 {mn_on, mp_on, start, zcd_en, zcd_arm, damp}, sdo, ton_trim, zcd_trim);
    end
    if (mn_on && mp_on) begin
      failures++;
      $display("FAIL %0t: both switches on", $time);
    end
    if (damp && (mn_on || mp_on)) begin
      failures++;
      $display("FAIL %0t: damping switch closed with a power switch", $time);
    end
  endtask

  // settled checks
  // Each input edge schedules a check; only the one after the last edge runs.
  int input_edges = 0;
  int settled_edge = 0;

  always @(fire or done or zero or rst_n or sclk or sdi or cs_n) begin
    input_edges++;
    settled_edge <= #(SETTLE) input_edges;
  end

  always @(settled_edge) if (settled_edge == input_edges) compare("after input");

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
  // As in the circuit, DONE rises a ramp time after START rises, or as soon as START falls
  // if that comes first, then falls a reset time later. Both edges wait for a grid point.
  always @(posedge start) begin : ramp
    #(ramp_ns);
    analog_slot();
    if (analog_on) done = 1'b1;
  end

  always @(negedge start) begin
    disable ramp;
    analog_slot();
    if (analog_on) done = 1'b1;
    #(reset_timer_ns + $urandom(analog_seed) % 15);
    analog_slot();
    done = 1'b0;
  end

  // detector stand-in
  always @(posedge zcd_arm) begin : detector
    #(drain_ns);
    analog_slot();
    if (zcd_arm && analog_on) zero = 1'b1;
  end

  always @(negedge zcd_arm) begin
    #(2 + $urandom(analog_seed) % 8);
    analog_slot();
    zero = 1'b0;
  end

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
    if (checks < 10000) begin
      failures++;
      $display("FAIL too few settled checks: %0d", checks);
    end
    failures += port_model.errors;
    $display("packets = %0d", packets);
    $display("holdoffs = %0d", model.holdoff_entries);
    $display("holdoff_on_times = %0d", holdoff_on_times);
    $display("frames = %0d", port_model.frames);
    $display("aborted_frames = %0d", port_model.aborted_frames);
    $display("count_reads = %0d", port_model.count_reads);
    $display("glitches = %0d", glitches);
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
    #(SETTLE);
    if ({mn_on, mp_on, start, zcd_en, zcd_arm, damp} !== want) begin
      failures++;
      $display("FAIL %0t %s: outputs %b, expected %b", $time, name,
               {mn_on, mp_on, start, zcd_en, zcd_arm, damp}, want);
    end
  endtask

  // mp as its driver sees it, opened by ZERO whatever the sequencer says
  task automatic expect_mp_open(string name);
    #(SETTLE);
    if (mp_on && !zero) begin
      failures++;
      $display("FAIL %0t %s: mp conducts", $time, name);
    end
    if (mn_on) begin
      failures++;
      $display("FAIL %0t %s: mn conducts", $time, name);
    end
  endtask

  task automatic expect_trims(string name, logic [3:0] ton, logic [3:0] zcd);
    if (ton_trim !== ton || zcd_trim !== zcd) begin
      failures++;
      $display("FAIL %0t %s: trims %h %h, expected %h %h", $time, name, ton_trim, zcd_trim,
               ton, zcd);
    end
  endtask

  // host side of the port
  // Bits go out from the top of the word, and sdo is read on every rising edge, so after a
  // whole frame the low 16 bits of the reply are the data. cs_n stays low at the end, so a
  // case can act before the frame is closed.
  task automatic spi_shift(int bits, logic [39:0] word, output logic [39:0] reply);
    bench_slot();
    reply = 40'd0;
    cs_n = 1'b0;
    sdi = word[39];
    for (int bit_index = 1; bit_index <= bits; bit_index++) begin
      #(HALF_PERIOD) sclk = 1'b1;
      reply = {reply[38:0], sdo};
      #(HALF_PERIOD) sclk = 1'b0;
      sdi = bit_index < 40 ? word[39-bit_index] : 1'b0;
    end
  endtask

  task automatic spi_close;
    #(HALF_PERIOD) cs_n = 1'b1;
    sdi = 1'b0;
    #(HALF_PERIOD);
  endtask

  task automatic spi_frame(int bits, logic [39:0] word, output logic [39:0] reply);
    spi_shift(bits, word, reply);
    spi_close();
  endtask

  function automatic logic [39:0] frame_word(bit write, logic [6:0] address, logic [15:0] data);
    return {write, address, data, 16'd0};
  endfunction

  task automatic spi_write(logic [6:0] address, logic [15:0] data);
    logic [39:0] reply;
    spi_frame(24, frame_word(1'b1, address, data), reply);
  endtask

  task automatic spi_read(logic [6:0] address, output logic [15:0] data);
    logic [39:0] reply;
    spi_frame(24, frame_word(1'b0, address, 16'd0), reply);
    data = reply[15:0];
  endtask

  task automatic expect_read(string name, logic [6:0] address, logic [15:0] want);
    logic [15:0] data;
    spi_read(address, data);
    if (data !== want) begin
      failures++;
      $display("FAIL %0t %s: read %h, expected %h", $time, name, data, want);
    end
  endtask

  task automatic settle;
    wait (!mn_on && !mp_on && !start && !done);
    #100;
    bench_slot();
  endtask

  task automatic enter_holdoff;
    bench_slot();
    fire = 1'b1;
    wait (zcd_arm);
    wait (!zcd_arm);
  endtask

  task automatic set_fire(logic value);
    bench_slot();
    fire = value;
  endtask

  task automatic set_done(logic value);
    bench_slot();
    done = value;
  endtask

  task automatic set_zero(logic value);
    bench_slot();
    zero = value;
  endtask

  // one short packet, with fire falling in the drain
  task automatic quick_packet;
    set_fire(1'b1);
    wait (zcd_arm);
    set_fire(1'b0);
    wait (!zcd_arm);
    wait (!done);
  endtask

  localparam logic [5:0] IDLE = 6'b000001;
  localparam logic [5:0] ENERGIZE = 6'b101100;
  localparam logic [5:0] DRAIN = 6'b010110;
  localparam logic [5:0] HOLDOFF = 6'b001001;
  localparam logic [5:0] HOLDOFF_RESET = 6'b000001;

  int packets_before;
  int on_times_before;
  int holdoffs_before;
  int cleared_total;
  int finished_before;
  int finished_in_reads;
  logic [15:0] word_read;
  logic [15:0] control_word;
  logic [39:0] reply;
  logic [15:0] frame_start_count;
  int bad_lengths[10] = '{0, 1, 7, 8, 9, 16, 23, 25, 31, 39};

  initial begin
    #50 rst_n = 1'b1;
    #50;

    // port after reset
    expect_read("control after reset", CONTROL, CONTROL_RESET);
    expect_read("count after reset", PACKETS, 16'd0);
    expect_trims("trims after reset", 4'd6, 4'd8);

    // en low after reset, so fire starts nothing
    packets_before = packets;
    set_fire(1'b1);
    #2000;
    expect_count("packets with en low after reset", packets - packets_before, 0);
    set_fire(1'b0);

    // a write takes effect when cs_n rises
    spi_shift(24, frame_word(1'b1, CONTROL, EN | 16'h00a5), reply);
    #(HALF_PERIOD);
    expect_trims("trims before cs_n rises", 4'd6, 4'd8);
    spi_close();
    expect_trims("trims after a write", 4'd5, 4'd10);
    expect_read("control after a write", CONTROL, EN | 16'h00a5);
    spi_write(CONTROL, EN | 16'h0086);
    expect_trims("trims written back", 4'd6, 4'd8);

    // framing errors and writes that must change nothing
    control_word = EN | 16'h0086;
    foreach (bad_lengths[i]) begin
      spi_frame(bad_lengths[i], frame_word(1'b1, CONTROL, 16'h01f3) | 40'h00_0000_a5a5, reply);
      expect_trims($sformatf("trims after a %0d-bit frame", bad_lengths[i]), 4'd6, 4'd8);
      expect_read($sformatf("control after a %0d-bit frame", bad_lengths[i]), CONTROL,
                  control_word);
    end
    spi_write(PACKETS, 16'h1234);
    spi_write(PACKETS_CLEAR, 16'h1234);
    spi_write(7'h55, 16'h01ff);
    expect_read("control after writes elsewhere", CONTROL, control_word);
    expect_read("unused address", 7'h55, 16'd0);
    expect_read("count after writes to it", PACKETS, 16'd0);
    expect_trims("trims after writes elsewhere", 4'd6, 4'd8);

    // one event, one packet
    packets_before = packets;
    set_fire(1'b1);
    #300 set_fire(1'b0);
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
    bench_slot();
    expect_count("on-times in a holdoff with fire high", holdoff_on_times - on_times_before, 3);
    expect_count("packet after a holdoff with fire high", packets - packets_before, 2);
    on_times_before = holdoff_on_times;
    wait (!mn_on);
    wait (mn_on);
    bench_slot();
    expect_count("on-times in a second holdoff with fire high", holdoff_on_times - on_times_before, 3);
    #100 set_fire(1'b0);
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
      #(ramp_ns / 2) set_fire(1'b0);
      expect_state($sformatf("holdoff ended by fire in on-time %0d", on_time), IDLE);
      settle();
      expect_count($sformatf("packets with fire falling in on-time %0d", on_time),
                   packets - packets_before, 1);
      set_fire(1'b1);
      expect_state($sformatf("armed by the fall of fire in on-time %0d", on_time), ENERGIZE);
      #100 set_fire(1'b0);
      settle();
      expect_count($sformatf("packets after fire fell in on-time %0d", on_time),
                   packets - packets_before, 2);
    end

    // fire falling while done is high in the holdoff
    packets_before = packets;
    enter_holdoff();
    wait (done);
    set_fire(1'b0);
    expect_state("holdoff ended by fire with done high", IDLE);
    settle();
    expect_count("packets with fire falling while done is high", packets - packets_before, 1);

    // count cleared on entry to the next holdoff
    enter_holdoff();
    wait (done);
    wait (!done);
    #(ramp_ns / 2) set_fire(1'b0);
    settle();
    enter_holdoff();
    on_times_before = holdoff_on_times;
    wait (mn_on);
    bench_slot();
    expect_count("on-times in a holdoff after one cut short", holdoff_on_times - on_times_before, 3);
    #100 set_fire(1'b0);
    settle();

    // count cleared by rst_n, which also clears the register
    enter_holdoff();
    wait (done);
    wait (!done);
    #(ramp_ns / 2) bench_slot();
    rst_n = 1'b0;
    expect_state("reset in the holdoff", IDLE);
    expect_trims("trims in reset", 4'd6, 4'd8);
    bench_slot();
    fire = 1'b0;
    #100 bench_slot();
    rst_n = 1'b1;
    expect_read("control after a reset", CONTROL, CONTROL_RESET);
    spi_write(CONTROL, EN | 16'h0086);
    settle();
    enter_holdoff();
    on_times_before = holdoff_on_times;
    wait (mn_on);
    bench_slot();
    expect_count("on-times in a holdoff after reset", holdoff_on_times - on_times_before, 3);
    #100 set_fire(1'b0);
    settle();

    // fire glitching during a packet
    packets_before = packets;
    set_fire(1'b1);
    wait (mn_on);
    #100 set_fire(1'b0);
    set_fire(1'b1);
    set_fire(1'b0);
    set_fire(1'b1);
    set_fire(1'b0);
    settle();
    expect_count("packets with fire glitching", packets - packets_before, 1);

    // fire falling and rising again in the drain, so zero enters the holdoff armed
    packets_before = packets;
    set_fire(1'b1);
    wait (zcd_arm);
    set_fire(1'b0);
    set_fire(1'b1);
    wait (!zcd_arm);
    expect_state("holdoff entered armed", HOLDOFF);
    expect_count("packets into a holdoff entered armed", packets - packets_before, 1);
    wait (done);
    wait (!done);
    set_fire(1'b0);
    expect_state("holdoff entered armed, ended by fire", IDLE);
    settle();
    expect_count("packets after a holdoff entered armed", packets - packets_before, 1);

    // rst_n in energize, then released with fire still high
    packets_before = packets;
    set_fire(1'b1);
    wait (mn_on);
    #50 bench_slot();
    rst_n = 1'b0;
    expect_state("reset in energize", IDLE);
    #200 bench_slot();
    rst_n = 1'b1;
    #(SETTLE);
    expect_count("no packet after reset released with en low", packets - packets_before, 1);
    spi_write(CONTROL, EN | 16'h0086);
    #(SETTLE);
    expect_count("packet once en is written with fire high", packets - packets_before, 2);
    set_fire(1'b0);
    settle();

    // rst_n in drain
    set_fire(1'b1);
    wait (zcd_arm);
    bench_slot();
    rst_n = 1'b0;
    expect_state("reset in drain", IDLE);
    set_fire(1'b0);
    #200 bench_slot();
    rst_n = 1'b1;
    spi_write(CONTROL, EN | 16'h0086);
    settle();

    // en dropped mid-packet, with cs_n rising in energize
    packets_before = packets;
    spi_shift(24, frame_word(1'b1, CONTROL, 16'h0086), reply);
    set_fire(1'b1);
    wait (mn_on);
    #100 bench_slot();
    cs_n = 1'b1;
    expect_state("energize continues with en low", ENERGIZE);
    set_fire(1'b0);
    #100 set_fire(1'b1);
    settle();
    #4000;
    expect_count("packets with en dropped", packets - packets_before, 1);
    set_fire(1'b0);
    spi_write(CONTROL, EN | 16'h0086);
    #100;

    // done and zero in the wrong state
    set_zero(1'b1);
    set_zero(1'b0);
    expect_state("zero while idle", IDLE);
    set_done(1'b1);
    set_done(1'b0);
    expect_state("done while idle", IDLE);
    analog_on = 1'b0;
    set_fire(1'b1);
    wait (mn_on);
    #100 set_zero(1'b1);
    expect_state("zero in energize", ENERGIZE);
    set_zero(1'b0);
    set_done(1'b1);
    expect_state("done ends energize", DRAIN);
    set_done(1'b0);
    bench_slot();
    set_done(1'b1);
    expect_state("done in drain", DRAIN);
    set_done(1'b0);
    set_fire(1'b0);
    bench_slot();
    set_zero(1'b1);
    expect_state("zero ends drain", IDLE);
    set_zero(1'b0);

    // ZERO and the sequencer's state in disagreement
    // ZERO opens mp in its driver before the sequencer answers, so these cases check that the
    // sequencer then leaves both switches open and starts nothing of its own.
    packets_before = packets;
    set_fire(1'b1);
    wait (mn_on);
    set_fire(1'b0);
    set_done(1'b1);
    wait (zcd_arm);
    set_zero(1'b1);
    expect_mp_open("ZERO at the start of the drain");
    expect_state("ZERO at the start of the drain", IDLE);
    set_done(1'b0);
    set_zero(1'b0);
    #500;
    expect_count("packets after ZERO at the start of the drain", packets - packets_before, 1);

    packets_before = packets;
    set_fire(1'b1);
    wait (mn_on);
    set_done(1'b1);
    wait (zcd_arm);
    set_done(1'b0);
    set_zero(1'b1);
    expect_mp_open("ZERO at the start of the drain with fire high");
    expect_state("ZERO at the start of the drain with fire high", HOLDOFF);
    set_zero(1'b0);
    set_fire(1'b0);
    expect_state("holdoff after an early ZERO ended by fire", IDLE);
    #500;
    expect_count("packets after an early ZERO with fire high", packets - packets_before, 1);

    packets_before = packets;
    set_fire(1'b1);
    wait (mn_on);
    set_fire(1'b0);
    set_zero(1'b1);
    expect_state("ZERO rising in energize", ENERGIZE);
    set_done(1'b1);
    expect_state("drain entered with ZERO high", DRAIN);
    expect_mp_open("drain entered with ZERO high");
    set_done(1'b0);
    #500;
    expect_state("drain held while ZERO stays high", DRAIN);
    expect_mp_open("drain held while ZERO stays high");
    set_zero(1'b0);
    set_zero(1'b1);
    expect_state("drain ended by a second rise of ZERO", IDLE);
    set_zero(1'b0);
    #500;
    expect_count("packets with ZERO high through energize", packets - packets_before, 1);

    packets_before = packets;
    set_fire(1'b1);
    wait (mn_on);
    set_done(1'b1);
    wait (zcd_arm);
    set_done(1'b0);
    set_fire(1'b0);
    bench_slot();
    rst_n = 1'b0;
    set_zero(1'b1);
    expect_state("ZERO after a reset in the drain", IDLE);
    bench_slot();
    rst_n = 1'b1;
    expect_state("ZERO high at the release of a reset", IDLE);
    set_zero(1'b0);
    set_zero(1'b1);
    expect_state("ZERO after the release of a reset", IDLE);
    set_zero(1'b0);
    spi_write(CONTROL, EN | 16'h0086);
    #500;
    expect_count("packets after a late ZERO", packets - packets_before, 1);

    packets_before = packets;
    set_fire(1'b1);
    wait (mn_on);
    set_done(1'b1);
    wait (zcd_arm);
    set_done(1'b0);
    set_zero(1'b1);
    set_zero(1'b0);
    expect_state("holdoff before ZERO with ARM low", HOLDOFF);
    repeat (3) begin
      set_zero(1'b1);
      expect_state("ZERO with ARM low in the holdoff", HOLDOFF);
      set_zero(1'b0);
    end
    set_fire(1'b0);
    expect_state("holdoff ended after ZERO with ARM low", IDLE);
    repeat (3) begin
      set_zero(1'b1);
      expect_state("ZERO with ARM low while idle", IDLE);
      set_zero(1'b0);
    end
    #500;
    expect_count("packets with ZERO while ARM is low", packets - packets_before, 1);
    analog_on = 1'b1;
    #100;

    // packet count, read without and with clearing
    spi_read(PACKETS_CLEAR, word_read);
    repeat (5) quick_packet();
    settle();
    expect_read("count after five packets", PACKETS, 16'd5);
    expect_read("count read twice", PACKETS, 16'd5);
    spi_frame(17, frame_word(1'b0, PACKETS_CLEAR, 16'd0), reply);
    expect_read("count after a clear cut short", PACKETS, 16'd5);
    spi_frame(25, frame_word(1'b0, PACKETS_CLEAR, 16'd0), reply);
    expect_read("count after a clear run long", PACKETS, 16'd5);
    expect_read("count read and cleared", PACKETS_CLEAR, 16'd5);
    expect_read("count after the clear", PACKETS, 16'd0);

    // clearing while packets run
    // fire stays high, so a packet starts every four on-times and many end during reads
    ramp_ns = 300;
    drain_ns = 100;
    cleared_total = 0;
    finished_in_reads = 0;
    finished_before = model.finished_packets;
    set_fire(1'b1);
    repeat (60) begin
      frame_start_count = model.finished_packets;
      spi_read(PACKETS_CLEAR, word_read);
      cleared_total += word_read;
      finished_in_reads += 16'(model.finished_packets - frame_start_count);
      #($urandom(seed) % 8 * SLOT);
    end
    set_fire(1'b0);
    settle();
    spi_read(PACKETS_CLEAR, word_read);
    cleared_total += word_read;
    expect_count("packets read while clearing", cleared_total,
                 16'(model.finished_packets - finished_before));
    if (finished_in_reads < 10) begin
      failures++;
      $display("FAIL too few packets ended during a read: %0d", finished_in_reads);
    end

    // random event timing, with traffic on the port
    ramp_ns = 600;
    drain_ns = 150;
    packets_before = packets;
    holdoffs_before = model.holdoff_entries;
    repeat (3000) begin
      bench_slot();
      ramp_ns  = 50 * (4 + $urandom(seed) % 14);
      drain_ns = 50 * (1 + $urandom(seed) % 6);
      case ($urandom(seed) % 16)
        0: begin
          spi_write(CONTROL, $urandom(seed) & 16'h00ff);
          #($urandom(seed) % 1500);
          spi_write(CONTROL, EN | $urandom(seed) & 16'h00ff);
        end
        1: begin
          rst_n = 1'b0;
          #(SLOT + $urandom(seed) % 100);
          bench_slot();
          rst_n = 1'b1;
          spi_write(CONTROL, EN | $urandom(seed) & 16'h00ff);
        end
        2: begin
          done = 1'b1;
          #(SLOT * (1 + $urandom(seed) % 2));
          done = 1'b0;
        end
        3: begin
          zero = 1'b1;
          #(SLOT * (1 + $urandom(seed) % 2));
          zero = zcd_arm;
        end
        4: spi_frame(24, frame_word(1'b0, PACKETS_CLEAR, 16'd0), reply);
        5: spi_frame(24, frame_word(1'b0, 7'($urandom(seed) % 4), 16'd0), reply);
        6: spi_frame($urandom(seed) % 32, {$urandom(seed), 8'd0}, reply);
        7: spi_frame(24, frame_word($urandom(seed) % 2, 7'($urandom(seed) % 4),
                                    EN | $urandom(seed)), reply);
        default: fire = ~fire;
      endcase
      #(1 + $urandom(seed) % 3000);
    end

    bench_slot();
    fire = 1'b0;
    #5000;
    if (packets - packets_before < 500) begin
      failures++;
      $display("FAIL too few packets in the random run: %0d", packets - packets_before);
    end
    if (model.holdoff_entries - holdoffs_before < 100) begin
      failures++;
      $display("FAIL too few holdoffs in the random run: %0d",
               model.holdoff_entries - holdoffs_before);
    end

    // 16-bit wrap of the count
    spi_write(CONTROL, EN | 16'h0086);
    spi_read(PACKETS_CLEAR, word_read);
    ramp_ns = 50;
    drain_ns = 50;
    repeat (65535) quick_packet();
    settle();
    expect_read("count just below the wrap", PACKETS, 16'hffff);
    repeat (3) quick_packet();
    settle();
    expect_read("count after the wrap", PACKETS_CLEAR, 16'd2);
    expect_read("count cleared after the wrap", PACKETS, 16'd0);

    completed = 1'b1;
    $finish;
  end

endmodule
