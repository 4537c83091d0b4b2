"""Decision threshold of detector, replica and slicer for one mismatch sample, with the quench's falling detector."""

import os
import sys

import numpy as np

import measure
import ngspice

STROBE = 5e-9
STOP = 27e-9
TANK_MV = [0, 30, 50, 70, 100, 150, 200, 300]
STEP = 40e-9
LIFT_UA = (0.0, 6.0)
STATIC_STEPS = 8
FALLING_UA = (-0.2, 0.4)
FALLING_STEPS = 4

# Each run starts in the regeneration phase with the DAC on and strobes at 5 ns, so SCLK and the
# quench after it come from srx_phase. The detector is lifted by a current into EDO, which the follower
# meets as it meets a rectified tone. In the falling runs the lift dies with the tank once DP has fallen,
# which is how the quench lets EDO down. The lift goes with about the square of the tank amplitude, so it
# dies in half the loaded tank's 1.3 ns. RFO only needs a DC path, because the detector couples it in.
# Without a wire load on IREF one ss_hot sample stopped on a time step too small at the IREF node, one
# ss_cold sample at RFO, and with the 2u followers one tt sample at VBE, so all three carry their wire loads.
FRONT = f"""vdd vdd 0 {{vdd}}
.csparam vdd={{vdd}}
iref vdd iref dc 10u
xwiref iref 0 cparasitic c=50f
xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias
rrfo rfo vdd 2.6k
xcwi rfo 0 cparasitic c=4f
xcwe vbe 0 cparasitic c=5f
xed rfo edo edr vbe vdd 0 srx_ed
xslicer edo edr sclk dout vdd 0 srx_slicer
vqclk qclks 0 pwl(0 {{vdd}} {STROBE:g} {{vdd}} {STROBE + 100e-12:g} 0)
rqclk qclks qclk 50
vlow low 0 0
xphase qclk low vdd low vdd vdd low dp dg4 dg3 dg2 dg1 dg0 ramp sclk len vdd 0 srx_phase
xcdp dp 0 cparasitic c=90f
xcdg dg4 0 cparasitic c=70f
xcwo edo 0 cparasitic c=3f
xcwr edr 0 cparasitic c=3f
xcdout dout 0 cparasitic c=10f
vlift lift 0 dc 0
vfall fall 0 dc 0
balive alive0 0 v = (v(dp) < {{vdd}}/2 && v(fall) > 0.5) ? 0 : 1
ralive alive0 alive 1k
calive alive 0 0.65p
blift 0 edo i = v(lift) * 1e-6 * v(alive)
"""


def bisection(name, low, high, steps, falling):
    """ngspice lines that halve [low, high] in uA of lift, steps times, and keep the separation at each end."""
    return f"""alter vfall dc = {int(falling)}
let lo = {low}
let hi = {high}
let count = 0
while count < {steps}
  let mid = (lo + hi) / 2
  alter vlift dc = $&mid
  tran 0.2n {STOP:g}
  meas tran tck when v(sclk)=$&half rise=1
  meas tran dend find v(dout) at={STOP - 0.5e-9:g}
  let vsep = v(edo) - v(edr)
  meas tran sep find vsep at=tck
  let const.dnow = dend
  let const.snow = sep
  setplot const
  destroy all
  if dnow > half
    let hi = mid
    let shi = snow
  else
    let lo = mid
    let slo = snow
  end
  let count = count + 1
end
let {name}_lo_ua = lo
let {name}_hi_ua = hi
let {name}_sep_lo = slo
let {name}_sep_hi = shi
print {name}_lo_ua {name}_hi_ua {name}_sep_lo {name}_sep_hi
"""


def sample_deck(falling):
    """Rest level and static trip. With falling, the trip again with the lift dying at the quench."""
    second = f"""let flo = static_lo_ua + {FALLING_UA[0]}
let fhi = static_hi_ua + {FALLING_UA[1]}
{bisection("falling", "flo", "fhi", FALLING_STEPS, True)}""" if falling else ""
    return f"""{FRONT}
.options method=gear
.control
set num_threads=1
setplot const
let half = vdd/2
let slo = 0
let shi = 0
let dnow = 0
let snow = 0
let rest_sep = 0
let rest_edo = 0
let rest_dp = 0
op
let const.rest_sep = v(edo) - v(edr)
let const.rest_edo = v(edo)
let const.rest_dp = v(dp)
setplot const
destroy all
print rest_sep rest_edo rest_dp
{bisection("static", LIFT_UA[0], LIFT_UA[1], STATIC_STEPS, False)}
{second}
.endc
"""


