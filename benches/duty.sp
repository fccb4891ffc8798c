Duty cycle at 1 MHz and 90 deg: sig/ref duties 40/40, 60/60, 40/60 and 60/40, squares at the phase detector

.include circuits/tdc.spice
.include benches/logic.inc

.param edge = 100p
.param lag = 250n

* The supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0 has every
* latch unpowered and well defined.
Vdd vdd 0 pwl(0 0 20n {vdd})

* squares through 100 ohm; sig rises at 1.5 us + k us and ref 250 ns later, duties per period
Vsig sig_src 0 pwl(
+ 0 0
+ {1.5u} 0 {1.5u + edge} {vdd} {1.5u + 0.4u} {vdd} {1.5u + 0.4u + edge} 0
+ {2.5u} 0 {2.5u + edge} {vdd} {2.5u + 0.6u} {vdd} {2.5u + 0.6u + edge} 0
+ {3.5u} 0 {3.5u + edge} {vdd} {3.5u + 0.4u} {vdd} {3.5u + 0.4u + edge} 0
+ {4.5u} 0 {4.5u + edge} {vdd} {4.5u + 0.6u} {vdd} {4.5u + 0.6u + edge} 0)
Vref ref_src 0 pwl(
+ 0 0
+ {1.5u + lag} 0 {1.5u + lag + edge} {vdd} {1.5u + lag + 0.4u} {vdd} {1.5u + lag + 0.4u + edge} 0
+ {2.5u + lag} 0 {2.5u + lag + edge} {vdd} {2.5u + lag + 0.6u} {vdd} {2.5u + lag + 0.6u + edge} 0
+ {3.5u + lag} 0 {3.5u + lag + edge} {vdd} {3.5u + lag + 0.6u} {vdd} {3.5u + lag + 0.6u + edge} 0
+ {4.5u + lag} 0 {4.5u + lag + edge} {vdd} {4.5u + lag + 0.4u} {vdd} {4.5u + lag + 0.4u + edge} 0)
Rsig sig_src sig 100
Rref ref_src ref 100

* tester
Vclock clock 0 pulse(0 {vdd} 10n {edge} {edge} {25n - edge} 50n)
Vreset reset_n 0 pwl(0 0 100n 0 {100n + edge} {vdd})
Venable enable 0 {vdd}
Vlow low 0 0

Xbias power_on vbn vbp vdd 0 ring_bias

Xtdc sig ref low low ring_reset low vbn vbp gate ready wrap
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 vdd 0 tdc

Xlogic clock reset_n enable low low low low low low low
+ low low low low low low low low
+ wrap ready gate sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ power_on fast_settle ring_reset code_valid overflow code_high
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ code13 code14 code15 code16 code17 code18 code19 code20 code21 code22 code23 code24 code25
+ logic

.save v(vdd) v(ready) v(gate) v(code_high)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18)
+ v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25)

.control
tran 1n 4.8u 0 2n

meas tran supply_v find v(vdd) at = 100n
let half = supply_v / 2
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
meas tran gate_code3 find weighted at = $&at
.endc
.end
