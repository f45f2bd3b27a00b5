// Reset test of the calibration logic inside the real-number model at tt.
`timescale 1ns/1ps
`include "tsuru_buffer_corners.svh"

module tb_cal_reset;

  localparam realtime PERIOD      = 10.0;
  localparam int      CYCLE_LIMIT = 48;
  localparam int      CAL_CYCLES  = 15;   // from release to ready
  localparam int      HOLD_EDGES  = 3;    // clock edges with reset held
  localparam int      SYNC_EDGES  = 2;    // edges after release that the synchronizer holds reset
  localparam int      AFTER_READY = 4;    // idle cycles before the reset after ready
  localparam int      FAIL_LINES  = 20;

  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  logic       ce    = 1'b0;
  logic       we    = 1'b0;
  logic [7:0] addr  = 8'd0;
  logic [7:0] din   = 8'd0;
  logic [7:0] dout;
  logic       ready, cal_fail;
  logic [3:0] trim;

  tsuru_buffer_model `TSURU_MODEL_TT dut (.*);

  // Calibration logic outputs
  wire [3:0] code   = dut.fsm.code;
  wire       rep_go = dut.fsm.rep_go;
  wire       clear  = dut.fsm.clear;
  wire       div_en = dut.fsm.div_en;

  always #(PERIOD / 2) clk = ~clk;

  // BOOKKEEPING
  int    failures       = 0;
  int    resets_checked = 0;
  int    code_expected;
  bit    fail_expected;
  string case_name      = "power-up";
  bit    checking       = 1'b0;   // from the first reset on
  bit    held           = 1'b0;   // reset asserted and the outputs checked once

  task automatic fail(input string message);
    failures++;
    if (failures <= FAIL_LINES) $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, message);
  endtask

  function automatic string show_outputs();
    return $sformatf("code=%b rep_go=%b clear=%b div_en=%b ready=%b cal_fail=%b",
                     code, rep_go, clear, div_en, ready, cal_fail);
  endfunction

  function automatic bit at_reset_values();
    return code === 4'd15 && rep_go === 1'b0 && clear === 1'b0 && div_en === 1'b0
           && ready === 1'b0 && cal_fail === 1'b0;
  endfunction

  // UNKNOWN OUTPUTS
  // Checked on every output event and on both clock edges, so that an output stuck at x with
  // no event is caught too. The reduction XOR stands in for $isunknown, which flags every
  // concatenation as unknown in Icarus 13.
  task automatic check_known(input string where);
    if (checking && ^{code, rep_go, clear, div_en, ready, cal_fail} === 1'bx)
      fail($sformatf("unknown output %s: %s", where, show_outputs()));
  endtask

  always @(code, rep_go, clear, div_en, ready, cal_fail) check_known("on change");
  always @(clk) check_known("at a clock edge");

  // RESET VALUES
  always @(code, rep_go, clear, div_en, ready, cal_fail)
    if (held && !at_reset_values())
      fail($sformatf("output moved with reset held: %s", show_outputs()));

  task automatic check_reset_values(input string where);
    if (!at_reset_values())
      fail($sformatf("%s: %s", where, show_outputs()));
  endtask

  // Asserted between clock edges to exercise the asynchronous path
  task automatic assert_reset();
    rst_n = 1'b0;
    #0.1;
    checking = 1'b1;
    check_reset_values("reset asserted");
    held = 1'b1;
  endtask

  task automatic hold_reset();
    repeat (HOLD_EDGES) begin
      @(posedge clk);
      #0.1;
      check_reset_values("clock in reset");
    end
  endtask

  task automatic release_reset();
    held  = 1'b0;
    rst_n = 1'b1;
  endtask

  // CALIBRATION AFTER RELEASE
  // The synchronizer keeps the logic in reset for two edges, and calibration then takes its
  // fixed number of cycles to the same result.
  task automatic calibrate();
    int cycles;
    bit ended;

    cycles = 0;
    ended  = 1'b0;
    while (cycles < CYCLE_LIMIT && !ended) begin
      @(posedge clk);
      cycles++;
      #0.5;
      if (cycles <= SYNC_EDGES && !at_reset_values())
        fail($sformatf("outputs left reset %0d edges after release: %s", cycles, show_outputs()));
      ended = (ready === 1'b1);
    end

    if (!ended) begin
      fail($sformatf("ready low %0d cycles after release", CYCLE_LIMIT));
      return;
    end
    if (cycles != CAL_CYCLES)
      fail($sformatf("ready after %0d cycles, expected %0d", cycles, CAL_CYCLES));
    if (code !== 4'(code_expected) || cal_fail !== fail_expected)
      fail($sformatf("code %0d cal_fail %b, expected %0d and %b", code, cal_fail,
                     code_expected, fail_expected));
    resets_checked++;
  endtask

  // CASES
  // A search is started, and reset asserted offset ns after the given edge since its release
  // (edge 0 is the release itself). Reset is held over clock edges and released on a falling edge.
  task automatic start_search();
    @(negedge clk);
    #1.3;
    assert_reset();
    hold_reset();
    @(negedge clk);
    release_reset();
  endtask

  task automatic reset_during_search(input int edge_count, input realtime offset);
    case_name = $sformatf("reset %0.1f ns after edge %0d", offset, edge_count);
    start_search();
    repeat (edge_count) @(posedge clk);
    #(offset);
    assert_reset();
    hold_reset();
    @(negedge clk);
    release_reset();
    calibrate();
  endtask

  // A pulse shorter than a cycle, between two edges
  task automatic short_pulse(input string where, input int edge_count);
    case_name = $sformatf("1 ns pulse %s", where);
    repeat (edge_count) @(posedge clk);
    #2.0;
    assert_reset();
    #0.9;
    release_reset();
    calibrate();
  endtask

  initial begin
    int limit;

    limit         = dut.threshold_code();
    fail_expected = limit < 1 || limit > 14;
    code_expected = fail_expected ? 15 : limit + 1;

    // Power-up with the clock running, reset unknown and every register unknown
    repeat (3) @(posedge clk);
    @(negedge clk);
    #1.3;
    assert_reset();
    hold_reset();
    @(negedge clk);
    release_reset();
    calibrate();

    // Every edge of the search, just after the edge and half a cycle later. Edge 15 is the
    // one that raises ready.
    for (int edge_count = 0; edge_count <= CAL_CYCLES; edge_count++) begin
      reset_during_search(edge_count, 0.3);
      reset_during_search(edge_count, 0.5 * PERIOD + 0.3);
    end

    start_search();
    short_pulse("after edge 8 of the search", 8);

    // After ready, idle and then in the middle of an access
    case_name = "reset after ready";
    repeat (AFTER_READY) @(posedge clk);
    #1.3;
    assert_reset();
    hold_reset();
    @(negedge clk);
    release_reset();
    calibrate();

    case_name = "reset during a read";
    @(negedge clk);
    ce = 1'b1;
    @(posedge clk);
    #0.2;
    assert_reset();
    ce = 1'b0;
    hold_reset();
    @(negedge clk);
    release_reset();
    calibrate();

    short_pulse("after ready", AFTER_READY);

    $display("failures = %0d", failures);
    $display("resets_checked = %0d", resets_checked);
    $finish;
  end

  // A hung bench must not pass
  initial begin
    #(100000 * PERIOD);
    $fatal(1, "testbench timeout");
  end

endmodule
