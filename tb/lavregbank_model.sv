// ----------------------------------------------------------------------------
// lavregbank_model.sv    behavioural model of the macro at its pins
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lavregbank_model #(
  parameter real T_WINDOW  = 0.4,  // CLK to the read and write windows
  parameter real T_ACCESS1 = 3.0,  // CLK to RD, SPEED=1
  parameter real T_ACCESS0 = 7.0,  // CLK to RD, SPEED=0
  parameter real T_WAKE    = 6.0   // SLEEP fall to READY, under t_WU less 0.5 ns
) (
  input  logic        CLK,
  input  logic        RE,
  input  logic [3:0]  RA,
  input  logic        WE,
  input  logic [3:0]  WA,
  input  logic [15:0] WD,
  input  logic        SPEED,
  input  logic        SLEEP,
  output logic [15:0] RD,
  output logic        READY
);

  // ==========================================================================
  // Header and PWROK latch
  // ==========================================================================
  // SLEEP clears the latch at once and a release sets it T_WAKE later. Each
  // change of SLEEP is counted, so a wait that a later pulse overtook is void.
  logic   pwrok;
  integer sleep_changes = 0;

  initial pwrok = 1'b0;

  task automatic wake_after(input integer change);
    #(T_WAKE);
    if (SLEEP === 1'b0 && sleep_changes == change) pwrok = 1'b1;
  endtask

  always @(SLEEP) begin
    sleep_changes = sleep_changes + 1;
    if (SLEEP !== 1'b0)
      pwrok = 1'b0;
    else
      fork
        wake_after(sleep_changes);
      join_none
  end

  assign READY = pwrok;

  // ==========================================================================
  // Input latches
  // ==========================================================================
  // Every input latch is transparent while CLK is low and holds while it is
  // high. The enables and SPEED go through the synthesised RTL itself, with
  // PWROK on its reset as in the macro.
  logic        re_l;
  logic        we_l;
  logic        speed_l;
  logic [3:0]  ra_l;
  logic [3:0]  wa_l;
  logic [15:0] wd_l;

  lvr_ctrl ctrl (
    .clk     (CLK),
    .rst_n   (pwrok),
    .re      (RE),
    .we      (WE),
    .speed   (SPEED),
    .re_l    (re_l),
    .we_l    (we_l),
    .speed_l (speed_l)
  );

  // address and data latches, without reset
  always_latch begin
    if (!CLK) begin
      ra_l <= RA;
      wa_l <= WA;
      wd_l <= WD;
    end
  end

  // ==========================================================================
  // Array and output register
  // ==========================================================================
  logic [15:0] array [16];
  logic [15:0] rd_latch;
  logic        window;

  assign #(T_WINDOW) window = CLK;

  initial rd_latch = 'x;

  always @(posedge window) begin
    if (pwrok === 1'b1) begin
      if (we_l) array[wa_l] <= wd_l;

      // Same-row read and write in one cycle is outside the use contract.
      if (re_l) begin
        if (speed_l)
          rd_latch <= #(T_ACCESS1 - T_WINDOW) (we_l && wa_l == ra_l) ? 16'bx : array[ra_l];
        else
          rd_latch <= #(T_ACCESS0 - T_WINDOW) (we_l && wa_l == ra_l) ? 16'bx : array[ra_l];
      end
    end
  end

  // The output register sits on the gated supply and loses its data asleep.
  always @(negedge pwrok) rd_latch <= 'x;

  // ==========================================================================
  // Isolation
  // ==========================================================================
  assign RD = pwrok === 1'b1 ? rd_latch : 16'h0000;

endmodule
