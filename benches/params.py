"""Parameters of the front end's model from lean block runs at the bench's corner."""

import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import critical
import frontend
import measure as measures
import ngspice
import power
import threshold

GROUPS = ["tank", "compression", "quench", "lna", "detector", "slicer", "noise"]
CODES = critical.TOP + 1
BANKS = 16
TWO_PI = 2 * math.pi


class ParamsError(measures.MeasureError):
    """A parameter can't be measured or written."""


# tank

def tank_deck(bank, vdd):
    """AC of the tank at every DAC code in CAL mode with the supply current of each operating point, then
    once in the quench (CAL low, QCLK low), where the DAC and the ramp are off. The slicer's own current is
    left out, because an operating point may leave its latch balanced and drawing its tail current at one
    code and not the next."""
    runs = []
    for code in range(CODES):
        runs.append(f"{frontend.set_code(code, vdd)}\nop\nlet idd_{code} = -i(vdd) - i(v.xtop.vpslicer)\nprint idd_{code}\n"
                    f"ac lin 201 1.9g 2.9g\nlet zd = v(xtop.outp) - v(xtop.outn)\n"
                    f"wrdata ac_{bank}_{code}.txt real(zd) imag(zd)\ndestroy all")
    body = "\n".join(runs)
    return f"""{frontend.pins(bank, 0, 1, vdd)}
{frontend.board("vrf emf 0 dc 0")}
iac xtop.outn xtop.outp dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
{body}
alter vcal dc = 0
op
let idd_off = -i(vdd) - i(v.xtop.vpslicer)
print idd_off
ac lin 401 1.9g 3.9g
let zd = v(xtop.outp) - v(xtop.outn)
wrdata ac_{bank}_off.txt real(zd) imag(zd)
.endc
"""


def dac_currents(text):
    """Each code's DAC current: the CAL-mode supply current less that of the quench, where the DAC is off."""
    values = measures.parse_values(text, [f"idd_{code}" for code in range(CODES)] + ["idd_off"])
    currents = [values[f"idd_{code}"] - values["idd_off"] for code in range(CODES)]
    if min(currents) <= 0 or any(np.diff(currents) <= 0):
        raise ParamsError(f"the DAC currents do not rise from zero with the code: {currents}")
    return currents


def resonance(f, z):
    """Resonance, net conductance, capacitance and dG/df of a tank from its differential impedance. The
    resonance is where the susceptance crosses zero upwards, interpolated, because near critical the peak of
    |Z| is far narrower than the sweep's step."""
    f, admittance = np.asarray(f, dtype=float), 1 / np.asarray(z)
    peak = measures.resonance(f, z)
    crossings = measures.crossings(f, admittance.imag, 0.0, rising=True)
    if crossings.size == 0:
        raise ParamsError("the tank's susceptance never crosses zero")
    frequency = float(crossings[np.argmin(abs(crossings - peak))])
    conductance = float(np.interp(frequency, f, admittance.real))
    capacitance = float(np.interp(frequency, f, np.gradient(admittance.imag, TWO_PI * f))) / 2
    slope = float(np.interp(frequency, f, np.gradient(admittance.real, f)))
    if not capacitance > 0:
        raise ParamsError(f"the tank's capacitance at {frequency / 1e9:.4g} GHz is not positive")
    return frequency, conductance, capacitance, slope


def tank_file(folder, bank, code):
    table = measures.read_table(folder / f"ac_{bank}_{code}.txt", ["re", "im"])
    return resonance(table["x"], table["re"] + 1j * table["im"])


def measure_tank(bench, bank):
    text = bench.run(f"params_tank_{bank}", power.probed(tank_deck(bank, bench.vdd)))
    tanks = [tank_file(bench.folder, bank, code) for code in range(CODES)]
    slopes = [value[3] for value in tanks]
    f_off, g_off, c_off, _ = tank_file(bench.folder, bank, "off")
    return {"f0": [value[0] for value in tanks], "g_net": [value[1] for value in tanks],
            "c_tank": [value[2] for value in tanks], "i_dac": dac_currents(text), "g_off": g_off, "c_off": c_off,
            "f_off": f_off, "g_slope": slopes}


# compression

COMP_A = [0.005, 0.06, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2, 0.25, 0.3]
COMP_SETTLE = 5e-9
COMP_CYCLES = 6
COMP_STEP = 10e-12
# the bias drifts for tens of ns under a swing, so each code starts with a dwell that shows its drift
DWELL_A = 0.2
DWELL = 40e-9
DWELL_WINDOWS = [10e-9, 22.5e-9, 35e-9]


def warped(frequency, step):
    """The drive frequency that trapezoidal steps of this length turn into the given one. The tank then sees its
    resonance, so the coil's loss, which moves with frequency, comes out as the AC gives it."""
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def compression_schedule(frequency, amplitudes=COMP_A):
    """Drive frequency, the amplitude steps as (start, amplitude) and the start of each step's record. The dwell
    at DWELL_A comes first, then each amplitude settles for COMP_SETTLE and COMP_CYCLES whole periods follow."""
    drive = warped(frequency, COMP_STEP)
    length = COMP_SETTLE + COMP_CYCLES / drive
    steps = [(0.0, DWELL_A)] + [(DWELL + index * length, amplitude) for index, amplitude in enumerate(amplitudes)]
    records = [DWELL + index * length + COMP_SETTLE for index in range(len(amplitudes))]
    return drive, steps, records, DWELL + len(amplitudes) * length


