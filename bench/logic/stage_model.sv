// -----------------------------------------------------------------------------
// stage_model.sv   behavioural pipeline feeding the logic under test
// -----------------------------------------------------------------------------
// Three 1.5-bit stages and the flash, sampled on the falling CLK edge. Each
// decision appears when the transistor pipeline makes it and clears shortly
// after the edge that ends its half period, as the comparators precharge: D1
// through the low half after sampling, D2 through the following high half, D3
// through the next low half and the flash through the high half after that.

`timescale 1ns / 1ps

module stage_model #(
  parameter real PERIOD = 12.5
) (
  input  logic        clk,
  input  real         vin,               // differential input, V
  input  real         hold,              // comparator reset after an edge, ns
  input  logic [20:0] trim,              // stage 3, 2, 1 from the top
  input  logic [2:0]  searching,         // stage 3, 2, 1
  output logic [1:0]  d1,                // {down, up}
  output logic [1:0]  d2,
  output logic [1:0]  d3,
  output logic [6:0]  flash
);

  localparam real VREF   = 0.4;
  localparam real LIMIT  = 0.46;         // residue clips beyond the ramp's reach
  localparam real ZERO_V = 0.035;        // trim at the middle code, output-referred

  // stage errors, set by the testbench
  real offset [1:3];                     // residue offset before trim, V
  real step   [1:3];                     // trim step, V
  real high_offset [1:3];                // comparator offsets, V
  real low_offset  [1:3];
  real flash_offset;

  initial begin
    d1    = 2'b00;
    d2    = 2'b00;
    d3    = 2'b00;
    flash = 7'd0;
    for (int k = 1; k <= 3; k++) begin
      offset[k]      = 0.0;
      step[k]        = 1.25e-3;
      high_offset[k] = 0.0;
      low_offset[k]  = 0.0;
    end
    flash_offset = 0.0;
  end

  function automatic logic [6:0] code_of(input int stage);
    code_of = trim[7 * (stage - 1) +: 7];
  endfunction

  function automatic real trim_volts(input int stage);
    real half;
    half = searching[stage - 1] ? 0.5 : 0.0;
    trim_volts = ZERO_V + (real'(code_of(stage)) - 64.0 + half) * step[stage];
  endfunction

  function automatic int decide(input int stage, input real input_v);
    if (input_v > 0.1 + high_offset[stage])       decide = 1;
    else if (input_v < -0.1 + low_offset[stage])  decide = -1;
    else                                          decide = 0;
  endfunction

  function automatic real residue(input int stage, input real input_v, input int d);
    real value;
    value = 2.0 * input_v - d * VREF - offset[stage] + trim_volts(stage);
    if (value > LIMIT)  value = LIMIT;
    if (value < -LIMIT) value = -LIMIT;
    residue = value;
  endfunction

  function automatic logic [1:0] pins(input int d);
    pins = (d > 0) ? 2'b01 : (d < 0) ? 2'b10 : 2'b00;
  endfunction

  // one conversion per falling edge
  always @(negedge clk) begin
    real r1, r2, r3, v2, v3;
    int  k1, k2, k3;
    logic [6:0] levels;

    k1 = decide(1, vin);
    r1 = residue(1, vin, k1);

    v2 = searching[1] ? 0.0 : r1;
    k2 = searching[1] ? 0 : decide(2, v2);
    r2 = residue(2, v2, k2);

    v3 = searching[2] ? 0.0 : r2;
    k3 = searching[2] ? 0 : decide(3, v3);
    r3 = residue(3, v3, k3);

    for (int j = 0; j < 7; j++)
      levels[j] = r3 > (real'(j) - 3.0) * 0.1 + flash_offset;

    d1    <= pins(k1);
    d1    <= #(PERIOD / 2 + hold) 2'b00;
    d2    <= #(PERIOD / 4) pins(k2);
    d2    <= #(PERIOD + hold) 2'b00;
    d3    <= #(3 * PERIOD / 4) pins(k3);
    d3    <= #(3 * PERIOD / 2 + hold) 2'b00;
    flash <= #(5 * PERIOD / 4) levels;
    flash <= #(2 * PERIOD + hold) 7'd0;
  end

endmodule
