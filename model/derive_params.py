#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# derive_params.py  Model parameters from the block runs
# ----------------------------------------------------------------------------
"""Parameters of gauq_model from the model bench's block runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SLOPE_SPAN_V = 0.012      # pair slope is fitted within +/- this voltage
MIN_POINTS = 20
CAL_SHARE = 0.85          # calibration frequency as a share of f90
FIT_BAND = (0.5, 2.0)     # small-signal fit band about it
CAL_MV_PER_K = 0.30       # calibration amplitude of I, which follows kT/q
CAL_PERIODS = 6           # periods of the section runs
READ_PERIODS = 4          # of which the last are read
HARMONICS = 3
ROUNDS = 3                # of the two-knob fits
STEPS_PER_PERIOD = 400
BISECTIONS = 30


class BlockDataError(Exception):
    pass


# ---- Readers ------------------------------------------------------------------

def read_table(path, columns):
    """Numeric columns of a wrdata file with a header row."""
    path = Path(path)
    if not path.is_file():
        raise BlockDataError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != columns:
        raise BlockDataError(f"{path}: header {header} is not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BlockDataError(f"{path}, line {number}: not a number") from None
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise BlockDataError(f"{path}, line {number}: {len(values)} values")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise BlockDataError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BlockDataError(f"{path}: first column does not rise")
    return table


def read_figure(path, name):
    """A 'name = value' line that a run printed."""
    path = Path(path)
    if not path.is_file():
        raise BlockDataError(f"{path} is missing")
    for line in path.read_text().split("\n"):
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                value = float(fields[1])
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    raise BlockDataError(f"{path} has no number for {name}")


def read_wave(path):
    """Time (ns), I and Q of the model's last window, with no header."""
    path = Path(path)
    if not path.is_file():
        raise BlockDataError(f"{path} is missing")
    try:
        wave = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise BlockDataError(f"{path} holds a line that is not three numbers") from None
    if wave.shape[1] != 3 or len(wave) < MIN_POINTS or not np.all(np.isfinite(wave)):
        raise BlockDataError(f"{path} is not a waveform of I and Q")
    if np.any(np.diff(wave[:, 0]) <= 0):
        raise BlockDataError(f"{path}: time does not rise")
    return wave


def harmonic(time, values, freq_hz):
    """Phasor of one frequency over the whole record."""
    product = values * np.exp(-2j * math.pi * freq_hz * time)
    area = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(time))
    return 2 * area / (time[-1] - time[0])


def at_frequency(table, freq_hz):
    """Complex columns of an AC table at one frequency, log-interpolated."""
    freqs = table[:, 0]
    if not freqs[0] <= freq_hz <= freqs[-1]:
        raise BlockDataError(f"{freq_hz:.4g} Hz lies outside the run's band")
    x = np.log(freqs)
    point = math.log(freq_hz)
    values = []
    for column in range(1, table.shape[1], 2):
        real = np.interp(point, x, table[:, column])
        imag = np.interp(point, x, table[:, column + 1])
        values.append(complex(real, imag))
    return values


def fundamental(time, values, freq_hz):
    """Phasor of the fundamental over the last READ_PERIODS whole periods."""
    start = time[-1] - READ_PERIODS / freq_hz
    keep = time >= start - 1e-15
    if np.count_nonzero(keep) < 50 * READ_PERIODS:
        raise BlockDataError("section run is too short or too coarse")
    t = time[keep]
    x = values[keep]
    product = x * np.exp(-2j * math.pi * freq_hz * t)
    area = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(t))
    return 2 * area / (t[-1] - t[0])


# ---- Small signal ---------------------------------------------------------------

def section_fit(freqs, core, freq_hz):
    """LOSS, tau (s) and tau_x (s) of core = LOSS + s tau (1 + s tau_x)."""
    band = (freqs >= FIT_BAND[0] * freq_hz) & (freqs <= FIT_BAND[1] * freq_hz)
    if np.count_nonzero(band) < 5:
        raise BlockDataError("too few points in the fit band")
    omega = 2 * math.pi * freqs[band]
    tau = np.sum(core[band].imag * omega) / np.sum(omega * omega)
    if tau <= 0:
        raise BlockDataError(f"section fit gives tau {tau:.3g} s")

    # Re(core) = LOSS - omega^2 tau tau_x, fitted in omega / omega_cal
    scale = 2 * math.pi * freq_hz
    x = (omega / scale) ** 2
    loss, curvature = np.linalg.lstsq(
        np.column_stack([np.ones_like(x), -x]), core[band].real, rcond=None)[0]
    return loss, tau, curvature / (scale * scale * tau)


