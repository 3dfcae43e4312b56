// -----------------------------------------------------------------------------
// adc_logic_cosim.sv   adc_logic with one input and one output vector
// -----------------------------------------------------------------------------
// ngspice's d_cosim maps its digital nodes onto the ports bit by bit, first
// node on the highest bit. Its Icarus shim passes no more than 32 bits of a
// port, in either direction, and stops advancing once a wider output holds a
// one above bit 1 at time zero. The output vector is therefore exactly 32 bits,
// and TRIM_IN, which would take the input past 32, comes from the plusargs
// +trim1=, +trim2= and +trim3= of the simulation (64 when absent).

`timescale 1ns / 1ps

module adc_logic_cosim (
  input  logic [15:0] in_vector,
  output logic [31:0] out_vector
);

  // in_vector, from bit 15 down:
  //   clk rst_n trim_load d1[1:0] d2[1:0] d3[1:0] flash[6:0]
  // out_vector, from bit 31 down:
  //   trim_out[20:0] searching[2:0] dout[5:0] cal_done cal_range

  logic [20:0] trim_in;

  initial begin
    int code1, code2, code3;

    code1 = 64;
    code2 = 64;
    code3 = 64;
    void'($value$plusargs("trim1=%d", code1));
    void'($value$plusargs("trim2=%d", code2));
    void'($value$plusargs("trim3=%d", code3));
    trim_in = {7'(code3), 7'(code2), 7'(code1)};
  end

  adc_logic logic_top (
    .clk       (in_vector[15]),
    .rst_n     (in_vector[14]),
    .trim_load (in_vector[13]),
    .trim_in   (trim_in),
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
