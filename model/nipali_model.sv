// nipali real-number model: the slice array on one drain, driving the lumped match
//
// Each slice is its on-conductance in series with a current limit, so a slice
// carries min(gon * v_drain, ilim) while its gate is high, both taken from
// simulations of that slice. The drain holds the units' capacitance, and the
// match is the coupled primary and secondary with their series loss, the output
// shunt capacitor and the load. The network is integrated at a fixed step with
// the second-order backward difference formula, which stays stable with the
// switch's fast time constant and does not damp the tank. Windows and ALI taps
// follow the circuit's timing within the carrier cycle. The parameter file is
// read from +params=PATH and the output record written to the path it names.

`timescale 1ns / 1ps

module nipali_model;

  localparam int SLICES = 120;
  localparam int UNITS = 15;
  localparam int CODES = 4096;
  localparam int POINTS = 32;
  localparam real PI = 3.14159265358979;

  // carrier, sample rate and integration
  real fc = 2.4e9;
  real fs = 150e6;
  longint steps = 128;                 // integration steps per carrier cycle
  longint decimate = 8;                // steps per output sample

  // supply, drain and match
  real vddpa = 1.0;
  real cdrain = 3.5e-12;
  real lpri = 0.9e-9;
  real lsec = 1.35e-9;
  real kxf = 0.75;
  real qwind = 10.0;
  real cout = 0.95e-12;
  real rload = 50.0;

  // windows W0..W3 in carrier cycles from the rise of lo_i, and the gate edge
  real open_at[4] = '{0.0, 0.25, 0.5, 0.75};
  real close_at[4] = '{0.25, 0.5, 0.75, 1.0};
  real edge_rise = 0.05;           // gate, 0 to 100 % of its swing, in carrier cycles
  real edge_fall = 0.05;

  // taps: tap 0 of a sample turns on in carrier cycle load_cycle of it, and
  // tap k one ALI step later for each k. I taps change while W1 or W3 is
  // open, Q taps while W2 or W0 is, and the signs change one step before the
  // load edge.
  longint load_cycle = 4;
  real tap_phase_i = 0.375;
  real tap_phase_q = 0.625;

  // drain capacitance against drain voltage with every slice off, and what
  // each conducting slice adds to it, linear between points
  real cd_volts[POINTS];
  real cd_farads[POINTS];
  int cd_points = 0;
  real on_volts[POINTS];
  real on_farads[POINTS];
  int on_points = 0;

  // slices: slice 8u+k is sub-switch k of unit u
  real gon[SLICES];
  real ilim[SLICES];

  // codes, repeated in order; a record of record_samples after lead_samples
  int code_i[CODES];
  int code_q[CODES];
  int codes = 0;
  bit record_drain = 0;            // also write the drain, the switch and the primary
  longint lead_samples = 8;
  longint record_samples = 2;
  reg [8*256-1:0] record_path = "model.txt";

  // state
  real x[4];                       // i_pri, i_sec, v_out, v_drain
  real x_old[4];
  real p[4][4];                    // inverse of (I - 2/3 dt A)
  real a[4][4];
  real b[4];

  // taps and signs of each path, per slice and per unit
  bit tap_i[SLICES];
  bit tap_q[SLICES];
  bit negative_i = 0;
  bit negative_q = 0;

  // conductance and current limit of the slices on I alone, Q alone and both
  real g_i, g_q, g_both, l_i, l_q, l_both;
  int n_i, n_q, n_both;

  // parameter file

  task automatic read_params(input reg [8*256-1:0] path);
    int fd, count, index;
    reg [8*32-1:0] key;
    real value, second;
    int first_code, second_code;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $fatal(1, "no parameter file %s", path);
    end
    for (int s = 0; s < SLICES; s++) begin
      gon[s] = -1.0;
      ilim[s] = -1.0;
    end
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s", key);
      if (count != 1) break;
      if (key == "slice") begin
        count = $fscanf(fd, "%d %f %f", index, value, second);
        if (count != 3 || index < 0 || index >= SLICES) begin
          $fatal(1, "bad slice line for slice %0d", index);
        end
        gon[index] = value;
        ilim[index] = second;
      end else if (key == "code") begin
        count = $fscanf(fd, "%d %d", first_code, second_code);
        if (count != 2 || codes >= CODES || first_code < -15 || first_code > 15
            || second_code < -15 || second_code > 15) begin
          $fatal(1, "bad code line %0d", codes);
        end
        code_i[codes] = first_code;
        code_q[codes] = second_code;
        codes++;
      end else if (key == "cdrain_point") begin
        count = $fscanf(fd, "%f %f", value, second);
        if (count != 2 || cd_points >= POINTS || second <= 0.0
            || (cd_points > 0 && value <= cd_volts[cd_points - 1]))
          $fatal(1, "bad cdrain_point line %0d", cd_points);
        cd_volts[cd_points] = value;
        cd_farads[cd_points] = second;
        cd_points++;
      end else if (key == "cdrain_on_point") begin
        count = $fscanf(fd, "%f %f", value, second);
        if (count != 2 || on_points >= POINTS || (on_points > 0 && value <= on_volts[on_points - 1]))
          $fatal(1, "bad cdrain_on_point line %0d", on_points);
        on_volts[on_points] = value;
        on_farads[on_points] = second;
        on_points++;
      end else if (key == "window") begin
        count = $fscanf(fd, "%d %f %f", index, value, second);
        if (count != 3 || index < 0 || index > 3) begin
          $fatal(1, "bad window line");
        end
        open_at[index] = value;
        close_at[index] = second;
      end else if (key == "output") begin
        count = $fscanf(fd, "%s", record_path);
      end else begin
        count = $fscanf(fd, "%f", value);
        if (count != 1) begin
          $fatal(1, "no value for %s", key);
        end
        case (key)
          "fc": fc = value;
          "fs": fs = value;
          "steps": steps = longint'(value);
          "decimate": decimate = longint'(value);
          "vddpa": vddpa = value;
          "cdrain": cdrain = value;
          "lpri": lpri = value;
          "lsec": lsec = value;
          "kxf": kxf = value;
          "qwind": qwind = value;
          "cout": cout = value;
          "rload": rload = value;
          "edge": begin
            edge_rise = value;
            edge_fall = value;
          end
          "edge_rise": edge_rise = value;
          "edge_fall": edge_fall = value;
          "load_cycle": load_cycle = longint'(value);
          "tap_phase_i": tap_phase_i = value;
          "tap_phase_q": tap_phase_q = value;
          "lead_samples": lead_samples = longint'(value);
          "record_drain": record_drain = (value != 0.0);
          "record_samples": record_samples = longint'(value);
          default: begin
            $fatal(1, "unknown parameter %s", key);
          end
        endcase
      end
    end
    $fclose(fd);
    for (int s = 0; s < SLICES; s++)
      if (gon[s] <= 0.0 || ilim[s] <= 0.0) begin
        $fatal(1, "slice %0d has no positive gon and ilim", s);
      end
    if (codes == 0) begin
      $fatal(1, "no codes");
    end
  endtask

  // Network matrix: dx/dt = A x + b - e_drain i_switch / cdrain

  task automatic build_network(input real dt);
    real omega, rpri, rsec, m, det, gain, pivot, factor;
    real w[4][8];
    omega = 2.0 * PI * fc;
    rpri = omega * lpri / qwind;
    rsec = omega * lsec / qwind;
    m = kxf * $sqrt(lpri * lsec);
    det = lpri * lsec - m * m;
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 4; c++) a[r][c] = 0.0;

    // windings: [lpri m; m lsec] d(i)/dt = [vddpa - v_drain - rpri i_pri; -v_out - rsec i_sec]
    a[0][0] = -lsec * rpri / det;
    a[0][1] = m * rsec / det;
    a[0][2] = m / det;
    a[0][3] = -lsec / det;
    a[1][0] = m * rpri / det;
    a[1][1] = -lpri * rsec / det;
    a[1][2] = -lpri / det;
    a[1][3] = m / det;
    b[0] = lsec * vddpa / det;
    b[1] = -m * vddpa / det;

    // output shunt and load
    a[2][1] = 1.0 / cout;
    a[2][2] = -1.0 / (rload * cout);
    b[2] = 0.0;

    // drain
    a[3][0] = 1.0 / cdrain;
    b[3] = 0.0;

    // Gauss-Jordan inverse of I - 2/3 dt A
    gain = 2.0 / 3.0 * dt;
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 8; c++)
        w[r][c] = (c < 4) ? ((r == c ? 1.0 : 0.0) - gain * a[r][c]) : (c - 4 == r ? 1.0 : 0.0);
    for (int c = 0; c < 4; c++) begin
      pivot = w[c][c];
      for (int k = 0; k < 8; k++) w[c][k] = w[c][k] / pivot;
      for (int r = 0; r < 4; r++)
        if (r != c) begin
          factor = w[r][c];
          for (int k = 0; k < 8; k++) w[r][k] = w[r][k] - factor * w[c][k];
        end
    end
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 4; c++) p[r][c] = w[r][c + 4];
  endtask

  // Drain capacitance at a drain voltage, with every slice off or for each
  // conducting slice

  function automatic real capacitance(input real volts, input bit conducting);
    int points;
    real x0, y0, x1, y1;
    points = conducting ? on_points : cd_points;
    if (points == 0) return conducting ? 0.0 : cdrain;
    for (int k = 0; k < points; k++) begin
      x1 = conducting ? on_volts[k] : cd_volts[k];
      y1 = conducting ? on_farads[k] : cd_farads[k];
      if (volts <= x1) begin
        if (k == 0) return y1;
        return y0 + (y1 - y0) * (volts - x0) / (x1 - x0);
      end
      x0 = x1;
      y0 = y1;
    end
    return y1;
  endfunction

  // Conduction of a window at phase (cycles, 0 to 1): the switch gate's
  // share of its swing, a trapezoid whose 50 % points are the window's
  // edges. Conductance and limit scale with it.

  function automatic real wrap(input real phase);
    real result;
    result = phase - $floor(phase);
    if (result > 0.5) result = result - 1.0;
    return result;
  endfunction

  function automatic real clip(input real value);
    return value < 0.0 ? 0.0 : (value > 1.0 ? 1.0 : value);
  endfunction

  function automatic real window(input bit [1:0] index, input real phase);
    real rising, falling;
    rising = clip(wrap(phase - open_at[index]) / edge_rise + 0.5);
    falling = clip(wrap(close_at[index] - phase) / edge_fall + 0.5);
    return rising < falling ? rising : falling;
  endfunction

  // Sums over the slices on each path's taps

  task automatic sum_taps();
    g_i = 0.0; g_q = 0.0; g_both = 0.0;
    l_i = 0.0; l_q = 0.0; l_both = 0.0;
    n_i = 0; n_q = 0; n_both = 0;
    for (int s = 0; s < SLICES; s++) begin
      if (tap_i[s] && tap_q[s]) begin
        g_both += gon[s]; l_both += ilim[s]; n_both++;
      end else if (tap_i[s]) begin
        g_i += gon[s]; l_i += ilim[s]; n_i++;
      end else if (tap_q[s]) begin
        g_q += gon[s]; l_q += ilim[s]; n_q++;
      end
    end
  endtask

  // Tap k of every unit takes the enables of sample n (unit u on for u < |code|)

  task automatic load_taps(input bit path_q, input int k, input int n);
    int magnitude;
    magnitude = path_q ? code_q[n % codes] : code_i[n % codes];
    if (magnitude < 0) magnitude = -magnitude;
    for (int u = 0; u < UNITS; u++)
      if (path_q) tap_q[8 * u + k] = (u < magnitude);
      else tap_i[8 * u + k] = (u < magnitude);
  endtask

  // The sign is held through a zero magnitude

  task automatic load_sign(input bit path_q, input int n);
    int code;
    code = path_q ? code_q[n % codes] : code_i[n % codes];
    if (code != 0) begin
      if (path_q) negative_q = (code < 0);
      else negative_i = (code < 0);
    end
  endtask

  // ALI events of one path at carrier cycle c: each tap whose step falls in
  // this cycle, and the sign one step ahead of tap 0

  task automatic step_path(input bit path_q, input longint c, input longint per_sample, input longint stride);
    longint offset;
    for (int k = 0; k < 8; k++) begin
      offset = c - load_cycle - k * stride;
      if (offset >= 0 && offset % per_sample == 0)
        load_taps(path_q, k, int'(offset / per_sample));
    end
    offset = c - load_cycle + stride;
    if (offset >= 0 && offset % per_sample == 0)
      load_sign(path_q, int'(offset / per_sample));
  endtask

  // run

  initial begin
    reg [8*256-1:0] path;
    int fd;
    longint per_sample, stride, tap_step_i, tap_step_q, total, first, n, c;
    real dt, phase, f_i, f_q, f_both, g, l, c_drain, w_cap, w_switch, scale;
    real r[4], y[4], pd[4], x_new[4];
    real energy_pa;
    longint counted;

    if (!$value$plusargs("params=%s", path)) begin
      $fatal(1, "no +params=PATH");
    end
    read_params(path);

    per_sample = longint'($floor(fc / fs + 0.5));
    if (per_sample < 8 || per_sample % 8 != 0 || (per_sample * fs - fc) * (per_sample * fs - fc) > 1e-12 * fc * fc) begin
      $fatal(1, "fc/fs = %f is not a whole multiple of 8 carrier cycles", fc / fs);
    end
    if (steps % decimate != 0) begin
      $fatal(1, "steps %0d is not a multiple of decimate %0d", steps, decimate);
    end
    stride = per_sample / 8;
    dt = 1.0 / (fc * steps);
    if (cd_points > 0) cdrain = capacitance(vddpa, 0);
    build_network(dt);
    tap_step_i = longint'($floor(tap_phase_i * steps + 0.5));
    tap_step_q = longint'($floor(tap_phase_q * steps + 0.5));
    for (int k = 0; k < 4; k++) pd[k] = p[k][3];

    // from rest: drain at the supply, no current, every tap off
    for (int k = 0; k < 4; k++) x[k] = 0.0;
    x[3] = vddpa;
    for (int k = 0; k < 4; k++) x_old[k] = x[k];
    foreach (tap_i[s]) begin
      tap_i[s] = 0;
      tap_q[s] = 0;
    end
    sum_taps();

    total = (lead_samples + record_samples) * per_sample * steps;
    first = lead_samples * per_sample * steps;
    fd = $fopen(record_path, "w");
    if (fd == 0) begin
      $fatal(1, "cannot write %s", record_path);
    end
    if (record_drain) $fdisplay(fd, " time v(rfout) v(drain) i(switch) i(primary)");
    else $fdisplay(fd, " time v(rfout)");
    energy_pa = 0.0;
    counted = 0;

    for (n = 0; n < total; n++) begin
      c = n / steps;

      // taps and signs, each path at its own phase in the cycle
      if (n % steps == tap_step_i) begin
        step_path(0, c, per_sample, stride);
        sum_taps();
      end
      if (n % steps == tap_step_q) begin
        step_path(1, c, per_sample, stride);
        sum_taps();
      end

      // switch at the end of the step
      phase = real'((n + 1) % steps) / steps;
      f_i = window(negative_i ? 2 : 0, phase);
      f_q = window(negative_q ? 3 : 1, phase);
      f_both = f_i > f_q ? f_i : f_q;
      g = f_i * g_i + f_q * g_q + f_both * g_both;
      l = f_i * l_i + f_q * l_q + f_both * l_both;

      // BDF2 right-hand side
      for (int k = 0; k < 4; k++)
        r[k] = 4.0 / 3.0 * x[k] - 1.0 / 3.0 * x_old[k] + 2.0 / 3.0 * dt * b[k];
      for (int k = 0; k < 4; k++)
        y[k] = p[k][0] * r[0] + p[k][1] * r[1] + p[k][2] * r[2] + p[k][3] * r[3];

      // The drain row of the matrix changes with the drain capacitance,
      // taken at the last step's voltage, and with the switch, so the new
      // state is one rank-one update of the fixed inverse (Sherman-Morrison).
      // The switch is ohmic first; if that exceeds its limit it carries the
      // limit instead, which only raises the drain.
      c_drain = capacitance(x[3], 0);
      c_drain = c_drain + (f_i * n_i + f_q * n_q + f_both * n_both) * capacitance(x[3], 1);
      if (c_drain < 0.1 * cdrain) c_drain = 0.1 * cdrain;
      w_cap = -2.0 / 3.0 * dt * (1.0 / c_drain - 1.0 / cdrain);
      w_switch = 2.0 / 3.0 * dt * g / c_drain;
      scale = (w_cap * y[0] + w_switch * y[3]) / (1.0 + w_cap * pd[0] + w_switch * pd[3]);
      for (int k = 0; k < 4; k++)
        x_new[k] = y[k] - pd[k] * scale;
      if (g * x_new[3] > l) begin
        for (int k = 0; k < 4; k++)
          y[k] = y[k] - pd[k] * 2.0 / 3.0 * dt * l / c_drain;
        scale = w_cap * y[0] / (1.0 + w_cap * pd[0]);
        for (int k = 0; k < 4; k++)
          x_new[k] = y[k] - pd[k] * scale;
      end

      for (int k = 0; k < 4; k++) begin
        x_old[k] = x[k];
        x[k] = x_new[k];
      end

      // record
      if (n + 1 > first) begin
        energy_pa += vddpa * x[0];
        counted++;
        if ((n + 1) % decimate == 0) begin
          if (record_drain)
            $fdisplay(fd, " %.12e %.9e %.9e %.9e %.9e", real'(n + 1 - first) * dt, x[2], x[3],
                      g * x[3] < l ? g * x[3] : l, x[0]);
          else
            $fdisplay(fd, " %.12e %.9e", real'(n + 1 - first) * dt, x[2]);
        end
      end
    end
    $fclose(fd);
    $display("pdc_pa_mw = %.6f", 1e3 * energy_pa / counted);
    $display("model_steps = %0d", total);
    $finish;
  end

endmodule
