# Huaro

Huaro is a phase-to-digital converter for one pixel of an electrochemical impedance biosensor
array, on IHP SG13G2 at 1.2 V. It measures the phase between a cell signal and its reference
current from 5 kHz to 1 MHz. Each input is squared by an AC-coupled zero-crossing detector, an
edge-triggered phase detector turns the two rising edges into one gate per period, and the gate
runs a 7-stage pseudo-differential ring oscillator that holds its state between gates. A TSPC
prescaler counts ring periods, ten StrongARM samplers read the ring and the prescaler when a gate
ends, and SystemVerilog logic counts prescaler wraps and assembles the code. One LSB is one stage
delay, about 38 ps at the typical corner.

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

RESULTS_TABLE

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

## Simulation cost

Every MOS device of the kit is a PSP model loaded through OSDI, and loading the models takes about
90% of a transient run (the 100 ns gate of the tdc alone at tt, in the speed study behind the
design notes: 220 s of 244 s). The time that matters is the time the ring runs, because a running
ring sets a step of a few ps. The first whole-circuit run (convert at tt, before the sampler was
made lean) took 2638 s of CPU for 350 ns of running ring, 7.5 s per ns of ring against the 0.45 s
that the plan had assumed. The tdc alone now takes about 4.4 s per ns of ring at tt.

CPU_TABLE
