// Calibration logic in the real-number model at one corner and one placed detector threshold.
`timescale 1ns/1ps
`include "tsuru_buffer_corners.svh"

module cal_model_case #(
  parameter int  CORNER     = 0,     // tt, ss_cold, ff_hot, sf_cold, fs_hot
  parameter int  FIRST_CODE = 16,    // first firing code that TRIP_NS is placed for, 16 for never
  parameter real TRIP_NS    = 0.3
) (
  output int failures,
  output bit completed,              // first calibration reached ready at the placed threshold
  output bit finished
);

  localparam realtime PERIOD       = 10.0;
  localparam int      CYCLE_LIMIT  = 48;
  localparam int      CAL_CYCLES   = 15;    // two synchronizer edges, start, two settle, five trials
  localparam int      WATCH_CYCLES = 8;     // idle cycles checked after ready
  localparam int      LAST_EDGE    = 14;    // last edge before ready at which reset is asserted
  localparam int      FAIL_LINES   = 3;     // listed failures of one case
  localparam int      NEVER_FIRES  = 16;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       ce    = 1'b0;
  logic       we    = 1'b0;
  logic [7:0] addr  = 8'd0;
  logic [7:0] din   = 8'd0;
  logic [7:0] dout;
  logic       ready, cal_fail;
  logic [3:0] trim;

  // MODEL AT THE CORNER
  // The corner's own trip window is replaced by the one placed for this case
  if (CORNER == 0) begin : model
    tsuru_buffer_model `TSURU_MODEL_TT dut (.*);
    defparam dut.T_TRIP_NS = TRIP_NS;
  end else if (CORNER == 1) begin : model
    tsuru_buffer_model `TSURU_MODEL_SS_COLD dut (.*);
    defparam dut.T_TRIP_NS = TRIP_NS;
  end else if (CORNER == 2) begin : model
    tsuru_buffer_model `TSURU_MODEL_FF_HOT dut (.*);
    defparam dut.T_TRIP_NS = TRIP_NS;
  end else if (CORNER == 3) begin : model
    tsuru_buffer_model `TSURU_MODEL_SF_COLD dut (.*);
    defparam dut.T_TRIP_NS = TRIP_NS;
  end else begin : model
    tsuru_buffer_model `TSURU_MODEL_FS_HOT dut (.*);
    defparam dut.T_TRIP_NS = TRIP_NS;
  end

  // Calibration logic outputs inside the model
  wire [3:0] code   = model.dut.code;
  wire       rep_go = model.dut.rep_go;
  wire       clear  = model.dut.clear;
  wire       div_en = model.dut.div_en;
  wire       fire   = model.dut.fire;

  always #(PERIOD / 2) clk = ~clk;

  // BOOKKEEPING
  int      first_code;
  string   case_name;
  bit      checking        = 1'b0;
  bit      calibrated      = 1'b0;
  realtime code_changed_at = 0.0;
  realtime div_en_rose_at  = 0.0;
  realtime reset_at        = 0.0;
  int      trials[$];
  int      reference[$];

  function automatic string corner_name();
    case (CORNER)
      0:       return "tt";
      1:       return "ss_cold";
      2:       return "ff_hot";
      3:       return "sf_cold";
      default: return "fs_hot";
    endcase
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= FAIL_LINES)
      $display("FAIL %s %s at %0.3f ns: %s", corner_name(), case_name, $realtime, message);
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

  always @(code, rep_go, clear, div_en, ready, cal_fail, trim)
    if (calibrated)
      fail($sformatf("outputs moved after calibration: code=%b rep_go=%b clear=%b div_en=%b ready=%b %s",
                     code, rep_go, clear, div_en, ready, $sformatf("cal_fail=%b trim=%b", cal_fail, trim)));

  // LAUNCH CHECKS
  // The model's latch decides at the strobe on the code that the delay line sees at the timing
  // wordline, so the code must hold from its setting edge to the sampling edge.
  always @(posedge clk) begin
    if (rep_go === 1'b1) begin : launch
      realtime    launched_at, strobe_ns;
      logic [3:0] setting;
      bit         decision;

      launched_at = $realtime;
      setting     = code;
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

      strobe_ns = model.dut.sae_raw_ns(setting) + model.dut.T_STROBE_NS;
      decision  = model.dut.detector_fires(setting);
      if (strobe_ns < 1.0 || strobe_ns > PERIOD - 0.2) begin
        fail($sformatf("strobe %0.3f ns after the launch, outside the checked part of the cycle", strobe_ns));
        disable launch;
      end

      #(strobe_ns - 1.0 + 0.01);
      if (reset_at > launched_at)
        disable launch;
      if (code_changed_at > launched_at - PERIOD + 0.001)
        fail($sformatf("code changed %0.3f ns before the strobe", $realtime - code_changed_at));
      if (fire !== decision)
        fail($sformatf("detector gave %b at code %0d, its window %0.4f ns against the trip %0.4f ns gives %b",
                       fire, setting, model.dut.detector_window_ns(setting), TRIP_NS, decision));

      // A slow corner strobes late in the cycle, so the code must hold until the sampling edge
      #(PERIOD - 0.1 - strobe_ns - 0.01);
      if (reset_at > launched_at)
        disable launch;
      if (code_changed_at > launched_at - PERIOD + 0.001)
        fail("code changed inside the trial cycle");
      if (fire !== decision)
        fail("detector decision lost before the sampling edge");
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

  // Five trials from the bounds -1 and 16, decided by the model's own detector. A search that
  // closes early repeats the code below its result, or code 0, and that trial moves no bound.
  task automatic expected_trials();
    int low, high, middle;
    reference.delete();
    low  = -1;
    high = 16;
    repeat (5) begin
      middle = (low + high) >>> 1;
      reference.push_back(middle < 0 ? 0 : middle);
      if (high - low > 1) begin
        if (model.dut.detector_fires(4'(middle))) high = middle;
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

  // TRIP WINDOW
  // The search needs a window that grows with the code, and the placed trip window must give
  // the model the first firing code this case stands for.
  task automatic check_placement();
    if (FIRST_CODE == 0)
      for (int setting = 0; setting < 15; setting++)
        if (model.dut.detector_window_ns(4'(setting + 1)) <= model.dut.detector_window_ns(4'(setting)))
          fail($sformatf("detector window %0.4f ns at code %0d is not above %0.4f ns at code %0d",
                         model.dut.detector_window_ns(4'(setting + 1)), setting + 1,
                         model.dut.detector_window_ns(4'(setting)), setting));
    if (model.dut.T_TRIP_NS != TRIP_NS)
      fail($sformatf("model trip window %0.4f ns, placed %0.4f ns", model.dut.T_TRIP_NS, TRIP_NS));
    if (first_code != FIRST_CODE)
      fail($sformatf("trip window %0.4f ns gives first firing code %0d, placed for %0d",
                     TRIP_NS, first_code, FIRST_CODE));
  endtask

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
    calibrated = 1'b0;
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

  // ACCESSES
  // Inputs change on the falling edge, half a cycle ahead of the edge that takes them
  task automatic write_word(input logic [7:0] word, input logic [7:0] data);
    @(negedge clk);
    ce   = 1'b1;
    we   = 1'b1;
    addr = word;
    din  = data;
    @(negedge clk);
    ce = 1'b0;
    we = 1'b0;
  endtask

  task automatic read_word(input logic [7:0] word, input logic [7:0] expected);
    @(negedge clk);
    ce   = 1'b1;
    we   = 1'b0;
    addr = word;
    @(posedge clk);
    #(PERIOD - 0.5);
    if (dout !== expected)
      fail($sformatf("word %0d read %h, expected %h", word, dout, expected));
    ce = 1'b0;
  endtask

  // CASES
  // A positive interrupt_after asserts reset that many edges into the calibration,
  // then calibrates again from the start.
  task automatic run_case(input int interrupt_after, output bit done);
    int cycles, code_expected;
    bit fail_expected, ended, final_fail;
    logic [3:0] final_code;

    done = 1'b0;
    if (FIRST_CODE == 0)
      case_name = "fires at code 0";
    else if (FIRST_CODE == NEVER_FIRES)
      case_name = "never fires";
    else
      case_name = $sformatf("threshold %0d", FIRST_CODE);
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

    cycles = 0;
    ended  = 1'b0;
    while (cycles < CYCLE_LIMIT && !ended) begin
      @(posedge clk);
      cycles++;
      #0.5;
      ended = (ready === 1'b1);
      if (!ended && cal_fail !== 1'b0)
        fail("cal_fail raised before ready");
    end

    if (!ended) begin
      fail($sformatf("ready low %0d cycles after reset", CYCLE_LIMIT));
      return;
    end
    if (cycles != CAL_CYCLES)
      fail($sformatf("ready after %0d cycles, expected %0d", cycles, CAL_CYCLES));

    code_expected = expected_code(first_code);
    fail_expected = expected_fail(first_code);
    if (code !== 4'(code_expected) || cal_fail !== fail_expected)
      fail($sformatf("code %0d cal_fail %b, expected %0d and %b", code, cal_fail,
                     code_expected, fail_expected));
    if (trim !== code)
      fail($sformatf("trim %b, code %b", trim, code));
    if (div_en !== 1'b0)
      fail("divider left on after calibration");

    expected_trials();
    if (!same_trials())
      fail({"trial codes", show_trials()});

    final_code = code;
    final_fail = cal_fail;
    calibrated = 1'b1;
    repeat (WATCH_CYCLES) begin
      @(posedge clk);
      #0.5;
      if (code !== final_code || ready !== 1'b1 || cal_fail !== final_fail
          || rep_go !== 1'b0 || div_en !== 1'b0 || clear !== 1'b1) begin
        fail("outputs not held after calibration");
        break;
      end
    end

    done = 1'b1;
  endtask

  initial begin
    bit done;

    failures   = 0;
    first_code = model.dut.threshold_code();
    case_name  = "trip window";
    check_placement();

    // Power-up with the clock running and every register unknown
    repeat (2) @(posedge clk);

    run_case(0, done);
    completed = done && first_code == FIRST_CODE;

    // A few words through the calibrated model, with the calibration outputs still watched
    if (done) begin
      write_word(8'd0, 8'h5a);
      write_word(8'd255, 8'ha5);
      write_word(8'd97, 8'(16 * CORNER + FIRST_CODE));
      read_word(8'd255, 8'ha5);
      read_word(8'd0, 8'h5a);
      read_word(8'd97, 8'(16 * CORNER + FIRST_CODE));
    end

    // Reset in the middle of a calibration, at every edge up to the last trial
    for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++)
      run_case(edge_count, done);

    finished = 1'b1;
  end

endmodule
