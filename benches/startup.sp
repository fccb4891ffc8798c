zcd cold start at 1 MHz and 200 mV
* settle_us runs from enable to the start of the first output period after
* which every period's duty stays within 45 to 55% until the end of the run.

xdut in out enable fast_settle vdd 0 zcd

* supply ramp, enable at 2 us, fast_settle for the first 50 us as the sequencer drives it
vdd vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
ven enable 0 pwl(0 0 2u 0 2.0001u {vdd})
vfs fast_settle 0 pwl(0 0 2u 0 2.0001u {vdd} 52u {vdd} 52.0001u 0)

* source and phase-detector-like load
vsig src 0 sin(0 0.2 1meg)
rsrc src in 10k
xload1 load1 out vdd 0 load_inverter
xload2 load2 out vdd 0 load_inverter
.subckt load_inverter y a vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* The pseudo-resistor carries tens of pA, so gmin and abstol sit well below it. At ff with wcs
* passives the default reltol let enable_b run away into a time step too small at 40 us.
.options method=gear reltol=1e-4 gmin=1e-15 abstol=1e-13
.save v(out)

.control
* uic, so every node starts at 0 V
tran 2n 150u 0 2n uic
let half = 0.5*maximum(v(out))
let enable_time = 2u
let settled = 1
let last_rise = 0
let rise_a = 0
let count = 0
let k = 1
while k < 160
  meas tran rise_a when v(out)=$&half rise=$&k
  if rise_a <= last_rise
    break
  end
  let last_rise = rise_a
  if k = 1
    let settled = rise_a
  end
  if rise_a > 148u
    break
  end
  let kk = k + 1
  meas tran rise_b when v(out)=$&half rise=$&kk
  meas tran fall_a when v(out)=$&half fall=1 td=$&rise_a
  let duty = (fall_a - rise_a)/(rise_b - rise_a)
  if (duty < 0.45) | (duty > 0.55)
    let settled = rise_b
  end
  let count = count + 1
  let k = k + 1
end
* no edges near the end of the run means the output stopped toggling
if last_rise < 140u
  let settled = 1
end
let settle = (settled - enable_time)*1e6
echo periods_checked = $&count
echo settle_us = $&settle
.endc
.end
