"""S11 with the tank parked just below critical at every bank code in the band, and in the quench."""

import sys

import numpy as np

import critical
import frontend
import measure
import ngspice
import params
import tune

BAND = (2.36e9, 2.485e9)
# The park's peak is about 2 MHz wide, so the band is swept in 0.5 MHz steps and the park's own resonance again
# in 50 kHz steps either side of it.
STEP = 0.5e6
FINE_SPAN = 3e6
FINE_STEP = 50e3
REFERENCE = 50.0


class ParkError(measure.MeasureError):
    """The park states or their S11 can't be measured."""


def band_points(start, stop, step):
    """Points of a linear sweep from start to stop with at most step between them."""
    return int(np.ceil(round((stop - start) / step, 6))) + 1


def parked_codes(bench):
    """{bank: (code, resonance Hz, net conductance S)} for the highest DAC code of each bank code whose net tank
    conductance in CAL mode is still positive. A bank code that stays below critical at the top code parks there."""
    codes, table = tune.critical_table(bench, "park")
    parks = {}
    for bank, code in codes.items():
        code = critical.TOP if code is None else code
        frequency, conductance, _ = table[bank, code]
        parks[bank] = (code, frequency, conductance)
    return parks


def in_band(parks, band=BAND):
    """The bank codes whose park resonance lies in the band."""
    return sorted(bank for bank, (_, frequency, _) in parks.items() if band[0] <= frequency <= band[1])


def states(parks, banks):
    """(name, bank, code, pedestal) of every state swept: each bank code's park in CAL mode, and the quench (DAC
    and pedestal off) at the same bank codes."""
    found = []
    for bank in banks:
        found.append((f"park_b{bank}", bank, parks[bank][0], 1))
        found.append((f"quench_b{bank}", bank, 0, 0))
    return found


def s11_deck(sweeps, vdd):
    """The loaded core in CAL mode with the LNA on, fed from the 50 ohm port through the board. Each sweep is
    (name, bank, code, pedestal, start, stop, points) and writes the port's impedance to s11_NAME.txt."""
    runs = []
    for name, bank, code, pedestal, start, stop, points in sweeps:
        runs.append(f"{tune.set_lines(bank, code, vdd)}\nalter vldp dc = {pedestal * vdd:g}\n"
                    f"ac lin {points} {start:g} {stop:g}\n"
                    f"let zin = v(xboard.n1) / ((v(emf) - v(xboard.n1)) / {REFERENCE:g})\n"
                    f"wrdata s11_{name}.txt real(zin) imag(zin)\ndestroy all")
    core = frontend.loaded_core(0, 0, vdd)
    port = "vrf emf 0 dc 0"
    if core.count(port) != 1:
        raise ParkError("the loaded core has no single RF port to drive")
    return f"""{core.replace(port, port + " ac 1")}
.control
set num_threads=1
set wr_singlescale
{chr(10).join(runs)}
.endc
"""


def sweeps_of(parks, swept, band=BAND):
    """The band sweep of every state, and a fine sweep about each park's own resonance, clipped to the band."""
    sweeps = []
    for name, bank, code, pedestal in swept:
        sweeps.append((name, bank, code, pedestal, band[0], band[1], band_points(band[0], band[1], STEP)))
        if pedestal:
            centre = parks[bank][1]
            low, high = max(band[0], centre - FINE_SPAN), min(band[1], centre + FINE_SPAN)
            sweeps.append((f"{name}_fine", bank, code, pedestal, low, high, band_points(low, high, FINE_STEP)))
    return sweeps


def worst_s11(folder, names, band=BAND):
    """(S11 in dB, frequency in Hz, name) of the worst point over the sweeps' files, within the band."""
    worst = None
    for name in names:
        table = measure.read_table(folder / f"s11_{name}.txt", ["re", "im"])
        f = table["x"]
        inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
        if not inside.any():
            raise ParkError(f"the sweep {name} has no point in the band")
        s11 = measure.s11_db(table["re"][inside] + 1j * table["im"][inside], REFERENCE)
        if np.isnan(s11).any() or (s11 == np.inf).any():
            raise ParkError(f"the sweep {name} gives no S11")
        index = int(np.argmax(s11))
        if worst is None or s11[index] > worst[0]:
            worst = (float(s11[index]), float(f[inside][index]), name)
    if worst is None:
        raise ParkError("no sweep to judge")
    return worst


def main():
    bench = ngspice.Bench(sys.argv[1] if len(sys.argv) > 1 else "tt")
    parks = parked_codes(bench)
    banks = in_band(parks)
    if not banks:
        raise ParkError("no bank code parks with its resonance in the band")
    for bank in range(params.BANKS):
        code, frequency, conductance = parks[bank]
        print(f"park_b{bank}: code {code}, {frequency / 1e9:.4f} GHz, {conductance * 1e6:+.1f} uS net")

    swept = states(parks, banks)
    sweeps = sweeps_of(parks, swept)
    bench.run("s11_park", s11_deck(sweeps, bench.vdd))
    park = worst_s11(bench.folder, [sweep[0] for sweep in sweeps if sweep[3]])
    quench = worst_s11(bench.folder, [sweep[0] for sweep in sweeps if not sweep[3]])
    bank = {sweep[0]: sweep[1] for sweep in sweeps}[park[2]]

    print(f"s11_max_db = {max(park[0], quench[0]):.4f}")
    print(f"s11_park_db = {park[0]:.4f}")
    print(f"s11_quench_db = {quench[0]:.4f}")
    print(f"park_ghz = {park[1] / 1e9:.5f}")
    print(f"park_bank = {bank}")
    print(f"park_code = {parks[bank][0]}")
    print(f"park_g_us = {parks[bank][2] * 1e6:.2f}")
    print(f"banks_in_band = {len(banks)}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    ngspice.run_bench(main, "s11_park", (measure.MeasureError,))