def allpass_at(table, freq_hz):
    """tau1, LOSS1, tau_x1, GAIN_Q and TAUC of the all-pass run."""
    vc = table[:, 1] + 1j * table[:, 2]
    loss1, tau1, tau_x1 = section_fit(table[:, 0], (1 - vc) / vc, freq_hz)
    vc_cal, q_cal = at_frequency(table, freq_hz)
    omega = 2 * math.pi * freq_hz
    conveyor = q_cal / (2 * vc_cal - 1)
    tauc = -math.tan(np.angle(conveyor)) / omega
    gain_q = abs(conveyor) * math.hypot(1.0, omega * tauc)
    if tauc <= 0 or not 0 < gain_q < 1:
        raise BlockDataError(f"all-pass run gives TAUC {tauc:.3g} s, GAIN_Q {gain_q:.3g}")
    return tau1, loss1, tau_x1, gain_q, tauc


def integrator_at(table, freq_hz):
    """tau2, LOSS2 and tau_x2 of the integrator run."""
    gain = table[:, 1] + 1j * table[:, 2]
    loss2, tau2, tau_x2 = section_fit(table[:, 0], -1 / gain, freq_hz)
    return tau2, loss2, tau_x2


def lag_and_lead(tau_x):
    """TAUD and TAUZ of a net lag tau_x, whichever is not zero."""
    return max(tau_x, 0.0), max(-tau_x, 0.0)


def f90(table):
    """Frequency at which Q lags I by 90 degrees in the all-pass run."""
    freqs = table[:, 0]
    lag = -np.degrees(np.unwrap(np.angle(table[:, 3] + 1j * table[:, 4])))
    above = np.nonzero(lag >= 90.0)[0]
    if len(above) == 0 or above[0] == 0:
        raise BlockDataError("Q never lags I by 90 degrees in the all-pass run")
    k = above[0]
    share = (90.0 - lag[k - 1]) / (lag[k] - lag[k - 1])
    return math.exp(math.log(freqs[k - 1]) + share * math.log(freqs[k] / freqs[k - 1]))


def pair_table(volts, current):
    """Pair current scaled to unit slope at zero, and that slope (A/V)."""
    near = np.abs(volts) <= SLOPE_SPAN_V
    if np.count_nonzero(near) < 3:
        raise BlockDataError("pair sweep has too few points about zero")
    slope = np.polyfit(volts[near], current[near], 1)[0]
    if slope == 0:
        raise BlockDataError("pair sweep is flat about zero")
    return current / slope, abs(slope)


# ---- Model sections ------------------------------------------------------------
# The same equations as gauq_model, stepped alone with the transistor runs'
# drive, for the large-signal calibration.

def pair_function(volts, scaled, span):
    def pair(v):
        return span * np.interp(v / span, volts, scaled)
    return pair


def follow(state, target, tau, step):
    if tau <= 0:
        return target
    return state + (1 - math.exp(-step / tau)) * (target - state)


def allpass_section(drive, step, p, pair):
    z1 = c1 = vc = q = 0.0
    vc_out = np.empty_like(drive)
    q_out = np.empty_like(drive)
    for k, i in enumerate(drive):
        z1 = follow(z1, pair(i - vc), p["TAUD1_NS"], step)
        c1 += step * (z1 - p["LOSS1"] * vc) / p["TAU1_NS"]
        q = follow(q, p["GAIN_Q"] * (2 * vc - i), p["TAUC_NS"], step)
        vc = c1 + p["TAUZ1_NS"] / p["TAU1_NS"] * z1
        vc_out[k] = vc
        q_out[k] = q
    return vc_out, q_out


