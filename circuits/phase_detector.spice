* phase_detector: rising-edge phase detector with blanking and test-mode gate
.subckt phase_detector sig ref test_mode test_window reset blank gate gate_b vdd vss

* Two static edge-triggered flops with D high (six-NAND type), one on sig and one on ref.
* The gate starts from the sig flop's latched output and stops from the ref flop's first stage
* (ref_set_b), which is enough because the ref edge clears both flops right after.
*
* Matching. The start path (sig_set_b, sig_q, the start trim, window_b, gate_mid) and the stop
* path (ref_set_b, the transmission gate, window_b, gate_mid) are eight times their earlier
* widths. Each gate's code carries the skew (stop delay minus start delay), so its random part adds
* once per gate.
* With 1u/1.5u devices the skew at the gate had a standard deviation of 17.6 ps at slow and 5.6 ps
* at fast over 20 mismatch samples of the detector alone (window_b's NAND3 and gate_mid the largest
* share); at eight times the width it is 5.1 and 3.1 ps (16 samples, trim 3.5u long), and the error
* per gate holds 0.2 LSB over the five mismatch samples at slow, with one of five over at fast
* (design notes, phase detector).

* sig flop: sig_set_b = NAND(sig_hold, sig, sig_clear_b)
* first stage 8u/12u for matching (see above); NMOS stacks 1.5x for three in series
XPs1a sig_set_b sig_hold vdd vdd sg13_lv_pmos w=8u l=0.13u
XPs1b sig_set_b sig vdd vdd sg13_lv_pmos w=8u l=0.13u
XPs1c sig_set_b sig_clear_b vdd vdd sg13_lv_pmos w=8u l=0.13u
XNs1a sig_set_b sig s1x vss sg13_lv_nmos w=12u l=0.13u ng=2
XNs1b s1x sig_hold s1y vss sg13_lv_nmos w=12u l=0.13u ng=2
XNs1c s1y sig_clear_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2
* sig_arm_b = NAND(sig_set_b, sig, sig_arm), off the timed path, near minimum
XPs2a sig_arm_b sig_set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPs2b sig_arm_b sig vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPs2c sig_arm_b sig_arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNs2a sig_arm_b sig s2x vss sg13_lv_nmos w=0.8u l=0.13u
XNs2b s2x sig_set_b s2y vss sg13_lv_nmos w=0.8u l=0.13u
XNs2c s2y sig_arm vss vss sg13_lv_nmos w=0.8u l=0.13u
* sig_arm = NAND(sig_arm_b, sig_clear_b), D tied high
XPs3a sig_arm sig_arm_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPs3b sig_arm sig_clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNs3a sig_arm sig_arm_b s3x vss sg13_lv_nmos w=0.8u l=0.13u
XNs3b s3x sig_clear_b vss vss sg13_lv_nmos w=0.8u l=0.13u
* sig_hold = NAND(sig_arm, sig_set_b)
XPs4a sig_hold sig_arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPs4b sig_hold sig_set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNs4a sig_hold sig_arm s4x vss sg13_lv_nmos w=0.8u l=0.13u
XNs4b s4x sig_set_b vss vss sg13_lv_nmos w=0.8u l=0.13u

* ref flop, the same sizes, so that start and stop see the same first stage
XPr1a ref_set_b ref_hold vdd vdd sg13_lv_pmos w=8u l=0.13u
XPr1b ref_set_b ref vdd vdd sg13_lv_pmos w=8u l=0.13u
XPr1c ref_set_b ref_clear_b vdd vdd sg13_lv_pmos w=8u l=0.13u
XNr1a ref_set_b ref r1x vss sg13_lv_nmos w=12u l=0.13u ng=2
XNr1b r1x ref_hold r1y vss sg13_lv_nmos w=12u l=0.13u ng=2
XNr1c r1y ref_clear_b vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XPr2a ref_arm_b ref_set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPr2b ref_arm_b ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPr2c ref_arm_b ref_arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNr2a ref_arm_b ref r2x vss sg13_lv_nmos w=0.8u l=0.13u
XNr2b r2x ref_set_b r2y vss sg13_lv_nmos w=0.8u l=0.13u
XNr2c r2y ref_arm vss vss sg13_lv_nmos w=0.8u l=0.13u
XPr3a ref_arm ref_arm_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPr3b ref_arm ref_clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNr3a ref_arm ref_arm_b r3x vss sg13_lv_nmos w=0.8u l=0.13u
XNr3b r3x ref_clear_b vss vss sg13_lv_nmos w=0.8u l=0.13u
XPr4a ref_hold ref_arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPr4b ref_hold ref_set_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNr4a ref_hold ref_arm r4x vss sg13_lv_nmos w=0.8u l=0.13u
XNr4b r4x ref_set_b vss vss sg13_lv_nmos w=0.8u l=0.13u

