Digital carry over a 197 us off time: clear stays at the supply and holds the ring in reset until the next gate

.param edge = 100p
.param first = 500n
.param off = 197u

* Two 10 ns gates, squares straight from the sources at the phase detector, 197 us apart: the off time of
* one 5 kHz period at 355 deg. digital_carry is high, so the clear that follows the first read must
* hold the ring's nodes at their reset levels until the second gate rises.
Vsig sig 0 pwl(0 0 {first} 0 {first + edge} {vdd} {first + 100n} {vdd} {first + 100n + edge} 0
+ {first + off} 0 {first + off + edge} {vdd} {first + off + 100n} {vdd} {first + off + 100n + edge} 0)
Vref ref 0 pwl(0 0 {first + 10n} 0 {first + 10n + edge} {vdd} {first + 100n} {vdd} {first + 100n + edge} 0
+ {first + off + 10n} 0 {first + off + 10n + edge} {vdd} {first + off + 100n} {vdd} {first + off + 100n + edge} 0)
Vtm test_mode 0 0
Vtw test_window 0 0
Vdc digital_carry 0 {vdd}
Vrst ring_reset 0 pwl(0 {vdd} 100n {vdd} {100n + edge} 0)
* ring_bias is enabled at 150 ns, once the supply is up, as the logic's power_on does after reset
Venable enable 0 pwl(0 0 150n 0 {150n + edge} {vdd})
* supply up from 0 V in the first 20 ns, for a well-defined operating point
Vdd vdd 0 pwl(0 0 20n {vdd})

Xbias enable vbn vbp vdd 0 ring_bias
Xdetector sig ref test_mode test_window ring_reset blank gate gate_b vdd 0 phase_detector
Xring gate gate_b clear vbn vbp p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 vdd 0 ring
Xprescaler p0 n0 gate clear q0 q0_b q1 q1_b q2 q2_b level0 level0_b wrap vdd 0 prescaler
Xclock gate digital_carry ring_reset sample ready blank clear vdd 0 sample_clock
* the ten samplers' clock and input gates as loads
XLs sample 0 0 0 sg13_lv_nmos w=1.5u l=0.13u m=10
XLp sample vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=20

* The ring idles for all but 20 ns, so the step is left free in the off time. The deck has no
* XSPICE device, so it sets the truncation tolerance that the co-simulated benches run at; at the
* analog default (7) the time step collapsed in the supply ramp at slow.
.options trtol=1
.tran 1n {first + off + 1u} 0 {off / 1000}
.save v(vdd) v(gate) v(clear) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(q0) v(q1) v(q2)
.control
run
meas tran supply_v find v(vdd) at = 100n
let half = supply_v / 2
meas tran gate_fall when v(gate) = $&half fall = 1
meas tran gate_rise2 when v(gate) = $&half rise = 2
* from 20 ns after the first read to 5 ns before the second gate rises, ahead of its sig edge
let from = gate_fall + 20n
let to = gate_rise2 - 5n
meas tran clear_min min v(clear) from = $&from to = $&to
let clear_droop_mv = (supply_v - clear_min) * 1000
* each ring node's distance from its reset level just before the second gate
meas tran p0_end find v(p0) at = $&to
meas tran p1_end find v(p1) at = $&to
meas tran p2_end find v(p2) at = $&to
meas tran p3_end find v(p3) at = $&to
meas tran p4_end find v(p4) at = $&to
meas tran p5_end find v(p5) at = $&to
meas tran p6_end find v(p6) at = $&to
meas tran n0_end find v(n0) at = $&to
meas tran n1_end find v(n1) at = $&to
meas tran n2_end find v(n2) at = $&to
meas tran n3_end find v(n3) at = $&to
meas tran n4_end find v(n4) at = $&to
meas tran n5_end find v(n5) at = $&to
meas tran n6_end find v(n6) at = $&to
let worst = p0_end
let worst = max(worst, p2_end)
let worst = max(worst, p4_end)
let worst = max(worst, p6_end)
let worst = max(worst, n1_end)
let worst = max(worst, n3_end)
let worst = max(worst, n5_end)
let worst = max(worst, supply_v - p1_end)
let worst = max(worst, supply_v - p3_end)
let worst = max(worst, supply_v - p5_end)
let worst = max(worst, supply_v - n0_end)
let worst = max(worst, supply_v - n2_end)
let worst = max(worst, supply_v - n4_end)
let worst = max(worst, supply_v - n6_end)
let ring_offset_mv = worst * 1000
echo "clear_droop_mv = $&clear_droop_mv"
echo "ring_offset_mv = $&ring_offset_mv"
.endc
.end
