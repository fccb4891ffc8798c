* tdc: phase detector, gated ring, prescaler, samplers and their clock
.subckt tdc sig ref test_mode test_window ring_reset digital_carry vbn vbp gate ready wrap
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 vdd vss
Xdetector sig ref test_mode test_window ring_reset blank gate gate_b vdd vss phase_detector
Xring gate gate_b clear vbn vbp p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 vdd vss ring
Xprescaler p0 n0 gate clear q0 q0_b q1 q1_b q2 q2_b level0 level0_b wrap vdd vss prescaler
Xclock gate digital_carry ring_reset sample ready blank clear vdd vss sample_clock
Xsampler0 level0 level0_b sample sample0 sample0_b vdd vss sampler
Xsampler1 p1 n1 sample sample1 sample1_b vdd vss sampler
Xsampler2 p2 n2 sample sample2 sample2_b vdd vss sampler
Xsampler3 p3 n3 sample sample3 sample3_b vdd vss sampler
Xsampler4 p4 n4 sample sample4 sample4_b vdd vss sampler
Xsampler5 p5 n5 sample sample5 sample5_b vdd vss sampler
Xsampler6 p6 n6 sample sample6 sample6_b vdd vss sampler
Xsampler7 q0 q0_b sample sample7 sample7_b vdd vss sampler
Xsampler8 q1 q1_b sample sample8 sample8_b vdd vss sampler
Xsampler9 q2 q2_b sample sample9 sample9_b vdd vss sampler
.ends tdc