def integrator_section(drive, step, p, pair):
    # The transistor run's choke holds the operating point's current, which
    # the pair gives at the drive's first value, so the model is given it too.
    offset = pair(drive[0])
    z2 = c2 = i = 0.0
    out = np.empty_like(drive)
    for k, q in enumerate(drive):
        z2 = follow(z2, pair(q) - offset, p["TAUD2_NS"], step)
        c2 -= step * (z2 + p["LOSS2"] * i) / p["TAU2_NS"]
        i = c2 - p["TAUZ2_NS"] / p["TAU2_NS"] * z2
        out[k] = i
    return out


def bisect(function, low, high, target):
    """Root of function(x) = target for a function that rises with x."""
    f_low = function(low) - target
    f_high = function(high) - target
    if f_low > 0 or f_high < 0:
        raise BlockDataError(
            f"calibration target {target:.4g} lies outside {f_low + target:.4g} "
            f"to {f_high + target:.4g}")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def net_lag(p, tau_x_ns):
    taud, tauz = lag_and_lead(tau_x_ns)
    return dict(p, TAUD2_NS=taud, TAUZ2_NS=tauz)


# The small-signal fits leave the model's amplitude, and with it the
# frequency, to the pairs' compression, which a DC table alone gets wrong at
# the running frequency. The large-signal knobs are therefore set so that the
# model's sections give the transistors' fundamental on the same drive.

def calibrate(p, sections, drive_set, volts, scaled1, scaled2, spans=None):
    """Spans, GAIN_Q, TAUC and net lag that match the section runs.

    With spans given, the tables keep them: at a small amplitude the pairs
    barely compress, and a span fitted there is not defined. Updates p and
    returns the measured fundamental of I.
    """
    freq_hz = drive_set["fin"]
    time = sections[:, 0]
    i_ap, vc_ap, q_ap, q_in, i_in = (sections[:, k] for k in range(1, 6))
    target_vc = fundamental(time, vc_ap, freq_hz) / fundamental(time, i_ap, freq_hz)
    target_q = fundamental(time, q_ap, freq_hz) / fundamental(time, i_ap, freq_hz)
    target_i = fundamental(time, i_in, freq_hz) / fundamental(time, q_in, freq_hz)

    period_ns = 1e9 / freq_hz
    step = period_ns / STEPS_PER_PERIOD
    t_model = np.arange(CAL_PERIODS * STEPS_PER_PERIOD) * step
    drive_i = waveform(drive_set, "i", t_model * 1e-9)
    drive_q = waveform(drive_set, "q", t_model * 1e-9)
    f_ghz = freq_hz * 1e-9

    def ratio(output, drive):
        return fundamental(t_model, output, f_ghz) / fundamental(t_model, drive, f_ghz)

    # All-pass: the span sets VC, then GAIN_Q and TAUC set Q
    def vc_gain(span):
        vc, _ = allpass_section(drive_i, step, p, pair_function(volts, scaled1, span))
        return abs(ratio(vc, drive_i))

    if spans:
        p["PAIR1_SPAN"], p["PAIR2_SPAN"] = spans
    else:
        p["PAIR1_SPAN"] = bisect(vc_gain, 0.3, 3.0, abs(target_vc))
    pair1 = pair_function(volts, scaled1, p["PAIR1_SPAN"])

    def q_gain(gain):
        _, q = allpass_section(drive_i, step, dict(p, GAIN_Q=gain), pair1)
        return abs(ratio(q, drive_i))

    def q_phase(tauc):
        _, q = allpass_section(drive_i, step, dict(p, TAUC_NS=tauc), pair1)
        return -np.angle(ratio(q, drive_i))

    for _ in range(ROUNDS):
        p["GAIN_Q"] = bisect(q_gain, 0.5, 1.5, abs(target_q))
        p["TAUC_NS"] = bisect(q_phase, 0.01, 30.0, -np.angle(target_q))

    # Integrator: the span sets the gain and the net lag the phase
    tau_x = p["TAUD2_NS"] - p["TAUZ2_NS"]

    def i_gain(span):
        i = integrator_section(drive_q, step, net_lag(p, tau_x),
                               pair_function(volts, scaled2, span))
        return abs(ratio(i, drive_q))

    def i_phase(lag):
        i = integrator_section(drive_q, step, net_lag(p, lag), pair2)
        return -np.angle(ratio(i, drive_q))

    for _ in range(ROUNDS if not spans else 1):
        if not spans:
            p["PAIR2_SPAN"] = bisect(i_gain, 0.3, 3.0, abs(target_i))
        pair2 = pair_function(volts, scaled2, p["PAIR2_SPAN"])
        tau_x = bisect(i_phase, -10.0, 10.0, -np.angle(target_i))
    p.update(net_lag(p, tau_x))
    return abs(fundamental(time, i_ap, freq_hz))


