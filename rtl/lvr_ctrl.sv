// ----------------------------------------------------------------------------
// lvr_ctrl.sv    enable and speed input latches
// ----------------------------------------------------------------------------

module lvr_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic re,
  input  logic we,
  input  logic speed,
  output logic re_l,
  output logic we_l,
  output logic speed_l
);

  // enables
  always_latch begin
    if (!rst_n) begin
      re_l <= 1'b0;
      we_l <= 1'b0;
    end else if (!clk) begin
      re_l <= re;
      we_l <= we;
    end
  end

  // speed
  // No reset: lvr_replica reads speed_l only in a read window, which an
  // enable latched after reset opens.
  always_latch begin
    if (!clk) speed_l <= speed;
  end

endmodule
