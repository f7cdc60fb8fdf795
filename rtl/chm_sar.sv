// Successive-approximation search of the LO attenuator code, four clocks a bit.
`timescale 1ns / 1ps

// rst_n must be held low until 10 us after the supply ramp and until the LO
// phases are running. Decisions taken while the bias settles are wrong, and
// the code they leave is kept, with done high, until the next reset.
module chm_sar (
    input  logic [2:0] in,   // {cmp, rst_n, clk}
    output logic [8:0] out   // {cal_sat, done, strobe, det_rst, code[4:0]}
);

  localparam logic [4:0] RESET_CODE = 5'b10000;

  // PORTS
  logic clk, rst_n, cmp;
  assign clk   = in[0];
  assign rst_n = in[1];
  assign cmp   = in[2];

  logic [4:0] code;
  logic       det_rst, strobe, done, cal_sat;
  assign out = {cal_sat, done, strobe, det_rst, code};

  // STATE
  typedef enum logic [1:0] {
    SET_CODE = 2'd0,
    RESET    = 2'd1,
    TRACK    = 2'd2,
    STROBE   = 2'd3
  } phase_t;

  phase_t     phase;
  logic [2:0] bit_index;
  logic [4:0] decided;

  // DECISION
  always_comb begin
    decided = code;
    if (!cmp) decided[bit_index] = 1'b0;
  end

  // SEARCH
  // The comparator is read on the edge that ends the strobe clock. A high cmp
  // means the LO is still above the reference, so the trial bit (more
  // attenuation) is kept.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= RESET_CODE;
      phase     <= SET_CODE;
      bit_index <= 3'd4;
      det_rst   <= 1'b0;
      strobe    <= 1'b0;
      done      <= 1'b0;
      cal_sat   <= 1'b0;
    end else if (!done) begin
      case (phase)
        SET_CODE: begin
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
          code   <= decided;
          phase  <= SET_CODE;
          if (bit_index == 3'd0) begin
            done    <= 1'b1;
            cal_sat <= (decided == 5'd0) || (decided == 5'd31);
          end else begin
            bit_index <= bit_index - 3'd1;
          end
        end
        default: phase <= SET_CODE;
      endcase
    end
  end

endmodule
