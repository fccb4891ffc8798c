* toggle flop: positive-edge TSPC with keepers
.subckt prescaler_toggle clock state_b q eval vdd vss

* The state node is q_b itself and also the next bit's clock, so the flop has no q_b inverter.
* A held-low sense and a held-low eval have no keeper. Their pull-downs are made to outleak the
* clocked PMOS instead, which holds them for 2 us at fast and 85 C.

* sense
XMsp1 sense_x state_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ recharges sense in a clock low phase
XMsp2 sense clock sense_x vdd sg13_lv_pmos w=1u l=0.3u $ long to leak less than XMsn
XMsn sense state_b vss vss sg13_lv_nmos w=1u l=0.13u $ outleaks XMsp2

* evaluate
XMep eval clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ precharges eval in a clock low phase at slow
XMen1 eval sense eval_x vss sg13_lv_nmos w=2u l=0.13u $ ripple path, outleaks XMep
XMen2 eval_x clock vss vss sg13_lv_nmos w=2u l=0.13u $ ripple path

* state
XMqp state_b eval vdd vdd sg13_lv_pmos w=3u l=0.13u $ ripple path, drives the next bit's clock
XMqn1 state_b clock state_x vss sg13_lv_nmos w=1u l=0.13u $ 0.6u missed counts at slow
XMqn2 state_x eval vss vss sg13_lv_nmos w=1u l=0.13u $ as XMqn1

* q
XMop q state_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one sampler input
XMon q state_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ one sampler input

* keepers
XMkqp state_b q vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ holds state_b, raises q0_b in a clear
XMkqn state_b q vss vss sg13_lv_nmos w=0.15u l=0.5u $ holds state_b with the clock low
XMke eval state_b vdd vdd sg13_lv_pmos w=0.15u l=1u $ holds a high eval with the clock high
.ends prescaler_toggle

* stage 0 latch and three-bit ripple counter
.subckt prescaler stage_p stage_n gate reset q0 q0_b q1 q1_b q2 q2_b level0 level0_b wrap vdd vss

* window
* Both inverters are skewed, so the inputs connect quickly when the gate rises and disconnect two
* inverter delays after it falls. With even inverters a ring restarted mid-edge at slow finished its
* edge before the latch opened, and level0 missed the first count.
XMw1p gate_d gate vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ slow rise, late close
XMw1n gate_d gate vss vss sg13_lv_nmos w=1u l=0.13u $ fast fall, early open
XMw2p window gate_d vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast rise, early open
XMw2n window gate_d vss vss sg13_lv_nmos w=0.6u l=0.13u $ slow fall, late close

* stage 0 inputs
XMipn level_b stage_p foot vss sg13_lv_nmos w=0.5u l=0.13u $ about 3 fF on the stage node with XMipp
XMipp level_b stage_p head vdd sg13_lv_pmos w=1u l=0.13u $ as XMipn
XMinn level stage_n foot vss sg13_lv_nmos w=0.5u l=0.13u $ as XMipn
XMinp level stage_n head vdd sg13_lv_pmos w=1u l=0.13u $ as XMipn
XMfoot foot window vss vss sg13_lv_nmos w=2u l=0.13u $ wide so the latch follows the ring at slow
XMhead head gate_d vdd vdd sg13_lv_pmos w=4u l=0.13u $ as XMfoot

* latch
* While the gate is high the latch runs from the weak head and foot, which sets the hysteresis
* (0.42 to 0.86 V differential at mid-supply). The strong switches make it a full latch once
* the gate falls, while the inputs still drive it for two gate delays.
XMlp level level_b latch_head vdd sg13_lv_pmos w=1.5u l=0.13u $ fast enough at slow, open and closed
XMln level level_b latch_foot vss sg13_lv_nmos w=0.7u l=0.13u $ as XMlp
XMlbp level_b level latch_head vdd sg13_lv_pmos w=1.5u l=0.13u $ as XMlp
XMlbn level_b level latch_foot vss sg13_lv_nmos w=0.7u l=0.13u $ as XMlp
XMlhs latch_head gate vdd vdd sg13_lv_pmos w=4u l=0.13u $ on as soon as the gate falls
XMlhw latch_head vss vdd vdd sg13_lv_pmos w=0.2u l=0.13u $ hysteresis, with XMlfw
XMlfs latch_foot gate_d vss vss sg13_lv_nmos w=2u l=0.13u $ on one gate delay after the fall
XMlfw latch_foot vdd vss vss sg13_lv_nmos w=0.15u l=0.2u $ hysteresis, with XMlhw
XMlclr level reset vss vss sg13_lv_nmos w=1.5u l=0.13u $ overrides the closed latch's 1.5u PMOS

* level0
* The first inverter trips above the latch's metastable level, so level0 stays low until the latch
* has decided and rises at most once after the gate falls.
XMl0bp level0_b level vdd vdd sg13_lv_pmos w=1u l=0.13u $ high trip, with XMl0bn
XMl0bn level0_b level vss vss sg13_lv_nmos w=0.4u l=0.13u $ high trip
XMl0p level0 level0_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ bit 0 clock and sampler 0
XMl0n level0 level0_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ bit 0 clock and sampler 0
* wire estimates
Clevel0 level0 vss 2f
Clevel0b level0_b vss 2f

* counter
* A clear holds q0 low and lets the keeper raise q0_b, so it must last 2 ns at slow. Bits 1 and 2
* see their clock rise during the clear, so their eval is pulled low to stop a toggle.
Xbit0 level0 q0_b q0 eval0 vdd vss prescaler_toggle
Xbit1 q0_b q1_b q1 eval1 vdd vss prescaler_toggle
Xbit2 q1_b q2_b q2 eval2 vdd vss prescaler_toggle
XMclr0 q0 reset vss vss sg13_lv_nmos w=1u l=0.13u $ overrides the 0.6u q pull-up
XMclr1 eval1 reset vss vss sg13_lv_nmos w=1u l=0.13u $ overrides the 0.6u precharge
XMclr2 eval2 reset vss vss sg13_lv_nmos w=1u l=0.13u $ overrides the 0.6u precharge
* wire estimates: the count runs to the samplers
Cq0 q0 vss 1f
Cq0b q0_b vss 1f
Cq1 q1 vss 1f
Cq1b q1_b vss 1f
Cq2 q2 vss 1f
Cq2b q2_b vss 1f

* wrap
* armed is set when q2 rises and cleared by the clear, so wrap = NAND(armed, q2_b) stays high
* through a clear and after it, and falls only when the count goes from 7 to 0.
XMas armed q2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ beats the 0.15u keeper
XMac armed reset vss vss sg13_lv_nmos w=1u l=0.13u $ clears armed before q2_b rises in a clear
XMabp armed_b armed vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ keeper loop only
XMabn armed_b armed vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeper loop only
XMakp armed armed_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u $ weak, overridden by XMas and XMac
XMakn armed armed_b vss vss sg13_lv_nmos w=0.15u l=0.5u $ weak, overridden by XMas and XMac
XMwp1 wrap armed vdd vdd sg13_lv_pmos w=1u l=0.13u $ a logic flop clock and a long wire
XMwp2 wrap q2_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XMwp1
XMwn1 wrap armed wrap_x vss sg13_lv_nmos w=1u l=0.13u $ as XMwp1
XMwn2 wrap_x q2_b vss vss sg13_lv_nmos w=1u l=0.13u $ as XMwp1
* wire estimate
Cwrap wrap vss 2f
.ends prescaler
