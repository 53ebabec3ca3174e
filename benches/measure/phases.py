#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phases.py  Frequency, quadrature, spacing and start-up figures
# ----------------------------------------------------------------------------

import math
import os
import sys

# Keep numpy's BLAS on one thread, because the sign-off runs share the cores and
# the measurements gain nothing from more.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

OSC_COLUMNS = ("I", "Q", "PH0", "PH90", "PH180", "PH270")
STARTUP_COLUMNS = ("EN", "PH0", "PH90", "PH180", "PH270")

OSC_CYCLES = 8
OSC_WINDOW = 8          # whole PH0 cycles at the end of the record
STARTUP_RUN = 4

HYSTERESIS = 0.1        # of the swing, each side of the level
GRID_PER_CYCLE = 512
FALL_WINDOW = 0.1       # of the period, PH180 and PH270 against the falls
SPACING_RANGE = (85.0, 95.0)


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def resolve(path):
    if os.path.isabs(path):
        return path
    return os.path.join(os.environ.get("SIGNOFF_DIR") or os.getcwd(), path)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    """Read a wrdata file into time plus the named columns, in file order."""
    width = len(columns) + 1
    try:
        with open(resolve(path)) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    number, header = lines[0]
    if all(is_number(token) for token in header):
        raise MeasureError(f"{path} line {number}: no header line of vector names")
    if len(header) != width:
        raise MeasureError(f"{path} line {number}: {len(header)} columns, expected {width}")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != width:
            raise MeasureError(f"{path} line {number}: {len(tokens)} columns, expected {width}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number}: not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")

    data = np.array(rows)
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice can repeat a time point at a breakpoint, so keep the later sample
    keep = np.append(step > 0, True)
    data = data[keep]
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns, 1):
        table[name] = data[:, index]
    return table


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, values, level, band):
    """Rising and falling crossings of level.

    A crossing counts only once the signal has passed level +- band, so noise or
    ringing near the level gives one edge, timed at its last crossing of level.
    """
    state = np.where(values > level + band, 1, np.where(values < level - band, -1, 0))
    known = np.flatnonzero(state)
    if known.size == 0:
        return np.array([]), np.array([])

    last = np.zeros(values.size, dtype=int)
    last[known] = known
    last = np.maximum.accumulate(last)
    held = state[last]

    changes = np.flatnonzero((held[1:] != held[:-1]) & (held[:-1] != 0)) + 1
    rising, falling = [], []
    for index in changes:
        start = last[index - 1]
        segment = values[start : index + 1]
        if held[index] > 0:
            old_side = np.flatnonzero(segment < level)
        else:
            old_side = np.flatnonzero(segment > level)
        j = start + old_side[-1]
        fraction = (level - values[j]) / (values[j + 1] - values[j])
        edge = time[j] + fraction * (time[j + 1] - time[j])
        (rising if held[index] > 0 else falling).append(edge)
    return np.array(rising), np.array(falling)


def swing(name, values):
    low, high = float(values.min()), float(values.max())
    if high - low <= 1e-9 * max(1.0, abs(high)):
        raise MeasureError(f"{name} is constant")
    return low, high


def digital_edges(name, time, values):
    low, high = swing(name, values)
    rising, falling = crossings(time, values, (low + high) / 2, HYSTERESIS * (high - low))
    if rising.size == 0:
        raise MeasureError(f"{name} has no rising edge")
    return rising, falling


def mean_level(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


# ----------------------------------------------------------------------------
# Fundamental and harmonics
# ----------------------------------------------------------------------------

def phasors(time, values, frequency, orders=(1,)):
    """Peak phasors at multiples of frequency over the most whole cycles in the record."""
    cycles = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if cycles < 1:
        raise MeasureError("record is shorter than one cycle")
    points = cycles * GRID_PER_CYCLE
    offset = np.arange(points) * (cycles / frequency / points)
    samples = np.interp(time[0] + offset, time, values)
    samples = samples - samples.mean()
    return [2.0 / points * np.sum(samples * np.exp(-2j * np.pi * order * frequency * offset))
            for order in orders]


def lead_deg(leading, lagging):
    return math.degrees(np.angle(leading / lagging))


# ----------------------------------------------------------------------------
# Phase spacing and valid cycles
# ----------------------------------------------------------------------------

def spacing_deg(first, second, ph0_rising):
    """Mean delay from each first edge inside a whole PH0 cycle to the next second edge."""
    values = []
    for edge in first[(first >= ph0_rising[0]) & (first < ph0_rising[-1])]:
        later = second[second > edge]
        if later.size == 0:
            continue
        cycle = np.searchsorted(ph0_rising, edge, side="right") - 1
        period = ph0_rising[cycle + 1] - ph0_rising[cycle]
        values.append((later[0] - edge) / period * 360.0)
    if not values:
        raise MeasureError("no whole cycle to measure a spacing on")
    return float(np.mean(values))


def valid_flags(edges):
    """One flag for each whole PH0 cycle: phases in order, near the falls, each spacing 85 to 95 deg."""
    ph0_rising, ph0_falling = edges["PH0"]
    ph90_falling = edges["PH90"][1]
    flags = []
    for start, end in zip(ph0_rising[:-1], ph0_rising[1:]):
        period = end - start
        inside = [rising[(rising >= start) & (rising < end)]
                  for rising, _ in (edges["PH90"], edges["PH180"], edges["PH270"])]
        if any(found.size != 1 for found in inside):
            flags.append(False)
            continue

        ph90, ph180, ph270 = (float(found[0]) for found in inside)
        spacings = np.diff([start, ph90, ph180, ph270, end]) / period * 360.0
        near_falls = (np.any(np.abs(ph0_falling - ph180) <= FALL_WINDOW * period)
                      and np.any(np.abs(ph90_falling - ph270) <= FALL_WINDOW * period))
        flags.append(bool(start < ph90 < ph180 < ph270 and near_falls
                          and np.all((spacings >= SPACING_RANGE[0]) & (spacings <= SPACING_RANGE[1]))))
    return flags


def trailing_run(flags):
    run = 0
    for flag in reversed(flags):
        if not flag:
            break
        run += 1
    return run


def duty_pct(rising, falling):
    high = total = 0.0
    for start, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < end)]
        if fall.size == 0:
            continue
        high += fall[0] - start
        total += end - start
    if total == 0.0:
        raise MeasureError("no whole cycle to measure a duty cycle on")
    return 100.0 * high / total


