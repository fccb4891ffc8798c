# Huaro

Huaro is a phase-to-digital converter for one pixel of an electrochemical impedance biosensor
array, on IHP SG13G2 at 1.2 V. It measures the phase between a cell signal and its reference
current from 5 kHz to 1 MHz. Each input is squared by an AC-coupled zero-crossing detector, an
edge-triggered phase detector turns the two rising edges into one gate per period, and the gate
runs a 7-stage pseudo-differential ring oscillator that holds its state between gates. A TSPC
prescaler counts ring periods, ten StrongARM samplers read the ring and the prescaler when a gate
ends, and SystemVerilog logic counts prescaler wraps and assembles the code. One LSB is one stage
delay, 33.9 ps at the typical corner (convert bench, CI run in the results below).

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
| phase_detector | circuits/phase_detector.spice | 102 MOS, 1 resistor | two static edge-triggered flops with a self-timed clear, blanking, test-mode select, a resistor start trim, gate drivers; the start and stop paths wide for matching |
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
no mismatch), about half an hour on one core, and prints in words the code, the LSB and
the phase that it reads, for example

    The converter read code 7386 for 90 deg at 1 MHz. One LSB is 33.9 ps (from the test-mode window), so the code reads 90.012 deg, +0.012 deg from the applied phase.

