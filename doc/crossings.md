# Corner crossings

The locked corners pair fast transistors with high supply, heat and fast passives, and slow
transistors with low supply, cold and slow passives. The specification allows any supply from
1.08 to 1.32 V and any temperature from -20 to 85 C, so before the corners count as closed we run
each block's shortest bench once at the crossings of those ranges. This is done outside CI. The
slow corner already is the slow and cold crossing, and config/crossings.toml adds three more on
top of the locked corners that it includes:

| Corner | Process | Supply | Temperature | res, cap, hbt | What it crosses |
|---|---|---|---|---|---|
| fast_low | ff | 1.08 V | 85 C | bcs | fast and hot at low supply |
| ff_wcs | ff | 1.32 V | 85 C | wcs | fast transistors with slow passives |
| ss_bcs | ss | 1.08 V | -20 C | bcs | slow transistors with fast passives |

The benches are the same decks and settings as in CI (config/common.toml), with no mismatch
samples, and every row of config/common.toml and signoff/huaro.limits.toml that names a bench's
figures is judged at each crossing.

| Block | Bench |
|---|---|
| zero-crossing detector | loop, startup, zcd_phase, zcd_powerdown |
| phase detector and sample clock | blank |
| prescaler and sampler | prescaler_midswing |
| phase detector, ring, ring_bias and samplers | gate_error |
| sample clock's clear and the ring's hold | carry_off |

## Running them

    make crossings

builds the logic, then runs every bench in CROSSING_BENCHES at every corner in CROSSINGS with
`signoff sim config/crossings.toml BENCH --corner CORNER --samples 0`, three runs at a time on one
core each. Each run writes its folder build/signoff/crossings/BENCH-CORNER/ (the run's deck and log
are under spec/BENCH/CORNER/) and its printed figures to build/signoff/crossings/BENCH-CORNER.log,
which ends with the run's exit code and wall time. All the logs are printed at the end, and the
target fails when any run fails or misses a row. To add a bench, append its name to
CROSSING_BENCHES. The whole set took 17 minutes on eight cores (at low priority, beside other
simulations), gate_error being the longest at 8 to 12 minutes a corner.

## Results

These runs are of commit 74c13ace8d9cad7376c95761e96c36a9a0397d36 (74c13ac), run on 2026-12-22.
The work tree had no uncommitted changes to circuits/ or to the benches' decks, and the files in
circuits/ were the same at the start and the end of the runs. gate_error is the only one of these
benches that co-simulates the logic, and its three runs loaded it built from the committed sources.
An uncommitted change to rtl/huaro_sequencer.sv was made in the work tree after they had started.

| Row | Limit | fast_low | ff_wcs | ss_bcs |
|---|---|---|---|---|
| zcd_stability | at least 60 deg | 128.1, met | 173.2, met | 93.4, met |
| zcd_startup | at most 100 us | 6.0, met | 5.0, met (after the bench's fix, below) | 15.0, met |
| zcd_amplitude_5k | at most 0.5 deg | 0.640, missed | 2.300, missed | 0.902, missed |
| zcd_amplitude_1m | at most 0.25 deg | 3.065, missed | 2.823, missed | 0.008, met |
| zcd_drift_5k | at most 0.05 deg | 0, met | 0, met | 0, met |
| zcd_drift_1m | at most 0.025 deg | 0, met | 0, met | 0, met |
| zcd_powerdown_current | at most 100 nA | 33.9, met | 37.3, met | 0.044, met |
| blank_skip | at most 0 | 0, met | 0, met | 0, met |
| blank_gates | at least 2 | 3, met | 3, met | 3, met |
| prescaler_midswing | at most 0 errors | 0, met | 0, met | 0, met |
| prescaler_drift | at most 0 errors | 2, missed | 0, met | 0, met |
| gate_error | at most 0.2 LSB | 0.053, met | 0.053, met | 0.053, met |
| carry_off_clear | at most 60 mV | 0.002, met | 0.003, met | 0, met |
| carry_off_ring | at most 60 mV | 0.255, met | 0.241, met | 0.0001, met |

The sample clock rises 1.87, 2.27 and 2.29 ns after the gate's fall at fast_low, ff_wcs and
ss_bcs (blank bench), so slow passives delay it about as much as slow transistors do. The long
gate of gate_error reads 1158, 1625 and 752 codes, and in each case the twenty short gates add up
to one code from it.

**startup at ff_wcs.** The first run stopped at 40.5 us with "Timestep too small" on
xdut.enable_b, which the detector's minimum control inverter holds at 0 V but which ran away from
+1 uV to -64 uV over the last 14 ns. Until then the detector worked, with its output's duty within
45 to 55% in every period from 7.0 us on. A copy of the deck with reltol=1e-4 ran to 150 us, so
the bench now runs at that setting, and it reads 5.0 us at ff_wcs (8.0, 19.0 and 5.0 us at tt,
slow and fast).

**zcd_phase.** The detector's phase against amplitude misses at every corner but tt and at each
crossing, as it does at slow and fast (design notes, phase against amplitude). At fast_low and
ff_wcs the thin-oxide sink's leakage moves the 1 MHz edge by 2.8 to 3.1 deg between 100 and
500 mV. These runs are of the work tree that adds zcd_phase, with the detector unchanged.

**prescaler_drift at fast_low.** Both cases held 1 mV below the threshold read 0 at the restart
where the deck expects 7, because level0 had gone high at the gate's fall (as for a stage above
the threshold). In all four cases the count then advanced exactly once to 1, and level0 ended
high. The threshold search with the hold runs' 1 ns step limit found 0.765181 V, but at this
corner the simulated decision is not monotonic in the held level over about 1.2 mV around it.
Copies of the deck's short search run read level0 low at 0.764, 0.765 and 0.7651 V and high at
0.764181, 0.7645 and 0.7652 V, and the 2 us hold runs behave the same way. The case 1 mV below
the threshold therefore fell inside that band. The mid-swing cases, searched with a 10 ps step
limit, found 0.76793 V and had no errors. The prescaler was not changed, and the case stands in the pending
list (crossing_prescaler_drift).

## Not run

zcd_cold_start co-simulates the logic over milliseconds and has not been run at the crossings.
The slow corner's runs are those of CI (README, Results), and `make crossings` does not repeat
them, nor the tt and fast runs. The startup run at ff_wcs and the zcd_phase runs were made after
the others, on the work tree that adds zcd_phase and the startup bench's setting.
