* toggle flop: positive-edge TSPC with keepers
.subckt prescaler_toggle clock reset reset_b state_b q q_b vdd vss

* sense stage: 1.5u pmos stack recharges sense inside half a 2.6 GHz period, the nmos only discharges
XMsp1 sense_x state_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMsp2 sense clock sense_x vdd sg13_lv_pmos w=1.5u l=0.13u
XMsn1 sense state_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* evaluate stage: the 2.5u stack discharges eval fast, the precharge pmos has a whole low phase
XMep eval clock vdd vdd sg13_lv_pmos w=1u l=0.13u
XMen1 eval sense eval_x vss sg13_lv_nmos w=2.5u l=0.13u
XMen2 eval_x clock vss vss sg13_lv_nmos w=2.5u l=0.13u

* state stage: drives the next bit's clock and the q inverter. The 2.4u stack includes reset_b so
* that a carry edge made by the clear cannot toggle the next bit while it is being cleared.
XMqp state_b eval vdd vdd sg13_lv_pmos w=4u l=0.13u
XMqn1 state_b clock state_x vss sg13_lv_nmos w=2.4u l=0.13u
XMqn2 state_x eval state_y vss sg13_lv_nmos w=2.4u l=0.13u
XMqn3 state_y reset_b vss vss sg13_lv_nmos w=2.4u l=0.13u

* outputs: q and q_b each drive a sampler input of about 9 to 17 fF
XMop q state_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XMon q state_b vss vss sg13_lv_nmos w=1.5u l=0.13u
XMobp q_b q vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMobn q_b q vss vss sg13_lv_nmos w=1.2u l=0.13u

* keepers: minimum width and long channels so that every toggle overrides them easily
XMkqp state_b q vdd vdd sg13_lv_pmos w=0.15u l=1u
XMkqn state_b q vss vss sg13_lv_nmos w=0.15u l=1u
XMeip eval_k eval vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMein eval_k eval vss vss sg13_lv_nmos w=0.15u l=0.13u
XMkep eval eval_k vdd vdd sg13_lv_pmos w=0.15u l=1u
XMken eval eval_k vss vss sg13_lv_nmos w=0.15u l=1u
XMsip sense_b sense vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMsin sense_b sense vss vss sg13_lv_nmos w=0.15u l=0.13u
XMksn sense sense_b vss vss sg13_lv_nmos w=0.15u l=1u

* clear: small, it has the whole clear pulse
XMrp state_b reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMrn eval reset clear_x vss sg13_lv_nmos w=0.5u l=0.13u
XMrc clear_x clock vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends prescaler_toggle

* stage 0 latch and three-bit ripple counter
.subckt prescaler stage_p stage_n gate reset q0 q0_b q1 q1_b q2 q2_b level0 level0_b wrap vdd vss

* latch window: unit inverters, the window closes two to three gate delays after the gate falls
XMd1p gate_d1 gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMd1n gate_d1 gate vss vss sg13_lv_nmos w=0.6u l=0.13u
XMd2p gate_d2 gate_d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd2n gate_d2 gate_d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd3p gate_d3 gate_d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMd3n gate_d3 gate_d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
Cgate_d2 gate_d2 vss 1f
Cgate_d3 gate_d3 vss 1f

* stage 0 inputs: sized so that level and level_b follow a 40 ps ring edge at the slow corner
XMsetpn level_b stage_p pull_p vss sg13_lv_nmos w=1.2u l=0.13u
XMsetpp level_b stage_p push_p vdd sg13_lv_pmos w=2.4u l=0.13u
XMfootp1 pull_p gate vss vss sg13_lv_nmos w=1.5u l=0.13u
XMfootp2 pull_p gate_d2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMheadp1 push_p gate_d1 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMheadp2 push_p gate_d3 vdd vdd sg13_lv_pmos w=3u l=0.13u

XMsetnn level stage_n pull_n vss sg13_lv_nmos w=1.2u l=0.13u
XMsetnp level stage_n push_n vdd sg13_lv_pmos w=2.4u l=0.13u
XMfootn1 pull_n gate vss vss sg13_lv_nmos w=1.5u l=0.13u
XMfootn2 pull_n gate_d2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XMheadn1 push_n gate_d1 vdd vdd sg13_lv_pmos w=3u l=0.13u
XMheadn2 push_n gate_d3 vdd vdd sg13_lv_pmos w=3u l=0.13u

