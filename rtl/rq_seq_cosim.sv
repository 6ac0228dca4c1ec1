`timescale 1ns / 1ps

// One input and one output vector on the SPICE side, in ports of 32 bits or
// less: the Icarus interface of d_cosim mis-orders a wider port or hangs on it.
// Ports follow each other in declaration order, each with its MSB first.
module rq_seq_cosim (
    input  logic [31:0] pins_a,
    input  logic [11:0] pins_b,
    output logic [31:0] lines_a,
    output logic [31:0] lines_b,
    output logic [31:0] lines_c,
    output logic [31:0] lines_d,
    output logic [31:0] lines_e,
    output logic [16:0] lines_f
);

  logic [43:0]  pins;
  logic [176:0] lines;

  assign pins = {pins_a, pins_b};
  assign {lines_a, lines_b, lines_c, lines_d, lines_e, lines_f} = lines;

  rq_seq seq (
      .clk      (pins[43]),
      .rst_n    (pins[42]),
      .trig     (pins[41]),
      .n_cat    (pins[40:36]),
      .n_ano    (pins[35:31]),
      .t_phase  (pins[30:23]),
      .t_gap    (pins[22:15]),
      .t_dis    (pins[14:7]),
      .trim     (pins[6:2]),
      .dis_en   (pins[1]),
      .cat_first(pins[0]),
      .sel_n    (lines[176:145]),
      .smp_n    (lines[144:113]),
      .smpb_n   (lines[112:81]),
      .sel_p    (lines[80:48]),
      .smp_p    (lines[47:15]),
      .idac_on  (lines[14]),
      .idac_en  (lines[13]),
      .trim_q   (lines[12:8]),
      .out_en   (lines[7]),
      .dump_en  (lines[6]),
      .n_on     (lines[5]),
      .p_on     (lines[4]),
      .iso_n_en (lines[3]),
      .iso_p_en (lines[2]),
      .dis      (lines[1]),
      .busy     (lines[0])
  );

endmodule
