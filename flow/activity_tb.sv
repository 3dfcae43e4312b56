// -----------------------------------------------------------------------------
// activity_tb.sv   switching activity of the logic for power
// -----------------------------------------------------------------------------
// Only conversions are dumped, from the clock after CAL_DONE rises. The
// signature of DOUT lets the RTL and the routed netlist be compared.

`timescale 1ns / 1ps

module activity_tb;

  localparam real PERIOD     = 12.5;
  localparam int  CLOCKS     = 2000;
  localparam int  MAX_CLOCKS = 110;
  localparam real AMPLITUDE  = 0.356;             // -1 dBFS of 0.4 V
  localparam real CYCLES     = 997.0;             // input cycles in 2048 samples
  localparam real PI         = 3.141592653589793;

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
  logic [31:0] signature = '0;
  string       vcd;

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

  initial begin
    // typical stage offsets
    pipeline.offset[1] = 0.030;
    pipeline.offset[2] = 0.020;
    pipeline.offset[3] = 0.045;

    // reset and search with the input shorted
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    for (int clocks = 0; !cal_done; clocks++) begin
      if (clocks > MAX_CLOCKS)
        $fatal(1, "search did not finish in %0d clocks", MAX_CLOCKS);
      @(posedge clk);
    end

    // activity dump
    // Depth 2 dumps the pins of every cell, which is what OpenSTA matches
    // activity to. The nets of the netlist alone annotate only its ports.
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(2, dut);
    end

    // conversions of a sine near Nyquist
    for (int sample = 0; sample < CLOCKS; sample++) begin
      @(negedge clk);
      #0.5 vin = AMPLITUDE * $sin(2.0 * PI * CYCLES * sample / 2048.0);
      if ($isunknown(dout))
        $fatal(1, "unknown DOUT at %0t", $time);
      signature = signature * 32'd31 + dout;
    end

    $display("signature = %0d", signature);
    $finish;
  end

endmodule
