// Sequencer timing: fast settle, release wait and enable time, at a short release and at the default.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int SHORT_RELEASE_US = 7;
  localparam int DEFAULT_RELEASE_US = 2000;
  localparam real CLOCK_NS = 50.0;

  logic clock = 1'b0;
  logic reset_n = 1'b0;
  logic enable = 1'b0;
  logic resettle = 1'b0;
  logic [7:0] settle_us = 8'd3;

  logic power_on, fast_settle, ring_reset, run_valid;
  logic default_power_on, default_fast_settle, default_ring_reset, default_run_valid;

  int passed = 0;
  int failed = 0;

  huaro_sequencer #(
      .RELEASE_US(SHORT_RELEASE_US)
  ) dut (
      .clock,
      .reset_n,
      .enable,
      .resettle,
      .settle_us,
      .power_on,
      .fast_settle,
      .ring_reset,
      .run_valid
  );

  huaro_sequencer default_dut (
      .clock,
      .reset_n,
      .enable,
      .resettle,
      .settle_us,
      .power_on(default_power_on),
      .fast_settle(default_fast_settle),
      .ring_reset(default_ring_reset),
      .run_valid(default_run_valid)
  );

  always #(CLOCK_NS / 2) clock = !clock;

  // A sequencer stuck in a wait must fail the test rather than hang it.
  initial begin
    #(1e3 * 5 * DEFAULT_RELEASE_US);
    $fatal(1, "sequencer_tb: time-out after %0d passed, %0d failed", passed, failed);
  end

  // edge times of the short instance
  realtime power_on_rise, settle_rise, settle_fall, ring_reset_fall, valid_rise;
  int settle_pulses;

  always @(posedge power_on) power_on_rise = $realtime;
  always @(negedge ring_reset) ring_reset_fall = $realtime;
  always @(posedge run_valid) valid_rise = $realtime;
  always @(posedge fast_settle) begin
    settle_rise = $realtime;
    settle_pulses++;
  end
  always @(negedge fast_settle) settle_fall = $realtime;

  // run_valid must never be high alongside fast_settle
  always @(posedge clock)
    if (run_valid && fast_settle) begin
      failed++;
      $display("FAIL run_valid and fast_settle both high at %0t", $realtime);
    end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic check_time(input realtime measured, input realtime expected, input string what);
    check(measured == expected,
          $sformatf("%s: %0.1f ns, expected %0.1f ns", what, measured, expected));
  endtask

  // run_valid, with a time-out
  task automatic wait_valid(input realtime limit, input string what);
    fork
      begin : watch
        wait (run_valid);
      end
      begin : timeout
        #(limit);
        failed++;
        $display("FAIL %s: run_valid not high within %0.1f ns", what, limit);
      end
    join_any
    disable fork;
  endtask

  task automatic power_down;
    enable = 1'b0;
    wait (!power_on);
    #(10 * CLOCK_NS);
  endtask

  task automatic power_up;
    settle_pulses = 0;
    valid_rise = 0;
    @(negedge clock) enable = 1'b1;
  endtask

  // power-up with a full settle and release: returns once run_valid is high
  task automatic settled_power_up(input string what);
    power_up();
    wait_valid(1e3 * (settle_us + SHORT_RELEASE_US + 5), what);
    check(settle_pulses == 1, $sformatf("%s: %0d fast settle pulses", what, settle_pulses));
    check_time(settle_rise, power_on_rise, {what, ": fast_settle rise"});
    check_time(settle_fall - settle_rise, 1e3 * settle_us, {what, ": fast_settle length"});
    check_time(valid_rise - settle_fall, 1e3 * SHORT_RELEASE_US + CLOCK_NS, {what, ": release wait"});
    check_time(ring_reset_fall - power_on_rise, 1e3, {what, ": ring bias wait"});
  endtask

  // power-up with the coupling nodes held: no settle, run_valid with ring_reset
  task automatic held_power_up(input string what);
    power_up();
    wait_valid(1e3 * 5, what);
    check(settle_pulses == 0, $sformatf("%s: %0d fast settle pulses", what, settle_pulses));
    check_time(valid_rise - power_on_rise, 1e3 + CLOCK_NS, {what, ": enable time"});
    check_time(valid_rise - ring_reset_fall, CLOCK_NS, {what, ": run_valid a clock after ring_reset"});
  endtask

  initial begin
    #(4.3 * CLOCK_NS) reset_n = 1'b1;
    #(4 * CLOCK_NS);

    // first power-up after reset
    settled_power_up("first power-up");
    #(1e3 * 3);
    check(run_valid === 1'b1, "first power-up: run_valid does not stay high");

    // held coupling nodes
    power_down();
    held_power_up("second power-up");

    // resettle
    power_down();
    resettle = 1'b1;
    settled_power_up("power-up with resettle");
    resettle = 1'b0;

    // enable falls during the settle: the next power-up settles again
    reset_n = 1'b0;
    power_down();
    reset_n = 1'b1;
    power_up();
    wait (fast_settle);
    #(1e3 * settle_us / 2) power_down();
    check(!fast_settle && !run_valid, "enable falling during the settle: outputs low");
    settled_power_up("power-up after a cut settle");

    // enable falls during the release wait: the next power-up owes only the rest of the wait
    reset_n = 1'b0;
    power_down();
    reset_n = 1'b1;
    power_up();
    wait (fast_settle);
    wait (!fast_settle);
    #(1e3 * SHORT_RELEASE_US / 2);
    check(!run_valid, "release wait: run_valid low halfway");
    power_down();
    power_up();
    wait_valid(1e3 * SHORT_RELEASE_US, "power-up after a cut release wait");
    check(settle_pulses == 0, $sformatf("power-up after a cut release wait: %0d fast settle pulses",
                                        settle_pulses));
    check(valid_rise - power_on_rise > 1e3 * (SHORT_RELEASE_US / 2 - 1) &&
          valid_rise - power_on_rise < 1e3 * (SHORT_RELEASE_US / 2 + 2),
          $sformatf("power-up after a cut release wait: run_valid %0.1f ns after power_on",
                    valid_rise - power_on_rise));
    power_down();
    held_power_up("power-up after a completed release wait");

    // settle_us = 0: no settle and no wait, and the settle stays pending for the next power-up
    reset_n = 1'b0;
    power_down();
    reset_n = 1'b1;
    settle_us = 8'd0;
    held_power_up("power-up with settle_us = 0");
    power_down();
    settle_us = 8'd3;
    settled_power_up("power-up after settle_us = 0");

    // default release time, from a fresh reset
    reset_n = 1'b0;
    power_down();
    reset_n = 1'b1;
    power_up();
    wait (default_fast_settle);
    settle_rise = $realtime;
    wait (!default_fast_settle);
    settle_fall = $realtime;
    fork
      begin : watch
        wait (default_run_valid);
      end
      begin : timeout
        #(1e3 * (DEFAULT_RELEASE_US + 10));
      end
    join_any
    disable fork;
    check(default_run_valid === 1'b1, "default release: run_valid never high");
    check_time($realtime - settle_fall, 1e3 * DEFAULT_RELEASE_US + CLOCK_NS, "default release wait");
    check_time(settle_fall - settle_rise, 1e3 * settle_us, "default: fast_settle length");

    $display("sequencer_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