* load that matches sig_q's latch on ref_set_b, scaled with it
XPr5 ref_load ref_set_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XNr5 ref_load ref_set_b vss vss sg13_lv_nmos w=9.6u l=0.13u

* Self-timed clear. A ref edge clears the sig flop at once, and the ref flop only once sig_q is
* low, so the gate cannot glitch high while the two flops recover. The whole pulse lasts about
* seven gate delays, which is the band near 360 deg where a sig edge is lost.
* stopping = NOT ref_set_b, sized to clear both flops within two gate delays
XPd1 stopping ref_set_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNd1 stopping ref_set_b vss vss sg13_lv_nmos w=1u l=0.13u

* sig_clear_b = NOR(stopping, reset, blank), series PMOS 3u so the clear releases quickly
XPc1a sc1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u
XPc1b sc2 blank sc1 vdd sg13_lv_pmos w=3u l=0.13u
XPc1c sig_clear_b stopping sc2 vdd sg13_lv_pmos w=3u l=0.13u
XNc1a sig_clear_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XNc1b sig_clear_b blank vss vss sg13_lv_nmos w=0.5u l=0.13u
XNc1c sig_clear_b stopping vss vss sg13_lv_nmos w=1.5u l=0.13u

* ref_clear_b = NOT(reset OR (stopping AND sig_q_b)), one AOI stage
XPc2a rc1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u
XPc2b ref_clear_b stopping rc1 vdd sg13_lv_pmos w=3u l=0.13u
XPc2c ref_clear_b sig_q_b rc1 vdd sg13_lv_pmos w=3u l=0.13u
XNc2a ref_clear_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XNc2b ref_clear_b stopping c2x vss sg13_lv_nmos w=1.5u l=0.13u
XNc2c c2x sig_q_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* sig flop output latch: sig_q = NAND(sig_set_b, sig_q_b), sig_q_b = NAND(sig_q, sig_arm_b, sig_clear_b)
* sig_q drives the gate path, at eight times its earlier widths for matching. Its pull-up is
* half width, which delays the start, and ref_set_b carries a matching load. A weak pull-up is a
* poor fine trim, because its delay grows fast at the slow corner (in the first cut 0.45u instead
* of 0.6u moved a gate by 43 ps at slow), so the fine trim is the resistor below.
XPs5a sig_q sig_set_b vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XPs5b sig_q sig_q_b vdd vdd sg13_lv_pmos w=9.6u l=0.13u
XNs5a sig_q sig_set_b s5x vss sg13_lv_nmos w=9.6u l=0.13u
XNs5b s5x sig_q_b vss vss sg13_lv_nmos w=9.6u l=0.13u
XPs6a sig_q_b sig_q vdd vdd sg13_lv_pmos w=4u l=0.13u
XPs6b sig_q_b sig_arm_b vdd vdd sg13_lv_pmos w=4u l=0.13u
XPs6c sig_q_b sig_clear_b vdd vdd sg13_lv_pmos w=4u l=0.13u
XNs6a sig_q_b sig_q s6x vss sg13_lv_nmos w=6.4u l=0.13u
XNs6b s6x sig_arm_b s6y vss sg13_lv_nmos w=6.4u l=0.13u
XNs6c s6y sig_clear_b vss vss sg13_lv_nmos w=6.4u l=0.13u

* Stop trim: an always-on transmission gate in the stop path stands for the start path's extra
* inverter, so that start and stop reach the gate after the same delay; eight times its earlier size.
XNt2 ref_set_b vdd ref_trim vss sg13_lv_nmos w=4.8u l=0.13u
XPt2 ref_set_b vss ref_trim vdd sg13_lv_pmos w=9.6u l=0.13u

