`timescale 1ns / 1ps

// one input and one output vector for d_cosim; the first bridge node is the MSB
module rq_seq_cosim (
    input  logic [43:0]  pins,
    output logic [176:0] lines
);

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