def compression_deck(bank, code, frequency, vdd, amplitudes=COMP_A):
    """The loaded core driven across OUTP and OUTN at its resonance through 1 ohm a side, as the schedule sets
    the amplitude."""
    drive, steps, _, stop = compression_schedule(frequency, amplitudes)
    corners = [f"0 {steps[0][1]:g}"]
    for (start, amplitude), (_, before) in zip(steps[1:], steps):
        corners += [f"{start:.9g} {before:g}", f"{start + 0.5e-9:.9g} {amplitude:g}"]
    return f"""{frontend.loaded_core(bank, code, vdd)}
vamp amp 0 pwl({" ".join(corners)})
bdrive drivep driven v = v(amp) * sin({TWO_PI:.10g} * {drive:.10g} * time)
vsense drivep sensep dc 0
rsp sensep outp 1
rsn driven outn 1
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn) i(vsense)
tran {COMP_STEP:g} {stop + 0.2e-9:.9g} 0 {COMP_STEP:g}
wrdata comp_{code}.txt v(outp) v(outn) i(vsense)
.endc
"""


def settling(times, values):
    """Final value and time constant of a one-pole settling from three samples equally spaced in time."""
    first, second, third = values
    spacing = times[1] - times[0]
    if not math.isclose(times[2] - times[1], spacing, rel_tol=1e-6) or spacing <= 0:
        raise ParamsError("settling needs three samples equally spaced in time")
    if second == first:
        raise ParamsError("the samples do not move, so they show no settling")
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 1:
        raise ParamsError(f"the samples {values} do not settle like one pole")
    return third + (third - second) * ratio / (1 - ratio), spacing / math.log(1 / ratio)


def drift(steps, rate, tau, times):
    """State of a one-pole drift that settles to rate * A^2 with time constant tau, from zero at time 0, under
    the amplitude steps [(start, amplitude)], at each of times."""
    found = []
    for moment in times:
        state, clock = 0.0, 0.0
        for index, (start, amplitude) in enumerate(steps):
            if start > moment:
                break
            end = min(steps[index + 1][0] if index + 1 < len(steps) else moment, moment)
            target = rate * amplitude ** 2
            state = target + (state - target) * math.exp(-(end - max(start, clock)) / tau)
            clock = end
        found.append(state)
    return found