* Start trim: a poly resistor into the window gate's sig input delays the start; a poly
* resistor's delay moves less between corners than a gate's. 4u wide and 2u long (half a square)
* into the 8x window gate: the detector alone, loaded with 0.7 pF and 1.5 pF, then reads a skew
* (stop delay minus start delay) of -8.7, -17.7 and -10.2 ps at gate and -2.5, -4.6 and -7.6 ps at
* gate_b at tt, slow and fast, and gate_error reads -2, 0 and 0 LSB over its nineteen extra gates. 3.5u long
* read -1, -2 and -4 (design notes, phase detector). 4u wide so that its own mismatch stays small.
XRtrim sig_q sig_late vss rppd w=4u l=2u b=0

* window_b = NAND(sig_late, ref_trim, normal_mode), 8u/12u: it drives gate_mid with a sharp edge,
* since a slow edge turns gate_mid's threshold mismatch into time
XPw1a window_b sig_late vdd vdd sg13_lv_pmos w=8u l=0.13u
XPw1b window_b ref_trim vdd vdd sg13_lv_pmos w=8u l=0.13u
XPw1c window_b normal_mode vdd vdd sg13_lv_pmos w=8u l=0.13u
XNw1a window_b sig_late w1x vss sg13_lv_nmos w=12u l=0.13u ng=2
XNw1b w1x ref_trim w1y vss sg13_lv_nmos w=12u l=0.13u ng=2
XNw1c w1y normal_mode vss vss sg13_lv_nmos w=12u l=0.13u ng=2

* test-mode select, static during a gate, near minimum
XPm0 normal_mode test_mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNm0 normal_mode test_mode vss vss sg13_lv_nmos w=0.3u l=0.13u
* test_b = NAND(test_window, test_mode), 8u so that it drives gate_mid's 48u inputs as sharply as
* window_b does
XPm1a test_b test_window vdd vdd sg13_lv_pmos w=8u l=0.13u
XPm1b test_b test_mode vdd vdd sg13_lv_pmos w=8u l=0.13u
XNm1a test_b test_window m1x vss sg13_lv_nmos w=8u l=0.13u
XNm1b m1x test_mode vss vss sg13_lv_nmos w=8u l=0.13u
* gate_mid = NAND(window_b, test_b), 48u: large for matching, and a sharp edge into the driver
* taper, whose first stages keep their earlier sizes so that gate and gate_b stay aligned
XPm2a gate_mid window_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=5
XPm2b gate_mid test_b vdd vdd sg13_lv_pmos w=48u l=0.13u ng=5
XNm2a gate_mid window_b m2x vss sg13_lv_nmos w=48u l=0.13u ng=5
XNm2b m2x test_b vss vss sg13_lv_nmos w=48u l=0.13u ng=5

* Output split for the ring's gate switches (about 0.6 pF on gate and 1.5 pF on gate_b). The
* true side has four tapered inverters and the complement three larger ones, which gives about the
* same delay. Cross-coupled inverters then line up the two crossings.
XPo1 gate_1 gate_mid vdd vdd sg13_lv_pmos w=4u l=0.13u
XNo1 gate_1 gate_mid vss vss sg13_lv_nmos w=2u l=0.13u
XPo2 gate_2 gate_1 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2
XNo2 gate_2 gate_1 vss vss sg13_lv_nmos w=9u l=0.13u
XPo3 gate_3 gate_2 vdd vdd sg13_lv_pmos w=80u l=0.13u ng=8
XNo3 gate_3 gate_2 vss vss sg13_lv_nmos w=40u l=0.13u ng=4
XPo4 gate gate_3 vdd vdd sg13_lv_pmos w=256u l=0.13u ng=32
XNo4 gate gate_3 vss vss sg13_lv_nmos w=128u l=0.13u ng=16
XPb1 gate_b1 gate_mid vdd vdd sg13_lv_pmos w=14u l=0.13u ng=2
XNb1 gate_b1 gate_mid vss vss sg13_lv_nmos w=7u l=0.13u
XPb2 gate_b2 gate_b1 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=8
XNb2 gate_b2 gate_b1 vss vss sg13_lv_nmos w=48u l=0.13u ng=4
XPb3 gate_b gate_b2 vdd vdd sg13_lv_pmos w=512u l=0.13u ng=64
XNb3 gate_b gate_b2 vss vss sg13_lv_nmos w=256u l=0.13u ng=32
XPx1 gate gate_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
XNx1 gate gate_b vss vss sg13_lv_nmos w=16u l=0.13u ng=2
XPx2 gate_b gate vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
XNx2 gate_b gate vss vss sg13_lv_nmos w=16u l=0.13u ng=2

* wire estimates
Cw_sig sig vss 3f
Cw_ref ref vss 3f
Cw_mid gate_mid vss 2f
.ends phase_detector
