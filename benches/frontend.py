"""The front end on its board: decks for the bank's AC, kicked runs and the OOK pattern."""

import numpy as np

import measure

PERIOD = 200e-9
# QCLK is high for the same 100 ns at every data rate, and only its low time grows
HIGH = 100e-9
PERIODS = {5: PERIOD, 3: 1e-6 / 3, 1: 1e-6}
KICK_AMPS = 2e-6
KICK_WIDTH = 1e-9
KICK_AT = 30e-9
KICK_EDGE = 100e-12
LATE = (1e-6, 1.05e-6)
QUIET_MV = 100.0
LG = "13.5n"
# a standard-cell clock input and its wire
FDIV_LOAD = "5f"


def pins(bank, code, cal, vdd, tune=0):
    """Static control pins, each through 1 kohm from a level source."""
    levels = {"cal": cal, "tune": tune, **{f"b{bit}": bank >> bit & 1 for bit in range(4)},
              **{f"d{bit}": code >> bit & 1 for bit in range(5)}}
    return "\n".join(f"v{name} {name}s 0 dc {value * vdd:g}\nr{name} {name}s {name} 1k" for name, value in levels.items())


def board(rf_source, qclk_start=100e-9, period=PERIOD, high=HIGH):
    """Supply, reference, RF port and QCLK around srx_top. QCLK first rises at qclk_start and is high for high
    in every period."""
    if not 0 < high < period:
        raise ValueError(f"a QCLK high time of {high:g} s does not fit a period of {period:g} s")
    return f"""vdd vdd 0 {{vdd}}
iref vdd iref dc 10u
{rf_source}
xboard emf rfin srx_board lg={LG}
vqclk qclks 0 pulse(0 {{vdd}} {qclk_start:g} 100p 100p {high - 100e-12:g} {period:g})
rqclk qclks qclk 50
xtop rfin qclk iref cal b3 b2 b1 b0 d4 d3 d2 d1 d0 dout tune fdiv vdd 0 srx_top
cdout dout 0 10f
cfdiv fdiv 0 {FDIV_LOAD}
"""


def set_code(code, vdd):
    return "\n".join(f"alter vd{bit} dc = {(code >> bit & 1) * vdd:g}" for bit in range(5))


def set_bank(bank, vdd):
    return "\n".join(f"alter vb{bit} dc = {(bank >> bit & 1) * vdd:g}" for bit in range(4))


def ac_deck(settings, vdd, start=1.9e9, stop=2.9e9, points=201):
    """Small-signal tank impedance in CAL mode at each (bank, code), one wrdata file each."""
    runs = []
    for bank, code in settings:
        runs.append(f"{set_bank(bank, vdd)}\n{set_code(code, vdd)}\nop\nac lin {points} {start:g} {stop:g}\n"
                    f"let zd = v(xtop.outp) - v(xtop.outn)\nwrdata ac_{bank}_{code}.txt real(zd) imag(zd)\ndestroy all")
    body = "\n".join(runs)
    return f"""{pins(0, 0, 1, vdd)}
{board("vrf emf 0 dc 0")}
iac xtop.outn xtop.outp dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
{body}
.endc
"""


def tank(folder, bank, code):
    """(resonance in Hz, net differential conductance in S, tank capacitance in F) from one AC file."""
    table = measure.read_table(folder / f"ac_{bank}_{code}.txt", ["re", "im"])
    f, z = table["x"], table["re"] + 1j * table["im"]
    f0 = measure.resonance(f, z)
    y = 1 / z
    conductance = float(np.interp(f0, f, y.real))
    slope = np.gradient(y.imag, 2 * np.pi * f)
    capacitance = float(np.interp(f0, f, slope)) / 2
    return f0, conductance, capacitance


