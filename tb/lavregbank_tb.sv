// ----------------------------------------------------------------------------
// lavregbank_tb.sv    self-checking bench of lvr_ctrl in the macro model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lavregbank_tb;

  localparam int    SEED          = 20261225;
  localparam int    RANDOM_CYCLES = 6000;
  localparam real   PERIOD_FAST   = 10.0;  // SPEED=1, 100 MHz
  localparam real   PERIOD_SLOW   = 20.0;  // SPEED=0, 50 MHz
  localparam real   INPUT_HOLD    = 0.09;  // t_H at the fast library, the shortest
  localparam real   LATCH_CHECK   = 1.0;   // latches checked after the inputs change, CLK still high
  localparam int    REPORT_LIMIT  = 20;

  // ==========================================================================
  // Pins and model
  // ==========================================================================
  logic        CLK   = 1'b0;
  logic        RE    = 1'b0;
  logic [3:0]  RA    = 4'h0;
  logic        WE    = 1'b0;
  logic [3:0]  WA    = 4'h0;
  logic [15:0] WD    = 16'h0000;
  logic        SPEED = 1'b1;
  logic        SLEEP = 1'b1;
  logic [15:0] RD;
  logic        READY;

  lavregbank_model dut (
    .CLK   (CLK),
    .RE    (RE),
    .RA    (RA),
    .WE    (WE),
    .WA    (WA),
    .WD    (WD),
    .SPEED (SPEED),
    .SLEEP (SLEEP),
    .RD    (RD),
    .READY (READY)
  );

  // ==========================================================================
  // Scoreboard and expected latches
  // ==========================================================================
  logic [15:0] scoreboard [16];
  logic [15:0] rd_expected;
  logic        rd_known    = 1'b0;  // no read since wake, so RD is not yet defined
  logic        rd_unknown  = 1'b0;  // the last read was a same-row read and write
  logic        awake       = 1'b0;
  real         period      = PERIOD_FAST;
  int          seed        = SEED;

  logic        re_expected, we_expected, speed_expected;
  logic [3:0]  ra_expected, wa_expected;
  logic [15:0] wd_expected;

  int failures = 0;
  int checks   = 0;
  int reads    = 0;
  int writes   = 0;
  int sleeps   = 0;
  int cycles   = 0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("mismatch at %0t: %s", $realtime, what);
  endfunction

  // ==========================================================================
  // One clock cycle
  // ==========================================================================
  // Each cycle starts at a rising edge and changes the inputs INPUT_HOLD
  // later. The latches must still hold the edge's values at LATCH_CHECK.
  // CLK then falls, and just before the next edge RD is checked and the
  // latches must follow the new inputs.
  task automatic cycle(input logic re, input logic [3:0] ra, input logic we, input logic [3:0] wa,
                       input logic [15:0] wd);
    #(INPUT_HOLD);
    RE = re;
    RA = ra;
    WE = we;
    WA = wa;
    WD = wd;
    second_half();
  endtask

  // Idle cycle that also applies SPEED and SLEEP.
  task automatic idle(input logic speed, input logic sleep);
    #(INPUT_HOLD);
    RE    = 1'b0;
    WE    = 1'b0;
    SPEED = speed;
    SLEEP = sleep;
    if (sleep) awake = 1'b0;
    RA    = $random(seed);
    WA    = $random(seed);
    WD    = $random(seed);
    second_half();
  endtask

  task automatic second_half();
    #(LATCH_CHECK - INPUT_HOLD);
    if (cycles > 0) latch_checks("held while CLK is high");
    #(period / 2 - LATCH_CHECK);
    CLK = 1'b0;
    #(period / 2);
    edge_checks();
  endtask

  task automatic edge_checks();
    cycles++;

    // read data of the cycle that ends here
    checks++;
    if (!awake) begin
      if (RD !== 16'h0000) fail($sformatf("RD %h while isolated", RD));
    end else if (rd_unknown) begin
      if (!$isunknown(RD)) fail($sformatf("RD %h known after a same-row read and write", RD));
    end else if (rd_known && RD !== rd_expected) begin
      fail($sformatf("RD %h, expected %h", RD, rd_expected));
    end

    checks++;
    if (READY !== awake) fail($sformatf("READY %b at the edge, expected %b", READY, awake));

    // expected latches, and the scoreboard, at this edge
    re_expected    = awake ? RE : 1'b0;
    we_expected    = awake ? WE : 1'b0;
    ra_expected    = RA;
    wa_expected    = WA;
    wd_expected    = WD;
    speed_expected = SPEED;

    if (re_expected) begin
      reads++;
      rd_expected = scoreboard[RA];
      rd_known    = !$isunknown(rd_expected);
      rd_unknown  = we_expected && WA == RA;
    end
    if (we_expected) begin
      writes++;
      scoreboard[WA] = WD;
    end

    // the latches are open and follow the inputs just before the edge
    latch_checks("open while CLK is low");

    CLK = 1'b1;
  endtask

  task automatic latch_checks(input string phase);
    checks++;
    if (dut.re_l !== re_expected)       fail($sformatf("re_l %b, expected %b, %s", dut.re_l, re_expected, phase));
    if (dut.we_l !== we_expected)       fail($sformatf("we_l %b, expected %b, %s", dut.we_l, we_expected, phase));
    if (dut.ra_l !== ra_expected)       fail($sformatf("ra_l %h, expected %h, %s", dut.ra_l, ra_expected, phase));
    if (dut.wa_l !== wa_expected)       fail($sformatf("wa_l %h, expected %h, %s", dut.wa_l, wa_expected, phase));
    if (dut.wd_l !== wd_expected)       fail($sformatf("wd_l %h, expected %h, %s", dut.wd_l, wd_expected, phase));
    if (dut.speed_l !== speed_expected) fail($sformatf("speed_l %b, expected %b, %s", dut.speed_l, speed_expected, phase));
  endtask

  // ==========================================================================
  // Sequences
  // ==========================================================================
  task automatic write_row(input logic [3:0] row, input logic [15:0] data);
    cycle(1'b0, 4'h0, 1'b1, row, data);
  endtask

  task automatic read_row(input logic [3:0] row);
    cycle(1'b1, row, 1'b0, 4'h0, $random(seed));
  endtask

  task automatic read_all();
    for (int row = 0; row < 16; row++) read_row(row);
    idle(SPEED, 1'b0);
  endtask

  task automatic checkerboard(input logic inverse);
    for (int row = 0; row < 16; row++)
      write_row(row, (row[0] ^ inverse) ? 16'h5555 : 16'haaaa);
    read_all();
  endtask

  // SLEEP rises after an idle edge.
  task automatic go_to_sleep(input int asleep_cycles);
    idle(SPEED, 1'b0);
    idle(SPEED, 1'b1);
    rd_known = 1'b0;
    sleeps++;
    repeat (asleep_cycles) idle(SPEED, 1'b1);
  endtask

  // SLEEP falls with the first access, one period before the edge that
  // takes it.
  task automatic wake(input logic [3:0] first_row);
    #(INPUT_HOLD);
    SLEEP = 1'b0;
    RE    = 1'b1;
    RA    = first_row;
    WE    = 1'b0;
    #(LATCH_CHECK - INPUT_HOLD);
    latch_checks("held while CLK is high");
    #(period / 2 - LATCH_CHECK);
    CLK = 1'b0;
    #(period / 2);
    awake = 1'b1;
    edge_checks();
  endtask

  task automatic set_speed(input logic speed);
    idle(SPEED, 1'b0);
    idle(speed, 1'b0);
    period = speed ? PERIOD_FAST : PERIOD_SLOW;
    idle(speed, 1'b0);
  endtask

  task automatic random_traffic(input int count);
    logic        re, we;
    logic [3:0]  ra, wa;
    int          pick;
    for (int n = 0; n < count; n++) begin
      pick = $unsigned($random(seed)) % 1000;
      if (pick < 3) begin
        go_to_sleep(1 + $unsigned($random(seed)) % 4);
        wake($random(seed));
      end else if (pick < 8) begin
        set_speed(~SPEED);
      end else begin
        re = $random(seed);
        we = $random(seed);
        ra = $random(seed);
        wa = $random(seed);
        if (re && we && ra == wa) wa = ra + 1 + $unsigned($random(seed)) % 15;
        cycle(re, ra, we, wa, $random(seed));
      end
    end
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up with SLEEP high, then the first wake
    repeat (3) idle(1'b1, 1'b1);
    wake(4'h0);
    idle(1'b1, 1'b0);

    // every row written and read
    for (int row = 0; row < 16; row++) write_row(row, 16'h1111 * row ^ {row[3:0], 12'h0a5});
    read_all();

    checkerboard(1'b0);
    checkerboard(1'b1);

    // read and write in one cycle on different rows
    for (int row = 0; row < 16; row++)
      cycle(1'b1, row, 1'b1, 4'(row + 5), ~(16'h0101 * row));
    read_all();

    // a same-row read and write reads unknown data
    cycle(1'b1, 4'h3, 1'b1, 4'h3, 16'h3c3c);
    read_row(4'h3);

    // SPEED=0 at 50 MHz, then back
    set_speed(1'b0);
    checkerboard(1'b0);
    set_speed(1'b1);
    read_all();

    // data retained through sleep
    checkerboard(1'b1);
    go_to_sleep(5);
    wake(4'hf);
    read_all();

    random_traffic(RANDOM_CYCLES);
    read_all();

    if (reads < RANDOM_CYCLES / 4 || writes < RANDOM_CYCLES / 4 || sleeps < 5)
      fail($sformatf("too little traffic: %0d reads, %0d writes, %0d sleeps", reads, writes, sleeps));

    $display("cycles = %0d", cycles);
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("sleeps = %0d", sleeps);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
