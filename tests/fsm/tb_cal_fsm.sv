// Self-checking testbench of cal_fsm with a behavioural replica detector.
`timescale 1ns/1ps

module tb_cal_fsm;

  localparam realtime PERIOD       = 10.0;
  localparam realtime STROBE_DELAY = 2.0;   // launch edge to detector strobe
  localparam int      CYCLE_LIMIT  = 48;
  localparam int      CAL_CYCLES   = 15;    // two synchronizer edges, start, two settle, five trials
  localparam int      WATCH_CYCLES = 8;     // idle cycles checked after ready
  localparam int      NEVER_FIRES  = 16;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       fire;
  logic [3:0] code;
  logic       rep_go, clear, div_en, ready, cal_fail;

  cal_fsm dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // BOOKKEEPING
  int      failures           = 0;
  int      thresholds_checked = 0;
  bit      threshold_done[NEVER_FIRES + 1];
  int      cal_cycles         = 0;
  int      threshold          = NEVER_FIRES;
  string   case_name          = "power-up";
  bit      checking           = 1'b0;
  realtime code_changed_at    = 0.0;
  realtime div_en_rose_at     = 0.0;
  realtime reset_at           = 0.0;
  int      trials[$];
  int      reference[$];

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
  endtask

  always @(code) code_changed_at = $realtime;
  always @(posedge div_en) div_en_rose_at = $realtime;
  always @(negedge rst_n) reset_at = $realtime;

  // Any unknown output after the first reset is a failure. The reduction XOR stands in for
  // $isunknown, which flags every concatenation as unknown in Icarus 13.
  always @(code, rep_go, clear, div_en, ready, cal_fail)
    if (checking && ^{code, rep_go, clear, div_en, ready, cal_fail} === 1'bx)
      fail($sformatf("unknown output code=%b rep_go=%b clear=%b div_en=%b ready=%b cal_fail=%b",
                     code, rep_go, clear, div_en, ready, cal_fail));

  // DETECTOR MODEL
  // The latch decides on the code that the delay line sees at the strobe, not the one
  // seen at the launch, so a code that moves during a trial gives a wrong decision.
  logic strobe     = 1'b0;
  logic fire_latch = 1'bx;
  assign fire = fire_latch;

  always @(clear, strobe)
    if (clear === 1'b1)
      fire_latch = 1'b0;
    else if (strobe === 1'b1)
      fire_latch = (int'(code) >= threshold);

  // LAUNCH CHECKS
  always @(posedge clk) begin
    if (rep_go === 1'b1) begin : launch
      realtime launched_at;
      launched_at = $realtime;
      trials.push_back(int'(code));

      if (clear !== 1'b1)
        fail("detector latch not cleared before the trial");
      if (div_en !== 1'b1)
        fail("divider off at the launch");
      else if (launched_at - div_en_rose_at < 3 * PERIOD - 0.001)
        fail("divider settled for less than two cycles");

      #1.0;
      if (clear !== 1'b0)
        fail("clear still high after the launch edge");
      if (rep_go !== 1'b0)
        fail("rep_go held past the launch edge");

      #(STROBE_DELAY - 1.0);
      if (code_changed_at > launched_at - PERIOD + 0.001)
        fail($sformatf("code changed %0.3f ns before the strobe", $realtime - code_changed_at));
      strobe = 1'b1;
      #1.0;
      strobe = 1'b0;

      // A slow corner strobes late in the cycle, so the code must hold until the sampling edge
      #(PERIOD - STROBE_DELAY - 1.1);
      if (code_changed_at > launched_at - PERIOD + 0.001 && reset_at < launched_at)
        fail("code changed inside the trial cycle");
    end
  end

  // Clear outside a trial setup would wipe a decision before the FSM samples it
  always @(posedge clk)
    if (checking && rst_n === 1'b1) begin
      if (clear === 1'b1 && rep_go !== 1'b1 && ready !== 1'b1)
        fail("clear asserted without a trial");
      if (rep_go === 1'b1 && ready === 1'b1)
        fail("trial requested after ready");
    end

  // REFERENCE
  // Firing first at 0, at 15 or never is a failed calibration, with the code held at 15
  function automatic bit expected_fail(input int limit);
    return limit < 1 || limit > 14;
  endfunction

  function automatic int expected_code(input int limit);
    return expected_fail(limit) ? 15 : limit + 1;
  endfunction

  // Five trials from the bounds -1 and 16. A search that closes early repeats the code
  // below its result, or code 0, and that trial moves no bound.
  task automatic expected_trials(input int limit);
    int low, high, middle;
    reference.delete();
    low  = -1;
    high = 16;
    repeat (5) begin
      middle = (low + high) >>> 1;
      reference.push_back(middle < 0 ? 0 : middle);
      if (high - low > 1) begin
        if (middle >= limit) high = middle;
        else low = middle;
      end
    end
  endtask

  function automatic bit same_trials();
    if (trials.size() != reference.size()) return 1'b0;
    foreach (trials[i])
      if (trials[i] != reference[i]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic string show_trials();
    string text = "";
    foreach (trials[i]) text = {text, $sformatf(" %0d", trials[i])};
    text = {text, ", expected"};
    foreach (reference[i]) text = {text, $sformatf(" %0d", reference[i])};
    return text;
  endfunction

  // RESET
  task automatic check_reset_values(input string where);
    if (code !== 4'd15 || rep_go !== 1'b0 || clear !== 1'b0 || div_en !== 1'b0
        || ready !== 1'b0 || cal_fail !== 1'b0)
      fail($sformatf("%s: outputs code=%b rep_go=%b clear=%b div_en=%b ready=%b cal_fail=%b",
                     where, code, rep_go, clear, div_en, ready, cal_fail));
  endtask

  // Reset is asserted off the clock edges to exercise the asynchronous path
  task automatic assert_reset(input realtime offset);
    #(offset);
    rst_n = 1'b0;
    #0.1;
    checking = 1'b1;
    check_reset_values("reset asserted");
    repeat (2) begin
      @(posedge clk);
      #0.1;
      check_reset_values("clock in reset");
    end
  endtask

  task automatic release_reset();
    @(negedge clk);
    trials.delete();
    rst_n = 1'b1;
  endtask

  // CASES
  // A positive interrupt_after asserts reset that many edges into the calibration,
  // then calibrates again from the start.
  task automatic run_case(input int limit, input int interrupt_after);
    int cycles, code_expected;
    bit fail_expected, finished, final_fail;
    logic [3:0] final_code;

    threshold = limit;
    if (limit == 0)
      case_name = "fires at code 0";
    else if (limit == NEVER_FIRES)
      case_name = "never fires";
    else
      case_name = $sformatf("threshold %0d", limit);
    if (interrupt_after > 0)
      case_name = $sformatf("%s, reset after %0d edges", case_name, interrupt_after);
    @(negedge clk);
    assert_reset(1.3);
    release_reset();

    if (interrupt_after > 0) begin
      repeat (interrupt_after) @(posedge clk);
      assert_reset(3.7);
      release_reset();
    end

    cycles   = 0;
    finished = 1'b0;
    while (cycles < CYCLE_LIMIT && !finished) begin
      @(posedge clk);
      cycles++;
      #0.5;
      finished = (ready === 1'b1);
      if (!finished && cal_fail !== 1'b0)
        fail("cal_fail raised before ready");
    end

    if (!finished) begin
      fail($sformatf("ready low %0d cycles after reset", CYCLE_LIMIT));
      return;
    end
    if (cycles > cal_cycles)
      cal_cycles = cycles;
    if (cycles != CAL_CYCLES)
      fail($sformatf("ready after %0d cycles, expected %0d", cycles, CAL_CYCLES));

    code_expected = expected_code(limit);
    fail_expected = expected_fail(limit);
    if (code !== 4'(code_expected) || cal_fail !== fail_expected)
      fail($sformatf("code %0d cal_fail %b, expected %0d and %b", code, cal_fail,
                     code_expected, fail_expected));
    if (div_en !== 1'b0)
      fail("divider left on after calibration");

    expected_trials(limit);
    if (!same_trials())
      fail({"trial codes", show_trials()});

    final_code = code;
    final_fail = cal_fail;
    repeat (WATCH_CYCLES) begin
      @(posedge clk);
      #0.5;
      if (code !== final_code || ready !== 1'b1 || cal_fail !== final_fail
          || rep_go !== 1'b0 || div_en !== 1'b0 || clear !== 1'b1) begin
        fail("outputs moved after calibration");
        break;
      end
    end

    threshold_done[limit] = 1'b1;
  endtask

  initial begin
    int limit;

    // Power-up with the clock running and every register unknown
    repeat (2) @(posedge clk);

    for (limit = 0; limit <= NEVER_FIRES; limit++)
      run_case(limit, 0);

    // Reset in the middle of a calibration, at every edge up to the last trial
    for (int edge_count = 1; edge_count <= 14; edge_count++)
      run_case((edge_count * 5) % 17, edge_count);

    foreach (threshold_done[i])
      thresholds_checked += threshold_done[i];

    $display("failures = %0d", failures);
    $display("thresholds_checked = %0d", thresholds_checked);
    $display("cal_cycles = %0d", cal_cycles);
    $finish;
  end

  // A hung bench must not pass
  initial begin
    #(100000 * PERIOD);
    $fatal(1, "testbench timeout");
  end

endmodule
