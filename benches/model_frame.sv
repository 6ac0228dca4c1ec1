`timescale 1ns / 1ps

module model_frame;

  // pins, from plusargs
  int n_cat = 31, n_ano = 31, t_phase = 100, t_gap = 10, t_dis = 3;
  int dis_en = 1, cat_first = 1, trim = 15, frames = 1;

  logic clk = 1'b0, rst_n = 1'b0, trig = 1'b0;

  logic [31:0] sel_n, smp_n, smpb_n;
  logic [32:0] sel_p, smp_p;
  logic idac_on, idac_en, out_en, dump_en, n_on, p_on, iso_n_en, iso_p_en, dis, busy;
  logic [4:0] trim_q;

  rq_seq seq (
      .clk, .rst_n, .trig,
      .n_cat(5'(n_cat)), .n_ano(5'(n_ano)), .t_phase(8'(t_phase)), .t_gap(8'(t_gap)), .t_dis(8'(t_dis)),
      .trim(5'(trim)), .dis_en(dis_en != 0), .cat_first(cat_first != 0),
      .sel_n, .smp_n, .smpb_n, .sel_p, .smp_p, .idac_on, .idac_en, .trim_q,
      .out_en, .dump_en, .n_on, .p_on, .iso_n_en, .iso_p_en, .dis, .busy
  );

  rq_channel_rnm dut (
      .sel_n, .smp_n, .smpb_n, .sel_p, .smp_p, .idac_on, .idac_en, .out_en, .dump_en,
      .n_on, .p_on, .iso_n_en, .iso_p_en, .dis, .trim_q
  );

  // 1 MHz clock
  always #500 clk = ~clk;

  // a frame is at most 96 + 1 + 255 + 255 + 255 + 1 + 255 slots
  localparam int FrameLimit = 1200;

  initial begin
    void'($value$plusargs("n_cat=%d", n_cat));
    void'($value$plusargs("n_ano=%d", n_ano));
    void'($value$plusargs("t_phase=%d", t_phase));
    void'($value$plusargs("t_gap=%d", t_gap));
    void'($value$plusargs("t_dis=%d", t_dis));
    void'($value$plusargs("dis_en=%d", dis_en));
    void'($value$plusargs("cat_first=%d", cat_first));
    void'($value$plusargs("trim=%d", trim));
    void'($value$plusargs("frames=%d", frames));

    // reset, then one trig a frame; pins change only on the falling edge
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);

    for (int frame = 1; frame <= frames; frame++) begin
      trig = 1'b1;
      @(negedge clk);
      trig = 1'b0;
      if (!busy) begin
        $display("error: frame %0d did not start", frame);
        $finish;
      end
      fork
        wait (!busy);
        #(FrameLimit * 1000.0);
      join_any
      disable fork;
      @(negedge clk);
      if (busy) begin
        $display("error: frame %0d did not end within %0d slots", frame, FrameLimit);
        $finish;
      end
      $display("pulse %0d v_elec_mv = %.9g", frame, dut.v_elec * 1.0e3);
    end

    $display("q_cat = %.12g", dut.q_cat);
    $display("q_ano = %.12g", dut.q_ano);
    $display("v_elec = %.12g", dut.v_elec);
    $finish;
  end

endmodule
