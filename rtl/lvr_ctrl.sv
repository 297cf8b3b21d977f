// ----------------------------------------------------------------------------
// lvr_ctrl.sv    port input registers
// ----------------------------------------------------------------------------

module lvr_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        re,
  input  logic        we,
  input  logic [3:0]  ra,
  input  logic [3:0]  wa,
  input  logic [15:0] wd,
  input  logic        speed,
  output logic        re_q,
  output logic        we_q,
  output logic [3:0]  ra_q,
  output logic [3:0]  wa_q,
  output logic [15:0] wd_q,
  output logic        speed_q
);

  // enables
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      re_q <= 1'b0;
      we_q <= 1'b0;
    end else begin
      re_q <= re;
      we_q <= we;
    end
  end

  // address, data and speed
  // These registers carry no reset to save clock power. Nothing reads them
  // until an enable has been registered after reset.
  always_ff @(posedge clk) begin
    ra_q    <= ra;
    wa_q    <= wa;
    wd_q    <= wd;
    speed_q <= speed;
  end

endmodule
