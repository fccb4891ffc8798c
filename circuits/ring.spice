* Gated ring oscillator for the phase-to-digital converter

.subckt ring gate gate_b reset vbn vbp p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6 vdd vss

* stage 0
* Starvers, 208 and 267 times the bias diodes. The stage is only lightly starved,
* because the LSB at the slow corner is set by the device stack, not by the bias.
XSN0 foot0 vbn vss vss sg13_lv_nmos w=52u l=0.13u ng=8
XSP0 head0 vbp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10
* Gate switches, one pair for each half stage, so that a stopped stage has no path
* from its high node to its low node through a shared floating rail. About ten
* times the inverter, because the drop across them sets the LSB at the slow corner.
* The PMOS is 0.18u long so that its leakage at fast and 85 C about matches the
* NMOS. At 0.13u the floating rails charged up and the held residue ran on by
* about 1.3 LSB per us.
XGPN0 foot_p0 gate foot0 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGPP0 head_p0 gate_b head0 vdd sg13_lv_pmos w=48u l=0.18u ng=10
* Main inverter, PMOS three times for the slow corner. The stage is sized for power: at 0.8 of the
* first cut's widths it draws 1.07 mA while running at tt and keeps the LSB at 55.7 ps at slow.
XMPN0 p0 p6 foot_p0 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMPP0 p0 p6 head_p0 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
* cross-coupling at minimum width, any stronger and the stage slows down
XKPN0 p0 n0 foot_p0 vss sg13_lv_nmos w=0.15u l=0.13u
XKPP0 p0 n0 head_p0 vdd sg13_lv_pmos w=0.3u l=0.13u
XGNN0 foot_n0 gate foot0 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGNP0 head_n0 gate_b head0 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMNN0 n0 n6 foot_n0 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMNP0 n0 n6 head_n0 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKNN0 n0 p0 foot_n0 vss sg13_lv_nmos w=0.15u l=0.13u
XKNP0 n0 p0 head_n0 vdd sg13_lv_pmos w=0.3u l=0.13u
* Reset, one NMOS and one PMOS drain on every node so that all nodes carry the same
* junctions, small to keep the load on the running ring low
XRP0N p0 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRP0P p0 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRN0N n0 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
XRN0P n0 reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* wire estimate, stage nodes routed to equal length
C0P p0 vss 1.5f
C0N n0 vss 1.5f

* stage 1, sized as stage 0
XSN1 foot1 vbn vss vss sg13_lv_nmos w=52u l=0.13u ng=8
XSP1 head1 vbp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10
XGPN1 foot_p1 gate foot1 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGPP1 head_p1 gate_b head1 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMPN1 p1 p0 foot_p1 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMPP1 p1 p0 head_p1 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKPN1 p1 n1 foot_p1 vss sg13_lv_nmos w=0.15u l=0.13u
XKPP1 p1 n1 head_p1 vdd sg13_lv_pmos w=0.3u l=0.13u
XGNN1 foot_n1 gate foot1 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGNP1 head_n1 gate_b head1 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMNN1 n1 n0 foot_n1 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMNP1 n1 n0 head_n1 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKNN1 n1 p1 foot_n1 vss sg13_lv_nmos w=0.15u l=0.13u
XKNP1 n1 p1 head_n1 vdd sg13_lv_pmos w=0.3u l=0.13u
XRP1N p1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
XRP1P p1 reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRN1N n1 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRN1P n1 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C1P p1 vss 1.5f
C1N n1 vss 1.5f

* stage 2, sized as stage 0
XSN2 foot2 vbn vss vss sg13_lv_nmos w=52u l=0.13u ng=8
XSP2 head2 vbp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10
XGPN2 foot_p2 gate foot2 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGPP2 head_p2 gate_b head2 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMPN2 p2 p1 foot_p2 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMPP2 p2 p1 head_p2 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKPN2 p2 n2 foot_p2 vss sg13_lv_nmos w=0.15u l=0.13u
XKPP2 p2 n2 head_p2 vdd sg13_lv_pmos w=0.3u l=0.13u
XGNN2 foot_n2 gate foot2 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGNP2 head_n2 gate_b head2 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMNN2 n2 n1 foot_n2 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMNP2 n2 n1 head_n2 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKNN2 n2 p2 foot_n2 vss sg13_lv_nmos w=0.15u l=0.13u
XKNP2 n2 p2 head_n2 vdd sg13_lv_pmos w=0.3u l=0.13u
XRP2N p2 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRP2P p2 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRN2N n2 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
XRN2P n2 reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C2P p2 vss 1.5f
C2N n2 vss 1.5f

* stage 3, sized as stage 0
XSN3 foot3 vbn vss vss sg13_lv_nmos w=52u l=0.13u ng=8
XSP3 head3 vbp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10
XGPN3 foot_p3 gate foot3 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGPP3 head_p3 gate_b head3 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMPN3 p3 p2 foot_p3 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMPP3 p3 p2 head_p3 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKPN3 p3 n3 foot_p3 vss sg13_lv_nmos w=0.15u l=0.13u
XKPP3 p3 n3 head_p3 vdd sg13_lv_pmos w=0.3u l=0.13u
XGNN3 foot_n3 gate foot3 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGNP3 head_n3 gate_b head3 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMNN3 n3 n2 foot_n3 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMNP3 n3 n2 head_n3 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKNN3 n3 p3 foot_n3 vss sg13_lv_nmos w=0.15u l=0.13u
XKNP3 n3 p3 head_n3 vdd sg13_lv_pmos w=0.3u l=0.13u
XRP3N p3 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
XRP3P p3 reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRN3N n3 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRN3P n3 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C3P p3 vss 1.5f
C3N n3 vss 1.5f

