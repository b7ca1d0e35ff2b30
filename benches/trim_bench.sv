`timescale 1ns / 1ps

// The trim search around the model: a test tone at the LO fundamental, an amplitude detector on the
// IF output, and checks on every search. Case 0 takes the parameters as given, the other cases add
// seeded gain and drive phase errors to the three paths.
module trim_bench;
  localparam int COUNT = 148;

  string names[COUNT];
  real values[COUNT];
  bit seen[COUNT];

  `include "parameters.svh"
  `include "gain_table.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real CLOCK_NS = 20.0;
  // test tone and detector
  localparam real TONE_EMF = 20e-3;     // peak, at the LO fundamental plus the 2 MHz IF
  localparam int DETECT_CLOCKS = 5000;  // 100 us of I/Q averaging
  localparam int DETECT_POINTS = 10;
  localparam real VOLTS_PER_COUNT = 1e-6;
  // what the checks allow
  localparam int WAIT_CLOCKS = 5000;
  localparam int MEASUREMENT_LIMIT = 63;
  localparam int TIMEOUT_CLOCKS = 50000;
  localparam real CLOSE_DB = 6.0;
  localparam int CLOCK_LIMIT = MEASUREMENT_LIMIT * (WAIT_CLOCKS + DETECT_CLOCKS + 4) + 1000;

  // parameters
  real coefficient_1_re[3], coefficient_1_im[3], coefficient_3_re[3], coefficient_3_im[3];
  real pin_over_emf_1, pin_over_emf_3, noise_device, noise_source;

  task automatic name_parameters();
    int index = 0;
    for (int path = 0; path < 3; path++) begin
      names[index++] = $sformatf("coefficient_1_%s_re", path_of(path));
      names[index++] = $sformatf("coefficient_1_%s_im", path_of(path));
      names[index++] = $sformatf("coefficient_3_%s_re", path_of(path));
      names[index++] = $sformatf("coefficient_3_%s_im", path_of(path));
    end
    names[index++] = "pin_over_emf_1";
    names[index++] = "pin_over_emf_3";
    names[index++] = "noise_device";
    names[index++] = "noise_source";
    name_gains(index);
    if (index != COUNT)
      $fatal(1, "the bench names %0d parameters, not %0d", index, COUNT);
  endtask

  task automatic take_parameters();
    for (int path = 0; path < 3; path++) begin
      coefficient_1_re[path] = value_of($sformatf("coefficient_1_%s_re", path_of(path)));
      coefficient_1_im[path] = value_of($sformatf("coefficient_1_%s_im", path_of(path)));
      coefficient_3_re[path] = value_of($sformatf("coefficient_3_%s_re", path_of(path)));
      coefficient_3_im[path] = value_of($sformatf("coefficient_3_%s_im", path_of(path)));
    end
    pin_over_emf_1 = value_of("pin_over_emf_1");
    pin_over_emf_3 = value_of("pin_over_emf_3");
    noise_device = value_of("noise_device");
    noise_source = value_of("noise_source");
    take_gains();
    if (!(pin_over_emf_1 > 0.0 && pin_over_emf_3 > 0.0 && noise_device >= 0.0 && noise_source >= 0.0))
      $fatal(1, "a loading factor is not positive or a noise density is negative");
  endtask

  // this case's errors: each path's gain scale and the coefficients turned by its drive's lag
  int state = 1;
  real scale[3], lag[3];
  real case_1_re[3], case_1_im[3], case_3_re[3], case_3_im[3];

  task automatic set_errors(input real gain_sigma, input real phase_sigma_deg);
    for (int path = 0; path < 3; path++) begin
      scale[path] = 1.0 + gain_sigma * normal($random(state), $random(state));
      lag[path] = phase_sigma_deg * PI / 180.0 * normal($random(state), $random(state));
      case_1_re[path] = coefficient_1_re[path] * $cos(lag[path]) + coefficient_1_im[path] * $sin(lag[path]);
      case_1_im[path] = coefficient_1_im[path] * $cos(lag[path]) - coefficient_1_re[path] * $sin(lag[path]);
      case_3_re[path] = coefficient_3_re[path] * $cos(3.0 * lag[path]) + coefficient_3_im[path] * $sin(3.0 * lag[path]);
      case_3_im[path] = coefficient_3_im[path] * $cos(3.0 * lag[path]) - coefficient_3_re[path] * $sin(3.0 * lag[path]);
    end
  endtask

  // Box-Muller on two uniform draws in (0, 1)
  function automatic real normal(input int first, input int second);
    return $sqrt(-2.0 * $ln(($unsigned(first) + 1.0) / 4294967297.0))
           * $cos(2.0 * PI * ($unsigned(second) + 1.0) / 4294967297.0);
  endfunction

  // the search's model: gains that settle after each code change, band 1 for the test tone
  logic clk = 1'b0, rst_n, start = 1'b0, meas_valid = 1'b0;
  logic [15:0] meas_amp = 16'd0;
  wire meas_req, busy, done, error;
  wire [2:0] trim_a, trim_b, trim_c;

  trim_search dut (
    .clk(clk), .rst_n(rst_n), .start(start), .meas_req(meas_req), .meas_valid(meas_valid), .meas_amp(meas_amp),
    .trim_a(trim_a), .trim_b(trim_b), .trim_c(trim_c), .busy(busy), .done(done), .error(error));

  always #(CLOCK_NS / 2) clk = ~clk;

  real settle_s = 1e-15, now_s = 0.0;
  real target_a_re, target_a_im, target_b_re, target_b_im, target_c_re, target_c_im;
  real gain_a_re, gain_a_im, gain_b_re, gain_b_im, gain_c_re, gain_c_im;
  real tone_pin_re, tone_pin_im, tone_re, tone_im;

  task automatic scaled_gain(input int path, input logic [2:0] a, input logic [2:0] b, input logic [2:0] c,
                             output real re, output real im);
    gain_at(path, a, b, c, re, im);
    re = scale[path] * re;
    im = scale[path] * im;
  endtask

  task automatic retarget();
    now_s = 1e-9 * $realtime;
    scaled_gain(0, trim_a, trim_b, trim_c, target_a_re, target_a_im);
    scaled_gain(1, trim_a, trim_b, trim_c, target_b_re, target_b_im);
    scaled_gain(2, trim_a, trim_b, trim_c, target_c_re, target_c_im);
  endtask

  always @(trim_a or trim_b or trim_c)
    if (!(^{trim_a, trim_b, trim_c} === 1'bx))
      retarget();

  settling_gain settle_a (.target_re(target_a_re), .target_im(target_a_im), .settle_s(settle_s), .now_s(now_s),
                          .gain_re(gain_a_re), .gain_im(gain_a_im));
  settling_gain settle_b (.target_re(target_b_re), .target_im(target_b_im), .settle_s(settle_s), .now_s(now_s),
                          .gain_re(gain_b_re), .gain_im(gain_b_im));
  settling_gain settle_c (.target_re(target_c_re), .target_im(target_c_im), .settle_s(settle_s), .now_s(now_s),
                          .gain_re(gain_c_re), .gain_im(gain_c_im));

  harmonic_band tone (
    .emf_re(TONE_EMF), .emf_im(0.0), .pin_over_emf(pin_over_emf_1),
    .gain_a_re(gain_a_re), .gain_a_im(gain_a_im), .gain_b_re(gain_b_re), .gain_b_im(gain_b_im),
    .gain_c_re(gain_c_re), .gain_c_im(gain_c_im),
    .coefficient_a_re(case_1_re[0]), .coefficient_a_im(case_1_im[0]),
    .coefficient_b_re(case_1_re[1]), .coefficient_b_im(case_1_im[1]),
    .coefficient_c_re(case_1_re[2]), .coefficient_c_im(case_1_im[2]),
    .pin_re(tone_pin_re), .pin_im(tone_pin_im), .out_re(tone_re), .out_im(tone_im));

  // the settled model at any codes, for the lattice and the judgement
  real lattice_a_re, lattice_a_im, lattice_b_re, lattice_b_im, lattice_c_re, lattice_c_im;
  real first_pin_re, first_pin_im, first_re, first_im, third_pin_re, third_pin_im, third_re, third_im;

  harmonic_band lattice_1 (
    .emf_re(1.0), .emf_im(0.0), .pin_over_emf(pin_over_emf_1),
    .gain_a_re(lattice_a_re), .gain_a_im(lattice_a_im), .gain_b_re(lattice_b_re), .gain_b_im(lattice_b_im),
    .gain_c_re(lattice_c_re), .gain_c_im(lattice_c_im),
    .coefficient_a_re(case_1_re[0]), .coefficient_a_im(case_1_im[0]),
    .coefficient_b_re(case_1_re[1]), .coefficient_b_im(case_1_im[1]),
    .coefficient_c_re(case_1_re[2]), .coefficient_c_im(case_1_im[2]),
    .pin_re(first_pin_re), .pin_im(first_pin_im), .out_re(first_re), .out_im(first_im));
  harmonic_band lattice_3 (
    .emf_re(1.0), .emf_im(0.0), .pin_over_emf(pin_over_emf_3),
    .gain_a_re(lattice_a_re), .gain_a_im(lattice_a_im), .gain_b_re(lattice_b_re), .gain_b_im(lattice_b_im),
    .gain_c_re(lattice_c_re), .gain_c_im(lattice_c_im),
    .coefficient_a_re(case_3_re[0]), .coefficient_a_im(case_3_im[0]),
    .coefficient_b_re(case_3_re[1]), .coefficient_b_im(case_3_im[1]),
    .coefficient_c_re(case_3_re[2]), .coefficient_c_im(case_3_im[2]),
    .pin_re(third_pin_re), .pin_im(third_pin_im), .out_re(third_re), .out_im(third_im));

  // rejection (dB) and third-harmonic gain from the EMF at the given codes, settled
  task automatic settled(input logic [2:0] a, input logic [2:0] b, input logic [2:0] c, output real rejection_db,
                         output real third);
    scaled_gain(0, a, b, c, lattice_a_re, lattice_a_im);
    scaled_gain(1, a, b, c, lattice_b_re, lattice_b_im);
    scaled_gain(2, a, b, c, lattice_c_re, lattice_c_im);
    #0.001;
    third = $sqrt(third_re ** 2 + third_im ** 2);
    rejection_db = 20.0 * $log10(third / $sqrt(first_re ** 2 + first_im ** 2));
  endtask

  // detector: the tone's mean phasor over the window plus the output noise, in counts
  real noise_sigma, mean_re, mean_im, reading;
  int withhold = -1, measurements = 0, noise_state = 1;
  bit answering = 1'b0;

  always @(posedge clk)
    if (answering && meas_req && !meas_valid && !(withhold >= 0 && measurements >= withhold)) begin
      mean_re = 0.0;
      mean_im = 0.0;
      for (int point = 0; point < DETECT_POINTS; point++) begin
        repeat (DETECT_CLOCKS / DETECT_POINTS) @(posedge clk);
        now_s = 1e-9 * $realtime;
        #0.001;
        mean_re += tone_re / DETECT_POINTS;
        mean_im += tone_im / DETECT_POINTS;
      end
      reading = $sqrt((mean_re + noise_sigma * normal($random(noise_state), $random(noise_state))) ** 2
                      + (mean_im + noise_sigma * normal($random(noise_state), $random(noise_state))) ** 2) / VOLTS_PER_COUNT;
      @(negedge clk);
      meas_amp = reading > 65535.0 ? 16'hffff : 16'($rtoi(reading + 0.5));
      measurements++;
      meas_valid = 1'b1;
      @(negedge clk);
      meas_valid = 1'b0;
    end

  // what the checks see on every search
  int clocks = 0, last_change = 0, early = 0, jumps = 0, unknown = 0;
  logic [2:0] before_a = 3'd4, before_b = 3'd4, before_c = 3'd4;

  function automatic int distance(input logic [2:0] from, input logic [2:0] to);
    return from > to ? from - to : to - from;
  endfunction

  logic request_before = 1'b0;

  always @(posedge clk) begin
    clocks++;
    if (rst_n !== 1'b1) begin
      // reset counts as a code change
      {before_a, before_b, before_c} = {trim_a, trim_b, trim_c};
      last_change = clocks;
    end else if (^{trim_a, trim_b, trim_c, meas_req, busy, done, error} === 1'bx) begin
      unknown++;
    end else begin
      if ({trim_a, trim_b, trim_c} != {before_a, before_b, before_c}) begin
        // a step of one, or a trial that goes back past the kept code: never a wrap from 7 to 0
        if (distance(before_a, trim_a) > 2 || distance(before_b, trim_b) > 2 || distance(before_c, trim_c) > 2)
          jumps++;
        last_change = clocks;
      end
      {before_a, before_b, before_c} = {trim_a, trim_b, trim_c};
      if (meas_req && !request_before && clocks - last_change < WAIT_CLOCKS)
        early++;
    end
    request_before = meas_req === 1'b1;
  end

  // every reading by its codes, and the least so far
  int reading_at[512];
  int least_reading;

  always @(posedge meas_valid) begin
    reading_at[{trim_a, trim_b, trim_c}] = meas_amp;
    if (measurements == 1 || meas_amp < least_reading)
      least_reading = meas_amp;
  end

  // one search from reset
  int failures = 0, case_failures, ended_at, worst_measurements = 0;
  real pre_db, trimmed_db, best_db, allowed_db, third, worst_pre = 1e9, worst_trimmed = 1e9, worst_best = 1e9,
       worst_gap = -1e9;
  logic [2:0] best_a, best_b, best_c, allowed_a, allowed_b, allowed_c;
  string label;

  task automatic fail(input string why);
    case_failures++;
    $display("miss: %s %s", label, why);
  endtask

  task automatic search(input int index, input int withheld);
    real rejection;
    label = $sformatf("case %0d", index);
    case_failures = 0;
    withhold = withheld;
    measurements = 0;
    early = 0;
    jumps = 0;
    unknown = 0;
    foreach (reading_at[code])
      reading_at[code] = -1;

    // the lattice, and the figures before trim
    settled(3'd4, 3'd4, 3'd4, pre_db, third);
    // and the best among the codes whose sum the search may reach
    best_db = -1e9;
    allowed_db = -1e9;
    for (int code = 0; code < 512; code++) begin
      settled(code[8:6], code[5:3], code[2:0], rejection, third);
      if (rejection > best_db) begin
        best_db = rejection;
        {best_a, best_b, best_c} = code[8:0];
      end
      if (rejection > allowed_db && code[8:6] + code[5:3] + code[2:0] <= dut.MAX_SUM) begin
        allowed_db = rejection;
        {allowed_a, allowed_b, allowed_c} = code[8:0];
      end
    end
    settled(3'd4, 3'd4, 3'd4, rejection, third);
    noise_sigma = $sqrt((noise_device + noise_source * third ** 2) / (1e-9 * CLOCK_NS * DETECT_CLOCKS));

    // reset, then start
    @(negedge clk);
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    // this case's errors on the gains, which a code change would otherwise bring in
    retarget();
    answering = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    ended_at = clocks;
    while (!(done === 1'b1) && clocks - ended_at < CLOCK_LIMIT)
      @(negedge clk);
    answering = 1'b0;

    if (!(done === 1'b1))
      fail($sformatf("does not end within %0d clocks", CLOCK_LIMIT));
    if (early > 0)
      fail($sformatf("requests %0d measurements sooner than %0d clocks after a code change", early, WAIT_CLOCKS));
    if (jumps > 0)
      fail($sformatf("moves a code by more than two steps %0d times", jumps));
    if (unknown > 0)
      fail($sformatf("shows an unknown output on %0d clocks", unknown));
    if (measurements > MEASUREMENT_LIMIT)
      fail($sformatf("takes %0d measurements, more than %0d", measurements, MEASUREMENT_LIMIT));
    // a move of all three codes is kept only where the reading falls by an eighth
    if (reading_at[{trim_a, trim_b, trim_c}] < 0)
      fail($sformatf("ends at %0d%0d%0d, which it never measured", trim_a, trim_b, trim_c));
    else if (reading_at[{trim_a, trim_b, trim_c}] * 7 > least_reading * 8)
      fail($sformatf("ends at %0d%0d%0d, read %0d, more than 8/7 of the least reading %0d", trim_a, trim_b, trim_c,
                     reading_at[{trim_a, trim_b, trim_c}], least_reading));
    settled(trim_a, trim_b, trim_c, trimmed_db, third);
    if (withheld >= 0) begin
      if (!(error === 1'b1))
        fail($sformatf("does not raise error when measurement %0d never comes", withheld + 1));
    end else begin
      if (error !== 1'b0)
        fail("raises error with every measurement answered");
      if (trimmed_db < best_db - CLOSE_DB)
        fail($sformatf("ends %.1f dB under the lattice's best rejection", best_db - trimmed_db));
    end

    $display({"case %0d pre_db %.3f trimmed_db %.3f best_db %.3f codes %0d%0d%0d best_codes %0d%0d%0d ",
              "allowed_db %.3f allowed_codes %0d%0d%0d measurements %0d failed %0d"},
             index, pre_db, trimmed_db, best_db, trim_a, trim_b, trim_c, best_a, best_b, best_c, allowed_db,
             allowed_a, allowed_b, allowed_c, measurements,
             case_failures);
    failures += case_failures;
    if (withheld < 0) begin
      worst_pre = pre_db < worst_pre ? pre_db : worst_pre;
      worst_trimmed = trimmed_db < worst_trimmed ? trimmed_db : worst_trimmed;
      worst_best = best_db < worst_best ? best_db : worst_best;
      worst_gap = best_db - trimmed_db > worst_gap ? best_db - trimmed_db : worst_gap;
      worst_measurements = measurements > worst_measurements ? measurements : worst_measurements;
    end
  endtask

  int cases = 0, seed = 1, withheld = -1;
  real gain_sigma = 0.0, phase_sigma_deg = 0.0, given;

  initial begin
    name_parameters();
    read_parameters();
    take_parameters();
    void'($value$plusargs("cases=%d", cases));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("gain_sigma=%f", gain_sigma));
    void'($value$plusargs("phase_sigma_deg=%f", phase_sigma_deg));
    void'($value$plusargs("withhold=%d", withheld));
    // without a time constant the gains take their new value at once
    if ($value$plusargs("settle_s=%f", given)) begin
      if (!(given > 0.0))
        $fatal(1, "settle_s must be positive");
      settle_s = given;
    end
    if (cases < 0 || gain_sigma < 0.0 || phase_sigma_deg < 0.0)
      $fatal(1, "cases and the error sizes must not be negative");
    state = seed;
    noise_state = seed + 7919;

    // case 0 as given, then the seeded cases, then the withheld measurement
    set_errors(0.0, 0.0);
    search(0, -1);
    for (int index = 1; index <= cases; index++) begin
      set_errors(gain_sigma, phase_sigma_deg);
      search(index, -1);
    end
    if (withheld >= 0) begin
      set_errors(gain_sigma, phase_sigma_deg);
      search(cases + 1, withheld);
    end

    $display("failures = %0d", failures);
    $display("searches = %0d", cases + 1 + (withheld >= 0));
    $display("pre_worst_db = %.6f", worst_pre);
    $display("trimmed_worst_db = %.6f", worst_trimmed);
    $display("lattice_worst_db = %.6f", worst_best);
    $display("gap_worst_db = %.6f", worst_gap);
    $display("measurements_max = %0d", worst_measurements);
    $finish;
  end
endmodule
