// Read-out test: an ideal ring model drives huaro_logic, and every code must equal the gate length in LSB.
`timescale 1ns / 1ps

module readout_tb;

  localparam real LSB_NS = 0.04;

  logic clock = 1'b0;
  logic reset_n = 1'b0;
  logic enable = 1'b0;
  logic test_mode = 1'b0;
  logic digital_carry = 1'b0;
  logic resettle = 1'b0;
  logic [3:0] log2_gates = 4'd0;
  logic [7:0] settle_us = 8'd0;
  logic wrap;
  logic ready = 1'b0;
  logic gate = 1'b0;
  logic [9:0] sample;
  logic power_on, fast_settle, ring_reset, code_valid, overflow;
  logic [31:0] code;

  int flips = 0;
  int errors = 0;
  int checks = 0;
  logic [24:0] shift;

  huaro_logic dut (.*);

  always #25 clock = !clock;

  // ideal ring and prescaler: 13 + flips = 14 (8 K + P) + G
  function automatic logic [9:0] ring_state(input int n);
    int total, position, period, fine;
    logic [6:0] moved;
    total = 13 + n;
    position = total % 14;
    period = (total / 14) % 8;
    fine = (position + 1) % 14;
    if (fine <= 7) moved = 7'((1 << fine) - 1);
    else moved = 7'h7f & ~7'((1 << (fine - 7)) - 1);
    return {3'(period), moved ^ 7'b0101010};
  endfunction

  assign sample = ring_state(flips);
  assign wrap = sample[9];

  task automatic run_gate(input int length);
    gate = 1'b1;
    repeat (length) begin
      #(LSB_NS);
      flips++;
    end
    gate = 1'b0;
    #2.2 ready = 1'b1;
    if (digital_carry) begin
      #3 flips = 0;
    end
    #20 ready = 1'b0;
    #100;
  endtask

  task automatic expect_code(input int expected, input string what);
    checks++;
    if (code !== 32'(expected) || overflow !== 1'b0) begin
      errors++;
      $display("FAIL %s: code %0d overflow %b, expected %0d", what, code, overflow, expected);
    end
  endtask

  task automatic power_up;
    enable = 1'b1;
    wait (!ring_reset);
    #200;
  endtask

  initial begin
    #100 reset_n = 1'b1;
    dut.readout.count = 25'h1fffffd;
    power_up();

    // single gates across the counter's wrap
    run_gate(150);
    expect_code(150, "first gate after reset");
    if (code_valid !== 1'b1) begin
      errors++;
      $display("FAIL code_valid low after the first complete read");
    end
    run_gate(200);
    expect_code(200, "gate across K wrap");
    run_gate(37);
    expect_code(37, "short gate");
    run_gate(1000);
    expect_code(1000, "long gate");
    if (dut.readout.count > 25'd100) begin
      errors++;
      $display("FAIL counter did not wrap: K = %0d", dut.readout.count);
    end

    // a read of four gates, its first gate starting just below the wrap
    log2_gates = 4'd2;
    shift = 25'h1ffffff - dut.readout.count;
    dut.readout.count = dut.readout.count + shift;
    dut.readout.count_previous = dut.readout.count_previous + shift;
    run_gate(90);
    run_gate(91);
    run_gate(92);
    run_gate(93);
    expect_code(366, "read of four gates");

    // power-down with the prescaler at 4..7: its reset drops wrap, which must not count
    log2_gates = 4'd0;
    while (sample[9] !== 1'b1) run_gate(14);
    enable = 1'b0;
    wait (ring_reset);
    flips = 0;
    #500 power_up();
    run_gate(300);
    expect_code(300, "first gate after power-down");

    // digital carry, cleared after every ready
    digital_carry = 1'b1;
    run_gate(120);
    expect_code(120, "digital carry gate");
    run_gate(500);
    expect_code(500, "digital carry gate after a clear");

    if (errors == 0) $display("PASS readout_tb: %0d checks", checks);
    else $fatal(1, "readout_tb: %0d of %0d checks failed", errors, checks);
    $finish;
  end

endmodule