def transfer_deck():
    """The tank tone at each amplitude of TANK_MV in turn, STEP long each, into buffer and detector."""
    corners = []
    for index, amplitude in enumerate(TANK_MV):
        start = index * STEP
        corners += [f"{start + 1e-9:g} {amplitude * 1e-3:g}", f"{start + STEP:g} {amplitude * 1e-3:g}"]
    reads = "let vsep = v(edo) - v(edr)\n" + "\n".join(f"meas tran sep{index} find vsep at={(index + 1) * STEP - 1e-9:g}" for index in range(len(TANK_MV)))
    return f"""vdd vdd 0 {{vdd}}
iref vdd iref dc 10u
xwiref iref 0 cparasitic c=50f
xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias
vamp amp 0 pwl(0 0 {" ".join(corners)})
bp sp vdd v = v(amp)/2 * sin(6.283185307*2.42e9*time)
bn sn vdd v = -v(amp)/2 * sin(6.283185307*2.42e9*time)
rp sp outp 10
rn sn outn 10
xdsc outp outn rfo vbs vdd 0 srx_dsc
xed rfo edo edr vbe vdd 0 srx_ed
xcwo edo 0 cparasitic c=3f
xcwr edr 0 cparasitic c=3f
.control
set num_threads=1
save v(edo) v(edr)
tran 20p {len(TANK_MV) * STEP:g} 0 20p
{reads}
.endc
"""


def tank_for(rise_mv, tank_mv, rises_mv):
    """Tank amplitude whose detector rise is rise_mv, by interpolation in the measured transfer."""
    rises = np.asarray(rises_mv, dtype=float)
    if np.any(np.diff(rises) <= 0):
        raise measure.MeasureError(f"the detector's transfer does not rise with the tank: {rises}")
    if not rises[0] <= rise_mv <= rises[-1]:
        raise measure.MeasureError(f"a rise of {rise_mv:.3g} mV lies outside the transfer ({rises[0]:.3g} to {rises[-1]:.3g} mV)")
    return float(np.interp(rise_mv, rises, tank_mv))


def trip(values, name, bounds):
    """Separation at the trip, the middle of the last bracket. A bracket at either end of the range means no trip."""
    low, high = values[f"{name}_lo_ua"], values[f"{name}_hi_ua"]
    if low <= bounds[0] or high >= bounds[1]:
        raise measure.MeasureError(f"the {name} trip lies outside {bounds[0]:g} to {bounds[1]:g} uA of lift")
    return (values[f"{name}_sep_lo"] + values[f"{name}_sep_hi"]) / 2


def figures(sample_text, transfer_text=None):
    """A run's figures in mV. Every run gives the threshold, and the nominal run (with transfer_text) also
    the cost of the falling detector and the tank amplitude that the decision takes."""
    names = ["rest_sep"] + [f"static_{end}" for end in ("lo_ua", "hi_ua", "sep_lo", "sep_hi")]
    if transfer_text is not None:
        names += [f"falling_{end}" for end in ("lo_ua", "hi_ua", "sep_lo", "sep_hi")]
    values = measure.parse_values(sample_text, names)
    static = trip(values, "static", LIFT_UA)
    rest = values["rest_sep"]
    found = {"offset_mv": rest * 1e3, "slicer_trip_mv": static * 1e3, "threshold_mv": (static - rest) * 1e3}
    if transfer_text is None:
        return found

    falling = trip(values, "falling", (values["static_lo_ua"] + FALLING_UA[0], values["static_hi_ua"] + FALLING_UA[1]))
    seps = measure.parse_values(transfer_text, [f"sep{index}" for index in range(len(TANK_MV))])
    rises = [(seps[f"sep{index}"] - seps["sep0"]) * 1e3 for index in range(len(TANK_MV))]
    found["r1_cost_mv"] = (falling - static) * 1e3
    found["threshold_falling_mv"] = (falling - rest) * 1e3
    found.update({f"rise_at_{amplitude}mv_mv": rise for amplitude, rise in zip(TANK_MV[1:], rises[1:])})
    found["tank_mv"] = tank_for(found["threshold_falling_mv"], TANK_MV, rises)
    # tank mV per mV of detector rise at the decision, which carries the threshold's spread to the tank
    step = 1.0
    found["tank_per_mv"] = (tank_for(found["threshold_falling_mv"] + step, TANK_MV, rises)
                            - tank_for(found["threshold_falling_mv"] - step, TANK_MV, rises)) / (2 * step)
    return found


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")

    # A mismatch sample takes its threshold alone. The falling detector and the transfer belong to the
    # corner, so only the nominal run (no seed) measures them.
    nominal = not os.environ.get("SIGNOFF_SEED")
    sample_text = bench.run("threshold", sample_deck(falling=nominal))
    transfer_text = bench.run("transfer", transfer_deck()) if nominal else None

    for name, value in figures(sample_text, transfer_text).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "threshold", (measure.MeasureError,))
