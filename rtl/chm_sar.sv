// Successive-approximation search of the LO attenuator code, three clocks a bit.
`timescale 1ns / 1ps

// rst_n must be held low until 10 us after the supply ramp and until the LO
// phases are running. Decisions taken while the bias settles are wrong, and
// the code they leave is kept, with done high, until the next reset.
module chm_sar (
    input  logic [2:0] in,   // {cmp, rst_n, clk}
    output logic [9:0] out   // {cal_sat, done, strobe, det_rst, code[5:0]}
);

  localparam logic [5:0] RESET_CODE = 6'b100000;
  localparam logic [5:0] CODE_MAX   = 6'b111111;

  // PORTS
  logic clk, rst_n, cmp;
  assign clk   = in[0];
  assign rst_n = in[1];
  assign cmp   = in[2];

  logic [5:0] code;
  logic       det_rst, strobe, done, cal_sat;
  assign out = {cal_sat, done, strobe, det_rst, code};

  // STATE
  typedef enum logic [1:0] {
    START  = 2'd0,
    RESET  = 2'd1,
    TRACK  = 2'd2,
    STROBE = 2'd3
  } phase_t;

  phase_t     phase;
  logic [2:0] bit_index;
  logic [5:0] decided;
  logic [5:0] next_trial;

  // DECISION
  always_comb begin
    decided = code;
    if (!cmp) decided[bit_index] = 1'b0;
    next_trial = decided;
    if (bit_index != 3'd0) next_trial[bit_index - 3'd1] = 1'b1;
  end

  // SEARCH
  // The comparator is read on the edge that ends the strobe clock. A high cmp
  // means the LO is still above the reference, so the trial bit (more
  // attenuation) is kept. The same edge sets the next trial bit and resets the
  // detector, so the detector sees one clock of reset and one of tracking
  // before each strobe.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= RESET_CODE;
      phase     <= START;
      bit_index <= 3'd5;
      det_rst   <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
      cal_sat   <= 1'b0;
    end else if (!done) begin
      case (phase)
        START: begin
          code[bit_index] <= 1'b1;
          det_rst         <= 1'b1;
          phase           <= RESET;
        end
        RESET: begin
          det_rst <= 1'b0;
          phase   <= TRACK;
        end
        TRACK: begin
          strobe <= 1'b1;
          phase  <= STROBE;
        end
        STROBE: begin
          strobe <= 1'b0;
          if (bit_index == 3'd0) begin
            code    <= decided;
            done    <= 1'b1;
            cal_sat <= (decided == 6'd0) || (decided == CODE_MAX);
          end else begin
            code      <= next_trial;
            det_rst   <= 1'b1;
            bit_index <= bit_index - 3'd1;
            phase     <= RESET;
          end
        end
        default: phase <= START;
      endcase
    end
  end

endmodule
