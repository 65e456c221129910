`timescale 1ps/1fs

module intquadvco #(
  parameter string tables = "",
  parameter real   q_tank_mismatch = 0.0,
  parameter real   step_ps = 1.0
) (
  input  logic en,
  input  logic band0,
  input  logic band1,
  input  logic band2,
  input  logic trim0,
  input  logic trim1,
  input  logic trim2,
  input  real  vtune,
  input  real  vdd,
  input  real  vss,
  output real  i_p,
  output real  i_n,
  output real  q_p,
  output real  q_n
);

  localparam int  codes = 8;
  localparam int  max_rows = 512;
  localparam int  max_columns = 8;
  localparam int  max_words = 16;
  localparam int  max_levels = 32;
  localparam int  max_points = 64;
  localparam int  scan_steps = 400;
  localparam real scan_reach = 4.0;
  localparam real pi = 3.14159265358979323846;
  localparam real key_tolerance = 1e-9;
  localparam real vtune_low = 0.0;
  localparam real vtune_high = 1.2;
  localparam real vtune_reference = 0.6;

  // tank.tbl columns as kept
  localparam int cap_column = 0, self_column = 1, coupling_column = 2, lag_column = 3;

  // operating point
  real  freq_hz, tank_amp_v, out_amp_v, iq_phase_deg, idd_a;
  real  lag_deg, m, q, nolag_hz;
  real  tank_amp_q_v, out_amp_q_v, vcm_v;
  logic running = 1'b0;
  logic loaded = 1'b0;

  // tables
  string folder;
  real   inductance, series_r;
  int    levels;
  real   level_v[max_levels];
  real   tank[codes][max_levels][4];
  real   g_tank[codes];
  int    vtune_points;
  real   vtune_v[max_points];
  real   dc_f[max_points][max_levels];
  real   i_tail[codes], i_supply[codes], i_supply_off;
  int    buffer_points;
  real   buffer_in[max_points], buffer_out[max_points], buffer_vcm[max_points];

  // table reader
  string table_path;
  int    row_count;
  int    row_line[max_rows];
  real   entry[max_rows][max_columns];
  string word[max_words];
  int    word_count;
  real   keys[max_points];
  int    key_count;
  bit    filled[max_points][max_levels];

  // present code, trim and vtune
  int  code;
  real k, vt;

  function automatic bit is_digit(input byte ch);
    return ch >= "0" && ch <= "9";
  endfunction

  function automatic bit is_number(input string text);
    int i, digits, n;
    n = text.len();
    i = 0;
    digits = 0;
    if (i < n && (text[i] == "+" || text[i] == "-")) i++;
    while (i < n && is_digit(text[i])) begin i++; digits++; end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == n;
  endfunction

  task automatic split(input string line);
    int   start;
    byte  ch;
    start = -1;
    word_count = 0;
    for (int i = 0; i <= line.len(); i++) begin
      ch = (i < line.len()) ? line[i] : " ";
      if (ch == " " || ch == 8'd9 || ch == 8'd10 || ch == 8'd13) begin
        if (start >= 0) begin
          if (word_count < max_words) word[word_count] = line.substr(start, i - 1);
          word_count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  // rows land in entry[][] in the order of columns, whatever the file's order
  task automatic read_table(input string name, input string columns);
    string expected[max_columns];
    int    order[max_columns];
    int    column_count, fd, line_number, header_read, position;
    string line, text;

    split(columns);
    column_count = word_count;
    for (int j = 0; j < column_count; j++) expected[j] = word[j];

    table_path = {folder, "/", name};
    fd = $fopen(table_path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open table", table_path);

    row_count = 0;
    header_read = 0;
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      split(line);
      if (word_count == 0) continue;
      text = word[0];
      if (text[0] == "#") continue;

      if (!header_read) begin
        for (int j = 0; j < column_count; j++) order[j] = -1;
        for (int w = 0; w < word_count; w++) begin
          text = "";
          if (w < max_words) text = word[w];
          position = -1;
          for (int j = 0; j < column_count; j++) if (text == expected[j]) position = j;
          if (position < 0) $fatal(1, "%s line %0d: extra column %s", table_path, line_number, text);
          if (order[position] >= 0) $fatal(1, "%s line %0d: column %s given twice", table_path, line_number, text);
          order[position] = w;
        end
        for (int j = 0; j < column_count; j++)
          if (order[j] < 0) $fatal(1, "%s line %0d: missing column %s", table_path, line_number, expected[j]);
        header_read = 1;
        continue;
      end

      if (word_count != column_count)
        $fatal(1, "%s line %0d: %0d values for %0d columns", table_path, line_number, word_count, column_count);
      if (row_count == max_rows) $fatal(1, "%s: more than %0d rows", table_path, max_rows);
      for (int j = 0; j < column_count; j++) begin
        text = word[order[j]];
        if (!is_number(text))
          $fatal(1, "%s line %0d: %s '%s' is not a number", table_path, line_number, expected[j], text);
        entry[row_count][j] = text.atoreal();
      end
      row_line[row_count] = line_number;
      row_count++;
    end
    $fclose(fd);

    if (!header_read) $fatal(1, "%s: no column names", table_path);
    if (row_count == 0) $fatal(1, "%s: no rows", table_path);
  endtask

  function automatic real magnitude(input real x);
    return x < 0 ? -x : x;
  endfunction

  function automatic bit near(input real a, input real b);
    return magnitude(a - b) <= key_tolerance;
  endfunction

  function automatic int whole(input int row, input int column, input string what, input int low, input int high);
    real value;
    value = entry[row][column];
    if (value != $rtoi(value) || value < low || value > high)
      $fatal(1, "%s line %0d: %s %g is not a whole number in %0d..%0d", table_path, row_line[row], what, value, low, high);
    return $rtoi(value);
  endfunction

  function automatic int key_index(input real value);
    for (int i = 0; i < key_count; i++) if (near(keys[i], value)) return i;
    return -1;
  endfunction

  function automatic int level_index(input real amp);
    for (int i = 0; i < levels; i++) if (near(level_v[i], amp)) return i;
    return -1;
  endfunction

  // distinct values of one column, ascending
  task automatic collect_keys(input int column);
    int  i;
    real value;
    key_count = 0;
    for (int r = 0; r < row_count; r++) begin
      value = entry[r][column];
      if (key_index(value) < 0) begin
        if (key_count == max_points) $fatal(1, "%s: more than %0d distinct values", table_path, max_points);
        i = key_count;
        while (i > 0 && keys[i - 1] > value) begin
          keys[i] = keys[i - 1];
          i--;
        end
        keys[i] = value;
        key_count++;
      end
    end
  endtask

  task automatic clear_filled();
    for (int p = 0; p < max_points; p++)
      for (int l = 0; l < max_levels; l++) filled[p][l] = 0;
  endtask

  task automatic load_inductor();
    read_table("inductor.tbl", "freq_hz l_h rs_ohm");
    if (row_count != 1) $fatal(1, "%s: %0d rows, one expected", table_path, row_count);
    inductance = entry[0][1];
    series_r = entry[0][2];
    if (inductance <= 0 || series_r < 0) $fatal(1, "%s: l_h must be positive and rs_ohm not negative", table_path);
  endtask

  task automatic load_tank();
    int c, l;
    read_table("tank.tbl", "code amp_v freq_hz c_f g_s yc_s lag_deg");
    collect_keys(1);
    if (key_count < 2) $fatal(1, "%s: fewer than two amplitude levels", table_path);
    if (key_count > max_levels) $fatal(1, "%s: more than %0d amplitude levels", table_path, max_levels);
    levels = key_count;
    for (int i = 0; i < levels; i++) level_v[i] = keys[i];

    clear_filled();
    for (int r = 0; r < row_count; r++) begin
      c = whole(r, 0, "code", 0, codes - 1);
      l = level_index(entry[r][1]);
      if (filled[c][l]) $fatal(1, "%s line %0d: code %0d at amp_v %g given twice", table_path, row_line[r], c, entry[r][1]);
      filled[c][l] = 1;
      tank[c][l][cap_column] = entry[r][3];
      tank[c][l][self_column] = entry[r][4];
      tank[c][l][coupling_column] = entry[r][5];
      tank[c][l][lag_column] = entry[r][6];
    end
    for (c = 0; c < codes; c++)
      for (l = 0; l < levels; l++)
        if (!filled[c][l]) $fatal(1, "%s: missing code %0d at amp_v %g", table_path, c, level_v[l]);
  endtask

  task automatic load_loss();
    int c;
    read_table("loss.tbl", "code g_tank_s");
    clear_filled();
    for (int r = 0; r < row_count; r++) begin
      c = whole(r, 0, "code", 0, codes - 1);
      if (filled[c][0]) $fatal(1, "%s line %0d: code %0d given twice", table_path, row_line[r], c);
      filled[c][0] = 1;
      g_tank[c] = entry[r][1];
    end
    for (c = 0; c < codes; c++) if (!filled[c][0]) $fatal(1, "%s: missing code %0d", table_path, c);
  endtask

  task automatic load_varactor();
    int p, l;
    read_table("varactor.tbl", "vtune_v amp_v dc_f");
    collect_keys(0);
    if (key_count < 2) $fatal(1, "%s: fewer than two vtune_v values", table_path);
    if (key_index(vtune_reference) < 0) $fatal(1, "%s: no rows at vtune_v %g", table_path, vtune_reference);
    vtune_points = key_count;
    for (int i = 0; i < vtune_points; i++) vtune_v[i] = keys[i];

    clear_filled();
    for (int r = 0; r < row_count; r++) begin
      p = key_index(entry[r][0]);
      l = level_index(entry[r][1]);
      if (l < 0) $fatal(1, "%s line %0d: amp_v %g is not a level of tank.tbl", table_path, row_line[r], entry[r][1]);
      if (filled[p][l]) $fatal(1, "%s line %0d: vtune_v %g at amp_v %g given twice", table_path, row_line[r], entry[r][0], entry[r][1]);
      filled[p][l] = 1;
      dc_f[p][l] = entry[r][2];
    end
    for (p = 0; p < vtune_points; p++)
      for (l = 0; l < levels; l++)
        if (!filled[p][l]) $fatal(1, "%s: missing vtune_v %g at amp_v %g", table_path, vtune_v[p], level_v[l]);
  endtask

  task automatic load_bias();
    int enable, t;
    bit off_found;
    read_table("bias.tbl", "en trim i_tail_a i_supply_a");
    clear_filled();
    off_found = 0;
    for (int r = 0; r < row_count; r++) begin
      enable = whole(r, 0, "en", 0, 1);
      t = whole(r, 1, "trim", 0, codes - 1);
      if (enable == 0) begin
        if (t != 4) $fatal(1, "%s line %0d: en 0 is given at trim 4 only", table_path, row_line[r]);
        if (off_found) $fatal(1, "%s line %0d: en 0 given twice", table_path, row_line[r]);
        off_found = 1;
        i_supply_off = entry[r][3];
      end else begin
        if (filled[t][0]) $fatal(1, "%s line %0d: trim %0d given twice", table_path, row_line[r], t);
        filled[t][0] = 1;
        i_tail[t] = entry[r][2];
        i_supply[t] = entry[r][3];
      end
    end
    for (t = 0; t < codes; t++) if (!filled[t][0]) $fatal(1, "%s: missing trim %0d with en 1", table_path, t);
    if (!off_found) $fatal(1, "%s: missing en 0", table_path);
    if (i_tail[4] <= 0) $fatal(1, "%s: i_tail_a at trim 4 must be positive", table_path);
  endtask

  task automatic load_buffer();
    int p;
    read_table("buffer.tbl", "amp_in_v amp_out_v vcm_v");
    collect_keys(0);
    if (key_count != row_count) $fatal(1, "%s: an amp_in_v value is given twice", table_path);
    if (key_count < 2) $fatal(1, "%s: fewer than two rows", table_path);
    buffer_points = key_count;
    for (int r = 0; r < row_count; r++) begin
      p = key_index(entry[r][0]);
      buffer_in[p] = entry[r][0];
      buffer_out[p] = entry[r][1];
      buffer_vcm[p] = entry[r][2];
    end
  endtask

  // interpolation
  function automatic real blend(input real x, input real x0, input real x1, input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // end segments extend outside the levels
  function automatic int level_segment(input real amp);
    int i;
    i = 0;
    while (i < levels - 2 && amp > level_v[i + 1]) i++;
    return i;
  endfunction

  function automatic real tank_at(input int column, input real amp);
    int i;
    i = level_segment(amp);
    return blend(amp, level_v[i], level_v[i + 1], tank[code][i][column], tank[code][i + 1][column]);
  endfunction

  function automatic real varactor_at(input real amp);
    int  i, p;
    real low, high;
    i = level_segment(amp);
    p = 0;
    while (p < vtune_points - 2 && vt > vtune_v[p + 1]) p++;
    low = blend(amp, level_v[i], level_v[i + 1], dc_f[p][i], dc_f[p][i + 1]);
    high = blend(amp, level_v[i], level_v[i + 1], dc_f[p + 1][i], dc_f[p + 1][i + 1]);
    return blend(vt, vtune_v[p], vtune_v[p + 1], low, high);
  endfunction

  // held at the end points, because the buffer limits
  function automatic real buffer_at(input int column, input real amp);
    int i;
    if (amp <= buffer_in[0]) return column ? buffer_vcm[0] : buffer_out[0];
    if (amp >= buffer_in[buffer_points - 1])
      return column ? buffer_vcm[buffer_points - 1] : buffer_out[buffer_points - 1];
    i = 0;
    while (amp > buffer_in[i + 1]) i++;
    if (column) return blend(amp, buffer_in[i], buffer_in[i + 1], buffer_vcm[i], buffer_vcm[i + 1]);
    return blend(amp, buffer_in[i], buffer_in[i + 1], buffer_out[i], buffer_out[i + 1]);
  endfunction

  // tank terms at the present code, trim and vtune
  function automatic real capacitance(input real amp);
    return tank_at(cap_column, amp) + varactor_at(amp);
  endfunction

  function automatic real self_conductance(input real amp);
    return g_tank[code] + k * (tank_at(self_column, amp) - g_tank[code]);
  endfunction

  function automatic real coupling(input real amp);
    return k * tank_at(coupling_column, amp);
  endfunction

  function automatic real lag_rad(input real amp);
    return tank_at(lag_column, amp) * pi / 180.0;
  endfunction

  function automatic real inductor_g(input real w);
    return series_r / (series_r * series_r + w * w * inductance * inductance);
  endfunction

  function automatic real inductor_b(input real w);
    return -w * inductance / (series_r * series_r + w * w * inductance * inductance);
  endfunction

  // imaginary part of the balance, 0 where the tank has no resonance
  function automatic real balance_w(input real amp);
    real c, b, w, den, error, slope, dw;
    c = capacitance(amp);
    if (c <= 0) return 0.0;
    b = coupling(amp) * $cos(lag_rad(amp));
    w = (b + $sqrt(b * b + 4.0 * c / inductance)) / (2.0 * c);
    if (series_r == 0) return w;
    for (int n = 0; n < 60; n++) begin
      den = series_r * series_r + w * w * inductance * inductance;
      error = w * c - b - w * inductance / den;
      slope = c - inductance * (series_r * series_r - w * w * inductance * inductance) / (den * den);
      if (slope <= 0) return 0.0;
      dw = error / slope;
      w = w - dw;
      if (w <= 0) return 0.0;
      if (magnitude(dw) < 1e-14 * w) return w;
    end
    return 0.0;
  endfunction

  // real part of the balance; a tank without a resonance counts as heavily damped
  function automatic real balance_g(input real amp);
    real w;
    w = balance_w(amp);
    if (w <= 0) return 1.0;
    return self_conductance(amp) - coupling(amp) * $sin(lag_rad(amp)) + inductor_g(w);
  endfunction

  // two tanks, Q tank capacitance scaled by 1 + q_tank_mismatch, each at its own amplitude.
  // Y_c is taken at the mean of the two amplitudes, because the table holds it for equal swings.
  task automatic two_tank_error(input real w, input real amp_i, input real amp_q,
                                output real error_re, output real error_im, output real error_amp,
                                output real phase_deg);
    real yi_re, yi_im, yq_re, yq_im, yc, phi, yc_re, yc_im, norm, ratio_re, ratio_im;
    yi_re = self_conductance(amp_i) + inductor_g(w);
    yi_im = w * capacitance(amp_i) + inductor_b(w);
    yq_re = self_conductance(amp_q) + inductor_g(w);
    yq_im = w * capacitance(amp_q) * (1.0 + q_tank_mismatch) + inductor_b(w);
    yc = coupling(0.5 * (amp_i + amp_q));
    phi = lag_rad(0.5 * (amp_i + amp_q));
    yc_re = yc * $cos(phi);
    yc_im = -yc * $sin(phi);

    norm = yc * yc;
    error_re = (yi_re * yq_re - yi_im * yq_im + yc_re * yc_re - yc_im * yc_im) / norm;
    error_im = (yi_re * yq_im + yi_im * yq_re + 2.0 * yc_re * yc_im) / norm;
    error_amp = (amp_i * $sqrt(yi_re * yi_re + yi_im * yi_im) - amp_q * yc) / (yc * tank_amp_v);

    // V_Q / V_I = -Y_I / Y_c
    ratio_re = -(yi_re * yc_re + yi_im * yc_im) / norm;
    ratio_im = -(yi_im * yc_re - yi_re * yc_im) / norm;
    phase_deg = -$atan2(ratio_im, ratio_re) * 180.0 / pi;
  endtask

  function automatic real det3(input real a11, input real a12, input real a13,
                               input real a21, input real a22, input real a23,
                               input real a31, input real a32, input real a33);
    return a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31);
  endfunction

  // newton from the symmetric solution, which keeps to the root with Q lagging
  task automatic solve_two_tanks();
    real x[3], f[3], g[3], jac[3][3], step[3], h, d, phase_deg, worst;
    bit  converged;
    x[0] = 2.0 * pi * freq_hz;
    x[1] = tank_amp_v;
    x[2] = tank_amp_v;
    converged = 0;
    for (int n = 0; n < 50 && !converged; n++) begin
      two_tank_error(x[0], x[1], x[2], f[0], f[1], f[2], phase_deg);
      for (int j = 0; j < 3; j++) begin
        h = 1e-7 * x[j];
        x[j] = x[j] + h;
        two_tank_error(x[0], x[1], x[2], g[0], g[1], g[2], phase_deg);
        x[j] = x[j] - h;
        for (int i = 0; i < 3; i++) jac[i][j] = (g[i] - f[i]) / h;
      end
      d = det3(jac[0][0], jac[0][1], jac[0][2], jac[1][0], jac[1][1], jac[1][2], jac[2][0], jac[2][1], jac[2][2]);
      if (d == 0) break;
      step[0] = -det3(f[0], jac[0][1], jac[0][2], f[1], jac[1][1], jac[1][2], f[2], jac[2][1], jac[2][2]) / d;
      step[1] = -det3(jac[0][0], f[0], jac[0][2], jac[1][0], f[1], jac[1][2], jac[2][0], f[2], jac[2][2]) / d;
      step[2] = -det3(jac[0][0], jac[0][1], f[0], jac[1][0], jac[1][1], f[1], jac[2][0], jac[2][1], f[2]) / d;
      worst = 0;
      for (int j = 0; j < 3; j++) begin
        x[j] = x[j] + step[j];
        if (x[j] <= 0) x[j] = 0.5 * (x[j] - step[j]);
        if (magnitude(step[j]) / x[j] > worst) worst = magnitude(step[j]) / x[j];
      end
      converged = worst < 1e-12;
    end
    if (!converged) begin
      $warning("%m: code %0d: two-tank balance with mismatch %g did not converge, quadrature kept at 90 degrees",
               code, q_tank_mismatch);
      return;
    end
    two_tank_error(x[0], x[1], x[2], f[0], f[1], f[2], phase_deg);
    freq_hz = x[0] / (2.0 * pi);
    tank_amp_v = x[1];
    tank_amp_q_v = x[2];
    iq_phase_deg = phase_deg;
  endtask

  task automatic rest();
    running = 1'b0;
    freq_hz = 0;
    tank_amp_v = 0;
    tank_amp_q_v = 0;
    out_amp_v = 0;
    out_amp_q_v = 0;
    iq_phase_deg = 0;
    lag_deg = 0;
    m = 0;
    q = 0;
    nolag_hz = 0;
  endtask

  task automatic operate();
    int  trim;
    real low, high, middle, amp, c, w0, g_total, g_core;
    bit  found;

    if ((^{en, band2, band1, band0, trim2, trim1, trim0}) === 1'bx || !en) begin
      idd_a = i_supply_off;
      rest();
      return;
    end
    code = {band2, band1, band0};
    trim = {trim2, trim1, trim0};
    k = i_tail[trim] / i_tail[4];
    vt = vtune < vtune_low ? vtune_low : vtune > vtune_high ? vtune_high : vtune;
    idd_a = i_supply[trim];

    // amplitude: first zero of the real part, growing from rest.
    // The scan stops at four times the top level, past which the linear extension means little.
    if (balance_g(0.0) >= 0) begin
      rest();
      return;
    end
    low = 0.0;
    high = 0.0;
    found = 0;
    for (int i = 1; i <= scan_steps && !found; i++) begin
      high = scan_reach * level_v[levels - 1] * i / scan_steps;
      if (balance_g(high) >= 0) found = 1;
      else low = high;
    end
    if (!found) begin
      $warning("%m: code %0d: no amplitude limit up to %g V, taken as not oscillating", code, high);
      rest();
      return;
    end
    for (int n = 0; n < 100 && high - low > 1e-13; n++) begin
      middle = 0.5 * (low + high);
      if (balance_g(middle) >= 0) high = middle;
      else low = middle;
    end
    amp = 0.5 * (low + high);

    running = 1'b1;
    tank_amp_v = amp;
    tank_amp_q_v = amp;
    freq_hz = balance_w(amp) / (2.0 * pi);
    iq_phase_deg = 90.0;
    if (q_tank_mismatch != 0 && coupling(amp) != 0) solve_two_tanks();

    // quadrature offset terms at the I tank
    amp = tank_amp_v;
    c = capacitance(amp);
    w0 = 1.0 / (inductance * c) - (series_r / inductance) ** 2;
    w0 = w0 > 0 ? $sqrt(w0) : 0.0;
    g_total = g_tank[code] + inductor_g(w0);
    g_core = g_tank[code] - self_conductance(amp);
    lag_deg = lag_rad(amp) * 180.0 / pi;
    m = coupling(amp) / g_core;
    q = w0 * c / g_total;
    nolag_hz = w0 * (1.0 + m / (2.0 * q)) / (2.0 * pi);

    out_amp_v = buffer_at(0, tank_amp_v);
    out_amp_q_v = buffer_at(0, tank_amp_q_v);
    vcm_v = buffer_at(1, tank_amp_v);
  endtask

  initial begin
    if (!$value$plusargs("tables=%s", folder)) folder = tables;
    if (folder == "") $fatal(1, "%m: no table folder, give +tables=DIR");
    load_inductor();
    load_tank();
    load_loss();
    load_varactor();
    load_bias();
    load_buffer();
    loaded = 1'b1;
  end

  // a level wait, so a change made at time 0 before the tables are read is not lost
  always begin
    wait (loaded);
    operate();
    @(en, band0, band1, band2, trim0, trim1, trim2, vtune);
  end

  // phase is integrated, so it stays continuous across a change of frequency
  real phase_cycles = 0.0;
  real i_diff, q_diff;

  initial forever begin
    if (running) begin
      i_diff = out_amp_v * $sin(2.0 * pi * phase_cycles);
      q_diff = out_amp_q_v * $sin(2.0 * pi * phase_cycles - iq_phase_deg * pi / 180.0);
      i_p = vss + vcm_v + 0.5 * i_diff;
      i_n = vss + vcm_v - 0.5 * i_diff;
      q_p = vss + vcm_v + 0.5 * q_diff;
      q_n = vss + vcm_v - 0.5 * q_diff;
    end else begin
      i_p = vdd;
      i_n = vdd;
      q_p = vdd;
      q_n = vdd;
    end
    #(step_ps);
    phase_cycles = phase_cycles + freq_hz * step_ps * 1e-12;
    phase_cycles = phase_cycles - $floor(phase_cycles);
  end

endmodule
