`timescale 1ns / 1ps

// The reference frame is built from the pins as they stood at the edge that took trig, so a
// setting read live during a frame shows as a difference on some line.
module seq_tb;

  localparam int MaxCycles = 50000;
  localparam int MaxReports = 60;
  localparam real Slot = 1.0e-6;

  logic clk = 0, rst_n = 0, trig = 0;
  logic [4:0] n_cat = '0, n_ano = '0, trim = 5'd15;
  logic [7:0] t_phase = 8'd1, t_gap = 8'd2, t_dis = '0;
  logic dis_en = 1, cat_first = 1;

  logic [31:0] sel_n, smp_n, smpb_n;
  logic [32:0] sel_p, smp_p;
  logic idac_on, idac_en, out_en, dump_en, n_on, p_on, iso_n_en, iso_p_en, dis, busy;
  logic [4:0] trim_q;

  rq_seq seq (.*);

  rq_channel_rnm chan (
      .sel_n, .smp_n, .smpb_n, .sel_p, .smp_p, .idac_on, .idac_en, .out_en, .dump_en, .n_on, .p_on,
      .iso_n_en, .iso_p_en, .dis, .trim_q
  );

  always #500 clk = ~clk;

  int failures = 0, checks = 0, frames_done = 0, cycles = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= MaxReports) $display("fail at %0d ns: %s", $time, what);
  endtask

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) fail(what);
  endtask

  // watchdog by clock count
  always @(posedge clk) begin
    cycles++;
    if (cycles > MaxCycles) begin
      $display("timeout after %0d cycles, %0d failures so far", cycles, failures);
      $finish;
    end
  end

  // settings captured with trig
  int cap_ncat = 0, cap_nano = 0, cap_trim = 15;
  int phase_slots = 1, gap_slots = 2, dis_slots = 0, frame_slots = 0;
  bit cap_dis_on = 1, cap_cat_first = 1;

  // reference state: slot of the frame, or -1 between frames
  int slot = -1;
  bit frame_clean = 0;

  function automatic logic [31:0] cells(input int last);
    logic [31:0] mask = '0;
    for (int i = 0; i <= last; i++) mask[i] = 1'b1;
    return mask;
  endfunction

  function automatic real unit_current(input int code);
    return 23.75e-6 + 0.5e-6 * code;
  endfunction

  task automatic expected(output logic [31:0] e_sel_n, e_smp_n, output logic [32:0] e_sel_p, e_smp_p,
                          output logic e_idac_on, e_idac_en, e_out_en, e_dump_en, e_n_on, e_p_on,
                          e_iso_n, e_iso_p, e_dis, e_busy);
    int first_end, gap_end, second_end, tail;
    bit n_path, p_path, n_first;
    {e_sel_n, e_smp_n, e_sel_p, e_smp_p} = '0;
    {e_idac_on, e_idac_en, e_out_en, e_dump_en, e_n_on, e_p_on, e_iso_n, e_iso_p, e_dis, e_busy} = '0;
    n_path = 0;
    p_path = 0;
    n_first = cap_cat_first;
    first_end = 97 + phase_slots;
    gap_end = first_end + gap_slots;
    second_end = gap_end + phase_slots;
    tail = second_end;

    if (slot < 0) begin
      e_dump_en = 1;
      e_dis = cap_dis_on;
      return;
    end
    e_busy = 1;

    if (slot < 32) begin
      {e_idac_on, e_idac_en, e_iso_p, e_p_on} = '1;
      e_sel_p[slot] = 1;
      e_smp_p[slot] = 1;
    end else if (slot < 96 && slot % 2 == 0) begin
      {e_idac_on, e_idac_en, e_iso_p, e_p_on} = '1;
      e_sel_p[32] = 1;
      e_smp_p[32] = 1;
    end else if (slot < 96) begin
      {e_idac_on, e_iso_n, e_n_on, e_p_on} = '1;
      e_sel_p[32] = 1;
      e_sel_n[(slot - 33) / 2] = 1;
      e_smp_n[(slot - 33) / 2] = 1;
    end else if (slot == 96) begin
      e_dump_en = 1;
      {n_path, p_path} = {n_first, !n_first};
    end else if (slot < first_end) begin
      e_out_en = 1;
      {n_path, p_path} = {n_first, !n_first};
    end else if (slot < gap_end) begin
      e_dump_en = 1;
      if (slot == first_end) {n_path, p_path} = {n_first, !n_first};
      else if (slot == gap_end - 1) {n_path, p_path} = {!n_first, n_first};
    end else if (slot < second_end) begin
      e_out_en = 1;
      {n_path, p_path} = {!n_first, n_first};
    end else if (slot == tail) begin
      e_dump_en = 1;
      {n_path, p_path} = {!n_first, n_first};
    end else begin
      e_dump_en = 1;
      e_dis = 1;
    end

    if (n_path) begin
      e_n_on = 1;
      e_sel_n = cells(cap_ncat);
    end
    if (p_path) begin
      e_p_on = 1;
      e_sel_p = {1'b0, cells(cap_nano)};
    end
  endtask

  // every output against the reference, in the high half (sampling closed) and the low half
  task automatic compare(input bit high);
    logic [31:0] e_sel_n, e_smp_n;
    logic [32:0] e_sel_p, e_smp_p;
    logic e_idac_on, e_idac_en, e_out_en, e_dump_en, e_n_on, e_p_on, e_iso_n, e_iso_p, e_dis, e_busy;
    string where;
    expected(e_sel_n, e_smp_n, e_sel_p, e_smp_p, e_idac_on, e_idac_en, e_out_en, e_dump_en, e_n_on, e_p_on,
             e_iso_n, e_iso_p, e_dis, e_busy);
    if (!high) {e_smp_n, e_smp_p} = '0;
    where = $sformatf("slot %0d, %s half", slot, high ? "high" : "low");
    check(sel_n === e_sel_n, $sformatf("%s: sel_n %h, expected %h", where, sel_n, e_sel_n));
    check(sel_p === e_sel_p, $sformatf("%s: sel_p %h, expected %h", where, sel_p, e_sel_p));
    check(smp_n === e_smp_n, $sformatf("%s: smp_n %h, expected %h", where, smp_n, e_smp_n));
    check(smp_p === e_smp_p, $sformatf("%s: smp_p %h, expected %h", where, smp_p, e_smp_p));
    check(smpb_n === ~e_smp_n, $sformatf("%s: smpb_n %h, expected %h", where, smpb_n, ~e_smp_n));
    check({idac_on, idac_en, iso_n_en, iso_p_en} === {e_idac_on, e_idac_en, e_iso_n, e_iso_p},
          $sformatf("%s: idac_on, idac_en, iso_n_en, iso_p_en %b, expected %b", where,
                    {idac_on, idac_en, iso_n_en, iso_p_en}, {e_idac_on, e_idac_en, e_iso_n, e_iso_p}));
    check({out_en, dump_en, n_on, p_on} === {e_out_en, e_dump_en, e_n_on, e_p_on},
          $sformatf("%s: out_en, dump_en, n_on, p_on %b, expected %b", where, {out_en, dump_en, n_on, p_on},
                    {e_out_en, e_dump_en, e_n_on, e_p_on}));
    check(dis === e_dis, $sformatf("%s: dis %b, expected %b", where, dis, e_dis));
    check(busy === e_busy, $sformatf("%s: busy %b, expected %b", where, busy, e_busy));
    check(trim_q === 5'(cap_trim), $sformatf("%s: trim_q %0d, expected %0d", where, trim_q, cap_trim));
  endtask

  // every output open, the dump on, and the discharge on where dis_en was set
  task automatic check_safe(input string when, input bit discharge);
    check(sel_n === '0 && smp_n === '0 && smpb_n === '1 && sel_p === '0 && smp_p === '0,
          {when, ": a select or sampling switch is not open"});
    check({out_en, n_on, p_on, iso_n_en, iso_p_en, idac_on, idac_en, busy} === '0,
          $sformatf("%s: out_en, n_on, p_on, iso_n_en, iso_p_en, idac_on, idac_en, busy %b", when,
                    {out_en, n_on, p_on, iso_n_en, iso_p_en, idac_on, idac_en, busy}));
    check(dump_en === 1'b1, {when, ": dump_en is not on"});
    if (discharge) check(dis === 1'b1, {when, ": dis is not on"});
  endtask

  // charge of each phase from the model's electrode current, exact for a stepwise current
  real q_neg = 0.0, q_pos = 0.0, i_last = 0.0, t_last = 0.0;

  always @(chan.i_elec) begin
    if (i_last < 0.0) q_neg += -i_last * ($realtime - t_last) * 1e-9;
    else q_pos += i_last * ($realtime - t_last) * 1e-9;
    i_last = chan.i_elec;
    t_last = $realtime;
  end

  task automatic settle_charge();
    if (i_last < 0.0) q_neg += -i_last * ($realtime - t_last) * 1e-9;
    else q_pos += i_last * ($realtime - t_last) * 1e-9;
    t_last = $realtime;
  endtask

  // each cell sampled once a frame, T once for each N cell
  int p_samples [33];
  int n_samples [32];

  for (genvar j = 0; j < 33; j++) begin : p_count
    always @(negedge smp_p[j]) if (rst_n === 1'b1) p_samples[j]++;
  end
  for (genvar k = 0; k < 32; k++) begin : n_count
    always @(negedge smp_n[k]) if (rst_n === 1'b1) n_samples[k]++;
  end

  // a sampling switch closes only at a rising edge and opens only at a falling edge
  logic [64:0] smp_last = '0;

  always @(smp_n or smp_p) begin
    if (rst_n === 1'b1) begin
      check(({smp_n, smp_p} & ~smp_last) == '0 || clk === 1'b1, "a sampling switch closed while clk is low");
      check((~{smp_n, smp_p} & smp_last) == '0 || clk === 1'b0, "a sampling switch opened while clk is high");
    end
    smp_last = {smp_n, smp_p};
  end

  // order of the edges, from the lines alone
  logic last_out, last_dump, last_n, last_p;
  logic [31:0] last_sel_n;
  logic [32:0] last_sel_p;
  int phases = 0, gap_run = 0;

  task automatic check_edges();
    string where;
    where = $sformatf("slot %0d", slot);
    if (idac_en === 1'b1) check(n_on === 1'b0 && sel_n === '0, {where, ": an N path is on while a P cell or T samples"});
    if (iso_n_en === 1'b1) check(sel_p === 33'h1_0000_0000, {where, ": a P cell other than T is on while an N cell samples"});
    if (out_en === 1'b1) begin
      check((n_on ^ p_on) === 1'b1, {where, ": the out gate is closed with no path or with both"});
      check(sel_p[32] === 1'b0, {where, ": T is selected in a phase"});
      check(dump_en === 1'b0, {where, ": the dump is on in a phase"});
    end
    if (out_en === 1'b1 && last_out === 1'b0) begin
      phases++;
      check(last_dump === 1'b1 && n_on === last_n && p_on === last_p && sel_n === last_sel_n && sel_p === last_sel_p,
            {where, ": the phase's path did not run a settle slot into the dump first"});
      if (phases == 2) check(gap_run >= 2, $sformatf("%s: %0d gap slots", where, gap_run));
    end
    if (out_en === 1'b0 && last_out === 1'b1)
      check(dump_en === 1'b1 && n_on === last_n && p_on === last_p && sel_n === last_sel_n && sel_p === last_sel_p,
            {where, ": the path turned off in the edge that opened the out gate"});
    gap_run = (out_en === 1'b0) ? gap_run + 1 : 0;
    {last_out, last_dump, last_n, last_p, last_sel_n, last_sel_p} = {out_en, dump_en, n_on, p_on, sel_n, sel_p};
  endtask

  // what a frame delivered, against its settings
  task automatic close_frame();
    real unit, q_cat_want, q_ano_want, q_cat, q_ano;
    string where;
    settle_charge();
    where = $sformatf("frame %0d (n_cat %0d, n_ano %0d, t_phase slots %0d, trim %0d)", frames_done, cap_ncat, cap_nano,
                      phase_slots, cap_trim);
    for (int j = 0; j < 32; j++)
      check(p_samples[j] == 1, $sformatf("%s: P_%0d sampled %0d times", where, j, p_samples[j]));
    check(p_samples[32] == 32, $sformatf("%s: T sampled %0d times", where, p_samples[32]));
    for (int k = 0; k < 32; k++)
      check(n_samples[k] == 1, $sformatf("%s: N_%0d sampled %0d times", where, k, n_samples[k]));
    check(phases == 2, $sformatf("%s: %0d phases", where, phases));

    unit = unit_current(cap_trim);
    q_cat_want = (cap_ncat + 1) * unit * phase_slots * Slot;
    q_ano_want = (cap_nano + 1) * unit * phase_slots * Slot;
    check(q_neg > 0.99999 * q_cat_want && q_neg < 1.00001 * q_cat_want,
          $sformatf("%s: cathodic charge %g C, expected %g C", where, q_neg, q_cat_want));
    check(q_pos > 0.99999 * q_ano_want && q_pos < 1.00001 * q_ano_want,
          $sformatf("%s: anodic charge %g C, expected %g C", where, q_pos, q_ano_want));
    q_cat = chan.q_cat;
    q_ano = chan.q_ano;
    check(q_cat > 0.9999 * q_cat_want && q_cat < 1.0001 * q_cat_want,
          $sformatf("%s: the model's q_cat %g C, expected %g C", where, q_cat, q_cat_want));
    check(q_ano > 0.9999 * q_ano_want && q_ano < 1.0001 * q_ano_want,
          $sformatf("%s: the model's q_ano %g C, expected %g C", where, q_ano, q_ano_want));
    if (cap_ncat == cap_nano)
      check((q_cat - q_ano) / q_cat < 1e-6 && (q_ano - q_cat) / q_cat < 1e-6,
            $sformatf("%s: mismatch %g %% of an ideal channel", where, 100.0 * (q_cat - q_ano) / q_cat));
    frames_done++;
  endtask

  task automatic open_frame();
    cap_ncat = n_cat;
    cap_nano = n_ano;
    cap_trim = trim;
    phase_slots = (t_phase == 0) ? 1 : t_phase;
    gap_slots = (t_gap < 2) ? 2 : t_gap;
    cap_dis_on = dis_en;
    dis_slots = dis_en ? t_dis : 0;
    cap_cat_first = cat_first;
    frame_slots = 98 + 2 * phase_slots + gap_slots + dis_slots;
    foreach (p_samples[j]) p_samples[j] = 0;
    foreach (n_samples[k]) n_samples[k] = 0;
    settle_charge();
    q_neg = 0.0;
    q_pos = 0.0;
    phases = 0;
    gap_run = 0;
    {last_out, last_dump, last_n, last_p, last_sel_n, last_sel_p} = {4'b0100, 65'b0};
    frame_clean = 1;
    slot = 0;
  endtask

  // the reference steps at each rising edge with the pins as they were before it
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot = -1;
      frame_clean = 0;
      cap_dis_on = 1;
      cap_trim = 15;
    end else if (slot < 0) begin
      if (trig === 1'b1) open_frame();
    end else if (slot == frame_slots - 1) begin
      if (frame_clean) close_frame();
      slot = -1;
    end else begin
      slot++;
    end
  end

  always @(posedge clk) begin
    #250;
    if (rst_n === 1'b1) begin
      compare(1);
      if (slot >= 0) check_edges();
    end
    #500;
    if (rst_n === 1'b1) compare(0);
  end

  // pins and trig change only in the low half, away from the edges
  task automatic set_pins(input int cat, ano, phase, gap, discharge, code, input bit enable, order);
    n_cat = 5'(cat);
    n_ano = 5'(ano);
    t_phase = 8'(phase);
    t_gap = 8'(gap);
    t_dis = 8'(discharge);
    trim = 5'(code);
    dis_en = enable;
    cat_first = order;
  endtask

  task automatic pulse_trig();
    @(negedge clk) #100 trig = 1;
    @(posedge clk) #100 trig = 0;
  endtask

  // returns just after the reference has stepped
  task automatic next_slot();
    @(posedge clk) #1;
  endtask

  task automatic run_frame(input int idle);
    pulse_trig();
    while (slot >= 0) next_slot();
    repeat (idle) next_slot();
  endtask

  int sweep [4] = '{0, 1, 2, 255};
  int reset_at [10];
  string reset_mode [10];

  initial begin
    int index, cat, ano, cut, first_end, phase_mid;

    #1700 rst_n = 1;
    repeat (2) next_slot();

    // nominal frames in both orders, the discharge held between them
    set_pins(31, 31, 20, 4, 6, 15, 1, 1);
    run_frame(40);
    set_pins(31, 31, 20, 4, 6, 15, 1, 0);
    run_frame(40);
    set_pins(31, 31, 20, 4, 6, 15, 0, 1);
    run_frame(40);

    // times at 0, 1, 2 and 255 slots in both orders, unequal cell counts
    index = 0;
    foreach (sweep[p])
      foreach (sweep[g])
        for (int order = 0; order < 2; order++) begin
          cat = (index * 7 + 3) % 32;
          ano = (index * 11 + 20) % 32;
          if (ano == cat) ano = (ano + 1) % 32;
          set_pins(cat, ano, sweep[p], sweep[g], sweep[index % 4], (index * 5) % 32, index % 3 != 0, order[0]);
          run_frame(2 + index % 5);
          index++;
        end

    // every pin changed and trig pulsed part-way through a frame, at a slot of each mode
    for (int point = 0; point < 9; point++) begin
      set_pins(12, 25, 9, 5, 3, 7, 1, point % 2);
      first_end = 97 + 9;
      phase_mid = first_end + 5 + 4;
      case (point)
        0: cut = 10;
        1: cut = 50;
        2: cut = 96;
        3: cut = 100;
        4: cut = first_end + 1;
        5: cut = phase_mid;
        6: cut = first_end + 5 + 9;
        7: cut = first_end + 5 + 10;
        default: cut = first_end + 5 + 10 + 2;
      endcase
      pulse_trig();
      while (slot < cut) next_slot();
      #100 set_pins(30, 2, 40, 30, 200, 28, 0, !point[0]);
      pulse_trig();
      while (slot >= 0) next_slot();
      repeat (3) next_slot();
    end

    // a trig held across the last edge of a frame is taken at the next one only
    set_pins(4, 4, 3, 2, 2, 15, 1, 1);
    pulse_trig();
    while (slot < frame_slots - 1) next_slot();
    #100 trig = 1;
    next_slot();
    check(slot == -1 && busy === 1'b0, "a trig in the frame's last slot was taken");
    next_slot();
    check(slot == 0 && busy === 1'b1, "a trig held past the frame's end was not taken at the next edge");
    #100 trig = 0;
    while (slot >= 0) next_slot();
    repeat (3) next_slot();

    // reset in each mode, with dis_en set and clear
    reset_at = '{5, 40, 41, 96, 99, 103, 107, 110, 112, -20};
    reset_mode = '{"refresh P", "refresh T", "refresh N", "settle", "first phase", "gap", "second phase", "tail",
                   "discharge", "idle"};
    foreach (reset_at[m])
      for (int enable = 1; enable >= 0; enable--) begin
        set_pins(31, 20, 5, 3, 4, 15, enable[0], m % 2);
        pulse_trig();
        if (reset_at[m] >= 0) while (slot >= 0 && slot < reset_at[m]) next_slot();
        else begin
          while (slot >= 0) next_slot();
          repeat (-reset_at[m]) next_slot();
        end
        #300 rst_n = 0;
        #5 check_safe($sformatf("reset in %s, dis_en %0d", reset_mode[m], enable), enable[0]);
        #400 check_safe($sformatf("reset in %s, dis_en %0d, low half", reset_mode[m], enable), enable[0]);
        repeat (2) begin
          @(posedge clk) #250 check_safe($sformatf("reset held from %s, high half", reset_mode[m]), enable[0]);
          #500 check_safe($sformatf("reset held from %s, low half", reset_mode[m]), enable[0]);
        end
        @(posedge clk) #300 rst_n = 1;
        repeat (4) next_slot();
        run_frame(5);
      end

    $display("frames = %0d", frames_done);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
