Huaro power cycle at 1 MHz, 200 mV, 90 deg: one read, power-down, enable, one read after code_valid

.include benches/logic.inc

* The blocks of huaro and tdc are placed here one by one, each on its own supply through a 0 V
* meter, so that the active power is split by block. The wiring is that of circuits/huaro.spice
* and circuits/tdc.spice.

* The converter's supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0
* has every latch unpowered and well defined. The detectors' supply is on from the start.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vdd_in vdd_in 0 {vdd}
Vmeter_detectors vdd_in vdd_detectors 0
Vmeter_bias vdd vdd_bias 0
Vmeter_phase vdd vdd_phase 0
Vmeter_ring vdd vdd_ring 0
Vmeter_prescaler vdd vdd_prescaler 0
Vmeter_clock vdd vdd_clock 0
Vmeter_samplers vdd vdd_samplers 0

.param freq = 1meg
.param amplitude = 0.2
.param phase = 90
.param edge = 100p

* The logic runs in d_cosim and draws nothing here. Until its layout flow gives its power, we add
* an estimate from its synthesised cell count and the bench's activity (design notes, power).
.param logic_active_uw = 77
.param logic_leakage_ua = 0.4

* The coupling nodes start from their held values. At the operating point (t = 0) the detectors
* are powered, the inputs sit at 0 V and each first inverter's input is tied to its output. A
* settled detector centres its input on that trip point, because the one-way pseudo-resistor
* balances where the first inverter's output is high half the time. The ties open and the
* detectors power down in the first 50 ps, then the inputs come up, so each coupling node holds
* its trip point plus the input.
.param release = 50p
Btie_sig xzcd_sig.couple xzcd_sig.out1
+ i = max(0, 1 - time / {release}) * 1m * (v(xzcd_sig.couple) - v(xzcd_sig.out1))
Btie_ref xzcd_ref.couple xzcd_ref.out1
+ i = max(0, 1 - time / {release}) * 1m * (v(xzcd_ref.couple) - v(xzcd_ref.out1))

* Cell signal and reference through 10 kohm; the cell signal rises through zero at 0.5 us + k / freq
* and the reference follows it by the phase.
Bsig sig_src 0 v = {amplitude} * sin(2 * pi * {freq} * time + pi) * min(1, max(0, time / {release} - 1))
Bref ref_src 0 v = {amplitude} * sin(2 * pi * {freq} * time + pi - {phase} * pi / 180)
+ * min(1, max(0, time / {release} - 1))
Rsig sig_src in_sig 10k
Rref ref_src in_ref 10k

* tester: one read at 1.5 us, power-down from 2.3 us, enable again at 4.7 us
Vclock clock 0 pulse(0 {vdd} 10n {edge} {edge} {25n - edge} 50n)
Vreset reset_n 0 pwl(0 0 100n 0 {100n + edge} {vdd})
Venable enable 0 pwl(0 {vdd} 2.3u {vdd} {2.3u + edge} 0 4.7u 0 {4.7u + edge} {vdd})
Vlow low 0 0

* huaro
Xzcd_sig in_sig sig power_on fast_settle vdd_detectors 0 zcd
Xzcd_ref in_ref ref power_on fast_settle vdd_detectors 0 zcd
Xbias power_on vbn vbp vdd_bias 0 ring_bias

* tdc
Xdetector sig ref low low ring_reset blank gate gate_b vdd_phase 0 phase_detector
Xring gate gate_b clear vbn vbp p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 vdd_ring 0 ring
Xprescaler p0 n0 gate clear q0 q0_b q1 q1_b q2 q2_b level0 level0_b wrap vdd_prescaler 0 prescaler
Xclock gate low ring_reset sample ready blank clear vdd_clock 0 sample_clock
Xsampler0 level0 level0_b sample sample0 sample0_b vdd_samplers 0 sampler
Xsampler1 p1 n1 sample sample1 sample1_b vdd_samplers 0 sampler
Xsampler2 p2 n2 sample sample2 sample2_b vdd_samplers 0 sampler
Xsampler3 p3 n3 sample sample3 sample3_b vdd_samplers 0 sampler
Xsampler4 p4 n4 sample sample4 sample4_b vdd_samplers 0 sampler
Xsampler5 p5 n5 sample sample5 sample5_b vdd_samplers 0 sampler
Xsampler6 p6 n6 sample sample6 sample6_b vdd_samplers 0 sampler
Xsampler7 q0 q0_b sample sample7 sample7_b vdd_samplers 0 sampler
Xsampler8 q1 q1_b sample sample8 sample8_b vdd_samplers 0 sampler
Xsampler9 q2 q2_b sample sample9 sample9_b vdd_samplers 0 sampler

* log2_gates = 0, settle_us = 0: the coupling nodes are held, so no fast settle
Xlogic clock reset_n enable low low low low low low low
+ low low low low low low low low
+ wrap ready gate sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ power_logic fast_settle ring_reset code_valid overflow code_high
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25
+ logic
Bpower power_on 0 v = max(v(power_logic), {vdd} * max(0, 1 - time / {release}))

.meas tran logic_active_uw param = 'logic_active_uw'
.meas tran logic_leakage_ua param = 'logic_leakage_ua'

.save v(vdd_in) v(enable) v(code_valid) i(vmeter_detectors) i(vmeter_bias) i(vmeter_phase)
+ i(vmeter_ring) i(vmeter_prescaler) i(vmeter_clock) i(vmeter_samplers)

.control
* 0.2 ns step limit: with longer steps the solver can step into a detector edge and fail
tran 1n 6.8u 0 0.2n

let half = v(vdd_in)[0] / 2
meas tran vdd_v find v(vdd_in) at = 1u
foreach block detectors bias phase ring prescaler clock samplers
  meas tran active_$block avg i(vmeter_$block) from = 1.3u to = 2.3u
  meas tran down_$block avg i(vmeter_$block) from = 4.2u to = 4.6u
end
meas tran enable_s when v(enable) = $&half rise = 1
meas tran valid_s when v(code_valid) = $&half rise = 1 from = 4.7u
.endc
.end
