// Read access, calibrated code and data of the real-number model at one corner's parameters.
`timescale 1ns/1ps
`include "model_parameters.svh"

module tb_model_read;

  localparam realtime PERIOD      = 10.0;
  localparam int      CYCLE_LIMIT = 48;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ce = 1'b0;
  logic       we = 1'b0;
  logic [7:0] addr = 8'd0;
  logic [7:0] din = 8'd0;
  logic [7:0] dout;
  logic       ready, cal_fail;
  logic [3:0] trim;

  tsuru_buffer_model `TSURU_MODEL_PARAMETERS dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int      errors = 0;
  int      ready_cycles = 0;
  realtime worst = 0.0;

  // Inputs change on the falling edge, half a cycle ahead of the edge that takes them
  task automatic access(input bit write, input logic [7:0] word, input logic [7:0] data);
    @(negedge clk);
    ce   = 1'b1;
    we   = write;
    addr = word;
    din  = data;
    @(negedge clk);
    ce = 1'b0;
    we = 1'b0;
  endtask

  task automatic read_check(input logic [7:0] word, input logic [7:0] expected);
    realtime edge_at;
    logic [7:0] previous;
    @(negedge clk);
    ce   = 1'b1;
    we   = 1'b0;
    addr = word;
    previous = dout;
    @(posedge clk);
    edge_at = $realtime;
    if (previous !== expected) begin
      @(dout);
      if ($realtime - edge_at > worst)
        worst = $realtime - edge_at;
    end else begin
      #(PERIOD - 0.5);
    end
    if (dout !== expected) begin
      errors++;
      $display("FAIL word %0d read %h, expected %h", word, dout, expected);
    end
    @(negedge clk);
    ce = 1'b0;
  endtask

  initial begin
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    while (ready !== 1'b1 && ready_cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      ready_cycles++;
      #0.5;
    end
    if (ready !== 1'b1) begin
      errors++;
      $display("FAIL ready low %0d cycles after reset", CYCLE_LIMIT);
    end

    access(1'b1, 8'd255, 8'h00);
    read_check(8'd255, 8'h00);
    access(1'b1, 8'd255, 8'hff);
    read_check(8'd255, 8'hff);
    access(1'b1, 8'd0, 8'h5a);
    read_check(8'd0, 8'h5a);
    read_check(8'd255, 8'hff);

    $display("model_access_ns = %0.6f", worst);
    $display("model_code = %0d", trim);
    $display("model_cal_fail = %0d", cal_fail);
    $display("model_ready_cycles = %0d", ready_cycles);
    $display("model_errors = %0d", errors);
    $finish;
  end

  initial begin
    #(1000 * PERIOD);
    $fatal(1, "testbench timeout");
  end

endmodule
