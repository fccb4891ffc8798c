Gate error: twenty 2 ns gates against one 40 ns gate, squares at the phase detector

.include circuits/tdc.spice
.include benches/logic.inc

.param edge = 100p
.param short = 2n
.param long = 40n
.param start = 1.5u
.param period = 40n

* The supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0 has every
* latch unpowered and well defined.
Vdd vdd 0 pwl(0 0 20n {vdd})

* squares through 100 ohm; sig rises every 40 ns from 1.5 us and ref follows it by 2 ns twenty
* times, then sig rises once more and ref follows it by 40 ns
Vsig sig_src 0 pwl(0 0
+ {start + 0 * period} 0 {start + 0 * period + edge} {vdd} {start + 0 * period + period / 2} {vdd} {start + 0 * period + period / 2 + edge} 0
+ {start + 1 * period} 0 {start + 1 * period + edge} {vdd} {start + 1 * period + period / 2} {vdd} {start + 1 * period + period / 2 + edge} 0
+ {start + 2 * period} 0 {start + 2 * period + edge} {vdd} {start + 2 * period + period / 2} {vdd} {start + 2 * period + period / 2 + edge} 0
+ {start + 3 * period} 0 {start + 3 * period + edge} {vdd} {start + 3 * period + period / 2} {vdd} {start + 3 * period + period / 2 + edge} 0
+ {start + 4 * period} 0 {start + 4 * period + edge} {vdd} {start + 4 * period + period / 2} {vdd} {start + 4 * period + period / 2 + edge} 0
+ {start + 5 * period} 0 {start + 5 * period + edge} {vdd} {start + 5 * period + period / 2} {vdd} {start + 5 * period + period / 2 + edge} 0
+ {start + 6 * period} 0 {start + 6 * period + edge} {vdd} {start + 6 * period + period / 2} {vdd} {start + 6 * period + period / 2 + edge} 0
+ {start + 7 * period} 0 {start + 7 * period + edge} {vdd} {start + 7 * period + period / 2} {vdd} {start + 7 * period + period / 2 + edge} 0
+ {start + 8 * period} 0 {start + 8 * period + edge} {vdd} {start + 8 * period + period / 2} {vdd} {start + 8 * period + period / 2 + edge} 0
+ {start + 9 * period} 0 {start + 9 * period + edge} {vdd} {start + 9 * period + period / 2} {vdd} {start + 9 * period + period / 2 + edge} 0
+ {start + 10 * period} 0 {start + 10 * period + edge} {vdd} {start + 10 * period + period / 2} {vdd} {start + 10 * period + period / 2 + edge} 0
+ {start + 11 * period} 0 {start + 11 * period + edge} {vdd} {start + 11 * period + period / 2} {vdd} {start + 11 * period + period / 2 + edge} 0
+ {start + 12 * period} 0 {start + 12 * period + edge} {vdd} {start + 12 * period + period / 2} {vdd} {start + 12 * period + period / 2 + edge} 0
+ {start + 13 * period} 0 {start + 13 * period + edge} {vdd} {start + 13 * period + period / 2} {vdd} {start + 13 * period + period / 2 + edge} 0
+ {start + 14 * period} 0 {start + 14 * period + edge} {vdd} {start + 14 * period + period / 2} {vdd} {start + 14 * period + period / 2 + edge} 0
+ {start + 15 * period} 0 {start + 15 * period + edge} {vdd} {start + 15 * period + period / 2} {vdd} {start + 15 * period + period / 2 + edge} 0
+ {start + 16 * period} 0 {start + 16 * period + edge} {vdd} {start + 16 * period + period / 2} {vdd} {start + 16 * period + period / 2 + edge} 0
+ {start + 17 * period} 0 {start + 17 * period + edge} {vdd} {start + 17 * period + period / 2} {vdd} {start + 17 * period + period / 2 + edge} 0
+ {start + 18 * period} 0 {start + 18 * period + edge} {vdd} {start + 18 * period + period / 2} {vdd} {start + 18 * period + period / 2 + edge} 0
+ {start + 19 * period} 0 {start + 19 * period + edge} {vdd} {start + 19 * period + period / 2} {vdd} {start + 19 * period + period / 2 + edge} 0
+ {start + 20 * period} 0 {start + 20 * period + edge} {vdd} {start + 20 * period + period / 2} {vdd} {start + 20 * period + period / 2 + edge} 0)
Vref ref_src 0 pwl(0 0
+ {start + 0 * period + short} 0 {start + 0 * period + short + edge} {vdd} {start + 0 * period + period / 2} {vdd} {start + 0 * period + period / 2 + edge} 0
+ {start + 1 * period + short} 0 {start + 1 * period + short + edge} {vdd} {start + 1 * period + period / 2} {vdd} {start + 1 * period + period / 2 + edge} 0
+ {start + 2 * period + short} 0 {start + 2 * period + short + edge} {vdd} {start + 2 * period + period / 2} {vdd} {start + 2 * period + period / 2 + edge} 0
+ {start + 3 * period + short} 0 {start + 3 * period + short + edge} {vdd} {start + 3 * period + period / 2} {vdd} {start + 3 * period + period / 2 + edge} 0
+ {start + 4 * period + short} 0 {start + 4 * period + short + edge} {vdd} {start + 4 * period + period / 2} {vdd} {start + 4 * period + period / 2 + edge} 0
+ {start + 5 * period + short} 0 {start + 5 * period + short + edge} {vdd} {start + 5 * period + period / 2} {vdd} {start + 5 * period + period / 2 + edge} 0
+ {start + 6 * period + short} 0 {start + 6 * period + short + edge} {vdd} {start + 6 * period + period / 2} {vdd} {start + 6 * period + period / 2 + edge} 0
+ {start + 7 * period + short} 0 {start + 7 * period + short + edge} {vdd} {start + 7 * period + period / 2} {vdd} {start + 7 * period + period / 2 + edge} 0
+ {start + 8 * period + short} 0 {start + 8 * period + short + edge} {vdd} {start + 8 * period + period / 2} {vdd} {start + 8 * period + period / 2 + edge} 0
+ {start + 9 * period + short} 0 {start + 9 * period + short + edge} {vdd} {start + 9 * period + period / 2} {vdd} {start + 9 * period + period / 2 + edge} 0
+ {start + 10 * period + short} 0 {start + 10 * period + short + edge} {vdd} {start + 10 * period + period / 2} {vdd} {start + 10 * period + period / 2 + edge} 0
+ {start + 11 * period + short} 0 {start + 11 * period + short + edge} {vdd} {start + 11 * period + period / 2} {vdd} {start + 11 * period + period / 2 + edge} 0
+ {start + 12 * period + short} 0 {start + 12 * period + short + edge} {vdd} {start + 12 * period + period / 2} {vdd} {start + 12 * period + period / 2 + edge} 0
+ {start + 13 * period + short} 0 {start + 13 * period + short + edge} {vdd} {start + 13 * period + period / 2} {vdd} {start + 13 * period + period / 2 + edge} 0
+ {start + 14 * period + short} 0 {start + 14 * period + short + edge} {vdd} {start + 14 * period + period / 2} {vdd} {start + 14 * period + period / 2 + edge} 0
+ {start + 15 * period + short} 0 {start + 15 * period + short + edge} {vdd} {start + 15 * period + period / 2} {vdd} {start + 15 * period + period / 2 + edge} 0
+ {start + 16 * period + short} 0 {start + 16 * period + short + edge} {vdd} {start + 16 * period + period / 2} {vdd} {start + 16 * period + period / 2 + edge} 0
+ {start + 17 * period + short} 0 {start + 17 * period + short + edge} {vdd} {start + 17 * period + period / 2} {vdd} {start + 17 * period + period / 2 + edge} 0
+ {start + 18 * period + short} 0 {start + 18 * period + short + edge} {vdd} {start + 18 * period + period / 2} {vdd} {start + 18 * period + period / 2 + edge} 0
+ {start + 19 * period + short} 0 {start + 19 * period + short + edge} {vdd} {start + 19 * period + period / 2} {vdd} {start + 19 * period + period / 2 + edge} 0
+ {start + 20 * period + long} 0 {start + 20 * period + long + edge} {vdd})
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
* The step limit keeps ngspice's step from collapsing at an input edge: with 2 ns the first cut's
* run stopped at a sig edge with a step of 2.5e-21.
tran 1n 2.39u 0 0.2n

meas tran supply_v find v(vdd) at = 100n
let half = supply_v / 2
let weighted = (v(code_high) gt half) * 2^26
let bit = 0
while bit < 26
  let weighted = weighted + (v(code$&bit) gt half) * 2^bit
  let bit = bit + 1
end

* codes, 20 ns after each ready
let gate = 0
while gate < 20
  let rise = gate + 1
  meas tran ready_at when v(ready) = $&half rise = $&rise from = 1.3u
  let at = ready_at + 20n
  meas tran short_code$&gate find weighted at = $&at
  let gate = gate + 1
end
meas tran ready_at when v(ready) = $&half rise = 21 from = 1.3u
let at = ready_at + 20n
meas tran long_code find weighted at = $&at
.endc
.end