# ---- Drives -------------------------------------------------------------------------

def waveform(drive_set, name, time):
    """A drive as the sections' runs make it, harmonics rising over a period."""
    freq = drive_set["fin"]
    rise = np.minimum(time * freq, 1.0)
    total = np.zeros_like(time)
    for k in range(1, HARMONICS + 1):
        total += drive_set[f"{name}_a{k}"] * np.sin(
            2 * math.pi * k * freq * time + drive_set[f"{name}_p{k}"])
    return drive_set[f"{name}_dc"] + rise * total


def drive_lines(drive_set):
    lines = [f".param {name} = {value:.9e}" for name, value in drive_set.items()]
    return "\n".join(lines + [".csparam fin = {fin}", ""])


def read_drive(path):
    values = {}
    path = Path(path)
    if not path.is_file():
        raise BlockDataError(f"{path} is missing")
    for line in path.read_text().split("\n"):
        fields = line.split()
        if len(fields) == 4 and fields[0] == ".param" and fields[2] == "=":
            values[fields[1]] = float(fields[3])
    names = ["fin"] + [f"{n}_{k}" for n in "iq" for k in
                       ["dc"] + [f"{c}{h}" for h in range(1, HARMONICS + 1) for c in "ap"]]
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockDataError(f"{path} has no {', '.join(missing)}")
    return values


def sine_drive(folder, temp_c):
    """First drive: a sine at 0.85 f90, with an amplitude that follows kT/q."""
    allpass = read_allpass(folder)
    freq_hz = CAL_SHARE * f90(allpass)
    amp_i = CAL_MV_PER_K * 1e-3 * (temp_c + 273.15)
    (q_over_i,) = at_frequency(allpass, freq_hz)[1:]
    drive_set = {"fin": freq_hz}
    for name, amp, phase in (("i", amp_i, 0.0), ("q", amp_i * abs(q_over_i), 0.0)):
        drive_set[f"{name}_dc"] = 0.0
        for k in range(1, HARMONICS + 1):
            drive_set[f"{name}_a{k}"] = amp if k == 1 else 0.0
            drive_set[f"{name}_p{k}"] = phase
    return drive_set


def loop_drive(folder):
    """Second drive: the mean and harmonics of the model's own loop."""
    wave = read_wave(folder / "model_wave.dat")
    freq_hz = 1e6 * read_figure(folder / "model.log", "model_freq_mhz")
    time = wave[:, 0] * 1e-9
    drive_set = {"fin": freq_hz}
    for name, column in (("i", 1), ("q", 2)):
        values = wave[:, column]
        drive_set[f"{name}_dc"] = float(np.mean(values))
        for k in range(1, HARMONICS + 1):
            # a sin(k w t + p) has the phasor -j a e^(jp)
            phasor = harmonic(time, values, k * freq_hz)
            drive_set[f"{name}_a{k}"] = abs(phasor)
            drive_set[f"{name}_p{k}"] = float(np.angle(phasor * 1j))
    return drive_set


# ---- Stages -----------------------------------------------------------------------

def read_allpass(folder):
    return read_table(folder / "allpass_ac.dat",
                      ["frequency", "vc_re", "vc_im", "q_re", "q_im"])


