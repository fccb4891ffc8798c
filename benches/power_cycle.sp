Huaro power cycle at 1 MHz, 200 mV, 90 deg: one read, 2 us power-down, enable, one gate after code_valid

.include circuits/huaro.spice
.include circuits/tdc.spice
.include benches/logic.inc

* The converter's supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0
* has every latch unpowered and well defined. The detectors' supply is on from the start.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vdd_in vdd_in 0 {vdd}

.param freq = 1meg
.param amplitude = 0.2
.param phase = 90
* Supply power is the analog part's alone; the logic runs in d_cosim and draws nothing here.
.param edge = 100p

* The coupling nodes start from their held values. At the operating point (t = 0) the detectors
* are powered, the inputs sit at 0 V and each first inverter's input is tied to its output. A
* settled detector centres its input on that trip point, because the one-way pseudo-resistor
* balances where the first inverter's output is high half the time. The ties open and the
* detectors power down in the first 50 ps, then the inputs come up, so each coupling node holds
* its trip point plus the input.
.param release = 50p
Btie_sig xhuaro.xzcd_sig.couple xhuaro.xzcd_sig.out1
+ i = max(0, 1 - time / {release}) * 1m * (v(xhuaro.xzcd_sig.couple) - v(xhuaro.xzcd_sig.out1))
Btie_ref xhuaro.xzcd_ref.couple xhuaro.xzcd_ref.out1
+ i = max(0, 1 - time / {release}) * 1m * (v(xhuaro.xzcd_ref.couple) - v(xhuaro.xzcd_ref.out1))

* Cell signal and reference through 10 kohm; the cell signal rises through zero at 0.5 us + k / freq
* and the reference follows it by the phase.
Bsig sig_src 0 v = {amplitude} * sin(2 * pi * {freq} * time + pi) * min(1, max(0, time / {release} - 1))
Bref ref_src 0 v = {amplitude} * sin(2 * pi * {freq} * time + pi - {phase} * pi / 180)
+ * min(1, max(0, time / {release} - 1))
Rsig sig_src in_sig 10k
Rref ref_src in_ref 10k

* tester
Vclock clock 0 pulse(0 {vdd} 10n {edge} {edge} {25n - edge} 50n)
Vreset reset_n 0 pwl(0 0 100n 0 {100n + edge} {vdd})
Venable enable 0 pwl(0 {vdd} 2.6u {vdd} {2.6u + edge} 0 4.7u 0 {4.7u + edge} {vdd})
Vlow low 0 0

Xhuaro in_sig in_ref power_on fast_settle ring_reset low low low
+ gate ready wrap sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ vdd_in vdd 0 huaro

* log2_gates = 0, settle_us = 0: the coupling nodes are held, so no fast settle
Xlogic clock reset_n enable low low low low low low low
+ low low low low low low low low
+ wrap ready gate sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ power_logic fast_settle ring_reset code_valid overflow code_high
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25
+ logic
Bpower power_on 0 v = max(v(power_logic), {vdd} * max(0, 1 - time / {release}))


* Default gmin (1e-12 S) leaks about 0.6 pA from a coupling node against tens of pA in its
* pseudo-resistor, which moves nothing in a few microseconds. gmin 1e-15 failed to converge on
* detector edges.
.options method=gear
.save v(vdd_in) v(enable) v(code_valid) i(vdd) i(vdd_in)

.control
* 0.2 ns step limit: with longer steps the solver can step into a detector edge and fail
tran 1n 6.8u 0 0.2n
rusage time

let half = v(vdd_in)[0] / 2
let supply = -i(vdd) - i(vdd_in)
meas tran vdd_v find v(vdd_in) at = 1u
meas tran active_current_a avg supply from = 1.45u to = 2.45u
meas tran powerdown_current_a avg supply from = 4.4u to = 4.6u
meas tran enable_s when v(enable) = $&half rise = 1
meas tran valid_s when v(code_valid) = $&half rise = 1 from = 4.7u
.endc
.end
