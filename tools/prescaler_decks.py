#!/usr/bin/env python3
"""Writes benches/prescaler_midswing.sp: stage 0 caught mid-swing as the gate falls, then held.

Stage 0 is modelled as a ring that advances only while the gate is high and keeps its
level while the gate is low. Times are kept as A + B*half, so one deck serves every
corner at the ring's own half period.
"""
from pathlib import Path

EDGE = 0.05    # ns, ring output edge
SAMPLE = 2.0   # ns, where level0 and the count must be settled after the gate falls
LATE = 6.0     # ns, where the settled level0 is read
HOLD = 2000.0  # ns, gate low between the mid-swing stop and the restart
DRIFT = 0.3    # V, differential drift of the held stage 0 over the hold
HERE = Path(__file__).resolve().parent.parent / "benches"


class Stimulus:
    def __init__(self):
        self.a, self.b = 1.0, 0.0
        self.gate, self.reset, self.stage = [(0, 0, "0")], [(0, 0, "vdd")], [(0, 0, "0")]
        self.level = 0

    def wait(self, ns=0.0, halves=0.0):
        self.a += ns
        self.b += halves

    def mark(self, trace, value):
        trace.append((self.a, self.b, value))

    def ramp(self, trace, value, ns=0.04):
        self.mark(trace, "vdd" if value == 0 else "0")
        self.wait(ns=ns)
        self.mark(trace, "vdd" if value else "0")

    def toggle(self):
        """One stage-0 edge, starting now."""
        self.mark(self.stage, "vdd" if self.level else "0")
        self.wait(ns=EDGE)
        self.level ^= 1
        self.mark(self.stage, "vdd" if self.level else "0")

    def run_edges(self, edges):
        """Gate up, then `edges` stage-0 edges half a ring period apart."""
        self.ramp(self.gate, 1)
        self.wait(halves=0.3)
        for number in range(edges):
            if number:
                self.wait(ns=-EDGE, halves=1.0)
            self.toggle()


def pwl(trace):
    return "pwl(" + " ".join(f"{{{a:.4f}n+{b:.2f}*half}} {{{v}}}" for a, b, v in trace) + ")"


def at(point):
    return f"{point[0]:.4f}e-9 + {point[1]:.2f} * v(half_node)[0]"


