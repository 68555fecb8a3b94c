`timescale 1ns / 1ps

// Every state bit is the exclusive OR of flip-flops that each have exactly one event as
// their clock, so no free-running clock is needed and no event can be lost to a missing
// clock edge. An event toggles at most one flip-flop of each state, so a state changes
// without a glitch.
module sequencer (
    input  logic fire,
    input  logic done,
    input  logic zero,
    input  logic en,
    input  logic rst_n,
    output logic mn_on,
    output logic mp_on,
    output logic start,
    output logic zcd_en,
    output logic zcd_arm,
    output logic damp
);

  localparam logic [1:0] LAST_ON_TIME = 2'd2;

  logic packet_set, energize_end, packet_end;
  logic holdoff_set, holdoff_end_go, holdoff_end_fire, count_end;
  logic busy_end_zero, busy_end_done;
  logic fire_arm_set, fire_arm_clear;
  logic [1:0] on_times;

  // The switch commands must follow done and zero within 2 ns at the slow corner, which
  // leaves room for two gates after an event flip-flop. These nets are kept through
  // synthesis so that start is a single gate after them.
  (* keep *) logic energize, holdoff_entered, holdoff_cleared, holdoff_live;

  logic drain, packet, holdoff, busy, armed, go;

  // states
  // go, done and zero toggle one flip-flop each, in turn, so each of energize, drain and
  // packet (energize or drain) is the exclusive OR of two of them
  assign energize = packet_set ^ energize_end;
  assign drain    = energize_end ^ packet_end;
  assign packet   = packet_set ^ packet_end;

  // holdoff
  // zero enters it, and fire ends it. The on-time count ends it with count_end, which holds
  // until a done in the next packet, so the entry is cleared at the next start while
  // count_end still masks it.
  assign holdoff_cleared = holdoff_end_go ^ holdoff_end_fire;
  assign holdoff_entered = holdoff_set ^ holdoff_cleared;
  assign holdoff         = holdoff_entered & ~count_end;

  // packet start
  // busy is a packet or a holdoff, kept as a parity of its own rather than decoded from the
  // states: zero moves the drain into the holdoff through two flip-flops that switch about
  // 1 ns apart, and a decoded idle would start a packet in that gap.
  assign busy  = packet_set ^ busy_end_zero ^ holdoff_end_fire ^ busy_end_done;
  assign armed = (fire_arm_set ^ fire_arm_clear) | count_end;
  assign go    = rst_n & ~busy & armed & fire & en & ~done;

  // packet start, which takes the arming
  always_ff @(posedge go or negedge rst_n)
    if (!rst_n) begin
      packet_set     <= 1'b0;
      holdoff_end_go <= 1'b0;
      fire_arm_clear <= 1'b0;
    end else begin
      packet_set     <= ~packet_set;
      holdoff_end_go <= holdoff_set ^ holdoff_end_fire;
      fire_arm_clear <= fire_arm_set;
    end

  // end of an on-time
  // A done in the packet clears the on-time count ahead of the next holdoff. It is tested
  // on packet rather than energize, so that the energize net drives only mn_on and start.
  always_ff @(posedge done or negedge rst_n)
    if (!rst_n) begin
      energize_end  <= 1'b0;
      count_end     <= 1'b0;
      busy_end_done <= 1'b0;
      on_times      <= 2'd0;
    end else begin
      energize_end <= packet_set;
      if (packet) begin
        count_end <= 1'b0;
        on_times  <= 2'd0;
      end else if (holdoff) begin
        on_times <= on_times + 2'd1;
        if (on_times == LAST_ON_TIME) begin
          count_end     <= 1'b1;
          busy_end_done <= ~busy_end_done;
        end
      end
    end

  // inductor current at zero
  always_ff @(posedge zero or negedge rst_n)
    if (!rst_n) begin
      packet_end    <= 1'b0;
      holdoff_set   <= 1'b0;
      busy_end_zero <= 1'b0;
    end else begin
      packet_end <= energize_end;
      if (drain) begin
        if (fire) holdoff_set <= ~holdoff_cleared;
        else busy_end_zero <= ~busy_end_zero;
      end
    end

  // fire falling arms the sequencer and ends a holdoff
  always_ff @(negedge fire or negedge rst_n)
    if (!rst_n) begin
      fire_arm_set     <= 1'b1;
      holdoff_end_fire <= 1'b0;
    end else begin
      fire_arm_set <= ~fire_arm_clear;
      if (holdoff) holdoff_end_fire <= ~holdoff_end_fire;
    end

  // START is dropped while DONE is high in the holdoff, which resets the one-shot for its
  // next on-time. DONE rises only once while START stays high.
  assign holdoff_live = ~(count_end | done);

  assign mn_on   = energize;
  assign mp_on   = drain;
  assign start   = energize | (holdoff_entered & holdoff_live);
  assign zcd_en  = packet;
  assign zcd_arm = drain;
  assign damp    = ~packet;

endmodule
