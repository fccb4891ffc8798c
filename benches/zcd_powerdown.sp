Detector power-down current with every inner node started at mid-supply

.include circuits/zcd.spice

Vdd vdd 0 {vdd}
Venable enable 0 0
Vsettle fast_settle 0 0
Vsig src 0 0
Rsrc src in 10k
Xdut in out enable fast_settle vdd 0 zcd

* phase detector input, as two inverters
XPl1 l1 out vdd vdd sg13_lv_pmos w=1u l=0.13u
XNl1 l1 out 0 0 sg13_lv_nmos w=1.5u l=0.13u
XPl2 l2 out vdd vdd sg13_lv_pmos w=1u l=0.13u
XNl2 l2 out 0 0 sg13_lv_nmos w=1.5u l=0.13u

* a detector left off for a long time: undriven nodes anywhere, here all at mid-supply
.ic v(xdut.boost1)={0.5*vdd} v(xdut.boost2)={0.5*vdd} v(xdut.boost_b)={0.5*vdd}
+ v(xdut.boost_n)={0.5*vdd} v(xdut.couple)={0.5*vdd} v(xdut.enable_b)={0.5*vdd}
+ v(xdut.n1)={0.5*vdd} v(xdut.n2)={0.5*vdd} v(xdut.nbias)={0.5*vdd} v(xdut.out1)={0.5*vdd}
+ v(xdut.out2)={0.5*vdd} v(xdut.p1)={0.5*vdd} v(xdut.p2)={0.5*vdd} v(xdut.pbias)={0.5*vdd}
+ v(xdut.ref0)={0.5*vdd} v(xdut.ref1)={0.5*vdd} v(xdut.ref2)={0.5*vdd} v(xdut.ref3)={0.5*vdd}
+ v(xdut.rk)={0.5*vdd} v(xdut.rs)={0.5*vdd} v(xdut.sense)={0.5*vdd} v(out)={0.5*vdd}

.options method=gear gmin=1e-15 abstol=1e-13
.save i(vdd) v(xdut.out2) v(out)
.control
tran 1n 50u 0 50n uic
meas tran settled avg i(vdd) from=45u to=50u
let powerdown_na = -settled * 1e9
echo powerdown_na = $&powerdown_na
.endc
.end
