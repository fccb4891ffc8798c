* Huaro logic in ngspice: huaro_cosim.vvp through d_cosim, with bridges
.subckt logic
+ clock reset_n enable test_mode digital_carry resettle log2_gates0 log2_gates1
+ log2_gates2 log2_gates3 settle_us0 settle_us1 settle_us2 settle_us3 settle_us4 settle_us5
+ settle_us6 settle_us7 wrap ready gate sample0 sample1 sample2
+ sample3 sample4 sample5 sample6 sample7 sample8 sample9 power_on
+ fast_settle ring_reset code_valid overflow code_high code0 code1 code2
+ code3 code4 code5 code6 code7 code8 code9 code10
+ code11 code12 code13 code14 code15 code16 code17 code18
+ code19 code20 code21 code22 code23 code24 code25

* The d_cosim vectors list the most significant bit first. code_high flags a code above 2^26 - 1.
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huaro_cosim.vvp"]
* One threshold at half the supply: a band between two thresholds reads as unknown, and the
* step from 0 to unknown to 1 is two rising edges to the logic.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

Ain [
+ clock reset_n enable test_mode digital_carry resettle log2_gates0 log2_gates1
+ log2_gates2 log2_gates3 settle_us0 settle_us1 settle_us2 settle_us3 settle_us4 settle_us5
+ settle_us6 settle_us7 wrap ready gate sample0 sample1 sample2
+ sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ ] [
+ d_clock d_reset_n d_enable d_test_mode d_digital_carry d_resettle d_log2_gates0 d_log2_gates1
+ d_log2_gates2 d_log2_gates3 d_settle_us0 d_settle_us1 d_settle_us2 d_settle_us3 d_settle_us4 d_settle_us5
+ d_settle_us6 d_settle_us7 d_wrap d_ready d_gate d_sample0 d_sample1 d_sample2
+ d_sample3 d_sample4 d_sample5 d_sample6 d_sample7 d_sample8 d_sample9
+ ] to_logic
Artl [
+ d_sample9 d_sample8 d_sample7 d_sample6 d_sample5 d_sample4 d_sample3 d_sample2
+ d_sample1 d_sample0 d_gate d_ready d_wrap d_settle_us7 d_settle_us6 d_settle_us5
+ d_settle_us4 d_settle_us3 d_settle_us2 d_settle_us1 d_settle_us0 d_log2_gates3 d_log2_gates2 d_log2_gates1
+ d_log2_gates0 d_resettle d_digital_carry d_test_mode d_enable d_reset_n d_clock
+ ] [
+ q_code25 q_code24 q_code23 q_code22 q_code21 q_code20 q_code19 q_code18
+ q_code17 q_code16 q_code15 q_code14 q_code13 q_code12 q_code11 q_code10
+ q_code9 q_code8 q_code7 q_code6 q_code5 q_code4 q_code3 q_code2
+ q_code1 q_code0 q_code_high q_overflow q_code_valid q_ring_reset q_fast_settle q_power_on
+ ] logic_rtl
Aout [
+ q_power_on q_fast_settle q_ring_reset q_code_valid q_overflow q_code_high q_code0 q_code1
+ q_code2 q_code3 q_code4 q_code5 q_code6 q_code7 q_code8 q_code9
+ q_code10 q_code11 q_code12 q_code13 q_code14 q_code15 q_code16 q_code17
+ q_code18 q_code19 q_code20 q_code21 q_code22 q_code23 q_code24 q_code25
+ ] [
+ power_on fast_settle ring_reset code_valid overflow code_high code0 code1
+ code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17
+ code18 code19 code20 code21 code22 code23 code24 code25
+ ] from_logic
.ends logic
