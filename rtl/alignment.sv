// -----------------------------------------------------------------------------
// alignment.sv   stage decisions aligned into the output code
// -----------------------------------------------------------------------------
// Stage 1 and 3 decisions are valid across the low half of CLK, stage 2 and
// the flash across the high half, so the latter are captured on the falling
// edge. Every output below belongs to one sample.

`timescale 1ns / 1ps

module alignment (
  input  logic       clock,
  input  logic       reset_n,
  input  logic [1:0] stage1,      // {down, up}
  input  logic [1:0] stage2,
  input  logic [1:0] stage3,
  input  logic [2:0] flash,       // bubble-corrected count
  output logic [5:0] code,
  output logic [4:0] back1,       // 8*D2 + 4*D3 + F + 12, residue 1 positive at >= 16
  output logic [3:0] back2,       // 4*D3 + F + 4, residue 2 positive at >= 8
  output logic [2:0] back3        // F, residue 3 positive at >= 4
);

  // capture
  logic [1:0] stage1_q, stage1_qq, stage2_n, stage2_q, stage3_q;
  logic [2:0] flash_n;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      stage1_q  <= 2'b00;
      stage1_qq <= 2'b00;
      stage2_q  <= 2'b00;
      stage3_q  <= 2'b00;
    end else begin
      stage1_q  <= stage1;
      stage1_qq <= stage1_q;
      stage2_q  <= stage2_n;
      stage3_q  <= stage3;
    end

  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) begin
      stage2_n <= 2'b00;
      flash_n  <= 3'd0;
    end else begin
      stage2_n <= stage2;
      flash_n  <= flash;
    end

  // sum of weighted decisions
  function automatic logic signed [7:0] weight(input logic [1:0] decision);
    case (decision)
      2'b01:   weight = 8'sd1;
      2'b10:   weight = -8'sd1;
      default: weight = 8'sd0;
    endcase
  endfunction

  logic signed [7:0] sum, partial1, partial2;

  always_comb begin
    partial2 = 8'sd4 * weight(stage3_q) + $signed({5'd0, flash_n});
    partial1 = 8'sd8 * weight(stage2_q) + partial2;
    sum      = 8'sd16 * weight(stage1_qq) + partial1 + 8'sd28;
  end

  // output register
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      code  <= 6'd0;
      back1 <= 5'd0;
      back2 <= 4'd0;
      back3 <= 3'd0;
    end else begin
      code  <= (sum < 0) ? 6'd0 : (sum > 63) ? 6'd63 : sum[5:0];
      back1 <= 5'(partial1 + 8'sd12);
      back2 <= 4'(partial2 + 8'sd4);
      back3 <= flash_n;
    end

endmodule
