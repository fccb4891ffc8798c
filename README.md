# Huaro

Huaro is a phase-to-digital converter for one pixel of an electrochemical impedance biosensor
array, on IHP SG13G2 at 1.2 V. It measures the phase between a cell signal and its reference
current from 5 kHz to 1 MHz. Each input is squared by an AC-coupled zero-crossing detector, an
edge-triggered phase detector turns the two rising edges into one gate per period, and the gate
runs a 7-stage pseudo-differential ring oscillator that holds its state between gates. A TSPC
prescaler counts ring periods, ten StrongARM samplers read the ring and the prescaler when a gate
ends, and SystemVerilog logic counts prescaler wraps and assembles the code. One LSB is one stage
delay, 34.6 ps at the typical corner (phase bench, whole run of ce9532e).

## Block diagram

```
 in_sig -[zcd]- sig --+                                  vbn, vbp [ring_bias]
                      +-[phase_detector]- gate, gate_b -[ring]- p0..p6, n0..n6 -[sampler x6]--+
 in_ref -[zcd]- ref --+   ^ test_mode, test_window    |         stage 0 -[prescaler]- q0..q2 -[sampler x3]
                          ^ blank                      |                   | level0 -[sampler x1] |
                          |                            |                   + wrap ---------------+--> logic -> code
                          +-- [sample_clock] <- gate --+--> sample, ready, blank, clear
```