def write_midswing():
    """Seven counts, then stage 0 frozen part-way through the next rising edge as the gate falls.

    After the mid-swing read the gate stays low for HOLD while stage 0 drifts by `drift`, then
    the ring restarts, finishes the frozen edge and makes one more period.
    """
    stim = Stimulus()
    stim.wait(ns=1.5)
    stim.ramp(stim.reset, 0)
    stim.wait(ns=1.0)
    stim.run_edges(14)
    stim.wait(ns=-EDGE, halves=1.0)
    stim.wait(ns=EDGE / 2)
    stim.mark(stim.stage, "hold")
    stim.wait(ns=-0.02)
    stim.ramp(stim.gate, 0)
    fall = (stim.a - 0.02, stim.b)
    end = (stim.a + LATE + 0.5, stim.b)

    # held, drifting, then restarted
    stim.wait(ns=LATE)
    stim.mark(stim.stage, "hold")
    stim.wait(ns=HOLD - LATE - 1.0)
    stim.mark(stim.stage, "hold - drift/2")
    stim.wait(ns=1.0)
    restart = (stim.a, stim.b)
    stim.ramp(stim.gate, 1)
    stim.mark(stim.stage, "hold - drift/2")
    stim.wait(ns=EDGE)
    stim.mark(stim.stage, "vdd")
    stim.level = 1
    stim.wait(ns=-EDGE, halves=1.0)
    stim.toggle()
    stim.wait(ns=-EDGE, halves=1.0)
    stim.toggle()
    stim.wait(halves=0.3)
    stim.ramp(stim.gate, 0)
    finish = (stim.a + LATE, stim.b)

    text = f"""prescaler with stage 0 caught mid-swing as the gate falls
* written by tools/prescaler_decks.py; edit that script, not this deck
.param half={{vdd > 1.25 ? 192p : (vdd < 1.15 ? 357p : 250p)}}
.param hold=0.6
.param drift=0
Vdd vdd 0 {{vdd}}
Vhalf half_node 0 {{half}}

* ring stage 0, gate and clear
Vgate gate_source 0 {pwl(stim.gate)}
Rgate gate_source gate 200
Vreset reset_source 0 {pwl(stim.reset)}
Rreset reset_source reset 200
Vstage stage_source 0 {pwl(stim.stage)}
Estage stage_n_source 0 vol='v(vdd) - v(stage_source)'
Rstage_p stage_source stage_p 500
Rstage_n stage_n_source stage_n 500

Xdut stage_p stage_n gate reset q0 q0_b q1 q1_b q2 q2_b level0 level0_b wrap vdd 0 prescaler

* loads: samplers on level0 and the count, a logic flop clock on wrap
Vclock clock 0 0
Xsampler0 level0 level0_b clock out0 out0_b vdd 0 sampler
Xsampler1 q0 q0_b clock out1 out1_b vdd 0 sampler
Xsampler2 q1 q1_b clock out2 out2_b vdd 0 sampler
Xsampler3 q2 q2_b clock out3 out3_b vdd 0 sampler
XMwp wrap_load wrap vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwn wrap_load wrap 0 0 sg13_lv_nmos w=0.5u l=0.13u
.save v(vdd) v(half_node) v(level0) v(level0_b) v(q0) v(q1) v(q2) v(q0_b) v(q1_b) v(q2_b)

.control
let stop = 0
let fall = 0
let sample = 0
let late = 0
let restart = 0
let finish = 0
let end_hold = 0
let low = 0.2
let high = 1.0
let middle = 0
let threshold = 0
let errors = 0
let worst_settle = 0
let worst_level = 1
let level = 0
let offset = 0
let settle = 0
let stamp = 0
let offsets = vector(4)
let offsets[0] = 1e-3
let offsets[1] = 1e-5
let offsets[2] = -1e-5
let offsets[3] = -1e-3
let drift_errors = 0
let drifts = vector(4)
let drifts[0] = {DRIFT}
let drifts[1] = {DRIFT}
let drifts[2] = -{DRIFT}
let drifts[3] = -{DRIFT}
let sides = vector(4)
let sides[0] = 1e-3
let sides[1] = -1e-3
let sides[2] = 1e-3
let sides[3] = -1e-3
let shift = 0
let decided = 0
let k = 0
tran 1p 2p
let stop = {at(end)}
let fall = {at(fall)}
let sample = fall + {SAMPLE}e-9
let late = fall + {LATE}e-9
let restart = {at(restart)}
let finish = {at(finish)}
let end_hold = finish + 0.5e-9

* stage 0 level at which level0 ends high, however late
repeat 18
  let middle = (low + high) / 2
  alterparam hold = $&middle
  reset
  tran 5p $&stop 0 10p
  meas tran final find v(level0) at=$&late
  if final gt v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
end
let threshold = (low + high) / 2
echo threshold_v = $&threshold

* either side of it: level0 settled and the count agreeing with it at the read point
repeat 4
  let offset = offsets[k]
  let level = threshold + offset
  alterparam hold = $&level
  reset
  tran 5p $&stop 0 10p
  let half = v(vdd)[0] / 2
  let count = (v(q0) gt half) + 2 * (v(q1) gt half) + 4 * (v(q2) gt half)
  let count_b = (v(q0_b) lt half) + 2 * (v(q1_b) lt half) + 4 * (v(q2_b) lt half)
  meas tran level_at_sample find v(level0) at=$&sample
  meas tran level_b_at_sample find v(level0_b) at=$&sample
  meas tran count_at_sample find count at=$&sample
  meas tran count_b_at_sample find count_b at=$&sample
  let swing = abs(level_at_sample - level_b_at_sample) / v(vdd)[0]
  if swing lt worst_level
    let worst_level = swing
  end
  let expected = 7
  if level_at_sample gt half
    let expected = 0
  end
  if swing lt 0.9
    let errors = errors + 1
  end
  if count_at_sample ne expected
    let errors = errors + 1
  end
  if count_b_at_sample ne expected
    let errors = errors + 1
  end
  * last crossing of any output after the fall
  let settle = 0
  foreach node level0 level0_b q0 q0_b q1 q1_b q2 q2_b
    meas tran top_$node max v($node) from=$&fall
    meas tran bottom_$node min v($node) from=$&fall
    if top_$node gt half
      if bottom_$node lt half
        meas tran last_$node when v($node)=$&half cross=last from=$&fall
        let stamp = last_$node - fall
        if stamp gt settle
          let settle = stamp
        end
      end
    end
  end
  let settle_ns = settle * 1e9
  if settle gt worst_settle
    let worst_settle = settle
  end
  echo case $&offset level0_swing $&swing count $&count_at_sample count_b $&count_b_at_sample settle_ns $&settle_ns
  let k = k + 1
end
let worst_settle_ns = worst_settle * 1e9
echo midswing_errors = $&errors
echo midswing_settle_ns = $&worst_settle_ns
echo midswing_level0_swing = $&worst_level

* The hold runs limit the step to 1 ns to keep 2 us cheap. That moves the threshold by up to
* 13 mV, so it is searched again with the same limit before the cases either side of it.
let low = 0.2
let high = 1.0
repeat 18
  let middle = (low + high) / 2
  alterparam hold = $&middle
  reset
  tran 5p $&stop 0 1n
  meas tran final find v(level0) at=$&late
  if final gt v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
end
let threshold = (low + high) / 2
echo threshold_hold_v = $&threshold

* 1 mV either side, held {HOLD / 1000:g} us while stage 0 drifts {DRIFT * 1000:g} mV back (positive) or on, then
* the frozen edge and one more period: the count must end at 1 with level0 high
let k = 0
repeat 4
  let offset = sides[k]
  let shift = drifts[k]
  let level = threshold + offset
  alterparam hold = $&level
  alterparam drift = $&shift
  reset
  tran 5p $&end_hold 0 1n
  let half = v(vdd)[0] / 2
  let count = (v(q0) gt half) + 2 * (v(q1) gt half) + 4 * (v(q2) gt half)
  let count_b = (v(q0_b) lt half) + 2 * (v(q1_b) lt half) + 4 * (v(q2_b) lt half)
  let held = -1
  let count_end = -1
  let count_b_end = -1
  let level_end = 0
  meas tran held find count at=$&restart
  meas tran count_end find count at=$&finish
  meas tran count_b_end find count_b at=$&finish
  meas tran level_end find v(level0) at=$&finish
  let decided = 7
  if offset gt 0
    let decided = 0
  end
  if held ne decided
    let drift_errors = drift_errors + 1
  end
  if count_end ne 1
    let drift_errors = drift_errors + 1
  end
  if count_b_end ne 1
    let drift_errors = drift_errors + 1
  end
  if level_end lt half
    let drift_errors = drift_errors + 1
  end
  echo drift $&offset by $&shift held $&held count $&count_end count_b $&count_b_end
  let k = k + 1
end
echo drift_errors = $&drift_errors
.endc
.end
"""
    (HERE / "prescaler_midswing.sp").write_text(text)


write_midswing()
