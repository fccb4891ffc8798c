* Zero-crossing detector for one input channel
.subckt zcd in out enable fast_settle vdd vss

* control decode
XENP enable_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter, static control
XENN enable_b enable vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter, static control
XBTP1 boost_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum NAND, boost only while enabled
XBTP2 boost_b fast_settle vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum NAND
XBTN1 boost_b enable boost_n vss sg13_lv_nmos w=0.3u l=0.13u $ stacked pair at twice minimum width
XBTN2 boost_n fast_settle vss vss sg13_lv_nmos w=0.3u l=0.13u $ stacked pair at twice minimum width

* coupling capacitor, bottom plate on the driven side
XC1 couple in cap_cmim w=25.82u l=25.82u $ 1.0 pF at typical
CWC couple vss 2f $ wire estimate

* first inverter
XP1S p1 enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ wide so the cut adds little drop
XP1 out1 couple p1 vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the NMOS for a trip near mid-rail
XN1 out1 couple n1 vss sg13_lv_nmos w=0.6u l=0.13u $ gate area kept small, its tunnelling current loads couple
XN1S n1 enable vss vss sg13_lv_nmos w=1u l=0.13u $ wide so the cut adds little drop
CWO1 out1 vss 1f $ wire estimate

* pseudo-resistor
* Two one-way current sources: XRP charges couple while out1 is high and XRN
* discharges it while out1 is low, so the loop settles where out1 spends half
* of each period high. Each side is a single device because the inner nodes of
* a stacked pseudo-resistor cannot follow out1 at tens of pA and pump charge.
XRP out1 pbias couple vdd sg13_lv_pmos w=0.15u l=10u $ long and narrow, about 50 pA at full swing
XRN couple nbias out1 vss sg13_lv_nmos w=0.15u l=10u $ long and narrow, about 50 pA at full swing

* reference current
XR0 ref0 enable_b vdd vdd sg13_lv_pmos w=0.15u l=10u $ fully on long device, about 0.6 uA
XR1 ref0 ref0 vss vss sg13_lv_nmos w=4u l=1u $ wide diode, weak inversion for the mirror below
XR2A ref1 ref0 ref2 vss sg13_lv_nmos w=0.15u l=10u $ long stack divides the current by about 100
XR2B ref2 ref0 vss vss sg13_lv_nmos w=0.15u l=10u $ long stack divides the current by about 100
XR3 ref1 ref1 vdd vdd sg13_lv_pmos w=2.2u l=1u $ diode at about 6 nA
XR4A ref3 ref1 vdd vdd sg13_lv_pmos w=0.15u l=10u $ long stack divides the current by about 230
XR4B nbias ref1 ref3 vdd sg13_lv_pmos w=0.15u l=10u $ long stack divides the current by about 230

* sink bias and its copy into the source bias
XNR nbias nbias vss vss sg13_lv_nmos w=0.15u l=10u $ same as XRN so the sink copies the reference
XNC pbias nbias vss vss sg13_lv_nmos w=0.15u l=10u m=10 $ ten copies of XRN so pbias follows nbias quickly
XPD pbias pbias vdd vdd sg13_lv_pmos w=0.15u l=10u m=10 $ ten copies of XRP so the source matches the sink
XCN nbias vss cap_cmim w=8.2u l=8.2u $ 100 fF holds nbias against kicks from out1
XCP pbias vdd cap_cmim w=8.2u l=8.2u $ 100 fF holds pbias against kicks from out1

* fast settle boost and its release
XFBA boost1 ref0 rs vdd sg13_lv_pmos w=0.15u l=10u $ long stack in strong inversion, about 0.1 uA
XFBB boost2 ref0 boost1 vdd sg13_lv_pmos w=0.15u l=10u $ long stack in strong inversion, about 0.1 uA
XFBC nbias ref0 boost2 vdd sg13_lv_pmos w=0.15u l=10u $ long stack in strong inversion, about 0.1 uA
XRS rs boost_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ holds the boost source at vdd
XRKA rs ref0 rk vss sg13_lv_nmos w=0.15u l=10u $ weak stacked sink ramps the boost down after release
XRKB rk ref0 ref2 vss sg13_lv_nmos w=0.15u l=10u $ ends on ref2, see below
XRL rs enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeps the boost off through power-down
XCR rs vss cap_cmim w=11.5u l=11.5u $ 200 fF sets the release slope
* The sink returns to ref2 rather than vss. With rs parked at exactly 0 V,
* ngspice stopped on 'timestep too small' in long transients.

* power-down clamps on the biases
XCLN nbias enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, only holds a gate node
XCLP pbias enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum, only holds a gate node

* second inverter
XP2S p2 enable_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ wide so the cut adds little drop
XP2 out2 out1 p2 vdd sg13_lv_pmos w=0.6u l=0.13u $ half of XP1, same ratio keeps the trips matched
XN2 out2 out1 n2 vss sg13_lv_nmos w=0.3u l=0.13u $ half of XN1, narrower devices shift the trip
XN2S n2 enable vss vss sg13_lv_nmos w=1u l=0.13u $ wide so the cut adds little drop
XCL2 out2 enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamps the buffer input low when disabled
CWO2 out2 vss 1f $ wire estimate

* buffer with hysteresis
* The keeper only holds out2 high, so the rising threshold stays at the
* inverter trip and only the falling crossing is delayed.
XSP sense out2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small first stage loads out2 lightly
XSN sense out2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ small first stage loads out2 lightly
XKP out2 sense vdd vdd sg13_lv_pmos w=0.15u l=0.35u $ weak keeper, 60 to 210 mV of hysteresis at out1
XOP out sense vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives two load inverters with sharp edges
XON out sense vss vss sg13_lv_nmos w=0.75u l=0.13u $ drives two load inverters with sharp edges
CWOUT out vss 3f $ wire estimate

.ends zcd