def loaded_core(bank, code, vdd, cal=1, tune=0):
    """Core, coil, LNA on its board, buffer, detector and prescaler with srx_top's wire loads, the pins through
    1 kohm. The phase logic, the quench generator and the slicer are left out, because CAL mode holds them still:
    the sawtooth is reset, the balance dummies sit in triode and SCLK only strobes. In CAL mode each bit line is
    its code bit, through 1 kohm as from its driver, and LEN is high through a copy of srx_phase's last LEN
    inverter, whose output resistance moves the tank's conductance by up to 1.6 uS over the corners."""
    levels = {"b3": bank >> 3 & 1, "b2": bank >> 2 & 1, "b1": bank >> 1 & 1, "b0": bank & 1, "dp": cal, "lenq": 0,
              "tune": tune, **{f"dg{bit}": code >> bit & 1 for bit in range(5)}}
    pins = "\n".join(f"vl{name} {name}s 0 dc {value * vdd:g}\nrl{name} {name}s {name} 1k" for name, value in levels.items())
    return f"""vdd vdd 0 {{vdd}}
iref vdd iref dc 10u
vrf emf 0 dc 0
xboard emf rfin srx_board lg={LG}
xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias
xlna rfin vbl len outp vdd 0 srx_lna
xlenn len lenq 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=5.52u pd=8.68u
xlenp len lenq vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=2.12p ad=2.65p ps=13.4u pd=16.1u
xwl len 0 cparasitic c=18f
xcoil outp outn vdd srx_coil
xcore outp outn tail b3 b2 b1 b0 dp dg4 dg3 dg2 dg1 dg0 vbd 0 srx_core
xdsc outp outn rfo vbs vdd 0 srx_dsc
xed rfo edo edr vbe vdd 0 srx_ed
xpresc outp outn tune fdiv vdd 0 srx_presc
cfdiv fdiv 0 {FDIV_LOAD}
{pins}
xwp outp 0 cparasitic c=8f
xwn outn 0 cparasitic c=8f
xwt tail 0 cparasitic c=5f
xwo rfo 0 cparasitic c=4f
xwe edo 0 cparasitic c=3f
xwf edr 0 cparasitic c=3f
xwd dp 0 cparasitic c=6f
xwg4 dg4 0 cparasitic c=6f
xwg3 dg3 0 cparasitic c=5f
xwg2 dg2 0 cparasitic c=5f
xwg1 dg1 0 cparasitic c=5f
xwg0 dg0 0 cparasitic c=5f
xwu tune 0 cparasitic c=4f
xwv fdiv 0 cparasitic c=3f
"""


def kick_deck(bank, code, vdd):
    """A 2 uA, 1 ns differential kick into the tank in CAL mode, 20 ps steps, trapezoidal, run to the end of the
    verdict window. In CAL mode the phase logic only holds its lines, so the loaded core stands in for the
    whole front end and the run costs about a third."""
    kick = (f"ikick outn outp dc 0 pulse(0 {KICK_AMPS:g} {KICK_AT:g} {KICK_EDGE:g} {KICK_EDGE:g} "
            f"{KICK_WIDTH - KICK_EDGE:g} 1)")
    return f"""{loaded_core(bank, code, vdd)}
{kick}
.options method=trap
.control
set num_threads=1
save v(outp) v(outn)
tran 20p {KICK_AT + LATE[1]:g} 0 20p
let zd = v(outp) - v(outn)
meas tran kick_max max zd from={KICK_AT + 5e-9:g} to={KICK_AT + 25e-9:g}
meas tran kick_min min zd from={KICK_AT + 5e-9:g} to={KICK_AT + 25e-9:g}
meas tran late_max max zd from={KICK_AT + LATE[0]:g} to={KICK_AT + LATE[1]:g}
meas tran late_min min zd from={KICK_AT + LATE[0]:g} to={KICK_AT + LATE[1]:g}
.endc
"""


