`timescale 1ns / 1ps

module seq_unknown_tb;

  localparam int HeldSlots = 6;
  localparam int AfterSlots = 200;

  logic clk = 0, rst_n, trig;
  logic [4:0] n_cat, n_ano, trim;
  logic [7:0] t_phase, t_gap, t_dis;
  logic dis_en, cat_first;

  logic [31:0] sel_n, smp_n, smpb_n;
  logic [32:0] sel_p, smp_p;
  logic idac_on, idac_en, out_en, dump_en, n_on, p_on, iso_n_en, iso_p_en, dis, busy;
  logic [4:0] trim_q;

  rq_seq seq (.*);

  always #500 clk = ~clk;

  int unknown = 0, samples = 0;

  task automatic count(input string when);
    logic [176:0] outputs;
    int bits;
    outputs = {sel_n, smp_n, smpb_n, sel_p, smp_p, idac_on, idac_en, trim_q, out_en, dump_en, n_on, p_on,
               iso_n_en, iso_p_en, dis, busy};
    bits = 0;
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) bits++;
    samples++;
    if (bits > 0 && unknown == 0) $display("first unknown at %0d ns (%s): %0d bits", $time, when, bits);
    unknown += bits;
  endtask

  initial begin
    // rst_n asserted before the first rising edge, so no edge can hide an unknown behind the
    // simulator's reading of an unknown condition as false
    #300 rst_n = 0;
    #10 count("reset asserted, inputs unknown");
    for (int slot = 0; slot < HeldSlots; slot++) begin
      if (slot == HeldSlots / 2) begin
        {n_cat, n_ano, trim} = {5'd31, 5'd31, 5'd15};
        {t_phase, t_gap, t_dis} = {8'd3, 8'd2, 8'd2};
        {dis_en, cat_first, trig} = 3'b110;
      end
      @(posedge clk) #250 count("reset held, high half");
      #500 count("reset held, low half");
    end

    // release, then a frame from a trig
    @(posedge clk) #300 rst_n = 1;
    for (int slot = 0; slot < AfterSlots; slot++) begin
      if (slot == 5) trig = 1;
      if (slot == 6) trig = 0;
      @(posedge clk) #250 count("after release, high half");
      #500 count("after release, low half");
    end

    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
