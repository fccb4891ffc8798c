Design review
=============

Every review below was done by reviewers who saw only the requirements and the plan as it stood,
and who reported only faults that they could show with a concrete case. Each table gives the
failing case, its severity, the fix taken and the run or row that covers it now. "Pending" means
that the covering bench or logic does not exist yet and the case stands in signoff/pending.
Figures name their run: **C** is the CI run of the commit that this page describes (README,
Results), and scratch runs are named where they are used.

Review of the plan
------------------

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
     - A dummy starved branch switched by gate_b keeps the bias load constant. The charge budget
       itself was dropped after the first cut (see below), and the bias disturbance is judged as
       part of the error per gate, on the code.
     - gate_error rows at every corner and over mismatch at slow and fast, residue_carry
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
       code_valid low until it has ended.
     - rtl/huaro_sequencer.sv; the logic bench is pending
   * - R4
     - The planned benches needed about 290 core-minutes of CI.
     - high
     - One gate per case from held coupling nodes, a short test window, short faults, and the
       simulation cost cut described under the first cut's review.
     - the CPU time of every bench, recorded in the README
   * - R5
     - Per-gate errors and hold drift summed over a row's extra gates exceeded residue_carry and
       hold_leakage.
     - high
     - 0.2 LSB per gate in all and 0.25 LSB/us of hold drift at fast and 85 C.
     - gate_error rows, residue_carry, hold_leakage
   * - R6
     - In digital carry a clear timed by the 20 MHz clock ate the next gate, and clearing the
       prescaler could advance the counter.
     - medium
     - sample_clock clears the ring and prescaler after the read. The prescaler's wrap stays high
       through a clear and after it until the count passes 4 again, so a clear makes no wrap edge.
     - readout_tb (digital carry cases); the 100 kHz, 355 deg case waits for the logic bench
   * - R7
     - TSPC floating nodes lose the prescaler count in a 2 us hold at fast and 85 C.
     - medium
     - Keepers on the TSPC nodes, and the stage 0 latch closed while the ring is off.
     - hold_leakage, prescaler_midswing
   * - R8
     - Near 360 deg the gate is low for under 0.7 ns and the next gate restarts the ring under a
       read.
     - medium
     - blank holds the sig flop clear from the gate's fall until the samplers are precharged, so
       such a gate is skipped.
     - blank bench at 359.0 and 359.5 deg (rows blank_skip, blank_gates)
   * - R9
     - The logic's clock ran in power-down, and no bench counted the logic's power.
     - medium
     - The logic gates its own clock while off. The power figures add an estimate of the logic's
       power until its flow exists.
     - power_cycle (active_power, powerdown_current), with the estimate named beside the figure
   * - R10
     - Cross-coupling inverters powered while the ring is off regenerate a stage caught
       mid-transition.
     - medium
     - The cross-coupling inverters share the stage's gated rails.
     - gate_error rows, residue_carry

The analysis behind R1's change. On the first cut a gate start drew 3.3 fC from vbn and 17 fC
from vbp at tt, which is 2.6 and 13.7 LSB of bias-current time (carry bench, `signoff sim` of
commit 0d67557), yet five 14.4 deg gates read within 0 to 2 LSB of one 72 deg gate. The charge budget assumed
that the ring's stage delay follows the bias current one for one. The ring is only lightly
starved, though: its delay is set mostly by the inverter and switch stack, and a few mV on vbn or
vbp move it by a small fraction of that. Meeting 0.05 LSB of bias-current time would have taken
milliamps of bias for no visible change in the code. The budget that matters is the code error per
extra gate, which the gate_error bench measures on twenty 2 ns gates against one 40 ns gate: the
ring carries its residue, so the twenty short codes telescope and their sum differs from the long
code by the nineteen extra starts and stops plus at most one LSB.

Review of the first cut
-----------------------

