// Outputs of the calibration search after reset, with unknown and random inputs during reset
`default_nettype none
`timescale 1ns/1ps

module segloc_cal_reset_tb;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n;
  logic restart;
  logic sample;
  logic [5:0] offset;
  logic [5:0] code;
  logic busy, done, fail;

  always #2 clk = clock_on ? ~clk : 1'b0;

  segloc_cal dut (.*);

  integer rng = 11;
  logic [8:0] unknown = '0;
  int checks = 0;

  // Output bits that read X or Z at a check, kept over the whole test
  task automatic check();
    logic [8:0] outputs;
    outputs = {code, busy, done, fail};
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
    checks++;
  endtask

  task automatic random_inputs();
    restart = $random(rng);
    sample = $random(rng);
    offset = $random(rng);
  endtask

  task automatic unknown_inputs();
    restart = 1'bx;
    sample = 1'bx;
    offset = 6'bx;
  endtask

  // Known inputs and a search to its end, checked every cycle
  task automatic run_search();
    int cycles;
    restart = 1'b0;
    offset = 6'd3;
    cycles = 0;
    while (done !== 1'b1 && cycles < 70000) begin
      @(negedge clk);
      sample = (cycles / 4096) % 2 == 0 ? 1'b0 : $random(rng);
      check();
      cycles++;
    end
    repeat (10) begin
      @(negedge clk);
      check();
    end
    if (done !== 1'b1) begin
      $display("reset_unknown = %0d", $countones(unknown));
      $display("error: the search did not end within %0d cycles", cycles);
      $finish;
    end
  endtask

  initial begin
    // Reset with no clock yet, inputs unknown
    unknown_inputs();
    rst_n = 1'b0;
    #5;
    check();

    // Clock running in reset, inputs unknown, then random
    clock_on = 1'b1;
    repeat (8) begin
      @(negedge clk);
      check();
    end
    repeat (8) begin
      @(negedge clk);
      random_inputs();
      check();
    end

    // Release between clock edges with known inputs
    restart = 1'b0;
    sample = 1'b0;
    offset = 6'd3;
    #1.3;
    rst_n = 1'b1;
    run_search();

    // Reset again in the middle of a search, inputs unknown, released on a clock edge
    repeat (5000)
      @(negedge clk);
    unknown_inputs();
    #0.7;
    rst_n = 1'b0;
    #0.1;
    check();
    repeat (5) begin
      @(negedge clk);
      check();
    end
    restart = 1'b0;
    sample = 1'b1;
    offset = 6'd0;
    @(posedge clk);
    rst_n = 1'b1;
    run_search();

    $display("reset_checks = %0d", checks);
    $display("reset_unknown = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule

`default_nettype wire
