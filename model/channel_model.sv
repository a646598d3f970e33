`timescale 1ps / 1fs

module channel_model #(
    parameter int STEP_PS = 50
) (
    input  logic        clk,
    input  logic [12:0] therm,
    input  logic        sign,
    // the source's open-circuit voltage at the middle of the step that ends next
    input  real         rf,
    output real         baseband
);

  localparam int LINES = 13;
  localparam real STEP = STEP_PS * 1e-12;

  // block-run parameters, si units, poles in rad/s
  real conductance[0:LINES];
  real gate_load[0:LINES];
  real delay_on[0:LINES-1];
  real delay_off[0:LINES-1];
  real sign_rise, sign_fall;
  real coupling, gate_stray;
  real slice_gds, switch_on;
  real feedback_r, feedback_c, input_c;
  real source_r, gate_delay, x_coupling;
  // charge into inp and inn at a sign edge, per volt on inp and on inn:
  // {inp from inp, inp from inn, inn from inp, inn from inn}
  real edge_rise[0:3], edge_fall[0:3];
  real ota_gain, ota_pole1, ota_pole2;

  // retimed lines
  logic [LINES-1:0] level, previous;
  logic sign_level, sign_previous;
  real line_edge[0:LINES-1];
  real sign_edge;

  // deviations from vcm: c_bb nodes, ota stages, bbp - bbn
  real v_inp, v_inn, v_first, v_out;
  real rf_previous;

  task automatic load(input string path);
    int file, count;
    string name;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    forever begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name == "conductance") for (int code = 0; code <= LINES; code++) count = $fscanf(file, "%g", conductance[code]);
      else if (name == "gate_load") for (int code = 0; code <= LINES; code++) count = $fscanf(file, "%g", gate_load[code]);
      else if (name == "gate_delay") count = $fscanf(file, "%g", gate_delay);
      else if (name == "x_coupling") count = $fscanf(file, "%g", x_coupling);
      else if (name == "delay_on") for (int line = 0; line < LINES; line++) count = $fscanf(file, "%g", delay_on[line]);
      else if (name == "delay_off") for (int line = 0; line < LINES; line++) count = $fscanf(file, "%g", delay_off[line]);
      else if (name == "sign_rise") count = $fscanf(file, "%g", sign_rise);
      else if (name == "sign_fall") count = $fscanf(file, "%g", sign_fall);
      else if (name == "coupling") count = $fscanf(file, "%g", coupling);
      else if (name == "gate_stray") count = $fscanf(file, "%g", gate_stray);
      else if (name == "slice_gds") count = $fscanf(file, "%g", slice_gds);
      else if (name == "switch_on") count = $fscanf(file, "%g", switch_on);
      else if (name == "feedback_r") count = $fscanf(file, "%g", feedback_r);
      else if (name == "feedback_c") count = $fscanf(file, "%g", feedback_c);
      else if (name == "input_c") count = $fscanf(file, "%g", input_c);
      else if (name == "edge_rise") for (int term = 0; term < 4; term++) count = $fscanf(file, "%g", edge_rise[term]);
      else if (name == "edge_fall") for (int term = 0; term < 4; term++) count = $fscanf(file, "%g", edge_fall[term]);
      else if (name == "source_r") count = $fscanf(file, "%g", source_r);
      else if (name == "ota_gain") count = $fscanf(file, "%g", ota_gain);
      else if (name == "ota_pole1") count = $fscanf(file, "%g", ota_pole1);
      else if (name == "ota_pole2") count = $fscanf(file, "%g", ota_pole2);
      else $fatal(1, "unknown parameter %s in %s", name, path);
      if (count != 1) $fatal(1, "parameter %s in %s is not a number", name, path);
    end
    $fclose(file);
  endtask

  task automatic clear();
    level = '0;
    previous = '0;
    sign_level = 1'b0;
    sign_previous = 1'b0;
    for (int line = 0; line < LINES; line++) line_edge[line] = 0.0;
    sign_edge = 0.0;
    v_inp = 0.0;
    v_inn = 0.0;
    v_first = 0.0;
    v_out = 0.0;
    rf_previous = 0.0;
    baseband = 0.0;
  endtask

  initial clear();

  // retiming flip-flops
  always @(posedge clk) begin
    previous <= level;
    level <= therm;
    sign_previous <= sign_level;
    sign_level <= sign;
    for (int line = 0; line < LINES; line++)
      if (therm[line] != level[line]) line_edge[line] <= $realtime * 1e-12;
    if (sign != sign_level) sign_edge <= $realtime * 1e-12;
  end

  // share of the step that ends at stop spent at a line's new level, whose
  // edge takes effect at when
  function automatic real on_share(input logic present, input logic past, input real when, input real stop);
    real share;
    if (present == past) return real'(present);
    share = (stop - when) / STEP;
    share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
    return present ? share : 1.0 - share;
  endfunction

  // tables of the code state are read between the codes either side of a fractional count
  function automatic int code_below(input real units);
    int below;
    below = $rtoi(units);
    return below < 0 ? 0 : below > LINES - 1 ? LINES - 1 : below;
  endfunction

  // x into one path: i_x = i_u - N g_ds v_x with v_x = v_path + R_on i_x, where i_u is the units' own current
  function automatic real path_current(input real units, input real drive, input real share, input real path);
    real slices;
    slices = units * slice_gds;
    return share * (drive - slices * path) / (1.0 + slices * switch_on);
  endfunction

  // (C_bb + C_f) dv_inp/dt = i_inp + (v_bbn - v_inp) / R_f + C_f dv_bbn/dt, and inn against bbp;
  // v_out = A0 / ((1 + s/p1)(1 + s/p2)) (v_inp - v_inn), bbp = v_out / 2, bbn = -v_out / 2
  task automatic slopes(input real units, input real drive, input real to_inn,
                        input real p, input real n, input real first, input real out,
                        output real dp, output real dn, output real dfirst, output real dout);
    real difference;
    difference = p - n;
    if (ota_pole2 == 0.0) begin
      dfirst = 0.0;
      dout = ota_pole1 * (ota_gain * difference - out);
    end else begin
      dfirst = ota_pole1 * (ota_gain * difference - first);
      dout = ota_pole2 * (first - out);
    end
    dp = (path_current(units, drive, 1.0 - to_inn, p) + (-0.5 * out - p) / feedback_r
          - 0.5 * feedback_c * dout) / (input_c + feedback_c);
    dn = (path_current(units, drive, to_inn, n) + (0.5 * out - n) / feedback_r
          + 0.5 * feedback_c * dout) / (input_c + feedback_c);
  endtask

  always #(STEP_PS) begin
    real stop, units, to_inn, part, gate, gate_slope, drive;
    real dp1, dn1, dfirst1, dout1, dp2, dn2, dfirst2, dout2;
    real sign_at, p_before, load, attenuation;
    real charge[0:3];
    int below;
    stop = $realtime * 1e-12;

    // units on, and the share of the step on inn
    units = 0.0;
    for (int line = 0; line < LINES; line++)
      units += on_share(level[line], previous[line],
                        line_edge[line] + (level[line] ? delay_on[line] : delay_off[line]), stop);
    to_inn = on_share(sign_level, sign_previous, sign_edge + (sign_level ? sign_rise : sign_fall), stop);

    // v_g = k_in(N) (v_rf - R_s C_s(N) dv_rf/dt), with k_in(N) = C_ac / (C_ac + C_gate(N)) and C_gate(N) =
    // C_stray + C_g(N), and C_s(N) = k_in(N) C_gate(N) the series load on the source
    below = code_below(units);
    part = units - below;
    load = gate_stray + gate_load[below] + part * (gate_load[below + 1] - gate_load[below]);
    attenuation = coupling / (coupling + load);
    gate_slope = attenuation * (rf - rf_previous) / STEP;
    gate = attenuation * rf - source_r * attenuation * load * gate_slope;
    rf_previous = rf;

    // i_u = G(N) v_g(t - t_g) + C_gx dv_g/dt
    drive = (conductance[below] + part * (conductance[below + 1] - conductance[below])) * (gate - gate_delay * gate_slope)
            + x_coupling * gate_slope;

    // heun step
    slopes(units, drive, to_inn, v_inp, v_inn, v_first, v_out, dp1, dn1, dfirst1, dout1);
    slopes(units, drive, to_inn, v_inp + STEP * dp1, v_inn + STEP * dn1,
           v_first + STEP * dfirst1, v_out + STEP * dout1, dp2, dn2, dfirst2, dout2);
    v_inp += 0.5 * STEP * (dp1 + dp2);
    v_inn += 0.5 * STEP * (dn1 + dn2);
    v_first += 0.5 * STEP * (dfirst1 + dfirst2);
    v_out += 0.5 * STEP * (dout1 + dout2);

    // x's charge and the switches' channel charge, handed between the inputs at a sign edge
    sign_at = sign_edge + (sign_level ? sign_rise : sign_fall);
    if (sign_level != sign_previous && sign_at > stop - STEP && sign_at <= stop) begin
      for (int term = 0; term < 4; term++) charge[term] = sign_level ? edge_rise[term] : edge_fall[term];
      p_before = v_inp;
      v_inp += (charge[0] * p_before + charge[1] * v_inn) / (input_c + feedback_c);
      v_inn += (charge[2] * p_before + charge[3] * v_inn) / (input_c + feedback_c);
    end
    baseband = v_out;
  end

endmodule
