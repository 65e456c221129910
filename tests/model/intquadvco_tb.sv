`timescale 1ps/1fs

module intquadvco_tb;
  parameter real q_tank_mismatch = 0.0;
  parameter real settle_ps = 1000.0;
  parameter real window_ps = 20000.0;

  logic       en = 1'b1;
  logic [2:0] band = 3'd4, trim = 3'd4;
  real        vtune = 0.6, vdd = 1.2, vss = 0.0;
  real        i_p, i_n, q_p, q_n;

  intquadvco #(.q_tank_mismatch(q_tank_mismatch)) dut (
    .en(en), .band0(band[0]), .band1(band[1]), .band2(band[2]),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]),
    .vtune(vtune), .vdd(vdd), .vss(vss),
    .i_p(i_p), .i_n(i_n), .q_p(q_p), .q_n(q_n)
  );

  // measurement over the window
  logic measuring = 1'b0;
  bit   have_last = 0;
  real  last_t, last_i, last_q, now, i_diff, q_diff, crossing;
  int   i_crossings = 0, q_crossings = 0;
  real  first_i_crossing, last_i_crossing, q_delay_sum = 0.0;
  real  period_min = 1e30, period_max = 0.0;
  real  peak = 0.0, flat = 0.0, jump = 0.0, mean_sum = 0.0;
  int   samples = 0;

  function automatic real magnitude(input real x);
    return x < 0 ? -x : x;
  endfunction

  task automatic sample();
    now = $realtime;
    i_diff = i_p - i_n;
    q_diff = q_p - q_n;
    if (measuring) begin
      samples++;
      mean_sum += 0.5 * (i_p + i_n);
      if (magnitude(i_diff) > peak) peak = magnitude(i_diff);
      if (magnitude(i_p - vdd) > flat) flat = magnitude(i_p - vdd);
      if (magnitude(i_n - vdd) > flat) flat = magnitude(i_n - vdd);
      if (magnitude(q_p - vdd) > flat) flat = magnitude(q_p - vdd);
      if (magnitude(q_n - vdd) > flat) flat = magnitude(q_n - vdd);
      if (have_last) begin
        if (magnitude(i_diff - last_i) > jump) jump = magnitude(i_diff - last_i);
        if (last_i < 0 && i_diff >= 0) begin
          crossing = last_t + (now - last_t) * last_i / (last_i - i_diff);
          if (i_crossings == 0) first_i_crossing = crossing;
          else begin
            if (crossing - last_i_crossing < period_min) period_min = crossing - last_i_crossing;
            if (crossing - last_i_crossing > period_max) period_max = crossing - last_i_crossing;
          end
          last_i_crossing = crossing;
          i_crossings++;
        end
        if (last_q < 0 && q_diff >= 0 && i_crossings > 0) begin
          crossing = last_t + (now - last_t) * last_q / (last_q - q_diff);
          q_delay_sum += crossing - last_i_crossing;
          q_crossings++;
        end
      end
    end
    have_last = measuring;
    last_t = now;
    last_i = i_diff;
    last_q = q_diff;
  endtask

  // half a model step late, so every sample sees settled outputs
  initial begin
    #(0.5 * dut.step_ps);
    forever begin
      sample();
      #(dut.step_ps);
    end
  end

  int  value;
  real volts, vtune_after, crossing_hz;

  initial begin
    if ($value$plusargs("band=%d", value)) band = value;
    if ($value$plusargs("trim=%d", value)) trim = value;
    if ($value$plusargs("en=%d", value)) en = value;
    if ($value$plusargs("vtune=%f", volts)) vtune = volts;

    #(settle_ps);
    measuring = 1'b1;
    if ($value$plusargs("vtune_after=%f", vtune_after)) begin
      #(0.5 * window_ps);
      vtune = vtune_after;
      #(0.5 * window_ps);
    end else begin
      #(window_ps);
    end
    measuring = 1'b0;

    crossing_hz = i_crossings > 1 ? (i_crossings - 1) / ((last_i_crossing - first_i_crossing) * 1e-12) : 0.0;
    $display("freq_hz = %.12g", dut.freq_hz);
    $display("tank_amp_v = %.12g", dut.tank_amp_v);
    $display("tank_amp_q_v = %.12g", dut.tank_amp_q_v);
    $display("out_amp_v = %.12g", dut.out_amp_v);
    $display("iq_phase_deg = %.12g", dut.iq_phase_deg);
    $display("idd_a = %.12g", dut.idd_a);
    $display("lag_deg = %.12g", dut.lag_deg);
    $display("m = %.12g", dut.m);
    $display("q = %.12g", dut.q);
    $display("nolag_hz = %.12g", dut.nolag_hz);
    $display("crossings = %0d", i_crossings);
    $display("crossing_freq_hz = %.12g", crossing_hz);
    $display("crossing_iq_deg = %.12g", q_crossings ? q_delay_sum / q_crossings * 1e-12 * crossing_hz * 360.0 : 0.0);
    $display("period_min_s = %.12g", i_crossings > 1 ? period_min * 1e-12 : 0.0);
    $display("period_max_s = %.12g", i_crossings > 1 ? period_max * 1e-12 : 0.0);
    $display("peak_diff_v = %.12g", peak);
    $display("mean_v = %.12g", samples ? mean_sum / samples : 0.0);
    $display("flat_dev_v = %.12g", flat);
    $display("max_jump_v = %.12g", jump);
    $finish(0);
  end
endmodule
