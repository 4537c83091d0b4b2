"""The model bench: srx_search against srx_model, then sensitivity, bandwidth and the gain budget by BER count."""

import argparse
import math
from pathlib import Path

import critical
import frontend
import measure
import ngspice
import params
import slicer_verdict
import startup
import verilated

GROUPS = params.GROUPS
TARGET = 1e-3
SEED = 1
QUIET_V = 0.1

# sensitivity: 3 dB strides to a bracket, halved three times, then both ends counted in chunks until 100
# errors or 100,000 bits
SENS_START_DBM = -60.0
SENS_STRIDE_DB = 3.0
SENS_STRIDES = 12
SENS_HALVINGS = 3
SENS_WIDENINGS = 3
COARSE_BITS = 4000
HALVING_BITS = 20000
CHUNK_BITS = 25000
CHUNKS = 4
FINAL_ERRORS = 100

# bandwidth at -55 dBm: offsets doubling from 1 MHz on each side to a bracket, then halved four times
BW_DBM = -55.0
BW_FIRST_HZ = 1e6
BW_DOUBLINGS = 9
BW_HALVINGS = 4
BW_COARSE_BITS = 5000
BW_HALVING_BITS = 8000

# gain budget over the found interval
F3_DBM = -60.0
CURRENT_HALVINGS = 14
ZERO_BITS = 30000
# The sawtooth's time base goes as C V / I of the RAMP node (its MIM, the VBD level that it settles at and the
# 6 uA from VBA), and its size follows the DAC through the stage's fingers. The two window cases run the
# corner's model with the sawtooth of a crossing nearby: the supply crossing (ss, wcs, 1.32 V, -40 C) against
# ss_cold and the MIM crossing (ss, bcs, 1.08 V, 125 C) against ss_hot. Each pair of scales is the least-squares
# fit of benches/window_scales.py to the crossings' quench runs of commit 9be2e5a, extracted core: the stage's
# current over its CAL current in the high half, stretched in time and scaled in size. At 1.32 V the sawtooth
# runs 4% faster at much the same size, and with bcs MIM it runs 16% faster.
WINDOWS = [("f3", {}), ("window_short", {"saw_time": 0.960, "saw_size": 0.986}),
           ("window_long", {"saw_time": 0.841, "saw_size": 0.994})]

# 1 and 3 Mb/s keep the active quench of 5 Mb/s and stretch only QCLK's low time, so each mode's sensitivity is
# sought in a short bracket about that of 5 Mb/s: two ends counted, the bracket moved by its own width while
# both lie on one side, then halved
MODE_RATES = [3, 1]
MODE_HALF_DB = 1.0
MODE_MOVES = 3
MODE_HALVINGS = 2
MODE_BITS = 10000

class Counter:
    """BER runs of one code and carrier, with every bit counted for the printout."""

    def __init__(self, folder, path, code, carrier, **options):
        self.folder, self.path, self.code, self.carrier, self.options = folder, path, code, carrier, options
        self.bits = 0

    def rate(self, dbm, bits, carrier=None, seed=SEED):
        counts = verilated.ber(self.folder, self.path, self.code, bits, dbm, carrier or self.carrier, seed=seed,
                               **self.options)
        self.bits += bits
        self.last = (dbm, counts)
        return counts["errors"] / bits, counts["errors"]

    def counted(self, dbm):
        """(errors, bits) at one power, in chunks of fresh seeds until 100 errors or the last chunk."""
        errors = bits = 0
        for chunk in range(CHUNKS):
            errors += self.rate(dbm, CHUNK_BITS, seed=SEED + 1 + chunk)[1]
            bits += CHUNK_BITS
            if errors >= FINAL_ERRORS:
                break
        return errors, bits


