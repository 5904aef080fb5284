// Reset test of sar_cal: resets at every stage of a calibration, unknown outputs and reruns.
`timescale 1ns / 1ps

module sar_cal_reset_tb;

  localparam int SETTLE = 16;
  localparam int DONE_EDGE = SETTLE + 31;  // clock edges from reset release to done
  localparam int MAX_REPORTS = 20;
  localparam int THRESHOLD = 50;           // quarter codes: passes end at 13 and 11, code 12
  localparam int OFFSET = 3;
  localparam int EXPECTED_CODE = 12;

  logic       clk = 1'b0;
  logic       clock_running = 1'b1;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [4:0] code;
  logic       done, cal_en, cmp_clk, chop, cal_error;

  int stuck = -1;
  int failures = 0;
  int unknown_outputs = 0;
  logic reset_seen = 1'b0;

  sar_cal #(.SETTLE_CYCLES(SETTLE)) dut (
    .clk, .rst_n, .cmp, .code, .done, .cal_en, .cmp_clk, .chop, .cal_error
  );

  comparator_model comparator (
    .cmp_clk, .chop, .code, .threshold(THRESHOLD), .offset(OFFSET), .stuck, .cmp
  );

  always #25 if (clock_running) clk = ~clk;

  // UNKNOWN OUTPUTS
  // Outputs are unknown from power-up until the first reset, which the count leaves out.
  always @(posedge clk or negedge clk) begin
    if (reset_seen) begin
      unknown_outputs += $isunknown(code) + $isunknown(done) + $isunknown(cal_en)
                       + $isunknown(cmp_clk) + $isunknown(chop) + $isunknown(cal_error);
    end
  end

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      if (failures <= MAX_REPORTS)
        $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic check_cleared(input string where);
    check(code === 5'd0 && done === 1'b0 && cal_en === 1'b0 && cmp_clk === 1'b0 && chop === 1'b0
          && cal_error === 1'b0, {"outputs not cleared by a reset ", where});
  endtask

  // Reset asserted 7 ns after a falling edge, away from every clock edge
  task automatic assert_reset(input string where);
    @(negedge clk);
    #7 rst_n = 1'b0;
    reset_seen = 1'b1;
    #1 check_cleared(where);
  endtask

  task automatic release_reset(input int cycles);
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    check_cleared("while held");
    rst_n = 1'b1;
  endtask

  // Runs from reset release to done, bounded by clock edges
  task automatic run_to_done(input int expected_code, input logic expected_error, input string what);
    int edges = 0;
    while (done !== 1'b1 && edges < DONE_EDGE + 4) begin
      @(posedge clk);
      @(negedge clk);
      edges++;
      if (done !== 1'b1)
        check(cal_error === 1'b0, {"cal_error before done, ", what});
    end
    check(edges == DONE_EDGE, $sformatf("done after %0d edges, not %0d, %s", edges, DONE_EDGE, what));
    check(code === 5'(expected_code), $sformatf("code %0d, expected %0d, %s", code, expected_code, what));
    check(cal_error === expected_error, {"cal_error level at done, ", what});
    check(cal_en === 1'b0 && chop === 1'b0 && cmp_clk === 1'b0, {"cal_en, chop or cmp_clk high at done, ", what});
  endtask

  task automatic run_for(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  initial begin
    // POWER-UP AND FIRST CALIBRATION
    run_for(3);
    assert_reset("at power-up");
    release_reset(2);
    run_to_done(EXPECTED_CODE, 1'b0, "first run");

    // RESET AFTER DONE
    run_for(5);
    assert_reset("after done");
    release_reset(2);
    run_to_done(EXPECTED_CODE, 1'b0, "rerun after a reset after done");

    // RESET DURING THE SETTLING WAIT
    assert_reset("before the settling run");
    release_reset(1);
    run_for(6);
    assert_reset("during the settling wait");
    release_reset(2);
    run_to_done(EXPECTED_CODE, 1'b0, "rerun after a reset during the settling wait");

    // RESET MID-CONVERSION, WHILE THE STROBE IS HIGH
    assert_reset("before the conversion run");
    release_reset(1);
    run_for(SETTLE + 6);
    #1 check(cmp_clk === 1'b1 && chop === 1'b0, "no strobe of the plain pass where the reset is placed");
    assert_reset("during a strobe of the plain pass");
    release_reset(2);
    run_to_done(EXPECTED_CODE, 1'b0, "rerun after a reset mid-conversion");

    // RESET DURING THE CHOPPED PASS
    assert_reset("before the chopped run");
    release_reset(1);
    run_for(SETTLE + 24);
    #1 check(chop === 1'b1, "chop low where the reset is placed");
    assert_reset("during the chopped pass");
    release_reset(2);
    run_to_done(EXPECTED_CODE, 1'b0, "rerun after a reset during the chopped pass");

    // SHORT RESET PULSE MID-CONVERSION
    // A 3 ns pulse between clock edges must clear the whole sequencer.
    assert_reset("before the short-pulse run");
    release_reset(1);
    run_for(SETTLE + 10);
    @(negedge clk);
    #10 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    run_to_done(EXPECTED_CODE, 1'b0, "rerun after a 3 ns reset");

    // CLOCK STOPPED MID-SEARCH
    // The search stalls with cal_en high until a reset, which must clear every output without a clock.
    assert_reset("before the stopped-clock run");
    release_reset(1);
    run_for(SETTLE + 8);
    @(negedge clk);
    clock_running = 1'b0;
    #1000 check(cal_en === 1'b1 && done === 1'b0, "calibration did not stall with the clock stopped");
    rst_n = 1'b0;
    #1 check_cleared("with the clock stopped");
    #100 clock_running = 1'b1;
    release_reset(2);
    run_to_done(EXPECTED_CODE, 1'b0, "rerun after a reset with the clock stopped");

    // STUCK COMPARATOR, CAL_ERROR AND ITS CLEARING
    stuck = 1;
    assert_reset("before the stuck run");
    release_reset(2);
    run_to_done(0, 1'b1, "comparator stuck high");
    assert_reset("with cal_error set");
    release_reset(2);
    run_to_done(0, 1'b1, "rerun with the comparator stuck high");
    stuck = -1;
    assert_reset("after the stuck run");
    release_reset(2);
    run_to_done(EXPECTED_CODE, 1'b0, "rerun with the comparator working again");

    run_for(4);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