The first whole circuit was read as at a design review, with short block runs where a claim
needed one.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - One detector alone at 5 kHz and fast leads by 4.3 deg at 100 mV and 7.8 deg at 500 mV, so a
       small cell signal against a large reference reads 3.5 deg wrong, and no bench feeds unequal
       amplitudes.
     - high
     - Rows on one detector started at its balance point: the shift between 100 and 500 mV at
       5 kHz and 1 MHz, and the edge's drift over the run's last tenth. Still open: thick-oxide
       sources alone let the thin-oxide inverter's gate current unbalance the loop, and a
       thick-oxide inverter is too slow at slow (design notes, phase against amplitude).
     - zcd_amplitude_5k, zcd_amplitude_1m (pending), zcd_drift_5k, zcd_drift_1m
   * - R12
     - A stage 0 held 10 uV from the latch's threshold flipped level0 after the sample clock at
       slow, and at fast the count wrapped while level0 settled low: sampler 0 and the count
       disagreed by 14 to 98 LSB.
     - high
     - A regenerative stage 0 latch with hysteresis in its transparent path, settled with the
       ripple within 2 ns of the gate's fall at every corner, and a sample clock that waits for it.
     - prescaler_midswing at tt, slow and fast
   * - R13
     - The blank bench at 359.8 deg passed with blank tied low, because the sig edge died in the
       self-timed clear.
     - medium
     - The bench runs 359.0 and 359.5 deg at every corner and counts gate rises between a gate's
       fall and the next ready.
     - blank_skip, blank_gates
   * - R14
     - In digital carry the clear falls after the gate has risen, with the ring already running,
       leaving 20 to 30 ps before a count is lost.
     - medium
     - Pending: release the clear ahead of the gate driver, with a row that checks the count
       against stage 0 in digital carry.
     - pending (digital_carry_release)
   * - R15
     - The ring's dummy branch and the phase detector's start trim were set at tt alone.
     - medium
     - The error per gate is judged on the code at every corner and over mismatch at slow and
       fast, and the gate drivers were made four times stronger so that the switches' threshold
       asymmetry, which grows with the edge time, varies less between corners. Over mismatch the
       phase detector's start and stop paths were widened eightfold and the trim set again, in
       three recorded attempts (design notes, phase detector).
     - gate_error (met at every corner); gate_error_mismatch_slow (met, at most 0.16 LSB);
       gate_error_mismatch_fast, not met: 0.26 LSB on one of five samples (signoff/pending)
   * - R16
     - Active power read 614.7 uW at tt without the logic, against 600.
     - high
     - Power by block with the logic's estimate; the ring at 0.8 of its widths and the prescaler
       rebuilt.
     - active_power (power_cycle, in `make full`)
   * - R17
     - After a cold start at 5 kHz and 500 mV, 210 mV stays on a coupling node at tt while
       code_valid is high.
     - high
     - The sequencer holds code_valid low for a release time after fast_settle, and a cold-start
       bench reads the crossing error when code_valid first rises. Still open: the detector's
       boost still leaves an offset that its loop takes tens of milliseconds to remove.
     - zcd_cold_start_5k, zcd_cold_start_1m (pending)
   * - R18
     - digital_carry changed between reads clears the ring at once while the next code is still
       referenced to the old capture.
     - medium
     - Pending: drop one read on any change of digital_carry.
     - pending (digital_carry_change)

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, gave five cases.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After a cold start at 5 kHz, fast_settle ends a quarter period in and leaves the coupling
       capacitor holding a large part of the input while code_valid is high. Measured on the
       detector alone at tt: 210 mV left at 5 kHz and 500 mV, 6.7 mV at 1 MHz and 200 mV.
     - high
     - As R17.
     - zcd_cold_start_5k, zcd_cold_start_1m (pending)
   * - C2
     - A stage 0 level near the buffer's threshold flips after the samplers have read but before
       the ripple ends, so sampler 0 and the count disagree by 98 LSB.
     - medium
     - As R12.
     - prescaler_midswing
   * - C3
     - At 5 kHz the detector's high-pass shift depends on amplitude through the inverter's clipped
       swing across the pseudo-resistor (-1.87 deg at 100 mV against -1.75 deg at 500 mV at tt).
     - medium
     - As R11.
     - zcd_amplitude_5k, zcd_amplitude_1m (pending)
   * - C4
     - In digital carry a cleared ring floats for up to 200 us and the next gate starts from an
       unknown state.
     - high
     - sample_clock holds clear from after the read until the next gate rises whenever
       digital_carry is high, and clear holds the ring and the prescaler in reset.
     - carry_off_clear, carry_off_ring (197 us off time at every corner)
   * - C5
     - In power-down the detector's buffer input floats and, once at mid-supply, draws crowbar
       current.
     - medium
     - The second inverter's output is clamped low while enable is low.
     - zcd_powerdown_current