(the CI run's tt conversion, below).

A code comes only from a gate, and close to 0 deg none forms, because the gate's width goes to
zero there. A sig edge only just ahead of the ref edge, or one that falls within the clear that
follows each ref edge, starts no gate, or a late one, so no code comes and the read waits. How far
from 0 deg this band reaches, and how it moves over the corners, has not been measured on the
present circuits by any bench of the project.
Near 360 deg, where the sig edge falls within the blank after the previous gate, a gate comes only
every other period (blank bench at 359.0 and 359.5 deg, rows blank_skip and blank_gates in the
Results). The specification's linearity rows lie between these ends: 20, 90 and 160 deg on the
transistors, and 5 to 355 deg on the model.

To convert another phase or amplitude, give the convert bench's parameters to `signoff sim`:

    signoff sim signoff/huaro.toml convert --corner tt --samples 0 --at phase=45 --out build/signoff/convert45
    python3 benches/figures.py describe build/signoff/convert45/spec/convert/tt_phase_45.0/run.log

`--at` takes `phase` (deg) and `amplitude` (V, the peak of both inputs), with several values
separated by commas. signoff writes each value after the deck's own `.param` line, so it takes
effect. The deck's timing is fixed for 1 MHz: the gate that it reads starts at 1.5 us and must end
before test mode starts at 1.9 us, so it holds for phases up to about 140 deg, and another
frequency needs a deck of its own. A whole conversion with `--at` has not been run yet; only the
run.sp that signoff writes for it was read.

After power-up the sequencer raises fast_settle for settle_us microseconds (a port of the logic,
up to 255), which boosts the detectors' pseudo-resistors, then holds code_valid low for a further
release wait of RELEASE_US microseconds (a parameter of the logic, 2000 by default) while the boost
decays. A power-down during the wait keeps its count, and the next power-up resumes it without a
new fast settle. With settle_us at 0 there is no fast settle and no wait, as in the benches that
start the coupling nodes held. The cold-start time is therefore settle_us plus 2 ms, but that is
not yet a settled detector: its self-bias loop has a time constant of 9.4 ms at tt and 42 ms at
slow at 5 kHz and 500 mV (signoff sim of zcd_phase on this commit), so an offset worth 0.1 deg of
crossing error is reached only after about five time constants, an estimate of some 50 ms at tt and
230 ms at slow, not a simulated figure. With a 50 us fast settle at 5 kHz and 500 mV, code_valid
rises 2.147 ms after enable, and the crossing is then 16.6, 14.1 and 0.05 deg from its settled
phase at tt, slow and fast, against the 0.1 deg that zcd_cold_start_5k allows (signoff sim of
zcd_cold_start on this commit's circuits, its 5 kHz runs; the 1 MHz runs were stopped
unfinished). Both cold-start rows stand in signoff/pending.

Every `signoff sim` ends with "Not a sign-off.": it ran one bench as a designer's check, at the
corners and samples asked for, and judged only the rows of that bench on what it ran. It leaves
out the rest of the configuration (other benches, corners, mismatch samples, planted faults and
the pending list), so it never signs anything off. Only `signoff run` does, and only when its last
line reads SIGNOFF PASS.

## Results

Every figure comes from the schematic netlists. **CI** is `.ci/run` on a clean clone of commit
4888b4a, run on this machine on 2026-12-23 with nothing else running (16.9 minutes); the commit
after it changed only the README and the design notes. Its `signoff run signoff/huaro.toml` ended
SIGNOFF OPEN (spec 17 of 38 items passed, faults 2 of 2): everything that failed stands in
signoff/pending. Its figures are the same, to the digits shown, as those this page gave before from
the CI runs of 318945c and 4c47816. **full** is `make full` of commit 318945c, started beside that
commit's CI run at low priority (nice 19). To fit the session, six of its seventeen runs were paused
while CI ran and resumed one by one as others ended; "not finished" marks a run that was still going
when the session's time ran out, and was stopped.

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| conversion_typical | at most 2 deg, tt only | 0.012 | | | met | CI |
| conversion | at most 2 deg | 0.012 | 0.038 | 0.035 | met | CI |
| conversion_mismatch | at most 2 deg, 5 samples at tt | 0.109, 0.230, 0.134, 0.171, 0.036 | | | met | CI |
| phase_error | at most 0.5 deg | 0.004 | 0.000 | not finished | met at tt and slow, not judged by CI | full |
| test_gain | at most 1 % | 0.007 | 0.052 | not finished | met at tt and slow, not judged by CI | full |
| lsb | at most 60 ps | 33.9 | 53.4 | not finished | met at tt and slow, not judged by CI | full |
| duty_shift | under 2 LSB | 0 | 1 | not finished | met at tt and slow, not judged by CI | full |
| residue_carry | at most 3 LSB | 0 | 1 | 0 | met, not judged by CI | full |
| residue_carry_mismatch | at most 3 LSB, 5 samples at tt | 0, 2, 1, 1, 1 | | | met, not judged by CI | full |
| hold_leakage | at most 2 LSB, fast only | | | 1 | met | CI |
| enable_time | under 5 us | 2.06 | 2.06 | 2.06 | met, not judged by CI | full |
| active_power | at most 600 uW, tt only | 542.9 | | | met, not judged by CI | full |
| powerdown_current (stretch) | under 2 uA, tt only | 0.47 | | | met, not judged by CI | full |
| zcd_stability | at least 60 deg | 97.1 | 93.3 | 173.3 | met | CI |
| zcd_startup | at most 100 us | 8.0 | 19.0 | 5.0 | met | CI |
| zcd_amplitude_5k (own) | at most 0.5 deg | 0.106 | 0.890 | 3.446 | not met (three attempts) | CI |
| zcd_amplitude_1m (own) | at most 0.25 deg | 0.007 | 0.018 | 2.820 | not met at fast (three attempts) | CI |
| zcd_drift_5k (own) | at most 0.05 deg | 0 | 0 | 0 | met | CI |
| zcd_drift_1m (own) | at most 0.025 deg | 0 | 0 | 0 | met | CI |
| zcd_cold_start_5k (own) | at most 0.1 deg | 16.6 | 14.1 | 0.05 | not met, not judged by CI | signoff sim, 5 kHz runs |
| zcd_cold_start_1m (own) | at most 0.1 deg | not finished | not finished | not finished | not judged by CI | |
| gate_error (own) | at most 0.2 LSB per extra gate | 0.105 | 0 | 0 | met | CI |
| gate_error_mismatch_slow (own) | at most 0.2 LSB, 5 samples at slow | | 0.105, 0.158, 0.105, 0.053, 0 | | met | CI |
| gate_error_mismatch_fast (own) | at most 0.2 LSB, 5 samples at fast | | | 0.158, 0.105, 0.263, 0.053, 0.053 | not met (three attempts) | CI |
| blank_skip (own) | at most 0 gates | 0 | 0 | 0 | met | CI |
| blank_gates (own) | at least 2 gates | 3 | 3 | 3 | met | CI |
| carry_off_clear (own) | at most 60 mV | 0 | 0 | 0.003 | met | CI |
| carry_off_ring (own) | at most 60 mV | 0.005 | 0.0001 | 0.241 | met | CI |
| zcd_powerdown_current (own) | at most 100 nA | 0.60 | 0.044 | 37.2 | met | CI |
| prescaler_midswing (own) | 0 errors | 0 | 0 | 0 | met | CI |
| prescaler_drift (own) | 0 errors | 0 | 0 | 0 | met | CI |

enable_time is measured after a 2.4 us power-down (2.3 to 4.7 us into the power_cycle bench) with
equal 200 mV inputs at 1 MHz. The held coupling nodes drift by leakage, most at fast and 85 C, and
a longer power-down has not been simulated.

Both planted faults are caught by gate_error: the stop through the clear path and the start trim
drawn ten times too long (CI run below).

The model, logic and flow rows (model_agreement, model_linearity, the stretch row snr_slope,
logic_bench, logic_reset, flow_routing, flow_setup, flow_hold, flow_derate) have no bench yet and
stand in signoff/pending. Every row above that is not met, and every row that CI does not judge,
stands there too. The logic runs in Icarus and draws nothing in the benches, so active_power and
powerdown_current add an estimate of it (77 uW and 0.4 uA, from its synthesised cell count; design
notes, power).


## Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 (with its Icarus Verilog bridge), Icarus Verilog 13 and the IHP SG13G2 PDK under
$PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which CI prints.

The test command is

    make test

It builds the logic from source, runs our own tests (the figure scripts in tests/test_figures.py and
the read-out test in tests/logic/readout_tb.sv, a few seconds) and then `signoff run` on each
configuration in signoff/, which is signoff/huaro.toml alone: about 17 minutes on eight cores with
nothing else running (CI run below). `.ci/run` installs what the build needs and calls it.

signoff/huaro.toml judges every locked transistor row except those of the four benches that CI's two
hours were judged unable to hold (below, simulation cost): phase (phase_error, test_gain, lsb),
power_cycle (enable_time, active_power and the stretch row powerdown_current), duty (duty_shift) and
carry (residue_carry, residue_carry_mismatch). Those rows stand in signoff/pending with their
figures from

    make full

which runs those four benches at every corner and mismatch sample with `signoff sim` of config/full.toml (the same
limits, circuits and settings) into build/signoff/full/: seventeen runs side by side, several
hours on eight cores. On 318945c it ran with six runs paused during CI, and the runs that had not
finished when the session ended were stopped (Results).
A row there is not met until CI judges it.

    make crossings

runs each block's shortest bench once at three crossings of the specification's ranges beyond
the locked corners, whose slow corner already is the slow and cold one: ff at 1.08 V and 85 C with
bcs passives, ff at 1.32 V and 85 C with wcs passives, and ss at 1.08 V and -20 C with bcs
passives. It uses `signoff sim` of config/crossings.toml, three runs side by side; its results, failures too, are in doc/crossings.md. `make test-sequencer` runs the
sequencer's own bench (tests/logic/sequencer_tb.sv), which `make test` also runs.

## Simulation cost

Every MOS device of the kit is a PSP model loaded through OSDI, and every Newton iteration pays
for every instance, whether it switches or not. The cost of a ns of running ring is therefore
counted as Newton iterations per ns of running ring times PSP instances. The cost bench
(benches/cost.sp: one 4 ns and one 16 ns gate of the tdc with ring_bias and the co-simulated logic,
squares at the phase detector, at tt) reads the iterations inside the two gates' windows and counts
the instances from ngspice's own expansion of the netlist:

    make cost

The old and the new deck ran side by side on this machine, at the same time, each on one core of
eight loaded ones: the first cut (commit 48512d4, with the same cost deck copied in, gear at the
default tolerances) and commit 4600b18.

| Deck | Iterations per ns of ring | PSP instances | Cost | ms per iteration (loaded) | CPU of the whole deck | Ring period | Codes |
|---|---|---|---|---|---|---|---|
| first cut, gear | 947.8 | 650 | 616,000 | 8.84 | 357 s | 484.2 ps | 116, 462 |
| 4600b18, trap xmu 0.44 | 746.6 | 443 | 330,700 | 6.28 | 208 s | 474.1 ps | 118, 473 |
| ratio | 0.79 | 0.68 | **0.54** | 0.71 | 0.58 | | |

This falls short of the quarter aimed at: the new deck costs 0.54 of the old, not 0.25
(signoff/pending, sim_cost). The instances fell by a third: ten samplers of 9 devices instead of
20, the prescaler at 78 instead of about 136, the sample clock at 26 instead of 58 and the phase
detector at 102 instead of 114. The iterations fell by a fifth. The integration setting that
would have cut the iterations by 40% (xmu 0.4 at twice the XSPICE truncation tolerance, 568
iterations per ns) read the ring period 0.36% long at slow and stopped on a collapsed time step
at fast, so the benches keep the XSPICE default tolerance. The setting was checked against a gear
reltol 1e-4 reference at each corner on the same deck (design notes, simulation cost):

| Corner | Reference period | Benches' setting | Codes, reference | Codes, benches' setting | Reference iterations per ns |
|---|---|---|---|---|---|
| tt | 473.9 ps | +0.04% | 118, 473 | 118, 473 | 2004 |
| slow | 745.5 ps | +0.28% | 75, 300 | 75, 299 | 1222 |
| fast | 343.4 ps | -0.03% | 163, 652 | 163, 653 | 2036 |

On gate_error the setting and the reference read the same codes at tt (figure 0.053 LSB both); at
fast every short code is within 1 LSB and the long code is equal (0.053 against 0.158 LSB); at
slow the short codes are equal and the long code reads 749 against 751, so the figure is 0.105
against the reference's 0.21 LSB (signoff/pending, gate_error_reference). A reference run of
the carry bench at tt reached its 150-minute time-out at low priority, so the carry codes have
not been compared with a reference. These ten-period cost
runs and the reference runs were scratch runs of commit bd23795's circuits, which 4600b18 keeps.

**CI's time.** The CI run above, with nothing else running on the machine, took 16.9 minutes on its
eight cores and 117 core-minutes of user time, against the 50 minutes and 400 core-minutes aimed at.
signoff's rows took 845 s and the two planted faults 168 s after them; the longest runs were the
hold bench at fast and the convert bench at fast, about 9 and 8 minutes (from the times of their run
files). The earlier CI runs (68.7 minutes for 318945c) ran beside `make full`, so their times
measured the load as well. With the phase, power_cycle, duty and carry benches added (800, about
1,000, 1,000 and 400 ns of running ring, seventeen runs), a run was estimated to need several
hundred more core-minutes: power_cycle at tt took 41 minutes of CPU and carry at tt 23 minutes at
the cheaper setting (scratch runs of bd23795), and phase at fast had not finished after 82 minutes
in `make full` beside CI, when it was stopped. Whether the scratch runs shared the machine is not
recorded, and none of these timings has been repeated on an idle machine. So CI keeps those four
benches out (the fallback), and their rows stand in signoff/pending with the figures of `make full`.
Each bench's `minutes`, its time-out, is at least twice the CPU time seen here.

## Power

power_cycle feeds each block from the supply through its own 0 V source, so the active power at
1 MHz and 90 deg splits by block. The logic runs in Icarus and draws nothing there, so the bench
adds an estimate of it: 77 uW active and 0.4 uA in power-down, from its synthesised cell count and
its clock activity (design notes, power); the flow's power figure will replace it.

| Block | Active power at tt (uW) | at slow (uW) |
|---|---|---|
| ring | 324.7 | 160.0 |
| prescaler | 74.4 | 35.2 |
| ring_bias | 43.8 | 23.3 |
| zcd (two) | 12.0 | 1.6 |
| phase_detector | 10.1 | 7.6 |
| sample_clock | 0.7 | 0.5 |
| samplers (ten) | 0.2 | 0.1 |
| logic (estimate) | 77 | 77 |
| total | 542.9, against at most 600 at tt | 305.3 |

These figures are from the power_cycle runs of `make full` of 318945c (Results). The phase
detector's eightfold start and stop paths raised its share from 8.9 to 10.1 uW at tt (`make full`
of 4600b18 read 540.4 uW in all). At fast the same bench reads 921.7 uW (ring 571.9, prescaler
122.8, phase detector 18.3), where the specification sets no limit. Power-down current reads
0.47 uA at tt, 0.4 uA of it the logic's estimate (4.0 uA at fast and 85 C, 3.1 uA of it in the
phase detector, whose wider devices leak more: 2.7 uA on 4600b18).
