* sampler: StrongARM latch, nine devices, read at ready while the clock is still high
.subckt sampler in_p in_n clock out out_b vdd vss

* The latch nodes are the outputs. out stays high when in_p is above in_n, and both are high in
* precharge. There is no set-reset latch behind them, because the clock stays high from the read
* until the next gate starts and blank keeps that gate from starting before ready.

* input pair: a small gate keeps the ring's node load low; offset of about 10 mV matters only for
* the stage caught in transition, which slews about 30 mV/ps
XMinp side_p in_p tail vss sg13_lv_nmos w=1u l=0.13u
XMinn side_n in_n tail vss sg13_lv_nmos w=1u l=0.13u
XMtail tail clock vss vss sg13_lv_nmos w=1.5u l=0.13u

* regeneration
XMlnp out_b out side_p vss sg13_lv_nmos w=0.6u l=0.13u
XMlnn out out_b side_n vss sg13_lv_nmos w=0.6u l=0.13u
XMlpp out_b out vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMlpn out out_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* precharge of the outputs only; the inner nodes charge to about vdd - Vt through the latch NMOS,
* alike on both sides, so no memory of the last decision is left
XMrp out_b clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrn out clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* wire estimates: both outputs run to the logic
Cw_out out vss 3f
Cw_out_b out_b vss 3f
.ends sampler
