`timescale 1ps/1fs

module model_report;
  logic       en = 1'b1;
  logic [2:0] band = 3'd4;
  logic [2:0] trim = 3'd4;
  real        vtune = 0.6;
  real        vdd = 1.2;
  real        vss = 0.0;
  real        i_p, i_n, q_p, q_n;
  real        vt0_hz, vt1p2_hz;

  intquadvco vco (
    .en(en), .band0(band[0]), .band1(band[1]), .band2(band[2]),
    .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]),
    .vtune(vtune), .vdd(vdd), .vss(vss),
    .i_p(i_p), .i_n(i_n), .q_p(q_p), .q_n(q_n)
  );

  task automatic set_point(input int code, input real volts);
    band = code;
    vtune = volts;
    #1;
  endtask

  initial begin
    #1;

    // bands at trim 4
    for (int code = 0; code < 8; code++) begin
      set_point(code, 0.0);
      vt0_hz = vco.freq_hz;
      set_point(code, 1.2);
      vt1p2_hz = vco.freq_hz;
      set_point(code, 0.6);
      $display("code%0d_freq_ghz = %.6f", code, vco.freq_hz / 1e9);
      $display("code%0d_vt0_ghz = %.6f", code, vt0_hz / 1e9);
      $display("code%0d_vt1p2_ghz = %.6f", code, vt1p2_hz / 1e9);
      $display("code%0d_amp_v = %.6f", code, vco.tank_amp_v);
      $display("code%0d_lag_deg = %.4f", code, vco.lag_deg);
      $display("code%0d_m = %.6f", code, vco.m);
      $display("code%0d_q = %.6f", code, vco.q);
      $display("code%0d_nolag_ghz = %.6f", code, vco.nolag_hz / 1e9);
    end

    // outputs at band 4
    set_point(4, 0.6);
    $display("out_amp_v = %.6f", vco.out_amp_v);
    $display("idd_ma = %.6f", vco.idd_a * 1e3);
    $display("iq_phase_deg = %.6f", vco.iq_phase_deg);

    if ($test$plusargs("curves"))
      for (int code = 0; code < 8; code++)
        for (int step = 0; step <= 24; step++) begin
          set_point(code, 0.05 * step);
          $display("curve code %0d vtune %.2f freq_ghz %.6f", code, vtune, vco.freq_hz / 1e9);
        end

    $finish(0);
  end
endmodule
