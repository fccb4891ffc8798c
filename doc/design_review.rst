Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each finding below is a concrete case that broke the plan, with the fix taken and where it is
covered now. Cases R11 to R15 came from a second reading of the plan, after the first cut was
built. "Pending" means the covering bench or logic does not exist yet and the case stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A gate start kicks charge into vbn and vbp. The bias recovers with C/gm, so the error is the
       charge over the bias current whatever the decoupling, about 5 LSB per start in the plan.
     - high
     - Budget the kick as charge, under 0.05 LSB of time per start. A dummy starved branch switched
       by gate_b keeps the bias load constant.
     - carry and hold print the charge per start (rows bias_kick_vbn, bias_kick_vbp), and
       residue_carry. Both kick rows miss by far (2.7 and 16.8 LSB at tt) and stand in
       signoff/pending
   * - R2
     - A cumulative code 14 (8K + P) + F wraps at 14 x 2^28, so a read across a counter wrap is
       536,870,912 LSB too large.
     - high
     - Field-by-field differences, K modulo 2^25, a 32-bit accumulator with overflow.
     - tests/logic/readout_tb.sv, which starts K at 2^25 - 3 and reads across the wrap
   * - R3
     - reset_n with enable low lets fast_settle expire while the detectors are off, and valid rose
       during fast_settle.
     - high
     - fast_settle on the first power-up after reset_n and on any power-up with resettle high, and
       not marked done until it has run to its end. code_valid stays low until it has ended.
     - rtl/huaro_sequencer.sv. The startup bench and the logic bench are still to cover it
       (logic bench pending)
   * - R4
     - The planned benches needed about 290 core-minutes of CI.
     - high
     - One gate per case from held coupling nodes, a 100 ns test window, short faults, and a
       budget measured from the first whole-circuit run.
     - Still open. Measured in the whole run of commit ce9532e: about 8 s of CPU per ns of
       running ring at tt in the whole-circuit benches, against the 0.45 s assumed, and a whole
       run projected at about 2,000 core-minutes. The CPU time of every bench is in the README
       (signoff/pending, sim_cost). Since a run of every bench does not fit CI's two hours on
       eight cores, CI runs the convert bench (eight runs with the mismatch samples) and the
       short benches, and phase, power_cycle, duty, carry and hold run in ``make full``
   * - R5
     - Per-gate errors and hold drift summed over a row's extra gates exceeded residue_carry and
       hold_leakage.
     - high
     - 0.2 LSB per gate in all and 0.25 LSB/us of hold drift at fast and 85 C.
     - carry and hold benches, in ``make full``, and the gate_error bench in CI. residue_carry
       missed (4, 2 and 7 LSB at tt, slow and fast) until the phase detector's start was trimmed
       against its stop. Since then gate_error reads 1 to 2 LSB in CI, and carry reads 0 to 2
       LSB at the corners and up to 3 LSB on the mismatch samples in ``make full``; hold has not
       been rerun (signoff/pending)
   * - R6
     - In digital carry a clear timed by the 20 MHz clock ate the next gate, and clearing the
       prescaler could advance the counter.
     - medium
     - sample_clock clears the ring and prescaler right after ready. The counter ignores wrap edges
       under ring_reset, and after a clear the logic takes K at the gate's rising edge, so an edge
       from a clear is never counted in a code.
     - readout_tb (digital carry cases); the 100 kHz, 355 deg case waits for the logic bench
   * - R7
     - TSPC floating nodes lose the prescaler count in a 2 us hold at fast and 85 C.
     - medium
     - Keepers on the TSPC nodes, and the stage 0 latch closed while the ring is off.
     - hold bench (hold_leakage)
   * - R8
     - Near 360 deg the gate is low for under 0.7 ns and the next gate restarts the ring under a
       read.
     - medium
     - blank holds the sig flop clear from the gate's fall to ready, so such a gate is skipped.
     - blank bench at 359.8 deg (rows blank_skip, blank_gates)
   * - R9
     - The logic's clock ran in power-down, and no bench counted the logic's power.
     - medium
     - The logic gates its own clock while off. Power figures add the logic from the flow's
       netlist once it exists.
     - rtl/huaro_sequencer.sv; power_cycle states that its figure is the analog part alone until
       the flow exists
   * - R10
     - Cross-coupling inverters powered while the ring is off regenerate a stage caught
       mid-transition.
     - medium
     - The cross-coupling inverters share the stage's gated rails.
     - carry bench
   * - R11
     - After a cold start at 5 kHz and 500 mV, fast_settle ends a quarter period in and leaves the
       coupling capacitor holding a large part of the input, which the 10 Gohm pseudo-resistor
       takes milliseconds to remove while code_valid is already high. At 1 MHz the ripple left is
       a few mV.
     - high
     - Still open. Measured on the detector alone at tt: 5 kHz, 500 mV leaves 210 mV (23.7 deg late,
       recovering with a 9.4 ms time constant), 1 MHz, 200 mV leaves 6.7 mV (about 2 deg). The
       sequencer must end fast_settle in steps over several periods and hold code_valid low until
       the offset is negligible.
     - signoff/pending (zcd_cold_start)
   * - R12
     - A stage 0 level held near the prescaler's threshold flips after the samplers have read but
       before the ripple ends, so sampler 0 and the count disagree by 98 LSB.
     - medium
     - A stage 0 latch in the prescaler closes shortly after the gate's fall and feeds both the
       toggle flops and sampler 0 (level0), so both read one decision, and the sample clock now
       waits 2.7 to 3.3 ns for it. Still open: with stage 0 within 10 uV of the latch's threshold,
       level0 flips 3.8 ns after the gate's fall at slow, and at fast a stage 10 uV below the
       threshold leaves level0 low while the count has wrapped to 0. The latch needs a faster
       hold stage.
     - prescaler_midswing bench (row prescaler_midswing, in signoff/pending)
   * - R13
     - At 5 kHz the detector's high-pass shift depends on amplitude through the inverter's
       clipped swing across the pseudo-resistor, so a fixed offset cannot correct it.
     - medium
     - The pseudo-resistor is specified at full output swing (12.8 Gohm at tt). Measured on the
       detector alone at tt, 5 kHz: -1.87 deg at 100 mV against -1.75 deg at 500 mV, a
       difference of 0.12 deg. At ff and 85 C the sink side falls to 0.41 Gohm, so the fast corner
       is still open.
     - signoff/pending (zcd_amplitude_shift)
   * - R14
     - In digital carry a cleared ring floats for up to 200 us, drifts out of its cleared state,
       and the next gate starts from an unknown one.
     - high
     - sample_clock holds clear from just after ready until the next gate rises whenever
       digital_carry is high.
     - circuits/sample_clock.spice. The 197 us transistor case at fast and 85 C is not run yet
       (signoff/pending, digital_carry_off_time)
   * - R15
     - In power-down the detector's buffer input floats and, once it drifts to mid-supply, the
       buffer draws crowbar current.
     - medium
     - The second inverter's output is clamped low while enable is low. The coupling node still
       floats and keeps its charge.
     - zcd_powerdown bench (row zcd_powerdown_current): every inner node started at mid-supply