def derive(folder, code, spans=None):
    allpass = read_allpass(folder)
    integrator = read_table(folder / "integrator_ac.dat", ["frequency", "i_re", "i_im"])
    pairs = read_table(folder / "pairs_dc.dat", ["v-sweep", "z1", "z2"])
    sections = read_table(folder / "sections_tran.dat",
                          ["time", "i_ap", "vc_ap", "q_ap", "q_in", "i_in"])
    drive_set = read_drive(folder / "drive.param")
    freq_hz = drive_set["fin"]

    tau1, loss1, tau_x1, gain_q, tauc = allpass_at(allpass, freq_hz)
    tau2, loss2, tau_x2 = integrator_at(integrator, freq_hz)
    taud1, tauz1 = lag_and_lead(tau_x1)
    taud2, tauz2 = lag_and_lead(tau_x2)
    volts = pairs[:, 0]
    scaled1, slope1 = pair_table(volts, pairs[:, 1])
    scaled2, slope2 = pair_table(volts, pairs[:, 2])
    write_pair(folder / "pair1.tab", volts, scaled1)
    write_pair(folder / "pair2.tab", volts, scaled2)

    params = {
        "TAU1_NS": tau1 * 1e9,
        "TAU2_NS": tau2 * 1e9,
        "CODE_REF": code,
        "LOSS1": loss1,
        "TAUD1_NS": taud1 * 1e9,
        "TAUZ1_NS": tauz1 * 1e9,
        "LOSS2": loss2,
        "TAUD2_NS": taud2 * 1e9,
        "TAUZ2_NS": tauz2 * 1e9,
        "GAIN_Q": gain_q,
        "TAUC_NS": tauc * 1e9,
    }
    small_signal = {f"small_{name.lower()}": value for name, value in params.items()
                    if name in ("GAIN_Q", "TAUC_NS", "TAUD2_NS", "TAUZ2_NS")}
    amp_i = calibrate(params, sections, drive_set, volts, scaled1, scaled2, spans)
    params.update(small_signal)
    params.update({
        "SEED_V": drive_set["i_a1"],
        "SQ_DELAY_NS": squarer_delay(folder / "squarer_delay.log") * 1e9,
        "PAIR1_TABLE": str((folder / "pair1.tab").resolve()),
        "PAIR2_TABLE": str((folder / "pair2.tab").resolve()),
        "cal_mhz": freq_hz / 1e6,
        "cal_amp_mv": amp_i * 1e3,
        "pair1_slope_ua_per_mv": slope1 * 1e3,
        "pair2_slope_ua_per_mv": slope2 * 1e3,
    })
    return params


def squarer_delay(path):
    delay = read_figure(path, "squarer_delay_ns")
    if not -100 < delay < 100:
        raise BlockDataError(f"squarer delay {delay} ns is out of range")
    return delay * 1e-9


def write_pair(path, volts, scaled):
    with open(path, "w") as out:
        for v, g in zip(volts, scaled):
            out.write(f"{v:.6e} {g:.6e}\n")


def iverilog_args(params, top):
    """-P overrides of the bench's parameters for iverilog."""
    args = []
    for name, value in params.items():
        if not name.isupper():
            continue
        if isinstance(value, str):
            args.append(f"-P{top}.{name}=\"{value}\"")
        elif isinstance(value, int):
            args.append(f"-P{top}.{name}={value}")
        else:
            args.append(f"-P{top}.{name}={value:.6e}")
    return args


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("stage", choices=["drive", "model", "redrive"])
    parser.add_argument("--dir", required=True)
    parser.add_argument("--code", type=int)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--spans-from", help="params.log of a first calibration")
    parser.add_argument("--top", default="model_tb")
    options = parser.parse_args(argv)
    folder = Path(options.dir)

    try:
        if options.stage == "drive":
            if options.temp is None:
                raise BlockDataError("the drive stage needs --temp")
            (folder / "drive.param").write_text(drive_lines(sine_drive(folder, options.temp)))
            return 0
        if options.stage == "redrive":
            (folder / "drive.param").write_text(drive_lines(loop_drive(folder)))
            return 0
        if options.code is None:
            raise BlockDataError("the model stage needs --code")
        spans = None
        if options.spans_from:
            spans = (read_figure(options.spans_from, "param PAIR1_SPAN"),
                     read_figure(options.spans_from, "param PAIR2_SPAN"))
        params = derive(folder, options.code, spans)
    except BlockDataError as error:
        print(f"derive_params.py: {error}", file=sys.stderr)
        return 1

    (folder / "model_params.args").write_text(
        " ".join(iverilog_args(params, options.top)) + "\n")
    for name, value in params.items():
        if not isinstance(value, str):
            print(f"param {name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
