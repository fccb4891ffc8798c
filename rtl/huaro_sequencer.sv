// Power-up sequencer for the analog part, in the system clock domain.
// On enable it raises power_on, runs fast_settle when the coupling nodes hold nothing useful (the
// first power-up after reset_n, or any power-up with resettle high), waits 1 us for the ring bias and
// then releases ring_reset. After a fast settle, run_valid waits a further RELEASE_US while the
// detectors' boost decays and their coupling nodes come to rest. A settle_us of 0 skips the settle
// and leaves it pending. The clock is gated while the converter is off, so power-down costs only
// the enable synchroniser.
`timescale 1ns / 1ps

module huaro_sequencer #(
    parameter int CYCLES_PER_US = 20,
    parameter int RELEASE_US = 2000
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       resettle,
    input  logic [7:0] settle_us,
    output logic       power_on,
    output logic       fast_settle,
    output logic       ring_reset,
    output logic       run_valid
);

  localparam int TICK_BITS = $clog2(CYCLES_PER_US);
  localparam int RELEASE_BITS = RELEASE_US > 0 ? $clog2(RELEASE_US + 1) : 1;

  typedef enum logic [1:0] {
    OFF,
    BIAS,
    RUN
  } state_t;

  state_t state;
  logic [1:0] enable_sync;
  logic clock_enable;
  logic gated_clock;
  logic [TICK_BITS-1:0] tick;
  logic [7:0] settle_left;
  logic settle_pending;
  logic releasing;
  logic [RELEASE_BITS-1:0] release_left;
  logic wake;
  logic tick_end;

  // enable synchroniser
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], enable};

  assign wake = enable_sync[1];

  // clock gate, latch open while the clock is low
  always_latch
    if (!clock) clock_enable = wake || state != OFF;

  assign gated_clock = clock && clock_enable;

  // microsecond tick
  assign tick_end = tick == TICK_BITS'(CYCLES_PER_US - 1);

  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) tick <= '0;
    else if (state == OFF || tick_end) tick <= '0;
    else tick <= tick + 1'b1;

  // power states
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      power_on <= 1'b0;
      ring_reset <= 1'b1;
      fast_settle <= 1'b0;
      settle_left <= '0;
      settle_pending <= 1'b1;
      releasing <= 1'b0;
      release_left <= '0;
      run_valid <= 1'b0;
    end else if (!wake) begin
      state <= OFF;
      power_on <= 1'b0;
      ring_reset <= 1'b1;
      fast_settle <= 1'b0;
      releasing <= 1'b0;
      run_valid <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          state <= BIAS;
          power_on <= 1'b1;
          if ((settle_pending || resettle) && settle_us != 0) begin
            fast_settle <= 1'b1;
            settle_left <= settle_us;
          end else if (release_left != 0) releasing <= 1'b1;
        end
        BIAS:
        if (tick_end) begin
          state <= RUN;
          ring_reset <= 1'b0;
        end
        default: ;
      endcase

      // A settle cut short by enable falling runs again at the next power-up. A release wait cut
      // short keeps its count and resumes, because the coupling nodes hold their charge meanwhile.
      if (fast_settle && state != OFF && tick_end) begin
        if (settle_left == 8'd1) begin
          fast_settle <= 1'b0;
          settle_pending <= 1'b0;
          if (RELEASE_US != 0) begin
            releasing <= 1'b1;
            release_left <= RELEASE_BITS'(RELEASE_US);
          end
        end
        settle_left <= settle_left - 1'b1;
      end

      // release wait
      if (releasing && state != OFF && tick_end) begin
        if (release_left == RELEASE_BITS'(1)) releasing <= 1'b0;
        release_left <= release_left - 1'b1;
      end

      // one flop, so that no ready edge can catch a glitch as fast_settle hands over to releasing
      run_valid <= state == RUN && !fast_settle && !releasing;
    end

endmodule