def describing(t, v, i, frequency, start, cycles, points=200):
    """Amplitude, conductance and susceptance of a driven tank over whole cycles from start. A is the fundamental
    of v, G = 2 mean(v i) / A^2 with the DC of both taken out (the LNA's DC current through one coil half puts
    a DC offset across the tank), and B is the quadrature part of the fundamental current over A. i is the
    current into the tank, so G is positive when losses win."""
    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    stop = start + cycles / frequency
    if t.shape != v.shape or t.shape != i.shape or not np.all(np.isfinite(v) & np.isfinite(i)):
        raise ParamsError("the driven record is garbled")
    if cycles < 1 or start < t[0] or stop > t[-1]:
        raise ParamsError(f"{cycles} cycles from {start:.4g} s do not lie inside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    grid = start + np.arange(cycles * points) / (frequency * points)
    vv, ii = np.interp(grid, t, v), np.interp(grid, t, i)
    turn = np.exp(-1j * TWO_PI * frequency * grid)
    voltage, current = 2 * np.mean(vv * turn), 2 * np.mean((ii - ii.mean()) * turn)
    amplitude = abs(voltage)
    if amplitude <= 0:
        raise ParamsError("the driven tank has no swing")
    conductance = 2 * np.mean((vv - vv.mean()) * (ii - ii.mean())) / amplitude ** 2
    return float(amplitude), float(conductance), float((current / voltage).imag)


def at_own_resonance(conductances, susceptances, slope, capacitance):
    """Conductance at each amplitude's own resonance. A large swing adds susceptance, so a free tank runs off f0
    by -(B - B0) / (4 pi C), and its net conductance moves along slope (dG/df of the AC) with it. The first
    entry is the small-signal reference."""
    conductances, susceptances = np.asarray(conductances, dtype=float), np.asarray(susceptances, dtype=float)
    if not capacitance > 0 or not math.isfinite(slope):
        raise ParamsError(f"no resonance shift with C {capacitance:.4g} F and dG/df {slope:.4g} S/Hz")
    shift = -(susceptances - susceptances[0]) / (2 * TWO_PI * capacitance)
    return [float(value) for value in conductances + slope * shift], [float(value) for value in shift]


def compression_codes(g_net):
    """The AC critical code and the two above it, inside the DAC's range."""
    estimate = critical.critical_estimate(dict(enumerate(g_net)))
    first = min(max(estimate, 0), CODES - 3)
    return [first, first + 1, first + 2]


def measure_compression(bench, bank, tank, log=print):
    """comp_g at each code's own resonance and with its bias settled. The drive's record is fast, so the drift
    of the bias under the swing, which the dwell shows, is taken out of each record and its settled value put in."""
    codes = compression_codes(tank["g_net"])
    table = []
    for code in codes:
        frequency = tank["f0"][code]
        bench.run(f"params_comp_{code}", compression_deck(bank, code, frequency, bench.vdd))
        record = measures.read_table(bench.folder / f"comp_{code}.txt", ["outp", "outn", "i"])
        drive, steps, starts, _ = compression_schedule(frequency)
        t, v, i = record["x"], record["outp"] - record["outn"], record["i"]
        window = COMP_CYCLES / drive
        dwell = [describing(t, v, i, drive, start, COMP_CYCLES)[1] for start in DWELL_WINDOWS]
        middles = [start + window / 2 for start in DWELL_WINDOWS]
        final, tau = settling(middles, dwell)
        rate = (final - dwell[0]) * math.exp(middles[0] / tau) / DWELL_A ** 2
        conductances, susceptances = [], []
        states = drift(steps, rate, tau, [start + window / 2 for start in starts])
        for amplitude, start, state in zip(COMP_A, starts, states):
            found, conductance, susceptance = describing(t, v, i, drive, start, COMP_CYCLES)
            if abs(found - amplitude) > 0.05 * amplitude:
                raise ParamsError(f"code {code}: the drive of {amplitude * 1e3:g} mV put {found * 1e3:.4g} mV on the tank")
            conductances.append(conductance - state + rate * amplitude ** 2)
            susceptances.append(susceptance)
        row, shifts = at_own_resonance(conductances, susceptances, tank["g_slope"][code], tank["c_tank"][code])
        table.append(row)
        log(f"comp_code{code}_drift_us = {rate * DWELL_A ** 2 * 1e6:.4g}")
        log(f"comp_code{code}_drift_ns = {tau * 1e9:.4g}")
        log(f"comp_code{code}_small_us = {row[0] * 1e6:.4g}")
        log(f"comp_code{code}_g_net_us = {tank['g_net'][code] * 1e6:.4g}")
        log(f"comp_code{code}_top_shift_mhz = {shifts[-1] / 1e6:.4g}")
    return {"comp_i": [tank["i_dac"][code] for code in codes], "comp_a": list(COMP_A),
            "comp_g": [value for row in table for value in row], "comp_codes": codes}


# quench

QUENCH_TAIL = 2e-9
RAMP_STEP = 1e-9
# the DAC's excess is read once its units are fully on, from 3 ns after its opening
LIFT_SETTLE = 3e-9
SAW_TIMES = [20e-9, 40e-9, 60e-9, 80e-9]


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise ParamsError(f"no subcircuit {cell}")
    return [port.upper() for port in match[1].split() if "=" not in port]


def probed_top(top, netlist):
    """srx_top's blocks and wire loads at the deck's top level, its ports on the deck's nodes of the same names,
    with a 0 V source in srx_core's VSS pin (vdac, the DAC's own current) and one in srx_aqg's TAIL pin (vsaw,
    the sawtooth stage's current into it)."""
    ports = subckt_ports(top, "srx_top")
    names = {port: "0" if port == "VSS" else port.lower() for port in ports}
    # each probe reads positive as its block sinks current
    probes = {"srx_core": (subckt_ports(netlist, "srx_core").index("VSS"), "vssdac", "vdac {inside} {outside} dc 0"),
              "srx_aqg": (subckt_ports(netlist, "srx_aqg").index("TAIL"), "tailaqg", "vsaw {outside} {inside} dc 0")}
    match = re.search(r"^\.subckt\s+srx_top\b.*?$(.*?)^\.ends", top, re.M | re.S | re.I)
    if not match:
        raise ParamsError("srx_top has no body")
    lines, sources = [], []
    for line in match[1].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        last = max(index for index, field in enumerate(fields) if "=" not in field)
        nodes = [names.get(field.upper(), field) for field in fields[1:last]]
        cell = fields[last].lower()
        if cell in probes:
            pin, inside, source = probes.pop(cell)
            sources.append(source.format(inside=inside, outside=nodes[pin]))
            nodes[pin] = inside
        lines.append(" ".join([fields[0], *nodes, *fields[last:]]))
    if probes:
        raise ParamsError(f"srx_top has no {', '.join(probes)} to probe")
    return "\n".join(lines + sources)


def quench_deck(bank, code, vdd, top, netlist, period=frontend.PERIOD, high=frontend.HIGH):
    """srx_top's blocks on the board with the two probes. A CAL-mode operating point at the code gives the DAC's
    CAL current in the same probe, then two periods in normal mode without RF from the operating point of the
    quench, so the second one starts from where the first left the bias lines."""
    board = frontend.board("vrf emf 0 dc 0", qclk_start=0, period=period, high=high).splitlines()
    kept = [line for line in board if not line.startswith("xtop ")]
    if len(kept) != len(board) - 1:
        raise ParamsError("the board has no single srx_top to replace")
    return f"""{frontend.pins(bank, code, 1, vdd)}
{chr(10).join(kept)}
{probed_top(top, netlist)}
.options method=gear
.control
set num_threads=1
set wr_singlescale
op
let i_cal = i(vdac)
let i_cal_stage = i(vsaw)
print i_cal i_cal_stage
alter vcal dc = 0
save v(qclk) v(sclk) i(vdac) i(vsaw)
tran 0.2n {2 * period + QUENCH_TAIL:.9g} 0 0.2n
linearize v(qclk) v(sclk) i(vdac) i(vsaw)
wrdata quench.txt v(qclk) v(sclk) i(vdac) i(vsaw)
.endc
"""


def first_crossing(t, y, level, rising, after):
    """The first time after after at which y crosses level in the given direction."""
    found = measures.crossings(t, y, level, rising)
    found = found[found > after]
    if found.size == 0:
        raise ParamsError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    return float(found[0])


def quench_timing(t, qclk, sclk, dac, stage, i_cal, lsb, vdd, period=frontend.PERIOD):
    """Window, strobe, sawtooth and the DAC's excess over its CAL current in the second period, and the figures
    of the push. dac is the DAC's own current and stage the sawtooth stage's. The DAC's edges are where it
    crosses half its CAL current, and both tables run from the QCLK rise over the period. The pedestal's units
    open ahead of the bits', so at a low code the current can dip back under half just after it opens, and the
    close is taken after the QCLK fall."""
    t, qclk, sclk, dac, stage = (np.asarray(x, dtype=float) for x in (t, qclk, sclk, dac, stage))
    if not all(x.shape == t.shape for x in (qclk, sclk, dac, stage)) or not np.all(np.isfinite([qclk, sclk, dac, stage])):
        raise ParamsError("the quench record is garbled")
    if not (i_cal > 0 and lsb > 0):
        raise ParamsError(f"no push figures for a CAL current of {i_cal:.4g} A and an LSB of {lsb:.4g} A")
    rise = first_crossing(t, qclk, vdd / 2, True, period / 2)
    fall = first_crossing(t, qclk, vdd / 2, False, rise)
    opens = first_crossing(t, dac, i_cal / 2, True, rise)
    closes = first_crossing(t, dac, i_cal / 2, False, fall)
    strobe = first_crossing(t, sclk, vdd / 2, True, fall)
    settled = (t >= opens + LIFT_SETTLE) & (t <= fall)
    if not (rise < opens < fall and closes < rise + period and settled.any() and np.all(dac[settled] > i_cal / 2)):
        raise ParamsError(f"the DAC window from {opens:.4g} s does not run on past the QCLK falling edge at {fall:.4g} s")
    if rise + period > t[-1]:
        raise ParamsError(f"the record ends at {t[-1]:.4g} s, before the period from {rise:.4g} s")

    times = np.arange(0, period + RAMP_STEP / 2, RAMP_STEP)
    inside = (times + rise >= opens) & (times + rise < closes)
    lift = np.where(inside, np.interp(times + rise, t, dac) - i_cal, 0.0)
    excess = dac[settled] - i_cal
    at_fall = measures.sample(t, stage, fall)
    parameters = {"t_dac_on": opens - rise, "t_hold": closes - fall, "t_sclk": strobe - fall,
                  "ramp_t": [float(value) for value in times],
                  "ramp_i": [float(value) for value in np.interp(times + rise, t, stage)],
                  "lift_i": [float(value) for value in lift]}
    figures = {"lift_lsb": float(excess.max() / lsb), "lift_min_lsb": float(excess.min() / lsb),
               "sawtooth_ratio": at_fall / i_cal, "saw_strobe_ua": at_fall * 1e6,
               "saw_half_ns": (first_crossing(t, stage, at_fall / 2, True, rise) - rise) * 1e9}
    for moment in SAW_TIMES:
        figures[f"saw_{moment * 1e9:.0f}ns_ua"] = measures.sample(t, stage, rise + moment) * 1e6
    return parameters, figures


def measure_quench(bench, bank, code, currents, period=frontend.PERIOD, high=frontend.HIGH):
    """The quench parameters at the code with QCLK at the period and high time, and the figures of the push with
    the CAL current (uA)."""
    top = (ngspice.ROOT / "cells" / "srx_top.sp").read_text()
    name = "params_quench" if period == frontend.PERIOD else f"params_quench_{period * 1e9:.0f}ns"
    deck = quench_deck(bank, code, bench.vdd, top, bench.netlist.read_text(), period, high)
    text = bench.run(name, deck)
    i_cal = measures.parse_values(text, ["i_cal"])["i_cal"]
    record = measures.read_table(bench.folder / "quench.txt", ["qclk", "sclk", "dac", "stage"])
    upper = min(code + 1, CODES - 1)
    parameters, figures = quench_timing(record["x"], record["qclk"], record["sclk"], record["dac"], record["stage"],
                                        i_cal, currents[upper] - currents[upper - 1], bench.vdd, period)
    figures["quench_i_cal_ua"] = i_cal * 1e6
    return parameters, figures


# lna

LNA_BAND = (2.30e9, 2.55e9)
LNA_POINTS = 26
LNA_BELOW = 3


def lna_deck(bank, code, vdd):
    """The tank's differential voltage per volt of source EMF, then its impedance to a differential current,
    over the same band in CAL mode."""
    sweep = f"ac lin {LNA_POINTS} {LNA_BAND[0]:g} {LNA_BAND[1]:g}"
    return f"""{frontend.pins(bank, code, 1, vdd)}
{frontend.board("vrf emf 0 dc 0 ac 1")}
iac xtop.outn xtop.outp dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
op
{sweep}
let vd = v(xtop.outp) - v(xtop.outn)
wrdata lna_v.txt real(vd) imag(vd)
alter vrf acmag = 0
alter iac acmag = 1
{sweep}
let zd = v(xtop.outp) - v(xtop.outn)
wrdata lna_z.txt real(zd) imag(zd)
.endc
"""


def lna_transfer(f_voltage, voltage, f_impedance, impedance):
    """Differential current into the tank per volt of EMF: the tank voltage over the tank impedance."""
    if len(f_voltage) != len(f_impedance) or not np.allclose(f_voltage, f_impedance, rtol=1e-9):
        raise ParamsError("the LNA's two sweeps do not share their frequencies")
    impedance = np.asarray(impedance)
    if np.any(np.abs(impedance) <= 0):
        raise ParamsError("the tank impedance vanishes")
    return [float(value) for value in np.abs(np.asarray(voltage) / impedance)]


def measure_lna(bench, bank, code):
    bench.run("params_lna", lna_deck(bank, code, bench.vdd))
    voltage = measures.read_table(bench.folder / "lna_v.txt", ["re", "im"])
    impedance = measures.read_table(bench.folder / "lna_z.txt", ["re", "im"])
    gm = lna_transfer(voltage["x"], voltage["re"] + 1j * voltage["im"], impedance["x"], impedance["re"] + 1j * impedance["im"])
    return {"lna_f": [float(value) for value in voltage["x"]], "lna_gm": gm}


# detector

DET_A = [0.0, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4]
DET_STEP_A = 0.1
DET_TONE = 2.42e9
DET_START = 5e-9
DET_RISE = 80e-9
DET_FALL = 120e-9
DET_DWELL = 80e-9
DET_EDGE = 0.5e-9


def detector_times(amplitudes=DET_A):
    """Start of the rise, of the fall, and the end of each step of the transfer."""
    fall = DET_START + DET_RISE
    first = fall + DET_FALL
    return DET_START, fall, [first + (index + 1) * DET_DWELL for index in range(len(amplitudes) - 1)]


def detector_deck(vdd, amplitudes=DET_A):
    """Buffer and detector on a tank tone: a step up to DET_STEP_A and back to zero, then the transfer as a
    rising staircase. The slicer's input gates are stood in for by their capacitance."""
    rise, fall, ends = detector_times(amplitudes)
    corners = [(rise, 0.0), (rise + DET_EDGE, DET_STEP_A), (fall, DET_STEP_A), (fall + DET_EDGE, 0.0)]
    start = fall + DET_FALL
    for amplitude, end in zip(amplitudes[1:], ends):
        corners += [(start, corners[-1][1]), (start + DET_EDGE, amplitude)]
        start = end
    points = " ".join(f"{time:.6g} {value:g}" for time, value in corners)
    return f"""vdd vdd 0 {{vdd}}
iref vdd iref dc 10u
xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias
vamp amp 0 pwl(0 0 {points})
bp sp vdd v = v(amp) / 2 * sin({TWO_PI:.10g} * {DET_TONE:g} * time)
bn sn vdd v = -v(amp) / 2 * sin({TWO_PI:.10g} * {DET_TONE:g} * time)
rp sp outp 10
rn sn outn 10
xdsc outp outn rfo vbs vdd 0 srx_dsc
xed rfo edo edr vbe vdd 0 srx_ed
xwo rfo 0 cparasitic c=4f
xwe edo 0 cparasitic c=3f
xwf edr 0 cparasitic c=3f
xgo edo 0 cparasitic c=15f $ slicer input gates, 3 um2 and 1 um2
xgr edr 0 cparasitic c=5f
.control
set num_threads=1
set wr_singlescale
save v(edo) v(edr)
tran 20p {ends[-1] + 1e-9:.6g} 0 20p
let sep = v(edo) - v(edr)
linearize sep
wrdata detector.txt sep
.endc
"""


def time_constant(t, y, start, stop):
    """Time constant of a step response from start to stop: the 10% to 90% time over ln 9, which is exact for an
    exponential and holds for a rise as for a fall."""
    first, last = measures.sample(t, y, start), measures.sample(t, y, stop)
    change = last - first
    if not abs(change) > 0:
        raise ParamsError(f"no step between {start:.4g} and {stop:.4g} s")
    inside = (np.asarray(t) >= start) & (np.asarray(t) <= stop)
    times, values = np.asarray(t)[inside], np.asarray(y)[inside]
    ten = first_crossing(times, values, first + 0.1 * change, change > 0, start)
    ninety = first_crossing(times, values, first + 0.9 * change, change > 0, start)
    return (ninety - ten) / math.log(9)


def detector_figures(t, sep, amplitudes=DET_A, window=5e-9):
    """det_a, det_v and the two time constants from the detector run."""
    rise, fall, ends = detector_times(amplitudes)
    rest = measures.average(t, sep, rise - 4e-9, rise)
    levels = [0.0] + [measures.average(t, sep, end - window, end) - rest for end in ends]
    if np.any(np.diff(levels) <= 0):
        raise ParamsError(f"the detector's transfer does not rise with the tank: {levels}")
    return {"det_a": list(amplitudes), "det_v": levels, "det_tau_rise": time_constant(t, sep, rise, fall),
            "det_tau_fall": time_constant(t, sep, fall, fall + DET_FALL)}


def measure_detector(bench):
    bench.run("params_detector", detector_deck(bench.vdd))
    record = measures.read_table(bench.folder / "detector.txt", ["sep"])
    return detector_figures(record["x"], record["sep"])


# slicer

# Devices by role, found by their drain, gate and source nets, so that a drawn block's extracted units are found
# as well as the schematic's devices. Drain and source may come either way round.
DETECTOR_ROLES = {"follower": ("VDD", "g1", "EDO"), "replica": ("VDD", "g2", "EDR"),
                  "sink": ("EDO", "VBE", "VSS"), "replica_sink": ("EDR", "VBE", "VSS")}
INPUT_ROLES = {"input_edo": ("xo", "EDO", "tail"), "input_edr": ("xr", "EDR", "tail")}
LATCH_ROLES = {"latch_po": ("outo", "outr", "xo"), "latch_no": ("outo", "outr", "VSS")}
# one side of each latch pair, the partner counted alike: the latch is balanced at the trip
LATCH_PARTNERS = {"latch_po": "latch_pr", "latch_no": "latch_nr"}
LATCH_SHIFT = 0.05
LATCH_BRACKET_UA = 3.0
LATCH_STEPS = 7
MISMATCH = ["delvto", "factuo", "dw", "dl"]


class Mos(NamedTuple):
    instance: str
    kind: str
    width: float
    length: float
    sigma: dict


def kit_mismatch():
    """The kit's one-sigma mismatch by device kind: threshold and mobility of a 1 um2 device, width and length."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"can't read the kit's mismatch: {error}") from None
    found = {}
    for kind in ("nmos", "pmos"):
        for quantity in MISMATCH:
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{quantity}_mm\s*=\s*({measures.NUMBER})", text, re.M)
            if not match:
                raise ParamsError(f"the kit's mismatch has no {kind} {quantity}")
            found[kind, quantity] = float(match[1])
    return found


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(rf"({measures.NUMBER})([fpnumk]?)[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def net(name):
    """A net's name without the piece that an extraction adds, in lower case."""
    return name.split("__")[0].lower()


def devices(netlist, cell, roles, mismatch):
    """{role: [Mos]} of a cell in the netlist, each role's MOS found by its drain, gate and source nets, with the
    kit's one-sigma mismatch of each: threshold and mobility over sqrt(m w l), width and length as they are.
    Every role must be found."""
    wanted = {(net(drain), net(gate), net(source)): role for role, (drain, gate, source) in roles.items()}
    wanted.update({(source, gate, drain): role for (drain, gate, source), role in list(wanted.items())})
    inside, found = False, {role: [] for role in roles}
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            role = wanted.get(tuple(net(name) for name in fields[1:4]))
            if role is None:
                continue
            kind = fields[5][-4:]
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                width, length, count = (spice_number(values.get(key, "1")) for key in ("w", "l", "m"))
            except ValueError:
                raise ParamsError(f"{cell}.{fields[0]} has no readable size: {line!r}") from None
            if kind not in ("nmos", "pmos") or "w" not in values or "l" not in values:
                raise ParamsError(f"{cell}.{fields[0]} is no sized sg13_lv MOS: {line!r}")
            root = math.sqrt(count * width * length * 1e12)
            found[role].append(Mos(fields[0].lower(), kind, width, length, {
                "delvto": mismatch[kind, "delvto"] / root, "factuo": mismatch[kind, "factuo"] / root,
                "dw": mismatch[kind, "dw"], "dl": mismatch[kind, "dl"]}))
    missing = [role for role, members in found.items() if not members]
    if missing:
        raise ParamsError(f"{cell} has no MOS for {', '.join(missing)}")
    return found


def combined(members, quantity="delvto"):
    """One-sigma mismatch of a role's units taken together, whose areas add."""
    return 1 / math.sqrt(sum(1 / member.sigma[quantity] ** 2 for member in members))


def units(detector):
    """(name, Mos) of every detector device, numbered within its role."""
    return [(f"{role}{number}", member) for role, members in detector.items()
            for number, member in enumerate(members, 1)]


def slicer_deck(detector, latch):
    """The threshold bench's nominal sample (rest level and static trip). Then the rest level with each detector
    device moved by one sigma of each mismatch, and the trip with each latch device's threshold moved by
    LATCH_SHIFT, bisected in a bracket around the nominal trip."""
    ops = []
    for name, (instance, kind, width, length, sigma) in units(detector):
        device = f"@n.xed.{instance}.nsg13_lv_{kind}"
        moves = [("delvto", sigma["delvto"], 0), ("factuo", 1 + sigma["factuo"], 1),
                 ("w", width + sigma["dw"], width), ("l", length + sigma["dl"], length)]
        for parameter, value, nominal in moves:
            ops.append(f"""alter {device}[{parameter}] = {value:.9g}
op
let const.rest_{name}_{parameter} = v(edo) - v(edr)
setplot const
destroy all
print rest_{name}_{parameter}
alter {device}[{parameter}] = {nominal:.9g}""")
    bisections = []
    for name, members in latch.items():
        paths = [f"@n.xslicer.{member.instance}.nsg13_lv_{member.kind}[delvto]" for member in members]
        shift = "\n".join(f"alter {path} = {LATCH_SHIFT:g}" for path in paths)
        back = "\n".join(f"alter {path} = 0" for path in paths)
        bisections.append(f"""{shift}
{threshold.bisection(name, "blo", "bhi", LATCH_STEPS, False)}
{back}""")
    lets = "\n".join(f"let rest_{name}_{parameter} = 0" for name, _ in units(detector)
                     for parameter in ("delvto", "factuo", "w", "l"))
    return f"""{threshold.FRONT}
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
{lets}
op
let const.rest_sep = v(edo) - v(edr)
setplot const
destroy all
print rest_sep
{chr(10).join(ops)}
{threshold.bisection("static", threshold.LIFT_UA[0], threshold.LIFT_UA[1], threshold.STATIC_STEPS, False)}
let blo = static_lo_ua - {LATCH_BRACKET_UA}
let bhi = static_hi_ua + {LATCH_BRACKET_UA}
{chr(10).join(bisections)}
.endc
"""


def slicer_figures(text, detector, inputs, latch):
    """Nominal threshold and its one-sigma spread from mismatch, both in V, with each device's shift of the
    threshold at one sigma. The shifts add in quadrature. A detector device moves the rest level, above which
    the threshold is taken, and a latch device moves the trip. The input pair's threshold mismatch sits at the
    slicer's inputs, so it moves the trip by exactly its own size."""
    names = ["rest_sep"] + [f"rest_{name}_{parameter}" for name, _ in units(detector)
                            for parameter in ("delvto", "factuo", "w", "l")]
    for name in ["static", *latch]:
        names += [f"{name}_{end}" for end in ("lo_ua", "hi_ua", "sep_lo", "sep_hi")]
    values = measures.parse_values(text, names)
    rest = values["rest_sep"]
    static = threshold.trip(values, "static", threshold.LIFT_UA)
    bracket = (values["static_lo_ua"] - LATCH_BRACKET_UA, values["static_hi_ua"] + LATCH_BRACKET_UA)
    shifts = {}
    for name, _ in units(detector):
        for parameter in ("delvto", "factuo", "w", "l"):
            shifts[f"{name}_{parameter}"] = rest - values[f"rest_{name}_{parameter}"]
    for name, members in inputs.items():
        shifts[f"{name}_delvto"] = combined(members)
    for name, members in latch.items():
        shift = (threshold.trip(values, name, bracket) - static) / LATCH_SHIFT * combined(members)
        shifts[f"{name}_delvto"] = shift
        shifts[f"{LATCH_PARTNERS[name]}_delvto"] = -shift
    sigma = math.sqrt(sum(shift ** 2 for shift in shifts.values()))
    return {"threshold": static - rest, "threshold_sigma": sigma}, shifts


def measure_slicer(bench):
    netlist = bench.netlist.read_text()
    mismatch = kit_mismatch()
    detector = devices(netlist, "srx_ed", DETECTOR_ROLES, mismatch)
    inputs = devices(netlist, "srx_slicer", INPUT_ROLES, mismatch)
    latch = devices(netlist, "srx_slicer", LATCH_ROLES, mismatch)
    text = bench.run("params_slicer", slicer_deck(detector, latch))
    return slicer_figures(text, detector, inputs, latch)


# noise

BOLTZMANN = 1.380649e-23
RPPD_CHECK = "w=1u l=3.6u b=0"


def noise_deck(bank, code, frequency, vdd):
    """.noise of the front end in CAL mode referred to a differential current into the tank, at the tank's
    resonance. A lone rppd beside it, fed 1 uA for its resistance, shows that the kit's resistor is noisy.
    KLU gives wrong noise, so the sparse solver runs it."""
    return f"""{frontend.pins(bank, code, 1, vdd)}
{frontend.board("vrf emf 0 dc 0")}
iac xtop.outn xtop.outp dc 0 ac 1
ichk 0 rchk dc 1u ac 0
xrchk rchk 0 0 rppd {RPPD_CHECK}
.options sparse
.control
set num_threads=1
op
let r_check = v(rchk) / 1u
print r_check
noise v(xtop.outp, xtop.outn) iac lin 3 {frequency - 1e6:.9g} {frequency + 1e6:.9g}
setplot noise1
let tank_density = inoise_spectrum[1] * inoise_spectrum[1]
print tank_density
noise v(rchk) ichk lin 3 {frequency - 1e6:.9g} {frequency + 1e6:.9g}
setplot noise3
let rppd_density = inoise_spectrum[1] * inoise_spectrum[1]
print rppd_density
.endc
"""


def noise_figures(text, temperature):
    """noise_i in A^2/Hz, and the rppd check as its density over 4kT/R, which must be near one."""
    values = measures.parse_values(text, ["r_check", "tank_density", "rppd_density"])
    if not values["r_check"] > 0 or not values["tank_density"] > 0:
        raise ParamsError(f"no noise figure: {values}")
    ratio = values["rppd_density"] * values["r_check"] / (4 * BOLTZMANN * (temperature + 273.15))
    if not 0.8 < ratio < 1.25:
        raise ParamsError(f"the kit's rppd gives {ratio:.3g} of its thermal noise, so the noise estimate can't stand")
    return values["tank_density"], ratio


def measure_noise(bench, bank, code, frequency):
    text = bench.run("params_noise", noise_deck(bank, code, frequency, bench.vdd))
    return noise_figures(text, bench.temp)


# the parameter file

SCALARS = ["vdd", "temp", "bank", "g_off", "c_off", "t_dac_on", "t_hold", "t_sclk", "det_tau_rise", "det_tau_fall",
           "threshold", "threshold_sigma", "noise_i"]
PER_CODE = ["f0", "g_net", "c_tank", "i_dac"]
PAIRS = [("ramp_t", "ramp_i"), ("ramp_t", "lift_i"), ("lna_f", "lna_gm"), ("det_a", "det_v")]
NAMES = ["vdd", "temp", "bank", "f0", "g_net", "c_tank", "i_dac", "g_off", "c_off", "comp_i", "comp_a", "comp_g",
         "t_dac_on", "t_hold", "t_sclk", "ramp_t", "ramp_i", "lift_i", "lna_f", "lna_gm", "det_a", "det_v",
         "det_tau_rise", "det_tau_fall", "threshold", "threshold_sigma", "noise_i", "tune_f", "tune_code", "tune_start"]


def check(parameters):
    """Every name known, every figure finite, counts and orders as the model reads them."""
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise ParamsError(f"unknown parameters {unknown}")
    values = {}
    for name, value in parameters.items():
        array = np.atleast_1d(np.asarray(value, dtype=float))
        if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
            raise ParamsError(f"{name} is not a finite scalar or list: {value!r}")
        if name in SCALARS and array.size != 1:
            raise ParamsError(f"{name} has {array.size} values, not 1")
        if name in PER_CODE and array.size != CODES:
            raise ParamsError(f"{name} has {array.size} values, not one a code")
        if name in ("tune_f", "tune_code", "tune_start") and (array.size != BANKS or np.any(array < 0)):
            raise ParamsError(f"{name} needs a value that is not negative for each of the {BANKS} bank codes")
        values[name] = array
    for first, second in PAIRS + [("comp_i", "comp_a")]:
        if (first in values) != (second in values):
            raise ParamsError(f"{first} and {second} come together")
    for first, second in PAIRS:
        if first in values and values[first].size != values[second].size:
            raise ParamsError(f"{first} has {values[first].size} values and {second} {values[second].size}")
    for name in ("comp_i", "comp_a", "ramp_t", "lna_f", "det_a", "i_dac"):
        if name in values and np.any(np.diff(values[name]) <= 0):
            raise ParamsError(f"{name} does not rise")
    if "comp_i" in values:
        if "comp_g" not in values or values["comp_g"].size != values["comp_i"].size * values["comp_a"].size:
            raise ParamsError("comp_g needs one value for each pair of comp_i and comp_a")
        if values["comp_a"][0] > 5e-3:
            raise ParamsError(f"comp_a starts at {values['comp_a'][0] * 1e3:.3g} mV, above 5 mV")
    if "det_a" in values and values["det_a"][0] != 0:
        raise ParamsError("det_a must start at 0")
    return values


def write(path, parameters, comments=()):
    """The parameter file: one name a line, its count and its values in SI units."""
    values = check(parameters)
    lines = [f"# {line}" for line in comments]
    for name in NAMES:
        if name in values:
            lines.append(f"{name} {values[name].size} " + " ".join(f"{value:.9e}" for value in values[name]))
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """A parameter file as {name: list}. A garbled line, a wrong count or an unknown name fails."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"can't read {path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            count = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except (IndexError, ValueError):
            raise ParamsError(f"{path}:{number} is garbled: {line!r}") from None
        if count != len(values):
            raise ParamsError(f"{path}:{number}: {fields[0]} says {count} values and has {len(values)}")
        if fields[0] in found:
            raise ParamsError(f"{path}:{number}: {fields[0]} comes twice")
        found[fields[0]] = values
    check(found)
    return found


# groups

NOTES = {
    "tank": ["f0 is where the tank's susceptance crosses zero, and g_net and c_tank are taken there"],
    "compression": ["comp_g is the CAL-mode conductance at each amplitude's own resonance with the bias settled"],
    "quench": ["ramp_i is the sawtooth stage's current on TAIL and lift_i the DAC's own current over its CAL current",
               "inside the window, both against the time from the QCLK rise"],
    "slicer": ["threshold_sigma is a linear estimate from the kit's mismatch of each device"],
    "noise": ["noise_i is an estimate from .noise"]}


NEEDS = {"tank": [], "compression": ["tank"], "quench": ["tank"], "lna": ["tank"], "detector": [], "slicer": [],
         "noise": ["tank"]}


def quench_code(g_net):
    """The code that the quench and noise runs take: the AC's critical code, inside the DAC's range."""
    return min(max(critical.critical_estimate(dict(enumerate(g_net))), 0), critical.TOP)


def measure(bench, groups, bank=None, log=print):
    """The named groups' parameters at the bench's corner, with the groups they need. log gets each group's
    CPU seconds and the figures that are not parameters."""
    unknown = sorted(set(groups) - set(GROUPS))
    if unknown:
        raise ParamsError(f"unknown groups {unknown}, not among {GROUPS}")
    wanted = set(groups)
    for group in groups:
        wanted.update(NEEDS[group])
    parameters = {"vdd": bench.vdd, "temp": bench.temp}
    clock = ngspice.cpu_seconds()

    def lap(group):
        nonlocal clock
        now = ngspice.cpu_seconds()
        log(f"cpu_{group}_s = {now - clock:.1f}")
        clock = now

    if bank is None and wanted & {"tank", "compression", "quench", "lna", "noise"}:
        bank, _ = frontend.select_bank(bench)
        lap("bank")
    tank = None
    if "tank" in wanted:
        tank = measure_tank(bench, bank)
        parameters["bank"] = bank
        parameters.update({name: tank[name] for name in ("f0", "g_net", "c_tank", "i_dac", "g_off", "c_off")})
        critical_code = critical.critical_estimate(dict(enumerate(tank["g_net"])))
        log(f"critical_code_ac = {critical_code}")
        log(f"f_off_ghz = {tank['f_off'] / 1e9:.5f}")
        lap("tank")
    if "compression" in wanted:
        found = measure_compression(bench, bank, tank, log)
        log(f"comp_first_code = {found.pop('comp_codes')[0]}")
        parameters.update(found)
        lap("compression")
    if "quench" in wanted:
        code = quench_code(tank["g_net"])
        found, figures = measure_quench(bench, bank, code, tank["i_dac"])
        parameters.update(found)
        log(f"quench_code = {code}")
        for name, value in figures.items():
            log(f"{name} = {value:.4g}")
        lap("quench")
    if "lna" in wanted:
        code = max(critical.critical_estimate(dict(enumerate(tank["g_net"]))) - LNA_BELOW, 0)
        parameters.update(measure_lna(bench, bank, code))
        log(f"lna_code = {code}")
        lap("lna")
    if "detector" in wanted:
        parameters.update(measure_detector(bench))
        lap("detector")
    if "slicer" in wanted:
        found, shifts = measure_slicer(bench)
        parameters.update(found)
        for name, shift in shifts.items():
            log(f"threshold_shift_{name}_mv = {shift * 1e3:.4f}")
        lap("slicer")
    if "noise" in wanted:
        code = quench_code(tank["g_net"])
        parameters["noise_i"], ratio = measure_noise(bench, bank, code, tank["f0"][code])
        log(f"noise_code = {code}")
        log(f"noise_i_estimate = {parameters['noise_i']:.4e}")
        log(f"rppd_noise_ratio = {ratio:.4f}")
        lap("noise")
    return parameters


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    groups = sys.argv[2:] or GROUPS
    bench = ngspice.Bench(corner)
    print(f"note: srx_core is the {bench.core} core")
    parameters = measure(bench, groups)
    path = bench.folder / "params.txt"
    notes = [line for group in GROUPS if group in groups for line in NOTES.get(group, [])]
    write(path, parameters, [f"SRX model parameters at {bench.corner} ({bench.core} core), groups {' '.join(groups)}",
                             *notes])
    print(f"written to {path}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measures.MeasureError, critical.CriticalError) as error:
        print(f"params failed: {error}", file=sys.stderr)
        sys.exit(1)
