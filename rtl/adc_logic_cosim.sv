// -----------------------------------------------------------------------------
// adc_logic_cosim.sv   adc_logic with one input and one output vector
// -----------------------------------------------------------------------------
// ngspice's d_cosim maps its digital nodes onto the ports bit by bit, first
// node on the highest bit. Its Icarus shim stops advancing once an output
// wider than 32 bits holds a one above bit 1 at time zero, so the output
// vector is kept at exactly 32 bits.

`timescale 1ns / 1ps

module adc_logic_cosim (
  input  logic [36:0] in_vector,
  output logic [31:0] out_vector
);

  // in_vector, from bit 36 down:
  //   clk rst_n trim_load trim_in[20:0] d1[1:0] d2[1:0] d3[1:0] flash[6:0]
  // out_vector, from bit 31 down:
  //   trim_out[20:0] searching[2:0] dout[5:0] cal_done cal_range

  adc_logic logic_top (
    .clk       (in_vector[36]),
    .rst_n     (in_vector[35]),
    .trim_load (in_vector[34]),
    .trim_in   (in_vector[33:13]),
    .d1        (in_vector[12:11]),
    .d2        (in_vector[10:9]),
    .d3        (in_vector[8:7]),
    .flash     (in_vector[6:0]),
    .trim_out  (out_vector[31:11]),
    .searching (out_vector[10:8]),
    .dout      (out_vector[7:2]),
    .cal_done  (out_vector[1]),
    .cal_range (out_vector[0])
  );

endmodule