Review of the revised plan
--------------------------

After the first cut the plan was revised (simulation cost, detector budget, order of work) and
read again.

.. list-table::
   :header-rows: 1
   :widths: 6 44 32 18

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - P1
     - A third of the first cut's cost still leaves 490 to 620 core-minutes for the
       specification's ring time, so CI lands at its limit.
     - A quarter at least, a fifth the aim, and a fallback that lists any bench kept out of CI.
     - README, simulation cost
   * - P2
     - Settling within 0.1 deg after a cold start cannot meet zcd_startup's 100 us.
     - zcd_startup keeps its duty-window definition; the phase criterion goes into own rows.
     - zcd_cold_start_5k, zcd_cold_start_1m (pending)
   * - P3
     - A 3 ms run from the trip point hides the detector's settled offset.
     - Each detector starts at its balance point, and the drift at the run's end is held.
     - zcd_phase bench (zcd_amplitude and zcd_drift rows)
   * - P4
     - The charge-based bias rows read 4.8 and 24.6 LSB per line while the code moved 0 to 2 LSB.
     - The per-gate budget is judged on the code.
     - gate_error rows
   * - P5
     - A model fed from block runs at another trtol disagrees with the whole circuit by more than
       its 10 LSB row.
     - The model's block runs use the whole-circuit decks' method and tolerances.
     - pending (model_bench)

Review of the changed sampler, prescaler and sample clock
---------------------------------------------------------

Before the nine-device sampler, the new stage 0 latch and the new sample clock timing were built,
the specification and the changed plan went to a reviewer who had no part in the change. It sized
stand-in circuits of its own and ran them in ngspice where a case needed numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - An RC delay whose capacitor also discharges through its resistor misses short gates: after a
       2 ns gate the node fell only to 0.65 V, and with fast passives sample rose 0.4 ns after the
       fall.
     - high
     - The resistor is in the charging path only, and the delay node resets within a gate delay or
       two of the gate rising.
     - gate_error (2 ns gates at every corner), prescaler_midswing
   * - A2
     - With sample falling only after the next gate has started, every restart drives latched
       sampler inputs, which slow the first transitions by about 8 ps at fast (0.35 LSB per gate).
     - high
     - sample falls 0.5 to 1 ns after ready, and blank holds until then, so every gate starts with
       the samplers precharged.
     - gate_error rows
   * - A3
     - A held stage 0 that drifts back across the latch's threshold during a 2 us hold makes level0
       fall when the latch reopens and rise again as the ring restarts, counting one period twice.
     - medium
     - Hysteresis in the latch's transparent path, and both reset device kinds kept on every ring
       node so that the held nodes' leakage stays balanced.
     - prescaler drift case (prescaler_midswing bench)
   * - A4
     - A digital-carry clear that drops q2 makes a wrap edge and advances the counter by 112 LSB.
     - medium
     - Wrong for this prescaler: its wrap is held high through a clear and after it until q2 rises
       and falls again, so a clear makes no wrap edge. Scratch runs of the prescaler alone with a
       clear at counts 4 and 7, at tt, slow and fast, kept wrap high through the clear.
     - prescaler bench cases
   * - A5
     - In digital carry blank ended at ready while clear came later, so a sig edge in between
       started a gate that was not cleared.
     - medium
     - blank holds until the samplers are precharged and, in digital carry, until clear has been
       applied.
     - circuits/sample_clock.spice; the logic bench case at 400 kHz and 359.4 deg is pending
   * - A6
     - A quarter of the first cut's CPU per ns still does not fit the specification's ring time
       into 400 core-minutes.
     - medium
     - Benches trimmed to the ring time their case needs (a 50 ns test window, power_cycle's read
       count), and the shortfall stated in the README.
     - README, simulation cost
   * - A7
     - A 0.3% ring period error is 31 LSB at fast on a 90 deg gate, more than the model's 10 LSB
       agreement row allows.
     - medium
     - The setting kept reads the cost bench's ring period +0.04%, +0.28% and -0.03% from the
       reference at tt, slow and fast (design notes, simulation cost), so the model's row cannot
       rest on the reference's period. The model's block runs will use the whole-circuit method
       and tolerances (as P5).
     - pending (model_bench)
   * - A8
     - The stated sample window (2.5 to 3 ns) was narrower than the spread of RC delays against
       inverter delays.
     - low
     - The measured window is stated in the sample clock's description and in the README.
     - blank bench (sample_delay_ns, ready_delay_ns, sample_end_ns)

