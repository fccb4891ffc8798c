Phase detector and sample clock at 359.8 deg, 1 MHz: a gate that would end under a read is skipped

.param period = 1u
.param phase = 359.8
.param edge = 100p

* squares through 100 ohm with 100 ps edges, ref lagging sig by the phase
Vsig sig_src 0 pulse(0 {vdd} {200n} {edge} {edge} {period/2} {period})
Vref ref_src 0 pulse(0 {vdd} {200n + phase/360*period} {edge} {edge} {period/2} {period})
Rsig sig_src sig 100
Rref ref_src ref 100
Vtm test_mode 0 0
Vtw test_window 0 0
Vdc digital_carry 0 0
Vrst reset 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0)
* supply up from 0 V in the first 20 ns, for a well-defined operating point
Vdd vdd 0 pwl(0 0 20n {vdd})

Xpd sig ref test_mode test_window reset blank gate gate_b vdd 0 phase_detector
Xsc gate digital_carry reset sample ready blank clear vdd 0 sample_clock

* the ring's fourteen gate switch pairs and ten sampler clocks as loads
XLg gate 0 0 0 sg13_lv_nmos w=32u l=0.13u ng=4 m=14
XLb gate_b vdd vdd vdd sg13_lv_pmos w=60u l=0.18u ng=6 m=14
XLs sample 0 0 0 sg13_lv_nmos w=2u l=0.13u m=10
XLp sample vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=50

.options method=gear
.tran 1n 4.3u 0 0.5n
.save v(vdd) v(gate) v(blank) v(sample) v(ready)
.control
run
meas tran supply_v find v(vdd) at = 100n
let half = supply_v / 2
let on = v(gate) gt half
let n = length(on)
let step = on[1,n-1] - on[0,n-2]
let blanked = v(blank)[1,n-1] gt half
let gates = mean(step gt 0.5) * (n - 1)
let restarts = mean((step gt 0.5) * blanked) * (n - 1)
echo "gates = $&gates"
echo "restarts_under_read = $&restarts"

* sampler clock and ready after the first gate's fall
meas tran gate_fall when v(gate) = $&half fall = 1
meas tran sample_rise when v(sample) = $&half rise = 1 from = $&gate_fall
meas tran ready_rise when v(ready) = $&half rise = 1 from = $&gate_fall
let sample_delay_ns = (sample_rise - gate_fall) * 1e9
let ready_delay_ns = (ready_rise - gate_fall) * 1e9
echo "sample_delay_ns = $&sample_delay_ns"
echo "ready_delay_ns = $&ready_delay_ns"
.endc
.end
