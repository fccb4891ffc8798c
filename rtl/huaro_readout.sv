// Wrap counter, capture and code assembly.
// The counter K advances on every falling wrap and is never cleared between reads. At each ready we
// capture K, the prescaler count P and the fine position from the stage bits, and take the gate's code
// field by field against the previous capture, 112 (K1 - K0 mod 2^25) + 14 (P1 - P0) + (G1 - G0), so a
// counter wrap inside a read costs nothing. After a ring reset, and after every gate in digital carry
// (sample_clock clears the ring after each ready), the reference is the cleared ring with K taken at
// the gate's rising edge.
`timescale 1ns / 1ps

module huaro_readout (
    input  logic        reset_n,
    input  logic        ring_reset,
    input  logic        digital_carry,
    input  logic [3:0]  log2_gates,
    input  logic        run_valid,
    input  logic        wrap,
    input  logic        ready,
    input  logic        gate,
    input  logic [9:0]  sample,
    output logic [31:0] code,
    output logic        code_valid,
    output logic        overflow
);

  localparam logic [6:0] RESET_STAGES = 7'b0101010;
  localparam logic [3:0] RESET_POSITION = 4'd13;

  logic [24:0] count;
  logic [24:0] count_at_start;
  logic [24:0] count_previous;
  logic [2:0] period_previous;
  logic [3:0] position_previous;
  logic fresh;
  logic cleared;

  logic [3:0] position;
  logic [24:0] count_reference;
  logic [2:0] period_reference;
  logic [3:0] position_reference;
  logic [24:0] count_step;
  logic signed [34:0] delta;
  logic signed [35:0] sum;

  logic [33:0] accumulator;
  logic accumulator_overflow;
  logic [15:0] gate_index;
  logic [15:0] last_index;
  logic armed;

  // Position of the ring inside one prescaler count: 0 just after stage 0 rises, 13 in the reset state.
  function automatic logic [3:0] fine_position(input logic [6:0] stages);
    logic [6:0] moved;
    logic [3:0] ones;
    logic [3:0] flips;
    moved = stages ^ RESET_STAGES;
    ones = '0;
    for (int i = 0; i < 7; i++) ones = ones + 4'(moved[i]);
    if (moved[0]) flips = ones;
    else if (ones == 0) flips = 4'd0;
    else flips = 4'd14 - ones;
    return flips == 0 ? 4'd13 : flips - 1'b1;
  endfunction

  // wrap counter; a prescaler reset may drop wrap, so edges under ring_reset are ignored
  always_ff @(negedge wrap or negedge reset_n)
    if (!reset_n) count <= '0;
    else if (!ring_reset) count <= count + 1'b1;

  // K at the gate's start, for references taken from a cleared ring
  always_ff @(posedge gate or negedge reset_n)
    if (!reset_n) count_at_start <= '0;
    else count_at_start <= count;

  // field-by-field difference
  assign position = fine_position(sample[6:0]);
  assign count_reference = (fresh || cleared) ? count_at_start : count_previous;
  assign period_reference = (fresh || cleared) ? 3'd0 : period_previous;
  assign position_reference = (fresh || cleared) ? RESET_POSITION : position_previous;
  assign count_step = count - count_reference;
  assign delta = 35'sd112 * $signed({10'd0, count_step})
               + 35'sd14 * ($signed({32'd0, sample[9:7]}) - $signed({32'd0, period_reference}))
               + ($signed({31'd0, position}) - $signed({31'd0, position_reference}));
  assign sum = $signed({2'b00, accumulator}) + delta;
  assign last_index = (16'd1 << log2_gates) - 1'b1;

  // capture
  always_ff @(posedge ready or posedge ring_reset)
    if (ring_reset) begin
      fresh <= 1'b1;
      cleared <= 1'b0;
      count_previous <= '0;
      period_previous <= '0;
      position_previous <= RESET_POSITION;
      accumulator <= '0;
      accumulator_overflow <= 1'b0;
      gate_index <= '0;
      armed <= 1'b0;
      code_valid <= 1'b0;
    end else begin
      fresh <= 1'b0;
      cleared <= digital_carry;
      count_previous <= count;
      period_previous <= sample[9:7];
      position_previous <= position;

      if (gate_index == last_index) begin
        code_valid <= (gate_index == 0 ? run_valid : armed && run_valid);
        gate_index <= '0;
        accumulator <= '0;
        accumulator_overflow <= 1'b0;
      end else begin
        armed <= gate_index == 0 ? run_valid : armed && run_valid;
        gate_index <= gate_index + 1'b1;
        accumulator <= sum[33:0];
        accumulator_overflow <= accumulator_overflow || sum < 0 || sum[35:32] != 0;
      end
    end

  // code register keeps the last read through a power-down
  always_ff @(posedge ready or negedge reset_n)
    if (!reset_n) begin
      code <= '0;
      overflow <= 1'b0;
    end else if (!ring_reset && gate_index == last_index) begin
      code <= sum[31:0];
      overflow <= accumulator_overflow || sum < 0 || sum[35:32] != 0;
    end

endmodule
