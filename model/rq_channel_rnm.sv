`timescale 1ns / 1ps

module rq_channel_rnm (
    input logic [31:0] sel_n,
    input logic [31:0] smp_n,
    input logic [31:0] smpb_n,
    input logic [32:0] sel_p,
    input logic [32:0] smp_p,
    input logic        idac_on,
    input logic        idac_en,
    input logic        out_en,
    input logic        dump_en,
    input logic        n_on,
    input logic        p_on,
    input logic        iso_n_en,
    input logic        iso_p_en,
    input logic        dis,
    input logic [4:0]  trim_q
);

  localparam int TransferCell = 32;
  localparam real RElec = 1.0e3;
  localparam real CElec = 1.0e-6;
  localparam real IuZero = 23.75e-6;
  localparam real IuStep = 0.5e-6;
  // Longest step of the electrode's integration. Each step is solved exactly for a
  // current that is linear in time, and the electrode's own feedback through the output
  // conductance moves the current by about 1e-5 within it.
  localparam real StepNs = 10000.0;

  // parameters, nominal unless a plusarg sets them
  real e_p, e_t, e_n;
  real k_p, k_n;
  real g_p, g_n;
  real r_dis;

  // state read by the benches
  real i_elec;
  real v_elec;
  real q_cat, q_ano;
  real held_p [0:32];
  real held_n [0:31];

  // time each hold began, s
  real open_p [0:32];
  real open_n [0:31];

  // electrode: capacitor voltage against vmid, and the last update, s
  real v_cap;
  real t_last;

  // delivery in force since t_last: sums over the selected cells of held current
  // and of held current times its opening time, so droop needs no loop per step
  real p_sum, p_moment, n_sum, n_moment;
  logic delivering_p, delivering_n, discharging;

  function real now_s();
    return $realtime * 1.0e-9;
  endfunction

  function real unit_current();
    return IuZero + IuStep * real'(trim_q);
  endfunction

  // current of one side at time t and electrode voltage v: I = S (1 - k t) + k M, times (1 + g v)
  function real side_base(input real sum, input real moment, input real k, input real t);
    return sum * (1.0 - k * t) + k * moment;
  endfunction

  // linear source A + B v into the electrode at time t
  task source_terms(input real t, output real a, output real b);
    real source, sink;
    source = delivering_p ? side_base(p_sum, p_moment, k_p, t) : 0.0;
    sink = delivering_n ? side_base(n_sum, n_moment, k_n, t) : 0.0;
    a = source - sink;
    b = source * g_p - sink * g_n;
  endtask

  // electrode voltage for a capacitor voltage: KCL at elec with the source, the
  // 1 kohm to the capacitor and the discharge switch to vmid
  function real elec_voltage(input real vc, input real a, input real b);
    real gd;
    gd = discharging ? 1.0 / r_dis : 0.0;
    return (a + vc / RElec) / (1.0 / RElec + gd - b);
  endfunction

  // integrate the electrode from t_last to t with the delivery in force
  task advance(input real t);
    real t0, dt, mid, a, b, alpha, rate, pole, v0, v1, i0, i1, q, growth;
    int  steps;
    if (t <= t_last) return;
    if (!(delivering_p || delivering_n || discharging)) begin
      t_last = t;
      return;
    end
    steps = int'($ceil((t - t_last) / (StepNs * 1.0e-9)));
    if (steps < 1) steps = 1;
    dt = (t - t_last) / steps;
    t0 = t_last;
    for (int s = 0; s < steps; s++) begin
      mid = t0 + 0.5 * dt;
      source_terms(mid, a, b);
      alpha = 1.0 / (1.0 / RElec + (discharging ? 1.0 / r_dis : 0.0) - b);

      // dVc/dt = rate + pole Vc, solved exactly over the step
      rate = alpha * a / (RElec * CElec);
      pole = (alpha / RElec - 1.0) / (RElec * CElec);
      v0 = v_cap;
      growth = (pole * dt > -1.0e-9 && pole * dt < 1.0e-9) ? dt * (1.0 + 0.5 * pole * dt)
                                                            : ($exp(pole * dt) - 1.0) / pole;
      v1 = v0 + (rate + pole * v0) * growth;

      // charge from the channel, trapezoidal over the step
      i0 = a + b * elec_voltage(v0, a, b);
      i1 = a + b * elec_voltage(v1, a, b);
      q = 0.5 * (i0 + i1) * dt;
      if (delivering_n) q_cat = q_cat - q;
      if (delivering_p) q_ano = q_ano + q;

      v_cap = v1;
      t0 = t0 + dt;
    end
    t_last = t;
    source_terms(t, a, b);
    v_elec = elec_voltage(v_cap, a, b);
    i_elec = a + b * v_elec;
  endtask

  // delivery, sums and the electrode's outputs after any change of the lines;
  // the sums are needed only while the output is closed
  task retarget(input real t);
    real a, b;
    delivering_p = out_en && p_on;
    delivering_n = out_en && n_on;
    discharging = dis;
    p_sum = 0.0;
    p_moment = 0.0;
    n_sum = 0.0;
    n_moment = 0.0;
    // T never reaches the electrode
    if (delivering_p)
      for (int j = 0; j < TransferCell; j++)
        if (sel_p[j]) begin
          p_sum = p_sum + held_p[j];
          p_moment = p_moment + held_p[j] * open_p[j];
        end
    if (delivering_n)
      for (int k = 0; k < 32; k++)
        if (sel_n[k]) begin
          n_sum = n_sum + held_n[k];
          n_moment = n_moment + held_n[k] * open_n[k];
        end
    if (!(delivering_p || delivering_n || discharging)) begin
      v_elec = v_cap;
      i_elec = 0.0;
      return;
    end
    source_terms(t, a, b);
    v_elec = elec_voltage(v_cap, a, b);
    i_elec = a + b * v_elec;
  endtask

  // present current of a held cell
  function real drooped(input real held, input real opened, input real k, input real t);
    return held * (1.0 - k * (t - opened));
  endfunction

  // sampling: a cell takes its source's current when its switch opens
  task sample_p(input int j);
    if (idac_on && idac_en && iso_p_en && p_on && sel_p[j])
      held_p[j] = unit_current() * (1.0 + (j == TransferCell ? e_t : e_p));
    else
      held_p[j] = 0.0;
    open_p[j] = now_s();
  endtask

  task sample_n(input int k);
    if (iso_n_en && p_on && n_on && sel_p[TransferCell] && sel_n[k])
      held_n[k] = drooped(held_p[TransferCell], open_p[TransferCell], k_p, now_s()) * (1.0 + e_n);
    else
      held_n[k] = 0.0;
    open_n[k] = now_s();
  endtask

  for (genvar j = 0; j <= TransferCell; j++) begin : p_switch
    always @(negedge smp_p[j]) sample_p(j);
  end

  for (genvar k = 0; k < 32; k++) begin : n_switch
    always @(negedge smp_n[k]) sample_n(k);
  end

  initial begin
    e_p = 0.0;
    e_t = 0.0;
    e_n = 0.0;
    k_p = 0.0;
    k_n = 0.0;
    g_p = 0.0;
    g_n = 0.0;
    // a first-order estimate of the 50/0.5 um thick-oxide switch with its gate at vddh
    r_dis = 200.0;
    void'($value$plusargs("e_p=%f", e_p));
    void'($value$plusargs("e_t=%f", e_t));
    void'($value$plusargs("e_n=%f", e_n));
    void'($value$plusargs("k_p=%f", k_p));
    void'($value$plusargs("k_n=%f", k_n));
    void'($value$plusargs("g_p=%f", g_p));
    void'($value$plusargs("g_n=%f", g_n));
    void'($value$plusargs("r_dis=%f", r_dis));
    if (r_dis <= 0.0) $fatal(1, "r_dis must be positive, not %g", r_dis);

    for (int j = 0; j <= TransferCell; j++) begin
      held_p[j] = 0.0;
      open_p[j] = 0.0;
    end
    for (int k = 0; k < 32; k++) begin
      held_n[k] = 0.0;
      open_n[k] = 0.0;
    end
    v_cap = 0.0;
    v_elec = 0.0;
    i_elec = 0.0;
    q_cat = 0.0;
    q_ano = 0.0;
    t_last = 0.0;
    delivering_p = 1'b0;
    delivering_n = 1'b0;
    discharging = 1'b0;
    p_sum = 0.0;
    p_moment = 0.0;
    n_sum = 0.0;
    n_moment = 0.0;
  end

  // a change of path: integrate up to now with the old lines, then take the new ones
  always @(sel_n or sel_p or out_en or n_on or p_on or dis) begin
    advance(now_s());
    retarget(now_s());
  end

  // a frame's charges start again with its refresh
  always @(posedge idac_on) begin
    q_cat = 0.0;
    q_ano = 0.0;
  end

  // keep v_elec and i_elec current while the electrode moves between line changes
  always begin
    wait (delivering_p || delivering_n || discharging);
    #(StepNs);
    advance(now_s());
  end

endmodule
