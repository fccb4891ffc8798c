* huaro: two zero-crossing detectors, the ring bias and the time-to-digital converter
* The detectors have their own supply (vdd_in), kept apart from the ring's switching current.
.subckt huaro in_sig in_ref power_on fast_settle ring_reset test_mode test_window digital_carry
+ gate ready wrap sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9
+ vdd_in vdd vss
Xzcd_sig in_sig sig power_on fast_settle vdd_in vss zcd
Xzcd_ref in_ref ref power_on fast_settle vdd_in vss zcd
Xbias power_on vbn vbp vdd vss ring_bias
Xtdc sig ref test_mode test_window ring_reset digital_carry vbn vbp gate ready wrap
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 vdd vss tdc
.ends huaro