def phase_edges(table, names):
    return {name: digital_edges(name, table["time"], table[name]) for name in names}


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def window(table, start):
    keep = table["time"] >= start
    return {name: values[keep] for name, values in table.items()}


def envelope_growth_pct(time, values, ph0_rising):
    """Fitted change of I's peak-to-peak swing from one PH0 cycle to the next."""
    swings = []
    for start, end in zip(ph0_rising[:-1], ph0_rising[1:]):
        inside = values[(time >= start) & (time < end)]
        if inside.size < 2:
            raise MeasureError("a PH0 cycle holds too few samples of I")
        swings.append(float(inside.max() - inside.min()))
    if min(swings) <= 0.0:
        raise MeasureError("I does not move within a PH0 cycle")
    slope = np.polyfit(np.arange(len(swings)), np.log(swings), 1)[0]
    return 100.0 * math.expm1(slope)


def measure_osc(table):
    edges = phase_edges(table, ("PH0", "PH90", "PH180", "PH270"))
    valid = trailing_run(valid_flags(edges))
    ph0_rising = edges["PH0"][0]
    cycles = ph0_rising.size - 1
    if cycles < OSC_CYCLES:
        raise MeasureError(f"{cycles} whole PH0 cycles, at least {OSC_CYCLES} needed")

    # figures over the last whole cycles, after the kick has settled
    if cycles > OSC_WINDOW:
        ph0_rising = ph0_rising[-(OSC_WINDOW + 1):]
        cycles = OSC_WINDOW
    start = ph0_rising[0]
    edges = {name: (rising[rising >= start], falling[falling >= start])
             for name, (rising, falling) in edges.items()}
    table = window(table, start)
    time = table["time"]
    frequency = cycles / (ph0_rising[-1] - ph0_rising[0])

    # quadrature
    for name in ("I", "Q"):
        swing(name, table[name])
    i_phasor, = phasors(time, table["I"], frequency)
    q_phasor, = phasors(time, table["Q"], frequency)
    if abs(i_phasor) == 0.0 or abs(q_phasor) == 0.0:
        raise MeasureError("I or Q has no fundamental")
    lead = lead_deg(i_phasor, q_phasor)

    # squared phases
    order = ("PH0", "PH90", "PH180", "PH270", "PH0")
    spacings = [spacing_deg(edges[first][0], edges[second][0], ph0_rising)
                for first, second in zip(order[:-1], order[1:])]
    worst = max(spacings, key=lambda value: abs(value - 90.0))

    # The analog lead of I over Q sets PH0 to PH90 and PH180 to PH270, and its
    # complement the other two. What remains comes from the squarers and from
    # Q's odd harmonics, which the duty loops cannot see.
    analog = (lead, 180.0 - lead, lead, 180.0 - lead)
    excess = max((value - reference for value, reference in zip(spacings, analog)), key=abs)

    figures = [("freq_mhz", frequency / 1e6),
               ("quad_err_deg", abs(lead - 90.0)),
               ("quad_lead_deg", lead)]
    figures += [("spacing_deg", value) for value in spacings]
    figures += [("spacing_worst_deg", worst),
                ("spacing_excess_deg", excess),
                ("duty_pct", duty_pct(*edges["PH0"])),
                ("duty_pct", duty_pct(*edges["PH90"])),
                ("valid_cycles", valid),
                ("amp_i_mv", abs(i_phasor) * 1e3),
                ("amp_q_mv", abs(q_phasor) * 1e3),
                ("env_growth_pct", envelope_growth_pct(time, table["I"], ph0_rising))]
    return figures


def measure_startup(table):
    """Time from the last rising edge of EN (or of a bench's event marker) to
    the first cycle of the valid run that ends the record. A run that began
    before the event means the phases never lost their order, which is 0."""
    event = digital_edges("EN", table["time"], table["EN"])[0][-1]
    edges = phase_edges(table, ("PH0", "PH90", "PH180", "PH270"))
    flags = valid_flags(edges)
    run = trailing_run(flags)
    if run < STARTUP_RUN:
        raise MeasureError(f"last run of valid cycles is {run} long, at least {STARTUP_RUN} needed")
    first_valid = edges["PH0"][0][len(flags) - run]
    return [("valid_us", max(0.0, first_valid - event) * 1e6)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(figures):
    """Print figures only once every one is known, so a failure prints none."""
    lines = []
    for name, value in figures:
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        elif math.isfinite(value):
            lines.append(f"{name} = {value:.6g}")
        else:
            raise MeasureError(f"{name} is not a finite number")
    print("\n".join(lines))


def main(argv):
    modes = {"osc": (OSC_COLUMNS, measure_osc), "startup": (STARTUP_COLUMNS, measure_startup)}
    if len(argv) != 2 or argv[0] not in modes:
        print("usage: phases.py osc|startup FILE", file=sys.stderr)
        return 2
    columns, measure = modes[argv[0]]
    try:
        report(measure(read_table(argv[1], columns)))
    except MeasureError as error:
        print(f"phases.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
