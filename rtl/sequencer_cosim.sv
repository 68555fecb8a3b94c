`timescale 1ns / 1ps

// ngspice's d_cosim maps ports by position, so the sequencer is seen through one
// input vector and one output vector.
module sequencer_cosim (
    input  logic [4:0] inputs,
    output logic [5:0] outputs
);

  sequencer core (
      .fire   (inputs[4]),
      .done   (inputs[3]),
      .zero   (inputs[2]),
      .en     (inputs[1]),
      .rst_n  (inputs[0]),
      .mn_on  (outputs[5]),
      .mp_on  (outputs[4]),
      .start  (outputs[3]),
      .zcd_en (outputs[2]),
      .zcd_arm(outputs[1]),
      .damp   (outputs[0])
  );

endmodule
