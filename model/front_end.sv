// Tones are phasors at the IF. The tones lie above their LO harmonic, so they reach the IF through
// the conjugate LO coefficient, and a drive that lags by phi turns the tone by +HARMONIC * phi.

module mixer_path #(parameter int HARMONIC = 3) (
  input  real gain_re,
  input  real gain_im,
  input  real lo_phase,
  input  real lo_duty,
  input  real pin_re,
  input  real pin_im,
  output real out_re,
  output real out_im
);
  localparam real PI = 3.14159265358979323846;

  real coefficient, turn, if_re, if_im;

  always @* begin
    // fourier coefficient of a +-1 wave of this duty
    coefficient = 2.0 / (HARMONIC * PI) * $sin(HARMONIC * PI * lo_duty);
    turn = HARMONIC * lo_phase;

    if_re = coefficient * (pin_re * $cos(turn) - pin_im * $sin(turn));
    if_im = coefficient * (pin_re * $sin(turn) + pin_im * $cos(turn));

    out_re = gain_re * if_re - gain_im * if_im;
    out_im = gain_re * if_im + gain_im * if_re;
  end
endmodule

module harmonic_band #(parameter int HARMONIC = 3) (
  input  real emf_re,
  input  real emf_im,
  input  real pin_over_emf,
  input  real gain_a_re,
  input  real gain_a_im,
  input  real gain_b_re,
  input  real gain_b_im,
  input  real gain_c_re,
  input  real gain_c_im,
  input  real phase_a,
  input  real phase_b,
  input  real phase_c,
  input  real duty_a,
  input  real duty_b,
  input  real duty_c,
  output real out_re,
  output real out_im
);
  real pin_re, pin_im;
  real a_re, a_im, b_re, b_im, c_re, c_im;

  // source loading of this band
  always @* begin
    pin_re = pin_over_emf * emf_re;
    pin_im = pin_over_emf * emf_im;
  end

  mixer_path #(.HARMONIC(HARMONIC)) path_a (
    .gain_re(gain_a_re), .gain_im(gain_a_im), .lo_phase(phase_a), .lo_duty(duty_a),
    .pin_re(pin_re), .pin_im(pin_im), .out_re(a_re), .out_im(a_im));
  mixer_path #(.HARMONIC(HARMONIC)) path_b (
    .gain_re(gain_b_re), .gain_im(gain_b_im), .lo_phase(phase_b), .lo_duty(duty_b),
    .pin_re(pin_re), .pin_im(pin_im), .out_re(b_re), .out_im(b_im));
  mixer_path #(.HARMONIC(HARMONIC)) path_c (
    .gain_re(gain_c_re), .gain_im(gain_c_im), .lo_phase(phase_c), .lo_duty(duty_c),
    .pin_re(pin_re), .pin_im(pin_im), .out_re(c_re), .out_im(c_im));

  // currents add at the tia input
  always @* begin
    out_re = a_re + b_re + c_re;
    out_im = a_im + b_im + c_im;
  end
endmodule
