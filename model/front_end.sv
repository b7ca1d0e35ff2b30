// Tones are phasors at the IF. A tone lies above its LO harmonic, so it reaches the IF through the
// conjugate of its path's conversion coefficient, and a drive that lags by phi turns it by +n phi.

module mixer_path (
  input  real gain_re,
  input  real gain_im,
  input  real coefficient_re,
  input  real coefficient_im,
  input  real pin_re,
  input  real pin_im,
  output real out_re,
  output real out_im
);
  real if_re, if_im;

  always @* begin
    if_re = coefficient_re * pin_re + coefficient_im * pin_im;
    if_im = coefficient_re * pin_im - coefficient_im * pin_re;

    out_re = gain_re * if_re - gain_im * if_im;
    out_im = gain_re * if_im + gain_im * if_re;
  end
endmodule

module harmonic_band (
  input  real emf_re,
  input  real emf_im,
  input  real pin_over_emf,
  input  real gain_a_re,
  input  real gain_a_im,
  input  real gain_b_re,
  input  real gain_b_im,
  input  real gain_c_re,
  input  real gain_c_im,
  input  real coefficient_a_re,
  input  real coefficient_a_im,
  input  real coefficient_b_re,
  input  real coefficient_b_im,
  input  real coefficient_c_re,
  input  real coefficient_c_im,
  output real pin_re,
  output real pin_im,
  output real out_re,
  output real out_im
);
  real a_re, a_im, b_re, b_im, c_re, c_im;

  // source loading of this band's mode
  always @* begin
    pin_re = pin_over_emf * emf_re;
    pin_im = pin_over_emf * emf_im;
  end

  mixer_path path_a (
    .gain_re(gain_a_re), .gain_im(gain_a_im), .coefficient_re(coefficient_a_re), .coefficient_im(coefficient_a_im),
    .pin_re(pin_re), .pin_im(pin_im), .out_re(a_re), .out_im(a_im));
  mixer_path path_b (
    .gain_re(gain_b_re), .gain_im(gain_b_im), .coefficient_re(coefficient_b_re), .coefficient_im(coefficient_b_im),
    .pin_re(pin_re), .pin_im(pin_im), .out_re(b_re), .out_im(b_im));
  mixer_path path_c (
    .gain_re(gain_c_re), .gain_im(gain_c_im), .coefficient_re(coefficient_c_re), .coefficient_im(coefficient_c_im),
    .pin_re(pin_re), .pin_im(pin_im), .out_re(c_re), .out_im(c_im));

  // currents add at the tia input
  always @* begin
    out_re = a_re + b_re + c_re;
    out_im = a_im + b_im + c_im;
  end
endmodule

// H(f) / H(f_reference), with
// H = s (s + w_z) / (s^2 + s w_l / Q_l + w_l^2) / (1 + s / (w_h Q_h) + s^2 / w_h^2)
module if_response (
  input  real frequency,
  input  real reference,
  input  real zero_hz,
  input  real low_hz,
  input  real low_q,
  input  real high_hz,
  input  real high_q,
  output real out_re,
  output real out_im
);
  real at_re, at_im, reference_re, reference_im, size;

  task automatic evaluate(input real f, output real h_re, output real h_im);
    real w, numerator_re, numerator_im, low_re, low_im, high_re, high_im, ratio_re, ratio_im, d;
    w = 2.0 * 3.14159265358979323846 * f;
    // s (s + w_z) = -w^2 + j w w_z
    numerator_re = -w * w;
    numerator_im = w * (2.0 * 3.14159265358979323846 * zero_hz);
    low_re = (2.0 * 3.14159265358979323846 * low_hz) ** 2 - w * w;
    low_im = w * 2.0 * 3.14159265358979323846 * low_hz / low_q;
    high_re = 1.0 - (f / high_hz) ** 2;
    high_im = f / (high_hz * high_q);
    d = low_re * low_re + low_im * low_im;
    ratio_re = (numerator_re * low_re + numerator_im * low_im) / d;
    ratio_im = (numerator_im * low_re - numerator_re * low_im) / d;
    d = high_re * high_re + high_im * high_im;
    h_re = (ratio_re * high_re + ratio_im * high_im) / d;
    h_im = (ratio_im * high_re - ratio_re * high_im) / d;
  endtask

  always @* begin
    evaluate(frequency, at_re, at_im);
    evaluate(reference, reference_re, reference_im);
    size = reference_re * reference_re + reference_im * reference_im;
    out_re = (at_re * reference_re + at_im * reference_im) / size;
    out_im = (at_im * reference_re - at_re * reference_im) / size;
  end
endmodule

// A path gain that follows its target with the LNA self-bias time constant. A code change starts a
// new exponential from wherever the gain stood at that instant.
module settling_gain (
  input  real target_re,
  input  real target_im,
  input  real settle_s,
  input  real now_s,
  output real gain_re,
  output real gain_im
);
  real held_re, held_im, start_re, start_im, changed_s, decay, fade;
  bit started = 1'b0;

  always @(target_re or target_im) begin
    if (started) begin
      decay = $exp(-(now_s - changed_s) / settle_s);
      start_re = held_re + (start_re - held_re) * decay;
      start_im = held_im + (start_im - held_im) * decay;
    end else begin
      start_re = target_re;
      start_im = target_im;
      started = 1'b1;
    end
    held_re = target_re;
    held_im = target_im;
    changed_s = now_s;
  end

  always @(held_re or held_im or start_re or start_im or changed_s or now_s or settle_s) begin
    fade = $exp(-(now_s - changed_s) / settle_s);
    gain_re = held_re + (start_re - held_re) * fade;
    gain_im = held_im + (start_im - held_im) * fade;
  end
