Hold at 500 kHz: two 18 deg gates against one 36 deg gate, squares at the phase detector

.include circuits/tdc.spice
.include benches/logic.inc

.param edge = 100p
.param short = 100n
.param long = 200n

* The supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0 has every
* latch unpowered and well defined.
Vdd vdd 0 pwl(0 0 20n {vdd})

* squares through 100 ohm; sig rises at 1.5 us + 2k us, ref follows by 100 ns twice, then by 200 ns
Vsig sig_src 0 pulse(0 {vdd} 1.5u {edge} {edge} {1u - edge} 2u)
Vref ref_src 0 pwl(0 0
+ {1.5u + short} 0 {1.5u + short + edge} {vdd} {2.5u + short} {vdd} {2.5u + short + edge} 0
+ {3.5u + short} 0 {3.5u + short + edge} {vdd} {4.5u + short} {vdd} {4.5u + short + edge} 0
+ {5.5u + long} 0 {5.5u + long + edge} {vdd})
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
tran 1n 5.75u 0 2n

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
meas tran short_code0 find weighted at = $&at
meas tran ready2 when v(ready) = $&half rise = 2 from = 1.3u
let at = ready2 + 20n
meas tran short_code1 find weighted at = $&at
meas tran ready3 when v(ready) = $&half rise = 3 from = 1.3u
let at = ready3 + 20n
meas tran long_code find weighted at = $&at

.endc
.end