def sensitivity(counter):
    """Input power for a BER of 1e-3: (dBm, {end: (dBm, errors, bits)}), or (None, reason)."""
    dbm = SENS_START_DBM
    failing = passing = None
    for _ in range(SENS_STRIDES):
        rate, _ = counter.rate(dbm, COARSE_BITS)
        if rate > TARGET:
            failing = dbm
            if passing is not None:
                break
            dbm += SENS_STRIDE_DB
        else:
            passing = dbm
            if failing is not None:
                break
            dbm -= SENS_STRIDE_DB
    if failing is None or passing is None:
        dbm, counts = counter.last
        side = "above" if passing is None else "below"
        return None, (f"no BER crossing of 1e-3: the BER stays {side} it from {SENS_START_DBM:g} to {dbm:g} dBm, "
                      f"where {counts['false_ones']} of {counts['zeros']} zeros were read as ones and "
                      f"{counts['missed_ones']} of {counts['ones']} ones were missed")

    for _ in range(SENS_HALVINGS):
        middle = (failing + passing) / 2
        rate, _ = counter.rate(middle, HALVING_BITS)
        if rate > TARGET:
            failing = middle
        else:
            passing = middle

    # both ends counted; an end that turns out on the wrong side moves out by the bracket's width
    width = passing - failing
    ends = {}
    for _ in range(SENS_WIDENINGS):
        for name, end in (("failing", failing), ("passing", passing)):
            if name not in ends or ends[name][0] != end:
                ends[name] = (end, *counter.counted(end))
        if ends["failing"][1] / ends["failing"][2] <= TARGET:
            failing -= width
        elif ends["passing"][1] / ends["passing"][2] > TARGET:
            passing += width
        else:
            break
    else:
        return None, f"the counted ends {ends} do not bracket 1e-3"

    return crossing(ends["failing"], ends["passing"]), ends


def crossing(failing, passing):
    """Power where the BER, log-linear between two counted ends (dBm, errors, bits), crosses 1e-3."""
    (low, low_errors, low_bits), (high, high_errors, high_bits) = failing, passing
    if high_errors == 0:
        # no slope to interpolate on, so the passing end stands
        return high
    slope = (math.log10(high_errors / high_bits) - math.log10(low_errors / low_bits)) / (high - low)
    return low + (math.log10(TARGET) - math.log10(low_errors / low_bits)) / slope


def mode_sensitivity(counter, centre):
    """Input power for a BER of 1e-3 from a bracket of MODE_BITS a point about centre: (dBm, {end: (dBm, errors,
    bits)}), or (None, reason)."""
    low, high = centre - MODE_HALF_DB, centre + MODE_HALF_DB
    counted = {}

    def count(dbm):
        if dbm not in counted:
            counted[dbm] = counter.rate(dbm, MODE_BITS)[1]
        return counted[dbm]

    for _ in range(MODE_MOVES + 1):
        width = high - low
        if count(low) <= TARGET * MODE_BITS:
            low, high = low - width, low
        elif count(high) > TARGET * MODE_BITS:
            low, high = high, high + width
        else:
            break
    else:
        return None, f"no BER crossing of 1e-3 between {min(counted):g} and {max(counted):g} dBm: {counted}"
    for _ in range(MODE_HALVINGS):
        middle = (low + high) / 2
        if count(middle) > TARGET * MODE_BITS:
            low = middle
        else:
            high = middle
    ends = {"failing": (low, counted[low], MODE_BITS), "passing": (high, counted[high], MODE_BITS)}
    return crossing(ends["failing"], ends["passing"]), ends


def modes(bench, found, centre, log=print):
    """sens_1mbps_dbm and sens_3mbps_dbm: the quench tables measured with QCLK at the mode's period and the same
    100 ns high time, the other parameters and the found code those of the search at 5 MHz."""
    values, code = found.parameters, found.code
    quench_code = params.quench_code(values["g_net"])
    timing = ("t_dac_on", "t_hold", "t_sclk")
    for name in timing:
        log(f"{name}_ns = {values[name] * 1e9:.4g}")
    for rate in MODE_RATES:
        clock = ngspice.cpu_seconds()
        period = frontend.PERIODS[rate]
        quench, figures = params.measure_quench(bench, int(values["bank"]), quench_code, values["i_dac"], period)
        for name in timing:
            log(f"mode_{rate}mbps_{name}_ns = {quench[name] * 1e9:.4g}")
        for name, value in figures.items():
            log(f"mode_{rate}mbps_{name} = {value:.4g}")
        path = bench.folder / f"model_params_{rate}mbps.txt"
        params.write(path, {**values, **quench}, [f"SRX model parameters at {bench.corner}, the quench with QCLK "
                                                  f"at {rate} MHz and {frontend.HIGH * 1e9:g} ns high"])
        # the model steps whole nanoseconds, so 3 MHz's period rounds to 333 ns there
        steps = round(period / verilated.STEP)
        counter = Counter(bench.folder, path, code, values["f0"][code], period=steps * verilated.STEP)
        report(f"sens_{rate}mbps", *mode_sensitivity(counter, centre), counter, log)
        log(f"cpu_{rate}mbps_s = {ngspice.cpu_seconds() - clock:.1f}")


