# ----------------------------------------------------------------------------
# test_model.py  Tests of the model's parameter and comparison code
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import compare                      # noqa: E402
import derive_params as derive      # noqa: E402

TAU1 = 23.5e-9
LOSS1 = 0.016
LEAD1 = -1.0e-9
GAIN_Q = 0.975
TAUC = 3.4e-9
TAU2 = 21.4e-9
LOSS2 = 0.047
LAG2 = 1.3e-9


# ---- Known sections ------------------------------------------------------------

def write_ac(folder):
    freqs = np.logspace(math.log10(2e5), math.log10(5e7), 120)
    s = 2j * math.pi * freqs
    vc = 1 / (1 + LOSS1 + s * TAU1 * (1 + s * LEAD1))
    q = GAIN_Q / (1 + s * TAUC) * (2 * vc - 1)
    with open(folder / "allpass_ac.dat", "w") as out:
        out.write(" frequency vc_re vc_im q_re q_im\n")
        for row in zip(freqs, vc.real, vc.imag, q.real, q.imag):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    i = -1 / (LOSS2 + s * TAU2 * (1 + s * LAG2))
    with open(folder / "integrator_ac.dat", "w") as out:
        out.write(" frequency i_re i_im\n")
        for row in zip(freqs, i.real, i.imag):
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_sections_known_answer(tmp_path):
    write_ac(tmp_path)
    allpass = derive.read_allpass(tmp_path)
    integrator = derive.read_table(tmp_path / "integrator_ac.dat", ["frequency", "i_re", "i_im"])
    tau1, loss1, tau_x1, gain_q, tauc = derive.allpass_at(allpass, 5e6)
    tau2, loss2, tau_x2 = derive.integrator_at(integrator, 5e6)
    assert tau1 == pytest.approx(TAU1, rel=1e-3)
    assert loss1 == pytest.approx(LOSS1, rel=1e-2)
    assert tau_x1 == pytest.approx(LEAD1, rel=1e-2)
    assert gain_q == pytest.approx(GAIN_Q, rel=1e-3)
    assert tauc == pytest.approx(TAUC, rel=1e-2)
    assert tau2 == pytest.approx(TAU2, rel=1e-3)
    assert loss2 == pytest.approx(LOSS2, rel=1e-2)
    assert tau_x2 == pytest.approx(LAG2, rel=1e-2)


def test_lag_and_lead_by_sign():
    assert derive.lag_and_lead(1.3e-9) == (1.3e-9, 0.0)
    assert derive.lag_and_lead(-1.0e-9) == (0.0, 1.0e-9)


def test_f90_of_an_ideal_allpass(tmp_path):
    freqs = np.logspace(5, 8, 300)
    q = (1 - 2j * math.pi * freqs * 30e-9) / (1 + 2j * math.pi * freqs * 30e-9)
    table = np.column_stack([freqs, q.real, q.imag, q.real, q.imag])
    assert derive.f90(table) == pytest.approx(1 / (2 * math.pi * 30e-9), rel=2e-3)


def test_pair_table_unit_slope():
    volts = np.linspace(-0.3, 0.3, 121)
    current = -2.2e-6 * np.tanh(volts / 0.06) + 1e-7
    scaled, slope = derive.pair_table(volts, current)
    assert slope == pytest.approx(2.2e-6 / 0.06, rel=2e-2)
    middle = len(volts) // 2
    assert (scaled[middle + 1] - scaled[middle - 1]) / (volts[2] - volts[0]) \
        == pytest.approx(1.0, rel=2e-2)


def test_fundamental_phasor():
    freq = 5e6
    time = np.linspace(0, 6 / freq, 2401)
    values = 0.09 * np.sin(2 * math.pi * freq * time - 0.5)
    phasor = derive.fundamental(time, values, freq)
    assert abs(phasor) == pytest.approx(0.09, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.5 - math.pi / 2, abs=2e-3)


