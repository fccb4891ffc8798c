* Bias for the ring starvers

.subckt ring_bias enable vbn vbp vdd vss

* enable inverter
XEN enable_b enable vss vss sg13_lv_nmos w=0.3u l=0.13u
XEP enable_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Reference current, about 18 uA at typical. The diode has the starvers' length so
* that the mirror tracks them.
XSW top enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XR top vbn vss rppd w=0.5u l=40u b=0
XD vbn vbn vss vss sg13_lv_nmos w=0.25u l=0.13u

* mirror into the PMOS diode
XM vbp vbn vss vss sg13_lv_nmos w=0.25u l=0.13u
XDP vbp vbp vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* off state, ring starved fully off
XOFFN vbn enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XOFFP vbp enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* Decoupling, about 4 pF on each line. A gate start moves the lines by a few mV at
* most, and they settle to 0.1 mV within 1 us of enable.
XCN vss vbn vss vss sg13_lv_nmos w=10u l=10u m=4
XCP vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u m=4

* wire estimates
CBN vbn vss 10f
CBP vbp vss 10f
.ends