def report(label, dbm, ends, counter, log=print):
    """A sensitivity with its counted ends, or the reason that there is none, and the bits it took."""
    if dbm is None:
        log(f"note: {label}: {ends}")
    else:
        log(f"{label}_dbm = {dbm:.3f}")
        for name, (end, errors, bits) in ends.items():
            log(f"{label}_{name}_dbm = {end:.3f}")
            log(f"{label}_{name}_errors = {errors}")
            log(f"{label}_{name}_bits = {bits}")
    log(f"{label}_bits = {counter.bits}")


def band_edge(counter, sign, reach):
    """Carrier offset (Hz, one side) where the BER at -55 dBm rises past 1e-3, or None when it stays under it
    as far as reach, the edge of the LNA's table."""
    inside, outside = 0.0, None
    for doubling in range(BW_DOUBLINGS):
        offset = min(BW_FIRST_HZ * 2 ** doubling, reach)
        rate, _ = counter.rate(BW_DBM, BW_COARSE_BITS, counter.carrier + sign * offset)
        if rate > TARGET:
            outside = offset
            break
        inside = offset
        if offset == reach:
            break
    if outside is None:
        return None
    for _ in range(BW_HALVINGS):
        middle = (inside + outside) / 2
        rate, _ = counter.rate(BW_DBM, BW_HALVING_BITS, counter.carrier + sign * middle)
        if rate > TARGET:
            outside = middle
        else:
            inside = middle
    return (inside + outside) / 2


def verdict(folder, path, code, current):
    return verilated.run(folder, "trial", path, code=code, settle=0, i_tail=current)["verdict_v"]


def loud_current(folder, path, code, currents):
    """Tail current whose kicked tank reaches 100 mV at 1 us, between the found code and the next."""
    return slicer_verdict.boundary_current(lambda current: verdict(folder, path, code, current) >= QUIET_V,
                                           currents[code], currents[code + 1], CURRENT_HALVINGS)


def parameters_for(corner, given):
    """The run folder, parameter file and search result, and the bench: the parameters measured at the bench's
    corner, or a file given by hand with no bench."""
    if given:
        folder = (ngspice.ROOT / "build" / "runs" / corner / "model").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        path = Path(given).resolve()
        code, code0_loud, top_quiet = verilated.search(folder, path)
        return folder, startup.Startup(verilated.read_parameters(path), path, code, code0_loud, top_quiet), None
    bench = ngspice.Bench(corner)
    return bench.folder, startup.search(bench, GROUPS), bench


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--params", help="a parameter file to use instead of the block runs")
    options = parser.parse_args()
    folder, found, bench = parameters_for(options.corner, options.params)
    path, values, code = found.path, found.parameters, found.code
    f0, currents = values["f0"], values["i_dac"]
    print(f"note: parameters from {path.name if not options.params else path}")
    print(f"note: noise_i = {values['noise_i']:.4g} A^2/Hz is an estimate from .noise of the LNA and tank, "
          "so every BER and sensitivity figure below is an estimate")

    startup.report(found)
    if found.failed:
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
        return 0
    carrier = f0[code]
    print(f"carrier_ghz = {carrier / 1e9:.5f}")

    # sensitivity, and with the slicer's threshold 3 sigma either side
    sens_at = {}
    for label, shift in (("sens", 0.0), ("sens_lo", -3.0), ("sens_hi", 3.0)):
        counter = Counter(folder, path, code, carrier, threshold_shift=shift)
        dbm, ends = sensitivity(counter)
        sens_at[shift] = dbm
        report(label, dbm, ends, counter)

    # bandwidth at -55 dBm
    counter = Counter(folder, path, code, carrier)
    rate, _ = counter.rate(BW_DBM, BW_COARSE_BITS)
    if rate > TARGET:
        print("bw_mhz = 0")
    else:
        reaches = (values["lna_f"][-1] - carrier, carrier - values["lna_f"][0])
        edges = [band_edge(counter, sign, reach) for sign, reach in zip((1, -1), reaches)]
        if None in edges:
            # the LNA's table ends there, so the width printed is a floor
            print("note: bw: the BER stays under 1e-3 out to the edge of the LNA's table on one side at least, "
                  "so bw_mhz is a lower bound")
            print(f"bw_mhz = {sum(edge or reach for edge, reach in zip(edges, reaches)) / 1e6:.3f}")
        else:
            print(f"bw_high_mhz = {edges[0] / 1e6:.3f}")
            print(f"bw_low_mhz = {edges[1] / 1e6:.3f}")
            print(f"bw_mhz = {sum(edges) / 1e6:.3f}")
    print(f"bw_bits = {counter.bits}")

    # gain budget at both ends of the found interval, at the corner's window and the two crossing windows
    top = loud_current(folder, path, code, currents)
    step = currents[code + 1] - currents[code]
    bottom = top - step
    print(f"i_found_ua = {currents[code] * 1e6:.3f}")
    print(f"i_top_ua = {top * 1e6:.3f}")
    print(f"i_bottom_ua = {bottom * 1e6:.3f}")
    for label, scales in WINDOWS:
        for name, scale in scales.items():
            print(f"{label}_{name} = {scale:.4g}")
        gain_budget(label, folder, path, code, carrier, bottom, top, values["threshold"], **scales)
    print(f"cpu_5mbps_s = {ngspice.cpu_seconds():.1f}")

    silicon_verdict(folder, path, values, code, carrier, sens_at)

    # the lower rates, on the quench of their own QCLK
    if bench is None:
        print("note: the 1 and 3 Mb/s modes need the block runs, so a given parameter file leaves them out")
    else:
        modes(bench, found, SENS_START_DBM if sens_at[0.0] is None else sens_at[0.0])
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


