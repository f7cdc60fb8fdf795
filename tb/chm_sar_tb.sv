// Self-checking testbench of the SAR against a monotonic comparator model.
`timescale 1ns / 1ps

module chm_sar_tb;

  localparam real CLOCK_NS = 50.0;
  localparam int  CLOCKS_PER_SEARCH = 19;
  localparam int  BITS = 6;
  localparam int  CODE_MAX = 63;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic [9:0] out;

  logic [5:0] code;
  logic       det_rst, strobe, done, cal_sat;
  assign {cal_sat, done, strobe, det_rst, code} = out;

  chm_sar dut (.in({cmp, rst_n, clk}), .out(out));

  always #(CLOCK_NS / 2) clk = ~clk;

  int  failures = 0;
  int  unknown_outputs = 0;
  real reference_mvpp = 100.0;

  // COMPARATOR MODEL
  // LO amplitude falls by 0.2 dB a code; the decision is taken on the
  // strobe's rising edge and held, as the SR latch does.
  function automatic real amplitude_mvpp(input logic [5:0] value);
    return 160.0 * 10.0 ** (-0.2 * value / 20.0);
  endfunction

  always @(posedge strobe) cmp <= #2 (amplitude_mvpp(code) > reference_mvpp);

  // UNKNOWN OUTPUTS
  always @(negedge clk) if (^out === 1'bx) unknown_outputs++;

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s (code %0d, done %b, cal_sat %b) at %0t", what, code, done, cal_sat, $time);
    end
  endtask

  task automatic expect_reset_state(input string when);
    check({when, ": code at reset value"}, code === 6'b100000);
    check({when, ": done low"}, done === 1'b0);
    check({when, ": cal_sat low"}, cal_sat === 1'b0);
    check({when, ": strobe low"}, strobe === 1'b0);
    check({when, ": det_rst low"}, det_rst === 1'b0);
  endtask

  // One search towards a threshold between two codes' amplitudes.
  task automatic search(input int target, input bit saturate_low);
    int clocks;
    int strobes;
    int resets;
    int since_reset;
    if (saturate_low) reference_mvpp = amplitude_mvpp(0) * 1.2;
    else if (target == CODE_MAX) reference_mvpp = amplitude_mvpp(CODE_MAX) * 0.9;
    else reference_mvpp = 0.5 * (amplitude_mvpp(target) + amplitude_mvpp(target + 1));

    @(negedge clk) rst_n = 1'b0;
    #1 expect_reset_state("in reset");
    @(negedge clk) rst_n = 1'b1;

    clocks = 0;
    strobes = 0;
    resets = 0;
    since_reset = 0;
    while (!done && clocks < 2 * CLOCKS_PER_SEARCH) begin
      @(posedge clk);
      #1;
      clocks++;
      since_reset++;
      if (strobe) begin
        strobes++;
        check("strobe two clocks after the detector reset", since_reset == 2);
      end
      if (det_rst) begin
        resets++;
        since_reset = 0;
      end
      check("strobe and det_rst never together", !(strobe && det_rst));
    end

    check($sformatf("done after %0d clocks", CLOCKS_PER_SEARCH), done === 1'b1 && clocks == CLOCKS_PER_SEARCH);
    check("one strobe a bit", strobes == BITS);
    check("one detector reset a bit", resets == BITS);
    check($sformatf("code %0d found", saturate_low ? 0 : target), code === (saturate_low ? 6'd0 : 6'(target)));
    check("cal_sat at the ends only", cal_sat === (saturate_low || target == 0 || target == CODE_MAX));

    repeat (4) @(posedge clk);
    #1 check("result held after done", code === (saturate_low ? 6'd0 : 6'(target)) && done === 1'b1 && !strobe && !det_rst);
  endtask

  initial begin
    // RESET BEFORE ANY CLOCK
    rst_n = 1'b0;
    #1;
    if (^out === 1'bx) unknown_outputs++;
    expect_reset_state("at power-up");

    // EVERY TARGET CODE
    for (int target = 0; target <= CODE_MAX; target++) search(target, 1'b0);

    // ABSENT LO
    search(0, 1'b1);

    // RESET IN THE MIDDLE OF A SEARCH
    reference_mvpp = 0.5 * (amplitude_mvpp(5) + amplitude_mvpp(6));
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 expect_reset_state("reset mid-search");
    search(45, 1'b0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
