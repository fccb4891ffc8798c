// One input vector and one output vector around huaro_logic, for ngspice's d_cosim.
// ngspice's Icarus bridge passes at most 32 output bits (a 33-bit vector stays at 0), so we send
// code[25:0] and one bit that flags any set bit above them. The 1 ps time unit keeps the bridge from
// rounding event times to whole nanoseconds.
`timescale 1ps / 1ps

module huaro_cosim (
    input  logic [30:0] inputs,
    output logic [31:0] outputs
);

  logic [31:0] code;

  huaro_logic logic_top (
      .clock(inputs[0]),
      .reset_n(inputs[1]),
      .enable(inputs[2]),
      .test_mode(inputs[3]),
      .digital_carry(inputs[4]),
      .resettle(inputs[5]),
      .log2_gates(inputs[9:6]),
      .settle_us(inputs[17:10]),
      .wrap(inputs[18]),
      .ready(inputs[19]),
      .gate(inputs[20]),
      .sample(inputs[30:21]),
      .power_on(outputs[0]),
      .fast_settle(outputs[1]),
      .ring_reset(outputs[2]),
      .code_valid(outputs[3]),
      .overflow(outputs[4]),
      .code
  );

  assign outputs[5] = |code[31:26];
  assign outputs[31:6] = code[25:0];

endmodule
