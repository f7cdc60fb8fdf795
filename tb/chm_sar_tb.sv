// Self-checking testbench of the two-pass SAR against square-law detector and offset comparator models.
`timescale 1ns / 1ps

module chm_sar_check #(
    parameter int WIDTH = 6
) (
    output int failures,
    output int unknown_outputs,
    output bit finished
);

  localparam real CLOCK_NS  = 50.0;
  localparam int  FINE_BITS = 5;
  localparam int  CODE_MAX  = (1 << WIDTH) - 1;
  localparam int  FINE_MAX  = (1 << FINE_BITS) - 1;
  localparam int  CLOCKS    = 1 + 3 * (WIDTH + FINE_BITS);
  localparam real RANGE_DB  = 12.6;

  logic             clk = 1'b0;
  logic             rst_n;
  logic             cmp = 1'b0;
  logic [WIDTH+4:0] out;

  logic [WIDTH-1:0] code;
  logic             det_rst, strobe, swap, done, cal_sat;
  assign {cal_sat, done, swap, strobe, det_rst, code} = out;

  chm_sar #(.WIDTH(WIDTH)) dut (.in({cmp, rst_n, clk}), .out(out));

  int limit;   // the design's own pass difference bound

  always #(CLOCK_NS / 2) clk = ~clk;

  // DETECTOR AND COMPARATOR MODEL
  // The gate amplitude falls by the same number of dB every code over the range.
  // Each detector answers 4.6 mV at 100 mVpp with a square law, and the
  // comparator's offset is referred to its own inputs, so swap turns its sign
  // against pk - ref. An absent LO leaves both detectors at rest.
  real reference_mvpp = 100.0;
  real offset_mv = 0.0;
  bit  lo_absent = 1'b0;

  function automatic real amplitude_mvpp(input int value);
    return 160.0 * 10.0 ** (-RANGE_DB * value / CODE_MAX / 20.0);
  endfunction

  function automatic real detector_mv(input real amplitude);
    return 4.6 * (amplitude / 100.0) ** 2;
  endfunction

  function automatic real balance_mv(input int value);
    if (lo_absent) return 0.0;
    return detector_mv(amplitude_mvpp(value)) - detector_mv(reference_mvpp);
  endfunction

  // The decision is taken on the strobe's rising edge and held, as the SR latch does.
  always @(posedge strobe)
    cmp <= #2 ((swap ? -balance_mv(code) : balance_mv(code)) + offset_mv > 0.0);

  // EXPECTED RESULT
  // Each pass keeps the largest code of its window whose decision keeps the bit,
  // found here by counting codes rather than by searching.
  int expected_first, expected_second, expected_code;
  bit expected_sat, expected_range_sat, expected_window_sat, expected_difference_sat;

  int expected_base;

  task automatic predict();
    int base;
    expected_first = 0;
    for (int value = 1; value <= CODE_MAX; value++)
      if (balance_mv(value) + offset_mv > 0.0) expected_first++;
    // The second pass's window starts half a window under the first code,
    // held inside the range.
    base = expected_first - (FINE_MAX + 1) / 2;
    if (base < 0) base = 0;
    if (base > CODE_MAX - FINE_MAX) base = CODE_MAX - FINE_MAX;
    expected_base = base;
    expected_second = base;
    for (int value = base + 1; value <= base + FINE_MAX; value++)
      if (!(-balance_mv(value) + offset_mv > 0.0)) expected_second++;
    expected_code = (expected_first + expected_second + 1) / 2;
    expected_range_sat = expected_first == 0 || expected_first == CODE_MAX;
    expected_window_sat = expected_second == base || expected_second == base + FINE_MAX;
    expected_difference_sat = (expected_first > expected_second ? expected_first - expected_second
                                                                : expected_second - expected_first) > limit;
    expected_sat = expected_range_sat || expected_window_sat || expected_difference_sat;
  endtask

  // COVERAGE
  int runs = 0;
  int offset_runs[2];
  int range_sat_runs[2];
  int window_sat_runs = 0;
  int difference_only_runs = 0;
  int unflagged_offset_runs = 0;

  // UNKNOWN OUTPUTS
  always @(negedge clk) if (^out === 1'bx) unknown_outputs++;

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL width %0d: %s (code %0d, done %b, cal_sat %b, offset %0.3f mV) at %0t",
               WIDTH, what, code, done, cal_sat, offset_mv, $time);
    end
  endtask

  task automatic expect_reset_state(input string when);
    check({when, ": code at reset value"}, code === WIDTH'(1 << (WIDTH - 1)));
    check({when, ": done low"}, done === 1'b0);
    check({when, ": cal_sat low"}, cal_sat === 1'b0);
    check({when, ": swap low"}, swap === 1'b0);
    check({when, ": strobe low"}, strobe === 1'b0);
    check({when, ": det_rst low"}, det_rst === 1'b0);
  endtask

  // ONE CALIBRATION
  task automatic calibrate();
    int clocks, strobes, resets, since_reset;
    int first_strobes, second_strobes;
    logic [WIDTH-1:0] first_seen;
    logic last_swap;
    predict();

    @(negedge clk) rst_n = 1'b0;
    #1 expect_reset_state("in reset");
    @(negedge clk) rst_n = 1'b1;

    clocks = 0;
    strobes = 0;
    resets = 0;
    since_reset = 0;
    first_strobes = 0;
    second_strobes = 0;
    first_seen = 'x;
    last_swap = 1'b0;
    while (!done && clocks < 2 * CLOCKS) begin
      @(posedge clk);
      #1;
      clocks++;
      since_reset++;
      if (swap !== last_swap && !done) check("swap changes only with a detector reset", det_rst === 1'b1);
      if (swap && !last_swap) first_seen = code;
      last_swap = swap;
      if (strobe) begin
        strobes++;
        if (swap) second_strobes++;
        else first_strobes++;
        check("strobe two clocks after the detector reset", since_reset == 2);
      end
      if (det_rst) begin
        resets++;
        since_reset = 0;
      end
      check("strobe and det_rst never together", !(strobe && det_rst));
    end

    check($sformatf("done after %0d clocks", CLOCKS), done === 1'b1 && clocks == CLOCKS);
    check("one strobe a bit in the first pass", first_strobes == WIDTH);
    check("one strobe a bit in the second pass", second_strobes == FINE_BITS);
    check("one detector reset a bit", resets == WIDTH + FINE_BITS);
    check($sformatf("second pass starts from code %0d", expected_first),
          first_seen === WIDTH'(expected_base + (FINE_MAX + 1) / 2));
    check($sformatf("mean of codes %0d and %0d is %0d", expected_first, expected_second, expected_code),
          code === WIDTH'(expected_code));
    check($sformatf("cal_sat %b expected", expected_sat), cal_sat === expected_sat);
    check("swap low once done", swap === 1'b0);

    repeat (4) @(posedge clk);
    #1 check("result held after done",
             code === WIDTH'(expected_code) && done === 1'b1 && !strobe && !det_rst && !swap);

    runs++;
    if (offset_mv != 0.0) offset_runs[offset_mv > 0.0]++;
    if (expected_range_sat) range_sat_runs[expected_first == CODE_MAX]++;
    if (expected_window_sat && !expected_range_sat) window_sat_runs++;
    if (expected_difference_sat && !expected_range_sat && !expected_window_sat) difference_only_runs++;
    if (offset_mv != 0.0 && !expected_sat && expected_first != expected_second) unflagged_offset_runs++;
  endtask

  // A threshold halfway between two codes' detector answers.
  function automatic real threshold_mvpp(input int target);
    return 100.0 * $sqrt(0.5 * (detector_mv(amplitude_mvpp(target)) + detector_mv(amplitude_mvpp(target + 1))) / 4.6);
  endfunction

  real offsets_mv[11] = '{0.0, 0.1, -0.1, 0.46, -0.46, 1.38, -1.38, 1.25, -1.25, 1.6, -1.6};

  initial begin
    failures = 0;
    unknown_outputs = 0;
    limit = dut.MAX_DIFFERENCE;
    finished = 1'b0;

    // RESET BEFORE ANY CLOCK
    rst_n = 1'b0;
    #1;
    if (^out === 1'bx) unknown_outputs++;
    expect_reset_state("at power-up");

    // EVERY TARGET AND OFFSET
    foreach (offsets_mv[k]) begin
      offset_mv = offsets_mv[k];
      for (int target = 0; target < CODE_MAX; target++) begin
        reference_mvpp = threshold_mvpp(target);
        calibrate();
      end
    end

    // LO OUTSIDE THE RANGE
    offset_mv = 0.3;
    reference_mvpp = amplitude_mvpp(0) * 1.2;
    calibrate();
    check("LO too weak flagged", cal_sat === 1'b1 && code < WIDTH'(FINE_MAX + 1));
    reference_mvpp = amplitude_mvpp(CODE_MAX) * 0.8;
    calibrate();
    check("LO too strong flagged", cal_sat === 1'b1 && code > WIDTH'(CODE_MAX - FINE_MAX - 1));

    // ABSENT LO
    lo_absent = 1'b1;
    foreach (offsets_mv[k]) begin
      if (offsets_mv[k] == 0.0) continue;
      offset_mv = offsets_mv[k];
      calibrate();
      check("absent LO flagged", cal_sat === 1'b1 && done === 1'b1);
    end
    lo_absent = 1'b0;

    // RESET IN EITHER PASS
    offset_mv = -0.46;
    reference_mvpp = threshold_mvpp(CODE_MAX / 3);
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 expect_reset_state("reset in the first pass");
    @(negedge clk) rst_n = 1'b1;
    repeat (3 * WIDTH + 5) @(posedge clk);
    #1 check("second pass running", swap === 1'b1);
    #2 rst_n = 1'b0;
    #1 expect_reset_state("reset in the second pass");
    calibrate();

    // COVERAGE
    check("offsets of both signs", offset_runs[0] > 0 && offset_runs[1] > 0);
    check("first pass ends at code 0", range_sat_runs[0] > 0);
    check("first pass ends at full scale", range_sat_runs[1] > 0);
    check("second pass ends at a window end", window_sat_runs > 0);
    check("passes too far apart", difference_only_runs > 0);
    check("offset cancelled without a flag", unflagged_offset_runs > 0);
    $display("width %0d: %0d calibrations, %0d window ends, %0d differences alone", WIDTH, runs,
             window_sat_runs, difference_only_runs);

    finished = 1'b1;
  end

endmodule

module chm_sar_tb;

  int failures[2];
  int unknown[2];
  bit finished[2];

  // Today's six bits and the seven of the next level control.
  chm_sar_check #(.WIDTH(6)) six (.failures(failures[0]), .unknown_outputs(unknown[0]), .finished(finished[0]));
  chm_sar_check #(.WIDTH(7)) seven (.failures(failures[1]), .unknown_outputs(unknown[1]), .finished(finished[1]));

  initial begin
    wait (finished[0] && finished[1]);
    $display("failures = %0d", failures[0] + failures[1]);
    $display("unknown_outputs = %0d", unknown[0] + unknown[1]);
    $finish;
  end

endmodule
