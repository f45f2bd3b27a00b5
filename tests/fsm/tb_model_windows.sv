// Detector windows of the real-number model at every code and corner, for placing the trip windows.
`timescale 1ns/1ps
`include "tsuru_buffer_corners.svh"

module tb_model_windows;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [7:0] addr = 8'd0;
  logic [7:0] din = 8'd0;

  // MODELS
  // Each corner's model is only asked for its equations, so the instances share idle inputs
  tsuru_buffer_model `TSURU_MODEL_TT tt (
    .clk, .rst_n, .ce, .we, .addr, .din, .dout(), .ready(), .cal_fail(), .trim()
  );
  tsuru_buffer_model `TSURU_MODEL_SS_COLD ss_cold (
    .clk, .rst_n, .ce, .we, .addr, .din, .dout(), .ready(), .cal_fail(), .trim()
  );
  tsuru_buffer_model `TSURU_MODEL_FF_HOT ff_hot (
    .clk, .rst_n, .ce, .we, .addr, .din, .dout(), .ready(), .cal_fail(), .trim()
  );
  tsuru_buffer_model `TSURU_MODEL_SF_COLD sf_cold (
    .clk, .rst_n, .ce, .we, .addr, .din, .dout(), .ready(), .cal_fail(), .trim()
  );
  tsuru_buffer_model `TSURU_MODEL_FS_HOT fs_hot (
    .clk, .rst_n, .ce, .we, .addr, .din, .dout(), .ready(), .cal_fail(), .trim()
  );

  initial begin
    for (int setting = 0; setting < 16; setting++) begin
      $display("detector_window tt %0d = %0.9e", setting, tt.detector_window_ns(4'(setting)));
      $display("detector_window ss_cold %0d = %0.9e", setting, ss_cold.detector_window_ns(4'(setting)));
      $display("detector_window ff_hot %0d = %0.9e", setting, ff_hot.detector_window_ns(4'(setting)));
      $display("detector_window sf_cold %0d = %0.9e", setting, sf_cold.detector_window_ns(4'(setting)));
      $display("detector_window fs_hot %0d = %0.9e", setting, fs_hot.detector_window_ns(4'(setting)));
    end

    // The corner's own trip window and first firing code, for the record
    $display("trip_window tt = %0.9e, first firing code %0d", tt.T_TRIP_NS, tt.threshold_code());
    $display("trip_window ss_cold = %0.9e, first firing code %0d", ss_cold.T_TRIP_NS, ss_cold.threshold_code());
    $display("trip_window ff_hot = %0.9e, first firing code %0d", ff_hot.T_TRIP_NS, ff_hot.threshold_code());
    $display("trip_window sf_cold = %0.9e, first firing code %0d", sf_cold.T_TRIP_NS, sf_cold.threshold_code());
    $display("trip_window fs_hot = %0.9e, first firing code %0d", fs_hot.T_TRIP_NS, fs_hot.threshold_code());
    $finish;
  end

endmodule
