`timescale 1ns / 1ps

// Two frames from the same trig, the second with every pin changed and trig
// pulsed again part-way through. The sequencer must capture its settings when
// it takes trig, so both frames must drive the same lines slot by slot.
module seq_capture_tb;

  localparam int Slots = 170;

  logic clk = 0, rst_n = 0, trig = 0;
  logic [4:0] n_cat = 5'd31, n_ano = 5'd31, trim = 5'd15;
  logic [7:0] t_phase = 8'd20, t_gap = 8'd4, t_dis = 8'd6;
  logic dis_en = 1, cat_first = 1;

  logic [31:0] sel_n, smp_n, smpb_n;
  logic [32:0] sel_p, smp_p;
  logic idac_on, idac_en, out_en, dump_en, n_on, p_on, iso_n_en, iso_p_en, dis, busy;
  logic [4:0] trim_q;

  rq_seq dut (.*);

  logic [255:0] first [Slots];
  int misses = 0, frames = 0;

  always #500 clk = ~clk;

  function automatic logic [255:0] snapshot();
    return {sel_n, smp_n, smpb_n, sel_p, smp_p, idac_on, idac_en, trim_q, out_en, dump_en, n_on, p_on,
            iso_n_en, iso_p_en, dis, busy};
  endfunction

  task automatic frame(input bit disturb);
    @(negedge clk) trig = 1;
    @(negedge clk) trig = 0;
    for (int slot = 0; slot < Slots; slot++) begin
      @(posedge clk) #250;
      if (!disturb) first[slot] = snapshot();
      else if (snapshot() !== first[slot]) begin
        misses++;
        $display("slot %0d differs", slot);
      end
      if (disturb && slot == 40) begin
        {n_cat, n_ano, trim} = {5'd3, 5'd7, 5'd0};
        {t_phase, t_gap, t_dis} = {8'd5, 8'd2, 8'd1};
        {dis_en, cat_first} = 2'b01;
      end
      if (disturb && (slot == 20 || slot == 110))
        fork
          begin
            #100 trig = 1;
            #1000 trig = 0;
          end
        join_none
    end
    frames++;
  endtask

  initial begin
    #1700 rst_n = 1;
    frame(0);
    {n_cat, n_ano, trim, t_phase, t_gap, t_dis, dis_en, cat_first} = {5'd31, 5'd31, 5'd15, 8'd20, 8'd4, 8'd6, 1'b1, 1'b1};
    repeat (3) @(posedge clk);
    frame(1);
    if (busy) begin
      misses++;
      $display("still busy after the frame");
    end
    $display("capture frames=%0d misses=%0d", frames, misses);
    $finish;
  end

endmodule
