// -----------------------------------------------------------------------------
// thermometer.sv   flash thermometer code to a count
// -----------------------------------------------------------------------------
// A ones count is used because a single bubble then moves the result by at
// most one code, where a priority encoder can jump by several.

`timescale 1ns / 1ps

module thermometer (
  input  logic [6:0] levels,
  output logic [2:0] count
);

  always_comb begin
    count = 3'd0;
    for (int i = 0; i < 7; i++)
      count = count + {2'b00, levels[i]};
  end

endmodule
