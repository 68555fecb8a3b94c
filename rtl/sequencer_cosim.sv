`timescale 1ns / 1ps

// ngspice's d_cosim maps ports by position, so the sequencer and the packet counter are
// seen through one input vector and one output vector. The serial port is left out, as its
// register is static while packets run, and en stays an input.
// The instance lists the output nodes from outputs[21] down to outputs[0], so the sixteen
// count nodes (most significant first) come before mn_on.
module sequencer_cosim (
    input  logic [4:0]  inputs,
    output logic [21:0] outputs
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

  packet_counter counter (
      .drain     (outputs[4]),
      .rst_n     (inputs[0]),
      .count     (outputs[21:6]),
      .count_gray()
  );

endmodule
