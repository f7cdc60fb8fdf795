// Successive-approximation search of the LO level code in two passes of opposite comparator sense.
`timescale 1ns / 1ps

// rst_n must be held low until 10 us after the supply ramp and until the LO
// phases are running. Decisions taken while the bias settles are wrong, and
// the code they leave is kept, with done high, until the next reset.
module chm_sar #(
    parameter int WIDTH          = 6,   // level code bits
    // Five bits give the second pass a window of +-16 codes, wider than the
    // 3-sigma pass difference below, so the difference check acts first.
    parameter int FINE_BITS      = 5,   // bits searched again with swap high
    // 3 x 0.46 mV of offset, doubled because the two passes see it with
    // opposite signs, is 2.76 mV. The detector moves 0.2145 mV a code at
    // 100 mVpp at tt (signoff sim signoff/consharm.toml loband --corner tt,
    // extracted core, circuits of commit 7de47b0), so 2.76 mV is 12.9 codes and
    // passes 13 or more codes apart are flagged.
    parameter int MAX_DIFFERENCE = 12
) (
    input  logic [2:0]       in,   // {cmp, rst_n, clk}
    output logic [WIDTH+4:0] out   // {cal_sat, done, swap, strobe, det_rst, code}
);

  localparam int INDEX_BITS = $clog2(WIDTH);
  localparam logic [WIDTH-1:0] RESET_CODE = 1 << (WIDTH - 1);
  localparam logic [WIDTH-1:0] CODE_MAX   = '1;
  localparam logic [FINE_BITS-1:0] FINE_MAX = '1;

  // PORTS
  logic clk, rst_n, cmp;
  assign clk   = in[0];
  assign rst_n = in[1];
  assign cmp   = in[2];

  logic [WIDTH-1:0] code;
  logic             det_rst, strobe, swap, done, cal_sat;
  assign out = {cal_sat, done, swap, strobe, det_rst, code};

  // STATE
  typedef enum logic [1:0] {
    START  = 2'd0,
    RESET  = 2'd1,
    TRACK  = 2'd2,
    STROBE = 2'd3
  } phase_t;

  phase_t                phase;
  logic [INDEX_BITS-1:0] bit_index;
  logic [WIDTH-1:0]      first_code;   // result of the first pass
  logic [WIDTH-1:0]      base;         // lowest code of the pass's window, 0 in the first
  logic [WIDTH-1:0]      trial;        // place in the window, so code is base + trial
  logic [WIDTH-1:0]      decided;
  logic [WIDTH-1:0]      next_trial;
  logic [WIDTH-1:0]      window_base;
  logic [WIDTH-1:0]      second_code;
  logic [WIDTH:0]        mean;
  logic [WIDTH-1:0]      difference;
  logic                  saturated;

  // DECISION
  // With swap high the comparator's inputs are exchanged, so a low cmp then
  // means the LO is above the reference.
  // Both passes decide on trial, the first over the whole range and the second
  // over its window.
  always_comb begin
    decided = trial;
    if (!(cmp ^ swap)) decided[bit_index] = 1'b0;
    next_trial = decided;
    if (bit_index != '0) next_trial[bit_index - 1'b1] = 1'b1;
  end

  // SECOND PASS AND RESULT
  // The second pass searches a window of 2^FINE_BITS codes that starts half a
  // window under the first pass's code, held inside the range. A window whose
  // upper bits were fixed would end beside any first code near a multiple of
  // 2^FINE_BITS and flag parts that have an LO.
  localparam logic [WIDTH-1:0] HALF_WINDOW = 1 << (FINE_BITS - 1);
  localparam logic [WIDTH-1:0] LAST_BASE   = CODE_MAX - FINE_MAX;
  always_comb begin
    if (decided < HALF_WINDOW)                    window_base = '0;
    else if (decided - HALF_WINDOW > LAST_BASE)   window_base = LAST_BASE;
    else                                          window_base = decided - HALF_WINDOW;
  end

  assign second_code = base + decided;
  assign mean = ({1'b0, first_code} + {1'b0, second_code} + 1'b1) >> 1;
  assign difference = (first_code > second_code) ? first_code - second_code
                                                 : second_code - first_code;
  assign saturated = (first_code == '0) || (first_code == CODE_MAX)
                  || (decided == '0) || (decided == WIDTH'(FINE_MAX))
                  || (difference > MAX_DIFFERENCE);

  // SEARCH
  // The comparator is read on the edge that ends the strobe clock. A high cmp
  // in the first pass means the LO is still above the reference, so the trial
  // bit (more attenuation) is kept. The same edge sets the next trial bit and
  // resets the detector, so the detector sees one clock of reset and one of
  // tracking before each strobe. swap changes on such an edge too, while the
  // held nodes are in reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= RESET_CODE;
      first_code <= RESET_CODE;
      base       <= '0;
      trial      <= RESET_CODE;
      phase      <= START;
      bit_index  <= INDEX_BITS'(WIDTH - 1);
      det_rst    <= 1'b0;
      strobe     <= 1'b0;
      swap       <= 1'b0;
      done       <= 1'b0;
      cal_sat    <= 1'b0;
    end else if (!done) begin
      case (phase)
        START: begin
          code[bit_index]  <= 1'b1;
          trial[bit_index] <= 1'b1;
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
          if (bit_index != '0) begin
            trial <= next_trial;
            code  <= base + next_trial;
            det_rst   <= 1'b1;
            bit_index <= bit_index - 1'b1;
            phase     <= RESET;
          end else if (!swap) begin
            first_code <= decided;
            base       <= window_base;
            trial      <= HALF_WINDOW;
            code       <= window_base + HALF_WINDOW;
            swap       <= 1'b1;
            det_rst    <= 1'b1;
            bit_index  <= INDEX_BITS'(FINE_BITS - 1);
            phase      <= RESET;
          end else begin
            code    <= mean[WIDTH-1:0];
            swap    <= 1'b0;
            done    <= 1'b1;
            cal_sat <= saturated;
          end
        end
        default: phase <= START;
      endcase
    end
  end

endmodule