def gain_budget(label, folder, path, code, carrier, bottom, top, trip, **options):
    """A noiseless one at -60 dBm with the tail at bottom, its margin over the slicer's trip, and zeros read as ones
    with noise with the tail at top."""
    separations, _ = verilated.pattern(folder, path, code, [0, 1], F3_DBM, carrier, i_tail=bottom, **options)
    print(f"{label}_one_margin_mv = {(separations[1] - trip) * 1e3:.3f}")
    zeros = verilated.ber(folder, path, code, ZERO_BITS, -200.0, carrier, seed=SEED, i_tail=top, p_one=0.0, **options)
    print(f"{label}_zero_ber = {zeros['false_ones'] / zeros['zeros']:.4g}")
    print(f"{label}_zero_false_ones = {zeros['false_ones']}")
    print(f"{label}_zero_bits = {zeros['zeros']}")


def silicon_verdict(folder, path, values, found_code, carrier, sens_at):
    """The search with the slicer's verdict, its threshold 3 sigma either way, and at the code that it finds the
    sensitivity and the gain budget with the same threshold, on the same channel. Where it finds the code of the
    100 mV search, the sensitivity is the one counted above for that threshold."""
    clock = ngspice.cpu_seconds()
    currents = values["i_dac"]
    print(f"verdict_nominal_code = {slicer_verdict.search(folder, path, 0.0)[0]}")
    for side, shift in slicer_verdict.SIDES:
        code, code0_loud, top_quiet = slicer_verdict.search(folder, path, shift)
        print(f"verdict_{side}_code = {code}")
        print(f"verdict_{side}_code_step = {code - found_code}")
        # the chip's trials start from the tank's noise, with no kick; printed beside the kicked search
        print(f"verdict_{side}_noise_code = {slicer_verdict.search(folder, path, shift, from_noise=True, seed=SEED)[0]}")
        if code0_loud or top_quiet:
            # its rows then fail as unmeasured
            print(f"note: the slicer's search at {shift:+g} sigma flags code {'0 loud' if code0_loud else '31 quiet'}")
            continue

        if code == found_code and sens_at.get(shift) is not None:
            print(f"verdict_{side}_sens_dbm = {sens_at[shift]:.3f}")
        else:
            counter = Counter(folder, path, code, carrier, threshold_shift=shift)
            report(f"verdict_{side}_sens", *sensitivity(counter), counter)

        top = slicer_verdict.boundary_current(slicer_verdict.slicer_loud(folder, path, code, shift), currents[code], currents[code + 1])
        bottom = top - (currents[code + 1] - currents[code])
        trip = values["threshold"] + shift * values["threshold_sigma"]
        print(f"verdict_{side}_trip_mv = {trip * 1e3:.3f}")
        print(f"verdict_{side}_i_top_ua = {top * 1e6:.3f}")
        gain_budget(f"verdict_{side}", folder, path, code, carrier, bottom, top, trip, threshold_shift=shift)
    print(f"cpu_verdict_s = {ngspice.cpu_seconds() - clock:.1f}")


if __name__ == "__main__":
    ngspice.run_bench(main, "model", (measure.MeasureError, critical.CriticalError, verilated.VerilatorError))