* stage 4, sized as stage 0
XSN4 foot4 vbn vss vss sg13_lv_nmos w=52u l=0.13u ng=8
XSP4 head4 vbp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10
XGPN4 foot_p4 gate foot4 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGPP4 head_p4 gate_b head4 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMPN4 p4 p3 foot_p4 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMPP4 p4 p3 head_p4 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKPN4 p4 n4 foot_p4 vss sg13_lv_nmos w=0.15u l=0.13u
XKPP4 p4 n4 head_p4 vdd sg13_lv_pmos w=0.3u l=0.13u
XGNN4 foot_n4 gate foot4 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGNP4 head_n4 gate_b head4 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMNN4 n4 n3 foot_n4 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMNP4 n4 n3 head_n4 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKNN4 n4 p4 foot_n4 vss sg13_lv_nmos w=0.15u l=0.13u
XKNP4 n4 p4 head_n4 vdd sg13_lv_pmos w=0.3u l=0.13u
XRP4N p4 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRP4P p4 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRN4N n4 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
XRN4P n4 reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C4P p4 vss 1.5f
C4N n4 vss 1.5f

* stage 5, sized as stage 0
XSN5 foot5 vbn vss vss sg13_lv_nmos w=52u l=0.13u ng=8
XSP5 head5 vbp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10
XGPN5 foot_p5 gate foot5 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGPP5 head_p5 gate_b head5 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMPN5 p5 p4 foot_p5 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMPP5 p5 p4 head_p5 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKPN5 p5 n5 foot_p5 vss sg13_lv_nmos w=0.15u l=0.13u
XKPP5 p5 n5 head_p5 vdd sg13_lv_pmos w=0.3u l=0.13u
XGNN5 foot_n5 gate foot5 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGNP5 head_n5 gate_b head5 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMNN5 n5 n4 foot_n5 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMNP5 n5 n4 head_n5 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKNN5 n5 p5 foot_n5 vss sg13_lv_nmos w=0.15u l=0.13u
XKNP5 n5 p5 head_n5 vdd sg13_lv_pmos w=0.3u l=0.13u
XRP5N p5 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
XRP5P p5 reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRN5N n5 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRN5P n5 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C5P p5 vss 1.5f
C5N n5 vss 1.5f

* stage 6, sized as stage 0
XSN6 foot6 vbn vss vss sg13_lv_nmos w=52u l=0.13u ng=8
XSP6 head6 vbp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=10
XGPN6 foot_p6 gate foot6 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGPP6 head_p6 gate_b head6 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMPN6 p6 p5 foot_p6 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMPP6 p6 p5 head_p6 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKPN6 p6 n6 foot_p6 vss sg13_lv_nmos w=0.15u l=0.13u
XKPP6 p6 n6 head_p6 vdd sg13_lv_pmos w=0.3u l=0.13u
XGNN6 foot_n6 gate foot6 vss sg13_lv_nmos w=26u l=0.13u ng=8
XGNP6 head_n6 gate_b head6 vdd sg13_lv_pmos w=48u l=0.18u ng=10
XMNN6 n6 n5 foot_n6 vss sg13_lv_nmos w=2.4u l=0.13u ng=3
XMNP6 n6 n5 head_n6 vdd sg13_lv_pmos w=7.2u l=0.13u ng=6
XKNN6 n6 p6 foot_n6 vss sg13_lv_nmos w=0.15u l=0.13u
XKNP6 n6 p6 head_n6 vdd sg13_lv_pmos w=0.3u l=0.13u
XRP6N p6 reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRP6P p6 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XRN6N n6 vss vss vss sg13_lv_nmos w=0.3u l=0.13u
XRN6P n6 reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C6P p6 vss 1.5f
C6N n6 vss 1.5f

* reset inverter
XRIN reset_b reset vss vss sg13_lv_nmos w=0.3u l=0.13u
XRIP reset_b reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Dummy starved branch, conducting only while the ring is gated off. It holds the
* charge on vbn and vbp that the running starvers would hold, so a gate start leaves
* the bias where it was. The 4u length gives that charge at a few uA, and the widths
* are trimmed for no code error from the bias at the typical corner.
XDSN dummy_n vbn vss vss sg13_lv_nmos w=0.21u l=4u
XDGN vdd gate_b dummy_n vss sg13_lv_nmos w=0.3u l=0.13u
XDSP dummy_p vbp vdd vdd sg13_lv_pmos w=0.85u l=4u
XDGP vss gate dummy_p vdd sg13_lv_pmos w=0.3u l=0.13u

* wire estimates
CG gate vss 8f
CGB gate_b vss 8f
CBN vbn vss 10f
CBP vbp vss 10f
.ends
