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

Figures come from the schematic netlists (no layout is extracted yet). The last columns name the
run that made each figure and say whether CI judges the row:

- **C**: `.ci/run` on a clean clone of commit 0d67557, on 2026-12-21. Its circuits are those
  described here; later commits only moved the gate_error sum into benches/figures.py and the
  planted fault into config/common.toml. Its `signoff run
  signoff/huaro.toml` ran convert, gate_error, loop, startup, zcd_powerdown, prescaler_midswing,
  blank and the planted fault, and ended SIGNOFF OPEN.
- **T**: `signoff sim full/huaro.toml carry` on commit 0d67557, at each corner and on the five
  mismatch samples.
- **L**: `signoff sim` of power_cycle (tt, slow, fast), hold (fast) and phase (fast) on commit
  3bd1775, whose circuits are those of ce9532e, before the phase detector's start was trimmed.
- **W**: the whole `signoff run` of every bench on a clean clone of commit ce9532e, also before
  the trim. It was stopped before it finished.

| Row | Limit | tt | slow | fast | Status | Run | In CI |
|---|---|---|---|---|---|---|---|
| conversion_typical | at most 2 deg | 0.031 | | | met | C | yes |
| conversion | at most 2 deg | 0.031 | 0.039 | 0.014 | met | C | yes |
| conversion_mismatch | at most 2 deg, 5 samples at tt | 0.199, 0.321, 0.087, 0.259, 0.063 | | | met | C | yes |
| phase_error | at most 0.5 deg | 0.008 | 0.000 | 0.006 | met before the trim | W, L | no |
| test_gain | at most 1 % | 0.029 | 0.037 | 0.065 | met before the trim | W, L | no |
| lsb | at most 60 ps | 34.6 | 54.3 | 25.1 | met before the trim | W, L | no |
| duty_shift | under 2 LSB | 1 | 1 | not run | met at tt and slow before the trim | W | no |
| residue_carry | at most 3 LSB | 0 | 2 | 2 | met (before the trim 4, 2 and 7) | T | no |
| residue_carry_mismatch | at most 3 LSB, 5 samples at tt | 1, 3, 1, 0, 3 | | | met | T | no |
| hold_leakage | at most 2 LSB, fast only | | | 1 | met before the trim | L | no |
| enable_time | under 5 us | 2.06 | 2.06 | 2.06 | met before the trim | L | no |
| active_power | at most 600 uW, tt only | 614.7 | | | not met | L | no |
| powerdown_current (stretch) | under 2 uA, tt only | 0.035 | | | met | L | no |
| zcd_stability | at least 60 deg | 95.9 | 92.7 | 97.9 | met | C | yes |
| zcd_startup | at most 100 us | 7.0 | 19.0 | 5.0 | met | C | yes |
| gate_error (own) | at most 3 LSB | 1 | 1 | 2 | met | C | yes |
| blank_skip (own) | at most 0 gates | 0 | 0 | 0 | met | C | yes |
| blank_gates (own) | at least 2 gates | 3 | 1 | 3 | not met at slow | C | yes |
| zcd_powerdown_current (own) | at most 100 nA | 0.57 | 0.015 | 37.2 | met | C | yes |
| prescaler_midswing (own) | 0 errors | 0 | 1 | 2 | not met | C | yes |
| bias_kick_vbn (own) | at most 0.05 LSB | 2.62 | 2.59 | 3.32 | not met | T | no |
| bias_kick_vbp (own) | at most 0.05 LSB | 13.7 | 14.8 | 16.8 | not met | T | no |

Active power misses its limit by 2.5% at tt, and no breakdown by block has been made yet. Power-down current counts the analog blocks only, since
the logic runs in Icarus. The model, logic and flow rows (model_agreement, model_linearity,
snr_slope, logic_bench, logic_reset, flow_routing, flow_setup, flow_hold, flow_derate) have no
bench yet and stand in signoff/pending, as does every row above that CI does not meet.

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
signoff/pending with their latest figures, so CI shows them as open, never as met. `make full` has
not yet been run whole; the figures come from its benches run one at a time (runs W, L and T).

## Simulation cost

Every MOS device of the kit is a PSP model loaded through OSDI. A Newton iteration of the whole
converter, about 420 devices, takes about 6.5 ms, three quarters of it inside the model's
evaluation, and a running ring needs about 180 accepted steps per ns with 4.7 iterations for each
(a profile of 40 ns of running ring in the carry deck at tt). A ns of running ring therefore
costs about 7 s of CPU at tt, against the 0.45 s that the plan had assumed. Looser tolerances cut
the work by up to 38% but moved the ring's simulated frequency by up to 1.6%, so the defaults stay
(design notes, simulation cost and CI).

The table gives each bench's CPU time (ngspice's own analysis time). Runs W and C had eight runs
on the machine's eight cores; runs L and T shared it with up to fourteen, which makes their CPU
times longer by up to about half.

| Bench | Ring running (ns) | tt (s) | slow (s) | fast (s) | Runs | Where | minutes |
|---|---|---|---|---|---|---|---|
| convert | 350 | 3068 (W) | 2137 (W) | 3663 (W) | 8, with 5 mismatch samples | CI | 120 |
| gate_error | 40 | 654 (C) | 556 (C) | 710 (C) | 3, and 3 for the planted fault | CI | 30 |
| loop, startup, blank, zcd_powerdown, prescaler_midswing | none | under 200 each (C) | | | 15 | CI | 10 to 30 |
| phase | 850 | 7167 (W) | 5063 (W) | 12011 (L) | 3 | make full | 240 |
| power_cycle | about 1000 | 9620 (L) | 7169 (L) | 10938 (L) | 3 | make full | 300 |
| duty | 1000 | 7120 (W) | 4821 (W) | not run | 3 | make full | 200 |
| carry | 400 | 4600 (T) | 2008 (T) | 3660 (T) | 8, with 5 mismatch samples (2821 to 3059 s, T) | make full | 150 |
| hold | 400 | | | 5595 (L) | 1 | make full | 150 |

CI's run of signoff/huaro.toml thus takes about 480 core-minutes, about 75 minutes on eight
cores, which is more than the 30 minutes that CI aims at and more than twice the 200 core-minutes
that the plan budgeted (signoff/pending, sim_cost). A run of every bench, `make full`, takes about
2,000 core-minutes, about four hours on eight cores. Most of that is the locked mismatch samples
(ten whole-circuit or tdc runs) and the ring time that the specification's own cases need, so the
way down is fewer devices on the running ring's time steps.
