// pulse_ctrl from power-up: no output unknown once rst_n is asserted
`timescale 1ps / 100fs

module pulse_ctrl_reset_tb;

  localparam real PERIOD = 8013.0;
  localparam real STEP = PERIOD / 8;        // check points in reset
  localparam real SETTLE = 100.0;
  localparam int RESET_CHECKS = 4 * 8;
  localparam int RUN_CYCLES = 64;
  localparam int SEED = 1248;

  logic clk, rst_n, en, pol;
  logic s_pos, s_neg, s_off;

  pulse_ctrl dut (.clk, .rst_n, .en, .pol, .s_pos, .s_neg, .s_off);

  int unknown_outputs = 0, checks = 0;
  int seed = SEED;

  task automatic count_unknown(string where);
    logic [2:0] got = {s_pos, s_neg, s_off};
    checks++;
    for (int i = 0; i < 3; i++)
      if (got[i] !== 1'b0 && got[i] !== 1'b1)
        unknown_outputs++;
    if ($countones(got) + $countones(~got) != 3 && unknown_outputs <= 30)
      $display("unknown output at %0.1f ps (%s): s_pos s_neg s_off %b", $realtime, where, got);
  endtask

  task automatic hold_in_reset(string where);
    for (int i = 0; i < RESET_CHECKS; i++) begin
      #(STEP);
      count_unknown(where);
    end
  endtask

  // Running cycles: en and pol change at the falling edge, outputs are
  // checked after each rising edge and before the next.
  task automatic run_cycles(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      en = $random(seed);
      pol = $random(seed);
      @(posedge clk);
      #(SETTLE) count_unknown("running, after edge");
      #(PERIOD - 2 * SETTLE) count_unknown("running, before edge");
    end
  endtask

  bit clock_on = 0;

  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    // power-up: everything unknown, no clock
    {clk, rst_n, en, pol} = 'x;
    #(PERIOD);

    // reset with the clock stopped and unknown, inputs unknown
    rst_n = 1'b0;
    hold_in_reset("reset, no clock");

    // clock starts, still in reset, inputs unknown then random
    clk = 1'b0;
    clock_on = 1;
    hold_in_reset("reset, inputs unknown");
    repeat (RESET_CHECKS) begin
      #(STEP);
      {en, pol} = $random(seed);
      count_unknown("reset, inputs random");
    end

    // release with inputs driven, away from the rising edge
    @(negedge clk) rst_n = 1'b1;
    #(SETTLE) count_unknown("release");
    run_cycles(RUN_CYCLES);

    // a second reset while running, then release again
    #(PERIOD / 3) rst_n = 1'b0;
    {en, pol} = 'x;
    hold_in_reset("second reset, inputs unknown");
    @(negedge clk) rst_n = 1'b1;
    run_cycles(RUN_CYCLES);

    // a test that looked too little has not passed
    if (checks != 4 * RESET_CHECKS + 1 + 4 * RUN_CYCLES) begin
      $display("%0d check points, not %0d", checks, 4 * RESET_CHECKS + 1 + 4 * RUN_CYCLES);
      unknown_outputs++;
    end
    $display("reset check points %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