endmodule

// White Gaussian noise of a one-sided density (V^2/Hz) sampled every period_s, from a seed.
module if_noise (
  input  real density,
  input  real period_s,
  input  int  seed,
  input  bit  draw,
  output real value
);
  integer state;
  bit seeded = 1'b0;
  real first, second;

  always @(posedge draw) begin
    if (!seeded) begin
      state = seed;
      seeded = 1'b1;
    end
    // Box-Muller on two uniform draws in (0, 1)
    first = ($unsigned($random(state)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(state)) + 1.0) / 4294967297.0;
    value = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979323846 * second)
            * $sqrt(density / (2.0 * period_s));
  end
endmodule

// The two fitted sections of the IF response as biquads at the sample period, by the bilinear
// transform prewarped to be exact at the reference. A real filter keeps the phase of H there, so
// only the size is normalised to 1 at the reference.
module if_filter (
  input  real reference,
  input  real zero_hz,
  input  real low_hz,
  input  real low_q,
  input  real high_hz,
  input  real high_q,
  input  real period_s,
  input  bit  step,
  input  real in,
  output real out
);
  localparam real PI = 3.14159265358979323846;

  real low_b0, low_b1, low_b2, low_a1, low_a2, high_b0, high_b1, high_b2, high_a1, high_a2, scale;
  real low_state_1 = 0.0, low_state_2 = 0.0, high_state_1 = 0.0, high_state_2 = 0.0, middle, result;
  real warp, w_zero, w_low, w_high, norm;
  bit ready = 1'b0;

  // size of b0 + b1 z^-1 + b2 z^-2 over 1 + a1 z^-1 + a2 z^-2 at z = exp(j theta)
  function automatic real size_at(input real b0, input real b1, input real b2, input real a1, input real a2,
                                  input real theta);
    real top_re, top_im, bottom_re, bottom_im;
    top_re = b0 + b1 * $cos(theta) + b2 * $cos(2.0 * theta);
    top_im = -b1 * $sin(theta) - b2 * $sin(2.0 * theta);
    bottom_re = 1.0 + a1 * $cos(theta) + a2 * $cos(2.0 * theta);
    bottom_im = -a1 * $sin(theta) - a2 * $sin(2.0 * theta);
    return $sqrt((top_re ** 2 + top_im ** 2) / (bottom_re ** 2 + bottom_im ** 2));
  endfunction

  always @(posedge step) begin
    if (!ready) begin
      if (!(period_s > 0.0 && reference > 0.0 && reference < 0.5 / period_s))
        $fatal(1, "the IF filter needs a sample period under 1/(2 f_reference), not %g s", period_s);
      warp = 2.0 * PI * reference / $tan(PI * reference * period_s);
      w_zero = 2.0 * PI * zero_hz;
      w_low = 2.0 * PI * low_hz;
      w_high = 2.0 * PI * high_hz;

      // low section: (s^2 + w_z s) / (s^2 + s w_l / Q_l + w_l^2)
      norm = warp * warp + warp * w_low / low_q + w_low * w_low;
      low_b0 = (warp * warp + warp * w_zero) / norm;
      low_b1 = -2.0 * warp * warp / norm;
      low_b2 = (warp * warp - warp * w_zero) / norm;
      low_a1 = (2.0 * w_low * w_low - 2.0 * warp * warp) / norm;
      low_a2 = (warp * warp - warp * w_low / low_q + w_low * w_low) / norm;

      // high section: w_h^2 / (s^2 + s w_h / Q_h + w_h^2)
      norm = warp * warp + warp * w_high / high_q + w_high * w_high;
      high_b0 = w_high * w_high / norm;
      high_b1 = 2.0 * w_high * w_high / norm;
      high_b2 = w_high * w_high / norm;
      high_a1 = (2.0 * w_high * w_high - 2.0 * warp * warp) / norm;
      high_a2 = (warp * warp - warp * w_high / high_q + w_high * w_high) / norm;

      scale = 1.0 / (size_at(low_b0, low_b1, low_b2, low_a1, low_a2, 2.0 * PI * reference * period_s)
                     * size_at(high_b0, high_b1, high_b2, high_a1, high_a2, 2.0 * PI * reference * period_s));
      ready = 1'b1;
    end

    // transposed direct form, one section after the other
    middle = low_b0 * in + low_state_1;
    low_state_1 = low_b1 * in - low_a1 * middle + low_state_2;
    low_state_2 = low_b2 * in - low_a2 * middle;
    result = high_b0 * middle + high_state_1;
    high_state_1 = high_b1 * middle - high_a1 * result + high_state_2;
    high_state_2 = high_b2 * middle - high_a2 * result;
    out = scale * result;
  end
endmodule
