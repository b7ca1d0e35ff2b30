// Both bands are taken at the same IF, so the IF response is left out.
module mismatch_top;
  localparam int COUNT = 20;

  string names[COUNT] = '{
    "gain_a_re", "gain_a_im", "gain_b_re", "gain_b_im", "gain_c_re", "gain_c_im",
    "coefficient_1_a_re", "coefficient_1_a_im", "coefficient_1_b_re", "coefficient_1_b_im",
    "coefficient_1_c_re", "coefficient_1_c_im",
    "coefficient_3_a_re", "coefficient_3_a_im", "coefficient_3_b_re", "coefficient_3_b_im",
    "coefficient_3_c_re", "coefficient_3_c_im",
    "pin_over_emf_1", "pin_over_emf_3"};
  real values[COUNT];
  bit seen[COUNT];

  `include "parameters.svh"

  real emf_re, emf_im;
  real pin_1_re, pin_1_im, pin_3_re, pin_3_im;
  real fundamental_re, fundamental_im, third_re, third_im;
  real fundamental, third;

  harmonic_band band_1 (
    .emf_re(emf_re), .emf_im(emf_im), .pin_over_emf(values[18]),
    .gain_a_re(values[0]), .gain_a_im(values[1]), .gain_b_re(values[2]), .gain_b_im(values[3]),
    .gain_c_re(values[4]), .gain_c_im(values[5]),
    .coefficient_a_re(values[6]), .coefficient_a_im(values[7]), .coefficient_b_re(values[8]),
    .coefficient_b_im(values[9]), .coefficient_c_re(values[10]), .coefficient_c_im(values[11]),
    .pin_re(pin_1_re), .pin_im(pin_1_im), .out_re(fundamental_re), .out_im(fundamental_im));

  harmonic_band band_3 (
    .emf_re(emf_re), .emf_im(emf_im), .pin_over_emf(values[19]),
    .gain_a_re(values[0]), .gain_a_im(values[1]), .gain_b_re(values[2]), .gain_b_im(values[3]),
    .gain_c_re(values[4]), .gain_c_im(values[5]),
    .coefficient_a_re(values[12]), .coefficient_a_im(values[13]), .coefficient_b_re(values[14]),
    .coefficient_b_im(values[15]), .coefficient_c_re(values[16]), .coefficient_c_im(values[17]),
    .pin_re(pin_3_re), .pin_im(pin_3_im), .out_re(third_re), .out_im(third_im));

  initial begin
    read_parameters();
    emf_re = 1.0;
    emf_im = 0.0;
    #1;

    fundamental = $sqrt(fundamental_re ** 2 + fundamental_im ** 2);
    third = $sqrt(third_re ** 2 + third_im ** 2);
    if (!(fundamental > 0.0))
      $fatal(1, "the fundamental output is %g", fundamental);
    $display("fundamental_out = %.9e", fundamental);
    $display("third_out = %.9e", third);
    $display("rejection_db = %.6f", 20.0 * $log10(third / fundamental));
    $finish;
  end
endmodule