def kicked(bench, bank, code):
    """Tank amplitude in mV 1 us after the kick, and 5 to 25 ns after it."""
    text = bench.run(f"kick_{bank}_{code}", kick_deck(bank, code, bench.vdd))
    found = measure.parse_values(text, ["kick_max", "kick_min", "late_max", "late_min"])
    return measure.amplitude(found["late_max"], found["late_min"]) * 1e3, measure.amplitude(found["kick_max"], found["kick_min"]) * 1e3


def select_bank(bench, code=16, target=2.42e9):
    """The bank code whose resonance, with the pair at DAC code 16, lies nearest the channel."""
    settings = [(bank, code) for bank in range(16)]
    bench.run("ac_bank", ac_deck(settings, bench.vdd))
    frequencies = {bank: tank(bench.folder, bank, code)[0] for bank, _ in settings}
    return min(frequencies, key=lambda bank: abs(frequencies[bank] - target)), frequencies


PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 0]
OOK_DBM = -55.0
STEP = 12.5e-12
QCLK_START = 5e-9
TAIL_TIME = 5e-9


def prewarp(frequency, step=STEP):
    """The drive frequency that a trapezoidal run at a fixed step turns into a response at frequency.

    The trapezoidal rule maps a drive at f onto the circuit's response at tan(pi f h) / (pi h), so the tank rings
    numerically below its AC resonance. Driving at the inverse keeps the carrier where the AC places it."""
    scale = np.pi * step
    return float(np.arctan(scale * frequency) / scale)


def strobes(count, start=QCLK_START, period=PERIOD, high=HIGH):
    """SCLK rising edges that end bits 0 to count - 1, QCLK rising first at start."""
    return [start + high + index * period for index in range(count)]


def read_delay(period=PERIOD, high=HIGH):
    """From a strobe to the QCLK rising edge after it, where the data's user reads DOUT."""
    return period - high


def pattern_stop(count, start=QCLK_START, period=PERIOD, high=HIGH):
    """The run ends a little after DOUT of the last bit is read."""
    return strobes(count, start, period, high)[-1] + read_delay(period, high) + TAIL_TIME


def envelope(pattern, start=QCLK_START, stop=None, edge=1e-9, period=PERIOD, high=HIGH):
    """PWL corners of the OOK envelope: bit k is on from the strobe before it to its own, with 1 ns edges. A bit
    that begins before time zero is on from zero."""
    stop = pattern_stop(len(pattern), start, period, high) if stop is None else stop
    points, level = [(0.0, 0)], 0
    for index, bit in enumerate(pattern):
        if bit == level:
            continue
        begin = strobes(index + 1, start, period, high)[-1] - period
        if begin <= 0:
            points = [(0.0, bit)]
        else:
            points += [(begin, level), (begin + edge, bit)]
        level = bit
    points.append((stop, level))
    return points


def rf_source(carrier, dbm, pattern, start, stop, step, period=PERIOD, high=HIGH):
    """The keyed carrier as the EMF of the board's 50 ohm source, pre-warped to the run's step."""
    corners = " ".join(f"{time:.6g} {level}" for time, level in envelope(pattern, start, stop, period=period, high=high))
    amplitude = measure.dbm_to_emf(dbm)
    return (f"venv env 0 pwl({corners})\n"
            f"brf emf 0 v = {amplitude:.6g} * v(env) * sin(6.283185307 * {prewarp(carrier, step):.9g} * time)")


