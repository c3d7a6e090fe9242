// Third-order passive loop filter, solved exactly between input changes in its normal modes.
`timescale 1ns/1fs
module hydex_lf_model #(
  parameter real STEP_NS = 2.0,       // vctrl is evaluated this often
  parameter real PUBLISH_V = 100.0e-6 // smallest change of vctrl that is published, 15 kHz at 150 MHz/V
) (
  input  real  current_a,
  input  real  charge_c,              // charge steps into vcp, cumulative
  input  real  preset_s,
  input  real  tap_v,
  input  logic preset,                // R1 shorted
  output real  vcp,
  output real  vctrl
);
  import hydex_param_pkg::*;

  // Nodes: 0 C1 top, 1 vcp (C2), 2 vctrl (C3)
  real r1, c1, c2, r3, c3, rsw;
  real root_c[3];
  real modes[3][3];                   // columns are the normal modes of C^-1/2 G C^-1/2
  real rates[3];                      // their decay rates, 1/s
  real z[3];                          // state in modal coordinates
  real drive[3];                      // modal input
  real decay[3], gain[3];             // factors of the last step
  real half_decay[3], half_gain[3];   // half a tick, kept with the modes
  real t_last = 0.0;

  initial begin
    r1  = get("lf_r1_kohm") * 1.0e3;
    c1  = get("lf_c1_pf") * 1.0e-12;
    c2  = get("lf_c2_pf") * 1.0e-12;
    r3  = get("lf_r3_kohm") * 1.0e3;
    c3  = get("lf_c3_pf") * 1.0e-12;
    rsw = get("lf_rsw_kohm") * 1.0e3;
    root_c[0] = $sqrt(c1);
    root_c[1] = $sqrt(c2);
    root_c[2] = $sqrt(c3);
    for (int k = 0; k < 3; k++) z[k] = 0.0;
    decompose();
    set_drive();
    vcp = 0.0;
    vctrl = 0.0;
  end

  // NORMAL MODES
  // The symmetric form C^-1/2 G C^-1/2 has real rates, one of them zero outside preset,
  // and Jacobi rotations find them to machine precision in a few sweeps.
  task decompose();
    real g[3][3], s[3][3], g1, g3, gp;
    real theta, t, c, sn, tau, apq, app, aqq, arp, arq, vrp, vrq;
    int p, q;

    g1 = 1.0 / r1 + (preset ? 1.0 / rsw : 0.0);
    g3 = 1.0 / r3;
    gp = preset_s;
    g[0][0] = g1;  g[0][1] = -g1;          g[0][2] = 0.0;
    g[1][0] = -g1; g[1][1] = g1 + g3 + gp; g[1][2] = -g3;
    g[2][0] = 0.0; g[2][1] = -g3;          g[2][2] = g3;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        s[i][j] = g[i][j] / (root_c[i] * root_c[j]);
        modes[i][j] = (i == j) ? 1.0 : 0.0;
      end

    for (int sweep = 0; sweep < 30; sweep++) begin
      if (abs(s[0][1]) + abs(s[0][2]) + abs(s[1][2]) <= 1.0e-15 * (abs(s[0][0]) + abs(s[1][1]) + abs(s[2][2])))
        break;
      for (int pair = 0; pair < 3; pair++) begin
        p = (pair == 2) ? 1 : 0;
        q = (pair == 0) ? 1 : 2;
        apq = s[p][q];
        if (apq == 0.0) continue;
        app = s[p][p];
        aqq = s[q][q];
        theta = (aqq - app) / (2.0 * apq);
        t = ((theta >= 0.0) ? 1.0 : -1.0) / (abs(theta) + $sqrt(theta * theta + 1.0));
        c = 1.0 / $sqrt(t * t + 1.0);
        sn = t * c;
        tau = sn / (1.0 + c);
        s[p][p] = app - t * apq;
        s[q][q] = aqq + t * apq;
        s[p][q] = 0.0;
        s[q][p] = 0.0;
        for (int r = 0; r < 3; r++) begin
          if (r != p && r != q) begin
            arp = s[r][p];
            arq = s[r][q];
            s[r][p] = arp - sn * (arq + tau * arp);
            s[p][r] = s[r][p];
            s[r][q] = arq + sn * (arp - tau * arq);
            s[q][r] = s[r][q];
          end
          vrp = modes[r][p];
          vrq = modes[r][q];
          modes[r][p] = vrp - sn * (vrq + tau * vrp);
          modes[r][q] = vrq + sn * (vrp - tau * vrq);
        end
      end
    end
    for (int k = 0; k < 3; k++) rates[k] = (s[k][k] > 0.0) ? s[k][k] : 0.0;
    factors(0.5e-9 * STEP_NS);
    for (int k = 0; k < 3; k++) begin
      half_decay[k] = decay[k];
      half_gain[k] = gain[k];
    end
  endtask

  function real abs(real a);
    return (a < 0.0) ? -a : a;
  endfunction

  // Only vcp is driven: the pump current and the ladder's Norton current
  task set_drive();
    real u;
    u = (current_a + preset_s * tap_v) / root_c[1];
    for (int k = 0; k < 3; k++) drive[k] = modes[1][k] * u;
  endtask

  function real node_v(int n);
    return (modes[n][0] * z[0] + modes[n][1] * z[1] + modes[n][2] * z[2]) / root_c[n];
  endfunction

  // TIME STEP

  function void factors(real dt);
    for (int k = 0; k < 3; k++)
      if (rates[k] * dt < 1.0e-6) begin
        decay[k] = 1.0 - rates[k] * dt;
        gain[k] = dt * (1.0 - 0.5 * rates[k] * dt);
      end else begin
        decay[k] = $exp(-rates[k] * dt);
        gain[k] = (1.0 - decay[k]) / rates[k];
      end
  endfunction

  task advance();
    real now, dt;
    now = $realtime;
    dt = (now - t_last) * 1.0e-9;
    t_last = now;
    if (dt <= 0.0) return;
    factors(dt);
    z[0] = z[0] * decay[0] + drive[0] * gain[0];
    z[1] = z[1] * decay[1] + drive[1] * gain[1];
    z[2] = z[2] * decay[2] + drive[2] * gain[2];
  endtask

  // The oscillator holds each published value until the next one, so the value published at a
  // tick is the one half a tick ahead, which makes the phase integral second-order accurate.
  task publish();
    real v;
    v = (modes[2][0] * (z[0] * half_decay[0] + drive[0] * half_gain[0])
       + modes[2][1] * (z[1] * half_decay[1] + drive[1] * half_gain[1])
       + modes[2][2] * (z[2] * half_decay[2] + drive[2] * half_gain[2])) / root_c[2];
    if (abs(v - vctrl) > PUBLISH_V) vctrl = v;
    vcp = node_v(1);
  endtask

  // A change of topology keeps the node voltages and recomputes the modes
  task remode();
    real x[3];
    for (int n = 0; n < 3; n++) x[n] = node_v(n) * root_c[n];
    decompose();
    for (int k = 0; k < 3; k++) z[k] = modes[0][k] * x[0] + modes[1][k] * x[1] + modes[2][k] * x[2];
  endtask

  // EVENTS
  real last_preset_s = 0.0;
  logic last_preset = 0;

  real last_charge_c = 0.0;

  always @(current_a or charge_c or preset_s or tap_v or preset) begin
    advance();
    if (charge_c != last_charge_c) begin
      for (int k = 0; k < 3; k++) z[k] += modes[1][k] * (charge_c - last_charge_c) / root_c[1];
      last_charge_c = charge_c;
    end
    if (preset_s != last_preset_s || preset !== last_preset) begin
      last_preset_s = preset_s;
      last_preset = preset;
      remode();
    end
    set_drive();
  end

  always begin
    #(STEP_NS);
    advance();
    publish();
  end
endmodule