The reviewer also found these to hold: a stage held 10 uV from the threshold resolves in about
0.44 ns, alternate gates are skipped cleanly near 360 deg, about 11 gate delays separate ready from
precharge when a sig edge comes just after ready, and the ring reset's junction asymmetry is under
1% of a node's load.

Review of the changed sequencer
-------------------------------

Before the sequencer's release wait was kept, the specification, the changed plan and the changed
logic went to a reviewer who had no part in the change. It read the logic and its bench and ran
the bench; it simulated no transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 2 ms release wait is far shorter than the detector loop's time constant: 0.5 deg of error
       needs about 36 ms at tt and 160 ms at slow.
     - high
     - Not mended: the wait cannot be made long enough on this detector, whose loop is slow
       because its sources must be slow (design notes, phase against amplitude). The wait is a
       parameter of the logic.
     - zcd_cold_start_5k, zcd_cold_start_1m (pending)
   * - S2
     - enable falling during the release wait restarted the whole sequence, fast_settle included,
       so a pixel cycled faster than the wait never settled.
     - high
     - The wait keeps its count through a power-down and resumes on the next power-up without a
       new fast_settle.
     - sequencer bench (make test-sequencer)
   * - S3
     - code_valid was a combinational AND of the state and enable and could glitch.
     - medium
     - run_valid is a flop; it rises one clock later and falls at once with wake.
     - sequencer bench; signoff sim of gate_error and convert at tt after the change read 0.105 LSB and 0.012 deg
   * - S4
     - A settle time of zero consumed the pending settle.
     - medium
     - The settle stays pending until a non-zero settle has run.
     - sequencer bench
   * - S5
     - The release time could not be set from the top of the logic.
     - medium
     - huaro_logic passes RELEASE_US to the sequencer.
     - rtl/huaro_logic.sv
   * - S6
     - The sequencer bench was not in make test.
     - medium
     - make test runs it (test-sequencer).
     - CI
   * - S7
     - The plan's sentence that code_valid stays low only until fast_settle has ended no longer
       holds.
     - medium
     - The README states the release wait.
     - README
   * - S8
     - The bench does not try RELEASE_US of 0 or 1, a reset during the wait, or enable_time
       measured from power-on.
     - low
     - Not done.
     - none
   * - S9
     - Nothing stops a negative RELEASE_US.
     - low
     - Not done.
     - none
