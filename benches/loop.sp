zcd self-bias loop gain and phase margin
* The loop stays closed at DC and AC. A current injected at couple gives the
* forward transfer out1/couple, and one injected at out1 gives the feedback
* transfer couple/out1. Their product is the loop gain. The pseudo-resistor
* does not load out1, so this matches voltage injection at its driven side.

xdut in out enable fast_settle vdd 0 zcd
vdd vdd 0 {vdd}
ven enable 0 {vdd}
vfs fast_settle 0 0

* source and next-stage load
vsig src 0 0
rsrc src in 10k
xload1 load1 out vdd 0 load_inverter
xload2 load2 out vdd 0 load_inverter
.subckt load_inverter y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* test currents
iinj_couple 0 xdut.couple dc 0 ac 0
iinj_out1 0 xdut.out1 dc 0 ac 0

* The pseudo-resistor carries tens of pA, so gmin and abstol sit well below it.
.options gmin=1e-15 abstol=1e-13

.control
op

alter iinj_couple ac = 1
ac dec 20 1m 10g
let forward = v(xdut.out1)/v(xdut.couple)

alter iinj_couple ac = 0
alter iinj_out1 ac = 1
ac dec 20 1m 10g
let feedback = v(xdut.couple)/v(xdut.out1)

let loop_gain = -ac1.forward*feedback
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_mag=1 fall=1
meas ac unity_phase find loop_phase when loop_mag=1 fall=1
let dc_gain = loop_mag[0]
let phase_margin = 180 + unity_phase
echo loop_dc_gain = $&dc_gain
echo phase_margin_deg = $&phase_margin
.endc
.end
