// -----------------------------------------------------------------------------
// trim_select.sv   searched or loaded trim codes to the DACs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_select (
  input  logic        load,           // TRIM_LOAD
  input  logic [20:0] trim_in,        // stage 3, 2, 1 from the top
  input  logic [6:0]  search1,
  input  logic [6:0]  search2,
  input  logic [6:0]  search3,
  input  logic [2:0]  search_stage,   // stage 3, 2, 1
  input  logic        search_done,
  input  logic        search_range,
  output logic [20:0] trim,
  output logic [2:0]  searching,
  output logic        cal_done,
  output logic        cal_range
);

  always_comb
    if (load) begin
      trim      = trim_in;
      searching = 3'b000;
      cal_done  = 1'b1;
      cal_range = 1'b0;
    end else begin
      trim      = {search3, search2, search1};
      searching = search_stage;
      cal_done  = search_done;
      cal_range = search_range;
    end

endmodule
