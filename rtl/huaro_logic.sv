// Huaro logic: the sequencer in the system clock domain and the read-out in the wrap and ready domains.
`timescale 1ns / 1ps

module huaro_logic #(
    parameter int RELEASE_US = 2000
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        test_mode,
    input  logic        digital_carry,
    input  logic        resettle,
    input  logic [3:0]  log2_gates,
    input  logic [7:0]  settle_us,
    input  logic        wrap,
    input  logic        ready,
    input  logic        gate,
    input  logic [9:0]  sample,
    output logic        power_on,
    output logic        fast_settle,
    output logic        ring_reset,
    output logic [31:0] code,
    output logic        code_valid,
    output logic        overflow
);

  logic run_valid;

  huaro_sequencer #(
      .RELEASE_US(RELEASE_US)
  ) sequencer (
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

  // Every test-mode window is a read of its own, whatever log2_gates says.
  huaro_readout readout (
      .reset_n,
      .ring_reset,
      .digital_carry,
      .log2_gates(test_mode ? 4'd0 : log2_gates),
      .run_valid,
      .wrap,
      .ready,
      .gate,
      .sample,
      .code,
      .code_valid,
      .overflow
  );

endmodule
