`timescale 1ns / 1ps

module model_top;
  localparam int BANDS = 5;
  localparam int COUNT = 176;

  string names[COUNT];
  real values[COUNT];
  bit seen[COUNT];

  `include "parameters.svh"
  `include "gain_table.svh"
  `include "model_parameters.svh"

  // parameters as the equations use them
  real coefficient_re[BANDS * 3], coefficient_im[BANDS * 3], pin_over_emf[BANDS];
  real reference_hz, zero_hz, low_hz, low_q, high_hz, high_q, settle_s, noise_device, noise_source;

  logic [2:0] code_a = 3'd4, code_b = 3'd4, code_c = 3'd4;
  real emf_re[BANDS], pin_re[BANDS], pin_im[BANDS], out_re[BANDS], out_im[BANDS];
  real if_hz, droop_hz, h_re, h_im, droop_re, droop_im, now_s = 0.0;

  real target_a_re, target_a_im, target_b_re, target_b_im, target_c_re, target_c_im;
  real gain_a_re, gain_a_im, gain_b_re, gain_b_im, gain_c_re, gain_c_im;

  task automatic retarget();
    gain_at(0, code_a, code_b, code_c, target_a_re, target_a_im);
    gain_at(1, code_a, code_b, code_c, target_b_re, target_b_im);
    gain_at(2, code_a, code_b, code_c, target_c_re, target_c_im);
  endtask

  settling_gain settle_a (.target_re(target_a_re), .target_im(target_a_im), .settle_s(settle_s), .now_s(now_s),
                          .gain_re(gain_a_re), .gain_im(gain_a_im));
  settling_gain settle_b (.target_re(target_b_re), .target_im(target_b_im), .settle_s(settle_s), .now_s(now_s),
                          .gain_re(gain_b_re), .gain_im(gain_b_im));
  settling_gain settle_c (.target_re(target_c_re), .target_im(target_c_im), .settle_s(settle_s), .now_s(now_s),
                          .gain_re(gain_c_re), .gain_im(gain_c_im));

  // the five bands
  for (genvar band = 0; band < BANDS; band++) begin : bands
    real band_pin_re, band_pin_im, band_out_re, band_out_im;
    harmonic_band mode (
      .emf_re(emf_re[band]), .emf_im(0.0), .pin_over_emf(pin_over_emf[band]),
      .gain_a_re(gain_a_re), .gain_a_im(gain_a_im), .gain_b_re(gain_b_re), .gain_b_im(gain_b_im),
      .gain_c_re(gain_c_re), .gain_c_im(gain_c_im),
      .coefficient_a_re(coefficient_re[3 * band]), .coefficient_a_im(coefficient_im[3 * band]),
      .coefficient_b_re(coefficient_re[3 * band + 1]), .coefficient_b_im(coefficient_im[3 * band + 1]),
      .coefficient_c_re(coefficient_re[3 * band + 2]), .coefficient_c_im(coefficient_im[3 * band + 2]),
      .pin_re(band_pin_re), .pin_im(band_pin_im), .out_re(band_out_re), .out_im(band_out_im));
    always @* begin
      pin_re[band] = band_pin_re;
      pin_im[band] = band_pin_im;
      out_re[band] = band_out_re;
      out_im[band] = band_out_im;
    end
  end

  if_response response (.frequency(if_hz), .reference(reference_hz), .zero_hz(zero_hz), .low_hz(low_hz), .low_q(low_q),
                        .high_hz(high_hz), .high_q(high_q), .out_re(h_re), .out_im(h_im));
  if_response droop (.frequency(droop_hz), .reference(reference_hz), .zero_hz(zero_hz), .low_hz(low_hz), .low_q(low_q),
                     .high_hz(high_hz), .high_q(high_q), .out_re(droop_re), .out_im(droop_im));

  // seeded noise for records
  int seed = 1;
  bit draw = 1'b0;
  real density, period_s = 1e-9, noise;
  if_noise source (.density(density), .period_s(period_s), .seed(seed), .draw(draw), .value(noise));

  function automatic real size(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  task automatic take_parameters();
    for (int band = 0; band < BANDS; band++) begin
      for (int path = 0; path < 3; path++) begin
        coefficient_re[3 * band + path] = value_of($sformatf("coefficient_%0d_%s_re", harmonic_of(band), path_of(path)));
        coefficient_im[3 * band + path] = value_of($sformatf("coefficient_%0d_%s_im", harmonic_of(band), path_of(path)));
      end
      pin_over_emf[band] = value_of($sformatf("pin_over_emf_%0d", harmonic_of(band)));
    end
    take_gains();
    reference_hz = value_of("if_reference_hz");
    zero_hz = value_of("if_zero_hz");
    low_hz = value_of("if_low_hz");
    low_q = value_of("if_low_q");
    high_hz = value_of("if_high_hz");
    high_q = value_of("if_high_q");
    settle_s = value_of("settle_s");
    noise_device = value_of("noise_device");
    noise_source = value_of("noise_source");
    if (!(reference_hz > 0.0 && low_hz > 0.0 && low_q > 0.0 && high_hz > 0.0 && high_q > 0.0 && settle_s > 0.0))
      $fatal(1, "a frequency, Q or time constant of the IF response is not positive");
    if (!(noise_device >= 0.0 && noise_source >= 0.0))
      $fatal(1, "a noise density is negative");
  endtask

  string record, codes = "444", after = "";
  int handle, samples = 0, band_index = 2, harmonic = 3;
  real change_ns = -1.0, period_ns = 1.0, output_value, turn, out_sum_re, out_sum_im;

  initial begin
    name_parameters();
    read_parameters();
    take_parameters();

    if_hz = reference_hz;
    droop_hz = 4.5e6;
    void'($value$plusargs("if_hz=%f", if_hz));
    void'($value$plusargs("droop_hz=%f", droop_hz));
    void'($value$plusargs("codes=%s", codes));
    {code_a, code_b, code_c} = {digit(codes, 0), digit(codes, 1), digit(codes, 2)};
    retarget();
    foreach (emf_re[band])
      emf_re[band] = 1.0;
    #1;

    // phasors at the IF, each band's output turned by the IF response
    $display("cg_db = %.6f", db(size(out_re[2], out_im[2]) * size(h_re, h_im) / size(pin_re[2], pin_im[2])));
    $display("cg_emf_db = %.6f", db(size(out_re[2], out_im[2]) * size(h_re, h_im)));
    $display("rejection_db = %.6f", db(size(out_re[2], out_im[2]) / size(out_re[0], out_im[0])));
    $display("band_2_db = %.6f", db(size(out_re[1], out_im[1]) / size(out_re[2], out_im[2])));
    $display("band_5_db = %.6f", db(size(out_re[3], out_im[3]) / size(out_re[2], out_im[2])));
    $display("band_9_db = %.6f", db(size(out_re[4], out_im[4]) / size(out_re[2], out_im[2])));
    $display("droop_db = %.6f", db(size(h_re, h_im) / size(droop_re, droop_im)));
    density = noise_device + noise_source * (out_re[2] ** 2 + out_im[2] ** 2) * (h_re ** 2 + h_im ** 2);
    $display("out_noise_nv = %.6f", 1e9 * $sqrt(density));

    if ($value$plusargs("record=%s", record)) begin
      void'($value$plusargs("samples=%d", samples));
      void'($value$plusargs("period_ns=%f", period_ns));
      void'($value$plusargs("seed=%d", seed));
      void'($value$plusargs("band=%d", harmonic));
      void'($value$plusargs("change_ns=%f", change_ns));
      void'($value$plusargs("after=%s", after));
      band_index = -1;
      for (int band = 0; band < BANDS; band++)
        if (harmonic_of(band) == harmonic)
          band_index = band;
      if (band_index < 0 || samples < 1 || !(period_ns > 0.0))
        $fatal(1, "a record needs a band of 1, 2, 3, 5 or 9, a sample count and a period");
      foreach (emf_re[band])
        emf_re[band] = band == band_index ? 1.0 : 0.0;
      period_s = 1e-9 * period_ns;
      handle = $fopen(record, "w");
      if (handle == 0)
        $fatal(1, "cannot write %s", record);
      $fwrite(handle, "time if_out\n");

      for (int index = 0; index < samples; index++) begin
        now_s = index * period_s;
        if (change_ns >= 0.0 && now_s >= 1e-9 * change_ns && after != "") begin
          {code_a, code_b, code_c} = {digit(after, 0), digit(after, 1), digit(after, 2)};
          retarget();
          after = "";
        end
        draw = 1'b1;
        #0.001;
        draw = 1'b0;
        turn = 2.0 * 3.14159265358979323846 * if_hz * now_s;
        out_sum_re = out_re[band_index] * h_re - out_im[band_index] * h_im;
        out_sum_im = out_re[band_index] * h_im + out_im[band_index] * h_re;
        output_value = out_sum_re * $cos(turn) - out_sum_im * $sin(turn) + noise;
        $fwrite(handle, "%.12e %.12e\n", now_s, output_value);
      end
      $fclose(handle);
    end
    $finish;
  end
endmodule
