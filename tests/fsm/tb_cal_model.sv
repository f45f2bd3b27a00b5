// Self-checking testbench of the calibration logic in the real-number model, at every corner and threshold.
`timescale 1ns/1ps

module tb_cal_model;

  localparam int CORNERS    = 5;
  localparam int THRESHOLDS = 17;   // first firing code 0 to 15, and never

  // trip_ns(corner, first_code), placed between the model's detector windows
  `include "detector_trips.svh"

  int failures           = 0;
  int thresholds_checked = 0;
  int cases_finished     = 0;
  int corners_completed [THRESHOLDS];

  // CASES
  // Every case runs its own clock, reset and accesses, so all of them run side by side
  for (genvar corner = 0; corner < CORNERS; corner++) begin : at_corner
    for (genvar first = 0; first < THRESHOLDS; first++) begin : at_threshold
      int case_failures;
      bit completed, finished;

      cal_model_case #(.CORNER(corner), .FIRST_CODE(first), .TRIP_NS(trip_ns(corner, first))) run (
        .failures(case_failures), .completed(completed), .finished(finished)
      );

      initial begin
        wait (finished === 1'b1);
        failures += case_failures;
        corners_completed[first] += completed;
        cases_finished++;
      end
    end
  end

  // A threshold counts once its first calibration completed at every corner
  initial begin
    foreach (corners_completed[i]) corners_completed[i] = 0;
    wait (cases_finished == CORNERS * THRESHOLDS);
    foreach (corners_completed[i])
      if (corners_completed[i] == CORNERS) thresholds_checked++;

    $display("failures = %0d", failures);
    $display("thresholds_checked = %0d", thresholds_checked);
    $finish;
  end

  // A hung bench must not pass
  initial begin
    #1000000.0;
    $fatal(1, "testbench timeout");
  end

endmodule
