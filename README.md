# Huaro

Huaro is a phase-to-digital converter for one pixel of an electrochemical impedance biosensor
array, on IHP SG13G2 at 1.2 V. It measures the phase between a cell signal and its reference
current from 5 kHz to 1 MHz. Each input is squared by an AC-coupled zero-crossing detector, an
edge-triggered phase detector turns the two rising edges into one gate per period, and the gate
runs a 7-stage pseudo-differential ring oscillator that holds its state between gates. A TSPC
prescaler counts ring periods, ten StrongARM samplers read the ring and the prescaler when a gate
ends, and SystemVerilog logic counts prescaler wraps and assembles the code. One LSB is one stage
delay, 34.5 ps at the typical corner (convert bench, CI run in the results below).

Every figure on this page comes from simulations of the schematic netlists; no layout has been
drawn or extracted yet.

## Block diagram

```
 in_sig -[zcd]- sig --+                                  vbn, vbp [ring_bias]
                      +-[phase_detector]- gate, gate_b -[ring]- p0..p6, n0..n6 -[sampler x6]--+
 in_ref -[zcd]- ref --+   ^ test_mode, test_window    |         stage 0 -[prescaler]- q0..q2 -[sampler x3]
                          ^ blank                      |                   | level0 -[sampler x1] |
                          |                            |                   + wrap ---------------+--> logic -> code
                          +-- [sample_clock] <- gate --+--> sample, ready, blank, clear
```

| Block | File | Devices | Contents |
|---|---|---|---|
| zcd | circuits/zcd.spice | 41 MOS, 4 passives | 1 pF coupling capacitor, self-biased inverter with a one-way MOS pseudo-resistor, gain inverter, buffer with hysteresis |
| phase_detector | circuits/phase_detector.spice | 102 MOS, 1 resistor | two static edge-triggered flops with a self-timed clear, blanking, test-mode select, a resistor start trim, gate drivers |
| ring | circuits/ring.spice | 132 MOS | seven current-starved pseudo-differential stages with gated rails, reset and a dummy starved branch that keeps the bias load constant |
| ring_bias | circuits/ring_bias.spice | 10 MOS, 1 resistor | rppd reference into diode-connected NMOS and PMOS, MOS decoupling |
| prescaler | circuits/prescaler.spice | 78 MOS | hysteretic stage 0 latch (level0), three TSPC toggle flops with keepers, wrap |
| sampler | circuits/sampler.spice | 9 MOS | StrongARM latch whose latch nodes are its outputs, read at ready while the clock is still high |
| sample_clock | circuits/sample_clock.spice | 26 MOS, 6 passives | sample, ready, blank and clear from the gate's falling edge, timed by kit resistors charging MIM capacitors |
| tdc, huaro | circuits/tdc.spice, circuits/huaro.spice | instances only | |
| logic | rtl/*.sv | about 1,584 cells after synthesis | sequencer, wrap counter, capture and field-by-field code assembly |

The sample clock rises 2.1, 2.9 and 1.7 ns after the gate's fall at tt, slow and fast, ready
follows at 4.6, 6.1 and 3.8 ns, and sample falls again at 5.3, 7.1 and 4.4 ns, so that every gate
starts with the samplers precharged (blank bench; design notes, prescaler and sample clock).

## Using it

    make

runs the main job: one conversion at the typical corner (1 MHz, 200 mV, 90 deg, test-mode gain,
no mismatch), about 30 minutes on one core, and prints in words the code, the LSB and
the phase that it reads, for example

    The converter read code ... (see the results below for the CI run's figures)

To convert another phase or amplitude, give the convert bench's parameters to `signoff sim`:

    signoff sim signoff/huaro.toml convert --corner tt --samples 0 --at phase=45 --out build/signoff/convert45
    python3 benches/figures.py describe build/signoff/convert45/spec/convert/tt_phase_45.0/run.log

`--at` takes `phase` (deg), `amplitude` (V, the signal's peak; the reference is fixed) and
`freq` (Hz), with several values separated by commas. signoff writes each value after the deck's
own `.param` line, so it takes effect; a whole conversion at another phase has not been run yet.

Every `signoff sim` ends with "Not a sign-off.": it ran one bench as a designer's check, at the
corners and samples asked for, and judged only the rows of that bench on what it ran. It leaves
out the rest of the configuration (other benches, corners, mismatch samples, planted faults and
the pending list), so it never signs anything off. Only `signoff run` does, and only when its last
line reads SIGNOFF PASS.

## Results

The results of the CI run of this commit are being recorded.

## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 (with its Icarus Verilog bridge), Icarus Verilog 13 and the IHP SG13G2 PDK under
$PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which CI prints.

The test command is

    make test

It builds the logic from source, runs our own tests (the figure scripts in tests/test_figures.py
and the read-out test in tests/logic/readout_tb.sv, a few seconds) and then `signoff run` on each
configuration in signoff/, which is signoff/huaro.toml alone.  `.ci/run` installs what
the build needs and calls it.

signoff/huaro.toml judges every locked transistor row except those of the three benches that
CI's two hours cannot hold (below, simulation cost): phase (phase_error, test_gain, lsb),
power_cycle (enable_time, active_power, powerdown_current) and duty (duty_shift). Those rows stand
in signoff/pending with their figures from

    make full

which runs those three benches at every corner with `signoff sim` of config/full.toml (the same
limits, circuits and settings) into build/signoff/full/, in about two hours on eight cores.
A row there is not met until CI judges it.

## Simulation cost

See design notes, simulation cost and CI.

## Power

See design notes, power.
