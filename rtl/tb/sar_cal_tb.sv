// Self-checking testbench of sar_cal over every comparator threshold, both offset signs and a stuck comparator.
`timescale 1ns / 1ps

module sar_cal_tb;

  localparam int SETTLE = 16;
  localparam int BITS = 5;
  localparam int TOP = 2 ** BITS - 1;
  localparam int FIRST_STROBE = SETTLE + 3;                       // clock edges after reset release
  localparam int CHOP_EDGE = FIRST_STROBE + 3 * (BITS - 1) + 1;
  localparam int DONE_EDGE = FIRST_STROBE + 3 * (2 * BITS - 1) + 1;
  localparam int AFTER_DONE = 8;
  localparam int MAX_REPORTS = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       done, cal_en, cmp_clk, chop, cal_error;

  int threshold, offset, stuck;
  int failures = 0;
  int cases = 0;
  int rail_cases = 0;

  sar_cal #(.SETTLE_CYCLES(SETTLE)) dut (
    .clk, .rst_n, .cmp, .code, .done, .cal_en, .cmp_clk, .chop, .cal_error
  );

  comparator_model comparator (
    .cmp_clk, .chop, .code, .threshold, .offset, .stuck, .cmp
  );

  always #25 clk = ~clk;

  // EXPECTED RESULTS
  // Largest code that the comparator keeps, clipped to the DAC range
  function automatic int pass_result(input int level);
    int result;
    if (stuck >= 0)
      return stuck ? 0 : TOP;
    result = (level >= 0) ? level / 4 : -1;
    if (result < 0)
      return 0;
    return (result > TOP) ? TOP : result;
  endfunction

  // Trial presented for one bit, with the bits above it already decided
  function automatic int trial(input int result, input int bit_number);
    return (result & ~((2 << bit_number) - 1)) | (1 << bit_number);
  endfunction

  task automatic check(input logic ok, input string what, input int edge_number);
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL case %0d (threshold %0d/4, offset %0d/4, stuck %0d) edge %0d: %s",
                 cases, threshold, offset, stuck, edge_number, what);
    end
  endtask

  task automatic check_reset_levels(input int edge_number);
    check(code === 5'd0 && done === 1'b0 && cal_en === 1'b0 && cmp_clk === 1'b0 && chop === 1'b0
          && cal_error === 1'b0, "outputs not cleared by reset", edge_number);
  endtask

  // ONE CASE
  task automatic run_case(input int case_threshold, input int case_offset, input int case_stuck);
    int plain, chopped, final_code, railed;
    int strobe, pass_number, bit_number, expected_trial;
    logic [4:0] held_one, held_two;  // code one and two edges back
    logic in_strobe, in_pass;

    threshold = case_threshold;
    offset = case_offset;
    stuck = case_stuck;
    cases++;

    plain = pass_result(threshold + offset);
    chopped = pass_result(threshold - offset);
    final_code = (plain + chopped + 1) / 2;
    railed = (plain == 0 || plain == TOP || chopped == 0 || chopped == TOP);
    rail_cases += railed;

    // Reset between edges, held for two clock periods
    @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check_reset_levels(0);
    repeat (2) @(posedge clk);
    @(negedge clk);
    check_reset_levels(0);
    rst_n = 1'b1;

    // Edge n is sampled at the falling edge that follows it
    held_one = 5'd0;
    held_two = 5'd0;
    for (int n = 1; n <= DONE_EDGE + AFTER_DONE; n++) begin
      @(posedge clk);
      @(negedge clk);

      strobe = n - FIRST_STROBE;
      in_pass = (n >= FIRST_STROBE && n < DONE_EDGE);
      in_strobe = in_pass && (strobe % 3 == 0);

      check(cal_en === (n < DONE_EDGE), "cal_en", n);
      check(done === (n >= DONE_EDGE), "done", n);
      check(chop === (n >= CHOP_EDGE && n < DONE_EDGE), "chop", n);
      check(cmp_clk === in_strobe, in_strobe ? "strobe missing" : "strobe out of place", n);
      check(cal_error === (n >= DONE_EDGE && railed != 0), "cal_error", n);

      if (in_strobe) begin
        pass_number = strobe / (3 * BITS);
        bit_number = BITS - 1 - (strobe / 3) % BITS;
        expected_trial = trial(pass_number ? chopped : plain, bit_number);
        check(code === 5'(expected_trial), $sformatf("trial code %0d, expected %0d", code, expected_trial), n);
        check(code === held_one && code === held_two, "trial not held two periods", n);
      end
      if (n >= DONE_EDGE)
        check(code === 5'(final_code), $sformatf("final code %0d, expected %0d", code, final_code), n);

      held_two = held_one;
      held_one = code;
    end
  endtask

  // CASES
  initial begin
    // Thresholds from code -1 to 32 in half-code steps, with the offset at a quarter code so no trial ties
    for (int level = -4; level <= 4 * (TOP + 1); level += 2) begin
      run_case(level, 1, -1);
      run_case(level, -1, -1);
      run_case(level, 5, -1);
      run_case(level, -5, -1);
    end

    run_case(0, 0, 0);
    run_case(0, 0, 1);

    $display("cases = %0d", cases);
    $display("rail_cases = %0d", rail_cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
