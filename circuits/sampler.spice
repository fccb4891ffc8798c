* sampler: StrongARM comparator with a NAND set-reset latch (17 devices).
* clock low: precharge, out and out_b hold the last decision. clock high: out = (in_p > in_n).
* The clock is the sample clock, which stays high from its rising edge until the next gate, so the
* comparator needs no self-timed stop: once regenerated, no path from vdd to vss conducts.
.subckt sampler in_p in_n clock out out_b vdd vss

* input pair: 2u/0.3u is the load the ring was characterised with; 0.6 um2 gives a few mV of
* offset, small against the near-rail levels of every stage but the one caught in transition
XMinp side_p in_p tail vss sg13_lv_nmos w=2u l=0.3u
XMinn side_n in_n tail vss sg13_lv_nmos w=2u l=0.3u
* tail switch: resolves in a few hundred ps, well inside the 1.5 ns before ready
XMtail tail clock vss vss sg13_lv_nmos w=2u l=0.13u

* regenerative pair, minimum length for speed, half the input width to keep kickback low
XMlnp latch_p latch_n side_p vss sg13_lv_nmos w=1u l=0.13u
XMlnn latch_n latch_p side_n vss sg13_lv_nmos w=1u l=0.13u
XMlpp latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlpn latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge of both outputs and both inner nodes, so no memory of the last decision is left
XMrlp latch_p clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrln latch_n clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrsp side_p clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrsn side_n clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* tail precharge, so that no node floats and follows the running ring through the input pair
XMrt tail clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* NAND set-reset latch: out = NAND(latch_p, out_b), out_b = NAND(latch_n, out); both inputs high
* in precharge holds. Unit sizes: it drives one logic input and a short wire.
XMop1 out latch_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMop2 out out_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMon1 out latch_p out_x vss sg13_lv_nmos w=0.6u l=0.13u
XMon2 out_x out_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMobp1 out_b latch_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMobp2 out_b out vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMobn1 out_b latch_n out_bx vss sg13_lv_nmos w=0.6u l=0.13u
XMobn2 out_bx out vss vss sg13_lv_nmos w=0.6u l=0.13u

* wire estimates: latch nodes symmetric and short, outputs run to the logic
Cw_latch_p latch_p vss 1f
Cw_latch_n latch_n vss 1f
Cw_out out vss 3f
Cw_out_b out_b vss 3f
.ends sampler
