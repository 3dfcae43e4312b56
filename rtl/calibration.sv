// -----------------------------------------------------------------------------
// calibration.sv   residue offset search of the three stages
// -----------------------------------------------------------------------------
// The search trims stage 3, then 2, then 1. Each bit's trial code is one below
// the bit's weight with half a step added, so the residue sign at the trial
// tells whether the offset lies above or below code + bit - 0.5, and the
// search ends on the nearest code. The stage under search takes its half step
// and, in stages 2 and 3, its ZERO from the same searching flag.

`timescale 1ns / 1ps

module calibration #(
  parameter int WAIT = 5              // clocks from a trim change to its sign
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,          // low holds the search idle
  input  logic [4:0] back1,
  input  logic [3:0] back2,
  input  logic [2:0] back3,
  output logic [6:0] trim1,           // trial code while searched
  output logic [6:0] trim2,
  output logic [6:0] trim3,
  output logic [2:0] searching,       // stage 3, 2, 1 under search
  output logic       done,
  output logic       range            // a search ended on code 0 or 127
);

  localparam logic [6:0] MIDDLE = 7'd64;

  typedef enum logic [1:0] {STAGE3, STAGE2, STAGE1, FINISHED} phase_t;

  phase_t     phase;
  logic [2:0] bit_index;              // 6 down to 0
  logic [2:0] count;
  logic [6:0] code;                   // bits decided so far
  logic [6:0] final1, final2, final3;

  // residue sign of the stage being trimmed
  logic positive;

  always_comb
    case (phase)
      STAGE3:  positive = back3 >= 3'd4;
      STAGE2:  positive = back2 >= 4'd8;
      default: positive = back1 >= 5'd16;
    endcase

  // trial code
  logic [6:0] weight, trial;

  assign weight = 7'd1 << bit_index;
  assign trial  = (code | weight) - 7'd1;

  // search sequence
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase     <= STAGE3;
      bit_index <= 3'd6;
      count     <= 3'd0;
      code      <= 7'd0;
      final1    <= MIDDLE;
      final2    <= MIDDLE;
      final3    <= MIDDLE;
      range     <= 1'b0;
    end else if (enable && phase != FINISHED) begin
      if (count != 3'(WAIT - 1))
        count <= count + 3'd1;
      else begin
        logic [6:0] next;

        count <= 3'd0;
        next  = positive ? code : (code | weight);

        if (bit_index != 3'd0) begin
          code      <= next;
          bit_index <= bit_index - 3'd1;
        end else begin
          code      <= 7'd0;
          bit_index <= 3'd6;
          if (next == 7'd0 || next == 7'd127)
            range <= 1'b1;

          case (phase)
            STAGE3:  begin final3 <= next; phase <= STAGE2;   end
            STAGE2:  begin final2 <= next; phase <= STAGE1;   end
            default: begin final1 <= next; phase <= FINISHED; end
          endcase
        end
      end
    end

  // trim and mode outputs
  logic active;

  assign active = enable && phase != FINISHED;

  always_comb begin
    trim1     = final1;
    trim2     = final2;
    trim3     = final3;
    searching = 3'b000;

    if (active)
      case (phase)
        STAGE3:  begin trim3 = trial; searching = 3'b100; end
        STAGE2:  begin trim2 = trial; searching = 3'b010; end
        default: begin trim1 = trial; searching = 3'b001; end
      endcase
  end

  assign done = phase == FINISHED;

endmodule
