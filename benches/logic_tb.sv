// Testbench of the production test logic around the modulator model
`timescale 1ps/1fs

module logic_tb;

  localparam int HALF_PERIOD = 13021;
  localparam int PERIOD = 2 * HALF_PERIOD;
  localparam int SETTLE_CLOCKS = 128;
  localparam int COUNT_CLOCKS = 1024;
  localparam int MIN_ONES = 500;
  localparam int MAX_ONES = 524;
  localparam int MAX_TRIALS = 24;

  // RUN leaves the clock generator 1 ns after the rising edge, as a flip-flop output would.
  // Without the delay the model's RUN would change in the same time step as the edge.
  localparam int RUN_DELAY = 1000;

  // outputs are compared 3 ns after each rising edge, and TEST and EN only move between
  // 20 % and 80 % of the period, so every sample of the bench is free of races
  localparam int CHECK_DELAY = 3000;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic test = 1'b0;
  wire bs, run, run_delayed;
  wire test_done, test_fail;

  dobex_model model (.clk(clk), .en(en), .test(test), .bs(bs), .run(run));

  assign #(RUN_DELAY) run_delayed = run;

  dobex_test dut (
    .CLK(clk), .RUN(run_delayed), .TEST(test), .BS(bs),
    .TEST_DONE(test_done), .TEST_FAIL(test_fail)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // own reference of the test sequence
  bit run_1, run_2, test_1, test_2;
  bit active;
  int length, ones, last_count;
  bit expected_done, expected_fail;
  int results;

  always @(posedge clk) begin
    active = run_delayed === 1'b1 && run_1 && run_2 && test_2;
    run_2 = run_1;
    run_1 = run_delayed === 1'b1;
    test_2 = test_1;
    test_1 = test;

    if (!active) begin
      length = 0;
      ones = 0;
      expected_done = 0;
      expected_fail = 0;
    end else if (!expected_done) begin
      length = length + 1;
      if (length > SETTLE_CLOCKS) ones = ones + (bs === 1'b1);
      if (length == SETTLE_CLOCKS + COUNT_CLOCKS) begin
        expected_done = 1;
        expected_fail = ones < MIN_ONES || ones > MAX_ONES;
        last_count = ones;
        results = results + 1;
      end
    end
  end

  // comparison after every edge
  bit checking = 0;
  bit unknown_done = 0, unknown_fail = 0;
  int mismatches = 0;
  string first_mismatch;

  always @(posedge clk) begin
    #(CHECK_DELAY);
    if (!checking && run_delayed === 1'b0) checking = 1;
    else if (checking) begin
      if (test_done !== 1'b0 && test_done !== 1'b1) unknown_done = 1;
      if (test_fail !== 1'b0 && test_fail !== 1'b1) unknown_fail = 1;
      if (test_done !== expected_done || test_fail !== expected_fail) begin
        if (mismatches == 0)
          $sformat(first_mismatch, "at %0t ps TEST_DONE %b TEST_FAIL %b, expected %b %b",
                   $time, test_done, test_fail, expected_done, expected_fail);
        mismatches = mismatches + 1;
      end
    end
  end

  // cases
  int failures = 0;
  int seed = 7;
  string power_on;
  real one_count;

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic between_edges;
    int phase;
    @(posedge clk);
    phase = PERIOD / 5 + {$random(seed)} % (3 * PERIOD / 5);
    #(phase);
  endtask

  task automatic set_test(input bit value);
    between_edges();
    test = value;
  endtask

  task automatic set_en(input bit value);
    between_edges();
    en = value;
  endtask

  function automatic string verdict(input bit done, input bit fail);
    return !done ? "none" : (fail ? "fail" : "pass");
  endfunction

  // Ends a case: a mismatch of the outputs against the reference at any clock, or a
  // condition of the case itself, counts as one failure.
  task automatic finish_case(input string name, input int count, input bit condition, input string why);
    bit ok;
    string mark;
    ok = mismatches == 0 && condition;
    mark = ok ? "ok" : "miss";
    $display("case %s count %0d reported %s expected %s %s", name, count,
             verdict(test_done === 1'b1, test_fail === 1'b1), verdict(expected_done, expected_fail), mark);
    if (mismatches != 0) $display("mismatch %s %s", name, first_mismatch);
    if (!condition) $display("condition %s %s", name, why);
    if (!ok) failures = failures + 1;
    mismatches = 0;
  endtask

  // One test with TEST raised between edges; the result is left on the outputs.
  task automatic start_test(input real offset);
    model.vos = offset;
    set_test(1'b1);
  endtask

  task automatic wait_result(output bit arrived);
    int start;
    start = results;
    arrived = 0;
    repeat (SETTLE_CLOCKS + COUNT_CLOCKS + 8) begin
      @(posedge clk);
      if (results != start) arrived = 1;
    end
    #(CHECK_DELAY + 1000);
  endtask

  task automatic end_test;
    set_test(1'b0);
    clocks(6);
  endtask

  task automatic one_test(input real offset, output int count, output bit arrived);
    start_test(offset);
    wait_result(arrived);
    count = last_count;
  endtask

  // Moves the offset until our own count lands exactly on the target; every trial is checked.
  task automatic hit_count(input string name, input int target, input real start_offset);
    real offset;
    int count, trial;
    bit arrived, hit;
    offset = start_offset + (target - 512) * one_count;
    hit = 0;
    for (trial = 0; trial < MAX_TRIALS && !hit; trial = trial + 1) begin
      one_test(offset, count, arrived);
      hit = arrived && count == target;
      if (hit) finish_case(name, count, expected_fail == (target < MIN_ONES || target > MAX_ONES),
                           "verdict of the count");
      end_test();
      if (!arrived) break;
      if (!hit) begin
        offset = offset + (target - count) * one_count;
        if (trial % 3 == 2) offset = offset + 0.3 * one_count * ($random(seed) % 2 ? 1.0 : -1.0);
      end
    end
    $display("search %s trials %0d offset_mv %.3f", name, trial, offset * 1.0e3);
    if (!hit) finish_case(name, count, 0, $sformatf("target %0d not reached", target));
  endtask

  initial begin
    int count, count_high, results_before;
    bit arrived, done_seen;
    real zero_offset;

    if (!$value$plusargs("power_on=%s", power_on)) power_on = "en_low";
    if (!$value$plusargs("bench_seed=%d", seed)) seed = 7;
    results = 0;

    // power on with EN low, or with EN and TEST already high
    if (power_on == "en_high") begin
      en = 1'b1;
      test = 1'b1;
    end else if (power_on != "en_low") begin
      $display("error power_on %s", power_on);
      $finish(0);
    end
    clocks(4);
    #(CHECK_DELAY + 1000);
    finish_case("reset", 0, checking, "RUN never low");

    if (power_on == "en_high") begin
      wait_result(arrived);
      finish_case("power_on_test", last_count, arrived && !expected_fail, "good part at power-on");
      end_test();
    end else begin
      set_en(1'b1);
      clocks(40);

      // good part, and the count's change with the offset
      one_test(0.0, count, arrived);
      finish_case("good_part", count, arrived && !expected_fail, "good part reported");
      end_test();
      one_test(20.0e-3, count_high, arrived);
      finish_case("offset_20mv", count_high, arrived && count_high > count + 4, "count rises with the offset");
      end_test();
      one_count = count_high > count + 4 ? 20.0e-3 / (count_high - count) : 1.6 / 1024;
      zero_offset = -(count - 512) * one_count;

      // window edges, inside and outside on both sides
      hit_count("count_500", 500, zero_offset);
      hit_count("count_524", 524, zero_offset);
      hit_count("count_499", 499, zero_offset);
      hit_count("count_525", 525, zero_offset);

      // TEST raised during conversion of a large input
      model.vin = 0.3;
      model.vos = 0.0;
      results_before = results;
      clocks(SETTLE_CLOCKS + COUNT_CLOCKS + 200);
      finish_case("conversion_only", 0, results == results_before && test_done === 1'b0, "no result while TEST is low");
      start_test(0.0);
      wait_result(arrived);
      finish_case("test_during_conversion", last_count, arrived && !expected_fail, "good part reported");
      end_test();
      model.vin = 0.0;

      // second test after a finished one, fail then pass, then pass then fail
      one_test(zero_offset + 30 * one_count, count, arrived);
      clocks(300);
      finish_case("first_of_two", count, arrived && expected_fail && test_done === 1'b1, "failing part held");
      end_test();
      one_test(zero_offset, count, arrived);
      finish_case("second_of_two", count, arrived && !expected_fail, "new result after a new rise");
      end_test();
      one_test(zero_offset - 30 * one_count, count, arrived);
      finish_case("third_after_pass", count, arrived && expected_fail, "failing part after a good one");
      end_test();

      // TEST raised before EN
      set_en(1'b0);
      clocks(20);
      set_test(1'b1);
      clocks(30);
      finish_case("test_before_en_idle", 0, test_done === 1'b0, "nothing while EN is low");
      model.vos = zero_offset;
      set_en(1'b1);
      wait_result(arrived);
      finish_case("test_before_en", last_count, arrived && !expected_fail, "good part reported");
      end_test();

      // EN raised before TEST
      set_en(1'b0);
      clocks(20);
      set_en(1'b1);
      clocks(10);
      one_test(zero_offset, count, arrived);
      finish_case("en_before_test", count, arrived && !expected_fail, "good part reported");

      // EN dropped after the result clears it
      set_en(1'b0);
      clocks(3);
      #(CHECK_DELAY + 1000);
      finish_case("en_low_after_result", 0, test_done === 1'b0 && test_fail === 1'b0, "result cleared");
      set_test(1'b0);
      clocks(4);

      // EN dropped while counting, then a clean restart with TEST still high
      set_en(1'b1);
      clocks(10);
      start_test(zero_offset + 30 * one_count);
      clocks(SETTLE_CLOCKS + 600);
      set_en(1'b0);
      done_seen = 0;
      repeat (SETTLE_CLOCKS + COUNT_CLOCKS) begin
        @(posedge clk);
        if (test_done !== 1'b0 || test_fail !== 1'b0) done_seen = 1;
      end
      finish_case("en_dropped_while_counting", 0, !done_seen, "no result after EN fell");
      model.vos = zero_offset;
      set_en(1'b1);
      wait_result(arrived);
      finish_case("restart_after_en", last_count, arrived && !expected_fail, "good part after the restart");
      end_test();
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_done + unknown_fail);
    $display("bench_end");
    $finish(0);
  end

  // watchdog
  initial begin
    #(64'd400_000 * PERIOD);
    $display("error watchdog at %0t ps", $time);
    $finish(0);
  end

endmodule
