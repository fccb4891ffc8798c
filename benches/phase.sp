Huaro phase linearity at 1 MHz, 200 mV: one gate each at 20, 90 and 160 deg, then a 50 ns test-mode window

.include circuits/huaro.spice
.include circuits/tdc.spice
.include benches/logic.inc

* The converter's supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0
* has every latch unpowered and well defined. The detectors' supply is on from the start.
Vdd vdd 0 pwl(0 0 20n {vdd})
Vdd_in vdd_in 0 {vdd}

.param freq = 1meg
.param amplitude = 0.2
.param phase0 = 20
.param phase1 = 90
.param phase2 = 160
.param window = 50n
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
* and the reference follows it by phase0 in the gate at 1.5 us, phase1 at 2.5 us and phase2 at 3.5 us.
* The reference's phase steps where the old and new sine have the same value, so it never jumps.
.param switch1 = {((phase0 + phase1) / 2 - 90 + 720) / 360 / freq}
.param switch2 = {((phase1 + phase2) / 2 - 90 + 1080) / 360 / freq}
Bsig sig_src 0 v = {amplitude} * sin(2 * pi * {freq} * time + pi) * min(1, max(0, time / {release} - 1))
Bref ref_src 0 v = {amplitude} * sin(2 * pi * {freq} * time + pi
+ - (time < {switch1} ? {phase0} : (time < {switch2} ? {phase1} : {phase2})) * pi / 180)
+ * min(1, max(0, time / {release} - 1))
Rsig sig_src in_sig 10k
Rref ref_src in_ref 10k

* tester
Vclock clock 0 pulse(0 {vdd} 10n {edge} {edge} {25n - edge} 50n)
Vreset reset_n 0 pwl(0 0 100n 0 {100n + edge} {vdd})
Venable enable 0 {vdd}
Vtest test_mode 0 pwl(0 0 3.97u 0 {3.97u + edge} {vdd})
Vwindow window_src 0 pwl(0 0 4u 0 {4u + edge} {vdd} {4u + window} {vdd} {4u + window + edge} 0)
Rwindow window_src test_window 100
Vlow low 0 0

Xhuaro in_sig in_ref power_on fast_settle ring_reset test_mode test_window low
+ gate ready wrap sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ vdd_in vdd 0 huaro

* log2_gates = 0, settle_us = 0: the coupling nodes are held, so no fast settle
Xlogic clock reset_n enable test_mode low low low low low low
+ low low low low low low low low
+ wrap ready gate sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ power_logic fast_settle ring_reset code_valid overflow code_high
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25
+ logic
Bpower power_on 0 v = max(v(power_logic), {vdd} * max(0, 1 - time / {release}))

.meas tran window_s param = 'window'
.meas tran frequency_hz param = 'freq'
.meas tran applied_deg0 param = 'phase0'
.meas tran applied_deg1 param = 'phase1'
.meas tran applied_deg2 param = 'phase2'

* Default gmin (1e-12 S) leaks about 0.6 pA from a coupling node against tens of pA in its
* pseudo-resistor, which moves nothing in a few microseconds. gmin 1e-15 failed to converge on
* detector edges.
.save v(vdd_in) v(ready) v(gate) v(code_valid) v(code_high)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18)
+ v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25)

.control
* 0.2 ns step limit: with longer steps the solver can step into a detector edge and fail
tran 1n 4.1u 0 0.2n

let half = v(vdd_in)[0] / 2
let weighted = (v(code_high) gt half) * 2^26
let bit = 0
while bit < 26
  let weighted = weighted + (v(code$&bit) gt half) * 2^bit
  let bit = bit + 1
end

* codes, 20 ns after each ready
meas tran ready1 when v(ready) = $&half rise = 1 from = 1.3u
let at = ready1 + 20n
meas tran gate_code0 find weighted at = $&at
meas tran ready2 when v(ready) = $&half rise = 2 from = 1.3u
let at = ready2 + 20n
meas tran gate_code1 find weighted at = $&at
meas tran ready3 when v(ready) = $&half rise = 3 from = 1.3u
let at = ready3 + 20n
meas tran gate_code2 find weighted at = $&at
meas tran ready4 when v(ready) = $&half rise = 4 from = 1.3u
let at = ready4 + 20n
meas tran test_code find weighted at = $&at
.endc
.end
