// -----------------------------------------------------------------------------
// adc_logic.sv   okapipe logic top
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module adc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        trim_load,
  input  logic [20:0] trim_in,
  input  logic [1:0]  d1,             // {down, up} of each stage
  input  logic [1:0]  d2,
  input  logic [1:0]  d3,
  input  logic [6:0]  flash,          // thermometer, bit 0 lowest threshold
  output logic [20:0] trim_out,
  output logic [2:0]  searching,      // stage 3, 2, 1: HALF, and ZERO of 2 and 3
  output logic [5:0]  dout,
  output logic        cal_done,
  output logic        cal_range
);

  // decoding and alignment
  logic [2:0] count;
  logic [4:0] back1;
  logic [3:0] back2;
  logic [2:0] back3;

  thermometer decode (
    .levels (flash),
    .count  (count)
  );

  alignment align (
    .clock   (clk),
    .reset_n (rst_n),
    .stage1  (d1),
    .stage2  (d2),
    .stage3  (d3),
    .flash   (count),
    .code    (dout),
    .back1   (back1),
    .back2   (back2),
    .back3   (back3)
  );

  // calibration search
  logic [6:0] search1, search2, search3;
  logic [2:0] search_stage;
  logic       search_done, search_range;

  calibration search (
    .clock     (clk),
    .reset_n   (rst_n),
    .enable    (!trim_load),
    .back1     (back1),
    .back2     (back2),
    .back3     (back3),
    .trim1     (search1),
    .trim2     (search2),
    .trim3     (search3),
    .searching (search_stage),
    .done      (search_done),
    .range     (search_range)
  );

  // trim source
  trim_select select (
    .load         (trim_load),
    .trim_in      (trim_in),
    .search1      (search1),
    .search2      (search2),
    .search3      (search3),
    .search_stage (search_stage),
    .search_done  (search_done),
    .search_range (search_range),
    .trim         (trim_out),
    .searching    (searching),
    .cal_done     (cal_done),
    .cal_range    (cal_range)
  );

endmodule
