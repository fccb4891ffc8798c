* StrongARM sampler with SR latch
.subckt sampler in_p in_n clock out out_b vdd vss

* input pair
XMinp side_p in_p tail vss sg13_lv_nmos w=4u l=0.6u
XMinn side_n in_n tail vss sg13_lv_nmos w=4u l=0.6u
XMtail tail strobe vss vss sg13_lv_nmos w=3u l=0.13u

* regeneration
XMlatchnp latch_p latch_n side_p vss sg13_lv_nmos w=2u l=0.2u
XMlatchnn latch_n latch_p side_n vss sg13_lv_nmos w=2u l=0.2u
XMlatchpp latch_p latch_n vdd vdd sg13_lv_pmos w=1u l=0.2u
XMlatchpn latch_n latch_p vdd vdd sg13_lv_pmos w=1u l=0.2u

* precharge
XMprelp latch_p strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpreln latch_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpresp side_p strobe vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMpresn side_n strobe vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMpret tail strobe vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* decision sense, low threshold
XMsensepp sense_p latch_p vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMsensepn sense_p latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsensenp sense_n latch_n vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMsensenn sense_n latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* SR latch
XMholdp1 hold_x sense_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMholdp2 hold hold_b hold_x vdd sg13_lv_pmos w=0.6u l=0.13u
XMholdn1 hold sense_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMholdn2 hold hold_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMholdbp1 hold_bx sense_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMholdbp2 hold_b hold hold_bx vdd sg13_lv_pmos w=0.6u l=0.13u
XMholdbn1 hold_b sense_p vss vss sg13_lv_nmos w=0.3u l=0.13u
XMholdbn2 hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* stop latch, cleared while clock is low
XMrelp release clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMreln release clock vss vss sg13_lv_nmos w=0.15u l=0.13u
XMsbp1 stop_bx sense_p vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XMsbp2 stop_by sense_n stop_bx vdd sg13_lv_pmos w=0.9u l=0.13u
XMsbp3 stop_b stop stop_by vdd sg13_lv_pmos w=0.9u l=0.13u
XMsbn1 stop_b sense_p vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsbn2 stop_b sense_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsbn3 stop_b stop vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsp1 stop_x release vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMsp2 stop stop_b stop_x vdd sg13_lv_pmos w=0.6u l=0.13u
XMsn1 stop release vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsn2 stop stop_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* strobe
XMstbp1 strobe_b clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMstbp2 strobe_b stop_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMstbn1 strobe_b clock strobe_x vss sg13_lv_nmos w=0.6u l=0.13u
XMstbn2 strobe_x stop_b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMstp strobe strobe_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMstn strobe strobe_b vss vss sg13_lv_nmos w=1u l=0.13u

* outputs
XMoutp out hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMoutn out hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoutbp out_b hold vdd vdd sg13_lv_pmos w=1u l=0.13u
XMoutbn out_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sampler
