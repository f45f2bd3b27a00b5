// Real-number model of the tsuru-buffer macro: storage, self-timed read access, calibration, energy and leakage.
`timescale 1ns/1ps

module tsuru_buffer_model #(
  // SELF-TIMED PATH (ns)
  parameter real T_CLOCK_NS    = 0.45,   // clk to act: clock buffer and access register
  parameter real T_PRECHARGE_NS = 0.35,  // act to start: pre_n driver and start gate
  parameter real T_TIMING_WL_NS = 0.45,  // start to twl: timing wordline
  parameter real T_DELAY_NS    = 0.30,   // twl to sae_raw at code 0: delay line
  parameter real T_CODE1_NS    = 0.021,  // added by code bit 0
  parameter real T_CODE2_NS    = 0.042,
  parameter real T_CODE4_NS    = 0.084,
  parameter real T_CODE8_NS    = 0.168,
  parameter real T_SENSE_EN_NS = 0.50,   // sae_raw to sae: sense-enable delay gates and read gate
  parameter real T_SENSE_NS    = 0.15,   // sae to sense-amplifier output
  parameter real T_OUTPUT_NS   = 0.20,   // sense-amplifier output to dout: latch and output driver

  // CALIBRATION PATH (ns)
  parameter real T_LAUNCH_NS   = 0.60,   // start to rwl_en: launch chain
  parameter real T_REPLICA_WL_NS = 0.40, // rwl_en to the replica wordline's far end
  parameter real T_KILL_NS     = 0.30,   // sae_raw to the replica wordline's far end falling
  parameter real T_STROBE_NS   = 0.50,   // sae_raw to the detector strobe
  parameter real T_TRIP_NS     = 0.30,   // replica wordline open to strobe at which the detector fires

  // CELL, ENERGY AND LEAKAGE
  parameter real VDD           = 1.8,
  parameter real I_CELL_UA     = 30.0,   // far lvt cell read current
  parameter real C_SENSED_FF   = 150.0,  // array bitline, mux leg, data line and sense input
  parameter real E_READ_PJ     = 6.0,
  parameter real E_WRITE_PJ    = 8.0,
  parameter real I_LEAK_SVT_PA   = 10.0, // a cell's leakage, by flavour
  parameter real I_LEAK_LVTPG_PA = 20.0,
  parameter real I_LEAK_LVT_PA   = 40.0,
  parameter int  N_SVT         = 384,    // cells of each flavour in the map
  parameter int  N_LVTPG       = 1216,
  parameter int  N_LVT         = 448
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ce,
  input  logic       we,
  input  logic [7:0] addr,   // addr[7:2] row, addr[1:0] column
  input  logic [7:0] din,
  output logic [7:0] dout,
  output logic       ready,
  output logic       cal_fail,
  output logic [3:0] trim
);

  logic [7:0] memory [0:255];
  logic       fire;
  logic       rep_go, clear, div_en;
  logic [3:0] code;

  real energy_pj  = 0.0;   // summed over accesses
  real leakage_na;         // whole array, clock stopped

  // CALIBRATION LOGIC
  cal_fsm fsm (
    .clk(clk), .rst_n(rst_n), .fire(fire), .code(code), .rep_go(rep_go), .clear(clear),
    .div_en(div_en), .ready(ready), .cal_fail(cal_fail)
  );

  assign trim = code;

  // DELAY EQUATIONS
  function automatic real delay_line_ns(input logic [3:0] setting);
    return T_DELAY_NS + setting[0] * T_CODE1_NS + setting[1] * T_CODE2_NS
         + setting[2] * T_CODE4_NS + setting[3] * T_CODE8_NS;
  endfunction

  // clk edge to the delay line's output
  function automatic real sae_raw_ns(input logic [3:0] setting);
    return T_CLOCK_NS + T_PRECHARGE_NS + T_TIMING_WL_NS + delay_line_ns(setting);
  endfunction

  function automatic real access_ns(input logic [3:0] setting);
    return sae_raw_ns(setting) + T_SENSE_EN_NS + T_SENSE_NS + T_OUTPUT_NS;
  endfunction

  // Bitline development runs from the far wordline arriving to the kill reaching it
  function automatic real development_ns(input logic [3:0] setting);
    return T_TIMING_WL_NS + delay_line_ns(setting) + T_KILL_NS - T_LAUNCH_NS - T_REPLICA_WL_NS;
  endfunction

  function automatic real split_mv(input logic [3:0] setting);
    return 1.0e3 * I_CELL_UA * development_ns(setting) / C_SENSED_FF;
  endfunction

  // The replica bitline falls from its wordline opening to the strobe, and the detector fires
  // once that window reaches the trip window
  function automatic real detector_window_ns(input logic [3:0] setting);
    return T_TIMING_WL_NS + delay_line_ns(setting) + T_STROBE_NS - T_LAUNCH_NS - T_REPLICA_WL_NS;
  endfunction

  function automatic bit detector_fires(input logic [3:0] setting);
    return detector_window_ns(setting) >= T_TRIP_NS;
  endfunction

  // Smallest firing code; 16 stands for never
  function automatic int threshold_code();
    for (int setting = 0; setting < 16; setting++)
      if (detector_fires(4'(setting)))
        return setting;
    return 16;
  endfunction

  initial leakage_na = 1.0e-3 * (N_SVT * I_LEAK_SVT_PA + N_LVTPG * I_LEAK_LVTPG_PA + N_LVT * I_LEAK_LVT_PA);

  // REPLICA AND DETECTOR
  // A trial requested by rep_go is launched on the next edge, and the latch decides at the strobe
  // on the code that the delay line sees then. Clear holds the latch low.
  always @(posedge clk) begin
    if (rep_go === 1'b1) begin : strobe
      logic [3:0] setting;
      #(T_CLOCK_NS + T_PRECHARGE_NS + T_TIMING_WL_NS);
      setting = code;
      #(delay_line_ns(setting) + T_STROBE_NS);
      if (clear !== 1'b1)
        fire <= detector_fires(setting);
    end
  end

  always @(clear)
    if (clear === 1'b1)
      fire <= 1'b0;

  initial fire = 1'b0;

  // ACCESSES
  // Address, data and write enable are registered without reset, so an access in flight when
  // rst_n falls still completes.
  always @(posedge clk) begin
    if (ready === 1'b1 && ce === 1'b1) begin : access
      logic [7:0] word;
      logic [3:0] setting;
      word    = addr;
      setting = code;
      if (we === 1'b1) begin
        memory[word] = din;
        energy_pj += E_WRITE_PJ;
      end else begin
        energy_pj += E_READ_PJ;
        #(access_ns(setting));
        dout = memory[word];
      end
    end
  end

endmodule
