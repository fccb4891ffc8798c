* sample_clock: sampler strobe, ready, blank and clear timed from the gate's falling edge
.subckt sample_clock gate digital_carry reset sample ready blank clear vdd vss

* The delays are long-channel inverter pairs. Only rising edges are delayed: every output falls
* within a few gate delays of the gate rising, so a new gate always finds them low.

* off = NOT gate
XPi0 off gate vdd vdd sg13_lv_pmos w=1u l=0.13u
XNi0 off gate vss vss sg13_lv_nmos w=0.5u l=0.13u

* About 2.8 ns at tt and 3.3 ns at slow, eight long-channel stages. The prescaler's stage 0 latch
* can take 2.5 ns at slow to resolve a stage caught mid-swing, and its ripple 0.9 ns, so sample
* waits for both.
XPa1 a1 off vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa1 a1 off vss vss sg13_lv_nmos w=0.3u l=0.8u
XPa2 a2 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa2 a2 a1 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPa3 a3 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa3 a3 a2 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPa4 a4 a3 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa4 a4 a3 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPa5 a5 a4 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa5 a5 a4 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPa6 a6 a5 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa6 a6 a5 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPa7 a7 a6 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa7 a7 a6 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPa8 a8 a7 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNa8 a8 a7 vss vss sg13_lv_nmos w=0.3u l=0.8u
* sample = off AND a8, driving ten sampler clocks
XPs1a sample_b off vdd vdd sg13_lv_pmos w=1u l=0.13u
XPs1b sample_b a8 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNs1a sample_b off s1x vss sg13_lv_nmos w=1u l=0.13u
XNs1b s1x a8 vss vss sg13_lv_nmos w=1u l=0.13u
XPs2 sample sample_b vdd vdd sg13_lv_pmos w=6u l=0.13u
XNs2 sample sample_b vss vss sg13_lv_nmos w=3u l=0.13u

* 1.5 ns delay, four long-channel stages
XPb1 b1 sample vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNb1 b1 sample vss vss sg13_lv_nmos w=0.3u l=0.8u
XPb2 b2 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNb2 b2 b1 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPb3 b3 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNb3 b3 b2 vss vss sg13_lv_nmos w=0.3u l=0.8u
XPb4 b4 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XNb4 b4 b3 vss vss sg13_lv_nmos w=0.3u l=0.8u

* ready = sample AND b4
XPr1a ready_b sample vdd vdd sg13_lv_pmos w=1u l=0.13u
XPr1b ready_b b4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNr1a ready_b sample r1x vss sg13_lv_nmos w=1u l=0.13u
XNr1b r1x b4 vss vss sg13_lv_nmos w=1u l=0.13u
XPr2 ready ready_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNr2 ready ready_b vss vss sg13_lv_nmos w=1u l=0.13u

* blank = NOR(gate, ready)
XPk1 k1 gate vdd vdd sg13_lv_pmos w=2u l=0.13u
XPk2 blank ready k1 vdd sg13_lv_pmos w=2u l=0.13u
XNk1 blank gate vss vss sg13_lv_nmos w=0.5u l=0.13u
XNk2 blank ready vss vss sg13_lv_nmos w=0.5u l=0.13u

* short delay after ready
XPc1 c1 ready vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XNc1 c1 ready vss vss sg13_lv_nmos w=0.3u l=0.5u
XPc2 c2 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XNc2 c2 c1 vss vss sg13_lv_nmos w=0.3u l=0.5u

* In digital carry the clear holds from just after ready until the gate rises, so a cleared ring
* never floats through a long off time. hold_b = NAND(digital_carry, c2, off)
XPh1a hold_b digital_carry vdd vdd sg13_lv_pmos w=1u l=0.13u
XPh1b hold_b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XPh1c hold_b off vdd vdd sg13_lv_pmos w=1u l=0.13u
XNh1a hold_b off h1x vss sg13_lv_nmos w=1.5u l=0.13u
XNh1b h1x c2 h1y vss sg13_lv_nmos w=1.5u l=0.13u
XNh1c h1y digital_carry vss vss sg13_lv_nmos w=1.5u l=0.13u

* clear = reset OR hold
XPq0 reset_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u
XNq0 reset_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XPq1a clear hold_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XPq1b clear reset_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XNq1a clear hold_b q1x vss sg13_lv_nmos w=3u l=0.13u
XNq1b q1x reset_b vss vss sg13_lv_nmos w=3u l=0.13u

* wire estimates
Cw_sample sample vss 10f
Cw_clear clear vss 8f
Cw_blank blank vss 3f
.ends sample_clock
