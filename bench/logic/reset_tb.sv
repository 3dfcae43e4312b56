// -----------------------------------------------------------------------------
// reset_tb.sv   no output of the logic may be unknown after reset
// -----------------------------------------------------------------------------
// Inputs are known from time zero. Outputs are read with RST_N low before any
// clock edge, after three clocks in reset, and for twenty clocks after it,
// with the search and with loaded codes.

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 12.5;

  logic        clk = 1'b0;
  logic        clock_enable = 1'b0;
  logic        rst_n;                  // unknown until the bench drives it
  logic        trim_load = 1'b0;
  logic [20:0] trim_in = 21'h0a5a5a;
  logic [1:0]  d1 = 2'b00, d2 = 2'b01, d3 = 2'b10;
  logic [6:0]  flash = 7'b0001111;
  logic [20:0] trim_out;
  logic [2:0]  searching;
  logic [5:0]  dout;
  logic        cal_done, cal_range;

  int unknown = 0;
  int reads = 0;

  always #(PERIOD / 2) if (clock_enable) clk = ~clk;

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

  // every output bit that is x or z counts once per read
  task automatic read_outputs(input string when);
    logic [31:0] outputs;
    outputs = {trim_out, searching, dout, cal_done, cal_range};
    reads++;
    for (int bit_index = 0; bit_index < 32; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("UNKNOWN %s: output bit %0d", when, bit_index);
      end
  endtask

  task automatic run(input logic load);
    trim_load = load;
    rst_n = 1'b0;
    clock_enable = 1'b0;
    #1 read_outputs("in reset, no clock yet");
    clock_enable = 1'b1;
    repeat (3) @(posedge clk);
    #1 read_outputs("after three clocks in reset");
    rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1 read_outputs("after reset");
    end
  endtask

  initial begin
    run(1'b0);
    run(1'b1);
    $display("reads = %0d", reads);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