def ook_deck(bank, code, vdd, carrier, dbm=OOK_DBM, pattern=PATTERN, start=QCLK_START, step=STEP, period=PERIOD,
             high=HIGH, probes=()):
    """The pattern on the whole front end. probes name 0 V sources inside xtop whose currents, and the supply's
    (total), are averaged from the first strobe to the last."""
    stop = pattern_stop(len(pattern), start, period, high)
    times = strobes(len(pattern), start, period, high)
    # each bit is read at the QCLK rising edge after its strobe, where the data's user samples it
    reads = "\n".join(f"meas tran dout{index} find v(dout) at={strobe + read_delay(period, high):g}\n"
                      f"meas tran sep{index} find vsep at={strobe:g}" for index, strobe in enumerate(times))
    saves = "".join(f" v.xtop.{name}#branch" for name in probes)
    averaged = [("total", "vdd#branch")] + [(name, f"v.xtop.{name}#branch") for name in probes] if probes else []
    means = "".join(f"\nmeas tran {name} avg {vector} from={times[0]:g} to={times[-1]:g}" for name, vector in averaged)
    source = rf_source(carrier, dbm, pattern, start, stop, step, period, high)
    return f"""{pins(bank, code, 0, vdd)}
{board(source, qclk_start=start, period=period, high=high)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
save v(dout) v(xtop.edo) v(xtop.edr) v(xtop.sclk) vdd#branch{saves}
tran 1n {stop:g} 0 {step:g}
let vsep = v(xtop.edo) - v(xtop.edr)
{reads}
meas tran charge integ vdd#branch from={times[0]:g} to={times[-1]:g}{means}
wrdata ook_edges.txt v(xtop.sclk) v(dout)
linearize v(dout) v(xtop.edo) v(xtop.edr)
wrdata ook_wave.txt v(dout) v(xtop.edo) v(xtop.edr)
.endc
"""


def ook(bench, bank, code, carrier, dbm=OOK_DBM, pattern=PATTERN, start=QCLK_START, step=STEP):
    """Decoded bits, detector samples at the strobes, average power from the first strobe to the last, and the
    SCLK-to-DOUT delay of every strobe whose bit changes, as (bit, delay)."""
    text = bench.run("ook", ook_deck(bank, code, bench.vdd, carrier, dbm, pattern, start, step))
    return ook_figures(bench, text, pattern, start)


def ook_figures(bench, text, pattern, start=QCLK_START, period=PERIOD, high=HIGH):
    """The figures of ook from a finished run's output and its ook_edges.txt."""
    count = len(pattern)
    names = [f"dout{index}" for index in range(count)] + [f"sep{index}" for index in range(count)] + ["charge"]
    values = measure.parse_values(text, names)
    bits = measure.bits_from_levels([values[f"dout{index}"] for index in range(count)], bench.vdd)
    separations = [values[f"sep{index}"] for index in range(count)]
    power = -values["charge"] / ((count - 1) * period) * bench.vdd
    edges = measure.read_table(bench.folder / "ook_edges.txt", ["sclk", "dout"])
    delays = measure.dout_delays(edges["x"], edges["sclk"], edges["dout"], bench.vdd, start=start)
    first = strobes(1, start, period, high)[0]
    return bits, separations, power, [(round((strobe - first) / period), delay) for strobe, delay in delays]


def offset_deck(bank, code, vdd, carrier, dbm=OOK_DBM, pattern=(0, 1), start=QCLK_START, step=STEP):
    """A short pattern with the detector sampled at each strobe, run to just past the last one."""
    times = strobes(len(pattern), start)
    stop = times[-1] + 1e-9
    reads = "\n".join(f"meas tran sep{index} find vsep at={strobe:g}" for index, strobe in enumerate(times))
    return f"""{pins(bank, code, 0, vdd)}
{board(rf_source(carrier, dbm, pattern, start, stop, step), qclk_start=start)}
.options method=trap
.control
set num_threads=1
save v(xtop.edo) v(xtop.edr)
tran 1n {stop:g} 0 {step:g}
let vsep = v(xtop.edo) - v(xtop.edr)
{reads}
.endc
"""


def detector(bench, name, bank, code, carrier, dbm=OOK_DBM, pattern=(0, 1), start=QCLK_START, step=STEP):
    """EDO minus EDR at the strobe of every bit of a short pattern."""
    text = bench.run(name, offset_deck(bank, code, bench.vdd, carrier, dbm, pattern, start, step))
    values = measure.parse_values(text, [f"sep{index}" for index in range(len(pattern))])
    return [values[f"sep{index}"] for index in range(len(pattern))]
