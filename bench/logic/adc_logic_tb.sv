// -----------------------------------------------------------------------------
// adc_logic_tb.sv   self-checking bench of the okapipe logic
// -----------------------------------------------------------------------------
// The logic runs against stage_model. Each case sets stage offsets and trim
// steps, resets, lets the search run with the input shorted and then checks
// the codes found, CAL_DONE, CAL_RANGE and a conversion at every code centre.

`timescale 1ns / 1ps

module adc_logic_tb;

  localparam real PERIOD    = 12.5;
  localparam real LSB       = 0.0125;
  localparam int  LATENCY   = 3;          // falling edge of sampling to the DOUT edge
  localparam int  MAX_CLOCKS = 110;       // search length allowed by the design

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim_load = 1'b0;
  logic [20:0] trim_in = '0;
  logic [1:0]  d1, d2, d3;
  logic [6:0]  flash;
  logic [20:0] trim_out;
  logic [2:0]  searching;
  logic [5:0]  dout;
  logic        cal_done, cal_range;
  real         vin = 0.0;

  int checks = 0;
  int failures = 0;

  always #(PERIOD / 2) clk = ~clk;

  adc_logic dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .trim_load (trim_load),
    .trim_in   (trim_in),
    .d1        (d1),
    .d2        (d2),
    .d3        (d3),
    .flash     (flash),
    .trim_out  (trim_out),
    .searching (searching),
    .dout      (dout),
    .cal_done  (cal_done),
    .cal_range (cal_range)
  );

  stage_model #(.PERIOD(PERIOD)) pipeline (
    .clk       (clk),
    .vin       (vin),
    .hold      (0.3),
    .trim      (trim_out),
    .searching (searching),
    .d1        (d1),
    .d2        (d2),
    .d3        (d3),
    .flash     (flash)
  );

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic int code_of(input int stage);
    code_of = trim_out[7 * (stage - 1) +: 7];
  endfunction

  // residue offset left after trim, in steps
  function automatic real residual(input int stage);
    real trimmed;
    trimmed = 0.035 + (real'(code_of(stage)) - 64.0) * pipeline.step[stage];
    residual = (pipeline.offset[stage] - trimmed) / pipeline.step[stage];
  endfunction

  // the sign of a stage's residue is read through the later stages, so
  // their own residual offsets widen its landing zone beyond half a step
  function automatic real allowed(input int stage);
    real bound;
    bound = 0.5 + 1e-6;
    for (int later = stage + 1; later <= 3; later++)
      bound += (residual(later) < 0 ? -residual(later) : residual(later))
             * pipeline.step[later] / pipeline.step[stage] / real'(1 << (later - stage));
    allowed = bound;
  endfunction

  function automatic bit any_out_of_range();
    any_out_of_range = !in_range(1) || !in_range(2) || !in_range(3);
  endfunction

  function automatic bit in_range(input int stage);
    real low, high;
    low  = 0.035 - 64.0 * pipeline.step[stage];
    high = 0.035 + 63.0 * pipeline.step[stage];
    in_range = pipeline.offset[stage] > low - 0.5 * pipeline.step[stage]
            && pipeline.offset[stage] < high + 0.5 * pipeline.step[stage];
  endfunction

  // ---------------------------------------------------------------------------
  // Sequences
  // ---------------------------------------------------------------------------
  task automatic set_stage(input int stage, input real offset, input real step);
    pipeline.offset[stage] = offset;
    pipeline.step[stage]   = step;
  endtask

  task automatic reset_and_search(output int clocks);
    vin = 0.0;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    clocks = 0;
    while (!cal_done && clocks < 4 * MAX_CLOCKS) begin
      @(posedge clk);
      clocks++;
    end
    #1;
  endtask

  task automatic check_search(input string name);
    int  clocks;
    bit  expect_range;
    expect_range = any_out_of_range();
    reset_and_search(clocks);
    expect_true(cal_done, $sformatf("%s: CAL_DONE never rose", name));
    expect_true(clocks <= MAX_CLOCKS, $sformatf("%s: search took %0d clocks", name, clocks));
    expect_true(searching == 3'b000, $sformatf("%s: a stage is still marked as searched", name));
    expect_true(cal_range == expect_range, $sformatf("%s: CAL_RANGE %0b", name, cal_range));
    for (int stage = 1; stage <= 3; stage++)
      if (in_range(stage))
        expect_true(residual(stage) <= allowed(stage) && residual(stage) >= -allowed(stage),
                    $sformatf("%s: stage %0d code %0d leaves %0.3f steps, %0.3f allowed", name,
                              stage, code_of(stage), residual(stage), allowed(stage)));
  endtask

  // every code centre, each held for one sample, DOUT checked LATENCY clocks on
  // a ring of pending codes, because Icarus crashes on a queue in a task
  task automatic check_codes(input string name);
    int pending [0:7];
    int first, last;
    first = 0;
    last  = 0;
    for (int code = 0; code < 64 + LATENCY; code++) begin
      @(negedge clk);
      #0.5 vin = (real'(code < 64 ? code : 63) - 31.5) * LSB;
      pending[last % 8] = code;
      last++;
      if (last - first > LATENCY) begin
        #(PERIOD / 2 + 0.5);
        expect_true(dout == pending[first % 8],
                    $sformatf("%s: DOUT %0d for code centre %0d", name, dout, pending[first % 8]));
        first++;
      end
    end
    vin = 0.0;
  endtask

  task automatic check_overrange(input real scale);
    for (int sign = -1; sign <= 1; sign += 2) begin
      @(negedge clk);
      #0.5 vin = sign * scale * 0.4;
      repeat (LATENCY + 2) @(negedge clk);
      #(PERIOD / 2 + 1.0);
      expect_true(dout == (sign > 0 ? 6'd63 : 6'd0),
                  $sformatf("overrange %0.2f x %0d: DOUT %0d", scale, sign, dout));
    end
    vin = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  int reference2, reference3;

  initial begin
    // typical offsets near the middle code
    set_stage(1, 0.030, 1.25e-3);
    set_stage(2, 0.020, 1.25e-3);
    set_stage(3, 0.045, 1.25e-3);
    check_search("typical");
    check_codes("typical");
    check_overrange(1.25);
    check_overrange(1.5);
    check_overrange(2.0);

    // the two ends of the range the trim must cover
    set_stage(1, -0.040, 1.25e-3);
    set_stage(2, 0.100, 1.25e-3);
    set_stage(3, -0.040, 1.25e-3);
    check_search("range ends");
    check_codes("range ends");

    // 0.05 step either side of a decision point, later stages exactly trimmable
    set_stage(1, 0.035 + 10.45 * 1.25e-3, 1.25e-3);
    set_stage(2, 0.035 - 3.0 * 1.25e-3, 1.25e-3);
    set_stage(3, 0.035 + 7.0 * 1.25e-3, 1.25e-3);
    check_search("stage 1 below a decision point");
    expect_true(code_of(1) == 74, $sformatf("stage 1 below a decision point: code %0d", code_of(1)));
    set_stage(1, 0.035 + 10.55 * 1.25e-3, 1.25e-3);
    check_search("stage 1 above a decision point");
    expect_true(code_of(1) == 75, $sformatf("stage 1 above a decision point: code %0d", code_of(1)));
    set_stage(1, 0.0, 1.25e-3);
    set_stage(2, 0.035 - 20.45 * 1.25e-3, 1.25e-3);
    check_search("stage 2 below a decision point");
    expect_true(code_of(2) == 44, $sformatf("stage 2 below a decision point: code %0d", code_of(2)));
    set_stage(2, 0.035 - 20.55 * 1.25e-3, 1.25e-3);
    check_search("stage 2 above a decision point");
    expect_true(code_of(2) == 43, $sformatf("stage 2 above a decision point: code %0d", code_of(2)));
    set_stage(3, 0.035 + 0.45 * 1.25e-3, 1.25e-3);
    check_search("stage 3 below a decision point");
    expect_true(code_of(3) == 64, $sformatf("stage 3 below a decision point: code %0d", code_of(3)));
    set_stage(3, 0.035 + 0.55 * 1.25e-3, 1.25e-3);
    check_search("stage 3 above a decision point");
    expect_true(code_of(3) == 65, $sformatf("stage 3 above a decision point: code %0d", code_of(3)));

    // smallest and largest steps
    set_stage(1, 0.070, 1.1e-3);
    set_stage(2, -0.030, 1.1e-3);
    set_stage(3, 0.100, 1.5e-3);
    check_search("steps 1.1 and 1.5 mV");
    check_codes("steps 1.1 and 1.5 mV");

    // beyond the range
    set_stage(1, 0.200, 1.25e-3);
    set_stage(2, 0.0, 1.25e-3);
    set_stage(3, 0.0, 1.25e-3);
    check_search("stage 1 beyond range");
    expect_true(code_of(1) == 127, "stage 1 beyond range: code not at the top");

    // upstream offsets must not move the downstream codes
    set_stage(1, 0.0, 1.25e-3);
    set_stage(2, 0.0, 1.25e-3);
    set_stage(3, 0.010, 1.25e-3);
    check_search("no upstream offset");
    reference2 = code_of(2);
    reference3 = code_of(3);
    for (int sign = -1; sign <= 1; sign += 2) begin
      set_stage(1, sign * 0.065, 1.25e-3);
      set_stage(2, 0.0, 1.25e-3);
      check_search($sformatf("stage 1 at %0d x 65 mV", sign));
      expect_true(code_of(2) == reference2 && code_of(3) == reference3,
                  $sformatf("stage 1 at %0d x 65 mV: trims %0d %0d, %0d %0d without", sign,
                            code_of(2), code_of(3), reference2, reference3));
      set_stage(1, 0.0, 1.25e-3);
      set_stage(2, sign * 0.065, 1.25e-3);
      check_search($sformatf("stage 2 at %0d x 65 mV", sign));
      expect_true(code_of(3) == reference3,
                  $sformatf("stage 2 at %0d x 65 mV: trim3 %0d, %0d without", sign, code_of(3), reference3));
    end

    // comparator offsets within the redundancy
    set_stage(1, 0.030, 1.25e-3);
    set_stage(2, 0.030, 1.25e-3);
    set_stage(3, 0.030, 1.25e-3);
    pipeline.high_offset[1] = 0.04;
    pipeline.low_offset[1]  = -0.03;
    pipeline.high_offset[2] = -0.04;
    pipeline.low_offset[3]  = 0.04;
    check_search("comparator offsets");
    check_codes("comparator offsets");

    // loaded codes skip the search
    trim_load = 1'b1;
    trim_in   = {7'd60, 7'd36, 7'd100};
    rst_n     = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    expect_true(trim_out == trim_in, "TRIM_LOAD: TRIM_OUT differs from TRIM_IN");
    expect_true(cal_done && !cal_range && searching == 3'b000, "TRIM_LOAD: status outputs");
    repeat (120) @(posedge clk);
    #1;
    expect_true(trim_out == trim_in, "TRIM_LOAD: codes moved");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
