`timescale 1ns / 1ps

module packet_top;
  localparam int BANDS = 5;
  localparam int COUNT = 176;

  string names[COUNT];
  real values[COUNT];
  bit seen[COUNT];

  `include "parameters.svh"
  `include "gain_table.svh"
  `include "model_parameters.svh"

  real first_re[3], first_im[3], third_re[3], third_im[3], pin_over_emf_1, pin_over_emf_3;
  real reference_hz, zero_hz, low_hz, low_q, high_hz, high_q, noise_device, noise_source;

  task automatic take_parameters();
    for (int path = 0; path < 3; path++) begin
      first_re[path] = value_of($sformatf("coefficient_1_%s_re", path_of(path)));
      first_im[path] = value_of($sformatf("coefficient_1_%s_im", path_of(path)));
      third_re[path] = value_of($sformatf("coefficient_3_%s_re", path_of(path)));
      third_im[path] = value_of($sformatf("coefficient_3_%s_im", path_of(path)));
    end
    pin_over_emf_1 = value_of("pin_over_emf_1");
    pin_over_emf_3 = value_of("pin_over_emf_3");
    take_gains();
    reference_hz = value_of("if_reference_hz");
    zero_hz = value_of("if_zero_hz");
    low_hz = value_of("if_low_hz");
    low_q = value_of("if_low_q");
    high_hz = value_of("if_high_hz");
    high_q = value_of("if_high_q");
    noise_device = value_of("noise_device");
    noise_source = value_of("noise_source");
    if (!(reference_hz > 0.0 && low_hz > 0.0 && low_q > 0.0 && high_hz > 0.0 && high_q > 0.0))
      $fatal(1, "a frequency or Q of the IF response is not positive");
    if (!(noise_device >= 0.0 && noise_source >= 0.0))
      $fatal(1, "a noise density is negative");
  endtask

  // both bands at unit EMF, fixed codes
  real gain_a_re, gain_a_im, gain_b_re, gain_b_im, gain_c_re, gain_c_im;
  real pin_1_re, pin_1_im, pin_3_re, pin_3_im, first_out_re, first_out_im, third_out_re, third_out_im;

  harmonic_band band_1 (
    .emf_re(1.0), .emf_im(0.0), .pin_over_emf(pin_over_emf_1),
    .gain_a_re(gain_a_re), .gain_a_im(gain_a_im), .gain_b_re(gain_b_re), .gain_b_im(gain_b_im),
    .gain_c_re(gain_c_re), .gain_c_im(gain_c_im),
    .coefficient_a_re(first_re[0]), .coefficient_a_im(first_im[0]), .coefficient_b_re(first_re[1]),
    .coefficient_b_im(first_im[1]), .coefficient_c_re(first_re[2]), .coefficient_c_im(first_im[2]),
    .pin_re(pin_1_re), .pin_im(pin_1_im), .out_re(first_out_re), .out_im(first_out_im));

  harmonic_band band_3 (
    .emf_re(1.0), .emf_im(0.0), .pin_over_emf(pin_over_emf_3),
    .gain_a_re(gain_a_re), .gain_a_im(gain_a_im), .gain_b_re(gain_b_re), .gain_b_im(gain_b_im),
    .gain_c_re(gain_c_re), .gain_c_im(gain_c_im),
    .coefficient_a_re(third_re[0]), .coefficient_a_im(third_im[0]), .coefficient_b_re(third_re[1]),
    .coefficient_b_im(third_im[1]), .coefficient_c_re(third_re[2]), .coefficient_c_im(third_im[2]),
    .pin_re(pin_3_re), .pin_im(pin_3_im), .out_re(third_out_re), .out_im(third_out_im));

  // if response and noise, one step a sample
  bit tick = 1'b0;
  int seed = 1;
  real period_s = 1e-8, mixed = 0.0, filtered, density, noise;

  if_filter response (.reference(reference_hz), .zero_hz(zero_hz), .low_hz(low_hz), .low_q(low_q),
                      .high_hz(high_hz), .high_q(high_q), .period_s(period_s), .step(tick), .in(mixed),
                      .out(filtered));
  if_noise source (.density(density), .period_s(period_s), .seed(seed), .draw(tick), .value(noise));

  // stimulus lines: time, wanted around 3 f_LO (re, im), blocker around f_LO (re, im)
  string stimulus, record, codes = "444";
  int input_handle, output_handle, line_number = 0, samples = 0;
  real time_s, wanted_re, wanted_im, blocker_re, blocker_im, start_s, lag_s;

  task automatic next_sample(output bit found);
    string line, extra;
    int fields;
    found = 1'b0;
    while (!found && !$feof(input_handle)) begin
      line = "";
      if ($fgets(line, input_handle) == 0)
        break;
      line_number++;
      extra = "";
      fields = $sscanf(line, "%f %f %f %f %f %s", time_s, wanted_re, wanted_im, blocker_re, blocker_im, extra);
      if (fields == 5)
        found = 1'b1;
      else if (line.len() > 0 && line.substr(0, 0) != "#" && line != "\n")
        $fatal(1, "unreadable line %0d of %s: %s", line_number, stimulus, line);
    end
  endtask

  task automatic step(input real at_s, input real x3_re, input real x3_im, input real x1_re, input real x1_im);
    lag_s = at_s - (start_s + samples * period_s);
    if (lag_s > 1e-3 * period_s || lag_s < -1e-3 * period_s)
      $fatal(1, "line %0d of %s is at %g s, off the sample period of %g s", line_number, stimulus, at_s, period_s);
    // both bands at the tia output, before the if response
    mixed = third_out_re * x3_re - third_out_im * x3_im + first_out_re * x1_re - first_out_im * x1_im;
    #0.001;
    tick = 1'b1;
    #0.001;
    tick = 1'b0;
    $fwrite(output_handle, "%.9e\n", filtered + noise);
    samples++;
  endtask

  real held_s, held_wanted_re, held_wanted_im, held_blocker_re, held_blocker_im;
  bit found;

  initial begin
    name_parameters();
    read_parameters();
    take_parameters();
    void'($value$plusargs("codes=%s", codes));
    gain_at(0, digit(codes, 0), digit(codes, 1), digit(codes, 2), gain_a_re, gain_a_im);
    gain_at(1, digit(codes, 0), digit(codes, 1), digit(codes, 2), gain_b_re, gain_b_im);
    gain_at(2, digit(codes, 0), digit(codes, 1), digit(codes, 2), gain_c_re, gain_c_im);
    #1;

    // band gains from the emf at the reference IF
    density = noise_device + noise_source * (third_out_re ** 2 + third_out_im ** 2);
    $display("cg_emf_db = %.6f", db($sqrt(third_out_re ** 2 + third_out_im ** 2)));
    $display("fundamental_emf_db = %.6f", db($sqrt(first_out_re ** 2 + first_out_im ** 2)));
    $display("rejection_db = %.6f", db($sqrt((third_out_re ** 2 + third_out_im ** 2)
                                              / (first_out_re ** 2 + first_out_im ** 2))));
    $display("out_noise_nv = %.6f", 1e9 * $sqrt(density));

    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "no stimulus: give +stimulus=FILE");
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "no record: give +record=FILE");
    void'($value$plusargs("seed=%d", seed));
    input_handle = $fopen(stimulus, "r");
    if (input_handle == 0)
      $fatal(1, "cannot open %s", stimulus);

    // the first two samples set the period
    next_sample(found);
    if (!found)
      $fatal(1, "%s holds no samples", stimulus);
    held_s = time_s;
    held_wanted_re = wanted_re;
    held_wanted_im = wanted_im;
    held_blocker_re = blocker_re;
    held_blocker_im = blocker_im;
    next_sample(found);
    if (!found)
      $fatal(1, "%s holds one sample", stimulus);
    start_s = held_s;
    period_s = time_s - held_s;
    if (!(period_s > 0.0))
      $fatal(1, "the first two samples of %s are %g s apart", stimulus, period_s);

    output_handle = $fopen(record, "w");
    if (output_handle == 0)
      $fatal(1, "cannot write %s", record);
    $fwrite(output_handle, "if_out\n");
    step(held_s, held_wanted_re, held_wanted_im, held_blocker_re, held_blocker_im);
    while (found) begin
      step(time_s, wanted_re, wanted_im, blocker_re, blocker_im);
      next_sample(found);
    end
    $fclose(output_handle);
    $fclose(input_handle);

    $display("samples = %0d", samples);
    $display("period_ns = %.6f", 1e9 * period_s);
    $finish;
  end
endmodule
