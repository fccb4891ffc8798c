Phase detector and sample clock at 359.0 and 359.5 deg, 1 MHz: a gate that would start under a read is skipped

.param period = 1u
.param edge = 100p

* squares through 100 ohm with 100 ps edges, ref lagging sig by 359.0 deg on the first pair of
* blocks and by 359.5 deg on the second
Vsig sig_src 0 pulse(0 {vdd} {200n} {edge} {edge} {period/2} {period})
Vref1 ref1_src 0 pulse(0 {vdd} {200n + 359.0/360*period} {edge} {edge} {period/2} {period})
Vref2 ref2_src 0 pulse(0 {vdd} {200n + 359.5/360*period} {edge} {edge} {period/2} {period})
Rsig1 sig_src sig1 100
Rsig2 sig_src sig2 100
Rref1 ref1_src ref1 100
Rref2 ref2_src ref2 100
Vtm test_mode 0 0
Vtw test_window 0 0
Vdc digital_carry 0 0
Vrst reset 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0)
* supply up from 0 V in the first 20 ns, for a well-defined operating point
Vdd vdd 0 pwl(0 0 20n {vdd})

Xpd1 sig1 ref1 test_mode test_window reset blank1 gate1 gate_b1 vdd 0 phase_detector
Xsc1 gate1 digital_carry reset sample1 ready1 blank1 clear1 vdd 0 sample_clock
Xpd2 sig2 ref2 test_mode test_window reset blank2 gate2 gate_b2 vdd 0 phase_detector
Xsc2 gate2 digital_carry reset sample2 ready2 blank2 clear2 vdd 0 sample_clock

* the ring's fourteen gate switch pairs and ten sampler clocks as loads
XLg1 gate1 0 0 0 sg13_lv_nmos w=32u l=0.13u ng=4 m=14
XLb1 gate_b1 vdd vdd vdd sg13_lv_pmos w=60u l=0.18u ng=6 m=14
XLs1 sample1 0 0 0 sg13_lv_nmos w=1.5u l=0.13u m=10
XLp1 sample1 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=20
XLg2 gate2 0 0 0 sg13_lv_nmos w=32u l=0.13u ng=4 m=14
XLb2 gate_b2 vdd vdd vdd sg13_lv_pmos w=60u l=0.18u ng=6 m=14
XLs2 sample2 0 0 0 sg13_lv_nmos w=1.5u l=0.13u m=10
XLp2 sample2 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=20

.tran 1n 4.3u 0 0.5n
.save v(vdd) v(gate1) v(ready1) v(gate2) v(ready2) v(sample1)
.control
run
meas tran supply_v find v(vdd) at = 100n
let half = supply_v / 2

* A gate rise counts as a restart under a read when no ready has risen since the last gate fell.
let restarts = 0
let gates = 10
foreach pair 1 2
  let on = v(gate$pair) gt half
  let read = v(ready$pair) gt half
  let n = length(on)
  let pending = 0
  let rises = 0
  let i = 1
  while i < n
    if on[i] > on[i - 1]
      let rises = rises + 1
      let restarts = restarts + pending
    end
    if on[i] < on[i - 1]
      let pending = 1
    end
    if read[i] > read[i - 1]
      let pending = 0
    end
    let i = i + 1
  end
  echo "gates_$pair = $&rises"
  if rises < gates
    let gates = rises
  end
end
echo "gates = $&gates"
echo "restarts_under_read = $&restarts"

* sampler clock and ready after the first gate's fall, first pair
meas tran gate_fall when v(gate1) = $&half fall = 1
meas tran sample_rise when v(sample1) = $&half rise = 1 from = $&gate_fall
meas tran sample_fall when v(sample1) = $&half fall = 1 from = $&gate_fall
meas tran ready_rise when v(ready1) = $&half rise = 1 from = $&gate_fall
let sample_delay_ns = (sample_rise - gate_fall) * 1e9
let ready_delay_ns = (ready_rise - gate_fall) * 1e9
let sample_end_ns = (sample_fall - gate_fall) * 1e9
echo "sample_delay_ns = $&sample_delay_ns"
echo "ready_delay_ns = $&ready_delay_ns"
echo "sample_end_ns = $&sample_end_ns"
.endc
.end
