`timescale 1ns / 1ps

// ngspice's d_cosim maps ports by position, so the logic top is seen through one input vector
// and one output vector. The instance lists each vector's nodes from the top bit down.
module harvester_logic_cosim (
    input  logic [6:0]  inputs,
    output logic [14:0] outputs
);

  harvester_logic logic_top (
      .fire    (inputs[6]),
      .done    (inputs[5]),
      .zero    (inputs[4]),
      .rst_n   (inputs[3]),
      .sclk    (inputs[2]),
      .sdi     (inputs[1]),
      .cs_n    (inputs[0]),
      .mn_on   (outputs[14]),
      .mp_on   (outputs[13]),
      .start   (outputs[12]),
      .zcd_en  (outputs[11]),
      .zcd_arm (outputs[10]),
      .damp    (outputs[9]),
      .sdo     (outputs[8]),
      .ton_trim(outputs[7:4]),
      .zcd_trim(outputs[3:0])
  );

endmodule