| Block | File | Contents |
|---|---|---|
| zcd | circuits/zcd.spice | 1 pF coupling capacitor, self-biased inverter with a one-way MOS pseudo-resistor, gain inverter, buffer with hysteresis |
| phase_detector | circuits/phase_detector.spice | two static edge-triggered flops with a self-timed clear, blanking, test-mode select, gate drivers |
| ring | circuits/ring.spice | seven current-starved pseudo-differential stages with gated rails and reset |
| ring_bias | circuits/ring_bias.spice | rppd reference into diode-connected NMOS and PMOS, MOS decoupling |
| prescaler | circuits/prescaler.spice | stage 0 latch (level0), three TSPC toggle flops with keepers, wrap |
| sampler | circuits/sampler.spice | StrongARM latch with an SR latch |
| sample_clock | circuits/sample_clock.spice | sample, ready, blank and clear from the gate's falling edge |
| tdc, huaro | circuits/tdc.spice, circuits/huaro.spice | instances only |
| logic | rtl/*.sv | sequencer, wrap counter, capture and field-by-field code assembly |

## Results

Figures come from the schematic netlists (no layout is extracted yet). The run that made them
is named in the last column:

- **W**: the whole `signoff run signoff/huaro.toml` on a clean clone of commit ce9532e, started on
  2026-12-20 at 23:00. It had not finished when these figures were taken, so the rows marked
  "not finished" have no figure from it yet.
- **B**: `signoff sim signoff/huaro.toml BENCH --corner C --samples 0` on the same circuits.
- **U**: the prescaler's own bench (tools/prescaler_decks.py), through `signoff sim`, same circuits.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| conversion_typical | at most 2 deg | 0.044 | | | met | W |
| conversion | at most 2 deg | 0.044 | 0.059 | 0.023 | met | W |
| conversion_mismatch | at most 2 deg, 5 samples at tt | worst 0.333 | | | met | W |
| phase_error | at most 0.5 deg | 0.008 | 0.000 | not finished | met at tt and slow | W |
| test_gain | at most 1 % | 0.029 | 0.037 | not finished | met at tt and slow | W |
| lsb | at most 60 ps | 34.6 | 54.3 | not finished | met at tt and slow | W |
| duty_shift | under 2 LSB | 1 | 1 | not finished | met at tt and slow | W |
| residue_carry | at most 3 LSB | 4 | 2 | 7 | not met at tt | W |
| residue_carry_mismatch | at most 3 LSB, 5 samples at tt | 3, 4 and 3 in samples 1 to 3, samples 4 and 5 not finished | | | not met | W |
| hold_leakage | at most 2 LSB, fast only | | | not finished | open | W |
| enable_time | under 5 us | not finished | not finished | not finished | open | W |
| active_power | at most 600 uW, tt only | not finished | | | open | W |
| powerdown_current (stretch) | under 2 uA, tt only | not finished | | | open | W |
| zcd_stability | at least 60 deg | 95.9 | 92.7 | 97.9 | met | B |
| zcd_startup | at most 100 us | 7.0 | 19.0 | 5.0 | met | B |
| blank_skip (own) | at most 0 gates | 0 | 0 | 0 | met | B |
| blank_gates (own) | at least 2 gates | 3 | 1 | 3 | not met at slow | B |
| bias_kick_vbn (own) | at most 0.05 LSB | 2.74 | 2.59 | 1.67 | not met | W |
| bias_kick_vbp (own) | at most 0.05 LSB | 16.8 | 13.0 | 10.6 | not met | W |
| zcd_powerdown_current (own) | at most 100 nA | 0.57 | 0.015 | 37.2 | met | B |
| prescaler_midswing (own) | 0 errors | 0 | 1 | 2 | not met | U |

The model, logic and flow rows (model_agreement, model_linearity, snr_slope, logic_bench,
logic_reset, flow_routing, flow_setup, flow_hold, flow_derate) have no bench yet and stand in
signoff/pending, as does every unmet row above with its reason.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 (with its Icarus Verilog bridge), Icarus Verilog 13 and the IHP SG13G2 PDK under
$PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which CI prints.

The test command is

    make test

It builds the logic from source, runs our own tests (the figure scripts in tests/test_figures.py
and the read-out test in tests/logic/readout_tb.sv) and then `signoff run` on each configuration
in signoff/. `.ci/run` installs what the build needs and calls it. `make` alone runs the main job:
one conversion at the typical corner, which prints the code and the phase that it reads.

CI runs signoff/huaro.toml, which holds the convert bench and the short benches
(config/common.toml). A run of every transistor bench takes about four hours on eight cores, twice
CI's time, so the phase, power_cycle, duty, carry and hold benches (config/corners.toml) run in

    make full

which runs full/huaro.toml, with the same limits, into build/signoff/full. Their rows stand in
signoff/pending with the figures of the last such run, so CI shows them as open, never as met.

## Simulation cost

Every MOS device of the kit is a PSP model loaded through OSDI, and loading the models takes about
90% of a transient run (the 100 ns gate of the tdc alone at tt, in the speed study behind the
design notes: 220 s of 244 s). The time that matters is the time the ring runs, because a running
ring sets a step of a few ps. The first whole-circuit run (convert at tt, before the sampler was
made lean) took 2638 s of CPU for 350 ns of running ring, 7.5 s per ns of ring against the 0.45 s
that the plan had assumed. The tdc alone now takes about 4.4 s per ns of ring at tt.

The table gives each bench's CPU time (ngspice's own analysis time) in the whole run W, where
eight runs shared the machine's eight cores, and the `minutes` time-out that signoff/huaro.toml
sets from it. Small benches were timed with `signoff sim` (run B).

| Bench | Ring running (ns) | tt (s) | slow (s) | fast (s) | Runs in a whole run | minutes |
|---|---|---|---|---|---|---|
| convert | 350 | 3068 | 2137 | 3663 | 8 (5 mismatch samples, 2797 to 3071 s) | 120 |
| phase | 850 | 7167 | 5063 | not finished | 3 | 240 |
| duty | 1000 | 7120 | 4821 | not finished_CPU | 3 | 200 |
| carry | 400 | 2918 | 2034 | 3830 | 8, and 3 more for the planted fault | 150 |
| hold | 400 | | | not finished | 1 | 150 |
| power_cycle | about 750 | not finished | not finished | not finished | 3 | 300 |
| loop, startup, blank, zcd_powerdown, prescaler_midswing | none | under 200 each | | | 15 | 10 to 30 |

A whole run is projected at about 2,000 core-minutes (about 4 hours on eight cores), ten times the
200 core-minutes that the plan budgeted. The projection takes the measured runs above and, for
hold, power_cycle and the runs still missing, their time of running ring at 8 to 10 s per ns. The
budget is not met and stands in signoff/pending (sim_cost). Most of it is the locked mismatch
samples (13 whole-circuit or tdc runs) and the ring time that the specification's own cases
need.