def test_drive_round_trip_and_harmonic_phase(tmp_path):
    drive_set = {"fin": 4e6}
    for name in "iq":
        drive_set[f"{name}_dc"] = -0.008 if name == "i" else 0.009
        for k, (amp, phase) in enumerate([(0.09, 0.3), (0.004, -1.2), (0.003, 2.0)], start=1):
            drive_set[f"{name}_a{k}"] = amp
            drive_set[f"{name}_p{k}"] = phase
    (tmp_path / "drive.param").write_text(derive.drive_lines(drive_set))
    back = derive.read_drive(tmp_path / "drive.param")
    assert back == pytest.approx(drive_set, rel=1e-8)

    time = np.linspace(2 / 4e6, 6 / 4e6, 4001)
    values = derive.waveform(back, "i", time)
    for k, (amp, phase) in enumerate([(0.09, 0.3), (0.004, -1.2), (0.003, 2.0)], start=1):
        phasor = derive.harmonic(time, values, k * 4e6)
        assert abs(phasor) == pytest.approx(amp, rel=1e-3)
        assert np.angle(phasor * 1j) == pytest.approx(phase, abs=1e-3)


def test_drive_missing_harmonic_fails(tmp_path):
    (tmp_path / "drive.param").write_text(".param fin = 4e6\n.param i_dc = 0\n")
    with pytest.raises(derive.BlockDataError):
        derive.read_drive(tmp_path / "drive.param")


def test_wave_garbled_fails(tmp_path):
    rows = "\n".join(f"{t:.1f} 0.01 0.02" for t in range(30))
    (tmp_path / "model_wave.dat").write_text(rows + "\n12.0 0.01 x\n")
    with pytest.raises(derive.BlockDataError):
        derive.read_wave(tmp_path / "model_wave.dat")


def test_bisect_finds_root_and_refuses_no_bracket():
    assert derive.bisect(lambda x: x ** 3, 0.0, 2.0, 1.728) == pytest.approx(1.2, rel=1e-6)
    with pytest.raises(derive.BlockDataError):
        derive.bisect(lambda x: x, 0.0, 1.0, 3.0)


# ---- Inputs that must fail -------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(derive.BlockDataError):
        derive.read_allpass(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_ac(tmp_path)
    path = tmp_path / "allpass_ac.dat"
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(derive.BlockDataError):
        derive.read_allpass(tmp_path)


def test_wrong_header_fails(tmp_path):
    write_ac(tmp_path)
    path = tmp_path / "integrator_ac.dat"
    path.write_text(path.read_text().replace("i_im", "q_im", 1))
    with pytest.raises(derive.BlockDataError):
        derive.read_table(path, ["frequency", "i_re", "i_im"])


def test_frequency_outside_band_fails(tmp_path):
    write_ac(tmp_path)
    with pytest.raises(derive.BlockDataError):
        derive.allpass_at(derive.read_allpass(tmp_path), 1e9)


def test_squarer_delay_missing_figure_fails(tmp_path):
    (tmp_path / "squarer_delay.log").write_text("tin_rise = 1e-6\n")
    with pytest.raises(derive.BlockDataError):
        derive.squarer_delay(tmp_path / "squarer_delay.log")


def test_main_reports_failure(tmp_path, capsys):
    assert derive.main(["model", "--dir", str(tmp_path), "--code", "16"]) == 1
    assert "missing" in capsys.readouterr().err


# ---- Comparison ---------------------------------------------------------------------

def test_error_both_orders():
    assert compare.error_pct(5.15, 5.0) == pytest.approx(3.0)
    assert compare.error_pct(4.85, 5.0) == pytest.approx(3.0)
    assert compare.error_pct(5.0, 5.15) == pytest.approx(100 * 0.15 / 5.15)


def test_compare_prints_errors(tmp_path, capsys):
    (tmp_path / "model.log").write_text("model_freq_mhz = 4.9\nmodel_amp_i_mv = 100\n")
    (tmp_path / "osc_figures.log").write_text("freq_mhz = 5.0\namp_i_mv = 80\nduty_pct = 50\n")
    assert compare.main(["--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "freq_error_pct = 2.000" in out
    assert "amp_error_pct = 25.000" in out


def test_compare_missing_figure_fails(tmp_path, capsys):
    (tmp_path / "model.log").write_text("model_freq_mhz = 4.9\n")
    (tmp_path / "osc_figures.log").write_text("freq_mhz = 5.0\namp_i_mv = 80\n")
    assert compare.main(["--dir", str(tmp_path)]) == 1
    assert "model_amp_i_mv" in capsys.readouterr().err


def test_compare_garbled_figure_fails(tmp_path):
    (tmp_path / "model.log").write_text("model_freq_mhz = 4.9x\nmodel_amp_i_mv = 100\n")
    (tmp_path / "osc_figures.log").write_text("freq_mhz = 5.0\namp_i_mv = 80\n")
    assert compare.main(["--dir", str(tmp_path)]) == 1
