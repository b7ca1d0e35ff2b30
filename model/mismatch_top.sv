module mismatch_top;
  localparam real PI = 3.14159265358979323846;
  localparam int COUNT = 20;

  string names[COUNT] = '{
    "gain_1_a_re", "gain_1_a_im", "gain_1_b_re", "gain_1_b_im", "gain_1_c_re", "gain_1_c_im",
    "gain_3_a_re", "gain_3_a_im", "gain_3_b_re", "gain_3_b_im", "gain_3_c_re", "gain_3_c_im",
    "phase_a_deg", "phase_b_deg", "phase_c_deg", "duty_a", "duty_b", "duty_c",
    "pin_over_emf_1", "pin_over_emf_3"};
  real values[COUNT];
  bit seen[COUNT];

  real emf_re, emf_im;
  real fundamental_re, fundamental_im, third_re, third_im;
  real fundamental, third;

  string path, line, name, extra;
  real value;
  int handle, fields;

  harmonic_band #(.HARMONIC(1)) band_1 (
    .emf_re(emf_re), .emf_im(emf_im), .pin_over_emf(values[18]),
    .gain_a_re(values[0]), .gain_a_im(values[1]),
    .gain_b_re(values[2]), .gain_b_im(values[3]),
    .gain_c_re(values[4]), .gain_c_im(values[5]),
    .phase_a(values[12] * PI / 180), .phase_b(values[13] * PI / 180), .phase_c(values[14] * PI / 180),
    .duty_a(values[15]), .duty_b(values[16]), .duty_c(values[17]),
    .out_re(fundamental_re), .out_im(fundamental_im));

  harmonic_band #(.HARMONIC(3)) band_3 (
    .emf_re(emf_re), .emf_im(emf_im), .pin_over_emf(values[19]),
    .gain_a_re(values[6]), .gain_a_im(values[7]),
    .gain_b_re(values[8]), .gain_b_im(values[9]),
    .gain_c_re(values[10]), .gain_c_im(values[11]),
    .phase_a(values[12] * PI / 180), .phase_b(values[13] * PI / 180), .phase_c(values[14] * PI / 180),
    .duty_a(values[15]), .duty_b(values[16]), .duty_c(values[17]),
    .out_re(third_re), .out_im(third_im));

  task automatic store(input string key, input real number);
    int index;
    index = -1;
    for (int k = 0; k < COUNT; k++)
      if (key == names[k])
        index = k;
    if (index < 0)
      $fatal(1, "unknown parameter %s", key);
    if (seen[index])
      $fatal(1, "parameter %s given twice", key);
    seen[index] = 1'b1;
    values[index] = number;
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file: give +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", path);

    // one name and value a line, # starts a comment
    for (int count = 0; count < 1000 && !$feof(handle); count++) begin
      line = "";
      if ($fgets(line, handle) == 0)
        break;
      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (name.len() > 0 && name.substr(0, 0) == "#")
        continue;
      if (fields == 2)
        store(name, value);
      else if (name != "")
        $fatal(1, "unreadable line: %s", line);
    end
    $fclose(handle);
    for (int k = 0; k < COUNT; k++)
      if (!seen[k])
        $fatal(1, "parameter %s is missing", names[k]);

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
