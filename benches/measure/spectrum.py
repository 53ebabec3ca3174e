#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py  Harmonic content of the I output
# ----------------------------------------------------------------------------

import math
import sys

from phases import HYSTERESIS, MeasureError, crossings, mean_level, phasors, read_table, report, swing

SPECTRUM_CYCLES = 16
HARMONICS = range(2, 8)


def measure_spectrum(table):
    time, values = table["time"], table["I"]

    # fundamental from mean crossings
    low, high = swing("I", values)
    rising, _ = crossings(time, values, mean_level(time, values), HYSTERESIS * (high - low))
    cycles = rising.size - 1
    if cycles < SPECTRUM_CYCLES:
        raise MeasureError(f"{max(cycles, 0)} whole cycles of I, at least {SPECTRUM_CYCLES} needed")

    # the last whole cycles, after the kick has settled
    rising = rising[-(SPECTRUM_CYCLES + 1):]
    keep = time >= rising[0]
    time, values = time[keep], values[keep]
    frequency = SPECTRUM_CYCLES / (rising[-1] - rising[0])

    # harmonics against the fundamental
    fundamental, *harmonics = phasors(time, values, frequency, (1, *HARMONICS))
    if abs(fundamental) == 0.0:
        raise MeasureError("I has no fundamental")
    # A record with no trace of a harmonic would print minus infinity, so the level is floored at -300 dBc.
    floor = 1e-15 * abs(fundamental)
    levels = [20.0 * math.log10(max(abs(phasor), floor) / abs(fundamental)) for phasor in harmonics]

    figures = [("harmonic_dbc", max(levels))]
    figures += [(f"h{order}_dbc", level) for order, level in zip(HARMONICS, levels)]
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: spectrum.py FILE", file=sys.stderr)
        return 2
    try:
        report(measure_spectrum(read_table(argv[0], ("I",))))
    except MeasureError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
