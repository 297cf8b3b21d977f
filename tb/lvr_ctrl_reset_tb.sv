// ----------------------------------------------------------------------------
// lvr_ctrl_reset_tb.sv    reset test of the enable and speed latches
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lvr_ctrl_reset_tb;

  localparam real PERIOD     = 10.0;
  localparam real INPUT_HOLD = 0.09;  // t_H at the fast library, the shortest

  logic clk   = 1'bx;
  logic rst_n = 1'bx;
  logic re    = 1'bx;
  logic we    = 1'bx;
  logic speed = 1'bx;

  logic re_l, we_l, speed_l;

  lvr_ctrl dut (.*);

  // ==========================================================================
  // Checked outputs
  // ==========================================================================
  // re_l and we_l carry the reset and must be known whenever rst_n is low and
  // at every point after it, with clk high or low. speed_l has no reset and
  // stays unknown until SPEED is known and clk is low. lvr_replica reads it
  // only in a read window, so it is checked only where re_l is high.
  localparam int OUTPUTS = 3;
  string names [OUTPUTS] = '{"re_l", "we_l", "speed_l"};

  logic [OUTPUTS-1:0] unknown_seen = '0;
  int                 checks       = 0;

  function automatic void note_unknown(input string phase, input int output_index, input logic unknown);
    checks++;
    if (unknown && !unknown_seen[output_index]) begin
      unknown_seen[output_index] = 1'b1;
      $display("unknown after reset at %0t, %s: %s", $realtime, phase, names[output_index]);
    end
  endfunction

  function automatic void check_outputs(input string phase);
    note_unknown(phase, 0, $isunknown(re_l));
    note_unknown(phase, 1, $isunknown(we_l));
    if (re_l === 1'b1) note_unknown(phase, 2, $isunknown(speed_l));
  endfunction

  // Both halves of each clock period are checked.
  task automatic check_cycles(input string phase, input int count);
    repeat (count) begin
      @(posedge clk) #(PERIOD / 4) check_outputs({phase, ", clk high"});
      @(negedge clk) #(PERIOD / 4) check_outputs({phase, ", clk low"});
    end
  endtask

  // ==========================================================================
  // Clock
  // ==========================================================================
  logic clock_running = 1'b0;

  always begin
    wait (clock_running);
    clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2);
  end

  // ==========================================================================
  // Sequence
  // ==========================================================================
  initial begin
    $timeformat(-9, 2, " ns", 0);

    // PWROK falls with the clock and every input unknown
    #1 rst_n = 1'b0;
    #1 check_outputs("reset without clock");

    // clock running under reset, inputs still unknown
    clock_running = 1'b1;
    check_cycles("reset with clock", 4);

    // RE and WE low, then PWROK rises while clk is high
    @(posedge clk) #(PERIOD / 8);
    re = 1'b0;
    we = 1'b0;
    #(PERIOD / 8) rst_n = 1'b1;
    check_cycles("idle after reset", 2);

    // PWROK falls and rises again while clk is low
    @(negedge clk) #(PERIOD / 8) rst_n = 1'b0;
    #(PERIOD / 8) check_outputs("reset with clk low");
    #(PERIOD / 8) rst_n = 1'b1;
    #(PERIOD / 16) check_outputs("release with clk low");
    check_cycles("idle after the second reset", 2);

    // first access: a read and a write, taken at the next rising edge
    @(posedge clk) #(INPUT_HOLD);
    re    = 1'b1;
    we    = 1'b1;
    speed = 1'b1;
    @(posedge clk) #(PERIOD / 4) check_outputs("first access");
    if (re_l !== 1'b1 || we_l !== 1'b1 || speed_l !== 1'b1) begin
      $display("error: the first access was not latched (re_l %b, we_l %b, speed_l %b)", re_l, we_l, speed_l);
      $fatal(1);
    end

    re = 1'b0;
    we = 1'b0;
    check_cycles("idle after the access", 1);
    if (re_l !== 1'b0 || we_l !== 1'b0) begin
      $display("error: the enables did not follow RE and WE low (re_l %b, we_l %b)", re_l, we_l);
      $fatal(1);
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
