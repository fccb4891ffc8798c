# Design notes

Each design failure met so far, with its cause and the fix. Figures name the run that showed them.

## Phase detector

**A gate that never ends cleanly.** The first cut took the gate from the sig flop's first stage
(the six-NAND flop's set node). That node is low only while sig is high, so a sig duty below the
phase would have ended the gate early. The gate now starts from the flop's latched output and
stops from the ref flop's first stage, which the ref edge's clear follows at once.

**Every sig edge lost near 360 deg.** With the clear pulse taken from the ref flop's output through
four inverters, the clear lasted from 0.34 ns to 0.73 ns after the ref edge. At 1 MHz and 359.8 deg
the sig edge comes 0.55 ns after the ref edge, so it fell inside the clear in every period and no
gate ever started (blank bench, tt: one gate in four periods). The clear is now self-timed: the ref
edge clears the sig flop at once and the ref flop as soon as sig_q is low, through one AOI stage.
The band where a sig edge is lost then ended 0.49 ns after the ref edge at tt (first cut, commit
841251b), and the blank bench shows a gate every other period with none started under a read.

**Output drive.** The ring's gate switches load gate with about 0.6 pF and gate_b with about
1.5 pF. The first output stage (10 um PMOS) gave edges of several hundred ps. It is now a tapered
chain of four stages for gate and three for gate_b. The first taper gave 45 ps and 41 ps edges at
tt, which let the switches' threshold asymmetry move the error per gate by 18 ps between corners
(see Prescaler and sample clock, error per gate over corners), so the taper is now four times as
wide for the same device count.

## Zero-crossing detector

These were met while the detector was designed alone, in its own run folder.

- Stacked MOS pseudo-resistors do not work here. A pair or a stack of devices cannot carry tens of
  pA while the first inverter's output swings at 1 MHz, because the inner node pumps up and shuts
  the top device off, so there was no DC feedback. The pseudo-resistor is now two single devices
  used as one-way current sources.
- The first inverter's gate tunnelling current acts as a leak of tens of Gohm on the coupling
  node. It limits how weak the pseudo-resistor can be.
- At ff and 85 C the thin-oxide NMOS leaks about 1.6 nA at zero gate voltage even at 10 um length,
  which brings the sink side down to about 0.4 Gohm at full swing.
- Kicks from the first inverter's output unbalanced the two pseudo-resistor sides by 10 to 20%.
  100 fF on each bias node fixed that, and a ten-copy branch keeps the source bias following.
- Default gmin (1e-12 S) gave wrong operating points at pA currents in the detector's own
  characterisation benches, which set gmin to 1e-15. The whole-circuit benches keep the default
  (see below).

### Phase against amplitude

The zcd_phase bench starts one detector at its own balance point, found by a search on its held
coupling voltage, and runs it there, so that the settled phase shows rather than the first
microseconds after the trip point. On the detector as it stands (`signoff sim signoff/huaro.toml
zcd_phase` at each corner) the rising edge at 5 kHz reads -1.81 deg at 100 mV and -1.70 deg at
500 mV at tt, -2.85 and -1.96 deg at slow, and -4.32 and -7.76 deg at fast, shifts of 0.11, 0.89
and 3.45 deg against the 0.5 deg row. At 1 MHz only fast misses (-2.48 and +0.34 deg). We tried
three ways out, each on a scratch copy of the detector with the bench run through a scratch
configuration. None is in the product, and the rows stay listed.

The first-order picture is worth keeping in mind. The one-way sources pump a triangle of
I T / (4 C) onto the coupling node, which peaks at the crossings, so the edge leads by
I T / (4 C1 A) radians for a coupling capacitor C1 and input amplitude A. That part alone keeps
the 5 kHz shift under 0.5 deg only for I / C1 below about 20 pA/pF, at every corner. Any other
current into the coupling node that differs between the two halves of the period moves the
balance by the ratio of that current to I, and a quarter of that ratio times pi is the phase in
radians. So at a few pA every fA counts.

| Attempt | Change | What happened |
|---|---|---|
| 1 | one-way sources and their mirrors in thick oxide (sg13_hv, 20u/40u and 12u/40u for matching), 1 pF to ground under the coupling node to halve its swing, a boost that decays along a ramp after fast_settle | the boost device was thin oxide and 75 mV short of cut-off at fast, so the sources carried 1.5 nA there and the edge led by 20 to 24 deg at 5 kHz, 100 mV |
| 2 | as 1 with the boost in thick oxide, 2 pF coupling and 1.5 pF to ground, sources at 2, 8.8 and 36 pA (slow, tt, fast) | the first inverter's thin-oxide gate tunnels into the coupling node 0.5 pA with out1 low and 1.8 pA with out1 high at tt (2.0 and 12.6 pA at fast), so the two halves differ by 27% at tt and the edge led by 26 deg at 5 kHz, 100 mV. Minimum-size inverters cut it to 5.5% at tt and 20% at fast, still a 2.6 deg shift at tt |
| 3 | both inverters in thick oxide | the sources now balance within 0.1% at tt and 5% at fast, flat over the coupling voltage, but at slow the inverter's 0.52 V trip is below the thick-oxide threshold, it carries a few nA and out1 slews at about 0.1 V/us, so the edge lags by 14 to 31 deg at 5 kHz, 100 mV |

The cause at fast in the detector as it stands is the thin-oxide sink, whose 0.15u/10u device
leaks 1.6 nA at zero gate voltage at ff and 85 C (24 pA at tt), far above its bias. What the
attempts show is that the coupling node must see no thin-oxide gate at all, and that the stage
behind it must still carry microamps at its trip at the slow corner. The next design puts a
thick-oxide common-source input, biased near 0.7 V by a current-source load of a few microamps,
behind a 3:1 capacitive divider that keeps the one-way sources out of reverse conduction, and
follows it with a matched replica stage so that the second stage trips where the servo balances.
Its speed at 1 MHz, with thick-oxide gates of several square microns on out1, is the open question.

**code_valid over a coupling node still far from rest.** After a cold start at 5 kHz and 500 mV the
first cut raised code_valid as soon as fast_settle fell, with 210 mV still on a coupling node at tt
(about 24 deg of crossing error); zcd_startup passed because it accepts any duty from 45% to 55%.
The cause is that the boost ends at once and leaves the rest to the self-bias loop, whose time
constant is 9.4 ms at tt and 42 ms at slow at 5 kHz, 500 mV (zcd_phase). The sequencer now holds
code_valid low for a release wait (RELEASE_US, 2 ms) after fast_settle while the boost decays along
its ramp, and a power-down during the wait resumes it. That mends the abrupt end but not the loop:
a wait long enough for 0.1 deg would be some 50 ms at tt and 230 ms at slow (five time constants,
an estimate), and the loop is slow because its sources must be slow for the phase against
amplitude (above). With the wait, the crossing at the first code_valid still reads 16.6, 14.1 and
0.05 deg from its settled phase at tt, slow and fast at 5 kHz, 500 mV (signoff sim of
zcd_cold_start, its 5 kHz runs). The cold-start rows stay listed until the detector changes.

**A drift that was the simulator's.** The first zcd_phase runs at slow read the edge moving by
0.17 deg over the run's last tenth at 5 kHz, 100 mV, while the coupling node's mean stood still
to 0.3 uV. At reltol 1e-5 the edge wandered between -2.85 and -3.08 deg from period to period.
At reltol 1e-6 it reads -2.850 deg in every period, as with a 50 ns step limit, so the bench runs
at 1e-6.

**A time step that collapsed at the ff_wcs crossing.** The startup bench stopped at 40 us at ff
with wcs passives on "timestep too small", with the detector's enable_b running away from 0 V
by 64 uV. It now runs at reltol 1e-4, which reads 5.0 us there and 8.0, 19.0 and 5.0 us at tt,
slow and fast (7.0, 19.0 and 5.0 us before).

## Ring

These were met while the ring was designed alone, in its own run folder.

- With one gated rail pair shared by both halves of a stage, a stopped stage that was about to
  switch discharged its high node into its low node through the two halves' PMOS. Each half stage
  now has its own gated rails.
- Inverters of 0.6/1.2 um behind 2/4 um switches gave 134 ps per stage at tt, because the
  three-device stack and the sampler load dominate. The stage now uses 3/9 um inverters, switches
  about ten times wider and light starving.
- With 0.13 um PMOS switches, hold drift at fast and 85 C was 1.3 LSB/us, because switch leakage
  recharged the floating rails. 0.18 um PMOS switches balance the NMOS leakage and bring it to
  about 0.27 LSB/us.

## Whole-circuit benches

**The operating point.** A deck with the whole converter powered at t = 0 spent minutes in gmin
and source stepping and then failed, because the flops, latches and the gated-off ring have no
unique DC state. The converter's supply now comes up from 0 V in the first 20 ns, so that the
operating point has every latch unpowered. The detectors have their own supply (vdd_in), which is
on from the start.

**The held coupling nodes.** A plain operating point with the detectors on and the inputs at 0 V
put the coupling node at 0.654 V at tt, while a detector settled under a 1 MHz input sits at
0.621 V. The one-way pseudo-resistor balances where the first inverter's output is high half the
time, which is its trip point, not the no-signal operating point. The benches now tie each first
inverter's input to its output for the operating point only (0.619 V at tt), then release the tie
and start the inputs.

**Co-simulation limits.** ngspice's Icarus bridge passes at most 32 output bits: with a 33-bit
output vector every output stayed at 0. The co-simulation wrapper now sends code[25:0] and one bit
that flags any higher bit. The bridge also does not survive a circuit reset (`alterparam` with
`reset`): the second load reports 0 ports, so no bench resets its circuit.

**Time steps.** ngspice limits its step to the print step. A `.tran 2p` deck took minutes for a
few microseconds of mostly idle logic. The benches print at 1 ns with a 10 ns maximum step and let
the error control shorten the step on edges.

**A time step too small.** The convert deck stopped with a time step of 1e-20 at a detector's
output edge (at 1.25 us into the run at tt with abstol 1e-13, and again at 0.498 us with abstol
1e-12 after the prescaler changed). Small changes of tolerance moved or removed the failure. In
each case the solver had taken 3 to 4 ns steps up to the edge and then could not converge on the
buffer's regeneration. A 2 ns step limit ran through at first, but the phase deck then failed the
same way at 1.501 us at tt, after a 2 ns step had landed in the middle of a detector's output edge.
With 0.5 ns, the second mismatch sample of the convert deck still failed at 1.501 us, just as the
first inverter's output crossed the coupling node's voltage, where the pseudo-resistors' drain to
source voltage passes through zero. ngspice gave no trouble node, and neither more Newton
iterations, a larger charge tolerance nor a tighter truncation tolerance helped, while a 0.2 ns
step limit and first-order integration both ran through. The benches that include the detectors
now limit the step to 0.2 ns, and the tdc benches, which failed at slow during the supply ramp
with 20 ns steps, to 2 ns.

**gmin in the whole-circuit benches.** With gmin at 1e-15 S the phase deck stopped at 2.501 us at
tt with a time step of 2.5e-21, on the second gate's start. At the default 1e-12 S, gmin leaks
about 0.6 pA from a coupling node against the tens of pA in its pseudo-resistor, which moves
nothing in the few microseconds that a bench runs, so the whole-circuit benches use the default.

**Unknown logic levels.** The first whole conversion at tt (52 minutes of CPU) gave garbage
codes. The analog-to-digital bridges had a band between two thresholds in which their output is
unknown, and a slow edge through that band reached the logic as two edges, so the wrap counter
and the capture each saw extra clocks. The bridges now have a single threshold at half the
supply. The co-simulation wrapper also runs at a 1 ps time scale, so that edges a few ps apart keep
their order.

**Sampler cost.** The first sampler had 46 devices (a StrongARM latch, an SR latch, a stop latch
and a self-timed strobe), and ten of them were half of the converter's devices. Since the sample
clock stays high until the next gate, the comparator needs no stop: once regenerated it draws no
current. A 17-device StrongARM latch with a NAND set-reset latch followed. The logic captures at
ready, while the sample clock is still high, so the set-reset latch only ever held a decision
that the latch nodes themselves still held: the sampler is now nine devices (input pair, tail,
cross-coupled pair, precharge of the two latch nodes), and the latch nodes are its outputs. Its
input pair is 1u/0.13u instead of 2u/0.3u, which takes about 6 fF off each ring node.

**Sampler input range.** In its unit benches the 17-device sampler did not decide 10 mV with both
inputs near vss (the NMOS pair is off there), and near vdd it could repeat its last decision. A
version with an NMOS and a PMOS comparator behind one latch worked everywhere, at 40 devices and
twice the input capacitance. We keep the lean sampler, because its inputs never sit together at a
rail: every stage node pair and every prescaler output pair is complementary, so a settled pair is
about a full swing apart, and a pair caught in transition moves in opposite directions about
mid-supply. The nine-device sampler was run alone in a scratch unit bench. At tt it decides
full-swing pairs and 20 mV at a common mode of 0.6 V either way. At tt, slow and fast it decides
20 mV at 0.9 V and does not decide at all at 0.3 V, leaving both outputs high.

## Prescaler and sample clock

**A count edge from the clear.** Clearing a toggle flop that held 1 raised its carry, which clocked
the next bit while that bit was being cleared (q2 rose by up to 176 mV at fast in the prescaler's
own reset bench). Each flop's state pull-down now has a series device on reset_b, and the reset_b
inverter is wide enough to fall sharply, so no bit can toggle during a clear.

**Sampling before the prescaler settles.** With the sample clock 0.7 ns after the gate's fall, the
ripple from 7 to 0 was still running at slow (last edge 0.9 ns), and a stage 0 caught mid-swing
left level0 moving until 2.5 ns. An eight-stage sample clock (2.8 ns at tt) fixed the ripple but
not the mid-swing case: with stage 0 within 10 uV of the first cut's latch threshold, level0
flipped at 3.8 ns at slow, and at fast the count wrapped while level0 settled low. The weak latch
behind a pair of inverters resolved too slowly. The stage 0 latch is now a cross-coupled pair that
runs through a weak head and foot while the gate is high (which sets its hysteresis, 0.58 V
differential at tt) and becomes a full latch through strong switches when the gate falls.
level0 comes from an inverter that switches only once the latch has clearly decided, so level0
rises at most once after the fall. A stage 0 held 10 uV from the threshold now settles, with the
ripple, in 0.86, 1.95 and 0.55 ns at tt, slow and fast (prescaler_midswing, read at 2.0 ns). The
new sample clock rises 2.1, 2.9 and 1.7 ns after the fall (blank bench), and 2.26 ns with slow
transistors and fast passives.

**A period counted twice.** A design review of the new latch found that a stage 0 held just past
the threshold, which leaks back during a 2 us hold, makes level0 fall when the latch reopens and
rise again as the ring restarts. The hysteresis is sized for it: on the ring at fast a frozen
stage 0 moved back by up to 0.13 V and the restart kicked it back by up to 0.09 V, while the
hysteresis is 0.42 V at fast. The mid-swing deck now also holds stage 0 1 mV either side of the
threshold for 2 us while it drifts 300 mV back or forward, then restarts it, and counts the
periods (row prescaler_drift). Note that the hysteresis makes level0 switch about 0.85 LSB after
stage 0's own crossing at fast, since stage 0 crosses near 1.0 V rather than mid-supply. Sampler 0
then reads a bubble for that fraction of an LSB, which costs one LSB on that gate's code and is
given back on the next, because codes are differenced.

**Latched samplers at every restart.** The first sample clock held sample high until the next gate
started, so every gate started against latched sampler inputs, which slowed its first transitions.
A design review put this at about 8 ps per gate at fast. sample now falls 0.5 to 1 ns after ready
(5.3, 7.1 and 4.4 ns after the gate's fall at tt, slow and fast), and blank holds the sig flop
clear until then and, in digital carry, until clear has been applied. The delays are kit
resistors charging MIM capacitors, with the resistor in the charging path only, so that a 0.2 ns
gate resets them as fully as a long one.

**Gates that read long.** In the whole run of ce9532e five 14.4 deg gates read 4, 2 and 7 LSB more
than one 72 deg gate at tt, slow and fast. The gate_error bench repeats the case on 4 ns gates
200 ns apart and costs a tenth of the time. It read 4 LSB at tt and 6 at fast, and showed the
cause: the gate rose 444 ps after sig and fell 502 ps after ref at tt, so the stop path was 58 ps
slower than the start path (the always-on transmission gate in the stop path more than made up
for the start path's extra stage). We tried three trims on a scratch copy of that bench (the same
stimulus with a 2 ns step limit, run by hand with ngspice), at tt first:

| Trim | tt | slow | fast |
|---|---|---|---|
| none | 4 LSB, stop 58 ps late | | 6 LSB, 45 ps |
| sig_q pull-up 0.6u instead of 1.2u | 0 LSB, 24 ps | -1 LSB, 31 ps | 2 LSB, 22 ps |
| stop transmission gate removed | -1 LSB, 18 ps | | 1 LSB, 16 ps |
| window NAND's NMOS 0.9u instead of 1.5u | stopped by a collapsed time step | | |

The half-width pull-up on sig_q was kept, because it is one device and leaves the stop path and
the fault patch as they were. The code balanced with the stop still about 20 ps later than the
start at the gate's mid-swing, so the trim is set on the ring's reading, not on the detector's
delays.

**Error per gate over corners.** The twenty-gate bench (twenty 2 ns gates against one 40 ns gate)
resolves the error per extra gate to 0.05 LSB. On the circuits with the lighter sampler it read
19, 11 and 29 ps at tt, slow and fast, all long, and the spread follows the gate switches'
thresholds: an NMOS switch turns on when the rising gate passes Vth and off when the falling gate
passes Vth again, so the ring runs longer than the gate's mid-swing width by about
(vdd - 2 Vth) / vdd of the edge time, which is largest at fast (high supply, low threshold).
Stronger gate drivers (two and then four times the widths, the same device count) sharpened the
edges and brought the spread to 6 ps, and the sample clock that leaves the samplers precharged at
every restart made it 24, 26 and 21 ps. A gate delay as trim would have moved by about 40% between
corners, and the weak sig_q pull-up moved far more (0.45u instead of 0.6u: 43 ps at slow), so the
trim is a 3.3 kohm poly resistor into the window gate's sig input. With it the bench reads 0.05,
-0.11 and 0.00 LSB per gate at tt, slow and fast (scratch runs of gate_error on the circuits before
the new prescaler; the rows' figures are from the CI run).

**Error per gate over mismatch.** In the CI run of 4600b18 the five mismatch samples read
-4, -8, +5, -1 and -7 LSB of code difference over the nineteen extra gates at slow, and -3, -8,
+4, -2 and -2 at fast: up to 0.42 LSB per gate against the 0.2 budget, where the nominal circuit
reads 0.05 to 0.11. The sign changes from sample to sample, so it is a random offset between the
gate's start and its stop, which the start trim cannot follow.

A bench of the phase detector alone (scratch, not committed: sig and ref squares through 100 ohm,
five 2 ns gates, gate and gate_b loaded with 0.7 pF and 1.5 pF, the skew being the stop delay
minus the start delay at mid-swing) put it there: over 20 mismatch samples the skew had a
standard deviation of 17.6 ps at slow and 5.6 ps at fast, which is about the code spread of
gate_error (16 and 5 ps). Switching the kit's mismatch off (mm_ok=0) on all but one group of
devices at a time (16 samples at slow) gave 8.6 ps for window_b's NAND3 and gate_mid, 4.0 ps each
for the two flops' first stages, for sig_q's latch with the stop transmission gate, and for the
output taper, and 0.7 ps for the rest. window_b's 1u/1.5u NAND drove gate_mid's 12u of gates, and
so slow an edge turns gate_mid's threshold mismatch into time.

Three attempts, each run as gate_error at tt and at slow and fast with the five mismatch samples
(`signoff sim` of a scratch configuration with the variant's circuits, or of signoff/huaro.toml
for the third):

| Attempt | Change | Skew deviation alone, slow and fast | gate_error tt, slow, fast | Samples at slow | Samples at fast |
|---|---|---|---|---|---|
| 4600b18 | | 17.6, 5.6 ps | -1, -2, -1 | -4, -8, +5, -1, -7 | -3, -8, +4, -2, -2 |
| 1 | start and stop paths 8x, window_b and gate_mid 8x, the taper's first stages 4x, start trim 0.06 kohm | | -5, -7, -2 | -5, -8, -3, -9, -9 | -2, -4, +4, -3, -3 |
| 2 | the same, with the taper as in the first cut, start trim 4u by 3.5u | 5.1, 3.1 ps | -1, -2, -4 | -4, -6, 0, -4, -1 | -6, -5, +2, -5, -2 |
| 3 | the same, start trim 4u by 2u | | -2, 0, 0 | -2, -3, +2, -1, 0 | -3, -2, +5, -1, +1 |

Codes are the difference over the nineteen extra gates; 3 is 0.158 LSB per gate and 4 is 0.21.
The first attempt cut the random part by half but moved every corner's offset: wider first
taper stages sped up gate_b against gate, and the ring's start follows gate_b's PMOS head switches
as much as gate's. Keeping the taper as it was kept gate and gate_b aligned, and the shorter trim
centred the offset. The third attempt is kept: slow is met (at most 0.158 LSB), fast misses on one
sample, the third, which reads 5 to 6 codes above its corner's nominal in every attempt, so its
offset lies outside the resized devices (the taper, which now carries about half of the
detector's remaining 5 ps at slow, or the ring's gate switches).
An eightfold width costs the detector its share of active power and leakage (Power), and it
loads each zero-crossing detector's buffer with about 20 fF more. The fast row stays listed
(signoff/pending).

**A planted fault that stopped the simulator.** On 4600b18's phase detector the planted stop
through the clear path (the window gate no longer sees the ref flop) made ngspice collapse its time
step just after the first gate at tt, at 1.505 us, with no node named, so the fault run gave no
value, and a second planted fault (the start trim resistor ten times too long) was added beside
it. With the resized detector both run through: in scratch runs of the patched circuits the stop
through the clear path reads 7.7, 7.5 and 7.6 LSB per gate at tt, slow and fast, and the long
trim 1.5, 1.2 and 1.8 LSB.

**A time step collapsed in a supply ramp.** The carry_off bench, the only transistor bench without
the co-simulated logic, ran at ngspice's analog truncation tolerance (7), because the XSPICE one
applies only where an XSPICE device is present. At slow its step collapsed 8.5 ns into the supply
ramp, on ring_bias's enable inverter, whatever the enable's waveform or the step limit. The deck
now sets trtol 1, as the other benches run.

## Simulation cost and CI

**A whole run longer than CI.** The plan assumed 0.45 s of CPU per ns of running ring. The whole
circuit took about 7 s at tt, so a run of every transistor bench needed about 2,000 core-minutes,
and CI's two hours held only part of the benches. A profile showed the time going into the PSP
model's evaluation, about 8 us per instance and Newton iteration, paid by every device on every
iteration whether it switches or not.

**Where the iterations come from.** On the cost bench (one 4 ns and one 16 ns gate of the tdc with
ring_bias and the logic, at tt) the first cut needed 948 Newton iterations per ns of running ring
with gear at the default tolerances, and its ring period came out 0.59% long against a gear run at
reltol 1e-4. We ran scratch copies of that deck by hand with one setting changed at a time:

| Setting | Iterations per ns | Period against reltol 1e-4 | Codes (reference 116, 465) |
|---|---|---|---|
| gear (first cut) | 948 | +0.59% | 116, 462 |
| gear, reltol 1e-4 (reference) | 1913 | 0 | 116, 465 |
| gear, xtrtol 7 | 598 | +2.4% | 113, 454 |
| gear maxord 4 or 6, xtrtol 7 | 570 | +2.4% | 113, 454 |
| trap, xtrtol 7 | 399 | +1.85% | 114, 457 |
| trap, abstol 1e-10, vntol 1e-5, xtrtol 2 | 604 | +0.60% | 116, 462 |
| trap, xmu 0.45, abstol 1e-10, vntol 1e-5 | 726 | +0.05% | 116, 465 |
| trap, xmu 0.4, abstol 1e-10, vntol 1e-5, xtrtol 2 | 575 | +0.01% | 116, 465 |
| the same with reltol 2e-3 | 460 | +0.28% | 116, 464 |
| trap, xmu 0.35, xtrtol 3 | 544 | -0.32% | 117, 467 |
| trap, xmu 0.3, xtrtol 4 | 459 | -0.75% | 118, 469 |

Trapezoidal integration lengthens a ring's simulated period as its step grows, and xmu below 0.5
adds damping that shortens it. At xmu 0.4 and twice the XSPICE truncation tolerance the two
cancelled at tt on the first cut, but not at every corner on the final circuits. We ran a scratch
copy of the cost bench on commit bd23795's circuits that times ten ring periods instead of twenty (twenty do not fit in the
16 ns gate at slow) at each corner, against the reference, with the same deck and circuits:

| Setting | tt | slow | fast | Iterations per ns at tt |
|---|---|---|---|---|
| gear, reltol 1e-4 (reference) | 473.9 ps, codes 118 and 473 | 745.5 ps, 75 and 300 | 343.4 ps, 163 and 652 | 2004 |
| trap, xmu 0.4, xtrtol 2 | +0.06%, 118 and 473 | +0.36%, 75 and 299 | -0.09%, 163 and 653 | 568 |
| the same, xmu 0.38 | -0.08% | +0.32% | -0.29%, 164 and 654 | 572 |
| the same, xmu 0.36 | -0.25% | +0.20% | -0.47% | 573 |
| trap, xmu 0.45, xtrtol 2 | | +0.59% | | |
| trap, xmu 0.4, xtrtol 1 | -0.17%, 118 and 474 | +0.13% | -0.29%, 164 and 654 | 764 |
| trap, xmu 0.42, xtrtol 1 | -0.04% | +0.21% | -0.15%, 163 and 654 | 759 |
| trap, xmu 0.44, xtrtol 1 (kept) | +0.04%, 118 and 473 | +0.28%, 75 and 299 | -0.03%, 163 and 653 | 747 |

The rows with xmu 0.36, 0.38, 0.42 and 0.44 had a 1e12 ohm shunt on every node (below). The slow corner always reads
long and the fast corner short, and no setting with the looser truncation tolerance held both
within 0.3%, so the benches keep the XSPICE default (trtol 1) with xmu 0.44: every corner within
0.3% and every code within 1 LSB, at 0.37 of the reference's iterations, but 1.31 times the
iterations of the setting first chosen.

**A collapsed time step at fast.** With xmu 0.4 and xtrtol 2, the gate_error bench at fast stopped
at 2.104 us with "timestep too small" and no node named, as the sample clock rose after the
sixteenth gate. The stop did not move with itl4 40 or gmin 1e-11. Gear and xmu 0.3 and 0.45 ran
through it, and so did xmu 0.4 with a 1e12 ohm shunt on every node (rshunt), which loads a ring
node held for 2 us by about 1 pA. The benches keep the shunt.

**A step limit paid through idle time.** The whole-circuit benches limit the step to 0.2 ns because
ngspice once stepped into a detector edge and collapsed its step. That costs about 11 iterations per
ns where nothing moves, which in the power_cycle bench (6.8 us) is about a fifth of its work.

## Power

**Active power over the limit.** The first power_cycle runs, on the circuits before the phase
detector's trim, read 614.7 uW at tt, 1 MHz and 90 deg against the specification's 600 uW (305 uW
at slow, 1110 uW at fast), without the logic, and no breakdown by block had been made. power_cycle
now feeds each block through its own 0 V source. On the first cut's blocks it read the ring at
412 uW, the prescaler at 149 uW, ring_bias at 44 uW, the detectors at 12 uW and the phase detector
at 9.5 uW, 704 uW with the logic's estimate. Two changes brought it down: the ring at
0.8 of its widths (its own loads scale with it, and the LSB stayed at 34.5 ps at tt and 55.7 ps at
slow, inside 60 ps), and the prescaler rebuilt around its new stage 0 latch (above). The same bench then read 543.1 uW at tt (ring 327.2, prescaler 73.4, ring_bias 43.8,
detectors 11.9, phase detector 8.9, sample clock 0.7, samplers 0.2 and the logic's 77 uW
estimate; a scratch `signoff sim` of power_cycle at tt on commit bd23795).

**The logic's estimate.** The logic runs in Icarus and draws nothing in the benches. Yosys
synthesises it to about 1,584 of the kit's standard cells with 191 flip-flops. The part that runs
with the ring is the 25-bit wrap counter, clocked by wrap at an eighth of the ring's rate while
the gate is high (about 65 MHz on average over a 90 deg gate at tt); at about 32 fJ of clock energy a flop and cycle
(the kit's Liberty for its reset flop) that is about 51 uW, and the sequencer's and read-out's
activity at 1 MHz adds about 26 uW, so power_cycle adds 77 uW. Leakage is taken as 0.4 uA from the
same cell count. The flow's own power figure will replace both.
