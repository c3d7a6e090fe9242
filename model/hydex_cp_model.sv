// Charge pump with trim, up/down mismatch, hold, leakage and the preset ladder.
`timescale 1ns/1fs
module hydex_cp_model (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic       preset,
  input  logic [1:0] tap,
  input  logic [2:0] icp,
  input  real        vcp,
  output real        current_a,     // into vcp
  output real        charge_c,      // correction charge into vcp so far, added as steps
  output real        preset_s,      // ladder conductance to the tap
  output real        tap_v
);
  import hydex_param_pkg::*;

  real icp_ua, trim[8], mismatch, leak_a, tap_table[3], preset_kohm, vdd, headroom_v;
  int  points, curve_code;
  real curve_ns[$], curve_fc[$];

  initial begin
    icp_ua = get("icp_ua");
    for (int k = 0; k < 8; k++) trim[k] = get1("icp_trim", k);
    mismatch = get("cp_mismatch_pct") * 1.0e-2;
    leak_a = get("cp_leak_na") * 1.0e-9;
    for (int k = 0; k < 3; k++) tap_table[k] = get1("cp_tap_v", k);
    preset_kohm = get("cp_preset_kohm");
    vdd = get("vdd");
    headroom_v = get("cp_headroom_v");
    points = $rtoi(get("cp_q_points"));
    curve_code = 3;
    if (points > 0) curve_code = $rtoi(get("cp_q_code"));
    for (int k = 0; k < points; k++) begin
      curve_ns.push_back(get1("cp_q_ps", k) * 1.0e-3);
      curve_fc.push_back(get1("cp_q_fc", k));
    end
    for (int k = 1; k < points; k++)
      if (curve_ns[k] <= curve_ns[k - 1]) begin
        $display("MODEL ERROR: cp_q_ps points must rise");
        errors++;
      end
  end

  // CURRENTS
  // Each source stops once vcp leaves it less than its headroom, so a railed loop stays at the rail
  logic up_room, dn_room;

  always @(vcp) begin
    up_room = vcp < vdd - headroom_v;
    dn_room = vcp > headroom_v;
  end

  function real up_a();
    return icp_ua * 1.0e-6 * trim[icp] / trim[3] * (1.0 + 0.5 * mismatch);
  endfunction

  function real dn_a();
    return icp_ua * 1.0e-6 * trim[icp] / trim[3] * (1.0 - 0.5 * mismatch);
  endfunction

  // CHARGE CURVE
  // The rectangular pulses give the pump's own charge. A measured charge-versus-phase curve,
  // when given, is met exactly by a correction charge added at the PFD reset. The curve is
  // measured at one trim code and scaled by the trim ratio for the others. Outside the
  // measured range the correction of the nearer end point is kept.
  real up_rise = 0.0, dn_rise = 0.0;
  real correction_c = 0.0;
  wire pulse = up | dn;

  function real curve_fc_at(real phase_ns);
    real scale;
    scale = trim[icp] / trim[curve_code];
    for (int k = 1; k < points; k++)
      if (phase_ns <= curve_ns[k])
        return scale * (curve_fc[k - 1] + (curve_fc[k] - curve_fc[k - 1]) *
                        (phase_ns - curve_ns[k - 1]) / (curve_ns[k] - curve_ns[k - 1]));
    return scale * curve_fc[points - 1];
  endfunction

  // Charge in fC of a cycle at a phase (ref ahead positive) with both pulses overlap_ns long at least
  function real own_fc(real phase_ns, real overlap_ns);
    real up_ns, dn_ns;
    up_ns = overlap_ns + ((phase_ns > 0.0) ? phase_ns : 0.0);
    dn_ns = overlap_ns + ((phase_ns < 0.0) ? -phase_ns : 0.0);
    return (up_a() * up_ns - dn_a() * dn_ns) * 1.0e6;
  endfunction

  always @(posedge up) up_rise = $realtime;
  always @(posedge dn) dn_rise = $realtime;

  always @(negedge pulse) if (points > 0 && !hold) begin : correct
    real phase_ns, overlap_ns, end_ns, wanted_fc;
    phase_ns = dn_rise - up_rise;
    overlap_ns = $realtime - ((up_rise > dn_rise) ? up_rise : dn_rise);
    if (phase_ns < curve_ns[0] || phase_ns > curve_ns[points - 1]) begin
      end_ns = (phase_ns < curve_ns[0]) ? curve_ns[0] : curve_ns[points - 1];
      wanted_fc = own_fc(phase_ns, overlap_ns) + curve_fc_at(end_ns) - own_fc(end_ns, overlap_ns);
    end else
      wanted_fc = curve_fc_at(phase_ns);
    correction_c = correction_c + (wanted_fc - own_fc(phase_ns, overlap_ns)) * 1.0e-15;
  end

  // OUTPUTS
  always @(up or dn or hold or icp or preset or tap or correction_c or up_room or dn_room) begin
    current_a = leak_a;
    if (!hold) current_a = current_a + ((up && up_room) ? up_a() : 0.0) - ((dn && dn_room) ? dn_a() : 0.0);
    preset_s = preset ? 1.0 / (preset_kohm * 1.0e3) : 0.0;
    charge_c = correction_c;
    tap_v = (tap == 2'b01) ? tap_table[1] : (tap == 2'b10) ? tap_table[2] : tap_table[0];
  end
endmodule
