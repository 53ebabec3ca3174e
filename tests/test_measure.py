# ----------------------------------------------------------------------------
# test_measure.py  Waveform figures against synthesized records
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

MEASURE = Path(__file__).resolve().parents[1] / "benches" / "measure"

VDD = 1.2
PERIOD = 250e-9
EDGE = 0.5e-9
START = 20e-9
MEAN = 0.35
AMPLITUDE = 0.1

PHASES = ("PH0", "PH90", "PH180", "PH270")


# ----------------------------------------------------------------------------
# Record synthesis
# ----------------------------------------------------------------------------

def time_grid(duration, seed):
    """Uneven steps of 0.05 ns to 0.25 ns, as a transient run would leave."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-9, 0.25e-9, int(duration / 0.05e-9) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < duration], duration)


def digital(time, rises, falls):
    """Trapezoid logic waveform through the given edge centres."""
    corners = [(edge - EDGE / 2, 0.0) for edge in rises] + [(edge + EDGE / 2, VDD) for edge in rises]
    corners += [(edge - EDGE / 2, VDD) for edge in falls] + [(edge + EDGE / 2, 0.0) for edge in falls]
    corners.sort()
    if not corners:
        return np.zeros(time.size)
    return np.interp(time, [point[0] for point in corners], [point[1] for point in corners])


def four_phase(cycles, spacings=(90, 90, 90, 90), duties=(50, 50, 50, 50), period=PERIOD, start=START):
    """Rise and fall lists of each phase, one pulse for every cycle index from -1 on."""
    offsets = np.concatenate(([0.0], np.cumsum(spacings[:3]))) / 360.0
    signals = {}
    for name, offset, duty in zip(PHASES, offsets, duties):
        rises = [start + (index + offset) * period for index in range(-1, cycles + 2)]
        signals[name] = (rises, [edge + duty / 100.0 * period for edge in rises])
    return signals


def drop_pulse(signals, name, cycle, start=START):
    """Remove the pulse that rises inside the given PH0 cycle."""
    low, high = start + cycle * PERIOD, start + (cycle + 1) * PERIOD
    pulses = [(rise, fall) for rise, fall in zip(*signals[name]) if not low <= rise < high]
    signals[name] = ([rise for rise, _ in pulses], [fall for _, fall in pulses])


def write_table(path, names, columns):
    data = np.column_stack(columns)
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


def osc_record(path, cycles=10, signals=None, lead=90.0, q_amplitude=AMPLITUDE, period=PERIOD, seed=1,
               growth_pct=0.0, early=(0, 90.0)):
    """I and Q as sines, I's swing scaled by growth_pct each cycle, Q lagging by
    early[1] over the first early[0] cycles and by lead after them."""
    if signals is None:
        signals = four_phase(cycles, period=period)
    time = time_grid(START + (cycles + 0.5) * period, seed)
    angle = 2 * np.pi * (time - START) / period
    scale = (1.0 + growth_pct / 100.0) ** ((time - START) / period)
    lag = np.where(time < START + early[0] * period, early[1], lead)
    columns = [time,
               MEAN + AMPLITUDE * scale * np.cos(angle),
               MEAN + q_amplitude * np.cos(angle - np.radians(lag))]
    columns += [digital(time, *signals[name]) for name in PHASES]
    return write_table(path, ("time", "v(i)", "v(q)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"), columns)


def spectrum_record(path, cycles=20, levels=(), seed=2, early=(0, ())):
    """I with the given harmonics, and early[1] instead over the first early[0] cycles."""
    time = time_grid(START + (cycles + 0.3) * PERIOD, seed)
    angle = 2 * np.pi * time / PERIOD
    values = MEAN + AMPLITUDE * np.cos(angle)
    late = time >= early[0] * PERIOD
    for order, level in levels:
        values += late * AMPLITUDE * 10 ** (level / 20) * np.cos(order * angle + 0.7 * order)
    for order, level in early[1]:
        values += ~late * AMPLITUDE * 10 ** (level / 20) * np.cos(order * angle + 0.7 * order)
    return write_table(path, ("time", "v(i)"), (time, values))


def startup_record(path, signals, cycles, enable=1e-6, oscillation=1.5e-6, seed=3, low=()):
    """EN rises at enable, and falls and rises again at each (fall, rise) in low."""
    time = time_grid(oscillation + (cycles + 0.5) * PERIOD, seed)
    columns = [time, digital(time, [enable] + [rise for _, rise in low], [fall for fall, _ in low])]
    columns += [digital(time, *signals[name]) for name in PHASES]
    return write_table(path, ("time", "v(en)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"), columns)


# ----------------------------------------------------------------------------
# Running the scripts
# ----------------------------------------------------------------------------

def run(script, *arguments, cwd=None):
    return subprocess.run([sys.executable, str(MEASURE / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=cwd, timeout=60)


def figures(script, *arguments, cwd=None):
    result = run(script, *arguments, cwd=cwd)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        found.setdefault(match[1], []).append(float(match[2]))
    return found


def assert_fails(script, *arguments):
    result = run(script, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


# ----------------------------------------------------------------------------
# Frequency and quadrature
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [3e6, 4e6, 6e6])
def test_frequency(tmp_path, frequency):
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", period=1 / frequency))
    assert found["freq_mhz"][0] == pytest.approx(frequency / 1e6, rel=1e-3)


@pytest.mark.parametrize("lead, error", [(87.0, 3.0), (93.0, 3.0), (90.0, 0.0), (-90.0, 180.0)])
def test_quadrature(tmp_path, lead, error):
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", lead=lead))
    assert found["quad_lead_deg"][0] == pytest.approx(lead, abs=0.05)
    assert found["quad_err_deg"][0] == pytest.approx(error, abs=0.05)


def test_amplitudes(tmp_path):
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", q_amplitude=0.08))
    assert found["amp_i_mv"][0] == pytest.approx(100.0, rel=2e-3)
    assert found["amp_q_mv"][0] == pytest.approx(80.0, rel=2e-3)


# ----------------------------------------------------------------------------
# Spacing and duty cycle
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spacings", [(80, 100, 95, 85), (85, 95, 100, 80)])
def test_spacing_each(tmp_path, spacings):
    signals = four_phase(10, spacings=spacings)
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", signals=signals))
    assert found["spacing_deg"] == pytest.approx(spacings, abs=0.1)
    assert abs(found["spacing_worst_deg"][0] - 90.0) == pytest.approx(10.0, abs=0.1)
    assert found["valid_cycles"] == [0]


@pytest.mark.parametrize("base, worst", [((97, 88, 91, 84), 97), ((84, 92, 93, 91), 84)])
@pytest.mark.parametrize("position", range(4))
def test_spacing_worst(tmp_path, base, worst, position):
    shift = (base.index(worst) - position) % 4
    spacings = base[shift:] + base[:shift]
    assert spacings[position] == worst
    signals = four_phase(10, spacings=spacings)
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", signals=signals))
    assert found["spacing_worst_deg"][0] == pytest.approx(worst, abs=0.1)


def test_duty(tmp_path):
    signals = four_phase(10, duties=(45, 55, 50, 50))
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", signals=signals))
    assert found["duty_pct"] == pytest.approx([45.0, 55.0], abs=0.05)


def test_duty_swapped_edges(tmp_path):
    signals = four_phase(10, duties=(45, 55, 50, 50))
    signals["PH0"] = signals["PH0"][::-1]
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", signals=signals))
    assert found["duty_pct"][0] == pytest.approx(55.0, abs=0.05)


# ----------------------------------------------------------------------------
# Valid cycles
# ----------------------------------------------------------------------------

def valid_cycles(tmp_path, signals):
    return figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", signals=signals))["valid_cycles"][0]


def test_valid_good(tmp_path):
    assert valid_cycles(tmp_path, four_phase(10)) == 10


def test_valid_swapped_phases(tmp_path):
    signals = four_phase(10)
    signals["PH90"], signals["PH270"] = signals["PH270"], signals["PH90"]
    assert valid_cycles(tmp_path, signals) == 0


def test_valid_bad_at_end(tmp_path):
    signals = four_phase(10)
    drop_pulse(signals, "PH180", 8)
    drop_pulse(signals, "PH180", 9)
    assert valid_cycles(tmp_path, signals) == 0


def test_valid_counts_back_from_end(tmp_path):
    signals = four_phase(10)
    drop_pulse(signals, "PH90", 6)
    assert valid_cycles(tmp_path, signals) == 3


@pytest.mark.parametrize("spacings, count", [((90, 124, 56, 90), 0), ((90, 130, 50, 90), 0),
                                             ((86, 94, 92, 88), 10), ((88, 92, 94, 86), 10),
                                             ((84, 96, 90, 90), 0), ((90, 90, 96, 84), 0)])
def test_valid_spacing_window(tmp_path, spacings, count):
    assert valid_cycles(tmp_path, four_phase(10, spacings=spacings)) == count


# ----------------------------------------------------------------------------
# Envelope, spacing excess and the measured window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("growth", [-3.0, 0.0, 2.0])
def test_envelope_growth(tmp_path, growth):
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", growth_pct=growth))
    assert found["env_growth_pct"][0] == pytest.approx(growth, abs=0.15)


@pytest.mark.parametrize("spacings, excess", [((91, 91, 88, 90), 3.0), ((88, 89, 90, 93), -3.0)])
def test_spacing_excess(tmp_path, spacings, excess):
    signals = four_phase(10, spacings=spacings)
    found = figures("phases.py", "osc", osc_record(tmp_path / "osc.dat", signals=signals, lead=88.0))
    assert found["spacing_excess_deg"][0] == pytest.approx(excess, abs=0.1)


def test_window_skips_early_cycles(tmp_path):
    path = osc_record(tmp_path / "osc.dat", cycles=14, lead=88.0, early=(4, 80.0))
    found = figures("phases.py", "osc", path)
    assert found["quad_lead_deg"][0] == pytest.approx(88.0, abs=0.05)
    assert found["valid_cycles"] == [14]


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def silent_until(cycles, first):
    """PH0 runs from the start, the other phases only from cycle first on."""
    signals = four_phase(cycles, start=1.5e-6)
    for name in PHASES[1:]:
        for cycle in range(-1, first):
            drop_pulse(signals, name, cycle, start=1.5e-6)
    return signals


def test_valid_us(tmp_path):
    path = startup_record(tmp_path / "startup.dat", silent_until(16, 6), 16)
    found = figures("phases.py", "startup", path)
    assert found["valid_us"][0] == pytest.approx(0.5 + 6 * 0.25, abs=1e-3)


def test_valid_us_after_interruption(tmp_path):
    signals = silent_until(16, 2)
    drop_pulse(signals, "PH180", 8, start=1.5e-6)
    found = figures("phases.py", "startup", startup_record(tmp_path / "startup.dat", signals, 16))
    assert found["valid_us"][0] == pytest.approx(0.5 + 9 * 0.25, abs=1e-3)


def test_valid_us_from_last_enable(tmp_path):
    signals = silent_until(16, 2)
    for cycle in range(5, 9):
        drop_pulse(signals, "PH90", cycle, start=1.5e-6)
    path = startup_record(tmp_path / "startup.dat", signals, 16, low=((2.4e-6, 2.6e-6),))
    found = figures("phases.py", "startup", path)
    assert found["valid_us"][0] == pytest.approx(1.5 + 9 * 0.25 - 2.6, abs=1e-3)


def test_valid_us_never_lost(tmp_path):
    path = startup_record(tmp_path / "startup.dat", silent_until(16, 2), 16, low=((2.4e-6, 2.6e-6),))
    found = figures("phases.py", "startup", path)
    assert found["valid_us"] == [0.0]


def test_valid_us_short_run(tmp_path):
    path = startup_record(tmp_path / "startup.dat", silent_until(16, 13), 16)
    assert_fails("phases.py", "startup", path)


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("second, third", [(-40.0, -30.0), (-30.0, -40.0)])
def test_harmonics(tmp_path, second, third):
    path = spectrum_record(tmp_path / "spectrum.dat", levels=((2, second), (3, third)))
    found = figures("spectrum.py", path)
    assert found["harmonic_dbc"][0] == pytest.approx(-30.0, abs=0.1)
    assert found["h2_dbc"][0] == pytest.approx(second, abs=0.1)
    assert found["h3_dbc"][0] == pytest.approx(third, abs=0.1)
    for order in range(4, 8):
        assert found[f"h{order}_dbc"][0] < -60.0


def test_harmonics_after_settling(tmp_path):
    path = spectrum_record(tmp_path / "spectrum.dat", cycles=24, levels=((3, -40.0),), early=(6, ((2, -10.0),)))
    found = figures("spectrum.py", path)
    assert found["h3_dbc"][0] == pytest.approx(-40.0, abs=0.1)
    assert found["h2_dbc"][0] < -60.0


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    assert_fails("phases.py", "osc", tmp_path / "osc.dat")
    assert_fails("spectrum.py", tmp_path / "spectrum.dat")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    assert_fails("phases.py", "osc", path)
    assert_fails("phases.py", "startup", path)
    assert_fails("spectrum.py", path)


def test_header_only(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("time v(i)\n")
    assert_fails("spectrum.py", path)


def test_garbled_line(tmp_path):
    lines = osc_record(tmp_path / "osc.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    assert_fails("phases.py", "osc", path)


def test_wrong_columns(tmp_path):
    path = spectrum_record(tmp_path / "spectrum.dat")
    assert_fails("phases.py", "osc", path)
    assert_fails("phases.py", "startup", path)
    lines = osc_record(tmp_path / "osc.dat").read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert_fails("phases.py", "osc", path)


def test_short_records(tmp_path):
    assert_fails("phases.py", "osc", osc_record(tmp_path / "osc.dat", cycles=7))
    assert_fails("spectrum.py", spectrum_record(tmp_path / "spectrum.dat", cycles=15))


def test_constant_signal(tmp_path):
    path = tmp_path / "spectrum.dat"
    write_table(path, ("time", "v(i)"), (time_grid(5e-6, 4), np.full(time_grid(5e-6, 4).size, MEAN)))
    assert_fails("spectrum.py", path)
    signals = four_phase(10)
    signals["PH90"] = ([], [])
    assert_fails("phases.py", "osc", osc_record(tmp_path / "osc.dat", signals=signals))


def test_enable_never_rises(tmp_path):
    signals = four_phase(16, start=1.5e-6)
    assert_fails("phases.py", "startup", startup_record(tmp_path / "startup.dat", signals, 16, enable=-1e-6))


def test_relative_path_in_run_folder(tmp_path):
    osc_record(tmp_path / "osc.dat")
    found = figures("phases.py", "osc", "osc.dat", cwd=tmp_path)
    assert found["valid_cycles"] == [10]
