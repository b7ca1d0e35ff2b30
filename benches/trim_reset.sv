`timescale 1ns / 1ps

// Reset test of the trim search: reset held from time zero with every input known, then released.
// After the release the search idles for 100 clocks, starts, and runs for 6000 clocks with every
// request answered. Every output bit that is ever unknown on a clock after the release is counted
// once.
module trim_reset;
  localparam int OUTPUT_BITS = 13;

  logic clk = 1'b0, rst_n, start = 1'b0, meas_valid = 1'b0;
  logic [15:0] meas_amp = 16'd1000;
  wire meas_req, busy, done, error;
  wire [2:0] trim_a, trim_b, trim_c;

  trim_search dut (
    .clk(clk), .rst_n(rst_n), .start(start), .meas_req(meas_req), .meas_valid(meas_valid), .meas_amp(meas_amp),
    .trim_a(trim_a), .trim_b(trim_b), .trim_c(trim_c), .busy(busy), .done(done), .error(error));

  always #10 clk = ~clk;

  wire [OUTPUT_BITS-1:0] outputs = {meas_req, trim_a, trim_b, trim_c, busy, done, error};
  logic [OUTPUT_BITS-1:0] seen_unknown = '0;
  bit released = 1'b0;
  int samples = 0;

  always @(negedge clk)
    if (released) begin
      samples++;
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if ($isunknown(outputs[bit_index]))
          seen_unknown[bit_index] = 1'b1;
    end

  // every request is answered 20 clocks later
  always @(posedge clk)
    if (meas_req === 1'b1 && !meas_valid) begin
      repeat (20) @(negedge clk);
      meas_valid = 1'b1;
      @(negedge clk);
      meas_valid = 1'b0;
    end

  int unknowns;

  initial begin
    rst_n = 1'b0;
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    released = 1'b1;
    repeat (100) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (6000) @(negedge clk);

    unknowns = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      unknowns += seen_unknown[bit_index];
    if (samples != 6101)
      $fatal(1, "the reset test saw %0d clocks after the release, not 6101", samples);
    $display("reset_clocks = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
