Simulation cost of the running ring: one 4 ns and one 16 ns gate of the tdc, squares at the phase detector

.include circuits/tdc.spice
.include benches/logic.inc

.param edge = 100p
.param short = 4n
.param long = 16n
.param first = 1.5u
.param second = 1.7u

* The supply comes up from 0 V in the first 20 ns, so that the operating point at t = 0 has every
* latch unpowered and well defined.
Vdd vdd 0 pwl(0 0 20n {vdd})

* squares through 100 ohm; ref follows sig by 4 ns at 1.5 us and by 16 ns at 1.7 us
Vsig sig_src 0 pwl(0 0
+ {first} 0 {first + edge} {vdd} {first + 50n} {vdd} {first + 50n + edge} 0
+ {second} 0 {second + edge} {vdd} {second + 50n} {vdd} {second + 50n + edge} 0)
Vref ref_src 0 pwl(0 0
+ {first + short} 0 {first + short + edge} {vdd} {first + 50n} {vdd} {first + 50n + edge} 0
+ {second + long} 0 {second + long + edge} {vdd} {second + 50n} {vdd} {second + 50n + edge} 0)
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

.save v(vdd) v(ready) v(gate) v(code_high) v(xtdc.p0)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18)
+ v(code19) v(code20) v(code21) v(code22) v(code23) v(code24) v(code25)

.control
* PSP instances, counted by the post step from ngspice's own expansion of the netlist
listing expand

* Newton iterations are read at the edges of each gate's window (from 0.5 ns before the sig edge
* to 1.5 ns after the ref edge), so the ring's cost is taken apart from the idle time. The times
* repeat the parameters above, which .control cannot read.
let first = 1.5u
let second = 1.7u
let short = 4n
let long = 16n
echo "cost_window_start"
let mark = first - 0.5n
stop when time > $&mark
tran 1n 1.9u 0 0.2n
rusage traniter
delete all
let mark = first + short + 1.5n
stop when time > $&mark
resume
rusage traniter
delete all
let mark = second - 0.5n
stop when time > $&mark
resume
rusage traniter
delete all
let mark = second + long + 1.5n
stop when time > $&mark
resume
rusage traniter
delete all
resume
echo "cost_window_end"
rusage all

let ring_ns = (short + long) * 1e9
echo "ring_ns = $&ring_ns"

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
meas tran short_code find weighted at = $&at
meas tran ready2 when v(ready) = $&half rise = 2 from = 1.3u
let at = ready2 + 100n
meas tran long_code find weighted at = $&at

* ring period over 20 periods of stage 0 inside the long gate
let from = second + 2n
meas tran p0_first when v(xtdc.p0) = $&half rise = 1 from = $&from
meas tran p0_last when v(xtdc.p0) = $&half rise = 21 from = $&from
let ring_period_ps = (p0_last - p0_first) / 20 * 1e12
echo "ring_period_ps = $&ring_period_ps"
.endc
.end