* weak latch: holds level while the window is open, small so that stage 0 overrides it
XMlp level level_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMln level level_b vss vss sg13_lv_nmos w=0.2u l=0.13u
XMlbp level_b level vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMlbn level_b level vss vss sg13_lv_nmos w=0.2u l=0.13u

* hold latch: powered once the window closes, it resolves a mid-swing stage 0
XMrkp level level_b hold_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMrbkp level_b level hold_p vdd sg13_lv_pmos w=0.6u l=0.13u
XMrkn level level_b hold_n vss sg13_lv_nmos w=0.5u l=0.13u
XMrbkn level_b level hold_n vss sg13_lv_nmos w=0.5u l=0.13u
XMrhead1 hold_px gate vdd vdd sg13_lv_pmos w=2u l=0.13u
XMrhead2 hold_p gate_d2 hold_px vdd sg13_lv_pmos w=2u l=0.13u
XMrfoot1 hold_nx gate_d1 vss vss sg13_lv_nmos w=1u l=0.13u
XMrfoot2 hold_n gate_d3 hold_nx vss sg13_lv_nmos w=1u l=0.13u

* clear: only used with the ring stopped, so it only has to beat the hold and weak latches
XMlclr level reset vss vss sg13_lv_nmos w=0.4u l=0.13u

* level0 drivers: a light stage first, so that the stage 0 latch sees a small load. Bit 0 is
* clocked by level0 itself, so that the count and sampler 0 see the same edge.
XMd0p drive0_b level vdd vdd sg13_lv_pmos w=2u l=0.13u
XMd0n drive0_b level vss vss sg13_lv_nmos w=1u l=0.13u
XMd0bp drive0 level_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMd0bn drive0 level_b vss vss sg13_lv_nmos w=1u l=0.13u
XMl0p level0 drive0_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XMl0n level0 drive0_b vss vss sg13_lv_nmos w=2.4u l=0.13u
XMl0bp level0_b drive0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XMl0bn level0_b drive0 vss vss sg13_lv_nmos w=2.4u l=0.13u
* wire estimates
Clevel0 level0 vss 2f
Clevel0b level0_b vss 2f

* clear inverter: reset_b must fall sharply. While it is part-way down, the clear pmos of one
* bit already raises its carry and the series nmos of the next bit still conducts, so a slow
* edge lets the next bit toggle during the clear.
XMrbp reset_b reset vdd vdd sg13_lv_pmos w=3u l=0.13u
XMrbn reset_b reset vss vss sg13_lv_nmos w=1.5u l=0.13u
Xbit0 level0 reset reset_b carry0 q0 q0_b vdd vss prescaler_toggle
Xbit1 carry0 reset reset_b carry1 q1 q1_b vdd vss prescaler_toggle
Xbit2 carry1 reset reset_b carry2 q2 q2_b vdd vss prescaler_toggle
* wire estimates: carries are local, the count runs to the samplers
Ccarry0 carry0 vss 1f
Ccarry1 carry1 vss 1f
Cq0 q0 vss 1f
Cq0b q0_b vss 1f
Cq1 q1 vss 1f
Cq1b q1_b vss 1f
Cq2 q2 vss 1f
Cq2b q2_b vss 1f

* wrap: flag remembers that q2 was high since the clear, unit sizes since wrap only needs
* to beat the logic clock period
XMfp1 flag_x q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMfp2 flag flag_b flag_x vdd sg13_lv_pmos w=0.6u l=0.13u
XMfn1 flag q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMfn2 flag flag_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMfbp1 flag_bx reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMfbp2 flag_b flag flag_bx vdd sg13_lv_pmos w=0.6u l=0.13u
XMfbn1 flag_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XMfbn2 flag_b flag vss vss sg13_lv_nmos w=0.3u l=0.13u
XMwrp1 wrap_x q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwrp2 wrap_y flag wrap_x vdd sg13_lv_pmos w=1u l=0.13u
XMwrp3 wrap_b reset wrap_y vdd sg13_lv_pmos w=1u l=0.13u
XMwrn1 wrap_b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMwrn2 wrap_b flag vss vss sg13_lv_nmos w=0.3u l=0.13u
XMwrn3 wrap_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* wrap driver: a logic flop clock and a long wire
XMwop wrap wrap_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwon wrap wrap_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* wire estimate
Cwrap wrap vss 2f
.ends prescaler
