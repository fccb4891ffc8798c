Gate error at 5 MHz: five 4 ns gates against one 20 ns gate, squares at the phase detector

.include circuits/tdc.spice
.include benches/logic.inc

.param edge = 100p
.param short = 4n
.param long = 20n

* The supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0 has every
* latch unpowered and well defined.
Vdd vdd 0 pwl(0 0 20n {vdd})

* squares through 100 ohm; sig rises every 200 ns from 1.5 us, ref follows by 4 ns five times,
* then by 20 ns
Vsig sig_src 0 pulse(0 {vdd} 1.5u {edge} {edge} {100n - edge} 200n)
Vref ref_src 0 pwl(0 0
+ {1.5u + short} 0 {1.5u + short + edge} {vdd} {1.6u + short} {vdd} {1.6u + short + edge} 0
+ {1.7u + short} 0 {1.7u + short + edge} {vdd} {1.8u + short} {vdd} {1.8u + short + edge} 0
+ {1.9u + short} 0 {1.9u + short + edge} {vdd} {2.0u + short} {vdd} {2.0u + short + edge} 0
+ {2.1u + short} 0 {2.1u + short + edge} {vdd} {2.2u + short} {vdd} {2.2u + short + edge} 0
+ {2.3u + short} 0 {2.3u + short + edge} {vdd} {2.4u + short} {vdd} {2.4u + short + edge} 0
+ {2.5u + long} 0 {2.5u + long + edge} {vdd})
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

.options method=gear
.save v(vdd) v(sig) v(ref) v(ready) v(gate) v(code_high)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18)
+ v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25)

.control
* The step limit keeps ngspice's step from collapsing at an input edge: with 2 ns the run
* stopped at 2.3 us with a step of 2.5e-21.
tran 1n 2.67u 0 0.2n
rusage time

meas tran supply_v find v(vdd) at = 100n
let half = supply_v / 2
let weighted = (v(code_high) gt half) * 2^26
let bit = 0
while bit < 26
  let weighted = weighted + (v(code$&bit) gt half) * 2^bit
  let bit = bit + 1
end

* codes, 100 ns after each ready
meas tran ready1 when v(ready) = $&half rise = 1 from = 1.3u
let at = ready1 + 100n
meas tran short_code0 find weighted at = $&at
meas tran ready2 when v(ready) = $&half rise = 2 from = 1.3u
let at = ready2 + 100n
meas tran short_code1 find weighted at = $&at
meas tran ready3 when v(ready) = $&half rise = 3 from = 1.3u
let at = ready3 + 100n
meas tran short_code2 find weighted at = $&at
meas tran ready4 when v(ready) = $&half rise = 4 from = 1.3u
let at = ready4 + 100n
meas tran short_code3 find weighted at = $&at
meas tran ready5 when v(ready) = $&half rise = 5 from = 1.3u
let at = ready5 + 100n
meas tran short_code4 find weighted at = $&at
meas tran ready6 when v(ready) = $&half rise = 6 from = 1.3u
let at = ready6 + 100n
meas tran long_code find weighted at = $&at

* the phase detector's start and stop delays, from the input crossings to the gate's
meas tran sig_edge when v(sig) = $&half rise = 1 from = 1.4u
meas tran gate_rise when v(gate) = $&half rise = 1 from = 1.4u
meas tran ref_edge when v(ref) = $&half rise = 1 from = 1.4u
meas tran gate_fall when v(gate) = $&half fall = 1 from = 1.4u
let start_ps = (gate_rise - sig_edge) * 1e12
let stop_ps = (gate_fall - ref_edge) * 1e12
echo "start_ps = $&start_ps"
echo "stop_ps = $&stop_ps"
.endc
.end
