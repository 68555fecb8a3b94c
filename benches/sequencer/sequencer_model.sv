`timescale 1ns / 1ps

// Reference model of the packet protocol, written as a plain state machine that reacts
// to every input change.
module sequencer_model (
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

  typedef enum {IDLE, ENERGIZE, DRAIN, HOLDOFF} state_t;

  localparam int HOLDOFF_ON_TIMES = 3;

  state_t state = IDLE;
  bit armed = 1'b1;
  int on_times = 0;
  int holdoff_entries = 0;
  logic [15:0] finished_packets = 16'd0;
  logic done_last = 1'b0;
  logic zero_last = 1'b0;

  always @(fire or done or zero or en or rst_n) begin
    if (!rst_n) begin
      state = IDLE;
      armed = 1'b1;
      on_times = 0;
      finished_packets = 16'd0;
    end else begin
      if (fire === 1'b0) armed = 1'b1;

      case (state)
        ENERGIZE: if (done && !done_last) state = DRAIN;
        DRAIN:
        if (zero && !zero_last) begin
          finished_packets++;
          if (fire) begin
            state = HOLDOFF;
            on_times = 0;
            holdoff_entries++;
          end else state = IDLE;
        end
        HOLDOFF:
        if (fire === 1'b0) state = IDLE;
        else if (done && !done_last) begin
          on_times++;
          if (on_times == HOLDOFF_ON_TIMES) begin
            state = IDLE;
            armed = 1'b1;
          end
        end
        default: ;
      endcase

      if (state == IDLE && armed && fire && en && !done) begin
        state = ENERGIZE;
        armed = 1'b0;
      end
    end
    done_last = done;
    zero_last = zero;
  end

  always_comb begin
    mn_on   = state == ENERGIZE;
    mp_on   = state == DRAIN;
    start   = state == ENERGIZE || (state == HOLDOFF && !done);
    zcd_en  = state == ENERGIZE || state == DRAIN;
    zcd_arm = state == DRAIN;
    damp    = state == IDLE || state == HOLDOFF;
  end

endmodule
