`timescale 1ns / 1ps

module harvester_logic (
    input  logic       fire,
    input  logic       done,
    input  logic       zero,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdi,
    input  logic       cs_n,
    output logic       mn_on,
    output logic       mp_on,
    output logic       start,
    output logic       zcd_en,
    output logic       zcd_arm,
    output logic       damp,
    output logic       sdo,
    output logic [3:0] ton_trim,
    output logic [3:0] zcd_trim
);

  logic en;
  logic [15:0] count, count_gray;

  serial_port port (
      .sclk      (sclk),
      .sdi       (sdi),
      .cs_n      (cs_n),
      .rst_n     (rst_n),
      .count_gray(count_gray),
      .sdo       (sdo),
      .ton_trim  (ton_trim),
      .zcd_trim  (zcd_trim),
      .en        (en)
  );

  sequencer core (
      .fire   (fire),
      .done   (done),
      .zero   (zero),
      .en     (en),
      .rst_n  (rst_n),
      .mn_on  (mn_on),
      .mp_on  (mp_on),
      .start  (start),
      .zcd_en (zcd_en),
      .zcd_arm(zcd_arm),
      .damp   (damp)
  );

  // mp_on is the drain state
  packet_counter counter (
      .drain     (mp_on),
      .rst_n     (rst_n),
      .count     (count),
      .count_gray(count_gray)
  );

endmodule
