* sample_clock: sampler strobe, ready, blank and clear timed from the gate's falling edge
.subckt sample_clock gate digital_carry reset sample ready blank clear vdd vss

* off = NOT gate
XPoff off gate vdd vdd sg13_lv_pmos w=6u l=0.13u $ feeds two ramps, blank and the sample stack with little droop
XNoff off gate vss vss sg13_lv_nmos w=2u l=0.13u $ empties the resistor tops within a gate delay

* sample delay
* The resistor sits only in the charging path and a switch empties the ramp, so a 0.2 ns gate
* resets it as fully as a long one. The same holds for the other two ramps.
XRread off read_ramp vss rppd w=0.5u l=70u b=0 $ 36 kohm, sets the sample rise, 2.26 ns at slow with fast passives
XCread read_ramp vss cap_cmim w=5.2u l=5.2u $ 41 fF, most of the node
XNread_reset read_ramp gate vss vss sg13_lv_nmos w=5u l=0.13u $ empties the ramp within a 0.2 ns gate at slow
XPread_b read_b read_ramp vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives 11 um of gates with a threshold near mid-supply
XNread_b read_b read_ramp vss vss sg13_lv_nmos w=1.5u l=0.13u $ half the PMOS

* ready delay
* The ramp is held empty until read_b falls, so ready counts from the sample rise.
XRready off ready_ramp vss rppd w=0.5u l=107u b=0 $ 56 kohm, 2.5 ns from sample to ready at typical
XCready ready_ramp vss cap_cmim w=5.2u l=5.2u $ 41 fF
XNready_hold ready_ramp read_b vss vss sg13_lv_nmos w=3u l=0.13u $ holds the ramp against 22 uA and drops ready within 0.3 ns of the gate rising
XPready_b ready_b ready_ramp vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ small load on the ramp, drives the ready inverter
XNready_b ready_b ready_ramp vss vss sg13_lv_nmos w=0.75u l=0.13u $ half the PMOS
XPready ready ready_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ supplies the precharge resistor as well as the logic clock
XNready ready ready_b vss vss sg13_lv_nmos w=2u l=0.13u $ half the PMOS

* precharge delay, from ready
XRprecharge ready precharge_ramp vss rppd w=0.5u l=28u b=0 $ 15 kohm, 0.71 ns from ready to the sample fall at typical
XCprecharge precharge_ramp vss cap_cmim w=3.6u l=3.6u $ 19 fF, the gates of its three readers add to it
XNprecharge_reset precharge_ramp gate vss vss sg13_lv_nmos w=3u l=0.13u $ empties the ramp within a 0.2 ns gate, which drops clear and lets blank rise

* The precharge ramp is read three times. The sample stage has the lowest threshold, the clear stage
* a higher one and the blank stage the highest. Sample therefore falls first, clear rises next and
* blank falls last.

* sample = NOR(read_b, precharge_ramp)
* The stack hangs from off. The precharge ramp empties as soon as the gate rises, before read_b is
* back up, and off is what keeps sample from pulsing in that gap.
XPsample sample_stack read_b off vdd sg13_lv_pmos w=7u l=0.13u $ three PMOS in series from vdd give a 0.24 ns rise into 55 fF
XPsample_end sample precharge_ramp sample_stack vdd sg13_lv_pmos w=7u l=0.13u $ same as its partner in the stack
XNsample sample read_b vss vss sg13_lv_nmos w=1u l=0.13u $ only holds sample low before the read and during the gate
XNsample_end sample precharge_ramp vss vss sg13_lv_nmos w=6u l=0.13u $ strong, for the lowest threshold on the ramp

* clear = reset OR (digital_carry AND precharge_ramp AND NOT gate)
* The hold stack returns to the gate instead of vss and lets go the moment the gate rises.
XPclear_reset clear_up reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ raises clear_b quickly once the ramp empties
XPclear_carry clear_b digital_carry clear_up vdd sg13_lv_pmos w=1.5u l=0.13u $ same as the series PMOS
XPclear_ramp clear_b precharge_ramp clear_up vdd sg13_lv_pmos w=1.5u l=0.13u $ same as the series PMOS
XNclear_reset clear_b reset vss vss sg13_lv_nmos w=1u l=0.13u $ reset is static and meets no opposition
XNclear_carry clear_b digital_carry hold_stack vss sg13_lv_nmos w=2u l=0.13u $ with its partner, sets the clear threshold above the sample's
XNclear_ramp hold_stack precharge_ramp gate vss sg13_lv_nmos w=2u l=0.13u $ same as its partner in the stack
XPclear clear clear_b vdd vdd sg13_lv_pmos w=3u l=0.13u $ about 25 fF of reset gates and wire
XNclear clear clear_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ half the PMOS

* blank = NOR(gate, precharge_ramp), pulled up from off
XPblank blank precharge_ramp off vdd sg13_lv_pmos w=1u l=0.13u $ raises 6 fF within a gate delay of the gate falling
XNblank_gate blank gate vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds blank low through the gate
XNblank_end blank precharge_ramp vss vss sg13_lv_nmos w=0.3u l=2.5u $ weak and long, it lets blank fall 0.36 ns or more after clear is final

* wire estimates
Cw_sample sample vss 10f
Cw_ready ready vss 3f
Cw_clear clear vss 8f
Cw_blank blank vss 3f
.ends sample_clock
