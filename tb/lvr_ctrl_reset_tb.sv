// ----------------------------------------------------------------------------
// lvr_ctrl_reset_tb.sv    reset test of the port input registers
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lvr_ctrl_reset_tb;

  localparam real PERIOD = 10.0;

  logic        clk   = 1'bx;
  logic        rst_n = 1'bx;
  logic        re    = 1'bx;
  logic        we    = 1'bx;
  logic [3:0]  ra    = 'x;
  logic [3:0]  wa    = 'x;
  logic [15:0] wd    = 'x;
  logic        speed = 1'bx;

  logic        re_q, we_q, speed_q;
  logic [3:0]  ra_q, wa_q;
  logic [15:0] wd_q;

  lvr_ctrl dut (.*);

  // ==========================================================================
  // Checked outputs
  // ==========================================================================
  // re_q and we_q carry the reset and must be known whenever rst_n is low and
  // at every edge after it. ra_q, wa_q, wd_q and speed_q have no reset and
  // stay unknown after reset until the first edge that registers an access.
  // The use contract keeps RE and WE low at every edge until READY, and
  // nothing reads these registers until an enable has been registered, so
  // they are checked only where an enable is high: ra_q and speed_q with
  // re_q, wa_q and wd_q with we_q. The inputs of that edge are known, so
  // the registers are made known by the access itself.
  localparam int OUTPUTS = 6;
  string names [OUTPUTS] = '{"re_q", "we_q", "ra_q", "speed_q", "wa_q", "wd_q"};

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
    note_unknown(phase, 0, $isunknown(re_q));
    note_unknown(phase, 1, $isunknown(we_q));
    if (re_q === 1'b1) begin
      note_unknown(phase, 2, $isunknown(ra_q));
      note_unknown(phase, 3, $isunknown(speed_q));
    end
    if (we_q === 1'b1) begin
      note_unknown(phase, 4, $isunknown(wa_q));
      note_unknown(phase, 5, $isunknown(wd_q));
    end
  endfunction

  task automatic clock_edge();
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 4);
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  initial begin
    $timeformat(-9, 2, " ns", 0);

    // PWROK falls with the clock and every input unknown
    #1 rst_n = 1'b0;
    #1 check_outputs("reset without clock");

    // clock running under reset, inputs still unknown
    repeat (4) begin
      clock_edge();
      check_outputs("reset with clock");
    end

    // PWROK rises between edges, RE and WE low, data unknown
    #1 rst_n = 1'b1;
    re = 1'b0;
    we = 1'b0;
    repeat (3) begin
      clock_edge();
      check_outputs("idle after reset");
    end

    // first access: a read and a write on different rows
    re    = 1'b1;
    ra    = 4'h2;
    speed = 1'b1;
    we    = 1'b1;
    wa    = 4'h9;
    wd    = 16'hc3a5;
    clock_edge();
    check_outputs("first access");
    if (re_q !== 1'b1 || we_q !== 1'b1) begin
      $display("error: the first access was not registered (re_q %b, we_q %b)", re_q, we_q);
      $fatal(1);
    end

    re = 1'b0;
    we = 1'b0;
    clock_edge();
    check_outputs("idle after the access");

    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
